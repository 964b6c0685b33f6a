"""SPICE of the preamplifier and the bias cell, written from the sizing."""

from __future__ import annotations

from pathlib import Path

from .circuit import Cap, Cell, Mos
from .kits.base import Kit

PREAMP_PORTS = ("VDD", "VSS", "VIN", "VREF", "VREFD", "VBN", "VCM", "VCML", "V0", "PD", "AZ", "AZE", "AZP", "AMP",
                "P", "N", "LP", "LN")
SLICE_PORTS = ("VDD", "VSS", "VIN", "VREF", "VREFD", "VBN", "VCM", "VCML", "V0", "PD", "AZ", "AZE", "AZP", "AMP",
               "LAT", "Q", "QB")
BIAS_PORTS = ("VDDB", "VSS", "VBN", "VCM", "VCML", "V0")


def preamp_cell(sizing) -> Cell:
    """The two-stage preamplifier with its switches, input and output capacitors and phase inverters."""
    d = sizing.devices
    devices = []

    def mos(name, kind, drain, gate, source):
        w, l, fingers = d[name]
        bulk = "VSS" if kind == "nmos" else "VDD"
        devices.append(Mos(name, kind, drain, gate, source, bulk, w, l, fingers))

    # stage 1
    mos("M1", "nmos", "X", "GP", "TAIL")
    mos("M2", "nmos", "Y", "GN", "TAIL")
    mos("MT", "nmos", "TAIL", "VBN", "VSS")
    mos("ML1", "pmos", "X", "X", "VDD")
    mos("ML2", "pmos", "Y", "Y", "VDD")
    mos("MX1", "pmos", "X", "Y", "VDD")
    mos("MX2", "pmos", "Y", "X", "VDD")

    # stage 2
    mos("M3", "pmos", "P", "X", "VDD")
    mos("M4", "pmos", "N", "Y", "VDD")
    mos("MN1", "nmos", "P", "P", "VSS")
    mos("MN2", "nmos", "N", "N", "VSS")
    mos("MY1", "nmos", "P", "N", "VSS")
    mos("MY2", "nmos", "N", "P", "VSS")

    # power-down, resets and equalizers
    mos("S1", "nmos", "GP", "PD", "VSS")
    mos("S2", "nmos", "GN", "PD", "VSS")
    # VCM and V0 sit where an NMOS switch has no drive left at the low supply, so both are PMOS alone
    mos("SZ1", "pmos", "GP", "AZEB", "VCM")
    mos("SZ2", "pmos", "GN", "AZEB", "VCM")
    mos("SL1", "pmos", "LP", "AZB", "VCML")
    mos("SL2", "pmos", "LN", "AZB", "VCML")
    # X and Y sit near VDD while powered down, P and N near VSS
    mos("EQX", "pmos", "X", "PDB", "Y")
    mos("EQP", "nmos", "P", "PD", "N")

    # plate switches, the negative half's all on VREFD
    for side, plate, reference, signal in (("1", "INP", "VREF", "VIN"), ("2", "INN", "VREFD", "VREFD")):
        mos(f"SV{side}", "pmos", plate, "AZPB", "V0")
        mos(f"SR{side}N", "nmos", plate, "TAP", reference)
        mos(f"SR{side}P", "pmos", plate, "TAPB", reference)
        mos(f"SI{side}N", "nmos", plate, "AMP", signal)
        mos(f"SI{side}P", "pmos", plate, "AMPB", signal)

    # phase complements, and TAP while neither AZP nor AMP is high
    for signal in ("AZ", "AZE", "AZP", "AMP", "PD", "TAP"):
        mos(f"I{signal}N", "nmos", f"{signal}B", signal, "VSS")
        mos(f"I{signal}P", "pmos", f"{signal}B", signal, "VDD")
    mos("NTA", "nmos", "TAP", "AZP", "VSS")
    mos("NTB", "nmos", "TAP", "AMP", "VSS")
    mos("PTA", "pmos", "TS", "AZP", "VDD")
    mos("PTB", "pmos", "TAP", "AMP", "TS")

    cin, cout = sizing.cin_side, sizing.cout_side
    devices += [Cap("CIN1", "GP", "INP", cin, cin), Cap("CIN2", "GN", "INN", cin, cin),
                Cap("COUT1", "LP", "P", cout, cout), Cap("COUT2", "LN", "N", cout, cout)]

    pairs = (("M1", "M2"), ("ML1", "ML2"), ("MX1", "MX2"), ("M3", "M4"), ("MN1", "MN2"), ("MY1", "MY2"),
             ("S1", "S2"), ("SZ1", "SZ2"), ("SL1", "SL2"), ("SV1", "SV2"),
             ("SR1N", "SR2N"), ("SR1P", "SR2P"), ("SI1N", "SI2N"), ("SI1P", "SI2P"), ("CIN1", "CIN2"),
             ("COUT1", "COUT2"))
    return Cell("comparator_preamp", PREAMP_PORTS, tuple(devices), pairs,
                probes=("X", "Y", "GP", "GN", "TAIL", "INP", "INN"))


