"""Pump capacitor: cap_cmim units in parallel, top plates on the pump node."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Capacitor, ParameterError
from rims.views import spice

SPACING_UM = 3.29
STRAP_UM = 5.0


def _default_unit() -> Capacitor:
    return Capacitor(width=70.71, length=70.71)


@dataclass(frozen=True)
class PumpCapacitorParameters:
    unit: Capacitor = field(default_factory=_default_unit)
    columns: int = 2
    rows: int = 2

    def __post_init__(self) -> None:
        if not isinstance(self.unit, Capacitor):
            raise ParameterError("pump_capacitor: unit must be a cap_cmim")
        for name in ("columns", "rows"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 8:
                raise ParameterError(f"pump_capacitor: {name} must be a whole number from 1 to 8, got {value!r}")
        if min(self.unit.width, self.unit.length) < 3 * STRAP_UM:
            raise ParameterError(f"pump_capacitor: a unit must be at least {3 * STRAP_UM} um on a side")

    @property
    def capacitance_pf(self) -> float:
        return self.columns * self.rows * self.unit.capacitance_pf


class PumpCapacitor(Cell):
    """TOP is the top plate (TopMetal1), which carries the pump node because
    it has the least capacitance to the substrate. BOT is the bottom plate
    (Metal5), driven by the clock."""

    name = "pump_capacitor"
    pins = (Pin("TOP"), Pin("BOT"))
    Parameters = PumpCapacitorParameters

    def devices(self) -> list[str]:
        count = self.parameters.columns * self.parameters.rows
        return [spice.cmim(f"C{index + 1}", "TOP", "BOT", self.parameters.unit) for index in range(count)]

    def draw(self, canvas) -> None:
        from rims.views.gds import Box

        unit, columns, rows = self.parameters.unit, self.parameters.columns, self.parameters.rows
        pitch_x, pitch_y = unit.width + SPACING_UM, unit.length + SPACING_UM
        plates = []
        for row in range(rows):
            for column in range(columns):
                placed = canvas.place("cmim", column * pitch_x, row * pitch_y, w=unit.width, l=unit.length)
                plates.append(placed.boxes("TopMetal1")[0])

        # one Metal5 sheet under all bottom plates
        sheet = Box(-0.6, -0.6, (columns - 1) * pitch_x + unit.width + 0.6, (rows - 1) * pitch_y + unit.length + 0.6)
        canvas.rect("Metal5", sheet)

        # TopMetal1 straps across the gaps, away from the gap crossings
        strap_offset = unit.length / 2 - STRAP_UM / 2
        for row in range(rows):
            for column in range(columns - 1):
                left = plates[row * columns + column]
                y = row * pitch_y + strap_offset
                canvas.rect("TopMetal1", Box(left.right - 1.0, y, left.right + SPACING_UM + 2.0, y + STRAP_UM))
        strap_offset = unit.width / 2 - STRAP_UM / 2
        for column in range(columns):
            for row in range(rows - 1):
                lower = plates[row * columns + column]
                x = column * pitch_x + strap_offset
                canvas.rect("TopMetal1", Box(x, lower.top - 1.0, x + STRAP_UM, lower.top + SPACING_UM + 2.0))

        first = plates[0]
        canvas.pin("TOP", "TopMetal1", Box(first.left + 5.0, first.bottom + 5.0, first.left + 10.0, first.bottom + 10.0))
        canvas.pin("BOT", "Metal5", Box(sheet.left, sheet.bottom, sheet.left + 0.5, sheet.bottom + 5.0))
