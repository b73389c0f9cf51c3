"""Wiring between placed cells: via stacks, and channels of Metal4 tracks
fed by vertical Metal3 stubs from the pins below and above them.

Runs inside `klayout -zz`. Cells that are routed this way keep Metal3 and
above free over their devices, so a stub may cross any of them.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from rims.views.gds import Box, Canvas, snap

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
CUT_UM = 0.19
CUT_PITCH_UM = 0.41
ARRAY_PITCH_UM = 0.5
STUB_UM = 0.3
WIDE_STUB_UM = 1.0
TRACK_UM = 0.5
TRACK_GAP_UM = 0.5
STUB_GAP_UM = 0.3


def cut_array(canvas: Canvas, lower: str, area: Box) -> int:
    """Cuts from one metal to the next, at the least pitch, inside an area
    that both metals cover with their enclosure to spare. Returns the count."""
    if area.width < CUT_UM - 1e-9 or area.height < CUT_UM - 1e-9:
        raise ValueError(f"no {CUTS[lower]} fits in {area}")
    columns = int((area.width - CUT_UM) / CUT_PITCH_UM + 1e-9) + 1
    rows = int((area.height - CUT_UM) / CUT_PITCH_UM + 1e-9) + 1

    # An array of more than three cuts both ways needs wider space in one direction (Vn.b1).
    pitch = CUT_PITCH_UM
    if columns > 3 and rows > 3:
        pitch = ARRAY_PITCH_UM
        rows = int((area.height - CUT_UM) / pitch + 1e-9) + 1
    x0 = area.centre[0] - (columns - 1) * CUT_PITCH_UM / 2
    y0 = area.centre[1] - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * CUT_PITCH_UM), snap(y0 + row * pitch)
            canvas.rect(CUTS[lower], Box(x - CUT_UM / 2, y - CUT_UM / 2, x + CUT_UM / 2, y + CUT_UM / 2))
    return columns * rows


def via_stack(canvas: Canvas, x: float, y: float, bottom: str, top: str, columns: int = 1, rows: int = 1,
              top_cuts: int = 1) -> None:
    """The kit's via stack from one metal to another, centred on (x, y)."""
    if METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"a via stack goes up, not from {bottom} to {top}")
    canvas.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                 vt1_columns=top_cuts, vt1_rows=top_cuts)