def _adder(sized, devices, supply):
    """A function that adds one sized MOS to devices, its body on VSS or on the supply."""
    def mos(name, kind, drain, gate, source):
        w, l, fingers = sized[name]
        devices.append(Mos(name, kind, drain, gate, source, "VSS" if kind == "nmos" else supply, w, l, fingers))
    return mos


def slice_cell(sizing) -> Cell:
    """The preamplifier, the StrongARM latch on its outputs' capacitors and the NAND SR latch that holds Q."""
    preamp = preamp_cell(sizing)
    devices = []
    mos = _adder(sizing.devices, devices, "VDD")

    # StrongARM latch, reset while LAT is low; SN falls when VIN is above VREF
    mos("LT", "nmos", "LS", "LAT", "VSS")
    mos("LI1", "nmos", "LDP", "LP", "LS")
    mos("LI2", "nmos", "LDN", "LN", "LS")
    mos("LCN1", "nmos", "SN", "RN", "LDP")
    mos("LCN2", "nmos", "RN", "SN", "LDN")
    mos("LCP1", "pmos", "SN", "RN", "VDD")
    mos("LCP2", "pmos", "RN", "SN", "VDD")
    mos("LRS1", "pmos", "SN", "LAT", "VDD")
    mos("LRS2", "pmos", "RN", "LAT", "VDD")
    mos("LRD1", "pmos", "LDP", "LAT", "VDD")
    mos("LRD2", "pmos", "LDN", "LAT", "VDD")

    # SR latch of two NANDs, which holds while both latch outputs are high
    for side, output, other, drive, middle in (("1", "Q", "QB", "SN", "QS"), ("2", "QB", "Q", "RN", "QBS")):
        mos(f"QP{side}", "pmos", output, drive, "VDD")
        mos(f"QF{side}", "pmos", output, other, "VDD")
        mos(f"QN{side}", "nmos", output, drive, middle)
        mos(f"QM{side}", "nmos", middle, other, "VSS")

    pairs = (("LI1", "LI2"), ("LCN1", "LCN2"), ("LCP1", "LCP2"), ("LRS1", "LRS2"), ("LRD1", "LRD2"),
             ("QP1", "QP2"), ("QF1", "QF2"), ("QN1", "QN2"), ("QM1", "QM2"))
    return Cell("comparator_slice", SLICE_PORTS, preamp.devices + tuple(devices), preamp.pairs + pairs,
                probes=preamp.probes + ("P", "N", "LP", "LN", "SN", "RN"))


def bias_cell(sizing) -> Cell:
    """VBN mirror, VCM replica and driver, V0 reference and driver, and the VCML stack, all from one reference
    current."""
    d = sizing.devices
    devices = []
    mos = _adder(d, devices, "VDDB")

    def caps(name, top, bottom):
        side, count = sizing.caps[name]
        names = [name] if count == 1 else [f"{name}{index}" for index in range(1, count + 1)]
        devices.extend(Cap(each, top, bottom, side, side) for each in names)

    # reference current enters at VBN
    mos("MB0", "nmos", "VBN", "VBN", "VSS")
    mos("MB1", "nmos", "PB", "VBN", "VSS")
    mos("MP0", "pmos", "PB", "PB", "VDDB")
    mos("MP1", "pmos", "VCMR", "PB", "VDDB")
    mos("MP2", "pmos", "RA", "PB", "VDDB")

    # VCM replica: M1 on a copy of the tail, whose drain a follower holds at the
    # difference of two gate voltages, so that it tracks the tail's saturation voltage
    mos("MR1", "nmos", "VCMR", "VCMR", "TR")
    mos("MRT", "nmos", "TR", "VBN", "VSS")
    mos("MRA", "nmos", "RA", "RA", "VSS")
    mos("MRB", "nmos", "VDDB", "RA", "TR")

    # VCML stack
    mos("MP3", "pmos", "VCML", "PB", "VDDB")
    mos("MLC", "nmos", "VCML", "VCML", "LM")
    mos("MLD", "nmos", "LM", "LM", "VSS")
    caps("CRESL", "VCML", "VSS")

    # The drivers' current sources sit on a line of their own, so that their drains do not kick VBN, which the
    # slice tails and the replica share.
    mos("NBP", "pmos", "NB", "PB", "VDDB")
    mos("NBD", "nmos", "NB", "NB", "VSS")
    caps("CNB", "NB", "VSS")
    caps("CPB", "PB", "VDDB")

    # V0 reference: a PMOS diode to VSS, which tracks the strength of the PMOS plate switches
    mos("V0P", "pmos", "V0R", "PB", "VDDB")
    mos("V0D", "pmos", "VSS", "VSS", "V0R")

    # Both references reach their drivers through long PMOS resistors into MIMs. VBN moves when the tails switch,
    # and the replica with it, so the filters keep that off the lines.
    mos("FC", "pmos", "VCMF", "VSS", "VCMR")
    caps("CFC", "VCMF", "VSS")
    mos("FV", "pmos", "V0F", "VSS", "V0R")
    caps("CFV", "V0F", "VSS")

    for prefix, line, reference, drive in (("C", "VCM", "VCMF", sizing.drives["vcm"]),
                                           ("V", "V0", "V0F", sizing.drives["v0"])):
        devices.extend(_drive(prefix, line, reference, drive["boost_sink"] > 0, d))
    caps("CRES", "VCM", "VSS")
    caps("CRV0", "V0", "VSS")
    return Cell("comparator_bias", BIAS_PORTS, tuple(devices))


