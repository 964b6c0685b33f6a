"""One ngspice batch run in its own folder, for the gm/ID sweeps and the benches alike."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import AbbrixError

FAILURE = re.compile(r"error|failed!|fatal", re.IGNORECASE)


def _text(output) -> str:
    # a time-out leaves the captured output as bytes, whatever text= said
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


def run(folder: Path, deck: str, spiceinit: str, name: str = "run", minutes: float = 10) -> str:
    """Runs one deck and returns its log. Raises on any sign of failure, and after the given minutes."""
    if not minutes > 0:
        raise AbbrixError(f"ngspice time-out must be positive, not {minutes} minutes")
    executable = shutil.which("ngspice")
    if executable is None:
        raise AbbrixError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(deck)

    # The sweeps append every plot to their raw file, so a file left from an
    # earlier run must go first or its plots would be read as ours.
    log_path = folder / f"{name}.log"
    for stale in [*folder.glob("*.raw"), log_path]:
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        log_path.write_text(_text(error.stdout) + _text(error.stderr) + f"\nstopped after {minutes:g} minutes\n")
        raise AbbrixError(f"ngspice in {folder} ran past {minutes:g} minutes (see {log_path.name})") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)

    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        first = failures[0] if failures else f"exit code {result.returncode}"
        raise AbbrixError(f"ngspice failed in {folder}: {first} (see {log_path.name})")
    return log
