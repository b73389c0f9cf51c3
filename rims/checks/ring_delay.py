"""Hand check of the ring oscillator's frequency.

The thesis "Design of Charge Pump Circuit in Low-Voltage CMOS Process With
Consideration on Gate-Oxide Reliability" gives f = 1 / (2 N T_D) for a ring of N
stages in section 5.1.2. In a starved stage the delay T_D is the time the
starving current I takes to move the stage's node capacitance C by VDD/2, the
next stage's switching point, so T_D = C VDD / (2 I) and f = I / (N C VDD).

C is read from Magic's extracted netlist as the wiring capacitors on the
stage's nets plus the gate and junction capacitance of the MOS devices there,
which the kit's models compute inside the device and the netlist does not hold.
"""

from __future__ import annotations

import math
from collections.abc import Iterable
from dataclasses import dataclass

from rims.checks.netlist import Element, NetlistError, Subcircuit, number

EPSILON_0_F_PER_M = 8.8541878128e-12
EPSROXO = 3.9
DEVICE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")


class RingDelayError(ValueError):
    """An input the hand check can't use: a net that is not in the netlist, a
    device line without its sizes, a value that is not a number."""


@dataclass(frozen=True)
class MosCapacitance:
    oxide_m: float
    overlap_m: float
    bottom_f_per_m2: float
    sidewall_f_per_m: float

    @property
    def oxide_f_per_m2(self) -> float:
        return EPSROXO * EPSILON_0_F_PER_M / self.oxide_m

    @property
    def overlap_f_per_m(self) -> float:
        return self.oxide_f_per_m2 * self.overlap_m


# The kit's lv MOS model parameters at the typical corner, where the corner
# factors are 1: the oxide thickness toxo with epsroxo, the overlap length lov,
# the bottom junction cjorbot, and for the sidewall the STI edge cjorsti plus
# the gate edge cjorgat. The junction values hold at zero bias and overstate a
# reverse-biased junction.
#
# Two simplifications read high on an extracted device. lov is the kit's value
# for a schematic device, and the kit takes 9 nm (NMOS) and 8.85 nm (PMOS) off it
# when pre_layout=0. The kit also charges only the gate edge, of length W, at
# cjorgat and the rest of the perimeter at cjorsti.
MODELS = {
    "sg13_lv_nmos": MosCapacitance(oxide_m=2.2404e-9, overlap_m=29.423e-9, bottom_f_per_m2=0.97636e-3,
                                   sidewall_f_per_m=2.5279e-11 + 3e-11),
    "sg13_lv_pmos": MosCapacitance(oxide_m=1.9704e-9, overlap_m=25.254e-9, bottom_f_per_m2=0.86306e-3,
                                   sidewall_f_per_m=3.1915e-11 + 2.7474e-11),
}


def _value(element: Element, text: str, name: str) -> float:
    try:
        return number(text)
    except NetlistError as error:
        raise RingDelayError(f"{element.name}: {name} = {error}") from None


def _sizes(element: Element) -> dict[str, float]:
    sizes = {}
    for name in DEVICE_PARAMETERS:
        if name not in element.parameters:
            raise RingDelayError(f"{element.name} ({element.model}) has no {name}")
        sizes[name] = _value(element, element.parameters[name], name)
    if sizes["w"] <= 0 or sizes["l"] <= 0 or min(sizes.values()) < 0:
        raise RingDelayError(f"{element.name}: a size is not positive: "
                             + " ".join(f"{name}={element.parameters[name]}" for name in DEVICE_PARAMETERS))
    multiplier = _value(element, element.parameters.get("m", "1"), "m")
    if multiplier < 1 or multiplier != int(multiplier):
        raise RingDelayError(f"{element.name}: m = {element.parameters['m']} is not a whole number of devices")
    sizes["m"] = multiplier
    return sizes


def _mos(element: Element, group: set[str]) -> float:
    if len(element.nets) != 4:
        raise RingDelayError(f"{element.name} ({element.model}) has {len(element.nets)} nets, not 4")
    drain, gate, source, bulk = (net.lower() for net in element.nets)
    if bulk in group:
        raise RingDelayError(f"{element.name} has its bulk {element.nets[3]} on the group, "
                             "which the hand check does not describe")
    model = MODELS[element.model.lower()]
    sizes = _sizes(element)

    capacitance = 0.0
    if gate in group:
        capacitance += (model.oxide_f_per_m2 * sizes["w"] * sizes["l"]
                        + 2 * model.overlap_f_per_m * sizes["w"])
    if drain in group:
        capacitance += model.bottom_f_per_m2 * sizes["ad"] + model.sidewall_f_per_m * sizes["pd"]
    if source in group:
        capacitance += model.bottom_f_per_m2 * sizes["as"] + model.sidewall_f_per_m * sizes["ps"]
    return sizes["m"] * capacitance


def node_capacitance(circuit: Subcircuit, nets: Iterable[str]) -> float:
    """Capacitance in farads of a group of nets that move together: wiring
    capacitors to nets outside the group, and the gate and junction
    capacitance of the MOS devices on it. Names match in any case."""
    if isinstance(nets, str):
        raise RingDelayError(f"give the group as a list of nets, not the string {nets!r}")
    group = {net.lower() for net in nets}
    if not group:
        raise RingDelayError("no nets given")
    touched: set[str] = set()

    capacitance = 0.0
    for element in circuit.elements:
        on_group = group.intersection(net.lower() for net in element.nets)
        if not on_group:
            continue
        touched |= on_group
        kind = element.name[0].lower()

        # wiring capacitors, left out when both ends are on the group
        if kind == "c":
            if all(net.lower() in group for net in element.nets):
                continue
            capacitance += _value(element, element.model, "value")

        # MOS gate and junctions
        elif kind == "x" and element.model.lower() in MODELS:
            capacitance += _mos(element, group)

        # a resistor carries no capacitance of its own
        elif kind == "r":
            continue
        else:
            raise RingDelayError(f"{element.name} ({element.model}) is on {', '.join(sorted(on_group))}, "
                                 "and the hand check knows no capacitance for it")

    untouched = group - touched
    if untouched:
        raise RingDelayError(f"{circuit.name} has no element on {', '.join(sorted(untouched))}")
    return capacitance


def _positive(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RingDelayError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise RingDelayError(f"{name} = {value!r} is not a positive number")
    return float(value)


def hand_frequency(current: float, capacitance: float, stages: int, vdd: float) -> float:
    """Frequency in hertz of a ring of starved stages, f = I / (N C VDD)."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise RingDelayError(f"stages = {stages!r} is not a whole number of stages")
    return _positive("current", current) / (stages * _positive("capacitance", capacitance) * _positive("vdd", vdd))


def agrees(simulated: float, hand: float, factor: float = 1.5) -> bool:
    """True when each value is within the factor of the other; a zero or
    negative value never agrees."""
    factor = _positive("factor", factor)
    if factor < 1:
        raise RingDelayError(f"factor = {factor!r} is below 1")
    values = (simulated, hand)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        return False
    return max(values) <= factor * min(values)