def _drive(prefix, line, reference, sinks, d):
    """One line's driver. A fine pair feeds push-pull mirror paths onto small devices, each path's diode held at a
    standing current, so that the line sits on the reference with both small devices conducting. Two more pairs,
    each wider on one side by the drive's skew, feed paths onto large devices that stay off until the line is a few
    tens of mV off the reference, the source below it and the sink above it."""
    devices = []
    mos = _adder(d, devices, "VDDB")

    def pair(name):
        # small sinks keep both diodes conducting, so that no mirror starts from cut-off when the line turns
        mos(name + "KA", "nmos", name + "DA", "NB", "VSS")
        mos(name + "KB", "nmos", name + "DB", "NB", "VSS")
        mos(name + "ET", "nmos", name + "ET", "NB", "VSS")
        mos(name + "EA", "nmos", name + "DA", line, name + "ET")
        mos(name + "EB", "nmos", name + "DB", reference, name + "ET")
        mos(name + "LA", "pmos", name + "DA", name + "DA", "VDDB")
        mos(name + "LB", "pmos", name + "DB", name + "DB", "VDDB")
        mos(name + "LC", "pmos", name + "DN", name + "DB", "VDDB")
        mos(name + "ND", "nmos", name + "DN", name + "DN", "VSS")

    def path(node, source, sourcing):
        # the diode takes the reference side's copy less the line side's for the source, the reverse for the sink
        mos(node + "QA", "pmos", node, source + "DA", "VDDB")
        mos(node + "QB", "nmos", node, source + "DN", "VSS")
        if node + "QS" in d:
            mos(node + "QS", *(("nmos", node, "NB", "VSS") if sourcing else ("pmos", node, "PB", "VDDB")))
        if sourcing:
            mos(node + "QD", "pmos", node, node, "VDDB")
            mos(node + "QP", "pmos", line, node, "VDDB")
        else:
            mos(node + "QD", "nmos", node, node, "VSS")
            mos(node + "QP", "nmos", line, node, "VSS")

    pair(prefix + "F")
    path(prefix + "GP", prefix + "F", True)
    path(prefix + "GN", prefix + "F", False)
    pair(prefix + "S")
    path(prefix + "KP", prefix + "S", True)
    if sinks:
        pair(prefix + "K")
        path(prefix + "KN", prefix + "K", False)
    return devices


def spice(kit: Kit, cell: Cell, header: str = "", wiring: dict | None = None) -> str:
    """One .subckt with the kit's device names. No m= is used; fingers split the width.

    wiring adds an estimated capacitance to ground on named nets, for simulations
    ahead of layout only; a view never carries it.
    """
    lines = [f"* {cell.name}, written by abbrix from the sizing; edit the sizing, not this file"]
    if header:
        lines += [f"* {line}" for line in header.splitlines()]
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in cell.devices:
        if isinstance(device, Mos):
            model = kit.nmos if device.kind == "nmos" else kit.pmos
            lines.append(f"{model.prefix}{device.name} {device.d} {device.g} {device.s} {device.b} {model.model} "
                         f"w={device.w:.3f}u l={device.l:.3f}u {model.fingers}={device.fingers}")
        else:
            lines.append(f"X{device.name} {device.top} {device.bottom} {kit.cap} w={device.w:.3f}u l={device.l:.3f}u")
    for net, capacitance in (wiring or {}).items():
        lines.append(f"Cwiring_{net} {net} VSS {capacitance * 1e15:.3f}f")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> None:
    """Write through a temporary file, so that a failed run leaves no half-written view."""
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".part")
    spare.write_text(text)
    spare.replace(path)


