"""A typical-corner point and a small sizing around it, close to the built sizing of sg13g2."""

import dataclasses

from abbrix.sizing import Point, Sizing

CIN = 242e-15
TYPICAL = Point(corner="tt", vdd=1.2, itail=280e-6, istage2=346e-6, vbn=0.382, vcm=0.839, injection=0.04, vtail=0.251, vx=0.665,
                vp=0.718, a1=4.6, a2=6.5, cin=CIN, cap_scale=1.0, gate_cap=84e-15, gate_common=51e-15, plate_cap=5e-15, divider=0.743,
                gain_db=27.0, cx=162e-15, cp=29e-15, tau1=434e-12, tau2=88e-12,
                saturation={"M1": 0.25, "MT": 0.11, "M3": 0.32, "ML1": 0.37, "MN1": 0.43},
                offset_sigma=4.5e-3, output_range=0.63, loop_gain=0.6, reset_time=654e-12, reset_ohms=164.0,
                down_ohms=300.0, standby_current=0.8e-6)
TAP = 250.0


PHASES = {"t_aze": 750e-12, "t_az": 825e-12, "t_amp": 900e-12, "t_lat": 1.2e-9, "t_pd": 1.35e-9, "t_latf": 1.5e-9,
          "t_on90": 1.19e-9, "t_down": 0.2e-9}


def at(corner, **changes):
    return dataclasses.replace(TYPICAL, corner=corner, **changes)


def sizing_of(*points):
    worst = min(points, key=lambda point: point.gain_db).corner
    passes = [{"gain_margin_db": 0.7, "predicted": 24.7, "corner": worst, "clean": 24.53, "half_second_pair": 23.26}]
    return Sizing(kit="sg13g2", devices={"M1": (8.0, 0.13, 4), "M3": (4.0, 0.13, 4), "M4": (4.0, 0.13, 4)},
                  cin_side=12.59, cout_side=3.95, reservoir_side=59.7, reservoir_count=1, reservoir_vcml_side=13.6,
                  r1=0.84, r2=0.8, cin=CIN, cout=25e-15, reservoir=53.4e-12, iref=50e-6, tap_ohms=TAP,
                  phases=PHASES,
                  points={point.corner: point for point in points}, worst=worst,
                  fault_db={point.corner: point.gain_db - 1.5 for point in points},
                  energy={"static": 1.9e-12, "recharge": 0.5e-12, "nodes": 0.2e-12, "switches": 0.1e-12,
                          "total": 2.7e-12},
                  notes=("energy predicted at 2.70 pJ, without the 20% spare under 1.5 pJ",),
                  simulated={"passes": passes, **passes[-1]})
