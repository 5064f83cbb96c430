#!/usr/bin/env python3
"""Write-path bench on the extracted ctrl, rowdec16, precharge, writedrv and array16x8 at the five corners.

Writes writepath.csv in this folder. Run from the project root after make, outside CI (the five
corners side by side):

    python3 study/periphery/writepath.py
"""

import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.source import commit  # noqa: E402
from wl_timing import CORNERS, SOURCES, figures, simulate, write  # noqa: E402

FIGURES = ("errors", "gap_w_wl_ps", "gap_wb_wl_ps", "gap_wl_release_ps", "gap_release_pchb_ps", "gap_wl_pchb_ps",
           "slack_aclk_ps", "t_clk_predecode_ps")


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    source = commit(ROOT, SOURCES)
    start, cpu = time.time(), core_seconds()
    folder = simulate("writepath", CORNERS)
    wall, used = time.time() - start, core_seconds() - cpu
    rows = []
    for corner in CORNERS:
        found = figures(folder / corner / "post.log", FIGURES)
        print(corner, ", ".join(f"{n}={found[n]:.4g}" for n in FIGURES))
        rows.append([corner, *(f"{found[n]:.6g}" for n in FIGURES)])
    note = f"{source}; five corners in {wall / 60:.1f} min of wall time, {used / 60:.1f} core-minutes"
    write(HERE / "writepath.csv", ["corner", *FIGURES], rows, note, script="study/periphery/writepath.py")
    print(note)


if __name__ == "__main__":
    main()
