Sizing of implant-6m78
======================

implant-6m78 is the first bridge of rectgen that is tiled from the leaf cells. It is the
four-transistor rectifier of "An Inductive Coupling Based CMOS Wireless Powering Link for
Implantable Biomedical Applications" (section II.B), built from sg13_hv devices only. Two
diode-connected PMOS arrays carry each input to VOUT, with source at the input and gate, drain
and n-well at VOUT. Two NMOS arrays, gate cross-coupled, tie each input to VSS, with source and
bulk at VSS, drain at one input and gate at the other. Each array is tiled from one leaf finger
and sits in a guard ring of its own. The counts below are held in ``sizes/implant-6m78.tcl``.

.. list-table::
   :header-rows: 1

   * - array
     - device
     - W / L (um)
     - fingers
     - rows
     - row length (um)
   * - MP1, MP2
     - sg13_hv_pmos
     - 10 / 0.40
     - 100
     - 2 of 50
     - 40.5
   * - MN1, MN2
     - sg13_hv_nmos
     - 10 / 0.45
     - 25
     - 1 of 25
     - 21.1

The size is set by the efficiency row at ss_cold and by the cost of simulation, which grows with
every finger of the extracted block. The PMOS arrays carry most of the loss, and 100 fingers each
keep the predicted efficiency at ss_cold near 62 %. The NMOS arrays are held to the fewest
fingers whose drop stays within a tenth of the PMOS drop. The bridge as a whole has 250 fingers.

The DC output row of 2.0 V is out of reach for this configuration whatever the size. The
conduction relation below gives 1.91 V with no drop in the path, and the predicted output is
1.16 V to 1.30 V over the corners. The row stays listed as unmet.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - symbol
     - value
   * - open-circuit peak differential amplitude
     - Vs
     - 3.0 V
   * - source resistance, both legs together
     - Rs
     - 200 ohm
   * - load current
     - Iout
     - 2 mA
   * - carrier
     - f
     - 6.78 MHz
   * - reservoir, off chip
     - C
     - 20 nF
   * - straps and vias in the conduction path
     - Rw
     - 2 ohm

Rw is the layout budget for the four terminal resistances in series on one conduction path,
RFP through MP1 to VOUT and VSS through MN2 to RFN, and likewise for the other half period.

Device figures
--------------

Every device figure comes from the deck ``doc/implant_6m78_drops.sp``, which biases one leaf
finger of each kind as it is connected in the bridge and runs operating points at one thread.
The PMOS finger has gate, drain and well at a fixed VOUT of 1.3 V, and a current source drives
its source, so the current flows from source to drain with the source-to-well junction forward
biased as in conduction. The NMOS finger has source and bulk at VSS, its drain 50 mV below VSS,
and its gate at the drive that the opposite input applies. The on-resistance is 50 mV over the
drain current. Per-finger figures scale with the finger count, so an array of N fingers has the
finger drop at 1/N of the array current and 1/N of the finger on-resistance.

The deck selects tt. The other corners replace its ``.lib`` and ``.temp`` lines. The figures
were made in ``build/sizing`` with these commands, run from the repository root.

.. code-block:: sh

   mkdir -p build/sizing && cd build/sizing
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 ngspice -b ../../doc/implant_6m78_drops.sp > drops_tt.log
   sed -e 's/mos_tt$/mos_ss/' -e 's/^\.temp 27$/.temp -40/' ../../doc/implant_6m78_drops.sp > drops_ss_cold.sp
   PDK=ihp-sg13g2 ngspice -b drops_ss_cold.sp > drops_ss_cold.log
   sed -e 's/mos_tt$/mos_ff/' -e 's/^\.temp 27$/.temp 85/' ../../doc/implant_6m78_drops.sp > drops_ff_hot.sp
   PDK=ihp-sg13g2 ngspice -b drops_ff_hot.sp > drops_ff_hot.log

.. list-table::
   :header-rows: 1

   * - corner
     - MOS section of cornerMOShv.lib
     - temperature
   * - tt
     - mos_tt
     - 27 C
   * - ss_cold
     - mos_ss
     - -40 C
   * - ff_hot
     - mos_ff
     - 85 C

