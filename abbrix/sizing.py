"""Sizing of the comparator preamplifier and its bias cell from the gm/ID tables.

The design is set at the typical corner from a few choices (currents from the
energy row, inversion levels, load ratios), then every corner and crossing is
solved again on the tables with the same widths. The checks that protect the
circuit stop the sizing; the checks that predict a row only print a margin.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from . import AbbrixError
from .gmid import Tables
from .kits.base import Kit
from .spec import Corner, SliceSpec

SATURATION_MARGIN = 0.05        # V beyond the saturation voltage
GATE_RESET_LEVEL = 0.020        # V from VCM when AZE falls
GATE_RESET_MATCH = 0.3e-3       # V between the two gates
SWITCH_SKEW = 0.05              # width difference between the halves' switches
UNSTORED_OFFSET = 1.5e-3        # V at the input after auto-zero
OFFSET_SIGMAS = 4.0
LINEAR_GAIN = 0.9               # incremental gain over small-signal gain at the range edge
VCM_DROOP = 0.020               # V
ENERGY_SPARE = 0.20
PREAMP_GAIN_MIN = 24.0          # dB, the gain row
STANDBY_TIME = 20e-9            # s after the power-down edge


class CheckFailed(AbbrixError):
    """A check that protects the circuit failed, so no view is written."""


def _fail(designer, message):
    if designer.strict:
        raise CheckFailed(message)
    designer.failures.append(message)


@dataclass(frozen=True)
class Choices:
    gm_id_input: float = 12.0
    gm_id_load1: float = 12.0
    gm_id_load2: float = 7.0
    l_input: float = 0.13e-6
    l_load1: float = 0.13e-6            # stage-1 loads and M3, M4, which mirror them
    l_load2: float = 0.13e-6
    gm_id_tail: float = 14.0
    gm_id_mirror: float = 8.0
    gm_id_follower: float = 14.0
    energy_share: float = 0.3           # of the energy row spent in the two stages' static current
    stage2_share: float = 0.55          # of that current in stage 2
    on_fraction: float = 0.275          # PD rises at this fraction of the period
    lat_fraction: float = 0.20
    amp_gap: float = 150e-12            # from AZE falling to VIN, so that SZ is off before the step
    latfall_fraction: float = 0.50
    divider_db: float = 3.5             # planned loss of CIN against the gate node
    gain_margin_db: float = 0.9         # worst-corner gain above the row
    r2: float = 0.8
    reset_ratio: float = 2.0            # SZ PMOS width over M1 width
    s1_width: float = 0.5               # um
    sl_width: float = 1.0               # um
    inverter_n: float = 0.6             # um
    inverter_p: float = 1.2             # um
    fanout: float = 4.0                 # of the inverter that drives the SZ PMOS gates
    cout: float = 25e-15
    latch_input: float = 3e-15          # latch input and SL drain on each COUT
    # expected wiring of our own layout, from its extraction on SG13G2
    wiring_gate: float = 12.5e-15       # on GP and GN
    wiring_stage: float = 15.7e-15      # on X and Y
    wiring_output: float = 11e-15       # on P and N
    # drain junctions of the switches on each gate, per um of their width; the kit's
    # schematic devices carry no junction area, so neither do the tables
    junction: float = 0.74e-15
    tap_ohms: float = 250.0
    iref: float = 50e-6
    vcm_margin: float = 0.10            # V above the tail's saturation voltage
    finger_max: float = 2.0             # um
    vcml_fraction: float = 0.75


@dataclass(frozen=True)
class Point:
    """The solved operating point and small-signal figures of one corner."""
    corner: str
    vdd: float
    itail: float
    istage2: float                      # both sides
    vbn: float
    vcm: float
    vt: float
    vx: float
    vp: float
    a1: float
    a2: float
    gate_cap: float
    gate_common: float                  # without Miller, for the common-mode reset
    divider: float
    gain_db: float
    cx: float
    cp: float
    tau1: float
    tau2: float
    saturation: dict                    # device -> margin in V
    offset_sigma: float                 # raw, at the gate
    output_range: float                 # differential, at P, N
    reset_time: float                   # gate reset to both bounds
    reset_ohms: float
    standby_current: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    devices: dict                       # name -> (w um, l um, fingers)
    cin_side: float                     # um, square MIM
    cout_side: float
    reservoir_side: float
    reservoir_count: int
    reservoir_vcml_side: float
    r1: float
    r2: float
    cin: float                          # F
    cout: float
    reservoir: float
    iref: float
    tap_ohms: float
    phases: dict                        # name -> s
    points: dict                        # corner -> Point
    worst: str                          # corner of the least predicted gain among the specification's
    fault_db: dict                      # corner -> predicted gain with M3 and M4 at half width
    energy: dict
    notes: tuple = ()
    wiring: dict = field(default_factory=dict)   # net -> F, the layout's expected wiring
    simulated: dict = field(default_factory=dict)

    def halved(self) -> Sizing:
        """The same sizing with M3 and M4 at half width."""
        devices = dict(self.devices)
        for name in ("M3", "M4"):
            w, l, fingers = devices[name]
            devices[name] = (round(w / 2, 3), l, fingers)
        return replace(self, devices=devices)


# table access

def _volts(value: float, low: float = 0.05, high: float = 1.35) -> float:
    """Diode-connected devices near cut-off are read at the table's lowest VDS."""
    return min(max(value, low), high)


