"""The clock rail regulator: its parameters, its netlist, what touches VBUS
and the current its network draws from VBUS."""

import pytest

from rims.cells.vclk_regulator import VclkRegulator, VclkRegulatorParameters
from rims.checks.netlist import parse
from rims.params import Capacitor, Mosfet, ParameterError, Resistor

DEFAULT = VclkRegulatorParameters()
STEP = 0.001
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
INTERNAL = {"S", "T", "F", "VDDLEG", "BSW", "NB", "TAIL", "P1", "P2", "N3", "VG", "Z", "VX", "PBIAS", "RSRC", "D1",
            "Y", "ENB"}


def nmos(width, length, fingers=1):
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def pmos(width, length, fingers=1):
    return Mosfet("sg13_lv_pmos", width, length, fingers)


def size(element, key):
    return float(element.parameters[key].removesuffix("u"))


@pytest.fixture(scope="module")
def circuit():
    return parse(VclkRegulator().netlist())["vclk_regulator"]


# Parameters

@pytest.mark.parametrize("values, says", [
    ({"k": 0.90 - STEP}, "k must be"),
    ({"k": 1.0 + STEP}, "k must be"),
    ({"k": True}, "k must be"),
    # 53 of 73 units realise k = 0.9680, 0.202% under 0.97
    ({"feedback_units": 73}, "realise k"),
    ({"leg_units": 16}, "leg_units must be"),
    ({"leg_units": 208}, "leg_units must be"),
    ({"leg_units": 28}, "odd multiple of 8"),
    ({"leg_units": 32}, "odd multiple of 8"),
    ({"leg_units": 40.0}, "leg_units must be"),
    ({"leg_units": "40"}, "leg_units must be"),
    ({"feedback_units": 7}, "feedback_units must be"),
    ({"feedback_units": 121}, "feedback_units must be"),
    ({"bias_units": 3}, "bias_units must be"),
    ({"bias_units": 41}, "bias_units must be"),
    ({"zero_units": 1}, "zero_units must be"),
    ({"zero_units": 61}, "zero_units must be"),
    ({"lead_units": 3}, "lead_units must be"),
    ({"lead_units": 121}, "lead_units must be"),
    ({"network_pf": 0.5 - STEP}, "network_pf must be"),
    ({"network_pf": 2.5 + STEP}, "network_pf must be"),
    ({"network_pf": "1p"}, "network_pf must be"),
    ({"compensation_pf": 2.0 - STEP}, "compensation_pf must be"),
    ({"compensation_pf": 60.0 + STEP}, "compensation_pf must be"),
    ({"decoupling_pf": 100.0 - STEP}, "decoupling_pf must be"),
    ({"decoupling_pf": 800.0 + STEP}, "decoupling_pf must be"),
    ({"decoupling_pf": False}, "decoupling_pf must be"),
    # the diode is 0.3 um by 0.75 um, so the sink's W/L runs from 40 to 160
    ({"sink": nmos(9.995, 0.5, 2)}, "times its diode"),
    ({"sink": nmos(10.0, 0.495, 8)}, "times its diode"),
    ({"pass_device": nmos(2.5, 0.13, 24)}, "pass_device must be an sg13_lv_pmos"),
    ({"sink": pmos(10.0, 0.5, 4)}, "sink must be an sg13_lv_nmos"),
    ({"mirror_pmos": pmos(2.0, 4.0, 2)}, "mirror_pmos is one finger"),
    ({"mirror_nmos": nmos(1.0, 8.0, 2)}, "mirror_nmos is one finger"),
    ({"network_unit": Resistor("rppd", 0.6, 40.0)}, "network_unit must be an rhigh"),
    ({"feedback_unit": Resistor("rhigh", 0.5, 18.9)}, "feedback_unit must be an rppd"),
    ({"bias_unit": Resistor("rppd", 0.6, 40.0)}, "bias_unit must be an rhigh"),
])
def test_parameters_just_past_each_bound_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        VclkRegulatorParameters(**values)


@pytest.mark.parametrize("values", [
    {"k": 0.90, "feedback_units": 120},
    {"k": 1.0, "feedback_units": 8},
    # 43 of 59 units realise k = 0.9718, 0.181% over 0.97
    {"feedback_units": 59},
    {"leg_units": 24},
    {"leg_units": 200},
    {"bias_units": 4}, {"bias_units": 40},
    {"zero_units": 2}, {"zero_units": 60},
    {"lead_units": 4}, {"lead_units": 120},
    {"network_pf": 0.5}, {"network_pf": 2.5},
    {"compensation_pf": 2.0}, {"compensation_pf": 60.0},
    {"decoupling_pf": 100.0}, {"decoupling_pf": 800.0},
    {"sink": nmos(10.0, 0.5, 2)},
    {"sink": nmos(10.0, 0.5, 8)},
])
def test_values_at_each_bound_build_the_cell(values):
    VclkRegulator(VclkRegulatorParameters(**values)).devices()


