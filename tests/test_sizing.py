import dataclasses
import math
from pathlib import Path

import pytest

from abbrix import AbbrixError, gmid, spec
from abbrix.kits.sg13g2 import SG13G2
from abbrix.sizing import (Choices, Designer, check_gate_reset, check_offset_range, check_saturation,
                           check_vcm_droop, finger, gate_charge, gate_gap, mim_capacitance, mim_side, settle_time,
                           worst_gain)
from cases.typical_sizing import CIN, TAP, TYPICAL

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "sg13g2" / "gmid.npz"

# The level cases use a 1 ohm switch, whose skew leaves the gates far closer than the match bound.
# The match cases keep the real switch, and at MATCH_TIME the gates are near 0.3 mV apart and 2 mV from VCM.
LEVEL_TIME = 200e-12
MATCH_TIME = 650e-12


def corners(*points):
    return {point.corner: point for point in points}


def saturated(corner, margin):
    return dataclasses.replace(TYPICAL, corner=corner, saturation=dict(TYPICAL.saturation, MT=margin))


def offset_held(corner, share):
    held = 4 * TYPICAL.offset_sigma * TYPICAL.a1 * TYPICAL.a2
    return dataclasses.replace(TYPICAL, corner=corner, output_range=held / share)


def reset_level(corner, level):
    point = dataclasses.replace(TYPICAL, corner=corner, reset_ohms=1.0)
    reached, _ = gate_gap(point, CIN, LEVEL_TIME, TAP)
    return dataclasses.replace(point, vcm=point.vcm * level / reached)


def reset_match(corner, match):
    point = dataclasses.replace(TYPICAL, corner=corner)
    _, reached = gate_gap(point, CIN, MATCH_TIME, TAP)
    return dataclasses.replace(point, vcm=point.vcm * match / reached)


def droop_reservoir(droop):
    return gate_charge(TYPICAL, CIN) / droop


# each check as (case maker, run on points, failing value, passing value)
CHECKS = {
    "saturation": (saturated, check_saturation, 0.049, 0.051),
    "offset range": (offset_held, check_offset_range, 1.001, 0.999),
    "gate level": (reset_level, lambda points: check_gate_reset(points, CIN, LEVEL_TIME, TAP), 20.1e-3, 19.9e-3),
    "gate match": (reset_match, lambda points: check_gate_reset(points, CIN, MATCH_TIME, TAP), 0.31e-3, 0.29e-3),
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
    level, match = gate_gap(reset_level("tt", 20.1e-3), CIN, LEVEL_TIME, TAP)
    assert level == pytest.approx(20.1e-3) and match < 0.1e-3
    level, match = gate_gap(reset_match("tt", 0.31e-3), CIN, MATCH_TIME, TAP)
    assert match == pytest.approx(0.31e-3) and level < 10e-3
    assert 0.6 < reset_match("tt", 0.31e-3).vcm < 1.0


def test_gate_level_is_a_first_order_discharge():
    tau = (TYPICAL.reset_ohms + TAP) * CIN + TYPICAL.reset_ohms * TYPICAL.gate_common
    level, _ = gate_gap(TYPICAL, CIN, 500e-12, TAP)
    assert level == pytest.approx(TYPICAL.vcm * math.exp(-500e-12 / tau))


@pytest.mark.parametrize("droop, failing", [(20.1e-3, True), (19.9e-3, False)])
def test_vcm_droop_limit(droop, failing):
    failures = check_vcm_droop(corners(TYPICAL), CIN, droop_reservoir(droop))
    assert bool(failures) == failing


# A figure that could not be computed must not pass a check.
@pytest.mark.parametrize("name", ["saturation", "offset range", "gate reset", "VCM droop"])
def test_check_with_an_unknown_figure_fails(name):
    if name == "saturation":
        failures = check_saturation(corners(saturated("tt", math.nan)))
    elif name == "offset range":
        failures = check_offset_range(corners(dataclasses.replace(TYPICAL, output_range=math.nan)))
    elif name == "gate reset":
        failures = check_gate_reset(corners(dataclasses.replace(TYPICAL, vcm=math.nan)), CIN, MATCH_TIME, TAP)
    else:
        failures = check_vcm_droop(corners(dataclasses.replace(TYPICAL, vcm=math.nan)), CIN, droop_reservoir(0.01))
    assert failures, f"{name} passes a point with a NaN figure"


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


@pytest.mark.parametrize("first_fails", [True, False])
def test_vcm_droop_names_the_failing_corner(first_fails):
    reservoir = droop_reservoir(20e-3)
    low, high = dataclasses.replace(TYPICAL, vcm=TYPICAL.vcm * 0.99), dataclasses.replace(TYPICAL, vcm=TYPICAL.vcm * 1.01)
    first, second = (high, low) if first_fails else (low, high)
    points = corners(dataclasses.replace(first, corner="ss_hot"), dataclasses.replace(second, corner="fs_low"))
    failures = check_vcm_droop(points, CIN, reservoir)
    assert len(failures) == 1
    assert ("ss_hot" if first_fails else "fs_low") in failures[0]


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


# designer on the built tables

BROKEN = {"gm_id_load1": 4.0}


@pytest.fixture(scope="module")
def tables():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make views before pytest")
    return gmid.load("sg13g2", ROOT)


def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


def test_lenient_designer_collects_every_failure(tables):
    designer = Designer(SG13G2, limits(), tables, Choices(**BROKEN), strict=False)
    sizing = designer.design()
    assert designer.failures
    assert "saturation: M1 at tt has" in designer.failures[0]
    assert set(sizing.points) == {"tt", "ss_hot", "ff_cold", "sf_low", "fs_low", "ss_cold", "ff_hot_low"}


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
