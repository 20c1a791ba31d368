Benches
=======

The rectifier is signed off with two ngspice decks, ``benches/steady.sp`` and
``benches/settle.sp``. Both include ``benches/steady_search.inc``, which holds the source, the
load, the reservoir, the block and the search for the periodic steady state, and
``benches/cpu_time.inc``, which prints the CPU time of the run. signoff runs each deck at every
corner on the extracted netlist and supplies the models, the temperature and the parameters of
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

On implant-6m78 the search took five windows at every corner in the CI run of commit 1521dc4
described in ``doc/budget.rst``, the two fixed starts and three secant steps, so a steady run
cost 40 carrier periods. The looser settings are held against reltol 1e-5 with a step of a
400th of the period by ``tests/benches.test``, which requires every steady figure and t90 at
ss_cold on the schematic to stay within 1 % of the tight run, and drift_mv within 1 % of its
limit.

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

Runner
------

``engine/spice.tcl`` runs a deck on a netlist at a named corner, in a folder of its own with a
copy of the kit's ``.spiceinit``, one thread and the corner's ``.lib`` sections, in the order
that signoff uses. It returns every figure printed as ``name = number`` and fails on an ngspice
error line, a failed measure, a non-zero exit, an unreadable figure or a required figure that
is missing. The project's tests run the benches on the schematic through it.
