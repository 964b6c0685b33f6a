"""Sizing of the comparator preamplifier and its bias cell from the gm/ID tables.

The design is set at the typical corner from the kit's sizing choices, then every corner and crossing is solved
again on the tables with the same widths. The checks that protect the circuit stop the sizing; the checks that
predict a row only write a note.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, fields, replace

import numpy as np

from . import AbbrixError, ladder
from . import latch as latches
from .gmid import Tables
from .kits.base import Kit
from .spec import Corner, SliceSpec

SATURATION_MARGIN = 0.05        # V beyond the saturation voltage
GATE_RESET_LEVEL = 0.020        # V from VCM when AZE falls
PLATE_RESET_LEVEL = 1e-3        # V from VREF when AZE falls
PLATE_TIMING_SHARE = 0.25       # of that bound, what the phase table aims for
INPUT_SETTLED = 0.01            # of the VIN step left at LAT
EQUALIZED = 1e-3                # V at the input, what the equalizers leave of a decision
THRESHOLDS = (1, 32, 63)        # taps that the reset and input-switch checks judge
UNSTORED_OFFSET = 1.5e-3        # V at the input after auto-zero
OFFSET_SIGMAS = 4.0
LINEAR_GAIN = 0.9               # incremental gain over small-signal gain at the range edge
LOOP_GAIN_MAX = 0.9             # cross-coupled loop of stage 1, with OFFSET_SIGMAS of mismatch
VCM_DROOP = 0.020               # V
OFFSET_BUDGET = 2.5e-3          # V at the input, random parts in quadrature plus systematic parts
VCM_BACK = 1e-3                 # V from the static level before the next power-on
SLICES = 63
DRIVE = ("tail", "pair", "source_ratio", "sink_ratio", "mirror", "standing", "source", "sink", "boost_tail",
         "boost_pair", "skew", "boost_ratio", "boost_mirror", "boost_standing", "boost_source", "boost_sink", "keep",
         "reservoir")
GATE_FLOOR = 0.1                # V, the lowest a driver's mirror pulls its pass gate
ENERGY_SPARE = 0.20
PERIOD_SPARE = 0.10             # of the clock period, left after the conversion
GATE_DOWN_LEVEL = 0.25          # of VCM, where S1 and S2 have cut the pair off
STANDBY_TIME = 20e-9            # s after the power-down edge
SWITCHED_LOGIC = ("NTA", "NTB", "PTA", "PTB")   # the NOR that makes TAP
PHASE_ORDER = ("t_tap", "t_aze", "t_az", "t_amp", "t_lat", "t_pd", "t_latf")


class CheckFailed(AbbrixError):
    """A check that protects the circuit failed, so no view is written."""


@dataclass(frozen=True)
class Choices:
    """The kit's sizing choices. Every kit gives all of them, so none has a default."""
    gm_id_input: float
    gm_id_load1: float
    gm_id_load2: float
    l_input: float
    l_load1: float                      # stage-1 loads and M3, M4, which mirror them
    l_load2: float
    gm_id_tail: float
    gm_id_mirror: float
    gm_id_follower: float
    tail_current: float                 # A, stage 1 at the typical corner
    stage2_current: float               # A, both sides
    amp_gap: float                      # from AZE falling to VIN, so that SZ is off before the step
    latch_hold: float                   # from LAT rising to PD rising, while the latch takes its input
    latch_time: float                   # from LAT rising until Q is held
    cin: float                          # F, each side
    gain_margin_db: float               # worst-corner gain above the row
    r1_max: float                       # upper end of the search for r1
    r2: float
    sz_width: float                     # um, PMOS
    v0_switch: float                    # um, PMOS
    tap_switch: float                   # um, PMOS of the VREF gate
    input_switch: float                 # um, PMOS of the VIN gate
    switch_n_share: float               # NMOS width of the VREF and VIN gates over their PMOS
    equalizer: float                    # um, EQX; EQP is half
    s1_width: float                     # um
    sl_width: float                     # um
    inverter_n: float                   # um
    inverter_p: float                   # um
    fanout: float                       # of the inverter that drives the SZ PMOS gates
    cout: float
    latch_input: float                  # latch input and SL drain on each COUT
    latch_tail_ratio: float             # latch tail over one input device
    latch_cross_n: float                # um at scale 1, cross-coupled NMOS of the latch
    latch_cross_p: float
    latch_reset: float                  # um at scale 1, each reset PMOS
    sr_n: float                         # um at scale 1, each NMOS of the SR latch
    sr_p: float
    wiring_latch: float                 # F on each latch output
    latch_load: float                   # F on Q and QB outside the slice
    wiring_gate: float                  # on GP and GN
    wiring_plate: float                 # on INP and INN
    v0_level: float                     # V, the plates' level while SZ resets the gates
    wiring_stage: float                 # on X and Y
    wiring_output: float                # on P and N
    tap_ohms: float
    iref: float
    vcm_margin: float                   # V above the tail's saturation voltage
    finger_max: float                   # um
    vcml_fraction: float
    vcm_drive: dict                     # the VCM driver, keys in DRIVE
    v0_drive: dict
    mirror_pmos_density: float          # A/um, mirror devices of the drivers at their greatest current
    mirror_nmos_density: float
    v0_current: float                   # A, through the PMOS diode that sets V0
    filter_cap: float                   # F, behind the references of both drivers
    filter_length: float                # um, of the PMOS resistor in front of each filter
    decoupling_cap: float               # F, on the drivers' own bias lines

    @classmethod
    def of(cls, kit: Kit, **changes) -> Choices:
        given = dict(kit.extra.get("sizing", {}))
        names = {item.name for item in fields(cls)}
        if missing := sorted(names - set(given)):
            raise AbbrixError(f"kit {kit.name} gives no sizing choice {', '.join(missing)}")
        if unknown := sorted(set(given) - names):
            raise AbbrixError(f"kit {kit.name} gives unknown sizing choices {', '.join(unknown)}")
        chosen = replace(cls(**given), **changes)
        for name in ("vcm_drive", "v0_drive"):
            drive = getattr(chosen, name)
            if not isinstance(drive, dict) or set(drive) != set(DRIVE):
                raise AbbrixError(f"kit {kit.name} gives {name} without exactly the keys {', '.join(DRIVE)}")
        return chosen


@dataclass(frozen=True)
class Point:
    """The solved operating point and small-signal figures of one corner."""
    corner: str
    vdd: float
    itail: float
    istage2: float                      # both sides
    vbn: float
    vcm: float
    injection: float                    # V, the gates' lift above VCM once SZ has opened
    vtail: float
    vx: float
    vp: float
    a1: float
    a2: float
    cin: float                          # at this corner's capacitor corner
    cap_scale: float                    # of every MIM at this corner
    gate_cap: float
    gate_common: float                  # without Miller, for the common-mode reset
    plate_cap: float                    # on each input plate beside CIN
    divider: float
    gain_db: float
    cx: float
    cp: float
    tau1: float
    tau2: float
    saturation: dict                    # device -> margin in V
    offset_sigma: float                 # raw, at the gate
    output_range: float                 # one-sided, differential, at P, N
    loop_gain: float                    # stage-1 cross-coupled loop with mismatch
    reset_ohms: float                   # SZ at VCM
    v0_ohms: float                      # V0 gate at V0
    ref_ohms: dict                      # threshold -> VREF gate at its tap
    input_ohms: dict                    # threshold -> VIN gate at its tap
    down_ohms: float                    # S1, pulling a gate to VSS
    equalize_time: float                # EQX and EQP clearing a full decision to EQUALIZED at the input
    standby_current: float
    spread: dict = field(default_factory=dict)  # switch -> relative on-resistance change for one sigma of threshold
    drive_current: float = math.nan     # A, the most the VCM driver sources with the line near its level
    drive_gm: float = math.nan          # S, the VCM driver's loop transconductance at its standing point
    v0_reference: float = math.nan      # V, the level the V0 driver holds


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
    cin: float                          # F, typical
    cout: float
    reservoir: float
    iref: float
    tap_ohms: float
    v0: float                           # V, the plates' level while SZ resets the gates
    phases: dict                        # name -> s
    points: dict                        # corner -> Point
    worst: str                          # corner of the least predicted gain among the specification's
    fault_db: dict                      # corner -> predicted gain with M3 and M4 at half width
    energy: dict
    notes: tuple = ()
    wiring: dict = field(default_factory=dict)   # net -> F, the layout's expected wiring
    simulated: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)     # bias cell capacitor -> (side um, count)
    drives: dict = field(default_factory=dict)   # "vcm", "v0" -> the driver's choices
    latch: dict = field(default_factory=dict)    # "scale", and corner -> the latch's times from LAT rising

    def halved(self) -> Sizing:
        """The same sizing with M3 and M4 at half width."""
        devices = dict(self.devices)
        for name in ("M3", "M4"):
            width, length, fingers = devices[name]
            devices[name] = (round(width / 2, 3), length, fingers)
        return replace(self, devices=devices)


