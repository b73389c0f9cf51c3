"""The ring's stages and its output buffer, drawn as one standard-cell row so
that the stage nodes are short local wires: each stage's NMOS and PMOS
chains face each other across a gap that holds the stage's own wiring."""

from __future__ import annotations

from dataclasses import dataclass

from rims.cell import Cell, Pin
from rims.cells.row_block import RowSegment, tap_stack
from rims.params import Mosfet

GAP_UM = 2.0            # tallest NMOS active to PMOS active
PART_GAP_UM = 0.9       # strip metal to strip metal between two devices (pSD.b)
STAGE_GAP_UM = 1.2
EDGE_UM = 0.6
BAR_UM = 0.4
BAR_PITCH_UM = 0.8
FIRST_BAR_UM = 1.6      # device edge to the nearest bar
WIRE_UM = 0.3           # Metal4 ring wires
TAP_GAP_UM = 0.8
LANDING_UM = 0.4        # Metal2 and Metal3 landings of a via stack, for their minimum area
STRIP_UM = 0.16
NARROW_UM = 0.6           # a bare strip of 0.16 um needs this length for its Metal1 area (M1.d)


@dataclass(frozen=True)
class Stage:
    """The devices of one stage, each drawn left to right."""

    feed_n: RowSegment        # fast starving device, supply to FEEDkN
    fast_n: RowSegment        # FEEDkN, FASTk, STAGEk
    slow_n: RowSegment        # STAGEk, SWITCHkN, SLOWFEEDkN
    slow_feed_n: RowSegment   # slow starving device, SLOWFEEDkN to supply
    feed_p: RowSegment
    fast_p: RowSegment
    slow_p: RowSegment
    slow_feed_p: RowSegment
    hold: RowSegment          # STAGEk and a supply; NMOS on odd stages, PMOS on even ones


@dataclass(frozen=True)
class Sizes:
    """One finger of each kind of device of a stage."""

    fast_n: Mosfet
    fast_p: Mosfet
    slow_n: Mosfet
    slow_p: Mosfet
    feed_n: Mosfet
    feed_p: Mosfet
    slow_feed_n: Mosfet
    slow_feed_p: Mosfet


@dataclass(frozen=True)
class Buffer:
    """CLKB from the last stage, then CLK, with a weak keeper from CLK back
    onto CLKB that gives the buffer hysteresis."""

    buffer_n: RowSegment
    keeper_n: RowSegment
    output_n: RowSegment
    buffer_p: RowSegment
    keeper_p: RowSegment
    output_p: RowSegment


def stage_input(stages: int, stage: int) -> str:
    """A stage takes the one before it; the first takes the last."""
    return f"STAGE{stages if stage == 1 else stage - 1}"


def stages(count: int, sizes: Sizes) -> list[Stage]:
    """The clocked slow inverter's switches sit next to the stage node, so
    that the slow path keeps no output node of its own that could disagree
    with the ring when it is selected again. Each starving device sits next
    to its inverter, so that the node between them carries little wire."""
    found = []
    z = sizes
    for k in range(1, count + 1):
        before = stage_input(count, k)
        hold = (RowSegment(f"STAGE{k} MHOLD{k}:ENB VSS", z.fast_n) if k % 2
                else RowSegment(f"STAGE{k} MHOLD{k}:EN VDD", z.fast_p))
        found.append(Stage(
            feed_n=RowSegment(f"VSS MFEED{k}N:BIASN FEED{k}N", z.feed_n),
            fast_n=RowSegment(f"FEED{k}N MFAST{k}N:{before} FAST{k} MPASS{k}N:SEL STAGE{k}", z.fast_n),
            slow_n=RowSegment(f"STAGE{k} MSLOWSWITCH{k}N:SELB SWITCH{k}N MSLOW{k}N:{before} SLOWFEED{k}N", z.slow_n),
            slow_feed_n=RowSegment(f"SLOWFEED{k}N MSLOWFEED{k}N:SLOWBIASN VSS", z.slow_feed_n),
            feed_p=RowSegment(f"VDD MFEED{k}P:BIASP FEED{k}P", z.feed_p),
            fast_p=RowSegment(f"FEED{k}P MFAST{k}P:{before} FAST{k} MPASS{k}P:SELB STAGE{k}", z.fast_p),
            slow_p=RowSegment(f"STAGE{k} MSLOWSWITCH{k}P:SEL SWITCH{k}P MSLOW{k}P:{before} SLOWFEED{k}P", z.slow_p),
            slow_feed_p=RowSegment(f"SLOWFEED{k}P MSLOWFEED{k}P:SLOWBIASP VDD", z.slow_feed_p),
            hold=hold))
    return found


