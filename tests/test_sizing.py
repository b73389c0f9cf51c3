"""The sizing check: capacitances from extracted netlists written here, the stage
equation, and its comparison with the open_loop figures."""

import os
import re
from pathlib import Path

import pytest

from rims.checks.sizing import (AREA_F_PER_UM2, PERIMETER_F_PER_UM, TC1, TC2, TNOM_C, SizingError,
                                capacitor_corner, compare, main, mean, predict, read_capacitances,
                                read_figures, unit_capacitance)

CASES = Path(__file__).parent / "cases" / "sizing"
PUMP = CASES / "charge_pump.spice"
FIGURES = CASES / "open_loop_tt.txt"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# One 70.71 um unit at cap_typ: 1.5 fF/um2 * 70.71^2 + 2 * 40 aF/um * (2 * 70.71)
UNIT_F = 7.51117e-12
PLATE_F = 41.0182e-15


def test_unit_matches_the_kit_formula():
    assert unit_capacitance(70.71, 70.71) == pytest.approx(UNIT_F, rel=1e-6)
    assert unit_capacitance(70.71, 70.71, "wcs") / unit_capacitance(70.71, 70.71, "bcs") == pytest.approx(
        (1.1 * 1.5e-15 * 70.71 ** 2 + 80e-18 * 141.42) / (0.9 * 1.5e-15 * 70.71 ** 2 + 80e-18 * 141.42), rel=1e-6)
    assert unit_capacitance(70.71, 70.71, temp_c=125) / UNIT_F == pytest.approx(1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2,
                                                                               rel=1e-6)


def test_constants_are_the_kits():
    corners = (MODELS / "cornerCAP.lib").read_text()
    for corner, area in AREA_F_PER_UM2.items():
        section = re.search(rf"^\.LIB cap_{corner}\n(.*?)^\.ENDL", corners, re.M | re.S)
        assert section, f"no section cap_{corner}"
        (expression,) = re.findall(r"^\.param cap_carea\s*=\s*(\S+)", section[1], re.M)
        product = 1.0
        for factor in expression.split("*"):
            product *= float(factor)
        assert product == pytest.approx(area, rel=1e-9)
    model = re.search(r"^\.model cmim_core C \((.*)\)", (MODELS / "capacitors_mod.lib").read_text(), re.M)
    values = dict(word.split("=") for word in model[1].split())
    assert values["CJ"] == "cap_carea"
    assert float(values["CJSW"]) == PERIMETER_F_PER_UM
    assert (float(values["TC1"]), float(values["TC2"]), float(values["TNOM"])) == (TC1, TC2, TNOM_C)


def test_reads_each_node_with_its_rc_pieces():
    nodes = {node.node: node for node in read_capacitances(PUMP)}
    assert nodes["A1"].pieces == ("A1", "A1__A1n1", "A1__A1n2")
    assert nodes["A1"].units == 4 and nodes["A1"].plates == ("ck1",)
    assert nodes["A1"].capacitance == pytest.approx(4 * UNIT_F + PLATE_F + 2e-15, rel=1e-6)
    assert nodes["A1"].parasitic == pytest.approx(0.900e-12, rel=1e-9)
    assert nodes["A1"].mos_terminals == 4
    assert nodes["B2"].plates == ("ck1",)
    assert nodes["B2"].capacitance == pytest.approx(4 * UNIT_F + PLATE_F, rel=1e-6)
    assert [nodes[name].parasitic * 1e12 for name in ("A2", "B1", "B2")] == pytest.approx([0.95, 0.85, 0.90])


def test_mean_does_not_depend_on_the_order_of_unequal_nodes():
    forward = read_capacitances(PUMP, ("A2", "B1"))
    backward = read_capacitances(PUMP, ("B1", "A2"))
    assert forward[0].parasitic != forward[1].parasitic
    assert mean(forward) == pytest.approx(mean(backward))
    assert mean(forward)[1] == pytest.approx(0.9e-12)


def test_prediction_agrees_with_the_equation():
    # the plan's case: 1.2 + 2 * 1.2 * 30 / 30.9 and less 2 * 52.25 uA / (20 MHz * 30.9 pF)
    plan = predict(30e-12, 0.9e-12, load=104.5e-6)
    assert plan.unloaded == pytest.approx(3.5301, rel=1e-3)
    assert plan.loaded == pytest.approx(3.3610, rel=1e-3)

    # the case netlist: mean C 30.0862 pF, mean Cpar 0.9 pF, 100 uA
    prediction = predict(*mean(read_capacitances(PUMP)))
    assert prediction.unloaded == pytest.approx(3.5303, rel=1e-3)
    assert prediction.drop == pytest.approx(0.16136, rel=1e-3)


@pytest.mark.parametrize("error", [0.149, -0.149, 0.151, -0.151])
def test_level_limit(error):
    prediction = predict(30e-12, 0.9e-12)
    vout = prediction.unloaded / (1 + error)
    comparison = compare(prediction, vout, vout - prediction.drop)
    assert comparison.vout_error_pct == pytest.approx(100 * error)
    assert comparison.drop_error_pct == pytest.approx(0, abs=1e-9)
    assert comparison.passed is (abs(error) < 0.15)


