import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from abbrix import AbbrixError, gmid, spec
from abbrix.kits.sg13g2 import SG13G2
from abbrix.sizing import (INPUT_SETTLED, LOOP_GAIN_MAX, PERIOD_SPARE, CheckFailed, Choices, Designer,
                           check_input_switch, check_loop_gain, check_offset_range, check_period, check_phase_order,
                           check_reset, check_saturation, check_vcm_droop, conversion_end, finger, gate_charge, greatest,
                           latest, least, lifted, line_cap, mim_capacitance, mim_side, network, predicted_misses,
                           protecting_checks, reset_errors, reset_gap, settle_time, switch_misses, thresholds,
                           vcm_recovery, vcm_sag, worst_gain)
from cases.typical_sizing import PHASES, TAP, TYPICAL, V0, at

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"
PERIOD = 2e-9


def corners(*points):
    return {point.corner: point for point in points}


def saturated(corner, margin):
    return dataclasses.replace(TYPICAL, corner=corner, saturation=dict(TYPICAL.saturation, MT=margin))


def offset_held(corner, share):
    held = 4 * TYPICAL.offset_sigma * TYPICAL.a1 * TYPICAL.a2
    return dataclasses.replace(TYPICAL, corner=corner, output_range=held / share)


# The mid-scale tap sits on V0, so its plate does not step at t_tap and both errors scale with VCM.
MID = {"32": V0}
HELD = 0.01


def reset_plate(corner, level):
    point = at(corner)
    plate, _ = reset_gap(point, "32", V0, TAP, V0, PHASES["t_tap"], PHASES["t_aze"])
    return dataclasses.replace(point, vcm=point.vcm * level / plate)


def reset_gate(corner, level):
    # with the plate held the gate rises with one time constant, through SZ onto CIN and its own capacitance
    point = at(corner, v0_ohms=HELD, ref_ohms={"32": HELD})
    ohms = PHASES["t_aze"] / ((point.cin + point.gate_common) * math.log(point.vcm / level))
    return dataclasses.replace(point, reset_ohms=ohms)


def input_load(point):
    return point.plate_cap + point.cin * point.gate_cap / (point.cin + point.gate_cap)


def input_share(corner, share):
    window = PHASES["t_lat"] - PHASES["t_amp"]
    ohms = share * window / (input_load(TYPICAL) * math.log(1 / INPUT_SETTLED)) - TAP
    return at(corner, input_ohms=dict(TYPICAL.input_ohms, **{"32": ohms}))


def looped(corner, loop):
    return dataclasses.replace(TYPICAL, corner=corner, loop_gain=loop)


RESERVOIR = 50e-12


def sagged(corner, sag):
    """The sag scales with VCM, and the typical driver brings it back well inside the period."""
    return dataclasses.replace(TYPICAL, corner=corner, vcm=TYPICAL.vcm * sag / vcm_sag(TYPICAL, RESERVOIR))


def recovered(corner, share):
    """A 10 mV sag, with the loop transconductance that brings VCM back at the share of the period."""
    point = sagged(corner, 10e-3)
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        late = vcm_recovery(dataclasses.replace(point, drive_gm=middle), RESERVOIR) > share * PERIOD
        low, high = (middle, high) if late else (low, middle)
    return dataclasses.replace(point, drive_gm=high)


def drooping(points):
    return check_vcm_droop(points, list(points), RESERVOIR, PERIOD)


