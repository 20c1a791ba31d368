Rectifier layout
================

The tiler ``layout/tile.tcl`` holds the Magic procedures that draw the top cell of a
configuration: the leaf fingers in arrays, a closed guard ring of the right tap type around each
array, the straps, feeds and buses, the cross-coupled gates, the limiters beside the bridge and
the four pins on Metal3. What they draw is a plan that ``engine/floorplan.tcl`` computes apart
from Magic from the size table (``build/CONFIG/sizes.tcl``) and the leaf table
(``layout/leaf/leaves.tcl``). ``bin/rectgen size`` writes the plan into the Magic script
``build/CONFIG/CELL.layout.tcl``, and make runs that script from the project's root, which
writes ``build/gds/CELL.gds`` and the Magic hierarchy under ``build/CONFIG/mag``. The netlist
``build/CONFIG/CELL.spice`` is written by ``engine/netlist.tcl`` from the same size table alone,
apart from the layout. The tiler still runs alone with a size table in ``SIZES``, as the tests
do.

Floorplan
---------

The bridge is two columns. The left column holds MP1 above MN1 and the right column MP2 above
MN2, each array centred in its column. Four Metal3 buses run across the bridge between and
around the arrays. Where the size table holds limiters, the one on RFP stands left of the
bridge and those on RFN and VOUT right of it (Limiters below).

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

Limiters
--------

Each limiter of the size table is drawn as a block of its own. ``floorplan::limiterBlock`` plans
a block in its own coordinates from the leaf table and the limiter's counts of stack devices,
segments and shunt fingers, and ``floorplan::placeLimiters`` sets the three blocks beside the
bridge. The limiter's circuit and its sizes are described in ``doc/limiters.rst``, its leaves in
``doc/leaf_cells.rst``.

.. list-table::
   :header-rows: 1

   * - part of a block
     - drawing
   * - VSS rail
     - Metal3 4.0 um wide along the bottom of the block
   * - shunt
     - PMOS finger leaves at the lower left, in the fewest rows of at most 16 um, inside an n+
       ring of ring leaves whose bottom side lies under the top 1 um of the VSS rail. Each row
       has four Metal2 stripes of 2.4 um. Two Metal3 feeds take the sources up to the HIGH rail
       and the drains down to the VSS rail, and the ring is tied to the source feed. The gate
       bars are carried on Metal2, with a via1 at every column, and joined right of the rows.
   * - sense leaf
     - mirrored, right of the shunt, its ring tied to the VSS rail
   * - resistor leaves
     - side by side at their pitch above the shunt, joined in Metal1 alternately at their
       bottom and top heads, the first rising on Metal2 to the HIGH rail
   * - stack leaves
     - right of the resistors, one under another at the height of the leaf plus 1.8 um, the
       first source rising on Metal2 to the HIGH rail and each drain joined on Metal2 to the
       source of the next
   * - Metal2 tracks
     - two tracks 0.5 um wide above the shunt ring. The lower joins the end of the resistors,
       the shunt gate bars and the sense drain, and the upper joins the last stack drain and the
       sense gate.
   * - HIGH rail
     - Metal3 4.0 um wide along the top, above the resistors and the stack

The sense leaf is mirrored so that the two tracks never cross. The 1.8 um between two stack
leaves keeps a p-well between their n-wells (rule NW.b1), which sit at the sources of different
devices. A row of shunt fingers that leaves less than 0.5 um for each of its two feeds is
refused with the limiter's name.

The tiler labels the inner nets of each block on Metal2 with the limiter's prefix, ``l`` and its
name. The labels make them nets of the top cell, so that the benches can probe them in the
extracted netlist. The nodes between resistor segments carry none.

.. list-table::
   :header-rows: 1

   * - label
     - Metal2 shape
   * - ldc_gate, lrfp_gate, lrfn_gate
     - upper track
   * - ldc_shunt, lrfp_shunt, lrfn_shunt
     - lower track
   * - ldc_stackK, lrfp_stackK, lrfn_stackK
     - link from the drain of stack device K to the source of device K + 1, where there are two
       or more

