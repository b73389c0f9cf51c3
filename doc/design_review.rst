Design review
=============

This table follows the findings against the pumped rail plan and the test or
run that covers each. It has seven sections of findings and a closing note.

Findings of the plan's review holds DR-1 to DR-10, which the plan's review
found in the first version of the plan. Cases of the second review holds R2-1
to R2-6, from a second reading of the plan that simulated nothing. We checked
each of them with the plan's numbers, and case R2-2 also with a short
simulation of the built cts_pmos cell. The plan has since been changed for all
six cases, and the rule in each row follows the plan as it now stands.

Findings of the changed plan holds DR-11 to DR-15, which the plan's review
found in the changed plan and recomputed from the plan's numbers. Isolated
wells holds P-1, a case in the cells already built that a probe on a copy of
the project found. Cases of the charge pump holds P-2 to P-6, which the
open-loop bench showed while the charge pump was built. Review of the ring
oscillator's change holds VR-1 to VR-8, from a reading of the plan as the ring
oscillator changed it, and VR-9, which the ring_pump bench showed. Review of
the budgets after the pump was built holds DR-16 to DR-22, from two readings
of the plan against its area, time and power budgets once the charge pump had
been built. The closing note, Limits of the
cells built so far, says what the built cells and their checks cannot show.

Where the covering bench or test does not exist yet, the row names the one
that will cover it, and signoff/pending keeps that item open. A rule for a part
that is not built yet stands in this table and in the reason of its open item.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - DR-1
     - high
     - Regulated at 3.0 V with a fixed 1.165 V clock swing, N12 sees 1.43 V
       from gate to source at the start of P3, and more at start-up.
     - The clock drivers run from VCLK, which sets the swing to
       (VBUS + VDD) / 4, so the worst pair is VDD at every VBUS. Pump
       capacitors are 30 pF and each stack middle node has 2 pF to VSS.
     - The stress row of the sequence bench at three corners, and the node
       level table of the pump document. Neither exists yet
       (pumped_rail:spec:stress, unbuilt:cell:charge_pump).
   * - DR-2
     - high
     - A single precharge PMOS on A2, B2, XOA, YOB or VBUS sees 1.8 V to
       2.3 V while the pump runs.
     - Single switches only on A1, B1, MA, MB, XA and YB. Two-device
       stacks, with the middle node on MA or MB, on the others.
     - The stress row (pumped_rail:spec:stress) and the precharge devices
       in the node level table, both still open.
   * - DR-3
     - high
     - With the pump off, PXO's well on VBUS = 0 V is forward biased by XOA
       at VDD, which lifts VBUS over the session-end threshold.
     - PXO gets a switched body, max(VBUS, XOA). The cts_pmos cell gives
       it: tests/test_extracted.py shows both body switches connected as
       drawn after extraction.
     - The function bench rows and shutdown_ua
       (pumped_rail:spec:function_table, pumped_rail:spec:shutdown_current).
   * - DR-4
     - high
     - In shutdown the 200 kOhm ID_IN pull-up draws 6 uA to 8 uA into a
       grounded ID_IN, against 1 uA.
     - The pull-up is disconnected in shutdown and ID_OUT is 0 there.
     - function.shutdown_ua with ID_IN grounded and open
       (pumped_rail:spec:shutdown_current).
   * - DR-5
     - high
     - At the unloaded point the sizing comparison sees only C / (C + Cpar),
       so a factor of two in C, f or I passes a 15% test.
     - open_loop runs at 0 and 100 uA, and the sizing test compares the
       unloaded level and the load drop.
     - The sizing test (unbuilt:check:sizing).
   * - DR-6
     - high
     - At zero load the 3.53 V pump's packets and slope give 130 mV of
       upper excursion against 120 mV.
     - With VCLK the headroom is 0.3 V. Loop delay stays below 30 ns and
       the set point sits 20 mV low.
     - vout_min and vout_max of the regulation bench at three corners, and
       the offset row (pumped_rail:spec:regulated_low, regulated_high,
       comparator_offset).
   * - DR-7
     - medium
     - The slow path was limited at the cold corner with 4.5 uA of load,
       while the string draws 2.73 uA and the bias peaks hot, so the rail
       parks at 3.17 V to 3.29 V.
     - Slow path below 0.3 MHz at every corner, 0.15 MHz nominal and at
       most 0.25 MHz at 125 C. Fast path at least 18 MHz.
     - The regulation bench at zero load, three corners
       (pumped_rail:spec:regulated_high).
   * - DR-8
     - medium
     - A hysteretic loop gives about 90 mV of ripple at 100 uA against the
       30 mV stretch row.
     - None in this plan. The stretch row is measured and printed.
     - The ripple row (unbuilt:spec:ripple).
   * - DR-9
     - high
     - The benches as first defined need about 110 core-minutes of CI time
       before builds and tests.
     - Benches cut to one regulation run per corner, one sequence bench and
       Monte Carlo on small cells, with a measured time table and a budget
       of 80 core-minutes.
     - doc/ci_time.rst, which grows with every bench, and the CI wall time.
   * - DR-10
     - medium
     - Quarter-size pump capacitors still pass the unloaded row at 3.34 V.
     - The fault entry names the pump screen's row at 100 uA, where the
       plan expects about 2.75 V.
     - The quarter-capacitor fault quarter_pump_caps, which names
       screen_vout_100u.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Status
     - Failing case
     - Rule for the part
     - Covered by
   * - R2-1
     - holds, not built yet
     - On disable the clocks stay on the fast path with VCLK following
       VBUS, so the pump still delivers f (C + Cpar) H. At 25 MHz and
       VBUS = 3.0 V that is 25 MHz x 30.9 pF x 0.3 V = 232 uA against the
       200 uA sink, and VBUS settles near 3.08 V (2.88 V at 18 MHz). The
       clocks never stop and later enables are ignored.
     - Disable first stops the phase generator at the next dead time, with
       ck1 and ck2 low and ck3 and ck4 high, so the pump delivers no charge
       while VCLK keeps following (VBUS + VDD) / 4. A stress-safe sink of
       isolated NMOS devices then draws about 200 uA from VBUS until VBUS
       reaches VDD, or until a time limit of about 4 us counted by the
       control logic. It takes 150 pF from 3.0 V to VDD in about 1.4 us.
       Against the running pump a sink would need more than 0.93 mA.
       The sequence bench fails unless VBUS reaches VDD and the clocks stop.
     - The sequence bench (pumped_rail:spec:enable) and the control cell
       (unbuilt:cell:control), neither built yet.
   * - R2-2
     - holds, not built yet
     - In shutdown with VBUS held at 2.3 V, PO has its source on VBUS and
       its gate on XOA, held at VDD, so it conducts from VBUS into A2 and
       through the hold stack into VDD. PXO does the same into XOA.
     - While the pump is off, XOA and YOB are held at the higher of VDD and
       VBUS, with the wells and gates of their hold stacks to match. The
       function bench limits the VBUS current less the string current (see
       DR-12) and the magnitude of the VDD current.
     - The project's stretch row off_vbus_backflow simulates the extracted
       cts_pmos as PO in this state. ``signoff sim signoff/pumped_rail.toml
       off_backflow`` gave 6.4 mA at tt, 4.8 mA at slow and 8.7 mA at fast,
       against 1 uA, with the body switches holding the well at VBUS. The
       block-level rows stay open (pumped_rail:spec:function_table,
       shutdown_current).
   * - R2-3
     - holds, not built yet
     - The block is enabled with VBUS still near 2.4 V from outside, since
       150 pF through the 1 MOhm string decays in 150 us. The VBUS
       precharge stack turns on with its gates near 0 V, and the device at
       VBUS sees up to 2.4 V from gate to source.
     - On enable, if VBUS is above VDD, the disable's sink first brings it
       down to VDD. Only then does the two-device PMOS stack charge VBUS to
       VDD for 1 us. Starting the pump from 2.4 V instead is no way out,
       since the plan's schematic sketch puts 1.45 V to 1.57 V on PO in the
       first cycles. The sequence bench re-enables with VBUS released from
       2.4 V.
     - The sequence bench (pumped_rail:spec:stress, enable) and the control
       cell (unbuilt:cell:control), neither built yet.
   * - R2-4
     - holds, not built yet
     - A B device leaves shutdown with ID_IN floated down to 0 V. The
       200 kOhm pull-up charges 10 pF of pin capacitance with a time
       constant of 2 us, so ID_IN reads 0 for about 2 us x ln 2 = 1.4 us.
       The logic sees pump on, precharges VBUS and starts the clocks, and
       ID_OUT reports device A.
     - After SHDN_N rises, the control logic blanks the pump enable for a
       fixed time, and a stronger pull-up during the blank keeps it short,
       about 1 us. ID_OUT is valid at the end of the blank. The datasheet
       gives that time and the largest ID_IN capacitance, and the enable
       row counts from SHDN_N, blank included. The function bench leaves
       shutdown as a B device with ID_IN at 0 V.
     - The function bench (pumped_rail:spec:function_table), the sequence
       bench's settle time (pumped_rail:spec:enable), the control cell
       (unbuilt:cell:control) and the datasheet (unbuilt:view:datasheet),
       none built yet.
   * - R2-5
     - holds, not built yet
     - The regulation and stress rows are run without mismatch. A run that
       peaks at 3.11 V passes, yet the comparator offset that its own row
       allows (6 mV at the tap, 30 mV at VBUS) and the 9 mV divider error
       take it to 3.149 V against 3.12 V. An error in V counts twice in the
       stress, and no row limits the VCLK amplifier's offset.
     - The regulation bench is repeated with VREF shifted by +8 mV and
       -8 mV, and the sequence bench with the VCLK regulator's 3-sigma
       error raising V. The worst figures are reported against the same
       limits.
     - The regulation and sequence benches
       (pumped_rail:spec:regulated_low, regulated_high, stress).
   * - R2-6
     - holds, not built yet
     - The stress figure covers Vgs, Vgd and Vds only. A sink stack of
       ordinary NMOS devices with bodies at VSS can keep those below
       1.32 V while its top device has 3.0 V from drain to body.
     - The project's stress command counts all six terminal pairs, Vgb,
       Vdb and Vsb included, against the same 1.32 V. Stacked devices above
       VDD sit in isolated wells tied to their local source, as cts_nmos
       allows through its B pin.
     - The stress command and the sequence bench
       (pumped_rail:spec:stress).

