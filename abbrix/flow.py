"""From the specification to the views: tables, sizing, confirmation by simulation, netlists and layout."""

from __future__ import annotations

import dataclasses
import json
import time
from pathlib import Path

from . import AbbrixError, gmid, kits, netlist, simulate, stress
from . import spec as specs
from .sizing import CheckFailed, Choices, Designer, Point, Sizing, protecting_failures
from .report import sizing_report

CONFIRM_PASSES = 3
CONFIRM_BOUND = 0.25        # dB between the simulated gain and its target


def load_spec(root: Path, kit_name: str):
    kit = kits.get(kit_name)
    return kit, specs.load(specs.limits_path(root, kit.name))


def build_dir(root: Path, kit) -> Path:
    return root / "build" / kit.name


def tables(root: Path, kit_name: str, workers: int = 2) -> dict:
    kit, spec = load_spec(root, kit_name)
    return gmid.build(kit, spec, root, workers=workers)


def cells_text(kit, sizing: Sizing, halved: bool = False, wiring: bool = False) -> list[str]:
    chosen = sizing.halved() if halved else sizing
    estimate = sizing.wiring if wiring else None
    return [netlist.spice(kit, netlist.slice_cell(chosen), wiring=estimate), netlist.spice(kit, netlist.bias_cell(sizing)),
            netlist.spice(kit, netlist.phase_driver_cell(kit)) + netlist.array_load(kit, sizing), timing_text(sizing)]


def timing_text(sizing: Sizing) -> str:
    values = " ".join(f"{name}={value * 1e9:.4g}n" for name, value in sizing.phases.items())
    return (f"* phase times, bias current and plate level, written by abbrix from the sizing\n"
            f".param {values} iref={sizing.iref * 1e6:.4g}u v0={sizing.v0:.4g}\n")


def confirm(root: Path, kit, spec, sizing: Sizing) -> dict:
    """Gain at the worst corner on the sized schematic, clean and with M3 and M4 halved."""
    corner = spec.corner(sizing.worst)
    folder = build_dir(root, kit) / "confirm"
    results = {}
    for label, halved in (("clean", False), ("half_second_pair", True)):
        text = simulate.deck(kit, spec, corner, root / "benches" / "gain.sp", cells_text(kit, sizing, halved, wiring=True))
        values = simulate.run(kit, folder / label, text)
        if "a0_db" not in values:
            raise AbbrixError(f"the gain bench printed no a0_db in {folder / label}")
        results[label] = values["a0_db"]
    return {"corner": corner.name, **results}


def size(root: Path, kit_name: str, choices: Choices | None = None, simulate_gain: bool = True) -> Sizing:
    kit, spec = load_spec(root, kit_name)
    table = gmid.load(kit.name, root)
    designer = Designer(kit, spec, table, choices)
    sizing = designer.design()
    if not simulate_gain:
        return sizing

    # The table prediction misses the gain by a dB or more, and the fault window is
    # only about 1.5 dB wide, so the target is moved by the simulated error.
    limit = spec.row("gain").min
    margin = designer.choices.gain_margin_db
    desired = limit + margin
    history = []
    for attempt in range(CONFIRM_PASSES):
        simulated = confirm(root, kit, spec, sizing)
        history.append({"gain_margin_db": margin, "predicted": sizing.points[sizing.worst].gain_db, **simulated})
        error = desired - simulated["clean"]
        if abs(error) < CONFIRM_BOUND or attempt == CONFIRM_PASSES - 1:
            break
        margin += error
        designer = Designer(kit, spec, table, dataclasses.replace(designer.choices, gain_margin_db=margin))
        sizing = designer.design()
    return dataclasses.replace(sizing, notes=sizing.notes + tuple(confirmation_notes(history, limit, desired)),
                               simulated={"passes": history, **history[-1]})