The blocks stand 2.0 um from the bridge, from each other and from their lanes, and each lane
and strap is Metal3 4.0 um wide.

.. list-table::
   :header-rows: 1

   * - limiter
     - place
     - HIGH
     - VSS
   * - rfp
     - left of the bridge, on the bottom edge
     - a lane up the left side of the bridge, from the block's HIGH rail to the RFP bus
     - the block's VSS rail, carried along the bottom to the VSS bus
   * - rfn
     - right of the bridge beyond its lane, on the bottom edge
     - a lane up the right side of the bridge, from the block's HIGH rail to the RFN bus
     - a strap along the bottom edge to the VSS bus
   * - dc
     - right of the bridge beyond the rfn lane, its top level with the top of the VOUT bus
     - its HIGH rail carried to the VOUT bus
     - a lane down the outer edge to the strap along the bottom

The bridge stays where the table without limiters puts it. The floorplan refuses a limiter
other than dc, rfp and rfn, a limiter whose high side is not its port, buses narrower than the
4.0 um rails, a lane that would meet the VSS or VOUT rail, and a VOUT bus too low for the dc
block to stand 2.0 um above the rfn block.

The engine's script ``build/implant-6m78/rectifier_implant_6m78.layout.tcl``, which
``engine/floorplan.tcl`` writes again unchanged from the size table on the tree of commit
d01b020, holds three blocks of 33.12 by 54.92 um. The rfp block spans x from -38.24 to -5.12 um,
the rfn block x from 107.32 to 140.44 um at the bottom and the dc block the same x at y from
121.28 to 176.2 um. The lane that takes the dc block's VSS down runs at x from 142.44 to 146.44
um, and the cell's box is -38.24, 0 to 146.44, 176.2 um.

Run with ``LIMITER``, ``PREFIX`` and ``CELL`` in place of ``SIZES``, the tiler draws one limiter
block alone, its rails the pins HIGH and VSS, through ``floorplan::limiterCell``. That is how
the test cell of the limiter is made (``doc/leaf_cells.rst``).

``tests/floorplan.test`` holds the placement on ``tests/cases/sizes/limiters.tcl``, the bridge
of implant-6m78 with a limiter of one stack device, 8 segments and 40 fingers on VOUT and one of
two stack devices, 8 segments and 40 fingers on each input. floorplan-5.1 to floorplan-5.4 hold
that the bridge does not move, that each block stands in its place, that the labels carry the
prefix, and that Magic draws the bounding box of the plan, 32540.616 um2. floorplan-5.5 to
floorplan-5.9 hold the refusals of a VOUT bus 0.01 um too low for the dc block, of buses of 3.99
um, of a small bridge whose rfn lane would meet the VOUT rail and of a limiter on RFN whose high
side is RFP, and that the VOUT bus 0.01 um higher and buses of 4.0 um are taken. floorplan-6.1
to floorplan-6.4 hold the rows of the shunt (1, 3, 2 and 4 rows for 20, 21, 40 and 80 fingers),
the refusal of a row of one finger, the shunt's gate bars and well ties on a block of one stack
device, 8 segments and 40 fingers, which measures 33.12 by 66.92 um, and three stack devices
5.69 um apart with each link labelled. tile-3.1 to tile-3.3 of ``tests/tile.test`` draw the test
limiter, extract every one of its devices on its nets with its model and size, and refuse a
shunt of one finger. In runs of ``tclsh tests/all.tcl -only`` on a copy of the tree of commit
d01b020, floorplan.test passed 27 of 27 and tile.test 9 of 9.

Conduction path
---------------

