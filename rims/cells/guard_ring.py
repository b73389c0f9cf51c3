"""Guard ring: a p+ substrate ring to VSS inside an n-well ring to VDD."""

from __future__ import annotations

from dataclasses import dataclass

from rims.cell import Cell, Pin
from rims.params import size_um

WELL_MARGIN_UM = 0.24


@dataclass(frozen=True)
class GuardRingParameters:
    inner_width: float = 10.0
    inner_height: float = 10.0
    p_ring_width: float = 0.6
    n_ring_width: float = 1.2
    ring_spacing: float = 0.6

    def __post_init__(self) -> None:
        size_um("guard_ring", "inner_width", self.inner_width, 1.0, 1000.0)
        size_um("guard_ring", "inner_height", self.inner_height, 1.0, 1000.0)
        size_um("guard_ring", "p_ring_width", self.p_ring_width, 0.31, 20.0)
        size_um("guard_ring", "n_ring_width", self.n_ring_width, 0.31 + 2 * WELL_MARGIN_UM, 20.0)
        size_um("guard_ring", "ring_spacing", self.ring_spacing, 2 * WELL_MARGIN_UM + 0.1, 20.0)

    @property
    def outer_width(self) -> float:
        return self.inner_width + 2 * (self.p_ring_width + self.ring_spacing + self.n_ring_width - WELL_MARGIN_UM)


class GuardRing(Cell):
    """The inner box is left empty for the cell that the ring protects."""

    name = "guard_ring"
    pins = (Pin("VDD"), Pin("VSS"))
    Parameters = GuardRingParameters

    def devices(self) -> list[str]:
        return []

    def draw(self, canvas) -> None:
        from rims.views.drawing import tap_ring
        from rims.views.gds import Box

        p = self.parameters
        inner = Box(0.0, 0.0, p.inner_width, p.inner_height)
        canvas.expect_guard_ring("p+ ring", "p", "VSS", inner)
        canvas.expect_guard_ring("n-well ring", "n", "VDD", inner.grown(p.p_ring_width + p.ring_spacing))

        p_outer = tap_ring(canvas, inner, p.p_ring_width, "p")
        n_inner = p_outer.grown(p.ring_spacing)
        n_outer = tap_ring(canvas, n_inner, p.n_ring_width, "n")

        canvas.pin("VSS", "Metal1", Box(inner.left, p_outer.bottom, inner.left + 1.0, inner.bottom))
        canvas.pin("VDD", "Metal1", Box(n_inner.left, n_outer.bottom, n_inner.left + 1.0, n_inner.bottom))