Findings of the changed plan
----------------------------

The plan was changed for the six cases above, and the plan's review then read
the changed plan once more for faults at limits, errors and mode changes. Its
findings concern the new disable and enable sequences, the shutdown current
and the fast path of the oscillator.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - DR-11
     - high
     - The VCLK regulator was planned as a PMOS pass device, which only
       sources current. At disable the clocks stop and the drivers draw
       nothing, while the sink takes VBUS from 3.0 V to 1.2 V in 1.35 us and
       the set point falls from 1.08 V to 0.62 V. Taking the 400 pF of VCLK
       decoupling down by 0.46 V in that time needs 186 pC, about 140 uA,
       which nothing supplies, so the aux nodes stay high while VBUS falls.
     - The regulator sinks as well as sources, and VCLK follows a set point
       falling at about 0.35 V/us.
     - The fall_mv row of the VCLK regulator's bench, and the stress row of
       the sequence bench. Neither exists yet
       (unbuilt:cell:vclk_regulator, pumped_rail:spec:stress).
   * - DR-12
     - high
     - In shutdown the rppd string stays on VBUS for the shutdown detector.
       With VBUS held at 2.3 V it draws 2.1 uA to 2.3 uA, so a 1 uA limit on
       the whole VBUS current fails the shutdown row of Table 2.3(b) at every
       corner.
     - The row limits the VBUS pin current less the string current, taken as
       VBUS over the extracted string resistance, to 1 uA, and the magnitude
       of the VDD current to 1 uA.
     - The shutdown rows of the function bench, not built yet
       (pumped_rail:spec:shutdown_current, function_table).
   * - DR-13
     - high
     - While the block regulates at 3.0 V, OFFVBUS_N falls and an outside
       source holds VBUS at 0.2 V at once. A2 is still near 2.25 V and XOA
       near 2.6 V, so PO sees about 2.0 V to 2.4 V. A hold at 2.0 V instead
       keeps the sink on for good, and every later enable is ignored.
     - An outside hold is allowed only after the disable has finished, about
       2 us after the pump is selected off, and the datasheet states this
       as an absolute maximum condition. The sink has a time limit of about
       4 us, so the sequence always ends.
     - The datasheet and the sequence bench. Neither exists yet
       (unbuilt:view:datasheet, pumped_rail:spec:enable), and the time
       limit belongs to the control cell (unbuilt:cell:control).
   * - DR-14
     - high
     - When VBUS reaches VDD at disable, MA, MB, XA and YB are near 2.2 V and
       A2 and B2 near 2.25 V. While the pump runs, the gate of the precharge
       PMOS to MA sits near 1.85 V, and it must reach about 0.6 V to finish,
       so a logic step on that gate puts 1.6 V from gate to source.
     - Each precharge gate ramps down from its node's level with a limited
       current. The node follows the gate as in a source follower, and no
       precharge device sees more than VDD.
     - The stress row of the sequence bench over the disable, not built yet
       (pumped_rail:spec:stress, unbuilt:cell:control).
   * - DR-15
     - medium
     - The regulation run with VREF 8 mV high leaves 56.5 mV of the upper
       window for the 30 ns loop delay. The pump's zero-load slope reaches
       that at about 31 MHz, and a fast path biased like the slow one runs
       near 42 MHz at 125 C, which takes VBUS to 3.14 V.
     - The fast path stays between 18 MHz and 30 MHz at every corner, with a
       bias that does not rise with temperature.
     - The fast_mhz row of the vco bench at tt, slow and fast, and vout_max
       of the regulation bench, which does not exist yet
       (pumped_rail:spec:regulated_high).

