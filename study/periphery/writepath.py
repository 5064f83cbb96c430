#!/usr/bin/env python3
"""Write-path bench on the extracted ctrl, rowdec16, precharge, writedrv and array16x8 at the five corners
and at the low-supply points that the specification's rows reach.

Writes writepath.csv in this folder. Run from the project root after make, outside CI (the five
corners side by side, then the four low-supply points side by side):

    python3 study/periphery/writepath.py
"""

import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.source import commit  # noqa: E402
from wl_timing import CONFIG, CORNERS, SOURCES, StudyError, figures, write  # noqa: E402

FIGURES = ("errors", "gap_w_wl_ps", "gap_wb_wl_ps", "gap_wl_release_ps", "gap_release_pchb_ps", "gap_wl_pchb_ps",
           "slack_aclk_ps", "t_clk_predecode_ps", "idle_line_max_mv", "idle_wb_min_mv")
# (corner, supply, temperature): the access row at ss and 1.62 V, cold and at room
# temperature, and the fast corners hot at 1.62 V, where the standby row is taken
LOW_SUPPLY = [("ss", 1.62, 27), ("ss", 1.62, -40), ("ff", 1.62, 85), ("sf", 1.62, 85)]


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start(corner, supply, temperature):
    """One signoff sim under a configuration of its own, so that runs side by side keep their folders apart."""
    name = f"sram16x8-writepath-{corner}-{supply:g}v-{temperature:g}c"
    config = ROOT / "build" / "study" / f"{name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(f'include = ["{CONFIG}"]\nname = "{name}"\n')
    shutil.rmtree(ROOT / "build" / "signoff" / f"{name}.sim.writepath", ignore_errors=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "writepath", "--corner", corner,
               "--at", f"vdd={supply:g}", "--at", f"temp={temperature:g}"]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return name, command, process


def finish(name, command, process):
    output, _ = process.communicate()
    runs = sorted((ROOT / "build" / "signoff" / f"{name}.sim.writepath" / "spec" / "writepath").glob("*/post.log"))
    if len(runs) != 1:
        raise StudyError(f"{' '.join(command)} left {len(runs)} post logs:\n{output[-2000:]}")
    return runs[0]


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

    started = [(point, start(*point)) for point in LOW_SUPPLY]
    points += [(*point, finish(*run)) for point, run in started]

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
