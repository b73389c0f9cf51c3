"""Clock rail regulator: VCLK follows (VBUS + VDD) / (4 k), so that the clock
swing k VCLK keeps the worst terminal pair of every pump switch at VDD."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from rims.cell import Cell, Pin, row_devices
from rims.cells.pump_capacitor import PumpCapacitor, PumpCapacitorParameters
from rims.cells.resistor_string import ResistorString, ResistorStringParameters
from rims.cells.row_block import RowSegment, SegmentRow, content_box, route, stack, strap_positions
from rims.params import Capacitor, Mosfet, ParameterError, Resistor
from rims.views import spice

OWNER = "vclk_regulator"
K_RANGE = (0.90, 1.0)
K_TOLERANCE = 0.002
LEG_UNITS = (24, 200)
FEEDBACK_UNITS = (8, 120)
BIAS_UNITS = (4, 40)
ZERO_UNITS = (2, 60)
LEAD_UNITS = (4, 120)
DECOUPLING_PF = (100.0, 800.0)
COMPENSATION_PF = (2.0, 60.0)
NETWORK_PF = (0.5, 2.5)
SINK_RATIO = (100.0, 400.0)
TAP = 0.75
"""T sits at TAP times the network node S, which keeps the amplifier's inputs below 0.8 V at VBUS = 3.0 V."""

SINK_DIODE = (0.3, 0.75)
REPLICA_FINGERS = 4
CAP_FINGERS = 6
REFERENCE_SHARE = 0.8
ROWS_MOST = 20


def _nmos(width: float, length: float, fingers: int = 1) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def _pmos(width: float, length: float, fingers: int = 1) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length, fingers)


def _refuse(message: str) -> None:
    raise ParameterError(f"{OWNER}: {message}")


def _whole(name: str, value: object, limits: tuple[int, int]) -> None:
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        _refuse(f"{name} must be a whole number from {low} to {high}, got {value!r}")


def _real(name: str, value: object, limits: tuple[float, float]) -> None:
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not low <= value <= high:
        _refuse(f"{name} must be a number from {low:g} to {high:g}, got {value!r}")


