import dataclasses

import klayout.db as db
import pytest

from abbrix import AbbrixError
from abbrix.circuit import Cap, Cell, Mos
from abbrix.kits.sg13g2 import SG13G2
from abbrix.layout import Canvas, draw, mim, mos
from abbrix.layout import devices
from abbrix.layout.place import (LEFT, QUIET, RIGHT, Stub, _assign, _Crowded, _ends, _mos_unit, _place_row,
                                  _plan, _rows, _units)
from cases.example_preamp import EXAMPLE

BODIES = {"pmos": "VDD", "nmos": "VSS"}


def flat(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def gates(layout, top):
    return region(layout, top, SG13G2.layers.poly) & region(layout, top, SG13G2.layers.active)


def texts(layout, top, datatype):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == datatype:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, set()).add(info.layer)
    return found


def wiring(layout, top):
    """Metal of every named net, by metal, joined through the vias only, so that devices keep their nets apart."""
    layers = SG13G2.layers
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {}
    for number in range(1, 7):
        name = f"metal{number}"
        number_on_map = getattr(layers, name)[0]
        metals[name] = extractor.make_layer(layout.layer(*getattr(layers, name)), name)
        extractor.connect(metals[name])
        for datatype in (layers.pin_datatype, layers.text_datatype):
            extractor.connect(metals[name], extractor.make_text_layer(layout.layer(number_on_map, datatype), f"{name}_{datatype}"))
    for number in range(1, 6):
        via = extractor.make_layer(layout.layer(*getattr(layers, f"via{number}")), f"via{number}")
        extractor.connect(via)
        extractor.connect(metals[f"metal{number}"], via)
        extractor.connect(via, metals[f"metal{number + 1}"])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)

    def shapes(net):
        found = circuit.net_by_name(net)
        assert found is not None, net
        return {name: extractor.shapes_of_net(found, metal, True) for name, metal in metals.items()}
    return shapes


def replaced(cell, **devices):
    return dataclasses.replace(cell, devices=tuple(devices.get(device.name, device) for device in cell.devices))


# devices

def test_mos_gates_have_the_drawn_width_length_and_count():
    canvas = Canvas(SG13G2)
    drawn = mos(canvas, "nmos", 0.5, 0.18, ((0, 1), (1, 0), (0, 1)))
    layout = canvas.layout
    found = gates(layout, drawn.cell)
    assert found.count() == 3
    for polygon in found.each():
        assert (polygon.bbox().width(), polygon.bbox().height()) == (180, 500)


def test_mos_finger_just_too_narrow_for_a_contact():
    canvas = Canvas(SG13G2)
    mos(canvas, "pmos", 0.30, 0.13, ((0, 1),))
    with pytest.raises(AbbrixError, match="too narrow"):
        mos(canvas, "pmos", 0.295, 0.13, ((0, 1),))


def test_mos_shorter_than_the_kit_allows():
    with pytest.raises(AbbrixError, match="shorter"):
        mos(Canvas(SG13G2), "nmos", 1.0, 0.125, ((0, 1),))


def test_mos_of_unknown_kind():
    with pytest.raises(AbbrixError, match="unknown MOS kind"):
        mos(Canvas(SG13G2), "xmos", 1.0, 0.13, ((0, 1),))


def test_mos_fingers_that_share_no_diffusion_fail():
    with pytest.raises(AbbrixError, match="do not share"):
        mos(Canvas(SG13G2), "nmos", 1.0, 0.13, ((0, 1), (0, 1)))


def test_mos_cells_are_cached_on_their_parameters():
    canvas = Canvas(SG13G2)
    first = mos(canvas, "nmos", 1.0, 0.13, ((0, 1),))
    assert mos(canvas, "nmos", 1.0, 0.13, ((0, 1),)) is first
    assert mos(canvas, "nmos", 1.0, 0.18, ((0, 1),)) is not first
    assert mos(canvas, "nmos", 1.0, 0.13, ((0, 1),), below=(0,)) is not first


def test_mos_bars_below_and_above_the_active():
    canvas = Canvas(SG13G2)
    drawn = mos(canvas, "nmos", 2.0, 0.13, ((0, 1), (1, 0)), below=(0,))
    bars = {terminal.slot: terminal.box for terminal in drawn.terminals}
    assert bars["d", 0].top < 0 < 2000 < bars["d", 1].bottom < bars["g"].bottom


