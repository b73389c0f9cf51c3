Ring oscillator
===============

The cell ``ring_vco`` is the thesis's three-stage single-ended coupled ring
oscillator (Design of Charge Pump Circuit in Low-Voltage CMOS Process With
Consideration on Gate-Oxide Reliability, section 5.1.3). Each stage has a fast
and a slow current-starved inverter, and SEL selects which of them drives the
stage node. The regulation comparator drives SEL, high while the rail is low,
so the oscillator sets both the pump's full delivery and its idle delivery.
CLK follows the last stage through a buffer with hysteresis and feeds the
phase generator.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - EN
     - 1 runs the oscillator, 0 cuts its bias and holds CLK low
   * - SEL
     - 1 selects the fast path, 0 the slow path
   * - CLK
     - clock out, full logic level
   * - VDD, VSS
     - 1.2 V supply and ground

The cell has no bias output. Its current falls 12% at the slow
corner, where the regulation comparator has 0.3 ns of delay margin at 2 uA
(doc/comparator.rst), so the comparator keeps a bias of its own.

Circuit
-------

In each stage a transmission gate passes the fast inverter's output onto the
stage node while SEL is high. The slow inverter is a clocked inverter whose
two switch devices sit between its inverter devices and the stage node and
conduct while SEL is low. This departs from the thesis, which puts a
transmission gate after the slow inverter too. In that form the slow
inverter keeps an output node of its own, and in a schematic run of it those
nodes sat between 0.32 V and 0.54 V after 4.5 us on the fast path, ready to
be put back onto the ring when SEL fell. The clocked form has no such node,
so either path takes over the ring in the state the other left it.

Both paths are starved from one bias. An rppd string of 144 units, about
760 kOhm, feeds the diode-connected reference NMOS from VDD through an enable
switch, so that I = (VDD - Vgs) / R, about 1.0 uA, and a copy of the
reference's current into a PMOS diode sets the PMOS starving gate. A stage
takes over from the one before it once its input is a threshold short of the
far rail, so the stage delay falls as the threshold rises. A
threshold-referenced current, I = Vgs / R, rises with the threshold too and
counts it twice, while (VDD - Vgs) / R falls with it and offsets it to first
order. That leaves mostly the resistor's corner and the wiring (section
Figures). The plan named a beta multiplier here and asked for a bias that does
not rise with temperature the way a plain one does, and this one falls with
temperature.

The fast starving devices have the reference's and the PMOS diode's lengths
and 1.4 times their widths. The slow path takes 0.12 I through long divider
devices into diodes of 12 unit fingers, and each slow starving device is one
unit finger, about 15 nA.

About 1 pF from VDD to the PMOS starving gate and 0.25 pF from the NMOS
starving gate to VSS hold each gate to its own supply while the pump's edges
move the supplies. The bias has no loop and no state without current, so it
needs no start-up device.

While EN is low the enable switch opens the string and the starving gates are
pulled to their off levels, so no bias current flows. Hold devices keep the odd
stage nodes low and the even ones high, so CLK rests low and only the first
stage is set to change when EN rises.

The last stage crosses the buffer's threshold at well under 1 mV/ns on the
slow path, so any kick could cross it back. In one run without the keeper a
switch from the fast to the slow path at 0.51 of a fast period after a CLK rise
gave pulses of 0.34 ns and 1.06 ns. A weak inverter from CLK back onto CLKB
now holds CLKB until the stage is well past the threshold and then lets it
snap.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W / L (um), fingers
     - Role
   * - MFAST, MPASS, MSLOWSWITCH, MSLOW (each stage, NMOS and PMOS)
     - both
     - 0.5 and 1.0 / 0.13; 0.3 / 0.3
     - fast inverter and its transmission gate; clocked slow inverter
   * - MFEED (each stage)
     - both
     - 0.7 / 4 and 1.4 / 2
     - fast starving devices, 1.4 I
   * - MSLOWFEED (each stage)
     - both
     - 0.3 / 1
     - slow starving devices
   * - MHOLD1 to MHOLD3
     - NMOS, PMOS, NMOS
     - 0.5 and 1.0 / 0.13
     - hold the stages while EN is low
   * - MREFERENCE, MCOPY, RBIAS
     - NMOS, NMOS, rppd
     - 0.5 / 4 each; 144 units of 0.5 / 10
     - diode at I = (VDD - Vgs) / R, 760 kOhm, and its copy into MDIODE
   * - MDIODE, MBIASENABLE
     - PMOS
     - 1 / 2; 1.0 / 0.13
     - PMOS diode of the starving gate; the string's switch to VDD
   * - MFILTERN, MFILTERP
     - NMOS, PMOS
     - 4 / 4; 8 / 8, 2 fingers
     - about 0.25 pF from BIASN to VSS and 1 pF from VDD to BIASP
   * - MSLOWDIVIDE, MSLOWDIODE
     - both
     - 0.3 / 10 twice in series, 0.6 / 10; 3.6 / 1, 12 fingers
     - slow bias, 0.12 I into the diodes
   * - MBUFFER, MKEEP, MOUTPUT
     - both
     - 0.3 and 1.0 / 0.3; 0.3 and 0.6 / 4; 0.5 and 1.0 / 0.13
     - CLK buffer with its keeper
   * - MENABLE, MSELECT, MOFF, MSLOWOFF
     - both
     - 0.5 and 1.0 / 0.13
     - ENB and SELB, and the cut of the bias while EN is low

Layout
------

