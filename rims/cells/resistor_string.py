"""Resistor string: the rppd divider on VBUS that the regulation loop and the
supply monitor share, built of equal unit segments so that its tap ratios
depend on matching and not on absolute sheet resistance. The clock rail
regulator draws its rhigh networks and series resistors with it too."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from rims.cell import Cell, Pin
from rims.params import ParameterError, Resistor
from rims.views import spice

OWNER = "resistor_string"
RATIO_TOLERANCE = 0.005
MAX_TAPS = 8
UNITS = (2, 2000)
ROWS = (1, 20)
BOTTOMS = ("VSS", "BOTTOM")

# The kit's subcircuits widen each strip by the growth before the sheet sees it, and each contacted
# end adds the end resistance in ohm um over the drawn width. For rhigh the model card's xw takes
# 0.04 um off once more, so its growth counts both.
WIDTH_GROWTH_UM = {"rppd": 0.006, "rhigh": -0.08}
END_OHM_UM = {"rppd": 35.0, "rhigh": 80.0}

# Strips this close share their implants and EXTBlock, which leave notches under 0.31 um further
# apart. The nSD and pSD of rhigh lie where the pSD of rppd does, so both take the same space.
STRIP_SPACE_UM = {"rppd": 0.36, "rhigh": 0.36}
CHANNEL_UM = 0.8
RING_MARGIN_UM = 1.0
RING_UM = 0.78
WIRE_UM = 0.3
PIN_UM = 0.8


def _default_unit() -> Resistor:
    return Resistor("rppd", width=1.0, length=10.0)


def segment_ohm(model: str, width: float, length: float) -> float:
    """One rppd or rhigh segment after the kit's model, width and length in um: sheet over the
    effective width, and two contacted ends."""
    return Resistor.SHEET_OHM[model] * length / (width + WIDTH_GROWTH_UM[model]) + 2 * END_OHM_UM[model] / width


def _refuse(message: str) -> None:
    raise ParameterError(f"{OWNER}: {message}")


def _whole(name: str, value: object, low: int, high: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        _refuse(f"{name} must be a whole number from {low} to {high}, got {value!r}")


def _worst_error(ratios: tuple[float, ...], units: int) -> float:
    """Largest relative error of the ratios when each is rounded to a segment boundary."""
    worst = 0.0
    for ratio in ratios:
        below = round(ratio * units)
        if not 0 < below < units:
            return math.inf
        worst = max(worst, abs(below / units - ratio) / ratio)
    return worst


def fewest_units(ratios: tuple[float, ...], tolerance: float = RATIO_TOLERANCE, limit: int = UNITS[1]) -> int | None:
    """The smallest count of unit segments on whose boundaries every ratio lands within tolerance."""
    for units in range(UNITS[0], limit + 1):
        if _worst_error(ratios, units) <= tolerance:
            return units
    return None


@dataclass(frozen=True)
class Serpentine:
    """Where each unit segment of the string sits in the array.

    Segment 0 is at the VSS end, in row 0, and the string runs left to right
    in even rows and right to left in odd ones. Each segment enters at the
    bottom of its strip when its place in the row is even. Columns 1 to
    columns hold segments; columns 0 and columns + 1 hold the end dummies,
    and places past the last segment in the last row hold fillers.
    """

    units: int
    rows: int

    @property
    def columns(self) -> int:
        # an odd row length ends each row at the top, right under the next row's first strip
        count = math.ceil(self.units / self.rows)
        return count if count % 2 else count + 1

    def place(self, segment: int) -> tuple[int, int]:
        row, index = divmod(segment, self.columns)
        column = 1 + index if row % 2 == 0 else self.columns - index
        return row, column

    def enters_at_bottom(self, segment: int) -> bool:
        return segment % self.columns % 2 == 0

    def dummies(self, row: int) -> list[int]:
        """Columns of the row that hold a dummy strip, end dummies and fillers."""
        used = {self.place(segment)[1] for segment in range(row * self.columns,
                                                            min(self.units, (row + 1) * self.columns))}
        return [column for column in range(self.columns + 2) if column not in used]

    def is_turn(self, boundary: int) -> bool:
        """True where the boundary joins the last segment of one row to the first of the next."""
        return boundary % self.columns == 0

    def gap(self, boundary: int) -> tuple[int, int]:
        """Row and left column of the gap that a boundary's link spans, for a boundary within a row."""
        row, first = self.place(boundary - 1)
        return row, min(first, self.place(boundary)[1])


