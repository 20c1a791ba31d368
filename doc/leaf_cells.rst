Leaf cells
==========

Every rectifier, limiter and guard ring of rectgen is tiled from nine leaf cells, drawn in Magic
under ``layout/leaf``. Two are transistor fingers, four are guard-ring segments and three hold
the limiter's own devices. All transistors are thick-oxide sg13_hv devices, and the limiter's
resistor is the kit's rppd. Magic generates ThickGateOx, pSD and the contact cuts when it writes
GDS, so the leaves hold only wells, diffusion, poly, resistor poly, contact areas and Metal1.

.. list-table::
   :header-rows: 1

   * - leaf
     - device or tap
     - W (um)
     - L (um)
     - pitch (um)
   * - nmos_finger
     - sg13_hv_nmos
     - 10.0
     - 0.45
     - 0.83
   * - pmos_finger
     - sg13_hv_pmos, n-well and n+ well tie
     - 10.0
     - 0.40
     - 0.78
   * - ptap_ring_straight, ptap_ring_corner
     - p+ substrate tap
     - 0.30
     -
     - 2.0
   * - ntap_ring_straight, ntap_ring_corner
     - n+ tap in an n-well of its own
     - 0.30
     -
     - 2.0
   * - limiter_stack
     - sg13_hv_pmos, n-well and n+ ring of its own
     - 0.5
     - 10.0
     -
   * - limiter_sense, mirror
     - sg13_hv_nmos, p+ ring shared with the sense device
     - 0.5
     - 4.0
     -
   * - limiter_sense, sense
     - sg13_hv_nmos
     - 4.0
     - 1.0
     -
   * - limiter_resistor
     - rppd segment without bends
     - 0.5
     - 25.0
     - 1.0

The leaf table ``layout/leaf/leaves.tcl`` holds these numbers, with each leaf's bounding box
and abutment points, for the tiler and the device tables. Each leaf has a kind, finger,
straight, corner, stack, sense or resistor, and the kind sets its fields.
``engine/leaf_table.tcl`` reads the table and refuses a missing or malformed field by name, a
device that the kind does not take and a leaf without its ``.mag`` file.

Fingers
-------

A finger is one vertical gate between a source contact column on the left and a drain contact
column on the right. Each column is a single row of contacts under a Metal1 strip 0.26 um wide.
The gate is contacted once above the diffusion, under a Metal1 gate bar 0.30 um high that spans
the whole leaf, so that the gate bars of an array join into one bus.

In an array, finger i is placed at x = i times the pitch, and every odd finger is mirrored about
its drain column. Neighbours then share a contact column exactly. Magic refuses contacts that
overlap between cells only in part, so the pitch is the source to drain distance of the leaf,
and the leaf table is refused where the two differ.

The PMOS finger sits in its own n-well, which encloses the p+ diffusion and the n+ well tie by
0.62 um (rules NW.c1 and NW.e1 inside ThickGateOx). The tie runs along the bottom end of the
finger, 0.43 um from the gate, with one contact for each finger and a Metal1 bar that joins
the ties of an array. It keeps every p+ diffusion of a PMOS array within the 20 um of rule LU.a.
The NMOS finger has no tie; its p+ ring serves rule LU.b.

Guard rings
-----------

A ring is closed from straight pieces 2.0 um long and square corner pieces 0.30 um wide, which
abut end to end along the centre line of the tap. The straight pieces turn by 90 degrees for
the sides of a ring, and the corner is symmetric, so it serves all four corners unrotated. A
straight piece holds its contacts 0.11 um inside each end, so that the contacts of abutting
pieces stay 0.22 um apart, and the corner holds none.

The n+ ring has its n-well of its own, 0.62 um beyond the tap on both sides. It is kept at
least 1.2 um from the well of the PMOS array, so the two wells stay apart (rule NW.b asks for
0.62 um or a merge). A cut in the well of a PMOS leaf is then not covered by the ring's well.

Limiter leaves
--------------

The limiter's stack device, its mirror and sense NMOS and its pull-up segments come from three
leaves of their own, and its shunt is an array of the PMOS finger. ``doc/limiters.rst``
describes the circuit. Each transistor leaf holds a closed ring of its own tap type, so the
tiler draws no ring around it. The terminals lie on Metal1, and ring is the outer edge of the
tap.

