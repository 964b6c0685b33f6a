import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from abbrix import AbbrixError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "datasheet"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


def git(repo, *args):
    command = ["git", "-C", str(repo), "-c", "user.name=datasheet test", "-c", "user.email=test@localhost",
               "-c", "commit.gpgsign=false", *args]
    return subprocess.run(command, check=True, capture_output=True, text=True).stdout.strip()


def commit_view(repo, text, message):
    view = repo / "views" / "sg13g2" / "comparator_slice.spice"
    view.write_text(text)
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", message)
    return git(repo, "rev-parse", "--short", "HEAD")


@pytest.fixture
def case(tmp_path):
    """A repository whose HEAD holds the view the run used, and the run's files beside it."""
    repo = tmp_path / "repo"
    (repo / "views" / "sg13g2").mkdir(parents=True)
    (repo / "signoff").mkdir()
    git(repo, "init", "-q")
    shutil.copy(CASE / "limits.toml", repo / "signoff" / "slice_sg13g2.limits.toml")
    (repo / "doc").mkdir()
    shutil.copy(CASE / "attempts.md", repo / "doc" / "attempts_sg13g2.md")
    commit_view(repo, (CASE / "comparator_slice.spice").read_text(), "views")

    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", run / "report.json")
    shutil.copy(CASE / "crossings.json", run / "crossings.json")
    for name in ("table.md", "values.csv"):
        shutil.copy(CASE / name, run / "spec" / name)
    for corner, log in (("tt", "energy_post.log"), ("ss_hot", "energy_post_ss_hot.log")):
        (run / "spec" / "energy" / corner).mkdir(parents=True)
        shutil.copy(CASE / log, run / "spec" / "energy" / corner / "post.log")
    shutil.copy(CASE / "sizing.json", tmp_path / "sizing.json")
    return {"run": run, "sizing_path": tmp_path / "sizing.json", "output": tmp_path / "datasheet.md", "root": repo}


def write(case, commit="HEAD"):
    datasheet.main("sg13g2", commit, **case)
    return case["output"].read_text()


def edit_report(case, change):
    path = case["run"] / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def refused(case, match, commit="HEAD"):
    with pytest.raises(SystemExit, match=f"^datasheet: .*{match}"):
        datasheet.main("sg13g2", commit, **case)
    assert not case["output"].exists()


def test_good_run_takes_limits_and_benches_from_table(case):
    text = write(case)
    commit = git(case["root"], "rev-parse", "--short", "HEAD")
    assert f"on commit {commit}, which ended PASS" in text
    assert "| ss_hot | 22.90 | 22.40 | 19.50 |" in text
    assert "| powered-down current at tt, 20 ns after the edge | 0.75 uA | 0.61 uA | at most 2 uA |" in text
    assert "| power-on time, AMP plus 90% settling at the slowest corner | 0.620 ns | not measured | at most 0.7 ns |" in text
    assert "| energy per conversion at tt | 2.05 pJ | 2.20 pJ | at most 2.5 pJ |" in text
    assert "| half_second_pair | caught | caught by spec:gain: 19.6 dB (at least 20) at ss_hot |" in text
    assert "| ff_hot_high | ff | 1.32 | 125 | 1.75 |" in text


def test_measured_row_shows_its_worst_corner(case):
    table = case["run"] / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 0.7 |  | ns |  |  |  | not measured |",
                                               "| at most 0.7 | 0.66 | ns | ss_hot | 0.52 | 0.66 | met |"))
    refused(case, "0 values of power_on at ss_hot")

    with open(case["run"] / "spec" / "values.csv", "a") as values:
        values.write("power_on,tt,0.52,ns,layout\npower_on,ss_hot,0.66,ns,layout\n")
    assert "| 0.620 ns | 0.660 ns at ss_hot | at most 0.7 ns |" in write(case)


@pytest.mark.parametrize("line, match", [("", "0 values of gain at ss_hot"),
                                         ("gain,ss_hot,22.4,dB,layout\ngain,ss_hot,22.5,dB,layout\n", "2 values of gain at ss_hot")],
                         ids=["missing", "twice"])
def test_corner_needs_exactly_one_measured_gain(case, line, match):
    values = case["run"] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,ss_hot,22.4,dB,layout\n", line))
    refused(case, match)


def test_report_without_faults_fails(case):
    edit_report(case, lambda report: report["checks"]["faults"].update(items=[]))
    refused(case, "lists no planted fault")

    edit_report(case, lambda report: report["checks"].pop("faults"))
    refused(case, "has no checks/faults/items")


