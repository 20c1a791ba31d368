Device tables
=============

The sizing engine reads the behaviour of its devices from tables that it sweeps itself in
ngspice on the kit's models. Each table holds one device of the leaf cells with ``ng=1``, a
finger or one of the limiter's own devices, connected as the block connects it. A PMOS swept
with its well at its source drops about 0.24 V more at the rectifier's current than one with its
well at its drain, so a table of the wrong connection would call a feasible configuration
infeasible. The width and length are read from ``layout/leaf/leaves.tcl``, the same table that
the tiler and the leaf tests read. The mirror NMOS takes the fields mirrorWidth and
mirrorLength of the limiter_sense leaf, and every other device the width and length of its leaf.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - leaf, W and L (um)
     - connection
     - swept
     - deck
   * - nmos_switch
     - nmos_finger, 10 and 0.45
     - cross-coupled switch, source and bulk at VSS, drain at its input, gate at the opposite input
     - drain current over Vgs 0 to 4.5 V in 25 mV steps and Vds -1.0 to 4.5 V in 10 mV steps
     - ``benches/devices/nmos_switch.sp``
   * - pmos_diode
     - pmos_finger, 10 and 0.40
     - rectifier PMOS, gate, drain and well at VOUT, source at the input
     - source current over Vsd -4.5 to 1.5 V in 5 mV steps
     - ``benches/devices/pmos_diode.sp``
   * - pmos_stack
     - pmos_finger, 10 and 0.40
     - PMOS finger, diode-connected, well at its source
     - source current over Vsd -4.5 to 4.5 V in 5 mV steps
     - ``benches/devices/pmos_stack.sp``
   * - limiter_stack
     - limiter_stack, 0.5 and 10
     - limiter stack PMOS, diode-connected, well at its source
     - as pmos_stack
     - ``benches/devices/limiter_stack.sp``
   * - limiter_mirror
     - limiter_sense, 0.5 and 4
     - limiter mirror NMOS, diode-connected, source and bulk at VSS
     - drain current over Vgs -1.0 to 4.5 V in 5 mV steps, the drain at the gate
     - ``benches/devices/limiter_mirror.sp``
   * - limiter_sense
     - limiter_sense, 4 and 1
     - limiter sense NMOS, source and bulk at VSS, swept diode-connected
     - as limiter_mirror
     - ``benches/devices/limiter_sense.sp``

pmos_stack holds the PMOS leaf finger with its well at its source, as the fingers of the
limiter's shunt sit, and the engine reads the shunt from it. The limiter's own stack device has
the table limiter_stack. The sense NMOS is swept with its drain at its gate, so its table holds
the saturated current at a drain voltage equal to the gate voltage. ``doc/limiters.rst`` gives
the relations that read these tables. The sweep and capacitance steps of the diode decks lie
in include files under ``benches/devices``, ``pmos_sweep.inc`` for pmos_diode,
``pmos_stack_sweep.inc`` for pmos_stack and limiter_stack and ``nmos_diode_sweep.inc`` for
limiter_mirror and limiter_sense.

Vds goes 1 V below VSS because the conducting switch carries current from VSS into its input,
and there the drain junction to the substrate conducts as well. The NMOS diode sweeps start at
-1.0 V for the same junction. The sweeps reach 4.5 V so that the limit bench at 5.0 V of
amplitude stays inside every table, and the sweeps of pmos_stack and limiter_stack reach 4.5 V
forward as well, since the limiter's stack and shunt conduct there. A negative Vsd is the
reverse leakage of the diode. The current is positive into the drain of each NMOS and into the
source of each PMOS, so that a forward current is positive for all six.

Each deck also prints three capacitances of one device from an operating point, the gate
capacitance ``cgg_f`` at a gate-source voltage of 3.0 V in magnitude with Vds at 0, and the
drain junction capacitance ``cjd_0v_f`` and ``cjd_3v_f`` with the junction at 0 and 3.0 V of
reverse bias and the gate off. With ``ng=1`` the kit gives the source the same area and
perimeter as the drain, so the drain figure also serves the source of the rectifier PMOS, which
is the diffusion at the input. The PMOS decks measure on a second device with its well at its
source, so pmos_diode and pmos_stack hold the same capacitances. The NMOS diode decks measure
on a second device with its source and bulk at VSS.

Corners
-------

Every device is swept at each process section of ``cornerMOShv.lib`` (mos_tt, mos_ss, mos_ff,
mos_sf and mos_fs) and at -40, 27 and 85 C, 90 tables in all. ``engine/corners.tcl`` finds each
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

A full build of the 90 tables on two cores took 21.0 s of wall time and 35.5 s of CPU time, and
wrote 24 MB of tables, each the same byte for byte as the one that ``make tables`` had built in
the project's tree. That was ``/usr/bin/time taskset -c 6,7 tclsh bin/rectgen tables --jobs 2``
in a copy of the tree of commit d01b020, with ``build/tables`` removed first, and it printed
``tables: 90 of 90 done`` last. The same command, run again on the current tables, took 3.5 s.
The 45 tables of the bridge alone took 20.1 s in the same way at commit 1ef089e.

Lookup
------

