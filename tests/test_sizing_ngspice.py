from pathlib import Path

import numpy as np
import pytest

from abbrix import gmid, ngspice, simulate, spec
from abbrix.circuit import Cell, Mos
from abbrix.kits.sg13g2 import SG13G2
from abbrix.netlist import spice
from abbrix.sizing import LINEAR_GAIN, SWITCH_SKEW, Designer, gate_gap
from cases.stage2_sweep import CIN, R1, R2, WIDTHS
from cases.typical_sizing import TAP, TYPICAL

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"

# Each figure must lie within its tolerance of the simulated one, and twice or half of it must not.
RANGE_TOLERANCE = 0.15
GAIN_TOLERANCE = 0.15
GAP_TOLERANCE = 0.05

# the stage-2 sweep, in V of differential gate step
STEP = 0.5e-3
SPAN = 0.4

# the gate reset, at the level bound and at the match bound of the typical point
LEVEL_TIME = 400e-12
MATCH_TIME = 550e-12


def agrees(model, measured, tolerance):
    return abs(model / measured - 1) <= tolerance


@pytest.mark.parametrize("tolerance", [RANGE_TOLERANCE, GAIN_TOLERANCE, GAP_TOLERANCE])
def test_tolerance_catches_a_factor_of_two(tolerance):
    assert agrees(1.0, 1.0, tolerance)
    assert not agrees(2.0, 1.0, tolerance) and not agrees(0.5, 1.0, tolerance)


# stage 2: table walk against a DC sweep

@pytest.fixture(scope="module")
def designer():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make views before pytest")
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    return Designer(SG13G2, limits, gmid.load("sg13g2", ROOT))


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


# Figures at tt, X at 0.665 V: a2 5.07 on the tables, 5.40 in the sweep.
def test_small_signal_gain_of_stage_2_agrees(typical, sweep):
    delta, output, _ = sweep
    measured = small_signal(delta, output)
    assert agrees(typical.a2, measured, GAIN_TOLERANCE), \
        f"stage-2 gain {typical.a2:.2f} on the tables, {measured:.2f} in ngspice"


# Figures at tt: 0.538 V on the tables, 0.532 V in the sweep. The incremental gain first rises to about 1.8 times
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


# gate reset: gate_gap against an RC transient

def reset_deck(point, tap, times):
    """Both gates of one reset, the second switch narrower by the skew. The plates start at their own level, so
    that level does not matter; the plate capacitance starts at it too."""
    lines = [f"* gate reset through SZ with a {tap:g} ohm tap",
             f"VCM vcm 0 pwl(0 0 0.1p {point.vcm:.6f})",
             "VPLATE level 0 0.6"]
    for side, ohms in (("1", point.reset_ohms), ("2", point.reset_ohms / (1 - SWITCH_SKEW))):
        lines += [f"RSZ{side} vcm g{side} {ohms:.6g}",
                  f"CGATE{side} g{side} 0 {point.gate_common:.6g}",
                  f"CIN{side} g{side} plate{side} {point.cin:.6g}",
                  f"CPLATE{side} plate{side} 0 {point.plate_cap:.6g}",
                  f"RTAP{side} plate{side} level {tap:.6g}"]
    lines += [".options reltol=1e-7 abstol=1e-15 vntol=1e-9",
              f".tran 0.05p {1.2 * max(times):.6g} 0 0.2p"]
    for index, time in enumerate(times):
        lines += [f".meas tran gate{index} find v(g1) at={time:.6g}",
                  f".meas tran gap{index} find par('v(g1)-v(g2)') at={time:.6g}"]
    return "\n".join(lines + [".end"]) + "\n"


def simulated_gaps(point, tap, times, folder):
    values = simulate.run(SG13G2, folder, reset_deck(point, tap, times))
    gaps = []
    for index in range(len(times)):
        for name in (f"gate{index}", f"gap{index}"):
            if name not in values:
                pytest.fail(f"the reset bench printed no {name}")
        gaps.append((point.vcm - values[f"gate{index}"], abs(values[f"gap{index}"])))
    return gaps


# The model solves the same two-node network exactly, so it must agree closely, at the level bound and near the
# match bound of the typical point; at 1 ohm of tap the plate is held and one pole is left.
@pytest.mark.parametrize("time, tap", [(LEVEL_TIME, TAP), (MATCH_TIME, TAP), (LEVEL_TIME, 1.0)])
def test_gate_gap_agrees_with_the_transient(time, tap, tmp_path):
    ((level, match),) = simulated_gaps(TYPICAL, tap, [time], tmp_path)
    model_level, model_match = gate_gap(TYPICAL, time, tap)
    assert agrees(model_level, level, GAP_TOLERANCE), \
        f"gate {model_level * 1e3:.3f} mV from VCM by gate_gap, {level * 1e3:.3f} mV in ngspice"
    assert agrees(model_match, match, GAP_TOLERANCE), \
        f"gates {model_match * 1e3:.4f} mV apart by gate_gap, {match * 1e3:.4f} mV in ngspice"
