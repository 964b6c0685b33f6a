"""ngspice runs of the project's benches on the sized schematic, ahead of layout."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import AbbrixError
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
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.models.spiceinit())
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise AbbrixError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise AbbrixError(f"ngspice in {folder} ran past {minutes:g} minutes") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    failed = [line for line in output.splitlines() if re.search(r"(?i)^\s*error|failed!|fatal", line)]
    if done.returncode != 0 or failed:
        raise AbbrixError(f"ngspice failed in {folder}: {(failed or ['exit ' + str(done.returncode)])[0].strip()}")
    return {name.lower(): float(value) for name, value in VALUE.findall(output)}
