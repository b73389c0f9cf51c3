"""What every cell shares: its parameters, its pins and its four views."""

from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from rims.views import spice, xschem


@dataclass(frozen=True)
class RowDevice:
    name: str
    drain: str
    gate: str
    source: str
    fingers: int


def row_devices(row: str, supply: str) -> list[RowDevice]:
    """The devices of a row of fingers, written "STRIP NAME:GATE STRIP ...",
    each with its fingers counted. A device's fingers must all lie between
    the same two nets, in either order; the supply side of its first finger,
    or else that finger's right-hand strip, is its source."""
    words = row.split()
    if len(words) % 2 == 0 or len(words) < 3:
        raise ValueError(f"a row alternates strips and fingers and starts and ends on a strip: {row!r}")
    found: dict[str, RowDevice] = {}
    for index in range(1, len(words), 2):
        name, _, gate = words[index].partition(":")
        if not gate:
            raise ValueError(f"finger {words[index]!r} names no gate")
        left, right = words[index - 1], words[index + 1]
        device = found.get(name)
        if device is None:
            source = left if left == supply else right
            drain = right if source == left else left
            found[name] = RowDevice(name, drain, gate, source, 1)
        elif device.gate != gate or {device.drain, device.source} != {left, right}:
            raise ValueError(f"{name} has fingers between different nets")
        else:
            found[name] = RowDevice(name, device.drain, gate, device.source, device.fingers + 1)
    return list(found.values())


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str = "inout"


class Cell:
    """A cell of the library. Subclasses give the name, pins, default
    parameters, the devices of the schematic and the drawing of the layout."""

    name: ClassVar[str]
    pins: ClassVar[tuple[Pin, ...]]
    Parameters: ClassVar[type]

    def __init__(self, parameters: object | None = None, name: str | None = None):
        self.parameters = self.Parameters() if parameters is None else parameters
        if not isinstance(self.parameters, self.Parameters):
            raise TypeError(f"{self.name} takes {self.Parameters.__name__}, got {type(parameters).__name__}")
        if name is not None:
            self.name = name

    def devices(self) -> list[str]:
        raise NotImplementedError

    def include(self, cell: "Cell", name: str, nets: dict[str, str]) -> list[str]:
        """The devices of another cell as lines of this one. Its pins go on
        the nets given, and its inner nets and devices are named after the
        instance, so that the netlist stays flat as the extracted one is."""
        missing = [pin.name for pin in cell.pins if pin.name not in nets]
        if missing:
            raise ValueError(f"{cell.name} as {name}: pins {', '.join(missing)} are not connected")
        lines = []
        for line in cell.devices():
            words = line.split()
            model = max(index for index, word in enumerate(words) if "=" not in word)
            renamed = [nets.get(net, f"{name}_{net}") for net in words[1:model]]
            lines.append(" ".join([f"X{name}_{words[0][1:]}", *renamed, *words[model:]]))
        return lines

    def draw(self, canvas) -> None:
        raise NotImplementedError

    @property
    def source(self) -> str:
        return type(self).__module__.replace(".", "/") + ".py"

    def netlist(self) -> str:
        return spice.subckt(self.name, [pin.name for pin in self.pins], self.devices(), self.source)

    def symbol(self) -> str:
        return xschem.symbol(self.name, [(pin.name, pin.direction) for pin in self.pins], self.source)
