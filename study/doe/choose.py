#!/usr/bin/env python3
"""Pick the flavour state of bitcell7t from the factorial table, and write choice.md and errors.csv."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "bitcell7t"))

from alsike.doe.ilp import (L8, STATES, Choice, Predictor, at_most, first_that_holds, greatest_snm,  # noqa: E402
                        half_effects, largest_interaction, least_power, least_ratio, load_results, not_above,
                        predictor_errors, state_string)
from cell import DEVICES, implant_pairs  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "factorial.csv"
BASELINE = "0000000"
COLUMNS = ("power_nw", "snm_mv", "write_margin_mv", "leak_tt_pa", "leak_ff85_pa")

# Write margin at fs and 1.62 V on the schematic. The write_margin_mc row asks
# 50 mV of mean - 3 sigma after extraction. The baseline's extracted run gave
# sigma 23.6 mV and a mean 20.1 mV under its schematic figure (192.8 against
# 172.7 mV), so the schematic mean must reach 50 + 3 * 23.6 + 20.1 = 141 mV;
# the bound rounds that up to 150 mV. The chosen state's own extracted run (commit
# c069b27) gave sigma 29.3 mV and a mean 15.8 mV under its schematic figure,
# which would ask 50 + 88 + 16 = 154 mV; its schematic 171.4 mV meets that too.
WRITE_AT_LEAST = 150.0

# Hold leakage budget of the array: under 5 nA at tt and under 100 nA at ff,
# 85 C (the architecture's other budgets), shared by 128 data cells and the 16
# replica cells.
CELLS = 144
LEAK_TT_AT_MOST = 5000.0 / CELLS
LEAK_FF85_AT_MOST = 100_000.0 / CELLS

# States taken and held against the table before the choice gives up
TRIES = 8


class Study(NamedTuple):
    table: object            # pandas DataFrame indexed by state
    predictors: dict         # response: Predictor from the L8 states
    effects: dict            # response: half-effects
    log_leak: dict           # leakage column: Predictor of its natural log


def fit(table):
    """Predictors of every response from the L8 rows of the table (leakage as its logarithm)."""
    missing = [name for name in COLUMNS if name not in table.columns]
    if missing:
        raise ValueError(f"the table has no column {', '.join(missing)}")
    l8 = [state_string(row) for row in L8]
    absent = [state for state in l8 if state not in table.index]
    if absent:
        raise ValueError(f"the table has no row for the L8 states {', '.join(absent)}")

    predictors, effects, log_leak = {}, {}, {}
    for name in COLUMNS:
        values = table.loc[l8, name].to_numpy(dtype=float)
        if name.startswith("leak"):
            if np.any(values <= 0):
                raise ValueError(f"{name} must be positive to take its logarithm")
            logs = np.log(values)
            log_leak[name] = Predictor.from_half_effects(logs.mean(), half_effects(L8, logs))
            continue
        effects[name] = half_effects(L8, values)
        predictors[name] = Predictor.from_half_effects(values.mean(), effects[name])
    return Study(table, predictors, effects, log_leak)


def implant_bounds():
    """x_p <= x_n for each pfet and nfet whose implants would clash, keeping hvtp away from lvtn."""
    names = list(DEVICES)
    return [not_above(names.index(p), names.index(n), f"{p} hvt only over {n} regular")
            for p, n in implant_pairs()]


def chip_bounds(study):
    """Bounds beyond the paper's: write margin, hold leakage at tt and ff 85 C, and the implants."""
    return [
        (study.predictors["write_margin_mv"], WRITE_AT_LEAST, f"predicted write margin >= {WRITE_AT_LEAST:g}"),
        at_most(study.log_leak["leak_tt_pa"], math.log(LEAK_TT_AT_MOST), "predicted ln(tt leakage / pA)"),
        at_most(study.log_leak["leak_ff85_pa"], math.log(LEAK_FF85_AT_MOST), "predicted ln(ff 85 C leakage / pA)"),
        *implant_bounds(),
    ]


def misses(table, baseline, state):
    """None when the simulated state meets every bound of the choice, else the reasons."""
    row = table.loc[state]
    reasons = []
    if row.snm_mv < baseline.snm_mv:
        reasons.append(f"SNM {row.snm_mv:.1f} mV under the baseline's {baseline.snm_mv:.1f} mV")
    if row.write_margin_mv < WRITE_AT_LEAST:
        reasons.append(f"write margin {row.write_margin_mv:.1f} mV under {WRITE_AT_LEAST:g} mV")
    if row.leak_tt_pa > LEAK_TT_AT_MOST:
        reasons.append(f"tt leakage {row.leak_tt_pa:.1f} pA over {LEAK_TT_AT_MOST:.1f} pA")
    if row.leak_ff85_pa > LEAK_FF85_AT_MOST:
        reasons.append(f"ff 85 C leakage {row.leak_ff85_pa:.1f} pA over {LEAK_FF85_AT_MOST:.1f} pA")
    return "; ".join(reasons) or None


