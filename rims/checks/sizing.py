"""Sizing check of the charge pump: the thesis's stage equation against the
open_loop bench.

C and Cpar of each main pump node are read from the extracted charge_pump
netlist. MOS junction and gate capacitance is not in that netlist, since the
kit's MOS models compute it inside the device, so Cpar here holds the wiring
and plate parasitics only and reads low by the MOS share. No estimate of that
share is added.

The stage equation assumes that every transfer settles. Each transfer of a
branch runs through its switches for a window of the half period, N1 for the
main high time and P12 with N12, and PO, only inside the aux window. A packet
q = I / (2 f) that stops after a window t leaves

    q / (C_loop (exp(t / tau) - 1)),  tau = k R C_loop

across the switches, where R is their on-resistance in series and C_loop is
C + Cpar for a transfer from VDD or into VBUS and half of it between two pump
nodes. The branch's level falls by the sum over its three transfers. For a
long window the term vanishes, and for a short one it tends to q k R / t, the
switches' share of the output resistance. R comes from the switches' widths in
the netlist and the on-resistance of a square device at the corner, and t from
the dead time and aux margin that the open_loop run of commit e976493 measured
at the driven plates, both held in the table SWITCH_CORNERS below. The loop
also runs through the pump capacitors' drivers, the wiring and the supply
return, and in the extracted pump the nodes settled with about twice the
switches' own time constant, so k = 2.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

from rims.checks.netlist import NetlistError, Subcircuit, read
from rims.params import Capacitor

SUBCIRCUIT = "charge_pump"
NODES = ("A1", "A2", "B1", "B2")
STAGES = 2
BRANCHES = 2
FREQUENCY_HZ = 20e6
LOAD_A = 100e-6
VCLK_V = 1.2
VDD_V = 1.2
LIMIT_PCT = 15.0
FIGURES = ("vout", "vout_100u")

# The kit's cmim_core model (capacitors_mod.lib) gives a unit CJ w l + 2 CJSW (w + l)
# with w and l in um. CJ is cap_carea of the corner sections cap_typ, cap_bcs and
# cap_wcs of cornerCAP.lib. CJSW and the temperature coefficients are the same in
# every corner, and cap_cpara scales only the kit's cparasitic, never a cap_cmim.
AREA_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
PERIMETER_F_PER_UM = 40e-18
TC1 = 3.6e-6
TC2 = 2e-9
TNOM_C = 27.0

# Corners of signoff/pumped_rail.toml, for a command that is told no cap corner
CORNER_OF_PROCESS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CORNER_OF_NAME = {"tt": "typ", "slow": "wcs", "fast": "bcs"}
PROCESS_OF_NAME = {"tt": "tt", "slow": "ss", "fast": "ff"}

# Transfer switches of each branch by the two nets of their channel. No other
# device of the same model joins these nets, and the gate is not looked at, so
# that a planted fault which rewires a gate is left to the rows to catch.
SWITCHES = {
    "A": {"N1": ("VDD", "A1"), "P12": ("A1", "MA"), "N12": ("MA", "A2"), "PO": ("A2", "VBUS")},
    "B": {"N1": ("VDD", "B1"), "P12": ("B1", "MB"), "N12": ("MB", "B2"), "PO": ("B2", "VBUS")},
}
MODELS = {"N1": "sg13_lv_nmos", "P12": "sg13_lv_pmos", "N12": "sg13_lv_nmos", "PO": "sg13_lv_pmos"}

# Each transfer lists its switches in series, whether they conduct for the main
# high time or only inside the aux window, and the share of C + Cpar in its loop.
TRANSFERS = ((("N1",), "main", 1.0), (("P12", "N12"), "aux", 0.5), (("PO",), "aux", 1.0))

# Loop time constant over the switches' own
LOOP_FACTOR = 2.0

# Gate drives at which the square resistances hold. They are the means over the
# windows of the extracted open_loop run, where the aux nodes swing about 0.2 V
# less than the main nodes.
GATE_DRIVE_V = {"sg13_lv_nmos": 1.15, "sg13_lv_pmos": 1.0}


@dataclass(frozen=True)
class SwitchCorner:
    """Figures of one sign-off corner for the settling term. square_ohm is the
    on-resistance of a device as wide as it is long, at 20 mV across and the
    gate drive above. dead_time is the gap between the main high times and
    aux_margin the main high time less the aux window, at the driven plates."""

    temp_c: float
    square_ohm: Mapping[str, float]
    dead_time: float
    aux_margin: float


# The square resistances come from an ngspice operating point of one 5 um finger
# of each model, and the timing from the CI run of open_loop at commit e976493.
SWITCH_CORNERS = {
    "tt": SwitchCorner(27.0, {"sg13_lv_nmos": 5155.0, "sg13_lv_pmos": 20141.0}, 3.38e-9, 6.58e-9),
    "ss": SwitchCorner(125.0, {"sg13_lv_nmos": 6577.0, "sg13_lv_pmos": 25618.0}, 4.42e-9, 9.19e-9),
    "ff": SwitchCorner(-40.0, {"sg13_lv_nmos": 4583.0, "sg13_lv_pmos": 14953.0}, 2.67e-9, 5.02e-9),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class SizingError(ValueError):
    """An input the sizing check can't judge: a missing or garbled netlist, a
    missing node or capacitor, a figure that is not a number."""


def spice_number(text: str) -> float:
    """A SPICE value such as 70.71u, 4.1e-14 or 41.0182f."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise SizingError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise SizingError(f"{text!r} is not a finite number")
    return value


