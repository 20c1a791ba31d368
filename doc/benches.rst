Benches
=======

The rectifier is signed off with the ngspice decks ``benches/steady.sp`` and
``benches/settle.sp`` and the three limiter decks of the last section. The first two include ``benches/steady_search.inc``, which holds the source, the
load, the reservoir, the block and the search for the periodic steady state, and
``benches/cpu_time.inc``, which prints the CPU time of the run. signoff runs each deck at every
corner on the reduced extraction of ``doc/extraction.rst`` and supplies the models, the temperature and the parameters of
the corner.

Test circuit
------------

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - source
     - two sine sources of amplitude vdd / 2 at fcarrier in series, zero phase at t = 0, their
       midpoint tied to ground through 1 Gohm
   * - source resistance
     - rsource / 2 in each leg, with a zero-volt source in each leg to measure the pin current
   * - block
     - ``Xdut RFP RFN VOUT 0 rectifier_implant_6m78``
   * - load
     - DC current iload from VOUT to ground
   * - reservoir
     - creservoir from VOUT to ground, off chip

Steady-state search
-------------------

The search never starts from a predicted figure. Each step runs a window of carrier periods
with VOUT set by ``.ic`` to the start value, after a full operating point, and takes the
residue, VOUT at the end of the window less the start. The first two windows start from fixed
values, and secant steps follow until a window repeats within the tolerance or the count of
steps runs out. The start is changed with ``alterparam`` and ``reset``, and the search values
are kept in set variables, because a vector belongs to the plot of the run that made it. The
last window is measured in either case, so a search that did not converge shows in drift_mv.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - start_low, start_high
     - 1.0 V, 2.0 V
     - the two fixed starts
   * - window_periods
     - 8
     - carrier periods in one window
   * - search_steps
     - 8
     - largest number of secant steps
   * - search_tolerance
     - 20 uV
     - residue at which a window repeats
   * - search
     - 1
     - 0 measures the first window without a search
   * - points_per_period
     - 100
     - largest time step, as a fraction of the carrier period
   * - solver_reltol
     - 1e-3
     - ngspice reltol
   * - solver
     - KLU
     - a fixed ``.options klu`` line, since an option takes no parameter

On implant-6m78 the search took five windows at every corner in the CI runs of commits 1521dc4
and cb25ff9, the two fixed starts and three secant steps, so a steady run
cost 40 carrier periods.

The solver, reltol and the step were chosen against tight settings, reltol 1e-5 and a step of a
400th of the period on Sparse. A setting is kept only if every steady figure and t90 stay within
1 % of the tight run and drift_mv within 1 % of its limit. ``tests/benches.test`` holds the
bench settings to this rule at ss_cold on the schematic. It runs the tight reference through
``tests/cases/benches/steady_sparse.sp`` and ``settle_sparse.sp``, which put ``.options sparse``
after the bench, because the last solver option of a deck is the one used, and it reads the
solver of each run from the ngspice log. The reference stays on Sparse because the kit's
``.spiceinit`` leaves KLU off as not yet right for every simulation.

KLU leaves every figure of the full extracted netlist unchanged in its printed digits and
cuts the CPU time of a steady run by 43 % and of a settle run by 45 %. On the schematic
of four devices it gains nothing, and the reduced netlist of sign-off lies between the
two. On that netlist, at k = 25, the steady figures at ss_cold came out the same in every
printed digit with and without KLU, in the runs of ``doc/extraction.rst`` at commit 1baf7cf
and before it. A step of a 50th of the period lowers ripple_mv at ss_cold by 1.0 %, at the edge of
the rule. ripple_mv is the spread of the simulated points, which a coarser step places
further from the peaks. A 20th moves ripple_mv by up to 9 % and drift_mv by up to 0.24 mV,
and the search takes up to its full count of windows, twice the periods, so the run saves
little time. The step therefore stays at a 100th. reltol 2e-3 passes but saves no CPU time
on the full netlist, so reltol stays at 1e-3.

The figures below were made at ss_cold at commit 5d5d761 by ``spice::run`` on
``benches/steady.sp`` and ``benches/settle.sp`` with ``-params`` holding the corner's
parameters from ``signoff/implant-6m78.limits.toml`` and the listed solver_reltol
and points_per_period. KLU was switched on by a deck holding ``.options klu`` and
an include of the bench. The schematic is the netlist that ``netlist::write`` makes
from the size table of the first bridge, now ``tests/cases/sizes/bridge_100_25.tcl``, and the full netlist is Magic's R and C extraction
``build/full/rectifier_implant_6m78.spice``, with 250 fingers and 7228 resistors. Repeated
runs of the schematic differ in CPU time by up to a quarter, so they show no difference
between the solvers. The same sweep at tt on the schematic put ripple_mv 0.6 % to 0.9 %
low at a 50th of the period and failed ripple_mv at a 20th.

