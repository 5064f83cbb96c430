Flavour study of bitcell7t
==========================

Each of the seven devices of ``bitcell7t`` can take a lower-Vt or a higher-Vt model of the
kit: nfet_01v8_lvt or nfet_01v8 for M1, M3, M5 and M6, pfet_01v8 or pfet_01v8_hvt for M2,
M4 and M7. Factor x\ :sub:`n` is 1 when device Mn takes the higher-Vt model, and a state is
written x1 to x7, so ``0000000`` is the baseline cell. The study follows "DOE-ILP Based
Simultaneous Power and Read Stability Optimization in Nano-CMOS SRAM" (Sections III and
V): a Taguchi L8 array of simulations, half-effects, linear predictors, and integer linear
programs on them. It is run on our own cell and the kit's models, and it keeps the full
2\ :sup:`7` factorial as a check on the predictors.

Runs
----

Every figure below names one of these runs.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command and commit
     - What it gives
   * - F
     - ``python3 study/doe/run.py --states all --out study/doe/factorial.csv --jobs 6`` on
       commit ``8aaf861`` (``make doe`` runs the same); 42.1 core-minutes, 7.1 minutes of
       wall time
     - ``study/doe/factorial.csv``: all 128 states on the schematic netlist, tt, 1.8 V,
       27 C for power and SNM, fs and 1.62 V for write margin, tt and ff at 85 C for
       hold leakage, with gmin at 1e-16 S in the leakage deck
   * - C
     - ``python3 study/doe/choose.py`` on commit ``e6636f1``, reading run F
     - ``study/doe/choice.md`` and ``study/doe/errors.csv`` (generated; the tests hold
       them equal to a fresh run)
   * - S0
     - ``signoff run signoff/sram16x8.toml`` on commit ``bb75f7d``
     - the extracted baseline cell (``doc/bitcell7t.rst`` keeps these figures)
   * - S1
     - ``signoff run signoff/sram16x8.toml`` on commit ``c069b27``
     - the extracted cell with the chosen state ``0111110``
   * - L
     - ``taskset -c 0,1 python3 -m pytest -q -s tests/test_doe_runs.py`` on commit
       ``eb0d251``
     - the L8 runs of CI: 111.3 core-seconds, 56.5 s of wall time

The responses, each from a bench in ``benches/``:

- power: the mean power drawn from the cell's own VDD over write 1, read, hold, write 0,
  read and hold, 20 ns a step (``cell_power.sp``);
- read SNM: the read_snm bench and its post script, the same code that sign-off runs;
- write margin: the same bench at fs and 1.62 V, Q after a 5 ns write of 1 minus the trip
  point of inverter A;
- hold leakage: the current into VSS, the mean of a stored 0 and a stored 1
  (``cell_leakage.sp``), at tt and at ff and 85 C.

Baseline
--------

From run F, state ``0000000``: power 138.10 nW, read SNM 287.32 mV, write margin at fs
and 1.62 V 192.79 mV, hold leakage 17.67 pA at tt and 3453.95 pA at ff and 85 C.

Half-effects
------------

A half-effect is (avg(1) - avg(0))/2 over the runs with the factor at each level. From
the eight L8 rows of run F (run C):

.. list-table::
   :header-rows: 1

   * - Factor
     - Device
     - Power (nW)
     - Read SNM (mV)
     - Write margin (mV)
   * - x1
     - M1, access
     - +29.62
     - +27.74
     - -63.52
   * - x2
     - M2, load of inverter A
     - -35.47
     - -9.47
     - +20.88
   * - x3
     - M3, driver of inverter A
     - +22.07
     - +30.65
     - -31.07
   * - x4
     - M4, load of inverter B
     - -0.23
     - -0.25
     - -0.10
   * - x5
     - M5, driver of inverter B
     - +1.47
     - -13.89
     - +0.06
   * - x6
     - M6, gate nfet
     - +1.12
     - -4.12
     - -0.57
   * - x7
     - M7, gate pfet
     - +0.18
     - -1.44
     - -0.06

In the order of the paper's Pareto plots (largest magnitude first), power is set by x2,
x1 and x3, and SNM by x3, x1, x5 and x2; x4, x6 and x7 move neither by more than 4.2 units.
No plot is drawn. The write margin falls by 127 mV (twice the half-effect) when M1 takes
the regular model, which agrees with finding 2 of the design review: the write needs the
lvt access device.