def figure(name: str, value: object) -> float:
    """A figure from the command line or a bench: a finite number, or a string of one."""
    if isinstance(value, bool):
        raise SizingError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SizingError(f"{name} = {value!r} is not a finite number")
    return number


def _corner(option: str | None, environment: Mapping[str, str] | None, sources: tuple, default: str,
            known: Mapping[str, object], kind: str, flag: str) -> str:
    """The option, else the first of the sources set in the environment,
    each a variable and the table that maps its value, or None to take it as
    it is, else the default."""
    environment = os.environ if environment is None else environment
    if option is not None:
        chosen, source = option, "the option"
    else:
        for variable, table in sources:
            value = environment.get(variable)
            if not value:
                continue
            if table is not None and value not in table:
                raise SizingError(f"{variable}={value} names no {kind}; give {flag}")
            chosen, source = (value if table is None else table[value]), variable
            break
        else:
            return default
    if chosen not in known:
        raise SizingError(f"{kind} {chosen!r} from {source} is none of {', '.join(known)}")
    return chosen


def capacitor_corner(option: str | None = None, environment: Mapping[str, str] | None = None) -> str:
    """The cap_cmim corner: the option, else SIGNOFF_CAP, else the corner of
    SIGNOFF_PROCESS or SIGNOFF_CORNER in the plan's table, else typ."""
    return _corner(option, environment, (("SIGNOFF_CAP", None), ("SIGNOFF_PROCESS", CORNER_OF_PROCESS),
                                         ("SIGNOFF_CORNER", CORNER_OF_NAME)),
                   "typ", AREA_F_PER_UM2, "capacitor corner", "--corner")


def temperature(option: object = None, environment: Mapping[str, str] | None = None) -> float:
    environment = os.environ if environment is None else environment
    if option is not None:
        return figure("temperature", option)
    if environment.get("SIGNOFF_TEMP"):
        return figure("SIGNOFF_TEMP", environment["SIGNOFF_TEMP"])
    return TNOM_C


def process_corner(option: str | None = None, environment: Mapping[str, str] | None = None) -> str:
    """The MOS corner of the switches: the option, else SIGNOFF_PROCESS, else
    the process of SIGNOFF_CORNER in the plan's table, else tt."""
    return _corner(option, environment, (("SIGNOFF_PROCESS", None), ("SIGNOFF_CORNER", PROCESS_OF_NAME)),
                   "tt", SWITCH_CORNERS, "MOS corner", "--process")


