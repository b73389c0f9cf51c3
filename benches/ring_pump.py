"""Bench command of ring_pump: the charge pump clocked by its own ring oscillator on
the fast path at 100 uA, with the transistors and temperature of the corner that
signoff gives, and with --res and --cap the passives of another corner:
python3 benches/ring_pump.py [--res bcs] [--cap bcs]."""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from rims.checks.stress import FAILED_MEASURE, FIGURE_LINE, NGSPICE_ERROR, StressError, run_batch
from rims.checks.waveform import WaveformError, crossings, pulses, read_table

DECK = Path("benches/ring_pump.sp")
RUN_DECK = "ring_pump_run.sp"
RUN_LOG = "ring_pump_run.log"
TABLE = "ring_pump.txt"
SECTIONS = {"res": "RES", "cap": "CAP"}
READ_SPAN_NS = (1600.0, 2000.0)
"""The span of the deck's two VBUS measures, over which the clocks are read too."""
NEEDED = ("vout_first", "vout_100u", "drift_mv")


class BenchError(ValueError):
    """A run that cannot give its figures."""


def passive_header(header: str, corners: dict[str, str]) -> str:
    """The header with the section of each passive library named in corners
    (res, cap) replaced, and every other line as signoff wrote it."""
    for key, section in corners.items():
        library = SECTIONS[key]
        pattern = re.compile(rf"(?m)^(\.lib\s+\S*corner{library}\.lib\s+){key}_\w+[ \t]*$")
        found = pattern.findall(header)
        if len(found) != 1:
            raise BenchError(f"the header has {len(found)} lines of corner{library}.lib where one is needed")
        header = pattern.sub(lambda match: f"{match[1]}{key}_{section}", header)
    return header


def run_deck(deck: str, header: str, netlist: Path) -> str:
    """The deck with the header and the cells' netlist in place of its title."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    return "\n".join([lines[0], header.rstrip("\n"), f'.include "{netlist}"', *lines[1:], ".end"]) + "\n"


def read_log(text: str) -> dict[str, float]:
    """The printed figures; an ngspice error, a figure line without a number or a
    missing figure fails."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        if FAILED_MEASURE.match(line) or NGSPICE_ERROR.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
        if FIGURE_LINE.match(line):
            name, _, rest = line.partition("=")
            try:
                figures[name.strip().lower()] = float(rest.split()[0])
            except ValueError:
                raise BenchError(f"no number in the figure line: {line.strip()}") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return figures


def clocks(columns: dict[str, list[float]], vdd: float, span: tuple[float, float]) -> dict[str, float]:
    """CLK's rate and high share, and for each CK1 high time wholly inside the span
    (in ns) whether a CK4 low window opens in it, with the shortest window."""
    for key in ("v(clk)", "v(xpump.ck1)", "v(xpump.ck4)"):
        if key not in columns:
            raise WaveformError(f"no column {key}")
    time, level = columns["time"], vdd / 2
    start, end = span

    rises = [moment for moment, way in crossings(time, columns["v(clk)"], level) if way > 0 and start <= moment <= end]
    if len(rises) < 3:
        raise WaveformError(f"CLK rises {len(rises)} times in the read span where 3 are needed")
    highs = [pulse.width for pulse in pulses(time, columns["v(clk)"], level, high=True)
             if rises[0] <= pulse.start < rises[-1]]
    share = sum(highs) / (rises[-1] - rises[0])

    phases = [pulse for pulse in pulses(time, columns["v(xpump.ck1)"], level, high=True)
              if start <= pulse.start and pulse.end <= end]
    if not phases:
        raise WaveformError("CK1 has no high time wholly inside the read span")
    windows = pulses(time, columns["v(xpump.ck4)"], level, high=False)
    held = [max((window.width for window in windows if phase.start <= window.start and window.end <= phase.end),
                default=0.0) for phase in phases]
    return {"clk_mhz": 1e3 * (len(rises) - 1) / (rises[-1] - rises[0]), "clk_high_pct": 100 * share,
            "ck4_open": sum(width > 0 for width in held) / len(held), "ck4_window_ns": min(held)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/ring_pump.py")
    parser.add_argument("--res", choices=("typ", "bcs", "wcs"), help="section of cornerRES.lib in place of the corner's")
    parser.add_argument("--cap", choices=("typ", "bcs", "wcs"), help="section of cornerCAP.lib in place of the corner's")
    given = parser.parse_args(argv)
    swapped = {key: section for key, section in (("res", given.res), ("cap", given.cap)) if section}
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = passive_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), swapped)
        vdd = float(os.environ["SIGNOFF_VDD"])
        deck = run_deck(DECK.read_text(), header, Path(os.environ["SIGNOFF_NETLIST"]))
        figures = read_log(run_batch(deck, folder, RUN_DECK, RUN_LOG))
        figures.update(clocks(read_table(folder / TABLE), vdd, READ_SPAN_NS))
    except (OSError, KeyError, ValueError, StressError) as error:
        print(f"ring_pump: {error}", file=sys.stderr)
        return 1
    for key, section in swapped.items():
        print(f"passives: {key}_{section} in place of the corner's {key} section")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
