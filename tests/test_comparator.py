"""The regulation comparator: its parameters and netlist, the trip-point reader
and the hand check of its hysteresis against the thesis's expression."""

import math
import re
from pathlib import Path

import pytest
from schematic_bench import run_bench

from rims.cells.comparator import NMOS_ROW, PMOS_ROW, Comparator, ComparatorParameters, row_devices
from rims.checks import hysteresis
from rims.checks.netlist import parse
from rims.params import GRID_UM, Mosfet, ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "comparator"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEFAULT = ComparatorParameters()


def pmos(width, length=1.0, fingers=4):
    return Mosfet("sg13_lv_pmos", width, length, fingers)


# Parameters

@pytest.mark.parametrize("values, reason", [
    ({"feedback": pmos(0.52)}, "feedback ratio"),
    ({"feedback": pmos(1.005)}, "feedback ratio"),
    ({"feedback": pmos(0.65, fingers=8)}, "fingers and length"),
    ({"feedback": pmos(0.65, length=1.005)}, "fingers and length"),
    ({"load": Mosfet("sg13_lv_nmos", 0.5, 1.0, 4)}, "load must be"),
    ({"pair": Mosfet("sg13_lv_pmos", 4.0, 2.0, 4)}, "pair must be"),
    ({"tail": Mosfet("sg13_lv_pmos", 2.0, 1.0, 2)}, "tail must be"),
    ({"pair": Mosfet("sg13_lv_nmos", 4.0, 2.0, 6)}, "multiple of 4"),
    ({"tail_ratio": 17}, "ratio"),
    ({"tail_ratio": 0}, "ratio"),
    ({"stage_width": 0.3 - GRID_UM}, "stage_width"),
    ({"stage_width": 5.0 + GRID_UM}, "stage_width"),
    ({"stage_length": 0.13 - GRID_UM}, "stage_length"),
    ({"stage_length": 10.0 + GRID_UM}, "stage_length"),
    ({"bar_pitch": 0.8 - GRID_UM}, "bar_pitch"),
    ({"bar_pitch": 4.0 + GRID_UM}, "bar_pitch"),
])
def test_parameters_just_past_each_bound_are_refused(values, reason):
    with pytest.raises(ParameterError, match=reason):
        ComparatorParameters(**values)


def test_bounds_are_accepted():
    assert ComparatorParameters(feedback=pmos(0.525)).feedback_ratio == pytest.approx(1.05)
    assert ComparatorParameters(feedback=pmos(1.0)).feedback_ratio == pytest.approx(2.0)
    ComparatorParameters(stage_width=0.3, stage_length=0.13, bar_pitch=0.8, tail_ratio=16)
    ComparatorParameters(stage_width=5.0, stage_length=10.0, bar_pitch=4.0, tail_ratio=2)


def test_default_feedback_ratio_is_the_plan_s():
    assert DEFAULT.feedback_ratio == pytest.approx(1.3)


# Netlist

def test_netlist_holds_every_device_once_with_no_multiplier():
    netlist = Comparator().netlist()
    circuit = parse(netlist)["comparator"]
    assert len(circuit.elements) == 27
    assert " m=" not in netlist
    assert circuit.ports == ("INP", "INN", "EN", "IBIAS", "OUT", "VDD", "VSS")


def test_positive_feedback_is_cross_coupled():
    lines = {line.split()[0]: line.split()[1:5] for line in Comparator().devices()}
    # diode loads on their own drains, cross-coupled loads on the other side's
    assert lines["XLOAD_M1"][:2] == ["DP", "DP"] and lines["XLOAD_M2"][:2] == ["DN", "DN"]
    assert lines["XCROSS_M1"][:2] == ["DN", "DP"] and lines["XCROSS_M2"][:2] == ["DP", "DN"]
    # EN low cuts the bias and holds O2 high, so OUT low
    assert lines["XMEN"][:3] == ["BIASN", "ENB", "VSS"]
    assert lines["XMEN2"][:3] == ["O2", "EN", "VDD"]


def test_rows_give_each_device_its_fingers():
    nmos = {device.name: device for device in row_devices(NMOS_ROW, "VSS")}
    assert (nmos["M9"].drain, nmos["M9"].gate, nmos["M9"].source, nmos["M9"].fingers) == ("O1", "O1", "VSS", 2)
    assert (nmos["MS"].drain, nmos["MS"].source) == ("IBIAS", "BIASN")
    pmos_row = {device.name: device for device in row_devices(PMOS_ROW, "VDD")}
    assert pmos_row["M7"].fingers == 2 and pmos_row["MEN2"].fingers == 1


@pytest.mark.parametrize("row, reason", [
    ("VSS M1:A X M1:A Y", "different nets"),
    ("VSS M1:A X M1:B VSS", "different nets"),
    ("VSS M1 X", "names no gate"),
    ("VSS M1:A", "starts and ends on a strip"),
    ("", "starts and ends on a strip"),
])
def test_a_garbled_row_is_refused(row, reason):
    with pytest.raises(ValueError, match=reason):
        row_devices(row, "VSS")


# Trip-point reader

def test_folds_of_both_sweeps():
    rising = hysteresis.fold(hysteresis.read_sweep(CASES / "rising.txt"), rising=True)
    falling = hysteresis.fold(hysteresis.read_sweep(CASES / "falling.txt"), rising=False)
    assert rising.inp == pytest.approx(0.60298) and falling.inp == pytest.approx(0.597)
    assert hysteresis.feedback_ratio(rising) == pytest.approx(1.1e-5 / 9.25e-6)
    assert hysteresis.feedback_ratio(falling) == pytest.approx(1.1e-5 / 9.25e-6)