def unit_capacitance(width_um: float, length_um: float, corner: str = "typ", temp_c: float = TNOM_C) -> float:
    """One cap_cmim in farads, as the kit's model gives it."""
    nominal = AREA_F_PER_UM2[corner] * width_um * length_um + 2 * PERIMETER_F_PER_UM * (width_um + length_um)
    delta = temp_c - TNOM_C
    return nominal * (1 + TC1 * delta + TC2 * delta * delta)


@dataclass(frozen=True)
class NodeCapacitance:
    """A main pump node. capacitance holds its cap_cmim units and its coupling
    to their bottom plates; parasitic holds its coupling to every other net."""

    node: str
    pieces: tuple[str, ...]
    units: int
    plates: tuple[str, ...]
    capacitance: float
    parasitic: float
    mos_terminals: int


def _base(net: str) -> str:
    return net.split("__")[0].lower()


def _pieces(node: str, nets: Iterable[str]) -> tuple[str, ...]:
    """The net and its rc pieces NET__*, in any case, as SPICE reads names."""
    key = node.lower()
    return tuple(sorted(net for net in nets if net.lower() == key or net.lower().startswith(key + "__")))


def _side_um(element, name: str) -> float:
    if name not in element.parameters:
        raise SizingError(f"cap_cmim {element.name} has no {name}")
    side = spice_number(element.parameters[name]) * 1e6
    low, high = Capacitor.SIDE_UM
    if not low <= side <= high:
        raise SizingError(f"cap_cmim {element.name}: {name} = {element.parameters[name]} is {side:g} um, "
                          f"outside {low:g} um to {high:g} um")
    return side


def _multiplier(element) -> int:
    text = element.parameters.get("m", "1")
    value = spice_number(text)
    if value < 1 or value != int(value):
        raise SizingError(f"{element.name}: m = {text} is not a whole number of devices")
    return int(value)


def node_capacitances(circuit: Subcircuit, nodes: Iterable[str] = NODES, corner: str = "typ",
                      temp_c: float = TNOM_C) -> list[NodeCapacitance]:
    """C and Cpar of each pump node of a subcircuit already read."""
    found = []
    for node in nodes:
        pieces = _pieces(node, circuit.nets)
        if not pieces:
            raise SizingError(f"{circuit.name} has no net {node}")
        on_node = {piece.lower() for piece in pieces}

        # cap_cmim units, top plate first
        units, capacitance, plates = 0, 0.0, set()
        for element in circuit.elements:
            if element.model.lower() != "cap_cmim":
                continue
            if len(element.nets) != 2:
                raise SizingError(f"cap_cmim {element.name} has {len(element.nets)} nets, not 2")
            top, bottom = (net.lower() for net in element.nets)
            if bottom in on_node and top not in on_node:
                raise SizingError(f"{node} is the bottom plate of cap_cmim {element.name}, "
                                  f"which the stage equation does not describe")
            if top in on_node and bottom not in on_node:
                count = _multiplier(element)
                units += count
                capacitance += count * unit_capacitance(_side_um(element, "w"), _side_um(element, "l"), corner, temp_c)
                plates.add(_base(bottom))
        if units == 0:
            raise SizingError(f"{node} has no cap_cmim with its top plate on the node")

        # parasitic C elements, split between plate and the rest
        parasitic = 0.0
        for element in circuit.elements:
            if not element.name.lower().startswith("c"):
                continue
            first, second = (net.lower() for net in element.nets)
            if (first in on_node) == (second in on_node):
                continue
            value = spice_number(element.model)
            other = second if first in on_node else first
            if _base(other) in plates:
                capacitance += value
            else:
                parasitic += value

        mos_terminals = 0
        for element in circuit.elements:
            model = element.model.lower()
            if "nmos" in model or "pmos" in model:
                mos_terminals += sum(net.lower() in on_node for net in element.nets)

        found.append(NodeCapacitance(node, pieces, units, tuple(sorted(plates)), capacitance, parasitic,
                                     mos_terminals))
    return found


