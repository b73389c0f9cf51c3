"""Ring oscillator of the regulation loop: the thesis's single-ended coupled
ring (section 5.1.3), each stage a fast and a slow current-starved inverter
of which SEL passes one on, with a bias of VDD less a threshold over a resistor."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin, row_devices
from rims.cells.resistor_string import ResistorString, ResistorStringParameters
from rims.cells.ring_core import RingCore, Sizes, output_buffer, stages
from rims.cells.row_block import RowSegment, SegmentRow, route, stack
from rims.params import Mosfet, ParameterError, Resistor
from rims.views import spice

OWNER = "ring_vco"
STAGES = (3, 9)
FAST_RATIO = (0.25, 4.0)
SLOW_RATIO = (4, 40)
SLOW_UNIT_UM = (1.0, 10.0)
RESISTOR_UNITS = (20, 200)
RESISTOR_ROWS = 4
FINGER_MIN_UM = 0.3
# kind, shortest and longest length of each device of the parameters
DEVICE_LIMITS = {"fast_nmos": (False, 0.13, 1.0), "fast_pmos": (True, 0.13, 1.0),
                 "slow_nmos": (False, 0.13, 2.0), "slow_pmos": (True, 0.13, 2.0),
                 "reference_nmos": (False, 1.0, 10.0), "mirror_pmos": (True, 0.5, 10.0),
                 "feed_nmos": (False, 1.0, 10.0), "feed_pmos": (True, 0.5, 10.0)}


def _nmos(width: float, length: float) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length)


def _pmos(width: float, length: float) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length)


@dataclass(frozen=True)
class RingVcoParameters:
    """Sizes are of one finger.

    The bias resistor feeds the diode-connected reference NMOS from VDD,
    so that I = (VDD - Vgs) / R. A fast starving device has the reference's
    length, or the PMOS diode's, and carries I times the ratio of its width
    to theirs. The slow path takes 0.12 I through a divider device into a
    diode of slow_ratio fingers of slow_unit length, and each slow starving
    device is one such finger."""

    stages: int = 3
    fast_nmos: Mosfet = field(default_factory=lambda: _nmos(0.5, 0.13))
    fast_pmos: Mosfet = field(default_factory=lambda: _pmos(1.0, 0.13))
    slow_nmos: Mosfet = field(default_factory=lambda: _nmos(0.3, 0.3))
    slow_pmos: Mosfet = field(default_factory=lambda: _pmos(0.3, 0.3))
    reference_nmos: Mosfet = field(default_factory=lambda: _nmos(0.5, 4.0))
    mirror_pmos: Mosfet = field(default_factory=lambda: _pmos(1.0, 2.0))
    feed_nmos: Mosfet = field(default_factory=lambda: _nmos(0.7, 4.0))
    feed_pmos: Mosfet = field(default_factory=lambda: _pmos(1.4, 2.0))
    slow_unit: float = 1.0
    slow_ratio: int = 12
    bias_resistor: Resistor = field(default_factory=lambda: Resistor("rppd", 0.5, 10.0))
    resistor_units: int = 144

    def __post_init__(self) -> None:
        stages = self.stages
        if isinstance(stages, bool) or not isinstance(stages, int) or not STAGES[0] <= stages <= STAGES[1]:
            _refuse(f"stages must be a whole number from {STAGES[0]} to {STAGES[1]}, got {stages!r}")
        if stages % 2 == 0:
            _refuse(f"stages must be odd, or the ring latches; got {stages}")
        for name, (pmos, low, high) in DEVICE_LIMITS.items():
            device = getattr(self, name)
            kind = "sg13_lv_pmos" if pmos else "sg13_lv_nmos"
            if not isinstance(device, Mosfet) or device.is_pmos != pmos:
                _refuse(f"{name} must be an {kind}")
            if device.fingers != 1:
                _refuse(f"{name} gives the size of one finger, got {device.fingers} fingers")
            if device.width < FINGER_MIN_UM:
                _refuse(f"{name} width = {device.width:g} um is under the {FINGER_MIN_UM:g} um that a "
                        "finger's contacts need")
            if not low <= device.length <= high:
                _refuse(f"{name} length = {device.length:g} um is outside {low:g} to {high:g}")
        # NMOS and PMOS of a chain face each other finger by finger
        for first, second in (("fast_nmos", "fast_pmos"), ("slow_nmos", "slow_pmos"),
                              ("feed_nmos", "reference_nmos"), ("feed_pmos", "mirror_pmos")):
            if getattr(self, first).length != getattr(self, second).length:
                _refuse(f"{first} and {second} need one length")
        if abs(self.fast_ratio - self.feed_pmos.width / self.mirror_pmos.width) > 1e-6:
            _refuse("the NMOS and PMOS starving devices must carry the same multiple of the bias current")
        if not FAST_RATIO[0] <= self.fast_ratio <= FAST_RATIO[1]:
            _refuse(f"fast starving devices at {self.fast_ratio:g} times the bias current are outside "
                    f"{FAST_RATIO[0]:g} to {FAST_RATIO[1]:g}")
        if isinstance(self.slow_unit, bool) or not isinstance(self.slow_unit, (int, float)) \
                or not SLOW_UNIT_UM[0] <= self.slow_unit <= SLOW_UNIT_UM[1]:
            _refuse(f"slow_unit must be a length from {SLOW_UNIT_UM[0]:g} to {SLOW_UNIT_UM[1]:g} um, "
                    f"got {self.slow_unit!r}")
        Mosfet("sg13_lv_nmos", FINGER_MIN_UM, self.slow_unit)
        if not isinstance(self.bias_resistor, Resistor) or self.bias_resistor.model != "rppd":
            _refuse("bias_resistor must be an rppd Resistor")
        for name, (low, high) in (("resistor_units", RESISTOR_UNITS), ("slow_ratio", SLOW_RATIO)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                _refuse(f"{name} must be a whole number from {low} to {high}, got {value!r}")
        if self.resistor_units % RESISTOR_ROWS:
            _refuse(f"resistor_units must fill {RESISTOR_ROWS} rows, got {self.resistor_units}")
        self.resistor

    @property
    def fast_ratio(self) -> float:
        """Fast starving current over the bias current."""
        return self.feed_nmos.width / self.reference_nmos.width

    @property
    def resistor(self) -> ResistorStringParameters:
        """The bias resistor as a string of unit segments without taps, from RTOP down to BIASN."""
        return ResistorStringParameters((), self.bias_resistor, units=self.resistor_units, rows=RESISTOR_ROWS,
                                        bottom="BOTTOM")

    @property
    def slow_nmos_unit(self) -> Mosfet:
        return _nmos(FINGER_MIN_UM, self.slow_unit)

    @property
    def slow_pmos_unit(self) -> Mosfet:
        return _pmos(FINGER_MIN_UM, self.slow_unit)

    @property
    def sizes(self) -> Sizes:
        return Sizes(self.fast_nmos, self.fast_pmos, self.slow_nmos, self.slow_pmos, self.feed_nmos,
                     self.feed_pmos, self.slow_nmos_unit, self.slow_pmos_unit)


def _refuse(message: str) -> None:
    raise ParameterError(f"{OWNER}: {message}")


def fingers(name: str, gate: str, net: str, supply: str, count: int) -> str:
    """count fingers of one device from supply to net, sharing strips, starting at net."""
    words = [net]
    for index in range(count):
        words += [f"{name}:{gate}", supply if index % 2 == 0 else net]
    return " ".join(words)


def core(p: RingVcoParameters) -> RingCore:
    return RingCore(stages(p.stages, p.sizes), output_buffer(p.stages, p.fast_nmos, p.fast_pmos))


def rows(p: RingVcoParameters) -> list[tuple[str, str, list[RowSegment]]]:
    """The bias and the logic, as rows of segments below and above the
    core, each row with its supply."""
    slow_n, slow_p = p.slow_nmos_unit, p.slow_pmos_unit
    fast_n, fast_p = p.fast_nmos, p.fast_pmos
    divider_n, divider_p = _nmos(FINGER_MIN_UM, 10.0), _pmos(0.6, 10.0)

    nmos_slow = [RowSegment(fingers("MSLOWDIODEN", "SLOWBIASN", "VSS", "SLOWBIASN", p.slow_ratio), slow_n),
                 RowSegment("SLOWBIASP MSLOWDIVIDE1:BIASN SLOWDIVIDE MSLOWDIVIDE2:BIASN VSS", divider_n)]
    nmos_bias = [
        RowSegment("BIASN MREFERENCE:BIASN VSS MCOPY:BIASN BIASP", p.reference_nmos),
        RowSegment("VSS MFILTERN:BIASN VSS", _nmos(4.0, 4.0)),
    ]
    nmos_bias += [RowSegment(row, fast_n) for row in (
        "ENB MENABLEN:EN VSS MSELECTN:SEL SELB",
        "BIASN MOFFN:ENB VSS MSLOWOFFN:ENB SLOWBIASN")]

    pmos_bias = [RowSegment("VDD MDIODE:BIASP BIASP", p.mirror_pmos)]
    pmos_bias += [RowSegment(row, fast_p) for row in (
        "ENB MENABLEP:EN VDD MSELECTP:SEL SELB",
        "BIASP MOFFP:EN VDD MSLOWOFFP:EN SLOWBIASP",
        "RTOP MBIASENABLE:ENB VDD")]
    pmos_bias.append(RowSegment("SLOWBIASN MSLOWDIVIDEP:BIASP VDD", divider_p))
    # About 1 pF from VDD to BIASP, and 0.25 pF from BIASN to VSS, hold each starving
    # device's gate to its own supply while the pump's edges move the supplies.
    pmos_bias.append(RowSegment("VDD MFILTERP:BIASP VDD MFILTERP:BIASP VDD", _pmos(4.0, 8.0)))
    pmos_slow = [RowSegment(fingers("MSLOWDIODEP", "SLOWBIASP", "VDD", "SLOWBIASP", p.slow_ratio), slow_p)]
    return [("nmos_slow", "VSS", nmos_slow), ("nmos_bias", "VSS", nmos_bias),
            ("pmos_bias", "VDD", pmos_bias), ("pmos_slow", "VDD", pmos_slow)]


RESISTOR_NETS = {"TOP": "RTOP", "BOTTOM": "BIASN", "VSS": "VSS"}


class RingVco(Cell):
    """CLK runs at the fast path's rate while SEL is high and at the slow
    path's while it is low. While EN is low the bias is cut, the ring is
    held and CLK is low."""

    name = "ring_vco"
    pins = (Pin("EN", "in"), Pin("SEL", "in"), Pin("CLK", "out"), Pin("VDD"), Pin("VSS"))
    Parameters = RingVcoParameters

    def resistor(self) -> ResistorString:
        return ResistorString(self.parameters.resistor)

    def devices(self) -> list[str]:
        lines = self.include(self.resistor(), "RBIAS", RESISTOR_NETS)
        seen: set[str] = set()
        listed = [(supply, segment) for _, supply, segments in rows(self.parameters) for segment in segments]
        listed += [("VDD" if segment.device.is_pmos else "VSS", segment) for segment in core(self.parameters).segments()]
        for supply, segment in listed:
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

        parts = [(self.resistor(), "RBIAS", RESISTOR_NETS)]
        for name, supply, segments in rows(self.parameters):
            row = SegmentRow(f"ring_vco_{name}", segments, supply, BAR_PITCH, short_bars=True)
            parts.append((row, name.upper(), {pin.name: pin.name for pin in row.pins}))
            if name == "nmos_bias":
                ring = core(self.parameters)
                parts.append((ring, "CORE", {pin.name: pin.name for pin in ring.pins}))
        placed = stack(canvas, parts, {}, ROW_GAP_UM)
        route(canvas, self, placed, straps(self.parameters))


ROW_GAP_UM = 1.5


def straps(p: RingVcoParameters) -> tuple[str, ...]:
    """Straps left to right, supplies between the bias nets and the logic."""
    return ("BIASN", "BIASP", "SLOWBIASN", "SLOWBIASP", "VSS", "RTOP", "VDD", "SEL", "SELB", "EN", "ENB", "CLK")
