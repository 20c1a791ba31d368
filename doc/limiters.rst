Limiters
========

The rectifier carries three limiters, all built from one cell. The DC limiter sits between VOUT
and VSS and clamps the output. An RF limiter sits between each input and VSS. Together they keep
every device at or below 3.3 V, the drain-source rating of the hv devices, up to 5.0 V of input
amplitude, the top of the operating range. The cell follows the RF/DC limiter of "An Inductive
Coupling Based CMOS Wireless Powering Link for Implantable Biomedical Applications" (section
II.B). There a stack of diode-connected PMOS sets the threshold, a sense NMOS turns on above it
and pulls the gate of a wide shunt PMOS low, and the shunt conducts. The engine chooses the
stack, the pull-up and the shunt of each limiter for each configuration in
``engine/limiter.tcl``, and the floorplan tiles the three blocks beside the bridge.

Cell
----

A limiter lies between its high terminal HIGH, which is VOUT, RFP or RFN, and VSS. A stack of
one to three diode-connected sg13_hv_pmos runs from HIGH down to the node GATE. Each stack
device sits in an n-well of its own, tied to its own source. At GATE a diode-connected NMOS,
the mirror, carries the stack current to VSS and so sets the voltage of GATE. The sense NMOS
shares that gate and carries the stack current times the ratio of the two devices, 32 in strong
inversion (W/L of 4/1 against 0.5/4). The sense current flows from HIGH through a pull-up of N
rppd segments into the node SHUNT, and the drop across the pull-up is the gate drive of the
shunt. The shunt is M fingers of the bridge's PMOS leaf, with source and well at HIGH, gate at
SHUNT and drain at VSS.

Below its threshold the stack draws almost nothing, the pull-up holds SHUNT near HIGH and the
shunt is off. As the voltage rises, the sense current grows with the stack current until the
drop across the pull-up passes the threshold of the shunt, which then takes the rest of the
current. The knee, the voltage at which a limiter sinks 100 uA, lies at 2.00 V at tt for the
DC limiter of implant-6m78 in the report of ``bin/rectgen size`` at commit e5063e3. The paper sets its thresholds at 1.4 V (DC) and
1.0 V (RF). Here each limiter must stay off at the normal output or input peak of the
rectifier, 1.3 V to 1.9 V for implant-6m78 in that report, and clamp low enough to keep the bridge within its
rating.

The plan put an rppd pull-down at the sense gate. The gate voltage was then the stack current
times a poly resistance, and the clamp moved with the resistor corner (design review R12). The
mirror makes the sense point a ratio of two devices, which does not move with the sheet
resistance. The pull-up still sets the shunt's drive, so the clamp still moves with the
passives. At ss and -40 C it reads 82 mV higher with bcs passives than with wcs passives in the
signoff run of commit fa0fbf3, and the window takes that move in through its pairings.

.. list-table:: nets of the three limiters
   :header-rows: 1

   * - node
     - DC limiter
     - RF limiter on RFP
     - RF limiter on RFN
     - joins
   * - HIGH
     - VOUT
     - RFP
     - RFN
     - source and well of the first stack device, first segment, source and well of the shunt
   * - VSS
     - VSS
     - VSS
     - VSS
     - sources and bulk of the mirror and the sense NMOS, drain of the shunt, rppd bodies
   * - GATE
     - ldc_gate
     - lrfp_gate
     - lrfn_gate
     - drain and gate of the last stack device, drain and gate of the mirror, gate of the sense
       NMOS
   * - SHUNT
     - ldc_shunt
     - lrfp_shunt
     - lrfn_shunt
     - last segment, drain of the sense NMOS, gate of the shunt
   * - between stack devices K and K + 1
     - ldc_stackK
     - lrfp_stackK
     - lrfn_stackK
     - drain and gate of device K, source and well of device K + 1
   * - between segments K and K + 1
     - ldc_rK
     - lrfp_rK
     - lrfn_rK
     - the two segments

