"""Tracking, dropout, droop, fall, phase margin and currents of the clock rail regulator, from the
tables that benches/vclk.sp writes: python3 benches/vclk.py [--folder RUN] [--vdd 1.2]."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from rims.checks.waveform import WaveformError, mean_over, read_table, value_at

K = 0.97
"""The clock swing over VCLK that the regulator is built for, k of the plan."""

SWEEPS = {"25": "sweep_1m.txt", "18": "sweep_0.72m.txt", "015": "sweep_6u.txt"}
LOOPS = {"light": "loop_6u.txt", "heavy": "loop_1m.txt"}
TRACK_TOP_V = 3.0
DROPOUT_MV = 10.0
"""VCLK no longer follows once it is this far below its set point, the tracking limit."""

PULSE_PERIOD_NS = 10.0
PULSED_FROM_NS = 200.0
EDGE_NS = 1000.0
CURRENTS = ("vbus_ua", "off_vdd_na", "off_vbus_na")

Columns = dict[str, list[float]]


def error_mv(vclk: float, vbus: float, vdd: float) -> float:
    """k VCLK less its set point (VBUS + VDD) / 4, in mV."""
    return (K * vclk - (vbus + vdd) / 4) * 1000


def column(table: Columns, name: str) -> list[float]:
    if name not in table:
        raise WaveformError(f"no column {name}")
    return table[name]


def sweep_errors(table: Columns, vdd: float) -> list[tuple[float, float]]:
    """(VBUS, error in mV) at each point of a dc sweep."""
    vbus, vclk = column(table, "v-sweep"), column(table, "v(vclk)")
    return [(bus, error_mv(clock, bus, vdd)) for bus, clock in zip(vbus, vclk)]


def track(errors: list[tuple[float, float]]) -> float:
    """The largest error magnitude from the start of the sweep up to TRACK_TOP_V."""
    inside = [abs(error) for bus, error in errors if bus <= TRACK_TOP_V + 1e-9]
    if not inside:
        raise WaveformError(f"the sweep holds no point at or below {TRACK_TOP_V} V")
    if errors[0][0] > errors[-1][0] or max(bus for bus, _ in errors) < TRACK_TOP_V:
        raise WaveformError(f"the sweep does not rise to {TRACK_TOP_V} V")
    return max(inside)


def dropout(errors: list[tuple[float, float]]) -> float:
    """The VBUS, interpolated, at which the error first falls DROPOUT_MV below zero; the
    sweep's last VBUS where it never does."""
    if errors[0][1] < -DROPOUT_MV:
        raise WaveformError(f"VCLK is more than {DROPOUT_MV:g} mV below its set point from the sweep's start")
    for (bus0, error0), (bus1, error1) in zip(errors, errors[1:]):
        if error1 < -DROPOUT_MV <= error0:
            return bus0 + (bus1 - bus0) * (-DROPOUT_MV - error0) / (error1 - error0)
    return errors[-1][0]


def pulsed_error(table: Columns, vdd: float) -> float:
    """The error of the period mean over whole pulse periods after PULSED_FROM_NS."""
    time = column(table, "time")
    # a run that ends on a period's end reads a hair short of it in ns
    periods = math.floor((time[-1] - PULSED_FROM_NS) / PULSE_PERIOD_NS + 1e-6)
    if periods < 4:
        raise WaveformError(f"the pulsed run holds {max(periods, 0)} whole periods after {PULSED_FROM_NS:g} ns")
    end = PULSED_FROM_NS + periods * PULSE_PERIOD_NS
    vclk = mean_over(time, column(table, "v(vclk)"), PULSED_FROM_NS, end)
    vbus = mean_over(time, column(table, "v(vbus)"), PULSED_FROM_NS, end)
    return error_mv(vclk, vbus, vdd)


