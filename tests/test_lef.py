import dataclasses

import klayout.db as db
import pytest

from abbrix import AbbrixError, lef
from abbrix.circuit import Cell, Mos
from abbrix.kits.sg13g2 import SG13G2
from abbrix.layout import draw

LAYERS = SG13G2.layers
BUFFER = Cell("buffer", ("VDD", "VSS", "A", "Q", "QB"), (
    Mos("MN1", "nmos", "QB", "A", "VSS", "VSS", 1.0, 0.13),
    Mos("MP1", "pmos", "QB", "A", "VDD", "VDD", 2.0, 0.13),
    Mos("MN2", "nmos", "Q", "QB", "VSS", "VSS", 1.0, 0.13),
))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "buffer.gds"
    draw(SG13G2, BUFFER, path)
    return path


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(BUFFER.name)


def read_lef(path):
    """Shapes of a LEF as KLayout's own LEF reader places them, by layer name (Metal4.PIN, Metal4.OBS, OUTLINE)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(BUFFER.name)
    shapes, labels = {}, {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, set()).add(name)
            else:
                shapes.setdefault(name, db.Region()).insert(shape.polygon)
    return shapes, labels


def metal(layout, top, name, datatype=None):
    number, own = getattr(LAYERS, name)
    index = layout.find_layer(number, own if datatype is None else datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def pin_of(layout, top, port):
    """The layer index, box and text shape of a port's pin."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LAYERS.pin_datatype:
            continue
        for text in top.shapes(index).each(db.Shapes.STexts):
            if text.text.string == port:
                box = next(shape for shape in top.shapes(index).each(db.Shapes.SBoxes)
                           if shape.box.contains(text.text.trans.disp.to_p()))
                return index, box, text
    raise KeyError(port)


def changed(source, target, change):
    layout, top = read_gds(source)
    change(layout, top)
    layout.write(str(target))
    return target


# a correct abstract

def test_abstract_covers_the_drawn_metal(drawn, tmp_path):
    lef.write(SG13G2, BUFFER, drawn, tmp_path / "buffer.lef")
    layout, top = read_gds(drawn)
    shapes, labels = read_lef(tmp_path / "buffer.lef")
    for name, lef_name in LAYERS.lef_names.items():
        drawn_metal = metal(layout, top, name)
        pins = shapes.get(f"{lef_name}.PIN", db.Region())
        obstructions = shapes.get(f"{lef_name}.OBS", db.Region())
        assert (drawn_metal ^ (pins + obstructions)).is_empty(), name
        assert (pins & obstructions).is_empty(), name
        assert (pins - metal(layout, top, name, LAYERS.pin_datatype)).is_empty(), name
    assert labels == {"VDD": {"Metal2.LABEL"}, "VSS": {"Metal2.LABEL"}, "A": {"Metal4.LABEL"},
                      "Q": {"Metal2.LABEL"}, "QB": {"Metal4.LABEL"}}


def test_size_and_origin_are_the_drawn_box(drawn, tmp_path):
    text = lef.write(SG13G2, BUFFER, drawn, tmp_path / "buffer.lef")
    layout, top = read_gds(drawn)
    box = top.dbbox()
    assert words_of(text, "SIZE") == pytest.approx([box.width(), box.height()], abs=1e-9)
    assert words_of(text, "ORIGIN") == pytest.approx([-box.left, -box.bottom], abs=1e-9)
    assert read_lef(tmp_path / "buffer.lef")[0]["OUTLINE"].bbox() == top.bbox()


def words_of(text, keyword):
    line = next(line.split() for line in text.splitlines() if line.split()[:1] == [keyword])
    return [float(word) for word in line[1:-1] if word != "BY"]


