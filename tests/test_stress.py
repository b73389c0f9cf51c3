"""Tests of the stress scanner on small netlists and benches with ideal sources, run through ngspice as signoff does."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rims.checks.stress import (PREFIX, Scan, StressError, Window, devices, read_log, read_netlist, run_batch, seconds,
                                window)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stress"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TOLERANCE_V = 0.005
LIMIT_V = 1.32


class Run:
    def __init__(self, result, folder):
        self.code, self.stdout, self.stderr, self.folder = result.returncode, result.stdout, result.stderr, folder

    def figure(self, name="vmax"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", self.stdout)
        assert len(found) == 1, self.stdout + self.stderr
        return float(found[0])

    def place(self, name="vmax"):
        found = re.findall(rf"(?m)^{name} at (.+)$", self.stdout)
        assert len(found) == 1, self.stdout + self.stderr
        return found[0]


@pytest.fixture
def scanner(tmp_path):
    """Runs the scanner as a bench command, with the header, .spiceinit and run folder that signoff would give it."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    osdi = sorted(KIT.glob("osdi/*.osdi"))
    assert osdi and (KIT / "models" / "cornerMOSlv.lib").is_file(), f"the kit's MOS models are missing under {KIT}"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt, 1.2 V, 27 C\n"
                      f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n"
                      ".option seed=1\n.temp 27\n.param vdd=1.2\n")

    def run(deck, *options, netlist="two_devices.spice", environment=None):
        folder = tmp_path / f"run{len(list(tmp_path.glob('run*')))}"
        folder.mkdir()
        told = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(init)}
        told.update(environment or {})
        result = subprocess.run([sys.executable, "-m", "rims.checks.stress", str(CASES / deck), *options],
                                cwd=ROOT, capture_output=True, text=True, env={**os.environ, **told})
        return Run(result, folder)

    return run


def test_a_device_just_past_the_limit(scanner):
    run = scanner("limit.sp", "--window", "3u:4u")
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(1.325, abs=TOLERANCE_V) and run.figure() > LIMIT_V
    assert run.place() == "xdut.XM1 vds in 3u:4u"


def test_a_device_just_under_the_limit(scanner):
    run = scanner("limit.sp", "--window", "1u:2u")
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(1.315, abs=TOLERANCE_V) and run.figure() < LIMIT_V
    assert run.place() == "xdut.XM1 vds in 1u:2u"


def test_bench_figures_pass_through(scanner):
    run = scanner("limit.sp", "--window", "3u:4u")
    assert run.code == 0, run.stderr
    assert re.search(r"(?m)^drain_top\s*=\s*1\.32", run.stdout)
    assert PREFIX not in run.stdout
    assert "=" not in run.place()


@pytest.mark.parametrize("span, place, volts", [("1u:2u", "xdut.XM1 vds in 1u:2u", 1.0),
                                                ("3u:4u", "xdut.XM2 vds in 3u:4u", 1.1)])
def test_the_larger_of_two_devices_is_named(scanner, span, place, volts):
    run = scanner("unequal.sp", "--window", span)
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(volts, abs=TOLERANCE_V)
    assert run.place() == place


@pytest.mark.parametrize("order", [("1u:2u", "3u:4u"), ("3u:4u", "1u:2u")])
def test_the_larger_of_two_windows_is_named(scanner, order):
    run = scanner("unequal.sp", "--window", order[0], "--window", order[1])
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(1.1, abs=TOLERANCE_V)
    assert run.place() == "xdut.XM2 vds in 3u:4u"


@pytest.mark.parametrize("options, place, volts", [((), "xdut.XM1 vds in 5u:6u", 0.3),
                                                   (("--body",), "xdut.XM1 vdb in 5u:6u", 1.55)])
def test_body_pairs_count_only_when_asked(scanner, options, place, volts):
    run = scanner("unequal.sp", "--window", "5u:6u", *options)
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(volts, abs=TOLERANCE_V)
    assert run.place() == place


@pytest.mark.parametrize("span, place, volts", [("1u:2u", "xdut.XM1 vds in 1u:2u", 1.2),
                                                ("3u:4u", "xdut.XM2 vgd in 3u:4u", 1.3)])
def test_port_and_inner_piece_of_an_rc_netlist(scanner, span, place, volts):
    run = scanner("rc.sp", "--window", span, netlist="rc_pieces.spice")
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(volts, abs=TOLERANCE_V)
    assert run.place() == place
    deck = (run.folder / "stress.sp").read_text()
    assert "abs(v(p) - v(xdut.vss__1))" in deck
    assert "abs(v(n) - v(xdut.mid__2))" in deck


def test_figure_against_the_sources(scanner):
    # 0.2 V - 0.9 V at the drain against 0.3 V at the source, sampled every 5 ns at most
    expected = abs(0.2 - 0.9 - 0.3)
    run = scanner("sine.sp", "--window", "0:3u", "--instance", "XSW", "--figure", "vds_peak")
    assert run.code == 0, run.stderr
    assert run.figure("vds_peak") == pytest.approx(expected, abs=TOLERANCE_V)
    assert run.place("vds_peak") == "xsw.XM1 vds in 0:3u"


def test_netlist_without_mos_fails(scanner):
    run = scanner("unequal.sp", "--window", "1u:2u", netlist="no_mos.spice")
    assert run.code != 0 and "no MOS device" in run.stderr


def test_garbled_netlist_fails(scanner):
    run = scanner("unequal.sp", "--window", "1u:2u", netlist="garbled.spice")
    assert run.code != 0 and "garbled.spice" in run.stderr


def test_missing_netlist_fails(scanner):
    run = scanner("unequal.sp", "--window", "1u:2u", netlist="absent.spice")
    assert run.code != 0 and "no such netlist" in run.stderr


def test_missing_deck_fails(scanner):
    run = scanner("absent.sp", "--window", "1u:2u")
    assert run.code != 0 and "no such deck" in run.stderr


def test_window_past_the_end_of_the_run_fails(scanner):
    run = scanner("limit.sp", "--window", "3u:5u")
    assert run.code != 0 and "outside the simulated time" in run.stderr
    assert "vmax" not in run.stdout


@pytest.mark.parametrize("span", ["4u:3u", "3u", "3u:4u:5u", "3x:4u", "-1u:2u"])
def test_malformed_window_fails(scanner, span):
    run = scanner("limit.sp", f"--window={span}")
    assert run.code != 0 and ("window" in run.stderr or "not a time" in run.stderr)
    assert not (run.folder / "stress.sp").exists()


@pytest.mark.parametrize("deck, options, says", [
    ("sine.sp", (), "0 top-level instances named xdut"),
    ("wrong_ports.sp", (), "connects 4 nets to the 5 ports"),
    ("no_control.sp", (), "0 .control blocks"),
    ("own_temperature.sp", (), "the corner sets temp"),
])
def test_unresolved_dut_or_garbled_deck_fails(scanner, deck, options, says):
    run = scanner(deck, "--window", "0:1u", *options)
    assert run.code != 0 and says in run.stderr


def test_own_models_and_cell_copies_are_dropped(scanner):
    run = scanner("own_copies.sp", "--window", "0.5u:1u")
    assert run.code == 0, run.stderr
    assert run.figure() == pytest.approx(1.0, abs=TOLERANCE_V)
    deck = (run.folder / "stress.sp").read_text()
    assert "mos_ff" not in deck and "R1 D1 S 1k" not in deck
    assert deck.count(".subckt two_devices") == 1 and "mos_tt" in deck


def test_ngspice_error_fails(scanner):
    run = scanner("ngspice_error.sp", "--window", "0:1u")
    assert run.code != 0 and "ngspice" in run.stderr
    assert "vmax" not in run.stdout


def test_missing_environment_fails(scanner):
    run = scanner("limit.sp", "--window", "3u:4u", environment={"SIGNOFF_HEADER": ""})
    assert run.code != 0 and "SIGNOFF_HEADER" in run.stderr


def test_missing_or_failed_stress_measure_fails():
    circuits = read_netlist(CASES / "two_devices.spice")
    found = devices(circuits, "XDUT d1 d2 g 0 0 two_devices".split())
    plan = Scan(found, [Window("1u:2u", 1e-6, 2e-6)], body=False)
    names = [plan.measure(number, 1) for number, _ in plan.expressions.values()]
    times = f"{PREFIX}start = 0.000000e+00\n{PREFIX}end = 4.000000e-06\n"
    complete = times + "".join(f"{name}             =  1.000000e+00 at=  1.500000e-06\n" for name in names)
    measured, figures = read_log(complete, plan)
    assert len(measured) == len(names) and figures == []
    with pytest.raises(StressError, match="no value"):
        read_log(complete.replace(names[-1], "other"), plan)
    with pytest.raises(StressError, match="no value"):
        read_log(complete.replace(f"{names[0]}             =  1.000000e+00",
                                  f" meas tran {names[0]} max {PREFIX}1 from=1e-06 to=2e-06 failed!"), plan)
    with pytest.raises(StressError, match="no transient time"):
        read_log(complete.replace(times, ""), plan)


def test_devices_map_ports_grounds_and_inner_pieces():
    circuits = read_netlist(CASES / "rc_pieces.spice")
    found = devices(circuits, "XDUT p g n gnd rc_pieces".split())
    assert [device.name for device in found] == ["xdut.XM1", "xdut.XM2"]
    assert found[0].nodes == ("v(p)", "v(g)", "v(xdut.vss__1)", "0")
    assert found[1].nodes == ("v(xdut.mid__2)", "v(n)", "0", "0")


@pytest.mark.parametrize("word, value", [("3u", 3e-6), ("2.5n", 2.5e-9), ("1meg", 1e6), ("4us", 4e-6), ("0", 0.0),
                                         ("1e-6", 1e-6)])
def test_times_read_with_spice_scales(word, value):
    assert seconds(word) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "3uu", "3 u:4u", ":4u"])
def test_garbled_time_fails(text):
    with pytest.raises(StressError):
        window(text)


# The batch runner that the pump's bench commands share

def test_the_batch_runner_keeps_the_deck_and_the_log(tmp_path):
    text = run_batch("* runner\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"ran = 1\"\n.endc\n.end\n", tmp_path,
                     "run.sp", "run.log")
    assert "ran = 1" in text
    assert (tmp_path / "run.sp").is_file() and (tmp_path / "run.log").read_text() == text


def test_the_batch_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StressError, match="not on the path"):
        run_batch("* runner\n.end\n", tmp_path, "run.sp", "run.log")


def test_the_batch_runner_fails_on_a_deck_ngspice_cannot_read(tmp_path):
    with pytest.raises(StressError, match="exited with"):
        run_batch("* runner\n.include missing_file.spice\n.end\n", tmp_path, "run.sp", "run.log")
