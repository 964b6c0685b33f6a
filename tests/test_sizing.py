import dataclasses
import math
from pathlib import Path

import pytest

from abbrix import AbbrixError, gmid, sizing, spec
from abbrix.kits.sg13g2 import SG13G2
from abbrix.sizing import (LOOP_GAIN_MAX, PERIOD_SPARE, CheckFailed, Choices, Designer, check_gate_reset,
                           check_loop_gain, check_offset_range, check_phases, check_saturation, check_vcm_droop,
                           conversion_end, finger, gate_charge, gate_gap, greatest, least, mim_capacitance, mim_side,
                           predicted_misses, settle_time, vcm_droop, worst_gain)
from cases.typical_sizing import PHASES, TAP, TYPICAL

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"
PERIOD = 2e-9

# A skew of 5% moves the gate by at least 5% of its distance from VCM, so the match bound always binds before the
# level bound. The level cases therefore run without skew. At MATCH_TIME the real switch leaves the gates about
# 0.30 mV apart and 1.9 mV from VCM.
LEVEL_TIME = 200e-12
MATCH_TIME = 550e-12


def corners(*points):
    return {point.corner: point for point in points}


def saturated(corner, margin):
    return dataclasses.replace(TYPICAL, corner=corner, saturation=dict(TYPICAL.saturation, MT=margin))


def offset_held(corner, share):
    held = 4 * TYPICAL.offset_sigma * TYPICAL.a1 * TYPICAL.a2
    return dataclasses.replace(TYPICAL, corner=corner, output_range=held / share)


def reset_level(corner, level):
    point = dataclasses.replace(TYPICAL, corner=corner)
    reached, _ = gate_gap(point, LEVEL_TIME, TAP)
    return dataclasses.replace(point, vcm=point.vcm * level / reached)


def without_skew(check):
    def run(points):
        skew, sizing.SWITCH_SKEW = sizing.SWITCH_SKEW, 0.0
        try:
            return check(points)
        finally:
            sizing.SWITCH_SKEW = skew
    return run


def reset_match(corner, match):
    point = dataclasses.replace(TYPICAL, corner=corner)
    _, reached = gate_gap(point, MATCH_TIME, TAP)
    return dataclasses.replace(point, vcm=point.vcm * match / reached)


def looped(corner, loop):
    return dataclasses.replace(TYPICAL, corner=corner, loop_gain=loop)


RESERVOIR = 50e-12


def drooped(corner, droop):
    return dataclasses.replace(TYPICAL, corner=corner, vcm=TYPICAL.vcm * droop / vcm_droop(TYPICAL, RESERVOIR))


# each check as (case maker, run on points, failing value, passing value)
CHECKS = {
    "saturation": (saturated, check_saturation, 0.049, 0.051),
    "offset range": (offset_held, check_offset_range, 1.001, 0.999),
    "gate level": (reset_level, without_skew(lambda points: check_gate_reset(points, LEVEL_TIME, TAP)), 20.1e-3, 19.9e-3),
    "gate match": (reset_match, lambda points: check_gate_reset(points, MATCH_TIME, TAP), 0.31e-3, 0.29e-3),
    "loop gain": (looped, check_loop_gain, LOOP_GAIN_MAX * 1.01, LOOP_GAIN_MAX * 0.99),
    "VCM droop": (drooped, lambda points: check_vcm_droop(points, RESERVOIR), 20.1e-3, 19.9e-3),
}


# protecting checks at their limits

@pytest.mark.parametrize("name", CHECKS)
def test_check_fails_just_past_its_limit(name):
    make, check, failing, _ = CHECKS[name]
    failures = check(corners(make("tt", failing)))
    assert len(failures) == 1
    assert "tt" in failures[0]


@pytest.mark.parametrize("name", CHECKS)
def test_check_passes_just_inside_its_limit(name):
    make, check, _, passing = CHECKS[name]
    assert check(corners(make("tt", passing))) == []


def test_saturation_failure_names_the_device():
    failures = check_saturation(corners(saturated("ss_hot", 0.049)))
    assert len(failures) == 1
    assert failures[0].startswith("saturation") and "MT" in failures[0] and "ss_hot" in failures[0]


def test_gate_cases_test_one_bound_each():
    level, match = without_skew(lambda points: gate_gap(points["tt"], LEVEL_TIME, TAP))(corners(reset_level("tt", 20.1e-3)))
    assert level == pytest.approx(20.1e-3) and match == 0
    level, match = gate_gap(reset_match("tt", 0.31e-3), MATCH_TIME, TAP)
    assert match == pytest.approx(0.31e-3) and level < 10e-3
    assert 0.6 < reset_match("tt", 0.31e-3).vcm < 1.0


