import shutil
from pathlib import Path

import numpy as np
import pytest

from abbrix import AbbrixError, poweron
from cases.runs import post, rewrite

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "poweron"


def run_folder(tmp_path, data="two.data", times="two.times"):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASE / data, folder / "poweron.data")
    shutil.copy(CASE / times, folder / "poweron.times")
    return folder





# crossing of the 90% level

def test_clean_step_is_timed_at_its_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert poweron.settle_time(time, np.array([0.0, 0.5, 1.0, 1.0]), 1.0, 0.0, 3.0) == pytest.approx(1.8)


def test_step_that_never_reaches_ninety_percent_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(AbbrixError, match="under 90%"):
        poweron.settle_time(time, np.array([0.0, 0.5, 0.8, 0.8]), 1.0, 0.0, 3.0)


def test_output_above_the_level_from_the_start_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(AbbrixError, match="from the power-on edge on"):
        poweron.settle_time(time, np.array([1.0, 1.0, 1.0]), 1.0, 0.0, 2.0)


@pytest.mark.parametrize("final", [-1.0, 0.0, float("nan")])
def test_final_value_that_is_not_positive_fails(final):
    with pytest.raises(AbbrixError, match="not positive"):
        poweron.settle_time(np.array([0.0, 1.0]), np.array([0.0, 1.0]), final, 0.0, 1.0)


def test_last_crossing_is_taken(tmp_path):
    figures = poweron.measure(run_folder(tmp_path, "dips.data", "one.times"))
    assert figures["t90_k32_from_top_ns"] == pytest.approx(3.125)
    assert figures["t90_ns"] == pytest.approx(3.125)


# worst of the conversions, in both orders

@pytest.mark.parametrize("times, slow, fast", [("two.times", "k1_from_top", "k63_from_bottom"),
                                               ("swapped.times", "k63_from_bottom", "k1_from_top")])
def test_worst_conversion_sets_the_figure(tmp_path, times, slow, fast):
    figures = poweron.measure(run_folder(tmp_path, times=times))
    assert figures[f"t90_{slow}_ns"] == pytest.approx(3.0 + 0.5 * 2 / 9)
    assert figures[f"t90_{fast}_ns"] == pytest.approx(2.0 + 0.5 * 21 / 27)
    assert figures["t90_ns"] == pytest.approx(3.0 + 0.5 * 2 / 9)
    assert figures[f"gain_{slow}_db"] == pytest.approx(20 * np.log10(20))
    assert figures[f"gain_{fast}_db"] == pytest.approx(20 * np.log10(22.5))
    assert figures["x_mv"] == pytest.approx(-8.0)
    assert figures["y_mv"] == pytest.approx(3.0)
    assert figures["plate_mv"] == pytest.approx(-0.8)
    assert figures["gate_mv"] == pytest.approx(-1.2)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": -3.0}, {"b": -3.0, "a": 1.0}])
def test_largest_magnitude_keeps_its_sign(values):
    assert poweron.largest(values) == ("b", -3.0)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": float("nan")}, {"b": float("nan"), "a": 1.0}])
def test_value_that_is_not_a_number_is_the_worst(values):
    assert poweron.greatest(values)[0] == "b"
    assert poweron.largest(values)[0] == "b"


# conversions that can't be timed

def test_output_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(AbbrixError, match="still moves"):
        poweron.measure(run_folder(tmp_path, "creeping.data", "one.times"))


def test_output_of_the_wrong_sign_fails(tmp_path):
    folder = run_folder(tmp_path, "dips.data", "one.times")
    data = folder / "poweron.data"
    rows = data.read_text().splitlines()
    flipped = [rows[0]] + [" ".join([line.split()[0], f"{-float(line.split()[1]):.9e}", *line.split()[2:]])
                           for line in rows[1:]]
    data.write_text("\n".join(flipped) + "\n")
    with pytest.raises(AbbrixError, match="k32_from_top: P - N ends -80 mV"):
        poweron.measure(folder)


def test_conversion_past_the_waveforms_fails(tmp_path):
    folder = run_folder(tmp_path)
    rewrite(folder / "poweron.times", "on k63_from_bottom = 1e-08", "on k63_from_bottom = 2e-08")
    with pytest.raises(AbbrixError, match="outside the waveforms"):
        poweron.measure(folder)


# missing and garbled files

@pytest.mark.parametrize("name", ["poweron.data", "poweron.times"])
def test_missing_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(AbbrixError, match="no (waveforms|schedule)"):
        poweron.measure(folder)


@pytest.mark.parametrize("old, new, message", [
    (" gp ", " gq ", "no column gp"),
    ("  1.500000000e-09", "  1.500000000e-0x", "line 5 is not 11 numbers"),
    ("  6.000000000e-01\n  5.000000000e-10", "\n  5.000000000e-10", "line 2 is not 11 numbers"),
    ("  6.000000000e-02", "  nan", "not numbers"),
    ("  1.000000000e-09", "  2.000000000e-09", "time does not rise")])
def test_garbled_waveforms_fail(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    rewrite(folder / "poweron.data", old, new)
    with pytest.raises(AbbrixError, match=message):
        poweron.measure(folder)


def test_empty_waveforms_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "poweron.data").write_text("")
    with pytest.raises(AbbrixError, match="empty"):
        poweron.measure(folder)


@pytest.mark.parametrize("old, new, message", [
    ("hold = 5e-09\n", "", "lacks hold"),
    ("on k1_from_top = 0\non k63_from_bottom = 1e-08\n", "", "lacks any conversion"),
    ("t_az = 1.5e-09", "t_az = soon", "line 3"),
    ("t_az = 1.5e-09", "t_az = nan", "line 3"),
    ("dv = 0.004", "dv = 0.004\nvcm = 0.45", "unknown entries: vcm"),
    ("dv = 0.004", "dv = 0.004\nt_az = 1e-09", "repeats t_az"),
    ("on k63_from_bottom = 1e-08", "on k1_from_top = 1e-08", "repeats k1_from_top")])
def test_garbled_schedule_fails(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    rewrite(folder / "poweron.times", old, new)
    with pytest.raises(AbbrixError, match=message):
        poweron.measure(folder)


# the post script that signoff runs

def test_post_script_prints_the_figures(tmp_path):
    result = post("poweron", run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "t90_ns = 3.11111" in result.stdout.splitlines()


@pytest.mark.parametrize("old, new", [(" gp ", " gq "), ("  6.000000000e-02", "  nan")], ids=["column", "nan"])
def test_post_script_fails_without_a_figure(tmp_path, old, new):
    folder = run_folder(tmp_path)
    rewrite(folder / "poweron.data", old, new)
    result = post("poweron", folder)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "poweron:" in result.stderr


def test_post_script_without_its_folder_fails():
    result = post("poweron", None)
    assert result.returncode != 0 and "=" not in result.stdout


@pytest.mark.parametrize("arguments", [[], ["nobench"], ["poweron", "energy"]])
def test_post_without_one_known_bench_fails(tmp_path, arguments):
    done = post("", tmp_path, *arguments)
    assert done.returncode == 1 and "name one bench" in done.stderr
