"""One branch of charge pump (II): two pump stages, the aux nodes that drive
the PMOS switch gates, the precharge switches and the clock drivers."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.cells.clock_driver import ClockDriver, ClockDriverParameters, aux_parameters
from rims.cells.cts_nmos import CtsNmos, CtsNmosParameters
from rims.cells.cts_pmos import CtsPmos, CtsPmosParameters
from rims.cells.pump_capacitor import PumpCapacitor, PumpCapacitorParameters
from rims.params import Capacitor, Mosfet, ParameterError


def _pmos(width: float, fingers: int = 1, length: float = 0.13) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length, fingers)


def _nmos(width: float, fingers: int = 1, length: float = 0.13) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def _body() -> Mosfet:
    return _pmos(0.5)


@dataclass(frozen=True)
class PumpBranchParameters:
    """Sizes of one branch. The switches N1 and N12 are cts_nmos and P12
    and PO cts_pmos at these cells' own defaults."""

    transfer_nmos: CtsNmosParameters = field(default_factory=CtsNmosParameters)
    transfer_pmos: CtsPmosParameters = field(default_factory=CtsPmosParameters)
    clamp: CtsPmosParameters = field(default_factory=lambda: CtsPmosParameters(_pmos(2.0, 2), _body()))
    precharge: CtsPmosParameters = field(default_factory=lambda: CtsPmosParameters(_pmos(1.0, 2), _body()))
    gate_kick: CtsNmosParameters = field(default_factory=lambda: CtsNmosParameters(_nmos(0.5, 2)))
    gate_pull_down: CtsNmosParameters = field(default_factory=lambda: CtsNmosParameters(_nmos(0.5, 2, 1.0)))
    pump: PumpCapacitorParameters = field(default_factory=PumpCapacitorParameters)
    aux: PumpCapacitorParameters = field(
        default_factory=lambda: PumpCapacitorParameters(Capacitor(18.2, 18.2), columns=1, rows=1))
    middle: PumpCapacitorParameters = field(
        default_factory=lambda: PumpCapacitorParameters(Capacitor(36.3, 36.3), columns=1, rows=1))
    hold: CtsPmosParameters = field(default_factory=lambda: CtsPmosParameters(_pmos(2.0, 4), _body()))
    driver: ClockDriverParameters = field(default_factory=ClockDriverParameters)
    aux_driver: ClockDriverParameters = field(default_factory=aux_parameters)

    AUX_PF = (0.4, 1.0)

    def __post_init__(self) -> None:
        kinds = {"transfer_nmos": CtsNmosParameters, "transfer_pmos": CtsPmosParameters,
                 "clamp": CtsPmosParameters, "precharge": CtsPmosParameters, "gate_kick": CtsNmosParameters,
                 "gate_pull_down": CtsNmosParameters, "pump": PumpCapacitorParameters,
                 "aux": PumpCapacitorParameters, "middle": PumpCapacitorParameters,
                 "driver": ClockDriverParameters, "aux_driver": ClockDriverParameters, "hold": CtsPmosParameters}
        for name, kind in kinds.items():
            if not isinstance(getattr(self, name), kind):
                raise ParameterError(f"pump_branch: {name} must be {kind.__name__}")
        low, high = self.AUX_PF
        if not low <= self.aux.capacitance_pf <= high:
            raise ParameterError(
                f"pump_branch: aux capacitor of {self.aux.capacitance_pf:.3f} pF is outside {low:g} to {high:g} pF")
        if self.aux.capacitance_pf * 10 > self.pump.capacitance_pf:
            raise ParameterError("pump_branch: the aux capacitor must be under a tenth of the pump capacitor")