def test_mos_short_contacts_cover_the_half_next_to_their_bar():
    canvas = Canvas(SG13G2)
    full = mos(canvas, "nmos", 2.0, 0.13, ((0, 1),), below=(0,))
    short = mos(canvas, "nmos", 2.0, 0.13, ((0, 1),), below=(0,), short=(0, 1))
    contacts = {name: db.Region(drawn.cell.begin_shapes_rec(canvas.index("contact"))) & db.Region(drawn.active)
                for name, drawn in (("full", full), ("short", short))}
    assert contacts["short"].count() < contacts["full"].count()
    columns = {}
    for polygon in contacts["short"].each():
        columns.setdefault(polygon.bbox().left, []).append(polygon.bbox())
    below, above = (columns[left] for left in sorted(columns))
    assert max(box.top for box in below) <= 1000 <= min(box.bottom for box in above)


@pytest.mark.parametrize("apart", [0.0, 1.0])
def test_mos_gate_bar_stands_apart_from_the_diffusion_bars(apart):
    canvas = Canvas(SG13G2)
    drawn = mos(canvas, "nmos", 2.0, 0.13, ((0, 1),), below=(0,), spread=0.5, apart=apart)
    bars = {terminal.slot: terminal.box for terminal in drawn.terminals}
    assert bars["g"].bottom - bars["d", 1].top == (1000 if apart else 500)


def test_split_mos_is_its_own_mirror_image():
    canvas = Canvas(SG13G2)
    drawn = mos(canvas, "pmos", 1.0, 0.13, ((0, 1),), short=(0, 1), least=4.0, split=True)
    bars = {terminal.slot: terminal.box for terminal in drawn.terminals}
    assert bars["d", 0].bottom == bars["d", 1].bottom and bars["d", 0].right < bars["d", 1].left
    centre = drawn.active.center().x
    turn = db.Trans(db.Trans.M90, 2 * centre, 0)
    for layer in ("active", "poly", "contact", "metal1", "via1", "metal2"):
        shapes = db.Region(drawn.cell.begin_shapes_rec(canvas.index(layer))).merged()
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layer


def test_split_mos_takes_one_finger_only():
    with pytest.raises(AbbrixError, match="split"):
        mos(Canvas(SG13G2), "pmos", 2.0, 0.13, ((0, 1), (1, 0)), split=True)


def test_interleaved_pair_takes_drains_out_away_from_gates():
    canvas = Canvas(SG13G2)
    owners, edge = devices.interleave(canvas, 3, 0.13)
    drawn = devices.pair(canvas, "nmos", 1.8, 0.13, owners, edge, 1.0)
    bars = {terminal.slot: terminal.box for terminal in drawn.terminals}
    top, bottom = drawn.active.top, drawn.active.bottom
    assert bars["g", 1].bottom > top and bars["d", 2].bottom > bars["g", 1].top
    assert bars["g", 2].top < bottom and bars["d", 1].top < bars["g", 2].bottom
    assert bars["d", 0].bottom > bottom and bars["d", 0].top < top


def test_mim_limits():
    canvas = Canvas(SG13G2)
    mim(canvas, 1.15, 1.15)
    mim(canvas, 75.0, 75.0)
    with pytest.raises(AbbrixError, match="MIM sizes"):
        mim(canvas, 1.135, 2.0)
    with pytest.raises(AbbrixError, match="MIM sizes"):
        mim(canvas, 1.14, 1.14)
    with pytest.raises(AbbrixError, match="MIM sizes"):
        mim(canvas, 75.005, 75.0)


def test_mim_plate_is_drawn_at_its_size():
    canvas = Canvas(SG13G2)
    drawn = mim(canvas, 9.0, 4.0)
    plate = db.Region(drawn.cell.begin_shapes_rec(canvas.index("mim")))
    assert plate.bbox() == db.Box(0, 0, 9000, 4000)


def test_mim_top_metal_covers_one_corner_only():
    canvas = Canvas(SG13G2)
    drawn = mim(canvas, 12.0, 12.0)
    top = db.Region(drawn.cell.begin_shapes_rec(canvas.index("metal6"))) & db.Region(db.Box(0, 0, 12_000, 12_000))
    vias = db.Region(drawn.cell.begin_shapes_rec(canvas.index("mim_via")))
    assert vias.count() == 2
    assert top.area() < 0.05 * 12_000 * 12_000


# kit

