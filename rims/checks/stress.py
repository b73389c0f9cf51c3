"""Stress scanner: the largest voltage between the terminals of any thin-oxide MOS device of a cell in a transient."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from rims.checks.netlist import NetlistError, Subcircuit, parse

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# terminal order of a MOS line: drain, gate, source, body
CHANNEL_PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))
BODY_PAIRS = (("vgb", 1, 3), ("vdb", 0, 3), ("vsb", 2, 3))

GROUNDS = ("0", "gnd")
PREFIX = "scan_"
RUN_DECK = "stress.sp"
RUN_LOG = "stress.log"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*\S")
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(
    r"^\s*(?:(?:error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"^\s*too (?:few|many) parameters for subcircuit", re.IGNORECASE)


class StressError(Exception):
    """A scan that can't give a figure: a missing or garbled input, or a simulation that failed."""


@dataclass(frozen=True)
class Window:
    text: str
    start: float
    stop: float


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, str, str, str]


@dataclass
class Deck:
    title: str
    lines: list[str]
    instance: list[str]
    after_analysis: int


def seconds(word: str) -> float:
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?s?", word.strip(), re.IGNORECASE)
    if not match:
        raise StressError(f"{word!r} is not a time")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def window(text: str) -> Window:
    parts = text.split(":")
    if len(parts) != 2:
        raise StressError(f"window {text!r} is not START:STOP")
    start, stop = (seconds(part) for part in parts)
    if start < 0 or stop <= start:
        raise StressError(f"window {text!r} does not run forward from zero or later")
    return Window(text, start, stop)


def read_netlist(path: Path) -> dict[str, Subcircuit]:
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    try:
        circuits = parse(path.read_text())
    except NetlistError as error:
        raise StressError(f"{path}: {error}") from None
    return {name.lower(): circuit for name, circuit in circuits.items()}


def _logical_lines(lines: list[str]) -> list[tuple[int, int, str]]:
    """(first, last, text) of each line, with its continuations joined."""
    joined: list[tuple[int, int, str]] = []
    for index, raw in enumerate(lines):
        line = raw.strip()
        if line.startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + line[1:].strip())
        else:
            joined.append((index, index, line))
    return joined


def header_names(header: str) -> set[str]:
    """The parameters that the corner's header sets, and temp."""
    names = {"temp"}
    for rest in re.findall(r"(?im)^\s*\.param\s+(.*)$", header):
        names.update(name.lower() for name in re.findall(r"(\w+)\s*=", rest))
    return names


def read_deck(path: Path, instance: str, cells: set[str], fixed: set[str]) -> Deck:
    if not path.is_file():
        raise StressError(f"{path}: no such deck")
    physical = path.read_text().splitlines()
    if not physical:
        raise StressError(f"{path}: empty deck")
    title, body = physical[0], physical[1:]

    kept: list[str] = []
    found: list[list[str]] = []
    analyses: list[int] = []
    controls = 0
    block = None
    for first, last, text in _logical_lines(body):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            break

        # the header gives the models, and the netlist the cells
        if block is None and keyword == ".lib":
            continue
        if block is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            block = "copy"
        if block == "copy":
            if keyword == ".ends":
                block = None
            continue

        if block is None and keyword in (".temp", ".param"):
            named = {"temp"} if keyword == ".temp" else {name.lower() for name in re.findall(r"(\w+)\s*=", text)}
            if named & fixed:
                raise StressError(f"{path}: the corner sets {', '.join(sorted(named & fixed))}, not the deck")
        if block is None and keyword in (".subckt", ".control"):
            block = keyword
            controls += keyword == ".control"
        elif (block, keyword) in ((".subckt", ".ends"), (".control", ".endc")):
            block = None
        elif block is None and keyword == instance:
            found.append(words)
        elif block == ".control" and keyword == "tran":
            analyses.append(len(kept) + last - first)
        kept.extend(body[first:last + 1])

    if block is not None:
        raise StressError(f"{path}: {block} block has no end")
    if controls != 1:
        raise StressError(f"{path}: {controls} .control blocks; the scanner takes one")
    if len(analyses) != 1:
        raise StressError(f"{path}: the .control block runs {len(analyses)} transients; the scanner takes one")
    if len(found) != 1:
        raise StressError(f"{path}: {len(found)} top-level instances named {instance}; the scanner needs one")
    if re.search(rf"(?i)\b{PREFIX}", "\n".join(kept)):
        raise StressError(f"{path}: names starting with {PREFIX} are the scanner's own")
    return Deck(title, kept, found[0], analyses[0])


