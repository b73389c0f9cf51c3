"""The hand check of the ring oscillator's frequency: node capacitance from small
netlists written here, the agreement band, and the check itself on the extracted
ring_vco against ngspice (run `make` first)."""

import math
import re
import statistics
import subprocess
from pathlib import Path

import pytest
from schematic_bench import KIT, run_bench

from rims.checks.netlist import read
from rims.checks.ring_delay import (EPSILON_0_F_PER_M, EPSROXO, MODELS, RingDelayError, agrees, hand_frequency,
                                    node_capacitance)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ring_delay"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGES = 3
VDD_V = 1.2
BENCH_TIMEOUT_S = 900

# Group stage1 and fast1 of stage.spice, with Cox = 3.9 eps0 / toxo
# (15.413 mF/m2 NMOS, 17.525 mF/m2 PMOS):
#   X0 drain on fast1     0.97636e-3 * 95f + 55.279p * 0.88u          0.141400 fF
#   X1 drain and source   2 (0.97636e-3 * 95f + 55.279p * 0.88u)      0.282799 fF
#   X2 NMOS gate          Cox 0.5u 0.13u + 2 Cox 29.423n 0.5u          1.455344 fF
#   X3 PMOS gate          Cox 1u 0.13u + 2 Cox 25.254n 1u              3.163409 fF
#   Cw1 to VSS and Cw2 to IN                                           1.600000 fF
#   Cw0, from stage1 to fast1, is inside the group                     left out
#   sum                                                                6.642952 fF
STAGE_F = 6.642952e-15

# single.spice: the gate alone on IN, the drain alone on OUT
#   gate    Cox 0.5u 0.13u + 2 Cox 29.423n 0.5u      1.001846 + 0.453497 fF
#   drain   0.97636e-3 * 0.17p + 55.279p * 1.68u     0.165981 + 0.092869 fF
GATE_F = 1.455344e-15
DRAIN_F = 0.258850e-15


class OutputError(Exception):
    pass


def stage():
    return read(CASES / "stage.spice", "stage")


# Node capacitance

def test_stage_matches_the_sum_by_hand():
    assert node_capacitance(stage(), ["stage1", "fast1"]) == pytest.approx(STAGE_F, rel=1e-6)


def test_gate_and_junction_each_count():
    single = read(CASES / "single.spice", "single")
    assert node_capacitance(single, ["IN"]) == pytest.approx(GATE_F, rel=1e-6)
    assert node_capacitance(single, ["OUT"]) == pytest.approx(DRAIN_F, rel=1e-6)


def test_capacitor_inside_the_group_is_left_out():
    # apart from Cw0 the two nets share nothing, so alone each counts it once more
    circuit = stage()
    apart = node_capacitance(circuit, ["stage1"]) + node_capacitance(circuit, ["fast1"])
    together = node_capacitance(circuit, ["stage1", "fast1"])
    assert apart - together == pytest.approx(2 * 2e-16, rel=1e-6)


def test_names_match_in_any_case():
    circuit = stage()
    assert node_capacitance(circuit, ["STAGE1", "Fast1"]) == pytest.approx(STAGE_F, rel=1e-6)
    assert node_capacitance(read(CASES / "single.spice", "single"), ["in"]) == pytest.approx(GATE_F, rel=1e-6)


@pytest.mark.parametrize("nets, message", [
    (["stage1", "stage9"], "no element on stage9"),
    ([], "no nets"),
    ("stage1", "not the string"),
])
def test_missing_net_fails(nets, message):
    with pytest.raises(RingDelayError, match=message):
        node_capacitance(stage(), nets)


@pytest.mark.parametrize("case, subcircuit, message", [
    ("garbled_width.spice", "garbled", "w = '0.5x' is not a number"),
    ("garbled_capacitor.spice", "garbled", "Cw0: value = '1.5e-1.6' is not a number"),
    ("no_drain_area.spice", "no_drain_area", "X0 .* has no ad"),
])
def test_garbled_or_short_device_line_fails(case, subcircuit, message):
    with pytest.raises(RingDelayError, match=message):
        node_capacitance(read(CASES / case, subcircuit), ["OUT"])


@pytest.mark.parametrize("net, message", [("A", "X0 \\(rppd\\)"), ("WELL", "bulk")])
def test_device_the_check_does_not_describe_fails(net, message):
    with pytest.raises(RingDelayError, match=message):
        node_capacitance(read(CASES / "other_devices.spice", "other_devices"), [net])


def test_constants_are_the_kits():
    text = (KIT / "models" / "sg13g2_moslv_parm.lib").read_text()

    def parameter(model, name):
        section = re.search(rf"^\.model {model} .*?(?=^\.model|\Z)", text, re.M | re.S)
        assert section, f"no model {model}"
        found = re.findall(rf"(?<![\w]){name}\s*=\s*'?\s*({NUMBER})", section[0])
        assert len(found) == 1, f"{model}: {name} found {len(found)} times"
        return float(found[0])

    for device, model in (("sg13_lv_nmos", "sg13g2_lv_nmos_psp"), ("sg13_lv_pmos", "sg13g2_lv_pmos_psp")):
        constants = MODELS[device]
        assert parameter(model, "epsroxo") == EPSROXO
        assert constants.oxide_m == parameter(model, "toxo")
        assert constants.overlap_m == pytest.approx(parameter(model, "lov"), rel=1e-12)
        assert constants.bottom_f_per_m2 == parameter(model, "cjorbot")
        assert constants.sidewall_f_per_m == parameter(model, "cjorsti") + parameter(model, "cjorgat")
        assert constants.oxide_f_per_m2 == pytest.approx(EPSROXO * EPSILON_0_F_PER_M / constants.oxide_m)


