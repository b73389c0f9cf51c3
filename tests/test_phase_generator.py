"""The phase generator's parameters and netlist, and the waveform measurement of its bench."""

import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from rims.cells.phase_generator import PhaseGenerator, PhaseGeneratorParameters, gates, transistors
from rims.checks.netlist import parse
from rims.params import Mosfet, ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "phase_generator"
STEP = 0.005

# benches/ is no package, so the bench's script is loaded from its file
spec = importlib.util.spec_from_file_location("phase_timing", ROOT / "benches" / "phase_timing.py")
phase_timing = importlib.util.module_from_spec(spec)
sys.modules["phase_timing"] = phase_timing
spec.loader.exec_module(phase_timing)


def nmos(width: float, length: float = 0.13, fingers: int = 1) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def pmos(width: float, length: float = 0.13, fingers: int = 1) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length, fingers)


# parameters

def test_defaults_and_bounds_are_accepted():
    defaults = PhaseGeneratorParameters()
    assert (defaults.stages, defaults.dead_stages) == (3, 2)
    PhaseGeneratorParameters(stages=3, dead_stages=2)
    PhaseGeneratorParameters(stages=9, dead_stages=8)
    PhaseGeneratorParameters(delay_nmos=nmos(0.3, 0.5), delay_pmos=pmos(2.0, 0.5))
    PhaseGeneratorParameters(delay_nmos=nmos(2.0, 2.0), delay_pmos=pmos(0.3, 2.0))
    PhaseGeneratorParameters(late_nmos=nmos(0.3, 0.5), late_pmos=pmos(2.0, 0.5))
    PhaseGeneratorParameters(late_nmos=nmos(2.0, 2.0), late_pmos=pmos(0.3, 2.0))
    PhaseGeneratorParameters(entry_nmos=nmos(0.3, 0.3), entry_pmos=pmos(2.0, 0.3))
    PhaseGeneratorParameters(entry_nmos=nmos(2.0, 1.0), entry_pmos=pmos(0.3, 1.0))
    PhaseGeneratorParameters(logic_nmos=nmos(0.3, 0.3), logic_pmos=pmos(2.0, 0.3))


@pytest.mark.parametrize("changes, says", [
    ({"stages": 1}, "stages"), ({"stages": 11}, "stages"), ({"stages": 2}, "stages"), ({"stages": 10}, "stages"),
    ({"stages": 4}, "odd"), ({"stages": 3.0}, "stages"), ({"stages": True}, "stages"), ({"stages": "3"}, "stages"),
    ({"dead_stages": 0}, "dead_stages"), ({"dead_stages": 4}, "dead_stages"), ({"dead_stages": 1}, "dead_stages"),
    ({"stages": 5, "dead_stages": 3}, "even"), ({"stages": 5, "dead_stages": 6}, "dead_stages"),
    ({"dead_stages": 2.0}, "dead_stages"), ({"dead_stages": False}, "dead_stages"),
    ({"entry_nmos": nmos(0.3, 0.295), "entry_pmos": pmos(0.6, 0.295)}, "entry_nmos length"),
    ({"entry_nmos": nmos(0.3, 1.005), "entry_pmos": pmos(0.6, 1.005)}, "entry_nmos length"),
    ({"delay_nmos": nmos(0.5, 0.495), "delay_pmos": pmos(1.0, 0.495)}, "delay_nmos length"),
    ({"delay_nmos": nmos(0.5, 2.005), "delay_pmos": pmos(1.0, 2.005)}, "delay_nmos length"),
    ({"late_nmos": nmos(0.5, 0.495), "late_pmos": pmos(1.0, 0.495)}, "late_nmos length"),
    ({"late_nmos": nmos(0.5, 2.005), "late_pmos": pmos(1.0, 2.005)}, "late_nmos length"),
    ({"logic_nmos": nmos(0.5, 0.305), "logic_pmos": pmos(1.0, 0.305)}, "logic_nmos length"),
    ({"output_nmos": nmos(1.0, 0.305), "output_pmos": pmos(2.0, 0.305)}, "output_nmos length"),
    ({"logic_nmos": nmos(0.3 - STEP)}, "logic_nmos width"), ({"logic_pmos": pmos(2.0 + STEP)}, "logic_pmos width"),
    ({"delay_nmos": nmos(0.3 - STEP, 1.0)}, "delay_nmos width"),
    ({"delay_pmos": pmos(2.0 + STEP, 1.0)}, "delay_pmos width"),
    ({"late_pmos": pmos(2.0 + STEP, 1.35)}, "late_pmos width"),
    ({"entry_nmos": nmos(0.3 - STEP, 0.5)}, "entry_nmos width"),
    ({"output_nmos": nmos(2.0 + STEP)}, "output_nmos width"), ({"output_pmos": pmos(0.3 - STEP)}, "output_pmos width"),
])
def test_values_just_past_each_bound_are_refused(changes, says):
    with pytest.raises(ParameterError, match=says):
        replace(PhaseGeneratorParameters(), **changes)


