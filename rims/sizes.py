"""Sizes away from the defaults at which every cell generator is kept clean.

Each entry is a cell drawn with other parameters under a name of its own.
tests/test_sizes.py builds them all and runs signoff's DRC and LVS on them.
"""

from __future__ import annotations

from rims.cells import CELLS
from rims.cells.cts_nmos import CtsNmos, CtsNmosParameters
from rims.cells.cts_pmos import CtsPmos, CtsPmosParameters
from rims.cells.guard_ring import GuardRing, GuardRingParameters
from rims.cells.pump_capacitor import PumpCapacitor, PumpCapacitorParameters
from rims.params import Capacitor, Mosfet


def _nmos(width: float, length: float, fingers: int) -> Mosfet:
    return Mosfet("sg13_lv_nmos", width, length, fingers)


def _pmos(width: float, length: float, fingers: int) -> Mosfet:
    return Mosfet("sg13_lv_pmos", width, length, fingers)


SIZES = {
    "cts_nmos_narrow": (CtsNmos, CtsNmosParameters(_nmos(0.5, 0.13, 1))),
    "cts_nmos_long": (CtsNmos, CtsNmosParameters(_nmos(10.0, 1.0, 3))),
    "cts_nmos_wide": (CtsNmos, CtsNmosParameters(_nmos(2.0, 0.15, 20))),
    "cts_pmos_narrow": (CtsPmos, CtsPmosParameters(_pmos(0.5, 0.13, 1), _pmos(0.5, 0.13, 1))),
    "cts_pmos_long": (CtsPmos, CtsPmosParameters(_pmos(10.0, 0.5, 5), _pmos(2.0, 0.3, 1))),
    "cts_pmos_odd": (CtsPmos, CtsPmosParameters(_pmos(3.0, 0.13, 7))),
    "pump_capacitor_row": (PumpCapacitor, PumpCapacitorParameters(Capacitor(15.0, 20.0), columns=3, rows=1)),
    "guard_ring_small": (GuardRing, GuardRingParameters(1.0, 1.0, 0.31, 0.79, 0.58)),
    "guard_ring_wide": (GuardRing, GuardRingParameters(33.3, 7.05, 2.0, 3.0, 1.5)),
}


def make_cell(name: str):
    """A library cell with its default parameters, or one of the sizes above."""
    if name in CELLS:
        return CELLS[name]()
    if name in SIZES:
        cls, parameters = SIZES[name]
        return cls(parameters, name=name)
    raise KeyError(f"no cell or size named {name!r}")
