Primitive cells
===============

The first four cells of the library are the parts that the pump core is built
from: the two charge-transfer switches, the pump capacitor and the guard ring.
Each is a class in ``rims/cells/`` with a frozen parameter dataclass, and each
writes a SPICE subcircuit, a GDS, a LEF abstract and an xschem symbol. The
default sizes below are placeholders until the pump's open-loop bench sets
them.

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
remove it.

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

Other sizes
-----------

``rims/sizes.py`` lists nine more sizes of these cells: a one-finger switch at
the narrowest routed width, long channels, twenty fingers, odd finger counts, a
row of small capacitors and the smallest and a wide guard ring.
tests/test_sizes.py builds them and puts them through signoff's DRC, and
through its LVS where the cell holds a device.
