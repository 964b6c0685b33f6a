"""Writes doc/datasheet_KIT.md from a sign-off run and the sizing it signed off."""

import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: python3 doc/datasheet.py KIT [COMMIT], where COMMIT (default HEAD) holds the views that the run used"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")

# figure, specification row, corner (None for the row's worst), unit, scale from SI, digits, where in the sizing
FIGURES = [("powered-down current at tt, 20 ns after the edge", "powerdown_current", "tt", "uA", 1e6, 2,
            ("points", "tt", "standby_current")),
           ("power-on time, AMP plus 90% settling at the slowest corner", "power_on", None, "ns", 1e9, 3,
            ("phases", "t_on90")),
           ("energy per conversion at tt", "energy", "tt", "pJ", 1e12, 2, ("energy", "total"))]

# the energy bench's parts, as its post script prints them
ENERGY_PARTS = [("slice VDD", "e_vdd_pj"), ("reset, VCM and V0", "e_reset_pj"), ("VCML", "e_vcml_pj"),
                ("VBN", "e_vbn_pj"), ("phase inputs", "e_phases_pj"), ("total", "e_pj")]
ENERGY_OTHERS = ("period_ns", "bias_uw", "vcm_drop_mv")
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def fail(message):
    sys.exit(f"datasheet: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def field(data, keys, source):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            fail(f"{source} has no {'/'.join(keys)}")
        data = data[key]
    return data


def number(data, keys, source):
    value = field(data, keys, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{source}: {'/'.join(keys)} is not a number")
    return value


def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def parse_table(path):
    lines = [line.strip() for line in read(path).splitlines() if line.strip()]
    cells = []
    for line in lines:
        if not (line.startswith("|") and line.endswith("|") and len(line) > 1):
            fail(f"{path}: unparsed line {line!r}")
        cells.append([cell.strip() for cell in line[1:-1].split("|")])
    if len(cells) < 3 or any(set(cell) - {"-", ":"} for cell in cells[1]):
        fail(f"{path} holds no table")
    header = cells[0]
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        fail(f"{path} has no column {', '.join(missing)}")

    rows = {}
    for line, found in zip(lines[2:], cells[2:]):
        if len(found) != len(header):
            fail(f"{path}: unparsed line {line!r}")
        entry = dict(zip(header, found))
        if entry["Row"] in rows:
            fail(f"{path} holds the row {entry['Row']!r} twice")
        rows[entry["Row"]] = entry
    return "\n".join(lines), rows


def parse_values(path):
    measured = {}
    reader = csv.DictReader(read(path).splitlines())
    if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        fail(f"{path} lacks the columns row, where, value and netlist")
    for entry in reader:
        if None in entry or None in entry.values():
            fail(f"{path}: unparsed line {reader.line_num}")
        try:
            value = float(entry["value"])
        except ValueError:
            fail(f"{path}: line {reader.line_num} has no number")
        measured.setdefault((entry["row"], entry["where"], entry["netlist"]), []).append(value)
    return measured


def parse_figures(path):
    figures = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            fail(f"{path}: unparsed line {number} {line!r}")
        if match.group(1) in figures:
            fail(f"{path} gives {match.group(1)} twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for _, name in ENERGY_PARTS if name not in figures] + \
              [name for name in ENERGY_OTHERS if name not in figures]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    return figures


def energy_parts(run, energies, sizing, sizing_path):
    """The energy bench's parts at tt and at the worst corner, beside the sizing's hand calculation."""
    worst = max(energies, key=lambda name: energies[name])
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    figures = {}
    for name in shown:
        path = run / "spec" / "energy" / name / "post.log"
        figures[name] = parse_figures(path)
        if abs(figures[name]["e_pj"] - energies[name]) > 1e-4 * abs(energies[name]):
            fail(f"{path} gives e_pj {figures[name]['e_pj']:g}, but the run's table {energies[name]:g}")
    predicted = {key: number(sizing, ("energy", key), sizing_path) * 1e12
                 for key in ("static", "recharge", "nodes", "switches", "total")}
    latch = ""
    if "latch" in (sizing.get("energy") or {}):
        latch = f"{number(sizing, ('energy', 'latch'), sizing_path) * 1e12:.2f} pJ in the latch and the SR latch, "
    typical = figures["tt"]
    corners = " and at the worst corner, " + worst if worst != "tt" else ", which is also the worst corner"
    lines = ["## Energy per conversion by part", "",
             f"The energy bench on the extracted netlist at tt{corners}, over four conversions that follow two others, "
             f"at a period of {typical['period_ns']:.3f} ns. The bench stretches the period to the length of the "
             "conversion while the conversion does not fit the clock period. Each line's charge into the slice is "
             "counted at VDD, and a phase input counts while its driver pulls it up. The bias cell's standing draw of "
             f"{typical['bias_uw']:.0f} uW at tt is not part of the figure. VCM fell {typical['vcm_drop_mv']:.1f} mV "
             "over the measured conversions at tt.", "",
             row("part", *(f"bench at {name} (pJ)" for name in shown)), row(*["---"] * (len(shown) + 1))]
    lines += [row(label, *(f"{figures[name][key]:.3f}" for name in shown)) for label, key in ENERGY_PARTS]
    lines += ["", "The slice VDD feeds both stages, the latch and the slice's own inverters that drive the switch gates, so the "
              "bench does not split it. The sizing's hand calculation at tt, which takes t_pd as the on-time, puts "
              f"{predicted['static'] + predicted['nodes']:.2f} pJ in the stages ({predicted['static']:.2f} pJ of static "
              f"current and {predicted['nodes']:.2f} pJ on the stage nodes), {predicted['switches']:.2f} pJ in the switch "
              f"and inverter gates, some of which the phase inputs drive, {latch}and "
              f"{predicted['recharge']:.2f} pJ in the recharge of the gates from VCM, {predicted['total']:.2f} pJ in all.",
              ""]
    return lines


def bench_t90(path):
    """t90 from the power-on bench's post log, or the post script's own words where the bench failed without one."""
    text = read(path).strip()
    found = [FIGURE.match(line.strip()) for line in text.splitlines()]
    figures = [float(match.group(2)) for match in found if match and match.group(1) == "t90_ns"]
    if len(figures) == 1:
        return f"{figures[0]:.3f}"
    if figures or any(found) or not text.startswith("poweron: "):
        fail(f"{path}: unparsed power-on log")
    return "fails, no value: " + text.removeprefix("poweron: ").replace("|", "/")


def spec_item(report, name, source):
    """The sign-off report's item of one specification row, with its status and text."""
    items = field(report, ("checks", "spec", "items"), source)
    found = [item for item in items if isinstance(item, dict) and item.get("name") == name] \
        if isinstance(items, list) else []
    if len(found) != 1:
        fail(f"{source} holds {len(found)} items of spec:{name}, not one")
    for key in ("status", "text"):
        if not isinstance(found[0].get(key), str):
            fail(f"{source}: spec:{name} has no {key}")
    return found[0]


def decision_period(run, corners, limits_name):
    """The period of the decision bench's conversions, which is the energy bench's, since both decks stretch the
    clock period by the same rule."""
    clocks = {params.get("fclk") for params in corners.values()}
    if len(clocks) != 1 or not all(isinstance(clock, (int, float)) and clock > 0 for clock in clocks):
        fail(f"{limits_name} does not give one clock rate for every corner")
    rate = clocks.pop()
    period = parse_figures(run / "spec" / "energy" / "tt" / "post.log")["period_ns"]
    clock = 1e9 / rate
    if period > clock * (1 + 1e-3):
        return (f"at the stretched period of {period:.3f} ns, because the conversion does not fit the {clock:g} ns "
                f"period of {rate / 1e6:g} MS/s (review:period_fit)")
    return f"at the {clock:g} ns period of {rate / 1e6:g} MS/s"


def git(root, *args):
    try:
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    except FileNotFoundError:
        fail("git is not installed")


def run_commit(root, commit, kit, inputs):
    """The full and short name of commit, after checking that its views are exactly those the run used."""
    found = git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if found.returncode:
        fail(f"git cannot read commit {commit} in {root}")
    full = found.stdout.decode().strip()

    prefix = f"views/{kit}/"
    listed = {path: digest for path, digest in inputs.items() if path.startswith(prefix)}
    if not listed:
        fail(f"the run lists no input {prefix}*, so no commit can be tied to it")
    tree = git(root, "ls-tree", "--name-only", full, prefix)
    if tree.returncode:
        fail(f"git cannot list {prefix} in commit {commit}")
    committed = set(tree.stdout.decode().splitlines())

    differ = []
    for path in sorted(listed.keys() | committed):
        if path not in listed:
            differ.append(f"{path} is committed but the run did not use it")
            continue
        shown = git(root, "show", f"{full}:{path}") if path in committed else None
        if shown is None or shown.returncode:
            differ.append(f"{path} is not in the commit")
        elif hashlib.sha256(shown.stdout).hexdigest() != listed[path]:
            differ.append(f"{path} differs from the one the run used")
    if differ:
        fail(f"commit {commit} does not hold the views of the run: " + ", ".join(differ)
             + "; name the commit the run was made on")
    return full, git(root, "rev-parse", "--short", full).stdout.decode().strip()


def main(kit, commit="HEAD", run=None, sizing_path=None, output=None, root=ROOT):
    run = Path(run) if run else root / "build" / "signoff" / f"slice_{kit}"
    sizing_path = Path(sizing_path) if sizing_path else root / "build" / kit / "sizing.json"
    output = Path(output) if output else root / "doc" / f"datasheet_{kit}.md"

    # the run
    report_path = run / "report.json"
    report = read_json(report_path)
    if field(report, ("name",), report_path) != f"slice_{kit}":
        fail(f"{report_path} is the run of {report['name']}, not of slice_{kit}")
    inputs = field(report, ("inputs",), report_path)
    if not isinstance(inputs, dict):
        fail(f"{report_path}: inputs is not a table of files")
    faults = field(report, ("checks", "faults", "items"), report_path)
    if not isinstance(faults, list) or not faults:
        fail(f"{report_path} lists no planted fault")
    table_path = run / "spec" / "table.md"
    table, rows = parse_table(table_path)
    values_path = run / "spec" / "values.csv"
    measured = parse_values(values_path)
    sizing = read_json(sizing_path)

    full, short = run_commit(root, commit, kit, inputs)
    limits_name = f"signoff/slice_{kit}.limits.toml"
    limits_text = git(root, "show", f"{full}:{limits_name}")
    if limits_text.returncode:
        fail(f"{limits_name} is not in commit {short}")
    try:
        limits = tomllib.loads(limits_text.stdout.decode())
        about = {entry["name"]: entry.get("about", entry["name"]) for entry in limits.get("spec", [])}
        corners = {entry["name"]: entry.get("params", {}) for entry in limits.get("corner", [])}
    except (tomllib.TOMLDecodeError, TypeError, KeyError, AttributeError) as error:
        fail(f"{limits_name} in commit {short} is garbled: {error}")
    if not corners:
        fail(f"{limits_name} in commit {short} names no corner")

    def table_row(name):
        if name not in about:
            fail(f"{limits_name} has no row {name}")
        if about[name] not in rows:
            fail(f"{table_path} has no row for {name} ({about[name]!r})")
        return rows[about[name]]

    def value(name, corner):
        found = measured.get((name, corner, "layout"), [])
        if len(found) != 1:
            fail(f"{values_path} holds {len(found)} values of {name} at {corner} on the layout, not one")
        return found[0]

    # gain at every corner of the specification; the fault only where it sets the sizing
    fault_db = field(sizing, ("fault_db",), sizing_path)
    if not isinstance(fault_db, dict) or not fault_db:
        fail(f"{sizing_path} predicts no corner")
    gains = [row(name, f"{number(sizing, ('points', name, 'gain_db'), sizing_path):.2f}", f"{value('gain', name):.2f}",
                 f"{number(fault_db, (name,), sizing_path):.2f}" if name in fault_db else "") for name in corners]
    unfaulted = [name for name in corners if name not in fault_db]

    # the power-on row: judged with a value, or judged with none at the corners where its bench fails
    poweron_logs = run / "spec" / "poweron"
    judged = not table_row("power_on")["Status"].startswith("not measured")
    bench = {name: bench_t90(poweron_logs / name / "post.log") for name in corners} \
        if not judged and poweron_logs.is_dir() else {}
    no_value = [name for name, shown in bench.items() if shown.startswith("fails")]
    if bench:
        item = spec_item(report, "power_on", report_path)
        if not no_value:
            fail(f"{table_path} gives power_on no figure, but its bench gave t90 at every corner: {item['text']}")
        if item["status"] == "pass":
            fail(f"{report_path} passes power_on, but {table_path} gives it no figure")
        unnamed = [name for name in no_value if not re.search(rf"\bat {re.escape(name)}\b", item["text"])]
        if unnamed:
            fail(f"{report_path} does not say that power_on gave no value at {', '.join(unnamed)}: {item['text']}")
    no_value_at = " and ".join(no_value)

    # other figures, measured where the table has a bench for them
    figures = []
    for label, name, corner, unit, scale, digits, keys in FIGURES:
        entry = table_row(name)
        if entry["Unit"] != unit:
            fail(f"{table_path} gives {name} in {entry['Unit'] or 'no unit'}, not {unit}")
        if not entry["Limit"]:
            fail(f"{table_path} gives {name} no limit")
        predicted = f"{number(sizing, keys, sizing_path) * scale:.{digits}f} {unit}"
        if name == "power_on" and no_value:
            shown = f"no value at {no_value_at}, where the bench fails"
        elif entry["Status"].startswith("not measured"):
            shown = "not measured"
        elif corner is None:
            if not entry["Where"]:
                fail(f"{table_path} gives {name} no corner")
            shown = f"{value(name, entry['Where']):.{digits}f} {unit} at {entry['Where']}"
        else:
            shown = f"{value(name, corner):.{digits}f} {unit}"
        figures.append(row(label, predicted, shown, f"{entry['Limit']} {unit}"))

    made_by = (f"`signoff run signoff/slice_{kit}.toml` (signoff {field(report, ('version',), report_path)}) "
               f"on commit {short}")
    lines = [f"# Comparator slice on {kit}: datasheet", "",
             f"Written by `doc/datasheet.py` from the run {made_by}, which ended {field(report, ('verdict',), report_path)}. "
             "Regenerate it after a run; do not edit it.", "",
             "## Specification rows", "", table, ""]
    if any(entry["Status"].startswith("not measured") for entry in rows.values()):
        lines += ["A row that is not measured has no bench yet"
                  + (f", or, as the power-on row, sign-off judges it and gets no value at {no_value_at}, where the "
                     "bench fails" if no_value else "")
                  + ". `signoff/pending` gives the reason for each.", ""]
    lines += ["## Gain, predicted and measured", "",
              "The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is "
              "the gain bench on the extracted netlist.", "",
              row("corner", "predicted (dB)", "measured (dB)", "predicted, M3 and M4 at half width (dB)"), row(*["---"] * 4)]
    lines += gains
    if unfaulted:
        lines += ["", "The sizing predicts the gain with M3 and M4 at half width only at the corners that set it, "
                  f"not at {' or '.join(unfaulted)}."]
    simulated = sizing.get("simulated") or {}
    if simulated:
        lines += ["", f"On the sized schematic at {field(simulated, ('corner',), sizing_path)}, with the expected wiring, "
                  f"the gain bench gave {number(simulated, ('clean',), sizing_path):.2f} dB, and "
                  f"{number(simulated, ('half_second_pair',), sizing_path):.2f} dB with M3 and M4 at half width "
                  f"(predicted {number(simulated, ('predicted',), sizing_path):.2f} dB)."]

    lines += ["", "## Planted faults", "", row("fault", "state", "what sign-off saw"), row(*["---"] * 3)]
    for item in faults:
        name, status, text = (field(item, (key,), f"{report_path}: a fault") for key in ("name", "status", "text"))
        lines.append(row(name, "caught" if status == "pass" else status, str(text).split(";")[0]))

    lines += ["", "## Other predicted figures", "", row("figure", "predicted", "measured", "row"), row(*["---"] * 4)]
    lines += figures + [""]

    # power-on time at every corner, where the bench ran
    if judged or bench:
        lines += ["## Power-on time by corner", "",
                  "The power-on bench on the extracted netlist, the worst of thresholds 1, 32 and 63, each entered from a "
                  "conversion at the other end of the range."
                  + ("" if judged else f" Sign-off judges the row and gets no value at {no_value_at}, where the bench "
                     "fails, so it prints no figure for the row. The table gives the bench's own figures, which its "
                     "post script wrote at each corner, and its words where it stopped."), "",
                  row("corner", "t90 (ns)"), row("---", "---")]
        lines += [row(name, f"{value('power_on', name):.3f}" if judged else bench[name]) for name in corners]
        lines.append("")

    # decisions at every corner, where the bench ran
    if "decision" in about and not table_row("decision")["Status"].startswith("not measured"):
        lines += ["## Decisions by corner", "",
                  "The decision bench on the extracted netlist: VIN 3.9 mV above and below thresholds 1, 32 and 63 of the "
                  "loaded ladder, each trial after a conversion at the bottom and one at the top of the range, "
                  f"{decision_period(run, corners, limits_name)}.", "",
                  row("corner", "wrong decisions", "decisions judged"), row("---", "---", "---")]
        lines += [row(name, f"{value('decision', name):.0f}", f"{value('decision_trials', name):.0f}") for name in corners]
        lines.append("")

    # energy by part at tt, where the bench ran
    if not table_row("energy")["Status"].startswith("not measured"):
        lines += energy_parts(run, {name: value("energy", name) for name in corners}, sizing, sizing_path)

    # the recorded attempts on the rows out of reach so far
    attempts = read(root / "doc" / f"attempts_{kit}.md").strip()
    lines += [attempts, ""]

    # powered-down current at the hot fast crossings, from doc/crossings.py on the same run
    crossings_path = run / "crossings.json"
    crossings = read_json(crossings_path)
    if not isinstance(crossings, dict) or not crossings:
        fail(f"{crossings_path} holds no crossing")
    lines += ["## Powered-down current at the crossings", "",
              "The row holds at tt only. `doc/crossings.py` runs the same bench on the extracted netlist of this run "
              "where the leakage is largest.", "",
              row("crossing", "process", "VDD (V)", "temperature (C)", "measured (uA)"), row(*["---"] * 5)]
    for name, entry in crossings.items():
        figures_here = [number(entry, (key,), crossings_path) for key in ("vdd", "temp", "idd_ua")]
        lines.append(row(name, field(entry, ("process",), crossings_path), f"{figures_here[0]:.2f}",
                         f"{figures_here[1]:g}", f"{figures_here[2]:.2f}"))
    lines.append("")
    notes = sizing.get("notes") or []
    if notes:
        lines += ["## Predicted misses", ""] + [f"- {note}" for note in notes] + [""]
    lines += ["The full sizing, with every device, operating point and check, is in "
              f"`views/{kit}/sizing.md`.", ""]
    output.write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        fail(USAGE)
    main(*sys.argv[1:])
