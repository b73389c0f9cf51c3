import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rims.cells.resistor_string import (RATIO_TOLERANCE, ResistorString, ResistorStringParameters,
                                        fewest_units)
from rims.params import ParameterError, Resistor

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
DEFAULT = (0.300, 0.200, 0.107, 0.056)
THREE_TAPS = ResistorStringParameters((0.600, 0.350, 0.150), Resistor("rppd", 2.0, 20.0), units=20, rows=2)
RHIGH = Resistor("rhigh", 0.6, 20.0)
NETWORK = ResistorStringParameters((1 / 3, 1 / 4), RHIGH, units=108, rows=4)


@pytest.mark.parametrize("make", [
    lambda: ResistorStringParameters(ratios=(1.0, 0.2)),
    lambda: ResistorStringParameters(ratios=(0.3, 0.0)),
    lambda: ResistorStringParameters(ratios=(0.2, 0.3)),
    lambda: ResistorStringParameters(ratios=(0.3, 0.2, 0.2)),
    lambda: ResistorStringParameters(ratios=(0.300, 0.200, 0.107, 0.05572)),
    lambda: ResistorStringParameters(ratios=(0.200, 0.1999)),
    lambda: ResistorStringParameters(ratios=tuple(k / 375 for k in (330, 300, 250, 200, 150, 112, 75, 40, 21))),
    lambda: ResistorStringParameters(ratios=[0.3, 0.2]),
    lambda: ResistorStringParameters(ratios=("0.3", 0.2)),
    lambda: ResistorStringParameters(ratios=(float("nan"),)),
    lambda: ResistorStringParameters(unit=Resistor("rhigh", 0.49, 20.0)),
    lambda: ResistorStringParameters(unit=Resistor("rhigh", 0.6, 0.95)),
    lambda: ResistorStringParameters(unit=(1.0, 10.0)),
    lambda: ResistorStringParameters(unit="rhigh"),
    lambda: ResistorStringParameters(ratios=(0.5,), units=1),
    lambda: ResistorStringParameters(ratios=(0.5,), units=2001),
    lambda: ResistorStringParameters(units="375"),
    lambda: ResistorStringParameters(rows=0),
    lambda: ResistorStringParameters(rows=21),
    lambda: ResistorStringParameters(ratios=(0.5,), units=20, rows=8),
    lambda: ResistorStringParameters(ratios=(22 / 27, 14 / 27, 4 / 27), units=27, rows=3),
    lambda: ResistorStringParameters(bottom="VDD"),
    lambda: ResistorStringParameters(bottom="bottom"),
    lambda: ResistorStringParameters(bottom=""),
    lambda: ResistorStringParameters(bottom=None),
    # a tap leaving down beside the BOTTOM wire, in the first row and in the second
    lambda: ResistorStringParameters((0.1,), RHIGH, units=10, rows=1, bottom="BOTTOM"),
    lambda: ResistorStringParameters((17 / 54,), RHIGH, units=54, rows=6, bottom="BOTTOM"),
])
def test_parameters_refuse_bad_values(make):
    with pytest.raises(ParameterError):
        make()


def test_parameters_accept_values_just_inside_their_limits():
    ResistorStringParameters(ratios=(0.300, 0.200, 0.107, 0.05573))
    ResistorStringParameters(ratios=tuple(k / 375 for k in (300, 250, 200, 150, 112, 75, 40, 21)))
    ResistorStringParameters(ratios=(0.999, 0.001), units=1000, rows=20)
    ResistorStringParameters(unit=Resistor("rhigh", 0.5, 0.96))
    ResistorStringParameters((0.2,), RHIGH, units=10, rows=1, bottom="BOTTOM")
    ResistorStringParameters((16 / 54,), RHIGH, units=54, rows=6, bottom="BOTTOM")
    # with the bottom on VSS the first tap may sit one unit up
    ResistorStringParameters((0.1,), RHIGH, units=10, rows=1)


def test_a_string_without_taps_is_a_plain_resistor():
    parameters = ResistorStringParameters((), Resistor("rppd", 0.5, 10.0), units=20, rows=2)
    string = ResistorString(parameters)
    assert [pin.name for pin in string.pins] == ["TOP", "VSS"]
    assert parameters.total_ohm == pytest.approx(20 * parameters.unit_ohm)
    series = [line for line in string.devices() if line.startswith("XR") and not line.startswith("XRD")]
    assert len(series) == 20 and series[-1].split()[1] == "TOP" and series[0].split()[2] == "VSS"


def test_unit_ohm_follows_each_kit_model():
    rppd = ResistorStringParameters((), Resistor("rppd", 1.0, 10.0), units=20, rows=2)
    assert rppd.unit_ohm == pytest.approx(260 * 10 / 1.006 + 2 * 35 / 1.0)
    rhigh = ResistorStringParameters((), RHIGH, units=20, rows=2)
    assert rhigh.unit_ohm == pytest.approx(1360 * 20 / 0.52 + 2 * 80 / 0.6)
    assert rhigh.unit_ohm == pytest.approx(52574, abs=1)


