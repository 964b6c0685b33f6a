"""Placement and routing of a cell of MOS devices and MIM capacitors."""

from __future__ import annotations

import dataclasses
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import AbbrixError
from ..circuit import Cap, Cell, Mos
from ..kits.base import Kit
from . import devices
from .canvas import Canvas, nm

QUIET = 1.0                      # um kept along the wires of a half's own nets from other nets' wires
SPREAD = 0.5                     # um between the bars of a device
BELOW = 1.0
PAIRGAP = 1.0
LEFT, CENTRE, RIGHT = -1, 0, 1
TERMINALS = {"g": "gate", "top": "top plate", "bottom": "bottom plate"}
FLIPS = {(False, False): db.Trans.R0, (False, True): db.Trans.M0, (True, False): db.Trans.M90, (True, True): db.Trans.R180}


@dataclass(eq=False)
class Unit:
    """One device as placed: a MOS strip or a capacitor."""
    device: Mos | Cap
    drawn: devices.Drawn
    nets: dict           # terminal slot: net
    row: str             # pmos, nmos, tail or caps
    half: int            # LEFT, RIGHT or CENTRE
    outer: tuple = ()    # terminal slots whose bars face away from the channel
    ways: dict = dataclasses.field(default_factory=dict)    # terminal slot: rail, tail or track
    mirror: bool = False
    trans: db.Trans = dataclasses.field(default_factory=db.Trans)
    pair: tuple = ()     # an interleaved pair across the axis: both devices

    @property
    def name(self) -> str:
        return self.device.name

    def box(self, box: db.Box) -> db.Box:
        return self.trans * box

    def span(self) -> tuple[int, int]:
        box = self.box(self.drawn.footprint)
        return box.left, box.right


@dataclass(eq=False)
class Stub:
    """A via stack on a terminal bar and an upright wire to the net's track, or to a bar of the tail row."""
    device: object
    net: str
    metal: str
    bar: db.Box
    low: int             # least and greatest centre x on the bar
    high: int
    track: int           # y of the far end
    riser: str
    far: str             # the metal at the far end, the track's or the bar's
    target: int = 0
    twin: Stub | None = None
    x: int | None = None
    shapes: list = dataclasses.field(default_factory=list)

    @property
    def y(self) -> int:
        return self.bar.center().y


@dataclass
class Lane:
    net: str
    low: int             # the x span kept for it on its level
    high: int
    quiet: bool
    level: int = 0
    y: int = 0


@dataclass(frozen=True)
class Result:
    path: Path
    width: float         # um
    height: float
    area: float          # um2


class _Crowded(AbbrixError):
    pass


# the two halves

@dataclass
class _Plan:
    halves: dict         # device name: LEFT, RIGHT or CENTRE
    partner: dict        # device name: its pair's other device
    twin: dict           # net: the net in the same place of the other half
    tail: set            # names of the devices under the input pair
    merged: dict = dataclasses.field(default_factory=dict)    # first device of an interleaved pair: its partner

    def sided(self, net: str) -> bool:
        return self.twin.get(net, net) != net


def _terminals(device) -> dict:
    if isinstance(device, Mos):
        return {"d": device.d, "g": device.g, "s": device.s, "b": device.b}
    return {"top": device.top, "bottom": device.bottom}


def _plan(cell: Cell, bodies: dict) -> _Plan:
    """Halves from the matched pairs: the first device of a pair goes left, its partner right as its mirror image.

    A net twins the net that sits in its place on the other half, and a net without a twin, or with more than
    one, is common to both halves. An unpaired NMOS that shares a diffusion net with both devices of an NMOS
    pair is the pair's tail and stands in a row of its own under the pair.
    """
    names = {device.name: device for device in cell.devices}
    halves = dict.fromkeys(names, CENTRE)
    partner, candidates = {}, {}
    for first, second in cell.pairs:
        if first not in names or second not in names or first in partner or second in partner:
            continue
        one, other = names[first], names[second]
        if type(one) is not type(other) or getattr(one, "kind", None) != getattr(other, "kind", None):
            continue
        partner[first], partner[second] = second, first
        halves[first], halves[second] = LEFT, RIGHT
        for role, net in _terminals(one).items():
            mate = _terminals(other)[role]
            candidates.setdefault(net, set()).add(mate)
            candidates.setdefault(mate, set()).add(net)
    twin = {net: next(iter(mates)) for net, mates in candidates.items() if len(mates) == 1}
    twin = {net: mate for net, mate in twin.items() if twin.get(mate) == net and net not in bodies.values()}

    shared = set()
    for first, second in ((a, b) for a, b in partner.items() if halves[a] == LEFT):
        one, other = names[first], names[second]
        if isinstance(one, Mos) and one.kind == "nmos":
            shared |= ({one.d, one.s} & {other.d, other.s}) - set(bodies.values())
    tail = {device.name for device in cell.devices
            if isinstance(device, Mos) and device.kind == "nmos" and halves[device.name] == CENTRE and {device.d, device.s} & shared}
    return _Plan(halves, partner, twin, tail)


def _interleave(canvas: Canvas, plan: _Plan, cell: Cell) -> None:
    """Draw a pair as one interleaved strip across the axis where the two share their source, match in size,
    and have four other nets. The pair leaves the halves, and its nets stay twins."""
    names = {device.name: device for device in cell.devices}
    for first, second in cell.pairs:
        if plan.partner.get(first) != second or plan.halves[first] != LEFT:
            continue
        one, other = names[first], names[second]
        if not isinstance(one, Mos) or (one.s, one.b, one.w, one.l, one.fingers) != (other.s, other.b, other.w, other.l, other.fingers):
            continue
        if len({one.d, one.g, other.d, other.g, one.s}) < 5 or plan.sided(one.s) or one.kind != "nmos":
            continue
        pattern = devices.interleave(canvas, one.fingers, one.l)
        if pattern is None:
            continue
        plan.merged[first] = (second, *pattern)
        plan.halves[first] = plan.halves[second] = CENTRE
        del plan.partner[first], plan.partner[second]


# units

def _finger(canvas: Canvas, device: Mos) -> float:
    if device.fingers < 1:
        raise AbbrixError(f"{device.name} has {device.fingers} fingers")
    finger = canvas.down(round(nm(device.w) / device.fingers))
    if abs(finger * device.fingers - nm(device.w)) > 0.002 * nm(device.w):
        raise AbbrixError(f"{device.name}: w = {device.w} um does not split into {device.fingers} fingers on the "
                          f"{canvas.kit.grid} um grid")
    return finger / 1000


