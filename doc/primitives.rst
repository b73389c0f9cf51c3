Primitive cells
===============

The primitive cells are the parts that the block is built from: the two
charge-transfer switches, the pump capacitor, the guard ring, the shielded
clock route, the matched pair, the current mirror and the resistor string.
Each is a class in ``rims/cells/`` with a frozen parameter dataclass, and each
writes a SPICE subcircuit, a GDS, a LEF abstract and an xschem symbol. The
default sizes of the switches and the capacitor are those of the charge pump,
and the switch bench holds them to the pump's target (doc/charge_pump.rst). The defaults of the pair and the mirror are
sized for the mismatch limits below.

Device parameters
-----------------

Every device of a cell is described by one of the dataclasses of
``rims/params.py``. Lengths are in micrometres and must lie on the 5 nm grid.
A value outside its range, of the wrong type or off the grid, and a model name
that the kit does not have, raise ``ParameterError`` when the dataclass is
built.

.. list-table::
   :header-rows: 1

   * - Dataclass
     - Models
     - Parameter
     - Range
   * - ``Mosfet``
     - sg13_lv_nmos, sg13_lv_pmos
     - width per finger, length, fingers
     - 0.15 to 10 um, 0.13 to 10 um, 1 to 100
   * - ``Capacitor``
     - cap_cmim
     - width, length
     - 1.14 to 1000 um each, at most 8 pF per device
   * - ``Resistor``
     - rppd, rhigh
     - width, length
     - width 0.5 to 1000 um, length 0.5 um (rppd) or 0.96 um (rhigh) to
       1000 um

cts_nmos
--------

An sg13_lv_nmos sits in a p-well of its own over nBuLay, inside the kit's
isolbox n-well ring. A p+ tie along the bottom of the well is the bulk pin B.
The fingers are wired with sources to a Metal1 bar below the device, gates to a
contacted poly bar above it and drains on Metal2 to a bar above that. The
isolbox draws a Recog.diode marker that no schematic device stands for, and we
remove it. The cell tells the layout query that M1 sits in an isolated well,
with the p-well tap on B and the ring on NW.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - D
     - Metal2
     - drain
   * - G
     - Metal1
     - gate
   * - S
     - Metal1
     - source
   * - B
     - Metal1
     - p-well, the switch's bulk
   * - NW
     - Metal1
     - n-well ring and nBuLay, tied to B's node or higher

The default switch is 4 fingers of 5 um at 0.13 um. The cell is 6.04 um by
11.44 um.

cts_pmos
--------