def test_commit_must_hold_the_views_of_the_run(case):
    run_commit = git(case["root"], "rev-parse", "--short", "HEAD")
    commit_view(case["root"], "* a later view\n", "later views")
    refused(case, "comparator_slice.spice differs from the one the run used")
    assert f"on commit {run_commit}," in write(case, run_commit)


def test_view_missing_from_run_or_commit_fails(case):
    edit_report(case, lambda report: report["inputs"].update({"views/sg13g2/sizing.md": "0" * 64}))
    refused(case, "views/sg13g2/sizing.md is not in the commit")

    edit_report(case, lambda report: report["inputs"].clear())
    refused(case, r"the run lists no input views/sg13g2/\*")


@pytest.mark.parametrize("commit", ["nosuch", "0" * 40])
def test_unreadable_commit_fails(case, commit):
    refused(case, f"git cannot read commit {commit}", commit)


@pytest.mark.parametrize("name, text, match", [
    ("report.json", '{"version": "1.6c",', "is not JSON"),
    ("spec/table.md", "| gain | at least 20 |\nnot a table line\n", "unparsed line .not a table line."),
    ("spec/values.csv", "row,where,value,unit,netlist\ngain,tt,n/a,dB,layout\n", "line 2 has no number"),
    ("spec/values.csv", None, "values.csv is missing"),
    ("crossings.json", None, "crossings.json is missing"),
    ("crossings.json", "{}", "holds no crossing"),
    ("crossings.json", '{"ff_hot_low": {"process": "ff", "vdd": 1.08, "temp": 125}}', "idd_ua"),
])
def test_garbled_or_missing_run_file_fails(case, name, text, match):
    path = case["run"] / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    refused(case, match)


def test_sizing_without_prediction_fails(case):
    sizing = json.loads(case["sizing_path"].read_text())
    del sizing["points"]["ss_hot"]
    case["sizing_path"].write_text(json.dumps(sizing))
    refused(case, "has no points/ss_hot/gain_db")


def test_crossings_without_an_extracted_netlist_fail(tmp_path):
    spec_ = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
    crossings = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(crossings)
    with pytest.raises(AbbrixError, match="cells.spice is missing; run signoff first"):
        crossings.main("sg13g2", run=tmp_path / "run", sizing_path=tmp_path / "sizing.json", folder=tmp_path / "runs")
    assert not (tmp_path / "run").exists()


def test_datasheet_carries_the_recorded_attempts(case):
    assert "Attempt 1 stands here" in write(case)


def test_missing_record_of_attempts_fails(case):
    (case["root"] / "doc" / "attempts_sg13g2.md").unlink()
    refused(case, "attempts_sg13g2.md is missing")


# energy by part

def test_energy_parts_stand_beside_the_hand_calculation(case):
    text = write(case)
    assert "over four conversions that follow two others, at a period of 2.000 ns" in text
    assert "standing draw of 360 uW" in text and "VCM fell 4.5 mV" in text
    assert "at tt and at the worst corner, ss_hot," in text
    assert "| part | bench at tt (pJ) | bench at ss_hot (pJ) |" in text
    assert "| slice VDD | 1.600 | 1.800 |" in text and "| phase inputs | 0.300 | 0.300 |" in text
    assert "| total | 2.200 | 2.400 |" in text
    assert "puts 1.30 pJ in the stages (1.20 pJ of static current and 0.10 pJ on the stage nodes), 0.50 pJ" in text
    assert "0.25 pJ in the recharge of the gates from VCM, 2.05 pJ in all" in text


def test_energy_parts_at_tt_alone_when_tt_is_the_worst(case):
    values = case["run"] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("energy,ss_hot,2.4", "energy,ss_hot,2.0"))
    log = case["run"] / "spec" / "energy" / "ss_hot" / "post.log"
    log.write_text(log.read_text().replace("e_pj = 2.4", "e_pj = 2.0"))
    text = write(case)
    assert "at tt, which is also the worst corner," in text and "| total | 2.200 |" in text
    assert "bench at ss_hot" not in text


def test_energy_parts_without_the_worst_corner_log_fail(case):
    (case["run"] / "spec" / "energy" / "ss_hot" / "post.log").unlink()
    refused(case, "ss_hot/post.log is missing")


def test_energy_parts_wait_for_the_bench(case):
    (case["run"] / "spec" / "energy" / "tt" / "post.log").unlink()
    table = case["run"] / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 2.5 | 2.4 | pJ | ss_hot | 2.2 | 2.4 | met |",
                                               "| at most 2.5 |  | pJ |  |  |  | not measured |"))
    text = write(case)
    assert "by part" not in text and "| energy per conversion at tt | 2.05 pJ | not measured |" in text


