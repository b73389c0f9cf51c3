"""The clock driver's parameters and netlist (no simulation)."""

import pytest

from rims.cells.clock_driver import ClockDriver, ClockDriverParameters, aux_parameters
from rims.checks.netlist import parse
from rims.params import GRID_UM, Mosfet, ParameterError

NMOS = Mosfet("sg13_lv_nmos", width=3.9, length=0.13, fingers=18)
PMOS = Mosfet("sg13_lv_pmos", width=10.0, length=0.13, fingers=18)
SHORT = {"stages": 2, "taper": 8.0, "last_nmos": Mosfet("sg13_lv_nmos", 4.0, 0.13, 4),
         "last_pmos": Mosfet("sg13_lv_pmos", 8.0, 0.13, 4)}


def circuit(parameters: ClockDriverParameters):
    return parse(ClockDriver(parameters).netlist())["clock_driver"]


@pytest.mark.parametrize("values, reason", [
    ({"stages": 3}, "even"),
    ({"stages": 5}, "even"),
    ({"stages": 0}, "from 2 to 8"),
    ({"stages": 10}, "from 2 to 8"),
    ({"stages": 4.0}, "whole number"),
    ({"stages": True}, "whole number"),
    ({"stages": "4"}, "whole number"),
    ({"last_nmos": PMOS}, "last_nmos"),
    ({"last_pmos": NMOS}, "last_pmos"),
    ({"last_nmos": 70.4}, "last_nmos"),
    ({"taper": 8.0 + 0.01}, "taper"),
    ({"taper": 1.0 - 0.01}, "taper"),
    ({"taper": "3.5"}, "taper"),
    ({"taper": float("nan")}, "taper"),
    ({"last_pmos": Mosfet("sg13_lv_pmos", width=10.0, length=0.13, fingers=17)}, "same fingers"),
    ({"last_pmos": Mosfet("sg13_lv_pmos", width=10.0, length=0.135, fingers=18)}, "same fingers"),
    ({"last_nmos": Mosfet("sg13_lv_nmos", width=0.5 - GRID_UM, length=0.13, fingers=18)}, "finger needs"),
    ({"last_pmos": Mosfet("sg13_lv_pmos", width=0.5 - GRID_UM, length=0.13, fingers=18)}, "finger needs"),
])
def test_parameters_just_past_each_bound_are_refused(values, reason):
    with pytest.raises(ParameterError, match=reason):
        ClockDriverParameters(**values)


def test_bounds_are_accepted():
    assert ClockDriverParameters(**SHORT).stage_devices()[0][0].total_width == 2.0
    ClockDriverParameters(stages=8, taper=1.0, last_nmos=Mosfet("sg13_lv_nmos", 0.5, 0.13),
                          last_pmos=Mosfet("sg13_lv_pmos", 0.5, 0.13))


def test_first_stage_over_what_a_logic_gate_drives_is_refused():
    # the NMOS: 70.2 um over 3.2 cubed is 2.14 um
    with pytest.raises(ParameterError, match="first stage"):
        ClockDriverParameters(taper=3.2, last_pmos=Mosfet("sg13_lv_pmos", 5.0, 0.13, 18))
    # the PMOS alone: 180 um over 3.55 cubed is 4.02 um, while the NMOS stays at 1.57 um
    with pytest.raises(ParameterError, match="first stage"):
        ClockDriverParameters(taper=3.55)
    first_nmos, first_pmos = ClockDriverParameters(taper=3.6).stage_devices()[0]
    assert first_nmos.total_width <= 2.0 and first_pmos.total_width <= 4.0


def test_a_taper_that_leaves_too_little_for_a_finger_is_refused():
    with pytest.raises(ParameterError, match="stage 1"):
        ClockDriverParameters(stages=8, taper=4.0)


@pytest.mark.parametrize("parameters", [ClockDriverParameters(), aux_parameters(),
                                        ClockDriverParameters(**SHORT),
                                        ClockDriverParameters(stages=6, taper=2.5)])
def test_last_pmos_on_vclk_and_every_other_on_vdd(parameters):
    found = circuit(parameters)
    assert found.ports == ("IN", "OUT", "VDD", "VCLK", "VSS")
    pmos = found.devices("sg13_lv_pmos")
    nmos = found.devices("sg13_lv_nmos")
    assert len(pmos) == len(nmos) == parameters.stages
    assert len(nmos) % 2 == 0
    on_vclk = [device for device in pmos if device.nets[2] == "VCLK"]
    assert len(on_vclk) == 1 and on_vclk[0].nets == ("OUT", on_vclk[0].nets[1], "VCLK", "VCLK")
    assert all(device.nets[2:] == ("VDD", "VDD") for device in pmos if device is not on_vclk[0])
    assert all(device.nets[2:] == ("VSS", "VSS") for device in nmos)


@pytest.mark.parametrize("parameters", [ClockDriverParameters(), aux_parameters()])
def test_chain_runs_from_in_to_out_through_every_stage(parameters):
    found = circuit(parameters)
    net = "IN"
    for _ in range(parameters.stages):
        (nmos,) = [device for device in found.devices("sg13_lv_nmos") if device.nets[1] == net]
        (pmos,) = [device for device in found.devices("sg13_lv_pmos") if device.nets[1] == net]
        assert nmos.nets[0] == pmos.nets[0]
        net = nmos.nets[0]
    assert net == "OUT"


def test_stages_widen_by_the_taper():
    stages = ClockDriverParameters().stage_devices()
    assert [nmos.total_width for nmos, _ in stages] == [1.5, 5.42, 19.5, 70.2]
    assert [pmos.total_width for _, pmos in stages] == [3.86, 13.88, 50.0, 180.0]
    for nmos, pmos in stages:
        assert nmos.fingers == pmos.fingers and nmos.width <= 3.9 and pmos.width <= 10.0


def test_aux_driver_is_the_same_chain_with_a_smaller_last_stage():
    aux, main = aux_parameters(), ClockDriverParameters()
    assert aux.stages == main.stages
    assert aux.last_nmos.total_width < main.last_nmos.total_width / 10
    first_nmos, first_pmos = aux.stage_devices()[0]
    assert first_nmos.total_width <= 2.0 and first_pmos.total_width <= 4.0
