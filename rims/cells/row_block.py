"""Blocks drawn as rows of fingers: each row's nets lie on Metal3 bars that
run right to a channel of Metal4 straps, one a net, and a guard ring closes
around rows and channel. The comparator and the ring oscillator are drawn so."""

from __future__ import annotations

from dataclasses import dataclass

from rims.cell import Cell, Pin
from rims.cells.guard_ring import WELL_MARGIN_UM, GuardRing, GuardRingParameters
from rims.params import Mosfet

STRAP_GAP_UM = 1.5
STRAP_PITCH_UM = 1.0
STRAP_UM = 0.4
RING_MARGIN_UM = 1.5
PIN_UM = 1.0


@dataclass(frozen=True)
class RowSegment:
    """One kit device of several fingers, written "STRIP NAME:GATE STRIP ..."
    as rims.cell.row_devices reads it, with the size of one finger."""

    row: str
    device: Mosfet

    @property
    def strips(self) -> list[str]:
        return self.row.split()[0::2]

    @property
    def gates(self) -> list[str]:
        return [word.partition(":")[2] for word in self.row.split()[1::2]]


class SegmentRow(Cell):
    """A row of segments of one device type, drawn only: the block that
    places it lists the devices. Every net of the row is a pin."""

    def __init__(self, name: str, segments: list[RowSegment], supply: str, pitch: float, short_bars: bool = False):
        models = {segment.device.model for segment in segments}
        if len(models) != 1:
            raise ValueError(f"{name}: a row holds one device type, got {sorted(models)}")
        self.name, self.segments, self.supply = name, segments, supply
        self.pitch, self.short_bars = pitch, short_bars
        nets = [net for segment in segments for net in segment.strips + segment.gates]
        self.pins = tuple(Pin(net) for net in dict.fromkeys(nets))
        self.parameters = None

    def devices(self) -> list[str]:
        raise NotImplementedError("a row is drawn only; the block that places it lists its devices")

    def draw(self, canvas) -> None:
        from rims.views.drawing import segment_row

        model = self.segments[0].device.model
        row = segment_row(canvas, model, [(segment.device.width, segment.device.length, segment.gates, segment.strips)
                                          for segment in self.segments], tie_net=self.supply, pitch=self.pitch,
                          short_bars=self.short_bars)
        for key, bar in row.bars.items():
            canvas.pin(key.split()[0], "Metal3", bar)
        canvas.pin(self.supply, "Metal1", row.tap)


def stack(canvas, parts: list[tuple[Cell, str, dict[str, str]]], gaps: dict[str, float], row_gap: float) -> list:
    """Places the parts from the bottom up, right-aligned on the widest, each
    row_gap above the one below, or the gap given for the part's name.
    Returns each placed instance with its nets."""
    instances = [(canvas.instance(cell, name, 0.0, 0.0, nets), name, nets) for cell, name, nets in parts]
    right = max(instance.bbox().width for instance, _, _ in instances)
    placed, y = [], 0.0
    for instance, name, nets in instances:
        instance.move_to(right - instance.bbox().width, y)
        placed.append((instance, nets))
        y = instance.bbox().top + gaps.get(name, row_gap)
    return placed


def content_box(placed: list):
    from rims.views.gds import Box

    return Box(min(i.bbox().left for i, _ in placed), min(i.bbox().bottom for i, _ in placed),
               max(i.bbox().right for i, _ in placed), max(i.bbox().top for i, _ in placed))


def strap_positions(placed: list, straps: tuple[str, ...]) -> dict[str, float]:
    """The x of each strap, left to right in the channel right of the parts."""
    first = content_box(placed).right + STRAP_GAP_UM
    return {net: first + index * STRAP_PITCH_UM for index, net in enumerate(straps)}