@pytest.mark.parametrize("old, new, match", [
    ("e_pj = 2.2\n", "", "has no e_pj"),
    ("vcm_drop_mv = 4.5\n", "", "has no vcm_drop_mv"),
    ("e_vdd_pj = 1.6", "e_vdd_pj = 1.6 pJ", "unparsed line 2"),
    ("e_vdd_pj = 1.6", "energy: no waveforms", "unparsed line 2"),
    ("e_vdd_pj = 1.6", "e_vdd_pj = 1.6\ne_vdd_pj = 1.7", "gives e_vdd_pj twice"),
    ("e_pj = 2.2", "e_pj = 2.3", "gives e_pj 2.3, but the run's table 2.2"),
    ("e_pj = 2.2", "e_pj = 2.1", "gives e_pj 2.1, but the run's table 2.2"),
])
def test_garbled_energy_log_fails(case, old, new, match):
    path = case["run"] / "spec" / "energy" / "tt" / "post.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    refused(case, match)


def test_missing_energy_log_or_split_fails(case):
    sizing = json.loads(case["sizing_path"].read_text())
    del sizing["energy"]["switches"]
    case["sizing_path"].write_text(json.dumps(sizing))
    refused(case, "has no energy/switches")

    (case["run"] / "spec" / "energy" / "tt" / "post.log").unlink()
    refused(case, "post.log is missing")


# corners from the locked limits, and the decisions' period

def add_decision_row(case):
    limits = case["root"] / "signoff" / "slice_sg13g2.limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "decision"\nabout = "wrong decisions"\n\n'
                      '[[spec]]\nname = "decision_trials"\nabout = "decisions judged"\n')
    git(case["root"], "commit", "-q", "-am", "decision rows")
    table = case["run"] / "spec" / "table.md"
    table.write_text(table.read_text() + "| wrong decisions | at most 0 | 4 |  | ss_hot | 3 | 4 | failed |\n"
                     "| decisions judged | at least 12 | 12 |  | tt | 12 | 12 | met |\n")
    with open(case["run"] / "spec" / "values.csv", "a") as values:
        values.write("decision,tt,3,,layout\ndecision,ss_hot,4,,layout\n"
                     "decision_trials,tt,12,,layout\ndecision_trials,ss_hot,12,,layout\n")


def set_period(case, period):
    log = case["run"] / "spec" / "energy" / "tt" / "post.log"
    log.write_text(log.read_text().replace("period_ns = 2\n", f"period_ns = {period}\n"))


@pytest.mark.parametrize("period, stretched", [(2.0019, False), (2.0021, True), (4.579, True)])
def test_decisions_name_their_period(case, period, stretched):
    add_decision_row(case)
    set_period(case, period)
    text = write(case)
    assert "| tt | 3 | 12 |" in text and "| ss_hot | 4 | 12 |" in text
    if stretched:
        assert (f"at the stretched period of {period:.3f} ns, because the conversion does not fit the 2 ns period "
                "of 500 MS/s (review:period_fit)." in text)
    else:
        assert "of the range, at the 2 ns period of 500 MS/s." in text


def test_decisions_without_the_energy_log_fail(case):
    add_decision_row(case)
    (case["run"] / "spec" / "energy" / "tt" / "post.log").unlink()
    refused(case, "energy/tt/post.log is missing")


@pytest.mark.parametrize("first, second", [("5e8", "2.5e8"), ("2.5e8", "5e8"), ("5e8", "'fast'")])
def test_decisions_need_one_clock_rate(case, first, second):
    add_decision_row(case)
    limits = case["root"] / "signoff" / "slice_sg13g2.limits.toml"
    text = limits.read_text().replace("fclk = 5e8", "fclk = FIRST", 1).replace("fclk = 5e8", f"fclk = {second}", 1)
    limits.write_text(text.replace("FIRST", first))
    git(case["root"], "commit", "-q", "-am", "two clocks")
    refused(case, "does not give one clock rate for every corner")


def test_limits_without_corners_fail(case):
    limits = case["root"] / "signoff" / "slice_sg13g2.limits.toml"
    limits.write_text(limits.read_text().replace("[[corner]]", "[[unused]]"))
    git(case["root"], "commit", "-q", "-am", "no corners")
    refused(case, "names no corner")