@dataclass(frozen=True)
class VclkRegulatorParameters:
    """The network has leg_units rhigh units from VBUS to S and from the
    switched VDD to S, and half as many from S to VSS with T at TAP of S.
    The feedback string from VCLK carries the tap F at TAP k. Devices are
    given per finger; pass, pair and sink carry their finger counts.
    decoupling_pf is the MOS decoupling on VCLK that the loop is
    compensated for. The charge pump carries it under its capacitors, so
    the cell does not draw it and the bench adds it."""

    k: float = 0.97
    network_unit: Resistor = field(default_factory=lambda: Resistor("rhigh", 1.2, 40.0))
    leg_units: int = 88
    network_pf: float = 1.0
    feedback_unit: Resistor = field(default_factory=lambda: Resistor("rppd", 2.0, 75.6))
    feedback_units: int = 11
    pass_device: Mosfet = field(default_factory=lambda: _pmos(2.5, 0.13, 24))
    pair: Mosfet = field(default_factory=lambda: _nmos(8.0, 2.0, 2))
    mirror_pmos: Mosfet = field(default_factory=lambda: _pmos(4.0, 4.0))
    mirror_nmos: Mosfet = field(default_factory=lambda: _nmos(1.0, 8.0))
    bias_unit: Resistor = field(default_factory=lambda: Resistor("rhigh", 0.6, 40.0))
    bias_units: int = 6
    compensation_pf: float = 34.0
    zero_units: int = 2
    lead_units: int = 28
    series_unit: Resistor = field(default_factory=lambda: Resistor("rppd", 0.5, 20.0))
    sink: Mosfet = field(default_factory=lambda: _nmos(10.0, 0.5, 4))
    decoupling_pf: float = 400.0

    def __post_init__(self) -> None:
        _real("k", self.k, K_RANGE)
        for name, model in (("network_unit", "rhigh"), ("feedback_unit", "rppd"), ("bias_unit", "rhigh"),
                            ("series_unit", "rppd")):
            unit = getattr(self, name)
            if not isinstance(unit, Resistor) or unit.model != model:
                _refuse(f"{name} must be an {model} Resistor")
        for name, pmos in (("pass_device", True), ("pair", False), ("mirror_pmos", True), ("mirror_nmos", False),
                           ("sink", False)):
            device = getattr(self, name)
            if not isinstance(device, Mosfet) or device.is_pmos != pmos:
                _refuse(f"{name} must be an {'sg13_lv_pmos' if pmos else 'sg13_lv_nmos'}")
        for name in ("mirror_pmos", "mirror_nmos"):
            if getattr(self, name).fingers != 1:
                _refuse(f"{name} is one finger, got {getattr(self, name).fingers}")
        _whole("leg_units", self.leg_units, LEG_UNITS)
        if self.leg_units % 8 or self.leg_units // 8 % 2 == 0:
            _refuse(f"leg_units must be an odd multiple of 8, so that T lands on a unit boundary and each of "
                    f"the network's four rows holds an odd count, got {self.leg_units}")
        _whole("feedback_units", self.feedback_units, FEEDBACK_UNITS)
        _whole("bias_units", self.bias_units, BIAS_UNITS)
        _whole("zero_units", self.zero_units, ZERO_UNITS)
        _whole("lead_units", self.lead_units, LEAD_UNITS)
        _real("network_pf", self.network_pf, NETWORK_PF)
        _real("compensation_pf", self.compensation_pf, COMPENSATION_PF)
        _real("decoupling_pf", self.decoupling_pf, DECOUPLING_PF)
        if abs(self.realised_k / self.k - 1) > K_TOLERANCE:
            _refuse(f"{self.feedback_units} feedback units realise k = {self.realised_k:.4f} against {self.k:g}, "
                    f"more than {K_TOLERANCE:.1%} off")
        low, high = SINK_RATIO
        if not low - 1e-9 <= self.sink_ratio <= high + 1e-9:
            _refuse(f"the sink is {self.sink_ratio:.0f} times its diode, outside {low:g} to {high:g}")
        for cap in self.capacitors.values():
            Capacitor(*cap)

    @property
    def feedback_tap_units(self) -> int:
        return round(TAP * self.k * self.feedback_units)

    @property
    def realised_k(self) -> float:
        return self.feedback_tap_units / self.feedback_units / TAP

    @property
    def sink_ratio(self) -> float:
        sink = self.sink.total_width / self.sink.length
        return sink / (SINK_DIODE[0] / SINK_DIODE[1])

    @property
    def network(self) -> ResistorStringParameters:
        """VBUS to VSS through S and T: leg_units over S and leg_units / 2 below it."""
        units = self.leg_units * 3 // 2
        below = self.leg_units // 2
        return _tapped((below / units, TAP * below / units), self.network_unit, units)

    @property
    def leg(self) -> ResistorStringParameters:
        return ResistorStringParameters((), self.network_unit, units=self.leg_units, rows=_rows(self.leg_units, self.network_unit),
                                        bottom="BOTTOM")

    @property
    def feedback(self) -> ResistorStringParameters:
        return _tapped((self.feedback_tap_units / self.feedback_units,), self.feedback_unit, self.feedback_units)

    def _series(self, units: int, unit: Resistor) -> ResistorStringParameters:
        return ResistorStringParameters((), unit, units=units, rows=_rows(units, unit), bottom="BOTTOM")

    @property
    def bias(self) -> ResistorStringParameters:
        return self._series(self.bias_units, self.bias_unit)

    @property
    def zero(self) -> ResistorStringParameters:
        return self._series(self.zero_units, self.series_unit)

    @property
    def lead(self) -> ResistorStringParameters:
        return self._series(self.lead_units, self.series_unit)

    @property
    def capacitors(self) -> dict[str, tuple[float, float]]:
        """MIM sides by name: the network's divider C from VBUS and from VDD
        and 2C to VSS, of which 3C in series with C forms the tap, and the
        compensation, whose units stand two a row."""
        c = self.network_pf
        # The input pair's gates are part of C at T, so its MIM is 0.8 C. The network's
        # strings load S with their own capacitance to the substrate, against which CBUS is
        # 25% larger, the trim that gave the smallest fall over the three corners in schematic runs.
        sizes = {"CBUS": 1.25 * c, "CVDD": c, "CS": 2 * c - 0.75 * c, "CST": 3 * c, "CTV": 0.8 * c,
                 "CC": self.compensation_pf / self.compensation_units}
        return {name: (_side(value),) * 2 for name, value in sizes.items()}

    @property
    def compensation_units(self) -> int:
        """An even count of MIM units, each under the kit's 8 pF."""
        return 2 * math.ceil(self.compensation_pf / (2 * 7.5))


