import shutil
from pathlib import Path

import numpy as np
import pytest

from abbrix import AbbrixError, energy, flow, simulate, spec
from abbrix.kits.sg13g2 import SG13G2
from cases.runs import post, rewrite

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "energy"
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"
PORTS = "VDD VSS VIN VREF VREFD VBN VCM VCML V0 PD AZ AZE AZP AMP LAT Q QB"

# the bench and the sizing's hand calculation, each at most this far from the other
PREDICTION_TOLERANCE = 0.3


@pytest.fixture
def folder(tmp_path):
    """A run folder holding the written case: a supply pulse on a baseline, a reset pulse on VCM and V0, and phase
    pulses inside and outside their drivers' pull-up."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASE / "pulse.data", run / "energy.data")
    shutil.copy(CASE / "pulse.times", run / "energy.times")
    return run





# trapezoid integral

TIME = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 7.0])
PULSE = np.array([0.0, 0.0, 3.0, 3.0, 0.0, 0.0])


def test_trapezoid_of_known_area():
    assert energy.integral(TIME, PULSE, 0.0, 7.0) == pytest.approx(1.5 + 6.0 + 1.5)


def test_window_ends_are_interpolated():
    # from halfway up the rising edge to halfway down the falling one
    assert energy.integral(TIME, PULSE, 1.5, 4.5) == pytest.approx(1.125 + 6.0 + 1.125)


def test_window_that_ends_before_it_starts_fails():
    with pytest.raises(AbbrixError, match="ends before it starts"):
        energy.integral(TIME, PULSE, 3.0, 3.0)


@pytest.mark.parametrize("start, end", [(-0.1, 7.0), (0.0, 7.1)])
def test_window_past_the_waveforms_fails(start, end):
    with pytest.raises(AbbrixError, match="not inside the waveforms"):
        energy.integral(TIME, PULSE, start, end)


# the written case

def test_charges_of_the_case(folder):
    figures = energy.measure(folder)
    # 10 uA over the 2 ns window and 1 mA over 0.4 ns, at 1.2 V, over two conversions
    assert figures["e_vdd_pj"] == pytest.approx((10e-6 * 2e-9 + 1e-3 * 0.4e-9) * 1.2 / 2 * 1e12)
    assert figures["e_vcm_pj"] == pytest.approx(0.1e-12 * 1.2 / 2 * 1e12)
    assert figures["e_v0_pj"] == pytest.approx(-0.05e-12 * 1.2 / 2 * 1e12)
    assert figures["e_reset_pj"] == pytest.approx(0.03)
    assert figures["e_vcml_pj"] == 0 and figures["e_vbn_pj"] == 0
    # PD's pulse before the window, its return while pulled down, and AZ's pulse while pulled down do not count
    assert figures["e_phases_pj"] == pytest.approx(0.2e-12 * 1.2 / 2 * 1e12)
    assert figures["e_pj"] == pytest.approx(0.252 + 0.03 + 0.12)
    assert figures["period_ns"] == pytest.approx(1.0)
    assert figures["bias_ua"] == pytest.approx(300.0)
    assert figures["bias_uw"] == pytest.approx(360.0)
    assert figures["vcm_drop_mv"] == pytest.approx(10.0)


def test_post_script_prints_the_figures(folder):
    result = post("energy", folder)
    assert result.returncode == 0, result.stderr
    assert "e_pj = 0.402\n" in result.stdout
    assert "period_ns = 1\n" in result.stdout


def test_post_script_without_its_folder_fails():
    result = post("energy", None)
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stderr


def test_post_script_on_a_garbled_run_fails(folder):
    (folder / "energy.data").write_text("garbled\n")
    result = post("energy", folder)
    assert result.returncode == 1 and "energy: energy.data has no column" in result.stderr


# windows that do not hold the conversions; the case's waveforms end at 3.5 ns

# the slack for the rounding of the printed schedule is 35 fs here
@pytest.mark.parametrize("period", ["1.25e-09", "1.25001e-09"])
def test_window_that_ends_with_the_waveforms_holds(folder, period):
    rewrite(folder / "energy.times", "period = 1e-09", f"period = {period}")
    assert energy.measure(folder)["period_ns"] == pytest.approx(float(period) * 1e9)


@pytest.mark.parametrize("old, new", [("period = 1e-09", "period = 1.25002e-09"), ("conversions = 2", "conversions = 3"),
                                      ("start = 1e-09", "start = -1e-10")])
def test_window_that_does_not_hold_the_conversions_fails(folder, old, new):
    rewrite(folder / "energy.times", old, new)
    with pytest.raises(AbbrixError, match="not inside the waveforms"):
        energy.measure(folder)


# missing and garbled inputs

@pytest.mark.parametrize("name, match", [("energy.data", "no waveforms"), ("energy.times", "no schedule")])
def test_missing_file_fails(folder, name, match):
    (folder / name).unlink()
    with pytest.raises(AbbrixError, match=match):
        energy.measure(folder)


@pytest.mark.parametrize("old, new, match", [
    ("i_vcml", "i_vcmx", "no column i_vcml"),
    ("mid_azp", "mid_axp", "no column mid_azp"),
    (" 1.30e-9   1.01e-3", " 1.30e-9   1.01e-3x", "line 10 is not 20 numbers"),
    (" 1.30e-9   1.01e-3   0", " 1.30e-9   1.01e-3", "line 10 is not 20 numbers"),
    (" 1.30e-9   1.01e-3", " 1.30e-9   nan", "not numbers"),
    (" 1.30e-9", " 1.10e-9", "time does not rise"),
])
def test_garbled_waveforms_fail(folder, old, new, match):
    rewrite(folder / "energy.data", old, new)
    with pytest.raises(AbbrixError, match=match):
        energy.measure(folder)


def test_empty_waveforms_fail(folder):
    (folder / "energy.data").write_text("")
    with pytest.raises(AbbrixError, match="is empty"):
        energy.measure(folder)


def test_waveforms_with_one_sample_fail(folder):
    lines = (folder / "energy.data").read_text().splitlines()
    (folder / "energy.data").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(AbbrixError, match="fewer than two samples"):
        energy.measure(folder)


@pytest.mark.parametrize("old, new, match", [
    ("vdd = 1.2", "", "lacks vdd"),
    ("conversions = 2", "", "lacks conversions"),
    ("vdd = 1.2", "vdd = 1.2\nvdd = 1.2", "repeats vdd"),
    ("vdd = 1.2", "vdd = 1.2\nhold = 1e-9", "unknown entries: hold"),
    ("vdd = 1.2", "vdd = 1.2 V", "line 1 is not 'name = number'"),
    ("start = 1e-09", "start = nan", "line 3 is not 'name = number'"),
    ("start = 1e-09", "on start = 1e-09", "line 3 is not 'name = number'"),
    ("vdd = 1.2", "vdd = 0", "vdd is 0, not positive"),
    ("period = 1e-09", "period = -1e-09", "period is -1e-09, not positive"),
    ("conversions = 2", "conversions = 0", "conversions is 0, not a whole number"),
    ("conversions = 2", "conversions = 1.5", "conversions is 1.5, not a whole number"),
])
def test_garbled_schedule_fails(folder, old, new, match):
    rewrite(folder / "energy.times", old, new)
    with pytest.raises(AbbrixError, match=match):
        energy.measure(folder)


def test_one_conversion_is_enough(folder):
    rewrite(folder / "energy.times", "conversions = 2", "conversions = 1")
    # the supply pulse lies in the first conversion
    assert energy.measure(folder)["e_vdd_pj"] == pytest.approx((10e-6 * 1e-9 + 1e-3 * 0.4e-9) * 1.2 * 1e12)


# the bench itself, on a stand-in slice of known charges

def bench(tmp_path, corner_name, preamp=None):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    cells = flow.cells_text(SG13G2, flow.load_sizing(SIZING))
    if preamp:
        cells[0] = preamp
    folder = tmp_path / "energy"
    simulate.run(SG13G2, folder, simulate.deck(SG13G2, limits, limits.corner(corner_name), ROOT / "benches" / "energy.sp",
                                               cells))
    return folder


STAND_IN = "\n".join([f".subckt comparator_slice {PORTS}", "RDRAW VDD VSS 12k", "CPD PD VSS 100f",
                      "IVCM VCM VSS 10u", "IV0 VSS V0 5u",
                      *[f"R{net} {net} VSS 1meg" for net in ("Q", "QB")], ".ends comparator_slice"]) + "\n"


def test_bench_counts_the_charge_of_a_stand_in(tmp_path):
    figures = energy.measure(bench(tmp_path, "tt", STAND_IN))
    period = figures["period_ns"] * 1e-9
    assert figures["e_vdd_pj"] == pytest.approx(1.2 / 12e3 * period * 1.2 * 1e12, rel=1e-3)
    assert figures["e_vcm_pj"] == pytest.approx(10e-6 * period * 1.2 * 1e12, rel=1e-3)
    assert figures["e_v0_pj"] == pytest.approx(-5e-6 * period * 1.2 * 1e12, rel=1e-3)
    # The driver's edges kick the bare capacitor some 50 mV past either rail, and the count includes that.
    assert figures["e_phases_pj"] == pytest.approx(100e-15 * 1.2 ** 2 * 1e12, rel=0.1)
    assert abs(figures["e_vcml_pj"]) < 1e-4 and abs(figures["e_vbn_pj"]) < 1e-4
    assert figures["e_pj"] == pytest.approx(sum(figures[part] for part in ("e_vdd_pj", "e_reset_pj", "e_vcml_pj",
                                                                            "e_vbn_pj", "e_phases_pj")))


def test_bench_without_a_usable_preamp_fails(tmp_path):
    with pytest.raises(AbbrixError, match="ngspice failed"):
        bench(tmp_path, "tt", STAND_IN.replace(" QB", "", 1))


# the bench on the sized schematic against the sizing's hand calculation

def agrees(predicted, measured, tolerance=PREDICTION_TOLERANCE):
    ratio = measured / predicted
    return 1 - tolerance <= ratio <= 1 + tolerance


@pytest.mark.parametrize("measured, held", [(1.29, True), (1.31, False), (0.71, True), (0.69, False),
                                            (-1.0, False), (float("nan"), False)])
def test_tolerance_of_the_prediction(measured, held):
    assert agrees(1.0, measured) is held


# At tt, 4.99 pJ in the bench at a period of 4.25 ns against 4.80 pJ predicted.
def test_bench_agrees_with_the_hand_calculation(tmp_path):
    figures = energy.measure(bench(tmp_path, "tt"))
    predicted = flow.load_sizing(SIZING).energy["total"] * 1e12
    assert agrees(predicted, figures["e_pj"]), \
        f"energy per conversion {figures['e_pj']:.3f} pJ in the bench, {predicted:.3f} pJ by the sizing"
