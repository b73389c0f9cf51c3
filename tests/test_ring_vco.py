"""The ring oscillator: its parameters, its netlist and what EN does."""

import re
from pathlib import Path

import pytest
from schematic_bench import run_bench

from rims.cells.ring_vco import RingVco, RingVcoParameters
from rims.checks.netlist import parse
from rims.params import GRID_UM, Mosfet, ParameterError, Resistor

CASES = Path(__file__).parent / "cases" / "ring_vco"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP = GRID_UM


def nmos(width, length):
    return Mosfet("sg13_lv_nmos", width, length)


def pmos(width, length):
    return Mosfet("sg13_lv_pmos", width, length)


# Parameters

@pytest.mark.parametrize("values, says", [
    ({"stages": 4}, "odd"),
    ({"stages": 2}, "stages"),
    ({"stages": 1}, "stages"),
    ({"stages": 11}, "stages"),
    ({"stages": 3.0}, "stages"),
    ({"stages": True}, "stages"),
    ({"fast_nmos": nmos(0.3 - STEP, 0.13)}, "fast_nmos width"),
    ({"fast_nmos": nmos(0.5, 1.0 + STEP), "fast_pmos": pmos(1.0, 1.0 + STEP)}, "fast_nmos length"),
    ({"fast_pmos": pmos(1.0, 0.3)}, "need one length"),
    ({"slow_nmos": nmos(0.3, 2.0 + STEP), "slow_pmos": pmos(0.3, 2.0 + STEP)}, "slow_nmos length"),
    ({"slow_pmos": pmos(0.3, 0.5)}, "need one length"),
    ({"reference_nmos": nmos(0.5, 1.0 - STEP), "feed_nmos": nmos(0.7, 1.0 - STEP)}, "reference_nmos length"),
    ({"mirror_pmos": pmos(1.0, 0.5 - STEP)}, "mirror_pmos length"),
    ({"feed_nmos": nmos(0.7, 2.0)}, "need one length"),
    ({"feed_pmos": pmos(2.0, 2.0)}, "same multiple"),
    ({"feed_nmos": nmos(2.1, 4.0), "feed_pmos": pmos(4.2, 2.0), "reference_nmos": nmos(0.5, 4.0)}, "outside"),
    ({"feed_nmos": nmos(0.3, 4.0), "feed_pmos": pmos(0.3, 2.0), "reference_nmos": nmos(1.25, 4.0),
      "mirror_pmos": pmos(1.25, 2.0)}, "outside"),
    ({"fast_nmos": pmos(0.5, 0.13)}, "fast_nmos must be"),
    ({"fast_nmos": Mosfet("sg13_lv_nmos", 0.5, 0.13, 2)}, "one finger"),
    ({"slow_unit": 1.0 - STEP}, "slow_unit"),
    ({"slow_unit": 10.0 + STEP}, "slow_unit"),
    ({"slow_unit": "1u"}, "slow_unit"),
    ({"slow_ratio": 3}, "slow_ratio"),
    ({"slow_ratio": 41}, "slow_ratio"),
    ({"resistor_units": 19}, "resistor_units"),
    ({"resistor_units": 204}, "resistor_units"),
    ({"resistor_units": 82}, "rows"),
    ({"bias_resistor": Resistor("rhigh", 0.5, 10.0)}, "rppd"),
])
def test_parameters_just_past_each_bound_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        RingVcoParameters(**values)


def test_bounds_are_accepted():
    RingVcoParameters(stages=9, slow_unit=10.0, slow_ratio=40, resistor_units=200)
    RingVcoParameters(stages=3, slow_unit=1.0, slow_ratio=4, resistor_units=20)
    # starving devices from a quarter to four times the bias current
    RingVcoParameters(feed_nmos=nmos(0.5, 4.0), feed_pmos=pmos(0.5, 2.0), reference_nmos=nmos(2.0, 4.0),
                      mirror_pmos=pmos(2.0, 2.0))
    RingVcoParameters(feed_nmos=nmos(2.0, 4.0), feed_pmos=pmos(4.0, 2.0))


def test_defaults_give_the_documented_ratios():
    p = RingVcoParameters()
    assert p.fast_ratio == pytest.approx(1.4)
    assert p.resistor.total_ohm == pytest.approx(760e3, rel=0.01)


# Netlist

def test_netlist_holds_every_device_once_with_no_multiplier():
    netlist = RingVco().netlist()
    circuit = parse(netlist)["ring_vco"]
    names = [element.name for element in circuit.elements]
    assert len(names) == len(set(names))
    assert " m=" not in netlist
    assert circuit.ports == ("EN", "SEL", "CLK", "VDD", "VSS")
    assert len(circuit.devices("sg13_lv_nmos")) == 33 and len(circuit.devices("sg13_lv_pmos")) == 31
    assert len(circuit.devices("rppd")) == 144 + RingVco().resistor().dummy_count()


def test_bias_resistor_feeds_the_diode_from_vdd_through_the_enable_switch():
    lines = {line.split()[0]: line.split()[1:5] for line in RingVco().devices()}
    assert lines["XMREFERENCE"][:3] == ["BIASN", "BIASN", "VSS"]
    assert lines["XMBIASENABLE"][:3] == ["RTOP", "ENB", "VDD"]
    ends = {net for line in RingVco().devices() if line.startswith("XRBIAS_R") for net in line.split()[1:3]}
    assert {"RTOP", "BIASN"} <= ends and "VDD" not in ends


def test_each_stage_takes_the_one_before_and_the_holds_alternate():
    lines = {line.split()[0]: line.split()[1:5] for line in RingVco().devices()}
    for stage, before in ((1, 3), (2, 1), (3, 2)):
        for device in (f"XMFAST{stage}N", f"XMFAST{stage}P", f"XMSLOW{stage}N", f"XMSLOW{stage}P"):
            assert lines[device][1] == f"STAGE{before}"
    # odd stages held low, even ones high, so CLK, which follows stage 3, rests low
    assert lines["XMHOLD1"][1:3] == ["ENB", "VSS"] and lines["XMHOLD3"][1:3] == ["ENB", "VSS"]
    assert lines["XMHOLD2"][1:3] == ["EN", "VDD"]


def test_five_stages_build():
    circuit = parse(RingVco(RingVcoParameters(stages=5)).netlist())["ring_vco"]
    assert {"STAGE5", "FAST5"} <= circuit.nets


# EN on the schematic

def test_enable_low_holds_clk_low_and_draws_no_current(tmp_path):
    text = run_bench(tmp_path, CASES / "enable.sp", ("ring_vco",))
    found = {}
    for name in ("disabled_clk_v", "disabled_supply_na", "enabled_tenth_rise_s"):
        match = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        assert match, f"enable.sp printed no {name}"
        found[name] = float(match[1])
    assert found["disabled_clk_v"] < 0.01
    # leakage of some seventy devices, a few nA at 27 C
    assert abs(found["disabled_supply_na"]) < 10.0
    assert 1e-6 < found["enabled_tenth_rise_s"] < 2e-6
