"""Writes doc/datasheet_KIT.md from a sign-off run and the sizing it signed off.

    python3 doc/datasheet.py sg13g2

It reads build/signoff/slice_KIT/ (report.json and spec/) and build/KIT/sizing.json,
so run it right after `make test` on the commit that the datasheet names.
"""

import csv
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    sys.exit(f"datasheet: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing; run make test first")
    return path.read_text()


def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def main(kit):
    run = ROOT / "build" / "signoff" / f"slice_{kit}"
    report = json.loads(read(run / "report.json"))
    table = read(run / "spec" / "table.md").strip()
    values = list(csv.DictReader(read(run / "spec" / "values.csv").splitlines()))
    sizing = json.loads(read(ROOT / "build" / kit / "sizing.json"))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    made_by = f"`signoff run signoff/slice_{kit}.toml` (signoff {report['version']}) on commit {commit or 'unknown'}"

    measured = {(entry["row"], entry["where"], entry["netlist"]): float(entry["value"]) for entry in values}
    points, fault = sizing["points"], sizing["fault_db"]

    lines = [f"# Comparator preamplifier on {kit}: datasheet", "",
             f"Written by `doc/datasheet.py` from the run {made_by}, which ended {report['verdict']}. "
             "Regenerate it after a run; do not edit it.", "",
             "## Specification rows", "", table, "",
             "Rows that name no bench yet belong to the parts of the slice that are not built; `signoff/pending` lists them.", "",
             "## Gain, predicted and measured", "",
             "The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is "
             "the gain bench on the extracted netlist.", "",
             row("corner", "predicted (dB)", "measured (dB)", "predicted, M3 and M4 at half width (dB)"), row(*["---"] * 4)]
    for name in fault:
        value = measured.get(("gain", name, "layout"))
        lines.append(row(name, f"{points[name]['gain_db']:.2f}", "" if value is None else f"{value:.2f}", f"{fault[name]:.2f}"))
    simulated = sizing.get("simulated", {})
    if simulated:
        lines += ["", f"On the sized schematic at {simulated['corner']}, with the expected wiring, the gain bench gave "
                  f"{simulated['clean']:.2f} dB, and {simulated['half_second_pair']:.2f} dB with M3 and M4 at half width "
                  f"(predicted {simulated['predicted']:.2f} dB)."]

    faults = report["checks"].get("faults", {}).get("items", [])
    if faults:
        lines += ["", "## Planted faults", "", row("fault", "state", "what sign-off saw"), row(*["---"] * 3)]
        lines += [row(item["name"], "caught" if item["status"] == "pass" else item["status"],
                      item["text"].split(";")[0]) for item in faults]

    standby = measured.get(("powerdown_current", "tt", "layout"))
    phases, energy = sizing["phases"], sizing["energy"]
    lines += ["", "## Other predicted figures", "", row("figure", "predicted", "measured", "row"), row(*["---"] * 4),
              row("powered-down current at tt, 20 ns after the edge", f"{points['tt']['standby_current'] * 1e6:.2f} uA",
                  "" if standby is None else f"{standby:.2f} uA", "at most 1 uA"),
              row("power-on time, AMP plus 90% settling at the slowest corner", f"{phases['t_on90'] * 1e9:.3f} ns",
                  "no bench yet", "at most 0.4 ns" if kit == "sg13g2" else ""),
              row("energy per conversion at tt", f"{energy['total'] * 1e12:.2f} pJ", "no bench yet", ""),
              ""]
    if sizing.get("notes"):
        lines += ["## Predicted misses", ""] + [f"- {note}" for note in sizing["notes"]] + [""]
    lines += ["The full sizing, with every device, operating point and check, is in "
              f"`views/{kit}/sizing.md`.", ""]
    (ROOT / "doc" / f"datasheet_{kit}.md").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: python3 doc/datasheet.py KIT")
    main(sys.argv[1])
