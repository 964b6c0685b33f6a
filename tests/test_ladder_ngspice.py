from pathlib import Path

import numpy as np
import pytest

from abbrix import flow, netlist, simulate
from abbrix.kits.sg13g2 import SG13G2
from abbrix.sizing import array_taps

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"
DECK = ROOT / "tests" / "cases" / "ladder" / "array.sp"

# the model against the fixture, both at tt with VCM and V0 ideal; twice or half the simulated figure must fail
TOLERANCE = 0.2
CONVERSIONS = 4


def agrees(model, measured):
    return abs(model / measured - 1) <= TOLERANCE


def test_tolerance_catches_a_factor_of_two_and_a_sign():
    assert agrees(1.0, 1.0) and not agrees(2.0, 1.0) and not agrees(0.5, 1.0) and not agrees(-1.0, 1.0)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    sizing = flow.load_sizing(SIZING)
    kit, limits = flow.load_spec(ROOT, "sg13g2")
    typical = sizing.points[limits.nominal.name]
    cells = flow.cells_text(kit, sizing, wiring=True) + [f".param vcmi={typical.vcm:.4f}\n"]
    folder = tmp_path_factory.mktemp("ladder")
    simulate.run(kit, folder, simulate.deck(kit, limits, limits.nominal, DECK, cells), minutes=5)
    data = np.genfromtxt(folder / "ladder.data", names=True)
    phases = sizing.phases
    period = max(limits.period, phases["t_pd"] + max(phases["t_down"], phases["t_equal"], phases["t_back"]))

    def measured(tap, time):
        ideal = limits.vrefl + tap * limits.lsb
        return float(np.interp(CONVERSIONS * period + time, data["time"], data[f"tap{tap}"])) - ideal

    def model(tap, time):
        return float(array_taps(typical, phases, limits, [time], sizing.tap_ohms, sizing.v0)[0, tap - 1])

    return phases, measured, model


@pytest.mark.parametrize("tap", [16, 48])
@pytest.mark.parametrize("share", [0.3, 0.95])
def test_quarter_taps_before_aze_match_the_fixture(run, tap, share):
    phases, measured, model = run
    time = phases["t_tap"] + share * (phases["t_aze"] - phases["t_tap"])
    assert agrees(model(tap, time), measured(tap, time))


@pytest.mark.xfail(strict=True, reason="listed miss: after SZ opens the fixture moves tap 32 about twice as far as "
                                       "the model does (44 against 23 mV at LAT at tt)")
def test_middle_tap_at_lat_matches_the_fixture(run):
    phases, measured, model = run
    assert agrees(model(32, phases["t_lat"]), measured(32, phases["t_lat"]))