.. list-table:: steady bench at ss_cold
   :header-rows: 1

   * - netlist
     - solver, reltol, step
     - vout_v
     - ripple_mv
     - pce_pct
     - drift_mv
     - steady_periods
     - steady_cpu_s
   * - schematic
     - Sparse, 1e-5, T/400
     - 1.23989
     - 3.474
     - 64.001
     - 0.010
     - 40
     - 1.33
   * - schematic
     - Sparse, 1e-3, T/100
     - 1.23972
     - 3.466
     - 63.9526
     - 0.009
     - 40
     - 0.35
   * - schematic
     - KLU, 1e-3, T/100
     - 1.23972
     - 3.466
     - 63.9526
     - 0.009
     - 40
     - 0.38
   * - schematic
     - KLU, 2e-3, T/100
     - 1.23981
     - 3.463
     - 63.979
     - 0.009
     - 40
     - 0.31
   * - schematic
     - Sparse, 1e-3, T/50
     - 1.2394
     - 3.439
     - 63.8328
     - 0.002
     - 40
     - 0.42
   * - schematic
     - KLU, 1e-3, T/50
     - 1.23945
     - 3.440
     - 63.8634
     - 0.001
     - 40
     - 0.30
   * - schematic
     - KLU, 1e-3, T/20
     - 1.23546
     - 3.516
     - 63.6362
     - 0.114
     - 80
     - 0.40
   * - full
     - Sparse, 1e-5, T/400
     - 1.23496
     - 3.464
     - 63.7218
     - 0.008
     - 40
     - 141.92
   * - full
     - Sparse, 1e-3, T/100
     - 1.23482
     - 3.453
     - 63.6301
     - 0.009
     - 40
     - 35.62
   * - full
     - KLU, 1e-3, T/100
     - 1.23482
     - 3.453
     - 63.6301
     - 0.009
     - 40
     - 20.42
   * - full
     - KLU, 2e-3, T/100
     - 1.23486
     - 3.455
     - 63.6945
     - 0.008
     - 40
     - 20.15
   * - full
     - KLU, 1e-3, T/20
     - 1.23142
     - 3.760
     - 63.6209
     - 0.245
     - 80
     - 19.11

.. list-table:: settle bench at ss_cold
   :header-rows: 1

   * - netlist
     - solver, reltol, step
     - t90_us
     - settle_periods
     - settle_cpu_s
   * - schematic
     - Sparse, 1e-5, T/400
     - 17.2283
     - 156.808
     - 6.00
   * - schematic
     - Sparse, 1e-3, T/100
     - 17.2283
     - 156.809
     - 0.96
   * - schematic
     - KLU, 1e-3, T/100
     - 17.2281
     - 156.807
     - 1.02
   * - schematic
     - KLU, 2e-3, T/100
     - 17.2287
     - 156.817
     - 0.92
   * - schematic
     - KLU, 1e-3, T/50
     - 17.2289
     - 156.818
     - 0.63
   * - schematic
     - KLU, 1e-3, T/20
     - 17.1563
     - 196.345
     - 0.67
   * - full
     - Sparse, 1e-3, T/100
     - 17.3012
     - 157.303
     - 134.7
   * - full
     - KLU, 1e-3, T/100
     - 17.3012
     - 157.303
     - 73.5

Figures
-------

.. list-table::
   :header-rows: 1

   * - deck
     - figure
     - definition
   * - steady
     - vout_v
     - mean VOUT over the last six whole periods of the last window
   * - steady
     - ripple_mv
     - peak to peak VOUT over the same periods
   * - steady
     - pce_pct
     - iload times vout_v over the mean of v(RFP) i(RFP) + v(RFN) i(RFN) over the same periods
   * - steady
     - drift_mv
     - magnitude of the change of mean VOUT between the two halves of those periods
   * - steady
     - steady_periods, steady_cpu_s
     - carrier periods simulated and CPU seconds of the run
   * - settle
     - t90_us
     - time from rest at which VOUT first crosses 90 % of the output that the same deck's
       search finds at the same corner
   * - settle
     - settle_periods, settle_cpu_s
     - carrier periods simulated, search included, and CPU seconds of the run

drift_mv is printed unsigned, because signoff fails a figure that meets a lone maximum only by
being negative. It is listed in the bench's ``as_printed``, because a converged drift of a few
microvolts would otherwise be taken for a figure that lacks its unit's prefix.

The settle deck runs from rest with a stop at the crossing or at 52 us. A missing crossing
fails the measure of t90_us, so the figure is not printed and the row fails.

The CPU time is read by the deck itself from ``/proc``, since ngspice keeps none in a variable,
and is good to 10 ms on Linux.

Limiter benches
---------------

The DC limiter and the two RF limiters are judged by three more decks. ``benches/limit.sp``
runs the rectifier in its periodic steady state at the amplitude of the limit rows, and
``benches/clamp.sp`` and ``benches/inputs.sp`` are DC decks, quick enough to be run for every
mismatch sample. The limit rows set vdd to 5.0 V through their ``at``, at no load and at
full load. The DC decks read iclamp from the corner's parameters, and a deck run without it
fails on the undefined parameter.