@pytest.mark.parametrize("error", [0.149, -0.149, 0.151, -0.151])
def test_drop_limit(error):
    prediction = predict(30e-12, 0.9e-12)
    vout = prediction.unloaded
    comparison = compare(prediction, vout, vout - prediction.drop / (1 + error))
    assert comparison.vout_error_pct == pytest.approx(0, abs=1e-9)
    assert comparison.drop_error_pct == pytest.approx(100 * error)
    assert comparison.passed is (abs(error) < 0.15)


def test_open_loop_figures_pass():
    comparison = compare(predict(*mean(read_capacitances(PUMP))), *read_figures(FIGURES))
    assert comparison.passed, comparison


def test_doubled_capacitance_fails():
    capacitance, parasitic = mean(read_capacitances(PUMP))
    comparison = compare(predict(2 * capacitance, parasitic), *read_figures(FIGURES))
    assert abs(comparison.vout_error_pct) < 15
    assert not comparison.passed


def test_halved_load_fails():
    comparison = compare(predict(*mean(read_capacitances(PUMP)), load=50e-6), *read_figures(FIGURES))
    assert abs(comparison.vout_error_pct) < 15
    assert not comparison.passed


def test_command_line(capsys):
    assert main([str(PUMP), "--figures", str(FIGURES)]) == 0
    printed = capsys.readouterr().out
    assert "MOS junction and gate capacitance is not in the extracted netlist" in printed
    assert re.search(r"^sizing_vout_error_pct = -?\d+\.\d+$", printed, re.M)
    assert re.search(r"^sizing_drop_error_pct = -?\d+\.\d+$", printed, re.M)
    assert main([str(PUMP), "--vout", "3.53", "--vout-loaded", "3.36", "--load-ua", "50"]) == 1
    assert main([str(PUMP), "--vout", "3.53", "--vout-loaded", "3.36", "--nodes", "A1", "A2", "B1", "B2"]) == 0


@pytest.mark.parametrize("figures", [["--vout", "3.53", "--vout-loaded", "three"],
                                     ["--vout", "nan", "--vout-loaded", "3.36"],
                                     ["--vout", "3.53"],
                                     ["--vout", "3.36", "--vout-loaded", "3.53"]])
def test_command_line_refuses_bad_figures(figures, capsys):
    assert main([str(PUMP), *figures]) == 2
    assert capsys.readouterr().err.startswith("sizing: ")


def test_figures_file_must_hold_both_numbers(tmp_path):
    for text in ["vout = 3.53\n", "vout = 3.53\nvout_100u = high\n", "vout 3.53\nvout_100u = 3.36\n"]:
        path = tmp_path / "figures.txt"
        path.write_text(text)
        with pytest.raises(SizingError):
            read_figures(path)
    with pytest.raises(SizingError):
        read_figures(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["no_capacitor.spice", "bottom_plate.spice", "cut_short.spice",
                                  "garbled_value.spice", "garbled_width.spice", "garbled_line.spice"])
def test_bad_netlist_fails(case, capsys):
    with pytest.raises(SizingError):
        read_capacitances(CASES / case)
    assert main([str(CASES / case)]) == 2


def test_missing_file_subcircuit_or_node_fails(tmp_path):
    with pytest.raises(SizingError, match="no such netlist"):
        read_capacitances(tmp_path / "absent.spice")
    with pytest.raises(SizingError, match="no subcircuit"):
        read_capacitances(PUMP, subcircuit="pumped_rail")
    with pytest.raises(SizingError, match="no net B3"):
        read_capacitances(PUMP, ("A1", "A2", "B1", "B3"))
    with pytest.raises(SizingError, match="no net A"):
        read_capacitances(PUMP, ("A",))


def test_corner_from_option_or_environment():
    assert capacitor_corner(None, {}) == "typ"
    assert capacitor_corner("bcs", {"SIGNOFF_CAP": "wcs"}) == "bcs"
    assert capacitor_corner(None, {"SIGNOFF_CAP": "wcs", "SIGNOFF_PROCESS": "ff"}) == "wcs"
    assert capacitor_corner(None, {"SIGNOFF_PROCESS": "ff", "SIGNOFF_CORNER": "slow"}) == "bcs"
    assert capacitor_corner(None, {"SIGNOFF_CORNER": "slow"}) == "wcs"
    for told in [{"SIGNOFF_PROCESS": "sf"}, {"SIGNOFF_CORNER": "hot"}, {"SIGNOFF_CAP": "high"}]:
        with pytest.raises(SizingError):
            capacitor_corner(None, told)
    slow = read_capacitances(PUMP, ("A2",), corner="wcs")[0].capacitance
    typical = read_capacitances(PUMP, ("A2",))[0].capacitance
    assert slow - typical == pytest.approx(4 * 0.1 * 1.5e-15 * 70.71 ** 2, rel=1e-6)
