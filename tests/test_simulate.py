import os

import pytest

from abbrix import AbbrixError, ngspice, simulate
from abbrix.kits.sg13g2 import SG13G2

SPICEINIT = "set num_threads=1\n"


def divider(*tail):
    return "\n".join(["* divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", *tail, ".end"]) + "\n"


def device(model):
    return "\n".join(["* one device", *SG13G2.models.lines("tt"), "VD d 0 0.6", "VG g 0 0.6",
                      f"XM1 d g 0 0 {model} w=1u l=0.13u ng=1", ".op", ".end"]) + "\n"


def stand_in(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    stand_in(tmp_path, monkeypatch, f"cat <<'END'\n{output}\nEND\nexit {code}\n")


# real runs

def test_good_deck_returns_its_measures(tmp_path):
    text = divider(".tran 1n 10n", ".meas tran middle find v(b) at=5n")
    assert simulate.run(SG13G2, tmp_path / "good", text)["middle"] == pytest.approx(0.5)
    assert (tmp_path / "good" / "run.log").is_file()


def test_device_of_the_kit_runs(tmp_path):
    assert "Error" not in ngspice.run(tmp_path, device("sg13_lv_nmos"), SG13G2.models.spiceinit())


def test_bad_model_fails(tmp_path):
    with pytest.raises(AbbrixError, match="ngspice failed"):
        ngspice.run(tmp_path, device("sg13_lv_nmoz"), SG13G2.models.spiceinit())


def test_failed_measure_fails(tmp_path):
    text = divider(".tran 1n 10n", ".meas tran middle find v(b) at=1u")
    with pytest.raises(AbbrixError, match="ngspice failed"):
        ngspice.run(tmp_path, text, SPICEINIT)
    assert "failed!" in (tmp_path / "run.log").read_text()


def test_error_in_control_fails_despite_zero_exit(tmp_path):
    with pytest.raises(AbbrixError, match="RHS"):
        ngspice.run(tmp_path, divider(".control", "op", "let broken = nothing", ".endc"), SPICEINIT)


def test_fatal_error_fails(tmp_path):
    text = divider(".include /nonexistent/models.lib", ".op")
    with pytest.raises(AbbrixError, match="ngspice failed"):
        ngspice.run(tmp_path, text, SPICEINIT)
    assert "fatal" in (tmp_path / "run.log").read_text()


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(AbbrixError, match="exit code 3"):
        ngspice.run(tmp_path, divider(".control", "op", "quit 3", ".endc"), SPICEINIT)


def test_run_past_its_time_out_fails(tmp_path):
    text = "\n".join(["* endless", "V1 a 0 sin(0 1 1meg)", "R1 a 0 1k", ".tran 1n 1 0 1n",
                      ".meas tran peak max v(a)", ".end"]) + "\n"
    with pytest.raises(AbbrixError, match="ran past"):
        ngspice.run(tmp_path, text, SPICEINIT, minutes=0.005)
    assert "stopped after" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("minutes", [0, -1])
def test_time_out_that_is_not_positive_fails(tmp_path, minutes):
    with pytest.raises(AbbrixError, match="time-out"):
        ngspice.run(tmp_path, divider(".op"), SPICEINIT, minutes=minutes)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AbbrixError, match="not on PATH"):
        ngspice.run(tmp_path / "run", divider(".op"), SPICEINIT)
    with pytest.raises(AbbrixError, match="not on PATH"):
        simulate.run(SG13G2, tmp_path / "bench", divider(".op"))


def test_stale_raw_and_log_are_removed(tmp_path):
    (tmp_path / "sweep.raw").write_text("stale")
    (tmp_path / "other.raw").write_text("stale")
    (tmp_path / "sweep.log").write_text("Error: stale")
    ngspice.run(tmp_path, divider(".op"), SPICEINIT, name="sweep")
    assert not list(tmp_path.glob("*.raw"))
    assert "stale" not in (tmp_path / "sweep.log").read_text()
    assert (tmp_path / "sweep.sp").read_text() == divider(".op")
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT


# each sign of failure alone, from a stand-in for ngspice

def test_init_folder_is_the_run_folder(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 'echo "init $SPICE_USERINIT_DIR"\n')
    folder = tmp_path / "run"
    log = ngspice.run(folder, divider(".op"), SPICEINIT)
    assert log.strip() == f"init {folder}"


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nothere",
    "ERROR: fatal error in ngspice, exit(1)",
    "    Simulation interrupted due to error!",
    " .meas tran x find v(a) at=1u failed!",
    "Fatal: out of memory",
])
def test_each_failure_line_fails_despite_zero_exit(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, f"Circuit: * divider\n{line}\nx = 1")
    with pytest.raises(AbbrixError, match="ngspice failed"):
        ngspice.run(tmp_path / "run", divider(".op"), SPICEINIT)


@pytest.mark.parametrize("code", [1, 2, 139])
def test_clean_log_with_nonzero_exit_fails(tmp_path, monkeypatch, code):
    fake_ngspice(tmp_path, monkeypatch, "x = 1", code)
    with pytest.raises(AbbrixError, match=f"exit code {code}"):
        ngspice.run(tmp_path / "run", divider(".op"), SPICEINIT)


def test_clean_log_with_zero_exit_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: Model issue on line 233 :\nReference value :  2.90000e-01\nx = 1")
    assert simulate.run(SG13G2, tmp_path / "run", divider(".op")) == {"x": 1.0}
