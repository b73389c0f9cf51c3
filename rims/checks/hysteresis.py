"""Hand check of the comparator's hysteresis: the thesis's expression for the
source-coupled pair with positive feedback (section 5.2.2), evaluated with the
input devices' currents at the static trip points.

The sweeps come from benches/trip_currents.sp as ngspice wrdata files with a
single scale: INP, OUT, then the drain current and transconductance of the
input devices M1 (gate INP) and M2 (gate INN)."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("inp", "out", "i1", "i2", "gm1", "gm2")
THRESHOLD_V = 0.6


class HysteresisError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    inp: float
    out: float
    i1: float
    i2: float
    gm1: float
    gm2: float


def read_sweep(path: str | Path) -> list[Point]:
    """Every row of a sweep; a missing file, a short row or a word that is
    not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise HysteresisError(f"no sweep file {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise HysteresisError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise HysteresisError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise HysteresisError(f"{path}:{number}: a value is not finite")
        points.append(Point(*values))
    if len(points) < 2:
        raise HysteresisError(f"{path}: fewer than two points")
    return points


def fold(points: list[Point], rising: bool, threshold: float = THRESHOLD_V) -> Point:
    """The last point before OUT crosses the threshold, in a sweep whose INP
    rises (OUT going high) or falls (OUT going low). The sweep must run the
    way it is said to and cross exactly once."""
    steps = [later.inp - earlier.inp for earlier, later in zip(points, points[1:])]
    if not all(step > 0 if rising else step < 0 for step in steps):
        raise HysteresisError(f"the sweep does not {'rise' if rising else 'fall'} throughout")
    crossings = [index for index, (earlier, later) in enumerate(zip(points, points[1:]))
                 if (earlier.out < threshold) != (later.out < threshold)]
    if len(crossings) != 1:
        raise HysteresisError(f"OUT crosses {threshold} V {len(crossings)} times, expected once")
    before = points[crossings[0]]
    if (before.out < threshold) != rising:
        raise HysteresisError(f"OUT crosses the wrong way for a {'rising' if rising else 'falling'} sweep")
    return before


def gain_factor(current: float, gm: float) -> float:
    """k'(W/L) of the thesis, for which i = k'(W/L) Vov^2, from a device's current and gm."""
    if current <= 0 or gm <= 0:
        raise HysteresisError(f"current {current} A and gm {gm} S must both be positive")
    return gm * gm / (4 * current)


def trigger_level(on: float, off: float, k: float) -> float:
    """The thesis's trip point, the difference of the two gate-source voltages:
    sqrt(i_on / k) - sqrt(i_off / k)."""
    if on <= 0 or off <= 0 or k <= 0:
        raise HysteresisError("currents and k'(W/L) must be positive")
    return math.sqrt(on / k) - math.sqrt(off / k)


def hand_hysteresis_mv(rising: Point, falling: Point) -> float:
    """V_trig+ less V_trig- from the currents at the two folds. At the rising
    fold M1 carries the larger current, at the falling fold M2; the device
    that carries it gives k'(W/L)."""
    upper = trigger_level(rising.i1, rising.i2, gain_factor(rising.i1, rising.gm1))
    lower = -trigger_level(falling.i2, falling.i1, gain_factor(falling.i2, falling.gm2))
    return (upper - lower) * 1e3


def feedback_ratio(point: Point) -> float:
    """alpha as the simulation shows it: the larger input current over the smaller."""
    return max(point.i1, point.i2) / min(point.i1, point.i2)


def agrees(simulated: float, hand: float, factor: float = 1.5) -> bool:
    return simulated > 0 and hand > 0 and 1 / factor <= simulated / hand <= factor