class Designer:
    def __init__(self, kit: Kit, spec: SliceSpec, tables: Tables, choices: Choices | None = None, strict: bool = True):
        self.kit, self.spec, self.tables, self.strict = kit, spec, tables, strict
        self.failures = []
        self.choices = choices or Choices(**kit.extra.get("sizing", {}))
        self.lmin = kit.nmos.lmin
        self.ltail = min((length for length in kit.lengths if length >= 0.45e-6), default=kit.lengths[-1])
        self.corners = tuple(spec.corners) + tuple(spec.crossings())

    def bias(self, device, corner, length, vds, vsb=0.0, **given):
        return self.tables.bias(device, corner, length, _volts(vds), vsb, **given)

    def vgs_for(self, device, corner, length, density, vds, vsb=0.0, diode=False):
        """VGS at which one um of width carries the given current."""
        return self.tables.vgs_at(device, corner, length, density, _volts(vds), vsb, diode)

    # nominal design

    def design(self) -> Sizing:
        c, kit, spec = self.choices, self.kit, self.spec
        tt = spec.nominal.name
        vdd = spec.nominal.vdd
        t_on = c.on_fraction * spec.period
        energy = spec.row("energy").max * 1e-12
        total = c.energy_share * energy / (vdd * t_on)
        itail, istage2 = total * (1 - c.stage2_share), total * c.stage2_share

        # stage 1 at tt: loads set X, the pair hangs from VCM
        load1 = self.bias("pmos", tt, c.l_load1, 0.4, gm_id=c.gm_id_load1)
        vx = vdd - load1.vgs
        tail = self.bias("nmos", tt, self.ltail, 0.25, gm_id=c.gm_id_tail)
        vt = 2 / c.gm_id_tail + c.vcm_margin
        pair = self.bias("nmos", tt, c.l_input, vx - vt, vt, gm_id=c.gm_id_input)
        w1 = pair.width(itail / 2)
        wt = tail.width(itail)

        # stage 2: M3 mirrors the stage-1 diode, NMOS loads set P
        load2 = self.bias("nmos", tt, c.l_load2, 0.5, gm_id=c.gm_id_load2)
        vp = load2.vgs
        m3 = self.bias("pmos", tt, c.l_load1, vdd - vp, vgs=vdd - vx)
        w3 = m3.width(istage2 / 2)
        wn = self.bias("nmos", tt, c.l_load2, vp, vgs=vp).width(istage2 / 2) / (1 + c.r2)

        # bias: VBN mirror, VCM replica at the pair's density on a copy of the tail
        wb0 = wt * c.iref / itail
        wr1 = w1 * c.iref / (itail / 2)
        follower = self.bias("nmos", tt, self.ltail, vdd - vt, vt, gm_id=c.gm_id_follower)
        wrb = follower.width(c.iref)
        level = self.bias("nmos", tt, self.ltail, vt + follower.vgs, vgs=vt + follower.vgs)
        wra = level.width(c.iref)
        wp0 = self.bias("pmos", tt, self.ltail, 0.5, gm_id=c.gm_id_mirror).width(c.iref)
        vcml = c.vcml_fraction * vdd
        wlc = self.bias("nmos", tt, self.ltail, vcml / 2, vgs=vcml / 2).width(c.iref)

        devices = {
            "M1": w1, "M2": w1, "MT": wt, "M3": w3, "M4": w3, "MN1": wn, "MN2": wn,
            "S1": c.s1_width, "S2": c.s1_width, "SZ1N": c.reset_ratio * w1 / 2, "SZ2N": c.reset_ratio * w1 / 2,
            "SZ1P": c.reset_ratio * w1, "SZ2P": c.reset_ratio * w1, "SL1": c.sl_width, "SL2": c.sl_width,
            "IAZN": c.inverter_n, "IAZP": c.inverter_p,
            "IAZEN": max(c.inverter_n, 2 * c.reset_ratio * w1 / c.fanout / 3),
            "IAZEP": max(c.inverter_p, 2 * c.reset_ratio * w1 / c.fanout * 2 / 3),
            "MB0": wb0, "MB1": wb0, "MP0": wp0, "MP1": wp0, "MP2": wp0, "MR1": wr1, "MRT": 2 * wb0,
            "MRA": wra, "MRB": wrb,
            "MP3": wp0, "MLC": wlc, "MLD": wlc,
        }
        lengths = {"M1": c.l_input, "M2": c.l_input, "M3": c.l_load1, "M4": c.l_load1, "MN1": c.l_load2, "MN2": c.l_load2,
                   "MR1": c.l_input}
        lengths |= {name: self.ltail for name in ("MT", "MB0", "MB1", "MP0", "MP1", "MP2", "MP3", "MRT", "MRA", "MRB",
                                                 "MLC", "MLD")}
        base = {name: (width, lengths.get(name, self.lmin)) for name, width in devices.items()}
        wd1 = self.bias("pmos", tt, c.l_load1, vdd - vx, vgs=vdd - vx).width(itail / 2)

        # r1 sets the gain: find the value that puts the worst corner on target
        target = PREAMP_GAIN_MIN + c.gain_margin_db
        low, high = 0.3, 0.95
        for _ in range(14):
            r1 = (low + high) / 2
            widths = self._with_loads(base, wd1, r1, c.r2)
            cin = self._cin_for(widths, r1, c.r2, c.divider_db)
            worst = min(self.solve(widths, r1, c.r2, cin, corner.name).gain_db for corner in spec.corners)
            low, high = (r1, high) if worst < target else (low, r1)
        return self.finish(widths, r1, c.r2, cin)

    def _with_loads(self, base, wd1, r1, r2):
        # the loads keep their total width, which r splits between diode and cross-coupled half
        widths = dict(base)
        for side in "12":
            widths[f"ML{side}"] = (wd1 / (1 + r1), self.choices.l_load1)
            widths[f"MX{side}"] = (wd1 / (1 + r1) * r1, self.choices.l_load1)
            widths[f"MY{side}"] = (base[f"MN{side}"][0] * r2, self.choices.l_load2)
        return widths

    def _cin_for(self, widths, r1, r2, loss_db):
        gate = self.solve(widths, r1, r2, 100e-15, self.spec.nominal.name).gate_cap
        share = 10 ** (-loss_db / 20)
        return gate * share / (1 - share)

    # one corner

    def solve(self, widths, r1, r2, cin, corner_name, full=False) -> Point:
        c = self.choices
        corner = self._corner(corner_name)
        vdd = corner.vdd
        w = {name: value[0] for name, value in widths.items()}
        l = {name: value[1] for name, value in widths.items()}
        name = corner.name

        # bias lines
        vbn = self.vgs_for("nmos", name, l["MB0"], c.iref / w["MB0"], 0, diode=True)
        ir = c.iref * w["MB1"] / w["MB0"]
        vra = self.vgs_for("nmos", name, l["MRA"], ir / w["MRA"], 0, diode=True)
        vtr = 0.2
        for _ in range(40):
            sunk = self.bias("nmos", name, l["MRT"], vtr, vgs=vbn).id * w["MRT"]
            follows = max(sunk - ir, 1e-9)
            vgs = self.vgs_for("nmos", name, l["MRB"], follows / w["MRB"], vdd - vtr, vtr)
            vtr = 0.5 * vtr + 0.5 * max(vra - vgs, 0.0)
        vcm = vtr + 0.5
        for _ in range(30):
            vcm = vtr + self.vgs_for("nmos", name, l["MR1"], ir / w["MR1"], vcm - vtr, vtr)

        # stage 1
        vt, vx, itail = 0.15, vdd - 0.45, c.iref * w["MT"] / w["MB0"]
        for _ in range(60):
            itail = self.bias("nmos", name, l["MT"], vt, vgs=vbn).id * w["MT"]
            load = itail / 2 / (w["ML1"] + w["MX1"])
            vx = vdd - self.vgs_for("pmos", name, l["ML1"], load, 0, diode=True)
            vgs1 = self.vgs_for("nmos", name, l["M1"], itail / 2 / w["M1"], max(vx - vt, 0.05), vt)
            vt = 0.5 * vt + 0.5 * max(vcm - vgs1, 0.0)
        pair = self.bias("nmos", name, l["M1"], vx - vt, vt, vgs=vcm - vt)
        tail = self.bias("nmos", name, l["MT"], vt, vgs=vbn)
        diode1 = self.bias("pmos", name, l["ML1"], vdd - vx, vgs=vdd - vx)

        # stage 2
        vp, i3 = 0.5, 0.0
        for _ in range(60):
            i3 = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vdd - vx).id * w["M3"]
            vp_new = self.vgs_for("nmos", name, l["MN1"], i3 / (w["MN1"] + w["MY1"]), 0, diode=True)
            vp = 0.5 * vp + 0.5 * vp_new
        m3 = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vdd - vx)
        diode2 = self.bias("nmos", name, l["MN1"], vp, vgs=vp)

        # small signal
        gm1, gds1 = pair.gm * w["M1"], pair.gds * w["M1"]
        g_load1 = diode1.gm * (w["ML1"] - w["MX1"]) + diode1.gds * (w["ML1"] + w["MX1"])
        a1 = gm1 / (g_load1 + gds1)
        gm3, gds3 = m3.gm * w["M3"], m3.gds * w["M3"]
        g_load2 = diode2.gm * (w["MN1"] - w["MY1"]) + diode2.gds * (w["MN1"] + w["MY1"])
        a2 = gm3 / (g_load2 + gds3)

        # node capacitances, Miller included
        off_n = self.bias("nmos", name, self.lmin, vcm, vgs=0.0)
        off_p = self.bias("pmos", name, self.lmin, vdd - vcm, vgs=0.0)
        switches = (w["S1"] + w["SZ1N"]) * (off_n.cdb + off_n.cgd) + w["SZ1P"] * (off_p.cdb + off_p.cgd) \
            + (w["S1"] + w["SZ1N"] + w["SZ1P"]) * c.junction
        fixed = switches + c.wiring_gate
        gate = (pair.cgs + pair.cgb + pair.cgd * (1 + a1)) * w["M1"] + fixed
        # the reset moves both gates together, which stage 1 hardly amplifies
        gate_common = (pair.cgs + pair.cgb + pair.cgd) * w["M1"] + fixed
        divider = cin / (cin + gate)
        gain_db = 20 * math.log10(divider * a1 * a2)
        cx = (pair.cdb + pair.cgd) * w["M1"] + (diode1.cgg + diode1.cdb) * (w["ML1"] + w["MX1"]) \
            + (m3.cgs + m3.cgb + m3.cgd * (1 + a2)) * w["M3"] + c.wiring_stage
        series = c.cout * c.latch_input / (c.cout + c.latch_input)
        cp = (m3.cdb + m3.cgd) * w["M3"] + (diode2.cgg + diode2.cdb) * (w["MN1"] + w["MY1"]) + series + c.wiring_output
        tau1, tau2 = cx * a1 / gm1, cp * a2 / gm3

        # saturation of the stage devices, with 2/(gm/ID) as the saturation voltage
        saturation = {
            "M1": (vx - vt) - 2 / pair.gm_id, "M2": (vx - vt) - 2 / pair.gm_id,
            "MT": vt - 2 / tail.gm_id,
            "M3": (vdd - vp) - 2 / m3.gm_id, "M4": (vdd - vp) - 2 / m3.gm_id,
            "ML1": (vdd - vx) - 2 / diode1.gm_id, "ML2": (vdd - vx) - 2 / diode1.gm_id,
            "MX1": (vdd - vx) - 2 / diode1.gm_id, "MX2": (vdd - vx) - 2 / diode1.gm_id,
            "MN1": vp - 2 / diode2.gm_id, "MN2": vp - 2 / diode2.gm_id,
            "MY1": vp - 2 / diode2.gm_id, "MY2": vp - 2 / diode2.gm_id,
        }

        # raw offset at the gate: the pair, and the loads of stage 1 referred through gm
        avt_n, avt_p = self.kit.nmos.avt, self.kit.pmos.avt
        pair_sigma = math.sqrt(2) * avt_n / math.sqrt(w["M1"] * l["M1"] * 1e6)
        load_area = (w["ML1"] + w["MX1"]) * l["ML1"] * 1e6
        load_sigma = math.sqrt(2) * avt_p / math.sqrt(load_area) * diode1.gm * (w["ML1"] + w["MX1"]) / gm1
        offset_sigma = math.hypot(pair_sigma, load_sigma)

        output_range = self.output_range(w, l, r2, name, vdd, vx, vp, a2) if full else math.nan

        # gate reset through SZ and the tap: the exponential tail of a first-order charge
        on_n = self.bias("nmos", name, self.lmin, 0.05, vgs=max(vdd - vcm, 0.0))
        on_p = self.bias("pmos", name, self.lmin, 0.05, vdd - vcm, vgs=vcm)
        reset_ohms = 1 / ((on_n.id * w["SZ1N"] + on_p.id * w["SZ1P"]) / 0.05)
        reset_time = self.reset_time(reset_ohms, cin, gate_common, vcm)
        # powered down, stage 2 gives no Miller gain
        cx_off = cx - m3.cgd * a2 * w["M3"]
        standby_current = self.standby(w, l, name, vdd, vx, cx_off) if full else math.nan

        return Point(name, vdd, itail, 2 * i3, vbn, vcm, vt, vx, vp, a1, a2, gate, gate_common, divider, gain_db, cx, cp,
                     tau1, tau2, saturation, offset_sigma, output_range, reset_time, reset_ohms, standby_current)

    def _corner(self, name) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise AbbrixError(f"no corner {name}")

    def reset_time(self, ohms, cin, gate, vcm):
        """Time until the gate is within the level bound of VCM and the two gates within the match bound."""
        tau = (ohms + self.choices.tap_ohms) * cin + ohms * gate
        skewed = (ohms / (1 - SWITCH_SKEW) + self.choices.tap_ohms) * cin + ohms / (1 - SWITCH_SKEW) * gate
        level = tau * math.log(vcm / GATE_RESET_LEVEL)
        low, high = 0.0, 50 * skewed
        for _ in range(60):
            middle = (low + high) / 2
            gap = vcm * (math.exp(-middle / skewed) - math.exp(-middle / tau))
            if gap > GATE_RESET_MATCH or middle < tau * 1.0:
                low = middle
            else:
                high = middle
        return max(level, high)

    def output_range(self, w, l, r2, name, vdd, vx, vp, gain):
        """Differential output of stage 2 where its incremental gain falls to 90% of the small-signal value."""

        def outputs(delta):
            p, n = vp, vp
            for _ in range(60):
                ip = self.bias("pmos", name, l["M3"], vdd - p, vgs=vdd - (vx - delta / 2)).id * w["M3"]
                i_n = self.bias("pmos", name, l["M4"], vdd - n, vgs=vdd - (vx + delta / 2)).id * w["M4"]
                p_new = self._load_level(w, l, name, ip, n)
                n_new = self._load_level(w, l, name, i_n, p_new)
                if abs(p_new - p) < 1e-5 and abs(n_new - n) < 1e-5:
                    break
                p, n = 0.5 * (p + p_new), 0.5 * (n + n_new)
            return p - n

        # walk out along the transfer curve in steps of about 40 mV at the output
        step = 0.04 / gain
        small = (outputs(step / 4) - outputs(-step / 4)) / (step / 2)
        last = outputs(0.0)
        for index in range(1, 200):
            here = outputs(index * step)
            if (here - last) / step < LINEAR_GAIN * small:
                return 2 * last
            last = here
        return 2 * last

    def _load_level(self, w, l, name, current, other):
        """Level of one stage-2 output where its diode and the cross device (gate on the other side) sink the current."""
        low, high = 0.05, 1.3
        for _ in range(22):
            middle = (low + high) / 2
            sunk = self.bias("nmos", name, l["MN1"], middle, vgs=middle).id * w["MN1"] \
                + self.bias("nmos", name, l["MY1"], middle, vgs=other).id * w["MY1"]
            low, high = (middle, high) if sunk < current else (low, middle)
        return (low + high) / 2

    def standby(self, w, l, name, vdd, vx, cx):
        """Slice VDD current a fixed time after power-down: X rises through the diodes' subthreshold current."""
        loads = w["ML1"] + w["MX1"]
        level, time, step = vx, 0.0, 1e-12
        while time < STANDBY_TIME:
            current = self.bias("pmos", name, l["ML1"], vdd - level, vgs=max(vdd - level, 0.0)).id * loads
            leak = self.bias("nmos", name, l["M1"], level, vgs=0.0).id * w["M1"]
            rise = max(current - leak, 0.0) / cx * step
            level = min(level + rise, vdd)
            time += step
            step = min(step * 1.05, 0.2e-9)
        vsg = max(vdd - level, 0.0)

        # P sinks the small M3 current through its own diode, far below its powered level
        vp, stage2 = 0.3, 0.0
        for _ in range(6):
            stage2 = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vsg).id * w["M3"]
            vp = self.vgs_for("nmos", name, l["MN1"], max(stage2, 1e-15) / (w["MN1"] + w["MY1"]), 0, diode=True)
        stage1 = self.bias("pmos", name, l["ML1"], max(vsg, 0.05), vgs=vsg).id * loads
        inverters = self.bias("nmos", name, self.lmin, vdd, vgs=0.0).id * (w["IAZN"] + w["IAZEN"]) \
            + self.bias("pmos", name, self.lmin, vdd, vgs=0.0).id * (w["IAZP"] + w["IAZEP"])
        return 2 * (stage1 + stage2) + inverters

    # all corners, checks, phases and energy

    def finish(self, widths, r1, r2, cin) -> Sizing:
        c, spec = self.choices, self.spec
        points = {corner.name: self.solve(widths, r1, r2, cin, corner.name, full=True)
                  for corner in self.corners}
        notes = []

        # protecting checks
        for message in check_saturation(points) + check_offset_range(points):
            _fail(self, message)

        # phases: auto-zero long enough for the offset budget and the gate reset
        slow = max(points.values(), key=lambda point: point.tau1 + point.tau2)
        t_offset = settle_time(slow.tau1, slow.tau2, 1 - UNSTORED_OFFSET / max(slow.offset_sigma, UNSTORED_OFFSET))
        t_reset = max(point.reset_time for point in points.values())
        t_aze = round_ps(max(t_offset, t_reset, c.lat_fraction * spec.period * 0.3))
        if t_aze >= c.latfall_fraction * spec.period:
            _fail(self, f"gate reset: the gates need {t_reset * 1e9:.3f} ns to reach VCM, past the end of the conversion")
        t_amp = t_aze + c.amp_gap
        t90 = max(settle_time(point.tau1, point.tau2, 0.9) for point in points.values())
        t_lat = max(c.lat_fraction * spec.period, round_ps(t_amp + t90))
        phases = {"t_aze": t_aze, "t_az": t_aze + c.amp_gap / 2, "t_amp": t_amp, "t_lat": t_lat,
                  "t_pd": max(c.on_fraction * spec.period, t_lat + 0.075 * spec.period),
                  "t_latf": c.latfall_fraction * spec.period, "t_on90": t_amp + t90}
        for message in check_gate_reset(points, cin, phases["t_aze"], c.tap_ohms):
            _fail(self, message)

        # bias reservoirs, split into MIMs the rules allow
        worst_charge = max(gate_charge(point, cin) for point in points.values())
        unit = self.kit.cap_density * 1e-12 * self.kit.cap_max_side ** 2
        count = math.ceil(worst_charge / (0.5 * VCM_DROOP) / unit)
        reservoir_side = mim_side(self.kit, worst_charge / (0.5 * VCM_DROOP) / count)
        reservoir = count * mim_capacitance(self.kit, reservoir_side)
        for message in check_vcm_droop(points, cin, reservoir):
            _fail(self, message)
        reservoir_vcml = 2 * c.cout * 0.05 / (0.5 * VCM_DROOP)

        devices = finger(widths, c.finger_max, self.kit)

        # predictions of the rows
        listed = [corner.name for corner in spec.corners]
        worst = worst_gain(points, listed)
        halved = dict(widths)
        for name in ("M3", "M4"):
            halved[name] = (widths[name][0] / 2, widths[name][1])
        fault_db = {name: self.solve(halved, r1, r2, cin, name).gain_db for name in listed}
        energy = self.energy(points[spec.nominal.name], widths, cin, phases)
        for name in listed:
            if points[name].gain_db < PREAMP_GAIN_MIN:
                notes.append(f"gain predicted at {points[name].gain_db:.2f} dB at {name}, under {PREAMP_GAIN_MIN:g} dB")
        if min(fault_db.values()) >= PREAMP_GAIN_MIN:
            notes.append(f"half_second_pair predicted at {min(fault_db.values()):.2f} dB at its worst corner, "
                         f"so the gain row would not catch it")
        if phases["t_pd"] > spec.period:
            notes.append(f"the phases end at {phases['t_pd'] * 1e9:.2f} ns, past the clock period of "
                         f"{spec.period * 1e9:g} ns, so a conversion does not fit the clock rate")
        if phases["t_on90"] > spec.row("power_on").max * 1e-9:
            notes.append(f"power-on predicted at {phases['t_on90'] * 1e9:.3f} ns against {spec.row('power_on').max:g} ns")
        standby = points[spec.nominal.name].standby_current
        if not standby <= spec.row("powerdown_current").max * 1e-6:
            notes.append(f"powered-down current predicted at {standby * 1e6:.2f} uA at {spec.nominal.name}, over "
                         f"{spec.row('powerdown_current').max:g} uA")
        if energy["total"] > (1 - ENERGY_SPARE) * spec.row("energy").max * 1e-12:
            notes.append(f"energy predicted at {energy['total'] * 1e12:.2f} pJ, without the 20% spare under "
                         f"{spec.row('energy').max:g} pJ")

        side = lambda capacitance: mim_side(self.kit, capacitance)
        return Sizing(self.kit.name, devices, side(cin), side(c.cout), reservoir_side, count, side(reservoir_vcml),
                      r1, r2, cin, c.cout, reservoir, c.iref, c.tap_ohms, phases, points, worst, fault_db, energy, tuple(notes),
                      wiring={net: c.wiring_gate + c.junction * sum(widths[name][0] for name in ("S1", "SZ1N", "SZ1P"))
                              for net in ("GP", "GN")} | {net: c.wiring_stage for net in ("X", "Y")}
                      | {net: c.wiring_output for net in ("P", "N")})

    def energy(self, point, widths, cin, phases):
        """Energy of one conversion at the typical corner, counted at VDD."""
        c, vdd = self.choices, point.vdd
        static = (point.itail + point.istage2) * vdd * phases["t_pd"]
        recharge = gate_charge(point, cin) * vdd
        stage_nodes = 2 * (point.cx * (vdd - point.vx) + point.cp * point.vp) * vdd
        gate_per_um = self.bias("nmos", point.corner, self.lmin, vdd / 2, vgs=vdd / 2).cgg
        switched = sum(widths[name][0] for name in ("S1", "S2", "SZ1N", "SZ2N", "SZ1P", "SZ2P", "SL1", "SL2",
                                                    "IAZN", "IAZP", "IAZEN", "IAZEP")) * gate_per_um * vdd ** 2
        return {"static": static, "recharge": recharge, "nodes": stage_nodes, "switches": switched,
                "total": static + recharge + stage_nodes + switched}