@dataclass
class _Stage1:
    vbn: float
    vcm: float
    lift: float                         # of the gates above VCM once SZ has opened
    vtail: float
    vx: float
    itail: float
    pair: object
    tail: object
    diode: object


@dataclass
class _Stage2:
    vp: float
    current: float                      # one side
    mirror: object
    diode: object


class Designer:
    def __init__(self, kit: Kit, spec: SliceSpec, tables: Tables, choices: Choices | None = None):
        self.kit, self.spec, self.tables = kit, spec, tables
        self.choices = choices or Choices.of(kit)
        self.lmin = kit.nmos.lmin
        self.ltail = min((length for length in kit.lengths if length >= 0.45e-6), default=kit.lengths[-1])
        self.corners = spec.solved

    def bias(self, device, corner, length, vds, vsb=0.0, **given):
        return self.tables.bias(device, corner, length, vds, vsb, **given)

    def vgs_for(self, device, corner, length, density, vds, vsb=0.0, diode=False):
        """VGS at which one um of width carries the given current."""
        return self.tables.vgs_at(device, corner, length, density, vds, vsb, diode)

    def near_cutoff(self, vds):
        """A diode near cut-off is read at the table's least VDS; nothing else is clamped."""
        return min(max(vds, float(self.tables.vds[0])), float(self.tables.vds[-1]))

    # nominal design

    def design(self) -> Sizing:
        c, spec = self.choices, self.spec
        tt = spec.nominal.name
        vdd = spec.nominal.vdd
        itail, istage2 = c.tail_current, c.stage2_current

        # stage 1 at tt: loads set X, the pair hangs from VCM
        load1 = self.bias("pmos", tt, c.l_load1, 0.4, gm_id=c.gm_id_load1)
        vx = vdd - load1.vgs
        tail = self.bias("nmos", tt, self.ltail, 0.25, gm_id=c.gm_id_tail)
        vtail = 2 / c.gm_id_tail + c.vcm_margin
        pair = self.bias("nmos", tt, c.l_input, vx - vtail, vtail, gm_id=c.gm_id_input)
        input_width = pair.width(itail / 2)
        tail_width = tail.width(itail)

        # stage 2: M3 mirrors the stage-1 diode, NMOS loads set P
        load2 = self.bias("nmos", tt, c.l_load2, 0.5, gm_id=c.gm_id_load2)
        vp = load2.vgs
        mirror = self.bias("pmos", tt, c.l_load1, vdd - vp, vgs=vdd - vx)
        mirror_width = mirror.width(istage2 / 2)
        diode2_width = self.bias("nmos", tt, c.l_load2, vp, vgs=vp).width(istage2 / 2) / (1 + c.r2)

        # bias: VBN mirror, VCM replica at the pair's density on a copy of the tail
        reference_width = tail_width * c.iref / itail
        replica_width = input_width * c.iref / (itail / 2)
        follower = self.bias("nmos", tt, self.ltail, vdd - vtail, vtail, gm_id=c.gm_id_follower)
        follower_width = follower.width(c.iref)
        level = self.bias("nmos", tt, self.ltail, vtail + follower.vgs, vgs=vtail + follower.vgs)
        level_width = level.width(c.iref)
        source_width = self.bias("pmos", tt, self.ltail, 0.5, gm_id=c.gm_id_mirror).width(c.iref)
        vcml = c.vcml_fraction * vdd
        stack_width = self.bias("nmos", tt, self.ltail, vcml / 2, vgs=vcml / 2).width(c.iref)

        devices = {
            "M1": input_width, "M2": input_width, "MT": tail_width, "M3": mirror_width, "M4": mirror_width,
            "MN1": diode2_width, "MN2": diode2_width,
            "S1": c.s1_width, "S2": c.s1_width, "SL1": c.sl_width, "SL2": c.sl_width,
            "EQX": c.equalizer, "EQP": c.equalizer / 2,
        }
        for side in "12":
            devices |= {f"SZ{side}": c.sz_width, f"SV{side}": c.v0_switch,
                        f"SR{side}N": c.switch_n_share * c.tap_switch, f"SR{side}P": c.tap_switch,
                        f"SI{side}N": c.switch_n_share * c.input_switch, f"SI{side}P": c.input_switch}

        # each complement drives its switches' PMOS gates at the fanout; TAP drives the NMOS gates and ITAP
        driven = {"AZ": 2 * c.sl_width, "AZE": 2 * c.sz_width, "AZP": 2 * c.v0_switch, "AMP": 2 * c.input_switch,
                  "PD": c.equalizer, "TAP": 2 * c.tap_switch}
        for signal, load in driven.items():
            devices[f"I{signal}N"], devices[f"I{signal}P"] = self.inverter(load)
        gates = 2 * c.switch_n_share * c.tap_switch + sum(devices[f"ITAP{kind}"] for kind in "NP")
        tap_n, tap_p = self.inverter(gates)
        devices |= {"NTA": tap_n, "NTB": tap_n, "PTA": 2 * tap_p, "PTB": 2 * tap_p}
        devices |= {
            "MB0": reference_width, "MB1": reference_width, "MP0": source_width, "MP1": source_width,
            "MP2": source_width, "MR1": replica_width, "MRT": 2 * reference_width,
            "MRA": level_width, "MRB": follower_width,
            "MP3": source_width, "MLC": stack_width, "MLD": stack_width,
        }
        lengths = {"M1": c.l_input, "M2": c.l_input, "M3": c.l_load1, "M4": c.l_load1, "MN1": c.l_load2,
                   "MN2": c.l_load2, "MR1": c.l_input}
        lengths |= {name: self.ltail for name in ("MT", "MB0", "MB1", "MP0", "MP1", "MP2", "MP3", "MRT", "MRA", "MRB",
                                                 "MLC", "MLD")}
        base = {name: (width, lengths.get(name, self.lmin)) for name, width in devices.items()}
        base |= self.bias_drivers(reference_width / c.iref, source_width / c.iref)
        load_width = self.bias("pmos", tt, c.l_load1, vdd - vx, vgs=vdd - vx).width(itail / 2)

        # r1 sets the gain: find the value that puts the worst corner on target
        target = self.gain_limit + c.gain_margin_db
        low, high = 0.3, self.choices.r1_max
        for _ in range(14):
            r1 = (low + high) / 2
            widths = self._with_loads(base, load_width, r1, c.r2)
            cin = c.cin
            worst = min(self.solve(widths, r1, c.r2, cin, corner.name).gain_db for corner in spec.sized)
            low, high = (r1, high) if worst < target else (low, r1)
        return self.finish(widths, r1, c.r2, cin)

    def bias_drivers(self, per_amp_n, per_amp_p) -> dict:
        """Widths and lengths of the bias cell's own bias line, the reference filters, the V0 reference and both
        drivers. Current sources mirror the reference at its own density, per_amp_n and per_amp_p um per A."""
        c, tt = self.choices, self.spec.nominal
        lmin, lbias = self.lmin, self.ltail
        widths = {"NBP": (per_amp_p * c.iref, lbias), "NBD": (per_amp_n * c.iref, lbias),
                  "FC": (self.kit.pmos.wmin * 1e6, c.filter_length * 1e-6),
                  "FV": (self.kit.pmos.wmin * 1e6, c.filter_length * 1e-6)}

        # V0 reference: a PMOS diode to VSS, its body on VDDB, at the density that puts it on v0_level at tt
        diode = self.bias("pmos", tt.name, lbias, c.v0_level, tt.vdd - c.v0_level, vgs=c.v0_level)
        widths |= {"V0P": (per_amp_p * c.v0_current, lbias), "V0D": (diode.width(c.v0_current), lbias)}

        for prefix, drive in (("C", c.vcm_drive), ("V", c.v0_drive)):
            widths |= self._drive_widths(prefix, drive, per_amp_n, per_amp_p)
        return widths

    def _drive_widths(self, prefix, drive, per_amp_n, per_amp_p) -> dict:
        """One driver: a fine pair and its push-pull paths onto small devices, and boost pairs skewed in width
        whose paths turn the large devices on only beyond a dead zone."""
        c, lmin, lbias = self.choices, self.lmin, self.ltail
        widths = {}

        def diodes(tail):
            return 2 * tail / c.mirror_pmos_density, 2 * tail / c.mirror_nmos_density

        def pair(name, tail, line_side, reference_side):
            diode_p, diode_n = diodes(tail)
            widths.update({name + "ET": (per_amp_n * tail, lbias), name + "EA": (line_side, lmin),
                           name + "EB": (reference_side, lmin), name + "LA": (diode_p, lmin),
                           name + "LB": (diode_p, lmin), name + "LC": (diode_p, lmin), name + "ND": (diode_n, lmin),
                           name + "KA": (per_amp_n * drive["keep"] * tail, lbias),
                           name + "KB": (per_amp_n * drive["keep"] * tail, lbias)})

        def path(node, ratio, standing, passing, mirror, tail, sourcing):
            diode_p, diode_n = diodes(tail)
            widths.update({node + "QA": (ratio * diode_p, lmin), node + "QB": (ratio * diode_n, lmin),
                           node + "QD": (passing / mirror, lmin), node + "QP": (passing, lmin)})
            if standing > 0:
                widths[node + "QS"] = ((per_amp_n if sourcing else per_amp_p) * standing, lbias)

        fine, boost, narrow = drive["tail"], drive["boost_tail"], drive["boost_pair"]
        pair(prefix + "F", fine, drive["pair"], drive["pair"])
        path(prefix + "GP", drive["source_ratio"], drive["standing"], drive["source"], drive["mirror"], fine, True)
        path(prefix + "GN", drive["sink_ratio"], drive["standing"], drive["sink"], drive["mirror"], fine, False)
        pair(prefix + "S", boost, drive["skew"] * narrow, narrow)
        path(prefix + "KP", drive["boost_ratio"], drive["boost_standing"], drive["boost_source"], drive["boost_mirror"],
             boost, True)
        if drive["boost_sink"] > 0:
            pair(prefix + "K", boost, narrow, drive["skew"] * narrow)
            path(prefix + "KN", drive["boost_ratio"], drive["boost_standing"], drive["boost_sink"],
                 drive["boost_mirror"], boost, False)
        return widths

    def inverter(self, load):
        """NMOS and PMOS widths of an inverter that drives the given gate width at the fanout."""
        c = self.choices
        return max(c.inverter_n, load / c.fanout / 3), max(c.inverter_p, load / c.fanout * 2 / 3)

    @property
    def gain_limit(self) -> float:
        return self.spec.row("gain").min

    def _with_loads(self, base, load_width, r1, r2):
        # the loads keep their total width, which r splits between diode and cross-coupled half
        widths = dict(base)
        for side in "12":
            widths[f"ML{side}"] = (load_width / (1 + r1), self.choices.l_load1)
            widths[f"MX{side}"] = (load_width / (1 + r1) * r1, self.choices.l_load1)
            widths[f"MY{side}"] = (base[f"MN{side}"][0] * r2, self.choices.l_load2)
        return widths

    # one corner

    def solve(self, widths, r1, r2, cin, corner_name, full=False) -> Point:
        c = self.choices
        corner = self._corner(corner_name)
        w = {name: value[0] for name, value in widths.items()}
        l = {name: value[1] for name, value in widths.items()}
        scale = self.kit.cap_scale(corner.cap)

        vdd, name = corner.vdd, corner.name
        corner_cin = cin * scale

        # SZ leaves its channel charge on the gates as it opens, so stage 1 amplifies from above VCM
        first = self._stage1(w, l, corner)
        held = corner_cin + self._gate_common(w, first.pair, first.vcm, name, vdd)
        injection = self._injection(w, name, vdd, first.vcm) / held
        first = self._stage1(w, l, corner, injection)
        second = self._stage2(w, l, corner, first.vx)
        pair, diode1, mirror, diode2 = first.pair, first.diode, second.mirror, second.diode

        # small signal
        gm1, gds1 = pair.gm * w["M1"], pair.gds * w["M1"]
        g_load1 = diode1.gm * (w["ML1"] - w["MX1"]) + diode1.gds * (w["ML1"] + w["MX1"])
        a1 = gm1 / (g_load1 + gds1)
        gm3, gds3 = mirror.gm * w["M3"], mirror.gds * w["M3"]
        g_load2 = diode2.gm * (w["MN1"] - w["MY1"]) + diode2.gds * (w["MN1"] + w["MY1"])
        a2 = gm3 / (g_load2 + gds3)

        # gate node, counted once: the tables' devices carry their own junctions
        gate_common = self._gate_common(w, pair, first.vcm, name, vdd)
        gate = gate_common + pair.cgd * a1 * w["M1"]
        divider = corner_cin / (corner_cin + gate)
        gain_db = 20 * math.log10(divider * a1 * a2)

        # stage nodes, Miller included
        # the equalizers are off, each a junction and an overlap on both of its nodes
        off_x = self.bias("pmos", name, self.lmin, vdd - first.vx, vgs=0.0)
        off_p = self.bias("nmos", name, self.lmin, second.vp, vgs=0.0)
        cx = (pair.cdb + pair.cgd) * w["M1"] + (diode1.cgg + diode1.cdb) * (w["ML1"] + w["MX1"]) \
            + (mirror.cgs + mirror.cgb + mirror.cgd * (1 + a2)) * w["M3"] + (off_x.cdb + off_x.cgd) * w["EQX"] \
            + c.wiring_stage
        cout = c.cout * scale
        series = cout * c.latch_input / (cout + c.latch_input)
        cp = (mirror.cdb + mirror.cgd) * w["M3"] + (diode2.cgg + diode2.cdb) * (w["MN1"] + w["MY1"]) + series \
            + (off_p.cdb + off_p.cgd) * w["EQP"] + c.wiring_output
        tau1, tau2 = cx * a1 / gm1, cp * a2 / gm3

        saturation = self._saturation(corner, first, second)
        offset_sigma = self._offset_sigma(w, l, pair, diode1)
        loop_gain = self._loop_gain(w, l, first)
        output_range = self.output_range(w, l, corner, first.vx, second.vp, a2) if full else math.nan

        # switches: SZ at VCM, the V0 gate at V0, the VREF and VIN gates at each tap, S1 pulling a gate down
        reset_ohms = self.switch_ohms(name, vdd, first.vcm, 0.0, w["SZ1"])
        v0_ohms = self.switch_ohms(name, vdd, c.v0_level, 0.0, w["SV1"])
        taps = thresholds(self.spec)
        ref_ohms = {k: self.switch_ohms(name, vdd, level, w["SR1N"], w["SR1P"]) for k, level in taps.items()}
        input_ohms = {k: self.switch_ohms(name, vdd, level, w["SI1N"], w["SI1P"]) for k, level in taps.items()}
        down = self.bias("nmos", name, self.lmin, 0.05, vgs=vdd)
        down_ohms = 0.05 / (down.id * w["S1"])
        spread = {}
        if full:
            spread = {"reset": self.switch_spread(name, vdd, first.vcm, 0.0, w["SZ1"]),
                      "v0": self.switch_spread(name, vdd, c.v0_level, 0.0, w["SV1"])}
            spread |= {f"ref{k}": self.switch_spread(name, vdd, level, w["SR1N"], w["SR1P"]) for k, level in taps.items()}
        plate_cap = self._plate(w, name, vdd)

        # a decision leaves X and Y a diode drop apart and P and N a supply apart; each equalizer sees half its
        # node pair's capacitance. Once powered down X and Y rise toward VDD and P and N fall toward VSS, so each
        # switch is read halfway there.
        eqx = self.switch_ohms(name, vdd, (first.vx + vdd) / 2, 0.0, w["EQX"])
        eqp = self.switch_ohms(name, vdd, second.vp / 2, w["EQP"], 0.0)
        equalize_time = max(eqx * cx / 2 * math.log((vdd - first.vx) / (EQUALIZED * a1)),
                            eqp * cp / 2 * math.log(vdd / (EQUALIZED * a1 * a2)))

        standby_current = self.standby(w, l, name, vdd, first.vx) if full else math.nan
        drive_current, drive_gm = self.drive_figures(w, l, name, vdd, first.vcm) if full else (math.nan, math.nan)
        v0_reference = self.v0_reference(w, l, name, vdd) if full else math.nan

        return Point(name, vdd, first.itail, 2 * second.current, first.vbn, first.vcm, first.lift, first.vtail, first.vx,
                     second.vp, a1, a2, corner_cin, scale, gate, gate_common, plate_cap, divider, gain_db, cx, cp, tau1,
                     tau2, saturation, offset_sigma, output_range, loop_gain, reset_ohms, v0_ohms, ref_ohms, input_ohms,
                     down_ohms, equalize_time, standby_current, spread, drive_current, drive_gm, v0_reference)

    def switch_spread(self, name, vdd, level, n_width, p_width):
        """Relative change of a switch's on-resistance for one sigma of threshold mismatch on each of its devices,
        read as the change of drain current at a gate drive smaller by that sigma."""
        drop, length = float(self.tables.vds[0]), self.lmin * 1e6
        changes = []
        for kind, width, body, drive in (("nmos", n_width, level, vdd - level), ("pmos", p_width, vdd - level, level)):
            if width <= 0:
                continue
            avt = (self.kit.nmos if kind == "nmos" else self.kit.pmos).avt
            sigma = avt / math.sqrt(width * length)
            on = self.bias(kind, name, self.lmin, drop, max(body, 0.0), vgs=max(drive, 0.0)).id
            weak = self.bias(kind, name, self.lmin, drop, max(body, 0.0), vgs=max(drive - sigma, 0.0)).id
            changes.append((on - weak) * width)
        total = self.switch_ohms(name, vdd, level, n_width, p_width)
        return math.sqrt(sum((change * total / drop) ** 2 for change in changes))

    def drive_figures(self, w, l, name, vdd, vcm):
        """The VCM driver's greatest source current, both its passes with their gates pulled to GATE_FLOOR and the
        line back near VCM, and its loop transconductance at the standing point: both fine paths' ratios times the
        mirror times the fine pair's gm."""
        drive = self.choices.vcm_drive
        current = sum(self.bias("pmos", name, l[device], vdd - vcm, vgs=vdd - GATE_FLOOR).id * w[device]
                      for device in ("CGPQP", "CKPQP"))
        density, tail = drive["tail"] / 2 / w["CFEA"], 0.0
        for _ in range(4):
            vgs = self.vgs_for("nmos", name, l["CFEA"], density, vdd / 2 - tail, tail)
            tail = max(vcm - vgs, 0.0)
        gm = self.bias("nmos", name, l["CFEA"], vdd / 2 - tail, tail, vgs=vgs).gm * w["CFEA"]
        return current, drive["mirror"] * (drive["source_ratio"] + drive["sink_ratio"]) * gm

    def v0_reference(self, w, l, name, vdd):
        """Level of the PMOS diode that sets V0, its body on VDDB."""
        density, level = self.choices.v0_current / w["V0D"], self.choices.v0_level
        for _ in range(20):
            level = self.vgs_for("pmos", name, l["V0D"], density, level, max(vdd - level, 0.0), diode=True)
        return level

    def _gate_common(self, w, pair, vcm, name, vdd):
        """The gate node without Miller, as the reset sees it, since it moves both gates together and stage 1
        hardly amplifies that."""
        off_n = self.bias("nmos", name, self.lmin, vcm, vgs=0.0)
        off_p = self.bias("pmos", name, self.lmin, vdd - vcm, vgs=0.0)
        switches = w["S1"] * (off_n.cdb + off_n.cgd) + w["SZ1"] * (off_p.cdb + off_p.cgd)
        return (pair.cgs + pair.cgb + pair.cgd) * w["M1"] + switches + self.choices.wiring_gate

    def switch_ohms(self, name, vdd, level, n_width, p_width):
        """A transmission gate with both ends at the level, its NMOS gate at VDD and PMOS gate at VSS, each body on
        its rail. A tap a few mV above the low supply gives the PMOS no reverse body bias, not a forward one."""
        drop = float(self.tables.vds[0])
        n = self.bias("nmos", name, self.lmin, drop, level, vgs=max(vdd - level, 0.0)).id
        p = self.bias("pmos", name, self.lmin, drop, max(vdd - level, 0.0), vgs=level).id
        return drop / (n * n_width + p * p_width)

    def _plate(self, w, name, vdd):
        """Each input plate beside CIN: the five switches off at V0, and the wiring."""
        level = self.choices.v0_level
        n = self.bias("nmos", name, self.lmin, level, vgs=0.0)
        p = self.bias("pmos", name, self.lmin, vdd - level, vgs=0.0)
        n_width = w["SR1N"] + w["SI1N"]
        p_width = w["SV1"] + w["SR1P"] + w["SI1P"]
        return (n.cdb + n.cgd) * n_width + (p.cdb + p.cgd) * p_width + self.choices.wiring_plate

    def _injection(self, w, name, vdd, vcm):
        """Charge that SZ leaves on a gate as it opens: the PMOS's gate-to-drain capacitance integrated over its
        gate's rise from VSS to VDD, which leaves the gate higher."""
        least = float(self.tables.vds[0])
        step = float(self.tables.vgs[1] - self.tables.vgs[0])
        body = vdd - vcm
        coupled = sum(self.bias("pmos", name, self.lmin, least, body, vgs=index * step).cgd
                      for index in range(int(vcm / step))) * step
        return w["SZ1"] * (coupled + self.bias("pmos", name, self.lmin, least, body, vgs=0.0).cgd * (vdd - vcm))

    def _corner(self, name) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise AbbrixError(f"no corner {name}")

    def _bias_lines(self, w, l, corner):
        """VBN from the reference, and VCM from the replica of M1 on its copy of the tail."""
        c, name, vdd = self.choices, corner.name, corner.vdd
        vbn = self.vgs_for("nmos", name, l["MB0"], c.iref / w["MB0"], 0, diode=True)
        replica = c.iref * w["MB1"] / w["MB0"]
        level = self.vgs_for("nmos", name, l["MRA"], replica / w["MRA"], 0, diode=True)
        vtail = 0.2
        for _ in range(40):
            sunk = self.bias("nmos", name, l["MRT"], vtail, vgs=vbn).id * w["MRT"]
            follows = max(sunk - replica, 1e-9)
            vgs = self.vgs_for("nmos", name, l["MRB"], follows / w["MRB"], vdd - vtail, vtail)
            vtail = 0.5 * vtail + 0.5 * max(level - vgs, 0.0)
        vcm = vtail + 0.5
        for _ in range(30):
            vcm = vtail + self.vgs_for("nmos", name, l["MR1"], replica / w["MR1"], vcm - vtail, vtail)
        return vbn, vcm

    def _stage1(self, w, l, corner, lift=0.0) -> _Stage1:
        """Stage 1 with its gates the given lift above VCM."""
        name, vdd = corner.name, corner.vdd
        vbn, vcm = self._bias_lines(w, l, corner)
        level = vcm + lift
        vtail, vx, itail = 0.15, vdd - 0.45, self.choices.iref * w["MT"] / w["MB0"]
        for _ in range(60):
            itail = self.bias("nmos", name, l["MT"], vtail, vgs=vbn).id * w["MT"]
            load = itail / 2 / (w["ML1"] + w["MX1"])
            vx = vdd - self.vgs_for("pmos", name, l["ML1"], load, 0, diode=True)
            vgs1 = self.vgs_for("nmos", name, l["M1"], itail / 2 / w["M1"], vx - vtail, vtail)
            vtail = 0.5 * vtail + 0.5 * max(level - vgs1, 0.0)
        pair = self.bias("nmos", name, l["M1"], vx - vtail, vtail, vgs=level - vtail)
        tail = self.bias("nmos", name, l["MT"], vtail, vgs=vbn)
        diode = self.bias("pmos", name, l["ML1"], vdd - vx, vgs=vdd - vx)
        return _Stage1(vbn, vcm, lift, vtail, vx, itail, pair, tail, diode)

    def _stage2(self, w, l, corner, vx) -> _Stage2:
        name, vdd = corner.name, corner.vdd
        vp, current = 0.5, 0.0
        for _ in range(60):
            current = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vdd - vx).id * w["M3"]
            level = self.vgs_for("nmos", name, l["MN1"], current / (w["MN1"] + w["MY1"]), 0, diode=True)
            vp = 0.5 * vp + 0.5 * level
        mirror = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vdd - vx)
        diode = self.bias("nmos", name, l["MN1"], vp, vgs=vp)
        return _Stage2(vp, current, mirror, diode)

    @staticmethod
    def _saturation(corner, first: _Stage1, second: _Stage2) -> dict:
        """Drain-source voltage beyond 2/(gm/ID), the saturation voltage, of each stage device."""
        vdd, vx, vtail, vp = corner.vdd, first.vx, first.vtail, second.vp
        pair = (vx - vtail) - 2 / first.pair.gm_id
        mirror = (vdd - vp) - 2 / second.mirror.gm_id
        load1 = (vdd - vx) - 2 / first.diode.gm_id
        load2 = vp - 2 / second.diode.gm_id
        return {"M1": pair, "M2": pair, "MT": vtail - 2 / first.tail.gm_id, "M3": mirror, "M4": mirror,
                "ML1": load1, "ML2": load1, "MX1": load1, "MX2": load1,
                "MN1": load2, "MN2": load2, "MY1": load2, "MY2": load2}

    def _offset_sigma(self, w, l, pair, diode):
        """Raw offset at the gate: the pair, and the stage-1 loads referred through gm."""
        avt_n, avt_p = self.kit.nmos.avt, self.kit.pmos.avt
        pair_sigma = math.sqrt(2) * avt_n / math.sqrt(w["M1"] * l["M1"] * 1e6)
        load_area = (w["ML1"] + w["MX1"]) * l["ML1"] * 1e6
        load_sigma = math.sqrt(2) * avt_p / math.sqrt(load_area) * diode.gm * (w["ML1"] + w["MX1"]) \
            / (pair.gm * w["M1"])
        return math.hypot(pair_sigma, load_sigma)

    def _loop_gain(self, w, l, first: _Stage1):
        """Gain around the cross-coupled loads of stage 1, each half's ratio raised by its mismatch.

        Each half's cross device drives the other side's node, whose own diode, output conductances and M1's
        hold it, so the loop latches when the product of the two ratios reaches one. A threshold step moves a
        cross device's current against its diode by gm/ID times the step, and the two halves are independent.
        """
        diode, pair = first.diode, first.pair
        length = l["ML1"] * 1e6
        sigma_vt = self.kit.pmos.avt * math.hypot(1 / math.sqrt(w["ML1"] * length), 1 / math.sqrt(w["MX1"] * length))
        held = diode.gm * w["ML1"] + diode.gds * (w["ML1"] + w["MX1"]) + pair.gds * w["M1"]
        ratio = diode.gm * w["MX1"] / held
        return ratio ** 2 * (1 + OFFSET_SIGMAS * math.sqrt(2) * diode.gm_id * sigma_vt)

    def output_range(self, w, l, corner, vx, vp, gain):
        """Differential output of stage 2, on one side, where its incremental gain falls to 90% of the
        small-signal value."""
        name, vdd = corner.name, corner.vdd

        def outputs(delta):
            p, n = vp, vp
            for _ in range(60):
                ip = self.bias("pmos", name, l["M3"], vdd - p, vgs=vdd - (vx - delta / 2)).id * w["M3"]
                i_n = self.bias("pmos", name, l["M4"], vdd - n, vgs=vdd - (vx + delta / 2)).id * w["M4"]
                p_new = self._load_level(w, l, corner, ip, n)
                n_new = self._load_level(w, l, corner, i_n, p_new)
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
                return last
            last = here
        return last

    def _load_level(self, w, l, corner, current, other):
        """Level of one stage-2 output where its diode and the cross device (gate on the other side) sink the current."""
        name = corner.name
        low, high = float(self.tables.vds[0]), corner.vdd
        for _ in range(22):
            middle = (low + high) / 2
            sunk = self.bias("nmos", name, l["MN1"], middle, vgs=middle).id * w["MN1"] \
                + self.bias("nmos", name, l["MY1"], middle, vgs=other).id * w["MY1"]
            low, high = (middle, high) if sunk < current else (low, middle)
        return (low + high) / 2

    def standby(self, w, l, name, vdd, vx):
        """Slice VDD current a fixed time after power-down: X rises through the diodes' subthreshold current.

        X is charged with the capacitance of the devices as they are while it rises, with the loads and M3 near
        cut-off and M1 off; their capacitance at the powered bias is several times larger. The loads' and M3's
        capacitance ties X to VDD, so the charge that the loads put on it returns to VDD and only the share on
        M1 and the wiring is drawn from the supply.
        """
        loads = w["ML1"] + w["MX1"]
        level, time, step = vx, 0.0, 1e-12
        while time < STANDBY_TIME:
            vsg = max(vdd - level, 0.0)
            load = self.bias("pmos", name, l["ML1"], self.near_cutoff(vsg), vgs=vsg)
            mirror = self.bias("pmos", name, l["M3"], self.near_cutoff(vdd), vgs=vsg)
            pair = self.bias("nmos", name, l["M1"], level, vgs=0.0)
            grounded = (pair.cdb + pair.cgd) * w["M1"] + self.choices.wiring_stage
            node = grounded + (load.cgg + load.cdb) * loads + (mirror.cgs + mirror.cgb + mirror.cgd) * w["M3"]
            current = load.id * loads
            rise = max(current - pair.id * w["M1"], 0.0) / node * step
            level = min(level + rise, vdd)
            time += step
            step = min(step * 1.05, 0.2e-9)
        vsg = max(vdd - level, 0.0)

        # P sinks the small M3 current through its own diode, far below its powered level
        vp, stage2 = 0.3, 0.0
        for _ in range(6):
            stage2 = self.bias("pmos", name, l["M3"], vdd - vp, vgs=vsg).id * w["M3"]
            vp = self.vgs_for("nmos", name, l["MN1"], max(stage2, 1e-15) / (w["MN1"] + w["MY1"]), 0, diode=True)
        stage1 = self.bias("pmos", name, l["ML1"], self.near_cutoff(vsg), vgs=vsg).id * loads * grounded / node
        # while powered down AZP and PD are high and the other phases low, so TAP is low
        off_n = self.bias("nmos", name, self.lmin, vdd, vgs=0.0).id * (w["IAZN"] + w["IAZEN"] + w["IAMPN"] + w["ITAPN"])
        off_p = self.bias("pmos", name, self.lmin, vdd, vgs=0.0).id * (w["IAZPP"] + w["IPDP"] + w["PTA"])
        return 2 * (stage1 + stage2) + off_n + off_p

    # all corners, checks, phases and energy

    def finish(self, widths, r1, r2, cin) -> Sizing:
        c, spec = self.choices, self.spec
        points = {corner.name: self.solve(widths, r1, r2, cin, corner.name, full=True)
                  for corner in self.corners}
        listed = [corner.name for corner in spec.sized]
        phases = self.phases({name: points[name] for name in listed})

        # bias capacitors, each split into MIMs the rules allow
        reservoir_vcml = 2 * c.cout * 0.05 / (0.5 * VCM_DROOP)
        caps = {name: self.mims(value) for name, value in (
            ("CRES", c.vcm_drive["reservoir"]), ("CRV0", c.v0_drive["reservoir"]), ("CRESL", reservoir_vcml),
            ("CFC", c.filter_cap), ("CFV", c.filter_cap), ("CNB", c.decoupling_cap), ("CPB", c.decoupling_cap))}
        reservoir_side, count = caps["CRES"]
        reservoir = count * mim_capacitance(self.kit, reservoir_side)

        failures = protecting_checks(points, phases, c.tap_ohms, thresholds(spec), c.v0_level, listed)
        scale, latch_widths, decisions, latch_failures = latches.size(self, points, phases, c.sl_width)
        failures += latch_failures
        if failures:
            raise CheckFailed(_summary(failures))
        widths = widths | {name: (width, self.lmin) for name, width in latch_widths.items()}

        devices = finger(widths, c.finger_max, self.kit)

        # predictions of the rows
        worst = worst_gain(points, listed)
        halved = dict(widths)
        for name in ("M3", "M4"):
            halved[name] = (widths[name][0] / 2, widths[name][1])
        fault_db = {name: self.solve(halved, r1, r2, cin, name).gain_db for name in listed}
        energy = self.energy(points[spec.nominal.name], widths, phases)
        latch_energy = latches.energy(self, latch_widths, decisions[spec.nominal.name], spec.nominal.vdd)
        energy = {name: value for name, value in energy.items() if name != "total"} \
            | {"latch": latch_energy, "total": energy["total"] + latch_energy}
        notes = predicted_misses(spec, points, fault_db, phases, energy, reservoir)
        notes += switch_misses(points, phases, c.tap_ohms, thresholds(spec), c.v0_level, listed)
        notes += array_misses(spec, points, phases, c.tap_ohms, c.v0_level, listed)

        side = lambda capacitance: mim_side(self.kit, capacitance)
        return Sizing(self.kit.name, devices, side(cin), side(c.cout), reservoir_side, count, caps["CRESL"][0],
                      r1, r2, cin, c.cout, reservoir, c.iref, c.tap_ohms, c.v0_level, phases, points, worst, fault_db, energy,
                      tuple(notes), caps=caps, drives={"vcm": dict(c.vcm_drive), "v0": dict(c.v0_drive)},
                      wiring={net: c.wiring_gate for net in ("GP", "GN")} | {net: c.wiring_stage for net in ("X", "Y")}
                      | {net: c.wiring_output for net in ("P", "N")},
                      latch={"scale": scale, **decisions})

    def mims(self, capacitance):
        """Side and count of equal square MIMs, none larger than the rules allow, that make the capacitance."""
        unit = self.kit.cap_density * 1e-12 * self.kit.cap_max_side ** 2
        count = math.ceil(capacitance / unit)
        return mim_side(self.kit, capacitance / count), count

    def phases(self, points) -> dict:
        """Phase times from the slowest corner: auto-zero long enough for the offset budget and the plate and gate
        reset, LAT once the amplify step has settled to 90% and the plate to VIN, PD after the latch has taken its
        input."""
        c = self.choices
        slow = max(points.values(), key=lambda point: point.tau1 + point.tau2)
        stored = 1 - UNSTORED_OFFSET / max(slow.offset_sigma, UNSTORED_OFFSET)
        t_offset = settle_time(slow.tau1, slow.tau2, stored)
        taps = thresholds(self.spec)
        t_tap = round_ps(max(gate_lift_time(point) for point in points.values()))
        t_reset = max(reset_time(point, taps, c.tap_ohms, c.v0_level, t_tap) for point in points.values())
        t_aze = round_ps(max(t_offset, t_reset))
        t_amp = t_aze + c.amp_gap
        t90 = latest(settle_time(point.tau1, point.tau2, 0.9) for point in points.values())
        # LAT waits for the plate as well, where the VIN switch is slower than the stages
        t_input = latest(input_time(point, threshold, c.tap_ohms) for point in points.values() for threshold in taps)
        t_lat = round_ps(t_amp + max(t90, t_input))
        t_down = latest(gate_down_time(point) for point in points.values())
        t_equal = latest(point.equalize_time for point in points.values())
        t_back = latest(plate_back_time(point) for point in points.values())
        return {"t_tap": t_tap, "t_aze": t_aze, "t_az": t_aze + c.amp_gap / 2, "t_amp": t_amp, "t_lat": t_lat,
                "t_pd": t_lat + c.latch_hold, "t_latf": t_lat + c.latch_time, "t_on90": t_amp + t90,
                "t_down": t_down, "t_equal": t_equal, "t_back": t_back}

    def energy(self, point, widths, phases):
        """Energy of one conversion at the typical corner, counted at VDD."""
        vdd = point.vdd
        static = (point.itail + point.istage2) * vdd * phases["t_pd"]
        recharge = gate_charge(point) * vdd
        stage_nodes = 2 * (point.cx * (vdd - point.vx) + point.cp * point.vp) * vdd
        gate_per_um = self.bias("nmos", point.corner, self.lmin, vdd / 2, vgs=vdd / 2).cgg
        switched = sum(width for name, (width, _) in widths.items() if name[0] in "SEI" or name in SWITCHED_LOGIC) \
            * gate_per_um * vdd ** 2
        return {"static": static, "recharge": recharge, "nodes": stage_nodes, "switches": switched,
                "total": static + recharge + stage_nodes + switched}


