"""Sizes away from the defaults at which every cell generator is kept clean.

Each entry is a cell drawn with other parameters under a name of its own.
tests/test_sizes.py builds them all and runs signoff's DRC and LVS on them.
"""

from __future__ import annotations

from rims.cells import CELLS
from rims.cells.clock_driver import ClockDriver, aux_parameters
from rims.cells.clock_route import ClockRoute, ClockRouteParameters
from rims.cells.cts_nmos import CtsNmos, CtsNmosParameters
from rims.cells.cts_pmos import CtsPmos, CtsPmosParameters
from rims.cells.current_mirror import CurrentMirror, CurrentMirrorParameters
from rims.cells.guard_ring import GuardRing, GuardRingParameters
from rims.cells.matched_pair import MatchedPair, MatchedPairParameters
from rims.cells.pump_capacitor import PumpCapacitor, PumpCapacitorParameters
from rims.cells.resistor_string import ResistorString, ResistorStringParameters
from rims.cells.ring_vco import RingVco, RingVcoParameters
from rims.cells.vclk_regulator import VclkRegulator, VclkRegulatorParameters
from rims.params import Capacitor, Mosfet, Resistor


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
    "matched_pair_pmos": (MatchedPair, MatchedPairParameters(_pmos(1.0, 0.13, 8))),
    "matched_pair_long": (MatchedPair, MatchedPairParameters(_nmos(0.5, 5.0, 4))),
    "current_mirror_ratio4": (CurrentMirror, CurrentMirrorParameters(_pmos(1.0, 0.13, 2), ratio=4)),
    "current_mirror_wide": (CurrentMirror, CurrentMirrorParameters(_nmos(10.0, 0.5, 6), ratio=2)),
    "clock_route_metal2": (ClockRoute, ClockRouteParameters(length=37.5, layer="Metal2", clock_width=0.6,
                                                            shield_width=0.2, shield_spacing=0.24)),
    "clock_driver_aux": (ClockDriver, aux_parameters()),
    "resistor_string_three_taps": (ResistorString, ResistorStringParameters(
        (0.600, 0.350, 0.150), Resistor("rppd", 2.0, 20.0), units=20, rows=2)),
    "resistor_string_eight_taps": (ResistorString, ResistorStringParameters(
        (0.800, 0.667, 0.533, 0.400, 0.299, 0.200, 0.107, 0.056), Resistor("rppd", 0.5, 5.0), units=375, rows=5)),
    "resistor_string_plain": (ResistorString, ResistorStringParameters((), Resistor("rppd", 0.5, 10.0), units=20,
                                                                       rows=2)),
    "resistor_string_rhigh": (ResistorString, ResistorStringParameters(
        (1 / 3, 1 / 4), Resistor("rhigh", 0.6, 20.0), units=108, rows=4)),
    "resistor_string_floating": (ResistorString, ResistorStringParameters(
        (), Resistor("rppd", 0.5, 10.0), units=13, rows=2, bottom="BOTTOM")),
    "ring_vco_five_stages": (RingVco, RingVcoParameters(stages=5, fast_nmos=_nmos(0.6, 0.15, 1),
                                                        fast_pmos=_pmos(1.2, 0.15, 1), slow_nmos=_nmos(0.4, 0.5, 1),
                                                        slow_pmos=_pmos(0.5, 0.5, 1), slow_ratio=8, resistor_units=40)),
    "vclk_regulator_small": (VclkRegulator, VclkRegulatorParameters(k=0.98, feedback_units=34, leg_units=56,
                                                                    network_pf=0.8, compensation_pf=30.0,
                                                                    zero_units=3, lead_units=20, bias_units=8)),
}


def make_cell(name: str):
    """A library cell with its default parameters, or one of the sizes above."""
    if name in CELLS:
        return CELLS[name]()
    if name in SIZES:
        cls, parameters = SIZES[name]
        return cls(parameters, name=name)
    raise KeyError(f"no cell or size named {name!r}")
