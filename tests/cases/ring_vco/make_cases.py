"""Writes the synthetic wrdata tables of tests/test_vco_bench.py into this folder. The tables
are committed with this script, which is rerun after a change to a case:
python3 tests/cases/ring_vco/make_cases.py."""

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path(__file__).parent
HEADER = "time v(en) v(sel) v(clk) i(vsupply) i(vfastcopy) i(vslowcopy)"
VDD = 1.2
RAMP = 0.1
"""Each edge ramps linearly over 0.1 ns centred on its time, so that it crosses VDD/2 exactly then."""
PHASES = ("0.02", "0.17", "0.34", "0.51", "0.68", "0.85")

# times in ns
ENABLE = 10.05
FAST_PERIOD, FAST_HIGH = 2.5, 1.0
SLOW_PERIOD, SLOW_HIGH = 8000.0, 3000.0
SLOW_FIRST = 12.05
TOGGLE = 13.5


@dataclass(frozen=True)
class Logic:
    """A logic signal from its starting level through its edges."""

    edges: tuple[float, ...] = ()
    starts_high: bool = False

    def at(self, moment: float) -> float:
        high = self.starts_high
        for edge in self.edges:
            begin = edge - RAMP / 2
            if moment <= begin:
                break
            if moment < edge + RAMP / 2:
                part = (moment - begin) / RAMP
                return VDD * (1 - part if high else part)
            high = not high
        return VDD if high else 0.0


@dataclass(frozen=True)
class Draw:
    """A current in A that follows CLK between its values at CLK low and CLK high."""

    high: float
    low: float

    def at(self, clock: float) -> float:
        return self.low + (self.high - self.low) * clock / VDD


FAST_SUPPLY = Draw(120e-6, 60e-6)
FAST_COPY = Draw(25e-6, 15e-6)
SLOW_SUPPLY = Draw(10e-6, 4e-6)
SLOW_COPY = Draw(300e-9, 200e-9)
IDLE_COPY = Draw(1e-9, 1e-9)


def write(name: str, end: float, clock: list[float], select: Logic = Logic(), supply: Draw = FAST_SUPPLY,
          fast_copy: Draw = FAST_COPY, slow_copy: Draw = IDLE_COPY) -> None:
    """One table, sampled at its start and end and at both ends of every ramp, in which the
    sources deliver their currents and so read negative, as ngspice gives them."""
    enable, clk = Logic((ENABLE,)), Logic(tuple(clock))
    moments = {0.0, end}
    for signal in (enable, select, clk):
        for edge in signal.edges:
            moments |= {edge - RAMP / 2, edge + RAMP / 2}
    rows = [HEADER]
    for moment in sorted(moments):
        level = clk.at(moment)
        values = [moment * 1e-9, enable.at(moment), select.at(moment), level,
                  -supply.at(level), -fast_copy.at(level), -slow_copy.at(level)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path = FOLDER / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def fast_edges(rises: int) -> list[float]:
    """A first period of 3 ns, 2 ns of it high, then the steady fast wave, in all that many rises."""
    edges = [11.05, 13.05]
    for index in range(rises - 1):
        rise = 14.05 + index * FAST_PERIOD
        edges += [rise, rise + FAST_HIGH]
    return edges


def slow_edges(rises: int) -> list[float]:
    edges = []
    for index in range(rises):
        rise = SLOW_FIRST + index * SLOW_PERIOD
        edges += [rise, rise + SLOW_HIGH]
    return edges


def continued(edges: list[float], first: float, end: float, high: float, low: float) -> list[float]:
    """The edges, then more from first on with the given high and low widths, up to the end."""
    # CLK starts low, so after an odd number of edges it is high
    found, moment = list(edges), first
    while moment + RAMP / 2 < end:
        found.append(moment)
        moment += high if len(found) % 2 else low
    return found


def slow_to_fast(phase: str) -> None:
    """The pulse in flight ends 0.5 ns after the toggle, and the fast wave follows for three periods."""
    toggle = SLOW_FIRST + float(phase) * SLOW_PERIOD
    end = toggle + 3 * FAST_PERIOD
    before = [edge for edge in slow_edges(2) if edge < toggle]
    clock = continued(before, toggle + 0.5, end, FAST_HIGH, FAST_PERIOD - FAST_HIGH)
    write(f"clean/slow_to_fast_{phase}.txt", end, clock, Logic((toggle,)))


def fast_to_slow(phase: str) -> None:
    """The pulse in flight ends at its fast time, and the slow wave follows."""
    natural = fast_edges(14)
    toggle = natural[2 * 11] + float(phase) * FAST_PERIOD
    end = toggle + 0.6 * SLOW_PERIOD
    before = [edge for edge in natural if edge < toggle]
    landing = natural[len(before)]
    clock = continued(before, landing, end, SLOW_HIGH, SLOW_PERIOD - SLOW_HIGH)
    write(f"clean/fast_to_slow_{phase}.txt", end, clock, Logic((toggle,), starts_high=True))


def garble(name: str, source: str, change: Callable[[list[str]], list[str]]) -> None:
    """A copy of the source table with its fifth row changed."""
    lines = (FOLDER / source).read_text().splitlines()
    words = lines[5].split()
    lines[5] = " ".join(change(words))
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main() -> None:
    # clean runs
    clock = fast_edges(8)
    write("clean/fast.txt", clock[-2] + 2.0, clock, Logic(starts_high=True))
    write("clean/slow.txt", 12000.0, slow_edges(2), supply=SLOW_SUPPLY, fast_copy=IDLE_COPY, slow_copy=SLOW_COPY)
    for phase in PHASES:
        slow_to_fast(phase)
        fast_to_slow(phase)

    # unequal pulses after the toggle, with a 0.3 ns runt before it and a cut pulse at the end
    select = Logic((TOGGLE,))
    write("short_high_first.txt", 19.0, [11.05, 11.35, 14.05, 14.65, 16.15, 17.35, 18.85], select)
    write("short_high_last.txt", 19.0, [11.05, 11.35, 14.05, 15.25, 16.75, 17.35, 18.85], select)
    write("short_low.txt", 19.1, [11.05, 11.35, 14.05, 15.05, 15.45, 16.45, 17.95, 18.95], select)

    # missing edges
    write("no_clk_edge.txt", 20.0, [], select)
    write("toggle_no_sel.txt", 19.0, [11.05, 11.35, 14.05, 14.65, 16.15, 17.35, 18.85])
    write("toggle_two_sel.txt", 19.0, [11.05, 11.35, 14.05, 14.65, 16.15, 17.35, 18.85], Logic((TOGGLE, 17.0)))
    write("toggle_no_pulse_after.txt", 14.0, [11.05, 11.35, 12.05], select)

    # just past the limits
    clock = fast_edges(7)
    write("fast_seven_rises.txt", clock[-2] + 2.0, clock, Logic(starts_high=True))
    write("slow_one_rise.txt", 7000.0, slow_edges(1), supply=SLOW_SUPPLY, fast_copy=IDLE_COPY, slow_copy=SLOW_COPY)

    # garbled
    garble("garbled_word.txt", "clean/fast.txt", lambda words: words[:3] + ["1.20000e"] + words[4:])
    garble("garbled_short_row.txt", "clean/fast.txt", lambda words: words[:-1])


if __name__ == "__main__":
    main()