def _mos_unit(canvas: Canvas, plan: _Plan, device: Mos, row: str, rail: str, outward: set, extra: int) -> Unit:
    """One strip. The rail's diffusion faces away from the channel, else one that a tail shares, else a
    common net next to a half's own net, whose riser then crosses the strip. A half's own net lies nearest
    the active, and with an even finger count the quieter net takes the ends. The contacts of a half's own
    net, and of the net across from it, cover only the halves of the fingers next to their bars, which
    keeps the metal1 of the two apart."""
    nets = list(dict.fromkeys((device.s, device.d)))
    sided = [net for net in nets if plan.sided(net)]
    outer = ([net for net in nets if net == rail] or [net for net in nets if net in outward]
             or ([net for net in nets if net not in sided] if len(sided) == 1 else []))
    if len(outer) > 1:
        outer = []
    upper = sorted((net for net in nets if net not in outer), key=lambda net: not plan.sided(net))
    order = outer + upper
    slots = {net: index for index, net in enumerate(order)}
    ends = sorted(nets, key=lambda net: (plan.sided(net), net not in outer))[0]
    other = next((net for net in nets if net != ends), ends)
    fingers = tuple((slots[ends], slots[other]) if index % 2 == 0 else (slots[other], slots[ends]) for index in range(device.fingers))
    below = tuple(slots[net] for net in outer)
    risers = len(nets) + 1 - sum(1 for net in outer if net == rail or net in outward)
    least = 0.0
    if any(plan.sided(net) for net in upper + [device.g]):
        via, width = canvas.cut(devices.via_above(canvas.roles.bar)), devices.wire_width(canvas, canvas.roles.upper)
        least = (risers * (width + canvas.up(nm(QUIET))) + via.size + 2 * via.below_end + extra) / 1000
    short = tuple(sorted(slots[net] for net in nets if plan.sided(net) or net in outer and any(map(plan.sided, upper))))
    split = device.fingers == 1 and plan.halves[device.name] == CENTRE and plan.twin.get(device.d) == device.s
    drawn = devices.mos(canvas, device.kind, _finger(canvas, device), device.l, fingers, below, SPREAD, least, short, split,
                        QUIET)
    terminals = {("d", slot): net for net, slot in slots.items()} | {"g": device.g}
    return Unit(device, drawn, terminals, row, plan.halves[device.name], tuple(("d", slot) for slot in below),
                mirror=plan.halves[device.name] == RIGHT)


def _pair_unit(canvas: Canvas, plan: _Plan, one: Mos, other: Mos, row: str, rail: str, outward: set) -> Unit:
    """An interleaved pair, its source facing away from the channel where it is the rail or the tail's."""
    _, owners, edge = plan.merged[one.name]
    drawn = devices.pair(canvas, one.kind, _finger(canvas, one), one.l, owners, edge, PAIRGAP)
    footprint = drawn.footprint
    drawn = dataclasses.replace(drawn, footprint=db.Box(footprint.left, footprint.bottom - canvas.up(nm(BELOW)), footprint.right, footprint.top))
    nets = {("d", 0): one.s, ("d", 1): one.d, ("d", 2): other.d, ("g", 1): one.g, ("g", 2): other.g}
    outer = (("d", 0),) if one.s == rail or one.s in outward else ()
    return Unit(one, drawn, nets, row, CENTRE, outer, pair=(one, other))


def _cap_unit(canvas: Canvas, plan: _Plan, cap: Cap) -> Unit:
    drawn = devices.mim(canvas, cap.w, cap.l)
    return Unit(cap, drawn, {"top": cap.top, "bottom": cap.bottom}, "caps", plan.halves[cap.name],
                mirror=plan.halves[cap.name] == RIGHT)


# placement along x

@dataclass
class _Row:
    name: str
    upside_down: bool
    left: list           # the left half from the axis outwards
    right: list          # partners of left, in the same order
    ends: tuple          # unpaired units on the left end and the right end, inwards first
    centre: list         # units across the axis (the tail row)
    gap: int = 0         # between units
    axis: int = 0        # between the halves
    offset: int = 0      # from the axis to the halves
    middle: list = dataclasses.field(default_factory=list)    # interleaved pairs and bridges across the axis of a half row

    def units(self) -> list[Unit]:
        return self.left + self.right + self.ends[0] + self.ends[1] + self.centre + self.middle


def _width(unit: Unit) -> int:
    return unit.drawn.footprint.width()


