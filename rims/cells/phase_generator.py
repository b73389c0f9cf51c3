"""Four-phase clock generator: C1 and C2 never high together, and C3 and C4
high but for windows that nest inside the high times of C2 and C1."""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import Mosfet, ParameterError
from rims.views import spice


def _nmos(width: float, length: float = 0.13) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width=width, length=length)


def _pmos(width: float, length: float = 0.13) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width=width, length=length)


@dataclass(frozen=True)
class PhaseGeneratorParameters:
    stages: int = 3
    dead_stages: int = 2
    entry_nmos: Mosfet = field(default_factory=lambda: _nmos(0.3, 0.5))
    entry_pmos: Mosfet = field(default_factory=lambda: _pmos(0.6, 0.5))
    delay_nmos: Mosfet = field(default_factory=lambda: _nmos(0.5, 1.0))
    delay_pmos: Mosfet = field(default_factory=lambda: _pmos(1.0, 1.0))
    late_nmos: Mosfet = field(default_factory=lambda: _nmos(0.5, 1.35))
    late_pmos: Mosfet = field(default_factory=lambda: _pmos(1.0, 1.35))
    logic_nmos: Mosfet = field(default_factory=lambda: _nmos(0.5))
    logic_pmos: Mosfet = field(default_factory=lambda: _pmos(1.0))
    output_nmos: Mosfet = field(default_factory=lambda: _nmos(1.0))
    output_pmos: Mosfet = field(default_factory=lambda: _pmos(2.0))

    STAGES = (3, 9)
    LENGTH_UM = {"entry": (0.3, 1.0), "delay": (0.5, 2.0), "late": (0.5, 2.0), "logic": (0.13, 0.3),
                 "output": (0.13, 0.3)}
    WIDTH_UM = (0.3, 2.0)

    def __post_init__(self) -> None:
        owner = "phase_generator"
        stages = self.stages
        if isinstance(stages, bool) or not isinstance(stages, int) or not self.STAGES[0] <= stages <= self.STAGES[1]:
            raise ParameterError(f"{owner}: stages must be a whole number from {self.STAGES[0]} to {self.STAGES[1]}, "
                                 f"got {stages!r}")
        # the entry inverter turns the line over, so an even count would turn the clock upside down
        if stages % 2 == 0:
            raise ParameterError(f"{owner}: stages must be odd, got {stages}")
        dead = self.dead_stages
        if isinstance(dead, bool) or not isinstance(dead, int) or not 2 <= dead < stages:
            raise ParameterError(f"{owner}: dead_stages must be a whole number from 2 to {stages - 1}, got {dead!r}")
        if dead % 2:
            raise ParameterError(f"{owner}: dead_stages must be even, got {dead}")
        for role, (low, high) in self.LENGTH_UM.items():
            for kind, pmos in (("nmos", False), ("pmos", True)):
                name = f"{role}_{kind}"
                device = getattr(self, name)
                if not isinstance(device, Mosfet) or device.is_pmos != pmos:
                    raise ParameterError(f"{owner}: {name} must be an sg13_lv_{kind}")
                if device.fingers != 1:
                    raise ParameterError(f"{owner}: {name} is drawn as one finger, got {device.fingers}")
                if not self.WIDTH_UM[0] <= device.width <= self.WIDTH_UM[1]:
                    raise ParameterError(f"{owner}: {name} width = {device.width:g} um is outside "
                                         f"{self.WIDTH_UM[0]:g} to {self.WIDTH_UM[1]:g}")
                if not low <= device.length <= high:
                    raise ParameterError(
                        f"{owner}: {name} length = {device.length:g} um is outside {low:g} to {high:g}")
            if getattr(self, f"{role}_nmos").length != getattr(self, f"{role}_pmos").length:
                raise ParameterError(f"{owner}: {role}_nmos and {role}_pmos share their poly, so need one length")


@dataclass(frozen=True)
class Gate:
    """A static CMOS gate of one device size pair. Inputs are listed in the
    order their poly columns are drawn."""

    name: str
    kind: str
    inputs: tuple[str, ...]
    output: str
    nmos: Mosfet
    pmos: Mosfet


