"""The hand check of the clock rail regulator: set point and capacitive ratio on a small
network written here, and on the extracted vclk_regulator against ngspice (run `make` first)."""

import re
import subprocess
from pathlib import Path

import pytest
from schematic_bench import run_bench

from rims.checks.netlist import read
from rims.checks.ring_delay import MODELS
from rims.checks.vclk_hand import HandError, capacitive_ratio, droop_mv, set_point, solve
from rims.params import Capacitor

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "vclk_hand"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VDD_V = 1.2
EDGE_PC = 32.0
# the bench's decoupling, 2660 um by 10 um of sg13_lv_nmos gate, whose oxide in F/m2 times um2 gives pF
DECOUPLING_UM2 = 2660 * 10
BAND = 0.2


def network():
    return read(CASES / "network.spice", "network")


# Set point and ratio by hand

def test_set_point_of_equal_units():
    # S = (3.0 / 4 + 1.2 / 4) / (1 / 4 + 1 / 4 + 1 / 2) = 1.05 V, T = S / 2, F = 3 / 4 of VCLK
    assert set_point(network(), 3.0, 1.2) == pytest.approx(0.525 / 0.75)


def test_set_point_follows_vbus_and_vdd_apart():
    low, high = set_point(network(), 1.2, 1.2), set_point(network(), 3.6, 1.2)
    assert high - low == pytest.approx((3.6 - 1.2) / 4 / 2 / 0.75)
    assert set_point(network(), 3.0, 1.0) == pytest.approx((3.0 + 1.0) / 4 / 2 / 0.75)


def test_capacitive_ratio_of_the_network():
    c_bus = Capacitor(20, 20).capacitance_pf
    c_vss = Capacitor(28.3, 28.3).capacitance_pf
    assert capacitive_ratio(network()) == pytest.approx(c_bus / (2 * c_bus + c_vss))


def test_a_floating_part_is_left_out_and_a_missing_node_fails():
    branches = [("a", "b", 1.0), ("b", "vss", 1.0), ("x", "y", 1.0)]
    assert solve(branches, {"a": 1.0, "vss": 0.0}, ["b"]) == {"b": pytest.approx(0.5)}
    with pytest.raises(HandError, match="no node x"):
        solve(branches, {"a": 1.0, "vss": 0.0}, ["x"])


@pytest.mark.parametrize("case, message", [
    ("no_length.spice", "has no l"),
    ("no_tap.spice", "no node t"),
])
def test_a_network_it_cannot_use_fails(case, message):
    with pytest.raises(HandError, match=message):
        set_point(read(CASES / case, "network"), 3.0, 1.2)


def test_a_garbled_capacitor_fails():
    with pytest.raises(HandError, match="1fF"):
        capacitive_ratio(read(CASES / "garbled_capacitor.spice", "network"))


def test_droop_is_charge_over_capacitance():
    assert droop_mv(32.0, 400.0) == pytest.approx(80.0)
    for charge, capacitance in ((0.0, 400.0), (32.0, -1.0), (32.0, float("nan")), (True, 400.0)):
        with pytest.raises(HandError):
            droop_mv(charge, capacitance)


# The check on the extracted layout

@pytest.fixture(scope="module")
def extracted():
    layout = ROOT / "build" / "gds" / "vclk_regulator.gds"
    assert layout.is_file(), f"{layout} is missing; run make first"
    netlist = ROOT / "build" / "extracted" / "vclk_regulator.spice"
    netlist.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/pumped_rail.toml", "vclk_regulator"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    text = run_bench(tmp_path_factory.mktemp("vclk_hand"), CASES / "hand.sp", (), VDD_V, (extracted,), 600)
    figures = {}
    for name in ("vclk_3.0", "droop_mv_1.2", "droop_mv_3.0", "vclk_pf_1.2", "vclk_pf_3.0"):
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.M)
        assert len(found) == 1, f"hand.sp printed {name} {len(found)} times"
        figures[name] = float(found[0])
    return figures


def test_set_point_follows_the_hand_value(extracted, bench):
    hand = set_point(read(extracted, "vclk_regulator"), 3.0, VDD_V)
    assert abs(bench["vclk_3.0"] / hand - 1) <= BAND, f"simulated {bench['vclk_3.0']:.4f} V, hand {hand:.4f} V"


def test_capacitive_ratio_stays_near_a_quarter(extracted):
    # the kit's resistor models add their own capacitance, which the extracted netlist does not hold
    ratio = capacitive_ratio(read(extracted, "vclk_regulator"))
    assert abs(ratio / 0.25 - 1) <= BAND, f"S moves {ratio:.4f} of a VBUS step"


@pytest.mark.parametrize("level", ["1.2", "3.0"])
def test_droop_follows_charge_over_capacitance(bench, level):
    capacitance_pf = bench[f"vclk_pf_{level}"] * 1e12
    hand = droop_mv(EDGE_PC, capacitance_pf)
    simulated = bench[f"droop_mv_{level}"]
    assert abs(simulated / hand - 1) <= BAND, f"simulated {simulated:.1f} mV, hand {hand:.1f} mV at {level} V"

    # the capacitance itself against the decoupling's gate oxide, which inversion-layer and
    # depletion capacitance in series bring down to about four fifths
    oxide_pf = MODELS["sg13_lv_nmos"].oxide_f_per_m2 * DECOUPLING_UM2
    assert 0.7 <= capacitance_pf / oxide_pf <= 1.0, f"{capacitance_pf:.0f} pF against {oxide_pf:.0f} pF of oxide"
