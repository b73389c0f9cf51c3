"""Hand check of the clock rail regulator's set point and droop.

The set point is worked out from the resistors of the extracted netlist by
nodal analysis: S from the network with VBUS, VDD on the VDD leg and VSS,
T on the string below S, and F over VCLK on the feedback string. VCLK then
sits where F equals T. The capacitive ratio of S is worked out the same way
from the MIM devices, with every other capacitor counted to ground. The
droop of VCLK is the charge of one edge over the capacitance on VCLK.
"""

from __future__ import annotations

import math

import numpy

from rims.cells.resistor_string import segment_ohm
from rims.checks.netlist import NetlistError, Subcircuit, number
from rims.params import Capacitor

RESISTORS = ("rhigh", "rppd")


class HandError(ValueError):
    """A netlist the hand check can't use: a resistor or capacitor without its sizes, a net
    that is not there, or a network that leaves a node without a path."""


def _size(element, name: str) -> float:
    if name not in element.parameters:
        raise HandError(f"{element.name} ({element.model}) has no {name}")
    try:
        value = number(element.parameters[name]) * 1e6
    except NetlistError as error:
        raise HandError(f"{element.name}: {name} = {error}") from None
    if value <= 0:
        raise HandError(f"{element.name}: {name} is not positive")
    return value


def resistors(circuit: Subcircuit) -> list[tuple[str, str, float]]:
    """(net, net, ohm) of every rppd and rhigh segment, names in lower case."""
    found = []
    for element in circuit.elements:
        if element.model.lower() in RESISTORS:
            if len(element.nets) != 3:
                raise HandError(f"{element.name} has {len(element.nets)} nets, not 3")
            ohm = segment_ohm(element.model.lower(), _size(element, "w"), _size(element, "l"))
            found.append((element.nets[0].lower(), element.nets[1].lower(), ohm))
    return found


def capacitors(circuit: Subcircuit) -> list[tuple[str, str, float]]:
    """(net, net, farad) of every MIM device and wiring capacitor."""
    found = []
    for element in circuit.elements:
        kind = element.name[0].lower()
        if element.model.lower() == "cap_cmim":
            picofarad = Capacitor(round(_size(element, "w"), 3), round(_size(element, "l"), 3)).capacitance_pf
            found.append((element.nets[0].lower(), element.nets[1].lower(), picofarad * 1e-12))
        elif kind == "c":
            try:
                farad = number(element.model)
            except NetlistError as error:
                raise HandError(f"{element.name}: {error}") from None
            found.append((element.nets[0].lower(), element.nets[1].lower(), farad))
    return found


def solve(branches: list[tuple[str, str, float]], fixed: dict[str, float], wanted: list[str]) -> dict[str, float]:
    """Node levels of a network of conductances with some nodes held, for the nodes wanted."""
    fixed = {net.lower(): level for net, level in fixed.items()}
    branches = _held_parts(branches, set(fixed))
    nodes = sorted({net for a, b, _ in branches for net in (a, b)} - set(fixed))
    missing = [net for net in wanted if net.lower() not in nodes and net.lower() not in fixed]
    if missing:
        raise HandError(f"the network has no node {', '.join(missing)} with a path to a held level")
    index = {net: position for position, net in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    current = numpy.zeros(len(nodes))
    for a, b, conductance in branches:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += conductance
                if other in index:
                    matrix[index[one], index[other]] -= conductance
                else:
                    current[index[one]] += conductance * fixed[other]
    try:
        levels = numpy.linalg.solve(matrix, current)
    except numpy.linalg.LinAlgError:
        raise HandError("a node of the network has no path to a held level") from None
    if not numpy.all(numpy.isfinite(levels)):
        raise HandError("the network's levels are not finite")
    return {net: fixed[net.lower()] if net.lower() in fixed else float(levels[index[net.lower()]]) for net in wanted}


def _held_parts(branches: list[tuple[str, str, float]], held: set[str]) -> list[tuple[str, str, float]]:
    """The branches of the connected parts that reach a held net; the rest float on devices."""
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for a, b, _ in branches:
        parent[root(a)] = root(b)
    anchored = {root(net) for net in held if net in parent}
    return [branch for branch in branches if root(branch[0]) in anchored]


def set_point(circuit: Subcircuit, vbus: float, vdd: float) -> float:
    """VCLK at which the feedback tap F meets the network's tap T, from the resistors."""
    branches = [(a, b, 1 / ohm) for a, b, ohm in resistors(circuit)]
    held = {"vbus": vbus, "vddleg": vdd, "vss": 0.0, "vclk": 1.0}
    levels = solve(branches, held, ["t", "f"])
    if not 0 < levels["f"] < 1:
        raise HandError(f"the feedback tap sits at {levels['f']:g} of VCLK")
    return levels["t"] / levels["f"]


def capacitive_ratio(circuit: Subcircuit) -> float:
    """How far S moves for a step of VBUS, from the capacitors, with VDD and VSS still."""
    held = {"vbus": 1.0, "vdd": 0.0, "vss": 0.0, "vclk": 0.0, "vddleg": 0.0}
    # a capacitor network settles as a conductance network with the same values
    branches = [(a, b, farad) for a, b, farad in capacitors(circuit) if a != b]
    return solve(branches, held, ["s"])["s"]


def droop_mv(charge_pc: float, capacitance_pf: float) -> float:
    """The step of VCLK for a charge drawn from its capacitance, in mV."""
    for name, value in (("charge_pc", charge_pc), ("capacitance_pf", capacitance_pf)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandError(f"{name} = {value!r} is not a positive number")
    return charge_pc / capacitance_pf * 1000
