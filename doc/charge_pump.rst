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
     - clock, 18 MHz to 30 MHz, 50% duty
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