def read_capacitances(path: str | Path, nodes: Iterable[str] = NODES, subcircuit: str = SUBCIRCUIT,
                      corner: str = "typ", temp_c: float = TNOM_C) -> list[NodeCapacitance]:
    """C and Cpar of each pump node of an extracted netlist file."""
    if corner not in AREA_F_PER_UM2:
        raise SizingError(f"capacitor corner {corner!r} is none of {', '.join(AREA_F_PER_UM2)}")
    try:
        circuit = read(path, subcircuit)
    except NetlistError as error:
        raise SizingError(str(error)) from None
    return node_capacitances(circuit, nodes, corner, temp_c)


def mean(nodes: list[NodeCapacitance]) -> tuple[float, float]:
    """Mean C and Cpar over the nodes."""
    if not nodes:
        raise SizingError("no pump node to average")
    return (sum(node.capacitance for node in nodes) / len(nodes),
            sum(node.parasitic for node in nodes) / len(nodes))


@dataclass(frozen=True)
class Transfer:
    """One charge transfer of a branch: its switches in series, their
    on-resistance, the time of each half period in which they are off, and the
    share of C + Cpar in the loop that the transfer closes."""

    branch: str
    switches: tuple[str, ...]
    resistance: float
    off_time: float
    share: float


def _squares(element) -> float:
    """W / L of a MOS device, times its multiplier."""
    sizes = []
    for name in ("w", "l"):
        if name not in element.parameters:
            raise SizingError(f"{element.model} {element.name} has no {name}")
        size = spice_number(element.parameters[name])
        if size <= 0:
            raise SizingError(f"{element.model} {element.name}: {name} = {element.parameters[name]} is not above zero")
        sizes.append(size)
    return _multiplier(element) * sizes[0] / sizes[1]


def switch_resistance(circuit: Subcircuit, branch: str, switch: str, process: str) -> float:
    """On-resistance of one switch: every device of its model between its two
    nets, in parallel."""
    first, second = (net.lower() for net in SWITCHES[branch][switch])
    model = MODELS[switch]
    squares = 0.0
    for element in circuit.elements:
        if element.model.lower() != model:
            continue
        if len(element.nets) != 4:
            raise SizingError(f"{model} {element.name} has {len(element.nets)} nets, not 4")
        drain, _, source, _ = (_base(net) for net in element.nets)
        if {drain, source} == {first, second}:
            squares += _squares(element)
    if squares == 0:
        raise SizingError(f"{circuit.name} has no {model} for {switch} of branch {branch}, "
                          f"from {first.upper()} to {second.upper()}")
    return SWITCH_CORNERS[process].square_ohm[model] / squares


def switch_transfers(circuit: Subcircuit, process: str = "tt") -> tuple[Transfer, ...]:
    """The three transfers of each branch of a subcircuit already read."""
    if process not in SWITCH_CORNERS:
        raise SizingError(f"MOS corner {process!r} is none of {', '.join(SWITCH_CORNERS)}")
    corner = SWITCH_CORNERS[process]
    off_times = {"main": corner.dead_time, "aux": corner.dead_time + corner.aux_margin}
    found = []
    for branch in SWITCHES:
        for switches, window, share in TRANSFERS:
            resistance = sum(switch_resistance(circuit, branch, switch, process) for switch in switches)
            found.append(Transfer(branch, switches, resistance, off_times[window], share))
    return tuple(found)


def read_transfers(path: str | Path, process: str = "tt", temp_c: float = TNOM_C,
                   subcircuit: str = SUBCIRCUIT) -> tuple[Transfer, ...]:
    """The transfers of each branch of an extracted netlist file, at the
    switches' corner."""
    if process not in SWITCH_CORNERS:
        raise SizingError(f"MOS corner {process!r} is none of {', '.join(SWITCH_CORNERS)}")

    # The square resistances and the timing were taken at one temperature per corner.
    held = SWITCH_CORNERS[process].temp_c
    if abs(figure("temperature", temp_c) - held) > 0.5:
        raise SizingError(f"the switch figures of {process} hold at {held:g} C, not at {temp_c:g} C")

    try:
        circuit = read(path, subcircuit)
    except NetlistError as error:
        raise SizingError(str(error)) from None
    return switch_transfers(circuit, process)