def test_missing_rule_is_named():
    kit = dataclasses.replace(SG13G2, rules=dataclasses.replace(SG13G2.rules, poly_space=None))
    with pytest.raises(AbbrixError, match="gives no rule poly_space"):
        mos(Canvas(kit), "nmos", 1.0, 0.13, ((0, 1),))


def test_missing_layer_is_named():
    kit = dataclasses.replace(SG13G2, layers=dataclasses.replace(SG13G2.layers, mim_via=None))
    with pytest.raises(AbbrixError, match="gives no layer mim_via"):
        mim(Canvas(kit), 4.0, 4.0)


def test_missing_metal_rules_are_named():
    kit = dataclasses.replace(SG13G2, rules=dataclasses.replace(SG13G2.rules, wires={}))
    with pytest.raises(AbbrixError, match="no rules for metal1"):
        mos(Canvas(kit), "nmos", 1.0, 0.13, ((0, 1),))


def test_kit_without_layout_rules():
    kit = dataclasses.replace(SG13G2, name="nokit", rules=None)
    with pytest.raises(AbbrixError, match="nokit has no layout rules"):
        draw(kit, EXAMPLE, "unused.gds")


def test_kit_without_metal_roles():
    kit = dataclasses.replace(SG13G2, name="nokit", metal_roles=None)
    with pytest.raises(AbbrixError, match="nokit gives no metal roles"):
        draw(kit, EXAMPLE, "unused.gds")


def test_metal_role_without_a_layer():
    kit = dataclasses.replace(SG13G2, metal_roles=dataclasses.replace(SG13G2.metal_roles, track="metal9"))
    with pytest.raises(AbbrixError, match="metal9 as its track metal and no layer"):
        Canvas(kit)


def test_two_metal_roles_on_one_metal():
    kit = dataclasses.replace(SG13G2, metal_roles=dataclasses.replace(SG13G2.metal_roles, lower="metal3"))
    with pytest.raises(AbbrixError, match="metal3 to more than one metal role"):
        Canvas(kit)


# halves

def test_pairs_make_halves_and_twin_nets():
    plan = _plan(EXAMPLE, BODIES)
    assert (plan.halves["M1"], plan.halves["M2"], plan.halves["CIN2"]) == (LEFT, RIGHT, RIGHT)
    assert {net: plan.twin[net] for net in ("GP", "X", "P", "LP", "INP")} == {"GP": "GN", "X": "Y", "P": "N", "LP": "LN", "INP": "INN"}
    assert not any(plan.sided(net) for net in ("TAIL", "VCM", "AZE", "VDD", "VSS"))
    assert plan.tail == {"MT"}