def _node(net: str, path: str, bindings: dict[str, str]) -> str:
    key = net.lower()
    if key in GROUNDS:
        return "0"
    if key in bindings:
        return bindings[key]
    return f"v({path}.{key})"


def _positional(words: list[str]) -> tuple[list[str], str]:
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise StressError(f"instance {words[0]} has no nets and cell")
    return positional[:-1], positional[-1].lower()


def _walk(circuits: dict[str, Subcircuit], circuit: Subcircuit, path: str, label: str,
          bindings: dict[str, str], above: tuple[str, ...]) -> list[Device]:
    found: list[Device] = []
    for element in circuit.elements:
        model = element.model.lower()
        if model in MOS_MODELS:
            if len(element.nets) != 4:
                raise StressError(f"{label}.{element.name}: a MOS device needs drain, gate, source and body")
            found.append(Device(f"{label}.{element.name}",
                                tuple(_node(net, path, bindings) for net in element.nets)))
        elif element.name[0].lower() == "x" and model in circuits:
            inner = circuits[model]
            if model in above:
                raise StressError(f"{label}.{element.name}: {model} instantiates itself")
            if len(element.nets) != len(inner.ports):
                raise StressError(f"{label}.{element.name}: {len(element.nets)} nets for the "
                                  f"{len(inner.ports)} ports of {model}")
            inner_bindings = {port.lower(): _node(net, path, bindings) for port, net in zip(inner.ports, element.nets)}
            found += _walk(circuits, inner, f"{path}.{element.name.lower()}", f"{label}.{element.name}",
                           inner_bindings, (*above, model))
    return found


def devices(circuits: dict[str, Subcircuit], instance: list[str]) -> list[Device]:
    """The MOS devices under the DUT instance, each with the nodes of its four terminals as ngspice names them."""
    nets, cell = _positional(instance)
    if cell not in circuits:
        raise StressError(f"the netlist has no subcircuit {cell} for {instance[0]}")
    circuit = circuits[cell]
    if len(nets) != len(circuit.ports):
        raise StressError(f"{instance[0]} connects {len(nets)} nets to the {len(circuit.ports)} ports of {cell}")
    path = instance[0].lower()
    bindings = {port.lower(): "0" if net.lower() in GROUNDS else f"v({net.lower()})"
                for port, net in zip(circuit.ports, nets)}
    found = _walk(circuits, circuit, path, path, bindings, (cell,))
    if not found:
        raise StressError(f"{cell} holds no MOS device ({', '.join(MOS_MODELS)})")
    return found


class Scan:
    """The stress expressions of every device and pair, one measure for each distinct pair of nodes and window."""

    def __init__(self, devices: list[Device], windows: list[Window], body: bool):
        self.devices, self.windows = devices, windows
        pairs = CHANNEL_PAIRS + (BODY_PAIRS if body else ())
        self.expressions: dict[frozenset[str], tuple[int, str]] = {}
        self.items: list[tuple[Device, str, frozenset[str] | None]] = []
        for device in devices:
            for pair, one, other in pairs:
                a, b = device.nodes[one], device.nodes[other]
                key = None if a == b else frozenset((a, b))
                if key is not None and key not in self.expressions:
                    self.expressions[key] = (len(self.expressions) + 1, f"abs({a} - {b})")
                self.items.append((device, pair, key))

    def measure(self, number: int, window: int) -> str:
        return f"{PREFIX}{number}_{window}"

    def control_lines(self) -> list[str]:
        lines = [f"let {PREFIX}start = time[0]", f"let {PREFIX}end = time[length(time)-1]",
                 f"print {PREFIX}start", f"print {PREFIX}end"]
        for number, expression in self.expressions.values():
            lines.append(f"let {PREFIX}{number} = {expression}")
            for index, span in enumerate(self.windows, start=1):
                lines.append(f"meas tran {self.measure(number, index)} max {PREFIX}{number} "
                             f"from={span.start:.12g} to={span.stop:.12g}")
            # free each expression once measured; a long transient has many points
            lines.append(f"unlet {PREFIX}{number}")
        return lines

    def worst(self, measured: dict[str, float]) -> tuple[float, Device, str, Window]:
        best = None
        for index, span in enumerate(self.windows, start=1):
            for device, pair, key in self.items:
                value = 0.0 if key is None else measured[self.measure(self.expressions[key][0], index)]
                if best is None or value > best[0]:
                    best = (value, device, pair, span)
        return best


def run_deck(deck: Deck, header: str, netlist: str, scan: Scan) -> str:
    title = deck.title if deck.title.lstrip().startswith("*") else f"* {deck.title}"
    body = deck.lines[:deck.after_analysis + 1] + scan.control_lines() + deck.lines[deck.after_analysis + 1:]
    return "\n".join([title, header.rstrip("\n"), netlist.rstrip("\n"), *body, ".end"]) + "\n"