def output_buffer(count: int, fast_n: Mosfet, fast_p: Mosfet) -> Buffer:
    """On the slow path the last stage crosses the buffer's threshold at
    well under 1 mV/ns, so a few millivolts of kick, as from SEL switching
    the paths, would cross it back and put a runt on CLK. The keeper holds
    CLKB until the stage is well past the threshold and then lets it snap."""
    last = f"STAGE{count}"
    return Buffer(buffer_n=RowSegment(f"CLKB MBUFFERN:{last} VSS", Mosfet("sg13_lv_nmos", 0.3, 0.3)),
                  keeper_n=RowSegment("CLKB MKEEPN:CLK VSS", Mosfet("sg13_lv_nmos", 0.3, 4.0)),
                  output_n=RowSegment("VSS MOUTPUTN:CLKB CLK", fast_n),
                  buffer_p=RowSegment(f"CLKB MBUFFERP:{last} VDD", Mosfet("sg13_lv_pmos", 1.0, 0.3)),
                  keeper_p=RowSegment("CLKB MKEEPP:CLK VDD", Mosfet("sg13_lv_pmos", 0.6, 4.0)),
                  output_p=RowSegment("VDD MOUTPUTP:CLKB CLK", fast_p))


def bottom_bars(count: int) -> list[str]:
    return ["SEL", "SELB", "EN", "BIASN", "SLOWBIASN"]


def top_bars(count: int) -> list[str]:
    return ["SELB", "SEL", "ENB", "CLK", "BIASP", "SLOWBIASP"]


class RingCore(Cell):
    """Drawn only: ring_vco lists the devices. Every net that leaves the
    core is a Metal3 bar that ends at its right edge, and the supplies are
    its substrate and well taps."""

    def __init__(self, stage_list: list[Stage], buffer: Buffer):
        self.name = "ring_vco_core"
        self.stage_list, self.buffer = stage_list, buffer
        count = len(stage_list)
        nets = dict.fromkeys(bottom_bars(count) + top_bars(count) + ["VDD", "VSS"])
        self.pins = tuple(Pin(net) for net in nets)
        self.parameters = None

    def segments(self) -> list[RowSegment]:
        found = []
        for stage in self.stage_list:
            found += [stage.feed_n, stage.fast_n, stage.slow_n, stage.slow_feed_n, stage.feed_p, stage.fast_p,
                      stage.slow_p, stage.slow_feed_p, stage.hold]
        b = self.buffer
        return found + [b.buffer_n, b.keeper_n, b.output_n, b.buffer_p, b.keeper_p, b.output_p]

    def devices(self) -> list[str]:
        raise NotImplementedError("the core is drawn only; ring_vco lists its devices")

    def draw(self, canvas) -> None:
        _CoreDrawing(self, canvas).draw()


@dataclass
class _Placed:
    """A drawn chain: its strips' centres and gates' boxes, in the core's coordinates."""

    strips: list[float]
    gates: list
    bottom: float
    top: float


