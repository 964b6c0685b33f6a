import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from abbrix import AbbrixError, cli, flow, kits, poweron, simulate, spec
from abbrix.kits.sg13g2 import SG13G2
from abbrix.report import sizing_report
from abbrix.sizing import CheckFailed, Choices, settle_time
from cases.typical_sizing import at, sizing_of

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "sg13g2"
BROKEN = {"gm_id_load1": 9.0}
VIEWS = ("comparator_slice.spice", "comparator_bias.spice", "bench_cells.spice", "timing.inc", "stress_probes.inc",
         "comparator_slice.gds", "comparator_slice.lef", "views/comparator_slice.spice", "views/comparator_bias.spice",
         "views/sizing.md", "views/comparator_slice.lef")


def built(name):
    path = BUILD / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views before pytest")
    return path


def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


def snapshot(root):
    """Every path under root, with the modification time and digest of each file."""
    found = {}
    for path in sorted(root.rglob("*")):
        if path.is_file():
            found[str(path.relative_to(root))] = (path.stat().st_mtime_ns, hashlib.sha256(path.read_bytes()).hexdigest())
        else:
            found[str(path.relative_to(root))] = None
    return found


def run_cli(*arguments, cwd, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "abbrix", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def project(tmp_path):
    """A copy of the project root with the limits, the benches and the built views and tables."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copy2(spec.limits_path(ROOT, "sg13g2"), root / "signoff")
    shutil.copytree(ROOT / "benches", root / "benches")
    for name in ("gmid.npz", "sizing.json", *VIEWS):
        target = root / "build" / "sg13g2" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(built(name), target)
    return root


def broken_kit(monkeypatch):
    sizing = {**SG13G2.extra["sizing"], **BROKEN}
    monkeypatch.setitem(kits.KITS, "sg13g2", dataclasses.replace(SG13G2, extra={**SG13G2.extra, "sizing": sizing}))


# refused sizings leave every view as it was

def test_size_raises_on_a_failed_check(project):
    before = snapshot(project)
    with pytest.raises(CheckFailed, match=r"saturation: M1 at \w+"):
        flow.size(project, "sg13g2", Choices.of(SG13G2, **BROKEN))
    assert snapshot(project) == before


def test_cli_size_writes_no_view_when_a_check_fails(project, monkeypatch, capsys):
    broken_kit(monkeypatch)
    before = snapshot(project)
    assert cli.main(["size", "--kit", "sg13g2", "--root", str(project)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("abbrix: saturation: M1 at ") and error.count("\n") == 1
    assert snapshot(project) == before


def test_views_refused_by_the_layout_change_no_view(project, capsys):
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")
    devices = dict(sizing.devices, ML1=(0.2, 0.13, 1), ML2=(0.2, 0.13, 1))
    flow.save_sizing(project / "build" / "sg13g2" / "sizing.json", dataclasses.replace(sizing, devices=devices))
    before = snapshot(project)
    assert cli.main(["views", "--kit", "sg13g2", "--root", str(project)]) == 1
    assert "too narrow" in capsys.readouterr().err
    assert snapshot(project) == before


# A sizing on disk that fails a protecting check must be refused like a fresh one.
def test_views_refuses_a_saved_sizing_that_fails_a_check(project, capsys):
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")
    point = sizing.points["tt"]
    points = dict(sizing.points, tt=dataclasses.replace(point, saturation=dict(point.saturation, M1=0.03)))
    flow.save_sizing(project / "build" / "sg13g2" / "sizing.json", dataclasses.replace(sizing, points=points))
    before = snapshot(project)
    status = cli.main(["views", "--kit", "sg13g2", "--root", str(project), "--no-layout"])
    assert status == 1, "abbrix views wrote the views of a sizing whose M1 has 30 mV of saturation margin"
    assert "saturation" in capsys.readouterr().err
    assert snapshot(project) == before


# sizing on disk

def test_sizing_round_trip(tmp_path):
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=24.7))
    path = tmp_path / "sizing.json"
    flow.save_sizing(path, sizing)
    assert flow.load_sizing(path) == sizing
    assert [item.name for item in tmp_path.iterdir()] == ["sizing.json"]


def test_built_sizing_round_trip(tmp_path):
    sizing = flow.load_sizing(built("sizing.json"))
    flow.save_sizing(tmp_path / "sizing.json", sizing)
    assert flow.load_sizing(tmp_path / "sizing.json") == sizing


def test_saved_sizing_gives_the_same_report(tmp_path):
    # the committed report is held against every build, so a sizing read back from disk must
    # give it line for line, corners in the same order
    kit, limits = flow.load_spec(ROOT, "sg13g2")
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=24.7), at("ff_cold"))
    flow.save_sizing(tmp_path / "sizing.json", sizing)
    assert sizing_report(kit, limits, flow.load_sizing(tmp_path / "sizing.json")) == sizing_report(kit, limits, sizing)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(AbbrixError, match="no sizing at .*run abbrix size first"):
        flow.load_sizing(tmp_path / "sizing.json")


def garbled():
    text = json.dumps(dataclasses.asdict(sizing_of(at("tt"))), indent=1)
    lacking = json.loads(text)
    del lacking["points"]["tt"]["vcm"]
    listed = json.loads(text)
    listed["points"] = list(listed["points"].values())
    texts = {"empty": "", "truncated": text[:len(text) // 2], "list": "[]", "point lacking vcm": json.dumps(lacking),
             "points as a list": json.dumps(listed)}
    return {name: text.encode() for name, text in texts.items()} | {"binary": bytes(range(256))}


@pytest.mark.parametrize("case", garbled())
def test_garbled_sizing_fails(tmp_path, case):
    path = tmp_path / "sizing.json"
    path.write_bytes(garbled()[case])
    with pytest.raises(AbbrixError, match="garbled"):
        flow.load_sizing(path)


def test_timing_text_holds_every_phase():
    sizing = sizing_of(at("tt"))
    values = dict(re.findall(r"(\w+)=([\d.eE+-]+)[nu]", flow.timing_text(sizing)))
    for name, seconds in sizing.phases.items():
        assert float(values[name]) * 1e-9 == pytest.approx(seconds, rel=1e-3)
    assert float(values["iref"]) * 1e-6 == pytest.approx(sizing.iref)


@pytest.mark.parametrize("margins, worst", [((0.06, 0.07), "ss_hot"), ((0.07, 0.06), "fs_low")])
def test_report_names_the_corner_of_least_saturation_margin(margins, worst):
    points = [at(corner, gain_db=25.0, saturation={"MT": margin}) for corner, margin in zip(("ss_hot", "fs_low"), margins)]
    report = sizing_report(SG13G2, limits(), sizing_of(at("tt"), *points))
    row = next(line for line in report.splitlines() if line.startswith("| saturation |"))
    assert f"| {worst} |" in row and "(MT)" in row


@pytest.mark.parametrize("gains, worst", [((24.6, 24.8), "ss_hot"), ((24.8, 24.6), "fs_low")])
def test_report_names_the_corner_of_least_gain(gains, worst):
    points = [at(corner, gain_db=gain) for corner, gain in zip(("ss_hot", "fs_low"), gains)]
    report = sizing_report(SG13G2, limits(), sizing_of(at("tt"), *points))
    row = next(line for line in report.splitlines() if line.startswith("| gain (prediction) |"))
    assert f"| {worst} |" in row


@pytest.mark.parametrize("corner_first", [True, False])
def test_report_names_the_corner_of_the_greatest_droop(corner_first):
    points = [at("ss_hot", vcm=0.9 if corner_first else 0.8), at("fs_low", vcm=0.8 if corner_first else 0.9)]
    report = sizing_report(SG13G2, limits(), sizing_of(at("tt", vcm=0.7), *points))
    row = next(line for line in report.splitlines() if line.startswith("| VCM droop |"))
    assert f"| {'ss_hot' if corner_first else 'fs_low'} |" in row and "| all |" not in row


@pytest.mark.parametrize("corner_first", [True, False])
def test_report_names_the_corner_of_the_slowest_recovery(corner_first):
    slow, fast = 0.1, 0.3
    points = [at("ss_hot", drive_gm=slow if corner_first else fast), at("fs_low", drive_gm=fast if corner_first else slow)]
    row = report_row(sizing_of(at("tt"), *points), "| VCM droop, back within")
    assert f"| {'ss_hot' if corner_first else 'fs_low'} |" in row and row.endswith("| misses |")


def test_report_reads_an_unknown_driver_figure_as_a_miss():
    row = report_row(sizing_of(at("tt"), at("ss_hot", drive_current=math.nan)), "| VCM droop, back within")
    assert "| ss_hot |" in row and row.endswith("| misses |")


def slow_switches(figure, first_worse):
    """ss_hot slow at threshold 63 and fs_low at threshold 1, the one named first the slower."""
    slower, slow = (1500.0, 900.0) if first_worse else (900.0, 1500.0)
    ohms = getattr(at("tt"), figure)
    return [at("ss_hot", gain_db=25.0, **{figure: dict(ohms, **{"63": slower})}),
            at("fs_low", gain_db=25.0, **{figure: dict(ohms, **{"1": slow})})]


def report_row(sizing, prefix):
    return next(line for line in sizing_report(SG13G2, limits(), sizing).splitlines() if line.startswith(prefix))


@pytest.mark.parametrize("first_worse", [True, False])
def test_report_names_the_corner_and_threshold_of_the_worst_reset(first_worse):
    sizing = sizing_of(at("tt"), *slow_switches("ref_ohms", first_worse))
    expected = "| ss_hot, threshold 63 |" if first_worse else "| fs_low, threshold 1 |"
    plates, gates = report_row(sizing, "| reset, plates"), report_row(sizing, "| reset, gates")
    assert expected in plates and plates.endswith("| fails |")
    assert expected in gates and gates.endswith("| met |")


@pytest.mark.parametrize("first_worse", [True, False])
def test_report_names_the_corner_and_threshold_of_the_slowest_input_switch(first_worse):
    sizing = sizing_of(at("tt"), *slow_switches("input_ohms", first_worse))
    expected = "| ss_hot, threshold 63 |" if first_worse else "| fs_low, threshold 1 |"
    row = report_row(sizing, "| input switch")
    assert expected in row and row.endswith("| fails |")


def test_report_of_the_typical_sizing_meets_the_switch_checks():
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=25.0))
    for prefix in ("| reset, plates", "| reset, gates", "| input switch"):
        assert report_row(sizing, prefix).endswith("| met |")


@pytest.mark.parametrize("figure, prefix", [("vcm", "| reset, plates"), ("vcm", "| reset, gates"),
                                            ("input_ohms", "| input switch")])
def test_report_reads_an_unknown_switch_figure_as_a_failure(figure, prefix):
    value = dict(at("tt").input_ohms, **{"1": math.nan}) if figure == "input_ohms" else math.nan
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=25.0, **{figure: value}))
    row = report_row(sizing, prefix)
    assert "| ss_hot, threshold 1 |" in row and row.endswith("| fails |")


@pytest.mark.parametrize("change", ["gain", "fault", "standby", "energy", "power-on"])
def test_report_reads_a_figure_that_is_not_a_number_as_a_miss(change):
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=25.0))
    if change == "gain":
        sizing = dataclasses.replace(sizing, points=dict(sizing.points, ss_hot=at("ss_hot", gain_db=math.nan)))
    elif change == "fault":
        sizing = dataclasses.replace(sizing, fault_db=dict(sizing.fault_db, ss_hot=math.nan))
    elif change == "standby":
        sizing = dataclasses.replace(sizing, points=dict(sizing.points, tt=at("tt", standby_current=math.nan)))
    elif change == "energy":
        sizing = dataclasses.replace(sizing, energy=dict(sizing.energy, total=math.nan))
    else:
        sizing = dataclasses.replace(sizing, phases=dict(sizing.phases, t_on90=math.nan))
    prefix = {"gain": "| gain (prediction)", "fault": "| fault (prediction)", "standby": "| powered-down current",
              "energy": "| energy (prediction)", "power-on": "| settling, power-on"}[change]
    row = next(line for line in sizing_report(SG13G2, limits(), sizing).splitlines() if line.startswith(prefix))
    assert row.endswith("| predicted miss |")


def report_state(sizing, prefix):
    row = next(line for line in sizing_report(SG13G2, limits(), sizing).splitlines() if line.startswith(prefix))
    return row.rsplit("|", 2)[1].strip()


@pytest.mark.parametrize("row", ["gain", "fault", "power-on", "energy", "standby"])
@pytest.mark.parametrize("share, state", [(1.01, "above"), (0.99, "below")])
def test_report_states_a_prediction_at_its_limit(row, share, state):
    limit = limits()
    sizing = sizing_of(at("tt"), at("ss_hot", gain_db=25.0))
    if row == "gain":
        sizing = dataclasses.replace(sizing, points=dict(sizing.points, ss_hot=at("ss_hot", gain_db=24.0 * share)))
        prefix, met = "| gain (prediction)", state == "above"
    elif row == "fault":
        sizing = dataclasses.replace(sizing, fault_db={name: 24.0 * share for name in sizing.fault_db})
        prefix, met = "| fault (prediction)", state == "below"
    elif row == "power-on":
        sizing = dataclasses.replace(sizing, phases=dict(sizing.phases, t_on90=limit.row("power_on").max * 1e-9 * share))
        prefix, met = "| settling, power-on", state == "below"
    elif row == "energy":
        sizing = dataclasses.replace(sizing, energy=dict(sizing.energy, total=0.8 * limit.row("energy").max * 1e-12 * share))
        prefix, met = "| energy (prediction)", state == "below"
    else:
        bound = limit.row("powerdown_current").max * 1e-6
        sizing = dataclasses.replace(sizing, points=dict(sizing.points, tt=at("tt", standby_current=bound * share)))
        prefix, met = "| powered-down current", state == "below"
    assert report_state(sizing, prefix) == ("met" if met else "predicted miss")


# confirmation of the gain by simulation

def passes(*figures, corner="ss_hot_bcs"):
    return [{"gain_margin_db": 0.9, "predicted": 24.9, "corner": corner, "clean": clean, "half_second_pair": halved}
            for clean, halved in figures]


def test_confirmation_that_meets_its_target_writes_no_note():
    assert flow.confirmation_notes(passes((24.9, 23.5)), 24.0, 24.9) == []


@pytest.mark.parametrize("clean", [24.0 * 0.99, math.nan])
def test_confirmation_whose_last_pass_misses_the_row_stops(clean):
    with pytest.raises(CheckFailed, match="gain: the sized schematic gives .* under the row's 24 dB"):
        flow.confirmation_notes(passes((25.5, 24.0), (clean, 23.0)), 24.0, 24.9)


@pytest.mark.parametrize("halved, noted", [(24.0 * 1.01, True), (24.0, True), (24.0 * 0.99, False), (math.nan, True)])
def test_confirmation_notes_a_fault_that_the_row_would_not_catch(halved, noted):
    notes = flow.confirmation_notes(passes((24.9, halved)), 24.0, 24.9)
    assert any("half_second_pair" in note for note in notes) == noted


@pytest.mark.parametrize("clean, noted", [(24.9 + 0.26, True), (24.9 + 0.24, False), (24.9 - 0.26, True)])
def test_confirmation_notes_a_last_pass_off_its_target(clean, noted):
    notes = flow.confirmation_notes(passes((clean, 23.5)), 24.0, 24.9)
    assert any("from the target" in note for note in notes) == noted


def test_confirmation_reads_the_limit_from_the_specification(project, monkeypatch):
    # a made-up gain row of 30 dB must stop a build whose schematic gives 28 dB
    figures = iter([{"corner": "ss_hot_bcs", "clean": 28.0, "half_second_pair": 26.5}] * 3)
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")

    class Fixed:
        def __init__(self, kit, limits_spec, table, choices=None):
            self.choices = choices or Choices.of(kit)

        def design(self):
            return sizing

    monkeypatch.setattr(flow, "Designer", Fixed)
    monkeypatch.setattr(flow, "confirm", lambda *arguments: next(figures))
    text = (project / "signoff" / "slice_sg13g2.limits.toml").read_text()
    limits_file = project / "signoff" / "slice_sg13g2.limits.toml"
    limits_file.write_text(re.sub(r'(name = "gain"\n(?:.*\n)*?min = )24', r"\g<1>30", text, count=1))
    assert spec.load(limits_file).row("gain").min == 30
    with pytest.raises(CheckFailed, match="under the row's 30 dB"):
        flow.size(project, "sg13g2")


# views from one sizing only

def test_size_removes_the_gds_of_an_earlier_sizing(project):
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")
    assert (project / "build" / "sg13g2" / "comparator_slice.gds").is_file()
    flow.write_views(project, "sg13g2", sizing, layout=False)
    assert not (project / "build" / "sg13g2" / "comparator_slice.gds").exists()
    assert not (project / "build" / "sg13g2" / "comparator_slice.lef").exists()
    assert not (project / "build" / "sg13g2" / "views" / "comparator_slice.lef").exists()


def test_views_write_the_lef_of_the_new_layout(project):
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")
    out = project / "build" / "sg13g2"
    (out / "comparator_slice.lef").write_text("stale\n")
    written = flow.write_views(project, "sg13g2", sizing)
    assert out / "comparator_slice.lef" in written and out / "views" / "comparator_slice.lef" in written
    text = (out / "comparator_slice.lef").read_text()
    assert text.startswith("# comparator_slice, written by abbrix") and "MACRO comparator_slice\n" in text
    assert (out / "views" / "comparator_slice.lef").read_text() == text


def test_build_saves_no_sizing_that_the_layout_refused(project, monkeypatch):
    sizing = flow.load_sizing(project / "build" / "sg13g2" / "sizing.json")
    devices = dict(sizing.devices, ML1=(0.2, 0.13, 1), ML2=(0.2, 0.13, 1))
    monkeypatch.setattr(flow, "size", lambda *arguments, **options: dataclasses.replace(sizing, devices=devices))
    monkeypatch.setattr(flow, "tables", lambda *arguments, **options: {"runs": 0, "seconds": 0.0, "reused": True})
    before = snapshot(project)
    with pytest.raises(AbbrixError, match="too narrow"):
        flow.build(project, "sg13g2")
    assert snapshot(project) == before


# command line

@pytest.mark.parametrize("command", ["gmid", "size", "views", "build"])
def test_unknown_kit_fails_and_writes_nothing(tmp_path, command):
    done = run_cli(command, "--kit", "nokit", "--root", str(tmp_path), cwd=tmp_path)
    assert done.returncode == 1
    assert done.stderr == "abbrix: unknown kit 'nokit'; abbrix knows sg13g2\n"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command, pdk_root, message", [("gmid", None, "PDK_ROOT is not set"),
                                                      ("gmid", "missing", "is not a folder"),
                                                      ("size", None, "PDK_ROOT is not set")])
def test_cli_without_the_pdk_fails_clearly(project, command, pdk_root, message):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(project / pdk_root)
    before = snapshot(project)
    done = run_cli(command, "--kit", "sg13g2", "--root", str(project), cwd=project, env=environment)
    assert done.returncode == 1
    assert done.stderr.startswith("abbrix: ") and message in done.stderr and "Traceback" not in done.stderr
    assert snapshot(project) == before


# ngspice runs

def device_deck(model):
    return "\n".join(["* one device", *SG13G2.models.lines("tt"), ".temp 27", "VD d 0 0.6", "VG g 0 0.6",
                      f"XM1 d g 0 0 {model} w=1u l=0.13u ng=1", ".tran 1p 10p", ".meas tran drain find v(d) at=5p",
                      ".end"]) + "\n"


def test_run_returns_the_measures(tmp_path):
    assert simulate.run(SG13G2, tmp_path / "good", device_deck("sg13_lv_nmos"))["drain"] == pytest.approx(0.6)


def test_run_with_a_bad_model_name_fails(tmp_path):
    with pytest.raises(AbbrixError, match="ngspice failed"):
        simulate.run(SG13G2, tmp_path / "bad", device_deck("sg13_lv_nmos_misspelt"))


def test_run_with_a_failed_measure_fails(tmp_path):
    text = device_deck("sg13_lv_nmos").replace("at=5p", "at=1n")
    with pytest.raises(AbbrixError, match="ngspice failed"):
        simulate.run(SG13G2, tmp_path / "measure", text)


# predictions against the sized schematic

def test_predicted_gain_agrees_with_the_last_simulation():
    sizing = flow.load_sizing(built("sizing.json"))
    assert sizing.simulated, "the built sizing holds no simulated gain"
    last = sizing.simulated["passes"][-1]
    assert last["corner"] == sizing.worst
    assert abs(last["predicted"] - last["clean"]) <= 1.0, \
        f"predicted {last['predicted']:.2f} dB, simulated {last['clean']:.2f} dB at {last['corner']}"


def test_standby_current_agrees_with_the_powerdown_bench(tmp_path):
    sizing = flow.load_sizing(built("sizing.json"))
    kit, limits_spec = SG13G2, limits()
    text = simulate.deck(kit, limits_spec, limits_spec.nominal, ROOT / "benches" / "powerdown.sp",
                         flow.cells_text(kit, sizing))
    simulated = simulate.run(kit, tmp_path / "powerdown", text)["idd_ua"] * 1e-6
    predicted = sizing.points["tt"].standby_current
    assert 0.6 <= simulated / predicted <= 1.6, \
        f"predicted {predicted * 1e6:.3f} uA, simulated {simulated * 1e6:.3f} uA at tt"


def test_power_on_time_agrees_with_the_stage_time_constants(tmp_path):
    # the hand figure: AMP, then the 90% step of two real poles at the corner whose poles are slowest. The model
    # has no ladder and no array, so the bench runs the slice alone on ideal taps.
    sizing = flow.load_sizing(built("sizing.json"))
    kit, limits_spec = SG13G2, limits()
    listed = [corner.name for corner in limits_spec.sized]
    slow = max(listed, key=lambda name: sizing.points[name].tau1 + sizing.points[name].tau2)
    point = sizing.points[slow]
    hand = sizing.phases["t_amp"] + settle_time(point.tau1, point.tau2, 0.9)

    text = simulate.deck(kit, limits_spec, limits_spec.corner(slow), ROOT / "tests" / "cases" / "poweron" / "slice_alone.sp",
                         flow.cells_text(kit, sizing, wiring=True))
    simulate.run(kit, tmp_path / "poweron", text)
    measured = poweron.measure(tmp_path / "poweron")["t90_ns"] * 1e-9
    assert 0.67 <= measured / hand <= 1.5, \
        f"t90 {measured * 1e9:.3f} ns by the bench at {slow}, {hand * 1e9:.3f} ns from the time constants"
