import re

import pytest

from rims.cell import Cell
from rims.cells.charge_pump import BRANCHES, ChargePump, ChargePumpParameters
from rims.cells.cts_pmos import CtsPmos, CtsPmosParameters
from rims.cells.pump_branch import CAPACITORS, DEVICES, PumpBranch, PumpBranchParameters
from rims.cells.pump_capacitor import PumpCapacitorParameters
from rims.params import Capacitor, ParameterError


def test_branches_differ_only_in_clock_order():
    a, b = BRANCHES["A"], BRANCHES["B"]
    assert (b["C1"], b["C2"]) == (a["C2"], a["C1"])
    assert (b["CX"], b["CXO"]) == (a["CXO"], a["CX"])
    assert (b["G1"], b["G2"]) == (a["M1"], a["M2"])
    assert (a["G1"], a["G2"]) == (b["M1"], b["M2"])


def test_aux_windows_nest_in_the_other_main_phase():
    # X opens P12 in the window of M1's high time, XO opens PO in the window of M2's
    for nets in BRANCHES.values():
        window = {"CK3": "CK2", "CK4": "CK1"}
        assert window[nets["CX"]] == nets["C1"]
        assert window[nets["CXO"]] == nets["C2"]


def test_switches_follow_the_plan():
    table = {name: nets for name, _, nets in DEVICES}
    assert table["N1"] == {"D": "M1", "G": "G1", "S": "VDD", "B": "VDD", "NW": "MID"}
    assert (table["P12"]["A"], table["P12"]["B"], table["P12"]["G"]) == ("M1", "MID", "X")
    assert (table["N12"]["D"], table["N12"]["G"], table["N12"]["S"], table["N12"]["B"]) == ("M2", "G2", "MID", "MID")
    assert (table["PX"]["A"], table["PX"]["B"], table["PX"]["G"]) == ("MID", "X", "M1")
    assert (table["PO"]["A"], table["PO"]["B"], table["PO"]["G"]) == ("M2", "VBUS", "XO")
    assert (table["PXO"]["A"], table["PXO"]["B"], table["PXO"]["G"]) == ("VBUS", "XO", "M2")


def test_precharge_switches_single_only_up_to_vdd_plus_v():
    # A2 and XO rise 2V above VDD, so their precharge path runs through MID (DR-2)
    from_vdd = {nets["B"] for name, _, nets in DEVICES if name.startswith("PR") and nets["A"] == "VDD"}
    from_middle = {nets["B"] for name, _, nets in DEVICES if name.startswith("PR") and nets["A"] == "MID"}
    assert from_vdd == {"M1", "MID", "X"}
    assert from_middle == {"M2", "XO"}


def test_charge_pump_netlist_is_flat_and_thin_oxide():
    netlist = ChargePump().netlist()
    body = [line for line in netlist.splitlines() if line.startswith("X")]
    models = {line.split()[len([w for w in line.split() if "=" not in w]) - 1] for line in body}
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
    assert " m=" not in netlist
    capacitors = [line for line in body if "cap_cmim" in line]
    assert len(capacitors) == 2 * (4 + 4 + 1 + 1 + 1)
    for node in ("A1", "A2", "B1", "B2"):
        assert sum(1 for line in capacitors if line.split()[1] == node) == 4


def test_pump_node_names_match_the_plan():
    netlist = ChargePump().netlist()
    nets = set()
    for line in netlist.splitlines():
        if line.startswith("X"):
            nets.update(word for word in line.split()[1:] if "=" not in word)
    for node in ("A1", "MA", "A2", "XA", "XOA", "B1", "MB", "B2", "YB", "YOB", "A_K1", "B_K2"):
        assert node in nets


def test_include_names_inner_nets_after_the_instance():
    lines = Cell.include(ChargePump(), CtsPmos(), "P12", {"A": "A1", "B": "MA", "G": "XA", "NW": "WELL"})
    assert lines[0].startswith("XP12_M1 MA XA A1 WELL sg13_lv_pmos")
    with pytest.raises(ValueError, match="NW"):
        Cell.include(ChargePump(), CtsPmos(), "P12", {"A": "A1", "B": "MA", "G": "XA"})


@pytest.mark.parametrize("make", [
    lambda: PumpBranchParameters(clamp=PumpCapacitorParameters()),
    lambda: PumpBranchParameters(aux=PumpCapacitorParameters(Capacitor(16.2, 16.2), columns=1, rows=1)),
    lambda: PumpBranchParameters(aux=PumpCapacitorParameters(Capacitor(25.8, 25.8), columns=1, rows=1)),
    lambda: PumpBranchParameters(pump=PumpCapacitorParameters(Capacitor(20.0, 20.0), columns=1, rows=1)),
    lambda: ChargePumpParameters(branch=CtsPmosParameters()),
    lambda: ChargePumpParameters(phases=PumpBranchParameters()),
])
def test_pump_parameters_refuse_bad_values(make):
    with pytest.raises(ParameterError):
        make()


def test_aux_capacitor_bounds_are_accepted():
    for side in (16.35, 25.75):
        PumpBranchParameters(aux=PumpCapacitorParameters(Capacitor(side, side), columns=1, rows=1))


def test_capacitor_table_puts_pump_nodes_on_top_plates():
    tops = {nets["TOP"] for _, _, nets in CAPACITORS}
    assert tops == {"M1", "M2", "X", "XO", "MID"}
    assert PumpBranch().parameters.aux.capacitance_pf == pytest.approx(0.5, rel=0.05)
    assert PumpBranch().parameters.middle.capacitance_pf == pytest.approx(2.0, rel=0.05)
    assert re.search(r"w=70\.71u", PumpBranch().netlist())