@pytest.mark.parametrize("changes, says", [
    ({"logic_nmos": pmos(0.5)}, "sg13_lv_nmos"), ({"output_pmos": nmos(2.0)}, "sg13_lv_pmos"),
    ({"delay_nmos": "nmos"}, "sg13_lv_nmos"), ({"output_nmos": nmos(0.5, fingers=2)}, "one finger"),
    ({"logic_pmos": pmos(1.0, 0.15)}, "one length"), ({"delay_pmos": pmos(1.0, 1.2)}, "one length"),
    ({"late_nmos": nmos(0.5, 1.2)}, "one length"), ({"entry_pmos": pmos(0.6, 0.6)}, "one length"),
    ({"late_pmos": nmos(1.0, 1.35)}, "sg13_lv_pmos"),
])
def test_wrong_devices_are_refused(changes, says):
    with pytest.raises(ParameterError, match=says):
        replace(PhaseGeneratorParameters(), **changes)


# netlist

def test_every_device_is_a_thin_oxide_kit_mos():
    circuit = parse(PhaseGenerator().netlist())["phase_generator"]
    assert circuit.ports == ("VDD", "VSS", "CLK", "EN", "C1", "C2", "C3", "C4", "ENB")
    assert len(circuit.elements) == 116
    for element in circuit.elements:
        assert element.name.startswith("X"), element.name
        assert element.model in ("sg13_lv_nmos", "sg13_lv_pmos"), element
        assert set(element.parameters) == {"w", "l", "ng"}, element
        body = "VSS" if element.model == "sg13_lv_nmos" else "VDD"
        assert element.nets[3] == body, element


def test_every_net_is_driven_once_and_used():
    parameters = PhaseGeneratorParameters()
    outputs = [gate.output for gate in gates(parameters)]
    assert len(outputs) == len(set(outputs))
    used = {net for gate in gates(parameters) for net in gate.inputs}
    assert used - set(outputs) == {"CLK", "EN"}
    assert set(outputs) - used == {"C1", "C2", "C3", "C4", "ENB"}


def test_gates_join_their_devices_as_drawn():
    by_name = {gate.name: gate for gate in gates(PhaseGeneratorParameters())}
    nand = {name: (drain, gate, source) for name, drain, gate, source, _, _ in transistors(by_name["window1_gate"])}
    assert nand["window1_gate_na"] == ("window1_b", "late1", "window1_gate_middle")
    assert nand["window1_gate_nb"] == ("window1_gate_middle", "primary1", "VSS")
    assert nand["window1_gate_pa"] == ("window1_b", "late1", "VDD")
    nor = {name: (drain, source) for name, drain, _, source, _, _ in transistors(by_name["primary2_gate"])}
    assert nor["primary2_gate_pa"] == ("primary2_gate_upper", "VDD")
    assert nor["primary2_gate_pc"] == ("primary2", "primary2_gate_lower")
    assert by_name["primary2_gate"].inputs[2] == "dead1"
    stage = {name: (drain, gate, source) for name, drain, gate, source, _, _ in transistors(by_name["delay1_2"])}
    assert stage == {"delay1_2_nload": ("VSS", "delay1_1", "VSS"), "delay1_2_n": ("delay1_2", "delay1_1", "VSS"),
                     "delay1_2_pload": ("VDD", "delay1_1", "VDD"), "delay1_2_p": ("delay1_2", "delay1_1", "VDD")}


