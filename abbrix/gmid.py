"""gm/ID tables of the kit's MOS devices, swept in ngspice and read back for the sizing."""

from __future__ import annotations

import hashlib
import math
import os
import re
import tempfile
import time
import zipfile
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AbbrixError
from . import kits, ngspice
from . import spec as specs
from .kits.base import Device, Kit

FORMAT = 1
DEVICES = ("nmos", "pmos")

# every quantity is per um of total width
QUANTITIES = ("id", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb")
DERIVED = ("cgg", "ft", "gm_id", "gds_id", "cgg_id", "gain")

PARAMETERS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd", "cbd")
AXIS_TOLERANCE = 1e-6


def table_path(root: Path, kit: str) -> Path:
    return Path(root) / "build" / kit / "gmid.npz"


# sweep decks

@dataclass(frozen=True)
class Sweep:
    name: str
    device: str
    process: str
    temp: float
    deck: str
    probes: tuple[str, ...]          # one per length


def sweep_corners(spec: specs.SliceSpec) -> tuple[specs.Corner, ...]:
    return spec.solved


def axes(kit: Kit) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """VGS, VDS and VSB of the kit's tables, as magnitudes for either device."""
    sweep = kit.gmid
    vgs = np.round(np.arange(sweep.vgs_points) * sweep.vgs_step, 6)
    vds = np.array(sweep.vds, float)
    vsb = np.round(np.arange(sweep.vsb_points) * sweep.vsb_step, 6)
    for name, axis in (("VGS", vgs), ("VDS", vds), ("VSB", vsb)):
        if axis.size < 2 or np.any(np.diff(axis) <= 0) or axis[0] < 0:
            raise AbbrixError(f"the {name} axis of kit {kit.name} must have two points at least, "
                              "rising from zero or above")
    if not (sweep.width > 0 and sweep.fingers >= 1):
        raise AbbrixError(f"the gm/ID sweep of kit {kit.name} needs a positive width and one finger at least")
    return vgs, vds, vsb


def _device(kit: Kit, device: str) -> Device:
    if device not in DEVICES:
        raise AbbrixError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return kit.nmos if device == "nmos" else kit.pmos


def _volts(value: float) -> str:
    return f"{value:.6g}"


def sweep_deck(kit: Kit, device: str, process: str, temp: float, lengths) -> tuple[str, tuple[str, ...]]:
    """The deck of one device type at one process and temperature, with one instance per length."""
    mos = _device(kit, device)
    sign = mos.polarity
    vgs, vds, vsb = axes(kit)
    lines = [f"* gm/ID sweep of {mos.model}, {process} at {_volts(temp)} C", *kit.models.lines(process), f".temp {_volts(temp)}"]
    lines += ["VD d 0 0", "VG g 0 0", "VB b 0 0"]

    probes = []
    for index, length in enumerate(lengths, 1):
        instance = f"{mos.prefix}M{index}"
        lines.append(f"{instance} d g 0 b {mos.model} w={_volts(kit.gmid.width * 1e6)}u l={_volts(length * 1e6)}u "
                     f"{mos.fingers}={kit.gmid.fingers}")
        probes.append(mos.probe.format(name=instance.lower()))

    vectors = " ".join(f"{probe}[{parameter}]" for probe in probes for parameter in PARAMETERS)
    drains = " ".join(_volts(sign * drain) for drain in vds)
    gate = f"VG 0 {_volts(sign * vgs[-1])} {_volts(sign * kit.gmid.vgs_step)}"
    bulk = f"VB 0 {_volts(-sign * vsb[-1])} {_volts(-sign * kit.gmid.vsb_step)}"
    lines += [
        ".control",
        f"save v(g) v(d) v(b) {vectors}",
        "set filetype=binary",
        "set appendwrite",
        f"foreach vds {drains}",
        "  alter VD dc=$vds",
        f"  dc {gate} {bulk}",
        "  write sweep.raw",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", tuple(probes)


def plan(kit: Kit, spec: specs.SliceSpec) -> list[Sweep]:
    """One run per device type and distinct process and temperature."""
    sweeps, seen = [], set()
    for device in DEVICES:
        for corner in sweep_corners(spec):
            key = (device, corner.process, corner.temp)
            if key in seen:
                continue
            seen.add(key)
            deck, probes = sweep_deck(kit, device, corner.process, corner.temp, kit.lengths)
            sweeps.append(Sweep(f"{device}_{corner.name}", device, corner.process, corner.temp, deck, probes))
    return sweeps


# ngspice runs

def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """The plots of an ngspice binary raw file, each a dict of real vectors."""
    if not path.is_file():
        raise AbbrixError(f"ngspice wrote no data to {path}")
    data = path.read_bytes()
    marker = b"Binary:\n"
    plots, position = [], 0
    while position < len(data):
        start = data.find(marker, position)
        if start < 0:
            raise AbbrixError(f"{path}: truncated header after {len(plots)} plots")
        header = data[position:start].decode("latin-1").splitlines()
        fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise AbbrixError(f"{path}: unreadable plot header") from error
        if "complex" in fields.get("Flags", ""):
            raise AbbrixError(f"{path}: complex data where a DC sweep was expected")
        names = []
        for line in header[header.index("Variables:") + 1:] if "Variables:" in header else []:
            parts = line.split()
            if len(parts) >= 2:
                names.append(_vector_name(parts[1]))
        if len(names) != count:
            raise AbbrixError(f"{path}: header lists {len(names)} of {count} vectors")

        start += len(marker)
        size = count * points * 8
        if points == 0 or start + size > len(data):
            raise AbbrixError(f"{path}: plot {len(plots) + 1} holds no data or is truncated")
        values = np.frombuffer(data, "<f8", count=count * points, offset=start).reshape(points, count)
        plots.append({name: values[:, column].copy() for column, name in enumerate(names)})
        position = start + size
    if not plots:
        raise AbbrixError(f"ngspice wrote no data to {path}")
    return plots


def _vector_name(name: str) -> str:
    # ngspice wraps the current vectors of a device as i(@...[ids])
    match = re.fullmatch(r"i\((@.+)\)", name, re.IGNORECASE)
    return (match.group(1) if match else name).lower()


def run_sweep(kit: Kit, sweep: Sweep, folder: Path, spiceinit: str) -> dict[str, np.ndarray]:
    """Runs one sweep and returns each quantity as (length, vsb, vds, vgs), per um of width."""
    ngspice.run(folder, sweep.deck, spiceinit, name="sweep")
    plots = read_raw(folder / "sweep.raw")
    vgs, vds, vsb = axes(kit)
    if len(plots) != len(vds):
        raise AbbrixError(f"{folder}: {len(plots)} of {len(vds)} drain sweeps ran")

    sign = +1 if sweep.device == "nmos" else -1
    shape = (len(vsb), len(vgs))
    gate = np.tile(sign * vgs, len(vsb))
    bulk = np.repeat(-sign * vsb, len(vgs))
    raw = {parameter: np.empty((len(sweep.probes), len(vsb), len(vds), len(vgs))) for parameter in PARAMETERS}
    for column, (plot, drain) in enumerate(zip(plots, vds)):
        for node, expected in (("v(g)", gate), ("v(b)", bulk), ("v(d)", np.full(gate.size, sign * drain))):
            if node not in plot or plot[node].size != expected.size:
                raise AbbrixError(f"{folder}: drain sweep {column + 1} has {plot.get(node, np.empty(0)).size} "
                                  f"points of {expected.size}")
            if np.max(np.abs(plot[node] - expected)) > AXIS_TOLERANCE:
                raise AbbrixError(f"{folder}: {node} of drain sweep {column + 1} is off the table axes")
        for row, probe in enumerate(sweep.probes):
            for parameter in PARAMETERS:
                vector = f"{probe}[{parameter}]"
                if vector not in plot:
                    raise AbbrixError(f"{folder}: ngspice did not save {vector}")
                raw[parameter][row, :, column, :] = plot[vector].reshape(shape)

    for parameter, values in raw.items():
        if not np.all(np.isfinite(values)):
            raise AbbrixError(f"{folder}: {parameter} holds values that are not finite")
    if np.any(raw["ids"] <= 0):
        raise AbbrixError(f"{folder}: drain current is not positive everywhere")

    # PSP gives the intrinsic gate capacitances apart from the overlaps, and
    # they must add up to its cgg or the sign convention has changed.
    total = raw["cgs"] + raw["cgd"] + raw["cgb"]
    if np.any(np.abs(total - raw["cgg"]) > 0.01 * np.abs(raw["cgg"]) + 1e-21):
        raise AbbrixError(f"{folder}: cgs + cgd + cgb differs from cgg by more than 1%")

    width = kit.gmid.width * 1e6
    return {
        "id": raw["ids"] / width,
        "gm": raw["gm"] / width,
        "gds": raw["gds"] / width,
        "gmb": raw["gmb"] / width,
        "cgs": (raw["cgs"] + raw["cgsol"]) / width,
        "cgd": (raw["cgd"] + raw["cgdol"]) / width,
        "cgb": raw["cgb"] / width,
        "cdb": (raw["cjd"] + raw["cbd"]) / width,
    }


# build

def _fingerprint(kit: Kit, sweeps: list[Sweep], spiceinit: str) -> str:
    digest = hashlib.sha256(f"{FORMAT}\n{kit.name}\n{spiceinit}".encode())
    for sweep in sweeps:
        digest.update(f"{sweep.name}\n{sweep.deck}".encode())
    root = kit.models.pdk_root()
    files = sorted((root / kit.models.folder).iterdir()) + [root / name for name in kit.models.osdi]
    for file in files:
        if file.is_file():
            stat = file.stat()
            digest.update(f"{file} {stat.st_mtime_ns} {stat.st_size}\n".encode())
    return digest.hexdigest()


def build(kit: Kit | str, spec: specs.SliceSpec | None, root: Path, workers: int = 2) -> dict:
    """Sweeps every device, length and corner and writes build/<kit>/gmid.npz.

    Returns the number of ngspice runs, the seconds they took, the table path
    and whether an unchanged table was reused.
    """
    kit = kits.get(kit) if isinstance(kit, str) else kit
    root = Path(root)
    if spec is None:
        spec = specs.load(specs.limits_path(root, kit.name))
    if workers < 1:
        raise AbbrixError(f"workers must be at least 1, not {workers}")

    corners = sweep_corners(spec)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise AbbrixError(f"corner names repeat: {', '.join(names)}")
    spiceinit = kit.models.spiceinit()
    sweeps = plan(kit, spec)
    inputs = _fingerprint(kit, sweeps, spiceinit)
    target = table_path(root, kit.name)

    if target.is_file():
        try:
            if Tables.load(target, kit.name).inputs == inputs:
                return {"runs": 0, "seconds": 0.0, "path": target, "reused": True}
        except AbbrixError:
            pass

    folder = target.parent / "gmid_runs"
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_sweep, kit, sweep, folder / sweep.name, spiceinit): sweep for sweep in sweeps}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        results = {(futures[future].device, futures[future].process, futures[future].temp): future.result()
                   for future in futures}
    seconds = time.perf_counter() - started

    vgs, vds, vsb = axes(kit)
    shape = (len(DEVICES), len(corners), len(kit.lengths), len(vsb), len(vds), len(vgs))
    arrays = {quantity: np.empty(shape, np.float32) for quantity in QUANTITIES}
    for row, device in enumerate(DEVICES):
        for column, corner in enumerate(corners):
            swept = results[(device, corner.process, corner.temp)]
            for quantity in QUANTITIES:
                arrays[quantity][row, column] = swept[quantity]

    tables = Tables(kit.name, inputs, DEVICES, tuple(names), tuple(kit.lengths), vgs, vds, vsb, arrays,
                    processes=tuple(corner.process for corner in corners),
                    temps=tuple(corner.temp for corner in corners))
    tables.save(target)
    return {"runs": len(sweeps), "seconds": seconds, "path": target, "reused": False}