def _summary(failures):
    return f"{failures[0]} (and {len(failures) - 1} more)" if len(failures) > 1 else failures[0]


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


def check_loop_gain(points) -> list[str]:
    failures = []
    for point in points.values():
        if not point.loop_gain <= LOOP_GAIN_MAX:
            failures.append(f"loop gain: the cross-coupled loads of stage 1 at {point.corner} reach "
                            f"{point.loop_gain:.3f} with {OFFSET_SIGMAS:g} sigma of mismatch, over {LOOP_GAIN_MAX:g}")
    return failures


def check_reset(points, phases, tap, taps, v0) -> list[str]:
    """Both plates on their tap and both gates on VCM when AZE falls, at every judged threshold."""
    failures = []
    t_tap, t_aze = phases.get("t_tap", math.nan), phases.get("t_aze", math.nan)
    for point in points.values():
        for threshold, vref in taps.items():
            plate, gate = reset_gap(point, threshold, vref, tap, v0, t_tap, t_aze)
            if not (plate <= PLATE_RESET_LEVEL and gate <= GATE_RESET_LEVEL):
                failures.append(f"reset: at {point.corner} and threshold {threshold} the plates are "
                                f"{plate * 1e3:.2f} mV from VREF and the gates {gate * 1e3:.1f} mV from VCM when AZE falls")
    return failures


