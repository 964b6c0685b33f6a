"""A typical-corner point and a small sizing around it, close to the built sizing of sg13g2."""

import dataclasses

from abbrix.sizing import Point, Sizing

CIN = 80e-15
TAP = 250.0
V0 = 0.6
TYPICAL = Point(corner="tt", vdd=1.2, itail=475e-6, istage2=240e-6, vbn=0.325, vcm=0.80, injection=0.06, vtail=0.271,
                vx=0.676, vp=0.675, a1=6.5, a2=6.9, cin=CIN, cap_scale=1.0, gate_cap=79e-15, gate_common=35e-15,
                plate_cap=100e-15, divider=0.503, gain_db=27.0, cx=178e-15, cp=29e-15, tau1=434e-12, tau2=88e-12,
                saturation={"M1": 0.21, "MT": 0.11, "M3": 0.37, "ML1": 0.37, "MN1": 0.37},
                offset_sigma=3.0e-3, output_range=0.63, loop_gain=0.6, reset_ohms=350.0, v0_ohms=500.0,
                ref_ohms={"1": 100.0, "32": 400.0, "63": 50.0}, input_ohms={"1": 120.0, "32": 500.0, "63": 70.0},
                down_ohms=180.0, equalize_time=150e-12, standby_current=0.4e-6, drive_current=40e-3, drive_gm=0.25,
                v0_reference=0.6)

# the gate is within 20 mV of VCM at 224 ps and the plates hold their bounds from 737 ps; the slowest VIN step
# (threshold 32) needs 482 ps of the 600 ps window
PHASES = {"t_tap": 250e-12, "t_aze": 750e-12, "t_az": 825e-12, "t_amp": 900e-12, "t_lat": 1.5e-9,
          "t_pd": 1.56e-9, "t_latf": 1.62e-9, "t_on90": 1.49e-9, "t_down": 0.05e-9, "t_equal": 0.15e-9, "t_back": 0.2e-9}


def at(corner, **changes):
    return dataclasses.replace(TYPICAL, corner=corner, **changes)


def sizing_of(*points):
    worst = min(points, key=lambda point: point.gain_db).corner
    passes = [{"gain_margin_db": 0.7, "predicted": 24.7, "corner": worst, "clean": 24.53, "half_second_pair": 23.26}]
    return Sizing(kit="sg13g2", devices={"M1": (12.6, 0.13, 7), "M3": (22.44, 0.13, 12), "M4": (22.44, 0.13, 12)},
                  cin_side=7.25, cout_side=3.95, reservoir_side=59.7, reservoir_count=1, reservoir_vcml_side=13.6,
                  r1=0.84, r2=0.8, cin=CIN, cout=25e-15, reservoir=53.4e-12, iref=50e-6, tap_ohms=TAP, v0=V0,
                  phases=PHASES,
                  points={point.corner: point for point in points}, worst=worst,
                  fault_db={point.corner: point.gain_db - 1.5 for point in points},
                  energy={"static": 1.9e-12, "recharge": 0.5e-12, "nodes": 0.2e-12, "switches": 0.1e-12,
                          "total": 2.7e-12},
                  notes=("energy predicted at 2.70 pJ, without the 20% spare under 1.5 pJ",),
                  simulated={"passes": passes, **passes[-1]})
