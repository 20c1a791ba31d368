Reduced extraction
==================

The rectifier is signed off on a netlist of the project's own, ``build/extracted/CELL.spice``.
It is an approximation of Magic's R and C extraction of the laid-out top cell, reduced so that
the benches of every configuration fit the CI budget of ``doc/budget.rst``. Magic's full
netlist keeps one device for each finger and gives every device terminal a node of its own, so
no two fingers can be merged exactly. The reduction therefore groups k neighbouring fingers of
an array into one device and keeps the wiring between the groups, with Magic's resistors and
all of Magic's capacitance. signoff reads the netlist through ``extracted = "$reduced"`` in
``signoff/CONFIG.toml``. Its LVS still runs on Magic's own extraction of the GDS, and it
requires the reduced netlist to match the schematic and to hold at least half of Magic's
capacitance.

Flow
----

``make extracted`` runs two steps after the GDS is written.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - result
   * - extraction
     - ``extract/extract.tcl`` in Magic
     - ``build/extracted/work/CELL/CELL_flat.ext``, ``.res.ext`` and ``.spice``
   * - reduction
     - ``tclsh extract/reduce.tcl -fingers K -schematic SCHEMATIC EXTRACTION OUT``
     - ``build/extracted/CELL.spice``

The Magic script flattens the top cell, extracts it with resistance, runs ``extresist`` with
no threshold and no simplification, and writes Magic's full netlist with ``ext2spice``. The
reduction reads all three files. The ``.ext`` gives each device's length and width, the
capacitance of each net to the substrate and between nets. The ``.res.ext`` gives each wiring
node with its place and its share of capacitance, and each device with its place and terminal
nodes. The resistor values are read from Magic's netlist, because ``ext2spice`` adds half a
milliohm to every value of the ``.res.ext``, and the reduction is meant to keep Magic's netlist
as written. The two files must hold the same number of resistors and devices. The capacitance
between each pair of nets in the ``.ext`` and ``.res.ext`` must equal that of Magic's netlist
within its rounding, 1e-4 of the value and 1 aF. Two habits of Magic enter that comparison. On
large arrays ``extresist`` writes the rnode of a net's main node more than once, and
``ext2spice`` sums the repeats, so the reduction sums them too. ``extresist`` also leaves a
negative capacitance on a few wiring nodes, for which ``ext2spice`` writes no capacitor, so the
comparison leaves those out while the reduction keeps them and with them the total of the
``.ext``. In the extraction of the engine-sized implant-6m78 made by make at commit e6d4412,
RFP and RFN each had their main rnode three times, and one wiring node of RFP held -5.73 fF.
Every number of the three files is read as a finite number, and a nan or inf fails with its
file and line.

The schematic is read whole. The reduction reads back the netlist that it is about to write
and holds the finger count and summed width of each array, as model, length and terminal ports
define it, to the schematic. Any difference fails with both counts and nothing is written. The
netlist ends with a comment line that holds the SHA-256 of everything above it.

K is set by ``REDUCE_FINGERS`` in the Makefile.

Grouping
--------

Fingers of one model, length, width, gate net, pair of channel nets and bulk net form an
array. A row of an array is its fingers at one y, split where the step in x exceeds one and a
half times the smallest step. Each row of n fingers is cut into ceil(n / k) groups of
neighbours whose sizes differ by one at most. Fingers of different arrays or nets are never
grouped, even where they share a row.

Each group becomes one kit device with the summed width, ``ng`` set to the finger count, and
the source and drain areas and perimeters summed by terminal. The device carries
``pre_layout=0``, as in Magic's full netlist, since the wiring capacitance is extracted. The
drain is the channel net that the gate is on (the diode-connected PMOS), else the one that is
not the bulk's.

Neighbouring fingers share a diffusion, and every finger of a row shares the well tie. A
terminal node therefore belongs to the first group that touches it. A group's terminal in each
role (gate, bulk, each channel net) is one node that ties together all the nodes the group
owns in that role. Where the group owns none, as for the well tie of a row, it takes the node
of the group that owns the one it touches.

Wiring
------

Every wiring node that is neither a port nor a group terminal is removed by star-mesh
elimination, fewest neighbours first. The elimination is exact for the wiring with each
group's terminals tied, so the resistance from each port to each group is that of Magic's
netlist with the same terminals tied. What remains is the ladder between the groups, with the
couplings that the stripes make between every pair of groups along them. For the first bridge
of implant-6m78, 250 fingers, at k = 25 that is 210 resistors, and for the engine-sized bridge of
1150 fingers 4003 resistors. Two variants were tried in probes on implant-6m78 before commit
1baf7cf and left out. Dropping each coupling below a thousandth of the smaller total
conductance of its ends raised the resistance from VOUT to MP1 by 3.6 % at k = 10, so none are
dropped. Keeping the wiring nodes of more than eight neighbours instead of eliminating them
made the steady bench at ss_cold slower, 16.0 s of CPU against 5.3 s at k = 10, both without
KLU.