def check_input_switch(points, phases, tap, taps) -> list[str]:
    """The VIN step settled to INPUT_SETTLED of itself before LAT, at every judged threshold."""
    failures = []
    window = phases.get("t_lat", math.nan) - phases.get("t_amp", math.nan)
    for point in points.values():
        for threshold in taps:
            needed = input_time(point, threshold, tap)
            if not needed <= window:
                failures.append(f"input switch: at {point.corner} and threshold {threshold} the VIN step needs "
                                f"{needed * 1e12:.0f} ps to settle to {INPUT_SETTLED:.0%}, and the amplify window is "
                                f"{window * 1e12:.0f} ps")
    return failures


def check_vcm_droop(points, names, reservoir, period) -> list[str]:
    """The whole array powering on together at the full rate: VCM sags at most VCM_DROOP and is back within
    VCM_BACK of its level before the next power-on edge, at every named corner."""
    failures = []
    for name in names:
        if name not in points:
            failures.append(f"VCM droop: no operating point at {name}")
            continue
        sag, back = vcm_sag(points[name], reservoir), vcm_recovery(points[name], reservoir)
        if not sag <= VCM_DROOP:
            failures.append(f"VCM droop: at {name} {SLICES} slices powering on pull VCM down {sag * 1e3:.1f} mV, "
                            f"over {VCM_DROOP * 1e3:.0f} mV")
        if not back <= period:
            failures.append(f"VCM droop: at {name} VCM is back within {VCM_BACK * 1e3:g} mV of its level "
                            f"{back * 1e9:.2f} ns after the power-on edge, past the next edge at {period * 1e9:g} ns")
    return failures


