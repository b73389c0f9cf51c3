Clock rail regulator
====================

The cell ``vclk_regulator`` makes VCLK, the rail of the pump's clock drivers.
It holds k VCLK at (VBUS + VDD) / 4, with k = 0.97 the ratio of a pump
capacitor to its capacitor and parasitic, so that the clock swing keeps the
worst terminal pair of every pump switch at VDD at any VBUS (Pumped rail
architecture, section Clock rail and stress). An error in the swing counts
twice in the stress, and the plan gives the regulator 10 mV at 3 sigma.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - VBUS
     - the pumped rail, seen only by the network's rhigh string and one MIM plate
   * - VDD, VSS
     - 1.2 V supply and ground
   * - EN
     - 1 runs the regulator; 0 pulls VCLK to VSS, cuts the bias and opens the network's VDD leg
   * - VCLK
     - the clock rail, below VDD

VCLK carries 400 pF of thin-oxide MOS decoupling, which the charge pump holds
under its capacitors (Pumped rail architecture, section Clocks, drivers and
layout). The cell does not draw it. The bench puts one kit device of 400 pF of
gate oxide on VCLK in its place, and the parameter ``decoupling_pf`` records
the capacitance the loop is compensated for.

Circuit
-------

The set point comes from a network of equal rhigh units, 88 from VBUS to S, 88
from the VDD leg to S and 44 from S to VSS, which puts S at (VBUS + VDD) / 4,
1.2 V at VBUS = 3.6 V. The lower string is tapped at three quarters of S, and
the amplifier compares that tap T with F, 8 of 11 rppd units of a feedback
string on VCLK. VCLK then settles at T / F = (VBUS + VDD) / (4 x 0.9697). The
tap keeps the amplifier's inputs at 0.79 V or below at VBUS = 3.0 V. MIM
capacitors of the same ratios lie across the network (1.25 pF from VBUS, 1 pF
from VDD, 1.25 pF to VSS at S, 3 pF from S to T and 0.8 pF from T to VSS), so
that S and T follow a VBUS that moves several volts per microsecond. CBUS is
25% above the ratio, which makes up for the capacitance that the strings add
to S. In schematic runs of the fall below, CBUS at 1.1, 1.15, 1.2, 1.25, 1.3
and 1.4 times the ratio gave a largest error over the three corners of 64, 52,
40, 36, 47 and 68 mV. Only the rhigh string and the top plate of CBUS touch
VBUS, so no MOS device sees more than VDD.

The error amplifier is an NMOS pair with PMOS diode loads, mirrored to a
full-swing output VG that drives a 60 um by 0.13 um PMOS pass device from VDD.
VG carries 34 pF of MIM through 21 kOhm, which puts a zero below the loop's
unity-gain frequency. The pass device's transconductance spans about 30 times
between 6 uA at VBUS = 3.0 V, where it sits in triode, and 1 mA at low VBUS,
where it is saturated, so the zero has to sit low and the capacitor is large.
The feedback string draws 10 uA from VCLK, which keeps the pass device above
16 uA at the lightest load.

A second copy of the amplifier's output, VX, reaches VG through 290 kOhm and
carries no capacitor, so it moves first. VX drives a replica of the pass
device, 10 um wide, whose current is capped by a PMOS source. While the
replica carries less than a reference of 0.8 times the bias current, the
shortfall is mirrored 200 times into an NMOS sink on VCLK. In regulation the
replica carries 4 uA or more and the sink is off. When VCLK stands above its
set point with no load, VX rises, the replica turns off and the sink draws up
to 200 uA, which lets VCLK follow VBUS down at disable.

