Charge pump
===========

The charge pump is the thesis's charge pump (II) (Design of Charge Pump
Circuit in Low-Voltage CMOS Process With Consideration on Gate-Oxide
Reliability, section 4.3): two branches, A and B, of two pumping stages each,
which differ only in the order of their clocks. The cell ``charge_pump`` holds
both branches (``pump_branch``), the four-phase generator
(``phase_generator``), the clock drivers (``clock_driver``, four in each
branch) and 60 pF of VDD decoupling (``decoupling``). The last stage of every
driver runs from the VCLK pin, which the clock rail regulator will supply; the
open-loop bench ties it to VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - VDD
     - 1.2 V supply of the switches' precharge, the phase generator and the
       drivers' early stages
   * - VSS
     - ground and substrate
   * - VCLK
     - supply of the drivers' last stages, at most VDD
   * - CLK
     - clock, 18 MHz to 30 MHz, from the ring oscillator, which holds it high
       for 53% to 57% of each period
   * - EN
     - 1 runs the pump, 0 stops the clocks and precharges every node to VDD
   * - VBUS
     - pumped output

Pump core
---------

Each branch has the devices and nodes of the plan's tables (section Pump core
of the architecture). The names below are branch A's; branch B's are B1, MB,
B2, YB and YOB, with the clocks exchanged as the table of the plan gives. The
switches are the library's primitives at their default sizes, which the
switch bench below holds to the plan's target.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Between
     - Gate
     - Body
     - Size (W per finger x fingers / L, um)
   * - N1
     - cts_nmos
     - VDD and A1
     - B1
     - VDD, ring on MA
     - 5 x 4 / 0.13
   * - P12
     - cts_pmos
     - A1 and MA
     - XA
     - switched
     - 5 x 8 / 0.13
   * - N12
     - cts_nmos
     - MA and A2
     - B2
     - MA, ring on A2
     - 5 x 4 / 0.13
   * - PX
     - cts_pmos
     - MA and XA
     - A1
     - switched
     - 2 x 2 / 0.13
   * - PO
     - cts_pmos
     - A2 and VBUS
     - XOA
     - switched
     - 5 x 8 / 0.13
   * - PXO
     - cts_pmos
     - VBUS and XOA
     - A2
     - switched
     - 2 x 2 / 0.13

The pump capacitors are four 7.5 pF cap_cmim units each (30 pF), with the
node on the top plate. XA and XOA have 0.5 pF aux capacitors, and MA has
2 pF to VSS, as the plan asks.

Precharge
---------

While EN is low, single PMOS switches hold A1, MA and XA at VDD, and A2 and
XOA are held through MA by a second switch each, PR2 and PRXO, whose gates are
on VBUS. This is the split of DR-2: a node that rises more than VDD above VDD
has no single switch to VDD. While the pump runs, VBUS holds PR2 and PRXO off, and
the gates of the three single switches (net GP) follow MA, so that none of
them conducts. With the pump off, PXO (gate on A2 at VDD) ties XOA to VBUS
when VBUS is above VDD, so XOA sits at the higher of VDD and VBUS and PO stays
off against an outside VBUS.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Between
     - Gate
     - Size (um)
   * - PR1, PRM, PRX
     - cts_pmos
     - VDD and A1, MA, XA
     - GP
     - 1 x 2 / 0.13
   * - PR2, PRXO
     - cts_pmos
     - MA and A2, XOA
     - VBUS
     - 1 x 2 / 0.13
   * - PB
     - cts_pmos
     - MA and GP
     - VDD
     - 1 x 2 / 0.13
   * - NC
     - cts_nmos
     - GP and Y
     - VDD
     - 0.5 x 2 / 0.13
   * - NB
     - cts_nmos
     - Y and VSS
     - ENB
     - 0.5 x 2 / 1.0
   * - PY
     - cts_pmos
     - VDD and Y
     - ENB
     - 1 x 2 / 0.13

