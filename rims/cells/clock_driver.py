"""Clock driver: a tapered chain of inverters whose last stage runs from VCLK."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import TYPE_CHECKING

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice

if TYPE_CHECKING:
    from rims.views.gds import Box

FIRST_NMOS_MAX_UM = 2.0
FIRST_PMOS_MAX_UM = 4.0
FINGER_MIN_UM = 0.5

# floor plan, in um
RING_UM = 0.5
# Magic redraws the ring's pSD 0.13 um beyond its active, so the ring keeps that
# far from the outline, and the LEF outline stays on the pins.
RING_INSET_UM = 0.13
NMOS_BOTTOM_UM = 1.6
MIDDLE_UM = 1.65
ABOVE_PMOS_UM = 1.7
FIRST_COLUMN_UM = 1.55
CONNECTOR_UM = 0.45
STAGE_GAP_UM = 1.2
WELL_GAP_UM = 2.7
SHEET_GAP_UM = 0.75
BAND_MIN_UM = 4.0
BAND_GAP_UM = 0.6

CUT = 0.19
CUT_PITCH = 0.41
STRIP_METAL1 = 0.21
STRIP_METAL2 = 0.26


def _default_last_nmos() -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=3.9, length=0.13, fingers=18)


def _default_last_pmos() -> Mosfet:
    return Mosfet("sg13_lv_pmos", width=10.0, length=0.13, fingers=18)


@dataclass(frozen=True)
class ClockDriverParameters:
    """Each stage before the last is the next one's width over the taper.
    The NMOS and PMOS of a stage have the same fingers and length, because
    their drains meet finger by finger in the layout."""

    stages: int = 4
    last_nmos: Mosfet = field(default_factory=_default_last_nmos)
    last_pmos: Mosfet = field(default_factory=_default_last_pmos)
    taper: float = 3.6

    STAGES = (2, 8)
    TAPER = (1.0, 8.0)

    def __post_init__(self) -> None:
        low, high = self.STAGES
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or not low <= self.stages <= high:
            raise ParameterError(f"clock_driver: stages must be a whole number from {low} to {high}, "
                                 f"got {self.stages!r}")
        if self.stages % 2:
            raise ParameterError(f"clock_driver: stages must be even for a non-inverting chain, got {self.stages}")
        if not isinstance(self.last_nmos, Mosfet) or self.last_nmos.is_pmos:
            raise ParameterError("clock_driver: last_nmos must be an sg13_lv_nmos")
        if not isinstance(self.last_pmos, Mosfet) or not self.last_pmos.is_pmos:
            raise ParameterError("clock_driver: last_pmos must be an sg13_lv_pmos")
        low, high = self.TAPER
        if isinstance(self.taper, bool) or not isinstance(self.taper, (int, float)) or not low <= self.taper <= high:
            raise ParameterError(f"clock_driver: taper must be a number from {low:g} to {high:g}, got {self.taper!r}")
        if self.last_nmos.fingers != self.last_pmos.fingers or self.last_nmos.length != self.last_pmos.length:
            raise ParameterError("clock_driver: the last NMOS and PMOS need the same fingers and length")
        if min(self.last_nmos.width, self.last_pmos.width) < FINGER_MIN_UM:
            raise ParameterError(f"clock_driver: a finger needs at least {FINGER_MIN_UM} um of width")
        first_nmos, first_pmos = self.stage_devices()[0]
        if first_nmos.total_width > FIRST_NMOS_MAX_UM or first_pmos.total_width > FIRST_PMOS_MAX_UM:
            raise ParameterError(
                f"clock_driver: the first stage has {first_nmos.total_width:g} um of NMOS and "
                f"{first_pmos.total_width:g} um of PMOS, over the {FIRST_NMOS_MAX_UM:g} um and "
                f"{FIRST_PMOS_MAX_UM:g} um that a logic gate drives")

    def stage_devices(self) -> list[tuple[Mosfet, Mosfet]]:
        """NMOS and PMOS of every stage, from IN to OUT."""
        devices = []
        for index in range(self.stages - 1):
            scale = self.taper ** (self.stages - 1 - index)
            devices.append(self._scaled(self.last_nmos.total_width / scale, self.last_pmos.total_width / scale,
                                        index + 1))
        devices.append((self.last_nmos, self.last_pmos))
        return devices

    def _scaled(self, nmos_um: float, pmos_um: float, stage: int) -> tuple[Mosfet, Mosfet]:
        # fingers no wider than the last stage's, so every stage fits its row
        fingers = max(1, math.ceil(nmos_um / self.last_nmos.width - 1e-9),
                      math.ceil(pmos_um / self.last_pmos.width - 1e-9))
        widths = [min(round(total / fingers, 2), last.width)
                  for total, last in ((nmos_um, self.last_nmos), (pmos_um, self.last_pmos))]
        if min(widths) < FINGER_MIN_UM:
            raise ParameterError(f"clock_driver: stage {stage} would have fingers of {min(widths):g} um, "
                                 f"under {FINGER_MIN_UM} um; lower the taper")
        length = self.last_nmos.length
        return (Mosfet("sg13_lv_nmos", widths[0], length, fingers),
                Mosfet("sg13_lv_pmos", widths[1], length, fingers))


def aux_parameters() -> ClockDriverParameters:
    """The driver of a 0.5 pF aux capacitor. Its last stage is four times
    stronger than the load alone asks, because it must also hold the plate
    while the main node's edge kicks the aux node through the switch gates:
    a quarter of this size let the plate rise 0.22 V above VCLK."""
    return ClockDriverParameters(stages=4, last_nmos=Mosfet("sg13_lv_nmos", width=2.7, length=0.13, fingers=2),
                                 last_pmos=Mosfet("sg13_lv_pmos", width=6.6, length=0.13, fingers=2), taper=2.0)


class ClockDriver(Cell):
    """Stage k drives net Yk. The last stage's PMOS has its source and well
    on VCLK, every other PMOS on VDD."""

    name = "clock_driver"
    pins = (Pin("IN", "in"), Pin("OUT", "out"), Pin("VDD"), Pin("VCLK"), Pin("VSS"))
    Parameters = ClockDriverParameters

    def nets(self) -> list[str]:
        """Input and output net of every stage, IN first and OUT last."""
        count = self.parameters.stages
        return ["IN"] + [f"Y{index}" for index in range(1, count)] + ["OUT"]

    def devices(self) -> list[str]:
        nets = self.nets()
        lines = []
        for index, (nmos, pmos) in enumerate(self.parameters.stage_devices()):
            supply = "VCLK" if index == self.parameters.stages - 1 else "VDD"
            gate, output = nets[index], nets[index + 1]
            lines.append(spice.mos(f"MN{index + 1}", output, gate, "VSS", "VSS", nmos))
            lines.append(spice.mos(f"MP{index + 1}", output, gate, supply, supply, pmos))
        return lines

    def draw(self, canvas) -> None:
        from rims.views.drawing import contact_row, tap_ring
        from rims.views.gds import Box

        p = self.parameters
        stages = p.stage_devices()
        last = len(stages) - 1
        pitch = p.last_nmos.length + 0.38
        widths = [round(nmos.fingers * pitch + 0.3, 3) for nmos, _ in stages]

        # columns from left to right, the last one in a well of its own
        lefts, x = [], FIRST_COLUMN_UM
        for index, width in enumerate(widths):
            lefts.append(x)
            x += width + (WELL_GAP_UM if index == last - 1 else STAGE_GAP_UM)
        right = lefts[-1] + widths[-1] + 0.4 + RING_UM + RING_INSET_UM

        # rows from bottom to top, padded so that three bands of Metal3 fit
        natural = NMOS_BOTTOM_UM + p.last_nmos.width + MIDDLE_UM + p.last_pmos.width + ABOVE_PMOS_UM
        height = max(natural, 3 * BAND_MIN_UM + 2 * BAND_GAP_UM)
        nmos_top = NMOS_BOTTOM_UM + p.last_nmos.width
        pmos_bottom = nmos_top + MIDDLE_UM + height - natural
        pmos_top = pmos_bottom + p.last_pmos.width
        band = (height - 2 * BAND_GAP_UM) / 3
        vss_band = Box(0.0, 0.0, right, band)
        middle_band = (band + BAND_GAP_UM, height - band - BAND_GAP_UM)
        supply_band = (height - band, height)
        join_y = (nmos_top + RING_UM + 0.4 + pmos_bottom - 0.31) / 2

        columns = [_column(canvas, nmos, pmos, left, NMOS_BOTTOM_UM, pmos_top)
                   for (nmos, pmos), left in zip(stages, lefts)]

        # each stage's drains to the next stage's gate connector
        for index, column in enumerate(columns):
            reach = columns[index + 1].connector.right if index < last else column.drains[-1] + STRIP_METAL2 / 2
            canvas.rect("Metal2", Box(column.drains[0] - STRIP_METAL2 / 2, join_y - 0.2, reach, join_y + 0.2))

        # substrate ring around the NMOS row, tied to the VSS sheet below it
        inset = RING_INSET_UM + RING_UM
        inner = Box(inset, inset, right - inset, nmos_top + 0.4)
        tap_ring(canvas, inner, RING_UM, "p")
        canvas.expect_guard_ring("substrate ring", "p", "VSS", inner)
        sheet = canvas.rect("Metal2", Box(0.0, 0.0, right, NMOS_BOTTOM_UM - SHEET_GAP_UM))
        _cuts(canvas, "Via1", Box(RING_INSET_UM + 0.06, RING_INSET_UM + 0.06, right - RING_INSET_UM - 0.06,
                                  inset - 0.06))
        _cuts(canvas, "Via2", sheet.grown(-0.1))
        for column in columns:
            for x, top in column.nmos_sources:
                _cuts(canvas, "Via2", Box(x - CUT / 2, NMOS_BOTTOM_UM, x + CUT / 2, min(top, band) - 0.1))

        # wells, their ties and supply sheets: VDD under the early stages, VCLK under the last
        wells = {"VDD": (columns[0].left, columns[last - 1].right), "VCLK": (columns[last].left, columns[last].right)}
        split = columns[last].left - WELL_GAP_UM / 2
        bands = {"VDD": Box(0.0, supply_band[0], split - BAND_GAP_UM / 2, supply_band[1]),
                 "VCLK": Box(split + BAND_GAP_UM / 2, supply_band[0], right, supply_band[1])}
        for low, high in wells.values():
            # a plain tie: the kit's ntap1 brings nBuLay, whose spacing rules would push the wells apart
            tie = Box(low - 0.07, pmos_top + 0.7, high + 0.07, pmos_top + 1.3)
            canvas.rect("NWell", Box(low - 0.31, pmos_bottom - 0.31, high + 0.31, tie.top + 0.24))
            canvas.rect("Activ", tie)
            canvas.rect("Metal1", tie)
            contact_row(canvas, tie.grown(-0.07))
            _cuts(canvas, "Via1", tie.grown(-0.06))
            supply = canvas.rect("Metal2", Box(low - 0.1, pmos_top + SHEET_GAP_UM, high + 0.1, height))
            _cuts(canvas, "Via2", Box(supply.left + 0.1, max(supply.bottom, supply_band[0]) + 0.1,
                                      supply.right - 0.1, height - 0.1))
        for column in columns:
            for x, bottom in column.pmos_sources:
                _cuts(canvas, "Via2", Box(x - CUT / 2, max(bottom, supply_band[0]) + 0.1, x + CUT / 2, pmos_top))

        # output bar over the last stage, out to the right edge
        output = Box(columns[last].left - 0.2, middle_band[0], right, middle_band[1])
        for x in columns[last].drains:
            _cuts(canvas, "Via2", Box(x - CUT / 2, max(output.bottom, NMOS_BOTTOM_UM) + 0.1, x + CUT / 2,
                                      min(output.top, pmos_top) - 0.1))

        # input pad on the left edge, onto the first stage's connector
        connector = columns[0].connector
        pad = Box(0.0, middle_band[0], connector.right + 0.2, middle_band[1])
        cx = connector.centre[0]
        _cuts(canvas, "Via2", Box(cx - CUT / 2, pad.bottom + 0.1, cx + CUT / 2, pad.top - 0.1))

        canvas.pin("IN", "Metal3", pad)
        canvas.pin("OUT", "Metal3", output)
        canvas.pin("VDD", "Metal3", bands["VDD"])
        canvas.pin("VCLK", "Metal3", bands["VCLK"])
        canvas.pin("VSS", "Metal3", vss_band)


@dataclass
class _Column:
    """Where a drawn stage can be reached: its active's sides, its gate
    connector, and the x of each drain and source strip with the y where a
    source strip's Metal2 ends over the active."""

    left: float
    right: float
    connector: Box
    drains: list[float]
    nmos_sources: list[tuple[float, float]]
    pmos_sources: list[tuple[float, float]]


