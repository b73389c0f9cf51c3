"""Checks on the netlists that `signoff extract` gives from the built layouts (run `make` first)."""

import subprocess
from pathlib import Path

import pytest

from rims.checks.netlist import read

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("cts_nmos", "cts_pmos", "guard_ring")


@pytest.fixture(scope="module")
def extracted():
    for cell in CELLS:
        layout = ROOT / "build" / "gds" / f"{cell}.gds"
        assert layout.is_file(), f"{layout} is missing; run make first"
        (ROOT / "build" / "extracted" / f"{cell}.spice").unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/pumped_rail.toml", *CELLS], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: read(ROOT / "build" / "extracted" / f"{cell}.spice", cell) for cell in CELLS}


def test_cts_nmos_bulk_is_its_own_net(extracted):
    circuit = extracted["cts_nmos"]
    devices = circuit.devices("sg13_lv_nmos")
    assert len(devices) == 4
    assert {device.nets[3] for device in devices} == {"B"}
    assert "B" in circuit.ports and "VSS" not in circuit.nets

    # Magic ties the substrate to node 0 through a resistor; no resistor reaches the bulk
    substrate = {"0", "untied_substrate"}
    for element in circuit.elements:
        if element.name.upper().startswith("R") and substrate & set(element.nets):
            assert "B" not in element.nets


def test_cts_pmos_body_switches_are_connected_as_drawn(extracted):
    circuit = extracted["cts_pmos"]
    devices = circuit.devices("sg13_lv_pmos")
    small = [device for device in devices if device.parameters["w"] == "1u"]
    large = [device for device in devices if device.parameters["w"] != "1u"]
    assert len(small) == 2

    def channel(device):
        drain, gate, source, body = device.nets
        return gate, frozenset((drain, source)), body

    assert sorted(channel(device) for device in small) == sorted([
        ("B", frozenset(("A", "NW")), "NW"),
        ("A", frozenset(("B", "NW")), "NW"),
    ])
    assert large and all(channel(device) == ("G", frozenset(("A", "B")), "NW") for device in large)


def test_guard_ring_rings_are_two_separate_nets(extracted):
    # stands in for LVS, which signoff refuses on a cell without devices
    circuit = extracted["guard_ring"]
    assert circuit.ports == ("VDD", "VSS")
    assert all(element.name.startswith(("C", "R")) for element in circuit.elements)
    assert any(set(element.nets) == {"VDD", "VSS"} for element in circuit.elements if element.name.startswith("C"))
