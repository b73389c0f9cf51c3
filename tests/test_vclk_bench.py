"""The measurement of the clock rail regulator's bench. The tables come from
tests/cases/vclk_bench/make_cases.py, or are written here for a single function."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rims.checks.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "vclk_bench"
CLEAN = CASES / "clean"
VDD = 1.2
K = 0.97


def load(name: str):
    # benches/ is no package, so a bench's script is loaded from its file
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


vclk = load("vclk")


def near(expected):
    """Equal to the hand value; the tables carry 12 digits, which leaves under 1e-6 of a mV."""
    return pytest.approx(expected, rel=1e-9, abs=1e-6)


def table(name: str, scale: str = "time") -> dict[str, list[float]]:
    return read_table(CASES / name, scale)


def clock_level(error_mv: float, vbus: float, vdd: float = VDD) -> float:
    """The VCLK that is error_mv off its set point at this VBUS."""
    return ((vbus + vdd) / 4 + error_mv / 1000) / K


def timed(rows: list[tuple[float, float, float]]) -> dict[str, list[float]]:
    """Columns from rows of (ns, VBUS, VCLK), as read_table gives them."""
    time, vbus, clock = (list(values) for values in zip(*rows))
    return {"time": time, "v(vbus)": vbus, "v(vclk)": clock}


def loop(rows: list[tuple[float, float, float]]) -> dict[str, list[float]]:
    frequency, gain, phase = (list(values) for values in zip(*rows))
    return {"frequency": frequency, "gain_db": gain, "gain_degrees": phase}


def run_with(tmp_path: Path, changes: dict[str, str | None]) -> Path:
    """A copy of the clean run with tables replaced by cases or by other clean tables, or removed."""
    folder = tmp_path / "run"
    shutil.copytree(CLEAN, folder)
    for name in changes:
        (folder / name).unlink()
    for name, replacement in changes.items():
        if replacement is not None:
            shutil.copy(CASES / replacement, folder / name)
    return folder


CLEAN_FIGURES = {
    "track_25_mv": 4.0, "track_18_mv": 6.0, "track_015_mv": 7.0, "pulsed_mv": -7.7, "pulse_shift_mv": -11.7,
    "track_mv": 7.7, "dropout_v": 3.45, "fall_mv": 25.0, "droop_mv": 100.0,
    "pm_light_deg": 60.0, "unity_light_mhz": 10 ** 5.5 / 1e6,
    "pm_heavy_deg": 110.0, "unity_heavy_mhz": 10 ** 4.25 / 1e6,
    "phase_margin_deg": 60.0, "vbus_ua": 0.5, "off_vdd_na": 6.25, "off_vbus_na": 480.0}
"""The clean run's figures by hand. The 25 MHz sweep is 4 mV high at 3.0 V and falls from 5 mV
to 15 mV below between 3.3 V and 3.6 V; the 18 MHz sweep's largest error is its first, 6 mV
low, and the 0.15 MHz sweep's its point at 3.0 V, 7 mV high, with larger ones above. The pulsed
run is 2 mV high with a triangular dip of 50 mV over 4 ns of each 10 ns, a mean dip of 10 mV,
so 2 - 0.97 * 10 = -7.7 mV. The light loop falls from 20 dB to -20 dB between 100 kHz and 1 MHz
with the phase from -100 to -140 degrees, the heavy one from 10 dB to -30 dB between 10 kHz and
100 kHz with the phase from -60 to -100 degrees."""


# the deck and the script

def test_the_script_reads_the_tables_the_deck_writes():
    deck = (ROOT / "benches" / "vclk.sp").read_text()
    loads = re.findall(r"^foreach load (.+)$", deck, re.MULTILINE)
    assert [f"sweep_{load}.txt" for load in loads[0].split()] == list(vclk.SWEEPS.values())
    assert [f"loop_{load}.txt" for load in loads[1].split()] == list(vclk.LOOPS.values())
    assert re.findall(r"^\s*wrdata (\S+) (.+)$", deck, re.MULTILINE) == [
        ("sweep_{$load}.txt", "v(vclk)"), ("pulsed.txt", "v(vbus) v(vclk)"), ("fall.txt", "v(vbus) v(vclk)"),
        ("droop.txt", "v(vbus) v(vclk)"), ("loop_{$load}.txt", "gain_db gain_degrees")]
    assert re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE) == list(vclk.CURRENTS)


def test_the_script_times_the_decks_pulses_and_edge():
    deck = (ROOT / "benches" / "vclk.sp").read_text()
    assert re.search(r"^ILOAD .* pulse\(0 \{ipk\} 6n 1n 1n 1n (\d+)n\)$", deck, re.MULTILINE)[1] == "10"
    assert vclk.PULSE_PERIOD_NS == 10.0
    assert re.search(r"^IEDGE .* pwl\(0 0 (\w+) 0 ", deck, re.MULTILINE)[1] == "1u"
    assert vclk.EDGE_NS == 1000.0


# error and tracking

@pytest.mark.parametrize("clock, bus, vdd, error", [
    (1.1, 3.0, 1.2, 17.0), (0.6, 1.2, 1.2, -18.0), (1.1, 3.0, 1.0, 67.0)])
def test_the_error_is_k_vclk_less_the_set_point(clock, bus, vdd, error):
    # (0.97 * 1.1 - 1.05) V, (0.97 * 0.6 - 0.6) V and (0.97 * 1.1 - 1.0) V
    assert vclk.error_mv(clock, bus, vdd) == near(error)


def test_the_sweep_errors_are_read_at_each_point():
    errors = vclk.sweep_errors(table("clean/sweep_1m.txt", "v-sweep"), VDD)
    assert [bus for bus, _ in errors] == near([1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3, 3.6])
    assert [error for _, error in errors] == near([2, -1, 0.5, 1, -3, 2, 4, -5, -15])


@pytest.mark.parametrize("errors", [
    [(1.2, -9.0), (2.1, 2.0), (3.0, 5.0)], [(1.2, 5.0), (2.1, 2.0), (3.0, -9.0)]])
def test_track_takes_the_largest_error_at_either_end(errors):
    assert vclk.track(errors) == near(9.0)


def test_track_counts_the_sweep_at_3_v_and_not_past_it():
    errors = [(2.4, 1.0), (3.0, -6.0), (3.0 + 1e-6, 50.0), (3.6, -80.0)]
    assert vclk.track(errors) == near(6.0)


@pytest.mark.parametrize("errors, says", [
    ([(1.2, 1.0), (2.999, 1.0)], "the sweep does not rise to 3.0 V"),
    ([(3.0, 1.0), (1.2, 1.0)], "the sweep does not rise to 3.0 V"),
    ([(3.05, 1.0), (3.6, 1.0)], "the sweep holds no point at or below 3.0 V")])
def test_a_sweep_that_misses_1_2_v_to_3_v_fails(errors, says):
    with pytest.raises(WaveformError, match=says):
        vclk.track(errors)


# dropout

def test_dropout_is_interpolated_where_the_error_passes_10_mv_below():
    assert vclk.dropout([(3.0, 0.0), (3.3, -5.0), (3.6, -15.0)]) == near(3.45)


@pytest.mark.parametrize("last, found", [(-10.0, 3.6), (-10.001, 3.3)])
def test_exactly_10_mv_below_is_no_dropout_and_just_past_is(last, found):
    assert vclk.dropout([(3.0, 0.0), (3.3, -10.0), (3.6, last)]) == near(found)


def test_dropout_is_the_first_fall_past_10_mv():
    # 1.2 V + 0.3 V * 10 / 20; the later fall at 2.1 V is left out
    assert vclk.dropout([(1.2, 0.0), (1.5, -20.0), (1.8, 0.0), (2.1, -30.0)]) == near(1.35)


def test_a_sweep_that_never_drops_out_gives_its_last_vbus():
    assert vclk.dropout([(1.2, 0.0), (3.0, -9.0), (3.6, 9.0)]) == near(3.6)


@pytest.mark.parametrize("start, fails", [(-10.0, False), (-10.001, True)])
def test_a_sweep_that_starts_past_10_mv_below_fails(start, fails):
    errors = [(1.2, start), (1.5, -12.0)]
    if fails:
        with pytest.raises(WaveformError, match="more than 10 mV below its set point from the sweep's start"):
            vclk.dropout(errors)
    else:
        assert vclk.dropout(errors) == near(1.2)


def test_a_sweep_that_starts_in_dropout_and_recovers_fails():
    with pytest.raises(WaveformError, match="from the sweep's start"):
        vclk.dropout([(1.2, -11.0), (1.5, 0.0), (1.8, -20.0)])


# pulsed run

def test_the_pulsed_error_is_the_mean_over_whole_periods_after_200_ns():
    # the start-up level before 160 ns and the spike after the last whole period at 260 ns are left out
    assert vclk.pulsed_error(table("clean/pulsed.txt"), VDD) == near(-7.7)


def test_the_pulsed_error_takes_the_mean_of_vbus():
    run = timed([(0.0, 2.9, 1.1), (200.0, 2.9, 1.1), (220.0, 3.1, 1.1), (240.0, 2.9, 1.1)])
    assert vclk.pulsed_error(run, VDD) == near(17.0)


@pytest.mark.parametrize("end, periods", [(240.0, None), (239.9, 3), (150.0, 0)])
def test_four_whole_periods_after_200_ns_are_needed(end, periods):
    run = timed([(0.0, 3.0, 1.1), (end, 3.0, 1.1)])
    if periods is None:
        assert vclk.pulsed_error(run, VDD) == near(17.0)
    else:
        with pytest.raises(WaveformError, match=f"the pulsed run holds {periods} whole periods after 200 ns"):
            vclk.pulsed_error(run, VDD)


def test_a_pulsed_table_just_short_of_four_periods_fails():
    with pytest.raises(WaveformError, match="holds 3 whole periods"):
        vclk.pulsed_error(table("pulsed_short.txt"), VDD)


def test_a_pulsed_table_of_exactly_four_periods_passes():
    assert vclk.pulsed_error(table("pulsed_four_periods.txt"), VDD) == near(-7.7)


# fall

def fall_run(moving: list[float]) -> dict[str, list[float]]:
    """VBUS from 3.0 V at 1000 ns to 1.2 V at 2400 ns, with the errors given at 1300, 1700 and
    2100 ns, 40 mV before the fall and -50 mV after it."""
    levels = [(0.0, 3.0, 0.0), (500.0, 3.0, 40.0), (1000.0, 3.0, 0.0)]
    levels += [(1000.0 + 400.0 * (index + 1) - 100.0, 3.0 - 1.8 * (300.0 + 400.0 * index) / 1400.0, error)
               for index, error in enumerate(moving)]
    levels += [(2400.0, 1.2, 0.0), (3000.0, 1.2, -50.0), (3400.0, 1.2, 0.0)]
    return timed([(moment, bus, clock_level(error, bus)) for moment, bus, error in levels])


def test_the_fall_error_is_the_largest_while_vbus_moves():
    assert vclk.fall(table("clean/fall.txt"), VDD) == near(25.0)


@pytest.mark.parametrize("moving", [[-25.0, 12.0, 5.0], [5.0, 12.0, -25.0], [5.0, 25.0, -12.0]])
def test_the_fall_takes_the_largest_error_early_or_late(moving):
    assert vclk.fall(fall_run(moving), VDD) == near(25.0)


def test_points_within_1_mv_of_either_level_are_not_moving():
    levels = [(0.0, 3.0, 0.0), (1000.0, 3.0 - 0.0005, 90.0), (1002.0, 3.0 - 0.002, 30.0), (1700.0, 2.1, 10.0),
              (2398.0, 1.2 + 0.002, -20.0), (2399.0, 1.2 + 0.0005, -90.0), (3400.0, 1.2, 0.0)]
    run = timed([(moment, bus, clock_level(error, bus)) for moment, bus, error in levels])
    assert vclk.fall(run, VDD) == near(30.0)


@pytest.mark.parametrize("bottom, fails", [(2.5, False), (2.501, True)])
def test_vbus_must_fall_at_least_half_a_volt(bottom, fails):
    run = timed([(0.0, 3.0, clock_level(0.0, 3.0)), (1000.0, 2.8, clock_level(-7.0, 2.8)),
                 (2000.0, bottom, clock_level(0.0, bottom))])
    if fails:
        with pytest.raises(WaveformError, match="VBUS falls only from 3.000 V to 2.501 V"):
            vclk.fall(run, VDD)
    else:
        assert vclk.fall(run, VDD) == near(7.0)


@pytest.mark.parametrize("levels, says", [
    ([(0.0, 3.0), (1000.0, 3.0), (2000.0, 3.0)], "VBUS falls only from 3.000 V to 3.000 V"),
    ([(0.0, 1.2), (1000.0, 2.1), (2000.0, 3.0)], "VBUS falls only from 1.200 V to 3.000 V"),
    ([(0.0, 3.0), (1000.0, 3.0), (1000.0, 1.2), (2000.0, 1.2)], "VBUS has no point between its two levels")])
def test_a_fall_where_vbus_does_not_move_down_fails(levels, says):
    run = timed([(moment, bus, clock_level(0.0, bus)) for moment, bus in levels])
    with pytest.raises(WaveformError, match=says):
        vclk.fall(run, VDD)


# droop

def test_the_droop_is_vclk_at_the_edge_less_its_lowest_after():
    # the run dips to 0.50 V before the edge, which is no droop
    assert vclk.droop(table("clean/droop.txt")) == near(100.0)


@pytest.mark.parametrize("dips", [(0.52, 0.58), (0.58, 0.52)])
def test_the_lowest_point_after_the_edge_counts_early_or_late(dips):
    run = timed([(0.0, 1.2, 0.62), (1000.0, 1.2, 0.62), (1010.0, 1.2, dips[0]), (1100.0, 1.2, 0.61),
                 (1500.0, 1.2, dips[1]), (2000.0, 1.2, 0.62)])
    assert vclk.droop(run) == near(100.0)


def test_vclk_at_the_edge_is_interpolated():
    # 0.61 V halfway between 995 ns and 1005 ns
    run = timed([(0.0, 1.2, 0.62), (995.0, 1.2, 0.62), (1005.0, 1.2, 0.60), (1100.0, 1.2, 0.55), (2000.0, 1.2, 0.62)])
    assert vclk.droop(run) == near(60.0)


def test_a_run_just_past_the_edge_counts_its_last_point():
    assert vclk.droop(timed([(0.0, 1.2, 0.62), (1000.0, 1.2, 0.62), (1000.5, 1.2, 0.60)])) == near(20.0)


@pytest.mark.parametrize("end", [999.0, 1000.0])
def test_a_droop_run_that_ends_at_or_before_the_edge_fails(end):
    with pytest.raises(WaveformError, match=f"the run ends at {end:g} ns, before the edge at 1000 ns"):
        vclk.droop(timed([(0.0, 1.2, 0.62), (500.0, 1.2, 0.62), (end, 1.2, 0.60)]))


def test_a_droop_table_that_ends_at_the_edge_fails():
    with pytest.raises(WaveformError, match="the run ends at 1000 ns"):
        vclk.droop(table("droop_ends_at_edge.txt"))


# phase margin

@pytest.mark.parametrize("name, margin, crossing", [
    ("clean/loop_6u.txt", 60.0, 10 ** 5.5), ("clean/loop_1m.txt", 110.0, 10 ** 4.25)])
def test_the_phase_margin_is_read_at_the_crossing_on_a_log_frequency_axis(name, margin, crossing):
    # 20 dB to -20 dB is halfway, 10 dB to -30 dB a quarter of the way, in log frequency and in phase
    assert vclk.phase_margin(table(name, "frequency")) == near((margin, crossing))


def test_a_point_at_exactly_0_db_is_the_crossing():
    gain = loop([(1e3, 20.0, -30.0), (1e4, 0.0, -80.0), (1e5, -20.0, -120.0)])
    assert vclk.phase_margin(gain) == near((100.0, 1e4))


def test_the_first_fall_through_0_db_counts():
    # two thirds of the way from 1 kHz to 10 kHz, where the phase is -70 degrees
    gain = loop([(1e3, 20.0, -30.0), (1e4, -10.0, -90.0), (1e5, 5.0, -100.0), (1e6, -10.0, -170.0)])
    assert vclk.phase_margin(gain) == near((110.0, 1e3 * 10 ** (2 / 3)))


@pytest.mark.parametrize("rows, says", [
    ([(1e3, 0.0, -10.0), (1e4, -20.0, -90.0)], "the loop gain starts at 0.0 dB, not above 0 dB"),
    ([(1e3, 20.0, -10.0), (1e4, 0.001, -90.0)], "the loop gain never falls through 0 dB")])
def test_a_loop_gain_that_does_not_fall_through_0_db_fails(rows, says):
    with pytest.raises(WaveformError, match=says):
        vclk.phase_margin(loop(rows))


@pytest.mark.parametrize("name, says", [
    ("loop_never_crosses.txt", "the loop gain never falls through 0 dB"),
    ("loop_starts_below.txt", r"the loop gain starts at -1.0 dB, not above 0 dB")])
def test_a_loop_table_that_does_not_fall_through_0_db_fails(name, says):
    with pytest.raises(WaveformError, match=says):
        vclk.phase_margin(table(name, "frequency"))


def test_a_loop_table_without_its_phase_fails():
    gain = loop([(1e3, 20.0, -10.0), (1e4, -20.0, -90.0)])
    del gain["gain_degrees"]
    with pytest.raises(WaveformError, match="no column gain_degrees"):
        vclk.phase_margin(gain)


# currents

def test_the_currents_are_read_in_any_order(tmp_path):
    expected = {"vbus_ua": 0.5, "off_vdd_na": 6.25, "off_vbus_na": 480.0}
    assert vclk.read_currents(CLEAN / "currents.txt") == expected
    path = tmp_path / "currents.txt"
    path.write_text("off_vbus_na = 4.8e2\nvbus_ua = 0.5\noff_vdd_na=6.25\n")
    assert vclk.read_currents(path) == expected


@pytest.mark.parametrize("name, says", [
    ("currents_repeated.txt", r"line 4 is not one of vbus_ua, off_vdd_na, off_vbus_na once: 'off_vdd_na = 7'"),
    ("currents_unknown.txt", r"line 2 is not one of vbus_ua, off_vdd_na, off_vbus_na once: 'off_vdd_ua = 6.25'"),
    ("currents_missing.txt", r"no off_vbus_na$"),
    ("currents_word.txt", r"line 1 holds no number: 'vbus_ua = 0.5u'"),
    ("absent.txt", "no such file")])
def test_a_currents_file_with_a_wrong_or_missing_line_fails(name, says):
    with pytest.raises(WaveformError, match=says):
        vclk.read_currents(CASES / name)


def test_a_current_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("vbus_ua = nan\noff_vdd_na = 6.25\noff_vbus_na = 480\n")
    with pytest.raises(WaveformError, match="line 1 is not finite"):
        vclk.read_currents(path)


# the whole run

def test_every_figure_of_a_clean_run():
    figures = vclk.measure_folder(CLEAN, VDD)
    assert list(figures) == list(CLEAN_FIGURES)
    assert figures == near(CLEAN_FIGURES)


@pytest.mark.parametrize("changes, figures", [
    ({}, {"track_015_mv": 7.0, "pulsed_mv": -7.7, "track_mv": 7.7}),
    ({"pulsed.txt": "pulsed_small.txt"}, {"track_015_mv": 7.0, "pulsed_mv": 2.0, "track_mv": 7.0}),
    ({"sweep_6u.txt": "clean/sweep_0.72m.txt", "sweep_0.72m.txt": "clean/sweep_6u.txt",
      "pulsed.txt": "pulsed_small.txt"}, {"track_18_mv": 7.0, "track_015_mv": 6.0, "track_mv": 7.0})])
def test_the_track_figure_is_the_worst_of_the_sweeps_and_the_pulsed_run(tmp_path, changes, figures):
    measured = vclk.measure_folder(run_with(tmp_path, changes), VDD)
    assert {name: measured[name] for name in figures} == near(figures)


def test_the_pulse_shift_is_taken_against_the_25_mhz_sweep_at_3_v(tmp_path):
    # the 2 mV pulsed run against the sweep's 4 mV at 3.0 V
    measured = vclk.measure_folder(run_with(tmp_path, {"pulsed.txt": "pulsed_small.txt"}), VDD)
    assert measured["pulse_shift_mv"] == near(-2.0)


@pytest.mark.parametrize("changes, light, heavy", [
    ({}, 60.0, 110.0), ({"loop_6u.txt": "clean/loop_1m.txt", "loop_1m.txt": "clean/loop_6u.txt"}, 110.0, 60.0)])
def test_the_phase_margin_is_the_lower_of_the_two_loads_either_way_round(tmp_path, changes, light, heavy):
    measured = vclk.measure_folder(run_with(tmp_path, changes), VDD)
    margins = (measured["pm_light_deg"], measured["pm_heavy_deg"], measured["phase_margin_deg"])
    assert margins == near((light, heavy, 60.0))


def test_main_prints_every_figure_of_a_clean_run(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CLEAN))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vclk.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "track_25_mv = 4.0000", "track_18_mv = 6.0000", "track_015_mv = 7.0000", "pulsed_mv = -7.7000",
        "pulse_shift_mv = -11.7000", "track_mv = 7.7000", "dropout_v = 3.4500", "fall_mv = 25.0000",
        "droop_mv = 100.0000", "pm_light_deg = 60.0000", "unity_light_mhz = 0.3162", "pm_heavy_deg = 110.0000",
        "unity_heavy_mhz = 0.0178", "phase_margin_deg = 60.0000", "vbus_ua = 0.5000", "off_vdd_na = 6.2500",
        "off_vbus_na = 480.0000"]


@pytest.mark.parametrize("name, replacement, says", [
    ("sweep_6u.txt", None, "sweep_6u.txt: no such waveform"),
    ("sweep_0.72m.txt", "sweep_no_vclk.txt", "sweep_0.72m.txt: no column v(vclk)"),
    ("sweep_1m.txt", "sweep_short.txt", "sweep_1m.txt: the sweep does not rise to 3.0 V"),
    ("sweep_1m.txt", "clean/pulsed.txt", "sweep_1m.txt: no v-sweep column"),
    ("pulsed.txt", "pulsed_word.txt", "pulsed.txt: line 6 is not all numbers"),
    ("pulsed.txt", "pulsed_short.txt", "pulsed.txt: the pulsed run holds 3 whole periods after 200 ns"),
    ("fall.txt", "fall_short_row.txt", "fall.txt: line 6 has 2 values for 3 columns"),
    ("fall.txt", "fall_flat.txt", "fall.txt: VBUS falls only from 3.000 V to 3.000 V"),
    ("droop.txt", None, "droop.txt: no such waveform"),
    ("droop.txt", "droop_ends_at_edge.txt", "droop.txt: the run ends at 1000 ns, before the edge"),
    ("loop_6u.txt", "loop_never_crosses.txt", "loop_6u.txt: the loop gain never falls through 0 dB"),
    ("loop_1m.txt", "loop_starts_below.txt", "loop_1m.txt: the loop gain starts at -1.0 dB"),
    ("loop_1m.txt", "clean/sweep_1m.txt", "loop_1m.txt: no frequency column"),
    ("currents.txt", None, "currents.txt: no such file"),
    ("currents.txt", "currents_repeated.txt", "currents.txt: line 4 is not one of"),
    ("currents.txt", "currents_unknown.txt", "currents.txt: line 2 is not one of"),
    ("currents.txt", "currents_missing.txt", "currents.txt: no off_vbus_na"),
    ("currents.txt", "currents_word.txt", "currents.txt: line 1 holds no number")])
def test_main_fails_on_a_bad_or_missing_table_and_names_it(tmp_path, capsys, name, replacement, says):
    folder = run_with(tmp_path, {name: replacement})
    assert vclk.main(["--folder", str(folder)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1 and printed.err.startswith("vclk: ") and says in printed.err


def test_main_fails_on_a_loop_table_from_0_hz(tmp_path, capsys):
    folder = run_with(tmp_path, {"loop_6u.txt": "loop_zero_hz.txt"})
    assert vclk.main(["--folder", str(folder)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.startswith("vclk: loop_6u.txt: ")


def test_the_script_runs_as_signoff_calls_it(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(CLEAN), "SIGNOFF_VDD": "1.2"}
    run = subprocess.run([sys.executable, "benches/vclk.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert len(run.stdout.splitlines()) == len(CLEAN_FIGURES)
    assert "phase_margin_deg = 60.0000" in run.stdout.splitlines()

    # at VDD = 1.0 V every set point is 50 mV lower
    environment["SIGNOFF_VDD"] = "1.0"
    run = subprocess.run([sys.executable, "benches/vclk.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "pulsed_mv = 42.3000" in run.stdout.splitlines()

    environment |= {"SIGNOFF_DIR": str(run_with(tmp_path, {"droop.txt": None})), "SIGNOFF_VDD": "1.2"}
    run = subprocess.run([sys.executable, "benches/vclk.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 1 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("vclk: ") and "droop.txt" in run.stderr