An sg13_lv_pmos (M1) between A and B shares its n-well with two small PMOS
devices. MA connects the well to A and has its gate on B, and MB connects the
well to B with its gate on A, so the well follows the higher of A and B. The
two body switches share one active area, with the well's strip in the middle,
and an n+ tie beside them brings the well to metal.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - A
     - Metal1
     - channel terminal (M1's source strips)
   * - B
     - Metal2
     - channel terminal (M1's drain strips)
   * - G
     - Metal1
     - gate of M1
   * - NW
     - Metal1
     - the switched well, for probing; left open in use

The default switch is 8 fingers of 5 um at 0.13 um, and each body switch is
one finger of 1 um at 0.13 um. The cell is 9.56 um by 7.36 um.

pump_capacitor
--------------

Four cap_cmim units of 70.71 um square, 7.51 pF each and 30.04 pF in all, sit
on a 74 um pitch. One Metal5 sheet joins the bottom plates, and TopMetal1
straps across the gaps join the top plates. In the extraction of
``signoff run`` (its pex check) the top plates have 21 fF to the substrate and
the bottom plates 168 fF, so the pump node goes on TOP and the clock driver on
BOT. The cell is 145.9 um square. The unit, the number of columns and the number of
rows are parameters.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - TOP
     - TopMetal1
     - top plates, the pump node
   * - BOT
     - Metal5
     - bottom plates, the clock driver

guard_ring
----------

A p+ substrate ring to VSS lies around an empty inner box, and an n-well ring
to VDD lies around that. The inner box, both ring widths and the spacing
between the rings are parameters. The defaults are a 10 um square box, a
0.6 um p+ ring, a 1.2 um n-well ring and 0.6 um between them, which make a
cell 14.32 um square.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - VDD
     - Metal1
     - n-well ring
   * - VSS
     - Metal1
     - p+ ring

The ring holds no device, so signoff's LVS refuses it. Its LVS item stays open
with a 'tool:' reason, and tests/test_extracted.py checks instead that the
extracted netlist has the two rings as separate nets.

resistor_string
---------------

The rail is divided by one rppd string that the regulation loop and the supply
monitor share. Its tap ratios are made of equal unit segments, so they depend
on matching and not on the sheet resistance. Each tap lies on a segment
boundary within 0.5% of the ratio asked, and the parameters refuse ratios that
no boundary meets. The segments are strips in rows, joined on Metal1 so that
the string runs back and forth from VSS in the lower left to TOP. Each row has
a dummy strip at both ends with its ends on VSS, and a ring of ptap1 ties on
VSS closes around the array. Tap wires leave the array on Metal2, so routing
over the cell uses Metal3 or higher.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - TOP
     - Metal2
     - top of the string, VBUS
   * - TAP1 to TAPn
     - Metal2
     - taps, TAP1 at the highest ratio
   * - BOTTOM
     - Metal2
     - bottom of the string, only with a free bottom
   * - VSS
     - Metal1
     - bottom of the string unless it is free, segment bulk and substrate ring

The default taps are 0.300 (session end), 0.200 (regulation), 0.107 (session
valid) and 0.056 (bus valid), on 375 units of 1 um by 10 um in five rows. The
0.200 and 0.056 taps are exact and the others lie within 0.45%. Fewer units
would meet the 0.5% rounding limit, the fewest being 214, but they would put
the regulation tap 0.47% high, 14 mV at a VBUS of 3.0 V, against the 9 mV that
the regulation budget gives the divider. Each unit is 2654 ohm in the kit's
model, 995 kOhm in all, and the cell is 109.01 um by 63.06 um.

A string without taps is a plain resistor from TOP to VSS. With
``bottom="BOTTOM"`` the string's lower end leaves on a pin of its own, BOTTOM
on Metal2, in place of VSS, so that the string can join two signal nets. The
dummies and the substrate ring stay on VSS. The ring oscillator draws its bias
resistor of 144 units of 0.5 um by 10 um this way, and the clock rail regulator
its VDD leg, bias, zero and lead resistors.

The segments may be rppd or rhigh. The clock rail regulator's set-point
network is rhigh, whose sheet resistance of about 1360 ohm a square keeps a
network of several MOhm small, while its mismatch of 5% for a square
micrometre, against 1.5% for rppd, calls for units of larger area (Clock rail
regulator, section Set-point error).

Signoff's LVS merges the segments between taps and drops the dummies, so it
compares the places of the taps and not each segment, and a missing dummy
would pass it. tests/test_resistor_string.py runs the netlist in ngspice at
the typical corner with 3.0 V on TOP and holds each tap to its ratio and the
current to the hand value. The speed-up capacitor across the upper part of the
string belongs to the monitor and is not in this cell.

clock_route
-----------

The four clock lines from the drivers to the pump capacitors are shielded
routes, and this cell is one straight piece of such a route. A clock wire on
CK runs between two VSS shield wires on the same metal, over a VSS plane on
the metal below. The plane reaches 0.1 um past both shields, and a row of
vias at a 1 um pitch ties each shield to it. The route runs on Metal2, Metal3,
Metal4 or Metal5. Its length, the clock wire's width, the shield width and the
spacing between the clock and each shield are parameters. The defaults are
100 um of Metal3, a 1 um clock wire, 0.4 um shields and 0.24 um of spacing,
which make a cell 100 um by 2.48 um.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - CK
     - route layer
     - clock wire, labelled at both ends
   * - VSS
     - route layer
     - lower shield at the start of the route, joined to the upper shield
       through the plane

The spacing must meet the kit's rule Mn.e, which asks for 0.24 um beside a
wire wider than 0.39 um over a run of more than 1 um, and 0.21 um otherwise.
The parameters refuse a smaller spacing even where the kit's KLayout deck
would pass it, because the deck misses Mn.e when both facing wires are wide.

The route holds no device, so signoff's LVS refuses it. Its LVS item stays
open with a 'tool:' reason. tests/test_clock_route.py checks instead that the
extracted netlist has CK and VSS as separate nets, and that the capacitance
between them lies within a factor of 2 of an estimate from the kit's Magic
capacitance tables. For the default route the estimate is 45.4 fF, and the
extraction of ``signoff extract`` gives 46.4 fF.

matched_pair
------------

Two equal devices with a common source share one row of fingers. Each device
is split into couples, two fingers about a shared drain, and the couples are
placed symmetrically about the middle of the row, so that both devices have
the same centroid (ABBA for the default). A dummy finger at each end has its
gate on B and both diffusions on S. Every diffusion strip drops on Metal2 to a
Metal3 bar of its net below the row, every gate rises to a Metal3 bar of its
net above it, and the dummy gates run up on Metal1 to the substrate tie (or the
n-well tie of a PMOS pair) across the top.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - D1, D2
     - Metal3
     - drains of the first and second device
   * - G1, G2
     - Metal3
     - gates
   * - S
     - Metal3
     - common source, and both diffusions of each dummy
   * - B
     - Metal1
     - bulk tie, and the dummy gates

The device is a parameter, sg13_lv_nmos or sg13_lv_pmos, with at least 0.5 um
per finger and a multiple of four fingers. The default is 4 fingers of 4 um at
2 um, and the cell is 24.82 um by 10.41 um.

current_mirror
--------------

A diode-connected reference (drain and gate on IN) and an output of ratio
times its fingers (drain OUT, gate IN) are drawn in the same way as the matched
pair. The couples of both devices alternate from the middle of the row, and an
odd couple takes the middle place. IN has a bar on both sides of the row,
joined at the left end.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - IN
     - Metal3
     - reference drain and both gates
   * - OUT
     - Metal3
     - output drain
   * - S
     - Metal3
     - common source, and both diffusions of each dummy
   * - B
     - Metal1
     - bulk tie, and the dummy gates

The reference has an even number of fingers, the ratio is a whole number from
1 to 16, and the output holds at most 100 fingers. A reference and an output
that both have an odd number of couples have no common centroid and are
refused. The default is a reference of 4 fingers of 2 um at 10 um and a ratio
of 1, and the cell is 105.39 um by 7.61 um.

Mismatch of the pair and the mirror
-----------------------------------

The matched pair and the current mirror have a project row each in
signoff/pumped_rail.toml, judged on the extracted layouts with 40 mismatch
samples at the typical corner. The kit draws the same mismatch coefficients
in every process section, so the other corners would add nothing. For each
sg13_lv_nmos instance the kit draws a threshold shift of 3.9 mV um and a
mobility factor of 0.5% um over the square root of the gate area, and width and
length errors of 4 nm and 2 nm. Pelgrom's A_VT of a pair is therefore
5.5 mV um.

benches/pair_offset.sp holds G1 at the comparator's 0.6 V common mode, draws
10 uA a device from a 20 uA tail and holds both drains at VDD / 2. It sweeps G2
and prints offset_mv, V(G2) less V(G1) where the drain currents are equal.
benches/mirror_ratio.sp forces 10 uA into IN, holds OUT at V(IN) and prints
ratio_error_pct. Both also print gm over Id for the hand estimate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit, 3 sigma about the mean
     - Extracted, mean less and plus 3 sigma
     - Sigma, extracted and schematic
     - Hand sigma
   * - pair_offset
     - 6 mV
     - -3.35 to 3.23 mV
     - 1.10 mV and 0.74 mV
     - 0.98 mV
   * - mirror_ratio_error
     - 2%
     - -1.52 to 1.44%
     - 0.49% and 0.37%
     - 0.46%

The limits column and the extracted spread come from ``signoff run
signoff/pumped_rail.toml``, and the sigmas from ``signoff sim`` of each bench
with 40 samples, with and without ``--schematic``. The first defaults, four
fingers of 2 um at 1 um for both cells, gave 7.25 mV and 12.2% on the
extracted layouts and were lengthened. tests/test_mismatch.py runs both
benches on the schematic and holds each sigma between 0.6 and 1.4 times the
hand estimate from Pelgrom's law. The 40 fixed seeds draw about 0.75 of the
hand sigma on the schematic and about 1.1 on the extracted netlists, whose
fingers are separate devices, and 400 samples come within 2% of it. The mean
is not checked, so a systematic offset of the layout would go unnoticed.

Other sizes
-----------

``rims/sizes.py`` lists more sizes of these cells: a one-finger switch at the
narrowest routed width, long channels, twenty fingers, odd finger counts, a
row of small capacitors, the smallest and a wide guard ring, a PMOS pair of
short fingers, a pair of long fingers, a PMOS mirror of ratio 4, a wide mirror
of ratio 2, a Metal2 clock route over a Metal1 plane, resistor strings of
three and of eight taps and one without taps, and a ring oscillator of five
stages with other inverter sizes. tests/test_sizes.py builds them and puts them through
signoff's DRC, and through its LVS where the cell holds a device.

Layout query
------------

``python3 -m rims.checks.layout_query build/gds/NAME.gds`` finds in a built
layout each guard ring, clock shield and isolated well that the cell expects,
and fails when one is missing. A cell states what it expects through
``expect_guard_ring``, ``expect_clock_shield`` and ``expect_isolated_well``
while it draws, and the GDS writer puts these in
NAME.json beside the GDS. A cell says so apart from drawing the ring, the
shield or the well, so that a lost one is still expected. Nets are built by KLayout's
LayoutToNetlist from the taps, contacts, metals and vias of the flattened top
cell, and are named by the labels on the metal text and pin layers.

.. list-table::
   :header-rows: 1

   * - Item
     - Found when
   * - guard ring, kind p
     - merged p taps (Activ in pSD, outside NWell) have a hole that holds the
       box, and their net carries the expected label
   * - guard ring, kind n
     - as kind p with n taps (Activ in NWell, not pSD), and an NWell ring closes
       around the box
   * - clock shield
     - on each long side of the clock wire, shield-net metal within twice the
       layer's minimum spacing covers 90% of its length, and shield-net metal on
       the layer below covers 90% of the clock wire's area
   * - isolated well
     - every NMOS gate (GatPoly over Activ, outside NWell and pSD) in the
       device's box lies in the hole of one closed NWell ring, nBuLay covers
       that whole hole, and the ring's n taps and the p-well's p taps are on
       the two named nets, which differ

The query prints one line per item and exits 0 only when every item is found.
It exits 1 when an item is missing. It exits 2 when the layout or the JSON is
missing or garbled, when the JSON names another cell or a net that has no
label, and when both lists are empty, since nothing to check is no pass.
``make query`` runs it on every cell that expects something, as part of
``make check``.

Two planted faults hold the query to its task. The sign-off's faults check
applies each patch to a copy, rebuilds the cell and runs the query, which must
report the item missing.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Query reports
   * - tests/faults/guard_ring_deleted.patch
     - the guard ring's p+ ring is not drawn
     - guard ring p+ ring: MISSING
   * - tests/faults/isolation_deleted.patch
     - the cts_nmos isolbox is not placed, and the NW pin stays on a stray
       piece of Metal1
     - isolated well of M1: MISSING

On a patched copy the second fault passes DRC, LVS and the extracted-net test of
tests/test_extracted.py, because the bulk B stays a net of its own after
extraction and NW has no device in the schematic. Only the query sees it.

The query judges the clock's two long sides only. The ends of the wire and any
jog are not judged, and nothing checks for other metal between a clock and its
shield.