def test_pins_in_port_order_with_their_use(drawn, tmp_path):
    text = lef.write(SG13G2, BUFFER, drawn, tmp_path / "buffer.lef")
    lines = [line.strip() for line in text.splitlines()]
    found = {}
    for index, line in enumerate(lines):
        if line.startswith("PIN "):
            found[line.split()[1]] = (lines[index + 1], lines[index + 2])
    assert list(found) == list(BUFFER.ports)
    assert found == {"VDD": ("DIRECTION INOUT ;", "USE POWER ;"), "VSS": ("DIRECTION INOUT ;", "USE GROUND ;"),
                     "A": ("DIRECTION INPUT ;", "USE SIGNAL ;"), "Q": ("DIRECTION OUTPUT ;", "USE SIGNAL ;"),
                     "QB": ("DIRECTION OUTPUT ;", "USE SIGNAL ;")}
    assert "CLASS BLOCK ;" in lines and f"FOREIGN {BUFFER.name} 0 0 ;" in lines


def test_abstract_is_the_same_every_time(drawn, tmp_path):
    first = lef.write(SG13G2, BUFFER, drawn, tmp_path / "first.lef")
    draw(SG13G2, BUFFER, tmp_path / "again.gds")
    assert lef.write(SG13G2, BUFFER, tmp_path / "again.gds", tmp_path / "second.lef") == first
    assert (tmp_path / "second.lef").read_text() == first
    assert sorted(item.name for item in tmp_path.iterdir()) == ["again.gds", "first.lef", "second.lef"]


@pytest.mark.parametrize("value, written", [(0, "0"), (5, "0.005"), (-1230, "-1.23"), (40000, "40"), (-5, "-0.005")])
def test_numbers_are_exact_um(value, written):
    assert lef._number(value) == written


# pins that are missing or off their own metal

def test_port_without_a_pin_fails(drawn, tmp_path):
    def remove(layout, top):
        index, box, text = pin_of(layout, top, "A")
        top.shapes(index).erase(box)
        top.shapes(index).erase(text)
    with pytest.raises(AbbrixError, match="the port A of buffer has no pin"):
        lef.write(SG13G2, BUFFER, changed(drawn, tmp_path / "bare.gds", remove), tmp_path / "bare.lef")
    assert not (tmp_path / "bare.lef").exists()


def test_name_without_a_pin_shape_fails(drawn, tmp_path):
    def remove(layout, top):
        index, box, _ = pin_of(layout, top, "Q")
        top.shapes(index).erase(box)
    with pytest.raises(AbbrixError, match="the port Q of buffer is named on metal2 .* with no pin shape"):
        lef.write(SG13G2, BUFFER, changed(drawn, tmp_path / "unshaped.gds", remove), tmp_path / "unshaped.lef")


@pytest.mark.parametrize("step, fails", [(0, False), (5, True)])
def test_pin_just_past_the_end_of_its_track(drawn, tmp_path, step, fails):
    layout, top = read_gds(drawn)
    _, box, _ = pin_of(layout, top, "A")
    track = next(polygon.bbox() for polygon in metal(layout, top, "metal4").each() if polygon.bbox().contains(box.box.center()))

    def shift(layout, top):
        index, box, text = pin_of(layout, top, "A")
        dx = track.left - box.box.left - step
        top.shapes(index).transform(box, db.Trans(dx, 0))
        top.shapes(index).transform(text, db.Trans(dx, 0))
    path = changed(drawn, tmp_path / "shifted.gds", shift)
    if fails:
        with pytest.raises(AbbrixError, match="the pin of A on metal4 .* is off its metal4"):
            lef.write(SG13G2, BUFFER, path, tmp_path / "shifted.lef")
    else:
        lef.write(SG13G2, BUFFER, path, tmp_path / "shifted.lef")


def test_pin_moved_to_another_metal_fails(drawn, tmp_path):
    def lower(layout, top):
        index, box, text = pin_of(layout, top, "A")
        below = layout.layer(LAYERS.metal3[0], LAYERS.pin_datatype)
        top.shapes(below).insert(box.box)
        top.shapes(below).insert(text.text)
        top.shapes(index).erase(box)
        top.shapes(index).erase(text)
    with pytest.raises(AbbrixError, match="the pin of A on metal3 .* is off its metal3"):
        lef.write(SG13G2, BUFFER, changed(drawn, tmp_path / "lowered.gds", lower), tmp_path / "lowered.lef")


