Device tables
=============

The sizing engine reads the behaviour of its devices from tables that it sweeps itself in
ngspice on the kit's models. Each table holds one finger of the leaf cells, one hv NMOS of
W 10 um and L 0.45 um or one hv PMOS of W 10 um and L 0.40 um, with ``ng=1``, connected as the
block connects it. A PMOS swept with its well at its source drops about 0.24 V more at the
rectifier's current than one with its well at its drain, so a table of the wrong connection
would call a feasible configuration infeasible. The width and length are read from
``layout/leaf/leaves.tcl``, the same table that the tiler and the leaf tests read.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - connection
     - swept
     - deck
   * - nmos_switch
     - cross-coupled switch, source and bulk at VSS, drain at its input, gate at the opposite input
     - drain current over Vgs 0 to 4.5 V in 25 mV steps and Vds -1.0 to 4.5 V in 10 mV steps
     - ``benches/devices/nmos_switch.sp``
   * - pmos_diode
     - rectifier PMOS, gate, drain and well at VOUT, source at the input
     - source current over Vsd -4.5 to 1.5 V in 5 mV steps
     - ``benches/devices/pmos_diode.sp``
   * - pmos_stack
     - limiter stack PMOS, diode-connected, well at its source
     - as pmos_diode
     - ``benches/devices/pmos_stack.sp``

The pmos_stack table holds the PMOS leaf finger. The limiter cell's own stack device, which
the limiter study made long and narrow (W 0.5 um, L 6 um), gets a table of its own when that
cell is drawn.

Vds goes 1 V below VSS because the conducting switch carries current from VSS into its input,
and there the drain junction to the substrate conducts as well. The sweeps reach 4.5 V so that
the limit bench at 5.0 V of amplitude stays inside every table. A negative Vsd is the reverse
leakage of the diode. The current is positive into the drain of the NMOS and into the source of
each PMOS, so that a forward current is positive for all three.

Each deck also prints three capacitances of one finger from an operating point, the gate
capacitance ``cgg_f`` at a gate-source voltage of 3.0 V in magnitude with Vds at 0, and the
drain junction capacitance ``cjd_0v_f`` and ``cjd_3v_f`` with the junction at 0 and 3.0 V of
reverse bias and the gate off. With ``ng=1`` the kit gives the source the same area and
perimeter as the drain, so the drain figure also serves the source of the rectifier PMOS, which
is the diffusion at the input. The PMOS decks measure on a second finger with its well at its
source, so both PMOS tables hold the same capacitances.

Corners
-------

Every device is swept at each process section of ``cornerMOShv.lib`` (mos_tt, mos_ss, mos_ff,
mos_sf and mos_fs) and at -40, 27 and 85 C, 45 tables in all. ``engine/corners.tcl`` finds each
section by its ``.LIB`` name in the kit under ``$PDK_ROOT`` and reads its parameters and
included files. It reads the passive sections of ``cornerRES.lib`` and ``cornerCAP.lib`` (typ,
bcs and wcs) in the same way, and the benches take their ``.lib`` lines from it. A corner that
the kit does not have, or a kit that is not under ``$PDK_ROOT``, ends the run with a message
that names it. A lookup at a temperature that was not swept is refused.

Building
--------

``bin/rectgen tables`` builds the tables under ``build/tables``, and ``make tables`` runs it
before the tests, which read them. Every ngspice run has a folder of its own under
``build/tables/runs`` with the deck, a copy of the kit's ``.spiceinit``, ``PDK=ihp-sg13g2`` and
one thread. The runs are spread over as many cores as ``nproc`` reports, or ``--jobs N``, and a
line ``tables: DONE of TOTAL done`` is printed as each one ends. ngspice exits 0 when a measure
fails, so every figure is read from its output. A run fails when it printed an error, when a
sweep limit or a capacitance is missing or is not a number, or when ``sweep.dat`` holds a point
off the expected grid or a point too few.