.. list-table:: devices of one limiter, instance prefix XLDC\_, XLRFP\_ or XLRFN\_
   :header-rows: 1

   * - instance
     - device
     - W (um)
     - L (um)
     - count
     - drain, gate, source, bulk
   * - ST1 to STn
     - sg13_hv_pmos
     - 0.5
     - 10
     - stack, 1 to 3
     - the node below, the node below, the node above, the node above
   * - MR
     - sg13_hv_nmos
     - 0.5
     - 4
     - 1
     - GATE, GATE, VSS, VSS
   * - SN
     - sg13_hv_nmos
     - 4
     - 1
     - 1
     - SHUNT, GATE, VSS, VSS
   * - R1 to RN
     - rppd
     - 0.5
     - 25
     - segments, 2 to 32
     - from HIGH to SHUNT, body VSS
   * - SH
     - sg13_hv_pmos
     - 10
     - 0.4
     - shunt fingers, 20 to 80
     - VSS, SHUNT, HIGH, HIGH

One segment is 50 squares of rppd and two contact heads. It measures 13.14 kohm with typ
passives, 11.84 kohm with bcs and 14.44 kohm with wcs, from the sheet resistance of each section
of the kit's ``cornerRES.lib`` and the head resistance rzspec / W of its rppd subcircuit, as
``limiter::segment_ohm`` computes them and limiter-2.1 of ``tests/limiter.test`` holds them to
a hand calculation.

Size table and netlist
~~~~~~~~~~~~~~~~~~~~~~

A size table holds the three limiters as blocks, and the engine writes them after the bridge.

.. code-block:: tcl

   limiter dc {
       high      VOUT
       stack     1
       segments  8
       shunt     20
   }

``sizes::load`` reads a table without limiters as a bare bridge. A table with limiters must hold
all three, dc with high VOUT, rfp with RFP and rfn with RFN, and each count must be a positive
whole number. Anything else is refused with the limiter and the field.

The netlist writer puts the limiters inside the rectifier subcircuit, one line for each stack
device and each segment. The shunt is one instance of the kit's sg13_hv_pmos with m set to its
finger count. The project writes no m on its own subcircuits, but a kit device may carry one,
and LVS matched the shunts against their tiled fingers, 28 devices of implant-6m78 in all, in
the signoff run of commit fa0fbf3. The DC limiter of implant-6m78 reads as follows.

.. code-block:: text

   XLDC_ST1 ldc_gate ldc_gate VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1
   XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
   XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
   XLDC_R1 VOUT ldc_r1 VSS rppd w=0.5u l=25u b=0
   ...
   XLDC_R8 ldc_r7 ldc_shunt VSS rppd w=0.5u l=25u b=0
   XLDC_SH VSS ldc_shunt VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=20

Layout
------

The limiter's own devices lie in three hand-drawn leaves, limiter_stack, limiter_sense and
limiter_resistor, and the shunt is tiled from the PMOS finger leaf (``doc/leaf_cells.rst``).
Each limiter PMOS lies in an n+ ring of its own well and each limiter NMOS in the p+ ring of the
sense leaf, which the guard-ring check of ``make check`` holds. The floorplan tiles each
limiter as a block between a HIGH and a VSS rail and places the three blocks beside the
bridge, rfp to its left, rfn and dc to its right (``doc/rectifier_layout.rst``). The tiler
labels GATE, SHUNT and each stackK on Metal2 with the limiter's prefix, and the limit bench
reads ``v(xdut.ldc_gate)`` and the other inner nets by these names. In implant-6m78 the
limiters widen the cell from 16992.7 um2 to 32540.6 um2 in the floorplan of commit fa0fbf3, and
the signoff run of that commit read an area of 32541 um2. The area that report.txt prints is
that of the bridge alone, which the finger search prices.

The test cell ``layout/test/test_limiter.mag`` holds one limiter of the DC form, one stack
device, 8 segments and 40 shunt fingers, and is signed off alone in ``signoff/leaves.toml``
with the row limiter_threshold and the planted fault limiter_short, a strip of Metal1 in the
sense leaf that shorts GATE to VSS and must fail LVS (``doc/leaf_cells.rst``). The same patch
failed LVS of implant-6m78 in the signoff run of commit fa0fbf3.

