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
    avt: float = 0.0                 # threshold mismatch, V um (Pelgrom)


@dataclass(frozen=True)
class GmidSweep:
    """The device that the gm/ID tables sweep and their axes. VGS and VSB rise from zero in equal steps.

    Voltages are in V, and PMOS voltages are magnitudes (VSG, VSD, VBS), so both tables read the same way.
    """
    vgs_step: float
    vgs_points: int
    vds: tuple[float, ...]
    vsb_step: float
    vsb_points: int
    width: float                     # metres, total
    fingers: int


@dataclass(frozen=True)
class Layers:
    """GDS (layer, datatype) of each drawn layer. Pins and texts sit on a metal's own layer number."""
    active: tuple[int, int] | None = None
    poly: tuple[int, int] | None = None
    contact: tuple[int, int] | None = None
    pplus: tuple[int, int] | None = None
    nwell: tuple[int, int] | None = None
    metal1: tuple[int, int] | None = None
    via1: tuple[int, int] | None = None
    metal2: tuple[int, int] | None = None
    via2: tuple[int, int] | None = None
    metal3: tuple[int, int] | None = None
    via3: tuple[int, int] | None = None
    metal4: tuple[int, int] | None = None
    via4: tuple[int, int] | None = None
    metal5: tuple[int, int] | None = None
    via5: tuple[int, int] | None = None
    metal6: tuple[int, int] | None = None
    mim: tuple[int, int] | None = None
    mim_via: tuple[int, int] | None = None      # from the MIM up to the top plate's metal
    mim_bottom: str | None = None               # the metal under the MIM
    mim_top: str | None = None                  # the metal over it
    pin_datatype: int | None = None
    text_datatype: int | None = None
    lef_names: dict[str, str] | None = None     # metal: the layer's name in the kit's technology LEF


@dataclass(frozen=True)
class MetalRoles:
    """The metal that the layout generators use for each of their wires."""
    local: str                       # over the contacts, from the diffusions and gates to the bars
    bar: str                         # terminal bars of the devices and ties, one via above local
    upper: str                       # risers from the rows above the channel (PMOS, capacitors)
    lower: str                       # risers from the rows below it (NMOS, tail)
    track: str                       # tracks along the channel


@dataclass(frozen=True)
class Wire:
    """Rules of one metal, in um and um2. The generators keep wide_space between all their shapes and
    huge_space next to capacitor plates, the spacings that the kit asks next to wide and very wide metal."""
    width: float
    space: float
    area: float
    wide_space: float = 0.0
    huge_space: float = 0.0


@dataclass(frozen=True)
class Cut:
    """Rules of one contact or via, in um: its square size, spacing, and the enclosure by the metal below and above.

    An end enclosure applies on one side at least of a cut at a line end or corner.
    """
    size: float
    space: float
    below: float
    below_end: float
    above: float
    above_end: float


@dataclass(frozen=True)
class Rules:
    """Design rules that the generators draw to, in um and um2."""
    active_width: float | None = None
    active_space: float | None = None
    active_extension: float | None = None       # past the last gate, source and drain side
    poly_width: float | None = None
    poly_space: float | None = None
    poly_endcap: float | None = None            # past the active
    poly_active_space: float | None = None
    contact_active_enclosure: float | None = None
    contact_poly_enclosure: float | None = None
    contact_gate_space: float | None = None     # a contact on active to a gate
    poly_contact_active_space: float | None = None
    pplus_active_enclosure: float | None = None  # of a p-type device's active
    pplus_gate_enclosure: float | None = None
    pplus_gate_space: float | None = None        # to an n-type gate
    pplus_nactive_space: float | None = None
    pplus_tap_enclosure: float | None = None     # of a substrate tie
    pplus_contact_enclosure: float | None = None
    pplus_ncontact_space: float | None = None
    nwell_pactive_enclosure: float | None = None
    nwell_tap_enclosure: float | None = None
    tap_reach: float | None = None               # from any device diffusion to its well or substrate tie
    tap_contact_reach: float | None = None       # from any part of a tie to a contact on it
    mim_width: float | None = None
    mim_space: float | None = None
    mim_area: tuple[float, float] | None = None  # least and most, um2
    mim_bottom_enclosure: float | None = None
    mim_top_space: float | None = None           # top plate metal that is not over the MIM
    mim_via: Cut | None = None                   # below is the MIM's enclosure, above the top metal's
    wires: dict[str, Wire] | None = None         # metal1 ... and the contact's metal
    cuts: dict[str, Cut] | None = None           # contact, via1 ...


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
    cap_max_side: float              # um, largest square MIM the rules allow
    cap_corners: dict                # capacitor corner -> scale of every MIM against typical
    models: Models
    lengths: tuple[float, ...]       # channel lengths of the sweep tables, metres
    gmid: GmidSweep
    layers: Layers | None = None
    metal_roles: MetalRoles | None = None
    rules: Rules | None = None
    grid: float = 0.005              # um
    extra: dict = field(default_factory=dict)

    def cap_scale(self, corner: str) -> float:
        if corner not in self.cap_corners:
            raise AbbrixError(f"kit {self.name} has no capacitor corner {corner!r}; it knows {', '.join(self.cap_corners)}")
        return self.cap_corners[corner]