def choose(study):
    """Least predicted power with predicted SNM at least the baseline's and the chip bounds, held against the table."""
    baseline = study.table.loc[BASELINE]
    power, snm = study.predictors["power_nw"], study.predictors["snm_mv"]
    extra = chip_bounds(study)
    return first_that_holds(
        lambda cuts: least_power(power, snm, baseline.snm_mv, also=extra + cuts),
        lambda state: misses(study.table, baseline, state),
        TRIES)


def paper_answers(study):
    """The paper's answers on our predictors: name: Choice."""
    baseline = study.table.loc[BASELINE]
    power, snm = study.predictors["power_nw"], study.predictors["snm_mv"]
    # normalised as the paper's approach 2 does, each by the largest value of its L8 runs
    l8 = [state_string(row) for row in L8]
    top_power = study.table.loc[l8, "power_nw"].max()
    top_snm = study.table.loc[l8, "snm_mv"].max()
    power_n = Predictor(power.intercept / top_power, power.coefficients / top_power)
    snm_n = Predictor(snm.intercept / top_snm, snm.coefficients / top_snm)
    s_pwr = least_power(power, snm, baseline.snm_mv)
    s_snm = greatest_snm(snm, power, baseline.power_nw)
    # approach 1 takes the devices that are high-Vt in both S_PWR and S_SNM
    both = tuple(a & b for a, b in zip(s_pwr.state, s_snm.state))
    return {
        "least power, SNM free": least_power(power, snm),
        "S_PWR: least power, predicted SNM >= baseline": s_pwr,
        "greatest SNM, power free": greatest_snm(snm, power),
        "S_SNM: greatest SNM, predicted power <= baseline": s_snm,
        "approach 1: high-Vt in both S_PWR and S_SNM": Choice(both, power.predict(both), snm.predict(both)),
        "approach 2: least normalised ratio, both baseline bounds": least_ratio(
            power_n, snm_n, baseline.power_nw / top_power, baseline.snm_mv / top_snm),
    }


def change(value, base):
    return f"{100 * (value - base) / base:+.1f} %"