def phase_driver_cell(kit: Kit) -> Cell:
    """Two inverters of kit transistors that the benches put in front of every phase input.

    The last stage stands for the array's phase buffers. It is wide enough that SZ opens about 150 ps after the
    AZE edge, which the sizing's gap from AZE to AMP allows for; with an 8/16 um stage SZ was still on when VIN
    stepped and the gain bench lost several dB at ss_hot.
    """
    l = kit.nmos.lmin * 1e6
    devices = (Mos("N1", "nmos", "mid", "in", "vss", "vss", 6.0, l, 3), Mos("P1", "pmos", "mid", "in", "vddp", "vddp", 12.0, l, 6),
               Mos("N2", "nmos", "out", "mid", "vss", "vss", 24.0, l, 12), Mos("P2", "pmos", "out", "mid", "vddp", "vddp", 48.0, l, 24))
    return Cell("phase_driver", ("in", "out", "vddp", "vss"), devices)


LADDER_SEGMENTS = 64
DUT_TAP = 32


def array_load(kit: Kit, sizing) -> str:
    """The reference ladder and the other 62 slices, as the benches see the array.

    Each other slice is drawn as its two halves: a gate node on S1, SZ and its CIN, and a plate on the V0
    switch and on its tap through the VREF switch. The positive plate leaves its tap when AMP rises and is not
    taken to VIN, because the track-and-hold that drives VIN is not modelled; the negative plate stays on its
    tap until AZP rises. The switches are ideal, at their typical on-resistance from the sizing, so the load
    follows the corner only through its MIMs. SZ's charge is put on each gate through a capacitor from the
    complement of AZE, sized so that the half of AZE's swing after the switch opens leaves the sizing's lift
    at the typical corner. Tap 32 carries no load of its own, since the slice under test
    sits there; at taps 1 and 63 the slice under test adds to the load, which hardly moves those taps.
    """
    typical = sizing.points[next(iter(sizing.points))]
    segment = 4 * sizing.tap_ohms / LADDER_SEGMENTS
    side = sizing.cin_side
    ref_ohms = typical.ref_ohms.get("32", typical.ref_ohms.get(32))
    injection = 2 * typical.injection * (typical.cin + typical.gate_common) / typical.vdd
    lines = ["* array_load, written by abbrix from the sizing; edit the sizing, not this file",
             ".subckt array_load vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 vss",
             "Bazeb azeb vss V={vdd}-v(aze)",
             f".model sw_down sw vt={{vdd/2}} vh=0 ron={typical.down_ohms:.4g} roff=1e9",
             f".model sw_reset sw vt={{vdd/2}} vh=0 ron={typical.reset_ohms:.4g} roff=1e9",
             f".model sw_v0 sw vt={{vdd/2}} vh=0 ron={typical.v0_ohms:.4g} roff=1e9",
             # a tap path closes while its phases are low, so its switches sense them from VSS
             f".model sw_tap sw vt={{-vdd/2}} vh=0 ron={ref_ohms:.4g} roff=1e9",
             f".model sw_tap_half sw vt={{-vdd/2}} vh=0 ron={ref_ohms / 2:.4g} roff=1e9"]

    # ladder, 250 ohm seen from the middle tap
    taps = ["vrefl"] + [f"t{k}" for k in range(1, LADDER_SEGMENTS)] + ["vrefh"]
    for k in range(LADDER_SEGMENTS):
        lines.append(f"RL{k + 1} {taps[k]} {taps[k + 1]} {segment:.4g}")

    # one slice on every tap but the middle one
    for k in range(1, LADDER_SEGMENTS):
        if k == DUT_TAP:
            continue
        for half in "pn":
            gate, plate = f"g{half}{k}", f"pl{half}{k}"
            lines += [f"XC{half}{k} {gate} {plate} {kit.cap} w={side:.3f}u l={side:.3f}u",
                      f"CG{half}{k} {gate} vss {typical.gate_common * 1e15:.3f}f",
                      f"CP{half}{k} {plate} vss {typical.plate_cap * 1e15:.3f}f",
                      f"CJ{half}{k} {gate} azeb {injection * 1e15:.3f}f",
                      f"SD{half}{k} {gate} vss pd vss sw_down",
                      f"SZ{half}{k} {gate} vcm aze vss sw_reset",
                      f"SV{half}{k} {plate} v0 azp vss sw_v0"]
        lines += [f"STP{k} plp{k} mp{k} vss azp sw_tap_half", f"SAP{k} mp{k} t{k} vss amp sw_tap_half",
                  f"STN{k} pln{k} t{k} vss azp sw_tap"]
    lines.append(".ends array_load")
    return "\n".join(lines) + "\n"
