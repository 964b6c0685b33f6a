"""Decisions of the slice, from the Q and QB that benches/decide.sp writes."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import AbbrixError
from .poweron import LINE, at, read_waveforms

COLUMNS = ("time", "q", "qb")
LEVELS = {"high": True, "low": False}
# a reading this far outside the rails is no logic level but a broken run
RAIL_SLACK = 0.25           # of vdd

TRIAL = re.compile(r"^\s*trial\s+(\w+)\s*=\s*(\S+)\s+(\w+)\s*$")


@dataclass(frozen=True)
class Trial:
    time: float             # s, when Q and QB are read
    high: bool              # expected Q


@dataclass(frozen=True)
class Schedule:
    vdd: float              # V
    trials: dict            # name -> Trial


def read_schedule(path: Path) -> Schedule:
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no schedule at {path}")
    vdd, trials = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        trial, plain = TRIAL.match(line), LINE.match(line)
        text = trial.group(2) if trial else plain.group(3) if plain and not plain.group(1) else "nan"
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or (trial and trial.group(3) not in LEVELS):
            raise AbbrixError(f"{path.name} line {number} is neither 'vdd = number' nor "
                              f"'trial name = time high|low': {line.strip()!r}")
        if trial:
            if trial.group(1) in trials:
                raise AbbrixError(f"{path.name} line {number} repeats {trial.group(1)}")
            trials[trial.group(1)] = Trial(value, LEVELS[trial.group(3)])
        elif plain.group(2) != "vdd":
            raise AbbrixError(f"{path.name} has an unknown entry: {plain.group(2)}")
        elif vdd is not None:
            raise AbbrixError(f"{path.name} line {number} repeats vdd")
        else:
            vdd = value
    if vdd is None or not trials:
        raise AbbrixError(f"{path.name} lacks {'vdd' if vdd is None else 'any trial'}")
    if not vdd > 0:
        raise AbbrixError(f"{path.name}: vdd is {vdd:g}, not positive")
    return Schedule(vdd, trials)


def decision(waves: dict, vdd: float, time: float) -> bool | None:
    """Q at the time, high or low against vdd/2, or None where QB is not its complement."""
    levels = {name: at(waves, name, time) for name in ("q", "qb")}
    for name, level in levels.items():
        if not -RAIL_SLACK * vdd <= level <= (1 + RAIL_SLACK) * vdd:
            raise AbbrixError(f"{name.upper()} is {level:.4g} V at {time * 1e9:.4g} ns, outside the rails")
    high, complement = (levels[name] > vdd / 2 for name in ("q", "qb"))
    return high if high != complement else None


def measure(folder: Path) -> dict[str, int]:
    """The count of wrong decisions and of trials, and each trial's verdict (1 right, 0 wrong).

    A trial whose Q and QB are both high or both low is wrong.
    """
    folder = Path(folder)
    schedule = read_schedule(folder / "decide.times")
    waves = read_waveforms(folder / "decide.data", COLUMNS)
    verdicts = {name: int(decision(waves, schedule.vdd, trial.time) == trial.high)
                for name, trial in schedule.trials.items()}
    return {"errors": len(verdicts) - sum(verdicts.values()), "trials": len(verdicts), **verdicts}
