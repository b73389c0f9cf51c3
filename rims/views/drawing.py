"""Drawn pieces that several cells share: routed MOS devices, vias and tap rings.

Runs inside `klayout -zz`. Distances are the kit's minimum rules plus a few
tens of nanometres, so that a drawing stays clean after snapping.
"""

from __future__ import annotations

from dataclasses import dataclass

from rims.params import Mosfet
from rims.views.centroid import centroid_order
from rims.views.gds import Box, Canvas

CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA1 = 0.19
VIA1_PITCH = 0.41
ROUTED_MIN_WIDTH_UM = 0.3


@dataclass
class MosPorts:
    """Where a routed device's terminals can be reached."""

    source: Box   # Metal1 bar below the device
    drain: Box    # Metal2 bar above the gate bar
    gate: Box     # Metal1 bar over the gate contacts
    outline: Box  # the device's drawn extent


def via1(canvas: Canvas, x: float, y: float) -> Box:
    """One Via1 cut at (x, y) with Metal1 and Metal2 landing pads."""
    half = VIA1 / 2
    canvas.rect("Via1", Box(x - half, y - half, x + half, y + half))
    canvas.rect("Metal1", Box(x - half - 0.06, y - half - 0.06, x + half + 0.06, y + half + 0.06))
    canvas.rect("Metal2", Box(x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1))
    return Box(x - half, y - half, x + half, y + half)