def _rows(units: int, unit: Resistor) -> int:
    """Rows that make a string about as tall as it is wide."""
    return max(1, min(20, round(math.sqrt(units * (unit.width + 0.36) / (unit.length + 3.0)))))


def _tapped(ratios: tuple[float, ...], unit: Resistor, units: int) -> ResistorStringParameters:
    """The squarest string whose taps leave on sides of their own, none of
    them up beside TOP or left across the string, since every pin runs right
    to its strap at the height where it leaves."""
    best = None
    for rows in range(1, ROWS_MOST + 1):
        try:
            string = ResistorStringParameters(ratios, unit, units=units, rows=rows)
        except ParameterError:
            continue
        exits = string.tap_exits
        if len(set(exits)) != len(exits) or {"up", "left"} & set(exits):
            continue
        shape = abs(math.log(rows / _rows(units, unit)))
        if best is None or shape < best[0]:
            best = (shape, string)
    if best is None:
        _refuse(f"no row count from 1 to {ROWS_MOST} lets the taps of a {units}-unit string leave apart")
    return best[1]


def _side(pf: float) -> float:
    """Side of a square MIM of about pf, on the 5 nm grid."""
    side = math.sqrt(pf / Capacitor.AREA_PF_PER_UM2)
    for _ in range(3):
        side = math.sqrt((pf - Capacitor.PERIMETER_PF_PER_UM * 4 * side) / Capacitor.AREA_PF_PER_UM2)
    return round(side / 0.005) * 0.005