def test_skew_moves_the_gates_by_at_least_its_share():
    level, match = gate_gap(TYPICAL, LEVEL_TIME, TAP)
    assert match >= 0.05 * level


def test_gate_reset_charges_the_corner_capacitor():
    # the smallest capacitors of a corner reset faster, so the same time leaves the gate closer
    small = dataclasses.replace(TYPICAL, cin=TYPICAL.cin * 0.9, cap_scale=0.9)
    assert gate_gap(small, 500e-12, TAP)[0] < gate_gap(TYPICAL, 500e-12, TAP)[0]


def test_droop_counts_the_corner_reservoir():
    small = dataclasses.replace(TYPICAL, cap_scale=0.9)
    assert vcm_droop(small, RESERVOIR) == pytest.approx(vcm_droop(TYPICAL, RESERVOIR) / 0.9)
    assert gate_charge(TYPICAL) == pytest.approx(2 * (TYPICAL.cin + TYPICAL.gate_common) * TYPICAL.vcm)


# A figure that could not be computed must not pass a check.
@pytest.mark.parametrize("name", CHECKS)
def test_check_with_an_unknown_figure_fails(name):
    make, check, _, passing = CHECKS[name]
    point = make("tt", passing)
    if name == "saturation":
        point = saturated("tt", math.nan)
    elif name == "offset range":
        point = dataclasses.replace(point, output_range=math.nan)
    elif name == "loop gain":
        point = dataclasses.replace(point, loop_gain=math.nan)
    else:
        point = dataclasses.replace(point, vcm=math.nan)
    assert check(corners(point)), f"{name} passes a point with a NaN figure"


# worst picks in both orders

@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("first_fails", [True, False])
def test_check_names_the_failing_corner(name, first_fails):
    make, check, failing, passing = CHECKS[name]
    first, second = (failing, passing) if first_fails else (passing, failing)
    failures = check(corners(make("ss_hot", first), make("fs_low", second)))
    expected, other = ("ss_hot", "fs_low") if first_fails else ("fs_low", "ss_hot")
    assert len(failures) == 1
    assert expected in failures[0] and other not in failures[0]


@pytest.mark.parametrize("gains, worst", [((24.6, 24.8), "ss_hot"), ((24.8, 24.6), "fs_low")])
def test_worst_gain_picks_the_least(gains, worst):
    points = corners(dataclasses.replace(TYPICAL, corner="ss_hot", gain_db=gains[0]),
                     dataclasses.replace(TYPICAL, corner="fs_low", gain_db=gains[1]))
    assert worst_gain(points, ["ss_hot", "fs_low"]) == worst
    assert worst_gain(points, ["fs_low", "ss_hot"]) == worst


def test_worst_gain_skips_unlisted_corners():
    points = corners(dataclasses.replace(TYPICAL, corner="tt", gain_db=27.0),
                     dataclasses.replace(TYPICAL, corner="ss_hot", gain_db=24.7),
                     dataclasses.replace(TYPICAL, corner="ss_cold", gain_db=23.0))
    assert worst_gain(points, ["tt", "ss_hot"]) == "ss_hot"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_and_greatest_in_both_orders(order):
    values = {"a": 1.0, "b": 2.0}
    assert least(values, list(order)) == "a"
    assert greatest(values, list(order)) == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_figure_that_is_not_a_number_is_the_worst_either_way(order):
    values = {"a": math.nan, "b": 2.0}
    assert least(values, list(order)) == "a"
    assert greatest(values, list(order)) == "a"


# phases

def shifted(**changes):
    return dict(PHASES, **changes)


def test_phases_in_order_pass():
    assert check_phases(PHASES, PERIOD) == []


@pytest.mark.parametrize("late, early", [("t_aze", "t_az"), ("t_az", "t_amp"), ("t_amp", "t_lat"), ("t_lat", "t_pd"),
                                          ("t_pd", "t_latf")])
def test_phases_out_of_order_fail(late, early):
    # the earlier phase just after the later one
    failures = check_phases(shifted(**{late: PHASES[early] * 1.01}), PERIOD)
    assert failures and late in failures[0] and early in failures[0]


def test_phases_that_meet_fail():
    assert check_phases(shifted(t_latf=PHASES["t_pd"]), PERIOD)


