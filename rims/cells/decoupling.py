"""Supply decoupling: rows of thin-oxide NMOS with their gates on VDD and
source, drain and body on VSS."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice

OXIDE_PF_PER_UM2 = 0.015
"""Rough gate capacitance of sg13_lv_nmos in inversion, for sizing only."""

STRAP_UM = 1.0
TIE_GAP_UM = 0.4
ROW_GAP_UM = 0.6


def _default_device() -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=10.0, length=10.0, fingers=10)


@dataclass(frozen=True)
class DecouplingParameters:
    device: Mosfet = field(default_factory=_default_device)
    rows: int = 4

    ROWS = (1, 32)

    def __post_init__(self) -> None:
        if not isinstance(self.device, Mosfet) or self.device.is_pmos:
            raise ParameterError("decoupling: device must be an sg13_lv_nmos")
        if self.device.length < 0.5 or self.device.width < 1.0:
            raise ParameterError("decoupling: a capacitor finger needs at least 1 um of width and 0.5 um of length")
        if self.device.fingers % 2:
            raise ParameterError("decoupling: an even finger count keeps a source strip at both ends of a row")
        low, high = self.ROWS
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or not low <= self.rows <= high:
            raise ParameterError(f"decoupling: rows must be a whole number from {low} to {high}, got {self.rows!r}")

    @property
    def capacitance_pf(self) -> float:
        return OXIDE_PF_PER_UM2 * self.device.total_width * self.device.length * self.rows


class Decoupling(Cell):
    """VSS runs on a Metal3 strap over the left ends of the rows and VDD on
    one right of the gate bars."""

    name = "decoupling"
    pins = (Pin("VDD"), Pin("VSS"))
    Parameters = DecouplingParameters

    def devices(self) -> list[str]:
        device = self.parameters.device
        return [spice.mos(f"M{row + 1}", "VSS", "VDD", "VSS", "VSS", device) for row in range(self.parameters.rows)]

    def draw(self, canvas) -> None:
        from rims.views.drawing import routed_mos
        from rims.views.gds import Box
        from rims.views.routing import via_stack

        device = self.parameters.device
        pitch = device.width + 0.8 + 0.96 + TIE_GAP_UM + 0.78 + ROW_GAP_UM
        rows = []
        for row in range(self.parameters.rows):
            y = row * pitch + 0.78 + TIE_GAP_UM + 0.8
            ports = routed_mos(canvas, device, 0.0, y)

            # substrate tie under the source bar, joined to it
            tie = canvas.place("ptap1", ports.source.left, y - 0.8 - TIE_GAP_UM - 0.78, w=ports.source.width, l=0.78)
            metal = max(tie.boxes("Metal1"), key=lambda box: box.width * box.height)
            canvas.rect("Metal1", Box(ports.source.left, metal.top - 0.1, ports.source.left + 0.5, ports.source.bottom))

            # gate tab right of the gate bar
            gate = ports.gate
            canvas.rect("Metal1", Box(gate.right, gate.bottom, gate.right + 0.6, gate.top))
            rows.append(ports)

        left = rows[0].source.left
        gate_x = rows[0].gate.right + 0.45
        bottom, top = 0.0, rows[-1].drain.top + 0.3
        vss = Box(left, bottom, left + STRAP_UM, top)
        vdd = Box(gate_x - STRAP_UM / 2, bottom, gate_x + STRAP_UM / 2, top)
        for ports in rows:
            x = left + STRAP_UM / 2
            via_stack(canvas, x, ports.source.centre[1], "Metal1", "Metal3")
            canvas.rect("Metal2", Box(x - 0.31, ports.source.centre[1] - 0.12, x + 0.31, ports.source.centre[1] + 0.12))
            via_stack(canvas, x, ports.drain.centre[1], "Metal2", "Metal3")
            y = ports.gate.centre[1]
            via_stack(canvas, gate_x, y, "Metal1", "Metal3")
            canvas.rect("Metal2", Box(gate_x - 0.31, y - 0.12, gate_x + 0.31, y + 0.12))
        canvas.pin("VSS", "Metal3", vss)
        canvas.pin("VDD", "Metal3", vdd)