# Each device: its name, its cell kind (parameter field) and its pins' nets.
# In the off state GP is pulled to VSS and every precharge switch holds its
# node at VDD, A2 and XO through MID. While the pump runs GP follows MID
# through PB, and the stacked switches PR2 and PRXO are held off by VBUS.
DEVICES = (
    ("N1", "transfer_nmos", {"D": "M1", "G": "G1", "S": "VDD", "B": "VDD", "NW": "MID"}),
    ("P12", "transfer_pmos", {"A": "M1", "B": "MID", "G": "X", "NW": "P12_well"}),
    ("N12", "transfer_nmos", {"D": "M2", "G": "G2", "S": "MID", "B": "MID", "NW": "M2"}),
    ("PX", "clamp", {"A": "MID", "B": "X", "G": "M1", "NW": "PX_well"}),
    ("PO", "transfer_pmos", {"A": "M2", "B": "VBUS", "G": "XO", "NW": "PO_well"}),
    ("PXO", "clamp", {"A": "VBUS", "B": "XO", "G": "M2", "NW": "PXO_well"}),
    ("PR1", "precharge", {"A": "VDD", "B": "M1", "G": "GP", "NW": "PR1_well"}),
    ("PRM", "precharge", {"A": "VDD", "B": "MID", "G": "GP", "NW": "PRM_well"}),
    ("PRX", "precharge", {"A": "VDD", "B": "X", "G": "GP", "NW": "PRX_well"}),
    ("PR2", "precharge", {"A": "MID", "B": "M2", "G": "VBUS", "NW": "PR2_well"}),
    ("PRXO", "precharge", {"A": "MID", "B": "XO", "G": "VBUS", "NW": "PRXO_well"}),
    ("PB", "precharge", {"A": "MID", "B": "GP", "G": "VDD", "NW": "PB_well"}),
    ("PY", "hold", {"A": "VDD", "B": "Y", "G": "ENB", "NW": "PY_well"}),
    ("NC", "gate_kick", {"D": "GP", "G": "VDD", "S": "Y", "B": "Y", "NW": "VDD"}),
    ("NB", "gate_pull_down", {"D": "Y", "G": "ENB", "S": "VSS", "B": "VSS", "NW": "VDD"}),
)

CAPACITORS = (
    ("CM1", "pump", {"TOP": "M1", "BOT": "K1"}),
    ("CM2", "pump", {"TOP": "M2", "BOT": "K2"}),
    ("CX", "aux", {"TOP": "X", "BOT": "KX"}),
    ("CXO", "aux", {"TOP": "XO", "BOT": "KXO"}),
    ("CMID", "middle", {"TOP": "MID", "BOT": "VSS"}),
)

DRIVERS = (
    ("D1", "driver", {"IN": "C1", "OUT": "K1"}),
    ("D2", "driver", {"IN": "C2", "OUT": "K2"}),
    ("DX", "aux_driver", {"IN": "CX", "OUT": "KX"}),
    ("DXO", "aux_driver", {"IN": "CXO", "OUT": "KXO"}),
)


class PumpBranch(Cell):
    """M1 and M2 are the main pump nodes, MID the stack middle node, X and
    XO the aux nodes. G1 and G2 take the other branch's M1 and M2, which
    drive the gates of N1 and N12. C1, C2, CX and CXO are the logic-level
    clocks of M1, M2, X and XO."""

    name = "pump_branch"
    pins = (Pin("VDD"), Pin("VSS"), Pin("VCLK"), Pin("VBUS"), Pin("ENB", "in"), Pin("C1", "in"), Pin("C2", "in"),
            Pin("CX", "in"), Pin("CXO", "in"), Pin("G1", "in"), Pin("G2", "in"), Pin("M1"), Pin("MID"), Pin("M2"),
            Pin("X"), Pin("XO"))
    Parameters = PumpBranchParameters

    def part(self, kind: str) -> Cell:
        parameters = getattr(self.parameters, kind)
        cells = {CtsNmosParameters: CtsNmos, CtsPmosParameters: CtsPmos, PumpCapacitorParameters: PumpCapacitor,
                 ClockDriverParameters: ClockDriver}
        return cells[type(parameters)](parameters)

    def draw(self, canvas) -> None:
        draw_branch(self, canvas)

    def devices(self) -> list[str]:
        lines = []
        for name, kind, nets in DEVICES + CAPACITORS:
            lines += self.include(self.part(kind), name, nets)
        for name, kind, nets in DRIVERS:
            lines += self.include(self.part(kind), name, dict(nets, VDD="VDD", VCLK="VCLK", VSS="VSS"))
        return lines


GAP_UM = 3.0
CHANNEL_GAP_UM = 1.5

