"""Largest voltage across any two terminals of a device of the preamplifier, from the waveforms of benches/stress.sp."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AbbrixError
from .circuit import Cap, Cell, Mos
from .poweron import read_waveforms

DATA = "stress.data"
PROBES = "stress.probes"
NETLIST = "cells.spice"
INSTANCE = "xdut"
NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass(frozen=True)
class Probe:
    device: str
    first: str              # terminal names
    second: str
    nets: tuple[str, str]

    def __str__(self) -> str:
        return f"{self.device} {self.first} to {self.second} ({self.nets[0]} to {self.nets[1]})"


@dataclass(frozen=True)
class Peak:
    volts: float
    time: float
    probe: Probe


def terminals(device) -> tuple[tuple[str, str], ...]:
    if isinstance(device, Mos):
        return tuple(zip(("d", "g", "s", "b"), device.nets))
    if isinstance(device, Cap):
        return (("top", device.top), ("bottom", device.bottom))
    raise AbbrixError(f"{getattr(device, 'name', device)!r} is neither a MOS nor a capacitor, so it has no probes")


def probes(cell: Cell) -> list[Probe]:
    """Every pair of terminals of every device."""
    found = []
    for device in cell.devices:
        for (first, one), (second, other) in itertools.combinations(terminals(device), 2):
            found.append(Probe(device.name, first, second, (one, other)))
    return found


def vector(net: str) -> str:
    return f"net_{net.lower()}"


def probe_text(cell: Cell) -> str:
    """Lines for the .control block of benches/stress.sp, after its run: one vector a net, the waveforms and the probe list.

    A port is read on the bench node of the same name, an inner net inside XDUT.
    """
    listed = probes(cell)
    nets = list(dict.fromkeys(net for probe in listed for net in probe.nets))
    if odd := [net for net in nets if not NAME.fullmatch(net)]:
        raise AbbrixError(f"the nets {odd} of {cell.name} can't be named as ngspice vectors")
    ports = {port.lower() for port in cell.ports}
    lines = [f"* probes of {cell.name} for benches/stress.sp, written by abbrix from the netlist; "
             f"edit the sizing, not this file"]
    for net in nets:
        node = net.lower() if net.lower() in ports else f"{INSTANCE}.{net.lower()}"
        lines.append(f"let {vector(net)} = v({node})")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {DATA} {' '.join(vector(net) for net in nets)}"]
    redirect = ">"
    for probe in listed:
        lines.append(f'echo "{probe.device} {probe.first} {probe.second} {probe.nets[0]} {probe.nets[1]}" {redirect} {PROBES}')
        redirect = ">>"
    return "\n".join(lines) + "\n"


# reading a run

def read_probes(path: Path) -> list[Probe]:
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no probe list at {path}")
    found, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 5 or not all(NAME.fullmatch(word) for word in words):
            raise AbbrixError(f"{path.name} line {number} is not 'device terminal terminal net net': {line.strip()!r}")
        probe = Probe(words[0], words[1], words[2], (words[3], words[4]))
        if (probe.device, probe.first, probe.second) in seen:
            raise AbbrixError(f"{path.name} line {number} repeats {probe.device} {probe.first} {probe.second}")
        seen.add((probe.device, probe.first, probe.second))
        found.append(probe)
    if not found:
        raise AbbrixError(f"{path.name} lists no probe")
    return found


def read_devices(path: Path, cell: str) -> dict[str, tuple[str, ...]]:
    """{device: its nets} of one subcircuit of a netlist. Wiring capacitors and resistors are no devices."""
    path = Path(path)
    if not path.is_file():
        raise AbbrixError(f"no netlist at {path}")
    text = re.sub(r"\n\s*\+", " ", path.read_text())
    devices, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found:
                raise AbbrixError(f"{path.name} defines {cell} twice")
            inside = found = True
            continue
        if not inside:
            continue
        if first == ".ends":
            inside = False
        elif first[0] in "cr":
            continue
        elif first[0] in "xm":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            nets = tuple(words[1:plain[-1]])
            if len(nets) < 2 or len(plain) != len(nets) + 2:
                raise AbbrixError(f"{path.name}: can't read the terminals of {line.strip()!r}")
            devices[words[0]] = nets
        else:
            raise AbbrixError(f"{path.name}: {line.strip()!r} in {cell} is no device that the stress measure knows")
    if not found:
        raise AbbrixError(f"{path.name} has no subcircuit {cell}")
    if inside:
        raise AbbrixError(f"{path.name}: {cell} has no .ends")
    if not devices:
        raise AbbrixError(f"{path.name}: {cell} holds no device")
    return devices


def unprobed(devices: dict, listed: list[Probe]) -> list[str]:
    """Each device with a pair of distinct nets that no probe reads."""
    covered = {frozenset(net.lower() for net in probe.nets) for probe in listed}
    missing = []
    for name, nets in devices.items():
        pairs = {frozenset((one.lower(), other.lower())) for one, other in itertools.combinations(nets, 2)
                 if one.lower() != other.lower()}
        if lost := sorted(" to ".join(sorted(pair)) for pair in pairs - covered):
            missing.append(f"{name} ({', '.join(lost)})")
    return missing


def largest(waves: dict, listed: list[Probe]) -> Peak:
    """The probe with the largest magnitude of voltage at any sample; the first such probe on a tie."""
    best = None
    for probe in listed:
        across = np.abs(waves[vector(probe.nets[0])] - waves[vector(probe.nets[1])])
        index = int(np.argmax(across))
        if best is None or across[index] > best.volts:
            best = Peak(float(across[index]), float(waves["time"][index]), probe)
    return best


def measure(folder: Path, cell: str = "comparator_slice") -> Peak:
    folder = Path(folder)
    listed = read_probes(folder / PROBES)
    devices = read_devices(folder / NETLIST, cell)
    if missing := unprobed(devices, listed):
        shown = "; ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise AbbrixError(f"{len(missing)} devices of {cell} have no probe across: {shown}")
    columns = ("time", *dict.fromkeys(vector(net) for probe in listed for net in probe.nets))
    return largest(read_waveforms(folder / DATA, columns), listed)