Relations
---------

The engine reads each limiter device from a table of its own, swept in ngspice as the cell
connects it (``doc/device_tables.rst``). limiter_stack is the stack PMOS, diode-connected with
its well at its source. limiter_mirror and limiter_sense are the two NMOS, each diode-connected.
The shunt is read from pmos_stack, the PMOS leaf finger with its well at its source. Widths and
lengths come from the leaves.

**Stack.** At a stack current Is the voltage across n stack devices and the mirror is
n Vsd(Is) + Vgs(Is). The engine caches both over a logarithmic grid of Is, 20 points a decade,
within the forward range of both tables, and inverts the sum by interpolation in the logarithm
of the current. It refuses a voltage outside that range.

**Current at a voltage.** The stack current sets the mirror's gate. The sense NMOS carries its
saturated current at that gate, or V / (N Rseg) where SHUNT would otherwise fall below VSS. The
shunt fingers conduct at a gate drive equal to the drop across the pull-up, Isense N Rseg.

.. math::

   I = I_s + \min\left( I_{sense}(V_{gs}), \frac{V}{N R_{seg}} \right)
       + M \, I_{finger}(I_{sense} N R_{seg})

The sense NMOS and the shunt finger are read from diode-connected sweeps, at a drain voltage
equal to the gate voltage. Their drains sit higher once the limiter conducts, and the tables
leave out the rise of the current with the drain voltage.

**Voltage at a current.** 32 steps of bisection over the range of the stack curve, capped at
the top of the shunt finger's table, give the voltage at which a limiter carries a current.
Where the current is not reached at the top of the tables, the voltage is known only to lie
above it.

**Clamp bound.** At 5.0 V of amplitude the peak current I of the bridge satisfies
5.0 - I (Rs + Rw) - VP - VN = Vout, with Rw the conduction path of the floorplan's strap model,
VP the PMOS drop at I / NP and VN the opposite NMOS drop at I / NN, its gate at Vout + VP, as in
the conduction relation of ``doc/sizing.rst``. The engine solves it on 80 peak currents, from
the one that leaves 1.0 V downwards until the NMOS gate leaves its table. The clamp bound at an
output is 3.3 V less VP and VN there, interpolated at the output. The bound thus counts the
full differential from the high input to the low one, VOUT and both drops, which lies across
the drain and gate of the NMOS that is off.

**Output at 5.0 V.** At 5.0 V and no load the DC limiter carries all that the bridge drives,
which is more than iclamp, since iclamp is what 5.0 V behind 200 ohm drives into 3.4 V through
ideal switches and the clamp sits about 1 V lower. The engine solves the conduction relation at
5.0 V for 81 loads, from 90 % of the most that the source can deliver down to where the NMOS
gate leaves its table, which gives the current that the bridge drives into each output. The
output at which the DC limiter's current meets it, limit_v, is found by the same bisection, and
the predicted device stress is limit_v plus 3.3 V less the clamp bound there.

**Forced input.** With VOUT held at the DC clamp, a current forced into an input is shared
between the bridge PMOS array of that input, conducting into VOUT, and the RF limiter on it.
The input voltage at which NP fingers and the limiter carry it together is found by the same
bisection. The forced current is (5.0 V - 3.3 V) / Rs, 8.5 mA at 200 ohm, the current that the
full source drives into an input held at the rating.

**Leakage in the prediction.** The predicted efficiency counts the limiters as a loss. The DC
limiter draws its current at the normal output all the time. An RF limiter draws its current at
the normal input peak only while its side conducts, taken as (pi - 2a) / 2pi of the period, a
being the conduction angle. predicted.csv also carries the clamp and the knee of the DC limiter
at each corner, as the clamp bench measures them.

Window
------

Each limiter has a leakage side and a stress side, and its margin on each is a voltage.

.. list-table::
   :header-rows: 1

   * - side
     - DC limiter
     - RF limiter
   * - leakage
     - the voltage at which it draws 1 % of the load, less the normal output
     - the voltage at which it draws 1 % of the load, less the normal input peak
   * - stress
     - the clamp bound at limit_v, less limit_v, the output at 5.0 V and no load
     - 3.3 V less the input that the forced current reaches with VOUT held at the DC clamp