.. list-table::
   :header-rows: 1

   * - leaf
     - bbox (um)
     - ring (um)
     - terminals (um)
   * - limiter_stack
     - -1.76 -1.60 11.76 2.29
     - -1.14 -0.98 11.14 1.67
     - source 5.00 1.52, drain 7.50 0.77
   * - limiter_sense
     - -6.14 -0.98 2.14 5.27
     - -6.14 -0.98 2.14 5.27
     - gate 0.00 4.42, shunt 1.19 2.00
   * - limiter_resistor
     - -0.25 -0.61 0.75 25.61
     -
     - top 0.25 25.28, bottom 0.25 -0.28

The stack device lies on its side, a gate 10 um long across 0.5 um of p+ diffusion with one
contact at each end. An n+ ring 0.30 um wide surrounds it, contacted along its top and bottom
sides, and the n-well encloses the ring by 0.62 um, which is the leaf's box. A Metal1 strip
ties the source contact to the ring, so the well sits at the source. The gate is contacted once
above the drain half of the channel, and its Metal1 runs down onto the drain contact, which
makes the device a diode. The source terminal lies on the top side of the ring and the drain
terminal on the gate's Metal1. A stack of several devices therefore has one well for each
device, each at its own source.

The sense leaf holds two NMOS in one p+ ring 0.30 um wide, which is the leaf's box. The mirror,
a gate 4 um long across 0.5 um of diffusion, lies at the upper left, and the sense device, a
gate 1 um long across 4 um of diffusion, stands at the right. The mirror's source is tied to the
left side of the ring and the sense source column to the bottom side, so both sources are at the
substrate. One Metal1 net joins the mirror's drain, the mirror's gate contact and the sense gate
bar, and that net is the gate terminal. The sense drain column is the shunt terminal.

The resistor leaf is one straight rppd segment 0.5 um wide and 25 um long, with a contacted poly
head under Metal1 at each end. The segments of a pull-up stand side by side at the pitch of
1.0 um. Magic writes rppd to GDS without the EXTBlock layer that marks the resistor, so the leaf
carries EXTBlock as a mask hint over the segment and both heads, and its box is that hint. The
segment has no tap, and its body is the substrate.

``tests/leaf_cells.test`` extracts each limiter leaf in Magic and holds its devices to the
model and size of the leaf table. It floods the stack and sense leaves and holds their rings
closed around their devices. It writes the resistor leaf to GDS and reads it back as one rppd
of 0.5 by 25 um, and as no device at all once the EXTBlock hint is taken out. It also holds that
the leaf table refuses a stack leaf without its ring, a resistor with -1 bends and a sense leaf
whose device is rppd. In a run of ``tclsh tests/all.tcl -only leaf_cells.test`` on a copy of the
tree of commit d01b020 the file passed 20 of 20.

Test cells
----------

A lone finger breaks the latch-up rules of the kit, so each finger is signed off inside a closed
ring in a test cell of its own under ``layout/test``, against a one-device schematic beside it.

.. list-table::
   :header-rows: 1

   * - port
     - test_nmos_finger
     - test_pmos_finger
   * - D
     - drain column
     - drain column
   * - G
     - gate bar
     - gate bar
   * - S
     - source column
     - source column
   * - B
     - p+ ring, which is the substrate
     - n+ well tie and n+ ring, joined in Metal1

test_nmos_finger places the finger in a p+ ring of 2 by 7 straight pieces, with 1.4 um or more
of clearance on every side. test_pmos_finger places it in an n+ ring of 3 by 8 pieces. The
configuration ``signoff/leaves.toml`` signs both off with DRC, LVS, RC extraction and the
bench ``benches/finger.sp``, which biases each extracted finger at 3.0 V of gate drive and
0.1 V across the channel, body at the source, and prints on-resistance times width.

The limiter is signed off in ``layout/test/test_limiter.mag``, one limiter of the DC form with
one stack device, 8 segments and 40 shunt fingers, against ``layout/test/test_limiter.spice``.
That cell is not a hand-drawn cell. The tiler draws it as a limiter block standing alone
(``doc/rectifier_layout.rst``), and tile-3.1 of ``tests/tile.test`` holds that the command below
draws the committed cell again, apart from timestamps and the paths of its leaves.

.. code-block:: sh

   LIMITER='stack 1 segments 8 shunt 40' PREFIX=ldc_ CELL=test_limiter GDS=FILE.gds MAG=FOLDER \
       magic -dnull -noconsole -rcfile $MAGICRC layout/tile.tcl </dev/null

