"""The LEF abstract of a drawn cell, read back from its GDS."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import AbbrixError, netlist
from .circuit import Cell, Mos
from .kits.base import Kit

OUTPUTS = ("Q", "QB")


@dataclass(frozen=True)
class Label:
    text: str
    metal: str
    point: db.Point


class _Drawn:
    """The flattened top cell of a GDS, its metals joined through the vias, and its labels."""

    def __init__(self, kit: Kit, cell: Cell, gds: Path):
        layers = kit.layers
        if layers is None or not layers.lef_names:
            raise AbbrixError(f"the kit {kit.name} gives no LEF names for its metals")
        if not Path(gds).is_file():
            raise AbbrixError(f"no layout of {cell.name} at {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise AbbrixError(f"the layout {gds} is garbled: {error}") from error
        if not self.layout.has_cell(cell.name):
            raise AbbrixError(f"the layout {gds} holds no cell {cell.name}")
        self.top = self.layout.cell(cell.name)
        self.top.flatten(True)
        self.box = self.top.bbox()
        if self.box.empty():
            raise AbbrixError(f"the cell {cell.name} in {gds} is empty")

        self.metals = {f"metal{number}": getattr(layers, f"metal{number}") for number in range(1, 10)
                       if getattr(layers, f"metal{number}", None)}
        for metal, pair in self.metals.items():
            if metal not in layers.lef_names and not self.region(pair).is_empty():
                raise AbbrixError(f"{cell.name} has {metal} and the kit {kit.name} gives no LEF name for it")
        self.pins = {metal: self.region((pair[0], layers.pin_datatype)) for metal, pair in self.metals.items()}
        self.pin_labels = self._labels(layers.pin_datatype)
        self.labels = self.pin_labels + self._labels(layers.text_datatype)
        self._connect(layers)

    def region(self, pair: tuple[int, int]) -> db.Region:
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index)).merged()

    def _labels(self, datatype: int) -> list[Label]:
        found = []
        for metal, (number, _) in self.metals.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                found.append(Label(shape.text.string, metal, shape.text.trans.disp.to_p()))
        return sorted(found, key=lambda label: (label.text, label.metal, label.point.x, label.point.y))

    def _connect(self, layers) -> None:
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.conductors = {}
        for metal, pair in self.metals.items():
            self.conductors[metal] = self._conductor(metal, pair)
        for number in range(1, 10):
            via = getattr(layers, f"via{number}", None)
            below, above = self.conductors.get(f"metal{number}"), self.conductors.get(f"metal{number + 1}")
            if via and below and above:
                cut = self._conductor(f"via{number}", via)
                self.extractor.connect(below, cut)
                self.extractor.connect(cut, above)
        if layers.mim and layers.mim_via and layers.mim_top in self.conductors:
            plate, cut = self._conductor("mim", layers.mim), self._conductor("mim_via", layers.mim_via)
            self.extractor.connect(plate, cut)
            self.extractor.connect(cut, self.conductors[layers.mim_top])
        self.extractor.extract_netlist()
        self.names = {}
        for label in self.labels:
            net = self.net(label.metal, label.point)
            if net is not None:
                self.names.setdefault(net, set()).add(label.text)

    def _conductor(self, name: str, pair: tuple[int, int]):
        layer = self.extractor.make_layer(self.layout.layer(*pair), name)
        self.extractor.connect(layer)
        return layer

    def net(self, metal: str, point: db.Point) -> int | None:
        found = self.extractor.probe_net(self.conductors[metal], point)
        return None if found is None else found.cluster_id

    def where(self, metal: str, point: db.Point) -> str:
        return f"{metal} at ({point.x / 1000:g}, {point.y / 1000:g}) um"


def pins(cell: Cell, drawn: _Drawn) -> dict[str, list[tuple[str, db.Region]]]:
    """The pin shapes of every port by its metal. A pin must lie wholly on its metal, and that metal must carry
    no other port's or probe's name."""
    if strangers := sorted({label.text for label in drawn.pin_labels} - set(cell.ports)):
        raise AbbrixError(f"{cell.name} has pins {strangers}, which are no ports of the cell")
    found = {}
    for port in cell.ports:
        labels = [label for label in drawn.pin_labels if label.text == port]
        if not labels:
            raise AbbrixError(f"the port {port} of {cell.name} has no pin in the layout")
        for label in labels:
            marker = db.Region(db.Box(label.point, label.point).enlarged(1, 1))
            shape = drawn.pins[label.metal].interacting(marker)
            if shape.is_empty():
                raise AbbrixError(f"the port {port} of {cell.name} is named on {drawn.where(label.metal, label.point)} "
                                  f"with no pin shape under its name")
            metal = drawn.region(drawn.metals[label.metal])
            if not (shape - metal).is_empty():
                raise AbbrixError(f"the pin of {port} on {drawn.where(label.metal, label.point)} is off its {label.metal}")
            others = sorted(drawn.names.get(drawn.net(label.metal, label.point), set()) - {port})
            if named := [name for name in others if name in (*cell.ports, *cell.probes)]:
                raise AbbrixError(f"the pin of {port} on {drawn.where(label.metal, label.point)} lies on the "
                                  f"metal of {', '.join(named)}")
            found.setdefault(port, []).append((label.metal, shape))
    return found


def _number(value: int) -> str:
    """nm as um, exact and without trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".") if part else f"{sign}{whole}"


def _shapes(region: db.Region, indent: str) -> list[str]:
    lines = []
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in sorted(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, str(polygon))):
        if polygon.is_box():
            box = polygon.bbox()
            values = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(map(_number, values))} ;")
        else:
            values = [value for point in polygon.each_point_hull() for value in (point.x, point.y)]
            lines.append(f"{indent}POLYGON {' '.join(map(_number, values))} ;")
    return lines


def _use(cell: Cell) -> dict[str, str]:
    use = {}
    for device in cell.devices:
        if isinstance(device, Mos):
            use[device.b] = "POWER" if device.kind == "pmos" else "GROUND"
    return use


def text(kit: Kit, cell: Cell, gds: Path, outputs: tuple[str, ...] = OUTPUTS) -> str:
    """The LEF of cell as drawn in gds, in the GDS's own coordinates with the origin at its lower left."""
    drawn = _Drawn(kit, cell, gds)
    found = pins(cell, drawn)
    names, box = kit.layers.lef_names, drawn.box
    supplies = _use(cell)
    lines = [f"# {cell.name}, written by abbrix from its GDS; redraw the cell, do not edit this file",
             'VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {_number(-box.left)} {_number(-box.bottom)} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_number(box.width())} BY {_number(box.height())} ;"]

    # pins
    for port in cell.ports:
        use = supplies.get(port, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else "OUTPUT" if port in outputs else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, shape in found[port]:
            lines += ["    PORT", f"      LAYER {names[metal]} ;", *_shapes(shape, "        "), "    END"]
        lines.append(f"  END {port}")

    # obstructions, the metal that no pin covers
    covered = {metal: db.Region() for metal in drawn.metals}
    for shapes in found.values():
        for metal, shape in shapes:
            covered[metal] += shape
    obstructions = []
    for metal, pair in drawn.metals.items():
        rest = drawn.region(pair) - covered[metal]
        if not rest.is_empty():
            obstructions += [f"    LAYER {names[metal]} ;", *_shapes(rest, "      ")]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(kit: Kit, cell: Cell, gds: Path, path: Path, outputs: tuple[str, ...] = OUTPUTS) -> str:
    """Write the LEF of cell as drawn in gds to path, and return it."""
    lef = text(kit, cell, gds, outputs)
    netlist.write(Path(path), lef)
    return lef
