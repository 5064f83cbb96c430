#!/usr/bin/env python3
"""Write-path bench on the extracted ctrl, rowdec16, precharge, writedrv and array16x8 at the five corners
and at the low-supply points that the specification's rows reach.

Writes writepath.csv in this folder. Run from the project root after make, outside CI (the five
corners side by side, then the four low-supply points side by side):

    python3 study/periphery/writepath.py
"""

import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.source import commit  # noqa: E402
from wl_timing import CONFIG, CORNERS, SOURCES, StudyError, figures, simulate_apart, write  # noqa: E402

FIGURES = ("errors", "gap_w_wl_ps", "gap_wb_wl_ps", "gap_wl_release_ps", "gap_release_pchb_ps", "gap_wl_pchb_ps",
           "slack_aclk_ps", "t_clk_predecode_ps", "idle_line_max_mv", "idle_wb_min_mv")
# (corner, supply, temperature): ss at 1.62 V at 27 C (the access row) and at -40 C, below
# the macro's range, and the fast corners hot at 1.62 V, where the standby row is taken
LOW_SUPPLY = [("ss", 1.62, 27), ("ss", 1.62, -40), ("ff", 1.62, 85), ("sf", 1.62, 85)]


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def low_supply(point):
    corner, supply, temperature = point
    name = f"sram16x8-writepath-{corner}-{supply:g}v-{temperature:g}c"
    command, code, _, output, logs = simulate_apart("writepath", corner, name,
                                                    (("vdd", supply), ("temp", temperature)))
    if len(logs) != 1:
        raise StudyError(f"{' '.join(command)} left {len(logs)} post logs:\n{output[-2000:]}")
    return logs[0]


def main():
    source = commit(ROOT, SOURCES)
    began, cpu = time.time(), core_seconds()
    rows = []

    done = subprocess.run(["signoff", "sim", CONFIG, "writepath"], cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / "sram16x8.sim.writepath" / "spec" / "writepath"
    for corner in CORNERS:
        if not (folder / corner / "post.log").exists():
            raise StudyError(f"signoff sim {CONFIG} writepath left no post log at {corner}:\n{done.stdout[-2000:]}")
    points = [(corner, 1.8, 27, folder / corner / "post.log") for corner in CORNERS]

    with ThreadPoolExecutor(len(LOW_SUPPLY)) as pool:
        points += [(*point, log) for point, log in zip(LOW_SUPPLY, pool.map(low_supply, LOW_SUPPLY))]

    for corner, supply, temperature, log in points:
        found = figures(log, FIGURES)
        print(corner, supply, temperature, ", ".join(f"{n}={found[n]:.4g}" for n in FIGURES))
        rows.append([corner, f"{supply:g}", f"{temperature:g}", *(f"{found[n]:.6g}" for n in FIGURES)])
    wall, used = time.time() - began, core_seconds() - cpu
    note = (f"{source}; {len(points)} points in {wall / 60:.1f} min of wall time, {used / 60:.1f} core-minutes; "
            f"the post script exits non-zero on a failed check, and its figures are read from its log either way")
    write(HERE / "writepath.csv", ["corner", "vdd", "temp", *FIGURES], rows, note, script="study/periphery/writepath.py")
    print(note)


if __name__ == "__main__":
    main()