GP is pulled down through the stack NC and NB while EN is low. When EN rises,
PY lifts Y to VDD, which turns NC off with 1.17 V at most across it, and NC
first lifts GP to about a threshold below VDD. PB then takes GP up with MA as
soon as MA rises a threshold above VDD, so that GP sits at MA while the pump
runs. NB's long channel limits the current that pulls GP down at a disable,
the first step towards the ramped release of DR-14; the ramp itself and its
stress are for the sequence bench of the whole block.

Clocks and drivers
------------------

The phase generator retimes EN to a CLK rise, so that the phases start
without a runt, and builds CK1 and CK2 from a latch of two NOR gates whose
dead time comes from a tap of the other phase's delay line. CK3 and CK4 are
low only while a phase and its delayed copy are both high, so their low
windows sit inside the high times of CK2 and CK1 by one delay on each side.
With EN low, CK1 and CK2 are low and CK3 and CK4 high, and every switch is
off.

The phase generator's devices are the kit's thin-oxide MOS drawn as our own
gates. Each long-channel delay line starts with a weak inverter and gives each
long stage a load finger, and every long node reaches a logic gate through a
minimum-length inverter. Without this the fast logic edges kicked the long
nodes up to 0.23 V beyond the rails, and a device there saw 1.43 V.

Every pump capacitor and aux capacitor has a driver of its own: four
inverters whose last stage runs from VCLK. A main driver's last stage is
70 um of NMOS and 180 um of PMOS, for 2 ns edges into 31 pF at the slow
corner. An aux driver's last stage is 5.4 um and 13.2 um, four times what its
0.5 pF asks, because the main node's edge kicks the aux node through the
switch gates and a weaker driver let the plate rise 0.22 V above VCLK. The
drivers' early stages and the phase generator draw their edges from VDD, and
60 pF of MOS decoupling inside the cell keeps VDD within about 20 mV of its
level. Without it, VDD through the bench's 1 nH rang from 1.08 V to 1.40 V.
The decoupling is thin-oxide gate capacitance, and no switch takes it off VDD
in shutdown. Its gate current alone exceeds the 1 uA of the shutdown_current
row at tt and at the fast corner, so the pump as built misses that row.

Layout
------

Each branch has its fifteen switches in one row, with a channel of Metal4
tracks above and below it that every pin reaches by a Metal3 stub. The nets
that carry transfer current (A1, MA, A2, VBUS and VDD) have 1.5 um tracks,
and each channel terminal of a transfer switch reaches its track through
strips of Metal2 and Metal3 laid over its bar, with a cut at every pitch, and
a 1 um stub that lands with an array of cuts. A cut is 9 Ohm, and with single
cuts the wiring between a pump capacitor and its switches came to 80 Ohm to
150 Ohm, more than the switches themselves, which made the load drop 18% to
30% larger than the stage equation gives. The small
capacitors and the drivers sit above the row and the two pump capacitors on
top. The top plates come down to the channel on TopMetal1, and each main
driver reaches its pump capacitor's bottom plate through a shielded clock
route. Branch B sits above branch A, and a spine of Metal3 wires on the right
joins their pins, the phase generator and the decoupling. The layout query
finds, in the built GDS, the isolated well of every NMOS switch (eight), the
four shielded clock routes and the substrate ring of every driver.

Open-loop figures
-----------------

The open_loop bench (benches/open_loop.sp, run by benches/open_loop.py)
starts the pump from stored node levels. Each main, aux and middle node, VBUS
and the four phases are set by .ic to their levels in the high time of CK1,
the state in which the phase generator comes up with EN high and CLK low. The
run clocks the pump at 20 MHz with VCLK on VDD and 100 pF on VBUS, reads VBUS
unloaded from 0.3 us to 0.5 us, steps the load to 100 uA at 0.5 us, and reads
VBUS again from 1.3 us to 1.5 us. Its command scans every MOS device of the
extracted pump for its largest ``|Vgs|``, ``|Vgd|`` and ``|Vds|`` in both windows
(rims/checks/stress.py), and evaluates the thesis's stage equation (section
3.1, no diode drop, two stages, half the load per branch) with the C and Cpar
that it reads from the same extracted netlist (rims/checks/sizing.py).