def test_locked_corner_outside_the_sizing_shows_no_fault(case):
    limits = case["root"] / "signoff" / "slice_sg13g2.limits.toml"
    limits.write_text(limits.read_text().replace('[[corner]]\nname = "ss_hot"',
                                                 '[[corner]]\nname = "ss_cold"\nparams = {fclk = 5e8}\n\n'
                                                 '[[corner]]\nname = "ss_hot"'))
    git(case["root"], "commit", "-q", "-am", "cold corner")
    refused(case, "has no points/ss_cold/gain_db")

    sizing = json.loads(case["sizing_path"].read_text())
    sizing["points"]["ss_cold"] = dict(sizing["points"]["ss_hot"], gain_db=23.5)
    case["sizing_path"].write_text(json.dumps(sizing))
    refused(case, "0 values of gain at ss_cold")

    with open(case["run"] / "spec" / "values.csv", "a") as values:
        values.write("gain,ss_cold,23.1,dB,layout\nenergy,ss_cold,2.3,pJ,layout\n")
    text = write(case)
    assert "| ss_cold | 23.50 | 23.10 |  |" in text and "| ss_hot | 22.90 | 22.40 | 19.50 |" in text
    assert "half width only at the corners that set it, not at ss_cold." in text


# power-on figures from the bench's logs where sign-off judges the row and gets no value at a corner

NO_VALUE = "1 of 2 runs gave no value: at ss_hot, the post of bench poweron exited with 1: poweron: k32_from_top: ..."
SS_HOT_FAILS = "poweron: k32_from_top: P - N ends -361.4 mV from its value when AZ falls\n"


def poweron_logs(case, texts, status="error", text=NO_VALUE):
    for corner, log in texts.items():
        folder = case["run"] / "spec" / "poweron" / corner
        folder.mkdir(parents=True)
        if log is not None:
            (folder / "post.log").write_text(log)
    edit_report(case, lambda report: report["checks"].update(
        spec={"status": "fail", "items": [{"name": "power_on", "status": status, "text": text}]}))


def test_power_on_without_a_value_at_a_corner_takes_the_bench_logs(case):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\nt90_k1_from_top_ns = 6.4\n", "ss_hot": SS_HOT_FAILS})
    text = write(case)
    assert "Sign-off judges the row and gets no value at ss_hot, where the bench fails" in text
    assert "did not judge" not in text and "could not judge" not in text
    assert "| tt | 10.442 |" in text
    assert "| ss_hot | fails, no value: k32_from_top: P - N ends -361.4 mV from its value when AZ falls |" in text
    assert "| 0.620 ns | no value at ss_hot, where the bench fails | at most 0.7 ns |" in text
    assert ("no bench yet, or, as the power-on row, sign-off judges it and gets no value at ss_hot, where the bench "
            "fails. `signoff/pending`") in text


@pytest.mark.parametrize("status, text, match", [
    ("pass", "0.52 ns (at most 0.7) at tt", "passes power_on"),
    ("error", "1 of 2 runs gave no value: at ss_hot_bcs, ...", "does not say that power_on gave no value at ss_hot"),
    ("error", "1 of 2 runs gave no value: at tt, ...", "does not say that power_on gave no value at ss_hot"),
], ids=["passed", "longer_corner", "other_corner"])
def test_no_value_must_agree_with_the_report(case, status, text, match):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\n", "ss_hot": SS_HOT_FAILS}, status, text)
    refused(case, match)


def test_row_without_figure_while_the_bench_gave_every_corner_fails(case):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\n", "ss_hot": "t90_ns = 11.2\n"}, "error", "a crash")
    refused(case, "gives power_on no figure, but its bench gave t90 at every corner: a crash")


@pytest.mark.parametrize("items, match", [
    ([], "holds 0 items of spec:power_on"),
    ([{"name": "power_on", "status": "error", "text": NO_VALUE}] * 2, "holds 2 items of spec:power_on"),
    ([{"name": "power_on", "status": "error"}], "spec:power_on has no text"),
    ("garbled", "holds 0 items of spec:power_on"),
], ids=["missing", "twice", "no_text", "garbled"])
def test_report_needs_one_power_on_item(case, items, match):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\n", "ss_hot": SS_HOT_FAILS})
    edit_report(case, lambda report: report["checks"]["spec"].update(items=items))
    refused(case, match)


def test_report_without_spec_check_fails_where_the_bench_ran(case):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\n", "ss_hot": SS_HOT_FAILS})
    edit_report(case, lambda report: report["checks"].pop("spec"))
    refused(case, "has no checks/spec/items")


def test_without_bench_logs_the_power_on_row_has_no_table(case):
    assert "## Power-on time by corner" not in write(case)


@pytest.mark.parametrize("text, match", [
    (None, "post.log is missing"),
    ("t90_ns = 1.0\nt90_ns = 2.0\n", "unparsed power-on log"),
    ("t90_k1_from_top_ns = 6.4\n", "unparsed power-on log"),
    ("Traceback (most recent call last):\n", "unparsed power-on log"),
    ("", "unparsed power-on log"),
])
def test_garbled_power_on_log_fails(case, text, match):
    poweron_logs(case, {"tt": "t90_ns = 10.4424\n", "ss_hot": text})
    refused(case, match)
