"""Energy per conversion of the preamplifier, from the currents that benches/energy.sp writes."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AbbrixError
from .poweron import LINE, read_waveforms

SUPPLY = "vdd"
BIAS_LINES = ("vbn", "vcm", "vcml", "v0")
PHASES = ("pd", "az", "aze", "azp", "amp", "lat")
COLUMNS = ("time", *(f"i_{line}" for line in (SUPPLY, *BIAS_LINES, *PHASES)),
           *(f"mid_{phase}" for phase in PHASES), "i_bias", "vcm_level")
SCHEDULE_KEYS = ("vdd", "period", "start", "conversions")


@dataclass(frozen=True)
class Schedule:
    vdd: float              # V, at which every line's charge is counted
    period: float           # s between power-on edges
    start: float            # s, power-on edge of the first measured conversion
    conversions: int        # measured from start on

    @property
    def end(self) -> float:
        return self.start + self.conversions * self.period


def read_schedule(path: Path) -> Schedule:
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no schedule at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        try:
            value = float(match.group(3)) if match and not match.group(1) else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AbbrixError(f"{path.name} line {number} is not 'name = number': {line.strip()!r}")
        if match.group(2) in values:
            raise AbbrixError(f"{path.name} line {number} repeats {match.group(2)}")
        values[match.group(2)] = value
    missing = [key for key in SCHEDULE_KEYS if key not in values]
    if missing:
        raise AbbrixError(f"{path.name} lacks {', '.join(missing)}")
    unknown = sorted(set(values) - set(SCHEDULE_KEYS))
    if unknown:
        raise AbbrixError(f"{path.name} has unknown entries: {', '.join(unknown)}")
    for key in ("vdd", "period"):
        if not values[key] > 0:
            raise AbbrixError(f"{path.name}: {key} is {values[key]:g}, not positive")
    count = values["conversions"]
    if not (count >= 1 and count == int(count)):
        raise AbbrixError(f"{path.name}: conversions is {count:g}, not a whole number from 1 up")
    return Schedule(values["vdd"], values["period"], values["start"], int(count))


def integral(time, values, start: float, end: float) -> float:
    """Trapezoid integral of values over start to end, the ends interpolated between samples."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not end > start:
        raise AbbrixError("the window ends before it starts")
    # the schedule's times are printed to six digits
    slack = 1e-5 * (time[-1] - time[0])
    if not (time[0] - slack <= start and end <= time[-1] + slack):
        raise AbbrixError(f"the window {start * 1e9:.4g} to {end * 1e9:.4g} ns is not inside the waveforms "
                          f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    scale = np.concatenate(([start], time[inside], [end]))
    level = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(scale) * (level[1:] + level[:-1]) / 2))


def charges(waves: dict, schedule: Schedule) -> dict[str, float]:
    """Charge into the slice over the measured conversions, each line by its name.

    The supply and bias lines count their net charge. A phase line counts only what flows in while its driver pulls
    it up (the driver's inner node below VDD/2), since what flows out while it is pulled down goes to ground.
    """
    time, start, end = waves["time"], schedule.start, schedule.end
    found = {line: integral(time, waves[f"i_{line}"], start, end) for line in (SUPPLY, *BIAS_LINES)}
    for phase in PHASES:
        up = waves[f"mid_{phase}"] < schedule.vdd / 2
        found[phase] = integral(time, np.where(up, waves[f"i_{phase}"], 0.0), start, end)
    return found


def measure(folder: Path) -> dict[str, float]:
    """Energy per conversion and its parts in pJ, the stretched period in ns, the bias cell's draw, and how far VCM
    fell over the measured conversions."""
    folder = Path(folder)
    schedule = read_schedule(folder / "energy.times")
    waves = read_waveforms(folder / "energy.data", COLUMNS)
    found = charges(waves, schedule)
    per_conversion = {line: charge * schedule.vdd / schedule.conversions * 1e12 for line, charge in found.items()}

    parts = {"e_vdd_pj": per_conversion[SUPPLY],
             "e_reset_pj": per_conversion["vcm"] + per_conversion["v0"],
             "e_vcml_pj": per_conversion["vcml"],
             "e_vbn_pj": per_conversion["vbn"],
             "e_phases_pj": sum(per_conversion[phase] for phase in PHASES)}
    bias = integral(waves["time"], waves["i_bias"], schedule.start, schedule.end) / (schedule.end - schedule.start)
    first, last = np.interp([schedule.start, schedule.end], waves["time"], waves["vcm_level"])
    return {"e_pj": sum(parts.values()), **parts,
            "e_vcm_pj": per_conversion["vcm"], "e_v0_pj": per_conversion["v0"],
            "period_ns": schedule.period * 1e9, "bias_ua": bias * 1e6, "bias_uw": bias * schedule.vdd * 1e6,
            "vcm_drop_mv": float(first - last) * 1e3}