The bodies of the rppd segments are nets of their own in an extraction and reach only
capacitors, which leaves the operating point singular. The limiter decks and
``benches/steady_search.inc`` therefore set ``.options rshunt = 1e12``, 1 Tohm from every
node to ground, which draws less than 20 nA over the whole extracted netlist.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - analysis
   * - limit
     - the test circuit of the steady bench, included from ``benches/steady_search.inc``
     - the steady-state search of that file, from the starts below
   * - clamp
     - RFP and RFN held at VSS by 0 V sources, no load, iclamp forced into VOUT
     - an operating point at iclamp, then a DC sweep of the forced current from 0 to iclamp
       in sweep_points steps
   * - inputs
     - VOUT and each input tied through switched resistors, iclamp and iforce as current
       sources
     - three operating points in one run, changed with ``alterparam`` and ``reset``

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - start_low, start_high
     - 2.2 V, 2.6 V
     - the two fixed starts of the limit search, near the clamped output
   * - knee_current
     - 100 uA
     - current into VOUT at which vknee_v is read
   * - sweep_points
     - 280
     - steps of the current sweep of the clamp deck
   * - iforce
     - 8.5 mA
     - (5.0 V - 3.3 V) / 200 ohm, the current that the full source drives into an input held
       at 3.3 V
   * - tie_closed, tie_open
     - 1 mohm, 1 Tohm
     - a closed and an open tie of the inputs deck

The inputs deck first forces iclamp into VOUT with both inputs tied to VSS, which gives the
clamped output in the same way as the clamp deck. It then holds VOUT at that value with a voltage
source and forces iforce into RFP with RFN tied to VSS, and last into RFN with RFP tied. A
source cannot be removed by ``alterparam``, so every tie is a resistor whose value the phase
sets. Either value leaves an error below 10 uV at these currents. All three operating points
belong to one run, so one mismatch sample serves both inputs.

The device stress is read from node voltages alone, over the pairs of terminals that the
limiter's design gives: every pair of VOUT, RFP, RFN and VSS that a bridge transistor spans,
and HIGH, GATE, SHUNT and VSS of each limiter. The drop from HIGH to GATE bounds each stack
PMOS, so the nodes between them are not probed. Each inner net is probed in the block as
``v(xdut.ldc_gate)``, and likewise for the shunt and the RF limiters.

.. list-table::
   :header-rows: 1

   * - deck
     - figure
     - definition
   * - limit
     - vout_max_v
     - largest VOUT over the last six whole periods of the last window
   * - limit
     - vstress_max_v
     - largest magnitude of any terminal pair over the same periods
   * - limit
     - limit_drift_mv
     - as drift_mv of the steady bench
   * - limit
     - limit_periods, limit_cpu_s
     - carrier periods simulated and CPU seconds of the run
   * - clamp
     - vout_v
     - VOUT with iclamp forced into it
   * - clamp
     - vknee_v
     - VOUT where the forced current is knee_current, interpolated on the sweep
   * - inputs
     - vin_max_v
     - the higher of the two forced input voltages
   * - inputs
     - vin_clamp_v
     - the clamped VOUT at which both inputs were forced

A measure in ngspice reads zero over an empty stretch, or one past the end of the data, and a
failed measure leaves its vector as it was. Each deck therefore sets every measured vector
below any value that it can take before measuring it, checks that the window of the limit
deck holds whole periods and that its last transient reached the end, and on any failure
prints an error line and leaves ngspice with exit code 1 before it prints a figure. A window
of two periods or fewer holds no whole period to measure, and a knee current above iclamp
lies outside the sweep.

The figures below were made by ``spice::run`` on the netlist
``tests/cases/limiter/rectifier_implant_6m78.spice``, the engine's bridge with one stack
device, 8 segments and 40 shunt fingers in the DC limiter and two stack devices, 8 segments
and 40 fingers in each RF limiter, with the corners' parameters from
``signoff/implant-6m78.limits.toml`` and no mismatch, at commit b4d6d63.

.. list-table:: limiter benches on the netlist
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
   * - vout_max_v, no load
     - 2.21053
     - 2.29437
   * - vout_max_v, 2 mA
     - 2.15944
     - 2.24968
   * - vstress_max_v, no load
     - 2.77263
     - 2.92571
   * - vstress_max_v, 2 mA
     - 2.72404
     - 2.88289
   * - vout_v
     - 2.15343
     - 2.25844
   * - vknee_v
     - 1.96272
     - 2.11533
   * - vin_max_v
     - 2.6754
     - 2.86202

At tt a limit run took 1.4 to 1.8 s of CPU time and 32 or 40 carrier periods.

Runner
------

``engine/spice.tcl`` runs a deck on a netlist at a named corner, in a folder of its own with a
copy of the kit's ``.spiceinit``, one thread and the corner's ``.lib`` sections, in the order
that signoff uses. It returns every figure printed as ``name = number`` and fails on an ngspice
error line, a failed measure, a non-zero exit, a figure that is not a finite number (nan and
inf among them) or a required figure that is missing. The project's tests run the benches on
the schematic through it.

An ngspice run that has not ended after ``spice::guard_s`` seconds, 900 by default, is killed
and fails with "ngspice ran past the guard of N s and was stopped", naming its deck and log. The
guard is far above the longest run that ``doc/budget.rst`` measures, so it only catches a
process that never ends. The length of every bench is still set by its count of carrier
periods.
