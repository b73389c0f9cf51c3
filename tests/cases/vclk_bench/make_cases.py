"""Writes the synthetic wrdata tables of tests/test_vclk_bench.py into this folder. The tables
are committed with this script, which is rerun after a change to a case:
python3 tests/cases/vclk_bench/make_cases.py."""

from __future__ import annotations

from collections.abc import Callable
from pathlib import Path

FOLDER = Path(__file__).parent
VDD = 1.2
K = 0.97
SWEEP_HEADER = "v-sweep v(vclk)"
TIME_HEADER = "time v(vbus) v(vclk)"
LOOP_HEADER = "frequency gain_db gain_degrees"

# sweeps, one point each 0.3 V from 1.2 V to 3.6 V
SWEEP_VBUS = [round(1.2 + 0.3 * index, 6) for index in range(9)]
SWEEP_ERRORS_MV = {
    "sweep_1m.txt": [2, -1, 0.5, 1, -3, 2, 4, -5, -15],
    "sweep_0.72m.txt": [-6, 1, 2, 1, 0, -1, 2, 3, 1],
    "sweep_6u.txt": [1, 2, 1, 0, -1, 3, 7, 20, 30],
}

# pulsed run, times in ns
PULSE_BASE_MV = 2.0
PULSE_DIP_V = 0.05
PULSED_END = 263.0

FALL_START, FALL_END, FALL_TOP, FALL_BOTTOM = 1000.0, 2400.0, 3.0, 1.2
FALL_ERRORS_MV = [(0.0, 0), (500.0, 40), (1000.0, 0), (1300.0, 12), (1700.0, -25), (2100.0, 20),
                  (2400.0, 0), (3000.0, -50), (3400.0, 0)]

DROOP_VCLK = [(0.0, 0.62), (500.0, 0.50), (990.0, 0.62), (1000.0, 0.62), (1002.0, 0.60), (1010.0, 0.52),
              (1050.0, 0.58), (1500.0, 0.61), (2000.0, 0.62)]

LOOPS = {
    "loop_6u.txt": [(1e3, 40, -10), (1e4, 30, -30), (1e5, 20, -100), (1e6, -20, -140), (1e7, -40, -170)],
    "loop_1m.txt": [(1e3, 30, -20), (1e4, 10, -60), (1e5, -30, -100), (1e6, -50, -150)],
}

CURRENTS = "vbus_ua = 0.5\noff_vdd_na = 6.25\noff_vbus_na = 480\n"


def clock_level(error_mv: float, vbus: float) -> float:
    """The VCLK that is error_mv off its set point at this VBUS."""
    return ((vbus + VDD) / 4 + error_mv / 1000) / K


def write(name: str, header: str, rows: list[tuple[float, ...]]) -> None:
    # 12 digits, where ngspice writes 8, keep the hand-computed figures exact to 1e-6 mV
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path = FOLDER / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_timed(name: str, rows: list[tuple[float, float, float]]) -> None:
    """A time table from rows of (ns, VBUS, VCLK), written in seconds as ngspice does."""
    write(name, TIME_HEADER, [(moment * 1e-9, vbus, vclk) for moment, vbus, vclk in rows])


def sweep(errors: list[float], vbus: list[float] = SWEEP_VBUS) -> list[tuple[float, float]]:
    return [(bus, clock_level(error, bus)) for bus, error in zip(vbus, errors)]


def pulsed(end: float, dips_from: int, dip: float = PULSE_DIP_V,
           spike: bool = True) -> list[tuple[float, float, float]]:
    """VCLK held PULSE_BASE_MV above its set point at VBUS = 3.0 V, with a triangular dip from
    6 ns to 10 ns into each 10 ns period, deepest at 8 ns; before the dips it starts 0.1 V
    high, and a spike follows the last whole period."""
    base = clock_level(PULSE_BASE_MV, 3.0)
    rows = [(0.0, 3.0, base + 0.1), (10.0 * dips_from - 10, 3.0, base + 0.1), (10.0 * dips_from, 3.0, base)]
    period = dips_from
    while 10.0 * period + 10 <= end:
        start = 10.0 * period
        rows += [(start + 6, 3.0, base), (start + 8, 3.0, base - dip), (start + 10, 3.0, base)]
        period += 1
    if spike and 10.0 * period + 1.5 < end:
        rows.append((10.0 * period + 1.5, 3.0, base + 0.5))
    if rows[-1][0] < end:
        rows.append((end, 3.0, base))
    return rows


