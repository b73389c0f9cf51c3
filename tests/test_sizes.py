"""Every size of rims/sizes.py is built and put through signoff's DRC and LVS."""

import os
import subprocess
from pathlib import Path

from rims.cells.clock_route import ClockRoute
from rims.cells.guard_ring import GuardRing
from rims.sizes import SIZES, make_cell

ROOT = Path(__file__).resolve().parent.parent


def config(name: str, cells: list[str]) -> Path:
    path = ROOT / "build" / "sizes" / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'include = "signoff/pumped_rail.limits.toml"\nname = "{name}"\n\n'
                    f'[library]\ncells = [{listed}]\nlayout = "build/sizes/gds/{{cell}}.gds"\n'
                    f'schematic = "build/sizes/spice/{{cell}}.spice"\n')
    return path.relative_to(ROOT)


def signoff(path: Path, check: str) -> str:
    result = subprocess.run(["signoff", "run", str(path), "--only", check], cwd=ROOT, capture_output=True,
                            text=True, timeout=900)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines and lines[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    return result.stdout


def test_every_size_is_clean():
    jobs = str(os.cpu_count() or 2)
    built = subprocess.run(["make", "-s", "-j", jobs, "sizes"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert built.returncode == 0, built.stdout + built.stderr

    # guard rings and clock routes hold no device, which signoff's LVS refuses, so they go through DRC only
    without_devices = [name for name, (cls, _) in SIZES.items() if cls in (GuardRing, ClockRoute)]
    with_devices = [name for name in SIZES if name not in without_devices]
    assert all(make_cell(name).devices() for name in with_devices)
    assert not any(make_cell(name).devices() for name in without_devices)
    drc = signoff(config("sizes-drc", list(SIZES)), "drc")
    lvs = signoff(config("sizes-lvs", with_devices), "lvs")
    assert f"{len(SIZES)} of {len(SIZES)} items passed" in drc
    assert f"{len(with_devices)} of {len(with_devices)} items passed" in lvs
