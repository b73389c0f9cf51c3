"""The open-loop bench command's screen deck and the deck's stored levels."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "open_loop"
sys.path.insert(0, str(ROOT / "benches"))

import open_loop  # noqa: E402


def test_screen_deck_ends_before_the_phase_timing(tmp_path):
    path = open_loop.screen_deck(ROOT / open_loop.DECK, tmp_path)
    text = path.read_text()
    assert "meas tran vout_100u" in text
    assert "ck2_rise" not in text and "level_" not in text
    assert text.endswith(".endc\n.end\n")


def test_a_deck_without_the_cut_line_fails(tmp_path):
    with pytest.raises(ValueError, match="no line"):
        open_loop.screen_deck(CASES / "no_cut.sp", tmp_path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        open_loop.screen_deck(CASES / "missing.sp", tmp_path)


def test_the_screen_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert open_loop.main(["--screen"]) == 1
    assert "no screen deck" in capsys.readouterr().err


def test_every_stored_level_is_a_net_of_the_pump():
    deck = (ROOT / open_loop.DECK).read_text()
    stored = re.findall(r"v\(xdut\.(\w+)\)=", " ".join(line for line in deck.splitlines() if line.startswith(".ic")))
    # VBUS, the run latch, the four phases and ten pump nodes
    assert len(stored) == 16
    schematic = (ROOT / "cells" / "charge_pump.spice").read_text().upper().split()
    assert all(net.upper() in schematic for net in stored)
