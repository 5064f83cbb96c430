Bench conventions
=================

Every bench is a plain ngspice deck with a title line. It instantiates cells by name, takes
its supply from ``{vdd}``, and prints its figures as ``name = number``. Under ``signoff``
the command supplies the models, corner, temperature, seed and cells, and drops the deck's
own ``.lib`` and ``.include``. A deck that sign-off runs holds no ``.temp`` line and takes VDD
from ``{vdd}`` and its temperature from sign-off, while the standby runner
(``study/periphery/standby.py``) adds the temperature to the standby and device decks itself. The decks
of the flavour study (``benches/cell_power.sp`` and ``benches/cell_leakage.sp``) are run by
``alsike.doe.study``, which sets the same lines itself.

Simulator settings
------------------

- Each run uses one thread (``set num_threads=1``, and ``OMP_NUM_THREADS=1`` from the
  runners) and has a folder of its own, so runs can go side by side.
- Every transient sets its maximum step on purpose. ngspice otherwise caps the step at the
  print step, and a fine print step makes a long transient several times slower. The step
  is fine only around the edges that a figure is read from.
- Every deck that reads a time sets ``.option chgtol=1e-16`` (0.1 fC). At ngspice's default
  of 10 fC the charge error allowed on a node is above the gate charge of every device in
  the library, so the error control never shortens a step at an edge and the edge lands
  where the maximum step puts it. On the write-path deck at a 100 ps maximum step that made
  edges 60 to 130 ps late.
- Seeds are fixed, and any bound on a run is a count (points of a sweep, steps of a
  transient), never a time.

Timing options against a fixed step
-----------------------------------

The chgtol and maximum step of the timing decks are held by a second simulation.
``tests/test_timing_step.py`` runs ``decode_lumped`` on the extracted ``rowdec16`` at tt with
the committed options, then reruns the deck that sign-off wrote with ngspice's default chgtol
and a fixed 10 ps maximum step, and requires every time that the post script prints within
5 ps of each other. The table gives the same deck at tt with four settings. The runs are
ngspice on the deck that ``signoff sim signoff/sram16x8.toml decode_lumped --corner tt`` wrote
before commit ``79a77f7`` (chgtol set, 50 ps step), edited for each setting. The core-seconds
were taken while other runs shared the machine, so only their order counts.

.. list-table:: decode_lumped at tt, times in ps
   :header-rows: 1

   * - Setting
     - CK to last predecoded line
     - ACLK to WL
     - WL rise, slowest row
     - WL[0] rise
     - WL[15] rise
     - Core-seconds
   * - default chgtol, 50 ps step
     - 1070.30
     - 191.29
     - 169.91
     - 169.89
     - 167.34
     - 24
   * - chgtol 0.1 fC, 50 ps step
     - 1068.65
     - 190.80
     - 167.21
     - 163.51
     - 161.46
     - 48
   * - chgtol 0.1 fC, 25 ps step (committed)
     - 1067.21
     - 190.55
     - 162.86
     - 162.76
     - 160.24
     - 61
   * - default chgtol, fixed 10 ps step
     - 1066.81
     - 190.20
     - 161.16
     - 161.01
     - 158.69
     - 77

With chgtol set the edges follow the waveform, but the 10% to 90% rise of a WL is read from
points up to 50 ps apart and came out 6 ps long. At 25 ps every time is within 1.8 ps of the
fixed step. The column bench (``benches/column.sp``) sets the same chgtol at its 20 ps step.

Leakage decks
-------------

ngspice puts gmin (1e-12 S by default) across every pn junction, and at 1.8 V that adds
about 1.8 pA for each reverse-biased junction to the current it measures. That is several
times the hold leakage of one bitcell at tt, so a leakage deck sets gmin far below the
current it measures. ``benches/cell_leakage.sp`` sets ``.option gmin=1e-16``.

The setting is held by a second simulation. A test reruns the deck with gmin ten times lower
and requires the same figure within 1% (``tests/test_doe_runs.py``, for the tt and the
ff, 85 C leakage). On commit ``8aaf861``, ``alsike.doe.study.run_bench`` on state ``0111100``
gave these hold currents (the mean of a stored 0 and a stored 1):

.. list-table::
   :header-rows: 1

   * - gmin (S)
     - tt (pA)
     - ff, 85 C (pA)
   * - 1e-12, the default
     - 12.87
     - 101.29
   * - 1e-16, the deck's
     - 2.975
     - 91.395
   * - 1e-17
     - 2.974
     - 91.394

With the default, three quarters of the tt figure is gmin.

The standby bench of the macro measures a current of the same kind and will follow the same
rule, with its own rerun at a lower gmin.

The leakage decks of the periphery (``benches/device_leakage.sp`` and the standby deck of each
block) set gmin to 1e-18 S, and ``tests/test_standby.py`` reruns the device deck and the decks of
``rowdec16`` and ``ctrl`` at tt at a tenth of it in the same way.

Periphery benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - What it runs
   * - ``benches/dff.sp``
     - the flip-flop's schematic at tt, for ``tests/test_dff.py``
   * - ``benches/decode_lumped.sp``
     - the extracted ``rowdec16`` with lumped row loads, under ``signoff sim``, for
       ``tests/test_decode.py``
   * - ``benches/decode.sp``
     - the extracted ``rowdec16`` driving the extracted ``array16x8``, at every corner, for
       ``make periphery``
   * - ``benches/row_load.sp``
     - the AC input capacitance of one row's WL, W and WB in the extracted array
   * - ``benches/writepath.sp``
     - the extracted ``ctrl``, ``rowdec16``, ``precharge`` and ``writedrv`` around the extracted
       ``array16x8``, at every corner, for ``make periphery``; its post script is
       ``alsike/measure/writepath.py``
   * - ``benches/hold.sp``
     - the extracted ``ctrl`` and ``rowdec16`` at a 4 ns period, every registered input changed
       once up and once down at each of 20 offsets after CLK set by ``hold_start`` and
       ``hold_step``, for ``study/periphery/hold.py``. Its post script ``alsike/measure/hold.py``
       gives each input's hold requirement by sense and the margin to the 0.5 ns hold time
   * - ``benches/powerup.sp``
     - the write path of ``benches/writepath.sp`` for 20 ns from an operating point with CLK
       and CE low, word 5 registered for a write of its inverse, and TA high with TB low, at
       every corner and at ss with 1.62 V, for ``study/periphery/powerup.py``. Its post script
       ``alsike/measure/powerup.py`` fails a run in which WL, W, DWL or WDE reaches 10% of the
       supply, WB falls to 90% of it, or a stored bit changes
   * - ``benches/supply_ramp.sp``
     - the same 20 ns start, then VDD lowered to ``{vret}`` (1.0 V unless set) in 100 ns, held
       for 50 ns, raised in 100 ns and held for 20 ns, at tt and ss, for
       ``study/periphery/powerup.py``. The same post script sets each line against the supply
       at the same moment
   * - ``benches/device_leakage.sp``, ``benches/rowdec16_standby.sp``,
       ``benches/ctrl_standby.sp``, ``benches/precharge_standby.sp``,
       ``benches/writedrv_standby.sp``
     - the off leakage of each device kind, and the standby current of each schematic
       block, for ``study/periphery/standby.py``

The three decode decks are typed out by ``benches/decode.py``, the write-path deck by
``benches/writepath.py``, the hold deck by ``benches/hold.py``, and the power-up and supply-ramp
decks by ``benches/powerup.py``. They are design aids that no row of the specification uses, so ``signoff run`` lists them as not run, and ``signoff sim``
runs them.
