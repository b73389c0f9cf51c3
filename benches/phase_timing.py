"""Dead times, window margins, starts and stops of the phase generator, from ngspice
wrdata tables: python3 benches/phase_timing.py LABEL=FILE [LABEL=FILE ...] [--vdd 1.2]."""

from __future__ import annotations

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

from rims.checks.waveform import Pulse, WaveformError, crossings, pulses, read_table

SIGNALS = ("clk", "en", "c1", "c2", "c3", "c4", "enb")
STOP_BAND = 0.1
"""An output counts as stopped within 10% of the supply from its stopped level."""


def signals(columns: dict[str, list[float]]) -> dict[str, list[float]]:
    """The generator's signals, found as v(name) or name."""
    found = {"time": columns["time"]}
    for name in SIGNALS:
        for key in (f"v({name})", name):
            if key in columns:
                found[name] = columns[key]
                break
        else:
            raise WaveformError(f"no column for {name}")
    return found


def dead_times(first: list[Pulse], second: list[Pulse]) -> dict[str, list[Pulse]]:
    """Gaps from the end of each pulse to the start of the next pulse of the other phase,
    as spans from the one to the other, by order ("12" from a first-phase pulse to a second).

    Pulses are taken in order of start. A gap is negative where the two overlap;
    a pulse that lies wholly inside one of the other phase gives a negative gap too."""
    timeline = sorted([(pulse, "1") for pulse in first] + [(pulse, "2") for pulse in second],
                      key=lambda item: item[0].start)
    gaps: dict[str, list[Pulse]] = {"12": [], "21": []}
    for (before, which), (after, other) in zip(timeline, timeline[1:]):
        if which != other:
            gaps[which + other].append(Pulse(before.end, after.start))
    return gaps


def window_margins(windows: list[Pulse], phases: list[Pulse]) -> tuple[list[float], list[float]]:
    """Margins of each low window inside the high time of the phase it overlaps most:
    from the phase's rise to the window's fall, and from the window's rise to the
    phase's fall. A window that overlaps no phase pulse has both margins at minus its width."""
    opening, closing = [], []
    for window in windows:
        best, overlap = None, 0.0
        for phase in phases:
            shared = min(window.end, phase.end) - max(window.start, phase.start)
            if shared > overlap:
                best, overlap = phase, shared
        if best is None:
            opening.append(-window.width)
            closing.append(-window.width)
        else:
            opening.append(window.start - best.start)
            closing.append(best.end - window.end)
    return opening, closing


def enabled_spans(time: list[float], enable: list[float], level: float) -> tuple[list[float], list[float]]:
    """Times at which EN rises and falls."""
    edges = crossings(time, enable, level)
    return [t for t, d in edges if d > 0], [t for t, d in edges if d < 0]


def narrowest_start(pulses_of: list[Pulse], rises: list[float]) -> float:
    """The smallest ratio of a first pulse after an EN rise to the output's median pulse."""
    if not pulses_of:
        raise WaveformError("an output has no pulse")
    normal = statistics.median(pulse.width for pulse in pulses_of)
    ratios = []
    for rise in rises:
        after = [pulse for pulse in pulses_of if pulse.start > rise]
        if after:
            ratios.append(after[0].width / normal)
    return min(ratios) if ratios else math.nan


def stop_time(wave: dict[str, list[float]], vdd: float, falls: list[float], rises: list[float]) -> float:
    """Longest time from EN falling (or the run's start) until every output sits at its
    stopped level for the rest of that EN-low span. A span that ends unstopped counts as its whole length."""
    time = wave["time"]
    stopped_high = {"c3", "c4", "enb"}
    starts = ([time[0]] if wave["en"][0] < vdd / 2 else []) + falls
    worst = 0.0
    for start in starts:
        later_rises = [rise for rise in rises if rise > start]
        end = later_rises[0] if later_rises else time[-1]
        last_out = start
        for index, moment in enumerate(time):
            if not start <= moment <= end:
                continue
            for name in ("c1", "c2", "c3", "c4", "enb"):
                value = wave[name][index]
                out = value < (1 - STOP_BAND) * vdd if name in stopped_high else value > STOP_BAND * vdd
                if out:
                    last_out = moment
        worst = max(worst, last_out - start)
    return worst


def enb_delay(wave: dict[str, list[float]], vdd: float) -> float:
    """Longest delay from an EN edge to the opposite ENB edge; infinite when one is missing."""
    time, level = wave["time"], vdd / 2
    enable = crossings(time, wave["en"], level)
    inverted = crossings(time, wave["enb"], level)
    if len(enable) != len(inverted):
        return math.inf
    worst = 0.0
    for (t_en, d_en), (t_enb, d_enb) in zip(enable, inverted):
        if d_en == d_enb or t_enb < t_en:
            return math.inf
        worst = max(worst, t_enb - t_en)
    return worst


def measure(columns: dict[str, list[float]], vdd: float) -> dict[str, float]:
    wave = signals(columns)
    time, level = wave["time"], vdd / 2
    for name in SIGNALS:
        if not crossings(time, wave[name], level):
            raise WaveformError(f"{name} has no edge")
    rises, falls = enabled_spans(time, wave["en"], level)
    high = {name: pulses(time, wave[name], level, high=True) for name in ("c1", "c2")}
    low = {name: pulses(time, wave[name], level, high=False) for name in ("c3", "c4")}
    for name, found in (high | low).items():
        if not found:
            raise WaveformError(f"{name} has no complete pulse")

    gaps = dead_times(high["c1"], high["c2"])
    if not gaps["12"] or not gaps["21"]:
        raise WaveformError("C1 and C2 never follow one another")
    every = [gap.width for gap in gaps["12"] + gaps["21"]]
    # the longest dead time is taken only where EN stays high across the gap
    edges = rises + falls
    running = [gap.width for gap in gaps["12"] + gaps["21"]
               if not any(gap.start <= edge <= gap.end for edge in edges)]
    open3, close3 = window_margins(low["c3"], high["c2"])
    open4, close4 = window_margins(low["c4"], high["c1"])
    starts = [narrowest_start(found, rises) for found in (high | low).values()]
    return {
        "dead_ns": min(every),
        "dead12_ns": min(gap.width for gap in gaps["12"]),
        "dead21_ns": min(gap.width for gap in gaps["21"]),
        "dead_max_ns": max(running) if running else math.nan,
        "window_ns": min(open3 + close3 + open4 + close4),
        "open3_ns": min(open3),
        "close3_ns": min(close3),
        "open4_ns": min(open4),
        "close4_ns": min(close4),
        "window3_ns": statistics.median(pulse.width for pulse in low["c3"]),
        "window4_ns": statistics.median(pulse.width for pulse in low["c4"]),
        "start_ratio": min(starts),
        "stop_ns": stop_time(wave, vdd, falls, rises),
        "enb_delay_ns": enb_delay(wave, vdd),
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="phase_timing")
    parser.add_argument("tables", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)

    # A table is written with wr_singlescale and wr_vecnames, and a relative name is
    # found in the run's folder. Each figure is printed under its label, so a bench
    # can measure several runs; a missing or garbled table, or a signal with no edge,
    # fails the bench.
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for item in args.tables:
            label, _, name = item.partition("=")
            if not label or not name:
                raise WaveformError(f"{item!r} is not LABEL=FILE")
            figures = measure(read_table(folder / name), args.vdd)
            for key, value in figures.items():
                stem, _, unit = key.rpartition("_ns")
                named = f"{stem}_{label}_ns" if unit == "" and stem else f"{key}_{label}"
                print(f"{named} = {value:.4f}")
    except WaveformError as error:
        print(f"phase_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
