"""Post script of the read_snm bench: SNM and write margin from the deck's wrdata files."""

import os
import sys
from pathlib import Path

from alsike.measure.snm import load_sweep, read_snm, trip_point, write_margin

CURVE_A = "snm_curve_a.txt"
CURVE_B = "snm_curve_b.txt"
WRITE = "snm_write.txt"

# stop time of the deck's write transient, WL high from 0.1 ns
WRITE_END = 5.1e-9
TIME_TOLERANCE = 1e-13


def measure(folder):
    """(snm, write margin) in volts from the files in folder."""
    folder = Path(folder)
    q, qb_of_q = load_sweep(folder / CURVE_A)
    qb, q_of_qb = load_sweep(folder / CURVE_B)
    time, q_write = load_sweep(folder / WRITE)

    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{folder / WRITE}: time column is not a transient (not strictly increasing)")
    if time[0] != 0 or abs(time[-1] - WRITE_END) > TIME_TOLERANCE:
        raise ValueError(f"{folder / WRITE}: the transient runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not from 0 to the end of the write at {WRITE_END:.4g} s")

    try:
        snm = read_snm(q, qb_of_q, qb, q_of_qb)
        margin = write_margin(q_write[-1], trip_point(q, qb_of_q))
    except ValueError as error:
        raise ValueError(f"{folder / CURVE_A}, {folder / CURVE_B}: {error}") from None
    return snm, margin


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        snm, margin = measure(folder)
    except (OSError, ValueError) as error:
        print(f"snm_bench: {error}", file=sys.stderr)
        return 1

    print(f"snm = {snm * 1e3:.2f}")
    print(f"write_margin = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