def _place_row(row: _Row) -> None:
    """Left half outwards from -axis / 2, its partners mirrored, then the ends, or the centre units side by side.
    The first unit across the axis is centred on it, and the others stand right and left of it in turn."""
    gap, axis = row.gap, row.axis
    if row.middle:
        first = row.middle[0]
        edge = {LEFT: -(_width(first) // 2) - gap, RIGHT: _put(first, -(_width(first) // 2), row.upside_down) + gap}
        for index, unit in enumerate(row.middle[1:]):
            side = RIGHT if index % 2 == 0 else LEFT
            if side == RIGHT:
                edge[RIGHT] = _put(unit, edge[RIGHT], row.upside_down) + gap
            else:
                _put(unit, edge[LEFT] - _width(unit), row.upside_down)
                edge[LEFT] -= _width(unit) + gap
    if row.centre:
        x = -sum(_width(unit) for unit in row.centre) // 2 - (len(row.centre) - 1) * gap // 2
        for unit in row.centre:
            x = _put(unit, x, row.upside_down) + gap
        return
    edge = {LEFT: -axis // 2 - row.offset, RIGHT: axis - axis // 2 + row.offset}
    for first, second in zip(row.left, row.right):
        _put(first, edge[LEFT] - _width(first), row.upside_down)
        _put(second, edge[RIGHT], row.upside_down)
        edge[LEFT] -= _width(first) + gap
        edge[RIGHT] += _width(second) + gap
    for side, units in zip((LEFT, RIGHT), row.ends):
        for unit in units:
            if side == LEFT:
                _put(unit, edge[LEFT] - _width(unit), row.upside_down)
                edge[LEFT] -= _width(unit) + gap
            else:
                _put(unit, edge[RIGHT], row.upside_down)
                edge[RIGHT] += _width(unit) + gap


def _put(unit: Unit, left: int, upside_down: bool) -> int:
    flip = FLIPS[unit.mirror, upside_down]
    footprint = db.Trans(flip, 0, 0) * unit.drawn.footprint
    unit.trans = db.Trans(flip, left - footprint.left, 0)
    return left + footprint.width()


class _Estimate:
    """Track length that an order of the half rows asks for. A um of a half's own net counts as many times as
    the net has terminals, which load it already, and a um of a common net counts once. Added are the cell's
    width, the distance of the pair's outer bars from the tail, and the height of the PMOS row for every
    capacitor terminal whose riser passes no bar of its net there and so shares none.

    Placing the rows for every order would take too long, so the estimate keeps each unit's pins relative to
    its left edge, and each row's share for every choice that it has seen.
    """

    def __init__(self, rows: list[_Row], plan: _Plan, routed: set, tails: list[Unit], reaching: set):
        self.rows, self.plan, self.routed, self.reaching = rows, plan, routed, reaching
        self.tail = (min(unit.span()[0] for unit in tails), max(unit.span()[1] for unit in tails)) if tails else None
        self.through = max((unit.drawn.footprint.height() for row in rows if row.name == "pmos" for unit in row.units()), default=0)
        self.terminals = {}
        for row in rows:
            for unit in row.units():
                for net in unit.nets.values():
                    self.terminals[net] = self.terminals.get(net, 0) + 1
        self.known, self.shares, self.weights = {}, {}, {}

    def weight(self, net: str) -> int:
        if net not in self.weights:
            self.weights[net] = self.terminals.get(net, 0) if self.plan.sided(net) else 1
        return self.weights[net]

    def pins(self, unit: Unit, mirror: bool, upside_down: bool) -> tuple[int, list]:
        key = (id(unit), mirror, upside_down)
        if key not in self.known:
            flip = db.Trans(FLIPS[mirror, upside_down], 0, 0)
            footprint = flip * unit.drawn.footprint
            pins = []
            for terminal in unit.drawn.terminals:
                net = unit.nets[terminal.slot]
                if net in self.routed:
                    box = flip * terminal.box
                    pins.append((net, box.left - footprint.left, box.right - footprint.left))
            self.known[key] = (footprint.width(), pins)
        return self.known[key]

    def half(self, row: _Row) -> int:
        return row.axis // 2 + sum(self.pins(unit, False, row.upside_down)[0] + row.gap for unit in row.left)

    def share(self, row: _Row, choice: tuple) -> tuple:
        """The row's pin ranges by net, its distance from the tail and its half width, for one choice."""
        order, flips, offset = choice
        key = (row.name, tuple(map(id, order)), flips, offset)
        if key in self.shares:
            return self.shares[key]
        ranges, reach = {}, 0

        def add(unit: Unit, mirror: bool, left: int) -> int:
            nonlocal reach
            width, pins = self.pins(unit, mirror, row.upside_down)
            for net, low, high in pins:
                ranges.setdefault(net, []).append((left + low, left + high))
            if self.tail and unit.name in self.reaching:
                reach += max(0, self.tail[0] - left) + max(0, left + width - self.tail[1])
            return width

        for unit in row.middle:
            add(unit, False, unit.span()[0])
        partner = dict(zip(map(id, row.left), row.right))
        edge = {LEFT: row.axis // 2 + offset, RIGHT: row.axis - row.axis // 2 + offset}
        for unit, mirror in zip(order, flips):
            edge[LEFT] += add(unit, mirror, -edge[LEFT] - self.pins(unit, mirror, row.upside_down)[0]) + row.gap
            edge[RIGHT] += add(partner[id(unit)], not mirror, edge[RIGHT]) + row.gap
        for side, units in zip((LEFT, RIGHT), row.ends):
            for unit in units:
                width = self.pins(unit, unit.mirror, row.upside_down)[0]
                edge[side] += add(unit, unit.mirror, -edge[LEFT] - width if side == LEFT else edge[RIGHT]) + row.gap
        summary = {net: (min(high for _, high in found), max(low for low, _ in found)) for net, found in ranges.items()}
        self.shares[key] = (summary, ranges, reach, max(edge.values()))
        return self.shares[key]

    def cost(self, choices: dict) -> float:
        """choices holds, for each row, the left half's order, the flips of its units and the row's offset."""
        spans, total, widest, parts = {}, 0, 0, {}
        for row in self.rows:
            summary, _, reach, width = parts[row.name] = self.share(row, choices[row.name])
            total += 3 * reach
            widest = max(widest, width)
            for net, (least, most) in summary.items():
                if net in spans:
                    spans[net] = (min(least, spans[net][0]), max(most, spans[net][1]))
                else:
                    spans[net] = (least, most)
        total += sum(max(0, most - least) * self.weight(net) for net, (least, most) in spans.items())
        if "caps" in parts and "pmos" in parts:
            below = parts["pmos"][1]
            for net, found in parts["caps"][1].items():
                for low, high in found:
                    if net in below and all(other_low > high or low > other_high for other_low, other_high in below[net]):
                        total += self.weight(net) * self.through
        return total + widest


def _options(row: _Row, room: int) -> list[tuple]:
    """Orders of the left half with the flips of its units and the row's offsets: every order of a short
    half, and for a long one the orders that swap two units or move one unit elsewhere. Only the capacitors
    flip, and shift by up to room."""
    capacitors = row.name == "caps"
    flips = [False, True] if capacitors else [False]
    if math.factorial(len(row.left)) <= 720:
        orders = list(itertools.permutations(row.left))
    else:
        found = {tuple(row.left): None}
        for first, second in itertools.permutations(range(len(row.left)), 2):
            swapped, moved = list(row.left), list(row.left)
            swapped[first], swapped[second] = swapped[second], swapped[first]
            moved.insert(second, moved.pop(first))
            found |= {tuple(swapped): None, tuple(moved): None}
        orders = list(found)
    offsets = range(0, max(0, room) + 1, nm(0.5)) if capacitors else [0]
    return [(order, mirrors, offset) for order in orders for mirrors in itertools.product(flips, repeat=len(order))
            for offset in offsets]


def _arrange(rows: list[_Row], estimate: _Estimate) -> None:
    """Order each half row, and flip and shift the capacitors, for the least estimate.

    Every choice of the first row is tried, and for each the other rows take their best choice one at a
    time, twice round. The first row is the PMOS row, which the capacitors and most of a half's own nets
    meet.
    """
    room = max((estimate.half(row) for row in rows if row.name != "caps"), default=0)
    options = {row.name: _options(row, room - estimate.half(row)) for row in rows}
    initial = {row.name: (tuple(row.left), tuple(unit.mirror for unit in row.left), row.offset) for row in rows}
    first = min(rows, key=lambda row: ("pmos", "nmos", "caps").index(row.name))
    best, chosen = estimate.cost(initial), initial
    for option in options[first.name]:
        choices = initial | {first.name: option}
        for _ in range(2):
            for row in rows:
                if row is not first:
                    choices[row.name] = min(options[row.name], key=lambda other: estimate.cost(choices | {row.name: other}))
        cost = estimate.cost(choices)
        if cost < best:
            best, chosen = cost, choices
    for row in rows:
        order, flips, row.offset = chosen[row.name]
        partner = dict(zip(map(id, row.left), row.right))
        row.left, row.right = list(order), [partner[id(unit)] for unit in order]
        for unit, mirror in zip(row.left, flips):
            unit.mirror = mirror
            partner[id(unit)].mirror = not mirror


def _ends(units: list[Unit], rails: set) -> dict:
    """Sides for the unpaired units, which go to the row ends: units that share a net other than a supply
    go to the same end, and the two ends come out about as wide."""
    groups = []
    for unit in units:
        nets = set(unit.nets.values()) - rails
        joined = [group for group in groups if nets & group[1]]
        merged = ([unit] + [member for group in joined for member in group[0]], nets.union(*(group[1] for group in joined)))
        groups = [group for group in groups if group not in joined] + [merged]
    groups.sort(key=lambda group: (-sum(_width(unit) for unit in group[0]), min(unit.name for unit in group[0])))
    sides, widths = {}, {LEFT: 0, RIGHT: 0}
    for members, _ in groups:
        side = min(widths, key=lambda side: (widths[side], side))
        for unit in members:
            sides[unit.name] = side
        widths[side] += sum(_width(unit) for unit in members)
    return sides


# stubs

def _stub_shapes(canvas: Canvas, stub: Stub, x: int) -> list[tuple[str, db.Box, str]]:
    width = devices.wire_width(canvas, stub.riser)
    reach = max(_via_reach(canvas, stub.metal, stub.riser), _via_reach(canvas, stub.riser, stub.far))
    low, high = sorted((stub.y, stub.track))
    shapes = [(stub.riser, db.Box(x - width // 2, low - reach, x - width // 2 + width, high + reach), stub.net)]
    for ends, y in (((stub.metal, stub.riser), stub.y), ((stub.riser, stub.far), stub.track)):
        shapes += [(layer, box.moved(x, y), stub.net) for layer, box in _pads(canvas, *ends)]
    return shapes


def _via_reach(canvas: Canvas, one: str, other: str) -> int:
    """How far the metal around the via next to the riser reaches past its centre."""
    first, second = sorted(int(metal.removeprefix("metal")) for metal in (one, other))
    if first == second:
        return 0
    below, above = canvas.cut(f"via{first}"), canvas.cut(f"via{second - 1}")
    return max(below.size // 2 + below.above_end, above.size // 2 + above.below_end)


def _pads(canvas: Canvas, lower: str, upper: str) -> list[tuple[str, db.Box]]:
    if lower == upper:
        return []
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
    for lower, upper in ((canvas.roles.bar, riser), (riser, canvas.roles.track)):
        for _, box in _pads(canvas, lower, upper):
            reach = max(reach, box.top)
    return reach


def _needs(canvas: Canvas, layer: str, box: db.Box, other: db.Box, quiet: bool) -> bool:
    """Whether two shapes of different nets on one layer stand too close."""
    wire = canvas.wire(layer)
    space = max(wire.space, wire.wide_space)
    dx = max(0, other.left - box.right, box.left - other.right)
    dy = max(0, other.bottom - box.top, box.bottom - other.top)
    if dx < space and dy < space:
        return True
    if not quiet:
        return False
    along = min(box.top, other.top) - max(box.bottom, other.bottom) if dy == 0 else min(box.right, other.right) - max(box.left, other.left)
    return along > nm(QUIET) and max(dx, dy) < nm(QUIET)


def _clash(canvas: Canvas, plan: _Plan, ours: list, theirs: list) -> bool:
    for layer, box, net in ours:
        for other_layer, other, other_net in theirs:
            if other_layer != layer:
                continue
            if net == other_net:
                if (box.left, box.right) == (other.left, other.right):
                    continue
                if _needs(canvas, layer, box, other, False):
                    return True
            elif _needs(canvas, layer, box, other, plan.sided(net) or plan.sided(other_net)):
                return True
    return False


def _assign(canvas: Canvas, plan: _Plan, stubs: list[Stub]) -> list[Stub]:
    """Give every stub an x on its bar, as near its target as its shapes keep clear of those placed before it.

    A stub whose twin on the other half is placed tries the twin's mirror image first. A stub that finds no
    room takes its device's other stubs without twins off again, and all of them are packed from one end of
    their bars in every order until they fit.
    """
    placed = []
    order = sorted(stubs, key=lambda stub: (stub.high - stub.low, stub.low, stub.y))
    for stub in dict.fromkeys(member for stub in order for member in (stub, stub.twin) if member is not None):
        if _fit(canvas, plan, stub, placed, None):
            continue
        siblings = [other for other in placed if other.device is stub.device and other.twin is None]
        for other in siblings:
            placed.remove(other)
        for packing, members in itertools.product((1, -1), itertools.permutations([stub] + siblings)):
            done = []
            for member in members:
                if not _fit(canvas, plan, member, placed, packing):
                    break
                done.append(member)
            if len(done) == len(members):
                break
            for member in done:
                placed.remove(member)
        else:
            raise _Crowded(f"no room for the stub of {getattr(stub.device, 'name', stub.net)} on {stub.net}")
    return placed


def _fit(canvas: Canvas, plan: _Plan, stub: Stub, placed: list[Stub], packing: int | None) -> bool:
    """Place stub at the first x that clears the placed stubs: the nearest its target, or with packing the
    nearest the low (1) or high (-1) end of its bar."""
    candidates = {min(max(stub.target, stub.low), stub.high), stub.low, stub.high}
    if stub.twin is not None and stub.twin.x is not None:
        candidates.add(-stub.twin.x)
    width = devices.wire_width(canvas, stub.riser)
    for other in placed:
        for space in (max(canvas.wire(stub.riser).space, canvas.wire(stub.riser).wide_space), nm(QUIET)):
            step = canvas.up(width + space)
            candidates |= {other.x + step, other.x - step}
    mirrored = -stub.twin.x if stub.twin is not None and stub.twin.x is not None else None
    inside = [value for value in candidates if stub.low <= value <= stub.high]
    if packing is None:
        ranked = sorted(inside, key=lambda value: (value != mirrored, abs(value - stub.target), value))
    else:
        ranked = sorted(inside, key=lambda value: packing * value)
    for x in ranked:
        ours = _stub_shapes(canvas, stub, x)
        if not any(_clash(canvas, plan, ours, other.shapes) for other in placed):
            stub.x, stub.shapes = x, ours
            placed.append(stub)
            return True
    stub.x = None
    return False


def _range(canvas: Canvas, metal: str, riser: str, bar: db.Box) -> tuple[int, int]:
    """The least and greatest x of a via onto the bar towards the riser, keeping its end enclosure."""
    number = int(metal.removeprefix("metal"))
    upwards = int(riser.removeprefix("metal")) > number
    cut = canvas.cut(f"via{number}" if upwards else f"via{number - 1}")
    end = canvas.up(cut.size // 2 + (cut.below_end if upwards else cut.above_end))
    return bar.left + end, bar.right - end


def _aim(canvas: Canvas, stubs: list[Stub], least: int, most: int) -> None:
    """Targets for the stubs of one net and riser metal: as few x as reach them all, within the track's
    span, so that risers that pass one another's bars merge."""
    ranges = sorted(((max(stub.low, least), min(stub.high, most), stub) for stub in stubs), key=lambda item: item[1])
    groups = []
    for low, high, stub in ranges:
        if groups and low <= groups[-1][1]:
            groups[-1][0] = max(groups[-1][0], low)
            groups[-1][2].append(stub)
        else:
            groups.append([low, high, [stub]])
    for low, high, members in groups:
        for stub in members:
            stub.target = canvas.down((low + high) // 2)


# channel

def _levels(canvas: Canvas, lanes: list[Lane], scores: dict) -> list[int]:
    """Stack the tracks top to bottom, those mostly fed from above first, a track sharing the last level
    where it fits. Returns the y of every level, the first at 0.
    """
    wire = canvas.wire(canvas.roles.track)
    track = devices.bar_height(canvas, canvas.roles.track)
    space = max(wire.space, wire.wide_space)
    quiet = canvas.up(nm(QUIET))
    levels: list[list[Lane]] = []

    def apart(one: Lane, other: Lane) -> bool:
        room = quiet if one.quiet or other.quiet else space
        return one.high + room <= other.low or other.high + room <= one.low

    for lane in sorted(lanes, key=lambda lane: (-scores[lane.net], lane.net)):
        if levels and all(apart(lane, other) for other in levels[-1]):
            levels[-1].append(lane)
        else:
            levels.append([lane])
        lane.level = len(levels) - 1
    ys, y = [], 0
    for index, level in enumerate(levels):
        ys.append(y)
        if index + 1 < len(levels):
            below = levels[index + 1]
            close = any((one.quiet or other.quiet) and not (one.high + quiet <= other.low or other.high + quiet <= one.low)
                        for one in level for other in below)
            y -= track + (quiet if close else space)
    for lane in lanes:
        lane.y = ys[lane.level]
    return ys


# drawing

def _join(canvas: Canvas, top: db.Cell, stub: Stub) -> None:
    """A terminal's via stack, its riser and the via onto its net's track."""
    stack = devices.via_stack(canvas, stub.metal, stub.riser)
    top.insert(db.CellInstArray(stack.cell.cell_index(), db.Trans(stub.x, stub.y)))
    canvas.box(top, stub.riser, stub.shapes[0][1])
    joint = devices.via_stack(canvas, stub.riser, stub.far)
    top.insert(db.CellInstArray(joint.cell.cell_index(), db.Trans(stub.x, stub.track)))


def draw(kit: Kit, cell: Cell, path: Path) -> Result:
    """Draw cell into path (GDS) with one top cell of the cell's name.

    The circuit is drawn as two halves that are mirror images about x = 0: the first device of every
    matched pair on the left, its partner on the right. The PMOS stand in one row in an n-well with its tie
    along the top, the NMOS in a row below with the substrate tie under it, and a pair's tail in a row
    under that tie. Sources on a row's supply face the tie and join it directly. The capacitors stand over
    the PMOS row where their bottom plate lies above the metal of the risers from above, else in a row
    above the n-well. Between the PMOS and NMOS rows runs a channel of tracks, each only as long as its
    pins' span, and every other terminal bar sends a riser to its net's track. The kit's metal roles name
    the metals, and the risers from above and from below are on different metals, so that the rows never
    cross (metal4 tracks, metal3 from above and metal5 from below on SG13G2). A half's own nets keep a
    wider space from other wires.
    """
    mos = [device for device in cell.devices if isinstance(device, Mos)]
    caps = [device for device in cell.devices if isinstance(device, Cap)]
    if strangers := [device for device in cell.devices if not isinstance(device, Mos | Cap)]:
        raise AbbrixError(f"the placer draws MOS and capacitors only, not {strangers[0]!r}")
    canvas = Canvas(kit)
    bodies = {}
    for kind in ("pmos", "nmos"):
        nets = {device.b for device in mos if device.kind == kind}
        if len(nets) > 1:
            raise AbbrixError(f"the {kind} bodies of {cell.name} are on {len(nets)} nets, {sorted(nets)}; one row ties one")
        bodies[kind] = next(iter(nets), None)
    reached = {net for device in cell.devices for net in _terminals(device).values()}
    if missing := [port for port in cell.ports if port not in reached]:
        raise AbbrixError(f"the ports {missing} of {cell.name} reach no device")
    for gap_steps in range(6):
        try:
            return _draw(canvas if gap_steps == 0 else Canvas(kit), cell, bodies, path, gap_steps)
        except _Crowded as error:
            last = error
    raise AbbrixError(f"{cell.name} could not be routed: {last}")


def _draw(canvas: Canvas, cell: Cell, bodies: dict, path: Path, gap_steps: int) -> Result:
    top = canvas.cell(cell.name)
    plan = _plan(cell, bodies)
    roles = canvas.roles
    pitch = max(devices.wire_pitch(canvas, riser) for riser in (roles.upper, roles.lower))

    units, shared = _units(canvas, plan, cell, bodies, gap_steps * pitch)
    rows = _rows(canvas, plan, units, bodies, gap_steps, pitch)
    routed = _ways(units, bodies, shared)
    tails = rows["tail"].units() if "tail" in rows else []
    _place(rows, plan, units, routed, tails)

    stubs, keys, origins = _stubs(canvas, units, routed)
    lanes, ys = _lanes(canvas, plan, stubs, routed, gap_steps, pitch)
    ties = _stack(canvas, top, rows, units, bodies, tails, ys, pitch)
    _supplies(canvas, top, units, ties)

    _far_ends(canvas, top, units, stubs, keys, origins, lanes, tails)
    _twins(plan, keys)
    for stub in _assign(canvas, plan, stubs):
        _join(canvas, top, stub)

    boxes = _tracks(canvas, top, lanes, stubs)
    _names(canvas, top, cell, units, boxes, ties)

    _write(canvas.layout, top, path)
    box = top.dbbox()
    return Result(path, box.width(), box.height(), box.width() * box.height())


def _units(canvas: Canvas, plan: _Plan, cell: Cell, bodies: dict, extra: int) -> tuple[list[Unit], set]:
    """Every device drawn on its own, or with its partner as one interleaved pair. Also returns the nets that
    the NMOS pairs share with their tail."""
    units = []
    shared = {net for device in cell.devices if device.name in plan.tail for net in (device.d, device.s)}
    _interleave(canvas, plan, cell)
    skipped = {merged[0] for merged in plan.merged.values()}
    for device in cell.devices:
        if device.name in skipped:
            continue
        if isinstance(device, Cap):
            units.append(_cap_unit(canvas, plan, device))
        elif device.name in plan.merged:
            outward = shared if device.kind == "nmos" else set()
            other = cell.device(plan.merged[device.name][0])
            units.append(_pair_unit(canvas, plan, device, other, device.kind, bodies[device.kind], outward))
        elif device.name in plan.tail:
            units.append(_mos_unit(canvas, plan, device, "tail", bodies["nmos"], set(), extra))
        else:
            outward = shared if device.kind == "nmos" and plan.halves[device.name] != CENTRE else set()
            units.append(_mos_unit(canvas, plan, device, device.kind, bodies[device.kind], outward, extra))
    return units, shared


def _rows(canvas: Canvas, plan: _Plan, units: list[Unit], bodies: dict, gap_steps: int, pitch: int) -> dict:
    """The rows that hold any units, with their gaps and the room between their halves."""
    rules, local, bar = canvas.rules, canvas.wire(canvas.roles.local), canvas.wire(canvas.roles.bar)
    gap = canvas.up(max(local.wide_space, bar.wide_space, rules.active_space, rules.poly_space) + gap_steps * pitch)
    axis = 2 * canvas.up(gap // 2 + canvas.up(nm(QUIET)) // 2)
    cap_gap = 2 * canvas.up(max(canvas.wire(canvas.layers.mim_top).space, canvas.wire(canvas.layers.mim_bottom).huge_space,
                                rules.mim_space, rules.mim_top_space) // 2 + gap_steps * pitch)
    by_name = {unit.name: unit for unit in units}
    rows = {}
    bridges = {unit.name for unit in units if _bridge(plan, unit)}
    sides = _ends([unit for unit in units if unit.half == CENTRE and not unit.pair and unit.name not in bridges
                   and unit.row in ("pmos", "nmos", "caps")], set(bodies.values()))
    for name, upside_down in (("caps", False), ("pmos", True), ("nmos", False), ("tail", True)):
        members = [unit for unit in units if unit.row == name]
        left = [unit for unit in members if unit.half == LEFT]
        right = [by_name[plan.partner[unit.name]] for unit in left]
        if name == "tail":
            centre = sorted(members, key=lambda unit: -_width(unit))
            centre = centre[1::2][::-1] + centre[::2]
            rows[name] = _Row(name, upside_down, [], [], ([], []), centre, gap, axis)
        else:
            ends = tuple(sorted((unit for unit in members if sides.get(unit.name) == side), key=lambda unit: unit.name)
                         for side in (LEFT, RIGHT))
            spacing = cap_gap if name == "caps" else gap
            middle = sorted((unit for unit in members if unit.pair or unit.name in bridges), key=lambda unit: (not unit.pair, unit.name))
            reach = {LEFT: 0, RIGHT: 0}
            for index, unit in enumerate(middle):
                if index == 0:
                    reach = {LEFT: _width(unit) // 2, RIGHT: _width(unit) - _width(unit) // 2}
                else:
                    reach[RIGHT if index % 2 else LEFT] += spacing + _width(unit)
            across = 2 * (max(reach.values()) + spacing) if middle else 0
            rows[name] = _Row(name, upside_down, left, right, ends, [], spacing, max(axis, spacing, 2 * canvas.up(across // 2)), middle=middle)
    return {name: row for name, row in rows.items() if row.units()}


def _bridge(plan: _Plan, unit: Unit) -> bool:
    """An unpaired MOS between a net and its twin, such as an equalizer, which stands on the axis."""
    device = unit.device
    return (isinstance(device, Mos) and unit.half == CENTRE and not unit.pair and device.d != device.s
            and plan.twin.get(device.d) == device.s)


def _ways(units: list[Unit], bodies: dict, shared: set) -> set:
    """How every terminal is joined: straight onto its row's tie, down to the tail, or through the channel.
    Returns the nets that take a track."""
    rail = {"pmos": bodies["pmos"], "nmos": bodies["nmos"], "tail": bodies["nmos"], "caps": None}
    for unit in units:
        for slot, net in unit.nets.items():
            if slot in unit.outer and net == rail[unit.row]:
                unit.ways[slot] = "rail"
            elif slot in unit.outer and net in shared and unit.row == "nmos":
                unit.ways[slot] = "tail"
            else:
                unit.ways[slot] = "track"
    count = {}
    for unit in units:
        for slot, way in unit.ways.items():
            count[unit.nets[slot], way] = count.get((unit.nets[slot], way), 0) + 1
    for net, way in count:
        if way == "tail" and [unit.row for unit in units for slot, other in unit.nets.items()
                              if other == net and unit.ways[slot] == "track"] != ["tail"]:
            raise AbbrixError(f"the placer joins {net} from the pair to its tail only, and {net} reaches other terminals")
    for unit in units:
        for slot, way in unit.ways.items():
            if way == "track" and unit.nets[slot] in rail.values():
                raise AbbrixError(f"the placer joins {unit.nets[slot]} only through sources next to its tie, "
                                  f"and {unit.name} has its {TERMINALS.get(slot if isinstance(slot, str) else slot[0], 'diffusion')} on it")
    return {net for (net, way), number in count.items() if way == "track" and number > 1}


def _place(rows: dict, plan: _Plan, units: list[Unit], routed: set, tails: list[Unit]) -> None:
    for row in rows.values():
        _place_row(row)
    reaching = {unit.name for unit in units if "tail" in unit.ways.values()}
    flat = [row for row in rows.values() if not row.centre]
    _arrange(flat, _Estimate(flat, plan, routed, tails, reaching))
    for row in rows.values():
        _place_row(row)


def _stubs(canvas: Canvas, units: list[Unit], routed: set) -> tuple[list[Stub], dict, list]:
    """A stub for every terminal that takes a track, without its far end yet. Also returns the stubs by unit
    name and slot, and each with its unit and bar."""
    stubs, keys, origins = [], {}, []
    for unit in units:
        riser = canvas.roles.upper if unit.row in ("pmos", "caps") else canvas.roles.lower
        for terminal in unit.drawn.terminals:
            net = unit.nets[terminal.slot]
            if net not in routed or unit.ways[terminal.slot] != "track":
                continue
            bar = unit.box(terminal.box)
            low, high = _range(canvas, terminal.metal, riser, bar)
            stub = Stub(unit.device, net, terminal.metal, bar, low, high, 0, riser, canvas.roles.track)
            stubs.append(stub)
            keys[unit.name, terminal.slot] = stub
            origins.append((stub, unit, terminal.box))
    return stubs, keys, origins


def _lanes(canvas: Canvas, plan: _Plan, stubs: list[Stub], routed: set, gap_steps: int, pitch: int) -> tuple[dict, list[int]]:
    """The tracks: the span that their stubs reach, and their levels. Returns the lanes by net and the y of every level."""
    roles = canvas.roles
    lanes = {}
    for net in sorted(routed):
        mine = [stub for stub in stubs if stub.net == net]
        least, most = min(stub.high for stub in mine), max(stub.low for stub in mine)
        if least > most:
            least = most = canvas.down((least + most) // 2)
        margin = canvas.up(nm(QUIET)) + 2 * (1 + gap_steps) * pitch
        lanes[net] = Lane(net, least - margin, most + margin, plan.sided(net))
        for riser in (roles.upper, roles.lower):
            _aim(canvas, [stub for stub in mine if stub.riser == riser], least, most)
    scores = {}
    for net in lanes:
        mine = [stub for stub in stubs if stub.net == net]
        upper = len({stub.target for stub in mine if stub.riser == roles.upper})
        lower = len({stub.target for stub in mine if stub.riser == roles.lower})
        scores[net] = (upper - lower) * (len(mine) if plan.sided(net) else 1)
    return lanes, _levels(canvas, list(lanes.values()), scores)


def _stack(canvas: Canvas, top: db.Cell, rows: dict, units: list[Unit], bodies: dict, tails: list[Unit],
           ys: list[int], pitch: int) -> list[_Tie]:
    """The rows above and below the channel, their ties, the tail and the capacitors. Returns the ties."""
    roles = canvas.roles
    track = devices.bar_height(canvas, roles.track)
    channel_top = track - track // 2
    channel_bottom = (ys[-1] if ys else 0) - track // 2
    clearance = canvas.up(max(canvas.wire(roles.track).wide_space,
                              *(_pad_reach(canvas, riser) for riser in (roles.upper, roles.lower))) + pitch)
    ties = []
    if "pmos" in rows:
        members = rows["pmos"].units()
        _shift(members, channel_top + clearance - _outline(members).bottom)
        ties.append(_tie_above(canvas, top, members, bodies["pmos"]))
    if "nmos" in rows:
        members = rows["nmos"].units()
        _shift(members, channel_bottom - clearance - _outline(members).top)
        ptap = _tie_below(canvas, top, members + tails, bodies["nmos"])
        ties.append(ptap)
        if tails:
            _under(canvas, tails, ptap)
    if "caps" in rows:
        members = rows["caps"].units()
        if "pmos" in rows and _number(canvas.layers.mim_bottom) > _number(roles.upper):
            floor = _outline(rows["pmos"].units()).bottom
        else:
            floor = max([tie.footprint.top for tie in ties] + [_outline(rows["pmos"].units()).top if "pmos" in rows else channel_top])
            floor += clearance
        _shift(members, floor - _outline(members).bottom)
    for unit in units:
        top.insert(db.CellInstArray(unit.drawn.cell.cell_index(), unit.trans))
    return ties


def _supplies(canvas: Canvas, top: db.Cell, units: list[Unit], ties: list[_Tie]) -> None:
    """Supply bars straight onto the ties."""
    for tie in ties:
        for unit in units:
            if unit.row not in tie.rows:
                continue
            for terminal in unit.drawn.terminals:
                if unit.ways[terminal.slot] == "rail" and unit.nets[terminal.slot] == tie.net:
                    bar = unit.box(terminal.box)
                    supply = db.Box(bar.left, min(bar.bottom, tie.bar.bottom), bar.right, max(bar.top, tie.bar.top))
                    canvas.box(top, canvas.roles.bar, supply)


def _far_ends(canvas: Canvas, top: db.Cell, units: list[Unit], stubs: list[Stub], keys: dict, origins: list,
              lanes: dict, tails: list[Unit]) -> None:
    """The far ends of the stubs on their tracks, and new stubs from the pair's outer diffusions to the tail's bars."""
    for stub, unit, box in origins:
        stub.bar = unit.box(box)
        stub.track = lanes[stub.net].y
    for unit in units:
        for terminal in unit.drawn.terminals:
            if unit.ways[terminal.slot] == "tail":
                stubs.append(_to_tail(canvas, top, unit, unit.nets[terminal.slot], unit.box(terminal.box), tails))
                keys[unit.name, terminal.slot] = stubs[-1]


def _twins(plan: _Plan, keys: dict) -> None:
    """Pair each stub with its mirror image on the other half, where its bar is exactly mirrored."""
    for (name, slot), stub in keys.items():
        if name in plan.merged:
            other = keys.get((name, (slot[0], 2))) if slot in (("d", 1), ("g", 1)) else None
            mirrored = other and (other.bar.left, other.bar.right) == (-stub.bar.right, -stub.bar.left)
        else:
            other = keys.get((plan.partner.get(name), slot)) if plan.halves[name] == LEFT else None
            mirrored = other and other.bar == db.Trans(db.Trans.M90) * stub.bar
        if mirrored:
            stub.twin, other.twin = other, stub


def _tracks(canvas: Canvas, top: db.Cell, lanes: dict, stubs: list[Stub]) -> dict:
    """The tracks, which must keep clear of the others on their level however far their stubs strayed.
    Returns their boxes by net."""
    metal = canvas.roles.track
    track = devices.bar_height(canvas, metal)
    joints = {}
    for stub in stubs:
        if stub.far == metal:
            joints.setdefault(stub.net, []).append(stub.x)
    end = canvas.up(max(cut.size // 2 + max(cut.above_end, cut.below_end)
                        for cut in (canvas.cut(canvas.via_between(*sorted((riser, metal))))
                                    for riser in (canvas.roles.upper, canvas.roles.lower))))
    least = canvas.up(nm(1.0))
    boxes = {}
    for net, lane in lanes.items():
        xs = joints[net]
        y = lane.y - track // 2
        boxes[net] = db.Box(min(xs) - end, y, max(max(xs) + end, min(xs) - end + least), y + track)
    for one, other in itertools.combinations(lanes.values(), 2):
        if one.level == other.level and _needs(canvas, metal, boxes[one.net], boxes[other.net], one.quiet or other.quiet):
            raise _Crowded(f"the tracks of {one.net} and {other.net} run into each other")
    for box in boxes.values():
        canvas.box(top, metal, box)
    return boxes


def _names(canvas: Canvas, top: db.Cell, cell: Cell, units: list[Unit], boxes: dict, ties: list[_Tie]) -> None:
    """Every port and probe named once: on its track, else its tie, else a terminal bar."""
    named = set()
    for net, box in boxes.items():
        _name_net(canvas, top, cell, canvas.roles.track, net, box, named)
    for tie in ties:
        _name_net(canvas, top, cell, canvas.roles.bar, tie.net, tie.bar, named)
    for unit in units:
        for terminal in unit.drawn.terminals:
            net = unit.nets[terminal.slot]
            if net not in named:
                _name_net(canvas, top, cell, terminal.metal, net, unit.box(terminal.box), named)
    if unnamed := [net for net in (*cell.ports, *cell.probes) if net not in named]:
        raise AbbrixError(f"the nets {unnamed} of {cell.name} reach no terminal that can take their name")


def _name_net(canvas: Canvas, top: db.Cell, cell: Cell, metal: str, net: str, box: db.Box, named: set) -> None:
    if net in named or net not in (*cell.ports, *cell.probes):
        return
    if net in cell.ports:
        size = min(box.width(), canvas.up(nm(1.0)))
        canvas.label(top, metal, net, db.Box(box.left, box.bottom, box.left + size, box.top), pin=True)
    else:
        canvas.label(top, metal, net, box, pin=False)
    named.add(net)


def _to_tail(canvas: Canvas, top: db.Cell, unit: Unit, net: str, bar: db.Box, tails: list[Unit]) -> Stub:
    """A riser from a pair's outer bar down to its tail's bar of the same net, the tail's bar drawn longer
    when the two do not overlap."""
    targets = [tail.box(terminal.box) for tail in tails for terminal in tail.drawn.terminals
               if tail.nets[terminal.slot] == net and terminal.slot not in tail.outer]
    if not targets:
        raise AbbrixError(f"{unit.name} faces its tail with {net}, which no tail terminal carries")
    target = min(targets, key=lambda box: abs(box.center().x - bar.center().x))
    roles = canvas.roles
    low, high = _range(canvas, roles.bar, roles.upper, bar)
    reach_low, reach_high = _range(canvas, roles.bar, roles.upper, target)
    if reach_high < low or reach_low > high:
        extra = db.Box(min(target.left, bar.left), target.bottom, max(target.right, bar.right), target.top)
        canvas.box(top, roles.bar, extra)
        target = extra
    else:
        low, high = max(low, reach_low), min(high, reach_high)
    return Stub(unit.device, net, roles.bar, bar, low, high, target.center().y, roles.upper, roles.bar,
                target=(low + high) // 2)


def _number(metal: str) -> int:
    return int(metal.removeprefix("metal"))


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


@dataclass
class _Tie:
    net: str
    bar: db.Box
    footprint: db.Box
    rows: tuple


def _tie_above(canvas: Canvas, top: db.Cell, units: list[Unit], net: str) -> _Tie:
    """The PMOS row's well tie along its top, with the n-well and the p-implant that the row needs."""
    rules = canvas.rules
    clear = max(canvas.wire(canvas.roles.local).wide_space, canvas.wire(canvas.roles.bar).wide_space, rules.active_space)
    outline, active = _outline(units), _outline(units, "active")
    tie = devices.tie(canvas, "ntap", (outline.width()) / 1000)
    implant = active.enlarged(max(rules.pplus_active_enclosure, rules.pplus_gate_enclosure)) + _outline(units, "poly")
    canvas.box(top, "pplus", implant)
    bottom = canvas.up(max(outline.top + clear, implant.top + max(rules.pplus_nactive_space, rules.pplus_ncontact_space)))
    place = db.Trans(outline.left, bottom)
    tie_active = place * tie.active
    canvas.box(top, "nwell", active.enlarged(rules.nwell_pactive_enclosure) + tie_active.enlarged(rules.nwell_tap_enclosure))
    _reach(rules, "ntap", tie_active.bottom - active.bottom)
    top.insert(db.CellInstArray(tie.cell.cell_index(), place))
    return _Tie(net, place * tie.terminals[0].box, place * tie.footprint, ("pmos",))


def _tie_below(canvas: Canvas, top: db.Cell, units: list[Unit], net: str) -> _Tie:
    """The substrate tie under the NMOS row, as long as the NMOS and the tail rows."""
    rules = canvas.rules
    clear = max(canvas.wire(canvas.roles.local).wide_space, canvas.wire(canvas.roles.bar).wide_space, rules.active_space)
    above = [unit for unit in units if unit.row != "tail"] or units
    outline, active = _outline(above), _outline(above, "active")
    span = _outline(units)
    tie = devices.tie(canvas, "ptap", span.width() / 1000)
    implant = db.Region(tie.cell.begin_shapes_rec(canvas.index("pplus"))).bbox()
    dy = canvas.down(min(outline.bottom - clear - tie.footprint.top,
                         active.bottom - max(rules.pplus_gate_space, rules.pplus_nactive_space) - implant.top))
    place = db.Trans(span.left, dy)
    _reach(rules, "ptap", active.top - (place * tie.active).top)
    top.insert(db.CellInstArray(tie.cell.cell_index(), place))
    return _Tie(net, place * tie.terminals[0].box, place * tie.footprint, ("nmos", "tail"))


def _under(canvas: Canvas, tails: list[Unit], tie: _Tie) -> None:
    """The tail row under the substrate tie, its supply side up."""
    rules = canvas.rules
    clear = max(canvas.wire(canvas.roles.local).wide_space, canvas.wire(canvas.roles.bar).wide_space, rules.active_space)
    outline, active = _outline(tails), _outline(tails, "active")
    implant_bottom = tie.footprint.bottom - max(rules.pplus_tap_enclosure, rules.pplus_contact_enclosure - rules.contact_active_enclosure)
    dy = canvas.down(min(tie.footprint.bottom - clear - outline.top,
                         implant_bottom - max(rules.pplus_gate_space, rules.pplus_nactive_space) - active.top))
    _shift(tails, dy)
    _reach(rules, "ptap", tie.footprint.bottom - _outline(tails, "active").bottom)


def _reach(rules, kind: str, reach: int) -> None:
    if reach > rules.tap_reach:
        raise AbbrixError(f"a {kind} tie reaches {reach / 1000} um of diffusion, more than the kit's {rules.tap_reach / 1000} um")


def _write(layout: db.Layout, top: db.Cell, path: Path) -> None:
    """Write the top cell and what it holds, without the cells that were drawn only to measure via stacks."""
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(spare), options)
    spare.replace(path)