def rows(p: VclkRegulatorParameters) -> list[tuple[str, str, list[RowSegment]]]:
    """Device rows from the bottom up, each with its supply."""
    switch_n, switch_p = _nmos(0.5, 0.13), _pmos(1.0, 0.13)
    bias = _nmos(2.0, 4.0)
    pair = Mosfet(p.pair.model, p.pair.width, p.pair.length)
    sink = Mosfet(p.sink.model, p.sink.width, p.sink.length)
    pass_finger = Mosfet(p.pass_device.model, p.pass_device.width, p.pass_device.length)
    reference = _pmos(REFERENCE_SHARE * p.mirror_pmos.width, p.mirror_pmos.length)

    def alternate(name: str, gate: str, drain: str, source: str, count: int) -> str:
        words = [drain]
        for index in range(count):
            words += [f"{name}:{gate}", source if index % 2 == 0 else drain]
        return " ".join(words)

    pair_fingers = " ".join(["P1", *_centroid(p.pair.fingers)])
    nmos_logic = [RowSegment("ENB MENN:EN VSS MBOFF:ENB NB", switch_n),
                  RowSegment("VSS MSOFF:ENB Y", switch_n),
                  RowSegment("VCLK MVOFF:ENB VSS", _nmos(2.0, 0.13))]
    nmos_bias = [RowSegment("NB MBIAS:NB VSS MTAIL:NB TAIL MTAIL:NB VSS MNB2:NB PBIAS", bias)]
    nmos_pair = [RowSegment(pair_fingers, pair)]
    nmos_mirror = [RowSegment("N3 MN3:N3 VSS MN3M:N3 VG", p.mirror_nmos),
                   RowSegment("VX MN3X:N3 VSS", p.mirror_nmos)]
    nmos_sink = [RowSegment("D1 MD1:D1 VSS MD1M:D1 Y", _nmos(1.0, 2.0)),
                 RowSegment("Y MD2:Y VSS", _nmos(*SINK_DIODE)),
                 RowSegment(alternate("MSINK", "Y", "VCLK", "VSS", p.sink.fingers), sink)]
    pmos_logic = [RowSegment("ENB MENP:EN VDD MLEG:ENB VDDLEG", switch_p),
                  RowSegment("BSW MBSW:ENB VDD MGOFF:EN VG", switch_p),
                  RowSegment("VDD MPBOFF:EN PBIAS", _pmos(0.5, 0.13))]
    pmos_mirror = [RowSegment("P1 MP1:P1 VDD MP1M:P1 N3", p.mirror_pmos),
                   RowSegment("P2 MP2:P2 VDD MP2M:P2 VG", p.mirror_pmos),
                   RowSegment("VX MP2X:P2 VDD MPBD:PBIAS PBIAS", p.mirror_pmos),
                   RowSegment(alternate("MCAP", "PBIAS", "RSRC", "VDD", CAP_FINGERS), p.mirror_pmos),
                   RowSegment("Y MREF:PBIAS VDD", reference)]
    pmos_pass = [RowSegment(alternate("MPASS", "VG", "VCLK", "VDD", p.pass_device.fingers), pass_finger),
                 RowSegment(alternate("MREP", "VX", "D1", "RSRC", REPLICA_FINGERS), pass_finger)]
    return [("nmos_logic", "VSS", nmos_logic), ("nmos_bias", "VSS", nmos_bias), ("nmos_pair", "VSS", nmos_pair),
            ("nmos_mirror", "VSS", nmos_mirror), ("nmos_sink", "VSS", nmos_sink),
            ("pmos_logic", "VDD", pmos_logic), ("pmos_mirror", "VDD", pmos_mirror), ("pmos_pass", "VDD", pmos_pass)]


def _centroid(fingers: int) -> list[str]:
    """Fingers of MIN1 and MIN2 in ABBA order after a leading P1 strip."""
    words = []
    order = []
    for index in range(fingers):
        order += ["MIN1:T", "MIN2:F"] if index % 2 == 0 else ["MIN2:F", "MIN1:T"]
    strip = "P1"
    for finger in order:
        drain = "P1" if finger.startswith("MIN1") else "P2"
        if strip == "TAIL":
            words += [finger, drain]
            strip = drain
        else:
            if strip != drain:
                raise ValueError(f"{OWNER}: the pair's fingers do not share strips in ABBA order")
            words += [finger, "TAIL"]
            strip = "TAIL"
    return words


STRINGS = {
    "RNET": ("network", {"TOP": "VBUS", "TAP1": "S", "TAP2": "T", "VSS": "VSS"}),
    "RLEG": ("leg", {"TOP": "VDDLEG", "BOTTOM": "S", "VSS": "VSS"}),
    "RFB": ("feedback", {"TOP": "VCLK", "TAP1": "F", "VSS": "VSS"}),
    "RBIAS": ("bias", {"TOP": "BSW", "BOTTOM": "NB", "VSS": "VSS"}),
    "RZERO": ("zero", {"TOP": "VG", "BOTTOM": "Z", "VSS": "VSS"}),
    "RLEAD": ("lead", {"TOP": "VX", "BOTTOM": "VG", "VSS": "VSS"}),
}
# top plate, bottom plate
CAPACITORS = {"CC": ("Z", "VSS"), "CST": ("S", "T"), "CS": ("S", "VSS"), "CBUS": ("VBUS", "S"),
              "CVDD": ("VDD", "S"), "CTV": ("T", "VSS")}