def _value(text: str, name: str) -> float | None:
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*(?:at\s*=.*)?$", text)
    return float(match[1]) if match else None


def read_log(text: str, scan: Scan) -> tuple[dict[str, float], list[str]]:
    """The stress measures and the bench's own figure lines; raises on an error, a short run or a missing measure."""
    start, end = _value(text, f"{PREFIX}start"), _value(text, f"{PREFIX}end")
    if start is not None and end is not None:
        for span in scan.windows:
            if span.start < start - 1e-15 or span.stop > end * (1 + 1e-6) + 1e-15:
                raise StressError(f"window {span.text} lies outside the simulated time, {start:g} s to {end:g} s")

    figures: list[str] = []
    errors: list[str] = []
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            name = (failed[1] or failed[2]).lower()
            if not name.startswith(PREFIX):
                figures.append(line.strip())
            continue
        if NGSPICE_ERROR.search(line):
            errors.append(line.strip())
            continue
        figure = FIGURE_LINE.match(line)
        if figure and not figure[1].lower().startswith(PREFIX):
            figures.append(line.strip())
    if errors:
        raise StressError(f"ngspice: {errors[0]}")
    if start is None or end is None:
        raise StressError("ngspice printed no transient time")

    measured: dict[str, float] = {}
    missing: list[str] = []
    for number, _ in scan.expressions.values():
        for index in range(1, len(scan.windows) + 1):
            name = scan.measure(number, index)
            value = _value(text, name)
            if value is None:
                missing.append(name)
            else:
                measured[name] = value
    if missing:
        raise StressError(f"ngspice gave no value for {len(missing)} stress measures, first {missing[0]}")
    return measured, figures


def run_batch(deck: str, folder: Path, deck_name: str, log_name: str) -> str:
    """Write the deck into folder, run ngspice on it in batch mode with one thread,
    keep its output as the log and return it; a missing ngspice or a non-zero exit fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StressError("ngspice is not on the path")
    (folder / deck_name).write_text(deck)
    done = subprocess.run([ngspice, "-b", deck_name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / log_name).write_text(done.stdout)
    if done.returncode != 0:
        raise StressError(f"ngspice exited with {done.returncode}; see {folder / log_name}")
    return done.stdout


def _environment(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise StressError(f"${name} is not set; signoff sets it for a bench command")
    return Path(value)


def scan(arguments: argparse.Namespace) -> list[str]:
    windows = [window(text) for text in arguments.window]
    if not re.fullmatch(r"[A-Za-z_]\w*", arguments.figure):
        raise StressError(f"figure name {arguments.figure!r} is not a plain name")
    header_path, netlist_path = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    folder = _environment("SIGNOFF_DIR")
    if not header_path.is_file():
        raise StressError(f"{header_path}: no such header")
    if not folder.is_dir():
        raise StressError(f"{folder}: no such run folder")

    header = header_path.read_text()
    circuits = read_netlist(netlist_path)
    deck = read_deck(arguments.deck, arguments.instance.lower(), set(circuits), header_names(header))
    found = devices(circuits, deck.instance)
    plan = Scan(found, windows, arguments.body)
    print(f"stress: {len(found)} MOS devices, {len(plan.expressions)} node pairs, {len(windows)} windows",
          file=sys.stderr)

    text = run_batch(run_deck(deck, header, netlist_path.read_text(), plan), folder, RUN_DECK, RUN_LOG)
    measured, figures = read_log(text, plan)

    if any(re.match(rf"(?i){arguments.figure}\s*=", line) for line in figures):
        raise StressError(f"the bench prints a figure {arguments.figure} of its own")
    value, device, pair, span = plan.worst(measured)
    return figures + [f"{arguments.figure} = {value:.6g}", f"{arguments.figure} at {device.name} {pair} in {span.text}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rims.checks.stress",
                                     description="Run a bench deck on the extracted netlist that signoff hands over "
                                                 "and print the largest terminal voltage of any thin-oxide MOS device.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--window", action="append", required=True, metavar="START:STOP",
                        help="time window of the transient, e.g. 3u:4u; give one or more")
    parser.add_argument("--figure", default="vmax", help="name of the printed figure (default vmax)")
    parser.add_argument("--instance", default="xdut", help="instance of the cell in the deck (default xdut)")
    parser.add_argument("--body", action="store_true", help="count |Vgb|, |Vdb| and |Vsb| too")
    arguments = parser.parse_args(argv)
    try:
        lines = scan(arguments)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