def wire(canvas: Canvas, layer: str, x0: float, y0: float, x1: float, y1: float, width: float) -> Box:
    """A straight wire between two points, its ends half a width past them."""
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        return canvas.rect(layer, Box(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half))
    if abs(y0 - y1) < 1e-9:
        return canvas.rect(layer, Box(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
    raise ValueError(f"a wire runs along x or y, not from ({x0}, {y0}) to ({x1}, {y1})")


@dataclass
class Stub:
    """A pin's way to its track. A wide stub carries a switch's current: it
    starts from a collector, a strip of Metal3 (and Metal2 under it) laid
    over the pin's bar with a cut at every pitch, and it lands on its track
    with an array of cuts."""

    net: str
    x: float
    y: float
    layer: str
    up: bool
    width: float = STUB_UM
    collector: Box | None = None


@dataclass
class Channels:
    """Two channels of Metal4 tracks, one above a row of cells and one below.

    Each pin is reached by a via stack up to Metal3 and a Metal3 stub
    straight up or down to its net's track. A net with pins on both sides
    has a track in each channel, joined by a Metal3 riser beside the row.
    """

    canvas: Canvas
    stubs: list[Stub] = field(default_factory=list)
    reach: dict[str, tuple[float, float]] = field(default_factory=dict)
    widths: dict[str, float] = field(default_factory=dict)

    def add(self, net: str, x: float, y: float, layer: str, up: bool, width: float = STUB_UM,
            collector: Box | None = None) -> None:
        new = Stub(net, snap(x), snap(y), layer, up, width, collector)
        for other in self.stubs:
            if abs(other.x - x) >= (other.width + width) / 2 + STUB_GAP_UM - 1e-9:
                continue
            lower, upper = (other, new) if other.up < up else (new, other)
            if other.up == up or lower.y + 0.5 > upper.y:
                raise ValueError(f"stub of {net} at ({x:.3f}, {y:.3f}) is too close to the stub of {other.net}")
        self.stubs.append(new)

    def extend(self, net: str, left: float, right: float) -> None:
        """Makes a net's tracks reach at least from left to right."""
        low, high = self.reach.get(net, (left, right))
        self.reach[net] = (min(low, left), max(high, right))

    def width(self, net: str) -> float:
        return self.widths.get(net, TRACK_UM)

    def draw(self, upper: float, lower: float, order: list[str], riser_x: float) -> dict[str, dict[str, Box]]:
        """Draws the stubs and tracks. The upper channel's first track starts
        at y = upper and the others lie above it; the lower channel's first
        ends at y = lower and the others lie below. Returns each net's
        tracks by side."""
        canvas = self.canvas
        sides = {"upper": [s for s in self.stubs if s.up], "lower": [s for s in self.stubs if not s.up]}
        tracks: dict[str, dict[str, Box]] = {}
        unknown = {s.net for s in self.stubs} - set(order)
        if unknown:
            raise ValueError(f"nets without a place in the track order: {', '.join(sorted(unknown))}")

        for side, stubs in sides.items():
            nets = [net for net in order if any(s.net == net for s in stubs)]
            edge = upper if side == "upper" else lower
            for net in nets:
                width = self.width(net)
                y = edge + width / 2 if side == "upper" else edge - width / 2
                edge = y + width / 2 + TRACK_GAP_UM if side == "upper" else y - width / 2 - TRACK_GAP_UM
                xs = [s.x for s in stubs if s.net == net]
                left, right = min(xs), max(xs)
                if net in self.reach:
                    left, right = min(left, self.reach[net][0]), max(right, self.reach[net][1])
                track = wire(canvas, "Metal4", left, y, right, y, width)
                tracks.setdefault(net, {})[side] = track
                for stub in (s for s in stubs if s.net == net):
                    self._stub(stub, track)

        # risers for nets on both sides
        both = [net for net in order if len(tracks.get(net, {})) == 2]
        x = riser_x
        for net in both:
            low, high = tracks[net]["lower"], tracks[net]["upper"]
            width = max(STUB_UM, min(self.width(net), WIDE_STUB_UM))
            x += width / 2
            wire(canvas, "Metal4", low.right - low.height / 2, low.centre[1], x, low.centre[1], low.height)
            wire(canvas, "Metal4", high.right - high.height / 2, high.centre[1], x, high.centre[1], high.height)
            canvas.rect("Metal3", Box(x - width / 2, low.bottom, x + width / 2, high.top))
            for track in (low, high):
                cut_array(canvas, "Metal3", Box(x - width / 2 + 0.05, track.bottom + 0.05, x + width / 2 - 0.05,
                                                track.top - 0.05))
            tracks[net]["lower"] = Box(low.left, low.bottom, max(low.right, x + low.height / 2), low.top)
            tracks[net]["upper"] = Box(high.left, high.bottom, max(high.right, x + high.height / 2), high.top)
            x += width / 2 + STUB_GAP_UM + 0.3
        return tracks

    def _stub(self, stub: Stub, track: Box) -> None:
        canvas = self.canvas
        half = stub.width / 2
        y = track.centre[1]
        if stub.collector is None:
            if stub.layer != "Metal3":
                via_stack(canvas, stub.x, stub.y, stub.layer, "Metal3")
            if stub.layer == "Metal1":
                # a flat Metal2 landing keeps the 0.144 um2 minimum area and clears bars above and below
                canvas.rect("Metal2", Box(stub.x - 0.31, stub.y - 0.12, stub.x + 0.31, stub.y + 0.12))
            wire(canvas, "Metal3", stub.x, stub.y, stub.x, y, stub.width)
        else:
            bar = stub.collector
            inner = Box(bar.left + 0.05, bar.bottom + 0.055, bar.right - 0.05, bar.top - 0.055)
            if stub.layer == "Metal1":
                canvas.rect("Metal2", bar)
                cut_array(canvas, "Metal1", inner)
            canvas.rect("Metal3", bar)
            cut_array(canvas, "Metal2", inner)
            end = bar.top if stub.up else bar.bottom
            canvas.rect("Metal3", Box(stub.x - half, min(end, y), stub.x + half, max(end, y)))
        cut_array(canvas, "Metal3", Box(stub.x - half + 0.05, track.bottom + 0.05, stub.x + half - 0.05,
                                        track.top - 0.05))
        canvas.rect("Metal3", Box(stub.x - half, track.bottom, stub.x + half, track.top))