# Hand frequency and agreement

def test_hand_frequency_is_current_over_n_c_vdd():
    # 2 uA into 80 fF over 3 stages at 1.2 V: 2e-6 / (3 * 80e-15 * 1.2)
    assert hand_frequency(2e-6, 80e-15, 3, 1.2) == pytest.approx(6.944444e6, rel=1e-6)


@pytest.mark.parametrize("current, capacitance, stages, vdd", [
    (0.0, 80e-15, 3, 1.2), (-2e-6, 80e-15, 3, 1.2), (2e-6, 0.0, 3, 1.2), (2e-6, math.nan, 3, 1.2),
    (2e-6, 80e-15, 0, 1.2), (2e-6, 80e-15, 3.0, 1.2), (2e-6, 80e-15, 3, 0.0), (2e-6, 80e-15, 3, "1.2"),
])
def test_hand_frequency_refuses_what_is_not_positive(current, capacitance, stages, vdd):
    with pytest.raises(RingDelayError):
        hand_frequency(current, capacitance, stages, vdd)


@pytest.mark.parametrize("simulated, hand, expected", [
    (1.5, 1.0, True), (1.501, 1.0, False), (1.0, 1.5, True), (1.0, 1.501, False),
    (2.0, 1.0, False), (1.0, 2.0, False), (0.0, 1.0, False), (1.0, 0.0, False), (-1.0, 1.0, False),
    (1.0, -1.0, False),
])
def test_agreement_band(simulated, hand, expected):
    assert agrees(simulated, hand) is expected


def test_agreement_refuses_a_factor_below_one():
    with pytest.raises(RingDelayError):
        agrees(1.0, 1.0, 0.9)


# Reading what the bench prints

def figure(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise OutputError(f"expected one line '{name} = ...', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or float(value) <= 0:
        raise OutputError(f"{name}: {value!r} is not a positive number")
    return float(value)


def path_figures(text, path):
    """CLK period and starving current of the fast or the slow path."""
    return figure(text, f"{path}_period"), figure(text, f"{path}_current")


def test_reader_takes_a_printed_run():
    printed = (CASES / "printed.txt").read_text()
    assert path_figures(printed, "fast") == (1.53314e-07, 1.97267e-06)
    assert path_figures(printed, "slow") == (2.82141e-05, 1.9423e-08)


@pytest.mark.parametrize("text", [
    "",
    "fast_period = \n",
    "fast_period = -0\n",
    "fast_period = nan\n",
    "fast_period = 1.5e-07 s\n",
    "fast_period = 1.5e-07\nfast_period = 1.5e-07\n",
])
def test_reader_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(OutputError):
        figure(text, "fast_period")


@pytest.mark.parametrize("path", ["fast", "slow"])
def test_reader_fails_on_a_clk_that_never_rose(path):
    with pytest.raises(OutputError, match=f"{path}_period"):
        path_figures((CASES / "stalled.txt").read_text(), path)


# The check on the extracted layout

@pytest.fixture(scope="module")
def extracted():
    layout = ROOT / "build" / "gds" / "ring_vco.gds"
    assert layout.is_file(), f"{layout} is missing; run make first"
    netlist = ROOT / "build" / "extracted" / "ring_vco.spice"
    netlist.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/pumped_rail.toml", "ring_vco"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ring_delay"), CASES / "frequency.sp", (), VDD_V, (extracted,),
                     BENCH_TIMEOUT_S)


@pytest.mark.parametrize("path, nets", [
    ("fast", ("stage{}", "fast{}")),
    ("slow", ("stage{}", "switch{}n", "switch{}p")),
])
def test_frequency_follows_the_hand_estimate(extracted, bench, path, nets):
    try:
        period, current = path_figures(bench, path)
    except OutputError as error:
        printed = "\n".join(line for line in bench.splitlines() if re.match(rf"\s*(meas tran )?{path}_|Error", line))
        pytest.fail(f"frequency.sp, {path} path: {error}\n{printed}")

    circuit = read(extracted, "ring_vco")
    capacitance = statistics.mean(node_capacitance(circuit, [net.format(stage) for net in nets])
                                  for stage in range(1, STAGES + 1))
    simulated = 1 / period
    hand = hand_frequency(current, capacitance, STAGES, VDD_V)
    assert agrees(simulated, hand), (f"{path} path: simulated {simulated / 1e3:.1f} kHz, hand {hand / 1e3:.1f} kHz "
                                     f"from {current * 1e9:.2f} nA into {capacitance * 1e15:.2f} fF")
