Simulation budget
=================

CI has 60 minutes on a machine of two cores. The benches run on the project's reduced
extraction (``doc/extraction.rst``), and only the second simulation runs on Magic's full R and
C netlist. Every bench prints its carrier periods and its CPU time, CI prints the time of each
step and of each signoff run, and this page gives those figures for the configurations built so
far, with an estimate for the three configurations from the measured cost per device and
period.

The step times come from one CI run of commit 50a9b3c. The bench figures and the conduction
path come from one CI run of commit cb25ff9. The benches, the netlists and the reduced
netlist's devices, resistors and capacitors are the same at both commits, and the second
simulation of 50a9b3c printed the same figures.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - CI run
     - ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone with a copy of
       ``shared/`` beside it, so on two cores of the eight-core machine

CI run
------

.ci/run took 254 s in all at commit 50a9b3c, with every step bound to two cores.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make gds netlists extracted tables``, with all 45 device tables swept
     - 29
   * - ``signoff run signoff/leaves.toml``, SIGNOFF PASS
     - 21
   * - ``make test``, 535 tests, with Magic's full netlist extracted by ``signoff extract`` for
       the path-resistance tests and one steady run on it for the reduction tests
     - 147
   * - ``make check``
     - 1
   * - ``signoff run signoff/implant-6m78.toml``, SIGNOFF OPEN with lef and spec open
     - 23
   * - ``make path-resistance``, on the full netlist that ``make test`` extracted
     - 1
   * - ``make reduction``, the second simulation
     - 29

The remaining few seconds went to the Debian packages.

Benches
-------

signoff runs the benches of implant-6m78 on the reduced netlist of 10 devices, 210 resistors
and 78 capacitors. The CPU times are those the decks printed in the CI run of cb25ff9.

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
     - 0.98
   * - steady
     - ss_cold
     - reduced
     - 40
     - 0.98
   * - steady
     - ff_hot
     - reduced
     - 40
     - 1.00
   * - settle
     - tt
     - reduced
     - 157.8
     - 3.00
   * - settle
     - ss_cold
     - reduced
     - 157.3
     - 2.95
   * - settle
     - ff_hot
     - reduced
     - 158.3
     - 3.04
   * - steady, second simulation
     - ss_cold
     - reduced
     - 40
     - 0.88
   * - steady, second simulation
     - ss_cold
     - full, 250 fingers
     - 40
     - 20.04

The settle bench's periods include the 40 of its own steady search. On the reduced netlist a
period costs about 2.5 ms for each device on the steady bench and 1.9 ms on the settle bench.
On the full netlist it costs 2.0 ms for each finger. Before the reduction and KLU, signoff's
own extraction of the same bridge took 664.5 s of CPU for the six runs, 4.5 ms for each finger
and period, and ``signoff run signoff/implant-6m78.toml`` took 408 s on two cores (the CI run
of commit 1521dc4).

Estimate for the three configurations
-------------------------------------

The estimate counts carrier periods for each bench at three corners and prices them at 2.5 ms
for each device and period on the reduced netlist and 2.0 ms for each finger and period on the
full one. The limit bench is counted as a search of 40 periods at 5.0 V for each of two loads.
The clamp bench and the mismatch samples are DC analyses and are not counted. tag-13m56 is taken
at about 800 fingers, which k = 25 turns into about 36 devices. The settle run of tag-13m56 is
counted at its longest, 705 periods to 52 us, and that of bench-1m at about 27 periods to the
crossing at 1 MHz.

.. list-table::
   :header-rows: 1

   * - configuration
     - devices
     - periods (steady, settle, limit)
     - CPU (s)
   * - implant-6m78
     - 10
     - 120 + 474 + 240
     - 21
   * - tag-13m56
     - 36
     - 120 + 2235 + 240
     - 234
   * - bench-1m
     - 10
     - 120 + 201 + 240
     - 14
   * - second simulation, implant-6m78 and tag-13m56, steady and limit on the full netlist
     - 250 and 800 fingers
     - 4 x 40
     - 168
   * - the planted PMOS fault, one more spec run of tag-13m56
     - 36
     - 2595
     - 234

That is about 670 s of simulation CPU. signoff runs the benches of a configuration on both
cores, so with the tests, the leaves and the layout checks of each configuration at their
present cost the whole of .ci/run comes to about 10 minutes on two cores, well within the 60
minutes. The estimate assumes that the cost per device stays near 2.5 ms as the arrays grow,
which held from 10 to 26 devices in ``doc/extraction.rst`` but is not yet measured on a larger
bridge.

Conduction path
---------------

``make path-resistance`` in the CI run of cb25ff9 read Magic's full netlist, as ``signoff extract -D
reduced=`` writes it. Each figure is the resistance between a pin and the shorted terminals of
one transistor on that pin's net.

.. list-table::
   :header-rows: 1

   * - transistor
     - terminal net
     - resistance (ohm)
   * - MP1
     - RFP
     - 0.283
   * - MP1
     - VOUT
     - 0.335
   * - MP2
     - RFN
     - 0.283
   * - MP2
     - VOUT
     - 0.369
   * - MN1
     - RFP
     - 0.350
   * - MN1
     - VSS
     - 0.474
   * - MN2
     - RFN
     - 0.349
   * - MN2
     - VSS
     - 0.441

The conduction path is 1.408 ohm while RFP is high (MP1 and MN2) and 1.476 ohm while RFN is
high (MP2 and MN1), within the budget of 2 ohm. The VSS terminals are the largest, because
the VSS pin sits at the middle of the ground bus and the NMOS source feeds lie some 20 um to
each side of it. Magic extracts the wiring once, with the kit's typical sheet and via
resistances, so the figures hold for the typical corner of the metal stack.
