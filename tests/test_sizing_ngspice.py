from pathlib import Path

import numpy as np
import pytest

from abbrix import gmid, ngspice, simulate, spec
from abbrix.circuit import Cell, Mos
from abbrix.kits.sg13g2 import SG13G2
from abbrix.netlist import spice
from abbrix.sizing import INPUT_SETTLED, LINEAR_GAIN, Designer, input_time, lifted, reset_errors, thresholds
from cases.stage2_sweep import CIN, R1, R2, WIDTHS
from cases.typical_sizing import PHASES, TAP, TYPICAL, V0

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"

# Each figure must lie within its tolerance of the simulated one, and twice, half or the negative of it must not.
RANGE_TOLERANCE = 0.15
GAIN_TOLERANCE = 0.15
RESET_TOLERANCE = 0.01
INPUT_TOLERANCE = 0.01

# the stage-2 sweep, in V of differential gate step
STEP = 0.5e-3
SPAN = 0.4


def agrees(model, measured, tolerance):
    return abs(model / measured - 1) <= tolerance


@pytest.mark.parametrize("tolerance", [RANGE_TOLERANCE, GAIN_TOLERANCE, RESET_TOLERANCE, INPUT_TOLERANCE])
def test_tolerance_catches_a_factor_of_two_and_a_sign(tolerance):
    assert agrees(1.0, 1.0, tolerance)
    assert not agrees(2.0, 1.0, tolerance) and not agrees(0.5, 1.0, tolerance)
    assert not agrees(-1.0, 1.0, tolerance)


# stage 2: table walk against a DC sweep

def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


@pytest.fixture(scope="module")
def designer():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make views before pytest")
    return Designer(SG13G2, limits(), gmid.load("sg13g2", ROOT))


@pytest.fixture(scope="module")
def typical(designer):
    return designer.solve(WIDTHS, R1, R2, CIN, "tt", full=True)


def stage2_cell():
    # The tables were swept at 1 um per finger, so the sweep uses fingers near that width.
    finger = SG13G2.gmid.width / SG13G2.gmid.fingers * 1e6
    devices = []
    for name, kind, drain, gate, source in (("M3", "pmos", "P", "X", "VDD"), ("M4", "pmos", "N", "Y", "VDD"),
                                            ("MN1", "nmos", "P", "P", "VSS"), ("MN2", "nmos", "N", "N", "VSS"),
                                            ("MY1", "nmos", "P", "N", "VSS"), ("MY2", "nmos", "N", "P", "VSS")):
        width, length = WIDTHS[name]
        fingers = max(1, round(width / finger))
        devices.append(Mos(name, kind, drain, gate, source, "VSS" if kind == "nmos" else "VDD", width,
                           length * 1e6, fingers))
    return Cell("stage2", ("VDD", "VSS", "X", "Y", "P", "N"), tuple(devices))


