"""Charge-transfer switch: a PMOS whose n-well follows the higher of its two channel terminals."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice

GAP_UM = 1.0


def _default_switch() -> Mosfet:
    return Mosfet("sg13_lv_pmos", width=5.0, length=0.13, fingers=8)


def _default_body_switch() -> Mosfet:
    return Mosfet("sg13_lv_pmos", width=1.0, length=0.13, fingers=1)


@dataclass(frozen=True)
class CtsPmosParameters:
    switch: Mosfet = field(default_factory=_default_switch)
    body_switch: Mosfet = field(default_factory=_default_body_switch)

    def __post_init__(self) -> None:
        for role in ("switch", "body_switch"):
            device = getattr(self, role)
            if not isinstance(device, Mosfet) or not device.is_pmos:
                raise ParameterError(f"cts_pmos: {role} must be an sg13_lv_pmos")
        if self.switch.width < 0.5:
            raise ParameterError("cts_pmos: the routed switch needs at least 0.5 um per finger")
        if self.body_switch.fingers != 1 or not 0.5 <= self.body_switch.width <= self.switch.width:
            raise ParameterError("cts_pmos: each body switch is one finger, 0.5 um wide up to the switch's width")


class CtsPmos(Cell):
    """A and B are the channel terminals. Body switch MA ties the well to A
    while A is the higher, MB ties it to B otherwise."""

    name = "cts_pmos"
    pins = (Pin("A"), Pin("B"), Pin("G", "in"), Pin("NW"))
    Parameters = CtsPmosParameters

    def devices(self) -> list[str]:
        switch, body = self.parameters.switch, self.parameters.body_switch
        return [
            spice.mos("M1", "B", "G", "A", "NW", switch),
            spice.mos("MA", "NW", "B", "A", "NW", body),
            spice.mos("MB", "NW", "A", "B", "NW", body),
        ]

    def draw(self, canvas) -> None:
        from rims.views.drawing import VIA1, routed_mos, via1
        from rims.views.gds import Box

        switch, body = self.parameters.switch, self.parameters.body_switch
        main = routed_mos(canvas, switch, 0.0, 0.0)

        # body switches: one active, strips A | NW | B, gates tied across to B and A
        pair_width = 2 * (body.length + 0.38) + 0.3
        x = -GAP_UM - pair_width
        pair = canvas.place("pmos", x, 0.0, w=2 * body.width, l=body.length, ng=2)
        strip_a, strip_well, strip_b = [b for b in pair.boxes("Metal1") if b.height > 0.2]
        gate_a, gate_b = pair.boxes("GatPoly")
        top = body.width

        # gate of MA, above the device, to B
        cx = gate_a.centre[0]
        canvas.rect("GatPoly", Box(cx - 0.15, top + 0.12, cx + 0.15, top + 0.5))
        canvas.rect("Cont", Box(cx - 0.08, top + 0.24, cx + 0.08, top + 0.4))
        canvas.rect("Metal1", Box(cx - 0.08, top + 0.19, strip_b.centre[0] + VIA1 / 2 + 0.05, top + 0.45))
        canvas.rect("Metal1", Box(strip_b.left, strip_b.top, strip_b.right, top + 0.45))

        # gate of MB, below the device, to A and the switch's source bar
        cx = gate_b.centre[0]
        canvas.rect("GatPoly", Box(cx - 0.15, -0.5, cx + 0.15, -0.12))
        canvas.rect("Cont", Box(cx - 0.08, -0.4, cx + 0.08, -0.24))
        canvas.rect("Metal1", Box(strip_a.left, main.source.bottom, cx + 0.08, -0.19))
        canvas.rect("Metal1", Box(strip_a.left, -0.19, strip_a.right, strip_a.bottom))
        canvas.rect("Metal1", Box(strip_a.left, main.source.bottom, main.source.right, main.source.top))

        # B from the upper gate hook up to the drain bar
        bx, by = strip_b.centre[0], top + 0.32
        canvas.rect("Via1", Box(bx - VIA1 / 2, by - VIA1 / 2, bx + VIA1 / 2, by + VIA1 / 2))
        canvas.rect("Metal2", Box(bx - 0.1, by - VIA1 / 2 - 0.05, bx + 0.1, main.drain.top))
        canvas.rect("Metal2", Box(bx - 0.1, main.drain.bottom, main.drain.right, main.drain.top))

        # well tie, reached from the shared drain of the body switches on Metal2
        well_y = body.width / 2
        tie = canvas.place("ntap1", x - GAP_UM - 1.0, well_y - 0.5, w=1.0, l=1.0)
        tie_box = tie.bbox()
        tie_x = x - GAP_UM - 0.5
        wx = strip_well.centre[0]
        canvas.rect("Metal1", Box(wx - 0.105, well_y - 0.145, wx + 0.105, well_y + 0.145))
        canvas.rect("Via1", Box(wx - VIA1 / 2, well_y - VIA1 / 2, wx + VIA1 / 2, well_y + VIA1 / 2))
        via1(canvas, tie_x, well_y)
        canvas.rect("Metal2", Box(tie_x, well_y - 0.15, wx + 0.1, well_y + 0.15))

        # one well around everything
        canvas.rect("NWell", Box(tie_box.left, main.source.bottom - 0.3, main.outline.right + 0.31,
                                 main.drain.top + 0.3))

        canvas.pin("A", "Metal1", main.source)
        canvas.pin("B", "Metal2", main.drain)
        canvas.pin("G", "Metal1", main.gate)
        tie_metal = max(tie.boxes("Metal1"), key=lambda b: b.width * b.height)
        canvas.pin("NW", "Metal1", tie_metal)