@dataclass(frozen=True)
class ResistorStringParameters:
    """Tap ratios are tap voltage over TOP voltage, highest first. Each is
    realised as a whole count of unit segments below the tap. A string
    without taps is a plain resistor from TOP to VSS.

    The unit is an rppd or an rhigh segment. The bottom end of the string
    goes to VSS, or with bottom set to BOTTOM to a pin of its own, so that
    the string can sit between two signal nets. Bulk, dummies and the
    substrate ring stay on VSS either way.

    The default count is 375 units of 1 um by 10 um, about 1 MOhm in all.
    Fewer units would do for the 0.5% rounding limit, the fewest being 214,
    but then the regulation tap lands 0.47% high, which is 14 mV at a 3.0 V
    VBUS against the 9 mV that the regulation budget gives the divider. At
    375 units the 0.200 and 0.056 taps are exact.
    """

    ratios: tuple[float, ...] = (0.300, 0.200, 0.107, 0.056)
    unit: Resistor = field(default_factory=_default_unit)
    units: int = 375
    rows: int = 5
    bottom: str = "VSS"

    def __post_init__(self) -> None:
        if not isinstance(self.ratios, tuple) or not len(self.ratios) <= MAX_TAPS:
            _refuse(f"ratios must be a tuple of up to {MAX_TAPS} numbers, got {self.ratios!r}")
        for ratio in self.ratios:
            if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not 0.0 < ratio < 1.0:
                _refuse(f"a tap ratio must be a number strictly between 0 and 1, got {ratio!r}")
        for upper, lower in zip(self.ratios, self.ratios[1:]):
            if not upper > lower:
                _refuse(f"tap ratios must fall strictly from TAP1 on, got {upper:g} before {lower:g}")
        if not isinstance(self.unit, Resistor) or self.unit.model not in STRIP_SPACE_UM:
            _refuse(f"unit must be an rppd or rhigh Resistor, got {self.unit!r}")
        _whole("units", self.units, *UNITS)
        _whole("rows", self.rows, ROWS[0], min(ROWS[1], self.units))
        if not isinstance(self.bottom, str) or self.bottom not in BOTTOMS:
            _refuse(f"bottom must be one of {', '.join(BOTTOMS)}, got {self.bottom!r}")

        # taps on boundaries
        for ratio, below in zip(self.ratios, self.tap_units):
            error = abs(below / self.units - ratio) / ratio if 0 < below < self.units else math.inf
            if error > RATIO_TOLERANCE:
                fewest = fewest_units(self.ratios)
                hint = f"; {fewest} units would do" if fewest else ""
                _refuse(f"ratio {ratio:g} lands {below} of {self.units} units from {self.bottom}, "
                        f"{error:.3%} off, over {RATIO_TOLERANCE:.3%}{hint}")
        if len(set(self.tap_units)) != len(self.tap_units):
            _refuse(f"two taps fall on one segment boundary of {self.units} units: {self.tap_units}")

        # array shape
        plan = self.serpentine
        if plan.rows * plan.columns - self.units >= plan.columns:
            _refuse(f"{self.units} units fill fewer than {self.rows} rows of {plan.columns}")
        self._exits()

    @property
    def tap_units(self) -> tuple[int, ...]:
        """Unit segments between the bottom end and each tap."""
        return tuple(round(ratio * self.units) for ratio in self.ratios)

    @property
    def realised_ratios(self) -> tuple[float, ...]:
        return tuple(below / self.units for below in self.tap_units)

    @property
    def unit_ohm(self) -> float:
        """One segment after the kit's model: sheet over the effective width, and two contacted ends."""
        return segment_ohm(self.unit.model, self.unit.width, self.unit.length)

    @property
    def total_ohm(self) -> float:
        return self.units * self.unit_ohm

    @property
    def serpentine(self) -> Serpentine:
        return Serpentine(self.units, self.rows)

    @property
    def tap_exits(self) -> tuple[str, ...]:
        return self._exits()

    def _exits(self) -> tuple[str, ...]:
        """The side of the array to which each tap's Metal2 wire runs.

        A tap inside a row leaves through the gap that its link spans, down
        or up. Where two taps share a gap, the lower one leaves down and the
        upper one up. A tap at a row turn leaves sideways. A free bottom
        leaves down from the first segment, so no tap may leave down through
        the gap beside it.
        """
        plan = self.serpentine
        exits: dict[int, str] = {}
        by_gap: dict[int, list[tuple[int, int]]] = {}
        for index, boundary in enumerate(self.tap_units):
            if plan.is_turn(boundary):
                row = boundary // plan.columns - 1
                exits[index] = "right" if row % 2 == 0 else "left"
                continue
            row, column = plan.gap(boundary)
            by_gap.setdefault(column, []).append((row, index))
        for column, taps in by_gap.items():
            if len(taps) > 2:
                _refuse(f"taps {', '.join(f'TAP{index + 1}' for _, index in taps)} share the gap after "
                        f"column {column} and cannot all leave the array; change rows or units")
            taps.sort()
            if len(taps) == 1:
                row, index = taps[0]
                exits[index] = "down" if row < self.rows / 2 else "up"
            else:
                exits[taps[0][1]], exits[taps[1][1]] = "down", "up"
            if self.bottom != "VSS" and column == plan.place(0)[1]:
                for _, index in taps:
                    if exits[index] == "down":
                        _refuse(f"TAP{index + 1} would leave down beside the {self.bottom} wire; change rows or units")
        return tuple(exits[index] for index in range(len(self.tap_units)))


