"""Mismatch of the matched pair and the current mirror, held against Pelgrom's law.

The spec rows pair_offset and mirror_ratio_error are judged from these benches
and are simulated nowhere else, so the sigma that `signoff sim` prints is
compared with a hand estimate from the kit's mismatch parameters.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

# Run the rows of another configuration while they are not yet in the project's.
CONFIG = os.environ.get("MISMATCH_CONFIG", "signoff/pumped_rail.toml")
SAMPLES = 40

# Mismatch of sg13_lv_nmos in the kit's low-voltage MOS corner library, section
# mos_tt_mismatch, which includes the ngspice mismatch parameters below. Each
# instance draws delvto = agauss(0, THRESHOLD / sqrt(m w l)) and factuo =
# agauss(1, MOBILITY / sqrt(m w l)) with w l in um2 and w the width of all
# fingers, and it draws w and l with the absolute sigmas WIDTH_SIGMA and
# LENGTH_SIGMA. These are one-sigma
# values of a single device.
KIT_MISMATCH = {
    "sg13g2_lv_nmos_delvto_mm": 0.0039,
    "sg13g2_lv_nmos_factuo_mm": 0.005,
    "sg13g2_lv_nmos_dw_mm": 4e-9,
    "sg13g2_lv_nmos_dl_mm": 2e-9,
}
THRESHOLD_V_UM = KIT_MISMATCH["sg13g2_lv_nmos_delvto_mm"]
MOBILITY_UM = KIT_MISMATCH["sg13g2_lv_nmos_factuo_mm"]
WIDTH_SIGMA_UM = KIT_MISMATCH["sg13g2_lv_nmos_dw_mm"] * 1e6
LENGTH_SIGMA_UM = KIT_MISMATCH["sg13g2_lv_nmos_dl_mm"] * 1e6

# Pelgrom's A_VT is that of the difference of two devices.
A_VT_V_UM = math.sqrt(2) * THRESHOLD_V_UM

# The 40 fixed seeds draw a sigma about 0.75 of the hand value for both benches,
# and 400 samples come within 2% of it. This band still fails a hand value that
# is off by a factor of 2 in either direction.
LEAST, MOST = 0.6, 1.4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Hand estimates

def threshold_sigma(width_um, length_um):
    """Sigma of the threshold difference of two devices, in V."""
    return A_VT_V_UM / math.sqrt(width_um * length_um)


def beta_sigma(width_um, length_um):
    """Sigma of the relative beta difference of two devices."""
    one = (MOBILITY_UM ** 2 / (width_um * length_um) + (WIDTH_SIGMA_UM / width_um) ** 2
           + (LENGTH_SIGMA_UM / length_um) ** 2)
    return math.sqrt(2 * one)


def offset_sigma_mv(width_um, length_um, gm_over_id):
    return 1e3 * math.hypot(threshold_sigma(width_um, length_um), beta_sigma(width_um, length_um) / gm_over_id)


def ratio_sigma_pct(width_um, length_um, gm_over_id):
    return 1e2 * math.hypot(gm_over_id * threshold_sigma(width_um, length_um), beta_sigma(width_um, length_um))


def agrees(simulated, hand):
    return hand > 0 and LEAST <= simulated / hand <= MOST


# Reading what signoff sim prints

class OutputError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    least: float
    greatest: float
    sigma: float

    @property
    def middle(self):
        return (self.least + self.greatest) / 2


def spreads(text, bench):
    """The figures of a bench's mismatch line, by name. Every figure on the line must read."""
    label = f"{bench} tt mismatch: "
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise OutputError(f"expected one line starting {label!r}, found {len(lines)}")
    found = {}
    for item in lines[0][len(label):].split(", "):
        spread = re.fullmatch(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)", item)
        single = re.fullmatch(rf"(\w+)=({NUMBER})", item)
        if spread:
            found[spread[1]] = Spread(float(spread[2]), float(spread[3]), float(spread[4]))
        elif single:
            found[single[1]] = Spread(float(single[2]), float(single[2]), 0.0)
        else:
            raise OutputError(f"{bench}: cannot read {item!r}")
    return found


def figure(text, bench, name):
    found = spreads(text, bench)
    if name not in found:
        raise OutputError(f"{bench} printed no {name}; it printed {', '.join(found) or 'nothing'}")
    return found[name]


def device_size(netlist, device="XM1"):
    """Total width and length in um of a device line of a cell netlist."""
    match = re.search(rf"(?im)^{device}\s.*\bw=({NUMBER})u\s+l=({NUMBER})u\b", netlist)
    if not match:
        raise OutputError(f"no {device} line with w=...u l=...u")
    return float(match[1]), float(match[2])


# Running the benches

def simulate(bench, out):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--schematic", "--samples", str(SAMPLES), "-j", "2", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=900)
    text = result.stdout + result.stderr
    # A missed row exits 1 and still prints its figures, which the asserts judge.
    assert result.returncode in (0, 1), text
    return text, (out / "spec" / bench / "tt_sample_1" / "cells.spice").read_text()


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return simulate("pair_offset", tmp_path_factory.mktemp("pair_offset"))


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    return simulate("mirror_ratio", tmp_path_factory.mktemp("mirror_ratio"))