Isolated wells
--------------

Under Clocks, drivers and layout, the plan has the layout query find each
isolated well as well as each guard ring and clock shield, because LVS cannot
see the isolation. A probe on a copy of the project found the case below in
the built cts_nmos cell. With tests/faults/isolation_deleted.patch applied to
a copy, signoff's DRC and LVS and tests/test_extracted.py pass, and only the
layout query reports the well missing.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P-1
     - high
     - A cts_nmos with its isolation box deleted has no nBuLay and no n-well
       ring, and its NW label is left on a stray piece of Metal1. It still
       passes DRC, LVS and the extracted-net test of tests/test_extracted.py.
       Its bulk B stays a net of its own after extraction, because the p-tap
       now sits in the substrate, and NW has no device in the schematic.
     - The layout query (``python3 -m rims.checks.layout_query``, run by
       ``make query``) finds every isolated well that a cell claims. It
       requires nBuLay under the whole p-well and a closed n-well ring
       around it, with the ring and the p-well tap on different nets.
     - The isolated-well cases of tests/test_layout_query.py, and the
       planted fault tests/faults/isolation_deleted.patch, a fault entry of
       signoff/pumped_rail.toml that the sign-off's faults check runs.

Cases of the charge pump
------------------------

Each case below was seen in a run of the open-loop bench (benches/open_loop.sp
with its command benches/open_loop.py) on the charge_pump cell while it was
built, and the fix is in the cells. None of them changes the plan's
architecture. P-6 departs from the plan's disable sequence and is left to the
control cell.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P-2
     - high
     - With VDD fed through the bench's 0.5 Ohm and 1 nH and nothing else on
       it, the edges that the drivers' early stages and the phase generator
       draw rang VDD from 1.08 V to 1.40 V at tt on the schematic, and a
       phase generator device saw 1.56 V. The plan budgets decoupling for
       VCLK only.
     - The charge pump carries 60 pF of thin-oxide MOS decoupling from VDD
       to VSS, the cell decoupling. The open-loop bench gives VCLK the
       plan's 400 pF.
     - The project row open_loop_stress.
   * - P-3
     - high
     - Single-cut stubs put 80 Ohm to 150 Ohm of wiring between each pump
       capacitor and its switches, at 9 Ohm a cut. After rc extraction the
       drop from 0 to 100 uA was 0.202 V at tt against 0.165 V from the
       stage equation, 18% more, and 30% more at the slow corner.
     - Wide tracks, collectors over the switches' bars and arrays of cuts on
       the nets that carry transfer current (doc/charge_pump.rst, Layout).
     - The project rows sizing_level and sizing_drop.
   * - P-4
     - medium
     - The main node's edge kicks its aux node through the gates of P12, PX
       and PO. With an aux driver sized for its 0.5 pF alone, the aux plate
       rose 0.22 V above VCLK and XA reached 2.61 V at tt on the schematic.
     - The aux driver's last stage is four times that size.
     - The project row open_loop_stress.
   * - P-5
     - medium
     - In the phase generator, long-channel delay stages driven by fast
       logic edges kicked their outputs 0.23 V beyond the rails, and their
       devices saw up to 1.43 V.
     - An entry inverter before each delay line, a load finger on each long
       stage and a minimum-length inverter between every long node and a
       logic gate.
     - The project row open_loop_stress.
   * - P-6
     - medium
     - The plan's disable stops the phase generator at the next dead time.
       The built generator stops at once when EN falls, because with CLK
       stopped no dead time would come, and it cuts the phase in flight
       short.
     - None yet. The control cell and the sequence bench must show that a
       cut transfer stresses no switch.
     - The reason of unbuilt:cell:control in signoff/pending.