A table is kept with its key, a SHA-256 of the complete deck and of every model file that the
process section reads (the corner library, the files it includes, the kit's ``.spiceinit`` and
the compiled models that it loads). A rebuild sweeps only the tables whose file is missing,
whose key differs or whose file cannot be read. A table file ends with the checksum of its
contents, so a truncated or garbled file is swept anew by a build and refused by a lookup.

A full build on two cores took 20.1 s of wall time and 27.6 s of CPU time, and wrote 23 MB of
tables. That was ``/usr/bin/time taskset -c 6,7 tclsh bin/rectgen tables`` in a clone of commit
1ef089e after its CI run, with ``build/tables`` removed first. The same command, run again on
the current tables, took 1.7 s.

Lookup
------

``tables::current`` interpolates with a cubic through the four nearest sweep points along each
axis and refuses a point outside the table. ``tables::drop`` finds the forward voltage of a
PMOS at a given current by bisection. It refuses a current below the one at the first sweep
point above 0 V, where the current is leakage of either sign, or above the one at the top of
the sweep. A table that holds a number that is not finite is refused with its file and line,
even where its checksum holds. The same lookups are on the command line.

.. code-block:: text

   bin/rectgen lookup --device nmos_switch --corner ss --temp -40 --vgs 3.0 --vds 0.1
   id_a = 7.989983e-04
   bin/rectgen lookup --device pmos_diode --corner tt --temp 27 --vsd 0.6
   id_a = 4.205236e-05
   bin/rectgen lookup --device pmos_diode --corner tt --temp 27 --id 1e-5
   vsd_v = 0.486785

Voltages are given in volts and currents in amperes. An unknown device, a missing voltage or a
point outside the table ends the command with a message and exit code 1.

The tests in ``tests/tables.test`` hold six lookups, on and between sweep points, within 1 % of
an operating point of the connected devices run by a deck of their own
(``tests/cases/tables/operating_point.sp``) at tt, ss_cold and ff_hot. The error of the
interpolation between those points is not measured by any kept run.

Figures
-------

The figures below were read with ``bin/rectgen lookup`` from the tables of the full build
above. The on-resistance is that of one finger at Vgs 3.0 V and Vds 0.1 V. The leaf column is
``finger.nmos_ron_ohm_um`` of ``signoff run signoff/leaves.toml`` on the extracted test cell
``test_nmos_finger``, from ``CI=true bash .ci/run`` in the same clone of commit 1ef089e, and
``tests/tables.test`` holds the two within 5 %.
The drops are per finger.

.. list-table::
   :header-rows: 1

   * - corner
     - NMOS on-resistance
     - times width
     - leaf signoff run
     - pmos_diode drop at 10 uA
     - pmos_diode drop at 100 uA
     - pmos_stack drop at 10 uA
   * - tt, 27 C
     - 149.9 ohm
     - 1499 ohm um
     - 1517 ohm um
     - 0.487 V
     - 0.704 V
     - 0.730 V
   * - ss, -40 C
     - 125.2 ohm
     - 1252 ohm um
     - 1270 ohm um
     - 0.571 V
     - 0.773 V
     - 0.851 V
   * - ff, 85 C
     - 169.3 ohm
     - 1693 ohm um
     - 1712 ohm um
     - 0.402 V
     - 0.633 V
     - 0.607 V

The NMOS conducts better cold, since its mobility rises more than its threshold does. The
extracted leaf reads about 1.2 % above the table, which is the resistance of its contacts and
wiring. With its well at its drain the rectifier PMOS drops 0.20 to 0.28 V less than the stack
PMOS at 10 uA, because its source-to-well junction is forward biased and lowers its threshold.
At 1 V of reverse voltage the stack PMOS conducts through its drain junction, more than 1000
times the leakage of the rectifier PMOS, and the tests hold both orders so that a swapped well
is caught.

In the same tables at tt the gate capacitance of a finger is 17.3 fF (NMOS) and 16.5 fF (PMOS), and the drain
junction is 3.37 fF (NMOS) and 3.59 fF (PMOS) at 0 V and 2.21 fF and 2.10 fF at 3.0 V. The tests
hold the gate figure within 25 % of Cox W L and the junction at 0 V within 5 % of the kit's
area and perimeter coefficients.