The normal output and input peak are the bridge's at the configuration's amplitude and full load.
iclamp is read from the corners of ``signoff/CONFIG.limits.toml`` and must be the same at every
corner. The margins are taken at every pairing of five processes (tt, ss, ff, sf and fs), three
temperatures (-40, 27 and 85 C) and three passive corners (typ, bcs and wcs), 45 pairings in
all. The bridge figures depend on the process and the temperature, and the passives enter
through the pull-up. A margin whose current lies beyond the tables is known only as a bound, and
report.txt prints it with < or >.

Search
~~~~~~

The options are every combination of 1, 2 or 3 stack devices, 2, 4, 8, 16 or 32 segments and
20, 40 or 80 shunt fingers, 45 in all. The DC limiter is chosen first, as the option whose least
margin over the 45 pairings is greatest. The RF limiters are then chosen in the same way, with
VOUT at the DC clamp of each pairing, and both inputs take the same option. An option whose
least margin is only a bound is passed over where that bound is no greater than the best, and
the search fails where the bound lies above the best. Where the best least margin is negative,
the configuration has no window, and ``bin/rectgen size`` fails before it writes any file,
naming the side, the pairing and the margin of the best option.

The limiters are chosen for the bridge that the finger search has already chosen. Their leakage
enters the predicted efficiency of that bridge, but it does not enter the search itself, and a
configuration without a window is refused rather than searched again.

report.txt prints the chosen options with the pull-up at typ, the per-corner figures and the
least margin of each side with its pairing. The figures below are those of ``bin/rectgen size``
at commit e5063e3, whose choices are those of commit fa0fbf3, the layout of the signoff run.

.. list-table:: limiters chosen at commit e5063e3
   :header-rows: 1

   * - configuration
     - bridge, fingers an array
     - DC limiter
     - RF limiters
     - least margin, DC leakage
     - least margin, DC stress
     - least margin, RF leakage
     - least margin, RF stress
   * - implant-6m78
     - 500 PMOS, 75 NMOS
     - 1 stack device, 8 segments (105.12 kohm), 20 fingers
     - 1 stack device, 2 segments (26.28 kohm), 20 fingers
     - 0.201 V at ff, 85 C, wcs
     - 0.243 V at ss, 27 C, bcs
     - 0.312 V at ff, 85 C, wcs
     - 0.305 V at ss, -40 C, bcs
   * - bench-1m
     - 700 PMOS, 140 NMOS
     - 1 stack device, 8 segments (105.12 kohm), 20 fingers
     - 2 stack devices, 16 segments (210.24 kohm), 80 fingers
     - 0.174 V at ff, 85 C, wcs
     - 0.273 V at ss, 27 C, bcs
     - 0.449 V at ff, 85 C, wcs
     - 0.323 V at ss, -40 C, bcs

The per-corner figures of report.txt follow. clamp_v is the DC limiter at iclamp (2.8 mA),
knee_v at 100 uA, limit_v the output at 5.0 V and no load, bound_v the clamp bound there and
stress_v the predicted device stress, vout_v and vin_v the normal output and input peak,
dc_leak_ua and rf_leak_ua the current of the DC limiter and of one RF limiter there, and
forced_v the input under 8.5 mA.

.. list-table:: implant-6m78, report.txt at commit e5063e3
   :header-rows: 1

   * - corner
     - clamp_v
     - knee_v
     - limit_v
     - bound_v
     - stress_v
     - vout_v
     - dc_leak_ua
     - vin_v
     - rf_leak_ua
     - forced_v
   * - tt
     - 2.2285
     - 2.0027
     - 2.2816
     - 2.7389
     - 2.8427
     - 1.4050
     - 0.4025
     - 1.8965
     - 4.7738
     - 2.7483
   * - ss_cold
     - 2.3115
     - 2.1421
     - 2.3432
     - 2.6684
     - 2.9748
     - 1.3226
     - 0.0114
     - 1.8983
     - 2.8554
     - 2.9096
   * - ff_hot
     - 2.1339
     - 1.8353
     - 2.2166
     - 2.8091
     - 2.7075
     - 1.4879
     - 1.8989
     - 1.8951
     - 6.9820
     - 2.5726
   * - ss_cold_bcs
     - 2.3946
     - 2.2086
     - 2.4230
     - 2.6720
     - 3.0510
     - 1.3226
     - 0.0114
     - 1.8983
     - 2.8554
     - 2.9950