@dataclass(frozen=True)
class Prediction:
    """The stage equation of the thesis (section 3.1, no diode drop) for
    STAGES stages per branch, each of BRANCHES branches carrying its share of
    the load, less what the transfers leave unsettled. Units are farads,
    hertz, amperes, ohms, seconds and volts."""

    capacitance: float
    parasitic: float
    frequency: float = FREQUENCY_HZ
    load: float = LOAD_A
    vclk: float = VCLK_V
    vdd: float = VDD_V
    transfers: tuple[Transfer, ...] = ()

    def window(self, transfer: Transfer) -> float:
        return 1 / (2 * self.frequency) - transfer.off_time

    def time_constant(self, transfer: Transfer) -> float:
        return LOOP_FACTOR * transfer.resistance * transfer.share * (self.capacitance + self.parasitic)

    def left(self, transfer: Transfer, load: float) -> float:
        """The voltage a transfer leaves across its switches at the load."""
        packet = (load / BRANCHES) / self.frequency
        settled = self.window(transfer) / self.time_constant(transfer)

        # exp(-x) / (1 - exp(-x)) is 1 / (exp(x) - 1) without overflow for a long window
        loop = transfer.share * (self.capacitance + self.parasitic)
        return packet / loop * math.exp(-settled) / -math.expm1(-settled)

    def settling(self, load: float) -> float:
        """The mean over the branches of what their transfers leave."""
        by_branch: dict[str, float] = {}
        for transfer in self.transfers:
            by_branch[transfer.branch] = by_branch.get(transfer.branch, 0.0) + self.left(transfer, load)
        if not by_branch:
            return 0.0
        return sum(by_branch.values()) / len(by_branch)

    def level(self, load: float) -> float:
        total = self.capacitance + self.parasitic
        swing = self.vclk * self.capacitance / total
        step = (load / BRANCHES) / (self.frequency * total)
        return self.vdd + STAGES * (swing - step) - self.settling(load)

    @property
    def unloaded(self) -> float:
        return self.level(0.0)

    @property
    def loaded(self) -> float:
        return self.level(self.load)

    @property
    def drop(self) -> float:
        return self.unloaded - self.loaded


def predict(capacitance: float, parasitic: float, frequency: float = FREQUENCY_HZ, load: float = LOAD_A,
            vclk: float = VCLK_V, vdd: float = VDD_V, transfers: Iterable[Transfer] = ()) -> Prediction:
    """The open_loop levels at no load and at the given load. Without
    transfers this is the stage equation alone."""
    values = {name: figure(name, value) for name, value in
              (("capacitance", capacitance), ("parasitic", parasitic), ("frequency", frequency),
               ("load", load), ("vclk", vclk), ("vdd", vdd))}
    for name in ("capacitance", "frequency"):
        if values[name] <= 0:
            raise SizingError(f"{name} = {values[name]:g} must be above zero")
    for name in ("parasitic", "load"):
        if values[name] < 0:
            raise SizingError(f"{name} = {values[name]:g} must not be negative")
    prediction = Prediction(**values, transfers=tuple(transfers))

    # The square resistances hold at the open_loop bench's gate drive only.
    if prediction.transfers and (abs(prediction.vdd - VDD_V) > 1e-3 or abs(prediction.vclk - VCLK_V) > 1e-3):
        raise SizingError(f"the switch figures hold for VDD = {VDD_V:g} V and VCLK = {VCLK_V:g} V, "
                          f"not {prediction.vdd:g} V and {prediction.vclk:g} V")

    for transfer in prediction.transfers:
        if not isinstance(transfer, Transfer):
            raise SizingError(f"{transfer!r} is no transfer")
        name = f"{' and '.join(transfer.switches)} of branch {transfer.branch}"
        if figure(f"resistance of {name}", transfer.resistance) <= 0:
            raise SizingError(f"the resistance of {name} is {transfer.resistance:g} Ohm, not above zero")
        if not 0 < figure(f"share of {name}", transfer.share) <= 1:
            raise SizingError(f"the loop of {name} holds {transfer.share:g} of C + Cpar, not a share")
        if figure(f"off time of {name}", transfer.off_time) < 0 or prediction.window(transfer) <= 0:
            raise SizingError(f"{name} have no window at {prediction.frequency / 1e6:g} MHz, "
                              f"since they are off for {transfer.off_time * 1e9:g} ns of each half period")
    return prediction


