"""Devices and cells as the netlist writer and the layout generators both see them."""

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str            # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w: float             # um, total width
    l: float             # um
    fingers: int = 1

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Cap:
    name: str
    top: str
    bottom: str
    w: float             # um
    l: float             # um


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple
    # device names that must match, drawn interdigitated or common-centroid
    pairs: tuple[tuple[str, str], ...] = ()
    probes: tuple[str, ...] = ()        # inner nets that benches probe, labelled in the layout
    notes: dict = field(default_factory=dict)

    def device(self, name: str):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            for net in (device.nets if isinstance(device, Mos) else (device.top, device.bottom)):
                seen.setdefault(net)
        return list(seen)