def contact_row(canvas: Canvas, box: Box) -> None:
    """Contacts along the long side of a box, centred, with the box's own enclosure left to the caller."""
    horizontal = box.width >= box.height
    length = box.width if horizontal else box.height
    count = max(1, int((length - CONTACT) // CONTACT_PITCH) + 1)
    used = (count - 1) * CONTACT_PITCH + CONTACT
    x, y = box.centre
    for index in range(count):
        offset = -used / 2 + index * CONTACT_PITCH
        if horizontal:
            canvas.rect("Cont", Box(x + offset, y - CONTACT / 2, x + offset + CONTACT, y + CONTACT / 2))
        else:
            canvas.rect("Cont", Box(x - CONTACT / 2, y + offset, x + CONTACT / 2, y + offset + CONTACT))


def routed_mos(canvas: Canvas, device: Mosfet, x: float, y: float) -> MosPorts:
    """A kit nmos or pmos with its fingers wired: sources to a Metal1 bar below,
    gates to a contacted poly bar above, drains on Metal2 to a bar above that.

    The active area's lower left corner lands on (x, y). Even strips are sources.
    """
    if device.width < ROUTED_MIN_WIDTH_UM:
        raise ValueError(f"a routed device needs {ROUTED_MIN_WIDTH_UM} um per finger, got {device.width}")
    pcell = "pmos" if device.is_pmos else "nmos"
    placed = canvas.place(pcell, x, y, w=device.total_width, l=device.length, ng=device.fingers)
    strips = [box for box in placed.boxes("Metal1") if box.height > 0.2]
    gates = placed.boxes("GatPoly")
    if len(strips) != device.fingers + 1 or len(gates) != device.fingers:
        raise RuntimeError(f"{pcell} PCell drew {len(strips)} strips and {len(gates)} gates")
    top = y + device.width
    left, right = strips[0].left, strips[-1].right

    # gates
    middle = (gates[0].left + gates[-1].right) / 2
    # a bar of at least 0.36 um keeps the gate's Metal1 over its minimum area
    poly_left = min(gates[0].left, middle - 0.18)
    poly_right = max(gates[-1].right, middle + 0.18)
    canvas.rect("GatPoly", Box(poly_left, top + 0.12, poly_right, top + 0.5))
    contacts = Box(poly_left + 0.07, top + 0.24, poly_right - 0.07, top + 0.4)
    contact_row(canvas, contacts)
    gate = canvas.rect("Metal1", Box(poly_left, top + 0.19, poly_right, top + 0.45))

    # sources
    for strip in strips[0::2]:
        canvas.rect("Metal1", Box(strip.left, y - 0.5, strip.right, strip.bottom))
    source = canvas.rect("Metal1", Box(left, y - 0.8, right, y - 0.5))

    # drains
    drain_bottom = top + 0.66
    drain_left, drain_right = left, right
    for strip in strips[1::2]:
        cx, cy = strip.centre[0], y + device.width / 2
        canvas.rect("Metal1", Box(cx - 0.105, cy - 0.145, cx + 0.105, cy + 0.145))
        canvas.rect("Via1", Box(cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2))
        canvas.rect("Metal2", Box(cx - 0.1, cy - VIA1 / 2 - 0.05, cx + 0.1, drain_bottom))
        drain_left, drain_right = min(drain_left, cx - 0.1), max(drain_right, cx + 0.1)
    drain = canvas.rect("Metal2", Box(drain_left, drain_bottom, drain_right, drain_bottom + 0.3))

    outline = Box(min(left, poly_left, placed.bbox().left), y - 0.8, max(right, poly_right, placed.bbox().right),
                  drain_bottom + 0.3)
    return MosPorts(source=source, drain=drain, gate=gate, outline=outline)


def tap_ring(canvas: Canvas, inner: Box, width: float, kind: str) -> Box:
    """A closed ring of substrate (kind "p") or n-well (kind "n") ties around a box.

    The ring's Activ starts at the inner box; for an n-well ring the well
    reaches 0.24 um further on both sides. Returns the Metal1 ring's outer box.
    """
    well_margin = 0.24 if kind == "n" else 0.0
    active_width = width - 2 * well_margin
    if active_width < 0.31:
        raise ValueError(f"a {kind} tap ring needs at least {0.31 + 2 * well_margin:.2f} um, got {width}")
    outer = inner.grown(active_width)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.rect("Activ", side)
        canvas.rect("Metal1", side)
        if kind == "p":
            canvas.rect("pSD", side.grown(0.03))
        else:
            canvas.rect("NWell", side.grown(well_margin))
    # contacts keep clear of the corners, where two rows would meet
    clear = 0.07 + CONTACT_PITCH
    for side in sides[:2]:
        contact_row(canvas, Box(side.left + clear, side.bottom + 0.07, side.right - clear, side.top - 0.07))
    for side in sides[2:]:
        contact_row(canvas, Box(side.left + 0.07, side.bottom + clear, side.right - 0.07, side.top - clear))
    return outer


BAR_WIDTH = 0.4
BAR_PITCH = 0.8


@dataclass
class FingerRow:
    """A routed row: a Metal3 bar per net, and the tap's Metal1."""

    bars: dict[str, Box]
    tap: Box
    outline: Box


def finger_row(canvas: Canvas, model: str, width: float, length: float, gates: list[str], strips: list[str],
               tie_net: str, pitch: float = BAR_PITCH) -> FingerRow:
    """One kit device of len(gates) fingers, with every finger's gate and
    every diffusion strip wired on its own to a Metal3 bar of its net.

    Strip nets go to bars below the row and gate nets to bars above it, in
    the order they first appear. Gates on tie_net go straight up on Metal1
    to the substrate or well tap above the bars, which is tie_net's pin. A
    net found both above and below gets one bar on each side, joined at the
    left end. Bars lie pitch apart; a wider pitch lowers the coupling
    between nets that must not see each other's swing.
    """
    return segment_row(canvas, model, [(width, length, gates, strips)], tie_net, pitch)


# keeps the pSD of two PMOS segments 0.31 um apart (pSD.b)
SEGMENT_GAP_UM = 0.9
# a strip of a finger narrower than this needs a longer landing for its Metal1 area (M1.d)
NARROW_FINGER_UM = 0.5


def segment_row(canvas: Canvas, model: str, segments: list[tuple[float, float, list[str], list[str]]],
                tie_net: str, pitch: float = BAR_PITCH, short_bars: bool = False) -> FingerRow:
    """Kit devices of one type side by side, each given as (width, length,
    gates, strips) and wired as finger_row wires one device. With
    short_bars, a bar that no link joins starts at its net's leftmost
    finger, so that a net with fingers only near the right end carries
    less wire."""
    pmos = model == "sg13_lv_pmos"
    strip_boxes, gate_boxes, strips, gates, tops, strip_widths = [], [], [], [], [], []
    x = 0.0
    for width, length, segment_gates, segment_strips in segments:
        if len(segment_strips) != len(segment_gates) + 1:
            raise ValueError(f"{len(segment_gates)} fingers need {len(segment_gates) + 1} strips, "
                             f"got {len(segment_strips)}")
        placed = canvas.place("pmos" if pmos else "nmos", x, 0.0, w=width * len(segment_gates), l=length,
                              ng=len(segment_gates))
        found_strips = [box for box in placed.boxes("Metal1") if box.height > 0.2]
        found_gates = placed.boxes("GatPoly")
        if len(found_strips) != len(segment_strips) or len(found_gates) != len(segment_gates):
            raise RuntimeError(f"the PCell drew {len(found_strips)} strips and {len(found_gates)} gates")
        strip_boxes += found_strips
        gate_boxes += found_gates
        strips += segment_strips
        gates += segment_gates
        tops += [width] * len(segment_gates)
        strip_widths += [width] * len(segment_strips)
        x = found_strips[-1].right + SEGMENT_GAP_UM + (x - found_strips[0].left)
    top = max(tops)
    left, right = strip_boxes[0].left - 0.3, strip_boxes[-1].right + 0.3

    below = list(dict.fromkeys(strips))
    above = list(dict.fromkeys(net for net in gates if net != tie_net))
    joined = [net for net in above if net in below]
    # Several joined nets take the outermost bars, each with its link further
    # left than the one inside it, so that no link crosses another net's bar.
    if len(joined) > 1:
        below = [net for net in below if net not in joined] + joined
        above = [net for net in above if net not in joined] + joined
    links = {net: left - 0.5 - index * BAR_PITCH for index, net in enumerate(joined)}
    link_x = min(links.values(), default=left - 0.5)
    first = {}
    for net, box in zip(strips, strip_boxes):
        first.setdefault(net, box.left)
    for net, box in zip(gates, gate_boxes):
        first[net] = min(first.get(net, box.left), box.left - 0.2)
    bars = {}

    def bar(net: str, y: float, key: str) -> Box:
        if net in joined:
            start = links[net] - BAR_WIDTH / 2
        else:
            start = first[net] - 0.1 if short_bars else left
        bars[key] = canvas.rect("Metal3", Box(start, y - BAR_WIDTH / 2, right, y + BAR_WIDTH / 2))
        return bars[key]

    def via2(x: float, y: float) -> None:
        canvas.rect("Via2", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))

    # strips down to their bars
    lower = {net: bar(net, -0.6 - index * pitch, f"{net} below") for index, net in enumerate(below)}
    for net, strip, strip_width in zip(strips, strip_boxes, strip_widths):
        cx, cy = strip.centre
        drop = 0.15 if strip_width < NARROW_FINGER_UM else 0.0
        canvas.rect("Metal1", Box(cx - 0.105, cy - 0.145 - drop, cx + 0.105, cy + 0.145))
        canvas.rect("Via1", Box(cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2))
        bar_y = lower[net].centre[1]
        canvas.rect("Metal2", Box(cx - 0.1, bar_y - VIA1 / 2 - 0.05, cx + 0.1, cy + VIA1 / 2 + 0.05))
        via2(cx, bar_y)

    # gates up to their bars, or to the tap
    upper = {net: bar(net, top + 1.2 + index * pitch, f"{net} above") for index, net in enumerate(above)}
    tap_y = top + 1.2 + (len(above) - 1) * pitch + BAR_PITCH + 0.3 if above else top + 1.2 + 0.3
    for net, gate, gate_top in zip(gates, gate_boxes, tops):
        cx = gate.centre[0]
        half = max(gate.width, 0.3) / 2
        canvas.rect("GatPoly", Box(cx - half, gate_top + 0.12, cx + half, gate_top + 0.5))
        canvas.rect("Cont", Box(cx - CONTACT / 2, gate_top + 0.24, cx + CONTACT / 2, gate_top + 0.4))
        if net == tie_net:
            canvas.rect("Metal1", Box(cx - 0.13, gate_top + 0.19, cx + 0.13, tap_y + 0.5))
            continue
        canvas.rect("Metal1", Box(cx - 0.13, gate_top + 0.19, cx + 0.13, gate_top + 0.84))
        canvas.rect("Via1", Box(cx - VIA1 / 2, gate_top + 0.6, cx + VIA1 / 2, gate_top + 0.6 + VIA1))
        bar_y = upper[net].centre[1]
        canvas.rect("Metal2", Box(cx - 0.1, gate_top + 0.55, cx + 0.1, bar_y + VIA1 / 2 + 0.05))
        via2(cx, bar_y)

    # nets with a bar on both sides
    for net in joined:
        x = links[net]
        canvas.rect("Metal3", Box(x - BAR_WIDTH / 2, lower[net].bottom, x + BAR_WIDTH / 2, upper[net].top))

    # tap across the row
    tap_width = right - left
    if pmos:
        tap = canvas.place("ntap1", left, tap_y, w=tap_width, l=1.0)
    else:
        tap = canvas.place("ptap1", left, tap_y, w=tap_width, l=0.78)
    tap_metal = max(tap.boxes("Metal1"), key=lambda b: b.width * b.height)
    if pmos:
        canvas.rect("NWell", Box(left - 0.31, -0.31, right + 0.31, tap.bbox().top))

    bottom = min(box.bottom for box in bars.values())
    outline = Box(min(link_x - BAR_WIDTH / 2, left - 0.31), bottom, right + 0.31, tap.bbox().top)
    return FingerRow(bars=bars, tap=tap_metal, outline=outline)


def centroid_row(canvas: Canvas, device: Mosfet, couples: dict[str, int], drains: dict[str, str],
                 gates: dict[str, str], pitch: float = BAR_PITCH) -> FingerRow:
    """Devices of one size split into couples, two fingers about a shared
    drain, in a common-centroid row with a source on S between couples. A
    dummy finger at each end has its gate on B and both diffusions on S."""
    strips, gate_nets = ["S", "S"], ["B"]
    for name in centroid_order(couples):
        strips += [drains[name], "S"]
        gate_nets += [gates[name], gates[name]]
    strips.append("S")
    gate_nets.append("B")
    return finger_row(canvas, device.model, device.width, device.length, gate_nets, strips, tie_net="B",
                      pitch=pitch)