# checks, each a list of failures

def check_saturation(points) -> list[str]:
    failures = []
    for point in points.values():
        for device, margin in point.saturation.items():
            if not margin >= SATURATION_MARGIN:
                failures.append(f"saturation: {device} at {point.corner} has {margin * 1e3:.1f} mV beyond its "
                                f"saturation voltage, under {SATURATION_MARGIN * 1e3:.0f} mV")
    return failures


def check_offset_range(points) -> list[str]:
    failures = []
    for point in points.values():
        held = OFFSET_SIGMAS * point.offset_sigma * point.a1 * point.a2
        if not held <= point.output_range:
            failures.append(f"offset range: stage 2 at {point.corner} must hold {held * 1e3:.0f} mV but stays "
                            f"linear over {point.output_range * 1e3:.0f} mV")
    return failures


def check_gate_reset(points, cin, time, tap) -> list[str]:
    failures = []
    for point in points.values():
        level, match = gate_gap(point, cin, time, tap)
        if not (level <= GATE_RESET_LEVEL and match <= GATE_RESET_MATCH):
            failures.append(f"gate reset: at {point.corner} the gates are {level * 1e3:.1f} mV from VCM and "
                            f"{match * 1e3:.3f} mV apart when AZE falls")
    return failures


def check_vcm_droop(points, cin, reservoir) -> list[str]:
    failures = []
    for point in points.values():
        droop = gate_charge(point, cin) / reservoir
        if not droop <= VCM_DROOP:
            failures.append(f"VCM droop: at {point.corner} a slice pulls the reservoir down {droop * 1e3:.1f} mV")
    return failures


