"""ngspice runs of the project's benches on the sized schematic, ahead of layout."""

from __future__ import annotations

import re
from pathlib import Path

from . import ngspice
from .kits.base import Kit
from .spec import Corner, SliceSpec

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def deck(kit: Kit, spec: SliceSpec, corner: Corner, bench: Path, cells: list[str]) -> str:
    """The bench with the corner's models and parameters and the cells in front of it, as signoff composes it."""
    lines = [f"* {bench.stem} at {corner.name}, composed by abbrix", *kit.models.lines(corner.process, corner.cap),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} fclk={spec.fclk:g} lsb={spec.lsb:g} vrefl={spec.vrefl:g}"]
    lines += cells
    body = bench.read_text().splitlines()
    lines += [line for line in body[1:] if not re.match(r"(?i)\s*\.end\s*$", line)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(kit: Kit, folder: Path, text: str, minutes: float = 10) -> dict:
    """Run one deck in its own folder and return every 'name = value' that it printed."""
    log = ngspice.run(folder, text, kit.models.spiceinit(), minutes=minutes)
    return {name.lower(): float(value) for name, value in VALUE.findall(log)}
