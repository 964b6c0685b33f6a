"""Runs the powered-down bench on the extracted preamplifier of a sign-off run at the hot fast crossings.

    python3 doc/crossings.py sg13g2

The specification holds the powered-down current at tt only, and the datasheet lists these figures beside it.
The result goes to build/signoff/slice_KIT/crossings.json, which doc/datasheet.py reads.
"""

import json
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abbrix import AbbrixError, flow, simulate  # noqa: E402


def crossings(spec):
    """The sizing's fast hot crossing at the low supply, and the same at the high supply."""
    low = next(corner for corner in spec.crossings() if corner.process == "ff")
    high = max(corner.vdd for corner in spec.corners)
    return (low, replace(low, name="ff_hot_high", vdd=high))


def main(kit_name, run=None, sizing_path=None, folder=None):
    kit, spec = flow.load_spec(ROOT, kit_name)
    run = Path(run or ROOT / "build" / "signoff" / f"slice_{kit_name}")
    extracted = run / "spec" / "powerdown" / spec.nominal.name / "cells.spice"
    if not extracted.is_file():
        raise AbbrixError(f"{extracted} is missing; run signoff first")
    sizing = flow.load_sizing(Path(sizing_path or flow.build_dir(ROOT, kit) / "sizing.json"))
    cells = [extracted.read_text()] + flow.cells_text(kit, sizing)[1:]
    folder = Path(folder or run / "crossings")
    figures = {}
    for corner in crossings(spec):
        text = simulate.deck(kit, spec, corner, ROOT / "benches" / "powerdown.sp", cells)
        values = simulate.run(kit, folder / corner.name, text)
        if "idd_ua" not in values:
            raise AbbrixError(f"the powered-down bench printed no idd_ua at {corner.name}")
        figures[corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                "idd_ua": values["idd_ua"]}
    (run / "crossings.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/crossings.py KIT")
    try:
        for name, figure in main(sys.argv[1]).items():
            print(f"{name}: {figure['idd_ua']:.3f} uA")
    except AbbrixError as error:
        sys.exit(f"crossings: {error}")
