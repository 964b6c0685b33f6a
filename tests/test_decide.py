import itertools
import shutil
from pathlib import Path

import pytest

from abbrix import AbbrixError, decide, flow, simulate, spec
from abbrix.kits.sg13g2 import SG13G2
from cases.runs import post, rewrite

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "decide"
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"
DECK = ROOT / "benches" / "decide.sp"
# thresholds, sides of VREF and ends of the range that the trials are entered from
HAND_COUNT = [f"k{k}_{side}_from_{end}" for k, side, end in itertools.product((1, 32, 63), ("above", "below"),
                                                                             ("bottom", "top"))]


@pytest.fixture
def folder(tmp_path):
    """A run folder holding the written case: twelve trials read at 1 to 12 ns, each decided right, with Q and QB
    held from 0.4 ns before to 0.4 ns after its reading."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASE / "twelve.data", run / "decide.data")
    shutil.copy(CASE / "twelve.times", run / "decide.times")
    return run


def hold(folder, time, q, qb):
    """Q and QB of the case at levels of our own within 0.5 ns of the time."""
    path = folder / "decide.data"
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        if abs(float(line.split()[0]) - time) < 0.5e-9:
            lines[number] = f" {line.split()[0]}  {q:.10e}  {qb:.10e}"
    path.write_text("\n".join(lines) + "\n")


# the written case

def test_trials_decided_right_give_no_errors(folder):
    figures = decide.measure(folder)
    assert figures["errors"] == 0 and figures["trials"] == 12
    assert [name for name in figures if name not in ("errors", "trials")] == \
        [f"k{k}_{side}_from_{end}" for k in (1, 32, 63) for end in ("bottom", "top") for side in ("above", "below")]
    assert all(figures[name] == 1 for name in HAND_COUNT)


@pytest.mark.parametrize("time, name", [(5e-9, "k32_above_from_bottom"), (12e-9, "k63_below_from_top")])
def test_one_wrong_decision_is_one_error(folder, time, name):
    high = decide.read_schedule(folder / "decide.times").trials[name].high
    hold(folder, time, 0.02 if high else 1.18, 1.18 if high else 0.02)
    figures = decide.measure(folder)
    assert figures["errors"] == 1 and figures["trials"] == 12
    assert figures[name] == 0


def test_expectation_comes_from_the_schedule(folder):
    rewrite(folder / "decide.times", "k1_above_from_top = 3e-09 high", "k1_above_from_top = 3e-09 low")
    figures = decide.measure(folder)
    assert figures["errors"] == 1 and figures["k1_above_from_top"] == 0


@pytest.mark.parametrize("level", [1.18, 0.02], ids=["both_high", "both_low"])
def test_q_and_qb_alike_are_an_error(folder, level):
    hold(folder, 7e-9, level, level)
    figures = decide.measure(folder)
    assert figures["errors"] == 1 and figures["k32_above_from_top"] == 0


# levels against vdd/2 and the rails

def levels(q, qb):
    return {"time": [0.0, 1.0], "q": [q, q], "qb": [qb, qb]}


@pytest.mark.parametrize("q, qb, found", [(0.601, 0.599, True), (0.599, 0.601, False), (0.601, 0.601, None),
                                          (0.599, 0.599, None)])
def test_decision_just_either_side_of_half_the_supply(q, qb, found):
    assert decide.decision(levels(q, qb), 1.2, 0.5) is found


@pytest.mark.parametrize("q, qb", [(1.49, 0.0), (0.0, 1.49), (-0.29, 1.2), (1.2, -0.29)])
def test_level_just_inside_the_rail_slack_is_read(q, qb):
    assert decide.decision(levels(q, qb), 1.2, 0.5) is (q > qb)


@pytest.mark.parametrize("q, qb, name", [(1.51, 0.0, "Q"), (0.0, 1.51, "QB"), (-0.31, 1.2, "Q"), (1.2, -0.31, "QB")])
def test_level_past_the_rail_slack_fails(q, qb, name):
    with pytest.raises(AbbrixError, match=f"^{name} is .* outside the rails"):
        decide.decision(levels(q, qb), 1.2, 0.5)


def test_trial_past_the_waveforms_fails(folder):
    rewrite(folder / "decide.times", "k63_below_from_top = 1.2e-08", "k63_below_from_top = 1.4e-08")
    with pytest.raises(AbbrixError, match="outside the waveforms"):
        decide.measure(folder)


def test_trial_before_the_waveforms_fails(folder):
    rewrite(folder / "decide.times", "k1_above_from_bottom = 1e-09", "k1_above_from_bottom = -1e-09")
    with pytest.raises(AbbrixError, match="outside the waveforms"):
        decide.measure(folder)


# missing and garbled files

@pytest.mark.parametrize("name, match", [("decide.data", "no waveforms"), ("decide.times", "no schedule")])
def test_missing_file_fails(folder, name, match):
    (folder / name).unlink()
    with pytest.raises(AbbrixError, match=match):
        decide.measure(folder)


@pytest.mark.parametrize("old, new, match", [
    (" qb ", " qc ", "no column qb"),
    (" 5.4000000000e-09  1.1700000000e+00", " 5.4000000000e-09  1.17000000x0e+00", "line 12 is not 3 numbers"),
    (" 5.4000000000e-09  1.1700000000e+00  3.0000000000e-02", " 5.4000000000e-09  1.1700000000e+00",
     "line 12 is not 3 numbers"),
    (" 5.4000000000e-09  1.1700000000e+00", " 5.4000000000e-09  nan", "not numbers"),
    (" 5.4000000000e-09", " 4.4000000000e-09", "time does not rise"),
])
def test_garbled_waveforms_fail(folder, old, new, match):
    rewrite(folder / "decide.data", old, new)
    with pytest.raises(AbbrixError, match=match):
        decide.measure(folder)


def test_empty_waveforms_fail(folder):
    (folder / "decide.data").write_text("")
    with pytest.raises(AbbrixError, match="is empty"):
        decide.measure(folder)


@pytest.mark.parametrize("old, new, match", [
    ("vdd = 1.2\n", "", "lacks vdd"),
    ("vdd = 1.2\n", "vdd = 1.2\nvdd = 1.2\n", "line 2 repeats vdd"),
    ("vdd = 1.2", "vdd = 0", "vdd is 0, not positive"),
    ("vdd = 1.2", "vdd = 1.2 V", "line 1 is neither"),
    ("vdd = 1.2", "vdd = 1.2\nperiod = 4e-09", "unknown entry: period"),
    ("vdd = 1.2", "vdd = 1.2\non k1 = 1e-09", "line 2 is neither"),
    ("k1_below_from_bottom = 2e-09 low", "k1_below_from_bottom = 2e-09 maybe", "line 3 is neither"),
    ("k1_below_from_bottom = 2e-09 low", "k1_below_from_bottom = 2e-09", "line 3 is neither"),
    ("k1_below_from_bottom = 2e-09 low", "k1_below_from_bottom = soon low", "line 3 is neither"),
    ("k1_below_from_bottom = 2e-09 low", "k1_below_from_bottom = nan low", "line 3 is neither"),
    ("k1_below_from_bottom = 2e-09", "k1_above_from_bottom = 2e-09", "line 3 repeats k1_above_from_bottom"),
])
def test_garbled_schedule_fails(folder, old, new, match):
    rewrite(folder / "decide.times", old, new)
    with pytest.raises(AbbrixError, match=match):
        decide.measure(folder)


def test_schedule_without_trials_fails(folder):
    (folder / "decide.times").write_text("vdd = 1.2\n")
    with pytest.raises(AbbrixError, match="lacks any trial"):
        decide.measure(folder)


# the post script that signoff runs

def test_post_script_prints_the_counts_and_every_trial(folder):
    hold(folder, 2e-9, 1.18, 0.02)
    result = post("decide", folder)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["errors = 1", "trials = 12"]
    assert "k1_below_from_bottom = 0" in lines and "k1_above_from_bottom = 1" in lines


@pytest.mark.parametrize("old, new", [(" qb ", " qc "), (" 5.4000000000e-09  1.1700000000e+00",
                                                         " 5.4000000000e-09  nan")], ids=["column", "nan"])
def test_post_script_fails_without_a_figure(folder, old, new):
    rewrite(folder / "decide.data", old, new)
    result = post("decide", folder)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "decide:" in result.stderr


def test_post_script_without_its_folder_fails():
    result = post("decide", None)
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stderr


# the bench on the sized schematic at tt

def run_bench(folder, deck):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    cells = flow.cells_text(SG13G2, flow.load_sizing(SIZING))
    simulate.run(SG13G2, folder, simulate.deck(SG13G2, limits, limits.nominal, deck, cells))
    return decide.measure(folder)


def test_bench_judges_the_hand_count_of_trials(tmp_path):
    figures = run_bench(tmp_path / "decide", DECK)
    assert figures["trials"] == len(HAND_COUNT) == 12
    assert sorted(name for name in figures if name not in ("errors", "trials")) == sorted(HAND_COUNT)


@pytest.mark.xfail(strict=True, reason="listed miss: the copy counts 9 errors on the sized schematic at tt, not 12. "
                                       "With VIN 3.9 mV above the ideal tap the slice still decides low in "
                                       "k1_below_from_bottom, k32_below_from_bottom and k32_below_from_top, because "
                                       "tap 32 on the loaded ladder is 56 mV high at LAT and tap 1 is 3 mV high")
def test_bench_with_vin_on_the_wrong_side_counts_every_trial_wrong(tmp_path):
    copy = tmp_path / "decide.sp"
    shutil.copy(DECK, copy)
    rewrite(copy, ".param dv=3.9m\n", ".param dv=-3.9m\n")
    figures = run_bench(tmp_path / "decide", copy)
    assert figures["trials"] == 12
    assert figures["errors"] == 12, {name: value for name, value in figures.items() if value == 1}
