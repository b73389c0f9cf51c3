from pathlib import Path

import pytest

from rims.checks.netlist import NetlistError, parse, read

CASES = Path(__file__).parent / "cases" / "netlist"


def test_reads_a_magic_style_subcircuit():
    circuit = read(CASES / "switch.spice", "switch")
    assert circuit.ports == ("D", "G", "S", "B")
    (mos,) = circuit.devices("sg13_lv_nmos")
    assert mos.nets == ("D", "G", "S", "B")
    assert mos.parameters["w"] == "5u" and mos.parameters["ps"] == "10.68u"
    assert "untied_substrate" in circuit.nets


@pytest.mark.parametrize("case", ["garbled.spice", "cut_short.spice"])
def test_garbled_or_cut_netlist_fails(case):
    with pytest.raises(NetlistError):
        read(CASES / case, "switch")


def test_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "absent.spice", "switch")
    with pytest.raises(NetlistError):
        read(CASES / "switch.spice", "other")


@pytest.mark.parametrize("text", ["", "* only a comment\n", "X1 a b model\n", ".ends\n", "+ w=1u\n",
                                  ".subckt a p\nX1 p bad=\n.ends\n"])
def test_degenerate_text_fails(text):
    with pytest.raises(NetlistError):
        parse(text)
