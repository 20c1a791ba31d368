Design review
=============

This table holds the findings of the design review of the rectifier (R1 to R11), the case
from a second review of the architecture that held (S1), R12 to R14 of the second review round,
on the limiter window and the reduced extraction, and R15 to R24 of the review of the changed
limiter, in which a diode-connected NMOS mirror takes the place of the rppd pull-down at the
sense gate (``doc/limiters.rst``). Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. In this release the leaf cells, the
sizing engine, the limiters and the bridge of implant-6m78 are built. Where a part is not built
yet, the last column names its row on ``signoff/pending`` and the run that will close it.
Figures in the failing cases come from schematic runs of the reviews that are not kept in the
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
     - device_stress in ``signoff run signoff/implant-6m78.toml``: the limit bench at 5.0 V at
       tt, ss_cold, ff_hot and ss_cold_bcs, no load and full load, on the reduced extraction. In
       the signoff run of commit fa0fbf3 the worst was 3.0738 V at ss_cold_bcs and no load.
       The RF limiter current at the normal input peak of tag-13m56 waits on
       ``tag-13m56:spec``, since the engine refuses tag-13m56 (R24). For implant-6m78 the
       engine puts it at 2.9 to 7.0 uA against the 20 uA that is 1 % of its load
       (``doc/limiters.rst``). The device tables sweep every device to 4.5 V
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
     - limiter_clamp_mismatch in ``signoff run signoff/implant-6m78.toml``, 30 samples at tt and
       at ss_cold. In the signoff run of commit fa0fbf3 the worst sample read 2.3559 V at
       ss_cold. ``rectgen:study:crossings`` for the other crossings of the range.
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
     - A diode-connected NMOS mirror holds the sense gate at the limiter's low terminal until the
       stack conducts, in place of the poly resistor of the first fix (R12), and each stack PMOS
       sits in its own n-well tied to its source. The limiter cell, its sizes, its netlist and
       the engine's relations carry both.
     - The engine holds each limiter's current at the normal output or input peak within 1 %
       of the load at all 45 pairings of process, temperature and passives
       (``doc/limiters.rst``), and limiter-13.3 of ``tests/limiter.test`` compares its DC
       current with an operating point (listed miss at ff_hot, ``rectgen:test:limiter-13.3``).
       limiter_clamp_mismatch holds the clamp with iclamp at ss_cold. The stack wells are held
       by LVS of the limiter test cell and of implant-6m78.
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
     - The inputs bench, benches/inputs.sp, forces (5.0 - 3.3) V / 200 ohm = 8.5 mA into each
       input with VOUT held at its clamped value, and the project's row input_clamp holds the
       higher input at or below 3.3 V over 30 samples at tt, ss_cold and ss_cold_bcs. All 30
       samples of the case above would stay under 3.3 V with a chance of about 2e-5. The worst
       of 30 lies about 2 sigma above the mean, so the nominal input must sit near 3.26 V or
       lower at ss_cold.
     - input_clamp in ``signoff run signoff/implant-6m78.toml``. In the signoff run of commit
       fa0fbf3 the worst sample read 2.9545 V at ss_cold, and in that of the CI run that
       ``doc/budget.rst`` names 3.0412 V at ss_cold_bcs. The bench holds the other input at
       VSS and so leaves out the drop of its NMOS (R17), which the limit bench measures.
   * - R12
     - The DC clamp was placed at the CI corner ss_cold only, which pairs ss with wcs passives.
       With the sense point set by an rppd pull-down against the stack current, the clamp at
       2.8 mA rose from 2.602 V to 2.736 V at ss, -40 C with bcs passives, a pairing that the
       range allows, and the input reached 3.36 V at 5.0 V and no load. device_stress would fail
       where no run measures it.
     - high
     - The engine checks the window at every pairing of process, temperature and passives, 45
       in all, with the stress side counted from VOUT, the PMOS drop and the opposite NMOS drop
       at the 5.0 V peak current. The sense gate is held by a diode-connected NMOS mirror of the
       stack current, a ratio of devices, instead of a pull-down resistor. The signoff
       configuration adds the corner ss_cold_bcs (ss, -40 C, bcs passives, the locked supply
       and parameters), at which every row runs.
     - device_stress and limiter_clamp at ss_cold_bcs in ``signoff run
       signoff/implant-6m78.toml``: 3.0738 V and 2.4394 V at no load in the signoff run of
       commit fa0fbf3. The engine's least margins over the 45 pairings are in report.txt
       (``doc/limiters.rst``).
   * - R13
     - With the clamp near 2.6 V and 10 mV of sigma, limiter_clamp_mismatch (at most 3.4 V) sits
       about 80 sigma from its limit and cannot fail, and the bound that matters, device_stress,
       is never sampled.
     - medium
     - The engine reports the clamp bound that 3.3 V of stress implies at each corner. The
       project's row clamp_bound holds clamp.vout_v to the engine's bound at ss_cold, 2.668 V,
       with 30 samples at ss_cold and at ss_cold_bcs.
     - clamp_bound in ``signoff run signoff/implant-6m78.toml``: worst sample 2.3559 V at
       ss_cold in the signoff run of commit fa0fbf3, and 2.4379 V at ss_cold_bcs in that of the
       CI run that ``doc/budget.rst`` names. limiter-13.2 of ``tests/limiter.test`` holds the row's
       limit to the engine's report.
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
       The time of the whole CI run on two cores is in ``doc/budget.rst``. The limit bench at
       ss_cold, 5.0 V and no load joins the second simulation, within 10 mV of vstress_max_v:
       2.99289 against 2.99335 V in ``make reduction`` at commit fa0fbf3. ``tag-13m56:spec``
       for the comparison on tag-13m56, once it exists.
   * - R15
     - The corner added for the crossing of R12 took the amplitude of the stress rows, 5.0 V, as
       its supply. Every locked row runs at every corner, so dc_output, efficiency and the rest
       would have been judged at 5.0 V there.
     - high
     - ss_cold_bcs keeps the locked supply of 3.0 V and the locked parameters. The stress rows
       reach 5.0 V through their own conditions.
     - ``checks/project_corners.tcl`` in ``make check`` fails on a corner added beside the
       locked ones whose supply or parameters differ from theirs (``tests/project_corners.test``).
   * - R16
     - Counting the stress from the normal operating point understates it. At 5.0 V the bridge
       carries about 3.5 mA on average and 9.40 mA at the peak into a clamp of 2.36 V, and VOUT
       sits 23 mV above an estimate taken at the load current.
     - medium
     - The engine solves the conduction relation at the 5.0 V peak over a grid of peak currents
       for the clamp bound, and at 5.0 V over a grid of loads for the current that the bridge
       drives into each output. The stress side is taken at the output where the DC limiter
       carries that current, not at iclamp.
     - limiter-5.1 of ``tests/limiter.test`` holds the bound to a hand reading at a peak of
       4 mA, and limiter-13.4 holds the engine's stress at ss_cold, 5.0 V and no load to the
       limit bench on the engine's netlist within 20 mV: 2.9748 against 2.9679 V at commit
       e5063e3. Taken at iclamp, as before that commit, it read 2.9445 V and failed.
   * - R17
     - The DC case S1 leaves out the drop of the opposite NMOS, so the worst pair is always
       RFP to RFN (3.119 V at ss, -40 C with bcs passives on the review's smaller bridge), and it
       credits the RF limiter with its DC current, while a one-device RF limiter sank only
       1.03 mA at the peak at 6.78 MHz and 0.27 mA at 13.56 MHz.
     - high
     - The DC limiter alone is sized to hold the stress, its bound counting both drops. The
       limit bench measures every pair of terminals, RFP to RFN among them, over the last
       periods, and device_stress is the row that binds. input_clamp stays as the mismatch case
       of S1.
     - device_stress at the four corners of ``signoff run signoff/implant-6m78.toml``.
       limiter_benches-1.2 and limiter_benches-1.3 of ``tests/limiter_benches.test`` hold the
       stress figure to a hand reading of the node voltages and to each pair alone.
   * - R18
     - RF limiters of two stack devices are inactive at ss, reaching 100 uA only at 3.31 to
       3.41 V, so a claim that they hold the input is false.
     - medium
     - The engine reports the input that the forced current reaches at each corner and makes
       no claim for the RF limiters beyond that figure. implant-6m78 has RF limiters of one
       stack device.
     - The forced_v column of report.txt (``doc/limiters.rst``), and input_clamp.
   * - R19
     - The clamp's sigma is about 18.8 mV at 2.8 mA and 18 mV at the 20 uA point, set by the
       mirror and sense pair. The review suggested four times their area and margins of 4
       sigma.
     - medium
     - Sizes kept, since the margins exceed 4 sigma. The sigma at ss_cold on the extraction is
       about 15 mV and the worst of 30 samples lies 0.31 V under the clamp bound.
     - clamp_bound and limiter_clamp_mismatch, 30 samples, in ``signoff run
       signoff/implant-6m78.toml`` at commit fa0fbf3.
   * - R20
     - The clamp moves 76.5 mV between bcs and wcs passives at ss, -40 C, since the pull-up's
       sheet resistance still sets the shunt's drive. An earlier figure of 51 mV came from a
       different design.
     - medium
     - The move is taken into the window by the 45 pairings and measured at ss_cold_bcs.
     - limiter_clamp at ss_cold and ss_cold_bcs at no load, 2.3578 and 2.4394 V, 82 mV apart, in
       the signoff run of commit fa0fbf3. The engine puts them 83 mV apart.
   * - R21
     - The worst stress pairing, ss at -40 C with bcs passives, lies only 3 mV above ss at 27 C
       with bcs passives, so a run at one crossing does not show that it is the worst.
     - medium
     - The engine prints the least margin of each side with its pairing.
     - The least-margin lines of report.txt (``doc/limiters.rst``). At commit e5063e3 the least
       DC stress margin of implant-6m78 lies at ss, 27 C with bcs passives, 6 mV under that at
       ss_cold_bcs.
   * - R22
     - The wells of the RF limiters follow RFP and RFN, which go to about -0.41 V at start-up,
       and forward-bias the well to substrate junction. The runs have no model of that junction.
     - medium
     - Each limiter PMOS lies inside an n+ ring of its own well and each limiter NMOS inside a
       p+ ring. The injected current is not simulated.
     - ``make check`` holds every limiter transistor inside a closed ring of its own tap type.
       No run measures the injection.
   * - R23
     - The stress list held only the terminals of the limiter, not the nodes inside a stack.
     - medium
     - Each stack device is diode-connected and carries the stack current in one sense, so its
       gate-source and drain-source voltage are parts of HIGH to GATE, which the list holds.
       implant-6m78 has one stack device in each limiter.
     - limiter_benches-1.3 of ``tests/limiter_benches.test``, each pair of the list alone.
   * - R24
     - tag-13m56 has a leakage share of 5 uA, 1 % of its 0.5 mA load, and no option of the
       limiter cell meets it and the clamp bound together. The failing side depends on the stack
       count.
     - high
     - The engine refuses tag-13m56, naming the side, the pairing and the margin of the best
       option, and the Makefile leaves it out of the configurations it sizes.
     - limiter-7.1 and limiter-7.3 of ``tests/limiter.test``. ``tag-13m56:spec`` on
       ``signoff/pending`` holds the margins of the best options.
