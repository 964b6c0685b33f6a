"""Placement and routing of a cell of MOS devices and MIM capacitors."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import AbbrixError
from ..circuit import Cap, Cell, Mos
from ..kits.base import Kit
from . import devices
from .canvas import Canvas, nm

TRACK = devices.TRACK
UPPER, LOWER = devices.RISERS    # risers of the PMOS row and capacitors, and of the NMOS row
TIE_RISERS = 10.0                # um between the risers along a tie
FLIPS = {(False, False): db.Trans.R0, (False, True): db.Trans.M0, (True, False): db.Trans.M90, (True, True): db.Trans.R180}


@dataclass
class Unit:
    """One device cell as placed: a MOS strip of one device or an interdigitated pair, or a capacitor."""
    drawn: devices.Drawn
    nets: dict           # terminal slot: net
    owners: dict         # terminal slot: the device whose terminal it is
    mirror: bool = False
    trans: db.Trans = dataclasses.field(default_factory=db.Trans)

    def box(self, box: db.Box) -> db.Box:
        return self.trans * box


@dataclass
class Stub:
    """A via stack on a terminal bar and a vertical wire down or up to the net's track."""
    device: object
    net: str
    metal: str
    bar: db.Box
    low: int             # least and greatest centre x on the bar
    high: int
    track: int           # y of the track's centre
    riser: str
    x: int | None = None
    optional: bool = False
    shapes: list = dataclasses.field(default_factory=list)

    @property
    def y(self) -> int:
        return self.bar.center().y


@dataclass(frozen=True)
class Result:
    path: Path
    width: float         # um
    height: float
    area: float          # um2


# units

def _single(canvas: Canvas, device: Mos, mirror: bool = False) -> Unit:
    width = _finger(canvas, device)
    pattern = tuple((0, 0, 1) if index % 2 == 0 else (0, 1, 0) for index in range(device.fingers))
    drawn = devices.mos(canvas, device.kind, width, device.l, pattern)
    nets = {("d", 0): device.s, ("d", 1): device.d, ("g", 0): device.g}
    return Unit(drawn, nets, dict.fromkeys(nets, device), mirror)


def _finger(canvas: Canvas, device: Mos) -> float:
    if device.fingers < 1:
        raise AbbrixError(f"{device.name} has {device.fingers} fingers")
    finger = canvas.down(round(nm(device.w) / device.fingers))
    if abs(finger * device.fingers - nm(device.w)) > 0.002 * nm(device.w):
        raise AbbrixError(f"{device.name}: w = {device.w} um does not split into {device.fingers} fingers on the "
                          f"{canvas.kit.grid} um grid")
    return finger / 1000


def _alike(first: Mos, second: Mos) -> bool:
    return ((first.kind, first.w, first.l, first.fingers, first.b) == (second.kind, second.w, second.l, second.fingers, second.b)
            and bool({first.d, first.s} & {second.d, second.s}))


def _interdigitated(canvas: Canvas, first: Mos, second: Mos) -> Unit:
    """ABBA fingers of a matched pair that share a diffusion net, usually the source."""
    order = [first if letter == "A" else second for letter in ("ABBA" * first.fingers)[:2 * first.fingers]]
    fingers, last = [], None
    for device in order:
        ends = (device.d, device.s)
        if last in ends:
            left = last
        else:
            other = {second.d, second.s} if device is first else {first.d, first.s}
            left = ends[0] if ends[1] in other else ends[1]
        right = ends[1] if left == ends[0] else ends[0]
        fingers.append((device, left, right))
        last = right
    slots = {}
    for _, left, right in fingers:
        slots.setdefault(left, len(slots))
        slots.setdefault(right, len(slots))
    gates = {first.g: 0} | ({} if second.g == first.g else {second.g: 1})
    pattern = tuple((gates[device.g], slots[left], slots[right]) for device, left, right in fingers)
    drawn = devices.mos(canvas, first.kind, _finger(canvas, first), first.l, pattern)
    nets = {("d", slot): net for net, slot in slots.items()} | {("g", slot): net for net, slot in gates.items()}
    owners = {("d", slot): first if net in (first.d, first.s) else second for net, slot in slots.items()}
    owners |= {("g", slot): first if net == first.g else second for net, slot in gates.items()}
    return Unit(drawn, nets, owners)