def confirmation_notes(history: list[dict], limit: float, desired: float) -> list[str]:
    """Stops the build when the last pass misses the gain row; notes a target still off or a fault that escapes."""
    last = history[-1]
    if not last["clean"] >= limit:
        raise CheckFailed(f"gain: the sized schematic gives {last['clean']:.2f} dB at {last['corner']} after "
                          f"{len(history)} passes, under the row's {limit:g} dB")
    notes = []
    if not abs(last["clean"] - desired) < CONFIRM_BOUND:
        notes.append(f"the sized schematic gives {last['clean']:.2f} dB at {last['corner']}, "
                     f"{last['clean'] - desired:+.2f} dB from the target after {len(history)} passes")
    if not last["half_second_pair"] < limit:
        notes.append(f"half_second_pair gives {last['half_second_pair']:.2f} dB on the sized schematic at "
                     f"{last['corner']}, so the gain row would not catch it")
    return notes


# sizing on disk

def save_sizing(path: Path, sizing: Sizing) -> None:
    netlist.write(path, json.dumps(dataclasses.asdict(sizing), indent=1) + "\n")


def load_sizing(path: Path) -> Sizing:
    if not path.is_file():
        raise AbbrixError(f"no sizing at {path}; run abbrix size first")
    try:
        data = json.loads(path.read_text())
        data["points"] = {name: Point(**point) for name, point in data["points"].items()}
        data["devices"] = {name: tuple(value) for name, value in data["devices"].items()}
        data["notes"] = tuple(data["notes"])
        return Sizing(**data)
    except (ValueError, TypeError, KeyError, AttributeError) as error:
        raise AbbrixError(f"sizing {path} is garbled: {error}") from error


def write_views(root: Path, kit_name: str, sizing: Sizing, layout: bool = True) -> list[Path]:
    """Netlists, phase times, the stress bench's probes and GDS in build/KIT, the small views in views/KIT."""
    kit, spec = load_spec(root, kit_name)
    failures = protecting_failures(sizing, spec)
    if failures:
        raise CheckFailed(f"{failures[0]} (and {len(failures) - 1} more)" if len(failures) > 1 else failures[0])
    out = build_dir(root, kit)
    cell = netlist.slice_cell(sizing)
    slice_text, bias_text = netlist.spice(kit, cell), netlist.spice(kit, netlist.bias_cell(sizing))
    texts = {out / f"{cell.name}.spice": slice_text,
             out / "comparator_bias.spice": bias_text,
             out / "bench_cells.spice": netlist.spice(kit, netlist.phase_driver_cell(kit)) + netlist.array_load(kit, sizing),
             out / "timing.inc": timing_text(sizing),
             out / "stress_probes.inc": stress.probe_text(cell),
             # small views, which `make update-views` copies to views/KIT for committing
             out / "views" / f"{cell.name}.spice": slice_text,
             out / "views" / "comparator_bias.spice": bias_text,
             out / "views" / "sizing.md": sizing_report(kit, spec, sizing)}

    # the layout first, so that a generator that refuses the sizing leaves every view as it was; without
    # a layout the old GDS goes, so that it is never paired with the new netlist
    written = []
    gds = out / f"{cell.name}.gds"
    abstract = gds.with_suffix(".lef")
    if layout:
        from . import lef
        from .layout import draw
        draw(kit, cell, gds)
        texts[out / "views" / abstract.name] = lef.write(kit, cell, gds, abstract)
        written += [gds, abstract]
    else:
        for path in (gds, abstract, out / "views" / abstract.name):
            path.unlink(missing_ok=True)
    for path, text in texts.items():
        netlist.write(path, text)
        written.append(path)
    return written


def build(root: Path, kit_name: str, workers: int = 2, layout: bool = True) -> dict:
    started = time.monotonic()
    swept = tables(root, kit_name, workers)
    sizing = size(root, kit_name)
    kit = kits.get(kit_name)
    written = write_views(root, kit_name, sizing, layout)
    save_sizing(build_dir(root, kit) / "sizing.json", sizing)
    return {"sweeps": swept, "sizing": sizing, "written": written, "seconds": time.monotonic() - started}