def route(canvas, block: Cell, placed: list, straps: tuple[str, ...],
          joins: dict[str, list[float]] | None = None) -> None:
    """Runs every pin of the placed parts right to its strap, closes a guard
    ring around parts and straps, and brings the block's pins out above the
    ring on their straps. joins gives heights at which the block itself
    lands wires on a strap, which the strap must reach."""
    from rims.views.gds import Box
    from rims.views.routing import via_stack

    content = content_box(placed)
    strap_x = strap_positions(placed, straps)
    reach: dict[str, list[float]] = {net: list((joins or {}).get(net, [])) for net in straps}

    # bars and taps out to their straps; a net with one bar alone needs none
    shapes_of: dict[str, int] = {}
    for instance, nets in placed:
        for pin, shapes in instance.child.pins.items():
            shapes_of[nets[pin]] = shapes_of.get(nets[pin], 0) + len(shapes)
    for instance, nets in placed:
        for pin, shapes in instance.child.pins.items():
            net = nets[pin]
            if net not in strap_x:
                if shapes_of[net] == 1:
                    continue
                raise RuntimeError(f"{block.name}: {net} has no strap")
            x = strap_x[net]
            for layer, local in shapes:
                shape = instance._box(local)
                y = shape.centre[1]
                if layer == "Metal3":
                    canvas.rect("Metal3", Box(shape.left, shape.bottom, x + STRAP_UM / 2, shape.top))
                    via_stack(canvas, x, y, "Metal3", "Metal4")
                else:
                    height = min(shape.height, 0.5)
                    canvas.rect(layer, Box(shape.left, y - height / 2, x + STRAP_UM / 2, y + height / 2))
                    tap_stack(canvas, x, y, layer)
                reach[net].append(y)

    # guard ring
    inner = content.grown(RING_MARGIN_UM)
    inner = Box(inner.left, inner.bottom, strap_x[straps[-1]] + RING_MARGIN_UM, inner.top)
    ring_parameters = GuardRingParameters(inner_width=round(inner.width, 1) + 0.1,
                                          inner_height=round(inner.height, 1) + 0.1)
    ring = canvas.instance(GuardRing(ring_parameters), "RING", 0.0, 0.0, {"VDD": "VDD", "VSS": "VSS"})
    ring.move_to(inner.left - (ring_parameters.outer_width - ring_parameters.inner_width) / 2,
                 inner.bottom - (ring_parameters.outer_width - ring_parameters.inner_width) / 2)
    p_ring_y = inner.bottom - ring_parameters.p_ring_width / 2
    n_ring_active = ring_parameters.n_ring_width - 2 * WELL_MARGIN_UM
    n_ring_y = inner.bottom - ring_parameters.p_ring_width - ring_parameters.ring_spacing - n_ring_active / 2
    for net, y in (("VSS", p_ring_y), ("VDD", n_ring_y)):
        tap_stack(canvas, strap_x[net], y)
        reach[net].append(y)

    # straps, with the pins above the ring
    top = max([ring.bbox().top, *(y + STRAP_UM for ys in (joins or {}).values() for y in ys)]) + PIN_UM
    for net, x in strap_x.items():
        if not reach[net]:
            raise RuntimeError(f"{block.name}: nothing reaches the strap of {net}")
        pinned = any(pin.name == net for pin in block.pins)
        high = top if pinned else max(reach[net]) + STRAP_UM / 2
        canvas.rect("Metal4", Box(x - STRAP_UM / 2, min(reach[net]) - STRAP_UM / 2, x + STRAP_UM / 2, high))
        if pinned:
            canvas.pin(net, "Metal4", Box(x - STRAP_UM / 2, top - PIN_UM, x + STRAP_UM / 2, top))


def tap_stack(canvas, x: float, y: float, bottom: str = "Metal1") -> None:
    """A via stack up to Metal4, with landings below Metal4 large enough for
    their minimum area."""
    from rims.views.gds import Box
    from rims.views.routing import METALS, via_stack

    via_stack(canvas, x, y, bottom, "Metal4")
    for layer in METALS[METALS.index(bottom) + 1:METALS.index("Metal4")]:
        canvas.rect(layer, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