The passive corners of ss_cold and ff_hot do not enter, because the bridge holds no kit
resistor or capacitor, and the source resistance and the reservoir lie outside the block.

The PMOS drop of one finger, printed as ``pmos_drop_v``, is given below in volts. Between
table points the drop is interpolated linearly in the logarithm of the current, and below
2 uA the 2 uA figure is used.

.. csv-table::
   :header: "finger current (uA)", "tt", "ss_cold", "ff_hot"

   2, 0.410, 0.502, 0.318
   5, 0.449, 0.537, 0.361
   10, 0.487, 0.571, 0.402
   20, 0.534, 0.615, 0.453
   30, 0.568, 0.646, 0.489
   40, 0.595, 0.671, 0.518
   50, 0.618, 0.693, 0.543
   60, 0.639, 0.712, 0.564
   70, 0.657, 0.729, 0.584
   80, 0.674, 0.745, 0.602
   100, 0.704, 0.773, 0.633
   120, 0.731, 0.798, 0.660
   150, 0.766, 0.832, 0.692
   200, 0.810, 0.877, 0.730
   250, 0.841, 0.909, 0.758
   300, 0.864, 0.932, 0.781
   400, 0.903, 0.967, 0.821

The NMOS on-resistance of one finger, printed as ``nmos_ron_ohm``, is given below in ohms. It
is interpolated linearly in the gate drive and held at the end of the table beyond it.

.. csv-table::
   :header: "gate drive (V)", "tt", "ss_cold", "ff_hot"

   0.8, 1528, 2919, 1120
   0.9, 947, 1290, 813
   1.0, 676, 768, 638
   1.1, 525, 536, 526
   1.2, 432, 411, 450
   1.3, 369, 335, 395
   1.4, 324, 284, 353
   1.5, 290, 249, 321
   1.6, 264, 223, 295
   1.7, 244, 204, 274
   1.8, 227, 188, 257
   1.9, 213, 176, 242
   2.0, 202, 166, 230
   2.1, 192, 158, 219
   2.2, 184, 151, 210
   2.3, 177, 145, 202
   2.4, 170, 140, 194
   2.6, 160, 132, 182
   2.8, 152, 126, 173
   3.0, 146, 122, 165

Conduction
----------

A full-wave bridge fed by Vs through Rs conducts while the source voltage exceeds the output by
the drop Vd of the conduction path. Over a half period the current is

.. math::

   i(\theta) = \frac{V_s}{R_s} (\sin\theta - \sin a), \qquad a < \theta < \pi - a,
   \qquad \sin a = \frac{V_{out} + V_d}{V_s}

and its mean over the period is the load current

.. math::

   I_{out} = \frac{V_s}{\pi R_s} \left( 2 \cos a - (\pi - 2a) \sin a \right).

The drop is taken at the peak current, with the PMOS drop of one array, the NMOS on-resistance
of the other and the strap budget in series.

.. math::

   V_d = V_P(\hat{I} / N_P) + \left( \frac{r_N(V_G)}{N_N} + R_w \right) \hat{I},
   \qquad V_G = V_{out} + V_P(\hat{I} / N_P)

V_P is the finger drop, r_N the finger on-resistance and V_G the gate drive, which is the
opposite input near its peak. N_P and N_N are the fingers of one PMOS and one NMOS array.

Since Vd enters only through sin a, the load current fixes the conduction angle by itself, and
the peak current at the top of the window follows from the angle and Rs alone.

.. math::

   \hat{I} = \frac{V_s (1 - \sin a)}{R_s}

With Vs = 3.0 V, Rs = 200 ohm and Iout = 2 mA the relation gives a = 0.692 rad (39.6 degrees),
Vs sin a = 1.91 V and a peak current of 5.43 mA, or 54.3 uA a PMOS finger, at every corner.
The output is then Vs sin a - Vd. Only the gate drive needs iteration, starting from
Vout = Vs sin a - V_P, and two steps bring it within 0.1 mV of its final value.

