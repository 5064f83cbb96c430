# Flavour DOE of bitcell7t

`factorial.csv` holds the simulated responses of all 128 threshold-flavour states of
`bitcell7t`. A state is written x1 to x7 for M1 to M7, and a 1 picks the higher-Vt model of
that device in `cells/bitcell7t/cell.py` (so `0000000` is the baseline cell). The netlist of
each state is in `netlists/`, written by `variants.py` from the schematic netlist, and
`run.py` simulates the states through `alsike.doe.study`. `choose.py` fits the predictors on the
table's L8 rows, solves the paper's objectives and our own choice, holds the choice against
the table, and writes `choice.md` and `errors.csv` (both generated; `make doe` reruns it).
`tests/test_doe_choice.py` holds the choice equal to the flavours of `cells/bitcell7t/cell.py`
and the two generated files equal to a fresh run.

| Column | Response | Bench | Corner |
|---|---|---|---|
| `power_nw` | mean power from the cell's VDD over write 1, read, hold, write 0, read, hold (20 ns each) | `benches/cell_power.sp` | tt, 1.8 V, 27 C |
| `snm_mv` | read SNM | `benches/read_snm.sp` | tt, 1.8 V, 27 C |
| `write_margin_mv` | write margin | `benches/read_snm.sp` | fs, 1.62 V, 27 C |
| `leak_tt_pa` | hold current into VSS, mean of a stored 0 and a stored 1 | `benches/cell_leakage.sp` | tt, 1.8 V, 27 C |
| `leak_ff85_pa` | the same | `benches/cell_leakage.sp` | ff, 1.8 V, 85 C |

## How the table was made

The table was made on commit `8aaf861` with

    python3 study/doe/run.py --states all --out study/doe/factorial.csv --jobs 6

and its first line names the script and that commit. It took 42.1 core-minutes of ngspice
time and 7.1 minutes of wall time, about 19.7 core-seconds for the five runs of a state. The
leakage deck sets gmin to 1e-16 S, far below the picoamperes it measures (`doc/benches.rst`).
`tests/test_doe_runs.py` reruns two states and compares them with the table, so the table
must be remade whenever a bench or the cell changes.
