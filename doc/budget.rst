Simulation budget
=================

CI has 60 minutes on a machine of two cores. The benches run on the project's reduced
extraction (``doc/extraction.rst``), and only the second simulation runs on Magic's full R and
C netlist. Every bench prints its carrier periods and its CPU time, CI prints the time of each
step and of each signoff run, and the sizing engine prices each candidate bridge at the costs
measured here (``doc/sizing.rst``).

All figures on this page come from one CI run of commit 49c833a, in which the engine sized
implant-6m78 at 2 x 500 PMOS and 2 x 75 NMOS fingers. Its reduced netlist holds 46 devices,
4003 resistors and 135 capacitors.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - CI run
     - ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` in a fresh clone with a copy of
       ``shared/`` beside it, so on two cores of the eight-core machine

CI run
------

.ci/run took 610 s in all, with every step bound to two cores.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make gds netlists extracted tables``, with all 45 device tables swept and the three
       configurations sized
     - 98
   * - ``signoff run signoff/leaves.toml``, SIGNOFF PASS
     - 26
   * - ``make test``, 780 tests, with the test bridge built and extracted
     - 204
   * - ``make check``
     - 3
   * - ``signoff run signoff/implant-6m78.toml``, SIGNOFF OPEN with lef and spec open
     - 104
   * - ``tclsh checks/predict.tcl implant-6m78``
     - 0
   * - ``make path-resistance``, with Magic's full netlist written by ``signoff extract``
     - 18
   * - ``make reduction``, the second simulation
     - 154

The remaining seconds went to the Debian packages.

Benches
-------

signoff runs the benches of implant-6m78 on the reduced netlist. The CPU times are those the
decks printed.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - netlist
     - carrier periods
     - CPU time (s)
   * - steady
     - tt
     - reduced
     - 40
     - 10.47
   * - steady
     - ss_cold
     - reduced
     - 40
     - 13.68
   * - steady
     - ff_hot
     - reduced
     - 40
     - 8.73
   * - settle
     - tt
     - reduced
     - 148.3
     - 28.27
   * - settle
     - ss_cold
     - reduced
     - 148.8
     - 26.93
   * - settle
     - ff_hot
     - reduced
     - 148.3
     - 29.54
   * - steady, second simulation
     - ss_cold
     - reduced
     - 40
     - 7.66
   * - steady, second simulation
     - ss_cold
     - full, 1150 fingers
     - 40
     - 134.56

The settle bench's periods include the 40 of its own steady search. On the reduced netlist a
period cost 4.2 to 7.4 ms for each device, and on the full netlist 2.9 ms for each finger. Two
benches ran at once on the two cores, which explains some of the spread. The engine prices a
device and period of the reduced netlist at 4.8 ms and a finger and period of the full netlist
at 3.1 ms. Those prices come from single steady runs at ss_cold on an earlier engine-sized
bridge of 1130 fingers, 9.6 s for 40 periods of 50 reduced devices and 132.9 s for 40 periods of
the full netlist, which were probes and are not kept.

The reduced netlist costs more a device than that of the first bridge of 250 fingers, 2.5 ms a
device and period, because its star-mesh wiring grows faster than its devices, 4003 resistors
for 46 devices against 210 for 10.

Estimate for the three configurations
-------------------------------------

The engine counts the carrier periods of each bench at three corners: 40 for the steady bench,
40 and 52 us of carrier for the settle bench and 80 for the two loads of the limit bench. It adds
80 periods of the full netlist for the second simulation, and prices them as above. The clamp
bench and the mismatch samples are DC analyses and are not counted. Each configuration may cost
640 s. The figures below are those of ``report.txt`` from ``bin/rectgen size`` at commit 49c833a.

.. list-table::
   :header-rows: 1

   * - configuration
     - fingers
     - reduced devices
     - periods (steady, settle, limit)
     - estimated CPU (s)
   * - implant-6m78
     - 1150
     - 46
     - 120 + 1178 + 240
     - 625
   * - tag-13m56
     - 840
     - 34
     - 120 + 2235 + 240
     - 632
   * - bench-1m
     - 1680
     - 68
     - 120 + 276 + 240
     - 624

Against the run above the estimate of implant-6m78 was conservative: the benches at three
corners took 117 s where 1178 + 120 periods at 46 devices and 4.8 ms come to 287 s, and the
steady run of the second simulation took 135 s where its 40 periods of 1150 fingers at 3.1 ms
come to 143 s. The limit bench is counted but does not exist yet. With
the three configurations laid out and the limit bench in place, the simulations come to about
32 minutes of CPU, 16 minutes on two cores, and .ci/run to about 30 minutes.

Conduction path
---------------

``make path-resistance`` read Magic's full netlist, as ``signoff extract -D reduced=`` writes it.
Each figure is the resistance between a pin and the shorted terminals of one transistor on that
pin's net.

.. list-table::
   :header-rows: 1

   * - transistor
     - terminal net
     - resistance (ohm)
   * - MP1
     - RFP
     - 0.201
   * - MP1
     - VOUT
     - 0.365
   * - MP2
     - RFN
     - 0.201
   * - MP2
     - VOUT
     - 0.460
   * - MN1
     - RFP
     - 0.198
   * - MN1
     - VSS
     - 0.475
   * - MN2
     - RFN
     - 0.198
   * - MN2
     - VSS
     - 0.379

The conduction path is 1.142 ohm while RFP is high (MP1 and MN2) and 1.335 ohm while RFN is
high (MP2 and MN1), within the budget of 2 ohm. The engine's strap model put the worse path at
1.913 ohm, 43 % above the extraction, so the straps are wider than the budget needs. Magic
extracts the wiring once, with the kit's typical sheet and via resistances, so the figures hold
for the typical corner of the metal stack.
