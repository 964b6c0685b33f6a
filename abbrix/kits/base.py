"""The fields that every kit dataclass fills in."""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from .. import AbbrixError


@dataclass(frozen=True)
class Models:
    folder: str                      # under PDK_ROOT
    mos_lib: str                     # file in folder holding the MOS corner sections
    mos_section: str                 # section name, {process} filled in
    cap_lib: str = ""
    cap_section: str = ""            # {cap} filled in
    osdi: tuple[str, ...] = ()       # under PDK_ROOT, loaded from .spiceinit
    init: tuple[str, ...] = ()       # more .spiceinit lines

    def pdk_root(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise AbbrixError("PDK_ROOT is not set")
        if not Path(root).is_dir():
            raise AbbrixError(f"PDK_ROOT {root} is not a folder")
        return Path(root)

    def path(self, name: str) -> Path:
        found = self.pdk_root() / self.folder / name
        if not found.is_file():
            raise AbbrixError(f"model file {found} is missing")
        return found

    def lines(self, process: str, cap: str = "typ") -> list[str]:
        """The .lib lines of one corner, with whole paths."""
        lines = [f".lib {self.path(self.mos_lib)} {self.mos_section.format(process=process)}"]
        if self.cap_lib:
            lines.append(f".lib {self.path(self.cap_lib)} {self.cap_section.format(cap=cap)}")
        return lines

    def spiceinit(self) -> str:
        root = self.pdk_root()
        lines = ["set num_threads=1", "set ng_nomodcheck", *self.init]
        for name in self.osdi:
            path = root / name
            if not path.is_file():
                raise AbbrixError(f"OSDI model {path} is missing")
            lines.append(f"osdi {path}")
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Device:
    """A MOS device name and the way the kit's netlists size it."""
    model: str
    prefix: str                      # X for subcircuit models, M otherwise
    fingers: str                     # ng on SG13G2, nf on SKY130
    polarity: int                    # +1 NMOS, -1 PMOS
    lmin: float                      # metres
    wmin: float                      # metres, total width of one finger at least
    probe: str                       # ngspice vector of the internal device, {name} filled in


@dataclass(frozen=True)
class Kit:
    name: str                        # abbrix's name, also the build folder
    signoff_kit: str                 # the name signoff gives the kit
    vdd: float
    nmos: Device
    pmos: Device
    cap: str                         # MIM model
    cap_density: float               # F/m2
    cap_perimeter: float             # F/m
    models: Models
    lengths: tuple[float, ...]       # channel lengths of the sweep tables, metres
    layers: object = None
    rules: object = None
    grid: float = 0.005              # um
    extra: dict = field(default_factory=dict)
