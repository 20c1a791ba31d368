Simulation budget
=================

CI has 60 minutes on a machine of two cores. The benches run on the project's reduced
extraction (``doc/extraction.rst``), and only the second simulation runs on Magic's full R and
C netlist. Every transient bench prints its carrier periods and its CPU time, CI prints the
time of each step and of each signoff run, and the sizing engine prices each candidate bridge at
the costs measured on the bridge without limiters (``doc/sizing.rst``).

All figures on this page come from one CI run of commit 310246c, in which implant-6m78 holds
the engine's bridge of 2 x 500 PMOS and 2 x 75 NMOS fingers and its three limiters. Its reduced
netlist holds 70 devices, 5138 resistors and 1583 capacitors.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - CI run
     - ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` in a fresh clone with a link to
       ``shared/`` beside it, so on two cores of the eight-core machine

CI run
------

.ci/run took 1642 s in all, with every step bound to two cores.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make gds netlists extracted tables``, with all 90 device tables swept and implant-6m78
       and bench-1m sized
     - 112
   * - ``signoff run signoff/leaves.toml``, SIGNOFF PASS
     - 27
   * - ``make test``, 925 tests of which 3 are listed misses, with the test bridge built and
       extracted
     - 273
   * - ``make check``
     - 3
   * - ``signoff run signoff/implant-6m78.toml``, SIGNOFF OPEN with lef and spec open, at four
       corners
     - 826
   * - ``tclsh checks/predict.tcl implant-6m78``
     - 0
   * - ``make path-resistance``, with Magic's full netlist written by ``signoff extract``
     - 18
   * - ``make reduction``, the second simulation with the steady and the limit bench
     - 380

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
     - 17.31
   * - steady
     - ss_cold
     - reduced
     - 40
     - 19.58
   * - steady
     - ff_hot
     - reduced
     - 48
     - 21.76
   * - steady
     - ss_cold_bcs
     - reduced
     - 40
     - 18.13
   * - settle
     - tt
     - reduced
     - 148.3
     - 68.31
   * - settle
     - ss_cold
     - reduced
     - 148.4
     - 70.04
   * - settle
     - ff_hot
     - reduced
     - 155.8
     - 75.51
   * - settle
     - ss_cold_bcs
     - reduced
     - 148.4
     - 72.58
   * - limit, no load
     - tt
     - reduced
     - 40
     - 18.16
   * - limit, 2 mA
     - tt
     - reduced
     - 40
     - 17.77
   * - limit, no load
     - ss_cold
     - reduced
     - 40
     - 18.26
   * - limit, 2 mA
     - ss_cold
     - reduced
     - 40
     - 18.52
   * - limit, no load
     - ff_hot
     - reduced
     - 40
     - 17.81
   * - limit, 2 mA
     - ff_hot
     - reduced
     - 40
     - 17.59
   * - limit, no load
     - ss_cold_bcs
     - reduced
     - 40
     - 19.03
   * - limit, 2 mA
     - ss_cold_bcs
     - reduced
     - 48
     - 23.65
   * - steady, second simulation
     - ss_cold
     - reduced
     - 40
     - 18.49
   * - steady, second simulation
     - ss_cold
     - full, 1219 fingers
     - 40
     - 164.07
   * - limit, second simulation
     - ss_cold
     - reduced
     - 40
     - 19.94
   * - limit, second simulation
     - ss_cold
     - full, 1219 fingers
     - 40
     - 161.5

The settle bench's periods include the 40 of its own steady search. The transient benches of
the signoff run printed 514 s of CPU time together. The spec check of that run took 807 s on two
cores, about 1610 s of CPU time, so the 90 runs of the clamp bench and the 90 of the inputs bench
took about 1100 s between them by difference, roughly 6 s each. No deck prints the CPU time of
a DC run, so that figure is an estimate.

On the reduced netlist a period of the transient benches cost 6.2 to 7.0 ms for each device,
against 4.2 to 7.4 ms on the bridge of 46 devices without limiters in the CI run of commit
49c833a. The engine prices a device and period of the reduced netlist at 4.8 ms and a finger and
period of the full netlist at 3.1 ms, from single steady runs on a bridge without limiters, and
counts neither the fourth corner nor the DC benches, so its estimate of a configuration with
limiters is low. The whole CI run stays within 28 minutes of the 60.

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