def label_of(layout, top, net):
    for index in layout.layer_indexes():
        for text in top.shapes(index).each(db.Shapes.STexts):
            if text.text.string == net:
                return text.text.trans.disp.to_p()
    raise KeyError(net)


def test_pin_on_the_metal_of_another_port_fails(drawn, tmp_path):
    def move(layout, top):
        index, box, text = pin_of(layout, top, "A")
        offset = label_of(layout, top, "QB") - box.box.center()
        top.shapes(index).transform(box, db.Trans(offset))
        top.shapes(index).transform(text, db.Trans(offset))
    with pytest.raises(AbbrixError, match="the pin of A on metal4 .* lies on the metal of QB$"):
        lef.write(SG13G2, BUFFER, changed(drawn, tmp_path / "moved.gds", move), tmp_path / "moved.lef")


def test_pin_on_the_metal_of_a_probe_fails(tmp_path):
    cell = dataclasses.replace(BUFFER, ports=("VDD", "VSS", "A", "Q"), probes=("QB",))
    draw(SG13G2, cell, tmp_path / "probed.gds")

    def move(layout, top):
        index, box, text = pin_of(layout, top, "A")
        offset = label_of(layout, top, "QB") - box.box.center()
        top.shapes(index).transform(box, db.Trans(offset))
        top.shapes(index).transform(text, db.Trans(offset))
    lef.write(SG13G2, cell, tmp_path / "probed.gds", tmp_path / "probed.lef")
    with pytest.raises(AbbrixError, match="the pin of A on metal4 .* lies on the metal of QB$"):
        lef.write(SG13G2, cell, changed(tmp_path / "probed.gds", tmp_path / "moved.gds", move), tmp_path / "moved.lef")


def test_pin_of_no_port_fails(drawn, tmp_path):
    def add(layout, top):
        index, box, text = pin_of(layout, top, "A")
        top.shapes(index).insert(db.Text("SPARE", text.text.trans))
    with pytest.raises(AbbrixError, match=r"pins \['SPARE'\], which are no ports"):
        lef.write(SG13G2, BUFFER, changed(drawn, tmp_path / "spare.gds", add), tmp_path / "spare.lef")


# missing or garbled inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(AbbrixError, match="no layout of buffer at"):
        lef.write(SG13G2, BUFFER, tmp_path / "none.gds", tmp_path / "none.lef")
    assert list(tmp_path.iterdir()) == []


def test_garbled_gds_fails(drawn, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(drawn.read_bytes()[:300])
    with pytest.raises(AbbrixError, match="is garbled"):
        lef.write(SG13G2, BUFFER, path, tmp_path / "garbled.lef")
    assert not (tmp_path / "garbled.lef").exists()


def test_gds_of_another_cell_fails(drawn, tmp_path):
    other = dataclasses.replace(BUFFER, name="inverter")
    with pytest.raises(AbbrixError, match="holds no cell inverter"):
        lef.write(SG13G2, other, drawn, tmp_path / "other.lef")


def test_kit_without_lef_names_fails(drawn, tmp_path):
    kit = dataclasses.replace(SG13G2, name="nokit", layers=dataclasses.replace(LAYERS, lef_names=None))
    with pytest.raises(AbbrixError, match="the kit nokit gives no LEF names"):
        lef.write(kit, BUFFER, drawn, tmp_path / "nokit.lef")


def test_metal_without_a_lef_name_fails(drawn, tmp_path):
    names = {name: lef_name for name, lef_name in LAYERS.lef_names.items() if name != "metal5"}
    kit = dataclasses.replace(SG13G2, name="nokit", layers=dataclasses.replace(LAYERS, lef_names=names))
    with pytest.raises(AbbrixError, match="buffer has metal5 and the kit nokit gives no LEF name for it"):
        lef.write(kit, BUFFER, drawn, tmp_path / "nokit.lef")


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(BUFFER.name)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(AbbrixError, match="the cell buffer in .* is empty"):
        lef.write(SG13G2, BUFFER, tmp_path / "empty.gds", tmp_path / "empty.lef")
