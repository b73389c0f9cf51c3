"""The charge pump's layout as built: what it tells the layout query, and the
channel router's refusal of stubs that would touch."""

import json
from pathlib import Path

import pytest

from rims.cells.charge_pump import BRANCHES
from rims.cells.decoupling import DecouplingParameters
from rims.params import Mosfet, ParameterError
from rims.views.routing import Channels

ROOT = Path(__file__).resolve().parent.parent
EXPECTED = ROOT / "build" / "gds" / "charge_pump.json"


@pytest.fixture(scope="module")
def expected():
    assert EXPECTED.is_file(), f"{EXPECTED} is missing; run make first"
    return json.loads(EXPECTED.read_text())


def test_every_switch_well_of_both_branches_is_expected(expected):
    wells = {entry["device"]: (entry["tap"], entry["ring"]) for entry in expected["isolated_wells"]}
    for branch, nets in BRANCHES.items():
        assert wells[f"{branch}.N1.M1"] == ("VDD", nets["MID"])
        assert wells[f"{branch}.N12.M1"] == (nets["MID"], nets["M2"])
        assert wells[f"{branch}.NB.M1"] == ("VSS", "VDD")
        assert wells[f"{branch}.NC.M1"] == (f"{branch}_Y", "VDD")
    assert len(wells) == 8


def test_four_main_clock_routes_are_shielded_within_their_own_outline(expected):
    shields = {entry["net"]: entry for entry in expected["clock_shields"]}
    assert set(shields) == {"A_K1", "A_K2", "B_K1", "B_K2"}
    for entry in shields.values():
        left, bottom, right, top = entry["around"]
        assert entry["shield"] == "VSS" and entry["layer"] == "Metal3"
        assert right - left < 3.0 < top - bottom


def test_pump_nodes_are_named_for_the_query(expected):
    named = {entry["net"] for entry in expected["labels"]}
    for nets in BRANCHES.values():
        assert {nets[pin] for pin in ("M1", "MID", "M2", "X", "XO")} <= named


def test_channel_refuses_stubs_that_would_touch():
    channels = Channels(canvas=None)
    channels.add("M1", 10.0, 5.0, "Metal1", up=True)
    with pytest.raises(ValueError, match="too close"):
        channels.add("MID", 10.55, 2.0, "Metal1", up=True)
    channels.add("MID", 10.6, 2.0, "Metal1", up=True)


@pytest.mark.parametrize("first, second", [((5.0, True), (1.0, False)), ((1.0, False), (5.0, True))])
def test_opposite_stubs_share_a_column_only_when_apart(first, second):
    channels = Channels(canvas=None)
    channels.add("A", 10.0, first[0], "Metal1", up=first[1])
    channels.add("B", 10.0, second[0], "Metal1", up=second[1])


@pytest.mark.parametrize("first, second", [((5.0, False), (4.8, True)), ((4.8, True), (5.0, False))])
def test_opposite_stubs_that_overlap_are_refused_in_both_orders(first, second):
    channels = Channels(canvas=None)
    channels.add("A", 10.0, first[0], "Metal1", up=first[1])
    with pytest.raises(ValueError, match="too close"):
        channels.add("B", 10.0, second[0], "Metal1", up=second[1])


@pytest.mark.parametrize("make", [
    lambda: DecouplingParameters(device=Mosfet("sg13_lv_pmos", 5.0, 5.0, 20)),
    lambda: DecouplingParameters(device=Mosfet("sg13_lv_nmos", 5.0, 5.0, 19)),
    lambda: DecouplingParameters(device=Mosfet("sg13_lv_nmos", 5.0, 0.495, 20)),
    lambda: DecouplingParameters(device=Mosfet("sg13_lv_nmos", 0.995, 5.0, 20)),
    lambda: DecouplingParameters(rows=0),
    lambda: DecouplingParameters(rows=33),
    lambda: DecouplingParameters(rows=2.0),
])
def test_decoupling_refuses_bad_values(make):
    with pytest.raises(ParameterError):
        make()


def test_decoupling_default_is_60_pf():
    assert DecouplingParameters().capacitance_pf == pytest.approx(60.0)
    DecouplingParameters(device=Mosfet("sg13_lv_nmos", 1.0, 0.5, 2), rows=32)