The signs of the power effects are not the paper's. In the 45 nm cell of the paper,
leakage is most of the power and every higher-Vt device saves some. In our cell at 1.8 V,
hold leakage is tens of pA, so the mean power over the six steps is mostly the current of
the two writes and the reads. In run F, M1 alone at the regular model (``1000000``) draws
237.0 nW against 138.1 nW, M2 alone at hvt (``0100000``) 110.8 nW, and both (``1100000``)
127.6 nW. Our reading, which no run has split into its parts, is that a slower write of 1
through a weaker M1 leaves inverter A conducting while Q climbs, and that an hvt M2 lowers
inverter A's trip point so the write ends sooner.

The L8 has eight runs for a mean and seven effects, so it cannot tell an effect from a
two-factor interaction. Its column of x3 holds x1 and x2 at different levels exactly where
x3 is 1, so what it reports as the x3 effect is x3's own effect minus the x1-x2
interaction. Run F has all 128 states and separates them (run C):

.. list-table::
   :header-rows: 1

   * - Response
     - x1
     - x2
     - x3
     - x4
     - x5
     - x6
     - x7
     - Largest interaction
   * - Power (nW)
     - +29.51
     - -34.80
     - +1.22
     - -0.53
     - +1.29
     - +1.08
     - +0.05
     - x1-x2, -20.86
   * - Read SNM (mV)
     - +27.19
     - -9.34
     - +30.84
     - +0.02
     - -13.77
     - -4.77
     - -0.00
     - x1-x6, +0.75
   * - Write margin (mV)
     - -64.25
     - +19.46
     - -31.69
     - -0.03
     - +0.01
     - -0.38
     - -0.11
     - x1-x3, -1.46

For power, the L8's +22.07 nW on x3 is +1.22 nW of x3 and +20.86 nW of the x1-x2
interaction. SNM and write margin are close to additive, and their L8 effects are within
2 mV of the full-factorial ones.

Predictors
----------

The predictor is the mean of the L8 runs plus each half-effect times (2x - 1). The solver
takes it in 0/1 form, an intercept (mean minus the sum of the half-effects) plus twice
each half-effect times x. From run C:

- power (nW) = 138.10 + 59.24 x1 - 70.94 x2 + 44.14 x3 - 0.47 x4 + 2.93 x5 + 2.24 x6 + 0.35 x7
- SNM (mV) = 287.32 + 55.48 x1 - 18.94 x2 + 61.30 x3 - 0.49 x4 - 27.79 x5 - 8.24 x6 - 2.88 x7
- write margin (mV) = 192.79 - 127.03 x1 + 41.76 x2 - 62.13 x3 - 0.19 x4 + 0.11 x5 - 1.14 x6 - 0.12 x7

Hold leakage grows exponentially with threshold, so its predictors are fitted to the
natural logarithm of the leakage in pA:

- ln(tt leakage) = 2.872 + 0.060 x1 - 0.719 x2 - 0.172 x3 - 0.719 x4 - 0.172 x5 + 0.248 x6 + 0.105 x7
- ln(ff 85 C leakage) = 8.147 + 0.258 x1 - 1.505 x2 - 0.311 x3 - 1.505 x4 - 0.311 x5 + 0.868 x6 + 0.281 x7

The paper's equation (3) adds each half-effect times x to the mean with x in {0, 1}. That
form meets the response only at the all-ones state, and it is off by the sum of the
half-effects at the baseline. We do not use it; finding 6 of the design review has the
case, and ``tests/test_doe.py`` recovers synthetic linear responses to 1e-9 at all 128
states.

Predictor error
---------------

Predicted minus simulated over the 128 states of run F (run C; ``study/doe/errors.csv``
lists every state):

.. list-table::
   :header-rows: 1

   * - Response
     - Worst error
     - At state
     - Mean absolute error
   * - Power
     - 43.62 nW (32 % of the baseline)
     - ``0011011``
     - 21.07 nW
   * - Read SNM
     - 5.87 mV
     - ``0011001``
     - 1.79 mV
   * - Write margin
     - 12.45 mV
     - ``1110100``
     - 3.26 mV
   * - ln(tt leakage)
     - 0.579 (a factor of 1.78)
     - ``1111111``
     - 0.162
   * - ln(ff 85 C leakage)
     - 1.985 (a factor of 7.3)
     - ``1111111``
     - 0.552

The power error is close to 0 at half the states and close to 42 nW at the other half, and
the sign follows x1, x2 and x3 together: it is twice the x1-x2 interaction that the L8
puts on x3. The SNM predictor is good to 6 mV everywhere. Both leakage predictors miss
most at the all-ones state, by a factor of 1.8 at tt and 7.3 at ff and 85 C. Because of these errors, the
choice below is held against the simulated table, not against the predictors alone.

The paper's answers on our cell
-------------------------------

