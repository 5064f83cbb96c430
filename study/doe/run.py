#!/usr/bin/env python3
"""Simulate bitcell7t flavour states and write their responses as a CSV table."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from alsike.doe import L8, STATES, as_states, state_string  # noqa: E402
from alsike.study import RESPONSES, StudyError, run_states  # noqa: E402

SETS = {"all": STATES, "l8": L8}


def write_table(path, results):
    with Path(path).open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["state", *RESPONSES])
        for state, values in results.items():
            writer.writerow([state, *(f"{values[name]:.7g}" for name in RESPONSES)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--states", default="all",
                        help="all, l8, or states separated by commas (such as 0000000,0111110)")
    parser.add_argument("--out", type=Path, required=True, help="CSV table to write")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: every core)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "doe", help="folder of the run folders")
    arguments = parser.parse_args(argv)

    try:
        if arguments.states in SETS:
            states = SETS[arguments.states]
        else:
            states = as_states(arguments.states.split(","))
        study = run_states(states, arguments.build, arguments.jobs)
    except (StudyError, ValueError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 1

    ordered = {state_string(state): study.results[state_string(state)] for state in states}
    write_table(arguments.out, ordered)
    count = len(ordered)
    print(f"run: {count} states in {arguments.out}")
    print(f"run: {study.core_seconds / 60:.1f} core-minutes, {study.wall_seconds / 60:.1f} minutes wall time, "
          f"{study.core_seconds / count:.1f} core-seconds per state")
    return 0


if __name__ == "__main__":
    sys.exit(main())