Review of the ring oscillator's change
--------------------------------------

The ring oscillator departs from the plan's section Regulation in two ways
(doc/ring_vco.rst). Both paths are starved from a threshold-referenced source
in place of a beta multiplier, and the slow inverter is a clocked inverter
rather than an inverter behind a transmission gate. One fresh reviewer, given
the specification and the changed section alone, worked cases through it by
hand. The rows below are its findings with what the built cell does about
each. It also worked cases that hold, among them fast_mhz and slow_khz at
every corner, the upper regulation window at 24.3 MHz, the EN-low state and
current, and the charge that the clocked inverter shares onto a stage node.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Response
     - Covered by
   * - VR-1
     - medium
     - On the slow path the last stage crosses the CLK buffer's threshold at
       0.4 mV/ns to 0.6 mV/ns, so a CLK edge takes 5 ns to 30 ns, and a few
       millivolts of supply noise or kick in that time would split it into
       runts.
     - A weak keeper from CLK onto CLKB gives the buffer hysteresis. Before
       it, a SEL toggle at one phase gave CLK pulses of 0.34 ns and 1.06 ns.
       Supply noise during a slow edge is not simulated.
     - The project row min_pulse_ns. Supply noise: none yet.
   * - VR-2
     - medium
     - The 20 uW that the plan gives the oscillator, its bias and the VREF
       divider was not shown to hold, and an estimate by parts straddled it.
     - The reference runs at 1.0 uA, and the bench prints the supply
       current: 8.7 uA (10.4 uW) at tt on the fast path, 9.6 uA at the fast
       corner.
     - The vco bench's fast_current_ua and slow_current_ua, printed.
   * - VR-3
     - medium
     - The phase generator was checked only with 50% duty down to 16.7 ns
       pulses, and the ring's duty is not 50%.
     - CLK is high for 53% to 57% of the fast period. The phase generator's
       bench still runs at 50% duty.
     - The ring_pump rows, which clock the pump from the ring.
   * - VR-4
     - medium
     - start_ns was not estimated for the new bias, whose loop node starts
       from its off level and which oscillated without compensation.
     - The extracted cell starts in 235 ns to 365 ns. A first layout whose
       loop rang gave CLK pulses of 7.8 ns during the start, and 1 pF on the
       mirror gate made the start monotonic.
     - The project row start_ns.
   * - VR-5
     - low
     - With SEL low when EN rises, the first full period ends after about
       10 us, and the rail's start waits as long.
     - The bench measures the start with SEL high, as the comparator gives
       it while the rail is low. A SEL held low at enable is the control
       logic's to prevent.
     - unbuilt:cell:control.
   * - VR-6
     - low
     - Packets at the upper trip give about 51 mV of overshoot against the
       56.5 mV left when VREF is 8 mV high, with 5.5 mV of margin.
     - fast_mhz is 25.6 MHz at most, at the slow corner.
     - The regulation bench's vout_max (regulated_high).
   * - VR-7
     - low
     - EN falling while CLK is high pulls the last stage low at once and
       cuts the CLK pulse short.
     - Not changed. Whether a cut pulse reaches a switch depends on how the
       control logic orders the oscillator's and the phase generator's
       enables (row P-6).
     - unbuilt:cell:control, the sequence bench.
   * - VR-8
     - low
     - The bias loop's stability after extraction was not shown.
     - The extracted loop rang for about 1 us with 240 fF alone. With 1 pF
       on the mirror gate every CLK period shortens steadily to its final
       value at all three corners.
     - The project row start_ns, and the fast periods read after 1 us.
   * - VR-9
     - high
     - With slow transistors and fast passives at 125 C, a bias of Vgs / R
       ran the ring at 36.5 MHz, 61% high, and CK4 never opened.
     - Bias (VDD - Vgs) / R and a stronger CLK buffer.
     - The ring_pump rows.