@pytest.mark.parametrize("name, rising, reason", [
    ("rising.txt", False, "does not fall"),
    ("falling.txt", True, "does not rise"),
    ("no_crossing.txt", True, "0 times"),
    ("two_crossings.txt", True, "3 times"),
])
def test_a_sweep_that_does_not_fit_fails(name, rising, reason):
    with pytest.raises(hysteresis.HysteresisError, match=reason):
        hysteresis.fold(hysteresis.read_sweep(CASES / name), rising=rising)


@pytest.mark.parametrize("name, reason", [
    ("garbled.txt", "could not convert"),
    ("short_row.txt", "5 columns"),
    ("missing.txt", "no sweep file"),
])
def test_a_garbled_or_missing_sweep_fails(name, reason):
    with pytest.raises(hysteresis.HysteresisError, match=reason):
        hysteresis.read_sweep(CASES / name)


# Hand expressions

def test_trigger_level_at_one_point():
    # square law: 11 uA at gm 182 uS gives k'(W/L) = 0.753 mA/V2 and Vov = 0.1209 V
    k = hysteresis.gain_factor(11e-6, 182e-6)
    assert k == pytest.approx(7.528e-4, rel=1e-3)
    assert math.sqrt(11e-6 / k) == pytest.approx(0.12088, rel=1e-3)
    assert hysteresis.trigger_level(11e-6, 9.25e-6, k) * 1e3 == pytest.approx(10.04, abs=0.01)


def test_hand_hysteresis_is_symmetric_for_mirrored_folds():
    rising = hysteresis.fold(hysteresis.read_sweep(CASES / "rising.txt"), rising=True)
    falling = hysteresis.fold(hysteresis.read_sweep(CASES / "falling.txt"), rising=False)
    assert hysteresis.hand_hysteresis_mv(rising, falling) == pytest.approx(20.08, abs=0.02)


@pytest.mark.parametrize("current, gm", [(0.0, 1e-4), (1e-6, 0.0), (-1e-6, 1e-4)])
def test_gain_factor_refuses_a_current_or_gm_that_is_not_positive(current, gm):
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis.gain_factor(current, gm)


@pytest.mark.parametrize("simulated, hand, expected", [
    (1.5, 1.0, True), (1.501, 1.0, False), (1.0, 1.5, True), (1.0, 1.501, False),
    (2.0, 1.0, False), (1.0, 2.0, False), (0.0, 1.0, False), (1.0, 0.0, False),
])
def test_agreement_band(simulated, hand, expected):
    assert hysteresis.agrees(simulated, hand) is expected


# Benches on the schematic

def run_deck(folder: Path, deck: str) -> str:
    return run_bench(folder, ROOT / "benches" / deck, ("comparator",))


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trip_currents")
    run_deck(folder, "trip_currents.sp")
    rising = hysteresis.fold(hysteresis.read_sweep(folder / "rising.txt"), rising=True)
    falling = hysteresis.fold(hysteresis.read_sweep(folder / "falling.txt"), rising=False)
    return rising, falling


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    text = run_deck(tmp_path_factory.mktemp("offset"), "offset.sp")
    found = {}
    for name in ("vos_mv", "hysteresis_mv", "delay_rise_ns", "delay_fall_ns"):
        match = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        assert match, f"offset.sp printed no {name}"
        found[name] = float(match[1])
    return found


def test_sweeps_find_the_bench_s_trip_points(sweeps, bench):
    rising, falling = sweeps
    # the folds are the last points before OUT flips, one 20 uV step short of the bench's crossings
    assert (rising.inp - falling.inp) * 1e3 == pytest.approx(bench["hysteresis_mv"], abs=0.05)


def test_cross_coupled_loads_leave_saturation_before_the_trip(sweeps):
    # The currents at the folds show a ratio well under the drawn one: at the trip
    # the cross-coupled load's drain is near its gate, so it carries less than
    # alpha times the diode's current.
    rising, falling = sweeps
    for point in sweeps:
        assert 1.0 < hysteresis.feedback_ratio(point) < DEFAULT.feedback_ratio


@pytest.mark.xfail(strict=True, reason="listed miss: the thesis's expression leaves out the input devices' output "
                   "conductance; at the folds the two drains differ by about 0.45 V, which carries much of the "
                   "current difference, and the expression reads about 3.3 times the hysteresis (doc/comparator.rst)")
def test_hysteresis_follows_the_thesis_expression(sweeps, bench):
    hand = hysteresis.hand_hysteresis_mv(*sweeps)
    assert hysteresis.agrees(bench["hysteresis_mv"], hand), f"bench {bench['hysteresis_mv']} mV, hand {hand:.2f} mV"


def test_the_hand_value_fails_a_factor_of_two_either_way(sweeps, bench):
    hand = hysteresis.hand_hysteresis_mv(*sweeps)
    ratio = hand / bench["hysteresis_mv"]
    assert 2.5 < ratio < 4.5
    # the band itself: what the comparison would say of a bench figure off by 2
    assert not hysteresis.agrees(2 * hand, hand) and not hysteresis.agrees(hand / 2, hand)


def test_enable_turns_the_comparator_off_with_out_low(tmp_path):
    # INP is 10 mV above INN, which drives OUT high while enabled
    text = run_bench(tmp_path, CASES / "enable.sp", ("comparator",))
    found = {}
    for name in ("disabled_out_v", "disabled_supply_ua", "enabled_out_v", "enabled_supply_ua"):
        match = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        assert match, f"enable.sp printed no {name}"
        found[name] = float(match[1])
    assert found["disabled_out_v"] < 0.05 and found["enabled_out_v"] > 1.15
    assert found["disabled_supply_ua"] < 0.1 < 10 < found["enabled_supply_ua"]
