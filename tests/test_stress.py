import re
import shutil
import subprocess
from pathlib import Path

import pytest

from abbrix import AbbrixError, flow, netlist, stress
from abbrix.circuit import Cap, Cell, Mos
from cases.runs import post, rewrite

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "stress"
SIZING = ROOT / "build" / "sg13g2" / "sizing.json"


def run_folder(tmp_path, data="two.data"):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASE / data, folder / "stress.data")
    shutil.copy(CASE / "stress.probes", folder / "stress.probes")
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    return folder



def devices_reversed(path):
    """The probe list with its devices in the opposite order, each device's pairs in their own order."""
    blocks = {}
    for line in path.read_text().splitlines():
        blocks.setdefault(line.split()[0], []).append(line)
    path.write_text("\n".join(line for name in reversed(blocks) for line in blocks[name]) + "\n")




# probe list from the netlist

def test_every_pair_of_terminals_is_a_probe():
    cell = Cell("comparator_slice", ("A", "VSS"), (Mos("MA", "nmos", "A", "B", "VSS", "VSS", 1.0, 0.13),
                                                    Cap("CA", "A", "B", 5.0, 5.0)))
    found = [(probe.device, probe.first, probe.second) for probe in stress.probes(cell)]
    assert found == [("MA", "d", "g"), ("MA", "d", "s"), ("MA", "d", "b"), ("MA", "g", "s"), ("MA", "g", "b"),
                     ("MA", "s", "b"), ("CA", "top", "bottom")]


def test_device_that_is_neither_mos_nor_capacitor_fails():
    cell = Cell("comparator_slice", ("A",), (Cap("CA", "A", "B", 5.0, 5.0), "RA"))
    with pytest.raises(AbbrixError, match="neither a MOS nor a capacitor"):
        stress.probes(cell)


def test_probe_text_reads_ports_on_the_bench_and_inner_nets_in_the_dut():
    cell = Cell("comparator_slice", ("A", "VSS"), (Mos("MA", "nmos", "A", "B", "VSS", "VSS", 1.0, 0.13),))
    lines = stress.probe_text(cell).splitlines()
    assert "let net_a = v(a)" in lines and "let net_vss = v(vss)" in lines and "let net_b = v(xdut.b)" in lines
    assert "wrdata stress.data net_a net_b net_vss" in lines
    assert lines[-6:-5] == ['echo "MA d g A B" > stress.probes']


def test_built_netlist_has_a_probe_on_every_device():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make views before pytest")
    cell = netlist.slice_cell(flow.load_sizing(SIZING))
    devices = stress.read_devices(ROOT / "build" / "sg13g2" / "comparator_slice.spice", cell.name)
    assert len(devices) == len(cell.devices)
    assert stress.unprobed(devices, stress.probes(cell)) == []