# each check as (case maker, run on points, failing value, passing value)
CHECKS = {
    "saturation": (saturated, check_saturation, 0.049, 0.051),
    "offset range": (offset_held, check_offset_range, 1.001, 0.999),
    "reset, plate": (reset_plate, lambda points: check_reset(points, PHASES, TAP, MID, V0), 1.001e-3, 0.999e-3),
    "reset, gate": (reset_gate, lambda points: check_reset(points, PHASES, 0.0, MID, V0), 20.1e-3, 19.9e-3),
    "input switch": (input_share, lambda points: check_input_switch(points, PHASES, TAP, TAPS), 1.01, 0.99),
    "loop gain": (looped, check_loop_gain, LOOP_GAIN_MAX * 1.01, LOOP_GAIN_MAX * 0.99),
    "VCM sag": (sagged, drooping, 20.1e-3, 19.9e-3),
    "VCM recovery": (recovered, drooping, 1.01, 0.99),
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


def test_reset_cases_test_one_bound_each():
    plate, gate = reset_gap(reset_plate("tt", 1.001e-3), "32", V0, TAP, V0, PHASES["t_tap"], PHASES["t_aze"])
    assert plate == pytest.approx(1.001e-3, rel=1e-6) and gate < 5e-3
    assert 0.6 < reset_plate("tt", 1.001e-3).vcm < 1.0
    # the gate case is built from the closed-form decay of a single pole, so the model must land on it too
    plate, gate = reset_gap(reset_gate("tt", 20.1e-3), "32", V0, 0.0, V0, PHASES["t_tap"], PHASES["t_aze"])
    assert gate == pytest.approx(20.1e-3, rel=1e-4) and plate < 0.1e-3
    assert 1e3 < reset_gate("tt", 20.1e-3).reset_ohms < 3e3


def test_input_case_lands_on_the_window():
    point = input_share("tt", 1.01)
    needed = (point.input_ohms["32"] + TAP) * input_load(point) * math.log(1 / INPUT_SETTLED)
    assert needed == pytest.approx(1.01 * (PHASES["t_lat"] - PHASES["t_amp"]))
    assert 500 < point.input_ohms["32"] < 1000


def refused(check, *arguments):
    """A check refuses its input when it reports a failure or raises, and never passes it."""
    try:
        return bool(check(*arguments))
    except (AbbrixError, KeyError, ValueError):
        return True


def test_typical_sizing_passes_every_protecting_check():
    points = corners(TYPICAL, at("ss_hot"))
    assert protecting_checks(points, PHASES, TAP, thresholds(limits()), V0, list(points)) == []


@pytest.mark.parametrize("figure", ["vcm", "cin", "plate_cap", "gate_common", "reset_ohms", "v0_ohms", "ref_ohms"])
def test_reset_with_an_unknown_figure_fails(figure):
    value = dict(TYPICAL.ref_ohms, **{"32": math.nan}) if figure == "ref_ohms" else math.nan
    point = at("tt", **{figure: value})
    assert refused(check_reset, corners(point), PHASES, TAP, thresholds(limits()), V0)


@pytest.mark.parametrize("argument", ["tap", "v0"])
def test_reset_with_an_unknown_level_fails(argument):
    tap, v0 = (math.nan, V0) if argument == "tap" else (TAP, math.nan)
    assert refused(check_reset, corners(TYPICAL), PHASES, tap, thresholds(limits()), v0)


@pytest.mark.parametrize("missing", ["t_tap", "t_aze"])
def test_reset_without_a_phase_fails(missing):
    phases = dict(PHASES)
    del phases[missing]
    assert check_reset(corners(TYPICAL), phases, TAP, MID, V0)


def test_reset_with_aze_before_tap_fails():
    assert check_reset(corners(TYPICAL), dict(PHASES, t_tap=PHASES["t_aze"] * 1.01), TAP, MID, V0)


@pytest.mark.parametrize("figure", ["ref_ohms", "input_ohms"])
@pytest.mark.parametrize("kept", [("1", "63"), ()])
def test_point_without_a_judged_threshold_fails(figure, kept):
    point = at("tt", **{figure: {k: getattr(TYPICAL, figure)[k] for k in kept}})
    assert refused(protecting_checks, corners(point), PHASES, TAP, thresholds(limits()), V0, ["tt"])


@pytest.mark.parametrize("failing", ["1", "63"])
@pytest.mark.parametrize("reverse", [False, True])
def test_reset_names_the_failing_threshold(failing, reverse):
    taps = thresholds(limits())
    order = sorted(taps, key=int, reverse=reverse)
    point = at("tt", ref_ohms=dict(TYPICAL.ref_ohms, **{failing: 2000.0}))
    failures = check_reset(corners(point), PHASES, TAP, {k: taps[k] for k in order}, V0)
    assert len(failures) == 1 and f"threshold {failing} " in failures[0]


@pytest.mark.parametrize("failing", ["1", "63"])
@pytest.mark.parametrize("reverse", [False, True])
def test_input_switch_names_the_failing_threshold(failing, reverse):
    ohms = dict(TYPICAL.input_ohms, **{failing: 2000.0})
    point = at("tt", input_ohms={k: ohms[k] for k in sorted(ohms, key=int, reverse=reverse)})
    failures = check_input_switch(corners(point), PHASES, TAP, TAPS)
    assert len(failures) == 1 and f"threshold {failing} " in failures[0]


@pytest.mark.parametrize("figure", ["cin", "gate_cap", "input_ohms"])
def test_input_switch_with_an_unknown_figure_fails(figure):
    value = dict(TYPICAL.input_ohms, **{"63": math.nan}) if figure == "input_ohms" else math.nan
    assert check_input_switch(corners(at("tt", **{figure: value})), PHASES, TAP, TAPS)


@pytest.mark.parametrize("missing", ["t_amp", "t_lat"])
def test_input_switch_without_a_phase_fails(missing):
    phases = dict(PHASES)
    del phases[missing]
    assert check_input_switch(corners(TYPICAL), phases, TAP, TAPS)


def test_input_switch_with_an_unknown_tap_fails():
    assert check_input_switch(corners(TYPICAL), PHASES, math.nan, TAPS)


@pytest.mark.parametrize("listed", [["tt"], ["tt", "ss_cold"]])
def test_switch_checks_stop_the_sizing_only_at_listed_corners(listed):
    slow = at("ss_cold", ref_ohms=dict(TYPICAL.ref_ohms, **{"1": 5000.0}),
              input_ohms=dict(TYPICAL.input_ohms, **{"1": 5000.0}))
    points, taps = corners(TYPICAL, slow), thresholds(limits())
    stopped = protecting_checks(points, PHASES, TAP, taps, V0, listed)
    noted = switch_misses(points, PHASES, TAP, taps, V0, listed)
    if "ss_cold" in listed:
        judged, prefix = stopped, ""
        assert noted == []
    else:
        judged, prefix = noted, "at a crossing, "
        assert stopped == []
    assert [failure.split(" the ")[0] for failure in judged] == [f"{prefix}reset: at ss_cold and threshold 1",
                                                                 f"{prefix}input switch: at ss_cold and threshold 1"]


# the plate and gate network

NETWORK = (TYPICAL.cin, TYPICAL.plate_cap, TYPICAL.gate_common, 650.0, TYPICAL.reset_ohms)


def test_network_starts_from_its_start_errors_and_decays():
    start = (0.3, -0.5)
    errors = network(*NETWORK, start, [0.0, 1e-9, 10e-9])
    assert errors[:, 0] == pytest.approx(start, abs=1e-12)
    assert np.abs(errors[:, 1]).max() < 1e-3 and np.abs(errors[:, 2]).max() < 1e-12


def test_network_of_a_floating_gate_is_one_pole():
    # with SZ open the plate charges its own capacitance and CIN in series with the gate
    ohms, time = 650.0, 100e-12
    tau = ohms * (TYPICAL.plate_cap + TYPICAL.cin * TYPICAL.gate_common / (TYPICAL.cin + TYPICAL.gate_common))
    plate, _ = network(TYPICAL.cin, TYPICAL.plate_cap, TYPICAL.gate_common, ohms, 1e15, (0.3, 0.0), time)[:, 0]
    assert plate == pytest.approx(0.3 * math.exp(-time / tau), rel=1e-6)


def test_reset_starts_from_the_lift():
    assert lifted(TYPICAL, 0.0)[:, 0] == pytest.approx((0.0, -TYPICAL.vcm), abs=1e-12)
    vref, t_tap = thresholds(limits())["1"], PHASES["t_tap"]
    start = lifted(TYPICAL, t_tap)[:, 0] + (V0 - vref, 0.0)
    assert reset_errors(TYPICAL, "1", vref, TAP, V0, t_tap, 0.0)[:, 0] == pytest.approx(start, abs=1e-12)
    assert reset_gap(TYPICAL, "1", vref, TAP, V0, t_tap, t_tap) == pytest.approx(tuple(abs(start)), abs=1e-12)
    # the plate leaves V0 for a tap below it, so it starts above its level
    assert start[0] > 0.4


def test_reset_decays():
    vref, t_tap = thresholds(limits())["1"], PHASES["t_tap"]
    early = reset_gap(TYPICAL, "1", vref, TAP, V0, t_tap, t_tap + 100e-12)
    late = reset_gap(TYPICAL, "1", vref, TAP, V0, t_tap, t_tap + 10e-9)
    assert early[0] > 10e-3 and late[0] < 1e-9 and late[1] < 1e-9


def test_gate_reset_charges_the_corner_capacitor():
    # the smallest capacitors of a corner reset faster, so the same time leaves the gate closer
    small = at("tt", cin=TYPICAL.cin * 0.9, cap_scale=0.9)
    assert abs(lifted(small, 150e-12)[1, 0]) < abs(lifted(TYPICAL, 150e-12)[1, 0])

def test_sag_shares_the_array_charge_with_the_corner_reservoir():
    small = dataclasses.replace(TYPICAL, cap_scale=0.9)
    assert line_cap(small, RESERVOIR) == pytest.approx(line_cap(TYPICAL, RESERVOIR) - 0.1 * RESERVOIR)
    assert vcm_sag(small, RESERVOIR) > vcm_sag(TYPICAL, RESERVOIR)
    assert gate_charge(TYPICAL) == pytest.approx(2 * (TYPICAL.cin + TYPICAL.gate_common) * TYPICAL.vcm)
    gates = 63 * 2 * (TYPICAL.cin + TYPICAL.gate_common)
    assert vcm_sag(TYPICAL, RESERVOIR) == pytest.approx(TYPICAL.vcm * gates / (RESERVOIR + gates))


def test_recovery_slews_then_settles_with_the_loop():
    sag, line = vcm_sag(TYPICAL, RESERVOIR), line_cap(TYPICAL, RESERVOIR)
    linear = TYPICAL.drive_current / TYPICAL.drive_gm
    expected = (sag - linear) * line / TYPICAL.drive_current + line / TYPICAL.drive_gm * math.log(linear / 1e-3)
    assert sag > linear
    assert vcm_recovery(TYPICAL, RESERVOIR) == pytest.approx(expected)
    # a driver that answers the whole sag in its loop does not slew
    strong = dataclasses.replace(TYPICAL, drive_current=10.0)
    assert vcm_recovery(strong, RESERVOIR) == pytest.approx(line / TYPICAL.drive_gm * math.log(sag / 1e-3))


@pytest.mark.parametrize("figure", ["drive_current", "drive_gm", "cin", "vcm"])
@pytest.mark.parametrize("value", [math.nan, 0.0])
def test_droop_with_a_garbled_figure_fails(figure, value):
    assert drooping(corners(at("tt", **{figure: value})))


def test_droop_without_a_named_corner_fails():
    failures = check_vcm_droop(corners(sagged("tt", 10e-3)), ["tt", "ss_hot"], RESERVOIR, PERIOD)
    assert len(failures) == 1 and "ss_hot" in failures[0]


def test_droop_is_a_prediction_and_stops_no_sizing():
    points = corners(TYPICAL, at("ss_hot"))
    assert drooping(points)
    assert protecting_checks(points, PHASES, TAP, thresholds(limits()), V0, list(points)) == []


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
    elif name == "input switch":
        point = dataclasses.replace(point, plate_cap=math.nan)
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
    assert check_phase_order(PHASES) == []
    assert check_period(PHASES, PERIOD) == []


@pytest.mark.parametrize("late, early", [("t_tap", "t_aze"), ("t_aze", "t_az"), ("t_az", "t_amp"), ("t_amp", "t_lat"),
                                          ("t_lat", "t_pd"), ("t_pd", "t_latf")])
def test_phases_out_of_order_fail(late, early):
    # the earlier phase just after the later one
    failures = check_phase_order(shifted(**{late: PHASES[early] * 1.01}))
    assert failures and late in failures[0] and early in failures[0]


def test_phases_that_meet_fail():
    assert check_phase_order(shifted(t_latf=PHASES["t_pd"]))


def test_phases_start_after_the_power_on_edge():
    failures = check_phase_order(shifted(t_tap=0.0))
    assert len(failures) == 1 and "t_tap" in failures[0]


@pytest.mark.parametrize("part", ["t_latf", "t_down", "t_equal", "t_back"])
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_conversion_end_against_the_period(part, share, fails):
    room = (1 - PERIOD_SPARE) * PERIOD
    if part == "t_latf":
        phases = shifted(t_latf=room * share)
    else:
        phases = shifted(**{part: room * share - PHASES["t_pd"]})
    assert conversion_end(phases) == pytest.approx(room * share)
    failures = check_period(phases, PERIOD)
    assert bool(failures) == fails
    if fails:
        assert "ends at" in failures[0]


@pytest.mark.parametrize("missing", ["t_tap", "t_lat", "t_down", "t_equal", "t_back"])
def test_phases_with_a_missing_time_fail(missing):
    phases = dict(PHASES)
    del phases[missing]
    assert check_phase_order(phases) + check_period(phases, PERIOD)


# predicted rows, each at its limit plus and minus 1%

def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


TAPS = thresholds(limits())


# a driver that holds the array's reset, so that the droop writes no note
STEADY = dict(vcm=TYPICAL.vcm / 20, drive_gm=10.0)


def predicted(spec_, gain=None, fault=None, on=None, standby=None, energy=None):
    listed = [corner.name for corner in spec_.solved]
    points = {name: dataclasses.replace(TYPICAL, corner=name, gain_db=30.0, standby_current=0.1e-6, **STEADY)
              for name in listed}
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
    return predicted_misses(spec_, points, fault_db, phases, total, RESERVOIR)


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
    listed = [corner.name for corner in limit.sized]
    every = [corner.name for corner in limit.solved]
    points = {name: dataclasses.replace(TYPICAL, corner=name, gain_db=30.0, standby_current=0.1e-6, **STEADY)
              for name in every}
    fault_db = {name: 25.0 for name in listed}
    fault_db["ss_hot" if first else "fs_low"] = 24.5
    notes = predicted_misses(limit, points, fault_db, dict(PHASES, t_on90=0.1e-9), {"total": 0.1e-12}, RESERVOIR)
    assert len(notes) == 1 and ("ss_hot" if first else "fs_low") in notes[0]


# designer on the built tables

BROKEN = {"vcm_margin": -0.1}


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


# the locked cold corner against the crossings

SIZED = ["tt", "ss_hot", "ff_cold", "sf_low", "fs_low", "ss_hot_bcs"]


def test_locked_cold_corner_is_solved_once_and_sets_nothing():
    limit = limits()
    assert "ss_cold" in [corner.name for corner in limit.corners]
    assert [corner.name for corner in limit.sized] == SIZED
    assert [corner.name for corner in limit.solved] == SIZED + ["ss_cold", "ff_hot_low"]


def test_spec_without_the_cold_corner_still_solves_both_crossings():
    limit = limits()
    unlocked = dataclasses.replace(limit, corners=tuple(c for c in limit.corners if c.name != "ss_cold"))
    assert [corner.name for corner in unlocked.sized] == SIZED
    assert [corner.name for corner in unlocked.solved] == SIZED + ["ss_cold", "ff_hot_low"]
    assert unlocked.crossings()[0] == limit.corner("ss_cold")


@pytest.mark.parametrize("field, value", [("process", "tt"), ("vdd", 1.2), ("temp", 27.0), ("cap", "bcs")])
def test_locked_corner_unlike_its_crossing_fails(field, value):
    limit = limits()
    changed = tuple(dataclasses.replace(c, **{field: value}) if c.name == "ss_cold" else c for c in limit.corners)
    with pytest.raises(AbbrixError, match="ss_cold of the specification is not the crossing"):
        dataclasses.replace(limit, corners=changed).sized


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


@pytest.mark.parametrize("times", [(1e-9, math.nan, 2e-9), (2e-9, 1e-9, math.nan), (math.nan, 2e-9, 1e-9)])
def test_latest_time_is_not_a_number_when_one_is_missing(times):
    assert math.isnan(latest(times))


@pytest.mark.parametrize("times", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_latest_time_in_both_orders(times):
    assert latest(times) == 2e-9


def test_phases_set_at_ss_cold_would_stretch_the_conversion(tables):
    # the sized conversion ends at 4.58 ns; phases that also met the switch checks at ss_cold end near 16 ns
    limit, sizing = limits(), built_sizing()
    designer = Designer(SG13G2, limit, tables)
    sized = conversion_end(designer.phases({corner.name: sizing.points[corner.name] for corner in limit.sized}))
    every = conversion_end(designer.phases({corner.name: sizing.points[corner.name] for corner in limit.corners}))
    assert sized == pytest.approx(conversion_end(sizing.phases))
    assert every > 3 * sized