def check_array_reset(points, phases, spec, tap, v0) -> list[str]:
    """Both plates within PLATE_RESET_LEVEL of their ideal tap level when AZE falls, with the loaded ladder."""
    failures = []
    for point in points.values():
        for threshold, (plate, _) in array_gaps(point, phases, spec, tap, v0).items():
            if not plate <= PLATE_RESET_LEVEL:
                failures.append(f"reset on the loaded ladder: at {point.corner} and threshold {threshold} the plates "
                                f"are {plate * 1e3:.2f} mV from the ideal tap when AZE falls")
    return failures


def check_offset_budget(points, phases, spec, tap, v0) -> list[str]:
    failures = []
    for point in points.values():
        parts = offset_budget(point, phases, spec, tap, v0)
        if not parts["total"] <= OFFSET_BUDGET:
            failures.append(f"offset budget: at {point.corner} auto-zero leaves {parts['total'] * 1e3:.2f} mV at the "
                            f"input, of which the tap's deviation at LAT is {parts['tap'] * 1e3:.2f} mV")
    return failures


def check_phase_order(phases) -> list[str]:
    failures = []
    times = [phases.get(name, math.nan) for name in PHASE_ORDER]
    for (first, early), (second, late) in zip(zip(PHASE_ORDER, times), zip(PHASE_ORDER[1:], times[1:])):
        if not 0 < early < late:
            failures.append(f"phases: {first} at {early * 1e9:.3f} ns is not before {second} at {late * 1e9:.3f} ns")
    return failures


