"""Regulation comparator: the thesis's source-coupled pair with positive
feedback (section 5.2.2), an output stage to a full logic level and an enable."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.cells.current_mirror import CurrentMirror, CurrentMirrorParameters
from rims.cells.guard_ring import WELL_MARGIN_UM, GuardRing, GuardRingParameters
from rims.cells.matched_pair import MatchedPair, MatchedPairParameters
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
class RowDevice:
    name: str
    drain: str
    gate: str
    source: str
    fingers: int


def row_devices(row: str, supply: str) -> list[RowDevice]:
    """The devices of a row, each with its fingers counted. A device's
    fingers must all lie between the same two nets; the supply side, or
    else the right-hand strip, is its source."""
    words = row.split()
    if len(words) % 2 == 0 or len(words) < 3:
        raise ValueError(f"a row alternates strips and fingers and starts and ends on a strip: {row!r}")
    found: dict[str, RowDevice] = {}
    for index in range(1, len(words), 2):
        name, _, gate = words[index].partition(":")
        if not gate:
            raise ValueError(f"finger {words[index]!r} names no gate")
        left, right = words[index - 1], words[index + 1]
        source = left if left == supply else right
        drain = right if source == left else left
        device = found.get(name)
        if device is None:
            found[name] = RowDevice(name, drain, gate, source, 1)
        elif (device.drain, device.gate, device.source) != (drain, gate, source):
            raise ValueError(f"{name} has fingers between different nets")
        else:
            found[name] = RowDevice(name, drain, gate, source, device.fingers + 1)
    return list(found.values())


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


class StageRow(Cell):
    """One row of the output stage, drawn as a single kit device whose
    fingers are wired one by one. Only the comparator draws it."""

    Parameters = ComparatorParameters

    def __init__(self, parameters: ComparatorParameters, row: str, supply: str):
        super().__init__(parameters, name="comparator_pmos_row" if supply == "VDD" else "comparator_nmos_row")
        self.row, self.supply = row, supply
        words = row.split()
        nets = list(dict.fromkeys(words[0::2] + [word.partition(":")[2] for word in words[1::2]]))
        self.pins = tuple(Pin(net) for net in nets)

    def devices(self) -> list[str]:
        raise NotImplementedError("a stage row is drawn only; the comparator lists its devices")

    def draw(self, canvas) -> None:
        from rims.views.drawing import finger_row

        p = self.parameters
        unit = p.stage_pmos if self.supply == "VDD" else p.stage_nmos
        words = self.row.split()
        row = finger_row(canvas, unit.model, unit.width, unit.length,
                         [word.partition(":")[2] for word in words[1::2]], words[0::2], tie_net=self.supply,
                         pitch=p.bar_pitch)
        for key, bar in row.bars.items():
            canvas.pin(key.split()[0], "Metal3", bar)
        canvas.pin(self.supply, "Metal1", row.tap)


ROW_GAP_UM = 1.5
WELL_GAP_UM = 2.5
STRAP_GAP_UM = 1.5
STRAP_PITCH_UM = 1.0
STRAP_UM = 0.4
RING_MARGIN_UM = 1.5
PIN_UM = 1.0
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
    from rims.views.gds import Box
    from rims.views.routing import via_stack

    p = comparator.parameters
    parts = {name: (cell, nets) for cell, name, nets in comparator.parts()}
    nmos_row, pmos_row = StageRow(p, NMOS_ROW, "VSS"), StageRow(p, PMOS_ROW, "VDD")
    parts["NROW"] = (nmos_row, {pin.name: pin.name for pin in nmos_row.pins})
    parts["PROW"] = (pmos_row, {pin.name: pin.name for pin in pmos_row.pins})

    instances = {name: (canvas.instance(cell, name, 0.0, 0.0, nets), nets) for name, (cell, nets) in parts.items()}
    right = max(instance.bbox().width for instance, _ in instances.values())
    placed, y = [], 0.0
    for name in ROW_ORDER:
        instance, nets = instances[name]
        instance.move_to(right - instance.bbox().width, y)
        placed.append((instance, nets))
        gap = WELL_GAP_UM if name in ("PAIR", "PROW") else ROW_GAP_UM
        y = instance.bbox().top + gap

    content = Box(min(i.bbox().left for i, _ in placed), min(i.bbox().bottom for i, _ in placed),
                  max(i.bbox().right for i, _ in placed), max(i.bbox().top for i, _ in placed))
    first = content.right + STRAP_GAP_UM
    strap_x = {net: first + index * STRAP_PITCH_UM for index, net in enumerate(STRAPS)}
    reach: dict[str, list[float]] = {net: [] for net in STRAPS}

    # bars and taps out to their straps
    for instance, nets in placed:
        for pin, shapes in instance.child.pins.items():
            net = nets[pin]
            x = strap_x[net]
            for layer, local in shapes:
                shape = instance._box(local)
                y = shape.centre[1]
                if layer == "Metal3":
                    canvas.rect("Metal3", Box(shape.left, shape.bottom, x + STRAP_UM / 2, shape.top))
                    via_stack(canvas, x, y, "Metal3", "Metal4")
                else:
                    height = min(shape.height, 0.5)
                    canvas.rect("Metal1", Box(shape.left, y - height / 2, x + STRAP_UM / 2, y + height / 2))
                    _tap_stack(canvas, x, y)
                reach[net].append(y)

    # guard ring
    inner = content.grown(RING_MARGIN_UM)
    inner = Box(inner.left, inner.bottom, strap_x[STRAPS[-1]] + RING_MARGIN_UM, inner.top)
    ring_parameters = GuardRingParameters(inner_width=round(inner.width, 1) + 0.1,
                                          inner_height=round(inner.height, 1) + 0.1)
    ring = canvas.instance(GuardRing(ring_parameters), "RING", 0.0, 0.0, {"VDD": "VDD", "VSS": "VSS"})
    ring.move_to(inner.left - (ring_parameters.outer_width - ring_parameters.inner_width) / 2,
                 inner.bottom - (ring_parameters.outer_width - ring_parameters.inner_width) / 2)
    p_ring_y = inner.bottom - ring_parameters.p_ring_width / 2
    n_ring_active = ring_parameters.n_ring_width - 2 * WELL_MARGIN_UM
    n_ring_y = inner.bottom - ring_parameters.p_ring_width - ring_parameters.ring_spacing - n_ring_active / 2
    for net, y in (("VSS", p_ring_y), ("VDD", n_ring_y)):
        _tap_stack(canvas, strap_x[net], y)
        reach[net].append(y)

    # straps, with the pins above the ring
    top = ring.bbox().top + PIN_UM
    for net, x in strap_x.items():
        if not reach[net]:
            raise RuntimeError(f"comparator: nothing reaches the strap of {net}")
        pinned = any(pin.name == net for pin in comparator.pins)
        high = top if pinned else max(reach[net]) + STRAP_UM / 2
        canvas.rect("Metal4", Box(x - STRAP_UM / 2, min(reach[net]) - STRAP_UM / 2, x + STRAP_UM / 2, high))
        if pinned:
            canvas.pin(net, "Metal4", Box(x - STRAP_UM / 2, top - PIN_UM, x + STRAP_UM / 2, top))


def _tap_stack(canvas, x: float, y: float) -> None:
    """A via stack from Metal1 to Metal4, with Metal2 and Metal3 landings
    large enough for their minimum area."""
    from rims.views.gds import Box
    from rims.views.routing import via_stack

    via_stack(canvas, x, y, "Metal1", "Metal4")
    for layer in ("Metal2", "Metal3"):
        canvas.rect(layer, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
