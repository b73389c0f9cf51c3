"""Regulation comparator: the thesis's source-coupled pair with positive
feedback (section 5.2.2), an output stage to a full logic level and an enable."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin, row_devices
from rims.cells.current_mirror import CurrentMirror, CurrentMirrorParameters
from rims.cells.matched_pair import MatchedPair, MatchedPairParameters
from rims.cells.row_block import RowSegment, SegmentRow, route, stack
from rims.params import Mosfet, ParameterError, size_um
from rims.views import spice

FEEDBACK_RATIO = (1.05, 2.0)

# The output stage and the enable, one kit device a row: strip nets and
# fingers (device:gate) in drawing order. M9 and M10 turn the two load
# currents into one output at O2, M11 and M12 invert it, MS and MEN cut the
# bias, MEN2 holds O2 high and so OUT low while EN is low.
NMOS_ROW = ("IBIAS MS:EN BIASN MEN:ENB VSS MINVN:EN ENB MINVN:EN VSS M9:O1 O1 M9:O1 VSS M10:O1 O2 M10:O1 "
            "VSS M11:O2 OUT M11:O2 VSS")
PMOS_ROW = "VDD M7:DP O1 M7:DP VDD M8:DN O2 M8:DN VDD M12:O2 OUT M12:O2 VDD MINVP:EN ENB MINVP:EN VDD MEN2:EN O2"


def _nmos(width: float, length: float, fingers: int) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def _pmos(width: float, length: float, fingers: int) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length, fingers)


@dataclass(frozen=True)
class ComparatorParameters:
    pair: Mosfet = field(default_factory=lambda: _nmos(4.0, 2.0, 4))
    load: Mosfet = field(default_factory=lambda: _pmos(0.5, 1.0, 4))
    feedback: Mosfet = field(default_factory=lambda: _pmos(0.65, 1.0, 4))
    tail: Mosfet = field(default_factory=lambda: _nmos(2.0, 1.0, 2))
    tail_ratio: int = 10
    stage_width: float = 0.5
    stage_length: float = 0.3
    bar_pitch: float = 1.6

    def __post_init__(self) -> None:
        for name, model in (("pair", "sg13_lv_nmos"), ("load", "sg13_lv_pmos"), ("feedback", "sg13_lv_pmos"),
                            ("tail", "sg13_lv_nmos")):
            device = getattr(self, name)
            if not isinstance(device, Mosfet) or device.model != model:
                raise ParameterError(f"comparator: {name} must be an {model}")
        if self.feedback.fingers != self.load.fingers or self.feedback.length != self.load.length:
            raise ParameterError("comparator: the feedback pair keeps the loads' fingers and length, "
                                 "so that the ratio is one of widths")
        low, high = FEEDBACK_RATIO
        if not low <= self.feedback_ratio <= high:
            raise ParameterError(f"comparator: feedback ratio {self.feedback_ratio:.3f} is outside {low:g} to "
                                 f"{high:g}; below it the hysteresis vanishes into mismatch")
        size_um("comparator", "stage_width", self.stage_width, 0.3, 5.0)
        size_um("comparator", "stage_length", self.stage_length, 0.13, 10.0)
        size_um("comparator", "bar_pitch", self.bar_pitch, 0.8, 4.0)
        # the primitives check their own sizes
        for device in (self.pair, self.load, self.feedback):
            MatchedPairParameters(device, self.bar_pitch)
        CurrentMirrorParameters(self.tail, self.tail_ratio)

    @property
    def feedback_ratio(self) -> float:
        """alpha of the thesis: (W/L) of a cross-coupled load over (W/L) of a diode load."""
        return self.feedback.width / self.load.width

    @property
    def stage_nmos(self) -> Mosfet:
        return _nmos(self.stage_width, self.stage_length, 1)

    @property
    def stage_pmos(self) -> Mosfet:
        return _pmos(self.stage_width, self.stage_length, 1)


# each part's pins on the comparator's nets
TAIL = {"IN": "BIASN", "OUT": "T", "S": "VSS", "B": "VSS"}
PAIR = {"D1": "DP", "D2": "DN", "G1": "INP", "G2": "INN", "S": "T", "B": "VSS"}
LOAD = {"D1": "DP", "G1": "DP", "D2": "DN", "G2": "DN", "S": "VDD", "B": "VDD"}
CROSS = {"D1": "DN", "G1": "DP", "D2": "DP", "G2": "DN", "S": "VDD", "B": "VDD"}


class Comparator(Cell):
    """OUT is high while INP is above INN. IBIAS takes the bias current,
    which the tail mirrors up by tail_ratio. While EN is low the bias is cut
    and OUT is low."""

    name = "comparator"
    pins = (Pin("INP", "in"), Pin("INN", "in"), Pin("EN", "in"), Pin("IBIAS", "in"), Pin("OUT", "out"),
            Pin("VDD"), Pin("VSS"))
    Parameters = ComparatorParameters

    def parts(self) -> list[tuple[Cell, str, dict[str, str]]]:
        p = self.parameters
        return [
            (CurrentMirror(CurrentMirrorParameters(p.tail, p.tail_ratio)), "TAIL", TAIL),
            (MatchedPair(MatchedPairParameters(p.pair, p.bar_pitch)), "PAIR", PAIR),
            (MatchedPair(MatchedPairParameters(p.load, p.bar_pitch)), "LOAD", LOAD),
            (MatchedPair(MatchedPairParameters(p.feedback, p.bar_pitch)), "CROSS", CROSS),
        ]

    def devices(self) -> list[str]:
        p = self.parameters
        lines = []
        for cell, name, nets in self.parts():
            lines += self.include(cell, name, nets)
        for row, supply, unit in ((NMOS_ROW, "VSS", p.stage_nmos), (PMOS_ROW, "VDD", p.stage_pmos)):
            for device in row_devices(row, supply):
                sized = Mosfet(unit.model, unit.width, unit.length, device.fingers)
                lines.append(spice.mos(device.name, device.drain, device.gate, device.source, supply, sized))
        return lines

    def draw(self, canvas) -> None:
        draw_comparator(self, canvas)


def stage_row(parameters: ComparatorParameters, row: str, supply: str) -> SegmentRow:
    """One row of the output stage, a single kit device whose fingers are wired one by one."""
    unit = parameters.stage_pmos if supply == "VDD" else parameters.stage_nmos
    name = "comparator_pmos_row" if supply == "VDD" else "comparator_nmos_row"
    return SegmentRow(name, [RowSegment(row, unit)], supply, parameters.bar_pitch)


ROW_GAP_UM = 1.5
WELL_GAP_UM = 2.5
# Rows from the bottom up. The rows that carry DP and DN sit together, as do
# the two output rows, and all rows end at the strap channel, so that the
# nodes that swing during a decision have short bars and short straps.
ROW_ORDER = ("TAIL", "PAIR", "LOAD", "CROSS", "PROW", "NROW")
# Straps left to right. A supply strap runs between DP and DN and between O1
# and O2, whose coupling the regeneration doubles.
STRAPS = ("DP", "VSS", "DN", "T", "INP", "INN", "O1", "VDD", "O2", "OUT", "EN", "ENB", "BIASN", "IBIAS")


def draw_comparator(comparator: Comparator, canvas) -> None:
    """Rows stacked in ROW_ORDER, each with its nets on Metal3 bars that run
    right to a channel of Metal4 straps, one a net. A guard ring closes
    around it all."""
    p = comparator.parameters
    parts = {name: (cell, nets) for cell, name, nets in comparator.parts()}
    nmos_row, pmos_row = stage_row(p, NMOS_ROW, "VSS"), stage_row(p, PMOS_ROW, "VDD")
    parts["NROW"] = (nmos_row, {pin.name: pin.name for pin in nmos_row.pins})
    parts["PROW"] = (pmos_row, {pin.name: pin.name for pin in pmos_row.pins})
    ordered = [(parts[name][0], name, parts[name][1]) for name in ROW_ORDER]
    placed = stack(canvas, ordered, {"PAIR": WELL_GAP_UM, "PROW": WELL_GAP_UM}, ROW_GAP_UM)
    route(canvas, comparator, placed, STRAPS)