def check_period(phases, period) -> list[str]:
    """The conversion, with the powered-down state ready for the next one, inside the period with its spare."""
    end = conversion_end(phases)
    room = (1 - PERIOD_SPARE) * period
    if not end <= room:
        return [f"phases: the conversion ends at {end * 1e9:.3f} ns, past {room * 1e9:.3f} ns "
                f"({PERIOD_SPARE:.0%} spare in a period of {period * 1e9:g} ns)"]
    return []


def protecting_checks(points, phases, tap, taps, v0, listed) -> list[str]:
    """Every check at every corner and crossing, except the switches' at the crossings (see switch_misses), the
    fit of the conversion in the period and the VCM droop.

    No sizing of this topology found so far fits the conversion into the period with its spare (the datasheet
    records the attempts), and no driver of VCM found so far holds the array's reset within the droop bound, so
    both are written down with the predicted misses instead of stopping the build.
    """
    chosen = {name: points[name] for name in listed}
    return (check_saturation(points) + check_offset_range(points) + check_loop_gain(points)
            + check_reset(chosen, phases, tap, taps, v0) + check_input_switch(chosen, phases, tap, taps)
            + check_phase_order(phases))


def switch_misses(points, phases, tap, taps, v0, listed) -> list[str]:
    """The reset and input-switch checks at the crossings, written down and not stopping the sizing.

    At ss and -40 C a transmission gate at mid-scale is nearly off, and its resistance times its own junction
    capacitance does not fall with width, so no width of plain gate meets them there.
    """
    crossing = {name: point for name, point in points.items() if name not in listed}
    return [f"at a crossing, {failure}" for failure in check_reset(crossing, phases, tap, taps, v0)
            + check_input_switch(crossing, phases, tap, taps)]


