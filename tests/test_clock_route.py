"""The shielded clock route: its parameters, what its layout promises, and its extracted nets (run `make` first)."""

import json
import subprocess
from pathlib import Path

import pytest

from rims.cells import CELLS
from rims.cells.clock_route import ClockRouteParameters, required_spacing
from rims.checks.netlist import NetlistError, parse, read
from rims.params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "clock_route"
CONFIG = "signoff/pumped_rail.toml"
LAYOUT = ROOT / "build" / "gds" / "clock_route.gds"
SUBSTRATE = {"0", "untied_substrate"}

# Nominal capacitances of the kit's Magic technology file (extract section,
# style ngspice): each route layer over the metal below it, in aF/um2, and
# its sidewall coupling, a coefficient in aF and an offset in um. Per um of
# length the sidewall gives the coefficient over the spacing plus the offset.
OVERLAP_AF_PER_UM2 = {"Metal2": 67.225, "Metal3": 67.225, "Metal4": 67.225, "Metal5": 67.225}
SIDEWALL = {"Metal2": (40.981, -0.033), "Metal3": (37.679, -0.045), "Metal4": (49.526, 0.004),
            "Metal5": (53.129, 0.021)}


def estimate_ff(parameters: ClockRouteParameters) -> float:
    """CK to VSS: the clock's plate over the plane and its two sides facing the shields."""
    plate = OVERLAP_AF_PER_UM2[parameters.layer] * parameters.clock_width * parameters.length
    coefficient, offset = SIDEWALL[parameters.layer]
    sides = 2 * coefficient / (parameters.shield_spacing + offset) * parameters.length
    return (plate + sides) / 1000


def coupling_ff(circuit, first: str, second: str) -> float:
    total = 0.0
    for element in circuit.elements:
        if element.name.upper().startswith("C") and set(element.nets) == {first, second}:
            total += float(element.model) * 1e15
    return total


def judge(circuit, parameters: ClockRouteParameters) -> float:
    """Fails unless CK and VSS are two ports on two nets, VSS is in one piece,
    and CK couples to VSS as the estimate says and to little else. Gives the
    CK to VSS capacitance in fF."""
    assert circuit.ports == ("CK", "VSS")
    assert circuit.nets <= {"CK", "VSS"} | SUBSTRATE, f"nets of no port: {circuit.nets - {'CK', 'VSS'} - SUBSTRATE}"
    for element in circuit.elements:
        assert element.name.upper().startswith(("C", "R")), f"{element.name} is no wiring element"
        if element.name.upper().startswith("R"):
            assert set(element.nets) <= SUBSTRATE, f"{element.name} joins {element.nets}"

    between = coupling_ff(circuit, "CK", "VSS")
    estimate = estimate_ff(parameters)
    assert estimate / 2 <= between <= 2 * estimate, f"CK to VSS is {between:.2f} fF against {estimate:.2f} fF"

    # The plane keeps everything else from the clock.
    elsewhere = sum(coupling_ff(circuit, "CK", net) for net in circuit.nets - {"CK", "VSS"})
    assert elsewhere < 0.01 * between, f"CK sees {elsewhere:.3f} fF outside VSS"
    return between


# parameters

def test_defaults_meet_the_wide_metal_spacing():
    parameters = ClockRouteParameters()
    assert parameters.layer == "Metal3" and parameters.plane_layer == "Metal2"
    assert parameters.shield_spacing == required_spacing(parameters.clock_width, parameters.shield_width,
                                                         parameters.length) == 0.24
    assert ClockRouteParameters(layer="Metal2").plane_layer == "Metal1"


@pytest.mark.parametrize("clock_width, shield_width, spacing", [
    (0.385, 0.2, 0.21),
    (0.39, 0.2, 0.24),
    (0.2, 0.39, 0.24),
    (8.0, 5.0, 0.24),
])
def test_spacing_at_the_rule_is_accepted(clock_width, shield_width, spacing):
    ClockRouteParameters(clock_width=clock_width, shield_width=shield_width, shield_spacing=spacing)