.. list-table:: bench-1m, report.txt at commit e5063e3
   :header-rows: 1

   * - corner
     - clamp_v
     - knee_v
     - limit_v
     - bound_v
     - stress_v
     - vout_v
     - dc_leak_ua
     - vin_v
     - rf_leak_ua
     - forced_v
   * - tt
     - 2.2285
     - 2.0027
     - 2.2842
     - 2.7728
     - 2.8115
     - 1.4295
     - 0.4837
     - 1.9012
     - 0.0714
     - 2.7273
   * - ss_cold
     - 2.3115
     - 2.1421
     - 2.3451
     - 2.6976
     - 2.9474
     - 1.3446
     - 0.0162
     - 1.9022
     - 0.0023
     - 2.8939
   * - ff_hot
     - 2.1339
     - 1.8353
     - 2.2200
     - 2.8474
     - 2.6726
     - 1.5146
     - 2.1512
     - 1.9005
     - 0.4080
     - 2.5478
   * - ss_cold_bcs
     - 2.3946
     - 2.2086
     - 2.4250
     - 2.7005
     - 3.0245
     - 1.3446
     - 0.0162
     - 1.9022
     - 0.0023
     - 2.9769

The predicted stress is highest at ss, -40 C with bcs passives, where the clamp is highest,
and the signoff configuration of implant-6m78 adds that pairing as the corner ss_cold_bcs. The
least DC stress margin of implant-6m78 lies at ss, 27 C with bcs passives, 6 mV under the
margin at ss_cold_bcs, in the report of commit e5063e3. The row clamp_bound holds the clamp bench to
the bound at ss_cold, 2.668 V, which limiter-13.2 of ``tests/limiter.test`` holds to report.txt.

tag-13m56
~~~~~~~~~

tag-13m56 allows 5 uA of leakage, 1 % of its 0.5 mA load, at a normal output near 2.0 V, and
no option meets that and the clamp bound together. ``bin/rectgen size configs/tag-13m56`` at
commit e5063e3 fails with

.. code-block:: text

   rectgen: limiter: tag-13m56 has no window for its DC limiter: none of 45 options fits, the
   best, 2 stack devices, 32 segments and 80 shunt fingers, fails on the stress side at ss,
   -40 C, bcs, its least margin -0.299 V

and the Makefile leaves tag-13m56 out of the configurations it sizes. The best option of each
stack count fails as follows on the bridge of 2 x 350 PMOS and 2 x 70 NMOS fingers. The figures
come from ``limiter::dc_margins`` at commit e5063e3, run from a script that is not kept.

.. list-table:: best DC limiter of each stack count on tag-13m56
   :header-rows: 1

   * - stack devices
     - best option
     - leakage margin
     - stress margin
   * - 1
     - 2 segments, 80 fingers
     - -0.421 V at ff, 85 C, wcs
     - -0.420 V at ss, 85 C, bcs
   * - 2
     - 32 segments, 80 fingers
     - -0.132 V at ff, 85 C, wcs
     - -0.299 V at ss, -40 C, bcs
   * - 3
     - 2 segments, 20 fingers
     - 1.791 V at ff, 85 C, wcs
     - below -0.304 V at ff, 85 C, typ

One stack device fails both sides. Two fail both sides, the stress side by more. Three keep the
leakage side, but the output at 5.0 V lies beyond the tables at ff, 85 C with typ passives, so
the stress margin is known only to lie below -0.304 V.

Benches and rows
----------------

