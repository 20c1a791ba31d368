Simulation budget
=================

The benches run on the netlist that signoff extracts from the layout with Magic, with wiring
resistance and capacitance. Their cost grows with the number of fingers and the number of
carrier periods simulated, so every bench prints both its periods and its CPU time. This page
gives those figures for implant-6m78, the first tiled bridge, and the factor by which RC
extraction slows the benches against the schematic.

The figures come from two runs of commit 1521dc4.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - CI run
     - ``bash .ci/run`` in a fresh clone, with ``CI=true``, an empty HOME and
       ``taskset -c 0,1``, so on two cores of the eight-core machine
   * - schematic runs
     - ``signoff sim signoff/implant-6m78.toml BENCH --schematic --corner CORNER`` for each
       bench and corner, in the working tree of the same commit

Extracted block
---------------

The extracted bridge has 250 fingers (2 x 100 PMOS, 2 x 25 NMOS), 7228 wiring resistors and
521.7 fF of wiring capacitance. The table gives each bench's CPU time in the CI run, as the
deck printed it.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - carrier periods
     - CPU time, extracted (s)
     - CPU time, schematic (s)
     - factor
   * - steady
     - tt
     - 40
     - 47.7
     - 0.41
     - 116
   * - steady
     - ss_cold
     - 40
     - 43.0
     - 0.43
     - 100
   * - steady
     - ff_hot
     - 40
     - 50.0
     - 0.47
     - 106
   * - settle
     - tt
     - 157.8
     - 185.5
     - 1.19
     - 156
   * - settle
     - ss_cold
     - 157.3
     - 182.8
     - 1.51
     - 121
   * - settle
     - ff_hot
     - 158.3
     - 155.5
     - 1.10
     - 141

The settle bench's periods include the 40 of its own steady search. The six runs took 664.5 s
of CPU for 594 carrier periods, 1.12 s a period or 4.5 ms for each finger and period. The
schematic holds one kit device for each transistor, with m set to the finger count, so the
factor of 100 to 156 measures the fingers and the wiring together. The schematic times are
read to 10 ms and vary by some tens of percent from run to run on a loaded machine.

``signoff run signoff/implant-6m78.toml`` took 408 s in the CI run, of which 404 s were the
spec check. The whole of .ci/run, with the leaves and the tests, took 462 s.

Extraction moved the figures only a little. At every corner the extracted output lies 4.9 mV
under the schematic's and the efficiency 0.20 to 0.32 points under it, and t90 grows by
0.07 us.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_v, extracted
     - 1.30813
     - 1.23482
     - 1.38304
   * - vout_v, schematic
     - 1.313
     - 1.2397
     - 1.388
   * - pce_pct, extracted
     - 67.403
     - 63.630
     - 71.199
   * - pce_pct, schematic
     - 67.683
     - 63.953
     - 71.403
   * - t90_us, extracted
     - 17.376
     - 17.301
     - 17.448
   * - t90_us, schematic
     - 17.303
     - 17.228
     - 17.374

Conduction path
---------------

``make path-resistance`` in the CI run read the extracted netlist of the same signoff run. Each
figure is the resistance between a pin and the shorted terminals of one transistor on that
pin's net.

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

Outlook
-------

The cost scales by arithmetic from these figures. At 4.5 ms for each finger and period, a
configuration of 800 fingers, as tag-13m56 is expected to need, takes about 3.6 s a period. At
13.56 MHz a corner may need 40 periods of steady search, 40 more in the settle bench and up to
705 periods to 52 us, about 47 core-minutes a corner and 141 for the three, before the limit
and clamp benches are added. That is over the 60 minutes that CI has on two cores, which is
why the benches must move to a reduced extraction of the project's own for the later
configurations.