The paper's objectives, solved with ``scipy.optimize.milp`` on the predictors above, and
the ratio of normalised power to normalised SNM minimised over all 128 states. "Baseline"
bounds are the baseline's simulated power and SNM. Each state's simulated figures are the
table's (run C reading run F).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Objective
     - State
     - Power (nW)
     - Power change
     - SNM (mV)
     - SNM change
     - Write margin (mV)
     - ff 85 C leakage (pA)
   * - S_PWR: least power, predicted SNM above the baseline
     - ``0111000``
     - 110.9
     - -19.7 %
     - 330.4
     - +15.0 %
     - 172.4
     - 211.7
   * - S_SNM: greatest SNM, predicted power below the baseline
     - ``0110000``
     - 112.3
     - -18.6 %
     - 330.3
     - +15.0 %
     - 172.4
     - 1772.6
   * - Approach 1: devices high-Vt in both S_PWR and S_SNM
     - ``0110000``
     - 112.3
     - -18.6 %
     - 330.3
     - +15.0 %
     - 172.4
     - 1772.6
   * - Approach 2: least normalised ratio, both baseline bounds
     - ``0111000``
     - 110.9
     - -19.7 %
     - 330.4
     - +15.0 %
     - 172.4
     - 211.7
   * - Least power, SNM free
     - ``0101000``
     - 109.7
     - -20.6 %
     - 269.0
     - -6.4 %
     - 228.0
     - 332.0
   * - Greatest SNM, power free
     - ``1010000``
     - 242.6
     - +75.7 %
     - 403.4
     - +40.4 %
     - 2.8
     - 3293.4

Against the paper's Table III: the paper reports S_PWR at -87.1 % power and +26.7 % SNM,
S_SNM and approach 1 at -44.2 % and +43.9 %, and approach 2 at -50.6 % and +43.9 %. On our
cell the same objectives give -18.6 to -19.7 % power and +15.0 % SNM. The gain is smaller
because our power is mostly write current rather than leakage, and only x2 cuts it by much.
The unconstrained least-power state shows the predictor's weakness: predicted 66.7 nW,
simulated 109.7 nW.

On the paper's approach 2: with its normalised coefficients, equations (7) and (8), and
both baseline bounds, the ratio is least at [0,1,1,1,1,1,0], 0.17/0.68 = 0.25. The state
the paper reports, [0,1,0,0,1,1,1], scores 0.36/0.82 = 0.44 on the same equations, so it is
not the minimum of the problem as printed. ``tests/test_doe.py`` holds our figure. The
text of the paper also gives approach 1 as [0,1,0,0,1,1,0], which is its S_SNM; as the
devices high-Vt in both S_PWR = [1,1,1,1,1,1,0] and S_SNM, that is consistent.

The choice
----------

The paper's answers are not enough for a retention memory, so the choice adds the bounds a
chip team using the macro needs, all solved together with ``milp``:

- least predicted power, with predicted SNM at least the baseline's 287.32 mV, as in S_PWR;
- predicted write margin at fs and 1.62 V at least 150 mV. The write_margin_mc row asks
  50 mV of mean - 3 sigma after extraction; run S0 had a sigma of 23.6 mV and a mean
  20.1 mV under the schematic figure of run F, so the schematic margin must reach about
  141 mV, rounded up to 150. This bound keeps M1 on nfet_01v8_lvt;
- predicted hold leakage at most 34.7 pA at tt and 694.4 pA at ff and 85 C, the array's
  budget of 5 nA and 100 nA in the architecture shared by 144 cells (128 data cells and 16
  replica cells);
- no pfet_01v8_hvt within one column of an nfet_01v8_lvt. The hvtp and lvtn implants must
  stay 0.74 um apart, and the 0.60 um gap between the device rows does not give that. The
  layout can draw such a state by widening the gap to 1.10 um, but the cell then grows to
  17.02 um\ :sup:`2`, over the 15 um\ :sup:`2` stretch row. The bound reads x_p <= x_n for
  each such pair of a pfet and an nfet.

Each answer is then held against the simulated table. A state that misses any bound there
is excluded and the problem solved again (run C):

1. ``0110100`` meets every predicted bound, but leaks 1652.3 pA at ff and 85 C in run F,
   over the 694.4 pA budget; the leakage predictor had it under. Excluded.
2. ``0111110`` meets every bound in run F. Chosen.

S_PWR and approach 2, ``0111000``, would have been cheaper by 4.5 nW, but they put
nfet_01v8_lvt M5 and M6 next to the hvt pfets and miss the area row. S_SNM and approach 1,
``0110000``, leak 1772.6 pA at ff and 85 C.

