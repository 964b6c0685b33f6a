import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from abbrix import AbbrixError, gmid, kits, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
LENGTH = 0.13e-6


def small_kit():
    return dataclasses.replace(kits.get("sg13g2"), lengths=(LENGTH,))


def small_spec():
    full = spec.load(spec.limits_path(ROOT, "sg13g2"))
    return dataclasses.replace(full, corners=(full.nominal,))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid")
    result = gmid.build(small_kit(), small_spec(), root, workers=2)
    return root, result


@pytest.fixture(scope="module")
def tables(built):
    root, result = built
    return gmid.Tables.load(result["path"], "sg13g2")


# sweeps against a direct simulation

def operating_point(tmp_path, device, vgs, vds, vsb):
    kit = small_kit()
    mos = kit.nmos if device == "nmos" else kit.pmos
    sign = mos.polarity
    probe = mos.probe.format(name="xdut")
    deck = "\n".join([
        f"* operating point of one {mos.model}",
        *kit.models.lines("tt"),
        ".temp 27",
        f"VD d 0 {sign * vds}",
        f"VG g 0 DC {sign * vgs} AC 1",
        f"VB b 0 {-sign * vsb}",
        f"XDUT d g 0 b {mos.model} w=2u l=0.13u ng=2",
        ".control",
        "op",
        f"print {probe}[ids] {probe}[gm]",
        "ac lin 1 1e6 1e6",
        "print imag(i(vg))/(2*pi*1e6)",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice.run(tmp_path / "op", deck, kit.models.spiceinit(), name="op")
    values = [float(value) for value in re.findall(r"^(?:@|imag).*=\s*(\S+)\s*$", log, re.MULTILINE)]
    assert len(values) == 3, log
    current, transconductance, gate = values
    width = 2.0
    return abs(current) / width, transconductance / width, abs(gate) / width


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_point_matches_operating_point(tables, tmp_path, device):
    current, transconductance, cgg = operating_point(tmp_path, device, 0.55, 0.6, 0.15)
    table = tables.bias(device, "tt", LENGTH, 0.6, 0.15, vgs=0.55)
    assert table.id == pytest.approx(current, rel=0.02)
    assert table.gm == pytest.approx(transconductance, rel=0.02)
    assert table.cgg == pytest.approx(cgg, rel=0.02)


def test_unchanged_table_is_reused(built):
    root, first = built
    assert first["runs"] == 6 and not first["reused"]
    again = gmid.build(small_kit(), small_spec(), root, workers=2)
    assert again["runs"] == 0 and again["reused"]


def test_table_axes_are_the_kits(tables):
    sweep = kits.get("sg13g2").gmid
    assert tables.vgs.size == sweep.vgs_points and tables.vgs[1] == pytest.approx(sweep.vgs_step)
    assert tuple(tables.vds) == sweep.vds
    assert tables.vsb.size == sweep.vsb_points and tables.vsb[-1] == pytest.approx(sweep.vsb_step * (sweep.vsb_points - 1))


def test_full_plan_sweeps_every_corner_in_few_runs():
    sweeps = gmid.plan(kits.get("sg13g2"), spec.load(spec.limits_path(ROOT, "sg13g2")))
    assert len(sweeps) == 14
    assert all(len(sweep.probes) == 5 for sweep in sweeps)
    assert {sweep.name for sweep in sweeps} >= {"nmos_ss_cold", "pmos_ff_hot_low"}


# failures

def test_bad_model_fails_and_leaves_no_table(tmp_path):
    kit = small_kit()
    kit = dataclasses.replace(kit, nmos=dataclasses.replace(kit.nmos, model="sg13_lv_nmoz"))
    with pytest.raises(AbbrixError, match="ngspice failed"):
        gmid.build(kit, small_spec(), tmp_path, workers=2)
    assert not gmid.table_path(tmp_path, "sg13g2").exists()
    assert not list(gmid.table_path(tmp_path, "sg13g2").parent.glob("*.tmp"))


@pytest.mark.parametrize("change, match", [
    ({"vds": (0.05,)}, "VDS"),
    ({"vds": (0.1, 0.05, 0.2)}, "VDS"),
    ({"vgs_points": 1}, "VGS"),
    ({"vsb_step": -0.15}, "VSB"),
    ({"width": 0.0}, "width"),
    ({"fingers": 0}, "finger"),
])
def test_garbled_sweep_of_the_kit_fails(tmp_path, change, match):
    kit = small_kit()
    kit = dataclasses.replace(kit, gmid=dataclasses.replace(kit.gmid, **change))
    with pytest.raises(AbbrixError, match=match):
        gmid.build(kit, small_spec(), tmp_path, workers=2)
    assert not gmid.table_path(tmp_path, "sg13g2").exists()


def test_missing_raw_fails(tmp_path):
    with pytest.raises(AbbrixError, match="no data"):
        gmid.read_raw(tmp_path / "sweep.raw")


@pytest.mark.parametrize("keep", [0, 200, -100])
def test_truncated_raw_fails(built, tmp_path, keep):
    root, _ = built
    raw = (root / "build/sg13g2/gmid_runs/nmos_tt/sweep.raw").read_bytes()
    assert len(gmid.read_raw(root / "build/sg13g2/gmid_runs/nmos_tt/sweep.raw")) == len(kits.get("sg13g2").gmid.vds)
    cut = tmp_path / "sweep.raw"
    cut.write_bytes(raw[:keep] if keep else b"")
    with pytest.raises(AbbrixError):
        gmid.read_raw(cut)


def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AbbrixError, match="PDK_ROOT"):
        gmid.build(small_kit(), small_spec(), tmp_path)
    assert not gmid.table_path(tmp_path, "sg13g2").exists()


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(AbbrixError, match="nokit"):
        gmid.build("nokit", small_spec(), tmp_path)
    with pytest.raises(AbbrixError, match="nokit"):
        gmid.load("nokit", tmp_path)


def test_zero_workers_fail(tmp_path):
    with pytest.raises(AbbrixError, match="workers"):
        gmid.build(small_kit(), small_spec(), tmp_path, workers=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AbbrixError, match="no gm/ID table"):
        gmid.Tables.load(tmp_path / "gmid.npz", "sg13g2")


@pytest.mark.parametrize("fraction", [0.0, 0.1, 0.5, 0.9])
def test_truncated_table_fails(built, tmp_path, fraction):
    data = built[1]["path"].read_bytes()
    cut = tmp_path / "gmid.npz"
    cut.write_bytes(data[: int(len(data) * fraction)])
    with pytest.raises(AbbrixError):
        gmid.Tables.load(cut, "sg13g2")


def test_text_table_fails(tmp_path):
    path = tmp_path / "gmid.npz"
    path.write_text("not a table\n")
    with pytest.raises(AbbrixError, match="garbled"):
        gmid.Tables.load(path, "sg13g2")


def rewrite(source, target, **changes):
    with np.load(source, allow_pickle=False) as data:
        fields = {key: data[key] for key in data.files}
    fields.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del fields[key]
    with open(target, "wb") as stream:
        np.savez(stream, **fields)
    return target


def test_table_without_a_quantity_fails(built, tmp_path):
    path = rewrite(built[1]["path"], tmp_path / "gmid.npz", gm=None)
    with pytest.raises(AbbrixError, match="lacks gm"):
        gmid.Tables.load(path, "sg13g2")


def test_table_of_another_kit_fails(built, tmp_path):
    path = rewrite(built[1]["path"], tmp_path / "gmid.npz", kit=np.array("nokit"))
    with pytest.raises(AbbrixError, match="nokit"):
        gmid.Tables.load(path, "sg13g2")
    with pytest.raises(AbbrixError, match="sg13g2"):
        gmid.Tables.load(built[1]["path"], "nokit")


def test_table_of_another_format_fails(built, tmp_path):
    path = rewrite(built[1]["path"], tmp_path / "gmid.npz", format=np.array(gmid.FORMAT + 1))
    with pytest.raises(AbbrixError, match="format"):
        gmid.Tables.load(path, "sg13g2")


def test_table_with_wrong_shape_fails(built, tmp_path):
    with np.load(built[1]["path"]) as data:
        short = data["id"][..., :-1]
    path = rewrite(built[1]["path"], tmp_path / "gmid.npz", id=short)
    with pytest.raises(AbbrixError, match="shape"):
        gmid.Tables.load(path, "sg13g2")


def test_garbled_table_is_rebuilt(built, tmp_path):
    root = tmp_path
    shutil.copytree(built[0] / "build", root / "build")
    path = gmid.table_path(root, "sg13g2")
    path.write_bytes(path.read_bytes()[:1000])
    result = gmid.build(small_kit(), small_spec(), root, workers=2)
    assert result["runs"] == 6
    gmid.Tables.load(path, "sg13g2")


# lookups

def test_lookup_at_the_table_edges(tables):
    for vgs, vds, vsb in ((0.0, 0.05, 0.0), (1.35, 1.35, 1.35)):
        assert tables.lookup("nmos", "tt", LENGTH, "id", vgs, vds, vsb) > 0


@pytest.mark.parametrize("vgs, vds, vsb, axis", [
    (-0.001, 0.6, 0.0, "VGS"), (1.351, 0.6, 0.0, "VGS"),
    (0.6, 0.049, 0.0, "VDS"), (0.6, 1.351, 0.0, "VDS"),
    (0.6, 0.6, -0.001, "VSB"), (0.6, 0.6, 1.351, "VSB"),
])
def test_lookup_just_outside_fails(tables, vgs, vds, vsb, axis):
    with pytest.raises(AbbrixError, match=axis):
        tables.lookup("nmos", "tt", LENGTH, "gm", vgs, vds, vsb)


@pytest.mark.parametrize("device, corner, length, quantity, match", [
    ("nmos", "tt", 0.18e-6, "gm", "length"),
    ("nmos", "sf_low", LENGTH, "gm", "corner"),
    ("nfet", "tt", LENGTH, "gm", "device"),
    ("nmos", "tt", LENGTH, "vth", "quantity"),
])
def test_lookup_of_something_not_in_the_table_fails(tables, device, corner, length, quantity, match):
    with pytest.raises(AbbrixError, match=match):
        tables.lookup(device, corner, length, quantity, 0.6, 0.6)


def test_interpolation_lies_between_grid_points(tables):
    low = tables.lookup("nmos", "tt", LENGTH, "id", 0.6, 0.6)
    high = tables.lookup("nmos", "tt", LENGTH, "id", 0.61, 0.6)
    middle = tables.lookup("nmos", "tt", LENGTH, "id", 0.605, 0.6)
    assert middle == pytest.approx((low + high) / 2)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("target", [6.0, 10.0, 14.0, 18.0])
def test_inverse_lookup_round_trips(tables, device, target):
    bias = tables.bias(device, "tt", LENGTH, 0.63, 0.07, gm_id=target)
    assert bias.gm_id == pytest.approx(target, rel=1e-9)
    assert tables.lookup(device, "tt", LENGTH, "gm_id", bias.vgs, 0.63, 0.07) == pytest.approx(target, rel=1e-9)
    assert tables.lookup(device, "tt", LENGTH, "id", bias.vgs, 0.63, 0.07) == pytest.approx(bias.id, rel=1e-9)
    assert bias.ft == pytest.approx(bias.gm / (2 * math.pi * (bias.cgs + bias.cgd + bias.cgb)))
    assert bias.width(bias.id * 3.0) == pytest.approx(3.0)


def test_inverse_lookup_is_ordered(tables):
    strong = tables.bias("nmos", "tt", LENGTH, 0.6, gm_id=8.0)
    weak = tables.bias("nmos", "tt", LENGTH, 0.6, gm_id=16.0)
    assert strong.vgs > weak.vgs and strong.id > weak.id and strong.ft > weak.ft


def test_inverse_lookup_outside_fails(tables):
    ratio = [tables.lookup("nmos", "tt", LENGTH, "gm_id", vgs, 0.6) for vgs in tables.vgs]
    with pytest.raises(AbbrixError, match="outside"):
        tables.bias("nmos", "tt", LENGTH, 0.6, gm_id=max(ratio) * 1.01)
    with pytest.raises(AbbrixError, match="outside"):
        tables.bias("nmos", "tt", LENGTH, 0.6, gm_id=min(ratio) * 0.99)


def test_bias_needs_exactly_one_target(tables):
    with pytest.raises(AbbrixError, match="exactly one"):
        tables.bias("nmos", "tt", LENGTH, 0.6)
    with pytest.raises(AbbrixError, match="exactly one"):
        tables.bias("nmos", "tt", LENGTH, 0.6, gm_id=10.0, vgs=0.6)


def synthetic(ratio):
    vgs = np.arange(len(ratio), dtype=float)
    shape = (1, 1, 1, 2, 2, len(ratio))
    arrays = {quantity: np.ones(shape) for quantity in gmid.QUANTITIES}
    arrays["gm"] = np.broadcast_to(np.array(ratio, float), shape).copy()
    return gmid.Tables("sg13g2", "", ["nmos"], ["tt"], [LENGTH], vgs, [0.0, 1.0], [0.0, 1.0], arrays)


@pytest.mark.parametrize("ratio, expected", [
    ([5.0, 20.0, 10.0, 6.0, 2.0], 2.5),
    ([2.0, 6.0, 10.0, 20.0, 5.0], 3.8),
])
def test_inverse_lookup_takes_the_highest_crossing(ratio, expected):
    bias = synthetic(ratio).bias("nmos", "tt", LENGTH, 0.5, gm_id=8.0)
    assert bias.vgs == pytest.approx(expected)


def test_table_with_no_current_fails():
    tables = synthetic([5.0, 4.0, 3.0])
    arrays = dict(tables.arrays, id=np.zeros_like(tables.arrays["id"]))
    with pytest.raises(AbbrixError, match="not positive"):
        gmid.Tables("sg13g2", "", ["nmos"], ["tt"], [LENGTH], tables.vgs, [0.0, 1.0], [0.0, 1.0], arrays)


# VGS for a current density, as the sizing asks

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("vgs", [0.35, 0.55, 0.8])
def test_vgs_for_a_density_round_trips(tables, device, vgs):
    density = tables.lookup(device, "tt", LENGTH, "id", vgs, 0.6, 0.1)
    assert tables.vgs_at(device, "tt", LENGTH, density, 0.6, 0.1) == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_diode_vgs_has_its_drain_at_its_gate(tables, device):
    vgs = 0.6
    density = tables.lookup(device, "tt", LENGTH, "id", vgs, vgs)
    assert tables.vgs_at(device, "tt", LENGTH, density, 0.0, diode=True) == pytest.approx(vgs, abs=2e-3)


def test_density_outside_the_table_fails(tables):
    top = tables.lookup("nmos", "tt", LENGTH, "id", float(tables.vgs[-1]), 0.6)
    with pytest.raises(AbbrixError, match="cannot carry"):
        tables.vgs_at("nmos", "tt", LENGTH, top * 1.01, 0.6)
    with pytest.raises(AbbrixError, match="cannot carry"):
        tables.vgs_at("nmos", "tt", LENGTH, -1e-9, 0.6)