The stored levels are those that the earlier bench, which held the pump off for
100 ns, started VBUS at 3.56 V and ran 3.2 us, read at tt from 1.9 us. We ran
both benches with ``signoff sim`` on the tree of this change, the earlier deck
as it stood at commit e976493, at tt and at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.2 us from precharge
     - tt, 1.5 us from stored levels
     - slow, 3.2 us from precharge
     - slow, 1.5 us from stored levels
   * - vout (V)
     - 3.5705
     - 3.5704
     - 3.5736
     - 3.5729
   * - vout_100u (V)
     - 3.3986
     - 3.4009
     - 3.3973
     - 3.3999
   * - vmax (V)
     - 1.2893
     - 1.2893
     - 1.2821
     - 1.2815

The two agree within 2.6 mV. The loaded window now ends 1 us after the load
step rather than 1.2 us, so VBUS at 100 uA reads 2.3 mV to 2.6 mV higher. At the
fast corner the new bench reads 3.5675 V, 3.3869 V and 1.3022 V. These runs,
like the bench, use a largest step of 0.1 ns (CI time, section Rate of the
extracted pump).

Started from the wrong phase, the pump loses about 110 mV of VBUS in its first
period and needs well over 0.5 us to win it back. A first try stored the levels
of the dead time before CK2 while the phase generator came up in CK1's high
time, and read VBUS 30 mV low at tt. Each .ic therefore holds the phase too.

The stage equation assumes that every transfer settles, but P12 with N12, and
PO, conduct only inside the aux window. The sizing check therefore lowers the
loaded level by what each transfer leaves across its switches,
``q / (C_loop (exp(t / tau) - 1))`` for a branch's packet q and a window t,
summed over a branch. C_loop is C + Cpar from VDD or into VBUS and half of it
between A1 and A2, and ``tau = 2 R C_loop`` for the switches' on-resistance R
in series, which the check takes from the switch widths in the extracted
netlist and the on-resistance of a square device at the corner. The factor of
2 stands for the wiring, the drivers' last stages and the supply return in
each loop. In a run of the bench on the extracted pump of commit e976493 at
slow, the voltage between A1 and A2 decayed with a time constant of about
4 ns and that between A2 and VBUS with about 4 to 5 ns, against 2.1 ns and
2.8 ns for the switches alone. The aux windows are 15.0 ns, 11.4 ns and
17.3 ns long at tt, slow and fast, so the term is about 3 mV at tt, 22 mV at
slow and nil at fast, and the unloaded level is unchanged. The check holds its
switch figures for the three sign-off corners with VDD and VCLK at 1.2 V only,
and refuses any other corner. On a schematic netlist, which has no wiring, the
term reads high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drop error, stage equation (%)
     - Drop error, with the switches (%)
   * - tt
     - -3.9
     - -2.1
   * - slow
     - -14.8
     - -2.5
   * - fast
     - +0.3
     - +0.4

The errors are those of the CI run of commit e976493, which read VBUS at
100 uA as 3.399 V, 3.397 V and 3.384 V at tt, slow and fast.

Node levels
-----------

Each node's level in the middle of each of the four phases of one period
from 0.9 us, unloaded, at tt, in the sign-off run of commit 0722d23. The bench
as it now stands prints them from 0.4 us. P1 is the high time of CK2, P3
that of CK1, and P2 and P4 the dead times. The plan's low and high levels,
with V = 1.165 V, are VDD = 1.2 V, VDD + V = 2.37 V and VDD + 2V = 3.53 V.