def gates(p: PhaseGeneratorParameters) -> list[Gate]:
    """The generator as gates: the enable retimer, the non-overlap latch, and
    for each phase its delay lines, output buffer and window gate."""
    logic = (p.logic_nmos, p.logic_pmos)
    entry = (p.entry_nmos, p.entry_pmos)
    lines = {"delay": (p.delay_nmos, p.delay_pmos), "late": (p.late_nmos, p.late_pmos)}
    output = (p.output_nmos, p.output_pmos)
    found = [
        Gate("clock_inverter", "inverter", ("CLK",), "clock_b", *logic),
        Gate("enable_inverter", "inverter", ("EN",), "ENB", *output),
        # Armed once CLK has been low with EN high, running from the next CLK rise. The
        # clock's PMOS sits next to the output, so that the series node between the two
        # PMOS follows the output while the state input holds its PMOS off.
        Gate("arm_gate", "oai21", ("armed", "clock_b", "EN"), "armed_b", *logic),
        Gate("arm_inverter", "inverter", ("armed_b",), "armed", *logic),
        Gate("run_gate", "oai21", ("running", "CLK", "armed"), "running_b", *logic),
        Gate("run_inverter", "inverter", ("running_b",), "running", *logic),
        Gate("primary1_gate", "nor3", ("CLK", "running_b", "dead2"), "primary1", *logic),
        Gate("primary2_gate", "nor3", ("clock_b", "running_b", "dead1"), "primary2", *logic),
    ]
    windows = {1: "C4", 2: "C3"}
    for phase in (1, 2):
        # A long stage driven by a fast edge, or feeding a logic gate, is kicked past the rails
        # by its channel charge. The entry inverter slows the edge into the line, every long
        # stage carries a load finger on its input, and min-length inverters take the taps.
        found.append(Gate(f"entry{phase}", "inverter", (f"primary{phase}",), f"entry{phase}", *entry))
        previous = f"entry{phase}"
        for line in ("delay", "late"):
            for stage in range(1, p.stages + 1):
                net = f"{line}{phase}_{stage}"
                found.append(Gate(net, "delay", (previous, previous), net, *lines[line]))
                previous = net
        found += [
            Gate(f"late{phase}_buffer", "inverter", (f"late{phase}_{p.stages}",), f"late{phase}", *logic),
            Gate(f"window{phase}_gate", "nand2", (f"late{phase}", f"primary{phase}"), f"window{phase}_b", *logic),
            Gate(f"window{phase}_driver", "inverter", (f"window{phase}_b",), f"window{phase}", *logic),
            Gate(f"window{phase}_output", "inverter", (f"window{phase}",), windows[phase], *output),
            Gate(f"clock{phase}_driver", "inverter", (f"delay{phase}_{p.stages}",), f"clock{phase}_b", *logic),
            Gate(f"clock{phase}_output", "inverter", (f"clock{phase}_b",), f"C{phase}", *output),
            Gate(f"dead{phase}_buffer", "inverter", (f"delay{phase}_{p.dead_stages}",), f"dead{phase}", *logic),
        ]
    return found


# Diffusion strips of each kind of gate, left to right, for the NMOS and the PMOS
# device. Finger i lies between strips i and i + 1 and takes input i. A strip is a
# rail, the output, or an inner node of the gate. A delay stage is an inverter with a
# load finger on its input, drawn between two strips of one rail.
STRIPS = {
    "inverter": (("VSS", "out"), ("VDD", "out")),
    "delay": (("VSS", "VSS", "out"), ("VDD", "VDD", "out")),
    "nand2": (("out", "middle", "VSS"), ("VDD", "out", "VDD")),
    "nor3": (("VSS", "out", "VSS", "out"), ("VDD", "upper", "lower", "out")),
    "oai21": (("shared", "VSS", "shared", "out"), ("VDD", "upper", "out", "VDD")),
}


def strip_net(gate: Gate, role: str) -> str:
    if role in ("VDD", "VSS"):
        return role
    return gate.output if role == "out" else f"{gate.name}_{role}"


