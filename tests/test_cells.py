import pytest

from rims.cells import CELLS
from rims.cells.cts_nmos import CtsNmosParameters
from rims.cells.cts_pmos import CtsPmosParameters
from rims.cells.current_mirror import CurrentMirrorParameters
from rims.cells.guard_ring import GuardRingParameters
from rims.cells.matched_pair import MatchedPairParameters
from rims.cells.pump_capacitor import PumpCapacitorParameters
from rims.params import Capacitor, Mosfet, ParameterError

NMOS = Mosfet("sg13_lv_nmos", width=2.0, length=0.13, fingers=2)
PMOS = Mosfet("sg13_lv_pmos", width=2.0, length=0.13, fingers=2)


def test_pump_capacitor_is_30_pf_of_units_under_8_pf():
    parameters = PumpCapacitorParameters()
    assert parameters.unit.capacitance_pf <= 8.0
    assert parameters.capacitance_pf == pytest.approx(30.0, rel=0.005)
    netlist = CELLS["pump_capacitor"]().netlist()
    assert netlist.count("cap_cmim") == 4 and " m=" not in netlist


@pytest.mark.parametrize("make", [
    lambda: CtsNmosParameters(switch=PMOS),
    lambda: CtsNmosParameters(switch=Mosfet("sg13_lv_nmos", width=0.495, length=0.13)),
    lambda: CtsPmosParameters(switch=NMOS),
    lambda: CtsPmosParameters(body_switch=Mosfet("sg13_lv_pmos", width=1.0, length=0.13, fingers=2)),
    lambda: CtsPmosParameters(body_switch=Mosfet("sg13_lv_pmos", width=5.005, length=0.13)),
    lambda: PumpCapacitorParameters(unit=Capacitor(width=14.995, length=70.0)),
    lambda: PumpCapacitorParameters(columns=0),
    lambda: PumpCapacitorParameters(rows=9),
    lambda: PumpCapacitorParameters(rows="2"),
    lambda: GuardRingParameters(inner_width=0.995),
    lambda: GuardRingParameters(p_ring_width=0.305),
    lambda: GuardRingParameters(n_ring_width=0.785),
    lambda: GuardRingParameters(ring_spacing=0.575),
    lambda: GuardRingParameters(inner_height="10u"),
    lambda: MatchedPairParameters(device=Mosfet("sg13_lv_nmos", width=0.495, length=1.0, fingers=4)),
    lambda: MatchedPairParameters(device=Mosfet("sg13_lv_nmos", width=2.0, length=1.0, fingers=6)),
    lambda: MatchedPairParameters(device=Capacitor(width=10.0, length=10.0)),
    lambda: CurrentMirrorParameters(reference=Mosfet("sg13_lv_pmos", width=0.495, length=1.0, fingers=4)),
    lambda: CurrentMirrorParameters(reference=Mosfet("sg13_lv_nmos", width=2.0, length=1.0, fingers=3)),
    lambda: CurrentMirrorParameters(ratio=0),
    lambda: CurrentMirrorParameters(ratio=17),
    lambda: CurrentMirrorParameters(ratio=2.0),
    lambda: CurrentMirrorParameters(ratio=True),
    lambda: CurrentMirrorParameters(reference=Mosfet("sg13_lv_nmos", width=2.0, length=1.0, fingers=8), ratio=13),
    lambda: CurrentMirrorParameters(reference=Mosfet("sg13_lv_nmos", width=2.0, length=1.0, fingers=2), ratio=3),
])
def test_cell_parameters_refuse_bad_values(make):
    with pytest.raises(ParameterError):
        make()


def test_matched_pair_and_mirror_limits_are_accepted():
    MatchedPairParameters(device=Mosfet("sg13_lv_pmos", width=0.5, length=0.13, fingers=4))
    mirror = CurrentMirrorParameters(reference=Mosfet("sg13_lv_nmos", width=0.5, length=1.0, fingers=8), ratio=12)
    assert mirror.output.fingers == 96
    assert CurrentMirrorParameters(reference=Mosfet("sg13_lv_nmos", width=1.0, length=1.0, fingers=2), ratio=16)


def test_mirror_netlist_has_ratio_times_the_reference():
    netlist = CELLS["current_mirror"](CurrentMirrorParameters(ratio=3)).netlist()
    assert "XM1 IN IN S B sg13_lv_nmos w=8u l=10u ng=4" in netlist
    assert "XM2 OUT IN S B sg13_lv_nmos w=24u l=10u ng=12" in netlist
    assert netlist.count("XMD") == 2 and " m=" not in netlist


def test_cell_refuses_parameters_of_another_cell():
    with pytest.raises(TypeError):
        CELLS["cts_nmos"](CtsPmosParameters())