def _row_units(canvas: Canvas, cell: Cell, row: list[Mos]) -> list[Unit]:
    partner = {}
    for first, second in cell.pairs:
        partner[first], partner[second] = second, first
    names = {device.name: device for device in row}
    units, used = [], set()
    for device in row:
        if device.name in used:
            continue
        other = names.get(partner.get(device.name))
        if other is None or other.name in used:
            units.append(_single(canvas, device))
            used.add(device.name)
            continue
        if _alike(device, other):
            units.append(_interdigitated(canvas, device, other))
        else:
            units += [_single(canvas, device), _single(canvas, other, mirror=True)]
        used |= {device.name, other.name}
    return units


def _cap_units(canvas: Canvas, cell: Cell, caps: list[Cap]) -> list[list[Unit]]:
    """Capacitors in two groups of about equal width, pairs kept together, the second of a pair mirrored."""
    partner = {}
    for first, second in cell.pairs:
        partner[first], partner[second] = second, first
    names = {cap.name: cap for cap in caps}
    groups, used = [], set()
    for cap in caps:
        if cap.name in used:
            continue
        members = [cap] + ([names[partner[cap.name]]] if partner.get(cap.name) in names and partner[cap.name] not in used else [])
        used |= {member.name for member in members}
        groups.append([Unit(devices.mim(canvas, member.w, member.l), {"top": member.top, "bottom": member.bottom},
                            {"top": member, "bottom": member}, mirror=index == 1) for index, member in enumerate(members)])
    groups.sort(key=lambda group: -sum(unit.drawn.footprint.width() for unit in group))
    halves = [[], []]
    for group in groups:
        widths = [sum(unit.drawn.footprint.width() for unit in half) for half in halves]
        halves[widths.index(min(widths))] += group
    return halves


# placement

def _place_row(units: list[Unit], left: int, gap: int, upside_down: bool) -> int:
    """Place units side by side from left; returns the right end."""
    x = left
    for unit in units:
        flip = FLIPS[unit.mirror, upside_down]
        footprint = db.Trans(flip, 0, 0) * unit.drawn.footprint
        unit.trans = db.Trans(flip, x - footprint.left, 0)
        x += footprint.width() + gap
    return x - gap


def _shift(units: list[Unit], dy: int) -> None:
    for unit in units:
        unit.trans = db.Trans(0, dy) * unit.trans


def _outline(units: list[Unit], what: str = "footprint") -> db.Box:
    box = db.Box()
    for unit in units:
        part = getattr(unit.drawn, what)
        if part is not None:
            box += unit.box(part)
    return box


# stubs