def protecting_failures(sizing) -> list[str]:
    """The checks that protect the circuit, run again on a saved sizing."""
    points = sizing.points
    return (check_saturation(points) + check_offset_range(points)
            + check_gate_reset(points, sizing.cin, sizing.phases["t_aze"], sizing.tap_ohms)
            + check_vcm_droop(points, sizing.cin, sizing.reservoir))


def gate_charge(point, cin):
    """Charge that one power-on draws from VCM, both gates moving from VSS."""
    return 2 * (cin + point.gate_common) * point.vcm


def worst_gain(points, names):
    return min(names, key=lambda name: points[name].gain_db)


# helpers


def settle_time(tau1, tau2, fraction):
    """Time at which the step response of two real poles reaches the fraction of its final value."""
    if fraction <= 0:
        return 0.0
    if not fraction < 1:
        raise AbbrixError(f"a step response never reaches {fraction:g} of its final value")
    if abs(tau1 - tau2) < 1e-3 * max(tau1, tau2):
        tau2 = tau1 * 1.001

    def response(t):
        return 1 - (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)

    low, high = 0.0, 50 * (tau1 + tau2)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < fraction else (low, middle)
    return high


def gate_gap(point, cin, time, tap):
    ohms = point.reset_ohms
    tau = (ohms + tap) * cin + ohms * point.gate_common
    skewed = (ohms / (1 - SWITCH_SKEW) + tap) * cin + ohms / (1 - SWITCH_SKEW) * point.gate_common
    level = point.vcm * math.exp(-time / tau)
    return level, abs(point.vcm * (math.exp(-time / skewed) - math.exp(-time / tau)))


def round_ps(seconds):
    return math.ceil(seconds / 5e-12) * 5e-12


def finger(widths, finger_max, kit):
    """Split each width into fingers of at most finger_max um, each a multiple of 10 nm."""
    devices = {}
    for name, (width, length) in widths.items():
        fingers = max(1, math.ceil(width / finger_max - 1e-9))
        each = max(round(width / fingers, 2), round(kit.nmos.wmin * 1e6, 2))
        devices[name] = (round(each * fingers, 3), round(length * 1e6, 3), fingers)
    return devices


def mim_capacitance(kit, side):
    return kit.cap_density * 1e-12 * side ** 2 + kit.cap_perimeter * 1e-6 * 4 * side


def mim_side(kit, capacitance):
    """Side in um of a square MIM with the given capacitance, area and fringe together."""
    area, fringe = kit.cap_density * 1e-12, kit.cap_perimeter * 1e-6
    side = (-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side, 2)
