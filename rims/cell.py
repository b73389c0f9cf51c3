"""What every cell shares: its parameters, its pins and its four views."""

from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from rims.views import spice, xschem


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
