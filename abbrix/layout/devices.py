"""Device cells: MOS finger strips, MIM capacitors, well and substrate ties, via stacks."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import klayout.db as db

from .. import AbbrixError
from .canvas import Canvas, nm


@dataclass(frozen=True)
class Terminal:
    """A bar that spans the device's footprint, so that a via can land anywhere along it."""
    slot: object        # ("d", n) diffusion, "g" gate, "top" or "bottom" plate
    metal: str
    box: db.Box


@dataclass(frozen=True)
class Drawn:
    cell: db.Cell
    terminals: tuple[Terminal, ...]
    footprint: db.Box   # everything drawn, with room for one via stack per terminal along the bars
    active: db.Box | None = None
    poly: db.Box | None = None


def _name(number: int) -> str:
    return f"{number / 1000:g}".replace(".", "p").replace("-", "m")


def bar_height(canvas: Canvas, metal: str) -> int:
    number = int(metal.removeprefix("metal"))
    below, above = canvas.cut(f"via{number - 1}"), canvas.cut(f"via{number}")
    return canvas.up(max(canvas.wire(metal).width, below.size + 2 * below.above, above.size + 2 * above.below))


def wire_width(canvas: Canvas, metal: str) -> int:
    """The width of a riser on metal, which ends in vias to the metals towards the bars and the tracks."""
    number, track = int(metal.removeprefix("metal")), int(canvas.roles.track.removeprefix("metal"))
    cuts = [(canvas.cut(f"via{number - 1}"), "above")] + ([(canvas.cut(f"via{number}"), "below")] if number < track else [])
    return canvas.up(max([canvas.wire(metal).width] + [cut.size + 2 * getattr(cut, side) for cut, side in cuts]))


def wire_pitch(canvas: Canvas, metal: str) -> int:
    wire = canvas.wire(metal)
    return canvas.up(wire_width(canvas, metal) + max(wire.space, wire.wide_space))


def via_above(metal: str) -> str:
    return f"via{int(metal.removeprefix('metal'))}"


def _bars_room(canvas: Canvas, count: int) -> int:
    """The least bar length that takes count vias side by side, at the pitch of the wires that leave them."""
    via = canvas.cut(via_above(canvas.roles.bar))
    pitch = max(wire_pitch(canvas, metal) for metal in (canvas.roles.upper, canvas.roles.lower))
    return (count - 1) * pitch + via.size + 2 * via.below_end