.. list-table::
   :header-rows: 1

   * - Node
     - Plan, low and high (V)
     - P1 (V)
     - P2 (V)
     - P3 (V)
     - P4 (V)
   * - A1
     - 1.20, 2.37
     - 1.200
     - 1.195
     - 2.380
     - 1.191
   * - MA
     - 2.37, 2.37
     - 2.356
     - 2.335
     - 2.379
     - 2.336
   * - A2
     - 2.37, 3.53
     - 3.562
     - 2.374
     - 2.379
     - 2.378
   * - XA
     - 1.20, 2.37
     - 2.356
     - 2.336
     - 1.396
     - 2.337
   * - XOA
     - 2.37, 3.53
     - 2.613
     - 3.562
     - 3.563
     - 3.563
   * - B1
     - 1.20, 2.37
     - 2.379
     - 1.189
     - 1.199
     - 1.194
   * - MB
     - 2.37, 2.37
     - 2.378
     - 2.335
     - 2.356
     - 2.336
   * - B2
     - 2.37, 3.53
     - 2.378
     - 2.378
     - 3.563
     - 2.375
   * - YB
     - 1.20, 2.37
     - 1.399
     - 2.336
     - 2.356
     - 2.336
   * - YOB
     - 2.37, 3.53
     - 3.562
     - 3.562
     - 2.617
     - 3.563

XA and YB fall to about 1.40 V rather than to VDD, and XOA and YOB to about
2.61 V rather than VDD + V, because the switches' gates and wells add about
0.1 pF to each 0.5 pF aux node and the aux step is that much smaller. The
PMOS switches then have about 0.2 V less gate drive than V, which the switch
bench below does not apply (see Open points).

Switches
--------

The switch bench (benches/cts.sp) biases the extracted cts_nmos and cts_pmos
as N1, P12, N12 and PO in regulation at VBUS = 3.0 V, where V = 1.05 V gives
the least gate drive. It prints each on-resistance times C + Cpar = 30.9 pF,
which must be at most a fifth of the transfer window (15 ns at 18 MHz to
20 MHz, so 3 ns), and each off leakage at 1.2 V, which must be at most 500 nA,
1% of the 50 uA that a branch carries. Figures from the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Switch
     - R (C + Cpar), tt / slow / fast (ns)
     - Leakage, tt / slow / fast (nA)
   * - N1
     - 1.15 / 1.48 / 1.02
     - 0.90 / 6.8 / 0.19
   * - P12
     - 1.87 / 2.38 / 1.39
     - 1.49 / 16.8 / 0.50
   * - N12
     - 1.15 / 1.48 / 1.02
     - 0.90 / 6.8 / 0.19
   * - PO
     - 1.82 / 2.32 / 1.35
     - 1.49 / 16.8 / 0.50

tests/test_cts_bench.py compares one on-resistance at tt with a square-law
estimate from the kit's process targets.

Phase generator
---------------

The phase_timing bench runs the extracted phase generator alone with 30 fF on
each output. In the same sign-off run its least dead time is 3.27 ns at tt,
4.30 ns at slow and 2.58 ns at fast, and its least window margin 3.24 ns,
4.55 ns and 2.45 ns, the same at 20 MHz and 30 MHz. Every first pulse after
EN rises is a full one.

The ring_pump bench (benches/ring_pump.sp, run by benches/ring_pump.py)
clocks the extracted pump from the extracted ring oscillator on its fast path,
as the block joins them, with VCLK on its own 400 pF. Both cells are enabled
at 150 ns, the load steps to 100 uA at 0.5 us, and VBUS is read from 1.6 us to
2.0 us. CK4's low window is CK1's high time less a delay-line delay at each
end, and CK1's high time is CLK's low time less the dead time, so the window
is shortest where the ring runs fastest and the logic is slowest. That is the
crossing of slow transistors at 125 C with fast passives, where CI runs the
bench: its command swaps the bcs sections of cornerRES.lib and cornerCAP.lib
into the slow corner's header. Its rows hold VBUS at 100 uA to 2.88 V, the
bottom of the regulated window, ask for a CK4 window in every CK1 high time of
the read span, and limit VBUS's change between the two halves of the span to
2 mV. The figures below come from ``signoff sim`` of the bench on the tree of
this change, at tt, slow and fast with the command run without the swap.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK (MHz)
     - CLK high (%)
     - Shortest CK4 window (ns)
     - VBUS at 100 uA (V)
   * - tt
     - 25.16
     - 55.5
     - 7.68
     - 3.394
   * - slow
     - 22.63
     - 53.7
     - 6.81
     - 3.360
   * - fast
     - 27.33
     - 56.3
     - 8.27
     - 3.406
   * - slow transistors, fast passives, 125 C
     - 27.46
     - 53.7
     - 3.20
     - 3.297