@pytest.mark.parametrize("name, state, clock, output", [
    ("arm_gate", "armed", "clock_b", "armed_b"), ("run_gate", "running", "CLK", "running_b")])
def test_the_clock_pmos_of_each_oai21_sits_next_to_the_output(name, state, clock, output):
    # with the state input high, the series node then follows the output and is never left floating at VDD
    gate = {gate.name: gate for gate in gates(PhaseGeneratorParameters())}[name]
    pmos = {gate_net: (drain, source) for _, drain, gate_net, source, _, model in transistors(gate) if model.is_pmos}
    assert pmos[state] == (f"{name}_upper", "VDD")
    assert pmos[clock] == (output, f"{name}_upper")


def test_long_stages_meet_no_fast_edge():
    parameters = PhaseGeneratorParameters()
    found = gates(parameters)
    driver = {gate.output: gate for gate in found}
    long = {gate.name for gate in found if gate.kind == "delay"}
    entries = {"entry1", "entry2"}
    assert len(long) == 4 * parameters.stages
    for gate in found:
        for net in gate.inputs:
            if gate.name in long:
                # a long stage takes the slow edge of the entry inverter or of another long stage
                assert driver[net].name in long | entries, (gate.name, net)
            elif net in driver and driver[net].name in long:
                # a long node meets only a min-length inverter, whose own output cannot kick it past a rail
                assert gate.kind == "inverter" and gate.nmos == parameters.logic_nmos, (gate.name, net)
        if gate.name in entries:
            assert driver[gate.inputs[0]].kind == "nor3"


@pytest.mark.parametrize("stages, dead_stages", [(3, 2), (5, 2), (5, 4), (9, 8)])
def test_every_copy_of_a_primary_keeps_its_sense(stages, dead_stages):
    driver = {gate.output: gate for gate in gates(PhaseGeneratorParameters(stages=stages, dead_stages=dead_stages))}
    for phase in (1, 2):
        for net in (f"C{phase}", f"late{phase}", f"dead{phase}"):
            turns, found = 0, net
            while found != f"primary{phase}":
                gate = driver[found]
                assert gate.kind in ("inverter", "delay"), (net, gate.name)
                turns, found = turns + 1, gate.inputs[0]
            assert turns % 2 == 0, (net, turns)


def test_stages_set_the_delay_lines():
    parameters = PhaseGeneratorParameters(stages=5, dead_stages=4)
    names = {gate.name for gate in gates(parameters)}
    assert {"delay1_5", "late2_5"} <= names and "delay1_6" not in names
    by_name = {gate.name: gate for gate in gates(parameters)}
    assert by_name["dead2_buffer"].inputs == ("delay2_4",)
    assert by_name["clock1_driver"].inputs == ("delay1_5",)
    assert by_name["late1_buffer"].inputs == ("late1_5",)
    assert by_name["late1_1"].nmos == parameters.late_nmos and by_name["delay1_1"].nmos == parameters.delay_nmos


# waveform measurement

def measure(name: str) -> dict[str, float]:
    return phase_timing.measure(phase_timing.read_table(CASES / name), 1.2)


def test_worst_dead_time_window_and_start_are_found_in_one_order():
    figures = measure("gap_c2_c1_shorter.txt")
    assert figures["dead_ns"] == pytest.approx(2.0)
    assert (figures["dead12_ns"], figures["dead21_ns"]) == pytest.approx((3.0, 2.0))
    assert figures["dead_max_ns"] == pytest.approx(4.0)
    assert figures["window_ns"] == pytest.approx(1.5)
    assert (figures["open3_ns"], figures["close3_ns"]) == pytest.approx((2.5, 3.0))
    assert (figures["open4_ns"], figures["close4_ns"]) == pytest.approx((3.0, 1.5))
    assert figures["start_ratio"] == pytest.approx(18.5 / 20.5)
    assert figures["enb_delay_ns"] == pytest.approx(0.1)


