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

The cell has no bias output. Its current falls a few percent at the slow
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

Both paths are starved from one threshold-referenced source: the reference
NMOS's gate-source voltage stands across an rppd string of 80 units, so that
I = Vgs / R, about 1.0 uA. A follower and a PMOS mirror close the loop. The
plan named a beta multiplier here and asked for a bias that does not rise with
temperature the way a plain one does. A starved stage's delay is its node
capacitance times a swing of about one threshold voltage over its current, so
a current proportional to the threshold keeps the frequency nearly constant.
In schematic runs with 10 fF added to each stage node, a beta multiplier's
current rose 20% at the slow corner and the fast frequency 48%, from 55.7 MHz
to 100.6 MHz, while the threshold-referenced source gave 27.7, 28.0 and
26.7 MHz at tt, slow and fast.

The fast starving devices have the reference's and the mirror's lengths and
1.4 times their widths. The slow path takes 0.12 I through long divider
devices into diodes of 12 unit fingers, and each slow starving device is one
unit finger, about 15 nA.

About 1 pF of PMOS capacitance on the mirror gate makes that pole the loop's
slowest. With only the 240 fF on the follower's gate, the extracted loop rang
for about a microsecond after EN rose, and the ring gave CLK pulses as short
as 7.8 ns at the fast corner. With it the current rises to its level without
overshoot and every CLK period shortens steadily to its final value. A
start-up device joins the mirror to the reference while the reference carries
no current, and the running current turns it off.

While EN is low the mirror gates are pulled to their off levels and the
start-up is cut, so no bias current flows. Hold devices keep the odd stage
nodes low and the even ones high, so CLK rests low and only the first stage
is set to change when EN rises. The schematic test of the enable reads 1.7 nA
from VDD at tt with EN low, all of it leakage.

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
   * - MREFERENCE, RBIAS
     - NMOS, rppd
     - 0.5 / 4; 80 units of 0.5 / 10
     - I = Vgs / R, 422 kOhm
   * - MFOLLOW, MMIRROR, MDIODE
     - NMOS, PMOS
     - 2 / 0.5, 4 fingers; 1 / 2
     - follower and mirror that close the loop
   * - MCOMPENSATION, MSETTLE
     - NMOS, PMOS
     - 4 / 4; 8 / 8, 2 fingers
     - about 240 fF on the follower's gate and 1 pF on the mirror gate
   * - MSENSE, MSTART, MPULL, MPULLENABLE
     - both
     - 2 / 4; 0.5 / 0.5; 0.6 / 10; 1.0 / 0.13
     - start-up
   * - MSLOWDIVIDE, MSLOWDIODE
     - both
     - 0.3 / 10 twice in series, 0.6 / 10; 3.6 / 1, 12 fingers
     - slow bias, 0.12 I into the diodes
   * - MBUFFER, MKEEP, MOUTPUT
     - both
     - 0.3 and 0.5 / 0.3; 0.3 and 0.6 / 4; 0.5 and 1.0 / 0.13
     - CLK buffer with its keeper
   * - MENABLE, MSELECT, MOFF, MSLOWOFF, MOFFLOOP, MSTARTOFF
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
measures 75.6 um by 132.3 um, 10,006 um2.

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
the extracted layout of the commit that adds the ring oscillator.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - fast_mhz
     - 24.35
     - 25.56
     - 22.46
     - 18 to 30
   * - slow_khz
     - 153.9
     - 145.0
     - 161.8
     - at most 250
   * - min_pulse_ns
     - 16.32
     - 15.69
     - 16.73
     -
   * - min_pulse_ns over the fast half period
     - 0.795
     - 0.802
     - 0.751
     - at least 0.4
   * - start_ns
     - 294.8
     - 365.4
     - 234.7
     - below 1000
   * - supply current, fast path (uA)
     - 8.68
     - 8.22
     - 9.63
     -
   * - supply current, slow path (uA)
     - 4.37
     - 3.87
     - 5.35
     -
   * - fast starving current (uA)
     - 1.379
     - 1.375
     - 1.369
     -
   * - slow starving current (nA)
     - 15.32
     - 14.90
     - 16.28
     -
   * - CLK high time over the period (%)
     - 61.1
     - 59.5
     - 61.1
     -

The slow path is fastest at the fast corner, not at the hot one that the plan
expected to bind, because its current comes from the threshold-referenced
source too. The fast-path supply current is 10.4 uW at tt, inside the 20 uW
that the plan gives the oscillator, its bias and the VREF divider.

Hand check
----------

rims/checks/ring_delay.py estimates f = I / (N C VDD) from the thesis's
f = 1 / (2 N T_D) (section 5.1.2), with T_D the time the starving current
takes to move the stage's node by VDD / 2. C is the extracted wiring on the
stage's nets plus the gate and junction capacitance of the devices there, from
the kit's model parameters. tests/test_ring_delay.py runs the extracted cell
at tt and fails when the hand value and the simulation differ by more than a
factor of 1.5. In the run of that commit the fast path gave 24.5 MHz simulated
against 19.3 MHz by hand, from 1.38 uA into 19.8 fF, and the slow path
154 kHz against 220 kHz, from 15.3 nA into 19.4 fF. The slow path's factor of
1.43 is near the limit. The hand value leaves out that the clocked inverter's
input must move a threshold, not half the supply, before it conducts fully.

Weaknesses
----------

- CLK is high for about 61% of each fast period, because rising and falling
  stage delays differ and the keeper delays one edge of CLKB more than the
  other. The phase generator was checked at 50% duty only.
- The keeper adds about 2 uA of supply current on the fast path, against the
  same layout without it.
- The bench runs with reltol 2e-3, rshunt and gear integration to fit the
  simulation budget (benches/vco.sp says what each moved).
- A supply kick during a slow CLK edge is not simulated (review row VR-1).