def transistors(gate: Gate) -> list[tuple[str, str, str, str, str, Mosfet]]:
    """Name, drain, gate, source and body of each device of a gate, as its strips join them."""
    if gate.kind not in STRIPS:
        raise ValueError(f"no gate of kind {gate.kind!r}")
    found = []
    for side, strips, device, rail in (("n", STRIPS[gate.kind][0], gate.nmos, "VSS"),
                                       ("p", STRIPS[gate.kind][1], gate.pmos, "VDD")):
        for index, net in enumerate(gate.inputs):
            source, drain = strips[index], strips[index + 1]
            if drain == rail or source == "out":
                source, drain = drain, source
            if gate.kind == "delay":
                suffix = ("load", "")[index]
            else:
                suffix = "" if len(gate.inputs) == 1 else "abc"[index]
            found.append((f"{gate.name}_{side}{suffix}", strip_net(gate, drain), net, strip_net(gate, source), rail,
                          device))
    return found


class PhaseGenerator(Cell):
    name = "phase_generator"
    pins = (Pin("VDD"), Pin("VSS"), Pin("CLK", "in"), Pin("EN", "in"), Pin("C1", "out"), Pin("C2", "out"),
            Pin("C3", "out"), Pin("C4", "out"), Pin("ENB", "out"))
    Parameters = PhaseGeneratorParameters

    def devices(self) -> list[str]:
        lines = []
        for gate in gates(self.parameters):
            for name, drain, gate_net, source, body, device in transistors(gate):
                lines.append(spice.mos(name, drain, gate_net, source, body, device))
        return lines

    def draw(self, canvas) -> None:
        _Layout(self.parameters, canvas).draw()


# Layout, in um. The gates stand in two rows that share the VDD rail. The first
# row holds the enable retimer, the latch half of C1 and the delay lines of phase
# 1, the second (mirrored) the rest. A gate is wired inside in Metal1 and poly, a
# gate feeds its right-hand neighbour in Metal1, and every other net goes up in
# Metal2 from its pads to a Metal3 track of its own. The taps of a delay line stand
# beside the stage they take, so that no long node runs a long track beside a fast one.
EDGE_PINS = {"CLK": "left", "EN": "left", "C1": "right", "C2": "right", "C3": "right", "C4": "right",
             "ENB": "right"}
ROWS = (
    ("clock_inverter", "arm_gate", "arm_inverter", "run_gate", "run_inverter", "primary1_gate", "phase1"),
    ("primary2_gate", "phase2", "enable_inverter"),
)

FINGER_PITCH_UM = 0.38          # a PCell's finger pitch less its gate length
RAIL_HALF_UM = 0.3
N_BOTTOM_UM = 0.53              # lowest NMOS active edge: the tap's pSD plus 0.3 um (pSD.j)
N_BAR_UM = (0.18, 0.38)         # output bar above the NMOS, from the NMOS active's top
PAD_UM = 0.74                   # input pads and vias, from the NMOS active's top
P_BAR_UM = (1.10, 1.30)
MIDDLE_UM = 1.48                # NMOS active top to PMOS active bottom
TAP_GAP_UM = 0.33               # PMOS active to the n-well tie
N_TAP_UM = 1.0
GATE_GAP_UM = 0.25
MARGIN_UM = 2.5
TRACK_PITCH_UM = 0.5
VIA_UM = 0.19
VIA_HALF_UM = 0.145             # half of a via's landing, cut and end cap
WIRE_UM = 0.2
M2_SPACE_UM = 0.24
POWER_PAD_UM = 1.6
STRAP_UM = 0.3                  # VSS strap centre from the cell's edge
PIN_HALF_UM = 0.14
LONG_GATE_UM = 0.45