Tying a group's terminals bypasses the strap inside the group through the contacts. The port
to group resistances of the group itself are unchanged, but arrays that lie beyond the group
on the same strap see a slightly lower resistance. In ``tests/reduce.test`` a group of four
fingers lowers the VOUT path of the next array from 1.9 to 1.8815 ohm. On implant-6m78 the
effect stays under 0.04 %.

Capacitance
-----------

The capacitances of the ``.ext``, net to substrate and net to net, are all kept, 521.7 fF for
implant-6m78. Each wiring node starts with the capacitance that ``extresist`` gives it as its
weight, and an eliminated node hands its weight to its neighbours in proportion to their
conductances. Each capacitance is then shared out over the remaining nodes of its first net by
weight, and each piece is tied to the nearest remaining node of the second net, where the
substrate is the ground net.

Choice of k
-----------

The group size was chosen on the first bridge of implant-6m78, 250 fingers, by running the steady and settle benches at ss_cold,
where the margins are smallest, on Magic's full netlist and on reductions with k = 5, 10, 25
and 50. Each figure comes from ``spice::run`` of ``engine/spice.tcl`` with the corner's
parameters from ``signoff/implant-6m78.limits.toml``, KLU on, at commit 1baf7cf. The full
netlist is the one ``signoff extract -D reduced=`` writes. The five settle runs shared the
machine at once, so their CPU times carry some tens of percent of noise.

.. list-table::
   :header-rows: 1

   * - netlist
     - devices
     - resistors
     - vout_v
     - pce_pct
     - ripple_mv
     - t90_us
     - steady CPU (s)
     - settle CPU (s)
   * - full
     - 250
     - 7228
     - 1.23482
     - 63.6301
     - 3.453
     - 17.3012
     - 20.34
     - 70.6
   * - k = 5
     - 50
     - 4218
     - 1.23485
     - 63.6332
     - 3.454
     - 17.3013
     - 8.99
     - 34.06
   * - k = 10
     - 26
     - 1154
     - 1.23487
     - 63.6429
     - 3.455
     - 17.3012
     - 2.72
     - 9.79
   * - k = 25
     - 10
     - 210
     - 1.23501
     - 63.6718
     - 3.450
     - 17.3013
     - 0.92
     - 2.91
   * - k = 50
     - 6
     - 78
     - 1.23504
     - 63.7164
     - 3.451
     - 17.3014
     - 0.86
     - 2.38

The reduced output lies above the full one, by 0.19 mV and 0.04 points of efficiency at
k = 25, a tenth and a seventh of the tolerances of the second simulation. Below k = 25 the
fill of the stripe couplings makes the netlist slower than the saving in devices. Above it the
cost hardly falls while the efficiency error doubles. k = 25 is used.

Second simulation
-----------------

``make reduction`` first checks that the reduced netlist is as the reduction wrote it, by its
checksum line, and compares the structure of the reduced netlist, Magic's full netlist and the
schematic ``build/CONFIG/CELL.spice``. Each netlist is read whole, every transistor
terminal must reach a port through the wiring, and the transistors are grouped by model,
length, channel ports, gate port and bulk port. The groups, their finger counts, their summed
widths and the ports must agree in all three. The resistance from each port to the drain,
source, gate and bulk of each bridge transistor must lie within 0.5 % of that in Magic's full
netlist of the extraction that the reduction was made from
(``build/extracted/work/CELL/CELL_flat.spice``), and within 3 % of that in signoff's full
netlist. The capacitance between each pair of ports must lie within 0.05 % and 1 aF of
signoff's.

signoff extracts a GDS that it flattens itself, and on it Magic's ``extresist`` reads apart from
the extraction of the tiled GDS. On the first bridge the two read up to 1.94 % apart in the CI
run of commit 50a9b3c. On the engine-sized implant-6m78, in the CI run of commit 49c833a, the drains of MN1 and MN2 read 4.1 % and 3.9 % apart (0.1902 against
0.1984 and 0.1979 ohm), while the reduced netlist lay within 0.03 % of Magic's own extraction on
every terminal. In probes on an earlier engine-sized bridge of 1130 fingers, which are not kept,
the drains read 4.2 % apart as well, and Magic's own figures came back unchanged when the tiled
GDS was flattened and written by Magic, read back, and extracted with signoff's own Magic script,
so the difference lies in the GDS that signoff flattens. A terminal
beyond 3 % of signoff's netlist fails unless ``signoff/pending`` lists it as
``rectgen:reduction:CONFIG:ROLE:TERMINAL``, where it is printed as a known miss, and such a row
fails as stale once its terminal is within 3 %. Any difference fails the
check before anything is simulated. The check then runs the steady bench at ss_cold on the reduced and the
full netlist and prints both sets of figures side by side. It fails where the reduced vout_v
lies more than 2 mV from the full one, pce_pct more than 0.3 points, or ripple_mv more than
10 %, where the drift_mv of either run misses the steady_state row of
``signoff/CONFIG.limits.toml``, or where a figure is missing or not a finite number. CI runs
it on every configuration that is laid out. Where the schematic holds limiters, the check also
runs the limit bench at ss_cold, at the amplitude of the device_stress row and no load, on both
netlists, and fails where vstress_max_v differs by more than 10 mV. In ``make reduction`` at
commit fa0fbf3 it read 2.99289 V on the reduced and 2.99335 V on the full netlist of
implant-6m78.