The decks ``benches/limit.sp``, ``benches/clamp.sp`` and ``benches/inputs.sp`` and their
figures are described in ``doc/benches.rst``. The rows that judge them are these.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
     - file
   * - limiter_clamp
     - limit.vout_max_v
     - at most 3.4 V
     - every corner, 5.0 V, no load and 2 mA
     - locked limits
   * - device_stress
     - limit.vstress_max_v
     - at most 3.3 V
     - every corner, 5.0 V, no load and 2 mA
     - locked limits
   * - limiter_clamp_mismatch
     - clamp.vout_v
     - at most 3.4 V
     - 30 samples at tt and ss_cold
     - locked limits
   * - limiter_knee
     - clamp.vknee_v
     - none, stretch
     - 30 samples at tt
     - locked limits
   * - limit_steady_state
     - limit.limit_drift_mv
     - at most 1 mV
     - every corner, 5.0 V, no load and 2 mA
     - signoff/implant-6m78.toml
   * - clamp_bound
     - clamp.vout_v
     - at most 2.668 V
     - 30 samples at ss_cold and ss_cold_bcs
     - signoff/implant-6m78.toml
   * - input_clamp
     - inputs.vin_max_v
     - at most 3.3 V
     - 30 samples at tt, ss_cold and ss_cold_bcs
     - signoff/implant-6m78.toml
   * - limiter_threshold
     - limiter.vknee_v
     - 1.55 V to 2.6 V
     - test_limiter at tt, ss_cold and ff_hot
     - signoff/leaves.toml

Every corner is tt, ss_cold, ff_hot and ss_cold_bcs, the last being ss at -40 C with bcs
passives and the locked supply and parameters. The limiter rows run at no load as well as at
full load, and no load gives the higher clamp and stress. The decks give every
node 1 Tohm to ground for the bodies of the rppd segments, which reach only capacitors in an
extraction (``doc/benches.rst``).

``make reduction`` runs the limit bench at ss_cold, 5.0 V and no load on the reduced and on
Magic's full netlist and fails where vstress_max_v differs by more than 10 mV
(``doc/extraction.rst``). limiter-13.1 and limiter-13.3 of ``tests/limiter.test`` hold the
engine to simulations of its own netlist.

Results
-------

implant-6m78
~~~~~~~~~~~~

The signoff run of commit fa0fbf3 (``signoff run signoff/implant-6m78.toml``, on the reduced
extraction) met every limiter row. The run as a whole failed on dc_output and on the missing LEF
view, both listed on signoff/pending. The limit bench gave these figures.

.. list-table:: limit bench at 5.0 V, signoff run of commit fa0fbf3
   :header-rows: 1

   * - corner
     - vout_max_v, no load
     - vout_max_v, 2 mA
     - vstress_max_v, no load
     - vstress_max_v, 2 mA
     - limit_drift_mv, no load
     - limit_drift_mv, 2 mA
   * - tt
     - 2.29996
     - 2.22531
     - 2.86839
     - 2.80074
     - 0.393
     - 0.326
   * - ss_cold
     - 2.35779
     - 2.29115
     - 2.99289
     - 2.93377
     - 0.535
     - 0.487
   * - ff_hot
     - 2.23231
     - 2.14952
     - 2.73298
     - 2.65745
     - 0.416
     - 0.342
   * - ss_cold_bcs
     - 2.43938
     - 2.36538
     - 3.07379
     - 3.00658
     - 0.377
     - 0.320

The worst device stress is 3.0738 V at ss_cold_bcs and no load, 0.226 V under the rating. The
same bench on the schematic, ``signoff sim signoff/implant-6m78.toml limit --corner ss_cold_bcs
--schematic`` on the same tree, gave 2.4268 V and 2.3614 V of vout_max_v and 3.0481 V and
2.9874 V of vstress_max_v at no load and full load, so the extraction adds 26 mV of stress
there. In ``make reduction`` at commit fa0fbf3 the limit bench at ss_cold, 5.0 V and no load
gave 2.99289 V of vstress_max_v on the reduced netlist against 2.99335 V on Magic's full
netlist, and 2.35779 V against 2.35830 V of vout_max_v.

