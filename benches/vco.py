"""Frequencies, currents, start time and the shortest CLK pulse across a SEL toggle of the
ring oscillator, from the tables that benches/vco.sp writes: python3 benches/vco.py [--folder RUN] [--vdd 1.2]."""

from __future__ import annotations

import argparse
import os
import statistics
import sys
from contextlib import contextmanager
from pathlib import Path

from rims.checks.waveform import WaveformError, crossings, mean_over, pulses, read_table

Columns = dict[str, list[float]]

FAST = "fast.txt"
SLOW = "slow.txt"
PHASES = ("0.02", "0.17", "0.34", "0.51", "0.68", "0.85")
"""The deck's toggle phases, written as they stand in its foreach lists, as ngspice puts them in the file names."""
TOGGLES = tuple(f"{way}_{phase}.txt" for way in ("slow_to_fast", "fast_to_slow") for phase in PHASES)
COLUMNS = {"en": "v(en)", "sel": "v(sel)", "clk": "v(clk)", "supply": "i(vsupply)",
           "fast_starve": "i(vfastcopy)", "slow_starve": "i(vslowcopy)"}
FAST_PERIODS = 5
FAST_RISES = 8
SLOW_RISES = 2


def signals(columns: Columns) -> Columns:
    """The bench's signals by short name, each source current turned into the current it delivers."""
    found = {"time": columns["time"]}
    for name, key in COLUMNS.items():
        if key not in columns:
            raise WaveformError(f"no column {key}")
        # ngspice gives a source's current as negative while it delivers
        found[name] = [-value for value in columns[key]] if key.startswith("i(") else columns[key]
    return found


def rises(time: list[float], values: list[float], level: float) -> list[float]:
    return [moment for moment, direction in crossings(time, values, level) if direction > 0]


def clock_rises(wave: Columns, level: float, needed: int) -> tuple[float, list[float]]:
    """The first EN rise and the CLK rises after it, of which there must be at least needed."""
    enable = rises(wave["time"], wave["en"], level)
    if not enable:
        raise WaveformError("EN never rises")
    found = [moment for moment in rises(wave["time"], wave["clk"], level) if moment > enable[0]]
    if len(found) < needed:
        raise WaveformError(f"CLK rises {len(found)} times after EN where {needed} are needed")
    return enable[0], found


def measure_fast(columns: Columns, vdd: float) -> dict[str, float]:
    """Frequency, currents and duty over the last five complete CLK periods, and the start from EN."""
    wave = signals(columns)
    time, level = wave["time"], vdd / 2
    enable, found = clock_rises(wave, level, FAST_RISES)

    # last five periods
    edges = found[-FAST_PERIODS - 1:]
    start, end = edges[0], edges[-1]
    period = (end - start) / FAST_PERIODS
    high = [pulse.width for pulse in pulses(time, wave["clk"], level, high=True) if start <= pulse.start < end]

    return {
        "fast_mhz": 1000 / period,
        "fast_current_ua": mean_over(time, wave["supply"], start, end) * 1e6,
        "start_ns": found[1] - enable,
        "fast_starve_ua": mean_over(time, wave["fast_starve"], start, end) * 1e6,
        "duty_pct": 100 * statistics.mean(high) / period,
    }


def measure_slow(columns: Columns, vdd: float) -> dict[str, float]:
    """Frequency and currents over the first CLK period after EN."""
    wave = signals(columns)
    time, level = wave["time"], vdd / 2
    _, found = clock_rises(wave, level, SLOW_RISES)
    start, end = found[0], found[1]
    return {
        "slow_khz": 1e6 / (end - start),
        "slow_current_ua": mean_over(time, wave["supply"], start, end) * 1e6,
        "slow_starve_na": mean_over(time, wave["slow_starve"], start, end) * 1e9,
    }


def shortest_pulse(columns: Columns, vdd: float) -> float:
    """The shortest complete CLK pulse, high or low, that ends after the one SEL toggle."""
    wave = signals(columns)
    time, level = wave["time"], vdd / 2
    toggles = crossings(time, wave["sel"], level)
    if len(toggles) != 1:
        raise WaveformError(f"SEL crosses {len(toggles)} times where it should toggle once")
    toggle = toggles[0][0]

    widths = [pulse.width for high in (True, False) for pulse in pulses(time, wave["clk"], level, high)
              if pulse.end > toggle]
    if not widths:
        raise WaveformError("no complete CLK pulse ends after the SEL toggle")
    return min(widths)


@contextmanager
def naming(table: str):
    """Names the table in a failure to measure it."""
    try:
        yield
    except WaveformError as error:
        raise WaveformError(f"{table}: {error}") from None


def measure_toggles(tables: dict[str, Columns], vdd: float, fast_mhz: float) -> dict[str, float]:
    """The shortest CLK pulse over the toggle tables, also as a fraction of half the fast period."""
    if not tables:
        raise WaveformError("no toggle table")
    widths = []
    for table, columns in tables.items():
        with naming(table):
            widths.append(shortest_pulse(columns, vdd))
    shortest = min(widths)
    return {"min_pulse_ns": shortest, "min_pulse_fraction": shortest / (500 / fast_mhz)}


def measure_folder(folder: Path, vdd: float) -> dict[str, float]:
    """Every figure of the bench from the tables of one run of the deck."""
    tables = {table: read_table(folder / table) for table in (FAST, SLOW, *TOGGLES)}
    with naming(FAST):
        figures = measure_fast(tables[FAST], vdd)
    with naming(SLOW):
        figures |= measure_slow(tables[SLOW], vdd)
    toggles = {table: tables[table] for table in TOGGLES}
    return figures | measure_toggles(toggles, vdd, figures["fast_mhz"])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="vco")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)

    # Every figure is measured before any is printed, so a failing table leaves no partial list.
    try:
        figures = measure_folder(args.folder, args.vdd)
    except WaveformError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
