"""Post script of the hold bench: for each registered input and sense, the earliest change after CLK that the
register still leaves to the next edge."""

import os
import sys
from pathlib import Path

import numpy as np

from .bench import script as bench_script
from .decode import DecodeError, crossing, load

HOLD_TIME = 500.0    # ps after CLK, the input hold time that the datasheet gives
BEFORE = 2.0         # ns before an edge, the earliest change that the sweep may place there
AFTER = 1.7          # ns after it, the latest
SETTLED = 0.1        # of VDD, the farthest a register output may be from its rail at the sample


class HoldError(ValueError):
    pass


def schedule():
    return bench_script("hold")


def level_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise HoldError(f"no sample at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, values))


def changes(waves, bench, vdd):
    """[(cycle, CLK edge, {input: (change, rising)})] of every swept cycle."""
    time = waves["time"]
    found = []
    for cycle in range(len(bench.cycles())):
        nominal = bench.edge(cycle) * 1e-9
        clock = crossing(time, waves["v(clk)"], vdd / 2, nominal - 0.5e-9)
        if clock is None or clock > nominal + 0.5e-9:
            raise HoldError(f"cycle {cycle}: no CLK edge near {bench.edge(cycle):g} ns")
        moved = {}
        for name in bench.INPUTS:
            rising = not bench.level(name, cycle)
            start = nominal - BEFORE * 1e-9
            # An input that moved before its window and back inside it would pass the crossing search.
            if (level_at(time, waves[f"v({name})"], start) > vdd / 2) == rising:
                raise HoldError(f"cycle {cycle}: {name} has left its old level {BEFORE} ns before the edge")
            when = crossing(time, waves[f"v({name})"], vdd / 2, start, rising=rising)
            if when is None or when > nominal + AFTER * 1e-9:
                raise HoldError(f"cycle {cycle}: {name} does not change between {BEFORE} ns before the edge "
                                f"and {AFTER} ns after it")
            again = crossing(time, waves[f"v({name})"], vdd / 2, when + 1e-12, rising=not rising)
            if again is not None and again < nominal + AFTER * 1e-9:
                raise HoldError(f"cycle {cycle}: {name} changes twice around the edge")
            moved[name] = (when - clock, rising)
        found.append((cycle, clock, moved))
    return found


def taken(waves, bench, vdd, unresolved=None):
    """{(input, sense): [(offset in ps, held)]}, held meaning that the edge took the value from before the change.

    A register still between its rails at the sample has not resolved, which counts as not held, and
    so does the next turn of a toggled register after it. Each such sample is added to unresolved
    as (cycle, input, volts) when a list is given."""
    time = waves["time"]
    first = bench.edge(0) * 1e-9
    before = {name: level_at(time, waves[probe], first - 0.1e-9) > vdd / 2 for name, probe in bench.REGISTERS.items()}
    found = {}
    for cycle, clock, moved in changes(waves, bench, vdd):
        sample = bench.edge(cycle) * 1e-9 + bench.SAMPLE * 1e-9
        for name, (offset, rising) in moved.items():
            level = level_at(time, waves[bench.REGISTERS[name]], sample)
            settled = not SETTLED * vdd < level < (1 - SETTLED) * vdd
            after = level > vdd / 2
            old = bool(bench.level(name, cycle))
            if name in bench.TOGGLED:
                held = settled and before[name] is not None and (after != before[name]) == old
            else:
                held = settled and after == old
            before[name] = after if settled else None
            if not settled and unresolved is not None:
                unresolved.append((cycle, name, level))
            found.setdefault((name, "rise" if rising else "fall"), []).append((1e12 * offset, held))
    return found


def requirement(points, name):
    """Earliest offset from which every later change was left to the next edge, in ps."""
    points = sorted(points)
    if not points[-1][1]:
        raise HoldError(f"{name}: even the latest change, {points[-1][0]:.0f} ps after CLK, was taken at its edge")
    index = len(points) - 1
    while index > 0 and points[index - 1][1]:
        index -= 1
    if index == 0:
        raise HoldError(f"{name}: the earliest change, {points[0][0]:.0f} ps after CLK, was already left to the "
                        f"next edge, so the sweep does not reach the hold time")
    return points[index][0], points[index - 1][0]


def measure(waves, bench, vdd):
    """Figures: each input's hold requirement by sense, the worst of each sense, the margin to HOLD_TIME, and
    the count of register samples that had not resolved."""
    figures, unresolved = {}, []
    worst = {"rise": -np.inf, "fall": -np.inf}
    for (name, sense), points in sorted(taken(waves, bench, vdd, unresolved).items()):
        held, taken_at = requirement(points, f"{name} {sense}")
        figures[f"hold_{name}_{sense}_ps"] = held
        figures[f"taken_{name}_{sense}_ps"] = taken_at
        worst[sense] = max(worst[sense], held)
    figures["hold_rise_ps"] = worst["rise"]
    figures["hold_fall_ps"] = worst["fall"]
    figures["hold_margin_ps"] = HOLD_TIME - max(worst.values())
    figures["unresolved"] = len(unresolved)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    bench = schedule()
    try:
        waves = load(folder / bench.WAVES, bench.probes())
        figures = measure(waves, bench, vdd)
    except (DecodeError, HoldError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
