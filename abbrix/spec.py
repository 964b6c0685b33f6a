"""The typed specification of the comparator slice, read from the locked limits file."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import AbbrixError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    corners: tuple[str, ...] = ()
    samples: int = 0
    stretch: bool = False


@dataclass(frozen=True)
class SliceSpec:
    kit: str
    fclk: float
    lsb: float
    vrefl: float
    corners: tuple[Corner, ...]
    rows: dict

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    def threshold(self, tap: int) -> float:
        return self.vrefl + tap * self.lsb

    def row(self, name: str) -> Row:
        if name not in self.rows:
            raise AbbrixError(f"the specification has no row {name}")
        return self.rows[name]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise AbbrixError(f"the specification has no corner {name}")

    @property
    def nominal(self) -> Corner:
        return self.corner("tt")

    def crossings(self) -> tuple[Corner, ...]:
        """ss at -40 C and ff at 125 C, both at low supply. A crossing that the specification also locks as a
        corner must be exactly that corner."""
        low = min(corner.vdd for corner in self.corners)
        cold = min(corner.temp for corner in self.corners)
        hot = max(corner.temp for corner in self.corners)
        crossings = (Corner("ss_cold", "ss", low, cold), Corner("ff_hot_low", "ff", low, hot))
        locked = {corner.name: corner for corner in self.corners}
        for corner in crossings:
            if locked.get(corner.name, corner) != corner:
                raise AbbrixError(f"the corner {corner.name} of the specification is not the crossing of that name")
        return crossings

    @property
    def sized(self) -> tuple[Corner, ...]:
        """The corners at which the sizing sets its widths and phases and holds every check.

        ss_cold is locked as a corner, but the sizing still treats it as a crossing. A plain transmission gate at
        mid-scale is nearly off there, and phases long enough for it would stretch the conversion several times over.
        """
        crossings = {corner.name for corner in self.crossings()}
        return tuple(corner for corner in self.corners if corner.name not in crossings)

    @property
    def solved(self) -> tuple[Corner, ...]:
        """Every corner of the specification and every crossing, once each."""
        locked = {corner.name for corner in self.corners}
        return tuple(self.corners) + tuple(corner for corner in self.crossings() if corner.name not in locked)


def limits_path(root: Path, kit: str) -> Path:
    return root / "signoff" / f"slice_{kit}.limits.toml"


def load(path: Path) -> SliceSpec:
    if not path.is_file():
        raise AbbrixError(f"no specification at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AbbrixError(f"{path}: {error}") from error

    corners, params = [], set()
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise AbbrixError(f"{path}: a corner lacks {error}") from error
        given = entry.get("params", {})
        params.add((given.get("fclk"), given.get("lsb"), given.get("vrefl")))
    if not corners:
        raise AbbrixError(f"{path}: no corners")
    if len(params) != 1 or None in next(iter(params)):
        raise AbbrixError(f"{path}: every corner must give the same fclk, lsb and vrefl")
    fclk, lsb, vrefl = next(iter(params))

    rows = {}
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise AbbrixError(f"{path}: a spec row lacks its name or figure")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                                  tuple(entry.get("corners", ())), int(entry.get("samples", 0)), bool(entry.get("stretch", False)))
    if "tt" not in {corner.name for corner in corners}:
        raise AbbrixError(f"{path}: no tt corner")
    return SliceSpec(data.get("kit", ""), float(fclk), float(lsb), float(vrefl), tuple(corners), rows)