@dataclass(frozen=True)
class Comparison:
    vout_error_pct: float
    drop_error_pct: float
    limit_pct: float

    @property
    def passed(self) -> bool:
        return abs(self.vout_error_pct) <= self.limit_pct and abs(self.drop_error_pct) <= self.limit_pct


def compare(prediction: Prediction, vout: object, vout_loaded: object, limit_pct: float = LIMIT_PCT) -> Comparison:
    """Signed errors of the prediction relative to the ngspice figures."""
    simulated = figure("vout", vout)
    simulated_loaded = figure("vout_loaded", vout_loaded)
    limit = figure("limit_pct", limit_pct)
    if simulated <= 0:
        raise SizingError(f"vout = {simulated:g} V is no pumped level")

    # A drop of zero or less has no relative error, and says the bench did not load the pump.
    simulated_drop = simulated - simulated_loaded
    if simulated_drop <= 0:
        raise SizingError(f"the simulated load drop, {simulated:g} V - {simulated_loaded:g} V, is not above zero")

    return Comparison(100 * (prediction.unloaded - simulated) / simulated,
                      100 * (prediction.drop - simulated_drop) / simulated_drop, limit)


def read_figures(path: str | Path, names: tuple[str, str] = FIGURES) -> tuple[float, float]:
    """vout and vout_100u from lines "name = number"; lines starting with # or * are comments."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such figures file")
    values: dict[str, str] = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith(("#", "*")):
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise SizingError(f"{path}: line {number} is not name = number: {line!r}")
        values[name.strip()] = value.strip()
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{path}: no {' or '.join(missing)}")
    return figure(names[0], values[names[0]]), figure(names[1], values[names[1]])


def report(nodes: list[NodeCapacitance], prediction: Prediction, corner: str, temp_c: float,
           process: str | None = None) -> list[str]:
    lines = [f"cap_cmim corner cap_{corner} of cornerCAP.lib at {temp_c:g} C",
             "| node | pieces | units | bottom plate | C (pF) | Cpar (pF) | MOS terminals |",
             "|---|---|---|---|---|---|---|"]
    for node in nodes:
        lines.append(f"| {node.node} | {len(node.pieces)} | {node.units} | {' '.join(node.plates)} "
                     f"| {node.capacitance * 1e12:.4f} | {node.parasitic * 1e12:.4f} | {node.mos_terminals} |")
    lines.append(f"| mean | | | | {prediction.capacitance * 1e12:.4f} | {prediction.parasitic * 1e12:.4f} | |")
    lines.append("MOS junction and gate capacitance is not in the extracted netlist and is not in Cpar.")
    lines.append(f"stage equation at {prediction.frequency / 1e6:g} MHz, VCLK = {prediction.vclk:g} V, "
                 f"VDD = {prediction.vdd:g} V, load {prediction.load * 1e6:g} uA")
    if prediction.transfers:
        if process is not None:
            lines.append(f"switches at mos_{process} of cornerMOSlv.lib, loop factor {LOOP_FACTOR:g}")
        lines += ["| branch | switches | R (Ohm) | window (ns) | tau (ns) | left at the load (mV) |",
                  "|---|---|---|---|---|---|"]
        for transfer in prediction.transfers:
            lines.append(f"| {transfer.branch} | {' '.join(transfer.switches)} | {transfer.resistance:.1f} "
                         f"| {prediction.window(transfer) * 1e9:.2f} | {prediction.time_constant(transfer) * 1e9:.2f} "
                         f"| {prediction.left(transfer, prediction.load) * 1e3:.2f} |")
        settling = prediction.settling(prediction.load)
        lines.append(f"Unsettled transfers lower the loaded level by {settling * 1e3:.2f} mV.")
    lines.append(f"sizing_vout = {prediction.unloaded:.4f}")
    lines.append(f"sizing_vout_loaded = {prediction.loaded:.4f}")
    lines.append(f"sizing_drop = {prediction.drop:.4f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rims.checks.sizing",
                                     description="Predict the open_loop levels of the charge pump from its "
                                                 "extracted netlist, and compare them with ngspice.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--vout", help="ngspice unloaded level, V")
    parser.add_argument("--vout-loaded", help="ngspice level at the load, V")
    parser.add_argument("--figures", type=Path, help=f"file of {FIGURES[0]} = V and {FIGURES[1]} = V lines")
    parser.add_argument("--nodes", nargs="+", default=list(NODES))
    parser.add_argument("--subckt", default=SUBCIRCUIT)
    parser.add_argument("--corner", help="cap_cmim corner: typ, bcs or wcs (default from SIGNOFF_CAP, "
                                         "SIGNOFF_PROCESS or SIGNOFF_CORNER, else typ)")
    parser.add_argument("--process", help="MOS corner of the switches: tt, ss or ff (default from SIGNOFF_PROCESS "
                                          "or SIGNOFF_CORNER, else tt)")
    parser.add_argument("--temp", help="temperature, C (default SIGNOFF_TEMP, else 27)")
    parser.add_argument("--frequency-mhz", default=str(FREQUENCY_HZ / 1e6))
    parser.add_argument("--load-ua", default=str(LOAD_A * 1e6))
    parser.add_argument("--vclk", default=str(VCLK_V))
    parser.add_argument("--vdd", default=str(VDD_V))
    parser.add_argument("--limit-pct", default=str(LIMIT_PCT))
    arguments = parser.parse_args(argv)

    try:
        if (arguments.vout is None) != (arguments.vout_loaded is None):
            raise SizingError("give both --vout and --vout-loaded, or neither")
        if arguments.figures is not None and arguments.vout is not None:
            raise SizingError("give --figures or --vout and --vout-loaded, not both")
        corner = capacitor_corner(arguments.corner)
        process = process_corner(arguments.process)
        temp_c = temperature(arguments.temp)
        nodes = read_capacitances(arguments.netlist, arguments.nodes, arguments.subckt, corner, temp_c)
        transfers = read_transfers(arguments.netlist, process, temp_c, arguments.subckt)
        capacitance, parasitic = mean(nodes)
        prediction = predict(capacitance, parasitic, figure("frequency_mhz", arguments.frequency_mhz) * 1e6,
                             figure("load_ua", arguments.load_ua) * 1e-6, arguments.vclk, arguments.vdd, transfers)
        print("\n".join(report(nodes, prediction, corner, temp_c, process)))

        if arguments.figures is not None:
            simulated = read_figures(arguments.figures)
        elif arguments.vout is not None:
            simulated = (arguments.vout, arguments.vout_loaded)
        else:
            return 0
        comparison = compare(prediction, *simulated, limit_pct=arguments.limit_pct)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    unloaded, loaded = figure("vout", simulated[0]), figure("vout_loaded", simulated[1])
    print(f"ngspice gave {unloaded:.4f} V unloaded and {loaded:.4f} V loaded")
    print(f"sizing_vout_error_pct = {comparison.vout_error_pct:.2f}")
    print(f"sizing_drop_error_pct = {comparison.drop_error_pct:.2f}")
    if not comparison.passed:
        print(f"sizing: prediction and ngspice differ by more than {comparison.limit_pct:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