Review of the budgets after the pump was built
----------------------------------------------

The charge pump as first built measured 0.227 mm2, and the sign-off of its
open-loop bench and its two faults took about 96 core-minutes in the CI run of
commit 1594cc3. The plan was then changed in its floorplan, its area budget
and its fault screen, and it gained the section Simulation budget. One fresh
reviewer read the changed plan against the budgets and found DR-16 to DR-20.
The power rows were changed once more after that, with the regulation
comparator's measured current and the monitor's comparators biased low, and a
second fresh reviewer read them against the requirements and found DR-21 and
DR-22. Each finding was recomputed from the plan's numbers and held.

The two readings also corrected the quarter-capacitor fault's level at 100 uA
to about 2.75 V, with the same verdict, and the comparator's power line to
42 uW. They found that the monitor's comparators take about 1 us to decide at
their bias, so the monitor bench ramps VBUS at 10 mV/us at most, and that a tap
hysteresis much above 10 mV would take bus valid past 2.85 V at 125 C. The plan
now states each, and the monitor's rows stay open until its bench exists
(pumped_rail:spec:session_end, session_valid, bus_valid).

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - DR-16
     - high
     - The first simulation table assumed 1.5 core-minutes for each simulated
       microsecond, a rate that no run had shown. The open-loop bench took
       10 to 10.5 minutes of one core for 3.2 us, about 3.3 core-minutes a
       microsecond, so the planned benches would need 145 to 230
       core-minutes, more than an hour on two cores for simulation alone.
     - The table gives each bench at the measured rate and at the target
       rate. The rate has to come down by more than half, and the plan is
       over its target of 100 core-minutes even then. The plan lists the
       means, and 200 core-minutes is the ceiling.
     - The CI time document, which gives the core-minutes of each pump run
       and the rate of a simulated microsecond at each corner. With open_loop
       started from stored node levels for 1.5 us and the pump's faults moved
       to the pump_screen bench at tt, a clean-clone run of commit a7a55aa
       took 77 core-minutes, and 40 minutes on two cores. The rate itself is
       still about 4 core-minutes a microsecond. The regulation,
       sequence and function benches come with later issues
       (pumped_rail:spec:regulated_low, stress, function_table). No pending
       row holds the CI budget itself.
   * - DR-17
     - high
     - Enable from 0 V takes about 1 + 1 + 3 x 25 / 18 = 6.2 us at the slow
       corner, and re-enable from 2.4 V up to 4.9 us, but the first table
       ran them for 5 us and 3 us. The figure settle_us would then stay
       undecided, and CI would fail.
     - Each run stops once its figure is decided, 1 us after VBUS enters the
       5% band, and the longest run is 11 us.
     - The enable row of the sequence bench, which comes with the block in a
       later issue (pumped_rail:spec:enable).
   * - DR-18
     - medium
     - A screen that reads only VBUS at 100 uA passes a patch that gives
       branch A's N12 branch B's B1 as its gate and so silences one branch.
       VBUS at 100 uA falls only to about 3.21 V against 3.2 V, and the
       screen computes nothing else.
     - The screen steps the load from 0 to 100 uA and prints the stress
       scan, VBUS unloaded and at 100 uA, and the stage equation's drop
       error. A silenced branch doubles the drop, which fails the 15% test.
     - The pump_screen bench, with its rows for the stress scan, VBUS
       unloaded and at 100 uA and the drop error at tt. The faults
       branch_clock_order, cts_gate_wrong_phase and quarter_pump_caps run on
       it. The fault branch_silenced plants this patch, and
       pumped_rail:faults:branch_silenced keeps it open for as long as the
       screen does not catch it.
   * - DR-19
     - high
     - Without its empty column the pump still takes about 0.157 mm2, since
       the two branches as drawn take 0.149 mm2. The four area rows added up
       to exactly 0.25 mm2 with no reserve, so the block's area row would
       fail.
     - The charge pump gets 0.145 mm2, with its branches packed more
       tightly. The 50 pF output capacitor sits over the oscillator,
       regulator, comparators and control logic, so that its area counts
       once, and the total keeps 0.040 mm2 in reserve.
     - The charge_pump_area row, which comes with the repack of the pump
       within 0.145 mm2, not built yet. The block's area row stays open
       (pumped_rail:spec:area). The
       clock rail regulator's own MIM capacitors stand where the plan puts
       the output capacitor (Clock rail regulator, section Layout), which the
       block's floorplan has to settle.
   * - DR-20
     - medium
     - A 100 uA window of 0.44 us to 0.8 us cuts the 0.24 us limit cycle at
       any phase. The energy stored on the output and VCLK capacitors, up to
       75 pJ, then makes a true 50% efficiency read anywhere from 39% to
       70%.
     - Efficiency is integrated between like comparator transitions at least
       five limit cycles apart and corrected for the change of stored energy.
       One long steady run at tt checks it once.
     - The efficiency row of the regulation bench, which comes with the
       regulation loop in a later issue (pumped_rail:spec:efficiency).
   * - DR-21
     - high
     - At 100 uA and 25 MHz the drivers draw about 22 pC a cycle from VCLK in
       bursts of about 105 ns with pauses of about 130 ns. With the 10 uA
       that the 25 uW row left it, the regulator shuts its pass device in
       about 35 ns and overshoots by about 25 mV, which counts twice in the
       stress and gives 1.34 V.
     - The regulator has a power row of its own, 20 uA (24 uW), enough to
       shut within 20 ns with at most 15 mV of overshoot, and the overshoot
       has a stress row of 0.03 V. The stress total then reaches 1.32 V with
       no margin, and the plan names the lever, a VCLK set point 10 mV low.
       The efficiency budget is 51%, and a second estimate by parts gives
       49% to 51%.
     - Not covered yet. The regulator's bench has no overshoot figure, since
       its 25 MHz pulse run compares only the period mean with the sweep,
       and no pending row names the overshoot. As built, the regulator draws
       33 uA from VDD at tt with 6 uA of load, 10 uA of it in its feedback
       string (Clock rail regulator, section Circuit), against the 20 uA of
       its row. The sequence bench's stress row, which takes the overshoot
       into the total, and the efficiency row stay open
       (pumped_rail:spec:stress, efficiency).
   * - DR-22
     - medium
     - In shutdown only the detector runs. An even quarter of the monitor's
       3 uA from a beta multiplier rises by (398 / 300)^1.5 = 1.53 from 27 C
       to 125 C, to 1.15 uA, over the 1 uA shutdown row before its bias
       branch is counted.
     - The detector runs from a bias of its own that does not rise with
       temperature and draws at most 0.3 uA at every corner, bias included.
       The beta multiplier is off in shutdown.
     - The monitor and its detector, which come in a later issue
       (unbuilt:cell:monitor). The limits have no row for the detector's
       current yet. The shutdown rows of the function bench stay open
       (pumped_rail:spec:shutdown_current, function_table).

Limits of the cells built so far
--------------------------------

The guard_ring and clock_route cells hold no device, and signoff's LVS
refuses a schematic without one. Their LVS items stay open with reasons that
start with 'tool:'. tests/test_extracted.py stands in for the guard ring: the
extracted netlist has VDD and VSS as two nets with nothing but wiring
capacitance between them. tests/test_clock_route.py stands in for the clock
route: CK and VSS are two nets, and their coupling lies within a factor of 2
of a hand estimate.

The isolated well of cts_nmos and the n-well of cts_pmos form junctions that
Magic does not extract, so their capacitance and leakage are missing from the
extracted netlists. We have not estimated them yet. The pump benches should
add them before the aux nodes, with 0.5 pF each, are sized.