def _widen(canvas: Canvas, box: db.Box, width: int) -> db.Box:
    if box.width() >= width:
        return box
    extra = canvas.up((width - box.width() + 1) // 2)
    return db.Box(box.left - extra, box.bottom, box.right + extra, box.top)


def _column(canvas: Canvas, cell: db.Cell, left: int, bottom: int, top: int, pitch: int) -> list[db.Box]:
    """Contacts of size at left, from bottom to top (their outer edges), centred in the span."""
    contact = canvas.cut("contact")
    count = max(1, (top - bottom - contact.size) // pitch + 1)
    start = canvas.down(bottom + (top - bottom - contact.size - (count - 1) * pitch) // 2)
    return [canvas.box(cell, "contact", db.Box(left, y, left + contact.size, y + contact.size))
            for y in range(start, start + count * pitch, pitch)]


def _row(canvas: Canvas, cell: db.Cell, layer: str, size: int, left: int, right: int, bottom: int, pitch: int) -> None:
    """Cuts of size in a row from left to right, centred in the span."""
    count = max(1, (right - left - size) // pitch + 1)
    start = canvas.down(left + (right - left - size - (count - 1) * pitch) // 2)
    for x in range(start, start + count * pitch, pitch):
        canvas.box(cell, layer, db.Box(x, bottom, x + size, bottom + size))


def _centred(canvas: Canvas, outer: int, inner: int) -> int:
    return canvas.down((outer - inner) // 2)


def mos(canvas: Canvas, kind: str, width: float, length: float, fingers: tuple[tuple[int, int], ...],
        below: tuple[int, ...] = (), spread: float = 0.0, least: float = 0.0, short: tuple[int, ...] = (),
        split: bool = False, apart: float = 0.0) -> Drawn:
    """A row of gates over one active island, from x = 0, the active from y = 0 to width.

    fingers holds one (left, right) pair of diffusion slots per gate, and every finger starts on the slot
    that the one before it ended on. The slots in below get their bars under the active, the others above
    it, each side in slot order away from the active, and the gate bar lies above the upper bars. Bars of
    different nets stand spread um apart at least, the gate bar apart um from the others, and all are least
    um long at least. The contacts of the slots in short cover only the half of the finger next to their bar. A split device has one finger and both
    bars above it at one height, each on its own side of the gate, so that it is its own mirror image.
    """
    key = ("mos", kind, width, length, fingers, below, spread, least, short, split, apart)
    if key in canvas.cells:
        return canvas.cells[key]
    if kind not in ("nmos", "pmos"):
        raise AbbrixError(f"unknown MOS kind {kind}")
    if not fingers:
        raise AbbrixError("a MOS needs one finger at least")
    if any(left != right for (_, left), (right, _) in zip(fingers, fingers[1:])):
        raise AbbrixError(f"the fingers {fingers} do not share their diffusions")
    if split and (len(fingers) != 1 or below or fingers[0][0] == fingers[0][1]):
        raise AbbrixError(f"a split {kind} has one finger between two diffusions and no bars below, not {fingers}")
    rules, roles, contact = canvas.rules, canvas.roles, canvas.cut("contact")
    local, bar_metal = roles.local, roles.bar
    via_layer = canvas.via_between(local, bar_metal)
    via, local_wire, bar_wire = canvas.cut(via_layer), canvas.wire(local), canvas.wire(bar_metal)
    finger, gate = nm(width), nm(length)
    if finger % canvas.grid or gate % canvas.grid:
        raise AbbrixError(f"a {kind} finger of {width} x {length} um is off the {canvas.kit.grid} um grid")
    if gate < rules.poly_width:
        raise AbbrixError(f"a {kind} of l = {length} um is shorter than the kit's {rules.poly_width / 1000} um")
    narrowest = max(rules.active_width, contact.size + 2 * rules.contact_active_enclosure)
    if finger < narrowest:
        raise AbbrixError(f"a {kind} finger of {width} um is too narrow for a contact; it must be {narrowest / 1000} um at least")
    slots = sorted({slot for pair in fingers for slot in pair})
    name = (f"{kind}_w{_name(finger)}_l{_name(gate)}_" + "".join(f"{left}{right}" for left, right in fingers)
            + (f"_b{''.join(map(str, below))}" if below else "") + (f"_s{_name(nm(spread))}" if spread else "")
            + (f"_r{_name(nm(least))}" if least else "") + (f"_h{''.join(map(str, short))}" if short else "")
            + ("_p" if split else "") + (f"_a{_name(nm(apart))}" if apart else ""))
    cell = canvas.cell(name)

    # fingers along x
    end = max(rules.active_extension, rules.contact_active_enclosure + contact.size + rules.contact_gate_space)
    inner = contact.size + 2 * rules.contact_gate_space
    columns = [(fingers[0][0], end - rules.contact_gate_space - contact.size)]
    gates, x = [], end
    for index, (_, right) in enumerate(fingers):
        gates.append(x)
        x += gate
        columns.append((right, x + rules.contact_gate_space))
        x += inner if index < len(fingers) - 1 else end
    canvas.box(cell, "active", db.Box(0, 0, x, finger))
    contact_pitch = contact.size + contact.space
    inside = (rules.contact_active_enclosure, finger - rules.contact_active_enclosure)
    half_way = canvas.down(finger // 2)
    reach = {slot: inside for slot in slots}
    for slot in short:
        if slot in below:
            reach[slot] = (inside[0], max(half_way, inside[0] + contact.size))
        else:
            reach[slot] = (min(half_way, inside[1] - contact.size), inside[1])
    contacts = [_column(canvas, cell, left, *reach[slot], contact_pitch) for slot, left in columns]
    highest = max(box.top for column in contacts for box in column) + contact.above_end

    # bars above and below the active, each fed by local columns that end in a via pad
    bar = bar_height(canvas, bar_metal)
    gap = canvas.up(max(bar_wire.space, bar_wire.wide_space, nm(spread)))
    upper = [slot for slot in slots if slot not in below]
    lower = [slot for slot in slots if slot in below]
    bars = {slot: finger + via.space + (0 if split else index) * (bar + gap) for index, slot in enumerate(upper)}
    bars |= {slot: -via.space - bar - index * (bar + gap) for index, slot in enumerate(lower)}
    strip = canvas.up(max(contact.size + 2 * contact.above, local_wire.width))
    pad = (canvas.up(via.size + 2 * via.below), canvas.up(via.size + 2 * via.below_end))
    tops, vias = [], {}
    for (slot, left), column in zip(columns, contacts):
        lowest = min(box.bottom for box in column) - contact.above_end
        topmost = max(box.top for box in column) + contact.above_end
        middle = left + contact.size // 2
        via_bottom = bars[slot] + _centred(canvas, bar, via.size)
        via_left = canvas.down(middle - via.size // 2)
        vias[slot] = via_left
        canvas.box(cell, via_layer, db.Box(via_left, via_bottom, via_left + via.size, via_bottom + via.size))
        pad_box = db.Box(via_left - (pad[0] - via.size) // 2, via_bottom - via.below_end,
                         via_left - (pad[0] - via.size) // 2 + pad[0], via_bottom - via.below_end + pad[1])
        canvas.box(cell, local, pad_box)
        left_edge = canvas.down(middle - strip // 2)
        if slot in below:
            canvas.box(cell, local, db.Box(left_edge, pad_box.bottom, left_edge + strip, topmost))
        else:
            canvas.box(cell, local, db.Box(left_edge, lowest, left_edge + strip, pad_box.top))
            tops.append(pad_box.top)

    # gate bar above the upper bars: poly with contacts under the local metal, and a bar over that
    poly_bar = contact.size + 2 * rules.contact_poly_enclosure
    metal_bar = canvas.up(max(contact.size + 2 * contact.above, via.size + 2 * via.below, local_wire.width))
    halves = {"poly": canvas.down(poly_bar // 2), local: canvas.down(metal_bar // 2), bar_metal: canvas.down(bar // 2)}
    poly_floor = max(rules.poly_active_space, rules.poly_contact_active_space - rules.contact_poly_enclosure)
    middle = canvas.up(max(
        max(tops, default=highest) + local_wire.wide_space + halves[local],
        max([bars[slot] + bar for slot in upper], default=finger) + max(gap, nm(apart)) + halves[bar_metal],
        finger + max(poly_floor, rules.poly_endcap + rules.poly_space) + halves["poly"],
    ))
    span = _widen(canvas, db.Box(min(gates), 0, max(gates) + gate, 1), poly_bar)
    poly_bottom = middle - halves["poly"]
    poly = canvas.box(cell, "poly", db.Box(span.left, poly_bottom, span.right, poly_bottom + poly_bar))
    _row(canvas, cell, "contact", contact.size, span.left + rules.contact_poly_enclosure,
         span.right - rules.contact_poly_enclosure, poly_bottom + rules.contact_poly_enclosure, contact_pitch)
    for left in gates:
        canvas.box(cell, "poly", db.Box(left, -rules.poly_endcap, left + gate, poly.top))

    # bars across the footprint
    footprint = _widen(canvas, db.Box(0, 0, x, finger), max(_bars_room(canvas, len(slots) + 1), canvas.up(nm(least))))
    ends = {slot: (footprint.left, footprint.right) for slot in slots}
    if split:
        first, second = fingers[0]
        ends = {first: (footprint.left, vias[first] + via.size + via.above_end),
                second: (vias[second] - via.above_end, footprint.right)}
        if ends[second][0] - ends[first][1] < bar_wire.space:
            raise AbbrixError(f"the gate of a split {kind} of l = {length} um is too short to part its bars")
    found = [Terminal(("d", slot), bar_metal,
                      canvas.box(cell, bar_metal, db.Box(ends[slot][0], bars[slot], ends[slot][1], bars[slot] + bar)))
             for slot in slots]
    canvas.box(cell, local, db.Box(footprint.left, middle - halves[local], footprint.right, middle - halves[local] + metal_bar))
    strap_bottom = middle - halves[bar_metal]
    strap = canvas.box(cell, bar_metal, db.Box(footprint.left, strap_bottom, footprint.right, strap_bottom + bar))
    _row(canvas, cell, via_layer, via.size, span.left, span.right, middle - canvas.down(via.size // 2), via.size + via.space)
    found.append(Terminal("g", bar_metal, strap))
    drawn = Drawn(cell, tuple(found), footprint + cell.bbox(), active=db.Box(0, 0, x, finger),
                  poly=cell.bbox_per_layer(canvas.index("poly")))
    canvas.cells[key] = drawn
    return drawn


def tie(canvas: Canvas, kind: str, length: float) -> Drawn:
    """A strip of substrate tie (ptap) or well tie (ntap) from x = 0 to length, its active from y = 0 up.

    Contacts run along the whole strip, so that no part of it is farther than the kit allows from one.
    Its bar is the terminal.
    """
    key = ("tie", kind, length)
    if key in canvas.cells:
        return canvas.cells[key]
    if kind not in ("ptap", "ntap"):
        raise AbbrixError(f"unknown tie {kind}")
    rules, roles, contact = canvas.rules, canvas.roles, canvas.cut("contact")
    via_layer = canvas.via_between(roles.local, roles.bar)
    via = canvas.cut(via_layer)
    span = nm(length)
    cell = canvas.cell(f"{kind}_{_name(span)}")
    height = max(rules.active_width, contact.size + 2 * rules.contact_active_enclosure)
    canvas.box(cell, "active", db.Box(0, 0, span, height))
    pitch = contact.size + contact.space
    if pitch > rules.tap_contact_reach:
        raise AbbrixError("the kit's contact pitch is longer than its tie reach")
    _row(canvas, cell, "contact", contact.size, rules.contact_active_enclosure, span - rules.contact_active_enclosure,
         rules.contact_active_enclosure, pitch)
    strip = canvas.up(max(height, via.size + 2 * via.below))
    canvas.box(cell, roles.local, db.Box(0, 0, span, strip))
    bar = bar_height(canvas, roles.bar)
    bottom = _centred(canvas, strip, bar)
    box = canvas.box(cell, roles.bar, db.Box(0, bottom, span, bottom + bar))
    _row(canvas, cell, via_layer, via.size, via.below_end, span - via.below_end, bottom + _centred(canvas, bar, via.size),
         via.size + via.space)
    if kind == "ptap":
        grow = max(rules.pplus_tap_enclosure, rules.pplus_contact_enclosure - rules.contact_active_enclosure)
        canvas.box(cell, "pplus", db.Box(-grow, -grow, span + grow, height + grow))
    drawn = Drawn(cell, (Terminal("tie", roles.bar, box),), db.Box(0, 0, span, max(height, strip)), active=db.Box(0, 0, span, height))
    canvas.cells[key] = drawn
    return drawn


def mim(canvas: Canvas, width: float, length: float) -> Drawn:
    """A MIM capacitor of width x length um, the MIM from (0, 0).

    Both plates come out below the capacitor: the bottom plate as its own margin, the top plate as a strap
    of top metal down to an island of bottom-plate metal past the margin. The top metal covers only the
    corner where its vias sit, because every um of its edge over the bottom plate is wiring capacitance on
    the top plate's net.
    """
    key = ("mim", width, length)
    if key in canvas.cells:
        return canvas.cells[key]
    rules, layers = canvas.rules, canvas.layers
    bottom_metal, top_metal = layers.mim_bottom, layers.mim_top
    down = canvas.cut(canvas.via_between(bottom_metal, top_metal))
    via = rules.mim_via
    w, l = nm(width), nm(length)
    if w % canvas.grid or l % canvas.grid:
        raise AbbrixError(f"a capacitor of {width} x {length} um is off the {canvas.kit.grid} um grid")
    least, most = rules.mim_area
    if min(w, l) < rules.mim_width or not least <= w * l <= most:
        raise AbbrixError(f"a capacitor of {width} x {length} um is outside the kit's MIM sizes "
                          f"({rules.mim_width / 1000} um wide, {least / 1e6} to {most / 1e6} um2)")
    cell = canvas.cell(f"mim_{_name(w)}x{_name(l)}")
    canvas.box(cell, "mim", db.Box(0, 0, w, l))
    margin = rules.mim_bottom_enclosure
    plate = canvas.box(cell, bottom_metal, db.Box(-margin, -margin, w + margin, l + margin))

    # two top plate vias up the left edge where the MIM is long enough, else one
    upper, lower = canvas.wire(top_metal), canvas.wire(bottom_metal)
    strap_width = canvas.up(max(upper.width, down.size + 2 * down.above, via.size + 2 * via.above))
    pitch = via.size + via.space
    room = [(side - 2 * via.below - via.size) // pitch + 1 for side in (w, l)]
    if min(room) < 1:
        raise AbbrixError(f"a capacitor of {width} x {length} um takes no via to its top plate")
    left = via.below
    bottoms = [via.below + index * pitch for index in range(min(room[1], 2))]
    for bottom in bottoms:
        canvas.box(cell, "mim_via", db.Box(left, bottom, left + via.size, bottom + via.size))
    top = db.Box(left - via.above, bottoms[0] - via.above, left - via.above + strap_width,
                 max(bottoms[-1] + via.size + via.above, bottoms[0] - via.above + upper.width))

    # top plate strap down to its island
    island_height = canvas.up(max(lower.width, down.size + 2 * down.below))
    gap = max(lower.space, lower.wide_space, lower.huge_space)
    island = db.Box(top.left, plate.bottom - gap - island_height, top.left + strap_width, plate.bottom - gap)
    canvas.box(cell, bottom_metal, island)
    via_left = island.left + _centred(canvas, strap_width, down.size)
    via_bottom = island.bottom + _centred(canvas, island_height, down.size)
    canvas.box(cell, canvas.via_between(bottom_metal, top_metal), db.Box(via_left, via_bottom, via_left + down.size, via_bottom + down.size))
    strap = canvas.box(cell, top_metal, db.Box(island.left, min(island.bottom, via_bottom - down.above), island.right, top.top))

    margin_bar = db.Box(plate.left, plate.bottom, plate.right, 0)
    footprint = db.Box(plate.left, strap.bottom, plate.right, plate.top) + strap
    drawn = Drawn(cell, (Terminal("top", bottom_metal, island), Terminal("bottom", bottom_metal, margin_bar)), footprint)
    canvas.cells[key] = drawn
    return drawn


def via_stack(canvas: Canvas, lower: str, upper: str) -> Drawn:
    """Vias from lower to upper metal centred on (0, 0), with pads on the metals between.

    The pads are as narrow as the vias allow and long in y, so that stacks side by side keep the pitch of
    the vertical wires that leave them.
    """
    first, last = sorted((int(lower.removeprefix("metal")), int(upper.removeprefix("metal"))))
    key = ("stack", first, last)
    if key in canvas.cells:
        return canvas.cells[key]
    cell = canvas.cell(f"stack_m{first}_m{last}")
    outline = db.Box()
    for number in range(first, last):
        cut = canvas.cut(f"via{number}")
        half = canvas.down(cut.size // 2)
        outline += canvas.box(cell, f"via{number}", db.Box(-half, -half, cut.size - half, cut.size - half))
    for number in range(first + 1, last):
        below, above, wire = canvas.cut(f"via{number - 1}"), canvas.cut(f"via{number}"), canvas.wire(f"metal{number}")
        width = max(below.size + 2 * below.above, above.size + 2 * above.below, wire.width)
        height = max(below.size + 2 * below.above_end, above.size + 2 * above.below_end, -(-wire.area // width))
        width, height = (canvas.up(-(-side // 2)) for side in (width, height))
        outline += canvas.box(cell, f"metal{number}", db.Box(-width, -height, width, height))
    drawn = Drawn(cell, (), outline)
    canvas.cells[key] = drawn
    return drawn




def interleave(canvas: Canvas, count: int, length: float) -> tuple[tuple[int, ...], int] | None:
    """Owners (0 or 1) of the fingers of one half of a common-centroid pair, from the axis outwards, and the
    distance of the innermost gates from the axis, or None when no order puts both centroids on the axis.

    The fingers pair up around shared drains from the axis outwards, and the other half is the mirror image
    with the owners swapped. Both centroids then lie on the axis only for some orders and some widths of
    the middle source, of which the narrowest is taken.
    """
    rules, contact = canvas.rules, canvas.cut("contact")
    gate = nm(length)
    inner = contact.size + 2 * rules.contact_gate_space
    pitch = gate + inner
    groups = [min(2, count - start) for start in range(0, count, 2)]
    best = None
    for choice in itertools.product((0, 1), repeat=len(groups)):
        owners = tuple(owner for owner, size in zip(choice, groups) for _ in range(size))
        first = [index for index, owner in enumerate(owners) if owner == 0]
        second = [index for index, owner in enumerate(owners) if owner == 1]
        surplus, fewer = 2 * pitch * (sum(first) - sum(second)), len(second) - len(first)
        if fewer == 0:
            if surplus:
                continue
            edge = canvas.up(inner // 2)
        else:
            if surplus % fewer or (surplus // fewer - gate) % (2 * canvas.grid):
                continue
            edge = (surplus // fewer - gate) // 2
            if 2 * edge < inner:
                continue
        if best is None or (edge, owners) < (best[1], best[0]):
            best = (owners, edge)
    return best



def _head_reach(canvas: Canvas) -> int:
    """How far a gate head reaches past the inner edge of its group's innermost finger."""
    return 2 * canvas.rules.contact_gate_space + canvas.cut("contact").size - canvas.rules.poly_space



def pair(canvas: Canvas, kind: str, width: float, length: float, owners: tuple[int, ...], edge: int, spread: float = 0.0) -> Drawn:
    """Two devices on one active island about (0, width / 2), interleaved so that their gate centroids meet there.

    owners gives the device (0 or 1) of every finger left of the axis from the axis outwards, and the right
    half is its mirror image with the devices swapped. edge is the distance of the innermost gates from the
    axis. The first device takes its gates out above the active and its drains below it, the second the
    other way round, and the cell turned by 180 degrees is itself with the devices swapped. The fingers
    around a drain share a strip of poly past the active's edge, whose head past the inner finger takes the
    gate contact. The gate bar lies next to the heads and the other device's drain bar beyond it, so that
    no drain column passes the poly and the gate contacts of its own device. The common source runs on a
    bar across the middle of the active. The slots are ("d", 0) for the source, ("d", n) and ("g", n) for the drain and
    gate of device n - 1.
    """
    key = ("pair", kind, width, length, owners, edge, spread)
    if key in canvas.cells:
        return canvas.cells[key]
    if kind not in ("nmos", "pmos"):
        raise AbbrixError(f"unknown MOS kind {kind}")
    count = len(owners)
    if any(owners[index] != owners[index + 1] for index in range(0, count - 1, 2)):
        raise AbbrixError(f"the fingers {owners} do not pair up around their drains")
    rules, roles, contact = canvas.rules, canvas.roles, canvas.cut("contact")
    local, bar_metal = roles.local, roles.bar
    via_layer = canvas.via_between(local, bar_metal)
    via, local_wire, bar_wire = canvas.cut(via_layer), canvas.wire(local), canvas.wire(bar_metal)
    finger, gate = nm(width), nm(length)
    bar = bar_height(canvas, bar_metal)
    if any(value % canvas.grid for value in (finger // 2, gate, edge, contact.size // 2, bar // 2)):
        raise AbbrixError(f"an interleaved {kind} pair of {width} x {length} um is off the {canvas.kit.grid} um grid")
    if 2 * (edge - _head_reach(canvas)) < rules.poly_space:
        raise AbbrixError(f"the gate heads of an interleaved {kind} pair meet on the axis")
    contact_pitch = contact.size + contact.space
    narrowest = max(rules.active_width, 2 * contact.size + contact.space + 2 * rules.contact_active_enclosure, 2 * bar)
    if finger < narrowest:
        raise AbbrixError(f"an interleaved {kind} finger of {width} um is too narrow; it must be {narrowest / 1000} um at least")
    cell = canvas.cell(f"{kind}_w{_name(finger)}_l{_name(gate)}_x{''.join(map(str, owners))}_e{_name(edge)}"
                       + (f"_s{_name(nm(spread))}" if spread else ""))
    pitch = gate + contact.size + 2 * rules.contact_gate_space
    end = max(rules.active_extension, rules.contact_active_enclosure + contact.size + rules.contact_gate_space)
    half = edge + (count - 1) * pitch + gate + end

    def turned(box: db.Box) -> db.Box:
        return db.Box(-box.right, finger - box.top, -box.left, finger - box.bottom)

    def both(layer: str, box: db.Box) -> None:
        canvas.box(cell, layer, box)
        canvas.box(cell, layer, turned(box))

    # the first device's side is drawn, and turned for the second's; columns run from the axis outwards
    canvas.box(cell, "active", db.Box(-half, 0, half, finger))
    middle = finger // 2
    columns = [(-(contact.size // 2), 0)]
    for index, owner in enumerate(owners):
        columns.append((-(edge + index * pitch + gate + rules.contact_gate_space + contact.size), 1 - 2 * owner if index % 2 == 0 else 0))
    columns += [(-left - contact.size, -net) for left, net in columns[1:]]
    inside = (rules.contact_active_enclosure, finger - rules.contact_active_enclosure)
    reach = {0: inside, -1: (min(canvas.down(middle), inside[1] - contact.size), inside[1]),
             1: (inside[0], max(canvas.up(middle), inside[0] + contact.size))}
    contacts = [(left, net, _column(canvas, cell, left, *reach[net], contact_pitch)) for left, net in columns if net >= 0]
    for box in [box for _, net, column in contacts if net > 0 for box in column]:
        canvas.box(cell, "contact", turned(box))
    highest = max(box.top for _, _, column in contacts for box in column) + contact.above_end

    # poly over each group of the first device's fingers, with its head
    enclosure = rules.contact_poly_enclosure
    head = contact.size + 2 * enclosure
    floor = canvas.up(max(finger + rules.poly_active_space, finger + rules.poly_contact_active_space - enclosure,
                          highest + local_wire.space + contact.above_end - enclosure, finger + rules.poly_endcap))
    heads = []
    for side in (-1, 1):
        for start in range(0, count, 2):
            if (owners[start] if side < 0 else 1 - owners[start]) != 0:
                continue
            outer = edge + min(start + 1, count - 1) * pitch + gate
            inner = edge + start * pitch - _head_reach(canvas)
            low, high = sorted((side * outer, side * inner))
            both("poly", db.Box(low, floor, high, floor + head))
            left = -inner - enclosure - contact.size if side < 0 else inner + enclosure
            both("contact", db.Box(left, floor + enclosure, left + contact.size, floor + enclosure + contact.size))
            heads.append(left)
    for index, owner in enumerate(owners):
        left = -(edge + index * pitch + gate)
        for x in (left, -left - gate):
            if (owner == 0) == (x < 0):
                canvas.box(cell, "poly", db.Box(x, -rules.poly_endcap, x + gate, floor + head))
            else:
                canvas.box(cell, "poly", db.Box(x, finger - floor - head, x + gate, finger + rules.poly_endcap))

    # local columns onto the bars
    gap = canvas.up(max(bar_wire.space, bar_wire.wide_space, nm(spread)))
    pad = (canvas.up(via.size + 2 * via.below), canvas.up(via.size + 2 * via.below_end))
    strip = canvas.up(max(contact.size + 2 * contact.above, local_wire.width))
    head_top = floor + enclosure + contact.size + contact.above_end
    first = canvas.up(head_top + local_wire.wide_space + via.below_end - _centred(canvas, bar, via.size))
    heights = {"g": first, "d": first + bar + gap, "s": middle - bar // 2}
    vias = {"g": [], "d": [], "s": []}

    def feed(x: int, bottom: int, top: int, net: str, turn: bool) -> None:
        via_bottom = heights[net] + _centred(canvas, bar, via.size)
        via_left = canvas.down(x - via.size // 2)
        pad_left = via_left - (pad[0] - via.size) // 2
        pad_box = db.Box(pad_left, via_bottom - via.below_end, pad_left + pad[0], via_bottom - via.below_end + pad[1])
        left = canvas.down(x - strip // 2)
        for layer, box in ((via_layer, db.Box(via_left, via_bottom, via_left + via.size, via_bottom + via.size)), (local, pad_box),
                           (local, db.Box(left, min(bottom, pad_box.bottom), left + strip, max(top, pad_box.top)))):
            if turn:
                both(layer, box)
            else:
                canvas.box(cell, layer, box)
        vias[net].append(via_left)

    for left, net, column in contacts:
        low = min(box.bottom for box in column) - contact.above_end
        high = max(box.top for box in column) + contact.above_end
        if net == 0:
            feed(left + contact.size // 2, low, high, "s", False)
        elif net > 0:
            feed(-(left + contact.size // 2), finger - high, finger - low, "d", True)
    for left in heads:
        feed(left + contact.size // 2, floor + enclosure - contact.above_end, head_top, "g", True)

    # bars as long as their vias need, the source's across the island
    terminals = []
    for net in ("s", "d", "g"):
        low, high = min(vias[net]) - via.above_end, max(vias[net]) + via.size + via.above_end
        box = _widen(canvas, db.Box(low, heights[net], high, heights[net] + bar), _bars_room(canvas, 2))
        if net == "s":
            terminals.append(Terminal(("d", 0), bar_metal, canvas.box(cell, bar_metal, db.Box(-half, box.bottom, half, box.top))))
            continue
        both(bar_metal, box)
        mine, other = (box, turned(box)) if net == "g" else (turned(box), box)
        terminals += [Terminal((net, 1), bar_metal, mine), Terminal((net, 2), bar_metal, other)]
    footprint = db.Box(-half, 0, half, finger) + cell.bbox()
    drawn = Drawn(cell, tuple(terminals), footprint, active=db.Box(-half, 0, half, finger),
                  poly=cell.bbox_per_layer(canvas.index("poly")))
    canvas.cells[key] = drawn
    return drawn
