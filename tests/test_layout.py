import dataclasses

import klayout.db as db
import pytest

from abbrix import AbbrixError
from abbrix.circuit import Cap, Cell, Mos
from abbrix.kits.sg13g2 import SG13G2
from abbrix.layout import Canvas, draw, mim, mos
from abbrix.layout.place import _cap_units
from cases.example_preamp import EXAMPLE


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


def replaced(cell, **devices):
    return dataclasses.replace(cell, devices=tuple(devices.get(device.name, device) for device in cell.devices))


# devices

def test_mos_gates_have_the_drawn_width_length_and_count():
    canvas = Canvas(SG13G2)
    drawn = mos(canvas, "nmos", 0.5, 0.18, ((0, 0, 1), (0, 1, 0), (0, 0, 1)))
    layout = canvas.layout
    found = gates(layout, drawn.cell)
    assert found.count() == 3
    for polygon in found.each():
        assert (polygon.bbox().width(), polygon.bbox().height()) == (180, 500)


def test_mos_finger_just_too_narrow_for_a_contact():
    canvas = Canvas(SG13G2)
    mos(canvas, "pmos", 0.30, 0.13, ((0, 0, 1),))
    with pytest.raises(AbbrixError, match="too narrow"):
        mos(canvas, "pmos", 0.295, 0.13, ((0, 0, 1),))


def test_mos_shorter_than_the_kit_allows():
    with pytest.raises(AbbrixError, match="shorter"):
        mos(Canvas(SG13G2), "nmos", 1.0, 0.125, ((0, 0, 1),))


def test_mos_of_unknown_kind():
    with pytest.raises(AbbrixError, match="unknown MOS kind"):
        mos(Canvas(SG13G2), "xmos", 1.0, 0.13, ((0, 0, 1),))


def test_mos_cells_are_cached_on_their_parameters():
    canvas = Canvas(SG13G2)
    first = mos(canvas, "nmos", 1.0, 0.13, ((0, 0, 1),))
    assert mos(canvas, "nmos", 1.0, 0.13, ((0, 0, 1),)) is first
    assert mos(canvas, "nmos", 1.0, 0.18, ((0, 0, 1),)) is not first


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


# kit

def test_missing_rule_is_named():
    kit = dataclasses.replace(SG13G2, rules=dataclasses.replace(SG13G2.rules, poly_space=None))
    with pytest.raises(AbbrixError, match="gives no rule poly_space"):
        mos(Canvas(kit), "nmos", 1.0, 0.13, ((0, 0, 1),))


def test_missing_layer_is_named():
    kit = dataclasses.replace(SG13G2, layers=dataclasses.replace(SG13G2.layers, mim_via=None))
    with pytest.raises(AbbrixError, match="gives no layer mim_via"):
        mim(Canvas(kit), 4.0, 4.0)


def test_missing_metal_rules_are_named():
    kit = dataclasses.replace(SG13G2, rules=dataclasses.replace(SG13G2.rules, wires={}))
    with pytest.raises(AbbrixError, match="no rules for metal1"):
        mos(Canvas(kit), "nmos", 1.0, 0.13, ((0, 0, 1),))


def test_kit_without_layout_rules():
    kit = dataclasses.replace(SG13G2, name="nokit", rules=None)
    with pytest.raises(AbbrixError, match="nokit has no layout rules"):
        draw(kit, EXAMPLE, "unused.gds")


# placed cell

@pytest.fixture(scope="module")
def example(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "comparator_preamp.gds"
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


def test_matched_input_pair_shares_one_active(example):
    _, layout, top = example
    found = gates(layout, top)
    most = max(found.interacting(db.Region(polygon)).count() for polygon in region(layout, top, SG13G2.layers.active).each())
    assert most == EXAMPLE.device("M1").fingers + EXAMPLE.device("M2").fingers


def test_example_lies_on_the_grid(example):
    _, layout, top = example
    grid = round(SG13G2.grid * 1000)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            assert all(point.x % grid == 0 and point.y % grid == 0 for point in shape.polygon.each_point_hull())


@pytest.mark.parametrize("bigger", ["M1", "M2"])
def test_unequal_pair_is_drawn_side_by_side(tmp_path, bigger):
    device = EXAMPLE.device(bigger)
    cell = replaced(EXAMPLE, **{bigger: dataclasses.replace(device, w=device.w * 1.5, fingers=6)})
    draw(SG13G2, cell, tmp_path / "pair.gds")
    layout, top = flat(tmp_path / "pair.gds", cell.name)
    wanted = [device for device in cell.devices if isinstance(device, Mos)]
    assert gates(layout, top).area() == pytest.approx(sum(device.w * device.l for device in wanted) * 1e6)


@pytest.mark.parametrize("order", [(9.0, 4.0), (4.0, 9.0)])
def test_capacitors_split_into_two_groups_either_order(order):
    caps = [Cap(f"C{index}", f"a{index}", f"b{index}", side, side) for index, side in enumerate(order)]
    cell = Cell("caps", (), tuple(caps))
    halves = _cap_units(Canvas(SG13G2), cell, caps)
    assert sorted(len(half) for half in halves) == [1, 1]


def test_pmos_bodies_on_two_nets_fail(tmp_path):
    device = EXAMPLE.device("SL1")
    cell = replaced(EXAMPLE, SL1=dataclasses.replace(device, b="VCML"))
    with pytest.raises(AbbrixError, match="pmos bodies"):
        draw(SG13G2, cell, tmp_path / "bodies.gds")
    assert not (tmp_path / "bodies.gds").exists()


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