def test_worst_dead_time_window_and_start_are_found_in_the_other_order():
    figures = measure("gap_c1_c2_shorter.txt")
    assert figures["dead_ns"] == pytest.approx(2.0)
    assert (figures["dead12_ns"], figures["dead21_ns"]) == pytest.approx((2.0, 3.0))
    assert figures["dead_max_ns"] == pytest.approx(3.0)
    assert figures["window_ns"] == pytest.approx(1.5)
    assert (figures["open3_ns"], figures["close3_ns"]) == pytest.approx((3.0, 1.5))
    assert (figures["open4_ns"], figures["close4_ns"]) == pytest.approx((2.5, 3.0))
    assert figures["start_ratio"] == pytest.approx(13.5 / 15.5)


def test_overlap_and_a_window_outside_its_phase_come_out_negative():
    c1 = [phase_timing.Pulse(10.0, 31.0)]
    c2 = [phase_timing.Pulse(30.0, 50.0), phase_timing.Pulse(60.0, 80.0)]
    gaps = phase_timing.dead_times(c1, c2)
    assert [gap.width for gap in gaps["12"]] == [-1.0]
    opening, closing = phase_timing.window_margins([phase_timing.Pulse(52.0, 55.0)], c2)
    assert opening == closing == [-3.0]
    opening, closing = phase_timing.window_margins([phase_timing.Pulse(55.0, 62.0)], c2)
    assert opening == [-5.0] and closing == [18.0]


@pytest.mark.parametrize("level, stopped", [(0.11 * 1.2, False), (0.09 * 1.2, True)])
def test_an_output_just_past_the_stop_band_is_not_stopped(level, stopped):
    time = [0.0, 10.0, 20.0, 30.0]
    wave = {"time": time, "en": [1.2, 0.0, 0.0, 0.0], "c1": [1.2, 0.0, level, 0.0], "c2": [0.0] * 4,
            "c3": [1.2] * 4, "c4": [1.2] * 4, "enb": [0.0, 1.2, 1.2, 1.2]}
    falls = [5.0]
    assert phase_timing.stop_time(wave, 1.2, falls, []) == pytest.approx(0.0 if stopped else 15.0)


def test_a_span_that_ends_unstopped_counts_whole():
    time = [0.0, 10.0, 20.0]
    wave = {"time": time, "en": [0.0] * 3, "c1": [0.0, 0.0, 1.2], "c2": [0.0] * 3, "c3": [1.2] * 3,
            "c4": [1.2] * 3, "enb": [1.2] * 3}
    assert phase_timing.stop_time(wave, 1.2, [], []) == pytest.approx(20.0)


def test_enb_that_misses_an_edge_is_infinitely_late():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = {"time": time, "en": [0.0, 1.2, 1.2, 0.0], "enb": [1.2, 0.0, 0.0, 0.0]}
    assert math.isinf(phase_timing.enb_delay(wave, 1.2))


def test_a_waveform_with_no_edge_fails():
    with pytest.raises(phase_timing.WaveformError, match="c1 has no edge"):
        measure("c1_no_edge.txt")


@pytest.mark.parametrize("name", ["garbled.txt", "cut_short.txt", "absent.txt"])
def test_a_garbled_cut_or_missing_file_fails(name):
    with pytest.raises(phase_timing.WaveformError):
        measure(name)


def test_a_table_without_a_signal_fails(tmp_path):
    lines = (CASES / "gap_c2_c1_shorter.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:-1]) for line in lines]
    path = tmp_path / "no_enb.txt"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(phase_timing.WaveformError, match="enb"):
        measure(path)


def test_main_prints_labelled_figures_and_fails_on_bad_input(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert phase_timing.main(["run=gap_c2_c1_shorter.txt"]) == 0
    printed = capsys.readouterr().out
    assert "dead_run_ns = 2.0000" in printed and "start_ratio_run = 0.9024" in printed
    assert phase_timing.main(["run=garbled.txt"]) == 1
    assert phase_timing.main(["garbled.txt"]) == 1