# Nets that carry the switches' transfer current get wide tracks, wide stubs
# and arrays of cuts: a cut is 9 Ohm, which single-cut stubs made into 80 Ohm
# to 150 Ohm between a pump capacitor and its switches, more than the switches.
HEAVY_NETS = ("M1", "MID", "M2", "VBUS", "VDD")
HEAVY_TRACK_UM = 1.5
# ENB is driven weakly and sits between the two supplies, away from the nets that swing
TRACK_ORDER = ["M1", "MID", "M2", "X", "XO", "VBUS", "GP", "Y", "G1", "G2", "VDD", "ENB", "VSS"]
ROW_ORDER = ("PY", "NB", "NC", "PB", "PRM", "PR1", "PRX", "N1", "P12", "PX", "N12", "PR2", "PRXO", "PO", "PXO")


def switch_row(branch: PumpBranch, canvas, x: float, y: float):
    """Places the switches of a branch in one row from (x, y), with their
    pins led to a channel above and a channel below. Returns the placed
    switches and the channels, whose tracks are drawn by the caller."""
    from rims.views.routing import Channels

    devices = {name: (kind, nets) for name, kind, nets in DEVICES}
    channels = Channels(canvas, widths={net: HEAVY_TRACK_UM for net in HEAVY_NETS})
    placed = {}
    cursor = x
    for name in ROW_ORDER:
        kind, nets = devices[name]
        cell = branch.part(kind)
        instance = canvas.instance(cell, name, cursor, y, nets)
        instance.move_to(cursor, y)
        placed[name] = instance
        cursor = instance.bbox().right + GAP_UM
        heavy = kind.startswith("transfer")
        if isinstance(cell, CtsNmos):
            _reach_nmos(canvas, channels, instance, nets, heavy)
        else:
            _reach_pmos(canvas, channels, instance, nets, heavy)
    return placed, channels


def _reach_nmos(canvas, channels, instance, nets, heavy: bool) -> None:
    from rims.views.gds import Box
    from rims.views.routing import WIDE_STUB_UM

    drain, gate, source, tie = (instance.pin(pin) for pin in ("D", "G", "S", "B"))
    ring = instance.pin("NW")

    # gate through a Metal1 tab left of the gate bar, clear of the drain strips
    tab = gate.left - 0.45
    canvas.rect("Metal1", Box(tab - 0.145, gate.bottom, gate.left, gate.top))
    channels.add(nets["G"], tab, gate.centre[1], "Metal1", up=True)
    channels.add(nets["NW"], ring.left + 0.25, ring.centre[1], "Metal1", up=False)
    if not heavy:
        channels.add(nets["D"], drain.right - 0.25, drain.centre[1], "Metal2", up=True)
        channels.add(nets["S"], source.left + 0.2, source.centre[1], "Metal1", up=False)
        channels.add(nets["B"], source.left + 0.8, tie.centre[1], "Metal1", up=False)
        return

    # a switch's channel terminals: collectors over the bars and wide stubs
    bar = Box(drain.left + 0.6, drain.bottom, drain.right, drain.top)
    channels.add(nets["D"], bar.right - WIDE_STUB_UM / 2, drain.centre[1], "Metal2", up=True, width=WIDE_STUB_UM,
                 collector=bar)
    bar = Box(source.left, source.bottom, source.right - 0.6, source.top)
    channels.add(nets["S"], bar.left + WIDE_STUB_UM / 2, source.centre[1], "Metal1", up=False, width=WIDE_STUB_UM,
                 collector=bar)
    channels.add(nets["B"], tie.right - 0.2, tie.centre[1], "Metal1", up=False)


def _reach_pmos(canvas, channels, instance, nets, heavy: bool) -> None:
    from rims.views.gds import Box
    from rims.views.routing import WIDE_STUB_UM

    source, drain, gate = (instance.pin(pin) for pin in ("A", "B", "G"))

    # gate through a Metal1 tab right of the gate bar
    tab = gate.right + 0.45
    canvas.rect("Metal1", Box(gate.right, gate.bottom, tab + 0.145, gate.top))
    channels.add(nets["G"], tab, gate.centre[1], "Metal1", up=True)
    if not heavy:
        channels.add(nets["B"], min(drain.right - 0.25, tab - 0.65), drain.centre[1], "Metal2", up=True)
        channels.add(nets["A"], source.left + 0.25, source.centre[1], "Metal1", up=False)
        return

    bar = Box(drain.left, drain.bottom, gate.right - 0.1, drain.top)
    channels.add(nets["B"], bar.right - WIDE_STUB_UM / 2, drain.centre[1], "Metal2", up=True, width=WIDE_STUB_UM,
                 collector=bar)
    channels.add(nets["A"], source.centre[0], source.centre[1], "Metal1", up=False, width=WIDE_STUB_UM,
                 collector=source)