.. list-table:: mismatch rows, 30 samples each, signoff run of commit fa0fbf3
   :header-rows: 1

   * - row
     - corner
     - least (V)
     - greatest (V)
     - mean (V)
     - standard deviation (mV)
     - limit (V)
   * - limiter_clamp_mismatch
     - tt
     - 2.2024
     - 2.2672
     - 2.2391
     - 15.4
     - 3.4
   * - limiter_clamp_mismatch, clamp_bound
     - ss_cold
     - 2.2932
     - 2.3559
     - 2.3287
     - 15.0
     - 3.4, 2.668
   * - limiter_knee
     - tt
     - 1.9509
     - 2.0115
     - 1.9851
     - 14.5
     -
   * - input_clamp
     - tt
     - 2.7304
     - 2.7916
     - 2.7657
     - 14.8
     - 3.3
   * - input_clamp
     - ss_cold
     - 2.8998
     - 2.9545
     - 2.9321
     - 14.0
     - 3.3

The means and standard deviations are taken from values.csv of that run. clamp_bound and
limiter_clamp_mismatch at ss_cold judge the same 30 runs of the clamp bench. The two project
rows were widened to ss_cold_bcs after that run. The signoff run of the CI run that
``doc/budget.rst`` names gave these figures there.

.. list-table:: mismatch at ss_cold_bcs, 30 samples each
   :header-rows: 1

   * - row
     - least (V)
     - greatest (V)
     - mean (V)
     - standard deviation (mV)
     - limit (V)
   * - clamp_bound
     - 2.3735
     - 2.4379
     - 2.4099
     - 15.3
     - 2.668
   * - input_clamp
     - 2.9822
     - 3.0412
     - 3.0165
     - 14.6
     - 3.3

test_limiter
~~~~~~~~~~~~

The leaf signoff run on the files of commit fa0fbf3 met limiter_threshold at every corner.
vclamp_v is printed by the same runs and judged by no row.

.. list-table:: test_limiter, extracted, leaf signoff run on the files of commit fa0fbf3
   :header-rows: 1

   * - figure (V)
     - tt
     - ss_cold
     - ff_hot
   * - vknee_v
     - 1.9623
     - 2.1150
     - 1.7775
   * - vclamp_v
     - 2.1544
     - 2.2593
     - 2.0328
   * - engine, knee at 100 uA
     - 1.9787
     - 2.1256
     - 1.8004
   * - engine, clamp at 2.8 mA
     - 2.1599
     - 2.2587
     - 2.0461

The engine's figures for the test cell's option were taken with ``limiter::voltage`` at commit
d01b020, whose engine is that of fa0fbf3, from a script that is not kept.

Engine against simulation
-------------------------

The engine's DC figures of implant-6m78 were compared with the clamp and inputs benches on the
engine's netlist ``build/implant-6m78/rectifier_implant_6m78.spice``, the schematic that the
signoff run of commit fa0fbf3 read, without mismatch. The runs went through ``spice::run`` at
commit d01b020, whose engine and benches are those of fa0fbf3, with the parameters of
``signoff/implant-6m78.limits.toml`` and the corner ss_cold_bcs of
``signoff/implant-6m78.toml``, from a script that is not kept. limiter-13.1 of
``tests/limiter.test`` holds the clamp and the knee to these benches within 50 mV at tt and
ss_cold.

.. list-table:: engine against the schematic, implant-6m78
   :header-rows: 1

   * - corner
     - clamp_v, engine
     - vout_v, clamp bench
     - knee_v, engine
     - vknee_v, clamp bench
     - forced_v, engine
     - vin_max_v, inputs bench
   * - tt
     - 2.2285
     - 2.2267
     - 2.0027
     - 1.9879
     - 2.7483
     - 2.7459
   * - ss_cold
     - 2.3115
     - 2.3163
     - 2.1421
     - 2.1330
     - 2.9096
     - 2.9131
   * - ff_hot
     - 2.1339
     - 2.1236
     - 1.8353
     - 1.8138
     - 2.5726
     - 2.5618
   * - ss_cold_bcs
     - 2.3946
     - 2.3977
     - 2.2086
     - 2.1981
     - 2.9950
     - 2.9973