The straps are sized by resistance. ``checks/path_resistance.tcl`` reads Magic's full R and
C netlist of the layout, as ``signoff extract -D reduced=`` writes it to
``build/full/CELL.spice``, and the schematic ``build/CONFIG/CELL.spice``. Every terminal of
every finger, gate and bulk included, must reach its port through the wiring. The fingers are
grouped into MP1, MP2, MN1 and MN2 as the schematic connects them, and each group must have
the schematic's finger count and summed width. The limiter transistors, whose schematic
instances begin with ``XLDC_``, ``XLRFP_`` or ``XLRFN_``, carry none of that current. The check
lists them as not on a path and refuses one that is wired as a finger of the bridge. The check
solves the wiring network for the resistance between the port and the shorted drain, source,
gate and bulk terminals of each transistor and prints all four. The two conduction paths are
the sums over the drain and source terminals that carry current in each half period, and
``make path-resistance`` fails where the worse path exceeds the budget in the Makefile, 2 ohm.
The gate and bulk figures are printed only.

Straps
------

The geometry of the cell is computed apart from Magic. ``engine/floorplan.tcl`` turns a size
table and the leaf table into a plan, a dict that holds each array's geometry and origin, its
ring, feeds and tie, the buses and their Metal4 and Metal5 stacks, the gate straps, the limiter
blocks and their Metal3 lanes and straps, the pins and the bounding box, with the few drawing
rules the tiler needs. ``layout/tile.tcl`` only
draws a plan. Run with ``SIZES`` it plans that table itself, and ``floorplan::script`` writes a
Magic script that holds the plan as a dict literal and draws it through the tiler's procedures.
The script sources ``layout/tile.tcl`` by a path relative to the project's root, so Magic runs
it from there, as make does.

.. code-block:: sh

   tclsh engine/floorplan.tcl build/CONFIG/sizes.tcl build/CONFIG/CELL.layout.tcl
   GDS=build/gds/CELL.gds MAG=build/CONFIG/mag magic -dnull -noconsole -rcfile $MAGICRC \
       build/CONFIG/CELL.layout.tcl </dev/null

``floorplan::area`` gives the area of the bounding box, which is signoff's figure. For
implant-6m78 as the engine sizes it, limiters included, that is 184.68 by 176.2 um, or
32540.616 um2. The box takes in the n-well of the n+ rings and the gate strap pads, which lie
outside the buses where the NMOS column is the wider, and the limiter blocks with their lanes.

``engine/straps.tcl`` predicts the resistance from each drain and source terminal of each array
to its pin, from the drawn geometry of a plan. Every finger is taken to carry an equal share of
the current, and each part of the path is counted as the resistance that dissipates the same
power. The parts lie in series.

.. list-table::
   :header-rows: 1

   * - part
     - resistance
   * - diffusion contacts
     - one contact resistance for each cut, all the columns of the net in parallel
   * - via1
     - one via resistance for each cut, all the vias from the columns to the stripes of the
       net in parallel
   * - Metal2 stripes
     - each stripe fed at its feed, the part on either side drawing its current evenly, so a
       third of the end-to-end resistance of that part, all the stripes of the net in parallel
   * - via2
     - one via resistance for each cut, all the vias from the feed to the stripes in parallel
   * - Metal3 feed
     - from the edge of its bus, each stripe taking its share of the current where it crosses
   * - bus
     - from the feed to the pin, Metal3 alone in the 1 um either side of the pin that the stack
       leaves without vias, beyond it Metal3, Metal4 and Metal5 in parallel

The sheet resistance of each metal and the resistance of each contact and via cut are read from
the typical variant of the extract section of the kit's
``libs.tech/magic/ihp-sg13g2-extract.tech``, the style that ``signoff extract`` uses. The cuts
are counted as the GDS output style of ``ihp-sg13g2-cifout.tech`` places them, with the wider
spacing of large arrays. A missing or malformed figure in either file stops the prediction.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - Metal2 to Metal5 sheet resistance
     - 0.088 ohm
   * - contact, via1 and via2 cut resistance
     - 17, 9 and 9 ohm
   * - via1 and via2 cut, spacing, spacing in arrays wider than 1.42 um
     - 0.19, 0.22 and 0.29 um
   * - contact cut, spacing
     - 0.16 and 0.18 um