class _CoreDrawing:
    def __init__(self, core: RingCore, canvas):
        self.core, self.canvas = core, canvas
        stage_list, buffer = core.stage_list, core.buffer
        n_widths = [segment.device.width for s in stage_list
                    for segment in (s.feed_n, s.fast_n, s.slow_n, s.slow_feed_n)]
        n_widths += [s.hold.device.width for s in stage_list if not s.hold.device.is_pmos]
        n_widths += [buffer.buffer_n.device.width, buffer.keeper_n.device.width, buffer.output_n.device.width]
        p_widths = [segment.device.width for s in stage_list
                    for segment in (s.feed_p, s.fast_p, s.slow_p, s.slow_feed_p)]
        p_widths += [s.hold.device.width for s in stage_list if s.hold.device.is_pmos]
        p_widths += [buffer.buffer_p.device.width, buffer.keeper_p.device.width, buffer.output_p.device.width]
        self.n_top = max(n_widths)
        self.p_bottom = self.n_top + GAP_UM
        self.p_top = self.p_bottom + max(p_widths)
        self.via_y = self.p_bottom - 0.45           # in-bars and input via stacks
        self.contact_y = self.via_y - 0.4           # input gate contacts
        self.stage_y = self.n_top + 0.45            # stage node joins and their stacks
        self.drops: dict[str, list[tuple[str, str, float, float, float]]] = {"bottom": [], "top": []}
        self.right = 0.0

    def draw(self) -> None:
        x = EDGE_UM
        count = len(self.core.stage_list)
        inputs, outputs = [], []
        for stage in self.core.stage_list:
            x_in, x_out, x = self.stage(stage, x)
            inputs.append(x_in)
            outputs.append(x_out)
        buffer_in = self.output(x)

        # each stage to the next on one level, the last back to the first and to the buffer on another
        near, far = -FIRST_BAR_UM + 0.4, -FIRST_BAR_UM - 0.4
        for k in range(count - 1):
            self.ring_wire(outputs[k], inputs[k + 1], near)
        self.ring_wire(outputs[-1], inputs[0], far)
        self.ring_wire(outputs[-1], buffer_in, far)

        self.bars_and_taps()

    # devices

    def place(self, segment: RowSegment, x: float) -> _Placed:
        """Places a segment's device with its first strip's left edge at x."""
        device = segment.device
        y = self.p_bottom if device.is_pmos else 0.0
        fingers = len(segment.gates)
        placed = self.canvas.place("pmos" if device.is_pmos else "nmos", x, y, w=device.width * fingers,
                                   l=device.length, ng=fingers)
        strips = [box for box in placed.boxes("Metal1") if box.height > 0.2]
        gates = placed.boxes("GatPoly")
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"the PCell of {segment.row!r} drew {len(strips)} strips and {len(gates)} gates")
        found = _Placed([box.centre[0] for box in strips], gates, y, y + device.width)
        self.right = max(self.right, strips[-1].right)
        return found

    @staticmethod
    def after(placed: _Placed, gap: float = PART_GAP_UM) -> float:
        return placed.strips[-1] + STRIP_UM / 2 + gap

    def pair(self, n_segment: RowSegment, p_segment: RowSegment, x: float) -> tuple[_Placed, _Placed]:
        n, p = self.place(n_segment, x), self.place(p_segment, x)
        if [round(value, 3) for value in n.strips] != [round(value, 3) for value in p.strips]:
            raise RuntimeError(f"{n_segment.row!r} and {p_segment.row!r} do not line up finger by finger")
        return n, p

    # one stage

    def stage(self, stage: Stage, x: float) -> tuple[float, float, float]:
        """Draws a stage from x; returns where its input arrives, where its
        output leaves and where the next stage may start."""
        from rims.views.gds import Box
        from rims.views.routing import via_stack

        canvas = self.canvas
        feed_n, feed_p = self.place(stage.feed_n, x), self.place(stage.feed_p, x)
        fast_n, fast_p = self.pair(stage.fast_n, stage.fast_p, max(self.after(feed_n), self.after(feed_p)))
        slow_n, slow_p = self.pair(stage.slow_n, stage.slow_p, self.after(fast_n))
        slow_x = self.after(slow_n)
        slow_feed_n, slow_feed_p = self.place(stage.slow_feed_n, slow_x), self.place(stage.slow_feed_p, slow_x)
        f0, f1, f2 = fast_n.strips
        s0, s1, s2 = slow_n.strips
        c0, c1 = fast_n.gates
        c2, c3 = slow_n.gates

        # input gates run through the gap to the PMOS and are contacted there
        for gate, n_top in ((c0, fast_n.top), (c3, slow_n.top)):
            canvas.rect("GatPoly", Box(gate.left, n_top, gate.right, self.p_bottom))
        for gate, column in ((c0, f0), (c3, s2)):
            self.gap_contact(gate, column, self.contact_y)
            canvas.rect("Metal1", Box(column - 0.13, self.contact_y, column + 0.13, self.via_y + 0.145))
            self.via1(column, self.via_y)
        canvas.rect("Metal2", Box(f0 - 0.145, self.via_y - 0.1, s2 + 0.145, self.via_y + 0.1))
        x_in = c1.centre[0]
        via_stack(canvas, x_in, self.via_y, "Metal2", "Metal4")
        self.landing("Metal3", x_in, self.via_y)

        # fast node and stage node across the gap
        for column, low in ((f1, fast_n.top), (f2, fast_n.top), (s0, slow_n.top)):
            canvas.rect("Metal1", Box(column - STRIP_UM / 2, low - 0.05, column + STRIP_UM / 2,
                                      self.p_bottom + 0.05))
        canvas.rect("Metal1", Box(f2 - STRIP_UM / 2, self.stage_y - 0.13, s0 + STRIP_UM / 2, self.stage_y + 0.13))
        x_out = (f2 + s0) / 2
        tap_stack(canvas, x_out, self.stage_y)

        # the switch nodes are bare strips; a narrow one is lengthened into the gap for its Metal1 area
        for chain, toward in ((slow_n, 1), (slow_p, -1)):
            if chain.top - chain.bottom < NARROW_UM:
                column = chain.strips[1]
                low, high = (chain.bottom, chain.top + 0.3) if toward > 0 else (chain.bottom - 0.3, chain.top)
                canvas.rect("Metal1", Box(column - STRIP_UM / 2, low, column + STRIP_UM / 2, high))

        # select gates, NMOS contacted below and PMOS above
        for gate, net, chain in ((c1, "SEL", fast_n), (c2, "SELB", slow_n)):
            self.drop("bottom", net, "Metal1", gate.centre[0], self.outside_pad(gate, chain.bottom, below=True), 0.26)
        for gate, net, chain in ((fast_p.gates[1], "SELB", fast_p), (slow_p.gates[0], "SEL", slow_p)):
            self.drop("top", net, "Metal1", gate.centre[0], self.outside_pad(gate, chain.top, below=False), 0.26)

        # starving devices beside the chains' end strips, their gates on the bias bars
        for starving, chain, strip, segment, below in (
                (feed_n, fast_n, f0, stage.feed_n, True), (slow_feed_n, slow_n, s2, stage.slow_feed_n, True),
                (feed_p, fast_p, fast_p.strips[0], stage.feed_p, False),
                (slow_feed_p, slow_p, slow_p.strips[-1], stage.slow_feed_p, False)):
            inner = starving.strips[-1] if strip == chain.strips[0] else starving.strips[0]
            outer = starving.strips[0] if strip == chain.strips[0] else starving.strips[-1]
            low = max(starving.bottom, chain.bottom)
            high = min(starving.top, chain.top)
            middle = (low + high) / 2
            canvas.rect("Metal1", Box(min(inner, strip) - STRIP_UM / 2, middle - 0.13, max(inner, strip) + STRIP_UM / 2,
                                      middle + 0.13))
            gate = starving.gates[0]
            side = "bottom" if below else "top"
            edge = starving.bottom if below else starving.top
            self.drop(side, segment.gates[0], "Metal1", gate.centre[0], self.outside_pad(gate, edge, below), 0.26)
            self.drop(side, "VSS" if below else "VDD", "Metal1", outer, edge, STRIP_UM)

        # hold, joined to the stage node by Metal2 over the slow chain
        pmos = stage.hold.device.is_pmos
        hold = self.place(stage.hold, max(self.after(slow_feed_n), self.after(slow_feed_p)))
        chain = slow_p if pmos else slow_n
        node, supply = hold.strips
        link_y = hold.bottom + min(hold.top - hold.bottom, chain.top - chain.bottom) / 2
        for column in (chain.strips[0], node):
            self.via1(column, link_y)
        canvas.rect("Metal2", Box(chain.strips[0] - 0.145, link_y - 0.1, node + 0.145, link_y + 0.1))
        gate = hold.gates[0]
        cx = gate.centre[0]
        if pmos:
            # gate contacted in the gap, EN taken down past the empty NMOS side
            self.outside_pad(gate, hold.bottom, below=True)
            canvas.rect("Metal1", Box(cx - 0.13, hold.bottom - 0.84, cx + 0.13, hold.bottom - 0.19))
            canvas.rect("Via1", Box(cx - 0.095, hold.bottom - 0.79, cx + 0.095, hold.bottom - 0.6))
            self.drop("bottom", stage.hold.gates[0], "Metal2", cx, hold.bottom - 0.55, 0.2)
            self.drop("top", "VDD", "Metal1", supply, hold.top, STRIP_UM)
        else:
            self.outside_pad(gate, hold.top, below=False)
            canvas.rect("Metal1", Box(cx - 0.13, hold.top + 0.19, cx + 0.13, hold.top + 0.84))
            canvas.rect("Via1", Box(cx - 0.095, hold.top + 0.6, cx + 0.095, hold.top + 0.79))
            self.drop("top", stage.hold.gates[0], "Metal2", cx, hold.top + 0.55, 0.2)
            self.drop("bottom", "VSS", "Metal1", supply, hold.bottom, STRIP_UM)
        return x_in, x_out, self.after(hold, STAGE_GAP_UM)

    def output(self, x: float) -> float:
        """Draws the output buffer from x; returns where its input arrives."""
        from rims.views.gds import Box

        canvas, b = self.canvas, self.core.buffer
        buffer_n, buffer_p = self.pair(b.buffer_n, b.buffer_p, x)
        keeper_n, keeper_p = self.pair(b.keeper_n, b.keeper_p, self.after(buffer_n))
        output_n, output_p = self.pair(b.output_n, b.output_p, self.after(keeper_n))
        b0, b1 = buffer_n.strips
        k0, k1 = keeper_n.strips
        o0, o1 = output_n.strips
        for n, gate in ((buffer_n, buffer_n.gates[0]), (keeper_n, keeper_n.gates[0]), (output_n, output_n.gates[0])):
            canvas.rect("GatPoly", Box(gate.left, n.top, gate.right, self.p_bottom))

        # the last stage into the buffer, contacted over the supply strip
        self.gap_contact(buffer_n.gates[0], b1, self.contact_y)
        canvas.rect("Metal1", Box(b1 - 0.13, self.contact_y, b1 + 0.13, self.via_y + 0.145))
        tap_stack(canvas, b1, self.via_y)

        # CLKB across the gap at the buffer and the keeper, and on to the output's gate
        for column, n in ((b0, buffer_n), (k0, keeper_n)):
            canvas.rect("Metal1", Box(column - STRIP_UM / 2, n.top - 0.05, column + STRIP_UM / 2, self.p_bottom + 0.05))
        self.gap_contact(output_n.gates[0], o0, self.stage_y)
        canvas.rect("Metal1", Box(b0 - STRIP_UM / 2, self.stage_y - 0.13, o0 + 0.13, self.stage_y + 0.13))

        # CLK across the gap and up to its bar
        canvas.rect("Metal1", Box(o1 - STRIP_UM / 2, output_n.top - 0.05, o1 + STRIP_UM / 2, self.p_bottom + 0.05))
        self.drop("top", "CLK", "Metal1", o1, output_p.top, STRIP_UM)
        self.gap_contact(keeper_n.gates[0], k1, self.contact_y)
        canvas.rect("Metal1", Box(k1 - 0.13, self.contact_y - 0.13, o1 + STRIP_UM / 2, self.contact_y + 0.13))
        for n, p, column in ((buffer_n, buffer_p, b1), (keeper_n, keeper_p, k1), (output_n, output_p, o0)):
            self.drop("bottom", "VSS", "Metal1", column, n.bottom, STRIP_UM)
            self.drop("top", "VDD", "Metal1", column, p.top, STRIP_UM)
        return b1

    # pieces

    def via1(self, x: float, y: float) -> None:
        from rims.views.gds import Box

        canvas = self.canvas
        canvas.rect("Via1", Box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        canvas.rect("Metal1", Box(x - 0.105, y - 0.145, x + 0.105, y + 0.145))
        canvas.rect("Metal2", Box(x - 0.145, y - 0.1, x + 0.145, y + 0.1))

    def landing(self, layer: str, x: float, y: float) -> None:
        from rims.views.gds import Box

        half = LANDING_UM / 2
        self.canvas.rect(layer, Box(x - half, y - half, x + half, y + half))

    def gap_contact(self, gate, column: float, y: float) -> None:
        """A poly stub from a gate that crosses the gap to a contact over a
        strip column that does not enter the gap."""
        from rims.views.gds import Box

        canvas = self.canvas
        canvas.rect("GatPoly", Box(min(column - 0.15, gate.left), y - 0.15, max(column + 0.15, gate.right), y + 0.15))
        canvas.rect("Cont", Box(column - 0.08, y - 0.08, column + 0.08, y + 0.08))
        canvas.rect("Metal1", Box(column - 0.13, y - 0.18, column + 0.13, y + 0.18))

    def outside_pad(self, gate, edge: float, below: bool) -> float:
        """A contacted poly pad beyond the device's active, as finger_row draws
        one above a row. Returns the y at which its Metal1 leaves."""
        from rims.views.gds import Box

        canvas, cx = self.canvas, gate.centre[0]
        sign = -1 if below else 1
        half = max(gate.width, 0.3) / 2
        canvas.rect("GatPoly", Box(cx - half, edge + sign * 0.12, cx + half, edge + sign * 0.5))
        canvas.rect("Cont", Box(cx - 0.08, edge + sign * 0.24, cx + 0.08, edge + sign * 0.4))
        canvas.rect("Metal1", Box(cx - 0.13, edge + sign * 0.19, cx + 0.13, edge + sign * 0.45))
        return edge + sign * 0.45

    def drop(self, side: str, net: str, layer: str, x: float, y: float, width: float) -> None:
        """A vertical wire from (x, y) out to the net's bar on that side, or to the tap for a supply."""
        self.drops[side].append((net, layer, x, y, width))

    def ring_wire(self, x_from: float, x_to: float, level: float) -> None:
        from rims.views.gds import Box

        half = WIRE_UM / 2
        canvas = self.canvas
        canvas.rect("Metal4", Box(x_from - half, level - half, x_from + half, self.stage_y + half))
        canvas.rect("Metal4", Box(min(x_from, x_to) - half, level - half, max(x_from, x_to) + half, level + half))
        canvas.rect("Metal4", Box(x_to - half, level - half, x_to + half, self.via_y + half))

    def bars_and_taps(self) -> None:
        from rims.views.gds import Box
        from rims.views.routing import via_stack

        canvas = self.canvas
        count = len(self.core.stage_list)
        right = self.right + EDGE_UM
        orders = {"bottom": bottom_bars(count), "top": top_bars(count)}
        edges = {"bottom": -FIRST_BAR_UM, "top": self.p_top + FIRST_BAR_UM}
        signs = {"bottom": -1, "top": 1}
        taps = {}
        for side, order in orders.items():
            sign = signs[side]
            levels = {net: edges[side] + sign * index * BAR_PITCH_UM for index, net in enumerate(order)}
            last = edges[side] + sign * (len(order) - 1) * BAR_PITCH_UM
            tap_y = last + sign * (TAP_GAP_UM + BAR_UM / 2)
            taps[side] = tap_y
            for net, layer, x, y, width in self.drops[side]:
                if net in ("VDD", "VSS"):
                    end = tap_y + sign * 0.2
                    canvas.rect(layer, Box(x - width / 2, y, x + width / 2, end))
                    continue
                if net not in levels:
                    raise RuntimeError(f"ring core: {net} has no bar on the {side} side")
                level = levels[net]
                canvas.rect(layer, Box(x - width / 2, y, x + width / 2, level + sign * 0.105))
                via_stack(canvas, x, level, layer, "Metal3")
                if layer == "Metal1":
                    self.landing("Metal2", x, level)
            for net, level in levels.items():
                xs = [x for found, _, x, _, _ in self.drops[side] if found == net]
                if not xs:
                    raise RuntimeError(f"ring core: nothing reaches the {side} bar of {net}")
                bar = canvas.rect("Metal3", Box(min(xs) - 0.3, level - BAR_UM / 2, right, level + BAR_UM / 2))
                canvas.pin(net, "Metal3", bar)

        # substrate tap below, well tap and n-well above
        ptap = canvas.place("ptap1", 0.0, taps["bottom"] - 0.39, w=right, l=0.78)
        canvas.pin("VSS", "Metal1", max(ptap.boxes("Metal1"), key=lambda box: box.width * box.height))
        ntap = canvas.place("ntap1", 0.0, taps["top"] - 0.5, w=right, l=1.0)
        canvas.pin("VDD", "Metal1", max(ntap.boxes("Metal1"), key=lambda box: box.width * box.height))
        canvas.rect("NWell", Box(-0.31, self.p_bottom - 0.31, right + 0.31, ntap.bbox().top))