The bias is a 630 kOhm rhigh resistor of narrower units from the switched
VDD into an NMOS diode, about 1.4 uA at tt. With 6 uA of load at VBUS = 3.0 V
the cell draws 30.3 uA from VDD at tt, of which 6 uA is the load and 10.1 uA
the feedback string (an operating point of the extracted cell, outside the
bench).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W / L (um), fingers
     - Role
   * - MIN1, MIN2
     - NMOS
     - 8 / 2, 2 each, ABBA
     - error amplifier's input pair, T and F
   * - MP1, MP2, MP1M, MP2M, MP2X
     - PMOS
     - 4 / 4
     - diode loads and their mirrors to VG and VX
   * - MN3, MN3M, MN3X
     - NMOS
     - 1 / 8
     - mirror to the pull-down side of VG and VX
   * - MBIAS, MTAIL, MNB2
     - NMOS
     - 2 / 4; 2 / 4, 2 fingers; 2 / 4
     - bias diode, tail at twice the bias, bias for the sink's references
   * - MPASS
     - PMOS
     - 2.5 / 0.13, 24 fingers
     - pass device from VDD
   * - MREP, MCAP, MPBD, MREF
     - PMOS
     - 2.5 / 0.13, 4 fingers; 4 / 4, 6 fingers; 4 / 4; 3.2 / 4
     - replica of the pass device, its cap, the PMOS bias and the reference
   * - MD1, MD1M, MD2, MSINK
     - NMOS
     - 1 / 2; 1 / 2; 0.3 / 0.75; 10 / 0.5, 4 fingers
     - replica current mirrored against the reference, and the sink at 200 times MD2
   * - MENP, MENN, MLEG, MBSW, MGOFF, MPBOFF, MBOFF, MSOFF, MVOFF
     - both
     - 0.5 to 2 / 0.13
     - enable inverter, VDD leg and bias switches, off states
   * - RNET, RLEG, RBIAS
     - rhigh
     - 1.2 / 40, 132 and 88 units; 0.6 / 40, 6 units
     - network from VBUS with S and T, VDD leg, bias resistor
   * - RFB, RZERO, RLEAD
     - rppd
     - 2 / 75.6, 11 units; 0.5 / 20, 2 and 28 units
     - feedback string, zero resistor, VX to VG
   * - CBUS, CVDD, CS, CST, CTV, CC
     - cap_cmim
     - 1.25, 1, 1.25, 3 and 0.8 pF; 6 units of 5.67 pF
     - network divider and compensation

Layout
------

The device rows and the resistor strings stand in a column inside one guard
ring, p+ to VSS and n-well to VDD, with a channel of Metal4 straps on the right,
one a net, as the comparator and the ring oscillator are drawn. The MIM
capacitors stand over the rows and over the guard ring's left side, each plate
wired to its strap on Metal5 or TopMetal1. The cell is 154.5 um by 561.9 um,
86,833 um2, and the network's strings take the largest share of the column.
The compensation capacitor takes about 22,600 um2. At 37.5 pF it took the library's MIM over the kit's
recommended 174,800 um2 a chip (MIM.gR), so it was cut to 34 pF. It passes DRC, LVS, PEX, LEF
and rebuilt, and the layout query finds its guard ring and the substrate rings
of its strings.

The plan puts the 50 pF output capacitor over the regulator, which its own MIM
capacitors rule out. The block's floorplan has to place the regulator's MIM
capacitors, or the output capacitor, elsewhere.

Bench
-----

The bench ``vclk`` runs on the extracted cell at tt, slow and fast. A dc sweep
of VBUS from 1.2 V to 3.6 V at 1 mA, 0.72 mA and 6 uA stands for the slow sweep
with the drivers' mean current at 25 MHz, 18 MHz and 0.15 MHz (four pulses of
10 pC a clock period). A transient with the 25 MHz pulses at VBUS = 3.0 V checks
that their period mean matches the sweep, which it does within 0.5 mV
(``pulse_shift_mv``). The fall takes VBUS from 3.0 V to 1.2 V in 1.4 us with no
load. The droop is the step of VCLK for one 32 pC edge at VBUS = 1.2 V. The
loop gain comes from two ac runs at VBUS = 3.0 V, with the loop closed and with
1 F from VG and VX to VDD, by Blackman's formula, T = Z_open / Z_closed - 1.
``benches/vclk.py`` reads the tables. The bench ``vclk_set`` is the set point's
operating point at VBUS = 3.0 V and 1 mA, run over 40 mismatch samples.

Figures
-------

These are from ``signoff sim signoff/pumped_rail.toml vclk`` and ``vclk_set``
on the tree of this document's commit, which CI's sign-off runs again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - track_mv
     - 3.1
     - 3.5
     - 3.0
     - at most 10
   * - of which at 25 / 18 / 0.15 MHz
     - 0.8 / 1.2 / 3.1
     - 1.3 / 0.6 / 3.5
     - 1.3 / 1.5 / 3.0
     -
   * - dropout_v
     - 3.33
     - 3.23
     - 3.38
     - at least 3.0
   * - fall_mv
     - 47.5
     - 53.7
     - 51.5
     - at most 30, missed
   * - droop_mv, 32 pC at VBUS = 1.2 V
     - 103
     - 109
     - 97
     -
   * - phase_margin_deg, 6 uA and 1 mA
     - 55 and 134
     - 60 and 114
     - 58 and 89
     - at least 45
   * - vbus_ua, VBUS = 3.6 V
     - 0.56
     - 0.56
     - 0.64
     - at most 1
   * - VDD and VBUS current with EN low, VBUS = 3.0 V
     - 7 nA, 467 nA
     - 85 nA, 470 nA
     - 2 nA, 535 nA
     -

Over 40 samples at tt the set-point error at VBUS = 3.0 V spans -4.24 mV to
3.87 mV with a sigma of 1.86 mV, so the row set_error_mv reads 5.65 mV against
10 at 3 sigma about the mean.

