Design review
=============

This table holds the findings of the design review of the rectifier (R1 to R11), the case
from a second review of the architecture that held (S1), and R14 of the second review round,
on the reduced extraction. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. In this release
the leaf cells, the sizing engine and the bridge of implant-6m78 are built. Where a part is not built yet, the
last column names its row on ``signoff/pending`` and the run that will close it. Figures in the
failing cases come from schematic runs of the design review that are not kept in the
repository, or from arithmetic where this is said.

Severity is high where a row of the specification would pass or fail wrongly. It is medium where
a figure or a fault check would be weakened without any row being judged wrongly.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A steady bench started near the predicted output and run for about 10 us mostly reports
       its own start, because the reservoir time constant is 7 to 13 us. The review's runs gave
       2.109 V and 110.9 % for tag-13m56 at ss_cold started at 2.2 V, where the settled figures
       are 2.011 V and 77.8 %, and 21 mV of ripple instead of 3.5 mV for implant-6m78 at tt
       started 10 % off. Seeded from the prediction, the bench would also agree with it by
       construction.
     - high
     - The steady bench finds the periodic steady state inside the deck from fixed starting
       values of VOUT, never from a predicted figure. It prints drift_mv, which steady_state
       holds to 1 mV.
     - ``tests/benches.test`` on the schematic of implant-6m78: runs started at 0.9, 1.0 and 1.1
       times the output agree with each other and with a run from rest within 1 mV and 0.5
       points of efficiency, and a 10 us run started 2 % high or low without the search fails
       steady_state. The steady_state row holds in ``signoff run signoff/implant-6m78.toml``.
   * - R2
     - With the search capped at 300 fingers, tag-13m56 misses dc_output (1.966 to 1.987 V at
       ss_cold in the review's runs). dc_output would then fail on every configuration, and the
       PMOS-quarter fault would have no passing row to break.
     - high
     - The search is bounded by simulation cost, not by a finger count. tag-13m56 is expected
       near 800 fingers, and the review found 2.041 V with 2 x 4000 um of PMOS. The fault entry
       is added only after the tag-13m56 build meets dc_output at every corner.
     - ``sizing-4.1`` of ``tests/sizing.test``: the schematic steady bench of the engine's
       tag-13m56, 2 x 350 PMOS and 2 x 70 NMOS fingers at commit 4fd807e, gives 2.037 V at
       ss_cold, above 2.0 V and the 5.3 mV that implant-6m78 lost to extraction
       (``doc/sizing.rst``). ``tag-13m56:spec``, closed by its extracted run.
       ``rectgen:fault:pmos_quarter``, closed when the patch turns spec:dc_output on tag-13m56
       from pass to fail.
   * - R3
     - The CI budget was counted in microseconds of simulation instead of carrier periods. Bench
       lengths that give valid figures (139 to 183 us per corner) come to about 214 core-minutes
       at an assumed RC factor of 2.8, about 107 minutes on 2 cores against the 60-minute limit.
     - high
     - Cost is counted in fingers times periods, with the RC factor measured on the first
       extracted bridge. The steady search uses about 50 periods, the settle bench stops at its
       crossing, and CI times every bench and every signoff run.
     - The benches print their periods and CPU time, and ``doc/budget.rst`` gives both for each
       bench and corner on the extracted implant-6m78 with the RC factor against the schematic.
       The engine's search prices each candidate in carrier periods at those measured costs
       (``sizing-1.1`` of ``tests/sizing.test`` against a hand count). The time of .ci/run on two
       cores is measured by the CI run that ``doc/budget.rst`` names.
   * - R4
     - The settle bench took its final value from the last point of its own run. bench-1m with
       70 nF truly settles in 55.8 us and fails, yet runs of 50 to 80 us reported 36 to 48 us and
       passed. The earlier estimate of about 52 us for 47 nF was also wrong, since the review's
       run gave 37.3 us.
     - medium
     - The final value comes from the steady search at the same corner. The bench stops at the
       90 % crossing or at 52 us, and a missing crossing is a failed measure. The reservoir
       window is about 24 to 60 nF.
     - ``tests/benches.test``: a reservoir that puts t90 just past 50 us at ss_cold prints a
       figure over the settling limit, and more reservoir has no crossing by 52 us and fails the
       run. ``bench-1m:spec``, closed when the bench at ss_cold passes with 33 and 47 nF and
       fails with 70 nF (26.8, 37.3 and 55.8 us in the review's runs).
   * - R5
     - Straps sized by current density alone spend the tag-13m56 margin. A 1.1 um Metal2 strap
       along a 180 um row fed from one end is about 4.8 ohm, and four in the conduction path
       cost about 27 mV at the review's 1.4 mV per ohm.
     - medium
     - Strap widths come from a budget of 2 ohm for the whole conduction path, with straps fed
       at the middle or meshed. Current density gives only a lower bound.
     - ``make path-resistance`` in CI lists the conduction path of the extracted implant-6m78
       and fails above 2 ohm, with the straps fed at the middle of each row
       (``doc/rectifier_layout.rst``). The engine chooses the strap widths for a predicted
       path within 2 ohm (``tests/straps.test``). ``tag-13m56:pex`` and ``tag-13m56:spec``,
       closed by the same listing for tag-13m56 and its steady bench at ss_cold at or above
       2.0 V.
   * - R6
     - At 5.0 V amplitude with VOUT held at 3.4 V the review's runs put RFP and RFN at 3.88 to
       4.03 V, above the 3.3 V drain-source maximum of the hv devices. Signoff does not judge
       device voltages, so nothing would fail.
     - high
     - An RF limiter made from the limiter cell sits on each input. device_stress holds every
       device at or below 3.3 V, with one run per corner at SWSOA=1, and the device tables
       reach 4.5 V.
     - ``rectgen:limiter:rf`` and ``implant-6m78:spec``, closed by the limit bench at 5.0 V at
       three corners, no load and full load, printing vstress_max_v at or below 3.3 V.
       ``tag-13m56:spec`` adds the RF limiter current at the normal input peak at ff_hot, under
       1 % of the load. The device tables sweep every device to 4.5 V
       (``doc/device_tables.rst``), and tables-3.2 of ``tests/tables.test`` refuses a point
       just outside each axis.
   * - R7
     - The PMOS leaf held no n+, so a cut n-well to n+ spacing had nothing to break, and in a
       tiled array the neighbouring wells would cover a cut edge.
     - medium
     - Fixed in this release. The PMOS leaf ends in an n+ well tie, which also meets LU.a. The
       leaves are signed off alone, and tests/faults/nwell_nplus_spacing.patch, a [[fault]]
       entry of signoff/leaves.toml that must fail drc, cuts the n-well enclosure of that tie.
     - ``signoff run signoff/leaves.toml`` in CI, with DRC clean on the leaves and the faults
       check showing the patch failing drc.
   * - R8
     - The 30 mismatch samples of the clamp bench ran only at tt, where the clamp sits 0.41 to
       0.50 V below its ss_cold value against a sigma of about 7 to 30 mV, so no sample could
       fail limiter_clamp_mismatch.
     - medium
     - limiter_clamp_mismatch runs 30 samples at tt and at ss_cold, and the one-off ss crossing
       runs 30 samples of the clamp bench too.
     - ``rectgen:limiter:dc`` and ``implant-6m78:spec``, closed when signoff shows 30 samples at
       ss_cold with the worst at or below 3.4 V. ``rectgen:study:crossings`` for the ss crossing.
   * - R9
     - Tables swept with the PMOS well at its source give a drop of 0.74 V at 2.2 mA, against
       0.49 V with the well at the drain as in the bridge. The engine would then predict 1.05 V
       for implant-6m78, 24 % under the review's schematic 1.39 V, and call tag-13m56 infeasible.
     - high
     - Each device is swept as it is connected in the block, and the stack PMOS has a sweep of
       its own with its well at its source.
     - tables-1.1 to tables-1.3 of ``tests/tables.test``: lookups within 1 % of an operating
       point of the connected devices at tt, ss_cold and ff_hot, and tables-2.1 and tables-8.2,
       which hold the well at the drain apart from the well at the source in both directions.
   * - R10
     - With no pull-down at the sense gate the sense NMOS stays on (1 mA at 1.02 V at tt and
       efficiency near 41 % in the review's runs). With every stack well at VOUT, a stack of
       three held 4.41 V at ss_cold, against 3.42 V with a well of its own for each device.
     - high
     - A poly resistor pulls the sense gate down to the limiter's low terminal, and each stack
       PMOS sits in its own n-well tied to its source. Neither is built yet. The limiter cell,
       its sizes, its netlist and the threshold relation are to carry both.
     - ``rectgen:limiter:dc`` and ``rectgen:limiter:rf``, closed by the clamp bench at every
       corner, drawing at most 5 uA at 2.19 V at ff_hot and holding at most 3.4 V with iclamp
       at ss_cold.
   * - R11
     - A gate-charge loss term counts power that is not spent after the source resistance,
       since the coil drives the NMOS gates. It predicts 63 % for tag-13m56 against the review's
       simulated 77.9 %, and steers the search to smaller NMOS.
     - medium
     - The term is dropped from the loss relation.
     - ``sizing-4.2`` of ``tests/sizing.test``: the predicted loss of the engine's tag-13m56 at
       ss_cold lies within 10 % of the input power less the output power of its schematic steady
       bench (1.3 % apart at commit 4fd807e).
   * - S1
     - Mismatch never reaches the RF limiters. The clamp bench holds both inputs at VSS, which
       keeps the RF limiters off, and device_stress runs without mismatch. An RF limiter holding
       the input at 3.29 V at ss_cold and 5.0 V passes that row, yet its threshold is the sum of
       three stack PMOS voltages and the sense NMOS threshold. By arithmetic, not simulation, four
       independent 10 mV sigmas add to 20 mV, so the 10 mV margin is half a sigma and about 31 %
       of limiters exceed 3.3 V. That is about 9 of 30 samples, and about half of all chips,
       which carry two limiters each. The ss crossing uses the clamp bench and misses it too.
     - high
     - Not built yet. The rule for the RF limiter: a mismatch-sampled DC bench forces
       (5.0 - 3.3) V / 200 ohm = 8.5 mA into each input with VOUT at its clamped value, at tt and
       ss_cold with 30 samples, and every sample must hold the input at or below 3.3 V. The
       one-off ss crossing runs it too. All 30 samples of the case above would stay under 3.3 V
       with a chance of about 2e-5. The worst of 30 lies about 2 sigma above the mean, so the
       nominal input peak must sit near 3.26 V or lower at ss_cold.
     - ``rectgen:limiter:rf``, whose row carries the rule, closed when that bench passes every
       sample at tt and ss_cold. ``rectgen:study:crossings`` for the ss crossing.
   * - R14
     - The reduction claimed exact merging of parallel fingers while keeping every strap
       resistance. Magic's extresist gives each device terminal its own node, so nothing
       merges, the netlist keeps one device for each finger, and CI stays at about 125
       core-minutes a configuration, counted at about 2,000 periods with the settle bench's own
       search and tag-13m56's 705 periods to 52 us. The planned comparison at tt also misses the
       smallest margins.
     - high
     - The reduction is an approximation and is described as one. k neighbouring fingers of an
       array form one device at one node for each terminal, the wiring between the groups is
       kept with Magic's resistors and all of Magic's capacitance, and the port to group
       resistance is that of the full netlist with the group's terminals tied. k = 25 was
       chosen by cost against error on implant-6m78. The strap budget is read from the full
       netlist.
     - ``make reduction`` in CI, the steady bench at ss_cold on the reduced and the full
       netlist: in the CI run of commit cb25ff9 on the first bridge, 1.23501 against 1.23482 V,
       63.6718 against 63.6301 %, and 3.450 against 3.453 mV of ripple, within 2 mV, 0.3
       points and 10 %. On the engine-sized bridge of 1150 fingers the CI run of commit 49c833a
       passed the same check, and the wiring of the MN drains stands on signoff/pending
       (``doc/extraction.rst``).
       The time of the whole CI run on two cores is in ``doc/budget.rst``. ``rectgen:limiter:rf`` for the
       limit bench at 5.0 V within 10 mV of stress, and ``tag-13m56:spec`` for the comparison
       on tag-13m56, once each exists.