def fall(table: Columns, vdd: float) -> float:
    """The largest error magnitude while VBUS moves."""
    time, vbus, vclk = column(table, "time"), column(table, "v(vbus)"), column(table, "v(vclk)")
    start, end = vbus[0], vbus[-1]
    if start - end < 0.5:
        raise WaveformError(f"VBUS falls only from {start:.3f} V to {end:.3f} V")
    moving = [index for index, bus in enumerate(vbus) if end + 1e-3 < bus < start - 1e-3]
    if not moving:
        raise WaveformError("VBUS has no point between its two levels")
    return max(abs(error_mv(vclk[index], vbus[index], vdd)) for index in moving)


def droop(table: Columns) -> float:
    """VCLK just before the edge less its lowest level after it, in mV."""
    time, vclk = column(table, "time"), column(table, "v(vclk)")
    if time[-1] <= EDGE_NS:
        raise WaveformError(f"the run ends at {time[-1]:g} ns, before the edge at {EDGE_NS:g} ns")
    before = value_at(time, vclk, EDGE_NS)
    lowest = min(value for moment, value in zip(time, vclk) if moment > EDGE_NS)
    return (before - lowest) * 1000


def phase_margin(table: Columns) -> tuple[float, float]:
    """(margin in degrees, unity-gain frequency in Hz) at the first fall of the loop gain through 0 dB."""
    frequency, gain, phase = (column(table, name) for name in ("frequency", "gain_db", "gain_degrees"))
    if frequency[0] <= 0:
        raise WaveformError(f"the frequencies start at {frequency[0]:g} Hz, not above zero")
    if gain[0] <= 0:
        raise WaveformError(f"the loop gain starts at {gain[0]:.1f} dB, not above 0 dB")
    for index in range(1, len(gain)):
        if gain[index] <= 0 < gain[index - 1]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            degrees = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180.0 + degrees, crossing
    raise WaveformError("the loop gain never falls through 0 dB")


def read_currents(path: Path) -> dict[str, float]:
    """The op currents the deck prints into currents.txt, each once."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    found: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in CURRENTS or name in found:
            raise WaveformError(f"{path}: line {number} is not one of {', '.join(CURRENTS)} once: {line!r}")
        try:
            found[name] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds no number: {line!r}") from None
        if not math.isfinite(found[name]):
            raise WaveformError(f"{path}: line {number} is not finite")
    missing = [name for name in CURRENTS if name not in found]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return found


def named(table: str, measure, *arguments):
    try:
        return measure(*arguments)
    except WaveformError as error:
        raise WaveformError(f"{table}: {error}") from None


def measure_folder(folder: Path, vdd: float) -> dict[str, float]:
    """Every figure of the bench from the files of one run of the deck."""
    figures: dict[str, float] = {}
    errors = {}
    for rate, name in SWEEPS.items():
        errors[rate] = named(name, sweep_errors, read_table(folder / name, "v-sweep"), vdd)
        figures[f"track_{rate}_mv"] = named(name, track, errors[rate])
    figures["pulsed_mv"] = named("pulsed.txt", pulsed_error, read_table(folder / "pulsed.txt"), vdd)
    at_top = min(errors["25"], key=lambda point: abs(point[0] - TRACK_TOP_V))
    figures["pulse_shift_mv"] = figures["pulsed_mv"] - at_top[1]
    figures["track_mv"] = max(*(figures[f"track_{rate}_mv"] for rate in SWEEPS), abs(figures["pulsed_mv"]))
    figures["dropout_v"] = named(SWEEPS["25"], dropout, errors["25"])
    figures["fall_mv"] = named("fall.txt", fall, read_table(folder / "fall.txt"), vdd)
    figures["droop_mv"] = named("droop.txt", droop, read_table(folder / "droop.txt"))
    for load, name in LOOPS.items():
        margin, crossing = named(name, phase_margin, read_table(folder / name, "frequency"))
        figures[f"pm_{load}_deg"] = margin
        figures[f"unity_{load}_mhz"] = crossing / 1e6
    figures["phase_margin_deg"] = min(figures["pm_light_deg"], figures["pm_heavy_deg"])
    figures |= read_currents(folder / "currents.txt")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="vclk")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)

    # Every figure is measured before any is printed, so a failing table leaves no partial list.
    try:
        figures = measure_folder(args.folder, args.vdd)
    except WaveformError as error:
        print(f"vclk: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
