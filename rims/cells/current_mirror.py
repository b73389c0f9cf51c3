"""Current mirror: a diode-connected reference and an output of ratio times
its fingers, interdigitated about a common centroid, with end dummies."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice


def _default_reference() -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=2.0, length=10.0, fingers=4)


@dataclass(frozen=True)
class CurrentMirrorParameters:
    reference: Mosfet = field(default_factory=_default_reference)
    ratio: int = 1

    def __post_init__(self) -> None:
        if not isinstance(self.reference, Mosfet):
            raise ParameterError("current_mirror: reference must be a Mosfet")
        if self.reference.width < 0.5:
            raise ParameterError("current_mirror: a finger needs at least 0.5 um of width for its contacts")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, int) or not 1 <= self.ratio <= 16:
            raise ParameterError(f"current_mirror: ratio must be a whole number from 1 to 16, got {self.ratio!r}")
        if self.reference.fingers % 2:
            raise ParameterError(f"current_mirror: reference fingers must be even, got {self.reference.fingers}")
        output_fingers = self.reference.fingers * self.ratio
        if output_fingers > Mosfet.FINGERS[1]:
            raise ParameterError(f"current_mirror: the output would have {output_fingers} fingers, "
                                 f"over {Mosfet.FINGERS[1]}")
        # a symmetric order exists unless both devices have an odd number of drain-sharing couples
        if (self.reference.fingers // 2) % 2 and (output_fingers // 2) % 2:
            raise ParameterError("current_mirror: reference and output both have an odd number of finger "
                                 "couples, which has no common centroid")

    @property
    def output(self) -> Mosfet:
        reference = self.reference
        return Mosfet(reference.model, reference.width, reference.length, reference.fingers * self.ratio)

    @property
    def dummy(self) -> Mosfet:
        return Mosfet(self.reference.model, self.reference.width, self.reference.length, 1)


class CurrentMirror(Cell):
    name = "current_mirror"
    pins = (Pin("IN"), Pin("OUT"), Pin("S"), Pin("B"))
    Parameters = CurrentMirrorParameters

    def devices(self) -> list[str]:
        p = self.parameters
        return [
            spice.mos("M1", "IN", "IN", "S", "B", p.reference),
            spice.mos("M2", "OUT", "IN", "S", "B", p.output),
            spice.mos("MD1", "S", "B", "S", "B", p.dummy),
            spice.mos("MD2", "S", "B", "S", "B", p.dummy),
        ]

    def draw(self, canvas) -> None:
        from rims.views.drawing import centroid_row

        p = self.parameters
        couples = {"IN": p.reference.fingers // 2, "OUT": p.output.fingers // 2}
        row = centroid_row(canvas, p.reference, couples, drains={"IN": "IN", "OUT": "OUT"},
                           gates={"IN": "IN", "OUT": "IN"})
        for net in ("IN", "OUT", "S"):
            canvas.pin(net, "Metal3", row.bars[f"{net} below"])
        canvas.pin("B", "Metal1", row.tap)