The clamp agrees within 11 mV, the knee within 22 mV and the forced input within 11 mV.

The stress side is predicted at the output at 5.0 V and no load, limit_v. At ss_cold_bcs the
engine puts limit_v at 2.4230 V and the stress at 3.0510 V, against a highest VOUT of 2.4268 V
and a stress of 3.0481 V on the schematic and 2.4394 V and 3.0738 V on the extraction.
limiter-13.4 of ``tests/limiter.test`` holds the engine's stress at ss_cold and no load to the
limit bench on the engine's netlist within 20 mV, and at commit e5063e3 read 2.9748 V against
2.9679 V. Before that commit the engine took the stress at the clamp at iclamp, 2.8 mA, which
lies 32 mV under the schematic's highest VOUT at ss_cold_bcs, since at 5.0 V and no load the
bridge drives about 3.8 mA into the limiter. Its stress margins were then 24 mV too high on the
schematic and 50 mV on the extraction, and limiter-13.4 failed at commit e3a9f78, 2.9445 V
against 2.9679 V.

Leakage
-------

**DC limiter near 2.0 V.** With VOUT held and both inputs at VSS, an operating point of the
engine's netlist of implant-6m78 at ss_cold draws 4.748 uA from VOUT at 2.0 V and 5.502 uA at
2.03 V. The engine puts the DC limiter at 4.386 uA and 4.987 uA, 7.6 % and 9.4 % low. Most of it
is the sense current through the pull-up, 4.21 uA of the engine's 4.386 uA at 2.0 V. At
implant-6m78's own normal output, 1.32 V at ss_cold, the limiter draws 0.011 uA. The same DC
limiter would draw more than the 5 uA that tag-13m56 allows at ss_cold, where that
configuration's output lies near 2.03 V. The operating points are those of
``tests/cases/limiter_engine/leakage.sp``, run through ``spice::run`` at commit d01b020 from a
script that is not kept, and limiter-13.3 of ``tests/limiter.test`` repeats the one at 2.0 V.

**RF limiters.** At the normal input peak of implant-6m78, 1.90 V at every corner, the report of
``bin/rectgen size`` at commit e5063e3 puts each RF limiter at 2.86 uA at ss_cold, 4.77 uA at tt and 6.98 uA at ff_hot, against the
20 uA that is 1 % of its 2 mA load. The same figure for tag-13m56 at ff_hot, to be held under
1 % of its load, waits on a DC limiter window for that configuration (``tag-13m56:spec``).

What was not run
----------------

* device_stress and limiter_clamp run without mismatch. The mismatch rows use the DC benches.
* Of the crossings of process, temperature and passives only ss_cold_bcs runs. The rest wait on
  ``rectgen:study:crossings``.
* No bench isolates how fast an RF limiter answers within a carrier period. The DC limiter
  alone is sized to hold the stress, and the limit bench measures the stress of the whole block
  with the RF limiters in place.
* The current that the RF limiter wells inject into the substrate when an input falls below VSS
  is not simulated (design review R22).
* The limiters of bench-1m are sized and written to its netlist, but it has no layout and its
  limiter benches were not run. tag-13m56 has no netlist.

Known misses
------------

.. list-table::
   :header-rows: 1

   * - entry on signoff/pending
     - miss
   * - ``rectgen:test:limiter-13.3``
     - At 1.5 V and ff_hot the engine puts the DC limiter at 2.009 uA against 2.349 uA from the
       operating point, 14.5 % low, which fails the 10 % of the test. The same operating point
       without the limiter lines draws 0.128 uA through the bridge PMOS, which the engine's
       limiter current leaves out. Against the 2.221 uA that remains, the engine is 9.5 % low.
       Both operating points were run as those of the leakage paragraph.
   * - ``tag-13m56:spec``
     - The engine refuses tag-13m56, since its DC limiter has no window. The RF limiter current
       at its normal input peak at ff_hot waits on that window too.
