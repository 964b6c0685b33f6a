"""A layout being drawn for one kit. Coordinates are integer nm on the kit's grid."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import AbbrixError
from ..kits.base import Cut, Kit, MetalRoles, Wire

DBU = 0.001


def nm(um: float) -> int:
    return round(um * 1000)


class _Given:
    """Values the kit gave, in nm. Asking for one it left out is an error that names it."""

    def __init__(self, kit: Kit, what: str, values: dict):
        self._kit, self._what, self._values = kit.name, what, values

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        value = self._values.get(name)
        if value is None:
            raise AbbrixError(f"the kit {self._kit} gives no {self._what} {name}")
        return value


def _in_nm(value):
    if isinstance(value, float | int):
        return nm(value)
    if isinstance(value, tuple):
        return tuple(_in_nm(part) for part in value)
    if isinstance(value, Wire):
        return dataclasses.replace(value, **{field.name: nm(getattr(value, field.name)) for field in dataclasses.fields(value)}
                                   | {"area": round(value.area * 1e6)})
    if isinstance(value, Cut):
        return dataclasses.replace(value, **{field.name: nm(getattr(value, field.name)) for field in dataclasses.fields(value)})
    return value


class Canvas:
    def __init__(self, kit: Kit):
        if kit.layers is None or kit.rules is None:
            raise AbbrixError(f"the kit {kit.name} has no layout {'layers' if kit.layers is None else 'rules'}")
        self.kit = kit
        self.grid = nm(kit.grid)
        self.layers = _Given(kit, "layer", dataclasses.asdict(kit.layers))
        rules = {field.name: getattr(kit.rules, field.name) for field in dataclasses.fields(kit.rules)}
        self._wires = {name: _in_nm(wire) for name, wire in (rules.pop("wires") or {}).items()}
        self._cuts = {name: _in_nm(cut) for name, cut in (rules.pop("cuts") or {}).items()}
        area = rules.pop("mim_area")
        self.rules = _Given(kit, "rule", {name: _in_nm(value) for name, value in rules.items()}
                            | {"mim_area": area and tuple(round(part * 1e6) for part in area)})
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cells: dict[tuple, object] = {}
        self.roles = self._roles(kit)

    # kit
    def _roles(self, kit: Kit) -> MetalRoles:
        roles = kit.metal_roles
        if roles is None:
            raise AbbrixError(f"the kit {kit.name} gives no metal roles for the layout")
        metals = [getattr(roles, field.name) for field in dataclasses.fields(roles)]
        for field, metal in zip(dataclasses.fields(roles), metals):
            if metal not in self.metals():
                raise AbbrixError(f"the kit {kit.name} gives {metal} as its {field.name} metal and no layer for it")
            if metals.count(metal) > 1:
                raise AbbrixError(f"the kit {kit.name} gives {metal} to more than one metal role")
        return roles

    def wire(self, metal: str) -> Wire:
        if metal not in self._wires:
            raise AbbrixError(f"the kit {self.kit.name} gives no rules for {metal}")
        return self._wires[metal]

    def cut(self, name: str) -> Cut:
        if name not in self._cuts:
            raise AbbrixError(f"the kit {self.kit.name} gives no rules for {name}")
        return self._cuts[name]

    def metals(self) -> list[str]:
        return [f"metal{index}" for index in range(1, 10) if self.kit.layers and getattr(self.kit.layers, f"metal{index}", None)]

    def via_between(self, lower: str, upper: str) -> str:
        number = int(lower.removeprefix("metal"))
        if upper != f"metal{number + 1}":
            raise AbbrixError(f"{lower} and {upper} are not neighbours")
        return f"via{number}"

    def index(self, name: str, datatype: int | None = None) -> int:
        layer, own = getattr(self.layers, name)
        return self.layout.layer(layer, own if datatype is None else datatype)

    # grid
    def up(self, value: int) -> int:
        return -(-value // self.grid) * self.grid

    def down(self, value: int) -> int:
        return value // self.grid * self.grid

    def cell(self, name: str) -> db.Cell:
        if self.layout.has_cell(name):
            raise AbbrixError(f"the layout already holds a cell {name}")
        return self.layout.create_cell(name)

    def box(self, cell: db.Cell, layer: str, box: db.Box) -> db.Box:
        if any(value % self.grid for value in (box.left, box.bottom, box.right, box.top)):
            raise AbbrixError(f"{layer} box {box} is off the {self.grid} nm grid")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise AbbrixError(f"{layer} box {box} is empty")
        cell.shapes(self.index(layer)).insert(box)
        return box

    def label(self, cell: db.Cell, metal: str, text: str, box: db.Box, pin: bool) -> None:
        """A net's name on a metal; a port also gets a pin shape under its name."""
        datatype = self.layers.pin_datatype if pin else self.layers.text_datatype
        layer = self.index(metal, datatype)
        if pin:
            cell.shapes(layer).insert(box)
        cell.shapes(layer).insert(db.Text(text, db.Trans(box.center())))