The stages and the buffer form one standard-cell row, the core. In each
stage the NMOS and PMOS chains face each other finger by finger across a
2 um gap, with each starving device beside its chain's end strip. The input
gates run through the gap and are contacted there, the fast node and the
stage node cross it on Metal1, and Metal4 wires take each stage node to the
next stage's input. The select, enable and bias nets leave on Metal3 bars
below and above. Extracted, the stage nodes carry 16 fF to 26 fF with their
devices. Stage 3 carries the most, since it also drives the buffer and its
wire returns to stage 1.

The bias, the slow diodes and the logic stand in rows of fingers below and
above the core, with the bias string at the bottom. Each row's nets lie on
Metal3 bars that run right to a channel of Metal4 straps, and a guard ring
closes around it all, as in the comparator (rims/cells/row_block.py holds
what the two share). A first layout that drew the stages in such rows put
about 55 fF of wire on each stage node, most of it coupling between the stage
nets, and ran at 6.5 MHz at tt with 2.1 uA of starving current. The cell
measures 73.6 um by 127.7 um, 9,403 um2.

Figures
-------

benches/vco.sp raises EN at 10 ns in every run. One run holds SEL high for
1.2 us and one holds it low for 14 us. Six runs then move SEL from slow to
fast at fixed phases of the slow period after the first slow CLK rise, and six
from fast to slow at the same phases of the fast period after the twelfth fast
CLK rise. benches/vco.py takes the fast frequency from the last five periods,
the slow one from the first full period, and the shortest CLK pulse, high or
low, that ends after each toggle. VDD comes through 0.5 Ohm and 1 nH, with
100 pF and 3 Ohm of decoupling at the cell. Copies of the starving NMOS
devices on the bench read the starving currents.

The figures below come from ``signoff sim signoff/pumped_rail.toml vco`` on
the extracted layout of the change that gives the ring its present bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - fast_mhz
     - 24.86
     - 22.36
     - 26.96
     - 18 to 30
   * - slow_khz
     - 154.9
     - 130.3
     - 186.0
     - at most 250
   * - min_pulse_ns
     - 17.98
     - 21.00
     - 16.08
     -
   * - min_pulse_ns over the fast half period
     - 0.894
     - 0.939
     - 0.867
     - at least 0.4
   * - start_ns
     - 350.9
     - 408.5
     - 294.9
     - below 1000
   * - supply current, fast path (uA)
     - 8.79
     - 7.64
     - 10.76
     -
   * - supply current, slow path (uA)
     - 4.29
     - 3.66
     - 5.55
     -
   * - fast starving current (uA)
     - 1.451
     - 1.276
     - 1.649
     -
   * - slow starving current (nA)
     - 15.72
     - 13.67
     - 19.18
     -
   * - CLK high time over the period (%)
     - 55.4
     - 53.5
     - 56.6
     -

The fast-path supply current is 10.5 uW at tt, inside the 20 uW that the plan
gives the oscillator, its bias and the VREF divider. The same bench ran outside
CI at four crossings of the corners, all at VDD = 1.2 V, with the corners added
to a copy of the configuration for that run. At fast transistors and 125 C the
slow path's table gave no CLK rise in its 14 us, so the bench could not finish
there, and the fast path's figures are read from its fast table by
benches/vco.py.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models and temperature
     - fast_mhz
     - CLK high (%)
     - slow_khz
   * - slow transistors, fast passives, 125 C
     - ss, bcs, bcs, 125 C
     - 27.06
     - 53.5
     - 151.9
   * - fast transistors, 125 C
     - ff, bcs, bcs, 125 C
     - 23.58
     - 54.4
     - none in 14 us
   * - fast transistors, slow passives, -40 C
     - ff, wcs, wcs, -40 C
     - 22.15
     - 56.0
     - 159.3
   * - slow transistors, -40 C
     - ss, wcs, wcs, -40 C
     - 23.52
     - 53.4
     - 145.0

Over the three corners and the four crossings the fast path runs from
22.2 MHz to 27.1 MHz. In study runs of the extracted cell alone, with an ideal
supply and 30 fF on CLK, VDD at 1.08 V and 1.32 V moved the fast path by less
than 3% at tt and at the crossing of slow transistors with fast passives.

Hand check
----------

rims/checks/ring_delay.py estimates f = I / (N C VDD) from the thesis's
f = 1 / (2 N T_D) (section 5.1.2), with T_D the time the starving current
takes to move the stage's node by VDD / 2. C is the extracted wiring on the
stage's nets plus the gate and junction capacitance of the devices there, from
the kit's model parameters. tests/test_ring_delay.py runs the extracted cell
at tt and fails when the hand value and the simulation differ by more than a
factor of 1.5. In a run of it on the cell as now drawn the fast path gave
25.1 MHz simulated against 19.4 MHz by hand, from 1.45 uA into 20.8 fF, and
the slow path 155 kHz against 214 kHz, from 15.7 nA into 20.4 fF. The slow path's factor of
1.38 is near the limit. The hand value leaves out that the clocked inverter's
input must move a threshold, not half the supply, before it conducts fully.

Weaknesses
----------

- CLK is high for 53% to 57% of each fast period, because rising and falling
  stage delays differ and the keeper delays one edge of CLKB more than the
  other. The phase generator's own bench runs at 50% duty, and the ring_pump
  bench clocks the pump from the ring (Charge pump, section Phase generator).
- With fast transistors at 125 C the slow path gave no CLK rise in 14 us,
  which leaves the regulation loop without its idle delivery there.
- The keeper adds about 2 uA of supply current on the fast path, against the
  same layout without it.
- The bench runs with reltol 1e-3, rshunt, gear integration and the KLU solver
  (benches/vco.sp says why).
- A supply kick during a slow CLK edge is not simulated (review row VR-1).