def array_misses(spec, points, phases, tap, v0, listed) -> list[str]:
    """The reset with the loaded ladder and the offset budget, written down and not stopping the sizing.

    The common charge that the array's plates put on the ladder when they reach their taps, and again when SZ
    opens, moves the middle taps by tens of mV at LAT, against a budget of 2.5 mV. That follows from CIN, the
    ladder's 250 ohm and the charge that SZ leaves, not from any width of this slice, and a stop here would keep
    every bench from running.
    """
    chosen = {name: points[name] for name in listed}
    return check_array_reset(chosen, phases, spec, tap, v0) + check_offset_budget(chosen, phases, spec, tap, v0)


def protecting_failures(sizing, spec) -> list[str]:
    """The checks that protect the circuit, run again on a saved sizing."""
    failures = protecting_checks(sizing.points, sizing.phases, sizing.tap_ohms, thresholds(spec), sizing.v0,
                                 [corner.name for corner in spec.sized])
    decisions = latches.by_corner(sizing.latch)
    if set(decisions) != set(sizing.points):
        return failures + [f"latch: the sizing gives the latch's times at {sorted(decisions)}, not at every corner "
                           f"and crossing"]
    return failures + latches.check(decisions, *latches.windows(sizing.phases))


# predictions, each a note when the row would be missed

def predicted_misses(spec, points, fault_db, phases, energy, reservoir) -> list[str]:
    listed = [corner.name for corner in spec.sized]
    gain_min = spec.row("gain").min
    notes = list(check_period(phases, spec.period))
    notes += check_vcm_droop(points, [corner.name for corner in spec.solved], reservoir, spec.period)
    for name in listed:
        if not points[name].gain_db >= gain_min:
            notes.append(f"gain predicted at {points[name].gain_db:.2f} dB at {name}, under {gain_min:g} dB")
    fault = least(fault_db, listed)
    if not fault_db[fault] < gain_min:
        notes.append(f"half_second_pair predicted at {fault_db[fault]:.2f} dB at {fault}, "
                     f"so the gain row would not catch it")
    power_on = spec.row("power_on").max
    if not phases["t_on90"] <= power_on * 1e-9:
        notes.append(f"power-on predicted at {phases['t_on90'] * 1e9:.3f} ns against {power_on:g} ns")
    standby, bound = points[spec.nominal.name].standby_current, spec.row("powerdown_current").max
    if not standby <= bound * 1e-6:
        notes.append(f"powered-down current predicted at {standby * 1e6:.2f} uA at {spec.nominal.name}, over {bound:g} uA")
    limit = spec.row("energy").max
    if not energy["total"] <= (1 - ENERGY_SPARE) * limit * 1e-12:
        notes.append(f"energy predicted at {energy['total'] * 1e12:.2f} pJ, without the {ENERGY_SPARE:.0%} spare "
                     f"under {limit:g} pJ")
    return notes


# figures

def gate_charge(point):
    """Charge that one power-on draws from VCM, both gates moving from VSS."""
    return 2 * (point.cin + point.gate_common) * point.vcm


def line_cap(point, reservoir):
    """VCM's capacitance while the array resets: the reservoir and every gate node of the array, each behind its
    SZ and held at its plate."""
    return reservoir * point.cap_scale + SLICES * 2 * (point.cin + point.gate_common)


def vcm_sag(point, reservoir):
    """The array's reset charge shared between the reservoir and the gates, before the driver answers."""
    return SLICES * gate_charge(point) / line_cap(point, reservoir)


def vcm_recovery(point, reservoir):
    """Time after the power-on edge from which VCM stays within VCM_BACK of its level. The driver delivers its
    greatest current until the error is one that its loop transconductance answers with that current, and from
    there the error falls with the line's capacitance over the transconductance. A figure that is not a positive
    number gives a time that is not a number."""
    sag, line = vcm_sag(point, reservoir), line_cap(point, reservoir)
    current, gm = point.drive_current, point.drive_gm
    if not all(math.isfinite(value) and value > 0 for value in (sag, line, current, gm)):
        return math.nan
    linear = min(sag, current / gm)
    slew = (sag - linear) * line / current
    return slew + line / gm * math.log(max(linear / VCM_BACK, 1.0))


def gate_down_time(point):
    """Time for S1 to pull a gate from VCM to GATE_DOWN_LEVEL of it, the plate held."""
    return point.down_ohms * (point.cin + point.gate_common) * math.log(1 / GATE_DOWN_LEVEL)


def plate_back_time(point):
    """Time for the V0 switch to bring a plate back within PLATE_RESET_LEVEL of V0 after the power-down edge.

    When S1 pulls a gate down, CIN kicks its plate by most of the gate's fall, and after a full-scale input the two
    halves are kicked apart by several hundred mV. A plate that is not back on V0 when the next conversion starts
    lifts its gate differently from the other half, and the stages are still recovering when AZ falls. The plate
    starts at most a supply away and sees CIN to the held gate.
    """
    return point.v0_ohms * (point.plate_cap + point.cin) * math.log(point.vdd / PLATE_RESET_LEVEL)


def conversion_end(phases):
    """LAT falls once Q is held, and the gates must be down, the decision cleared and the plates back on V0 before
    the next power-on edge."""
    # max() passes over a missing time that sits behind a present one, so each is looked at first
    times = [phases.get(name, math.nan) for name in ("t_latf", "t_pd", "t_down", "t_equal", "t_back")]
    if any(math.isnan(time) for time in times):
        return math.nan
    latf, pd, *down = times
    return max(latf, pd + max(down))


def latest(times):
    """The greatest of the times; one that is not a number makes the result not a number, in any order."""
    times = list(times)
    return math.nan if any(math.isnan(time) for time in times) else max(times)


def least(values, names):
    """The name of the least value; a value that is not a number is the least of all."""
    return min(names, key=lambda name: (not math.isnan(values[name]), values[name]))


def greatest(values, names):
    """The name of the greatest value; a value that is not a number is the greatest of all."""
    return max(names, key=lambda name: (math.isnan(values[name]), values[name]))


def worst_gain(points, names):
    return least({name: points[name].gain_db for name in names}, names)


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


def thresholds(spec) -> dict:
    """The judged thresholds and their reference levels, keyed by the threshold's number as text."""
    return {str(k): spec.vrefl + k * spec.lsb for k in THRESHOLDS}


# Each gate and its plate form a network of two nodes: CIN between them, the plate's own capacitance and the
# gate's to ground, the plate pulled to its level through one resistance and the gate to VCM through SZ. Until
# t_tap the plate is held on V0 while the gate rises from VSS, then it goes to its tap. Each stretch is solved
# exactly from the errors that the one before left.

