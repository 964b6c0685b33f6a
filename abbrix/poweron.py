"""Power-on time of the preamplifier, from the waveforms that benches/poweron.sp writes."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AbbrixError

FRACTION = 0.9
SETTLE_WINDOW = 1e-9        # s before the end of the amplify phase
SETTLE_LIMIT = 0.01         # change over that window, relative to the final value
COLUMNS = ("time", "diff", "x", "y", "inp", "inn", "gp", "gn", "common", "refp", "refn")
SCHEDULE_KEYS = ("dv", "t_aze", "t_az", "hold")

LINE = re.compile(r"^\s*(on\s+)?(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Schedule:
    dv: float               # V, VIN above VREF in the measured conversions
    t_aze: float            # s after the power-on edge
    t_az: float
    hold: float             # s from the power-on edge to the end of the held amplify phase
    cases: dict             # name -> power-on edge, s


def read_schedule(path: Path) -> Schedule:
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no schedule at {path}")
    values, cases = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AbbrixError(f"{path.name} line {number} is not 'name = number': {line.strip()!r}")
        entries = cases if match.group(1) else values
        if match.group(2) in entries:
            raise AbbrixError(f"{path.name} line {number} repeats {match.group(2)}")
        entries[match.group(2)] = value
    missing = [key for key in SCHEDULE_KEYS if key not in values]
    if missing or not cases:
        raise AbbrixError(f"{path.name} lacks {', '.join(missing) or 'any conversion'}")
    unknown = sorted(set(values) - set(SCHEDULE_KEYS))
    if unknown:
        raise AbbrixError(f"{path.name} has unknown entries: {', '.join(unknown)}")
    return Schedule(**{key: values[key] for key in SCHEDULE_KEYS}, cases=cases)


def read_waveforms(path: Path, columns=COLUMNS) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no waveforms at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise AbbrixError(f"{path.name} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise AbbrixError(f"{path.name} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(names):
            raise AbbrixError(f"{path.name} line {number} is not {len(names)} numbers")
        rows.append(row)
    if len(rows) < 2:
        raise AbbrixError(f"{path.name} holds fewer than two samples")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise AbbrixError(f"{path.name} holds values that are not numbers")
    if not (np.diff(table[:, 0]) > 0).all():
        raise AbbrixError(f"{path.name}: time does not rise from row to row")
    return {name: table[:, names.index(name)] for name in columns}


def at(waves: dict, name: str, time: float) -> float:
    scale = waves["time"]
    # the schedule's times are printed to six digits
    slack = 1e-6 * (scale[-1] - scale[0])
    if not scale[0] - slack <= time <= scale[-1] + slack:
        raise AbbrixError(f"{time * 1e9:.4g} ns is outside the waveforms ({scale[0] * 1e9:.4g} to {scale[-1] * 1e9:.4g} ns)")
    return float(np.interp(time, scale, waves[name]))


def settle_time(time, values, final: float, start: float, end: float, fraction: float = FRACTION) -> float:
    """Time after start from which values stay above fraction * final until end, final being positive.

    A waveform that is above the level from start on, or below it at end, can't be timed, and raises.
    """
    if not (math.isfinite(final) and final > 0):
        raise AbbrixError(f"the final value {final * 1e3:.4g} mV is not positive")
    if not end > start:
        raise AbbrixError("the window ends before it starts")
    time, values = np.asarray(time), np.asarray(values)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise AbbrixError(f"fewer than two samples from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    time, values = time[inside], values[inside]
    level = fraction * final
    below = np.flatnonzero(values < level)
    if below.size == 0:
        raise AbbrixError(f"the output is above {fraction:.0%} of its final value from the power-on edge on")
    last = below[-1]
    if last == values.size - 1:
        raise AbbrixError(f"the output is under {fraction:.0%} of its final value at the end")
    step = (level - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + step * (time[last + 1] - time[last]) - start)


def largest(values: dict) -> tuple[str, float]:
    """The name and value of the largest magnitude; a value that is not a number is the largest of all."""
    name = max(values, key=lambda key: (math.isnan(values[key]), abs(values[key])))
    return name, values[name]


def greatest(values: dict) -> tuple[str, float]:
    """The name and value of the greatest; a value that is not a number is the greatest of all."""
    name = max(values, key=lambda key: (math.isnan(values[key]), values[key]))
    return name, values[name]


def conversion(waves: dict, schedule: Schedule, on: float) -> dict:
    """Settling, gain and reset levels of one measured conversion."""
    zero_time, end = on + schedule.t_az, on + schedule.hold
    zero = at(waves, "diff", zero_time)
    final = at(waves, "diff", end) - zero
    earlier = at(waves, "diff", end - SETTLE_WINDOW) - zero
    if not final > 0:
        raise AbbrixError(f"P - N ends {final * 1e3:.4g} mV from its value when AZ falls, against VIN "
                          f"{schedule.dv * 1e3:.3g} mV above VREF")
    if not abs(final - earlier) <= SETTLE_LIMIT * final:
        raise AbbrixError(f"P - N still moves {(final - earlier) * 1e3:.3g} mV in the last "
                          f"{SETTLE_WINDOW * 1e9:g} ns of the amplify phase")
    t90 = settle_time(waves["time"], waves["diff"] - zero, final, on, end)
    sample = on + schedule.t_aze
    plates = {"inp": at(waves, "inp", sample) - at(waves, "refp", sample),
              "inn": at(waves, "inn", sample) - at(waves, "refn", sample)}
    gates = {"gp": at(waves, "gp", sample) - at(waves, "common", sample),
             "gn": at(waves, "gn", sample) - at(waves, "common", sample)}
    return {"t90": t90, "final": final, "gain": final / schedule.dv,
            "x": at(waves, "x", zero_time) - at(waves, "x", end), "y": at(waves, "y", zero_time) - at(waves, "y", end),
            "plate": largest(plates)[1], "gate": largest(gates)[1]}


def measure(folder: Path) -> dict[str, float]:
    """Figures of one run: the worst power-on time, each conversion's, and the worst reset levels.

    A conversion is timed from its power-on edge until P - N, less its value when AZ falls, stays above 90% of
    its value at the end of the held amplify phase.
    """
    folder = Path(folder)
    schedule = read_schedule(folder / "poweron.times")
    waves = read_waveforms(folder / "poweron.data")
    results, problems = {}, []
    for name, on in schedule.cases.items():
        try:
            results[name] = conversion(waves, schedule, on)
        except AbbrixError as error:
            problems.append(f"{name}: {error}")
    if problems:
        raise AbbrixError("; ".join(problems))

    figures = {"t90_ns": greatest({name: result["t90"] for name, result in results.items()})[1] * 1e9}
    for name, result in results.items():
        figures[f"t90_{name}_ns"] = result["t90"] * 1e9
        figures[f"gain_{name}_db"] = 20 * math.log10(result["gain"])
    for key in ("x", "y", "plate", "gate"):
        figures[f"{key}_mv"] = largest({name: result[key] for name, result in results.items()})[1] * 1e3
    return figures
