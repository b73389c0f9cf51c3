CI time
=======

This page gives how long ``.ci/run`` takes and where the processor time goes.
The figures come from two clean-clone runs of commit 80b8ae5, made at the same
time on one 8-core machine, one on cores 2 to 7 and one on cores 0 and 1
(``taskset -c 0,1``). Step times are the lines that ``.ci/run`` prints at its
end. The processor time of a pump run is ngspice's own analysis time from the
rusage line of its log, and counts one core.

.. list-table::
   :header-rows: 1

   * - Part, 6-core run
     - Wall time
     - Processor time
   * - install (pip, with the tool and kit checks)
     - 4.0 s
     - 3.9 s
   * - build (``make``, sixteen cells, four views each)
     - 16.1 s
     - 54.5 s
   * - check (``make check``, the tests, the layout query and the sign-off)
     - 1,156 s
     - 4,308 s
   * - of which tests (951 and one expected failure, pytest's time)
     - 164 s
     -
   * - of which sign-off lef, rebuilt, lvs, pex and drc
     - 55 s
     -
   * - of which sign-off spec
     - 634 s
     -
   * - of which sign-off faults (two layout faults, four pump faults on the
       screen)
     - 355 s
     -

.. list-table::
   :header-rows: 1

   * - Pump run, 6-core run
     - Time points
     - Newton iterations
     - Processor time
   * - open_loop, tt, 1.5 us
     - 21,716
     - 66,121
     - 387 s
   * - open_loop, slow, 1.5 us
     - 21,193
     - 66,944
     - 391 s
   * - open_loop, fast, 1.5 us
     - 21,873
     - 65,835
     - 404 s
   * - pump_screen, tt, 1.5 us
     - 21,716
     - 66,121
     - 365 s
   * - fault branch_clock_order, 1.5 us
     - 20,660
     - 68,378
     - 300 s
   * - fault cts_gate_wrong_phase, 1.5 us
     - 21,674
     - 70,055
     - 326 s
   * - fault quarter_pump_caps, 1.5 us
     - 21,669
     - 65,963
     - 293 s
   * - fault branch_silenced, 1.5 us
     - 21,826
     - 66,379
     - 307 s
   * - ring_pump, slow transistors with fast passives, 2.0 us
     - 25,948
     - 84,019
     - 544 s

open_loop and the three pump faults of the specification took 2,101 s, 35
core-minutes, against a target of 20 that is not met. With the
screen's own run, the fault branch_silenced and ring_pump, which also
simulates the ring oscillator, the pump's runs took 3,317 s, 55 core-minutes.
A microsecond of the pump cost 4.4 core-minutes in open_loop and 4.5 in
ring_pump. The whole run took 73 core-minutes of processor time, tests and
layout checks included, so its simulations stay under the plan's 100
core-minutes.

The run on cores 0 and 1 ended with the same verdict in 2,327 s, 39 minutes:
4.0 s to install, 31 s to build and 2,292 s to check, with 4,305 s of
processor time in the check. Its sign-off spent 1,432 s on the spec and 668 s
on the faults. CI therefore ends within its 60 minutes on two cores. The
pump's runs hold it up most, with 55 of its 73 core-minutes.

Rate of the extracted pump
--------------------------

The open-loop deck ran on its own for 1 us on the rc extraction of the pump at
commit e976493 (3,713 wiring resistors, 2,743 capacitors, 544 MOS devices), one
thread each, with ngspice's rusage. The machine ran 6 to 14 other simulations
at the same time, which makes processor time of one run to the next differ by
up to half, so the time points and Newton iterations are the figures to compare.
The rate is processor time over the simulated microsecond.

.. list-table::
   :header-rows: 1

   * - Deck and largest step
     - Corner
     - Time points
     - Newton iterations
     - Processor time
     - Core-minutes per us
   * - from the precharged state, 0.1 ns
     - tt
     - 13,961
     - 41,606
     - 452 s
     - 7.5
   * -
     - slow
     - 14,146
     - 43,536
     - 471 s
     - 7.8
   * -
     - fast
     - 14,273
     - 41,920
     - 467 s
     - 7.8
   * - from stored levels, 0.1 ns
     - tt
     - 14,532
     - 44,268
     - 321 s
     - 5.3
   * -
     - slow
     - 14,264
     - 45,056
     - 333 s
     - 5.6
   * -
     - fast
     - 14,636
     - 44,005
     - 315 s
     - 5.2
   * - from stored levels, 0.2 ns
     - slow
     - 10,363
     - 35,789
     - 274 s
     - 4.6
   * -
     - fast
     - 10,651
     - 36,326
     - 280 s
     - 4.7
   * - from stored levels, 0.5 ns
     - slow
     - stops at 0.92 us
     -
     -
     -
   * -
     - fast
     - 9,713
     - 38,071
     - 281 s
     - 4.7

The start from stored levels leaves the rate as it was, since a microsecond
takes the same time points and iterations, and cuts the bench from 3.2 us to
1.5 us. The two first rows ran under about twice the load of the others, which
is all of their difference in processor time. At 0.2 ns the pump takes a
quarter fewer time points and a fifth fewer iterations than at 0.1 ns, and
VBUS at 100 uA moves by 0.14 mV at slow and by less at fast. The whole bench
at 0.2 ns, run with ``signoff sim`` at each corner, kept every voltage figure
within 0.6 mV of the 0.1 ns run, and commit 7572a28 took it into the bench.
Its first clean-clone CI run then stopped the fast corner at 0.24 us in the
same way as the larger steps below, on another extraction of the same layout,
so the bench went back to 0.1 ns. No step above 0.1 ns has run at all three
corners on every extraction. At 0.5 ns VBUS at 100 uA read 10.8 mV low at
fast.

Each larger step takes more iterations for each time point, so the step is
the smaller lever, as the plan expected. The stops come on a CK2 rising edge,
with Newton's iteration failing at a VCLK piece at the source of a finger of
branch A's CK2 driver, even once the step has been cut to about 1e-21 s.
That piece has no capacitance of its own in the extracted netlist and
joins two fingers' sources to the VCLK strap through 4.8 Ohm and 8.1 Ohm. At a
largest step of 1 ns, raising vntol from 1 uV to 10 uV, gmin to 1e-10 or
adding rshunt = 1e12 moved the stop to another edge or another corner, and
1 fF on every node (cshunt) did not remove it. Backward Euler ran through at
1 ns, but with three times the time points. We have not found which term of
the device or the wiring makes the iteration fail there.

Supply wiring and decoupling
----------------------------

We tried two changes of the pump's layout on a copy of commit e976493, each
run for 0.5 us at tt from stored levels with a largest step of 0.1 ns and the
phase generator's run latch held. Both passed DRC and LVS, and neither moved
VBUS by more than 0.5 mV. Neither is in the product yet.

.. list-table::
   :header-rows: 1

   * - Layout
     - Resistors (VSS, VDD, VCLK)
     - MOS devices
     - Matrix non-zeroes
     - Processor time
     - Time per iteration
   * - as drawn
     - 3,713 (1,609, 654, 248)
     - 544
     - 62,818
     - 116 s and 102 s
     - 5.2 and 4.6 ms
   * - decoupling as eight 50 um by 10 um gates in place of forty 10 um by 10 um
     - 3,554 (1,468, 636, 248)
     - 512
     - 57,528
     - 105 s and 96 s
     - 4.6 and 4.2 ms
   * - driver source strips without a second path, tap contacts at a 3.6 um
       pitch in the drivers' rings and the phase generator's well tie
     - 3,064 (1,258, 468, 136)
     - 544
     - 54,320
     - 96 s and 96 s
     - 4.3 and 4.3 ms
   * - both
     - 2,884 (1,082, 464, 136)
     - 512
     - 51,768
     - 93 s and 93 s
     - 4.0 and 4.0 ms

Together they save about 10% to 15% of processor time. Most of an
iteration goes to loading the matrix, 4.5 ms of it in the rc netlist against
3.75 ms with capacitors only, so the MOS models set the floor and the wiring
adds about 40%. Joining every VSS and VDD piece into its net, as a bound on an
edited netlist, ran the same 0.5 us in 76 s. VSS and VDD split into so many
pieces because every NMOS body sits on the kit's p-well of 3 kOhm a square,
whose slivers along n-well edges join distant areas, because each tap contact
is a rung between a tap and its ring, and because each driver's source strips
reached their band by two paths. A 50 um finger is beyond the library's own
10 um limit for a finger, which the repack of the pump will have to settle
before the fewer, larger decoupling devices can be drawn.