@pytest.mark.parametrize("part", ["t_latf", "t_down"])
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_conversion_end_against_the_period(part, share, fails):
    room = (1 - PERIOD_SPARE) * PERIOD
    if part == "t_latf":
        phases = shifted(t_latf=room * share)
    else:
        phases = shifted(t_down=room * share - PHASES["t_pd"])
    assert conversion_end(phases) == pytest.approx(room * share)
    failures = check_phases(phases, PERIOD)
    assert bool(failures) == fails
    if fails:
        assert "ends at" in failures[0]


@pytest.mark.parametrize("missing", ["t_lat", "t_down"])
def test_phases_with_a_missing_time_fail(missing):
    phases = dict(PHASES)
    del phases[missing]
    assert check_phases(phases, PERIOD)


# predicted rows, each at its limit plus and minus 1%

def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


def predicted(spec_, gain=None, fault=None, on=None, standby=None, energy=None):
    listed = [corner.name for corner in spec_.corners]
    points = {name: dataclasses.replace(TYPICAL, corner=name, gain_db=30.0, standby_current=0.1e-6) for name in listed}
    fault_db = {name: 20.0 for name in listed}
    phases = dict(PHASES, t_on90=0.1e-9)
    total = {"total": 0.1e-12}
    if gain is not None:
        points["ss_hot"] = dataclasses.replace(points["ss_hot"], gain_db=gain)
    if fault is not None:
        fault_db = {name: fault for name in listed}
    if on is not None:
        phases["t_on90"] = on
    if standby is not None:
        points["tt"] = dataclasses.replace(points["tt"], standby_current=standby)
    if energy is not None:
        total = {"total": energy}
    return predicted_misses(spec_, points, fault_db, phases, total)


def prediction_cases():
    limit = limits()
    gain, power_on = limit.row("gain").min, limit.row("power_on").max * 1e-9
    standby, energy = limit.row("powerdown_current").max * 1e-6, 0.8 * limit.row("energy").max * 1e-12
    return {"gain": ("gain", gain * 0.99, gain * 1.01), "fault": ("fault", gain * 1.01, gain * 0.99),
            "power-on": ("on", power_on * 1.01, power_on * 0.99),
            "powered-down current": ("standby", standby * 1.01, standby * 0.99),
            "energy": ("energy", energy * 1.01, energy * 0.99)}


@pytest.mark.parametrize("name", ["gain", "fault", "power-on", "powered-down current", "energy"])
def test_predicted_row_at_its_limit(name):
    limit = limits()
    argument, missing, met = prediction_cases()[name]
    assert predicted(limit) == []
    notes = predicted(limit, **{argument: missing})
    assert len(notes) == 1
    assert predicted(limit, **{argument: met}) == []
    assert predicted(limit, **{argument: math.nan}), f"a NaN {name} writes no note"


@pytest.mark.parametrize("first", [True, False])
def test_fault_note_names_the_corner_of_the_least_faulted_gain(first):
    limit = limits()
    listed = [corner.name for corner in limit.corners]
    points = {name: dataclasses.replace(TYPICAL, corner=name, gain_db=30.0, standby_current=0.1e-6) for name in listed}
    fault_db = {name: 25.0 for name in listed}
    fault_db["ss_hot" if first else "fs_low"] = 24.5
    notes = predicted_misses(limit, points, fault_db, dict(PHASES, t_on90=0.1e-9), {"total": 0.1e-12})
    assert len(notes) == 1 and ("ss_hot" if first else "fs_low") in notes[0]


# designer on the built tables

BROKEN = {"vcm_margin": 0.0}


@pytest.fixture(scope="module")
def tables():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make views before pytest")
    return gmid.load("sg13g2", ROOT)


def test_designer_stops_on_a_failed_check(tables):
    designer = Designer(SG13G2, limits(), tables, Choices.of(SG13G2, **BROKEN))
    with pytest.raises(CheckFailed, match=r"saturation: MT at \w+ has .* more\)"):
        designer.design()


def test_designer_solves_every_corner_and_crossing(tables):
    designer = Designer(SG13G2, limits(), tables)
    names = {corner.name for corner in designer.corners}
    assert names == {"tt", "ss_hot", "ff_cold", "sf_low", "fs_low", "ss_hot_bcs", "ss_cold", "ff_hot_low"}


