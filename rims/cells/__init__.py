"""The library's cells, by name."""

from rims.cells.charge_pump import ChargePump
from rims.cells.clock_driver import ClockDriver
from rims.cells.clock_route import ClockRoute
from rims.cells.comparator import Comparator
from rims.cells.cts_nmos import CtsNmos
from rims.cells.cts_pmos import CtsPmos
from rims.cells.current_mirror import CurrentMirror
from rims.cells.decoupling import Decoupling
from rims.cells.guard_ring import GuardRing
from rims.cells.matched_pair import MatchedPair
from rims.cells.phase_generator import PhaseGenerator
from rims.cells.pump_branch import PumpBranch
from rims.cells.pump_capacitor import PumpCapacitor
from rims.cells.resistor_string import ResistorString
from rims.cells.ring_vco import RingVco
from rims.cells.vclk_regulator import VclkRegulator

CELLS = {cell.name: cell for cell in (CtsNmos, CtsPmos, PumpCapacitor, GuardRing, MatchedPair, CurrentMirror,
                                      ResistorString, ClockRoute, ClockDriver, Decoupling, PhaseGenerator,
                                      PumpBranch, ChargePump, Comparator, RingVco,
                                      VclkRegulator)}