def report(study, answers, held, source):
    table = study.table
    baseline = table.loc[BASELINE]
    states = [state_string(row) for row in STATES]
    lines = [
        "# Flavour choice of bitcell7t",
        "",
        f"Generated by study/doe/choose.py from {source}; do not edit by hand.",
        "Predictors are fitted on the eight L8 rows of the table; every simulated figure is the table's.",
        "",
        "## Baseline (0000000)",
        "",
        "| power (nW) | SNM (mV) | write margin, fs 1.62 V (mV) | leakage tt (pA) | leakage ff 85 C (pA) |",
        "|---|---|---|---|---|",
        "| " + " | ".join(f"{baseline[name]:.2f}" for name in COLUMNS) + " |",
        "",
        "## Half-effects from the L8 rows",
        "",
        "| factor | device | power (nW) | SNM (mV) | write margin (mV) |",
        "|---|---|---|---|---|",
    ]
    for factor, name in enumerate(DEVICES):
        lines.append(f"| x{factor + 1} | {name} | " + " | ".join(
            f"{study.effects[column][factor]:+.2f}" for column in ("power_nw", "snm_mv", "write_margin_mv")) + " |")
    lines += ["", "## Half-effects from all 128 states, and the largest two-factor interaction", "",
              "The L8 is saturated, so each of its columns also carries interactions: the column of x3 holds",
              "x1 and x2 at different levels exactly where x3 is 1, so it reads x3's half-effect minus the",
              "x1-x2 interaction. The full factorial separates them.", "",
              "| response | " + " | ".join(f"x{factor}" for factor in range(1, 8)) + " | largest interaction |",
              "|---|" + "---|" * 8]
    for column in ("power_nw", "snm_mv", "write_margin_mv"):
        values = table.loc[states, column].to_numpy(dtype=float)
        full = half_effects(STATES, values)
        (i, j), largest = largest_interaction(STATES, values)
        lines.append(f"| {column} | " + " | ".join(f"{value:+.2f}" for value in full)
                     + f" | x{i + 1}-x{j + 1} {largest:+.2f} |")
    lines += ["", "## Predictors (0/1 form)", ""]
    for name, predictor in study.predictors.items():
        lines.append(f"- {name}: {predictor.intercept:.2f} " + " ".join(
            f"{value:+.2f} x{factor}" for factor, value in enumerate(predictor.coefficients, 1)))
    for name, predictor in study.log_leak.items():
        lines.append(f"- ln({name}): {predictor.intercept:.3f} " + " ".join(
            f"{value:+.3f} x{factor}" for factor, value in enumerate(predictor.coefficients, 1)))

    lines += ["", "## Predictor error over the 128 states (predicted minus simulated; errors.csv lists each)", "",
              "| response | worst error | at state | mean absolute error |", "|---|---|---|---|"]
    for name, predictor in study.predictors.items():
        errors = predictor_errors(predictor, states, table.loc[states, name].to_numpy(dtype=float))
        lines.append(f"| {name} | {errors.worst:.2f} | {errors.state} | {np.abs(errors.errors).mean():.2f} |")
    for name, predictor in study.log_leak.items():
        errors = predictor_errors(predictor, states, np.log(table.loc[states, name].to_numpy(dtype=float)))
        lines.append(f"| ln({name}) | {errors.worst:.3f} (a factor of {math.exp(errors.worst):.2f}) "
                     f"| {errors.state} | {np.abs(errors.errors).mean():.3f} |")

    lines += ["", "## The paper's answers on our predictors", "",
              "| objective | state | predicted power (nW) | predicted SNM (mV) | power (nW) | SNM (mV) "
              "| power change | SNM change | write margin (mV) | leakage ff 85 C (pA) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for objective, answer in answers.items():
        state = state_string(answer.state)
        row = table.loc[state]
        predicted_power = study.predictors["power_nw"].predict(state)
        predicted_snm = study.predictors["snm_mv"].predict(state)
        lines.append(f"| {objective} | {state} | {predicted_power:.1f} | {predicted_snm:.1f} | {row.power_nw:.1f} "
                     f"| {row.snm_mv:.1f} | {change(row.power_nw, baseline.power_nw)} "
                     f"| {change(row.snm_mv, baseline.snm_mv)} | {row.write_margin_mv:.1f} | {row.leak_ff85_pa:.1f} |")

    lines += ["", "## The choice", "",
              f"Least predicted power with predicted SNM >= the baseline's {baseline.snm_mv:.2f} mV, predicted "
              f"write margin >= {WRITE_AT_LEAST:g} mV, predicted leakage <= {LEAK_TT_AT_MOST:.1f} pA at tt and "
              f"<= {LEAK_FF85_AT_MOST:.1f} pA at ff 85 C, and no hvt pfet within one column of an lvt nfet "
              "(" + ", ".join(f"{p} over {n}" for p, n in implant_pairs()) + "). Each answer is held "
              "against the simulated table, and a state that misses is excluded and the problem solved again.",
              ""]
    for state, reason in held.misses:
        lines.append(f"- {state} taken and excluded: {reason}")
    chosen = state_string(held.choice.state)
    row = table.loc[chosen]
    lines += [f"- {chosen} holds", "",
              "| state | power (nW) | SNM (mV) | write margin (mV) | leakage tt (pA) | leakage ff 85 C (pA) |",
              "|---|---|---|---|---|---|"]
    for state in (BASELINE, chosen):
        lines.append(f"| {state} | " + " | ".join(f"{table.loc[state][name]:.2f}" for name in COLUMNS) + " |")
    lines.append("| change | " + " | ".join(change(row[name], baseline[name]) for name in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def error_table(study):
    states = [state_string(row) for row in STATES]
    lines = ["# predicted minus simulated power and SNM of every state; generated by study/doe/choose.py",
             "state,power_nw,power_predicted_nw,power_error_nw,snm_mv,snm_predicted_mv,snm_error_mv"]
    for state in states:
        fields = [state]
        for name in ("power_nw", "snm_mv"):
            simulated = study.table.loc[state, name]
            predicted = study.predictors[name].predict(state)
            error = round(predicted - simulated, 4) + 0.0     # + 0.0 turns -0.0 into 0.0
            fields += [f"{simulated:.4f}", f"{predicted:.4f}", f"{error:+.4f}"]
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def load(path):
    table = load_results(path).set_index("state")
    missing = [state_string(row) for row in STATES if state_string(row) not in table.index]
    if missing:
        raise ValueError(f"{path}: {len(missing)} of the 128 states are missing, {missing[0]} first")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=TABLE, help="factorial table (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for choice.md and errors.csv")
    arguments = parser.parse_args(argv)
    try:
        study = fit(load(arguments.table))
        answers = paper_answers(study)
        held = choose(study)
    except (OSError, ValueError) as error:      # Infeasible is a ValueError
        print(f"choose: {error}", file=sys.stderr)
        return 1

    try:
        source = arguments.table.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.table
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "choice.md").write_text(report(study, answers, held, source))
    (arguments.out / "errors.csv").write_text(error_table(study))
    print(f"choose: {state_string(held.choice.state)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