@dataclass
class _Shape:
    """Where a gate's pieces lie, from the left edge of its active area."""

    gate: Gate
    fingers: int
    length: float
    gates: list[float]       # left edge of each finger's poly
    strips: list[float]      # centre of each diffusion strip
    pads: list[float]        # centre of each input pad
    output: float            # centre of the output via
    left: float              # left edge of its leftmost pad
    right: float             # right edge of all that it draws

    @classmethod
    def of(cls, gate: Gate) -> "_Shape":
        fingers, length = len(gate.inputs), gate.nmos.length
        pitch = length + FINGER_PITCH_UM
        gates = [round(0.34 + index * pitch, 4) for index in range(fingers)]
        strips = [round(0.15 + index * pitch, 4) for index in range(fingers + 1)]
        if len(set(gate.inputs)) == 1:
            # A short gate is contacted on a poly pad beside it, a long one on itself, so
            # that the pad's Metal2 keeps 0.24 um from the drain's.
            pads = [gates[0] + 0.15 if length >= LONG_GATE_UM else gates[0] - 0.14]
            output = strips[-1]
        else:
            pads = [left + length / 2 for left in gates]
            output = pads[-1] + 0.13 + 0.18 + VIA_HALF_UM
        active = 0.3 + fingers * pitch
        return cls(gate, fingers, length, gates, strips, pads, round(output, 4), round(pads[0] - 0.13, 4),
                   round(max(active, output + VIA_HALF_UM), 4))

    @property
    def active(self) -> float:
        return 0.3 + self.fingers * (self.length + FINGER_PITCH_UM)

    @property
    def single(self) -> bool:
        """One input net, on one pad, and the output on the rightmost strip."""
        return len(set(self.gate.inputs)) == 1


class _Row:
    """Local heights of a row, from its VSS rail up, mapped to the canvas; the
    second row is the first mirrored about the shared VDD rail."""

    def __init__(self, layout: "_Layout", mirrored: bool):
        self.sign = -1.0 if mirrored else 1.0
        self.base = 2 * layout.vdd_y if mirrored else 0.0

    def y(self, local: float) -> float:
        return self.base + self.sign * local

    def box(self, left: float, bottom: float, right: float, top: float):
        from rims.views.gds import Box

        return Box(left, self.y(bottom), right, self.y(top))


