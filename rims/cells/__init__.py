"""The library's cells, by name."""

from rims.cells.cts_nmos import CtsNmos
from rims.cells.cts_pmos import CtsPmos
from rims.cells.guard_ring import GuardRing
from rims.cells.pump_capacitor import PumpCapacitor

CELLS = {cell.name: cell for cell in (CtsNmos, CtsPmos, PumpCapacitor, GuardRing)}
