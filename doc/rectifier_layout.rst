Rectifier layout
================

The tiler ``layout/tile.tcl`` is a Magic script that builds the top cell of a configuration from
its size table (``build/CONFIG/sizes.tcl``) and the leaf table (``layout/leaf/leaves.tcl``). It
places the leaf fingers in arrays, closes a guard ring of the right tap type around each array,
draws the straps, feeds and buses, joins the cross-coupled gates and labels the four pins on
Metal3. make runs it with the size table in ``SIZES`` and writes ``build/gds/CELL.gds`` and the
Magic hierarchy under ``build/CONFIG/mag``. The netlist ``build/CONFIG/CELL.spice`` is written
by ``engine/netlist.tcl`` from the same size table alone, apart from the layout.

Floorplan
---------

The block is two columns. The left column holds MP1 above MN1 and the right column MP2 above
MN2, each array centred in its column. Four Metal3 buses run across the block between and
around the arrays.

.. list-table::
   :header-rows: 1

   * - band, bottom to top
     - contents
   * - VSS bus
     - Metal3, doubled on Metal4 and Metal5, over the bottom sides of the NMOS rings
   * - NMOS arrays
     - MN1 (drain RFP, gate RFN) left, MN2 (drain RFN, gate RFP) right, each in a p+ ring
   * - RF buses
     - RFP bus under MP1, RFN bus under MP2, Metal3
   * - PMOS arrays
     - MP1 (source RFP) left, MP2 (source RFN) right, each in an n+ ring in its own n-well
   * - VOUT bus
     - Metal3, doubled on Metal4 and Metal5, over the top sides of the PMOS rings

Every array has its drain feed leaving upwards and its source feed leaving downwards, so the
four nets of the bridge meet their arrays without a crossing. The pins are 1 um squares of
Metal3 at the centre of each bus.

.. list-table::
   :header-rows: 1

   * - pin
     - place
   * - RFP
     - centre of the left RF bus
   * - RFN
     - centre of the right RF bus
   * - VOUT
     - middle of the VOUT bus
   * - VSS
     - middle of the VSS bus

Arrays
------

Finger i of a row sits at i times the leaf pitch, and every odd finger is mirrored about its
drain column, so a row of F fingers has F + 1 contact columns, sources on the even ones. PMOS
rows abut, so that their wells merge. NMOS rows keep 0.80 um between them. Rows are stacked
upwards, and every array of the bridge is one transistor.

Horizontal Metal2 stripes cross each row and alternate between source and drain. Via1 joins
each contact column to the stripes of its own net. In a PMOS row the outer stripes are drain
stripes that also cover the gate bar and the well tie bar, which are at VOUT, and take a via1
at every drain column. The number and width of the stripes are fields of the size table, and
the tiler refuses a table whose stripes leave less than 0.30 um between them.

Two vertical Metal3 feeds sit at the middle of the rows, the source feed left of the centre
line and the drain feed right of it, 0.30 um apart. Via2 joins each feed to every stripe of its
net in every row. The feeds run out through the ring to the middle of the bus of their net.
Feeding at the middle halves the length of stripe that the current of each finger crosses.

The NMOS gate bars are carried on Metal2 along each row. At the outer end of the row, MN1 on
the left and MN2 on the right, they are joined, taken out of the ring on Metal2 and raised to a
Metal4 strap. The strap of MN1 rises at the left of the block and crosses to the RFN bus 1 um
above the middle of the RF band. The strap of MN2 rises at the right and crosses to the RFP bus
1 um below it. The two straps never cross each other, and Metal4 is used nowhere else in that
band.

Guard rings
-----------

Each array sits in a closed ring of straight pieces and corners from the leaf cells, p+ around
NMOS and n+ in its own n-well around PMOS, at the clearance of the test cells (1.44 um for a p+
ring, 1.84 um for an n+ ring) rounded up to whole 2.0 um pieces and centred. The NMOS rings are
tied to the VSS bus and the PMOS rings to the VOUT bus along one side each. The tie is a strip
of Metal1 joined to the ring's own Metal1 and run outwards past the tap, with via1, Metal2 and
via2 beside the tap contacts rather than on them.

Conduction path
---------------

The straps are sized by resistance. ``checks/path_resistance.tcl`` reads Magic's full R and
C netlist of the layout, as ``signoff extract -D reduced=`` writes it to
``build/full/CELL.spice``, and the schematic ``build/CONFIG/CELL.spice``. Every terminal of
every finger, gate and bulk included, must reach its port through the wiring. The fingers are
grouped into MP1, MP2, MN1 and MN2 as the schematic connects them, and each group must have
the schematic's finger count and summed width. The check solves the wiring network for the
resistance between the port and the shorted drain, source, gate and bulk terminals of each
transistor and prints all four. The two conduction paths are the sums over the drain and
source terminals that carry current in each half period, and ``make path-resistance`` fails
where the worse path exceeds the budget in the Makefile, 2 ohm. The gate and bulk figures are
printed only.

Guard rings
-----------

``make check`` runs ``checks/guard_ring.tcl`` on every test cell and rectifier with its
schematic. Magic flattens the layout into ``build/check``, and a log line in which Magic reports
a cell that it could not read fails the check. The check floods the space outside each tap ring
on a grid compressed to the rectangles' edges, and every hv transistor must lie inside a closed
ring of its own tap type, p+ around NMOS and n+ around PMOS. It counts the transistors of each
kind as connected regions of gate rectangles and holds each count to the fingers of that model
in the schematic, 200 PMOS and 50 NMOS for implant-6m78. The check prints the time of the
flattening and of the check for every layout. On implant-6m78 they were 0.25 to 0.26 s and 0.19
to 0.22 s in three runs of ``tclsh checks/guard_ring.tcl
build/implant-6m78/mag/rectifier_implant_6m78.mag build/implant-6m78/rectifier_implant_6m78.spice``
at commit 9a97014 with the tree built.

The planted fault ``tests/faults/guard_ring_gap.patch`` makes the tiler leave out the second
straight piece on the left side of the ring around MN1. The faults check of
``signoff/implant-6m78.toml`` rebuilds the layout under it and requires ``make check`` to fail.
The check then reports that 25 of 50 NMOS transistors lie in no closed p+ ring and names the
first three open diffusion rectangles.

Notes
-----

Magic reports "parent and child disagree on CIF" for the ThickGateOx layer where ring pieces
overlap, when it writes the GDS of the rectifier and of the leaf test cells alike. The layer is
written from the flattened interaction, and the kit's KLayout deck finds no violation in either.

Results
-------

In the CI run of commit 50a9b3c described in ``doc/budget.rst``, ``signoff run
signoff/implant-6m78.toml`` found rectifier_implant_6m78 clean in the kit's DRC deck and
matching its schematic in LVS, with an area of 6287.9 um2. The planted fault
``tests/faults/open_gate_strap.patch``, which leaves out the via that lands the gate strap of
MN1 on the RFN bus, was caught by LVS. ``make path-resistance`` in the same run gave 1.408162
ohm for the path while RFP is high and 1.475979 ohm while RFN is high.