``straps::path`` returns each terminal with its parts, the two conduction paths, the worse of
them under ``worse`` and its name under ``worsePath``. On the hand-sized table of implant-6m78
it predicts the figures below against those of ``make path-resistance`` in ``doc/budget.rst``.

.. list-table::
   :header-rows: 1

   * - transistor
     - terminal net
     - predicted (ohm)
     - extracted (ohm)
   * - MP1
     - RFP
     - 0.295
     - 0.283
   * - MP1
     - VOUT
     - 0.316
     - 0.335
   * - MP2
     - RFN
     - 0.295
     - 0.283
   * - MP2
     - VOUT
     - 0.346
     - 0.369
   * - MN1
     - RFP
     - 0.335
     - 0.350
   * - MN1
     - VSS
     - 0.418
     - 0.474
   * - MN2
     - RFN
     - 0.335
     - 0.349
   * - MN2
     - VSS
     - 0.388
     - 0.441

The extracted figures are those of ``make path-resistance`` on the first bridge, now the test
bridge, in the CI run of commit 50a9b3c. The worse path is predicted at 1.394 ohm against
1.476 ohm extracted, while RFN is high in both. On the engine-sized implant-6m78 of 1150
fingers the prediction is 1.913 ohm against 1.335 ohm in the CI run of commit 49c833a, 43 %
high, which ``tests/straps.test`` keeps as a listed miss.
The check of ``make path-resistance`` shorts the terminals of all the fingers of a transistor,
so the current there takes the nearest rows, where the prediction spreads it evenly over all
of them. A feed that crosses many rows is therefore predicted higher than the check measures.
The VSS terminals come out about 12 % low, and the crowding of the current into the 1 um pin at
the middle of the bus is not counted. ``tests/straps.test`` holds the worse path of
implant-6m78 within 25 % and each terminal within a factor of 1.5 of the extracted figures.

``straps::choose NP NN LEAVES ?BUDGET?`` returns the size table, without its cell, for NP PMOS
fingers in each of MP1 and MP2 and NN NMOS fingers in each of MN1 and MN2, whose worse path
lies within the budget, 2 ohm unless given, on the least area. Each count must divide into
rows of at least two fingers, at most 100 um long and within 4 to 1 of square.
``straps::rowChoices`` gives the row counts that a finger count allows, and a count that allows
none fails with the nearest counts that do. Each array takes the stripe count from 2 to 8 that
gives its terminals the least resistance, with the widest stripes that leave 0.30 um between
them on a 0.05 um grid. The feeds are as wide as two fit the row, on a 0.1 um grid, up to 9 um,
and the bus is 4 to 9.5 um. Metal3 wider than 10 um would need 0.60 um to the neighbouring
feed. The gate straps are 0.6 um. Where no choice meets the budget, the chooser fails with the
budget and the lowest path that it found. ``straps::table`` writes a size table that
``sizes::load`` reads back to the same table.

Two chosen tables were tiled, signed off with ``signoff run FILE --only drc,lvs`` on a
configuration that includes ``signoff/implant-6m78.limits.toml``, held to their schematics by
``checks/guard_ring.tcl`` and extracted with ``signoff extract -D reduced=``. Both were clean in
DRC and LVS and had every transistor in a closed ring of its tap type. These were probes on the
working tree before commit 4fd807e, under build/probe, and are not kept.

.. list-table::
   :header-rows: 1

   * - NP, NN
     - rows
     - bus (um)
     - area (um2)
     - worse path, predicted (ohm)
     - worse path, extracted (ohm)
   * - 100, 25
     - 4, 1
     - 4.0
     - 4585.7
     - 1.624
     - 1.439
   * - 400, 100
     - 8, 2
     - 4.5
     - 14064.2
     - 1.842
     - 1.453

On the bridge of 400 and 100 fingers Magic tiled the cell in 1.7 s, signoff's DRC took 14 s
and its LVS 5 s, ``signoff extract`` 9.6 s and ``checks/path_resistance.tcl`` 3.5 s.

Guard rings
-----------