Every CK1 high time held a CK4 window at each of the four, and VBUS moved by
0.9 mV or less between the halves of the read span.

Planted faults
--------------

Four patches, applied to a copy by the sign-off's faults check, must each make
the pump screen miss the row that its entry names. The screen (bench
pump_screen) is the open-loop run at tt without its phase timing and node
levels, whose edge measures may find no edge under a fault, so each fault costs
one 1.5 us run. Its rows hold the stress scan, VBUS unloaded and at 100 uA and
the stage equation's drop error at tt only, since open_loop holds the same
figures at every corner.

The figures below come from ``signoff sim`` of pump_screen at tt on copies of
the tree of this change with each patch applied, before the switches' term was
added to the sizing check, with a largest step of 0.1 ns. The clean pump reads
3.5704 V, 3.4009 V, 1.2893 V and -2.7% in the same kind of run of open_loop,
and -0.9% with the switches' term.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - vout (V)
     - vout_100u (V)
     - vmax (V)
     - Drop error (%)
   * - branch B given branch A's clock order
     - tests/faults/branch_clock_order.patch
     - screen_stress
     - 3.7306
     - 3.0642
     - 3.070
     - -75.2
   * - PO's gate on the first stage's aux node X in place of XO
     - tests/faults/cts_gate_wrong_phase.patch
     - screen_vout
     - 2.5933
     - 2.3689
     - 2.060
     - -26.5
   * - branch A's N12 given B1 as its gate, which silences branch A (DR-18)
     - tests/faults/branch_silenced.patch
     - screen_drop
     - 3.5731
     - 3.2843
     - 1.354
     - -42.8
   * - every pump capacitor's MIM cut to a quarter
     - tests/faults/quarter_pump_caps.patch
     - screen_vout_100u
     - 3.5374
     - 3.0715
     - 1.333
     - +27.5

The wrong clock order lifts the unloaded level and the silenced branch holds
it, so the unloaded row does not catch either of them. The silenced branch
leaves VBUS at 100 uA above 3.2 V, as the plan's review expected, and its
drop grows from 0.170 V to 0.289 V. With the switches' term in the check its
drop error reads -41.8%. The quarter-capacitor patch keeps every
plate, strap and sheet of the pump capacitors as drawn and shrinks only the
MIM of each unit, since smaller plates moved the capacitors off the drivers'
routes and shorted the layout. With a quarter of the capacitance the unloaded
level hardly moves, and 1 us after the load step VBUS has fallen to 3.07 V on
its way to the plan's 2.75 V, so the screen's loaded row catches it.

Open points
-----------

The charge pump takes 0.227 mm2, against the plan's 0.25 mm2 for the whole
block, so the block's area row will not be met without a denser floor plan,
for example devices under the pump capacitors. The precharge gate GP is pulled
down through a long-channel device, but the ramp of DR-14 and the stress of a
disable are not simulated here. At the slow corner and 30 MHz the aux windows
are only about 3 ns long. The off-state hold of XOA and YOB at the higher of
VDD and VBUS is drawn but not simulated, and the stretch row
off_vbus_backflow still measures the bare cts_pmos with XOA at VDD.

The switch bench drives the PMOS gates with the full V, while the aux nodes
swing about 18% less. It therefore reads the PMOS switches' resistance low. A
square-law estimate from the slow corner's figure, with a threshold near
0.42 V, puts P12 near 3.3 ns in regulation, above the 3 ns target. The
open-loop drop at the slow corner lay 14.8% below the stage equation before
the switches' term was added, and the bench should take its gate drive from
the aux levels once the regulator sets V.