.. list-table::
   :header-rows: 1

   * - State
     - Power (nW)
     - Read SNM (mV)
     - Write margin (mV)
     - tt leakage (pA)
     - ff 85 C leakage (pA)
   * - ``0000000``, baseline
     - 138.10
     - 287.32
     - 192.79
     - 17.67
     - 3453.95
   * - ``0111110``, chosen
     - 115.44
     - 291.01
     - 171.36
     - 2.97
     - 91.39
   * - change
     - -16.4 %
     - +1.3 %
     - -11.1 %
     - -83.2 %
     - -97.4 %

The chosen state is [0,1,1,1,1,1,0]: M1 and M7 keep the low-Vt models, and M2, M3, M4,
M5 and M6 take the higher-Vt ones. It is also the state that the paper's published
coefficients give for least power with SNM above 170 mV, and the ratio minimum of its
equations (7) and (8). Over 144 cells its hold leakage is 13.2 nA at ff and 85 C against
the 100 nA array budget (the baseline's would be 497 nA), and 0.43 nA at tt against 5 nA.

Leakage and gmin
~~~~~~~~~~~~~~~~

The first factorial table was made with ngspice's default gmin of 1e-12 S in the leakage
deck. That put 9.90 pA on the hold leakage of every one of the 128 states, at tt and at ff
and 85 C alike, because every state has the same junctions at the same voltages. At tt this
was most of the figure (12.87 pA for the chosen state against 2.97 pA now). The deck now
sets gmin to 1e-16 S (``doc/benches.rst``), and run F is the rerun of all 128 states with
it. The power, SNM and write margin columns came out equal to the first table to all seven
printed digits, so only the two leakage columns changed.

The choice still stands at ``0111110``, for three reasons. The tt bound of 34.7 pA never
bound any state, since even the baseline leaked 27.57 pA with the old gmin and 17.67 pA
now. The shift of 9.90 pA at ff and 85 C moved no state across the 694.4 pA bound, because
no state lay within 10 pA of it in either table. Finally, the refitted leakage predictors
lead the solver through the same answers as before, ``0110100`` first (excluded at
1652.3 pA) and then ``0111110``, so the cell keeps its drawing and its signed-off rows.

The chosen cell after extraction
--------------------------------

``cells/bitcell7t/cell.py`` holds the state, and both the schematic and the layout read it.
Run S1 signs off drc, lvs and pex for the redrawn cell and catches access_w4,
poly_spacing and half_effect_sign. Its figures, from
``build/signoff/sram16x8/spec/values.csv`` (all on the extracted netlist), against run S0:

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Baseline, S0 (mV)
     - Chosen, S1 (mV)
     - Limit (mV)
   * - read_snm
     - worst of five corners, 1.8 V
     - 195.5 (sf)
     - 206.6 (sf)
     - at least 100
   * - read_snm_mc
     - tt, 40 samples, mean - 3 sigma
     - 249.1
     - 229.0
     - at least 50
   * - write_margin
     - worst of five corners, 1.62 V and 1.8 V
     - 173.0 (fs, 1.62 V)
     - 153.3 (fs, 1.62 V)
     - at least 100
   * - write_margin_mc
     - fs, 1.62 V, 40 samples, mean - 3 sigma
     - 101.9
     - 67.7
     - at least 50

The write margin under mismatch is the tightest row of the chosen cell, 17.7 mV over the
limit. Its sigma grew from 23.6 mV to 29.3 mV with the regular-Vt M3 and hvt M2 of
inverter A, whose trip point sets the margin. With that sigma the 150 mV bound above would
have been 154 mV, which the chosen state's 171.36 mV in run F still meets. Its
read_snm_mc sigma grew likewise, from 13.4 mV to 20.2 mV. Mean and sigma are worked out
from the mean - 3 sigma and mean + 3 sigma pair that the run prints.

What was run and what was not
-----------------------------

- Every layout of the flavours: DRC (``signoff run`` with ``--only drc`` on a copy of
  the configuration pointing at each layout) was run on twelve states, ``0000000``,
  ``0111110``, ``0111000``, ``1111111``, ``1000001``, ``0000111``, ``0101010``,
  ``0010101``, ``0100000``, ``0001000``, ``0000001`` and ``1110000``, with the layout
  script of commit ``c069b27``; all twelve were clean, the nine with an implant clash
  (all but ``0000000``, ``0111110`` and ``1111111``) drawn with the wider gap. The other 116 states were not drawn.
- The chosen state is held against the cell's rows only. The macro rows that the flavours
  also touch, access_time (through the read current of M1), standby_current and retention
  at 1.0 V, wait for the macro and its benches; ``signoff/pending`` keeps the row
  ``unbuilt:study:doe_choice`` until then.
- Power, SNM and write margin of the study are schematic figures at one corner each; only
  the chosen state was extracted and run at every corner.