def test_capacitor_corner_lowers_the_divider(tables):
    # ss_hot and ss_hot_bcs differ only in their capacitors
    designer = Designer(SG13G2, limits(), tables)
    widths = {name: (width, length * 1e-6) for name, (width, length, _) in built_sizing().devices.items()}
    hot, small = (designer.solve(widths, 0.9, 0.8, 100e-15, name) for name in ("ss_hot", "ss_hot_bcs"))
    assert hot.cin == pytest.approx(110e-15) and small.cin == pytest.approx(90e-15)
    assert small.divider < hot.divider and small.gain_db < hot.gain_db
    # the charge that SZ leaves lifts the smaller gate node further
    assert small.injection > hot.injection > 0


def built_sizing():
    from abbrix import flow
    return flow.load_sizing(ROOT / "build" / "sg13g2" / "sizing.json")


def test_lookups_outside_the_tables_fail_and_only_cut_off_is_clamped(tables):
    designer = Designer(SG13G2, limits(), tables)
    with pytest.raises(AbbrixError, match="VDS"):
        designer.bias("pmos", "tt", 0.13e-6, 0.02, vgs=0.0)
    with pytest.raises(AbbrixError, match="VDS"):
        designer.bias("nmos", "tt", 0.13e-6, 1.4, vgs=0.5)
    assert designer.near_cutoff(0.0) == tables.vds[0] and designer.near_cutoff(2.0) == tables.vds[-1]
    assert designer.near_cutoff(0.3) == 0.3


def test_choices_come_from_the_kit():
    assert Choices.of(SG13G2).wiring_gate == SG13G2.extra["sizing"]["wiring_gate"]
    assert Choices.of(SG13G2, r2=0.5).r2 == 0.5


@pytest.mark.parametrize("change, message", [("drop", "gives no sizing choice wiring_gate"),
                                             ("add", "unknown sizing choices colour")])
def test_kit_with_missing_or_unknown_choices_fails(change, message):
    sizing = dict(SG13G2.extra["sizing"])
    if change == "drop":
        del sizing["wiring_gate"]
    else:
        sizing["colour"] = 1.0
    kit = dataclasses.replace(SG13G2, extra={"sizing": sizing})
    with pytest.raises(AbbrixError, match=message):
        Choices.of(kit)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(AbbrixError, match="no capacitor corner 'nocap'"):
        SG13G2.cap_scale("nocap")


# settling of two real poles

def test_settle_time_of_one_pole():
    tau = 300e-12
    assert settle_time(tau, tau * 1e-6, 0.9) == pytest.approx(tau * math.log(10), rel=1e-4)
    assert settle_time(tau * 1e-6, tau, 0.9) == pytest.approx(tau * math.log(10), rel=1e-4)


@pytest.mark.parametrize("taus", [(200e-12, 100e-12), (100e-12, 200e-12)])
def test_settle_time_of_two_poles(taus):
    # with one pole at half the other's time constant the response is (1 - exp(-t/tau))**2
    slow = max(taus)
    expected = -slow * math.log(1 - math.sqrt(0.9))
    assert settle_time(*taus, 0.9) == pytest.approx(expected, rel=1e-4)


def test_settle_time_of_a_double_pole():
    # 1 - (1 + x) exp(-x) = 0.9 at x = 3.8897
    assert settle_time(100e-12, 100e-12, 0.9) == pytest.approx(388.97e-12, rel=2e-3)


def test_settle_time_of_no_fraction_is_zero():
    assert settle_time(100e-12, 50e-12, 0.0) == 0.0


# Real poles never reach the final value, so a finite time would be wrong.
@pytest.mark.parametrize("fraction", [1.0, 1.5])
def test_settle_time_that_is_never_reached(fraction):
    try:
        reached = settle_time(100e-12, 50e-12, fraction)
    except AbbrixError:
        return
    assert reached == math.inf, f"settle_time returned {reached * 1e9:.3f} ns for a fraction of {fraction}"


# helpers

@pytest.mark.parametrize("width, fingers", [(2.0, 1), (2.01, 2), (4.0, 2), (4.01, 3)])
def test_finger_count_at_the_finger_limit(width, fingers):
    devices = finger({"M1": (width, 0.13e-6)}, 2.0, SG13G2)
    total, length, count = devices["M1"]
    assert count == fingers
    assert total / count <= 2.0
    assert length == 0.13
    each = total / count * 100
    assert each == pytest.approx(round(each))


def test_finger_is_never_narrower_than_the_kit_allows():
    assert finger({"S1": (0.05, 0.13e-6)}, 2.0, SG13G2)["S1"] == (0.15, 0.13, 1)


@pytest.mark.parametrize("side", [5.0, 12.34, 70.0])
def test_mim_side_inverts_mim_capacitance(side):
    assert mim_side(SG13G2, mim_capacitance(SG13G2, side)) == side
