#!/usr/bin/env python3
"""Input hold of the registers in ctrl and rowdec16, extracted, at the supply and temperature corners.

Writes hold.csv in this folder. Run from the project root after make, outside CI. Each of the six
points takes two runs of the hold bench (about 280 core-seconds each at tt), three runs at a time:

    python3 study/periphery/hold.py
"""

import argparse
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.measure import hold  # noqa: E402
from alsike.source import commit  # noqa: E402
from wl_timing import SOURCES, StudyError, figures, simulate_apart  # noqa: E402

TABLE = HERE / "hold.csv"
BENCH = hold.schedule()

# corner, vdd, temp
POINTS = (("ss", 1.62, -40), ("ss", 1.62, 27), ("sf", 1.62, -40), ("fs", 1.62, -40), ("tt", 1.8, 27), ("ff", 1.8, -40))
COARSE = (-1000, 100)    # ps, hold_start and hold_step
GRAIN = 5                # ps, the fine step is a multiple of it
JOBS = 3
SENSES = ("rise", "fall")
HEADER = ["corner", "vdd", "temp", "sense", "hold_ps", "input", "resolution_ps", "hold_margin_ps", "unresolved"]
NAMES = [f"{kind}_{name}_{sense}_ps" for kind in ("hold", "taken") for name in BENCH.INPUTS for sense in SENSES]
NAMES += ["hold_rise_ps", "hold_fall_ps", "hold_margin_ps", "unresolved"]
PER_INPUT = re.compile(r"^(hold|taken)_(\w+)_(rise|fall)_ps$")

# Every input of a run sees the same offsets, so requirements that differ by less
# than this are the same offset read from different waveforms.
TIE = 0.5                # ps


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fine_sweep(found):
    """hold_start and hold_step (ps) of the fine run from the figures of the coarse one."""
    pairs = {}
    for name, value in found.items():
        match = PER_INPUT.match(name)
        if match:
            pairs.setdefault(match.group(2, 3), {})[match.group(1)] = value
    if not pairs:
        raise StudyError("the coarse run brackets no input")
    for (name, sense), pair in pairs.items():
        if len(pair) != 2:
            raise StudyError(f"the coarse run gives {name} {sense} only its {' '.join(pair)} offset")

    # The post script fails on an input that is held at every offset, so the fine run
    # starts at the earliest offset still taken by any input, not at the worst one's.
    first = round(min(pair["taken"] for pair in pairs.values()))
    last = round(max(pair["hold"] for pair in pairs.values()))
    if last <= first:
        raise StudyError(f"the coarse run brackets no input: latest requirement {last} ps, earliest taken {first} ps")
    intervals = BENCH.OFFSETS - 1
    step = GRAIN * math.ceil((last - first) / (intervals * GRAIN))
    end = first + intervals * step
    if first < -1e3 * hold.BEFORE or end + 1e3 * BENCH.EDGE > 1e3 * hold.AFTER:
        raise StudyError(f"a fine sweep from {first} to {end} ps leaves the bench's window")
    return first, step


def label(point):
    corner, vdd, temp = point
    return f"{corner}_{round(vdd * 1000)}mv_{temp}c".replace("-", "m")


def simulate(point, start, step):
    corner, vdd, temp = point
    settings = (("vdd", vdd), ("temp", temp), ("hold_start", start), ("hold_step", step))
    command, code, _, output, logs = simulate_apart("hold", corner, f"sram16x8-hold-{label(point)}", settings)
    if code != 0:
        raise StudyError(f"{' '.join(command)} failed:\n{output[-2000:]}")
    if len(logs) != 1:
        raise StudyError(f"{' '.join(command)} left {len(logs)} post logs")
    try:
        return figures(logs[0], NAMES)
    except StudyError as error:
        raise StudyError(f"{error}\n{logs[0].read_text()[-2000:]}") from None


def picoseconds(value):
    # adding 0 prints a requirement a rounding error below 0 as 0.0, not -0.0
    return f"{round(value, 1) + 0:.1f}"


def rows(point, found, step, unresolved=0):
    """The table's rows of a point; unresolved counts the register samples of both sweeps that sat
    between their rails."""
    corner, vdd, temp = point
    result = []
    for sense in SENSES:
        worst = found[f"hold_{sense}_ps"]
        setting = [name for name in BENCH.INPUTS if found[f"hold_{name}_{sense}_ps"] >= worst - TIE]
        result.append([corner, f"{vdd:g}", f"{temp:g}", sense, picoseconds(worst), " ".join(setting), step,
                       picoseconds(hold.HOLD_TIME - worst), unresolved])
    return result


def sweep(point):
    coarse = simulate(point, *COARSE)
    start, step = fine_sweep(coarse)
    print(f"{label(point)}: coarse hold {coarse['hold_rise_ps']:.0f} ps rising, {coarse['hold_fall_ps']:.0f} ps "
          f"falling; fine sweep from {start} ps in {step} ps steps", flush=True)
    found = simulate(point, start, step)
    result = rows(point, found, step, round(coarse["unresolved"] + found["unresolved"]))
    for row in result:
        print(f"{label(point)}: {row[3]} {row[4]} ps ({row[5]}), margin {row[7]} ps", flush=True)
    return result


def write(source, note, done, failure):
    with open(TABLE, "w") as handle:
        handle.write(f"# generated by study/periphery/hold.py on {source}; do not edit by hand\n# {note}\n")
        handle.write(",".join(HEADER) + "\n")
        for row in done:
            handle.write(",".join(str(value) for value in row) + "\n")
        if failure:
            handle.write("".join(f"# {line}\n" for line in failure.splitlines()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", choices=sorted({point[0] for point in POINTS}),
                        help="run only the points at this corner (may be repeated)")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 study/periphery/hold.py", *(sys.argv[1:] if argv is None else argv)])
    points = [point for point in POINTS if not arguments.corner or point[0] in arguments.corner]

    source = commit(ROOT, SOURCES)
    start, cpu = time.time(), core_seconds()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(sweep, point) for point in points]
        for future in as_completed(futures):
            if not future.cancelled() and future.exception() is not None:
                for other in futures:
                    other.cancel()
    wall, used = time.time() - start, core_seconds() - cpu

    # the table stops at the first point, in order, whose run failed
    table, failure = [], None
    for point, future in zip(points, futures):
        error = future.exception()
        if isinstance(error, StudyError):
            corner, vdd, temp = point
            failure = f"stopped at {corner}, {vdd:g} V, {temp:g} C: {error}"
            break
        if error is not None:
            raise error
        table += future.result()

    count = f"{len(points)} point" + ("s" if len(points) > 1 else "")
    note = f"{command}: {count} in {wall / 60:.1f} min of wall time, {used / 60:.1f} core-minutes"
    write(source, note, table, failure)
    print(note)
    if failure:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