``make check`` runs ``checks/guard_ring.tcl`` on every test cell and rectifier with its
schematic. Magic flattens the layout into ``build/check``, and a log line in which Magic reports
a cell that it could not read fails the check. The check floods the space outside the tap rings
on a grid compressed to the rectangles' edges, and every hv transistor must lie inside a closed
ring of its own tap type, p+ around NMOS and n+ around PMOS. Each connected region of tap is
flooded alone with the diffusion inside its bounding box, since a closed ring lies within one
such region and a flood of the whole layout costs the product of all its distinct edges across
and along. The check counts the transistors of each kind as connected regions of gate
rectangles and holds each count to the fingers of that model in the schematic. For
implant-6m78 as the engine sizes it, limiters included, that is 1063 PMOS and 156 NMOS.

The check prints the time of the flattening and of the check for every layout. On implant-6m78
of 1150 fingers, before the limiters and the flood by regions, they were 0.34 to 0.46 s and 0.95
to 1.63 s in three runs of ``tclsh checks/guard_ring.tcl
build/implant-6m78/mag/rectifier_implant_6m78.mag build/implant-6m78/rectifier_implant_6m78.spice``
at commit 4fd807e with the tree built. On the first bridge of 250 fingers the check took 0.19 to
0.22 s at commit 9a97014. In one run of ``make check`` on a copy of the tree of commit d01b020,
on implant-6m78 with its limiters, they were 0.42 s and 2.14 s.

The planted fault ``tests/faults/guard_ring_gap.patch`` makes the tiler leave out the second
straight piece on the left side of the ring around MN1. The faults check of
``signoff/implant-6m78.toml`` rebuilds the layout under it and requires ``make check`` to fail.
In the signoff run of commit fa0fbf3 the check then reported that 75 of 156 NMOS transistors lie
in no closed p+ ring and named the first three open diffusion rectangles.

Notes
-----

Magic reports "parent and child disagree on CIF" for the ThickGateOx layer where ring pieces
overlap, when it writes the GDS of the rectifier and of the leaf test cells alike. The layer is
written from the flattened interaction, and the kit's KLayout deck finds no violation in either.

Results
-------

In the signoff run of commit fa0fbf3, ``signoff run signoff/implant-6m78.toml`` found the
engine-sized rectifier_implant_6m78 with its three limiters clean in the kit's DRC deck and
matching its schematic in LVS, 28 devices and 4 ports, with an area of 32541 um2, which the
floorplan gives as 32540.616 um2. The planted faults ``tests/faults/limiter_short.patch``,
``tests/faults/open_gate_strap.patch`` and ``tests/faults/guard_ring_gap.patch`` were caught.
Under the first, LVS found the nets ldc_gate, lrfp_gate and lrfn_gate joined to VSS. The run as
a whole failed on its spec check and on the missing LEF view, which the layout does not decide
(``doc/limiters.rst``). ``checks/path_resistance.tcl -limit 2.0`` on Magic's full netlist of
that layout in ``build/full``, run on a copy of the tree of commit d01b020, gave 1.143357 ohm
for the path while RFP is high and 1.335073 ohm while RFN is high, and listed the stack, mirror,
sense and shunt of each limiter as not on a path.

Before the limiters, in the CI run of commit 49c833a, ``signoff
run signoff/implant-6m78.toml`` found the engine-sized rectifier_implant_6m78 of 1150 fingers
clean in the kit's DRC deck and matching its schematic in LVS, with an area of 16993 um2, which
the floorplan predicted as 16992.7 um2. The planted faults
``tests/faults/open_gate_strap.patch``, which leaves out the via that lands the gate strap of
MN1 on the RFN bus, and ``tests/faults/guard_ring_gap.patch`` were caught by LVS and by ``make
check``. ``make path-resistance`` in the same run gave 1.142381 ohm for the path while RFP is
high and 1.335129 ohm while RFN is high. The first bridge of 250 fingers, now the test bridge,
gave 6287.9 um2 and 1.408162 and 1.475979 ohm in the CI run of commit 50a9b3c.