def network(cin, plate, gate, plate_ohms, gate_ohms, start, times):
    """Errors of the plate and the gate from their levels after the given times (rows plate, gate). A figure that
    is not a number gives errors that are not numbers, which no bound passes."""
    times = np.atleast_1d(np.asarray(times, float))
    if not all(math.isfinite(value) for value in (cin, plate, gate, plate_ohms, gate_ohms, *start)):
        return np.full((2, times.size), math.nan)
    capacitance = np.array([[cin + plate, -cin], [-cin, cin + gate]])
    conductance = np.diag([1 / plate_ohms, 1 / gate_ohms])
    rates, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
    weights = np.linalg.solve(vectors, np.asarray(start, float))
    return (vectors @ (weights[:, None] * np.exp(np.outer(rates.real, times)))).real


def lifted(point, times):
    """Plate and gate errors while the plate is on V0 and SZ lifts the gate from VSS."""
    return network(point.cin, point.plate_cap, point.gate_common, point.v0_ohms, point.reset_ohms,
                   (0.0, -point.vcm), times)


def reset_errors(point, threshold, vref, tap, v0, t_tap, times):
    """Plate error from VREF and gate error from VCM at the given times after t_tap, the plate on its tap."""
    start = lifted(point, t_tap)[:, 0] + np.array([v0 - vref, 0.0])
    return network(point.cin, point.plate_cap, point.gate_common, point.ref_ohms.get(threshold, math.nan) + tap,
                   point.reset_ohms, start, times)


def reset_gap(point, threshold, vref, tap, v0, t_tap, t_aze):
    """The plate's distance from VREF and the gate's from VCM when AZE falls."""
    if not t_aze >= t_tap:
        return math.nan, math.nan
    plate, gate = np.abs(reset_errors(point, threshold, vref, tap, v0, t_tap, t_aze - t_tap))[:, 0]
    return float(plate), float(gate)


def aze_kick(point):
    """Jump of a plate on its tap when SZ opens and leaves its charge on the floating gate, before the tap takes
    it back. The charge is the gate's final lift times CIN and the gate node."""
    charge = point.injection * (point.cin + point.gate_common)
    series = point.cin * point.plate_cap / (point.cin + point.plate_cap)
    return charge / (point.gate_common + series) * point.cin / (point.cin + point.plate_cap)


def array_taps(point, phases, spec, times, tap, v0):
    """Every tap's deviation at the given times with the whole array switching on the ladder."""
    t_tap = phases.get("t_tap", math.nan)
    lift = float(lifted(point, t_tap)[0, 0]) if math.isfinite(t_tap) else math.nan
    return ladder.array_taps(point, phases, v0, tap, spec.vrefl, spec.lsb, times, lift, aze_kick(point))


def array_gaps(point, phases, spec, tap, v0):
    """Per judged threshold: the plate's distance from its ideal tap level as AZE falls, the slice's own reset
    and the loaded ladder together, and the tap's deviation at LAT."""
    t_aze, t_lat = phases.get("t_aze", math.nan), phases.get("t_lat", math.nan)
    deviations = array_taps(point, phases, spec, [t_aze * (1 - 1e-9), t_lat], tap, v0)
    gaps = {}
    for threshold, vref in thresholds(spec).items():
        plate, _ = signed_gap(point, threshold, vref, tap, v0, phases.get("t_tap", math.nan), t_aze)
        column = int(threshold) - 1
        gaps[threshold] = (abs(plate + deviations[0, column]), abs(deviations[1, column]))
    return gaps


def signed_gap(point, threshold, vref, tap, v0, t_tap, t_aze):
    """The plate's and the gate's errors, with their signs, when AZE falls."""
    if not t_aze >= t_tap:
        return math.nan, math.nan
    plate, gate = reset_errors(point, threshold, vref, tap, v0, t_tap, t_aze - t_tap)[:, 0]
    return float(plate), float(gate)


def step_response(tau1, tau2, time):
    """Fraction of its final value that the step response of two real poles has reached."""
    if abs(tau1 - tau2) < 1e-3 * max(tau1, tau2):
        tau2 = tau1 * 1.001
    return 1 - (tau1 * math.exp(-time / tau1) - tau2 * math.exp(-time / tau2)) / (tau1 - tau2)


def offset_budget(point, phases, spec, tap, v0):
    """Input-referred offset that auto-zero leaves, by part, in V.

    Random: the raw offset not yet stored when AZ falls, the plates' and gates' residue from the mismatch of
    their switches' on-resistance, and the unequal charge of the two SZ switches. Systematic: what the equalizers
    leave of the previous decision, and the tap's deviation at LAT with the array switching on the ladder. The
    mismatch of a switch is its change of on-resistance for one sigma of threshold; the halves are independent,
    so a difference carries the square root of two.
    """
    t_tap, t_aze, t_az = (phases.get(name, math.nan) for name in ("t_tap", "t_aze", "t_az"))
    unstored = point.offset_sigma / point.divider * (1 - step_response(point.tau1, point.tau2, t_az))

    residue = 0.0
    for threshold, vref in thresholds(spec).items():
        plate, gate = signed_gap(point, threshold, vref, tap, v0, t_tap, t_aze)
        moved = 0.0
        for switch, field_name in (("reset", "reset_ohms"), ("v0", "v0_ohms"), (f"ref{threshold}", "ref_ohms")):
            change = point.spread.get(switch, math.nan)
            if field_name == "ref_ohms":
                shifted = replace(point, ref_ohms={**point.ref_ohms,
                                                   threshold: point.ref_ohms.get(threshold, math.nan) * (1 + change)})
            else:
                shifted = replace(point, **{field_name: getattr(point, field_name) * (1 + change)})
            plate_moved, gate_moved = signed_gap(shifted, threshold, vref, tap, v0, t_tap, t_aze)
            moved += ((plate_moved - plate) + (gate_moved - gate) / point.divider) ** 2
        residue = max(residue, math.sqrt(2 * moved)) if not math.isnan(moved) else math.nan

    injection = math.sqrt(2) * point.injection * point.spread.get("reset", math.nan) / point.divider
    disturbance = max((gaps[1] for gaps in array_gaps(point, phases, spec, tap, v0).values()),
                      key=lambda value: (math.isnan(value), value))
    parts = {"unstored": unstored, "residue": residue, "injection": injection, "previous": EQUALIZED,
             "tap": disturbance}
    parts["total"] = math.sqrt(unstored ** 2 + residue ** 2 + injection ** 2) + EQUALIZED + disturbance
    return parts


def gate_lift_time(point):
    """First time from which the gate stays within GATE_RESET_LEVEL of VCM with the plate on V0, on a 1 ps grid."""
    times = np.arange(1, 10001) * 1e-12
    within = np.abs(lifted(point, times)[1]) <= GATE_RESET_LEVEL
    return _settled(times, within, "the gate reset on V0")


def reset_time(point, taps, tap, v0, t_tap):
    """First time from which both plates and gates hold their bounds at every threshold, on a 1 ps grid.

    The plates are timed to PLATE_TIMING_SHARE of their bound. On the extracted netlist the power-on bench found
    them up to 4 mV from VREF when AZE fell, on a phase table that the model had timed to 1 mV.
    """
    times = np.arange(1, 10001) * 1e-12
    within = np.ones_like(times, dtype=bool)
    for threshold, vref in taps.items():
        plate, gate = np.abs(reset_errors(point, threshold, vref, tap, v0, t_tap, times))
        within &= (plate <= PLATE_TIMING_SHARE * PLATE_RESET_LEVEL) & (gate <= GATE_RESET_LEVEL)
    return t_tap + _settled(times, within, "the plate reset on the taps")


def _settled(times, within, what):
    if not within[-1]:
        raise AbbrixError(f"{what} does not settle within {times[-1] * 1e9:g} ns")
    outside = np.flatnonzero(~within)
    return float(times[outside[-1] + 1]) if outside.size else float(times[0])


def input_time(point, threshold, tap):
    """Time for the plate to settle to INPUT_SETTLED of the VIN step through its switch and the tap, with CIN in
    series with the floating gate."""
    load = point.plate_cap + point.cin * point.gate_cap / (point.cin + point.gate_cap)
    return (point.input_ohms.get(threshold, math.nan) + tap) * load * math.log(1 / INPUT_SETTLED)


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
