"""Runs a bench deck on committed schematic netlists with the header that
signoff gives a tt run, for tests that hold a bench against a hand value."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_bench(folder: Path, deck: Path, cells: tuple[str, ...], vdd: float = 1.2, netlists: tuple[Path, ...] = (),
              timeout: float = 120) -> str:
    """Runs the deck in folder on the committed cells and any other netlists
    given, and returns what ngspice printed; a missing tool, a missing model,
    a failed run or a time-out fails the test."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    osdi = sorted(KIT.glob("osdi/*.osdi"))
    models = KIT / "models" / "cornerMOSlv.lib"
    resistors = KIT / "models" / "cornerRES.lib"
    capacitors = KIT / "models" / "cornerCAP.lib"
    assert osdi and all(path.is_file() for path in (models, resistors, capacitors)), \
        f"the kit's MOS, resistor or capacitor models are missing under {KIT}"

    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    body = deck.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(
        f"* {deck.name} on {', '.join([*cells, *(path.name for path in netlists)])}, tt, {vdd:g} V, 27 C\n"
        f".lib {models} mos_tt\n"
        f".lib {resistors} res_typ\n"
        f".lib {capacitors} cap_typ\n"
        ".temp 27\n"
        f".param vdd={vdd}\n"
        + "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in cells)
        + "".join(f".include {path.resolve()}\n" for path in netlists)
        + body)
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran longer than {timeout:g} s on {deck.name}")
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    return text
