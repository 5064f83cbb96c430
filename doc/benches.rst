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
- Seeds are fixed, and any bound on a run is a count (points of a sweep, steps of a
  transient), never a time.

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