def test_probe_text_runs_in_ngspice(tmp_path):
    cell = Cell("comparator_slice", ("A", "VSS"), (Cap("CA", "A", "MID", 1.0, 1.0), Cap("CB", "MID", "VSS", 3.0, 1.0)))
    subcircuit = "\n".join([".subckt comparator_slice A VSS", "XCA A MID cap_cmim w=1 l=1",
                            "XCB MID VSS cap_cmim w=3 l=1", "RMID MID VSS 1meg", ".ends comparator_slice"])
    deck = "\n".join(["* stand-in of the stress bench", ".subckt cap_cmim top bottom w=1 l=1",
                      "C1 top bottom {w*l*1p}", ".ends cap_cmim", subcircuit,
                      "VA a 0 PULSE(0 1 1n 0.1n 0.1n 1n 10n)", "VSS vss 0 0", "XDUT a vss comparator_slice",
                      ".tran 10p 2n", ".control", "run", stress.probe_text(cell), ".endc", ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(subcircuit + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    peak = stress.measure(tmp_path)
    assert (peak.probe.device, peak.volts) == ("CA", pytest.approx(0.75, abs=0.01))


# the largest of the pairs

def test_pair_just_over_the_rating_is_reported(tmp_path):
    folder = run_folder(tmp_path)
    rewrite(folder / "stress.data", "1.400000000e+00", "1.500100000e+00")
    peak = stress.measure(folder)
    assert peak.volts == pytest.approx(1.5001, abs=1e-9)
    assert str(peak.probe) == "MB d to s (C to VSS)"
    assert peak.time == pytest.approx(2e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
@pytest.mark.parametrize("data, device, volts, pair", [("two.data", "MB", 1.4, ("C", "VSS")),
                                                       ("swapped.data", "MA", 1.4, ("A", "B"))])
def test_largest_device_is_picked_in_both_orders(tmp_path, reverse, data, device, volts, pair):
    folder = run_folder(tmp_path, data)
    if reverse:
        devices_reversed(folder / "stress.probes")
    peak = stress.measure(folder)
    assert (peak.probe.device, peak.probe.nets) == (device, pair)
    assert peak.volts == pytest.approx(volts)


# a device without a probe

@pytest.mark.parametrize("old, new, missing", [
    ("XCA A C cap_cmim", "XCA A D cap_cmim", "XCA (a to d)"),
    (".ends", "XMC C B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends", "XMC (b to c)")])
def test_netlist_device_without_a_probe_fails(tmp_path, old, new, missing):
    folder = run_folder(tmp_path)
    rewrite(folder / "cells.spice", old, new)
    with pytest.raises(AbbrixError, match=re.escape(f"1 devices of comparator_slice have no probe across: {missing}")):
        stress.measure(folder)


def test_probe_without_its_waveform_fails(tmp_path):
    folder = run_folder(tmp_path)
    rewrite(folder / "stress.data", " net_c ", " net_d ")
    with pytest.raises(AbbrixError, match="no column net_c"):
        stress.measure(folder)


# missing and garbled files

@pytest.mark.parametrize("name, message", [("stress.data", "no waveforms"), ("stress.probes", "no probe list"),
                                           ("cells.spice", "no netlist")])
def test_missing_file_fails(tmp_path, name, message):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(AbbrixError, match=message):
        stress.measure(folder)


@pytest.mark.parametrize("old, new, message", [
    ("  2.000000000e-09", "  2.000000000e-0x", "line 4 is not 5 numbers"),
    ("  1.400000000e+00", "  nan", "not numbers"),
    ("  3.000000000e-09", "  1.000000000e-09", "time does not rise")])
def test_garbled_waveforms_fail(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    rewrite(folder / "stress.data", old, new)
    with pytest.raises(AbbrixError, match=message):
        stress.measure(folder)


def test_empty_waveforms_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "stress.data").write_text("")
    with pytest.raises(AbbrixError, match="empty"):
        stress.measure(folder)


@pytest.mark.parametrize("old, new, message", [
    ("MA d g A B\n", "MA d g A\n", "line 1 is not"),
    ("MA d g A B\n", "MA d g A B(x)\n", "line 1 is not"),
    ("MA d s A VSS\n", "MA d g A B\n", "line 2 repeats MA d g")])
def test_garbled_probe_list_fails(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    rewrite(folder / "stress.probes", old, new)
    with pytest.raises(AbbrixError, match=message):
        stress.measure(folder)


def test_empty_probe_list_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "stress.probes").write_text("")
    with pytest.raises(AbbrixError, match="lists no probe"):
        stress.measure(folder)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 A B 1e-15", "D1 A B dnwell", "no device that the stress measure knows"),
    ("XCA A C cap_cmim w=5u l=5u", "XCA A cap_cmim w = 5u", "can't read the terminals"),
    (".subckt comparator_slice", ".subckt other_cell", "no subcircuit comparator_slice"),
    (".ends comparator_slice", "", "has no .ends")])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    rewrite(folder / "cells.spice", old, new)
    with pytest.raises(AbbrixError, match=message):
        stress.measure(folder)


# the post script that signoff runs

def test_post_script_prints_the_figure_and_the_device(tmp_path):
    result = post("stress", run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "vmax_v = 1.4"
    assert lines[1] == "note: the largest is across MB d to s (C to VSS), at 2 ns"


def test_post_script_fails_without_a_figure(tmp_path):
    folder = run_folder(tmp_path)
    rewrite(folder / "stress.data", "  1.400000000e+00", "  nan")
    result = post("stress", folder)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "stress:" in result.stderr


def test_post_script_without_its_folder_fails():
    result = post("stress", None)
    assert result.returncode != 0 and "=" not in result.stdout
