Sizing engine
=============

The engine sizes the four-transistor bridge of "An Inductive Coupling Based CMOS Wireless
Powering Link for Implantable Biomedical Applications" (section II.B) for each configuration.
From the configuration and the device tables it derives the feasibility bounds, searches the
finger counts of the two PMOS and the two NMOS arrays, predicts every figure at tt, ss_cold and
ff_hot, and writes the files from which make builds the netlist and the layout.

.. code-block:: sh

   bin/rectgen size configs/implant-6m78
   bin/rectgen predict configs/implant-6m78 --sizes build/implant-6m78/sizes.tcl

``size`` writes build/NAME and prints the verdict. ``predict`` prints ``CORNER FIGURE = VALUE``
for vout_v, pce_pct, ripple_mv and t90_us of any size table. The relations are in
``engine/relations.tcl``, the search and the cost model in ``engine/sizing.tcl``, and the
writers in ``engine/writers.tcl``. The strap widths and the floorplan come from
``engine/straps.tcl`` and ``engine/floorplan.tcl``, described in ``doc/rectifier_layout.rst``.

Files written
-------------

.. list-table::
   :header-rows: 1

   * - file in build/NAME
     - contents
   * - sizes.tcl
     - finger counts, rows, stripes, feeds and strap widths of the chosen bridge, and the
       stack, segments and shunt fingers of its three limiters
   * - CELL.spice
     - the schematic, written from sizes.tcl alone by ``engine/netlist.tcl``
   * - predicted.csv
     - vout_v, pce_pct, ripple_mv and t90_us at each corner with the limiters' leakage counted
       as a loss, the DC limiter's clamp and knee as the clamp bench gives them, and the three
       feasibility bounds
   * - CELL.layout.tcl
     - the Magic script that tiles the cell, holding its floorplan as data
   * - report.txt
     - the bounds, the verdict and what binds, the sizes, area, path resistance, the
       switching-delay bound, the reservoir window, the limiters with their figures and least
       margins (``doc/limiters.rst``), the predicted figures and the estimated cost of each
       bench
   * - benches/
     - the shared benches, the limiter benches among them, with the configuration's cell in
       place of rectifier_implant_6m78

Relations
---------

The corners are tt (tt, 27 C), ss_cold (ss, -40 C) and ff_hot (ff, 85 C). Every device figure
comes from the device tables of ``doc/device_tables.rst`` at the corner's process and
temperature. The passive corners do not enter, as the bridge holds no kit resistor or capacitor.

**Conduction.** A full-wave bridge fed by Vs through R delivers

.. math::

   I_{out} = \frac{V_s}{\pi R} \left( 2 \cos a - (\pi - 2a) \sin a \right),
   \qquad \sin a = \frac{V_{out} + V_P}{V_s}

The load fixes the conduction angle a. The NMOS of the conducting pair and the straps carry the
current in series with the source, so their resistances join it, R = Rs + rN / NN + Rw. The PMOS
drop VP stands in the relation as the drop of the path. Both are taken at the peak current
Vs (1 - sin a) / R. VP is the forward drop of one PMOS finger at the peak over NP fingers, and
rN is the drop of one NMOS finger, drain below ground, at the peak over NN fingers divided by that
current, with the opposite input, Vout + VP, as its gate drive. Rw is the worse conduction path
of the floorplan's strap model. The peak depends on R and the gate drive on Vout, so both are
iterated from the ideal bridge until the output moves by less than 10 uV.

**Losses.** The PMOS loss integrates the finger drop at the current of each instant over the
conduction window. The NMOS and strap losses are resistive, 2 rN / NN Irms^2 and 2 Rw Irms^2,
with the RMS current of one device over a period. The reverse leakage of the PMOS at -Vout
costs NP Ileak Vout. The gate charge of the switches is driven by the coil after the source
resistance and is no loss. The efficiency is Pout / (Pout + losses).

**Ripple.** The reservoir gives the load current where the bridge current falls below it, from
the falling crossing of one window to the rising crossing of the next, and the ripple is that
charge over the reservoir.

**Settling.** The bridge current into an output held at V, with no load, follows from the same
relation solved for the angle at which Vs sin a - VP = V. t90 integrates C dV / (I(V) - Iout)
from rest to 90 % of the predicted output.

**Switching delay.** Equation (3) of "Development of Power Recovery Circuit for Bio-Implantable
Stimulator" (section on the rectifier), with the natural logarithm, gives the least W/L of the
NMOS switch that charges the input node within 5 % of the carrier period. The node holds the
gate and drain capacitance of one NMOS array and the source junctions of one PMOS array. The
threshold and mu Cox come from the NMOS table at Vgs 1.0 and 1.5 V. The bound is printed and
sets no size. In the reports of the CI run of commit 49c833a it asked for a W/L of 1.0 to 4.3
against 1556 to 3111.

**Feasibility.** With no drop, the relation gives the ideal bound Vs sin a at the load, the
largest load at which the target output is reachable and the smallest amplitude that reaches it
at the load. The reservoir window is the least reservoir that keeps the predicted ripple within
the ripple row and the largest that keeps t90 within the settling row.

Search
------

The search tries PMOS counts from 10 to 1000 fingers an array, each with NMOS shares of 0.1 to
0.5, rounded to multiples of 5 that the strap chooser can tile. A candidate is kept where its
simulation cost lies within the budget and its area within the area row. Among those, it takes
the highest efficiency at the worst corner whose worst-corner output meets the target, or,
where none does, the highest worst-corner output. What binds is the physics where the ideal
bound lies below the target, and of the area and the budget the one that turned away the
smallest bridge.