# Netlist

def test_mos_devices_sit_on_inner_nets_and_the_low_voltage_pins(circuit):
    assert circuit.ports == ("VBUS", "VDD", "VSS", "EN", "VCLK")
    mos = [element for element in circuit.elements if element.model in MOS_MODELS]
    assert len(mos) == 31
    for element in mos:
        assert len(element.nets) == 4
        assert set(element.nets) <= INTERNAL | {"VDD", "VSS", "EN", "VCLK"}, element.name


def test_only_the_network_string_and_cbus_touch_vbus(circuit):
    on_vbus = sorted((element.name, element.model) for element in circuit.elements if "VBUS" in element.nets)
    # the top segment of the 132-unit network
    assert on_vbus == [("XCBUS_C1", "cap_cmim"), ("XRNET_R132", "rhigh")]


def test_network_puts_s_at_a_third_and_t_at_a_quarter(circuit):
    network = DEFAULT.network
    assert network.realised_ratios == pytest.approx((1 / 3, 1 / 4))
    assert network.units - network.tap_units[0] == DEFAULT.leg_units

    # segment n runs from boundary n down to boundary n - 1
    segments = {element.name: element.nets for element in circuit.elements if element.name.startswith("XRNET_R")}
    assert segments["XRNET_R132"][0] == "VBUS"
    assert segments["XRNET_R44"][0] == "S" and segments["XRNET_R45"][1] == "S"
    assert segments["XRNET_R33"][0] == "T" and segments["XRNET_R34"][1] == "T"
    assert segments["XRNET_R1"][1] == "VSS"


def test_default_realises_k_of_0_9697():
    # 8 of 11 units: 8 / 11 / 0.75
    assert DEFAULT.feedback_tap_units == 8
    assert DEFAULT.feedback_tap_units / DEFAULT.feedback_units / 0.75 == pytest.approx(0.9697, abs=5e-5)
    assert DEFAULT.realised_k == pytest.approx(0.9697, abs=5e-5)


def test_named_devices_have_their_sizes(circuit):
    devices = {element.name: element for element in circuit.elements}
    for name, model, width, length, fingers in (("XMPASS", "sg13_lv_pmos", 60.0, 0.13, "24"),
                                                ("XMSINK", "sg13_lv_nmos", 40.0, 0.5, "4")):
        device = devices[name]
        assert device.model == model
        assert (size(device, "w"), size(device, "l"), device.parameters["ng"]) == (width, length, fingers)

    compensation = [element for element in circuit.elements if element.name.startswith("XCC_")]
    assert len(compensation) == 6
    assert {(element.model, element.nets) for element in compensation} == {("cap_cmim", ("Z", "VSS"))}
    total = sum(Capacitor(size(element, "w"), size(element, "l")).capacitance_pf for element in compensation)
    assert total == pytest.approx(34.0, rel=0.01)


# Current from VBUS

def test_vbus_leg_draws_under_a_microamp():
    # rhigh 1.2 um by 40 um: 1360 ohm/sq x 40 / (1.2 - 0.08) + 2 x 80 / 1.2 = 48.70 kOhm a unit.
    # 88 units make 4.286 MOhm, and with S at (3.6 V + 1.2 V) / 4 = 1.2 V
    # the leg carries (3.6 V - 1.2 V) / 4.286 MOhm = 0.560 uA.
    unit_ohm = DEFAULT.network.unit_ohm
    assert unit_ohm == pytest.approx(48.705e3, rel=1e-3)

    leg_ohm = DEFAULT.leg_units * unit_ohm
    current = (3.6 - 1.2) / leg_ohm
    assert current == pytest.approx(0.560e-6, rel=1e-3)
    assert current < 1e-6


# Tap exits

def apart(exits):
    return len(set(exits)) == len(exits) and not {"up", "left"} & set(exits)


def test_default_taps_leave_on_sides_of_their_own():
    assert DEFAULT.network.tap_exits == ("down", "right")
    assert DEFAULT.feedback.tap_exits == ("down",)
    assert apart(DEFAULT.network.tap_exits) and apart(DEFAULT.feedback.tap_exits)


def test_every_accepted_leg_has_a_network_whose_taps_leave_apart():
    refused = []
    for leg_units in range(24, 201, 16):
        try:
            network = VclkRegulatorParameters(leg_units=leg_units).network
        except ParameterError:
            refused.append(leg_units)
            continue
        assert apart(network.tap_exits), leg_units
    assert not refused