class _Layout:
    def __init__(self, parameters: PhaseGeneratorParameters, canvas):
        self.p = parameters
        self.canvas = canvas
        self.gates = {gate.name: gate for gate in gates(parameters)}
        widest_n = max(gate.nmos.width for gate in self.gates.values())
        widest_p = max(gate.pmos.width for gate in self.gates.values())
        self.n_top = N_BOTTOM_UM + widest_n
        self.pad_y = self.n_top + PAD_UM
        self.p_bottom = self.n_top + MIDDLE_UM
        self.tap_bottom = self.p_bottom + widest_p + TAP_GAP_UM
        self.vdd_y = self.tap_bottom + N_TAP_UM / 2
        self.rows = (_Row(self, False), _Row(self, True))
        self.wires_m2: list[tuple[str, float, float, float]] = []

    def order(self, names: tuple[str, ...]) -> list[Gate]:
        found = []
        for name in names:
            if name.startswith("phase"):
                phase = name[-1]
                line = [f"entry{phase}"]
                for stage in range(1, self.p.stages + 1):
                    line.append(f"delay{phase}_{stage}")
                    if stage == self.p.dead_stages:
                        line.append(f"dead{phase}_buffer")
                line += [f"clock{phase}_driver", f"clock{phase}_output"]
                line += [f"late{phase}_{stage}" for stage in range(1, self.p.stages + 1)]
                line += [f"late{phase}_buffer", f"window{phase}_gate", f"window{phase}_driver",
                         f"window{phase}_output"]
                found += [self.gates[item] for item in line]
            else:
                found.append(self.gates[name])
        return found

    def draw(self) -> None:
        placed = []
        width = 0.0
        for row, names in zip(self.rows, ROWS):
            x, previous = MARGIN_UM, None
            for gate in self.order(names):
                shape = _Shape.of(gate)
                if previous is not None:
                    x = max(x + previous.active + GATE_GAP_UM, x + previous.right + 0.18 - shape.left)
                    x = round(x / 0.005) * 0.005
                fed = previous is not None and previous.gate.output == gate.inputs[0]
                placed.append((row, x, shape, fed))
                previous = shape
            width = max(width, x + previous.right + MARGIN_UM)
        self.width = round(width / 0.005) * 0.005
        self.height = 2 * self.vdd_y

        for row, x, shape, fed in placed:
            self.gate(row, x, shape)
        for (row, x, shape, fed), (next_row, next_x, next_shape, next_fed) in zip(placed, placed[1:]):
            if next_fed and next_row is row:
                self.canvas.rect("Metal1", row.box(x + shape.output - 0.08, self.pad_y - 0.1,
                                                   next_x + next_shape.pads[0], self.pad_y + 0.1))
        self.collect(placed)
        self.rails()
        self.route()
        self.power()

    def gate(self, row: _Row, x: float, shape: _Shape) -> None:
        gate, canvas = shape.gate, self.canvas
        n_strips, p_strips = STRIPS[gate.kind]
        wn, wp, length = gate.nmos.width, gate.pmos.width, shape.length
        n_bottom, p_top = self.n_top - wn, self.p_bottom + wp

        # devices
        for kind, low, high, width in (("nmos", n_bottom, self.n_top, wn), ("pmos", self.p_bottom, p_top, wp)):
            device = canvas.place(kind, x, min(row.y(low), row.y(high)), w=shape.fingers * width, l=length,
                                  ng=shape.fingers)
            strips = [box for box in device.boxes("Metal1") if box.height > 0.2]
            polys = device.boxes("GatPoly")
            if ([round(box.centre[0] - x, 3) for box in strips] != [round(value, 3) for value in shape.strips]
                    or [round(box.left - x, 3) for box in polys] != [round(value, 3) for value in shape.gates]):
                raise RuntimeError(f"{kind} PCell of {gate.name} is not drawn where the layout expects it")

        # poly from NMOS to PMOS, and the input contacts
        for left in shape.gates:
            canvas.rect("GatPoly", row.box(x + left, self.n_top, x + left + length, self.p_bottom))
        if shape.single and shape.fingers > 1:
            canvas.rect("GatPoly", row.box(x + shape.gates[0], self.pad_y - 0.15, x + shape.gates[-1] + length,
                                           self.pad_y + 0.15))
        for pad in shape.pads:
            centre = x + pad
            if not shape.single:
                canvas.rect("GatPoly", row.box(centre - 0.15, self.pad_y - 0.15, centre + 0.15, self.pad_y + 0.15))
            elif length < LONG_GATE_UM:
                canvas.rect("GatPoly", row.box(centre - 0.15, self.pad_y - 0.15, x + shape.gates[0] + length,
                                               self.pad_y + 0.15))
            canvas.rect("Cont", row.box(centre - 0.08, self.pad_y - 0.08, centre + 0.08, self.pad_y + 0.08))
            canvas.rect("Metal1", row.box(centre - 0.13, self.pad_y - 0.18, centre + 0.13, self.pad_y + 0.18))

        # strips to the rails and to the output
        output = x + shape.output
        for role, centre in zip(n_strips, shape.strips):
            left, right = x + centre - 0.08, x + centre + 0.08
            if role == "VSS":
                canvas.rect("Metal1", row.box(left, 0.0, right, n_bottom + 0.05))
            elif role == "out" and shape.single:
                canvas.rect("Metal1", row.box(left, self.n_top - 0.05, right, self.p_bottom + 0.05))
            elif role == "out" or n_strips.count(role) > 1:
                canvas.rect("Metal1", row.box(left, self.n_top - 0.05, right, self.n_top + N_BAR_UM[1]))
            else:
                # an inner node alone on its strip still needs 0.09 um2 of Metal1 (M1.d)
                bottom = max(min(n_bottom, self.n_top - 0.36), RAIL_HALF_UM + 0.18)
                canvas.rect("Metal1", row.box(left - 0.05, bottom, right + 0.05, self.n_top))
        for role, centre in zip(p_strips, shape.strips):
            left, right = x + centre - 0.08, x + centre + 0.08
            if role == "VDD":
                canvas.rect("Metal1", row.box(left, p_top - 0.05, right, self.vdd_y))
            elif role == "out" and not shape.single:
                canvas.rect("Metal1", row.box(left, self.n_top + P_BAR_UM[0], right, self.p_bottom + 0.05))
            elif role != "out":
                top = max(p_top, self.p_bottom + 0.36)
                canvas.rect("Metal1", row.box(left - 0.05, self.p_bottom, right + 0.05, top))

        # bars and spine of a gate of several inputs
        if not shape.single:
            for strips, (low, high) in ((n_strips, N_BAR_UM), (p_strips, P_BAR_UM)):
                outs = [centre for role, centre in zip(strips, shape.strips) if role == "out"]
                canvas.rect("Metal1", row.box(x + outs[0] - 0.08, self.n_top + low, output + 0.08, self.n_top + high))
                inner = [centre for role, centre in zip(strips, shape.strips)
                         if role not in ("out", "VDD", "VSS") and strips.count(role) > 1]
                if inner:
                    canvas.rect("Metal1", row.box(x + inner[0] - 0.08, self.n_top + low, x + inner[-1] + 0.08,
                                                  self.n_top + high))
            canvas.rect("Metal1", row.box(output - 0.08, self.n_top + N_BAR_UM[0], output + 0.08,
                                          self.n_top + P_BAR_UM[1]))

    def collect(self, placed) -> None:
        """Pins of the nets that leave their gate: pads not fed from the left, and the outputs that feed them."""
        sinks: dict[str, list[tuple[float, float, bool]]] = {}
        drivers: dict[str, tuple[float, float, bool]] = {}
        for row, x, shape, fed in placed:
            y = row.y(self.pad_y)
            for index, (net, pad) in enumerate(zip(shape.gate.inputs, shape.pads)):
                if not (index == 0 and fed):
                    sinks.setdefault(net, []).append((x + pad, y, False))
            drivers[shape.gate.output] = (x + shape.output, y, True)
        self.nets = {}
        for net in sorted(set(sinks) | {net for net in EDGE_PINS if net in drivers}):
            points = sinks.get(net, []) + ([drivers[net]] if net in drivers else [])
            self.nets[net] = points

        # the router counts on every pin's Metal2 clearing every other pin's in its row
        for row in self.rows:
            found = sorted(x for points in self.nets.values() for x, y, _ in points if y == row.y(self.pad_y))
            if any(later - earlier < WIRE_UM + M2_SPACE_UM for earlier, later in zip(found, found[1:])):
                raise RuntimeError("phase_generator: two pins of a row stand too close for their Metal2")

    def rails(self) -> None:
        from rims.views.drawing import CONTACT, CONTACT_PITCH
        from rims.views.gds import Box

        canvas, width = self.canvas, self.width
        for row in self.rows:
            canvas.rect("Metal1", row.box(0.0, -RAIL_HALF_UM, width, RAIL_HALF_UM))
            canvas.place("ptap1", 0.2, min(row.y(-0.2), row.y(0.2)), w=width - 0.4, l=0.4)
        canvas.rect("Metal1", self.rows[0].box(0.0, self.vdd_y - RAIL_HALF_UM, width, self.vdd_y + RAIL_HALF_UM))

        # The well tie is drawn here: the kit's ntap1 brings nBuLay, which no well here
        # wants, and clearing a layer would clear it in a parent cell's isolated wells too.
        canvas.rect("Activ", Box(0.25, self.tap_bottom, width - 0.25, self.tap_bottom + N_TAP_UM))
        for index in range(int((width - 1.2 - CONTACT) / CONTACT_PITCH) + 1):
            left = 0.6 + index * CONTACT_PITCH
            canvas.rect("Cont", Box(left, self.vdd_y - CONTACT / 2, left + CONTACT, self.vdd_y + CONTACT / 2))
        canvas.rect("NWell", self.rows[0].box(0.0, self.p_bottom - 0.31, width, 2 * self.vdd_y - self.p_bottom + 0.31))

    def bands(self) -> tuple[list[float], list[float]]:
        """Metal3 track heights, from one VSS rail's edge to the other's, split at the VDD rail into the two rows'."""
        found, y = ([], []), -RAIL_HALF_UM + WIRE_UM / 2
        while y <= 2 * self.vdd_y + RAIL_HALF_UM - WIRE_UM / 2 + 1e-9:
            found[0 if y <= self.vdd_y else 1].append(round(y / 0.005) * 0.005)
            y += TRACK_PITCH_UM
        return found

    def route(self) -> None:
        """Each net gets a Metal3 track in each row it has pins in, found nearest its
        pins, and nets in both rows join their two tracks with a Metal2 trunk where
        a column is free."""
        self.taken: dict[float, list[tuple[float, float]]] = {}
        bands = self.bands()

        # the rails' pads at both ends, which are wide and so keep 0.24 um
        for track in bands[0] + bands[1]:
            for rail in self.rails_y():
                if abs(track - rail) < RAIL_HALF_UM + M2_SPACE_UM + WIRE_UM / 2:
                    self.taken.setdefault(track, []).extend([(0.0, POWER_PAD_UM), (self.width - POWER_PAD_UM,
                                                                                    self.width)])
        split = {net: [[point for point in points if (point[1] < self.vdd_y) == (row == 0)] for row in (0, 1)]
                 for net, points in self.nets.items()}
        span = {net: max(x for x, _, _ in points) - min(x for x, _, _ in points) for net, points in self.nets.items()}
        order = sorted(self.nets, key=lambda net: (all(split[net]), -span[net]))
        for net in order:
            groups = split[net]
            if not all(groups):
                row = 0 if groups[0] else 1
                for track in sorted(bands[row], key=lambda y: sum(abs(y - py) for _, py, _ in groups[row])):
                    if self.fits(net, groups[row], track, self.extent(net, groups[row], None)):
                        self.lay(net, groups[row], track, self.extent(net, groups[row], None))
                        break
                else:
                    raise RuntimeError(f"phase_generator: no free Metal3 track for {net}")
                continue
            if not self.trunk(net, groups, bands):
                raise RuntimeError(f"phase_generator: no free tracks and trunk for {net}")

    def extent(self, net: str, points, trunk: float | None, edge: bool = True) -> tuple[float, float]:
        xs = [x for x, _, _ in points] + ([trunk] if trunk is not None else [])
        left, right = min(xs) - VIA_HALF_UM, max(xs) + VIA_HALF_UM
        if right - left < 0.75:
            # Metal3 of 0.144 um2 at least (M3.d)
            middle = (left + right) / 2
            left, right = middle - 0.375, middle + 0.375
        side = EDGE_PINS.get(net) if edge else None
        return (0.0 if side == "left" else left), (self.width if side == "right" else right)

    def fits(self, net: str, points, track: float, extent: tuple[float, float]) -> bool:
        left, right = extent
        if any(left < other_right + 0.21 and other_left < right + 0.21
               for other_left, other_right in self.taken.get(track, [])):
            return False
        return not any(self.clashes(net, x, *self.vertical(py, track)) for x, py, _ in points)

    def trunk(self, net: str, groups, bands) -> bool:
        # the edge pin goes on the row whose pins come nearest that edge
        side = EDGE_PINS.get(net)
        edge_row = None
        if side:
            ends = [min(x for x, _, _ in group) if side == "left" else -max(x for x, _, _ in group) for group in groups]
            edge_row = 0 if ends[0] <= ends[1] else 1
        start, stop = POWER_PAD_UM + 0.4, self.width - POWER_PAD_UM - 0.4
        columns = [round(start + index * 0.1, 4) for index in range(int((stop - start) / 0.1) + 1)]
        # A trunk keeps off the columns of other nets' pins, which still have to reach
        # their tracks; it may run through one of its own pins.
        others = [x for other, points in self.nets.items() if other != net for x, _, _ in points]
        own = [x for group in groups for x, _, _ in group]
        columns = [x for x in columns + own if all(abs(x - pin) >= WIRE_UM + M2_SPACE_UM for pin in others)
                   and all(abs(x - pin) < 1e-6 or abs(x - pin) >= WIRE_UM + M2_SPACE_UM for pin in own)]
        first = sorted(bands[0], key=lambda y: sum(abs(y - py) for _, py, _ in groups[0]))
        second = sorted(bands[1], key=lambda y: sum(abs(y - py) for _, py, _ in groups[1]))
        for low in first:
            for high in second:
                def cost(x: float) -> float:
                    extra = 0.0
                    for group in groups:
                        xs = [px for px, _, _ in group]
                        extra += max(0.0, min(xs) - x, x - max(xs))
                    return extra
                for x in sorted(columns, key=cost):
                    extents = [self.extent(net, group, x, edge=(row == edge_row)) for row, group in enumerate(groups)]
                    if not (self.fits(net, groups[0], low, extents[0]) and self.fits(net, groups[1], high, extents[1])):
                        continue
                    if self.clashes(net, x, low - VIA_HALF_UM, high + VIA_HALF_UM):
                        continue
                    self.lay(net, groups[0], low, extents[0], edge=edge_row == 0)
                    self.lay(net, groups[1], high, extents[1], edge=edge_row == 1)
                    self.lay(net, [(x, low, False)], high, (x, x), edge=False, track_wire=False)
                    return True
        return False

    def lay(self, net: str, points, track: float, extent: tuple[float, float], edge: bool = True,
            track_wire: bool = True) -> None:
        from rims.views.gds import Box

        canvas = self.canvas
        left, right = extent
        if track_wire:
            self.taken.setdefault(track, []).append((left, right))
            canvas.rect("Metal3", Box(left, track - WIRE_UM / 2, right, track + WIRE_UM / 2))
        for x, py, output in points:
            low, high = self.vertical(py, track)
            self.wires_m2.append((net, x, low, high))
            canvas.rect("Metal2", Box(x - WIRE_UM / 2, low, x + WIRE_UM / 2, high))
            cut = "Via1" if track_wire else "Via2"
            canvas.rect(cut, Box(x - VIA_UM / 2, py - VIA_UM / 2, x + VIA_UM / 2, py + VIA_UM / 2))
            canvas.rect("Via2", Box(x - VIA_UM / 2, track - VIA_UM / 2, x + VIA_UM / 2, track + VIA_UM / 2))
            if output:
                canvas.rect("Metal1", Box(x - VIA_HALF_UM, py - VIA_HALF_UM, x + VIA_HALF_UM, py + VIA_HALF_UM))
        side = EDGE_PINS.get(net) if edge else None
        if side == "left":
            canvas.pin(net, "Metal3", Box(0.0, track - PIN_HALF_UM, 1.0, track + PIN_HALF_UM))
        elif side == "right":
            canvas.pin(net, "Metal3", Box(self.width - 1.0, track - PIN_HALF_UM, self.width, track + PIN_HALF_UM))

    @staticmethod
    def vertical(pin: float, track: float) -> tuple[float, float]:
        """A Metal2 wire from a pin's via to a track's, at least 0.75 um long for its area (M2.d)."""
        low, high = min(pin, track) - VIA_HALF_UM, max(pin, track) + VIA_HALF_UM
        if high - low < 0.75:
            middle = (low + high) / 2
            low, high = middle - 0.375, middle + 0.375
        return round(low, 4), round(high, 4)

    def clashes(self, net: str, x: float, low: float, high: float) -> bool:
        reach = WIRE_UM + M2_SPACE_UM
        return any(other != net and abs(other_x - x) < reach and low < other_high + M2_SPACE_UM
                   and other_low < high + M2_SPACE_UM for other, other_x, other_low, other_high in self.wires_m2)

    def rails_y(self) -> list[float]:
        return [self.rows[0].y(0.0), self.vdd_y, self.rows[1].y(0.0)]

    def power(self) -> None:
        from rims.views.gds import Box

        canvas, width = self.canvas, self.width
        low, middle, high = self.rails_y()

        # the two VSS rails meet in Metal2 straps at both ends
        for x in (STRAP_UM, width - STRAP_UM):
            canvas.rect("Metal2", Box(x - 0.2, low - 0.2, x + 0.2, high + 0.2))
            self.wires_m2 += [("VSS", x + side, low - 0.2, high + 0.2) for side in (-0.1, 0.1)]

        # a Metal3 pad on each rail at each end, stitched down where no signal wire passes
        for net, y in (("VSS", low), ("VDD", middle), ("VSS", high)):
            for left in (0.0, width - POWER_PAD_UM):
                pad = Box(left, y - RAIL_HALF_UM, left + POWER_PAD_UM, y + RAIL_HALF_UM)
                canvas.pin(net, "Metal3", pad)
                stacks = []
                for x in (left + STRAP_UM + index * 0.1 for index in range(int((POWER_PAD_UM - 0.6) / 0.1) + 1)):
                    # the stack's Metal2 is two wires wide
                    if any(self.clashes(net, x + side, y - 0.2, y + 0.2) for side in (-0.1, 0.1)):
                        continue
                    if stacks and x < stacks[-1] + 0.65:
                        continue
                    canvas.rect("Metal2", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
                    canvas.rect("Via1", Box(x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2))
                    canvas.rect("Via2", Box(x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2))
                    self.wires_m2 += [(net, x + side, y - 0.2, y + 0.2) for side in (-0.1, 0.1)]
                    stacks.append(x)
                if not stacks:
                    raise RuntimeError(f"phase_generator: no room to stitch the {net} pad at x = {left:g} um")