With EN low the network's VBUS leg still draws VBUS / 6.4 MOhm, as the rail's
resistor string does, since a switch in it would see VBUS.

Set-point error
---------------

The amplifier compares T with F, so its input offset reaches the set point
multiplied by 1 / 0.75, and the network and the feedback string add their
ratio errors. The first cell, with rhigh units of 0.6 um by 40 um, rppd units
of 0.5 um by 18.9 um, a pair of 4 / 2 and loads of 2 / 4, read 11.7 mV in
CI's sign-off of commit 615d154, a sigma of 3.86 mV. We then ran the set-point
bench on the schematic over 60 seeds with the kit's mismatch left on in one
group of devices at a time (mm_ok = 0 on the others). These runs were made by
hand and are not part of the repository.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma, first cell (mV)
     - Sigma, this cell (mV)
   * - RNET, the network's tapped string
     - 2.19
     - 0.93
   * - RLEG
     - 0.08
     - 0.04
   * - RFB
     - 1.27
     - 0.25
   * - MIN1, MIN2
     - 1.51
     - 1.07
   * - MP1, MP1M
     - 0.54
     - 0.41
   * - MP2, MP2M, MP2X
     - 0.46
     - 0.36
   * - MN3, MN3M, MN3X
     - 0.91
     - 0.72
   * - all devices
     - 3.00
     - 1.76

The kit's rhigh mismatch is 5% for a square micrometre against 1.5% for
rppd, so the rhigh network needed four times the area of a unit, while the
rppd feedback string took sixteen times at no cost in loop behaviour. A
larger pair alone raised the tracking error at the slow corner to 18 mV, since
at VBUS = 3.0 V and 125 C the pair's drains sat only 60 mV above the tail.
Loads of 4 / 4 lower the diodes' source-gate voltage, which brought that error
to 3.8 mV and lets the pair be 8 / 2. The cell as drawn reads a sigma of
1.96 mV on the schematic and 1.86 mV after extraction over sign-off's 40
samples.

Hand checks
-----------

``tests/test_vclk_hand.py`` works out the set point from the resistors of the
extracted netlist by nodal analysis (``rims/checks/vclk_hand.py``) and compares
it with ngspice at tt. It reads 1.0828 V against 1.0852 V simulated at 6 uA.
The same check gives the capacitive ratio of S as 0.297 from the MIM and
wiring capacitors, against the quarter that the network's ratio asks for.
CBUS stands 25% above that ratio to make up for the capacitance of the kit's
resistor models, which the extracted netlist does not hold.
The droop agrees with the edge's charge over the capacitance on VCLK, which an
ac run at the same level gives, within 2%, 103 mV against 102 mV at 1.2 V. That
capacitance is 314 pF at 1.2 V and 334 pF at 3.0 V, 77% and 81% of the 410 pF
of gate oxide, since inversion-layer and depletion capacitance stand in series
with a 2.2 nm oxide. So 32 pC droops VCLK by about 100 mV where the plan
expected 80 mV, which lowers the stress.

Open items
----------

The fall misses its 30 mV row at every corner. In the run VCLK follows at first
and then the sink's loop cycles with a period of about 400 ns, the sink going
fully on and off while VX swings by 0.3 V. The sink's gain is its full current
over nUt, since the replica works in weak inversion where it turns off. Three
sinks were tried on the schematic before this one. A follower from VG left VCLK
310 mV behind, since VG moves only as fast as the 15 pF then on it charges. A
follower from a lead copy of VG reached 50 mV to 90 mV. The replica gave 29 mV
to 46 mV on the schematic and 37 mV to 60 mV after extraction. The cell
as now drawn, with its larger network and CBUS at 1.25 times the ratio, gives
28 mV to 36 mV on the schematic and 48 mV to 54 mV after extraction, where the
error swings by about 50 mV either way while the sink cycles. Degenerating the
replica with 100 kOhm brought the fall to 30 mV at tt and 46 mV slow, but the
sink then stayed on at light load and the loop had no phase margin there, so
it was not kept.

The plan gives the regulator 20 uA of its own at full load, so that it shuts
its pass device within 20 ns when a burst of clock edges ends, and limits the
overshoot to 15 mV (Pumped rail architecture, section Budgets). The cell draws
24 uA of its own, and the bench has no figure for that overshoot yet. The
sequence bench, which takes the overshoot into its stress figure, will show
it.

The phase margin row is taken at VBUS = 3.0 V. At VBUS = 1.2 V to 2.0 V and
1 mA the pass device is saturated and its transconductance highest, and on the
cell as drawn the margin there falls well short of 45 degrees at tt, slow and
fast. No bench of the project measures it there. The sequence bench, which runs
VBUS up through that range at full load, will show how VCLK rings there.