``tables::current`` interpolates with a cubic through the four nearest sweep points along each
axis and refuses a point outside the table. ``tables::drop`` finds the forward voltage of a
device swept along one voltage, each table but nmos_switch, at a given current by bisection. It
refuses a current below the one at the first sweep point above 0 V, where the current is
leakage of either sign, or above the one at the top of the sweep. The bisection needs the
current to rise, so a table whose forward current does not rise from one sweep point to the
next is refused with the voltage where it stops. A table that holds a number that is not finite
is refused with its file and line, even where its checksum holds. The same lookups are on the
command line, and ``bin/rectgen help lookup`` gives the forms for each device.

.. code-block:: text

   bin/rectgen lookup --device nmos_switch --corner ss --temp -40 --vgs 3.0 --vds 0.1
   id_a = 7.989983e-04
   bin/rectgen lookup --device pmos_diode --corner tt --temp 27 --vsd 0.6
   id_a = 4.205236e-05
   bin/rectgen lookup --device pmos_diode --corner tt --temp 27 --id 1e-5
   vsd_v = 0.486785
   bin/rectgen lookup --device limiter_stack --corner tt --temp 27 --id 1e-6
   vsd_v = 1.816957
   bin/rectgen lookup --device limiter_mirror --corner tt --temp 27 --vgs 1.0
   id_a = 9.999780e-07
   bin/rectgen lookup --device limiter_sense --corner tt --temp 27 --id 1e-5
   vgs_v = 0.830184

The NMOS diodes take ``--vgs``, which is also their drain voltage, and give ``vgs_v`` for
``--id``. Voltages are given in volts and currents in amperes. An unknown device, a missing
voltage or a point outside the table ends the command with a message and exit code 1.

The tests in ``tests/tables.test`` hold six lookups, on and between sweep points, within 1 % of
an operating point of the connected devices run by a deck of their own
(``tests/cases/tables/operating_point.sp``) at tt, ss_cold and ff_hot. The error of the
interpolation between those points is not measured by any kept run.

limiter-1.1 to limiter-1.3 of ``tests/limiter.test`` do the same for the limiter tables at tt,
ss_cold and ff_hot. Each holds six lookups within 1 % of an operating point of the devices as
the limiter connects them (``tests/cases/limiter_engine/connected.spice``, run by
``tests/cases/limiter_engine/operating_point.sp``), one on a sweep point and one between two for
each device.

.. list-table::
   :header-rows: 1

   * - device
     - on a sweep point
     - between sweep points
   * - limiter_stack
     - Vsd 1.0 V
     - Vsd 1.8025 V
   * - limiter_mirror
     - Vgs 0.7 V
     - Vgs 1.2025 V
   * - limiter_sense
     - Vgs 0.65 V
     - Vgs 0.9025 V

limiter-1.4 holds the widths and lengths of the
three tables to the leaves, and limiter-1.5 holds that the drop of each at 0.1 uA at ss and
-40 C gives back its current within one part in a million. In a run of ``tclsh
tests/limiter.test -match 'limiter-1.*'`` on a copy of the tree of commit d01b020 the five tests
passed, and the 18 lookups lay within 0.1 % of the operating points. The farthest was the sense
NMOS at Vgs 0.65 V and ff_hot, 0.095 % low.

Figures
-------

The figures below were read with ``bin/rectgen lookup`` from the tables of the full build of
commit d01b020 above, and are those that the tables of commit 1ef089e gave. The on-resistance
is that of one finger at Vgs 3.0 V and Vds 0.1 V. The leaf column is ``finger.nmos_ron_ohm_um``
of ``signoff run signoff/leaves.toml`` on the extracted test cell ``test_nmos_finger``, from
``CI=true bash .ci/run`` in a clone of commit 1ef089e, and ``tests/tables.test`` holds the two
within 5 %.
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
wiring. With its well at its drain the rectifier PMOS drops 0.20 to 0.28 V less than the
pmos_stack finger at 10 uA, because its source-to-well junction is forward biased and lowers its
threshold. At 1 V of reverse voltage the pmos_stack finger conducts through its drain junction,
more than 1000 times the leakage of the rectifier PMOS, and the tests hold both orders so that a
swapped well is caught.

The limiter's own devices read as follows in the same tables, each at 1 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - limiter_stack Vsd
     - limiter_mirror Vgs
     - limiter_sense Vgs
   * - tt, 27 C
     - 1.817 V
     - 1.000 V
     - 0.645 V
   * - ss, -40 C
     - 1.795 V
     - 1.060 V
     - 0.740 V
   * - ff, 85 C
     - 1.821 V
     - 0.936 V
     - 0.548 V

The long and narrow stack device drops about 1.8 V at every corner, and its table ends at
8.8 uA at 4.5 V at tt.

In the same tables at tt the gate capacitance of a finger is 17.3 fF (NMOS) and 16.5 fF (PMOS), and the drain
junction is 3.37 fF (NMOS) and 3.59 fF (PMOS) at 0 V and 2.21 fF and 2.10 fF at 3.0 V. The tests
hold the gate figure within 25 % of Cox W L and the junction at 0 V within 5 % of the kit's
area and perimeter coefficients. The gate capacitance is 23.5 fF for the stack device, 8.1 fF
for the mirror and 16.5 fF for the sense NMOS, and their drain junctions hold 0.21 fF, 0.19 fF
and 1.36 fF at 0 V. No test holds the capacitances of the limiter tables.
