"""Shielded clock route: a straight clock wire between two VSS shield wires, over a VSS plane."""

from __future__ import annotations

from dataclasses import dataclass

from rims.cell import Cell, Pin
from rims.params import ParameterError, size_um

ROUTE_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
PLANE_LAYERS = {"Metal2": "Metal1", "Metal3": "Metal2", "Metal4": "Metal3", "Metal5": "Metal4"}
VIA_LAYERS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}

# Metal2 to Metal5 rules of the kit's deck (Mn.a, Mn.b, Mn.e)
MIN_WIDTH_UM = 0.20
MIN_SPACE_UM = 0.21
WIDE_LINE_UM = 0.39
WIDE_RUN_UM = 1.0
WIDE_SPACE_UM = 0.24

VIA_UM = 0.19
VIA_END_UM = 0.1
TIE_PITCH_UM = 1.0
PIN_LENGTH_UM = 1.0
PLANE_MARGIN_UM = 0.1


def required_spacing(clock_width: float, shield_width: float, length: float) -> float:
    """Least shield spacing that rule Mn.e asks beside these two wires.

    A line of exactly 0.39 um counts as wide here, one step stricter than the
    deck. The deck misses Mn.e where both facing wires are wide: a 0.235 um
    gap between a 1.0 um clock and 0.4 um shields ran clean, so the rule is
    applied as written and not as the deck checks it. The 0.6 um spacing of
    lines wider than 10 um (Mn.f) never applies, because the widths stay
    below it.
    """
    if max(clock_width, shield_width) >= WIDE_LINE_UM and length > WIDE_RUN_UM:
        return WIDE_SPACE_UM
    return MIN_SPACE_UM


@dataclass(frozen=True)
class ClockRouteParameters:
    length: float = 100.0
    layer: str = "Metal3"
    clock_width: float = 1.0
    shield_width: float = 0.4
    shield_spacing: float = 0.24

    LENGTH_UM = (2.0, 2000.0)
    CLOCK_WIDTH_UM = (MIN_WIDTH_UM, 8.0)
    SHIELD_WIDTH_UM = (MIN_WIDTH_UM, 5.0)
    SPACING_UM = (MIN_SPACE_UM, 5.0)

    def __post_init__(self) -> None:
        if not isinstance(self.layer, str) or self.layer not in ROUTE_LAYERS:
            raise ParameterError(f"clock_route: layer must be one of {ROUTE_LAYERS}, got {self.layer!r}")
        size_um("clock_route", "length", self.length, *self.LENGTH_UM)
        size_um("clock_route", "clock_width", self.clock_width, *self.CLOCK_WIDTH_UM)
        size_um("clock_route", "shield_width", self.shield_width, *self.SHIELD_WIDTH_UM)
        size_um("clock_route", "shield_spacing", self.shield_spacing, *self.SPACING_UM)
        least = required_spacing(self.clock_width, self.shield_width, self.length)
        if self.shield_spacing < least - 1e-9:
            raise ParameterError(
                f"clock_route: shield_spacing = {self.shield_spacing:g} um is under the {least:g} um that "
                f"the kit's rules ask beside a {max(self.clock_width, self.shield_width):g} um wire")

    @property
    def plane_layer(self) -> str:
        return PLANE_LAYERS[self.layer]

    @property
    def height(self) -> float:
        """Height of the route layer's wires, shields included."""
        return round(self.clock_width + 2 * (self.shield_width + self.shield_spacing), 6)


class ClockRoute(Cell):
    """The route runs along x from 0 to its length, and the lower shield
    starts at y = 0. The plane reaches 0.1 um past both shields, because a
    Via1 needs 0.01 um of Metal1 around it where a Metal2 route sits on a
    Metal1 plane and its shield is only 0.2 um wide."""

    name = "clock_route"
    pins = (Pin("CK"), Pin("VSS"))
    Parameters = ClockRouteParameters

    def devices(self) -> list[str]:
        return []

    def draw(self, canvas) -> None:
        from rims.views.gds import Box, snap

        p = self.parameters
        canvas.expect_clock_shield("CK", p.layer, "VSS",
                                   around=Box(0.0, -PLANE_MARGIN_UM, p.length, p.height + PLANE_MARGIN_UM))

        # wires on the route layer
        lower = Box(0.0, 0.0, p.length, p.shield_width)
        clock_bottom = p.shield_width + p.shield_spacing
        clock = Box(0.0, clock_bottom, p.length, clock_bottom + p.clock_width)
        upper = Box(0.0, p.height - p.shield_width, p.length, p.height)
        for wire in (lower, clock, upper):
            canvas.rect(p.layer, wire)

        # plane below
        canvas.rect(p.plane_layer, Box(0.0, -PLANE_MARGIN_UM, p.length, p.height + PLANE_MARGIN_UM))

        # shields tied to the plane
        # Via centres are snapped before the cut is drawn, so that every cut keeps its 0.19 um.
        span = p.length - 2 * VIA_END_UM - VIA_UM
        count = int(span / TIE_PITCH_UM + 1e-9) + 1
        first = (p.length - (count - 1) * TIE_PITCH_UM) / 2
        for shield in (lower, upper):
            y = snap(shield.centre[1])
            for index in range(count):
                x = snap(first + index * TIE_PITCH_UM)
                canvas.rect(VIA_LAYERS[p.layer], Box(x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2))

        # pins
        canvas.pin("CK", p.layer, Box(0.0, clock.bottom, PIN_LENGTH_UM, clock.top))
        canvas.pin("CK", p.layer, Box(p.length - PIN_LENGTH_UM, clock.bottom, p.length, clock.top))
        canvas.pin("VSS", p.layer, Box(0.0, lower.bottom, PIN_LENGTH_UM, lower.top))
