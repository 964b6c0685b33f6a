import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from abbrix import ladder, sizing, spec
from abbrix.sizing import (EQUALIZED, OFFSET_BUDGET, PLATE_RESET_LEVEL, array_gaps, array_misses, check_array_reset,
                           check_offset_budget, offset_budget, settle_time, step_response)
from cases.typical_sizing import PHASES, TAP, TYPICAL, V0, at

ROOT = Path(__file__).resolve().parents[1]
SPREAD = {"reset": 0.006, "v0": 0.008, "ref1": 0.004, "ref32": 0.014, "ref63": 0.001}
POINT = dataclasses.replace(TYPICAL, spread=SPREAD)


@pytest.fixture(scope="module")
def limits():
    return spec.load(spec.limits_path(ROOT, "sg13g2"))


def taps(point=POINT, phases=PHASES, times=(PHASES["t_lat"],), lift=0.0, kick=0.0, v0=V0):
    return ladder.array_taps(point, phases, v0, TAP, 0.1, 1 / 64, times, lift, kick)


# the ladder model

def test_plates_from_mid_scale_leave_the_middle_tap_where_it_is():
    # V0 on tap 32 makes the plates' charge odd about the middle, so with switches alike at both ends tap 32
    # stays and the halves mirror
    point = dataclasses.replace(POINT, ref_ohms={"1": 100.0, "32": 400.0, "63": 100.0})
    deviation = taps(point, times=(PHASES["t_tap"] + 50e-12,))[0]
    assert abs(deviation[31]) < 1e-9
    assert deviation[15] == pytest.approx(-deviation[47], rel=1e-6)
    assert deviation[15] > 1e-3


def test_a_common_kick_moves_the_middle_tap_most():
    deviation = taps(times=(PHASES["t_aze"] + 20e-12,), kick=0.03) - taps(times=(PHASES["t_aze"] + 20e-12,))
    assert np.argmax(deviation) in (30, 31, 32)
    assert deviation.min() > 0


def test_taps_settle_while_the_plates_stay():
    early, late = taps(times=(PHASES["t_tap"] + 20e-12, PHASES["t_aze"] - 1e-12))
    assert np.abs(late).max() < np.abs(early).max()


def test_ladder_is_ideal_outside_the_tap_stretches():
    before, after = taps(times=(PHASES["t_tap"] / 2, PHASES["t_pd"] + 10e-12))
    assert not before.any() and not after.any()


def test_common_kick_decays_with_the_first_mode_of_the_line():
    # with the switches' resistance gone, the ladder and the plates form an RC line grounded at both ends; a
    # common kick decays, once its higher modes are gone, with R C N / pi^2 (total R, C of one tap, N segments)
    point = dataclasses.replace(POINT, ref_ohms={"1": 1e-3, "32": 1e-3, "63": 1e-3})
    floating = point.plate_cap + point.cin * point.gate_common / (point.cin + point.gate_common)
    tau = 4 * TAP * 2 * floating * 64 / math.pi ** 2
    phases = dict(PHASES, t_amp=PHASES["t_aze"] + 10 * tau, t_pd=PHASES["t_aze"] + 11 * tau)
    times = (PHASES["t_aze"] + 0.5 * tau, PHASES["t_aze"] + 0.8 * tau)
    common = taps(point, phases, times, kick=0.01) - taps(point, phases, times)
    assert common[1][31] / common[0][31] == pytest.approx(math.exp(-0.3), rel=0.02)


@pytest.mark.parametrize("figure", ["cin", "plate_cap", "gate_common"])
def test_ladder_with_an_unknown_figure_gives_no_number(figure):
    point = dataclasses.replace(POINT, **{figure: math.nan})
    assert np.isnan(taps(point)).all()


@pytest.mark.parametrize("missing", ["t_tap", "t_aze", "t_amp", "t_pd"])
def test_ladder_without_a_phase_gives_no_number(missing):
    phases = {name: value for name, value in PHASES.items() if name != missing}
    assert np.isnan(taps(phases=phases)).all()


def test_ladder_with_phases_out_of_order_gives_no_number():
    assert np.isnan(taps(phases=dict(PHASES, t_amp=PHASES["t_aze"] - 1e-12))).all()


# the checks

def gapped(corner, plate, disturbance):
    return {"1": (plate, disturbance), "32": (plate / 2, disturbance), "63": (0.0, disturbance)}