def test_a_free_bottom_is_a_pin_of_its_own():
    parameters = ResistorStringParameters((0.5,), RHIGH, units=14, rows=2, bottom="BOTTOM")
    string = ResistorString(parameters)
    assert [pin.name for pin in string.pins] == ["TOP", "TAP1", "BOTTOM", "VSS"]
    lines = string.netlist().splitlines()
    assert lines[1].split()[2:] == ["TOP", "TAP1", "BOTTOM", "VSS"]
    assert lines[2] == "XR1 n1 BOTTOM VSS rhigh w=0.6u l=20u"
    assert lines[3].split()[1:4] == ["n2", "n1", "VSS"]
    assert "XR7 TAP1 n6 VSS rhigh w=0.6u l=20u" in lines
    assert all(line.split()[1:4] == ["VSS", "VSS", "VSS"] for line in lines if line.startswith("XRD"))
    assert sum("BOTTOM" in line for line in lines if line.startswith("X")) == 1

    plain = ResistorString(ResistorStringParameters((), RHIGH, units=13, rows=1, bottom="BOTTOM"))
    assert [pin.name for pin in plain.pins] == ["TOP", "BOTTOM", "VSS"]
    assert plain.devices()[0].split()[1:4] == ["n1", "BOTTOM", "VSS"]


def test_default_netlist_is_the_committed_one():
    committed = (ROOT / "cells" / "resistor_string.spice").read_text()
    assert ResistorString().netlist() == committed
    assert ResistorString(ResistorStringParameters(bottom="VSS")).netlist() == committed


def test_default_taps_land_on_unit_boundaries():
    parameters = ResistorStringParameters()
    assert parameters.ratios == DEFAULT
    assert parameters.tap_units == (112, 75, 40, 21)
    assert parameters.realised_ratios[1] == 0.2
    for asked, realised in zip(parameters.ratios, parameters.realised_ratios):
        assert abs(realised / asked - 1) <= RATIO_TOLERANCE
    assert parameters.total_ohm == pytest.approx(1.0e6, rel=0.01)


def test_fewest_units_is_the_smallest_count_that_fits():
    assert fewest_units(DEFAULT) == 214
    assert fewest_units((0.5,)) == 2
    assert fewest_units((0.5, 0.25)) == fewest_units((0.25, 0.5)) == 4
    assert fewest_units((0.056,), limit=17) is None
    assert fewest_units((0.0,)) is None


def test_taps_that_share_a_gap_leave_on_opposite_sides():
    assert ResistorStringParameters((22 / 27, 14 / 27), units=27, rows=3).tap_exits == ("up", "down")
    assert ResistorStringParameters((14 / 27, 4 / 27), units=27, rows=3).tap_exits == ("up", "down")
    assert ResistorStringParameters((22 / 27,), units=27, rows=3).tap_exits == ("up",)
    assert ResistorStringParameters((4 / 27,), units=27, rows=3).tap_exits == ("down",)
    # the regulation tap of the default string sits where the first row turns
    assert ResistorStringParameters().tap_exits[1] == "right"


@pytest.mark.parametrize("parameters", [ResistorStringParameters(), THREE_TAPS, NETWORK],
                         ids=["default", "three_taps", "rhigh"])
def test_netlist_has_one_resistor_per_unit(parameters):
    cell = ResistorString(parameters)
    lines = cell.netlist().splitlines()
    units = [line for line in lines if re.match(r"XR\d+ ", line)]
    dummies = [line for line in lines if line.startswith("XRD")]
    unit = parameters.unit
    assert len(units) == parameters.units
    assert all(line.endswith(f"{unit.model} w={unit.width:g}u l={unit.length:g}u") for line in units)
    assert dummies and all(line.split()[1:4] == ["VSS", "VSS", "VSS"] for line in dummies)
    assert not any(" m=" in line for line in lines)
    pins = lines[1].split()[2:]
    assert pins == ["TOP", *(f"TAP{index + 1}" for index in range(len(parameters.ratios))), "VSS"]


def operating_point(cell: ResistorString, folder: Path, supply: float) -> dict[str, float]:
    """Runs ngspice on the cell's netlist with TOP at the supply and returns the tap voltages and the supply current."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    models, osdi = KIT / "models" / "cornerRES.lib", KIT / "osdi" / "r3_cmc.osdi"
    assert models.is_file() and osdi.is_file(), f"the kit's resistor models are missing under {KIT}"

    taps = [pin.name.lower() for pin in cell.pins[1:-1]]
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    deck = folder / "string.sp"
    deck.write_text(
        "* resistor string at its operating point\n"
        f".lib {models} res_typ\n"
        f"{cell.netlist()}"
        f"XDUT top {' '.join(taps)} 0 {cell.name}\n"
        f"VTOP top 0 {supply}\n"
        ".control\nop\n"
        + "".join(f"print v({tap})\n" for tap in taps)
        + "print i(vtop)\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name in [f"v({tap})" for tap in taps] + ["i(vtop)"]:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
        assert len(found) == 1, f"ngspice printed {name} {len(found)} times:\n{result.stdout}"
        values[name] = float(found[0])
    return values


@pytest.mark.parametrize("parameters", [ResistorStringParameters(), THREE_TAPS, NETWORK],
                         ids=["default", "three_taps", "rhigh"])
def test_ngspice_taps_and_current_at_3_volts(parameters, tmp_path):
    supply = 3.0
    cell = ResistorString(parameters)
    values = operating_point(cell, tmp_path, supply)
    for index, asked in enumerate(parameters.ratios):
        ratio = values[f"v(tap{index + 1})"] / supply
        assert ratio == pytest.approx(asked, rel=RATIO_TOLERANCE), f"TAP{index + 1}"
    # VTOP's current flows into its positive node, so the string draws -i(vtop)
    current = -values["i(vtop)"]
    assert current == pytest.approx(supply / parameters.total_ohm, rel=0.15)
