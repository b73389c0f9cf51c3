# RIMS

RIMS is a Python library of typed layout primitives for IHP SG13G2 (1.2 V
thin-oxide CMOS) and of the blocks built from them. Its first block is a pumped
rail of 3.0 V, regulated for loads of 0 to 100 uA, with its own supply monitor.
No thin-oxide device may see more than 1.32 V between any two terminals.

Each cell is a Python class built from frozen, range-checked parameter
dataclasses (`rims/params.py`). A bad size or an unknown device is refused when
the parameters are built. Every cell writes four views.

| View | Path | Made by | Committed |
|---|---|---|---|
| SPICE subcircuit | cells/NAME.spice | `python -m rims.build netlist` | yes |
| GDS | build/gds/NAME.gds | `klayout -zz` with the kit's SG13_dev PCells | no |
| LEF | lef/NAME.lef | Magic's `lef write` from the GDS | yes |
| xschem symbol | xschem/NAME.sym | `python -m rims.build symbol` | yes |

The committed netlists, abstracts and symbols are generated. `make views`
copies them from build/, and the sign-off fails when a committed one differs
from the one just built.

## Cells

| Cell | Contents | Pins |
|---|---|---|
| cts_nmos | sg13_lv_nmos in its own p-well over nBuLay, n-well ring | D, G, S, B (p-well), NW (ring) |
| cts_pmos | sg13_lv_pmos whose n-well two small PMOS devices switch to the higher of A and B | A, B, G, NW |
| pump_capacitor | four 7.5 pF cap_cmim units in parallel, 30 pF | TOP (TopMetal1), BOT (Metal5) |
| guard_ring | p+ ring to VSS inside an n-well ring to VDD, around an empty box | VDD, VSS |
| matched_pair | two equal MOS devices about a common centroid, dummies at both ends | D1, D2, G1, G2, S, B |
| current_mirror | diode-connected reference and an output of a whole ratio, about a common centroid | IN, OUT, S, B |
| resistor_string | rppd or rhigh divider of equal unit segments in a serpentine array, dummies at the row ends, inside a substrate ring; without taps a plain resistor, and with a free bottom a resistor between two signal nets | TOP, TAP1 to TAPn, BOTTOM (free bottom only), VSS |
| clock_route | straight clock wire between two VSS shield wires, over a VSS plane on the metal below | CK, VSS |
| clock_driver | tapered inverter chain whose last stage runs from VCLK | IN, OUT, VDD, VCLK, VSS |
| decoupling | thin-oxide NMOS capacitors from VDD to VSS, 60 pF | VDD, VSS |
| phase_generator | non-overlapping phases CK1 and CK2, aux phases CK3 and CK4 nested in them, stopped by EN | VDD, VSS, CLK, EN, C1 to C4, ENB |
| pump_branch | one branch of charge pump (II): switches, precharge, pump and aux capacitors, drivers | see doc/charge_pump.rst |
| charge_pump | two branches, the phase generator and VDD decoupling | VDD, VSS, VCLK, CLK, EN, VBUS |
| comparator | source-coupled pair with positive feedback, output stage and enable, inside a guard ring | INP, INN, EN, IBIAS, OUT, VDD, VSS |
| ring_vco | three-stage ring of fast and slow current-starved inverters selected by SEL, bias current (VDD - Vgs) / R, inside a guard ring | EN, SEL, CLK, VDD, VSS |
| vclk_regulator | clock rail VCLK at (VBUS + VDD) / (4 k) from an rhigh network, error amplifier, PMOS pass device and a sink, inside a guard ring | VBUS, VDD, VSS, EN, VCLK |

## Tools

The project needs the IHP SG13G2 kit in `$PDK_ROOT` (default /opt/pdk),
KLayout, Magic, Netgen, ngspice, xschem, Python 3.11 with this package
installed (`python3 -m pip install -e '.[test]'`) and the sign-off command
`signoff`. `signoff run signoff/pumped_rail.toml` is the project's sign-off.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the open list, signoff/pending.

## Build and check

`.ci/run` installs the Python package and its test tools, checks that the
tools and the kit are there, and then runs the two commands below, as
continuous integration does. `make check` runs `make test`, then the
layout query (`make query`) on every cell that expects guard rings, clock
shields or isolated wells, then `signoff run signoff/pumped_rail.toml`, and fails when any of
them fails.

```
make            # builds every view of every cell under build/
make check      # runs the tests, the layout query and the whole sign-off
```

`make montecarlo SAMPLES=300` runs the comparator's offset bench and the clock
rail regulator's set-point bench with more mismatch samples, and the set-point
bench with sign-off's 40, and writes summaries to build/montecarlo_offset.md,
build/montecarlo_set.md and build/montecarlo_set40.md.

## Documents

| Document | Contents |
|---|---|
| doc/primitives.rst | the primitive cells, their pins, parameters and drawing |
| doc/charge_pump.rst | the charge pump, its clocks and drivers, its open-loop figures, the pump screen and its planted faults |
| doc/comparator.rst | the regulation comparator, its offset, hysteresis and delay |
| doc/ring_vco.rst | the ring oscillator, its bias, its fast and slow frequencies and its pulses while SEL toggles |
| doc/vclk_regulator.rst | the clock rail regulator, its loop and sink, and its tracking, fall, droop and phase margin |
| doc/design_review.rst | findings against the plan and the test or run that covers each |
| doc/ci_time.rst | how long each part of continuous integration takes |
