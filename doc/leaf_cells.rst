Leaf cells
==========

Every rectifier, limiter and guard ring of rectgen is tiled from six leaf cells, drawn in Magic
under ``layout/leaf``. Two are transistor fingers and four are guard-ring segments. All devices
are thick-oxide sg13_hv devices. Magic generates ThickGateOx, pSD and the contact cuts when it
writes GDS, so the leaves hold only wells, diffusion, poly, contact areas and Metal1.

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

The leaf table ``layout/leaf/leaves.tcl`` holds these numbers, with each leaf's bounding box
and abutment points, for the tiler. ``engine/leaf_table.tcl`` reads it and refuses a missing
or malformed field by name.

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

Extraction adds 17.6 to 18.0 ohm um at the six points of the table. Magic's RC netlist of each
test cell puts 0.90 ohm of Metal1 between each of the source and drain labels and the device,
and 2 times 0.90 ohm times 10 um is 18.0 ohm um, which accounts for the difference. The test cells measure 78.2 um2 and
139.9 um2.

The planted fault ``tests/faults/nwell_nplus_spacing.patch`` pulls the bottom of the PMOS leaf's
n-well up by 0.30 um. In the same run the faults check found DRC of test_pmos_finger failing on
rule NW.e1, where it passes without the patch.
