"""Matched pair: two equal MOS devices with a common source, interdigitated
about a common centroid, with a dummy finger at each end."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError, size_um
from rims.views import spice


def _default_device() -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=4.0, length=2.0, fingers=4)


@dataclass(frozen=True)
class MatchedPairParameters:
    device: Mosfet = field(default_factory=_default_device)
    bar_pitch: float = 0.8

    def __post_init__(self) -> None:
        if not isinstance(self.device, Mosfet):
            raise ParameterError("matched_pair: device must be a Mosfet")
        if self.device.width < 0.5:
            raise ParameterError("matched_pair: a finger needs at least 0.5 um of width for its contacts")
        # fingers come in drain-sharing couples, and each device needs an even number of couples
        if self.device.fingers % 4:
            raise ParameterError(f"matched_pair: fingers must be a multiple of 4, got {self.device.fingers}")
        size_um("matched_pair", "bar_pitch", self.bar_pitch, 0.8, 4.0)

    @property
    def dummy(self) -> Mosfet:
        return Mosfet(self.device.model, self.device.width, self.device.length, 1)


class MatchedPair(Cell):
    """D1 and G1 belong to the first device, D2 and G2 to the second. The
    dummies have their gates on B and both diffusions on S."""

    name = "matched_pair"
    pins = (Pin("D1"), Pin("D2"), Pin("G1", "in"), Pin("G2", "in"), Pin("S"), Pin("B"))
    Parameters = MatchedPairParameters

    def devices(self) -> list[str]:
        device, dummy = self.parameters.device, self.parameters.dummy
        return [
            spice.mos("M1", "D1", "G1", "S", "B", device),
            spice.mos("M2", "D2", "G2", "S", "B", device),
            spice.mos("MD1", "S", "B", "S", "B", dummy),
            spice.mos("MD2", "S", "B", "S", "B", dummy),
        ]

    def draw(self, canvas) -> None:
        from rims.views.drawing import centroid_row

        device = self.parameters.device
        couples = device.fingers // 2
        row = centroid_row(canvas, device, {"1": couples, "2": couples}, drains={"1": "D1", "2": "D2"},
                           gates={"1": "G1", "2": "G2"}, pitch=self.parameters.bar_pitch)
        for net in ("D1", "D2", "S"):
            canvas.pin(net, "Metal3", row.bars[f"{net} below"])
        for net in ("G1", "G2"):
            canvas.pin(net, "Metal3", row.bars[f"{net} above"])
        canvas.pin("B", "Metal1", row.tap)
