"""The charge-transfer switch bench against the square law.

benches/cts.sp is judged by signoff on the extracted cells. Here it runs on the
schematic netlists at the typical corner, and the on-resistances of N1 and P12
are compared with a square-law estimate, so that a wrong bias, width or unit in
the bench shows up as a factor of 2.
"""

import math
import re
from pathlib import Path

import pytest
from schematic_bench import run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cts_bench"
DECK = ROOT / "benches" / "cts.sp"

SWITCHES = ("n1", "p12", "n12", "po")
FIGURES = tuple(f"{switch}_{kind}" for kind in ("rc_ns", "leak_na") for switch in SWITCHES)

# Short-channel devices of 10 um by 0.13 um in the kit's process specification (SG13G2 Process
# Specification, Rev. 1.2, sections 2.1 and 2.2), targets: the threshold extrapolated from the linear
# region at 50 mV, and the saturation current per um at |Vgs| = |Vds| = 1.2 V.
PROCESS = {
    "sg13_lv_nmos": {"threshold_v": 0.50, "saturation_a_per_um": 480e-6},
    "sg13_lv_pmos": {"threshold_v": 0.47, "saturation_a_per_um": 215e-6},
}
PROCESS_LENGTH_UM = 0.13
PROCESS_DRIVE_V = 1.2

# The pump in regulation, as in the plan's pump core and clock rail
VDD_V = 1.2
VBUS_V = 3.0
SWING_V = (VBUS_V + VDD_V) / 4
ACROSS_V = 0.02
PUMP_PF = 30.9

# N1's gate is at VDD + V and A1 20 mV below VDD. P12's source A1 is at VDD + V and its gate at VDD.
DRIVES_V = {"n1": SWING_V + ACROSS_V, "p12": SWING_V}
CELLS = {"n1": "cts_nmos", "p12": "cts_pmos"}

# The schematic run came to 0.82 of the hand value for N1 and 1.12 for P12. This band still fails a
# hand value that is off by a factor of 2 in either direction.
LEAST, MOST = 0.6, 1.4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OutputError(Exception):
    pass


# Hand estimate

def gain_factor(model):
    """Square-law k' in A/V2 from the saturation current of the process's short-channel device.

    Velocity saturation holds that current below the square law's, so this k' reads low for the
    linear region; mobility reduction at a full gate drive takes back much of the difference."""
    device = PROCESS[model]
    overdrive = PROCESS_DRIVE_V - device["threshold_v"]
    return 2 * device["saturation_a_per_um"] * PROCESS_LENGTH_UM / overdrive ** 2


def on_resistance_ohm(model, width_um, length_um, drive_v, across_v=ACROSS_V):
    """Linear-region resistance at a small drain-source voltage."""
    overdrive = drive_v - PROCESS[model]["threshold_v"] - across_v / 2
    return 1 / (gain_factor(model) * width_um / length_um * overdrive)


def rc_ns(resistance_ohm):
    return resistance_ohm * PUMP_PF * 1e-3


def agrees(simulated, hand):
    return hand > 0 and LEAST <= simulated / hand <= MOST


# Reading what the bench prints

def figure(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise OutputError(f"expected one line '{name} = ...', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
        raise OutputError(f"{name}: cannot read {value!r}")
    return float(value)


def figures(text):
    return {name: figure(text, name) for name in FIGURES}


def device_size(netlist, device="XM1"):
    """Model, total width and length in um of a device line of a cell netlist."""
    match = re.search(rf"(?im)^{device}\s+(?:\S+\s+){{4}}(\S+)\s+w=({NUMBER})u\s+l=({NUMBER})u\b", netlist)
    if not match or match[1] not in PROCESS:
        raise OutputError(f"no {device} line of a known model with w=...u l=...u")
    return match[1], float(match[2]), float(match[3])


# Running the bench

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Runs benches/cts.sp on the committed schematic netlists."""
    return run_bench(tmp_path_factory.mktemp("cts"), DECK, ("cts_nmos", "cts_pmos"), VDD_V)


# Tests

def test_hand_estimate_at_one_size():
    # 20 um by 0.13 um at 1.07 V of gate drive
    assert gain_factor("sg13_lv_nmos") * 1e6 == pytest.approx(254.69, abs=0.01)
    assert on_resistance_ohm("sg13_lv_nmos", 20.0, 0.13, 1.07) == pytest.approx(45.57, abs=0.01)
    assert rc_ns(45.57) == pytest.approx(1.408, abs=0.001)
    assert gain_factor("sg13_lv_pmos") * 1e6 == pytest.approx(104.90, abs=0.01)


@pytest.mark.parametrize("simulated, hand, expected", [
    (0.6, 1.0, True), (0.599, 1.0, False), (1.4, 1.0, True), (1.401, 1.0, False),
    (2.0, 1.0, False), (0.5, 1.0, False), (1.0, 0.0, False), (0.0, 1.0, False), (-1.0, 1.0, False),
])
def test_agreement_band(simulated, hand, expected):
    assert agrees(simulated, hand) is expected


def test_bench_prints_every_figure(bench):
    found = figures(bench)
    assert all(found[name] > 0 for name in FIGURES), found


@pytest.mark.parametrize("switch", ["n1", "p12"])
def test_on_resistance_follows_the_square_law(bench, switch):
    model, width, length = device_size((ROOT / "cells" / f"{CELLS[switch]}.spice").read_text())
    hand = rc_ns(on_resistance_ohm(model, width, length, DRIVES_V[switch]))
    simulated = figure(bench, f"{switch}_rc_ns")
    assert agrees(simulated, hand), f"{switch}: simulated {simulated} ns, hand {hand:.3f} ns"


# Tests of the reader

def test_reader_takes_a_printed_run():
    found = figures((CASES / "schematic_tt.txt").read_text())
    assert found["n1_rc_ns"] == 1.1547
    assert found["po_rc_ns"] == 1.82398
    assert found["p12_leak_na"] == 1.49344


@pytest.mark.parametrize("text", [
    "",
    "n1_rc_ns = \n",
    "n1_rc_ns = nan\n",
    "n1_rc_ns = inf\n",
    "n1_rc_ns = 1.15.4\n",
    "n1_rc_ns = 1.1547 ns\n",
    "n1_rc_ns=1.1547\n",
    "n1_rc_ns = 1.1547\nn1_rc_ns = 1.1547\n",
    "Error: n1_rc: no such vector\n",
])
def test_reader_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(OutputError):
        figure(text, "n1_rc_ns")


def test_reader_fails_on_a_run_that_lost_its_second_half():
    text = (CASES / "schematic_tt.txt").read_text()
    with pytest.raises(OutputError):
        figures(text.split("Reset re-loads")[0])


def test_size_reader_fails_on_a_netlist_without_the_device():
    assert device_size("XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=4\n") == ("sg13_lv_nmos", 20.0, 0.13)
    with pytest.raises(OutputError):
        device_size("XMA NW B A NW sg13_lv_pmos w=1u l=0.13u ng=1\n")
    with pytest.raises(OutputError):
        device_size("XM1 D G S B sg13_lv_nmos w=20 l=0.13u ng=4\n")
    with pytest.raises(OutputError):
        device_size("XM1 D G S B sg13_hv_nmos w=20u l=0.45u ng=4\n")