# tables

@dataclass(frozen=True)
class Bias:
    """One operating point, with currents, conductances and capacitances per um of width."""
    vgs: float
    vds: float
    vsb: float
    id: float            # A/um
    gm: float            # S/um
    gds: float
    gmb: float
    cgs: float           # F/um, overlaps included
    cgd: float
    cgb: float
    cdb: float           # drain junction and intrinsic drain-bulk

    @property
    def cgg(self) -> float:
        return self.cgs + self.cgd + self.cgb

    @property
    def ft(self) -> float:
        return self.gm / (2 * math.pi * self.cgg)

    @property
    def gm_id(self) -> float:
        return self.gm / self.id

    @property
    def gds_id(self) -> float:
        return self.gds / self.id

    @property
    def cgg_id(self) -> float:
        return self.cgg / self.id

    @property
    def gain(self) -> float:
        return self.gm / self.gds

    def width(self, current: float) -> float:
        """Total width in um that carries the given drain current."""
        return current / self.id


class Tables:
    """gm/ID tables of one kit. Lengths are in metres, as in kit.lengths; voltages are magnitudes."""

    KEYS = ("format", "kit", "inputs", "devices", "corners", "processes", "temps", "lengths", "vgs", "vds", "vsb")

    def __init__(self, kit: str, inputs: str, devices, corners, lengths, vgs, vds, vsb, arrays: dict,
                 processes=(), temps=()):
        self.kit = kit
        self.inputs = inputs
        self.devices = tuple(devices)
        self.corners = tuple(corners)
        self.processes = tuple(processes)
        self.temps = tuple(float(temp) for temp in temps)
        self.lengths = tuple(float(length) for length in lengths)
        self.vgs = np.asarray(vgs, float)
        self.vds = np.asarray(vds, float)
        self.vsb = np.asarray(vsb, float)
        self.arrays = arrays
        self._cache = {}

        shape = (len(self.devices), len(self.corners), len(self.lengths), self.vsb.size, self.vds.size, self.vgs.size)
        for name, axis in (("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb)):
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise AbbrixError(f"gm/ID table of {kit}: the {name} axis is not rising")
        for quantity in QUANTITIES:
            if quantity not in arrays:
                raise AbbrixError(f"gm/ID table of {kit} lacks {quantity}")
            if arrays[quantity].shape != shape:
                raise AbbrixError(f"gm/ID table of {kit}: {quantity} has shape {arrays[quantity].shape}, not {shape}")
            if not np.all(np.isfinite(arrays[quantity])):
                raise AbbrixError(f"gm/ID table of {kit}: {quantity} holds values that are not finite")
        if np.any(arrays["id"] <= 0):
            raise AbbrixError(f"gm/ID table of {kit}: drain current is not positive everywhere")

    @classmethod
    def load(cls, path: Path, kit: str) -> Tables:
        path = Path(path)
        if not path.is_file():
            raise AbbrixError(f"no gm/ID table at {path}; run abbrix gmid --kit {kit}")
        try:
            with np.load(path, allow_pickle=False) as data:
                missing = [key for key in cls.KEYS + QUANTITIES if key not in data.files]
                if missing:
                    raise AbbrixError(f"gm/ID table {path} lacks {', '.join(missing)}")
                fields = {key: data[key] for key in cls.KEYS + QUANTITIES}
        except AbbrixError:
            raise
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise AbbrixError(f"gm/ID table {path} is garbled: {error}") from error

        if int(fields["format"]) != FORMAT:
            raise AbbrixError(f"gm/ID table {path} has format {int(fields['format'])}, not {FORMAT}; rebuild it")
        if str(fields["kit"]) != kit:
            raise AbbrixError(f"gm/ID table {path} is of kit {str(fields['kit'])!r}, not {kit!r}")
        return cls(str(fields["kit"]), str(fields["inputs"]), [str(item) for item in fields["devices"]],
                   [str(item) for item in fields["corners"]], fields["lengths"],
                   fields["vgs"], fields["vds"], fields["vsb"],
                   {quantity: fields[quantity] for quantity in QUANTITIES},
                   processes=[str(item) for item in fields["processes"]], temps=fields["temps"])

    def save(self, path: Path) -> None:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        fields = {
            "format": np.array(FORMAT), "kit": np.array(self.kit), "inputs": np.array(self.inputs),
            "devices": np.array(self.devices), "corners": np.array(self.corners),
            "processes": np.array(self.processes), "temps": np.array(self.temps, float),
            "lengths": np.array(self.lengths), "vgs": self.vgs, "vds": self.vds, "vsb": self.vsb,
            **{quantity: np.asarray(self.arrays[quantity], np.float32) for quantity in QUANTITIES},
        }
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, **fields)
            os.chmod(temporary, 0o644)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    # interpolation

    def _slice(self, device: str, corner: str, length: float) -> tuple[int, int, int]:
        if device not in self.devices:
            raise AbbrixError(f"the gm/ID table has no device {device!r}; it holds {', '.join(self.devices)}")
        if corner not in self.corners:
            raise AbbrixError(f"the gm/ID table has no corner {corner!r}; it holds {', '.join(self.corners)}")
        for index, table_length in enumerate(self.lengths):
            if abs(table_length - length) <= 1e-6 * table_length:
                return self.devices.index(device), self.corners.index(corner), index
        shown = ", ".join(f"{value * 1e6:g}" for value in self.lengths)
        raise AbbrixError(f"the gm/ID table has no length {length * 1e6:g} um; it holds {shown} um")

    @staticmethod
    def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
        low, high = axis[0], axis[-1]
        if not (low - 1e-9 <= value <= high + 1e-9):
            raise AbbrixError(f"{name} = {value:g} V is outside the gm/ID table ({low:g} to {high:g} V)")
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, float(np.clip(fraction, 0.0, 1.0))

    def _curves(self, device: str, corner: str, length: float, vds: float, vsb: float) -> np.ndarray:
        """Every quantity along the VGS axis at one VDS and VSB, as (quantity, vgs)."""
        key = (device, corner, round(length, 12), round(vds, 6), round(vsb, 6))
        if key not in self._cache:
            self._cache[key] = self._curves_at(device, corner, length, vds, vsb)
        return self._cache[key]

    def _curves_at(self, device: str, corner: str, length: float, vds: float, vsb: float) -> np.ndarray:
        place = self._slice(device, corner, length)
        bulk, bulk_fraction = self._bracket(self.vsb, vsb, "VSB")
        drain, drain_fraction = self._bracket(self.vds, vds, "VDS")
        curves = np.zeros((len(QUANTITIES), self.vgs.size))
        for row, quantity in enumerate(QUANTITIES):
            block = self.arrays[quantity][place][bulk:bulk + 2, drain:drain + 2].astype(float)
            near = block[:, 0] * (1 - drain_fraction) + block[:, 1] * drain_fraction
            curves[row] = near[0] * (1 - bulk_fraction) + near[1] * bulk_fraction
        return curves

    def _bias(self, curves: np.ndarray, index: int, fraction: float, vds: float, vsb: float) -> Bias:
        values = curves[:, index] * (1 - fraction) + curves[:, index + 1] * fraction
        vgs = float(self.vgs[index] * (1 - fraction) + self.vgs[index + 1] * fraction)
        return Bias(vgs, vds, vsb, *(float(value) for value in values))

    def bias(self, device: str, corner: str, length: float, vds: float, vsb: float = 0.0, *,
             gm_id: float | None = None, vgs: float | None = None) -> Bias:
        """The operating point at a given gm/ID or VGS.

        gm/ID picks the crossing at the highest VGS, on the falling side of
        the curve where the devices are biased.
        """
        if (gm_id is None) == (vgs is None):
            raise AbbrixError("give exactly one of gm_id and vgs")
        curves = self._curves(device, corner, length, vds, vsb)
        if vgs is not None:
            index, fraction = self._bracket(self.vgs, vgs, "VGS")
            return self._bias(curves, index, fraction, vds, vsb)

        current, transconductance = curves[QUANTITIES.index("id")], curves[QUANTITIES.index("gm")]
        ratio = transconductance / current
        for index in range(self.vgs.size - 2, -1, -1):
            if min(ratio[index], ratio[index + 1]) <= gm_id <= max(ratio[index], ratio[index + 1]):
                # gm and ID are both linear across the step, so solve their ratio exactly
                step_gm = transconductance[index + 1] - transconductance[index]
                step_id = current[index + 1] - current[index]
                denominator = step_gm - gm_id * step_id
                fraction = 0.0 if denominator == 0 else (gm_id * current[index] - transconductance[index]) / denominator
                return self._bias(curves, index, float(np.clip(fraction, 0.0, 1.0)), vds, vsb)
        raise AbbrixError(f"gm/ID = {gm_id:g} is outside the {device} table at {corner}, L = {length * 1e6:g} um, "
                          f"VDS = {vds:g} V, VSB = {vsb:g} V ({ratio.min():.3g} to {ratio.max():.3g})")

    def vgs_at(self, device: str, corner: str, length: float, density: float, vds: float, vsb: float = 0.0,
               diode: bool = False) -> float:
        """VGS at which one um of width carries the given current; a diode has VDS = VGS."""
        level = float(self.vgs[self.vgs.size // 2]) if diode else vds
        for _ in range(16 if diode else 1):
            curves = self._curves(device, corner, length, min(max(level, self.vds[0]), self.vds[-1]), vsb)
            current = np.maximum.accumulate(curves[QUANTITIES.index("id")])
            if not current[0] <= density <= current[-1]:
                raise AbbrixError(f"{device} at {corner}, L = {length * 1e6:g} um cannot carry {density * 1e6:.3g} uA/um "
                                  f"at VDS = {level:.3g} V, VSB = {vsb:.3g} V")
            level = float(np.interp(density, current, self.vgs))
        return level

    def lookup(self, device: str, corner: str, length: float, quantity: str, vgs: float, vds: float,
               vsb: float = 0.0) -> float:
        if quantity not in QUANTITIES + DERIVED:
            raise AbbrixError(f"unknown quantity {quantity!r}; the tables give {', '.join(QUANTITIES + DERIVED)}")
        return getattr(self.bias(device, corner, length, vds, vsb, vgs=vgs), quantity)


def load(kit: str, root: Path) -> Tables:
    kits.get(kit)
    return Tables.load(table_path(root, kit), kit)
