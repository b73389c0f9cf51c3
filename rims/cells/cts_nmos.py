"""Charge-transfer switch: an NMOS in its own p-well over nBuLay, ringed by n-well."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice

MARGIN_UM = 0.8
RING_UM = 1.05
TIE_HEIGHT_UM = 0.78


def _default_switch() -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=5.0, length=0.13, fingers=4)


@dataclass(frozen=True)
class CtsNmosParameters:
    switch: Mosfet = field(default_factory=_default_switch)

    def __post_init__(self) -> None:
        if not isinstance(self.switch, Mosfet) or self.switch.is_pmos:
            raise ParameterError("cts_nmos: switch must be an sg13_lv_nmos")
        if self.switch.width < 0.5:
            raise ParameterError("cts_nmos: the routed switch needs at least 0.5 um per finger")


class CtsNmos(Cell):
    name = "cts_nmos"
    pins = (Pin("D"), Pin("G", "in"), Pin("S"), Pin("B"), Pin("NW"))
    Parameters = CtsNmosParameters

    def devices(self) -> list[str]:
        return [spice.mos("M1", "D", "G", "S", "B", self.parameters.switch)]

    def draw(self, canvas) -> None:
        from rims.views.drawing import routed_mos
        from rims.views.gds import Box

        switch = self.parameters.switch
        fingers_width = switch.fingers * (switch.length + 0.38) + 0.3
        inner_width = fingers_width + 2 * MARGIN_UM
        device_y = MARGIN_UM + TIE_HEIGHT_UM + 1.0
        inner_height = device_y + switch.width + 0.96 + MARGIN_UM

        # isolation: nBuLay, n-well ring and its contact ring
        box = canvas.place("isolbox", 0.0, 0.0, l=inner_width + 2 * RING_UM, w=inner_height + 2 * RING_UM,
                           cont_ring="O", diode_layer="nil", wellwidth="1.05u")
        ring = [b for b in box.boxes("Metal1") if b.height < 0.5]

        # bulk tie along the bottom of the p-well
        tie = canvas.place("ptap1", MARGIN_UM, MARGIN_UM, w=inner_width - 2 * MARGIN_UM, l=TIE_HEIGHT_UM)
        tie_metal = max(tie.boxes("Metal1"), key=lambda b: b.width * b.height)

        ports = routed_mos(canvas, switch, MARGIN_UM, device_y)
        canvas.expect_isolated_well("M1", ports.outline, tap="B", ring="NW")

        # the isolbox marks a diode that no schematic device stands for
        canvas.remove_layer("Recog.diode")

        canvas.pin("D", "Metal2", ports.drain)
        canvas.pin("G", "Metal1", ports.gate)
        canvas.pin("S", "Metal1", ports.source)
        canvas.pin("B", "Metal1", tie_metal)
        bottom = min(ring, key=lambda b: b.bottom)
        canvas.pin("NW", "Metal1", Box(bottom.left + 0.5, bottom.bottom, bottom.left + 1.5, bottom.top))