The shunt fingers stand in two rows of 20 inside an n+ ring of 11 by 14 pieces. The sense leaf
stands right of the shunt, the eight resistor leaves above it and the stack leaf right of the
resistors.

.. list-table::
   :header-rows: 1

   * - port or label
     - test_limiter
   * - HIGH
     - Metal3 rail along the top, with the sources and wells of the stack device and the shunt
       and the first segment
   * - VSS
     - Metal3 rail along the bottom, with the drains of the shunt, the sources of the mirror and
       the sense device and the p+ ring of the sense leaf
   * - ldc_gate
     - label on the Metal2 track of the gate node
   * - ldc_shunt
     - label on the Metal2 track of the shunt node

``signoff/leaves.toml`` signs test_limiter off with DRC, LVS and RC extraction as well, and runs
``benches/limiter_cell.sp`` on the extracted cell. The bench sweeps HIGH against VSS and prints
vknee_v, the voltage of HIGH at 100 uA. The row limiter_threshold holds vknee_v to the limits
in the results below at tt, ss_cold and ff_hot, for reasons that ``doc/limiters.rst`` gives
with the window.
``make check`` holds the 41 PMOS and 2 NMOS of the cell inside closed rings of their own tap
type, and guard_ring-9.2 and guard_ring-9.3 of ``tests/guard_ring.test`` hold that a stack ring
without its top side and a sense ring without its right side are found open.

Results
-------

The figures below come from ``signoff run signoff/leaves.toml`` on commit e33dd21, which
passed, and from ``signoff sim signoff/leaves.toml finger --schematic`` at each corner on the
same commit.

.. list-table::
   :header-rows: 1

   * - figure (ohm um)
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - nmos_ron_ohm_um, schematic
     - 1499.6
     - 1252.2
     - 1693.7
     -
   * - nmos_ron_ohm_um, extracted
     - 1517.4
     - 1269.8
     - 1711.6
     - at most 1860
   * - pmos_ron_ohm_um, schematic
     - 5141.3
     - 5985.3
     - 4688.5
     -
   * - pmos_ron_ohm_um, extracted
     - 5159.3
     - 6003.3
     - 4706.5
     - at most 6580

Both limits hold at tt, ss_cold and ff_hot, the corners at which ``signoff/leaves.toml`` runs,
and both fingers fail them at ss and 85 C.

Extraction adds 17.6 to 18.0 ohm um at the six points of the table. Magic's RC netlist of each
test cell puts 0.90 ohm of Metal1 between each of the source and drain labels and the device,
and 2 times 0.90 ohm times 10 um is 18.0 ohm um, which accounts for the difference. The test cells measure 78.2 um2 and
139.9 um2.

The planted fault ``tests/faults/nwell_nplus_spacing.patch`` pulls the bottom of the PMOS leaf's
n-well up by 0.30 um. In the same run the faults check found DRC of test_pmos_finger failing on
rule NW.e1, where it passes without the patch.

The leaf signoff run of commit d01b020, ``signoff run signoff/leaves.toml`` on the tree of that
commit with its test cells built, passed as well. It gave the extracted finger figures and the
areas of the two finger cells above again. It found test_limiter clean in DRC, matched its 12
devices and 2 ports in LVS and measured it at 2235.1 um2. Its GDS is 33.4 by 66.92 um, where the
block is 33.12 um wide in the tiler's plan, since the ThickGateOx that Magic generates over the
sense leaf reaches 0.28 um past its ring. The schematic row below comes from ``signoff sim
signoff/leaves.toml limiter --schematic`` on the same tree.

.. list-table::
   :header-rows: 1

   * - figure (V)
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - limiter.vknee_v, schematic
     - 1.9626
     - 2.1152
     - 1.7779
     -
   * - limiter.vknee_v, extracted
     - 1.9623
     - 2.1150
     - 1.7775
     - 1.55 to 2.6

The extracted knee lies 0.2 to 0.4 mV under the schematic's.

In the same run the faults check passed 2 of 2. It rebuilds all three test cells under
``tests/faults/nwell_nplus_spacing.patch``, and DRC then failed on NW.e1 in test_pmos_finger and
on NW.e1 and NW.b in test_limiter, whose shunt is tiled from the same leaf. The planted fault
``tests/faults/limiter_short.patch`` adds a strip of Metal1 in the sense leaf from the top of the
sense source column, at VSS, to the gate bar, which shorts the gate node to VSS. LVS of
test_limiter failed on it, with the net ldc_gate of the schematic unmatched and one NMOS in the
layout where the schematic has two.
