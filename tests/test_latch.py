import math
import re
from pathlib import Path

import pytest

from abbrix import AbbrixError, flow, gmid, latch, netlist, ngspice, spec
from abbrix.circuit import Cell
from abbrix.kits.sg13g2 import SG13G2
from abbrix.sizing import Choices, Designer, protecting_failures

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"
HOLD, WINDOW = 400e-12, 600e-12
SPARE = 1 - latch.LATCH_SPARE


def figures(t_set=100e-12, t_decide=200e-12):
    return {"t_set": t_set, "t_decide": t_decide}


def designer():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make views before pytest")
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    return Designer(SG13G2, limits, gmid.load("sg13g2", ROOT))


def saved():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    return flow.load_sizing(SIZING)


# the check

@pytest.mark.parametrize("key, bound", [("t_set", HOLD), ("t_decide", WINDOW)])
def test_check_fails_just_past_each_window(key, bound):
    inside = figures(**{key: SPARE * bound - 0.1e-12})
    past = figures(**{key: SPARE * bound + 0.1e-12})
    assert latch.check({"tt": inside}, HOLD, WINDOW) == []
    failures = latch.check({"tt": past}, HOLD, WINDOW)
    assert len(failures) == 1 and "at tt" in failures[0]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_check_names_the_slow_corner_in_either_order(order):
    times = {"tt": figures(), "ss_hot": figures(t_decide=SPARE * WINDOW + 5e-12)}
    failures = latch.check({name: times[name] for name in order}, HOLD, WINDOW)
    assert len(failures) == 1 and "at ss_hot" in failures[0]


@pytest.mark.parametrize("broken", [{"t_set": math.nan}, {"t_decide": math.nan}, {}])
def test_check_with_a_missing_time_fails(broken):
    times = figures() if broken else {"t_set": 100e-12}
    times |= broken
    assert latch.check({"tt": times}, HOLD, WINDOW)


@pytest.mark.parametrize("missing", ["t_pd", "t_latf"])
def test_check_without_a_phase_fails(missing):
    sizing = saved()
    phases = {name: time for name, time in sizing.phases.items() if name != missing}
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    broken = type(sizing)(**{**sizing.__dict__, "phases": phases})
    assert any(failure.startswith("latch:") for failure in protecting_failures(broken, limits))


def test_saved_sizing_without_the_latch_at_a_corner_fails():
    sizing = saved()
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    assert not [failure for failure in protecting_failures(sizing, limits) if failure.startswith("latch:")]
    latch_figures = {name: value for name, value in sizing.latch.items() if name != "ss_cold"}
    broken = type(sizing)(**{**sizing.__dict__, "latch": latch_figures})
    assert any("not at every corner" in failure for failure in protecting_failures(broken, limits))


# the sizing on the tables

def test_sizing_takes_the_least_scale_that_fits():
    sizing = saved()
    scale = sizing.latch["scale"]
    index = latch.LATCH_SCALES.index(scale)
    assert index > 0, "the least scale fits, so no smaller one can be shown to miss"
    work = designer()
    width = sizing.devices["LI1"][0]
    smaller = latch.devices(work.choices, width, latch.LATCH_SCALES[index - 1])
    times = {name: latch.decision(work, smaller, work._corner(name), point.gain_db)
             for name, point in sizing.points.items()}
    assert latch.check(times, *latch.windows(sizing.phases))


def test_pair_without_room_in_the_latch_input_share_fails():
    work = designer()
    work.choices = Choices.of(SG13G2, latch_input=0.3e-15)
    with pytest.raises(AbbrixError, match="latch input share"):
        latch.pair_width(work, work.choices.sl_width)


# the decision time against ngspice

LATCH_PORTS = ("VDD", "VSS", "LP", "LN", "LAT", "Q", "QB", "SN", "RN")
BENCH = """* latch alone: a decision against the input step, then the other way
.param step={step} vcml={vcml}
VDD vdd 0 {vdd}
VLP lp 0 PWL(0 {{vcml-step/2}} 1.9n {{vcml-step/2}} 1.92n {{vcml+step/2}})
VLN ln 0 PWL(0 {{vcml+step/2}} 1.9n {{vcml+step/2}} 1.92n {{vcml-step/2}})
VLAT lat 0 PWL(0 0 1n 0 1.02n {vdd} 1.6n {vdd} 1.62n 0 3n 0 3.02n {vdd} 4n {vdd} 4.02n 0)
XL vdd 0 lp ln lat q qb sn rn latch_alone
.tran 1p 4.5n
.meas tran t_set trig v(lat) val={half} rise=2 targ v(sn) val={half} td=2.9n fall=1
.meas tran t_decide trig v(lat) val={half} rise=2 targ v(q) val={half} td=2.9n rise=1
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "sf_low", "ss_cold"])
def test_decision_time_agrees_with_ngspice(tmp_path, corner):
    sizing = saved()
    work = designer()
    where = work._corner(corner)
    names = [name for name in sizing.devices if name[:2] in ("LI", "LT", "LC", "LR") or name[:2] in ("QP", "QF", "QN", "QM")]
    cell = netlist.slice_cell(sizing)
    devices = tuple(device for device in cell.devices if device.name in names)
    alone = Cell("latch_alone", LATCH_PORTS, devices)
    c = work.choices
    wiring = {"SN": c.wiring_latch, "RN": c.wiring_latch, "Q": c.latch_load, "QB": c.latch_load}
    predicted = sizing.latch[where.name]
    vdd = where.vdd
    text = "\n".join([*SG13G2.models.lines(where.process, where.cap), f".temp {where.temp:g}",
                      netlist.spice(SG13G2, alone, wiring=wiring),
                      BENCH.format(step=predicted["step"], vcml=c.vcml_fraction * vdd, vdd=vdd, half=vdd / 2)])
    log = ngspice.run(tmp_path / "latch", f"* latch alone at {corner}\n" + text, SG13G2.models.spiceinit())
    measured = {name: float(value) for name, value in re.findall(r"^(t_set|t_decide)\s*=\s*([-+\d.eE]+)", log, re.M)}
    assert set(measured) == {"t_set", "t_decide"}, log[-2000:]
    for key in ("t_set", "t_decide"):
        ratio = measured[key] / predicted[key]
        assert 0.6 <= ratio <= 1.6, f"{key}: ngspice {measured[key] * 1e12:.1f} ps, the sizing {predicted[key] * 1e12:.1f} ps"


@pytest.mark.parametrize("missing", ["t_lat", "t_pd", "t_latf"])
def test_windows_without_a_phase_are_not_numbers(missing):
    phases = {"t_lat": 3.2e-9, "t_pd": 3.6e-9, "t_latf": 3.8e-9}
    del phases[missing]
    hold, window = latch.windows(phases)
    assert math.isnan(hold) if missing != "t_latf" else hold == pytest.approx(400e-12)
    assert math.isnan(window) if missing != "t_pd" else window == pytest.approx(600e-12)
