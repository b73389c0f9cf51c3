"""Reading of ngspice wrdata tables and the edges and pulses of their signals, shared by
the benches' post scripts."""

from __future__ import annotations

import bisect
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


def read_table(path: Path, scale: str = "time") -> dict[str, list[float]]:
    """Columns of a wrdata table by lower-case name, with the scale given, which must
    rise; a time scale is given in ns."""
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
    if scale not in columns:
        raise WaveformError(f"{path}: no {scale} column")
    if scale == "time":
        columns["time"] = [value * 1e9 for value in columns["time"]]
    steps = columns[scale]
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise WaveformError(f"{path}: {scale} runs backwards")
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


def value_at(time: list[float], values: list[float], moment: float) -> float:
    """The value at moment, interpolated between the samples either side."""
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def mean_over(time: list[float], values: list[float], start: float, end: float) -> float:
    """The mean from start to end by the trapezoid rule, with both ends interpolated."""
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, end)
    inside = list(zip(time[first:last], values[first:last]))
    points = [(start, value_at(time, values, start)), *inside, (end, value_at(time, values, end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)