class VclkRegulator(Cell):
    """The network sets S to (VBUS + VDD) / 4 and T to 3/4 of that, and its
    capacitors keep the ratio while VBUS moves fast. The amplifier drives the
    pass device's gate VG through RZERO and CC, and VX, a copy of VG without
    CC, drives a replica of the pass: once the replica's current falls below
    its reference, the shortfall is mirrored into the sink. While EN is low
    VCLK is pulled to VSS, the bias is cut, and the network's VDD leg is open,
    so that only the network's VBUS leg draws current."""

    name = "vclk_regulator"
    pins = (Pin("VBUS"), Pin("VDD"), Pin("VSS"), Pin("EN", "in"), Pin("VCLK", "out"))
    Parameters = VclkRegulatorParameters

    def strings(self) -> list[tuple[ResistorString, str, dict[str, str]]]:
        return [(ResistorString(getattr(self.parameters, attribute)), name, nets)
                for name, (attribute, nets) in STRINGS.items()]

    def capacitors(self) -> list[tuple[PumpCapacitor, str, dict[str, str]]]:
        p = self.parameters
        shapes = {"CC": (2, p.compensation_units // 2)}
        return [(PumpCapacitor(PumpCapacitorParameters(Capacitor(*p.capacitors[name]), *shapes.get(name, (1, 1)))),
                 name, {"TOP": top, "BOT": bottom}) for name, (top, bottom) in CAPACITORS.items()]

    def devices(self) -> list[str]:
        lines = []
        for cell, name, nets in self.strings() + self.capacitors():
            lines += self.include(cell, name, nets)
        seen: set[str] = set()
        for _, supply, segments in rows(self.parameters):
            for segment in segments:
                for device in row_devices(segment.row, supply):
                    if device.name in seen:
                        raise ValueError(f"{OWNER}: {device.name} has fingers in two segments")
                    seen.add(device.name)
                    unit = segment.device
                    sized = Mosfet(unit.model, unit.width, unit.length, device.fingers)
                    lines.append(spice.mos(device.name, device.drain, device.gate, device.source, supply, sized))
        return lines

    def draw(self, canvas) -> None:
        from rims.views.drawing import BAR_PITCH
        from rims.views.gds import Box
        from rims.views.routing import via_stack

        parts = []
        for name, supply, segments in rows(self.parameters):
            row = SegmentRow(f"{OWNER}_{name}", segments, supply, BAR_PITCH, short_bars=True)
            parts.append((row, name.upper(), {pin.name: pin.name for pin in row.pins} | {supply: supply}))
        parts += self.strings()
        placed = stack(canvas, parts, {}, ROW_GAP_UM)
        content = content_box(placed)
        strap_x = strap_positions(placed, STRAPS)
        joins: dict[str, list[float]] = {}

        def land(net: str, layer: str, x: float, y: float, width: float) -> None:
            canvas.rect(layer, Box(x, y - width / 2, strap_x[net] + width / 2, y + width / 2))
            via_stack(canvas, strap_x[net], y, "Metal4", layer, 1, 2 if layer == "TopMetal1" else 1)
            joins.setdefault(net, []).append(y)

        # capacitors over the rows, each plate wired right to its strap
        y = content.bottom
        for cell, name, nets in self.capacitors():
            placed_cap = canvas.instance(cell, name, 0.0, 0.0, nets)
            placed_cap.move_to(content.right - placed_cap.bbox().width, y)
            box = placed_cap.bbox()
            side = cell.parameters.unit.width
            top_y = box.bottom + 0.6 + side * 0.7
            land(nets["TOP"], "TopMetal1", box.right - 0.6 - side * 0.2, top_y, TOP_WIRE_UM)
            land(nets["BOT"], "Metal5", box.right - 0.1, box.bottom + 0.6 + side * 0.25, BOTTOM_WIRE_UM)
            y = box.top + CAPACITOR_GAP_UM

        route(canvas, self, placed, STRAPS, joins)


ROW_GAP_UM = 1.5
CAPACITOR_GAP_UM = 4.0
TOP_WIRE_UM = 2.0
BOTTOM_WIRE_UM = 1.0
STRAPS = ("VBUS", "S", "T", "VDDLEG", "F", "BSW", "NB", "TAIL", "P1", "P2", "N3", "VG", "Z", "VX", "PBIAS", "RSRC",
          "D1", "Y", "VSS", "VCLK", "VDD", "EN", "ENB")