The cost of a bridge is counted in carrier periods: 40 for each steady bench, 40 and up to
52 us of carrier for each settle bench and 80 for the two loads of the limit bench, at three
corners, on the reduced netlist of about one device per 25 fingers, and 80 periods of the full
netlist for the second simulation. A device of the reduced netlist costs 4.8 ms a period and a
finger of the full netlist 3.1 ms, from probe runs on an earlier engine-sized implant-6m78
without limiters, against which ``doc/budget.rst`` sets the costs of the CI run. The budget is 640 s of CPU a configuration, so that three configurations take
about 16 of CI's 60 minutes on two cores.

Verdicts
--------

The figures are those of ``bin/rectgen size`` at commit 4fd807e, which wrote the same
report.txt in the CI run of commit 49c833a.

.. list-table::
   :header-rows: 1

   * - configuration
     - ideal bound (V)
     - largest load at 2.0 V (mA)
     - smallest amplitude (V)
     - verdict
     - binds
     - bridge, fingers an array
   * - implant-6m78
     - 1.914
     - 1.763
     - 3.099
     - 2.0 V out of reach, 1.323 V at ss_cold
     - physics, cost
     - 500 PMOS, 75 NMOS
   * - tag-13m56
     - 2.565
     - 1.763
     - 2.403
     - met, 2.013 V at ss_cold
     - cost
     - 350 PMOS, 70 NMOS
   * - bench-1m
     - 1.914
     - 1.763
     - 3.099
     - 2.0 V out of reach, 1.345 V at ss_cold
     - physics, cost
     - 700 PMOS, 140 NMOS

The reservoir window of bench-1m runs from 24.8 nF to 63.0 nF, so its 33 nF lies within it.

The limiters are chosen after the finger search, for the bridge that it found. tag-13m56 meets
its target on the bridge above, but no option of the limiter cell keeps both its leakage and
its clamp within their bounds, so ``bin/rectgen size`` refuses it before it writes any file
(``doc/limiters.rst``).

Predictions against simulation
------------------------------

implant-6m78 is compared with ``signoff run signoff/implant-6m78.toml`` on its reduced
extraction in the CI run of commit 49c833a, whose prediction check printed
the same errors. tag-13m56 and bench-1m have no layout yet and are compared with the steady
bench on the engine's schematic, run with ``spice::run`` on build/NAME/benches/steady.sp and the
corner parameters of each limits file, on the engine's files of commit 4fd807e.

.. list-table::
   :header-rows: 1

   * - configuration
     - corner
     - vout_v predicted
     - vout_v simulated
     - pce_pct predicted
     - pce_pct simulated
   * - implant-6m78, extracted
     - tt
     - 1.4050
     - 1.4374
     - 73.90
     - 74.46
   * -
     - ss_cold
     - 1.3227
     - 1.3520
     - 69.53
     - 70.08
   * -
     - ff_hot
     - 1.4879
     - 1.5232
     - 78.30
     - 78.76
   * - tag-13m56, schematic
     - tt
     - 2.0996
     - 2.1262
     - 82.22
     - 82.46
   * -
     - ss_cold
     - 2.0133
     - 2.0370
     - 78.80
     - 79.21
   * -
     - ff_hot
     - 2.1860
     - 2.2152
     - 85.64
     - 85.82
   * - bench-1m, schematic
     - tt
     - 1.4295
     - 1.4650
     - 75.16
     - 75.95
   * -
     - ss_cold
     - 1.3446
     - 1.3770
     - 70.66
     - 71.43
   * -
     - ff_hot
     - 1.5146
     - 1.5530
     - 79.68
     - 80.48

The output is predicted 1 % to 2.5 % low and the efficiency within 1 %. Taking the PMOS drop at
the peak current overstates the drop over the rest of the window, which is why the output leans
low. The schematic of implant-6m78 gave 1.35727 V at ss_cold in the same way, 5.3 mV above its
reduced extraction, and ``tests/sizing.test`` takes that drop as the allowance for extraction
when it holds the engine's tag-13m56 schematic to 2.0 V.

A study of 150 schematic steady runs over bridges of 25 to 400 PMOS fingers an array with a
quarter or a half as many NMOS fingers, at the three configurations and at two operating points
that the project does not use (10 MHz, 1 mA, 3.5 V, 150 ohm, 10 nF and 4 MHz, 3 mA, 4.0 V,
300 ohm, 47 nF), put the predicted output 0.4 % to 9.0 % low and the efficiency 0.2 % to 5.6 %
low, the largest errors on the smallest bridges. The predicted loss lay within 3 % of the
simulated one, the ripple within 9 % and t90 within 3 %. That study ran from a script that is
not kept, at the relations of commit 4fd807e.

The prediction check ``checks/predict.tcl`` compares predicted.csv with each signoff run in CI
and lists a miss of more than 10 % on signoff/pending as ``rectgen:predict:CONFIG:FIGURE:CORNER``.
No prediction misses.

Tests
-----

``tests/relations.test`` holds each relation to a hand calculation at one point: the load
current at 30 degrees, the conduction angle and the ideal bound of implant-6m78, the largest
load, the ripple against its closed form, t90 of a linear source against R C ln 10 and equation
(3) at one W/L. ``tests/sizing.test`` holds the cost model to a hand count, the search to the
area limit, the budget and the physics in turn, the report's verdict for an unreachable target,
the engine's tag-13m56 schematic to 2.0 V with the allowance for extraction, and its predicted
loss to the simulated input power less output power within 10 %.
