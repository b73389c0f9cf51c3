"""Each committed xschem symbol, placed in a schematic, netlists to the cell's subcircuit call."""

import os
import subprocess
from pathlib import Path

import pytest

from rims.cells import CELLS
from rims.checks.netlist import parse

ROOT = Path(__file__).resolve().parent.parent


def pin_centres(symbol: str) -> list[tuple[str, float, float]]:
    pins = []
    for line in symbol.splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(word) for word in line.split()[2:6])
            name = line.split("name=")[1].split()[0]
            pins.append((name, (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


@pytest.mark.parametrize("name", sorted(CELLS))
def test_symbol_netlists_in_subcircuit_order(name, tmp_path):
    symbol = (ROOT / "xschem" / f"{name}.sym").read_text()
    (tmp_path / f"{name}.sym").write_text(symbol)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (pin, x, y) in enumerate(pin_centres(symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{pin}}}")
    (tmp_path / "probe.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / ".xschem").mkdir()

    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path),
                             str(tmp_path / "probe.sch")], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=os.environ | {"HOME": str(tmp_path)})
    # xschem 3.4 exits with 10 after a good batch netlist, so the netlist itself is the evidence
    netlist = tmp_path / "probe.spice"
    assert netlist.is_file(), f"xschem exit {result.returncode}: {result.stdout}{result.stderr}"

    # xschem continues a long instance line on lines that start with "+"
    joined = netlist.read_text().replace("\n+", " ")
    calls = [line.split() for line in joined.splitlines() if line.lower().startswith("x1 ")]
    assert len(calls) == 1
    (circuit,) = parse(CELLS[name]().netlist()).values()
    assert calls[0][1:] == [f"net_{pin}" for pin in circuit.ports] + [name]
