"""Charge pump (II): two branches that differ only in clock order, their
four-phase generator and their clock drivers."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.cells.decoupling import Decoupling, DecouplingParameters
from rims.cells.phase_generator import PhaseGenerator, PhaseGeneratorParameters
from rims.cells.pump_branch import PumpBranch, PumpBranchParameters
from rims.params import ParameterError

# Nets of each branch. ck1 and ck2 are the main phases, and ck3 and ck4 the
# aux phases whose low windows nest in the high times of ck2 and ck1.
BRANCHES = {
    "A": {"M1": "A1", "MID": "MA", "M2": "A2", "X": "XA", "XO": "XOA", "G1": "B1", "G2": "B2",
          "C1": "CK1", "C2": "CK2", "CX": "CK4", "CXO": "CK3"},
    "B": {"M1": "B1", "MID": "MB", "M2": "B2", "X": "YB", "XO": "YOB", "G1": "A1", "G2": "A2",
          "C1": "CK2", "C2": "CK1", "CX": "CK3", "CXO": "CK4"},
}
SHARED = {"VDD": "VDD", "VSS": "VSS", "VCLK": "VCLK", "VBUS": "VBUS", "ENB": "ENB"}
PHASES = {"VDD": "VDD", "VSS": "VSS", "CLK": "CLK", "EN": "EN", "C1": "CK1", "C2": "CK2", "C3": "CK3",
          "C4": "CK4", "ENB": "ENB"}


@dataclass(frozen=True)
class ChargePumpParameters:
    branch: PumpBranchParameters = field(default_factory=PumpBranchParameters)
    phases: PhaseGeneratorParameters = field(default_factory=PhaseGeneratorParameters)
    decoupling: DecouplingParameters = field(default_factory=DecouplingParameters)

    def __post_init__(self) -> None:
        if not isinstance(self.branch, PumpBranchParameters):
            raise ParameterError("charge_pump: branch must be PumpBranchParameters")
        if not isinstance(self.phases, PhaseGeneratorParameters):
            raise ParameterError("charge_pump: phases must be PhaseGeneratorParameters")
        if not isinstance(self.decoupling, DecouplingParameters):
            raise ParameterError("charge_pump: decoupling must be DecouplingParameters")


class ChargePump(Cell):
    """VCLK supplies the last stage of every clock driver. With EN low the
    clocks stop with CK1 and CK2 low and CK3 and CK4 high, and the
    precharge switches hold every pump node at VDD. VDD carries its own
    decoupling, because the drivers' early stages and the phase generator
    draw their edges from it."""

    name = "charge_pump"
    pins = (Pin("VDD"), Pin("VSS"), Pin("VCLK"), Pin("CLK", "in"), Pin("EN", "in"), Pin("VBUS"))
    Parameters = ChargePumpParameters

    def draw(self, canvas) -> None:
        draw_pump(self, canvas)

    def devices(self) -> list[str]:
        lines = self.include(PhaseGenerator(self.parameters.phases), "PG", PHASES)
        lines += self.include(Decoupling(self.parameters.decoupling), "DEC", {"VDD": "VDD", "VSS": "VSS"})
        for branch, nets in BRANCHES.items():
            lines += self.include(PumpBranch(self.parameters.branch), branch, dict(nets, **SHARED))
        return lines


BRANCH_GAP_UM = 6.0
SPINE_GAP_UM = 3.0
# Column, width and the gap after it. The clocks keep 3 um between them and ENB
# sits between quiet nets, because a kick from a neighbour's edge adds to a gate's stress.
SPINE = (("VSS", 4.0, 1.0), ("VCLK", 4.0, 1.0), ("VDD", 1.0, 1.0), ("ENB", 0.5, 1.0), ("VBUS", 1.0, 1.0),
         ("A1", 1.0, 1.0), ("A2", 1.0, 1.0), ("B1", 1.0, 1.0), ("B2", 1.0, 3.0), ("CK1", 0.5, 3.0),
         ("CK2", 0.5, 3.0), ("CK3", 0.5, 3.0), ("CK4", 0.5, 1.0))
PIN_UM = 2.0
DECOUPLING_TAPS = 6


def draw_pump(pump: ChargePump, canvas) -> None:
    """Branch B sits above branch A, both with their pins on the right
    edge, where a spine of Metal3 wires joins them. The phase generator
    sits right of the spine, beside branch A's pump capacitors, where no
    branch pin is."""
    from rims.views.gds import Box
    from rims.views.routing import via_stack, wire

    branches = {}
    for name, nets in BRANCHES.items():
        branches[name] = canvas.instance(PumpBranch(pump.parameters.branch), name, 0.0, 0.0, dict(nets, **SHARED))
    a, b = branches["A"], branches["B"]
    b.move_to(a.bbox().left, a.bbox().top + BRANCH_GAP_UM)
    edge = a.bbox().right
    bottom, top = a.bbox().bottom, b.bbox().top

    # spine
    columns, x = {}, edge + SPINE_GAP_UM
    for net, width, gap in SPINE:
        columns[net] = (x + width / 2, width)
        x += width + gap
    spine_right = x

    # phase generator, turned so that its outputs face the spine
    generator = canvas.instance(PhaseGenerator(pump.parameters.phases), "PG", 0.0, 0.0, PHASES, rotation=180)
    generator.move_to(spine_right + SPINE_GAP_UM, a.bbox().top - 60.0)
    decoupling = canvas.instance(Decoupling(pump.parameters.decoupling), "DEC", 0.0, 0.0,
                                 {"VDD": "VDD", "VSS": "VSS"})
    decoupling.move_to(spine_right + SPINE_GAP_UM, a.bbox().top - 145.0)

    # taps onto the spine: each pin's own metal out to its column
    reach: dict[str, list[float]] = {net: [] for net, _, _ in SPINE}
    for instance, nets in ((a, dict(BRANCHES["A"], **SHARED)), (b, dict(BRANCHES["B"], **SHARED))):
        for pin, net in nets.items():
            if net not in columns:
                continue
            for layer, box in instance.child.pins[pin]:
                shape = instance._box(box)
                if layer != "Metal4" or shape.right < edge - 1.0:
                    continue
                _tap(canvas, shape, columns[net], reach[net])
    near = generator.bbox().left + 2.0
    for pin, net in PHASES.items():
        if net not in columns:
            continue
        for _, box in generator.child.pins[pin]:
            shape = generator._box(box)
            if shape.left < near:
                _tap(canvas, shape, columns[net], reach[net], from_right=True)

    # VDD and VSS taps alternate along the straps, so that their wires never share a height
    for offset, net in ((0.25, "VDD"), (0.75, "VSS")):
        strap = decoupling.pin(net)
        for index in range(DECOUPLING_TAPS):
            y = strap.bottom + (index + offset) * strap.height / DECOUPLING_TAPS
            _tap(canvas, Box(strap.left, y - 0.5, strap.right, y + 0.5), columns[net], reach[net], from_right=True)

    for net, (x, width) in columns.items():
        if not reach[net]:
            raise RuntimeError(f"charge_pump: nothing reaches the spine column of {net}")
        low, high = min(reach[net]), max(reach[net])
        if net in ("VSS", "VCLK", "VDD", "VBUS"):
            low = bottom - PIN_UM
        canvas.rect("Metal3", Box(x - width / 2, low, x + width / 2, high))

    # block pins: supplies and VBUS at the foot of the spine, CLK and EN on the generator
    for net in ("VSS", "VCLK", "VDD", "VBUS"):
        x, width = columns[net]
        canvas.pin(net, "Metal3", Box(x - width / 2, bottom - PIN_UM, x + width / 2, bottom))
    for net in ("CLK", "EN"):
        canvas.pin(net, generator.layer_of(net), generator.pin(net))


def _tap(canvas, shape, column, reach, from_right: bool = False) -> None:
    """A Metal4 wire from a pin's shape to its spine column, with cuts down
    to the column. A Metal3 pin is lifted to Metal4 where it starts."""
    from rims.views.gds import Box
    from rims.views.routing import cut_array, via_stack

    x, width = column
    y0, y1 = shape.bottom, shape.top
    height = min(y1 - y0, 3.0)
    y = (y0 + y1) / 2
    if from_right:
        # the generator's pins sit 0.5 um apart, so each wire is no taller than its pin
        height = min(0.5, y1 - y0)
        start = shape.left + 0.5
        via_stack(canvas, start, y, "Metal3", "Metal4")
        canvas.rect("Metal4", Box(x - width / 2, y - height / 2, start + 0.25, y + height / 2))
    else:
        canvas.rect("Metal4", Box(shape.left, y - height / 2, x + width / 2, y + height / 2))
    cut_array(canvas, "Metal3", Box(x - width / 2 + 0.05, y - height / 2 + 0.045, x + width / 2 - 0.05,
                                    y + height / 2 - 0.045))
    reach.extend([y - height / 2, y + height / 2])