def _stub_shapes(canvas: Canvas, stub: Stub, x: int) -> list[tuple[str, db.Box]]:
    width = devices.wire_width(canvas, stub.riser)
    number = int(stub.riser.removeprefix("metal"))
    reach = max(canvas.cut(f"via{number - 1}").size // 2 + canvas.cut(f"via{number - 1}").above_end,
                canvas.cut(f"via{number}").size // 2 + canvas.cut(f"via{number}").below_end)
    low, high = sorted((stub.y, stub.track))
    shapes = [(stub.riser, db.Box(x - width // 2, low - reach, x - width // 2 + width, high + reach))]
    for ends, y in (((stub.metal, stub.riser), stub.y), ((stub.riser, TRACK), stub.track)):
        shapes += [(layer, box.moved(x, y)) for layer, box in _pads(canvas, *ends)]
    return shapes


def _pads(canvas: Canvas, lower: str, upper: str) -> list[tuple[str, db.Box]]:
    stack = devices.via_stack(canvas, lower, upper)
    found = []
    for layer in canvas.metals():
        if layer in (lower, upper):
            continue
        region = db.Region(stack.cell.begin_shapes_rec(canvas.index(layer)))
        if not region.is_empty():
            found.append((layer, region.bbox()))
    return found


def _pad_reach(canvas: Canvas, riser: str) -> int:
    """How far the pads of a riser's via stacks reach past the via at their centre."""
    reach = 0
    for lower, upper in ((devices.BAR, riser), (riser, TRACK)):
        for _, box in _pads(canvas, lower, upper):
            reach = max(reach, box.top)
    return reach


def _clash(canvas: Canvas, ours: list, theirs: list) -> bool:
    for layer, box in ours:
        wire = canvas.wire(layer)
        space = max(wire.space, wire.wide_space)
        for other_layer, other in theirs:
            if other_layer != layer:
                continue
            dx = max(0, other.left - box.right, box.left - other.right)
            dy = max(0, other.bottom - box.top, box.bottom - other.top)
            if dx < space and dy < space:
                return True
    return False


class _Crowded(AbbrixError):
    pass


def _assign(canvas: Canvas, stubs: list[Stub]) -> list[Stub]:
    """Give every stub an x on its bar where its shapes keep clear of those placed before it."""
    placed = []
    for stub in sorted(stubs, key=lambda stub: (stub.optional, stub.high - stub.low, stub.low)):
        candidates = {stub.low}
        for other in placed:
            pitch = max(devices.wire_pitch(canvas, stub.riser), devices.wire_pitch(canvas, other.riser))
            candidates |= {canvas.up(other.x + pitch), canvas.down(other.x - pitch)}
        for x in sorted(value for value in candidates if stub.low <= value <= stub.high):
            ours = _stub_shapes(canvas, stub, x)
            if not any(_clash(canvas, ours, other.shapes) for other in placed):
                stub.x, stub.shapes = x, ours
                placed.append(stub)
                break
        else:
            if not stub.optional:
                raise _Crowded(f"no room for the stub of {getattr(stub.device, 'name', stub.net)} on {stub.net}")
    return placed


def _range(canvas: Canvas, metal: str, riser: str, bar: db.Box) -> tuple[int, int]:
    """The least and greatest x of a via onto the bar towards the riser, keeping its end enclosure."""
    number = int(metal.removeprefix("metal"))
    upwards = int(riser.removeprefix("metal")) > number
    cut = canvas.cut(f"via{number}" if upwards else f"via{number - 1}")
    end = canvas.up(cut.size // 2 + (cut.below_end if upwards else cut.above_end))
    return bar.left + end, bar.right - end


# drawing

def _join(canvas: Canvas, top: db.Cell, stub: Stub) -> None:
    """A terminal's via stack, its riser and the via onto its net's track."""
    stack = devices.via_stack(canvas, stub.metal, stub.riser)
    top.insert(db.CellInstArray(stack.cell.cell_index(), db.Trans(stub.x, stub.y)))
    canvas.box(top, stub.riser, stub.shapes[0][1])
    joint = devices.via_stack(canvas, stub.riser, TRACK)
    top.insert(db.CellInstArray(joint.cell.cell_index(), db.Trans(stub.x, stub.track)))


def draw(kit: Kit, cell: Cell, path: Path) -> Result:
    """Draw cell into path (GDS) with one top cell of the cell's name.

    The PMOS stand in one row in an n-well with its tie along the top, the NMOS in a row below with the
    substrate tie along the bottom. Between the rows runs a channel of metal4 tracks, one a net, and every
    terminal bar sends a riser to its net's track: metal3 from above, metal5 from below, so that the two
    rows never cross. The capacitors stand right of the rows, above and below the channel.
    """
    canvas = Canvas(kit)
    mos = [device for device in cell.devices if isinstance(device, Mos)]
    caps = [device for device in cell.devices if isinstance(device, Cap)]
    if strangers := [device for device in cell.devices if not isinstance(device, Mos | Cap)]:
        raise AbbrixError(f"the placer draws MOS and capacitors only, not {strangers[0]!r}")
    rows = {kind: [device for device in mos if device.kind == kind] for kind in ("pmos", "nmos")}
    bodies = {}
    for kind, row in rows.items():
        nets = {device.b for device in row}
        if len(nets) > 1:
            raise AbbrixError(f"the {kind} bodies of {cell.name} are on {len(nets)} nets, {sorted(nets)}; one row ties one")
        bodies[kind] = next(iter(nets), None)
    for gap_steps in range(6):
        try:
            return _draw(canvas if gap_steps == 0 else Canvas(kit), cell, rows, caps, bodies, path, gap_steps)
        except _Crowded as error:
            last = error
    raise AbbrixError(f"{cell.name} could not be routed: {last}")


def _draw(canvas: Canvas, cell: Cell, rows: dict, caps: list, bodies: dict, path: Path, gap_steps: int) -> Result:
    rules = canvas.rules
    top = canvas.cell(cell.name)
    pitch = max(devices.wire_pitch(canvas, riser) for riser in devices.RISERS)
    metal1, metal2 = canvas.wire("metal1"), canvas.wire("metal2")
    gap = canvas.up(max(metal1.wide_space, metal2.wide_space, rules.active_space, rules.poly_space) + gap_steps * pitch)

    # rows, with room on the left for the ties' risers
    room = 3 * pitch
    units = {kind: _row_units(canvas, cell, row) for kind, row in rows.items()}
    rights = [_place_row(units[kind], room, gap, kind == "pmos") for kind in ("pmos", "nmos") if units[kind]]
    row_right = max(rights, default=room)

    # channel: one track a net, the PMOS body on top, the NMOS body at the bottom
    caps_halves = _cap_units(canvas, cell, caps) if caps else [[], []]
    sides = {}
    for side, group in ((+1, units["pmos"] + caps_halves[0]), (-1, units["nmos"] + caps_halves[1])):
        for unit in group:
            for net in unit.nets.values():
                sides[net] = sides.get(net, 0) + side
    nets = sorted(sides, key=lambda net: (net != bodies["pmos"], net == bodies["nmos"], -sides[net], net))
    for net in (bodies["pmos"], bodies["nmos"]):
        if net and net not in nets:
            nets.insert(0 if net == bodies["pmos"] else len(nets), net)
    if missing := [port for port in cell.ports if port not in nets]:
        raise AbbrixError(f"the ports {missing} of {cell.name} reach no device")
    track = devices.bar_height(canvas, TRACK)
    track_pitch = track + max(canvas.wire(TRACK).space, canvas.wire(TRACK).wide_space)
    tracks = {net: -index * track_pitch for index, net in enumerate(nets)}
    channel_top = track - track // 2
    channel_bottom = tracks[nets[-1]] - track // 2
    clearance = canvas.up(max(canvas.wire(TRACK).wide_space, *(_pad_reach(canvas, riser) for riser in devices.RISERS)) + pitch)

    # rows above and below the channel
    if units["pmos"]:
        _shift(units["pmos"], channel_top + clearance - _outline(units["pmos"]).bottom)
    if units["nmos"]:
        _shift(units["nmos"], channel_bottom - clearance - _outline(units["nmos"]).top)
    for unit in units["pmos"] + units["nmos"]:
        top.insert(db.CellInstArray(unit.drawn.cell.cell_index(), unit.trans))

    stubs, ties = [], []
    if units["pmos"]:
        ties.append((*_tie_row(canvas, top, units["pmos"], bodies["pmos"], room, row_right, "ntap"), UPPER))
    if units["nmos"]:
        ties.append((*_tie_row(canvas, top, units["nmos"], bodies["nmos"], room, row_right, "ptap"), LOWER))

    # capacitors right of the rows
    left = canvas.up(max([row_right] + [tie.bar.right for tie, _, _ in ties]) + clearance)
    cap_gap = canvas.up(max(canvas.wire(canvas.layers.mim_top).space, canvas.wire(canvas.layers.mim_bottom).huge_space,
                            rules.mim_space, rules.mim_top_space) + gap_steps * pitch)
    for upside_down, group in ((False, caps_halves[0]), (True, caps_halves[1])):
        if not group:
            continue
        _place_row(group, left, cap_gap, upside_down)
        outline = _outline(group)
        _shift(group, channel_top + clearance - outline.bottom if not upside_down else channel_bottom - clearance - outline.top)
        for unit in group:
            top.insert(db.CellInstArray(unit.drawn.cell.cell_index(), unit.trans))

    # stubs from every terminal
    risers = [(units["pmos"] + caps_halves[0] + caps_halves[1], UPPER), (units["nmos"], LOWER)]
    for group, riser in risers:
        for unit in group:
            for terminal in unit.drawn.terminals:
                bar = unit.box(terminal.box)
                low, high = _range(canvas, terminal.metal, riser, bar)
                net = unit.nets[terminal.slot]
                stubs.append(Stub(unit.owners[terminal.slot], net, terminal.metal, bar, low, high, tracks[net], riser))
    for tie, net, riser in ties:
        low, high = _range(canvas, tie.metal, riser, tie.bar)
        for start, end in ((low, room - pitch), (row_right + pitch, high)):
            stubs.append(Stub(tie, net, tie.metal, tie.bar, start, end, tracks[net], riser))
        window = nm(TIE_RISERS)
        for start in range(room, row_right, window):
            stubs.append(Stub(tie, net, tie.metal, tie.bar, canvas.up(start), canvas.down(min(start + window, row_right)),
                              tracks[net], riser, optional=True))
    for stub in _assign(canvas, stubs):
        _join(canvas, top, stub)

    # tracks and their names
    joints = {}
    for stub in stubs:
        if stub.x is None:
            continue
        joints.setdefault(stub.net, []).append(stub.x)
    end = canvas.up(max(cut.size // 2 + max(cut.above_end, cut.below_end)
                        for cut in (canvas.cut(canvas.via_between(*sorted((riser, TRACK)))) for riser in devices.RISERS)))
    least = canvas.up(nm(1.0))
    for net in nets:
        xs = joints.get(net)
        if not xs:
            raise AbbrixError(f"the net {net} of {cell.name} has no terminal")
        y = tracks[net] - track // 2
        box = canvas.box(top, TRACK, db.Box(min(xs) - end, y, max(max(xs) + end, min(xs) - end + least), y + track))
        if net in cell.ports:
            canvas.label(top, TRACK, net, db.Box(box.left, box.bottom, box.left + least, box.top), pin=True)
        elif net in cell.probes:
            canvas.label(top, TRACK, net, box, pin=False)
    if unnamed := [net for net in cell.probes if net not in nets]:
        raise AbbrixError(f"the probed nets {unnamed} of {cell.name} reach no device")

    _write(canvas.layout, path)
    box = top.dbbox()
    return Result(path, box.width(), box.height(), box.width() * box.height())


@dataclass
class _Tie:
    name: str
    bar: db.Box
    metal: str


def _tie_row(canvas: Canvas, top: db.Cell, units: list[Unit], net: str, left: int, right: int, kind: str) -> tuple[_Tie, str]:
    """The row's tie strip on its far side, with the n-well and p-implant that a PMOS row needs."""
    rules = canvas.rules
    metal1, metal2 = canvas.wire("metal1"), canvas.wire("metal2")
    outline = _outline(units)
    active = _outline(units, "active")
    room = 3 * max(devices.wire_pitch(canvas, riser) for riser in devices.RISERS)
    tie = devices.tie(canvas, kind, (right - left + 2 * room) / 1000)
    clear = max(metal1.wide_space, metal2.wide_space, rules.active_space)
    if kind == "ntap":
        implant = (active.enlarged(max(rules.pplus_active_enclosure, rules.pplus_gate_enclosure))
                   + _outline(units, "poly"))
        canvas.box(top, "pplus", implant)
        bottom = canvas.up(max(outline.top + clear, implant.top + max(rules.pplus_nactive_space, rules.pplus_ncontact_space)))
        place = db.Trans(left - room, bottom)
        tie_active = place * tie.active
        well = active.enlarged(rules.nwell_pactive_enclosure) + tie_active.enlarged(rules.nwell_tap_enclosure)
        canvas.box(top, "nwell", well)
        reach = tie_active.bottom - active.bottom
    else:
        implant = db.Region(tie.cell.begin_shapes_rec(canvas.index("pplus"))).bbox()
        dy = canvas.down(min(outline.bottom - clear - tie.footprint.top,
                             active.bottom - max(rules.pplus_gate_space, rules.pplus_nactive_space) - implant.top))
        place = db.Trans(left - room, dy)
        reach = active.top - (place * tie.active).top
    if reach > rules.tap_reach:
        raise AbbrixError(f"a {kind} tie reaches {reach / 1000} um of diffusion, more than the kit's {rules.tap_reach / 1000} um")
    top.insert(db.CellInstArray(tie.cell.cell_index(), place))
    terminal = tie.terminals[0]
    return _Tie(f"{kind}_{net}", place * terminal.box, terminal.metal), net


def _write(layout: db.Layout, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(spare), options)
    spare.replace(path)