The RMS current of one device over a period is

.. math::

   I_{rms}^2 = \frac{1}{2\pi} \left( \frac{V_s}{R_s} \right)^2
   \left( (\pi - 2a) \left( \tfrac{1}{2} + \sin^2 a \right) - 3 \sin a \cos a \right)

which is 2.08 mA. Each device carries a mean of Iout / 2.

The losses are counted in the devices and straps only. The PMOS loss takes the finger drop at
the current of each instant over the window, so it is smaller than the peak drop times Iout.
The NMOS and strap losses are resistive. The strap budget lies in the path of whichever pair
conducts, so it carries the RMS currents of both halves of the period.

.. math::

   P_P = \frac{2}{2\pi} \int_a^{\pi - a} V_P\left(\frac{i(\theta)}{N_P}\right) i(\theta)\, d\theta,
   \qquad P_N = 2 \frac{r_N(V_G)}{N_N} I_{rms}^2,
   \qquad P_W = 2 R_w I_{rms}^2

.. math::

   \eta = \frac{V_{out} I_{out}}{V_{out} I_{out} + P_P + P_N + P_W}

The source resistance is not counted, since efficiency is taken at the inputs after it. The
gate charge of the NMOS switches is supplied by the coil and is not a loss term either. No
limiter is in the block yet, and the reverse leakage of the off devices is not counted.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - PMOS drop at the peak (V)
     - 0.627
     - 0.701
     - 0.553
   * - NMOS gate drive (V)
     - 1.86
     - 1.86
     - 1.85
   * - NMOS array on-resistance (ohm)
     - 8.78
     - 7.23
     - 9.99
   * - NMOS drop at the peak (mV)
     - 47.7
     - 39.3
     - 54.3
   * - strap drop at the peak (mV)
     - 10.9
     - 10.9
     - 10.9
   * - Vd (V)
     - 0.686
     - 0.751
     - 0.618
   * - Vout (V)
     - 1.228
     - 1.162
     - 1.296
   * - load power (mW)
     - 2.455
     - 2.324
     - 2.592
   * - PMOS loss, both arrays (mW)
     - 1.199
     - 1.351
     - 1.046
   * - NMOS loss, both arrays (mW)
     - 0.076
     - 0.063
     - 0.086
   * - strap loss (mW)
     - 0.017
     - 0.017
     - 0.017
   * - efficiency (%)
     - 65.5
     - 61.9
     - 69.3

Taking the whole drop at the peak current overstates Vd over most of the window, where the
current and the PMOS drop are smaller, so the predicted output leans low.

Finger counts
-------------

The counts were chosen at ss_cold, the corner with the least efficiency, with the same relations
and device tables. The last column is the NMOS drop at the peak over the PMOS drop at ff_hot,
where that ratio is largest.

.. list-table::
   :header-rows: 1

   * - PMOS fingers per array
     - NMOS fingers per array
     - fingers in all
     - Vout at ss_cold (V)
     - efficiency at ss_cold (%)
     - NMOS over PMOS drop at ff_hot (%)
   * - 50
     - 50
     - 200
     - 1.099
     - 58.7
     - 4.1
   * - 100
     - 20
     - 240
     - 1.152
     - 61.4
     - 12.4
   * - 100
     - 25
     - 250
     - 1.162
     - 61.9
     - 9.8
   * - 100
     - 50
     - 300
     - 1.182
     - 62.8
     - 4.8
   * - 150
     - 50
     - 400
     - 1.221
     - 64.8
     - 5.3

The prediction at ss_cold is held at 60 % or more, 5 points over the efficiency row. The relation
already counts the 2 ohm strap budget, and the 5 points are kept for the wiring that extraction
adds beyond it. This asks for 100 PMOS fingers in each array, since 50 give 58.7 %. The NMOS
drop at the peak is held within a tenth of the PMOS drop at every corner, because it adds to the
device stress at 5.0 V of amplitude and its term is the coarsest of the relation. This asks for
25 NMOS fingers in each array. Fewer PMOS fingers miss the first rule and fewer NMOS fingers the
second. NMOS arrays of 50 fingers would gain 0.9 points for 50 fingers more.