MIDDLE_Y_UM = 44.0
CAPS_Y_UM = 92.0
CAP_GAP_UM = 4.0
DRIVER_GAP_UM = 2.5
PIN_UM = 1.0
TOP_WIRE_UM = 2.0
STRAP_UM = 3.0
LANE_UM = 0.5
LANE_PITCH_UM = 2.0
TAB_UM = 1.5
EDGE_NETS = ("VDD", "VSS", "VBUS", "ENB", "G1", "G2", "M1", "M2", "MID", "X", "XO")
CLOCK_PINS = ("C1", "C2", "CX", "CXO")


def draw_branch(branch: PumpBranch, canvas) -> None:
    """The switch row at the bottom with its channels, the small capacitors
    and the drivers above them, and the two pump capacitors on top. Every
    pin ends at the branch's right edge, which faces the other branch."""
    from rims.cells.clock_route import ClockRoute, ClockRouteParameters
    from rims.views.gds import Box
    from rims.views.routing import STUB_UM, cut_array, via_stack, wire

    placed, channels = switch_row(branch, canvas, 0.0, 0.0)
    row_top = max(instance.bbox().top for instance in placed.values())
    row_right = max(instance.bbox().right for instance in placed.values())

    # pump capacitors on top
    capacitors = {name: (kind, nets) for name, kind, nets in CAPACITORS}
    parts = {}

    def put(name: str, kind: str, nets: dict, left: float, bottom: float):
        parts[name] = canvas.instance(branch.part(kind), name, 0.0, 0.0, nets)
        parts[name].move_to(left, bottom)
        return parts[name]

    put("CM1", *capacitors["CM1"], 0.0, CAPS_Y_UM)
    put("CM2", *capacitors["CM2"], parts["CM1"].bbox().right + CAP_GAP_UM, CAPS_Y_UM)
    right = parts["CM2"].bbox().right

    # middle row: small capacitors, then the drivers
    cursor = 0.0
    for name in ("CX", "CXO", "CMID"):
        cursor = put(name, *capacitors[name], cursor, MIDDLE_Y_UM).bbox().right + CAP_GAP_UM
    drivers = {name: (kind, dict(nets, VDD="VDD", VCLK="VCLK", VSS="VSS")) for name, kind, nets in DRIVERS}
    for name in ("DX", "DXO", "D1"):
        cursor = put(name, *drivers[name], cursor, MIDDLE_Y_UM).bbox().right + DRIVER_GAP_UM
    put("D2", *drivers["D2"], parts["CM2"].bbox().left + DRIVER_GAP_UM, MIDDLE_Y_UM)
    top = max(parts[name].bbox().top for name in drivers)

    # top plates down to the channel above the row, the main nodes over the drivers
    drops = {"M1": parts["DX"].bbox().left + 2.0, "M2": parts["D1"].bbox().left + 5.0}
    for name, net in (("CMID", "MID"), ("CX", "X"), ("CXO", "XO")):
        drops[net] = parts[name].pin("TOP").centre[0]
    for net, x in drops.items():
        channels.extend(net, x, x)
    for net in EDGE_NETS:
        channels.extend(net, right, right)

    upper = row_top + 1.5
    lower = min(instance.bbox().bottom for instance in placed.values()) - 1.5
    tracks = channels.draw(upper, lower, TRACK_ORDER, row_right + 1.5)
    highest = max(sides["upper"].top for sides in tracks.values() if "upper" in sides)
    lowest_lane = MIDDLE_Y_UM - 1.0 - (len(CLOCK_PINS) - 1) * LANE_PITCH_UM - LANE_UM / 2
    if highest > lowest_lane - 0.5:
        raise RuntimeError(f"pump_branch: the upper channel reaches {highest:.2f} um, into the clock lanes")
    for net, x in drops.items():
        y = tracks[net]["upper"].centre[1]
        heavy = net in HEAVY_NETS
        via_stack(canvas, x, y, "Metal4", "TopMetal1", 3 if heavy else 2, 3 if heavy else 2, 2 if heavy else 1)
        plate = parts[next(name for name, (_, nets) in capacitors.items() if nets["TOP"] == net)].pin("TOP")
        if net == "M2":
            # M2's capacitor sits right of M1's: along under it, then up into its plate
            turn = CAPS_Y_UM - 4.0
            wire(canvas, "TopMetal1", x, y, x, turn, TOP_WIRE_UM)
            wire(canvas, "TopMetal1", x, turn, plate.centre[0], turn, TOP_WIRE_UM)
            wire(canvas, "TopMetal1", plate.centre[0], turn, plate.centre[0], plate.bottom - 3.0, TOP_WIRE_UM)
        else:
            wire(canvas, "TopMetal1", x, y, x, plate.bottom - 3.0, TOP_WIRE_UM)

    # supplies of the drivers: VSS on Metal4 along the bottom bands,
    # VCLK on Metal4 and VDD on Metal5 above the drivers
    vss = Box(parts["CMID"].bbox().left - TAB_UM - 1.0, MIDDLE_Y_UM + 0.3, right, MIDDLE_Y_UM + 0.3 + STRAP_UM)
    canvas.rect("Metal4", vss)
    vclk = canvas.rect("Metal4", Box(parts["DX"].bbox().left, top + 1.0, right, top + 1.0 + STRAP_UM))
    vdd = canvas.rect("Metal5", Box(parts["DX"].bbox().left, top + 2.0 + STRAP_UM, right, top + 2.0 + 2 * STRAP_UM))
    for name in drivers:
        driver = parts[name]
        band = driver.pin("VSS")
        cut_array(canvas, "Metal3", Box(band.left, vss.bottom, band.right, min(vss.top, band.top)).grown(-0.1))
        band = driver.pin("VCLK")
        cut_array(canvas, "Metal3", band.grown(-0.4))
        canvas.rect("Metal4", Box(band.left + 0.3, band.bottom + 0.3, band.right - 0.3, vclk.top))
        band = driver.pin("VDD")
        pad = Box(band.left + 0.5, band.bottom + 0.5, min(band.right, band.left + 3.0), band.top - 0.5)
        cut_array(canvas, "Metal3", pad.grown(-0.1))
        canvas.rect("Metal4", pad.grown(0.1))
        cut_array(canvas, "Metal4", pad.grown(-0.1))
        canvas.rect("Metal5", Box(pad.left - 0.1, pad.bottom - 0.1, pad.right + 0.1, vdd.top))

    # clock inputs: down the left side of each driver to a lane under the row,
    # the lanes 2 um apart so that one clock's edge does not kick its neighbour
    for index, (name, pin) in enumerate((("D1", "C1"), ("D2", "C2"), ("DX", "CX"), ("DXO", "CXO"))):
        entry = parts[name].pin("IN")
        x, y = entry.left - 1.0, MIDDLE_Y_UM - 1.0 - index * LANE_PITCH_UM
        canvas.rect("Metal3", Box(x - STUB_UM / 2, entry.bottom + 0.5, entry.right, entry.bottom + 0.5 + STUB_UM))
        wire(canvas, "Metal3", x, entry.bottom + 0.5 + STUB_UM / 2, x, y, STUB_UM)
        via_stack(canvas, x, y, "Metal3", "Metal4")
        lane = wire(canvas, "Metal4", x, y, right, y, LANE_UM)
        canvas.pin(pin, "Metal4", Box(right - PIN_UM, lane.bottom, right, lane.top))

    # aux clocks onto a tab of each aux capacitor's bottom plate
    for index, (name, cap) in enumerate((("DX", "CX"), ("DXO", "CXO"))):
        out = parts[name].pin("OUT")
        y = out.centre[1] + (index - 0.5) * 2.0
        x = out.right - 0.8
        via_stack(canvas, x, y, "Metal3", "Metal4", 2, 1)
        sheet = parts[cap].bbox()
        tab = canvas.rect("Metal5", Box(sheet.right - 0.5, y - 0.8, sheet.right + TAB_UM, y + 0.8))
        wire(canvas, "Metal4", tab.right - 0.6, y, x, y, 0.8)
        via_stack(canvas, tab.right - 0.6, y, "Metal4", "Metal5", 1, 2)

    # middle capacitor's bottom plate to VSS
    sheet = parts["CMID"].bbox()
    y = vss.centre[1]
    canvas.rect("Metal5", Box(sheet.left - TAB_UM, y - 0.8, sheet.left + 0.5, y + 0.8))
    via_stack(canvas, sheet.left - TAB_UM + 0.4, y, "Metal4", "Metal5", 1, 2)

    # main clocks: a shielded route up the right side of each driver to the pump capacitor
    for name, cap in (("D1", "CM1"), ("D2", "CM2")):
        driver = parts[name].bbox()
        sheet = parts[cap].bbox()
        length = round(sheet.bottom - MIDDLE_Y_UM - 1.0, 2)
        route = canvas.instance(ClockRoute(ClockRouteParameters(length=length)), f"R{name[1:]}", 0.0, 0.0,
                                {"CK": f"K{name[1:]}", "VSS": "VSS"}, rotation=90)
        route.move_to(driver.right + 1.5, MIDDLE_Y_UM + 0.5)
        lane = route.bbox()
        x = lane.centre[0]
        out = parts[name].pin("OUT")
        via_stack(canvas, out.right - 0.8, out.centre[1], "Metal3", "Metal4", 2, 2)
        wire(canvas, "Metal4", out.right - 0.8, out.centre[1], x, out.centre[1], 1.0)
        via_stack(canvas, x, out.centre[1], "Metal3", "Metal4", 2, 2)
        via_stack(canvas, x, lane.top - 1.0, "Metal3", "Metal5", 2, 2)
        canvas.rect("Metal5", Box(x - 1.0, lane.top - 2.0, x + 1.0, sheet.bottom + 1.0))
        for shield_x in (lane.left + 0.3, lane.right - 0.3):
            canvas.rect("Via3", Box(shield_x - 0.095, vss.centre[1] - 0.095, shield_x + 0.095, vss.centre[1] + 0.095))

    # driver supplies joined to the channel's VDD and VSS tracks near the edge
    for index, (net, strap, layer) in enumerate((("VDD", vdd, "Metal5"), ("VSS", vss, "Metal4"))):
        side = "upper" if "upper" in tracks[net] else "lower"
        track = tracks[net][side]
        x = right - 3.0 - index * 1.5
        wire(canvas, "Metal3", x, track.centre[1], x, strap.centre[1], STUB_UM)
        via_stack(canvas, x, track.centre[1], "Metal3", "Metal4")
        via_stack(canvas, x, strap.centre[1], "Metal3", layer)
        if layer == "Metal5":
            canvas.rect("Metal4", Box(x - 0.25, strap.centre[1] - 0.2, x + 0.25, strap.centre[1] + 0.2))

    # pins at the right edge
    for net in EDGE_NETS:
        side = "upper" if "upper" in tracks[net] else "lower"
        track = tracks[net][side]
        canvas.pin(net, "Metal4", Box(track.right - PIN_UM, track.bottom, track.right, track.top))
    # names for the benches' probes: the pump nodes at their track ends and the
    # driven plates at their capacitors' corner tabs, where nothing lies under them
    for net in ("M1", "MID", "M2", "X", "XO"):
        side = "upper" if "upper" in tracks[net] else "lower"
        track = tracks[net][side]
        canvas.name_net(net, "Metal4", Box(track.right - PIN_UM, track.bottom, track.right, track.top))
    for name, _, nets in CAPACITORS:
        if nets["BOT"] != "VSS":
            canvas.name_net(nets["BOT"], "Metal5", parts[name].pin("BOT"))

    canvas.pin("VCLK", "Metal4", Box(right - PIN_UM, vclk.bottom, right, vclk.top))
    canvas.pin("VSS", "Metal4", Box(right - PIN_UM, vss.bottom, right, vss.top))