def stage2_deck(corner, vx):
    lines = [f"* stage 2 swept differentially about X = Y = {vx:.4f} V",
             *SG13G2.models.lines(corner.process, corner.cap), f".temp {corner.temp:g}",
             spice(SG13G2, stage2_cell()),
             "X1 vdd 0 x y p n stage2",
             f"VDD vdd 0 {corner.vdd:g}",
             f"VCM cm 0 {vx:.6f}",
             "VDELTA delta 0 0",
             "EX x cm delta 0 -0.5",
             "EY y cm delta 0 0.5",
             ".control",
             f"dc VDELTA {-40 * STEP:g} {SPAN:g} {STEP:g}",
             "wrdata stage2.txt v(p) v(n)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sweep(designer, typical, tmp_path_factory):
    """Gate step, P - N and P along the sweep."""
    folder = tmp_path_factory.mktemp("stage2")
    ngspice.run(folder, stage2_deck(designer._corner("tt"), typical.vx), SG13G2.models.spiceinit())
    data = np.loadtxt(folder / "stage2.txt", ndmin=2)
    expected = round((SPAN + 40 * STEP) / STEP) + 1
    assert data.shape == (expected, 4), f"stage-2 sweep wrote {data.shape}, not ({expected}, 4)"
    return data[:, 0], data[:, 1] - data[:, 3], data[:, 1]


def small_signal(delta, output):
    return float(np.interp(0.0, delta, np.gradient(output, delta)))


def linear_edge(delta, output):
    """P - N where the incremental gain first falls to LINEAR_GAIN of its value at zero step."""
    slope = np.gradient(output, delta)
    limit = LINEAR_GAIN * small_signal(delta, output)
    below = np.flatnonzero((delta > 0) & (slope < limit))
    assert below.size, f"the incremental gain stays above {limit:.2f} up to a step of {SPAN:g} V"
    index = below[0]
    return float(np.interp(limit, slope[[index, index - 1]], output[[index, index - 1]]))


def test_sweep_is_biased_at_the_table_level(typical, sweep):
    delta, _, p = sweep
    assert float(np.interp(0.0, delta, p)) == pytest.approx(typical.vp, abs=0.01)


# Figures at tt, X at 0.664 V: a2 5.07 on the tables, 5.39 in the sweep.
def test_small_signal_gain_of_stage_2_agrees(typical, sweep):
    delta, output, _ = sweep
    measured = small_signal(delta, output)
    assert agrees(typical.a2, measured, GAIN_TOLERANCE), \
        f"stage-2 gain {typical.a2:.2f} on the tables, {measured:.2f} in ngspice"


# Figures at tt: 0.538 V on the tables, 0.533 V in the sweep. The incremental gain first rises to about 1.8 times
# its small-signal value and only then falls, so the edge lies well past the peak.
def test_output_range_agrees_with_the_sweep(typical, sweep):
    delta, output, _ = sweep
    measured = linear_edge(delta, output)
    assert agrees(typical.output_range, measured, RANGE_TOLERANCE), \
        f"output range {typical.output_range * 1e3:.0f} mV on the tables, {measured * 1e3:.0f} mV in ngspice"


def test_linear_edge_of_a_sweep_that_stays_linear_fails():
    delta = np.linspace(-0.02, SPAN, 201)
    with pytest.raises(AssertionError, match="stays above"):
        linear_edge(delta, 5.0 * delta)


# plate reset: the two stretches of the model against an RC transient

def reset_deck(point, threshold, vref, tap, t_tap, times):
    """The plate on V0 until t_tap and on its tap after, each through its own resistor and an ideal switch, while
    SZ lifts the gate from VSS to VCM."""
    lines = [f"* plate reset onto {vref:.6f} V through a {tap:g} ohm tap",
             f"VCM vcm 0 pwl(0 0 0.01p {point.vcm:.6f})",
             f"VV0 v0 0 {V0:.6f}",
             f"VREF vref 0 {vref:.6f}",
             f"VHOLD hold 0 pwl(0 1 {t_tap:.6g} 1 {t_tap + 0.01e-12:.6g} 0)",
             f"VTAP tap 0 pwl(0 0 {t_tap:.6g} 0 {t_tap + 0.01e-12:.6g} 1)",
             f"RSZ vcm gate {point.reset_ohms:.6g}",
             f"CGATE gate 0 {point.gate_common:.6g}",
             f"CIN gate plate {point.cin:.6g}",
             f"CPLATE plate 0 {point.plate_cap:.6g}",
             f"RV0 v0 held {point.v0_ohms:.6g}",
             "SV0 held plate hold 0 ideal",
             f"RREF vref reached {point.ref_ohms[threshold] + tap:.6g}",
             "SREF reached plate tap 0 ideal",
             ".model ideal sw vt=0.5 vh=0 ron=1m roff=1e12",
             ".options reltol=1e-7 abstol=1e-15 vntol=1e-9",
             f".tran 0.01p {1.1 * max(times):.6g} 0 0.05p"]
    for index, time in enumerate(times):
        level = V0 if time <= t_tap else vref
        lines += [f".meas tran plate{index} find par('v(plate)-{level:.6f}') at={time:.6g}",
                  f".meas tran gate{index} find par('v(gate)-{point.vcm:.6f}') at={time:.6g}"]
    return "\n".join(lines + [".end"]) + "\n"


def simulated_errors(point, threshold, vref, tap, t_tap, times, folder):
    values = simulate.run(SG13G2, folder, reset_deck(point, threshold, vref, tap, t_tap, times))
    errors = []
    for index in range(len(times)):
        for name in (f"plate{index}", f"gate{index}"):
            if name not in values:
                pytest.fail(f"the reset bench printed no {name}")
        errors.append((values[f"plate{index}"], values[f"gate{index}"]))
    return errors


def modelled_errors(point, threshold, vref, tap, t_tap, time):
    if time <= t_tap:
        return lifted(point, time)[:, 0]
    return reset_errors(point, threshold, vref, tap, V0, t_tap, time - t_tap)[:, 0]


# The model solves the same network exactly, so each signed error must agree closely: at the end of the lift, early
# on the tap and when AZE falls, where both are near their bounds. Threshold 1 steps the plate down by 484 mV at
# t_tap, and threshold 32 is on V0, so its plate moves only with the gate. At the typical point every error agrees
# to 0.01%.
@pytest.mark.parametrize("threshold", ["1", "32"])
def test_reset_errors_agree_with_the_transient(threshold, tmp_path):
    vref, t_tap = thresholds(limits())[threshold], PHASES["t_tap"]
    times = [t_tap, t_tap + 100e-12, PHASES["t_aze"]]
    simulated = simulated_errors(TYPICAL, threshold, vref, TAP, t_tap, times, tmp_path)
    for time, measured in zip(times, simulated):
        model = modelled_errors(TYPICAL, threshold, vref, TAP, t_tap, time)
        for node, modelled, value in zip(("plate", "gate"), model, measured):
            assert agrees(modelled, value, RESET_TOLERANCE), \
                f"{node} {modelled * 1e3:.4f} mV from its level at {time * 1e12:.0f} ps by the model, " \
                f"{value * 1e3:.4f} mV in ngspice"


# input switch: input_time against an RC transient

def input_deck(point, ohms, step):
    """The VIN step onto the plate, with CIN in series with the gate. The gate has no DC path, so a leak far slower
    than the step gives the operating point one."""
    return "\n".join([f"* VIN step through {ohms:g} ohm onto the plate",
                      f"VIN vin 0 pwl(0 0 0.01p {step:g})",
                      f"RIN vin plate {ohms:.6g}",
                      f"CPLATE plate 0 {point.plate_cap:.6g}",
                      f"CIN plate gate {point.cin:.6g}",
                      f"CGATE gate 0 {point.gate_cap:.6g}",
                      "RLEAK gate 0 1e12",
                      ".options reltol=1e-7 abstol=1e-15 vntol=1e-9",
                      ".tran 0.01p 3n 0 0.05p",
                      f".meas tran settled when v(plate)={(1 - INPUT_SETTLED) * step:.6g} rise=1",
                      ".end"]) + "\n"


# 238 ps at threshold 1 and 483 ps at threshold 32, in both
@pytest.mark.parametrize("threshold", ["1", "32"])
def test_input_time_agrees_with_the_transient(threshold, tmp_path):
    ohms = TYPICAL.input_ohms[threshold] + TAP
    values = simulate.run(SG13G2, tmp_path, input_deck(TYPICAL, ohms, 0.1))
    if "settled" not in values:
        pytest.fail("the input bench printed no settled")
    model = input_time(TYPICAL, threshold, TAP)
    assert agrees(model, values["settled"], INPUT_TOLERANCE), \
        f"VIN step settled in {model * 1e12:.1f} ps by input_time, {values['settled'] * 1e12:.1f} ps in ngspice"
