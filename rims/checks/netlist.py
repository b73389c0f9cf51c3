"""Reader for the flat subcircuits that Magic extraction and the netlist writer give."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TERMINALS = {"x": None, "c": 2, "r": 2, "m": 4, "d": 2, "v": 2, "i": 2}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


class NetlistError(ValueError):
    """A netlist that is missing, cut short or has a line that is not understood."""


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple[str, ...]
    model: str
    parameters: dict[str, str] = field(default_factory=dict, compare=False, hash=False)


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    elements: list[Element]

    def devices(self, model: str) -> list[Element]:
        return [element for element in self.elements if element.model == model]

    @property
    def nets(self) -> set[str]:
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nets)
        return found


def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            previous_number, previous = lines[-1]
            lines[-1] = (previous_number, previous + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def _element(number: int, line: str) -> Element:
    words = line.split()
    kind = words[0][0].lower()
    if kind not in TERMINALS:
        raise NetlistError(f"line {number}: element {words[0]!r} is of no kind this reader knows")
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: parameter {word!r} is not key=value")
            parameters[key.lower()] = value
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: subcircuit instance without nets and model")
        return Element(words[0], tuple(positional[:-1]), positional[-1], parameters)
    count = TERMINALS[kind]
    if len(positional) < count + 1:
        raise NetlistError(f"line {number}: {words[0]} needs {count} nets and a value or model")
    return Element(words[0], tuple(positional[:count]), positional[count], parameters)


def parse(text: str) -> dict[str, Subcircuit]:
    """All subcircuits of a netlist, by name."""
    found: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for number, line in _logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = Subcircuit(words[1], tuple(w for w in words[2:] if "=" not in w), [])
        elif lowered.startswith(".ends"):
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif lowered.startswith("."):
            if current is not None:
                raise NetlistError(f"line {number}: {line.split()[0]} inside {current.name}")
        elif current is None:
            raise NetlistError(f"line {number}: element outside any subcircuit")
        else:
            current.elements.append(_element(number, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if not found:
        raise NetlistError("no subcircuit found")
    return found


def number(text: str) -> float:
    """A value as Magic writes it, such as 0.17p, 1.68u or 9.886e-17.

    SPICE would ignore letters after the scale, as in 95fF; they are refused
    here so that a garbled value fails rather than reads as a number."""
    match = VALUE.fullmatch(text.strip().lower())
    if match is None:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match[1]) * SCALES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not a finite number")
    return value


def read(path: str | Path, name: str) -> Subcircuit:
    """One subcircuit from a file; a missing file or subcircuit raises."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    circuits = parse(path.read_text())
    if name not in circuits:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return circuits[name]
