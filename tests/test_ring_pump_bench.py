"""The ring_pump bench command: its swap of the passive corners, its log reader and
its count of CK4 windows, on made-up logs and waveforms."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ring_pump"
sys.path.insert(0, str(ROOT / "benches"))

import ring_pump  # noqa: E402
from rims.checks.waveform import WaveformError, read_table  # noqa: E402

VDD = 1.2
PERIOD_NS = 40.0
DEAD_NS = 4.0


# Passive corners

def test_the_passive_sections_are_swapped_and_nothing_else():
    header = (CASES / "header.spice").read_text()
    swapped = ring_pump.passive_header(header, {"res": "bcs", "cap": "bcs"})
    assert "cornerRES.lib res_bcs" in swapped and "cornerCAP.lib cap_bcs" in swapped
    assert "res_wcs" not in swapped and "cap_wcs" not in swapped
    assert "cornerMOSlv.lib mos_ss" in swapped and ".temp 125" in swapped
    assert len(swapped.splitlines()) == len(header.splitlines())


def test_no_swap_asked_leaves_the_header_as_it_is():
    header = (CASES / "header.spice").read_text()
    assert ring_pump.passive_header(header, {}) == header


@pytest.mark.parametrize("case, says", [("no_res.spice", "0 lines of cornerRES"), ("two_caps.spice", "2 lines of cornerCAP")])
def test_a_header_without_exactly_one_section_line_fails(case, says):
    with pytest.raises(ring_pump.BenchError, match=says):
        ring_pump.passive_header((CASES / case).read_text(), {"res": "bcs", "cap": "bcs"})


def test_the_run_deck_takes_the_header_and_the_netlist_after_the_title(tmp_path):
    text = ring_pump.run_deck("* title\nXRING en vdd clk vdd 0 ring_vco\n", ".temp 125\n", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[1] == ".temp 125"
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"' and lines[-1] == ".end"


def test_a_deck_without_a_title_fails(tmp_path):
    with pytest.raises(ring_pump.BenchError, match="title"):
        ring_pump.run_deck("XRING en vdd clk vdd 0 ring_vco\n", "", tmp_path / "cells.spice")


def test_the_deck_measures_what_the_reader_needs():
    deck = (ROOT / ring_pump.DECK).read_text()
    for name in ring_pump.NEEDED:
        assert name in deck
    assert f"wrdata {ring_pump.TABLE}" in deck
    assert "from=1.6u to=1.8u" in deck and "from=1.8u to=2.0u" in deck


# Log

def test_a_clean_log_gives_its_figures():
    figures = ring_pump.read_log((CASES / "clean_log.txt").read_text())
    assert figures["vout_100u"] == pytest.approx(3.3021)
    assert figures["drift_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("case, says", [("failed_measure_log.txt", "failed"), ("error_log.txt", "no such vector"),
                                        ("no_drift_log.txt", "no drift_mv"),
                                        ("garbled_drift_log.txt", "no number in the figure line: drift_mv"),
                                        ("garbled_extra_log.txt", "no number in the figure line: settle_ns")])
def test_a_bad_log_fails(case, says):
    with pytest.raises(ring_pump.BenchError, match=says):
        ring_pump.read_log((CASES / case).read_text())


# Clock windows

def _wave(path: Path, windows_ns: list[float | None], periods: int = 12, start_ns: float = 1500.0) -> Path:
    """CLK high for 55% of each period, CK1 high in CLK's low time less a dead time at
    each end, and one CK4 low window of the given width centred in each CK1 high time
    (None for a period without one). Edges take 0.2 ns."""
    edges: dict[str, list[tuple[float, float]]] = {"clk": [], "ck1": [], "ck4": []}
    for index in range(periods):
        rise = start_ns + index * PERIOD_NS
        fall = rise + 0.55 * PERIOD_NS
        edges["clk"].append((rise, fall))
        low_start, low_end = fall + DEAD_NS, rise + PERIOD_NS - DEAD_NS
        edges["ck1"].append((low_start, low_end))
        width = windows_ns[index % len(windows_ns)]
        if width is not None:
            middle = (low_start + low_end) / 2
            edges["ck4"].append((middle - width / 2, middle + width / 2))
    moments = sorted({0.0, start_ns + periods * PERIOD_NS + 10} |
                     {edge + shift for spans in edges.values() for span in spans for edge in span for shift in (0, 0.2)})

    def level(name: str, moment: float) -> float:
        inside = any(a + 0.1 <= moment <= b + 0.1 for a, b in edges[name])
        high = inside if name != "ck4" else not inside
        return VDD if high else 0.0

    lines = ["time v(clk) v(xpump.ck1) v(xpump.ck4) v(vbus)"]
    for moment in moments:
        values = [level(name, moment) for name in ("clk", "ck1", "ck4")]
        lines.append(" ".join(f"{value:.6e}" for value in (moment * 1e-9, *values, 3.3)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_every_period_with_a_window_reads_one(tmp_path):
    found = ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", [3.0])), VDD, ring_pump.READ_SPAN_NS)
    assert found["ck4_open"] == 1.0
    assert found["ck4_window_ns"] == pytest.approx(3.0, abs=0.05)
    assert found["clk_mhz"] == pytest.approx(25.0, rel=1e-3)
    assert found["clk_high_pct"] == pytest.approx(55.0, abs=0.5)


@pytest.mark.parametrize("widths", [[3.0, 1.5], [1.5, 3.0]])
def test_the_shortest_window_is_found_in_either_order(tmp_path, widths):
    found = ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", widths)), VDD, ring_pump.READ_SPAN_NS)
    assert found["ck4_window_ns"] == pytest.approx(1.5, abs=0.05)


def test_a_period_without_a_window_counts_short(tmp_path):
    found = ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", [3.0, 3.0, 3.0, None])), VDD,
                             ring_pump.READ_SPAN_NS)
    assert 0.6 < found["ck4_open"] < 1.0
    assert found["ck4_window_ns"] == 0.0


def test_no_window_at_all_reads_zero(tmp_path):
    found = ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", [None])), VDD, ring_pump.READ_SPAN_NS)
    assert found["ck4_open"] == 0.0


def test_a_window_that_leaves_its_phase_does_not_count(tmp_path):
    # wider than the CK1 high time, so it starts before CK1 rises
    found = ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", [20.0])), VDD, ring_pump.READ_SPAN_NS)
    assert found["ck4_open"] == 0.0


def test_a_run_that_ends_before_the_read_span_fails(tmp_path):
    with pytest.raises(WaveformError, match="CLK rises"):
        ring_pump.clocks(read_table(_wave(tmp_path / "t.txt", [3.0], start_ns=100.0)), VDD, ring_pump.READ_SPAN_NS)


def test_a_table_without_ck4_fails(tmp_path):
    path = _wave(tmp_path / "t.txt", [3.0])
    path.write_text(path.read_text().replace("v(xpump.ck4)", "v(xpump.ck3)"))
    with pytest.raises(WaveformError, match="no column v\\(xpump.ck4\\)"):
        ring_pump.clocks(read_table(path), VDD, ring_pump.READ_SPAN_NS)


def test_the_command_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring_pump.main(["--res", "bcs", "--cap", "bcs"]) == 1
    assert "ring_pump:" in capsys.readouterr().err