def test_a_net_with_two_twins_is_common():
    cell = Cell("two", ("A", "B", "C", "VSS"), (
        Mos("M1", "nmos", "A", "B", "VSS", "VSS", 1.0, 0.13), Mos("M2", "nmos", "B", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("M3", "nmos", "A", "C", "VSS", "VSS", 1.0, 0.13), Mos("M4", "nmos", "C", "C", "VSS", "VSS", 1.0, 0.13)),
        pairs=(("M1", "M2"), ("M3", "M4")))
    plan = _plan(cell, BODIES)
    assert not plan.sided("A") and not plan.sided("C")


def test_supply_and_switch_sources_face_away_from_the_channel():
    canvas, plan = Canvas(SG13G2), _plan(EXAMPLE, BODIES)
    for name, outer in (("ML1", "VDD"), ("SZ1", "VCM"), ("M1", "TAIL"), ("MT", "VSS")):
        device = EXAMPLE.device(name)
        unit = _mos_unit(canvas, plan, device, device.kind, BODIES[device.kind], {"TAIL", "VSS"} if name == "M1" else set(), 0)
        assert [unit.nets[slot] for slot in unit.outer] == [outer]


@pytest.mark.parametrize("upper, over", [("metal3", True), ("metal5", False)])
def test_capacitors_stand_over_the_pmos_row_above_its_risers(tmp_path, upper, over):
    roles = dataclasses.replace(SG13G2.metal_roles, upper=upper, lower="metal3" if upper == "metal5" else "metal5")
    kit = dataclasses.replace(SG13G2, metal_roles=roles)
    draw(kit, EXAMPLE, tmp_path / "caps.gds")
    layout, top = flat(tmp_path / "caps.gds", EXAMPLE.name)
    plates, well = region(layout, top, SG13G2.layers.mim), region(layout, top, SG13G2.layers.nwell)
    assert (plates & well).is_empty() != over
    assert (plates.bbox().bottom < well.bbox().top) == over


def test_equalizers_stand_on_the_axis():
    canvas, plan = Canvas(SG13G2), _plan(EXAMPLE, BODIES)
    units, _ = _units(canvas, plan, EXAMPLE, BODIES, 0)
    rows = _rows(canvas, plan, units, BODIES, 0, 0)
    assert [unit.name for unit in rows["pmos"].middle] == ["EQX"]
    assert [unit.name for unit in rows["nmos"].middle] == ["EQP"]
    for row in rows.values():
        _place_row(row)
    for name in ("pmos", "nmos"):
        left, right = rows[name].middle[0].span()
        assert left == -right
        assert all(unit.span()[1] < left or unit.span()[0] > right for unit in rows[name].units() if unit not in rows[name].middle)


def test_equalizer_stands_beside_an_interleaved_pair():
    cell = replaced(EXAMPLE, M1=dataclasses.replace(EXAMPLE.device("M1"), w=6.0, fingers=3),
                    M2=dataclasses.replace(EXAMPLE.device("M2"), w=6.0, fingers=3))
    canvas, plan = Canvas(SG13G2), _plan(cell, BODIES)
    units, _ = _units(canvas, plan, cell, BODIES, 0)
    row = _rows(canvas, plan, units, BODIES, 0, 0)["nmos"]
    assert [unit.name for unit in row.middle] == ["M1", "EQP"]
    _place_row(row)
    pair, equalizer = (unit.span() for unit in row.middle)
    assert pair[0] == -pair[1] and equalizer[0] > pair[1]
    assert all(unit.span()[1] < -equalizer[1] for unit in row.left)


def _stubs_on_one_bar(names, bar_right):
    """Three stubs on one bar of one device, sided P and N and common G, and a sided stub Q of a neighbour."""
    device, neighbour = object(), object()
    bar = db.Box(4215, -19410, bar_right, -19210)
    stubs = [Stub(device, net, "metal2", bar.moved(0, 300 * index), 4360, bar_right - 145, -13000, "metal5", "metal4", target)
             for index, (net, target) in enumerate(zip(names, (4960, 6160, 6000)))]
    stubs.append(Stub(neighbour, "Q", "metal2", db.Box(8300, -19410, 8700, -19210), 8490, 8490, -13000, "metal5", "metal4", 8490))
    return stubs


# P and N go to their targets first and leave G no room; packed from the low end the three need 2.4 um of
# bar and stay 1.2 um from Q, so the bar must reach 6.76 um
@pytest.mark.parametrize("bar_right, fits", [(6905, True), (6900, False)])
def test_stubs_of_a_crowded_device_are_packed_again(bar_right, fits):
    from abbrix.layout.place import _Plan

    plan = _Plan({}, {}, {"P": "N", "N": "P", "Q": "R", "R": "Q"}, set())
    stubs = _stubs_on_one_bar(("P", "N", "G"), bar_right)
    if not fits:
        with pytest.raises(_Crowded, match="no room"):
            _assign(Canvas(SG13G2), plan, stubs)
        return
    _assign(Canvas(SG13G2), plan, stubs)
    xs = sorted(stub.x for stub in stubs)
    step = devices.wire_width(Canvas(SG13G2), "metal5") + round(QUIET * 1000)
    assert all(second - first >= step for first, second in zip(xs, xs[1:]))


@pytest.mark.parametrize("fingers", [(1, 4), (4, 1)])
def test_unpaired_devices_split_between_the_ends_either_order(fingers):
    devices = [Mos(f"I{index}", "nmos", f"out{index}", f"in{index}", "VSS", "VSS", float(count), 0.13, count)
               for index, count in enumerate(fingers)]
    canvas, plan = Canvas(SG13G2), _plan(Cell("ends", (), tuple(devices)), BODIES)
    units = [_mos_unit(canvas, plan, device, "nmos", "VSS", set(), 0) for device in devices]
    sides = _ends(units, {"VSS"})
    assert sorted(sides.values()) == [LEFT, RIGHT]
    assert sides[f"I{fingers.index(4)}"] == LEFT


def test_unpaired_devices_that_share_a_net_stay_together():
    devices = [Mos("I0", "nmos", "mid", "in", "VSS", "VSS", 1.0, 0.13), Mos("I1", "nmos", "out", "mid", "VSS", "VSS", 4.0, 0.13),
               Mos("I2", "nmos", "far", "x", "VSS", "VSS", 1.0, 0.13)]
    canvas, plan = Canvas(SG13G2), _plan(Cell("ends", (), tuple(devices)), BODIES)
    sides = _ends([_mos_unit(canvas, plan, device, "nmos", "VSS", set(), 0) for device in devices], {"VSS"})
    assert sides["I0"] == sides["I1"] != sides["I2"]


# placed cell

@pytest.fixture(scope="module")
def example(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "comparator_slice.gds"
    result = draw(SG13G2, EXAMPLE, path)
    return result, *flat(path, EXAMPLE.name)


def test_example_gates_sum_to_the_sizes(example):
    _, layout, top = example
    found = gates(layout, top)
    wanted = [device for device in EXAMPLE.devices if isinstance(device, Mos)]
    assert found.count() == sum(device.fingers for device in wanted)
    assert found.area() == pytest.approx(sum(device.w * device.l for device in wanted) * 1e6)


def test_example_capacitors_are_drawn_at_their_sizes(example):
    _, layout, top = example
    plates = sorted(sorted((box.width(), box.height())) for box in (polygon.bbox() for polygon in region(layout, top, SG13G2.layers.mim).each()))
    wanted = sorted(sorted((round(cap.w * 1000), round(cap.l * 1000))) for cap in EXAMPLE.devices if isinstance(cap, Cap))
    assert plates == wanted


def test_every_port_has_a_pin_and_every_probe_a_name_on_metal(example):
    _, layout, top = example
    metals = {getattr(SG13G2.layers, f"metal{number}")[0] for number in range(1, 7)}
    pins = texts(layout, top, SG13G2.layers.pin_datatype)
    named = pins | texts(layout, top, SG13G2.layers.text_datatype)
    assert set(EXAMPLE.ports) <= set(pins)
    assert set(EXAMPLE.probes) | {"P", "N"} <= set(named)
    assert all(layers <= metals for layers in named.values())


def test_example_halves_are_mirror_images(example):
    _, layout, top = example
    shapes = wiring(layout, top)
    for net, twin in (("GP", "GN"), ("LP", "LN"), ("INP", "INN")):
        ours, theirs = shapes(net), shapes(twin)
        assert sum(part.area() for part in ours.values()) > 0
        for metal, part in ours.items():
            assert (part ^ theirs[metal].transformed(db.Trans(db.Trans.M90))).is_empty(), (net, metal)


def test_cross_coupled_nets_have_tracks_and_devices_alike(example):
    # X and Y, and P and N, cross the axis to their partner's gates, so they meet on two levels of the
    # channel and each riser differs from its mirror image by the distance of the two tracks at most; the
    # rest of their wiring is alike.
    _, layout, top = example
    shapes = wiring(layout, top)
    for net, twin in (("X", "Y"), ("P", "N")):
        ours, theirs = shapes(net), shapes(twin)
        for metal in ("metal1", "metal2", "metal4"):
            assert ours[metal].area() == theirs[metal].area(), (net, metal)
        tracks = [max(found["metal4"].each(), key=lambda polygon: polygon.bbox().width()).bbox() for found in (ours, theirs)]
        apart = abs(tracks[0].center().y - tracks[1].center().y)
        risers = sum(ours[metal].count() for metal in ("metal3", "metal5"))
        lengths = [sum(part.perimeter() for part in found.values()) / 2 for found in (ours, theirs)]
        assert abs(lengths[0] - lengths[1]) <= risers * apart, (net, risers, apart)


def test_example_lies_on_the_grid(example):
    _, layout, top = example
    grid = round(SG13G2.grid * 1000)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            assert all(point.x % grid == 0 and point.y % grid == 0 for point in shape.polygon.each_point_hull())


def test_example_has_one_top_cell(tmp_path):
    draw(SG13G2, EXAMPLE, tmp_path / "one.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "one.gds"))
    assert [cell.name for cell in layout.top_cells()] == [EXAMPLE.name]


@pytest.mark.parametrize("bigger", ["M1", "M2"])
def test_unequal_pair_is_drawn_side_by_side(tmp_path, bigger):
    device = EXAMPLE.device(bigger)
    cell = replaced(EXAMPLE, **{bigger: dataclasses.replace(device, w=device.w * 1.5, fingers=6)})
    draw(SG13G2, cell, tmp_path / "pair.gds")
    layout, top = flat(tmp_path / "pair.gds", cell.name)
    wanted = [device for device in cell.devices if isinstance(device, Mos)]
    assert gates(layout, top).area() == pytest.approx(sum(device.w * device.l for device in wanted) * 1e6)


def test_pmos_bodies_on_two_nets_fail(tmp_path):
    device = EXAMPLE.device("SL1")
    cell = replaced(EXAMPLE, SL1=dataclasses.replace(device, b="VCML"))
    with pytest.raises(AbbrixError, match="pmos bodies"):
        draw(SG13G2, cell, tmp_path / "bodies.gds")
    assert not (tmp_path / "bodies.gds").exists()


def test_gate_on_a_supply_fails(tmp_path):
    cell = replaced(EXAMPLE, IAZN=dataclasses.replace(EXAMPLE.device("IAZN"), g="VSS"))
    with pytest.raises(AbbrixError, match="joins VSS only through sources next to its tie, and IAZN has its gate on it"):
        draw(SG13G2, cell, tmp_path / "tied.gds")


def test_port_that_reaches_no_device_fails(tmp_path):
    cell = dataclasses.replace(EXAMPLE, ports=EXAMPLE.ports + ("SPARE",))
    with pytest.raises(AbbrixError, match="SPARE"):
        draw(SG13G2, cell, tmp_path / "spare.gds")


def test_width_that_does_not_split_into_fingers_fails(tmp_path):
    cell = replaced(EXAMPLE, MT=dataclasses.replace(EXAMPLE.device("MT"), w=1.0, fingers=3))
    with pytest.raises(AbbrixError, match="MT"):
        draw(SG13G2, cell, tmp_path / "split.gds")


def test_unknown_device_fails(tmp_path):
    cell = dataclasses.replace(EXAMPLE, devices=EXAMPLE.devices + ("R1",))
    with pytest.raises(AbbrixError, match="MOS and capacitors only"):
        draw(SG13G2, cell, tmp_path / "unknown.gds")


@pytest.mark.parametrize("finger, fails", [(15.0, False), (25.0, True)])
def test_tie_reach(tmp_path, finger, fails):
    cell = replaced(EXAMPLE, MT=dataclasses.replace(EXAMPLE.device("MT"), w=finger, fingers=1))
    if fails:
        with pytest.raises(AbbrixError, match="ptap tie reaches"):
            draw(SG13G2, cell, tmp_path / "reach.gds")
    else:
        draw(SG13G2, cell, tmp_path / "reach.gds")


# the input pair, common-centroid across the axis

# no order of these finger counts brings both centroids onto the axis
NOT_INTERLEAVED = (1, 2, 4, 5)


@pytest.mark.parametrize("count", NOT_INTERLEAVED)
def test_too_few_fingers_are_not_interleaved(count):
    from abbrix.layout import devices

    assert devices.interleave(Canvas(SG13G2), count, 0.13) is None


@pytest.mark.parametrize("count", [count for count in range(1, 13) if count not in NOT_INTERLEAVED])
def test_interleaved_pair_shares_its_centroid(count):
    from abbrix.layout import devices
    from abbrix.layout.canvas import nm

    canvas = Canvas(SG13G2)
    found = devices.interleave(canvas, count, 0.13)
    assert found is not None
    owners, edge = found
    assert len(owners) == count
    gate = nm(0.13)
    pitch = gate + canvas.cut("contact").size + 2 * canvas.rules.contact_gate_space
    centres = [edge + gate / 2 + index * pitch for index in range(count)]

    # one half from the axis outwards, the other its mirror with the owners swapped
    first = [x for x, owner in zip(centres, owners) if owner == 0] + [-x for x, owner in zip(centres, owners) if owner == 1]
    second = [x for x, owner in zip(centres, owners) if owner == 1] + [-x for x, owner in zip(centres, owners) if owner == 0]
    assert len(first) == len(second) == count
    assert sum(first) == pytest.approx(0.0, abs=1e-6)
    assert sum(second) == pytest.approx(0.0, abs=1e-6)
    assert 2 * edge >= canvas.cut("contact").size + 2 * canvas.rules.contact_gate_space


def test_built_input_pair_is_interleaved():
    import json
    from pathlib import Path

    from abbrix.layout import devices

    path = Path(__file__).resolve().parents[1] / "build" / "sg13g2" / "sizing.json"
    assert path.is_file(), f"{path} is missing; run make views first"
    width, length, fingers = json.loads(path.read_text())["devices"]["M1"]
    assert devices.interleave(Canvas(SG13G2), fingers, length) is not None