The PMOS rows of 50 fingers at the 0.78 um pitch are 40.5 um long. The NMOS fingers sit in one
row of 25 at the 0.83 um pitch, 21.1 um long. The shorter NMOS row needs less strap width for
the same resistance.

Ripple, settling and area
-------------------------

Between conduction windows the reservoir alone supplies the load, for 2a / (2 pi f) of each half
period, so the ripple is

.. math::

   \Delta V = \frac{I_{out}}{C} \cdot \frac{2a}{2 \pi f}

which is 3.25 mV at every corner, since in this relation the angle does not depend on the devices.

Settling from rest is found by integrating

.. math::

   C \frac{dV}{dt} = I(V) - I_{out}, \qquad
   t_{90} = \int_0^{0.9 V_{out}} \frac{C\, dV}{I(V) - I_{out}}

where I(V) is the conduction relation at the output V, with sin a = (V + Vd) / Vs and Vd from
the peak current and the gate drive V + V_P at that angle. The integral gives 19.4 us at tt,
20.4 us at ss_cold and 19.3 us at ff_hot. Near the start the gate drive lies below the NMOS
table, where the on-resistance is held at its 0.8 V entry. The drop taken at the peak current
understates the charging current over most of the window, as it understates the output, so the
estimate leans long.

Each array is taken as its rows inside a ring with 2.0 um of clearance, a 0.30 um tap and, for
the n+ ring of a PMOS array, 0.62 um of well beyond the tap. A row is its finger count less one
times the pitch plus the width of the leaf box, 2.32 um for the PMOS leaf and 1.13 um for the
NMOS leaf. The PMOS rows are 11.97 um high with 4 um between them for straps, and the NMOS row
is 10.70 um high.

.. list-table::
   :header-rows: 1

   * - array
     - inside the ring (um)
     - ring outline (um)
     - area (um2)
   * - MP1, MP2
     - 40.5 by 27.9
     - 46.4 by 33.8
     - 1567
   * - MN1, MN2
     - 21.1 by 10.7
     - 25.7 by 15.3
     - 392

The four rings cover 3920 um2. Twice that, about 7800 um2, is taken for the block with its bus
and gate straps and the spacing between the rings.

Predictions
-----------

The figures below come from the relations above with the sizes in ``sizes/implant-6m78.tcl`` and
the device figures of ``doc/implant_6m78_drops.sp``. They are compared with the extracted block
at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
   * - vout_v at tt
     - 1.23
   * - pce_pct at tt
     - 65.5
   * - ripple_mv at tt
     - 3.25
   * - t90_us at tt
     - 19.4
   * - vout_v at ss_cold
     - 1.16
   * - pce_pct at ss_cold
     - 61.9
   * - ripple_mv at ss_cold
     - 3.25
   * - t90_us at ss_cold
     - 20.4
   * - vout_v at ff_hot
     - 1.30
   * - pce_pct at ff_hot
     - 69.3
   * - ripple_mv at ff_hot
     - 3.25
   * - t90_us at ff_hot
     - 19.3
   * - area_um2
     - 7800

Against the extracted block
---------------------------

The CI run of commit 1521dc4 simulated signoff's own R and C extraction of the layout of
these sizes at the three corners. The output and efficiency lie within 10 % of the prediction,
and the prediction leans low, as said above. The settling estimate is 11 to 18 % long.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_v, extracted
     - 1.308
     - 1.235
     - 1.383
   * - vout_v, predicted over extracted
     - 0.939
     - 0.941
     - 0.937
   * - pce_pct, extracted
     - 67.4
     - 63.6
     - 71.2
   * - pce_pct, predicted over extracted
     - 0.972
     - 0.973
     - 0.973
   * - t90_us, extracted
     - 17.38
     - 17.30
     - 17.45
   * - t90_us, predicted over extracted
     - 1.116
     - 1.179
     - 1.106

The area of the laid-out block is 6287.9 um2, against the estimate of 7800 um2.
