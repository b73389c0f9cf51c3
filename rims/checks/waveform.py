"""Reading of ngspice wrdata tables and the edges and pulses of their signals, shared by
the benches' post scripts."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that is missing, garbled, or has no edge where one is needed."""


@dataclass(frozen=True)
class Pulse:
    """One pulse away from a signal's resting level, from its first to its second crossing, in ns."""

    start: float
    end: float

    @property
    def width(self) -> float:
        return self.end - self.start


def read_table(path: Path) -> dict[str, list[float]]:
    """Columns of a wrdata table by lower-case name, the scale under "time", in ns for time."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: no table")
    header = [name.lower() for name in lines[0]]
    columns: dict[str, list[float]] = {name: [] for name in header}
    if len(columns) != len(header):
        raise WaveformError(f"{path}: repeated column name in {lines[0]}")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    if "time" not in columns:
        raise WaveformError(f"{path}: no time column")
    columns["time"] = [value * 1e9 for value in columns["time"]]
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def crossings(time: list[float], values: list[float], level: float) -> list[tuple[float, int]]:
    """Times at which the values pass through level, with +1 rising and -1 falling."""
    found = []
    above = values[0] > level
    for index in range(1, len(values)):
        now = values[index] > level
        if now != above:
            t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if now else -1))
            above = now
    return found


def pulses(time: list[float], values: list[float], level: float, high: bool) -> list[Pulse]:
    """Complete pulses above level (high) or below it (not high); a pulse cut by either end of the run is left out."""
    edges = crossings(time, values, level)
    start_direction = 1 if high else -1
    found, start = [], None
    for moment, direction in edges:
        if direction == start_direction:
            start = moment
        elif start is not None:
            found.append(Pulse(start, moment))
            start = None
    return found
