"""The settling term of the sizing check: switch resistances read from
netlists written here, the term against hand values, the corners' square
resistances against the kit's models, and the last open_loop runs."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rims.checks.sizing import (GATE_DRIVE_V, LOOP_FACTOR, SWITCH_CORNERS, SizingError, Transfer, compare, main,
                                predict, process_corner, read_transfers)

CASES = Path(__file__).parent / "cases" / "sizing"
SWITCHES = CASES / "switches.spice"
PUMP = CASES / "charge_pump.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The switches at their default sizes: 20 um and 40 um, both 0.13 um long
NMOS_SQUARES = 20 / 0.13
PMOS_SQUARES = 40 / 0.13

# The open_loop rows of the run of commit e976493 at each corner: mean C and Cpar
# of the extracted pump, VBUS unloaded and VBUS at 100 uA.
RUNS = {
    "tt": (30.0859e-12, 0.2111e-12, 3.570202, 3.398555),
    "ss": (33.0982e-12, 0.2111e-12, 3.573589, 3.397346),
    "ff": (27.0797e-12, 0.2111e-12, 3.566719, 3.383990),
}


def corner_transfers(process, folder=None, weaker=None):
    """The pump's six transfers at a corner, from the switch case. weaker names a
    branch whose PO has half its width, written to a copy in folder."""
    path = SWITCHES
    if weaker is not None:
        text = SWITCHES.read_text()
        if weaker == "A":
            text = re.sub(r"^X(20|21|22|23) .*\n", "", text, flags=re.M)
        else:
            text = re.sub(r"^XB_PO_M2 .*\n", "", text, flags=re.M)
        path = folder / f"weaker_{weaker}.spice"
        path.write_text(text)
    return read_transfers(path, process, SWITCH_CORNERS[process].temp_c)


def run_prediction(process, transfers=(), capacitance_factor=1.0):
    capacitance, parasitic, _, _ = RUNS[process]
    return predict(capacitance_factor * capacitance, parasitic, transfers=transfers)


# Switch resistances

def test_reads_fingers_and_whole_devices():
    transfers = read_transfers(SWITCHES)
    assert [(transfer.branch, transfer.switches) for transfer in transfers] == [
        (branch, switches) for branch in "AB" for switches in (("N1",), ("P12", "N12"), ("PO",))]
    nmos = SWITCH_CORNERS["tt"].square_ohm["sg13_lv_nmos"] / NMOS_SQUARES
    pmos = SWITCH_CORNERS["tt"].square_ohm["sg13_lv_pmos"] / PMOS_SQUARES
    for branch in "AB":
        n1, middle, po = (transfer for transfer in transfers if transfer.branch == branch)
        assert n1.resistance == pytest.approx(nmos)
        assert middle.resistance == pytest.approx(pmos + nmos)
        assert po.resistance == pytest.approx(pmos)
        assert (n1.share, middle.share, po.share) == (1.0, 0.5, 1.0)
        assert n1.off_time == pytest.approx(3.38e-9)
        assert middle.off_time == po.off_time == pytest.approx(3.38e-9 + 6.58e-9)


def test_corner_sets_resistances_and_windows():
    typical = read_transfers(SWITCHES, "tt", 27)
    slow = read_transfers(SWITCHES, "ss", 125)
    fast = read_transfers(SWITCHES, "ff", -40)
    for index in range(len(typical)):
        assert fast[index].resistance < typical[index].resistance < slow[index].resistance
        assert fast[index].off_time < typical[index].off_time < slow[index].off_time


@pytest.mark.parametrize("change, says", [
    (lambda text: re.sub(r"^XB_PO_M[12] .*\n", "", text, flags=re.M), "no sg13_lv_pmos for PO of branch B"),
    (lambda text: text.replace("VBUS YOB B2", "VBUS YOB MB"), "no sg13_lv_pmos for PO of branch B"),
    (lambda text: re.sub(r"^X1[2-5] .*\n", "", text, flags=re.M), "no sg13_lv_nmos for N12 of branch A"),
    (lambda text: text.replace("VDD sg13_lv_nmos w=20u", "VDD sg13_lv_nmos w=u20"), "is not a number"),
    (lambda text: text.replace("MB sg13_lv_nmos w=20u l=0.13u", "MB sg13_lv_nmos w=20u"), "has no l"),
    (lambda text: text.replace("XB_N12_M1 B2 B1 MB MB", "XB_N12_M1 B2 B1 MB"), "has 3 nets, not 4"),
    (lambda text: text.replace("XB_PO_M2 VBUS YOB B2 B_PO_well sg13_lv_pmos w=20u l=0.13u ng=4",
                               "XB_PO_M2 VBUS YOB B2 B_PO_well sg13_lv_pmos w=20u l=0.13u ng=4 m=0"), "not a whole number"),
    (lambda text: text.replace(".ends charge_pump\n", ""), "no .ends"),
])
def test_missing_or_garbled_switch_fails(change, says, tmp_path):
    path = tmp_path / "switches.spice"
    path.write_text(change(SWITCHES.read_text()))
    with pytest.raises(SizingError, match=says):
        read_transfers(path)


def test_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(SizingError, match="no such netlist"):
        read_transfers(tmp_path / "absent.spice")
    with pytest.raises(SizingError, match="no subcircuit"):
        read_transfers(SWITCHES, subcircuit="pumped_rail")


def test_temperature_must_be_the_corners():
    read_transfers(SWITCHES, "ss", 125.3)
    for process, temp_c in (("ss", 27), ("tt", 125), ("ff", 27)):
        with pytest.raises(SizingError, match=f"hold at {SWITCH_CORNERS[process].temp_c:g} C"):
            read_transfers(SWITCHES, process, temp_c)
    for process in ("sf", "nokit"):
        with pytest.raises(SizingError, match="none of tt, ss, ff"):
            read_transfers(SWITCHES, process)


def test_process_from_option_or_environment():
    assert process_corner(None, {}) == "tt"
    assert process_corner("ff", {"SIGNOFF_PROCESS": "ss"}) == "ff"
    assert process_corner(None, {"SIGNOFF_PROCESS": "ss", "SIGNOFF_CORNER": "fast"}) == "ss"
    assert process_corner(None, {"SIGNOFF_CORNER": "fast"}) == "ff"
    assert process_corner(None, {"SIGNOFF_CORNER": "slow", "SIGNOFF_CAP": "bcs"}) == "ss"
    for told in [{"SIGNOFF_PROCESS": "sf"}, {"SIGNOFF_CORNER": "hot"}]:
        with pytest.raises(SizingError):
            process_corner(None, told)
    with pytest.raises(SizingError):
        process_corner("typ", {})


# The term

def one_transfer(resistance, off_time=5e-9, share=1.0):
    return (Transfer("A", ("PO",), resistance, off_time, share),)


def test_term_against_hand_values():
    # a 20 ns window and 30 pF: t / tau = ln 2 leaves the packet's own step, 2.5 pC / 30 pF
    resistance = 20e-9 / (LOOP_FACTOR * 30e-12 * math.log(2))
    plain = predict(30e-12, 0.0)
    with_term = predict(30e-12, 0.0, transfers=one_transfer(resistance))
    assert with_term.drop - plain.drop == pytest.approx(2.5e-12 / 30e-12, rel=1e-9)
    assert with_term.unloaded == plain.unloaded

    # between two pump nodes the loop holds half of C + Cpar
    half = predict(30e-12, 0.0, transfers=one_transfer(2 * resistance, share=0.5))
    assert half.drop - plain.drop == pytest.approx(2.5e-12 / 15e-12, rel=1e-9)

    # a window many time constants long settles, a short one tends to q k R / t
    assert predict(30e-12, 0.0, transfers=one_transfer(1.0)).drop == pytest.approx(plain.drop, abs=1e-12)
    short = predict(30e-12, 0.0, transfers=one_transfer(1e6))
    assert short.drop - plain.drop == pytest.approx(2.5e-12 * LOOP_FACTOR * 1e6 / 20e-9, rel=1e-3)


def test_branches_are_averaged_in_either_order(tmp_path):
    equal = run_prediction("ss", corner_transfers("ss")).settling(100e-6)
    weak_a = run_prediction("ss", corner_transfers("ss", tmp_path, "A")).settling(100e-6)
    weak_b = run_prediction("ss", corner_transfers("ss", tmp_path, "B")).settling(100e-6)
    assert weak_a == pytest.approx(weak_b, rel=1e-9)
    assert weak_a > equal

    # the mean of one weak and one full branch, not the weaker branch
    transfers = corner_transfers("ss", tmp_path, "A")
    alone = run_prediction("ss", [transfer for transfer in transfers if transfer.branch == "A"]).settling(100e-6)
    assert weak_a == pytest.approx((alone + equal) / 2, rel=1e-9)


@pytest.mark.parametrize("error", [0.149, -0.149, 0.151, -0.151])
def test_drop_limit_with_the_term(error):
    prediction = run_prediction("ss", corner_transfers("ss"))
    vout = prediction.unloaded
    comparison = compare(prediction, vout, vout - prediction.drop / (1 + error))
    assert comparison.drop_error_pct == pytest.approx(100 * error)
    assert comparison.passed is (abs(error) < 0.15)


@pytest.mark.parametrize("transfers, says", [
    (one_transfer(-10.0), "not above zero"),
    (one_transfer(float("nan")), "not a finite number"),
    (one_transfer(50.0, share=0.0), "not a share"),
    (one_transfer(50.0, share=1.5), "not a share"),
    (one_transfer(50.0, off_time=float("inf")), "not a finite number"),
    (one_transfer(50.0, off_time=25e-9), "no window at 20 MHz"),
    (("PO", 50.0), "is no transfer"),
])
def test_bad_transfer_fails(transfers, says):
    with pytest.raises(SizingError, match=says):
        predict(30e-12, 0.9e-12, transfers=transfers)


def test_window_closes_at_a_high_clock():
    transfers = read_transfers(SWITCHES, "ss", 125)
    predict(30e-12, 0.9e-12, frequency=30e6, transfers=transfers)
    with pytest.raises(SizingError, match="no window at 40 MHz"):
        predict(30e-12, 0.9e-12, frequency=40e6, transfers=transfers)


def test_supplies_other_than_the_benchs_fail():
    transfers = read_transfers(SWITCHES)
    predict(30e-12, 0.9e-12, vclk=1.0)
    for supplies in ({"vclk": 1.0}, {"vdd": 1.3}):
        with pytest.raises(SizingError, match="hold for VDD = 1.2 V and VCLK = 1.2 V"):
            predict(30e-12, 0.9e-12, transfers=transfers, **supplies)


# The corners

def test_square_resistance_is_the_kits(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    models, osdi = KIT / "models" / "cornerMOSlv.lib", KIT / "osdi" / "psp103.osdi"
    assert models.is_file() and osdi.is_file(), f"the kit's MOS models are missing under {KIT}"
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")

    # one 5 um finger of each model, 20 mV across, body on source
    for process, corner in SWITCH_CORNERS.items():
        deck = tmp_path / f"{process}.sp"
        deck.write_text(
            f"* square resistance of the transfer switches, {process}\n"
            f".lib {models} mos_{process}\n"
            f".temp {corner.temp_c:g}\n"
            "XN drain ngate 0 0 sg13_lv_nmos w=5u l=0.13u\n"
            "VN drain 0 20m\n"
            f"VNG ngate 0 {GATE_DRIVE_V['sg13_lv_nmos']}\n"
            "XP 0 pgate source source sg13_lv_pmos w=5u l=0.13u\n"
            "VP source 0 20m\n"
            f"VPG pgate source {-GATE_DRIVE_V['sg13_lv_pmos']}\n"
            ".control\nop\nprint i(VN) i(VP)\n.endc\n.end\n")
        result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        assert result.returncode == 0, result.stdout + result.stderr
        for model, source in (("sg13_lv_nmos", "vn"), ("sg13_lv_pmos", "vp")):
            found = re.findall(rf"^i\({source}\)\s*=\s*(\S+)\s*$", result.stdout, re.M)
            assert len(found) == 1, result.stdout
            square = 0.02 / -float(found[0]) * 5 / 0.13
            assert corner.square_ohm[model] == pytest.approx(square, rel=2e-3), (process, model)


def test_last_runs_sit_inside_the_row():
    for process, (_, _, vout, vout_loaded) in RUNS.items():
        before = compare(run_prediction(process), vout, vout_loaded)
        after = compare(run_prediction(process, corner_transfers(process)), vout, vout_loaded)
        assert after.vout_error_pct == before.vout_error_pct
        assert abs(after.drop_error_pct) <= 10, (process, after)
        if process == "ss":
            assert before.drop_error_pct < -14.5


def test_factor_of_two_still_fails_at_each_corner():
    for process, (_, _, vout, vout_loaded) in RUNS.items():
        transfers = corner_transfers(process)
        for factor in (0.5, 2.0):
            wrong = run_prediction(process, transfers, capacitance_factor=factor)
            assert not compare(wrong, vout, vout_loaded).passed, (process, factor)

        # a silenced branch doubles the drop
        silenced = compare(run_prediction(process, transfers), vout, vout - 2 * (vout - vout_loaded))
        assert not silenced.passed, process


# The command

def test_command_line_prints_the_transfers(capsys):
    assert main([str(PUMP), "--vout", "3.573", "--vout-loaded", "3.397", "--process", "ss", "--temp", "125",
                 "--corner", "wcs"]) == 0
    printed = capsys.readouterr().out
    assert "switches at mos_ss of cornerMOSlv.lib" in printed
    assert len(re.findall(r"^\| [AB] \| (N1|P12 N12|PO) \|", printed, re.M)) == 6
    assert re.search(r"^Unsettled transfers lower the loaded level by \d+\.\d+ mV\.$", printed, re.M)


@pytest.mark.parametrize("options", [["--process", "ss"], ["--process", "sf"], ["--process", "ff", "--temp", "hot"]])
def test_command_line_refuses_a_corner_without_figures(options, capsys):
    assert main([str(PUMP), *options]) == 2
    assert capsys.readouterr().err.startswith("sizing: ")
