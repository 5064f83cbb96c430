Bench conventions
=================

Every bench is a plain ngspice deck with a title line. It instantiates cells by name, takes
its supply from ``{vdd}``, and prints its figures as ``name = number``. Under ``signoff``
the command supplies the models, corner, temperature, seed and cells, and drops the deck's
own ``.lib`` and ``.include``. The decks of the flavour study (``benches/cell_power.sp`` and
``benches/cell_leakage.sp``) are run by ``alsike.study``, which sets the same lines itself.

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
ff, 85 C leakage). On state ``0111100`` at tt the deck gives 2.975 pA with gmin at 1e-16 S,
2.974 pA at 1e-17 S and 12.87 pA at the default 1e-12 S (run on commit ``10b4b0f``).

The standby bench of the macro measures a current of the same kind and will follow the same
rule, with its own rerun at a lower gmin.