@pytest.mark.parametrize("make", [
    lambda: ClockRouteParameters(clock_width=0.195),
    lambda: ClockRouteParameters(shield_width=0.195),
    lambda: ClockRouteParameters(clock_width=8.005),
    lambda: ClockRouteParameters(shield_width=5.005),
    lambda: ClockRouteParameters(shield_spacing=0.235),
    lambda: ClockRouteParameters(clock_width=0.39, shield_width=0.2, shield_spacing=0.235),
    lambda: ClockRouteParameters(clock_width=0.2, shield_width=0.39, shield_spacing=0.235),
    lambda: ClockRouteParameters(clock_width=0.385, shield_width=0.2, shield_spacing=0.205),
    lambda: ClockRouteParameters(layer="Metal6"),
    lambda: ClockRouteParameters(layer="Metal1"),
    lambda: ClockRouteParameters(layer=3),
    lambda: ClockRouteParameters(length=0),
    lambda: ClockRouteParameters(length=1.995),
    lambda: ClockRouteParameters(length=100.002),
    lambda: ClockRouteParameters(length="100u"),
])
def test_parameters_refuse_bad_values(make):
    with pytest.raises(ParameterError):
        make()


def test_route_has_no_devices_and_two_pins():
    netlist = CELLS["clock_route"]().netlist()
    assert ".subckt clock_route CK VSS\n" in netlist
    assert CELLS["clock_route"]().devices() == []


def test_layout_names_its_clock_shield():
    expected = LAYOUT.with_suffix(".json")
    assert expected.is_file(), f"{expected} is missing; run make first"
    assert json.loads(expected.read_text())["clock_shields"] == [
        {"net": "CK", "layer": "Metal3", "shield": "VSS", "around": [0.0, -0.1, 100.0, 2.38]}]


# the extraction check on its own cases

def default_case() -> str:
    return (CASES / "default.spice").read_text()


def test_judge_passes_the_extracted_default():
    between = judge(parse(default_case())["clock_route"], ClockRouteParameters())
    assert between == pytest.approx(46.37, rel=1e-3)


def test_judge_fails_a_route_without_plane():
    # extracted from the default route with its plane and vias deleted, which leaves the upper shield floating
    with pytest.raises(AssertionError):
        judge(read(CASES / "no_plane.spice", "clock_route_no_plane"), ClockRouteParameters())


@pytest.mark.parametrize("ratio, passes", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_judge_band_around_the_estimate(ratio, passes):
    value = ratio * estimate_ff(ClockRouteParameters()) * 1e-15
    circuit = parse(default_case().replace("4.63701e-14", f"{value:.6e}"))["clock_route"]
    if passes:
        judge(circuit, ClockRouteParameters())
    else:
        with pytest.raises(AssertionError):
            judge(circuit, ClockRouteParameters())


def test_judge_counts_a_capacitor_in_either_order():
    swapped = parse(default_case().replace("Cw0 CK VSS", "Cw0 VSS CK"))["clock_route"]
    assert coupling_ff(swapped, "CK", "VSS") == coupling_ff(parse(default_case())["clock_route"], "VSS", "CK")
    assert coupling_ff(swapped, "CK", "VSS") == pytest.approx(46.3701)


@pytest.mark.parametrize("old, new", [
    ("Cw0 CK VSS 4.63701e-14\n", ""),
    ("Cw1 CK untied_substrate 6.27e-17", "Cw1 CK untied_substrate 4.7e-16"),
    ("Cw0 CK VSS", "Rw0 CK VSS"),
    (".subckt clock_route CK VSS", ".subckt clock_route VSS CK"),
])
def test_judge_fails_a_changed_extraction(old, new):
    text = default_case()
    assert old in text
    with pytest.raises(AssertionError):
        judge(parse(text.replace(old, new))["clock_route"], ClockRouteParameters())


def test_judge_fails_a_garbled_value():
    with pytest.raises(ValueError):
        judge(parse(default_case().replace("4.63701e-14", "4.63701e-14x"))["clock_route"], ClockRouteParameters())


def test_judge_fails_a_missing_netlist(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "clock_route.spice", "clock_route")


# the built layout

def test_extracted_route_is_two_nets_coupled_as_estimated():
    # stands in for LVS, which signoff refuses on a cell without devices
    assert LAYOUT.is_file(), f"{LAYOUT} is missing; run make first"
    netlist = ROOT / "build" / "extracted" / "clock_route.spice"
    netlist.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", CONFIG, "clock_route"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    judge(read(netlist, "clock_route"), CELLS["clock_route"]().parameters)
