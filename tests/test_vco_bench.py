"""The measurement of the ring oscillator's bench, and the waveform reading that it shares
with the phase generator's bench. The tables come from tests/cases/ring_vco/make_cases.py."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rims.checks import waveform
from rims.checks.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ring_vco"
CLEAN = CASES / "clean"
VDD = 1.2
TIGHT = 1e-9
PHASES = ("0.02", "0.17", "0.34", "0.51", "0.68", "0.85")
IN_FLIGHT = {"0.02": 1.0, "0.17": 1.0, "0.34": 1.0, "0.51": 1.5, "0.68": 1.5, "0.85": 1.5}
"""From fast to slow, the fast pulse in flight at the toggle (1 ns high, 1.5 ns low) is the
only complete pulse after it, so the pulse that began before the toggle must count."""


def load(name: str):
    # benches/ is no package, so a bench's script is loaded from its file
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


vco = load("vco")
phase_timing = load("phase_timing")


def table(name: str) -> dict[str, list[float]]:
    return read_table(CASES / name)


def broken_run(tmp_path: Path, table_name: str, replacement: str | None) -> Path:
    """A copy of the clean run with one table replaced by a case, or removed."""
    folder = tmp_path / "run"
    shutil.copytree(CLEAN, folder)
    (folder / table_name).unlink()
    if replacement is not None:
        shutil.copy(CASES / replacement, folder / table_name)
    return folder


# clean waves

def test_fast_figures_of_a_clean_wave():
    # The last five periods are 2.5 ns with 1 ns high. The supply draws 120 uA high and
    # 60 uA low, the fast copy 25 uA and 15 uA. The wave has exactly the eight rises needed,
    # and its first period of 3 ns, 2 ns high, lies outside the five.
    figures = vco.measure_fast(table("clean/fast.txt"), VDD)
    assert figures == pytest.approx({"fast_mhz": 400.0, "fast_current_ua": 84.0, "start_ns": 4.0,
                                     "fast_starve_ua": 19.0, "duty_pct": 40.0}, rel=TIGHT)


def test_slow_figures_of_a_clean_wave():
    # One period of 8000 ns with 3000 ns high and exactly the two rises needed. The supply
    # draws 10 uA high and 4 uA low, the slow copy 300 nA and 200 nA.
    figures = vco.measure_slow(table("clean/slow.txt"), VDD)
    assert figures == pytest.approx({"slow_khz": 125.0, "slow_current_ua": 6.25, "slow_starve_na": 237.5}, rel=TIGHT)


@pytest.mark.parametrize("name, width", [(f"slow_to_fast_{phase}.txt", 1.0) for phase in PHASES]
                         + [(f"fast_to_slow_{phase}.txt", width) for phase, width in IN_FLIGHT.items()])
def test_each_toggle_table_gives_its_shortest_pulse(name, width):
    assert vco.shortest_pulse(table(f"clean/{name}"), VDD) == pytest.approx(width, rel=TIGHT)


def test_the_toggle_tables_are_the_decks():
    lists = [line.split()[2:] for line in (ROOT / "benches" / "vco.sp").read_text().splitlines()
             if line.strip().startswith("foreach phase")]
    assert lists == [list(PHASES), list(PHASES)]
    assert sorted(vco.TOGGLES) == sorted(f"{way}_{phase}.txt" for way in ("slow_to_fast", "fast_to_slow")
                                         for phase in PHASES)


def test_toggle_figures_of_clean_waves():
    tables = {name: table(f"clean/{name}") for name in vco.TOGGLES}
    figures = vco.measure_toggles(tables, VDD, 400.0)
    assert figures == pytest.approx({"min_pulse_ns": 1.0, "min_pulse_fraction": 0.8}, rel=TIGHT)


def test_main_prints_every_figure_of_a_clean_run(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CLEAN))
    assert vco.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "fast_mhz = 400.0000", "fast_current_ua = 84.0000", "start_ns = 4.0000", "fast_starve_ua = 19.0000",
        "duty_pct = 40.0000", "slow_khz = 125.0000", "slow_current_ua = 6.2500", "slow_starve_na = 237.5000",
        "min_pulse_ns = 1.0000", "min_pulse_fraction = 0.8000"]


def test_the_script_runs_as_signoff_calls_it(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(CLEAN), "SIGNOFF_VDD": "1.2"}
    run = subprocess.run([sys.executable, "benches/vco.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "min_pulse_fraction = 0.8000" in run.stdout

    environment["SIGNOFF_DIR"] = str(broken_run(tmp_path, "slow.txt", None))
    run = subprocess.run([sys.executable, "benches/vco.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and "slow.txt" in run.stderr


# shortest pulse

@pytest.mark.parametrize("name, width", [
    ("short_high_first.txt", 0.6), ("short_high_last.txt", 0.6), ("short_low.txt", 0.4)])
def test_the_shortest_pulse_is_found_in_either_order_and_level(name, width):
    # each table also holds a 0.3 ns runt before the toggle and a pulse cut by its end, both left out
    assert vco.shortest_pulse(table(name), VDD) == pytest.approx(width, rel=TIGHT)


@pytest.mark.parametrize("names", [("short_low.txt", "short_high_first.txt"), ("short_high_last.txt", "short_low.txt")])
def test_the_shortest_pulse_is_taken_over_every_table(names):
    figures = vco.measure_toggles({name: table(name) for name in names}, VDD, 400.0)
    assert figures == pytest.approx({"min_pulse_ns": 0.4, "min_pulse_fraction": 0.32}, rel=TIGHT)


# failures

@pytest.mark.parametrize("measure, says", [
    (vco.measure_fast, "CLK rises 0 times after EN where 8"), (vco.measure_slow, "CLK rises 0 times after EN where 2"),
    (vco.shortest_pulse, "no complete CLK pulse")])
def test_a_table_with_no_clock_edge_fails(measure, says):
    with pytest.raises(WaveformError, match=says):
        measure(table("no_clk_edge.txt"), VDD)


@pytest.mark.parametrize("name, says", [
    ("toggle_no_sel.txt", "SEL crosses 0 times"), ("toggle_two_sel.txt", "SEL crosses 2 times"),
    ("toggle_no_pulse_after.txt", "no complete CLK pulse ends after the SEL toggle")])
def test_a_toggle_table_without_one_toggle_and_a_pulse_after_it_fails(name, says):
    with pytest.raises(WaveformError, match=says):
        vco.measure_toggles({name: table(name)}, VDD, 400.0)


@pytest.mark.parametrize("measure, name, says", [
    (vco.measure_fast, "fast_seven_rises.txt", "CLK rises 7 times after EN where 8 are needed"),
    (vco.measure_slow, "slow_one_rise.txt", "CLK rises 1 times after EN where 2 are needed")])
def test_a_table_just_short_of_its_rises_fails(measure, name, says):
    with pytest.raises(WaveformError, match=says):
        measure(table(name), VDD)


@pytest.mark.parametrize("name, says", [
    ("garbled_word.txt", "line 6 is not all numbers"), ("garbled_short_row.txt", "line 6 has 6 values for 7 columns"),
    ("absent.txt", "no such waveform")])
def test_a_garbled_or_missing_table_fails(name, says):
    with pytest.raises(WaveformError, match=says):
        table(name)


def test_a_table_without_a_current_fails(tmp_path):
    lines = (CLEAN / "slow.txt").read_text().splitlines()
    path = tmp_path / "slow.txt"
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(WaveformError, match=r"no column i\(vslowcopy\)"):
        vco.measure_slow(read_table(path), VDD)


@pytest.mark.parametrize("name, replacement, says", [
    ("fast_to_slow_0.85.txt", None, "fast_to_slow_0.85.txt: no such waveform"),
    ("slow_to_fast_0.02.txt", "garbled_word.txt", "slow_to_fast_0.02.txt: line 6 is not all numbers"),
    ("slow_to_fast_0.34.txt", "toggle_no_sel.txt", "slow_to_fast_0.34.txt: SEL crosses 0 times"),
    ("fast.txt", "fast_seven_rises.txt", "fast.txt: CLK rises 7 times"),
    ("slow.txt", "no_clk_edge.txt", "slow.txt: CLK rises 0 times")])
def test_main_fails_on_a_bad_or_missing_table_and_names_it(tmp_path, capsys, name, replacement, says):
    folder = broken_run(tmp_path, name, replacement)
    assert vco.main(["--folder", str(folder)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1 and says in printed.err


# shared waveform reading

@pytest.mark.parametrize("name", ["WaveformError", "Pulse", "read_table", "crossings", "pulses"])
def test_the_phase_timing_names_are_the_shared_ones(name):
    assert getattr(phase_timing, name) is getattr(waveform, name)


@pytest.mark.parametrize("name", ["dead_times", "window_margins", "stop_time", "enb_delay", "measure", "main"])
def test_the_phase_timing_measurement_stays_in_its_script(name):
    assert callable(getattr(phase_timing, name))


def test_the_waveform_module_imports_no_cell():
    probe = "import sys, rims.checks.waveform; print(sorted(m for m in sys.modules if m.startswith('rims.cells')))"
    found = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "[]"
