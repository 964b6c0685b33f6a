from pathlib import Path

import pytest

from abbrix import AbbrixError, flow, simulate, spec
from abbrix.kits.sg13g2 import SG13G2

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"
PORTS = "VDD VSS VIN VREF VREFD VBN VCM VCML V0 PD AZ AZE AZP AMP LAT Q QB"


def stand_in(vcm_ua, vcml_ua, v0_ua=0.0, ports=PORTS):
    """A preamplifier of fixed currents: 1 uA from VDD, and a current into each of VCM, VCML and V0 (negative: out of it)."""
    return "\n".join([f".subckt comparator_slice {ports}", "RDRAW VDD VSS 1.2meg",
                      f"IVCM VCM VSS {vcm_ua}u", f"IVCML VCML VSS {vcml_ua}u", f"IV0 V0 VSS {v0_ua}u",
                      *[f"R{net} {net} VSS 1meg" for net in ("Q", "QB")], ".ends comparator_slice"]) + "\n"


def bench(tmp_path, preamp):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    limits = spec.load(spec.limits_path(ROOT, "sg13g2"))
    cells = flow.cells_text(SG13G2, flow.load_sizing(SIZING))[1:]
    if preamp:
        cells.insert(0, preamp)
    text = simulate.deck(SG13G2, limits, limits.nominal, ROOT / "benches" / "powerdown.sp", cells)
    return simulate.run(SG13G2, tmp_path / "powerdown", text)


# a pin that returns current to its line adds to the total, whichever line it is
@pytest.mark.parametrize("vcm_ua, vcml_ua, v0_ua", [(-0.5, 0.25, 0.125), (0.25, -0.5, 0.125), (0.125, 0.25, -0.5)])
def test_every_pin_counts_by_its_magnitude(tmp_path, vcm_ua, vcml_ua, v0_ua):
    values = bench(tmp_path, stand_in(vcm_ua, vcml_ua, v0_ua))
    assert values["idd_vdd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["i_vcm_ua"] == pytest.approx(vcm_ua, rel=1e-2)
    assert values["i_vcml_ua"] == pytest.approx(vcml_ua, rel=1e-2)
    assert values["i_v0_ua"] == pytest.approx(v0_ua, rel=1e-2)
    assert abs(values["idd_vbn_ua"]) < 1e-3
    assert values["idd_ua"] == pytest.approx(1.0 + abs(vcm_ua) + abs(vcml_ua) + abs(v0_ua), rel=1e-2)


# a short that pulls its bias line down still counts by its whole current
def test_a_line_pulled_down_counts_by_its_current(tmp_path):
    values = bench(tmp_path, stand_in(40.0, 0.0))
    assert values["idd_vcm_ua"] > 10.0 and values["idd_ua"] > 10.0


@pytest.mark.parametrize("preamp", [None, stand_in(0.5, 0.5, ports=PORTS.replace(" QB", ""))],
                         ids=["missing", "short_of_a_port"])
def test_bench_without_a_usable_preamp_fails(tmp_path, preamp):
    with pytest.raises(AbbrixError, match="ngspice failed"):
        bench(tmp_path, preamp)