The rppd segments of the limiters are kept one device each, with the nets between them as
extresist leaves them. The body of each segment is a net of its own in Magic's extraction that
reaches only capacitors, and the reduced netlist keeps it so, as the full netlist does. The
benches give every node 1 Tohm to ground so that such a net does not leave the operating point
singular (``doc/benches.rst``).

Conduction path
---------------

The strap budget of 2 ohm is read from the full netlist by ``make path-resistance``. The table
compares the resistance from each pin to the shorted terminals of each transistor in three
netlists of the same layout, from ``tclsh checks/path_resistance.tcl -limit 2`` at commit
1baf7cf.

.. list-table::
   :header-rows: 1

   * - transistor
     - net
     - reduced, k = 25 (ohm)
     - Magic's netlist (ohm)
     - signoff's full netlist (ohm)
   * - MP1
     - RFP
     - 0.277367
     - 0.277367
     - 0.282867
   * - MP1
     - VOUT
     - 0.332687
     - 0.332808
     - 0.335365
   * - MP2
     - RFN
     - 0.277867
     - 0.277867
     - 0.283367
   * - MP2
     - VOUT
     - 0.370764
     - 0.370886
     - 0.368619
   * - MN1
     - RFP
     - 0.355334
     - 0.355334
     - 0.349834
   * - MN1
     - VSS
     - 0.471640
     - 0.471640
     - 0.474159
   * - MN2
     - RFN
     - 0.354834
     - 0.354834
     - 0.349334
   * - MN2
     - VSS
     - 0.442900
     - 0.442899
     - 0.440596

Magic's netlist is ``CELL_flat.spice`` of the extraction step. signoff's full netlist is
rebuilt by signoff from the same extraction with 827 nodes, and spreads the same totals a
little differently over the transistors, by up to 2 % on one terminal. The conduction paths
agree within 0.04 %, 1.4078, 1.4079 and 1.4081 ohm while RFP is high, and 1.4756, 1.4757 and
1.4760 ohm while RFN is high.

The reduction follows the layout, not the size table. Test reduce-4.2 of ``tests/reduce.test``
cuts the ground bus of a copy of the GDS to half its width left of the VSS pin, on every metal
of the bus, and requires the resistance from VSS to MN1 in the reduced netlist to rise by more
than a fifth. The same steps, run outside the test on the GDS of commit 1baf7cf, raised it from
0.4716 to 0.6746 ohm.

Tests
-----

``tests/reduce.test`` reduces a small extraction written for the test, ``tests/cases/reduce``,
and the extraction of implant-6m78.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - four and two PMOS fingers in one row on different nets, two NMOS fingers, k = 2 and 6
     - one device for each group with the summed width, no group across arrays
   * - the same at k = 4
     - diffusion areas and perimeters summed by terminal
   * - the same at k = 2
     - 0.927083 ohm from RFP to the four-finger array, a hand figure
   * - the same at k = 1
     - every port to array resistance of the full netlist
   * - rows of PMOS fingers with a step of three pitches and of one and a half, in both orders
     - a new row at the larger step only
   * - two nodes of the other net, nearer and farther, in both orders
     - the capacitor on the nearer
   * - a device line with a missing field, a missing netlist or extraction, k = 0, a netlist
       with one resistor fewer than the extraction
     - failure with a message naming the file
   * - a finger left out of all three files, a schematic cut short, garbled or without XMN1
     - failure naming both finger counts, or the schematic and its line
   * - a capacitor left out of the ``.ext``, a capacitance 1.4 aF and 1.6 aF off a 5 fF one
     - failure naming both figures, except at 1.4 aF
   * - nan, inf, -inf and 1e400 in eight fields of the three files and the schematic
     - failure naming the file and line
   * - the written netlist, and a sealed text changed or without its line
     - a checksum of everything above the last line, and a failure for either change
   * - implant-6m78 at k = 25
     - each pin to transistor resistance within 1 % of Magic's netlist
   * - implant-6m78 with half a ground bus
     - a higher resistance from VSS to MN1