def _cuts(canvas, layer: str, area) -> None:
    """Fills an area with vias at the least pitch, centred in it. The area is
    where cuts may sit, so the caller leaves each metal's enclosure outside it."""
    from rims.views.gds import Box, snap

    counts = [int((length - CUT + 1e-6) // CUT_PITCH) + 1 if length > CUT - 1e-6 else 0
              for length in (area.width, area.height)]
    if not all(counts):
        return
    centre_x, centre_y = area.centre
    for column in range(counts[0]):
        left = snap(centre_x - ((counts[0] - 1) * CUT_PITCH + CUT) / 2 + column * CUT_PITCH)
        for row in range(counts[1]):
            bottom = snap(centre_y - ((counts[1] - 1) * CUT_PITCH + CUT) / 2 + row * CUT_PITCH)
            canvas.rect(layer, Box(left, bottom, left + CUT, bottom + CUT))


def _gate_bar(canvas, gates: list, edge: float, below: bool, reach: float):
    """A contacted poly bar across the gate ends on one side of the active,
    with a Metal1 bar over it that runs left to the stage's connector."""
    from rims.views.drawing import contact_row
    from rims.views.gds import Box

    sign = -1 if below else 1
    middle = (gates[0].left + gates[-1].right) / 2
    left = min(gates[0].left, middle - 0.18)
    right = max(gates[-1].right, middle + 0.18)
    canvas.rect("GatPoly", Box(left, edge + sign * 0.12, right, edge + sign * 0.5))
    contact_row(canvas, Box(left + 0.07, edge + sign * 0.24, right - 0.07, edge + sign * 0.4))
    return canvas.rect("Metal1", Box(reach, edge + sign * 0.19, right, edge + sign * 0.45))


def _column(canvas, nmos: Mosfet, pmos: Mosfet, left: float, nmos_bottom: float, pmos_top: float) -> _Column:
    """One stage: the NMOS stands on nmos_bottom, the PMOS reaches up to
    pmos_top, and their fingers line up so that each drain strip runs on
    Metal2 from the NMOS to the PMOS. Sources leave on Metal2, down and up.
    The gates are contacted below the NMOS and above the PMOS and joined by
    a Metal2 connector left of the stage."""
    from rims.views.gds import Box

    lower = canvas.place("nmos", left, nmos_bottom, w=nmos.total_width, l=nmos.length, ng=nmos.fingers)
    upper = canvas.place("pmos", left, pmos_top - pmos.width, w=pmos.total_width, l=pmos.length, ng=pmos.fingers)
    nmos_strips = [box for box in lower.boxes("Metal1") if box.height > 0.2]
    pmos_strips = [box for box in upper.boxes("Metal1") if box.height > 0.2]
    if len(nmos_strips) != nmos.fingers + 1 or len(pmos_strips) != pmos.fingers + 1:
        raise RuntimeError(f"the PCells drew {len(nmos_strips)} and {len(pmos_strips)} strips for "
                           f"{nmos.fingers} fingers")
    nmos_top, pmos_bottom = nmos_bottom + nmos.width, pmos_top - pmos.width

    # strips: Metal1 widened for Via1, Metal2 over it
    for strip in nmos_strips + pmos_strips:
        x = strip.centre[0]
        canvas.rect("Metal1", Box(x - STRIP_METAL1 / 2, strip.bottom, x + STRIP_METAL1 / 2, strip.top))
        _cuts(canvas, "Via1", Box(x - CUT / 2, strip.bottom + 0.06, x + CUT / 2, strip.top - 0.06))
    centres = [strip.centre[0] for strip in nmos_strips]
    half = STRIP_METAL2 / 2
    for x in centres[0::2]:
        canvas.rect("Metal2", Box(x - half, RING_UM, x + half, nmos_top))
        canvas.rect("Metal2", Box(x - half, pmos_bottom, x + half, pmos_top + SHEET_GAP_UM + 0.3))
    for x in centres[1::2]:
        canvas.rect("Metal2", Box(x - half, nmos_bottom, x + half, pmos_top))

    # gates and their connector
    connector_x = left - CONNECTOR_UM
    _gate_bar(canvas, lower.boxes("GatPoly"), nmos_bottom, True, connector_x - 0.2)
    _gate_bar(canvas, upper.boxes("GatPoly"), pmos_top, False, connector_x - 0.2)
    low, high = nmos_bottom - 0.32, pmos_top + 0.32
    connector = canvas.rect("Metal2", Box(connector_x - 0.15, low - 0.145, connector_x + 0.15, high + 0.145))
    for y in (low, high):
        canvas.rect("Via1", Box(connector_x - CUT / 2, y - CUT / 2, connector_x + CUT / 2, y + CUT / 2))

    return _Column(left=left, right=nmos_strips[-1].right + 0.07, connector=connector, drains=centres[1::2],
                   nmos_sources=[(x, nmos_top) for x in centres[0::2]],
                   pmos_sources=[(x, pmos_bottom) for x in centres[0::2]])
