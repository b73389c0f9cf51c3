Regulation comparator
=====================

The cell ``comparator`` is the thesis's source-coupled differential pair with
positive feedback (Design of Charge Pump Circuit in Low-Voltage CMOS Process
With Consideration on Gate-Oxide Reliability, section 5.2.2, Fig. 5.5). An NMOS
input pair from the ``matched_pair`` primitive drives two PMOS diode loads,
and two cross-coupled PMOS loads, each ``feedback_ratio`` times as wide as a
diode load, give the positive feedback that sets the hysteresis. The tail is
a ``current_mirror`` that multiplies the current drawn at IBIAS by ten. Two
PMOS devices copy the load currents into an NMOS mirror, whose output O2 is
inverted to OUT. In the regulation loop the divided rail goes to INN and VREF
to INP, so that OUT selects the oscillator's fast path while the rail is low.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - INP, INN
     - inputs, about 0.6 V; OUT is high while INP is above INN
   * - EN
     - 1 runs the comparator, 0 cuts the bias and holds OUT low
   * - IBIAS
     - bias current in, 2 uA nominal, from the block's shared bias
   * - OUT
     - full logic level, for the oscillator's select input
   * - VDD, VSS
     - 1.2 V supply and ground

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um), fingers
     - Role
   * - PAIR M1, M2
     - sg13_lv_nmos
     - 16 / 2, 4
     - input pair, common centroid with a dummy at each end
   * - LOAD M1, M2
     - sg13_lv_pmos
     - 2 / 1, 4
     - diode loads on DP and DN
   * - CROSS M1, M2
     - sg13_lv_pmos
     - 2.6 / 1, 4
     - cross-coupled loads, alpha = 1.30
   * - TAIL M1, M2
     - sg13_lv_nmos
     - 4 / 1, 2 and 40 / 1, 20
     - bias diode and tail, 20 uA from 2 uA
   * - M7, M8
     - sg13_lv_pmos
     - 1 / 0.3, 2
     - copies of the load currents
   * - M9, M10
     - sg13_lv_nmos
     - 1 / 0.3, 2
     - mirror that turns both copies into O2
   * - M11, M12
     - both
     - 1 / 0.3, 2
     - output inverter
   * - MS, MEN, MEN2, MINVN, MINVP
     - both
     - 0.5 or 1 / 0.3
     - enable: cut IBIAS, ground the mirror gate, pull O2 high

The layout stacks the tail, the input pair, the diode loads, the
cross-coupled loads and the two rows of the output stage, each with its nets on
Metal3 bars that run right to a channel of Metal4 straps. A p+ ring on VSS and
an n-well ring on VDD close around the cell. The rows that carry DP and DN sit
together and end at the strap channel, their bars lie 1.6 um apart, and a VSS
strap runs between the DP and DN straps. DP and DN swing apart during a
decision, so their coupling counts twice. With a 12 uA tail and 1 um output
devices, the first layout gave 68 ns of delay at tt after extraction against
25 ns on the schematic. The row order and strap channel brought that to
47 ns, and the 20 uA tail, 0.3 um output devices and the wider bar pitch to
22 ns. The cell measures 56.5 um by 92.4 um.

Figures
-------

benches/offset.sp holds INN at 0.6 V, sweeps INP 12 mV either side in DC
steps of 20 uV, up and then down, and takes the trip points where OUT crosses
VDD / 2. Each DC point starts from the one before, so a sweep stays on its
branch until OUT flips. A transient ramp of 3 us read the hysteresis about
45% higher (6.9 mV against 4.7 mV in an earlier layout), because the
regeneration at a trip point, with the input barely past it, takes over
100 ns. The bench then steps INP from 10 mV below the falling trip point to
10 mV above the rising one and back, and measures the delay to OUT at VDD / 2
with 10 fF on OUT.

The figures below come from ``signoff sim signoff/pumped_rail.toml offset`` on
the extracted layout of the commit that adds the comparator, with 2 uA into
IBIAS.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - offset, 3 sigma of 40 samples (mV)
     - 2.66
     -
     -
     - 6
   * - hysteresis (mV)
     - 6.00
     - 6.96
     - 4.70
     - 3 to 10
   * - delay, OUT rising (ns)
     - 22.3
     - 29.4
     - 17.6
     - 30
   * - delay, OUT falling (ns)
     - 22.6
     - 29.7
     - 17.8
     - 30
   * - supply current, OUT low and OUT high (uA)
     - 22.2 and 34.8
     - 22.8 and 36.5
     - 22.4 and 34.3
     -

The kit draws the same mismatch coefficients in every process section, so
signoff takes the 40 samples at the typical corner only. The 40 fixed seeds
give a mean of -0.10 mV and a sigma of 0.89 mV, against 0.98 mV that
Pelgrom's law gives for the input pair alone (doc/primitives.rst).

With EN low and INP 10 mV above INN, the schematic at tt holds OUT at 0 V and
draws 27 nA from VDD, against 33 uA enabled (tests/test_comparator.py, with a
PMOS mirror feeding IBIAS).

The slow corner's delay has 0.3 ns of margin. Widening the bar pitch to
2.4 um, or a single finger each for M7 and M8, made it slower; a tail of
24 uA gave 27.5 ns for 4 uA more.

Monte Carlo
-----------

``make montecarlo SAMPLES=300`` runs the offset bench on the extracted layout
through ``signoff sim`` and writes build/montecarlo_offset.md with
``rims/checks/montecarlo.py``.

The table below is from the run of the commit that adds the comparator.

.. list-table::
   :header-rows: 1

   * - vos_mv, 300 samples at tt
     - Value
   * - seeds
     - 1 to 300
   * - mean
     - 0.12 mV
   * - sigma
     - 1.14 mV
   * - 3 sigma
     - 3.42 mV, against 6 mV
   * - mean less and plus 3 sigma
     - -3.30 mV to 3.54 mV
   * - worst sample
     - -3.02 mV (sample 97, seed 97)

The sigma that ``signoff sim`` prints for the same run, 1.14 mV, agrees.
Over 300 samples the sigma comes to 1.16 times the input pair's Pelgrom
value, so the loads add about a third of the pair's variance.

Departures and misses
---------------------

The comparator draws 22 uA with OUT low and 35 uA with OUT high, about
35 uW on average in regulation. The plan's power budget now gives the
regulation comparator a row of its own, 42 uW for at most 35 uA, within an
efficiency budget of 51% against the limit of 45% (Pumped rail architecture,
section Budgets). A tail of 12 uA drew 14 uA but gave 47 ns of delay at tt after
extraction.

The hand check of the hysteresis is a listed miss. The thesis's expression,
V_H = 2 (sqrt(i1 / K) - sqrt(i2 / K)) with the input devices' currents at the
static trip points and K = gm^2 / (4 i) from the simulated transconductance,
gives 20.0 mV on the schematic at tt, against 6.0 mV from the bench, a
factor of 3.3 (tests/test_comparator.py, a strict expected failure). The
expression leaves out the input devices' output conductance. At a trip point
the two drains are about 0.45 V apart, and that difference carries most of
the 1.75 uA between the two input currents. The same sweeps show the feedback
ratio as the currents see it, 1.19 against the drawn 1.30, because the
cross-coupled load leaves saturation before the diode on its side turns on.
The test does show that the comparison band fails a bench figure off by a
factor of 2 either way.