# Tests

def test_kit_mismatch_parameters_are_those_written_here():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    text = (kit / "sg13g2_moslv_mismatch.lib").read_text()
    for name, value in KIT_MISMATCH.items():
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text)
        assert match, f"{name} is not set in the kit's mismatch parameters"
        assert float(match[1]) == pytest.approx(value)
    section = re.search(r"(?ims)^\.LIB mos_tt_mismatch$(.*?)^\.ENDL", (kit / "cornerMOSlv.lib").read_text())
    assert section and "sg13g2_moslv_mismatch.lib" in section[1]


def test_hand_estimates_at_one_size():
    # 4 fingers of 2 um by 1 um, gm/Id 17.34 /V
    assert threshold_sigma(8.0, 1.0) * 1e3 == pytest.approx(1.950, abs=0.001)
    assert beta_sigma(8.0, 1.0) * 1e2 == pytest.approx(0.3841, abs=0.0001)
    assert offset_sigma_mv(8.0, 1.0, 17.34) == pytest.approx(1.9625, abs=0.0005)
    assert ratio_sigma_pct(8.0, 1.0, 17.34) == pytest.approx(3.4031, abs=0.0005)


@pytest.mark.parametrize("simulated, hand, expected", [
    (0.6, 1.0, True), (0.599, 1.0, False), (1.4, 1.0, True), (1.401, 1.0, False),
    (2.0, 1.0, False), (0.5, 1.0, False), (1.0, 0.0, False), (0.0, 1.0, False),
])
def test_agreement_band(simulated, hand, expected):
    assert agrees(simulated, hand) is expected


def test_pair_offset_sigma_follows_pelgrom(pair):
    text, netlist = pair
    width, length = device_size(netlist)
    gm_over_id = figure(text, "pair_offset", "pair_gm_over_id").middle
    assert 3 < gm_over_id < 30
    simulated = figure(text, "pair_offset", "offset_mv").sigma
    hand = offset_sigma_mv(width, length, gm_over_id)
    assert agrees(simulated, hand), f"simulated {simulated} mV, hand {hand:.3f} mV"


def test_mirror_ratio_sigma_follows_pelgrom(mirror):
    text, netlist = mirror
    width, length = device_size(netlist)
    gm_over_id = figure(text, "mirror_ratio", "mirror_gm_over_id").middle
    assert 3 < gm_over_id < 30
    simulated = figure(text, "mirror_ratio", "ratio_error_pct").sigma
    hand = ratio_sigma_pct(width, length, gm_over_id)
    assert agrees(simulated, hand), f"simulated {simulated} %, hand {hand:.3f} %"


def test_mirror_output_netlist_matches_its_reference(mirror):
    _, netlist = mirror
    assert device_size(netlist, "XM2") == device_size(netlist, "XM1")


# Tests of the reader

def test_reader_takes_a_printed_run():
    text = (CASES / "pair_offset_sim.txt").read_text()
    offset = figure(text, "pair_offset", "offset_mv")
    assert (offset.least, offset.greatest, offset.sigma) == (-2.6519, 2.9346, 1.48)
    assert figure(text, "pair_offset", "pair_gm_over_id").middle == pytest.approx(16.713)


def test_reader_takes_a_figure_that_did_not_vary():
    found = figure("mirror_ratio tt mismatch: ratio_error_pct=0.5, mirror_vgs=0.31..0.32(sigma 0.001)\n",
                   "mirror_ratio", "ratio_error_pct")
    assert found == Spread(0.5, 0.5, 0.0)


@pytest.mark.parametrize("text", [
    "",
    "pair_offset tt: offset_mv=0\n",
    "pair_offset tt mismatch: pair_gm_over_id=16.6..16.8(sigma 0.01)\n",
    "pair_offset tt mismatch: offset_mv=none, pair_gm_over_id=16.6..16.8(sigma 0.01)\n",
    "pair_offset tt mismatch: offset_mv=-2.6..2.9(sigma ), pair_gm_over_id=16.6..16.8(sigma 0.01)\n",
    "pair_offset tt mismatch: offset_mv=-2.6..2.9(sigma 1.4x)\n",
    "pair_offset tt mismatch: 3 of 40 runs failed: ngspice: Error: no such vector g2_balance\n",
    "pair_offset tt mismatch: offset_mv=1..2(sigma 0.3)\npair_offset tt mismatch: offset_mv=1..2(sigma 0.3)\n",
])
def test_reader_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(OutputError):
        figure(text, "pair_offset", "offset_mv")


def test_reader_fails_on_a_netlist_without_the_device():
    assert device_size("XM1 D1 G1 S B sg13_lv_nmos w=8u l=1u ng=4\n") == (8.0, 1.0)
    with pytest.raises(OutputError):
        device_size("XM2 D2 G2 S B sg13_lv_nmos w=8u l=1u ng=4\n")
    with pytest.raises(OutputError):
        device_size("XM1 D1 G1 S B sg13_lv_nmos w=8 l=1u ng=4\n")