def fall_vbus(moment: float) -> float:
    share = min(max((moment - FALL_START) / (FALL_END - FALL_START), 0.0), 1.0)
    return FALL_TOP + (FALL_BOTTOM - FALL_TOP) * share


def fall(errors: list[tuple[float, float]]) -> list[tuple[float, float, float]]:
    return [(moment, fall_vbus(moment), clock_level(error, fall_vbus(moment))) for moment, error in errors]


def droop(points: list[tuple[float, float]]) -> list[tuple[float, float, float]]:
    return [(moment, 1.2, vclk) for moment, vclk in points]


def garble(name: str, source: str, change: Callable[[list[str]], list[str]]) -> None:
    """A copy of the source table with its fifth row changed."""
    lines = (FOLDER / source).read_text().splitlines()
    lines[5] = " ".join(change(lines[5].split()))
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main() -> None:
    # clean run
    for name, errors in SWEEP_ERRORS_MV.items():
        write(f"clean/{name}", SWEEP_HEADER, sweep(errors))
    write_timed("clean/pulsed.txt", pulsed(PULSED_END, dips_from=16))
    write_timed("clean/fall.txt", fall(FALL_ERRORS_MV))
    write_timed("clean/droop.txt", droop(DROOP_VCLK))
    for name, rows in LOOPS.items():
        write(f"clean/{name}", LOOP_HEADER, rows)
    (FOLDER / "clean" / "currents.txt").write_text(CURRENTS)

    # a pulsed run whose period mean is 2 mV high, under the sweeps' largest error
    write_timed("pulsed_small.txt", pulsed(PULSED_END, dips_from=16, dip=0.0, spike=False))

    # just at and just short of the four whole periods after 200 ns
    write_timed("pulsed_four_periods.txt", pulsed(240.0, dips_from=16, spike=False))
    write_timed("pulsed_short.txt", pulsed(239.9, dips_from=16, spike=False))

    # missing or garbled
    write("sweep_no_vclk.txt", "v-sweep", [(bus,) for bus in SWEEP_VBUS])
    write("sweep_short.txt", SWEEP_HEADER, sweep([1, 2, 1, 0, -1, 3], SWEEP_VBUS[:6]))
    garble("pulsed_word.txt", "clean/pulsed.txt", lambda words: words[:2] + ["1.08e"])
    garble("fall_short_row.txt", "clean/fall.txt", lambda words: words[:2])
    write_timed("fall_flat.txt", [(moment, 3.0, clock_level(0, 3.0)) for moment, _ in FALL_ERRORS_MV])
    write_timed("droop_ends_at_edge.txt", droop(DROOP_VCLK[:4]))
    write("loop_never_crosses.txt", LOOP_HEADER, [(1e3, 40, -10), (1e4, 30, -30), (1e5, 20, -100), (1e6, 0.5, -140)])
    write("loop_starts_below.txt", LOOP_HEADER, [(1e3, -1, -10), (1e4, 5, -30), (1e5, -20, -100)])
    write("loop_zero_hz.txt", LOOP_HEADER, [(0.0, 10, 0), (1e3, -10, -90), (1e4, -30, -95)])
    (FOLDER / "currents_repeated.txt").write_text(CURRENTS + "off_vdd_na = 7\n")
    (FOLDER / "currents_unknown.txt").write_text(CURRENTS.replace("off_vdd_na", "off_vdd_ua"))
    (FOLDER / "currents_missing.txt").write_text(CURRENTS.replace("off_vbus_na = 480\n", ""))
    (FOLDER / "currents_word.txt").write_text(CURRENTS.replace("0.5", "0.5u"))


if __name__ == "__main__":
    main()