@pytest.mark.parametrize("plate, fails", [(PLATE_RESET_LEVEL * 1.001, True), (PLATE_RESET_LEVEL * 0.999, False),
                                          (math.nan, True)])
def test_array_reset_just_past_its_bound(monkeypatch, limits, plate, fails):
    monkeypatch.setattr(sizing, "array_gaps", lambda point, *rest: gapped(point.corner, plate, 0.0))
    failures = check_array_reset({"tt": at("tt")}, PHASES, limits, TAP, V0)
    assert bool(failures) == fails
    if fails:
        assert "threshold 1" in failures[0]


@pytest.mark.parametrize("total, fails", [(OFFSET_BUDGET * 1.001, True), (OFFSET_BUDGET * 0.999, False),
                                          (math.nan, True)])
def test_offset_budget_just_past_its_bound(monkeypatch, limits, total, fails):
    monkeypatch.setattr(sizing, "offset_budget", lambda *arguments: {"total": total, "tap": 0.0})
    assert bool(check_offset_budget({"tt": at("tt")}, PHASES, limits, TAP, V0)) == fails


@pytest.mark.parametrize("first_fails", [True, False])
def test_offset_budget_names_the_failing_corner(monkeypatch, limits, first_fails):
    totals = {"ss_hot": 3e-3 if first_fails else 1e-3, "ff_cold": 1e-3 if first_fails else 3e-3}
    monkeypatch.setattr(sizing, "offset_budget", lambda point, *rest: {"total": totals[point.corner], "tap": 0.0})
    failures = check_offset_budget({name: at(name) for name in totals}, PHASES, limits, TAP, V0)
    assert len(failures) == 1 and ("ss_hot" if first_fails else "ff_cold") in failures[0]


@pytest.mark.parametrize("order", [("1", "63"), ("63", "1")])
def test_budget_takes_the_worst_tap_in_either_order(monkeypatch, limits, order):
    monkeypatch.setattr(sizing, "array_gaps", lambda *arguments: {order[0]: (0.0, 2e-3), order[1]: (0.0, -0.0 + 5e-3)})
    assert offset_budget(POINT, PHASES, limits, TAP, V0)["tap"] == 5e-3


def test_budget_adds_random_parts_in_quadrature_and_the_rest_linearly(limits):
    parts = offset_budget(POINT, PHASES, limits, TAP, V0)
    random = math.sqrt(parts["unstored"] ** 2 + parts["residue"] ** 2 + parts["injection"] ** 2)
    assert parts["previous"] == EQUALIZED
    assert parts["total"] == pytest.approx(random + parts["previous"] + parts["tap"])


def test_injection_part_by_hand(limits):
    # two halves, each lifted by the sizing's lift with the SZ spread, seen through the divider
    parts = offset_budget(POINT, PHASES, limits, TAP, V0)
    assert parts["injection"] == pytest.approx(math.sqrt(2) * 0.06 * 0.006 / 0.503, rel=1e-9)


def test_unstored_part_follows_the_step_response(limits):
    fraction = step_response(POINT.tau1, POINT.tau2, PHASES["t_az"])
    assert settle_time(POINT.tau1, POINT.tau2, fraction) == pytest.approx(PHASES["t_az"], rel=1e-6)
    parts = offset_budget(POINT, PHASES, limits, TAP, V0)
    assert parts["unstored"] == pytest.approx(POINT.offset_sigma / POINT.divider * (1 - fraction))


@pytest.mark.parametrize("garble", [{"spread": {}}, {"offset_sigma": math.nan}, {"ref_ohms": {}}])
def test_budget_of_a_garbled_point_fails(limits, garble):
    point = dataclasses.replace(POINT, **garble)
    assert check_offset_budget({"tt": point}, PHASES, limits, TAP, V0)


def test_array_misses_are_judged_at_listed_corners_only(monkeypatch, limits):
    monkeypatch.setattr(sizing, "offset_budget", lambda *arguments: {"total": 1.0, "tap": 1.0})
    monkeypatch.setattr(sizing, "array_gaps", lambda *arguments: gapped("", 0.0, 0.0))
    notes = array_misses(limits, {"tt": at("tt"), "ss_cold": at("ss_cold")}, PHASES, TAP, V0, ["tt"])
    assert len(notes) == 1 and "at tt" in notes[0]
