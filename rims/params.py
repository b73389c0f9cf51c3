"""Device and block parameters.

Every parameter set is a frozen dataclass that checks its values when it is
built, so a bad size is refused before any view is written. Lengths are in
micrometres and capacitances in picofarads.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

GRID_UM = 0.005
"""Manufacturing grid of SG13G2. Sizes off this grid draw broken devices."""


class ParameterError(ValueError):
    """A parameter value outside its range, of the wrong type, or unknown."""


def _real(owner: str, name: str, value: object, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{owner}: {name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ParameterError(f"{owner}: {name} must be finite, got {value!r}")
    if not low <= number <= high:
        raise ParameterError(f"{owner}: {name} = {number:g} is outside {low:g} to {high:g}")
    return number


def _on_grid(owner: str, name: str, value: float) -> None:
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{owner}: {name} = {value:g} um is off the {GRID_UM} um grid")


def _whole(owner: str, name: str, value: object, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{owner}: {name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{owner}: {name} = {value} is outside {low} to {high}")
    return value


def size_um(owner: str, name: str, value: object, low: float, high: float) -> None:
    """Checks a length in micrometres: a number, inside its range, on the grid."""
    _on_grid(owner, name, _real(owner, name, value, low, high))


MOSFET_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)


@dataclass(frozen=True)
class Mosfet:
    """A thin-oxide MOS device, sized per finger as the kit's PCell is."""

    model: str
    width: float
    length: float
    fingers: int = 1

    WIDTH_UM = (0.15, 10.0)
    LENGTH_UM = (0.13, 10.0)
    FINGERS = (1, 100)

    def __post_init__(self) -> None:
        if self.model not in MOSFET_MODELS:
            raise ParameterError(f"unknown MOS device {self.model!r}, expected one of {MOSFET_MODELS}")
        size_um(self.model, "width", self.width, *self.WIDTH_UM)
        size_um(self.model, "length", self.length, *self.LENGTH_UM)
        _whole(self.model, "fingers", self.fingers, *self.FINGERS)

    @property
    def total_width(self) -> float:
        return round(self.width * self.fingers, 6)

    @property
    def is_pmos(self) -> bool:
        return self.model == "sg13_lv_pmos"


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor between Metal5 and TopMetal1."""

    width: float
    length: float
    model: str = "cap_cmim"

    SIDE_UM = (1.14, 1000.0)
    AREA_PF_PER_UM2 = 1.5e-3
    PERIMETER_PF_PER_UM = 40e-6
    MAX_PF = 8.0

    def __post_init__(self) -> None:
        if self.model not in CAPACITOR_MODELS:
            raise ParameterError(f"unknown capacitor {self.model!r}, expected one of {CAPACITOR_MODELS}")
        size_um(self.model, "width", self.width, *self.SIDE_UM)
        size_um(self.model, "length", self.length, *self.SIDE_UM)
        if self.capacitance_pf > self.MAX_PF:
            raise ParameterError(
                f"{self.model}: {self.capacitance_pf:.3f} pF is over the {self.MAX_PF:g} pF allowed per device")

    @property
    def capacitance_pf(self) -> float:
        area = self.width * self.length
        perimeter = 2 * (self.width + self.length)
        return self.AREA_PF_PER_UM2 * area + self.PERIMETER_PF_PER_UM * perimeter


@dataclass(frozen=True)
class Resistor:
    """A polysilicon resistor, rppd or rhigh, of one straight segment."""

    model: str
    width: float
    length: float

    WIDTH_UM = {"rppd": (0.5, 1000.0), "rhigh": (0.5, 1000.0)}
    LENGTH_UM = {"rppd": (0.5, 1000.0), "rhigh": (0.96, 1000.0)}
    SHEET_OHM = {"rppd": 260.0, "rhigh": 1360.0}

    def __post_init__(self) -> None:
        if self.model not in RESISTOR_MODELS:
            raise ParameterError(f"unknown resistor {self.model!r}, expected one of {RESISTOR_MODELS}")
        size_um(self.model, "width", self.width, *self.WIDTH_UM[self.model])
        size_um(self.model, "length", self.length, *self.LENGTH_UM[self.model])

    @property
    def nominal_ohm(self) -> float:
        return self.SHEET_OHM[self.model] * self.length / self.width


def device(model: str, **sizes: object) -> Mosfet | Capacitor | Resistor:
    """Builds the parameter set of a kit device from its model name."""
    kinds = {name: Mosfet for name in MOSFET_MODELS}
    kinds.update({name: Resistor for name in RESISTOR_MODELS})
    kinds.update({name: Capacitor for name in CAPACITOR_MODELS})
    if model not in kinds:
        raise ParameterError(f"unknown device {model!r}")
    try:
        return kinds[model](model=model, **sizes)
    except TypeError as error:
        raise ParameterError(f"{model}: {error}") from None