class ResistorString(Cell):
    """TOP is the rail, and VSS the bulk of every segment and the substrate
    ring. The bottom of the string is VSS or the pin BOTTOM. Dummy strips
    have both ends on VSS."""

    name = "resistor_string"
    pins = (Pin("TOP"), Pin("TAP1", "out"), Pin("TAP2", "out"), Pin("TAP3", "out"), Pin("TAP4", "out"), Pin("VSS"))
    Parameters = ResistorStringParameters

    def __init__(self, parameters: ResistorStringParameters | None = None, name: str | None = None):
        super().__init__(parameters, name)
        taps = tuple(Pin(f"TAP{index + 1}", "out") for index in range(len(self.parameters.ratios)))
        bottom = (Pin(self.parameters.bottom),) if self.parameters.bottom != "VSS" else ()
        self.pins = (Pin("TOP"), *taps, *bottom, Pin("VSS"))

    def boundary_nets(self) -> list[str]:
        """The net at each segment boundary, from the bottom end (0) to TOP (units)."""
        p = self.parameters
        nets = [f"n{boundary}" for boundary in range(p.units + 1)]
        nets[0], nets[-1] = p.bottom, "TOP"
        for index, boundary in enumerate(p.tap_units):
            nets[boundary] = f"TAP{index + 1}"
        return nets

    def dummy_count(self) -> int:
        plan = self.parameters.serpentine
        return sum(len(plan.dummies(row)) for row in range(plan.rows))

    def devices(self) -> list[str]:
        p = self.parameters
        nets = self.boundary_nets()
        lines = [spice.resistor(f"R{segment + 1}", nets[segment + 1], nets[segment], "VSS", p.unit)
                 for segment in range(p.units)]
        lines += [spice.resistor(f"RD{index + 1}", "VSS", "VSS", "VSS", p.unit)
                  for index in range(self.dummy_count())]
        return lines

    def draw(self, canvas) -> None:
        from rims.views.gds import Box, snap

        p = self.parameters
        plan = p.serpentine
        model, width, length = p.unit.model, p.unit.width, p.unit.length
        pitch = snap(width + STRIP_SPACE_UM[model])

        # strips
        first = canvas.place(model, 0.0, 0.0, w=width, l=length, b=0, ps=0.18)
        heads = first.boxes("Metal1")
        if len(heads) != 2:
            raise RuntimeError(f"the {model} PCell drew {len(heads)} Metal1 heads, expected 2")
        bottom_head, top_head = sorted(heads, key=lambda box: box.bottom)
        row_pitch = snap(top_head.top - bottom_head.bottom + CHANNEL_UM)

        def origin(row: int, column: int) -> tuple[float, float]:
            return column * pitch, row * row_pitch

        def head(row: int, column: int, top: bool) -> Box:
            x, y = origin(row, column)
            box = top_head if top else bottom_head
            return Box(box.left + x, box.bottom + y, box.right + x, box.top + y)

        for row in range(plan.rows):
            for column in range(plan.columns + 2):
                if (row, column) != (0, 0):
                    canvas.place(model, *origin(row, column), w=width, l=length, b=0, ps=0.18)

        # substrate ring
        last_row = plan.rows - 1
        inner = Box(head(0, 0, False).left - RING_MARGIN_UM, head(0, 0, False).bottom - RING_MARGIN_UM,
                    head(last_row, plan.columns + 1, True).right + RING_MARGIN_UM,
                    head(last_row, plan.columns + 1, True).top + RING_MARGIN_UM)
        # whole 10 nm sides keep the tie PCell's contacts on the grid
        inner = Box(inner.left, inner.bottom, inner.left + math.ceil(round(inner.width / 0.01, 6)) * 0.01,
                    inner.bottom + math.ceil(round(inner.height / 0.01, 6)) * 0.01)
        canvas.expect_guard_ring("substrate ring", "p", "VSS", inner)
        ring = self._ring(canvas, inner)

        # links between segments
        for segment in range(p.units - 1):
            row, column = plan.place(segment)
            next_row, next_column = plan.place(segment + 1)
            at_top = plan.enters_at_bottom(segment)
            if row == next_row:
                one, two = head(row, column, at_top), head(row, next_column, at_top)
                canvas.rect("Metal1", Box(min(one.left, two.left), one.bottom, max(one.right, two.right), one.top))
            else:
                one, two = head(row, column, True), head(next_row, column, False)
                canvas.rect("Metal1", Box(one.left, one.bottom, one.right, two.top))

        # dummies to the ring
        for row in range(plan.rows):
            columns = plan.dummies(row)
            for group in (_run(columns, 0), _run(columns[::-1], plan.columns + 1)):
                for top in (False, True):
                    near, far = head(row, min(group), top), head(row, max(group), top)
                    left = ring.left + RING_UM / 2 if 0 in group else near.left
                    right = ring.right - RING_UM / 2 if 0 not in group else far.right
                    canvas.rect("Metal1", Box(left, near.bottom, right, near.top))

        # bottom of the string to the ring
        row, column = plan.place(0)
        start = head(row, column, False)
        if p.bottom == "VSS":
            canvas.rect("Metal1", Box(start.left, ring.bottom + RING_UM / 2, start.right, start.top))

        # pins
        outside = ring.grown(0.2)
        reach = ring.grown(0.2 + PIN_UM)
        if p.bottom != "VSS":
            x, y = start.centre
            self._via(canvas, x, y)
            canvas.rect("Metal2", Box(x - WIRE_UM / 2, outside.bottom, x + WIRE_UM / 2, y + WIRE_UM / 2))
            canvas.pin(p.bottom, "Metal2", Box(x - WIRE_UM / 2, reach.bottom, x + WIRE_UM / 2, outside.bottom))

        row, column = plan.place(p.units - 1)
        end = head(row, column, plan.enters_at_bottom(p.units - 1))
        x, y = end.centre
        self._via(canvas, x, y)
        canvas.rect("Metal2", Box(x - WIRE_UM / 2, y - WIRE_UM / 2, x + WIRE_UM / 2, outside.top))
        canvas.pin("TOP", "Metal2", Box(x - WIRE_UM / 2, outside.top, x + WIRE_UM / 2, reach.top))

        for index, (boundary, side) in enumerate(zip(p.tap_units, p.tap_exits)):
            net = f"TAP{index + 1}"
            if plan.is_turn(boundary):
                row, column = plan.place(boundary - 1)
                x = head(row, column, True).centre[0]
                y = (head(row, column, True).top + head(row + 1, column, False).bottom) / 2
                self._via(canvas, x, y)
                if side == "right":
                    canvas.rect("Metal2", Box(x - WIRE_UM / 2, y - WIRE_UM / 2, outside.right, y + WIRE_UM / 2))
                    canvas.pin(net, "Metal2", Box(outside.right, y - WIRE_UM / 2, reach.right, y + WIRE_UM / 2))
                else:
                    canvas.rect("Metal2", Box(outside.left, y - WIRE_UM / 2, x + WIRE_UM / 2, y + WIRE_UM / 2))
                    canvas.pin(net, "Metal2", Box(reach.left, y - WIRE_UM / 2, outside.left, y + WIRE_UM / 2))
                continue
            row, column = plan.gap(boundary)
            link = head(row, column, plan.enters_at_bottom(boundary - 1))
            x, y = origin(row, column)[0] + width + (pitch - width) / 2, link.centre[1]
            self._via(canvas, x, y)
            if side == "down":
                canvas.rect("Metal2", Box(x - WIRE_UM / 2, outside.bottom, x + WIRE_UM / 2, y + WIRE_UM / 2))
                canvas.pin(net, "Metal2", Box(x - WIRE_UM / 2, reach.bottom, x + WIRE_UM / 2, outside.bottom))
            else:
                canvas.rect("Metal2", Box(x - WIRE_UM / 2, y - WIRE_UM / 2, x + WIRE_UM / 2, outside.top))
                canvas.pin(net, "Metal2", Box(x - WIRE_UM / 2, outside.top, x + WIRE_UM / 2, reach.top))

        canvas.pin("VSS", "Metal1", Box(ring.left + RING_UM, ring.bottom + 0.2, ring.left + RING_UM + 1.0,
                                        ring.bottom + RING_UM - 0.2))

    @staticmethod
    def _via(canvas, x: float, y: float) -> None:
        from rims.views.drawing import VIA1
        from rims.views.gds import Box

        half = VIA1 / 2
        canvas.rect("Via1", Box(x - half, y - half, x + half, y + half))
        canvas.rect("Metal2", Box(x - WIRE_UM / 2, y - WIRE_UM / 2, x + WIRE_UM / 2, y + WIRE_UM / 2))

    @staticmethod
    def _ring(canvas, inner):
        """Four ptap1 bars that abut at the corners, their Metal1 joined. Returns the outer box."""
        from rims.views.gds import Box

        outer = inner.grown(RING_UM)
        canvas.place("ptap1", outer.left, outer.bottom, w=outer.width, l=RING_UM)
        canvas.place("ptap1", outer.left, inner.top, w=outer.width, l=RING_UM)
        canvas.place("ptap1", outer.left, inner.bottom, w=RING_UM, l=inner.height)
        canvas.place("ptap1", inner.right, inner.bottom, w=RING_UM, l=inner.height)
        # corners, where the side bars' Metal1 stops short of the end bars'
        for x in (outer.left + 0.14, inner.right + 0.14):
            canvas.rect("Metal1", Box(x, outer.bottom + 0.09, x + RING_UM - 0.28, inner.bottom + 0.3))
            canvas.rect("Metal1", Box(x, inner.top - 0.3, x + RING_UM - 0.28, outer.top - 0.09))
        return outer


def _run(columns: list[int], start: int) -> list[int]:
    """The columns that follow on from start without a break."""
    run = [start]
    for column in columns[1:]:
        if abs(column - run[-1]) != 1:
            break
        run.append(column)
    return run
