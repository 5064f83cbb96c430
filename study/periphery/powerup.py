#!/usr/bin/env python3
"""Power-up bench of the write path at the five corners and at ss with 1.62 V, and the supply-ramp bench at tt and
ss, on the schematics.

Writes powerup.csv and supply_ramp.csv in this folder. Run from the project root after make, outside CI (three
runs side by side, each on one core):

    python3 study/periphery/powerup.py
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.source import commit  # noqa: E402
from wl_timing import CORNERS, FIGURE, SOURCES, simulate_apart, write  # noqa: E402

FIGURES = ("errors", "line_max_mv", "line_max_fraction", "wb_min_fraction")
NOMINAL = 1.8
RUNS = {
    "powerup": [*((corner, NOMINAL) for corner in CORNERS), ("ss", 1.62)],
    "supply_ramp": [("tt", NOMINAL), ("ss", NOMINAL)],
}
# signoff sim takes every core by default, so each run gets one and three run at once
PARALLEL = 3


def simulate(bench, corner, supply):
    """Return code, core-seconds, run folders, signoff's output and start time of one signoff sim run."""
    name = f"sram16x8.sim.{bench}.{corner}" + (f"_vdd_{supply:g}" if supply != NOMINAL else "")
    start = time.time()
    settings = (("vdd", supply),) if supply != NOMINAL else ()
    _, code, seconds, output, logs = simulate_apart(bench, corner, name, settings, schematic=True)
    return code, seconds, [log.parent for log in logs], output, start


def printed(folders, start):
    """The figures that the post script printed, and what kept any of them from being read."""
    if len(folders) != 1:
        return {}, f"{len(folders)} run folders"
    post = folders[0] / "post.log"
    if not post.is_file():
        return {}, "no post.log"
    # a signoff sim that stops before it empties its folder leaves an older run's log there
    if post.stat().st_mtime < start:
        return {}, "post.log is older than the run"
    text = post.read_text()
    found, problems = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                problems.append(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        problems.append(f"no {', '.join(missing)}")
    return found, "; ".join(problems)


def run(job):
    bench, corner, supply = job
    code, seconds, folders, output, start = simulate(bench, corner, supply)
    found, problem = printed(folders, start)
    summary = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
    reason = problem or (summary[0] if summary else output.strip()[-300:])
    failed = code != 0 or bool(problem)
    print(f"{bench} {corner} {supply:g} V: " + ", ".join(f"{name}={value:.4g}" for name, value in found.items())
          + f" ({seconds:.0f} core-s){', failed' if failed else ''}", flush=True)
    row = [corner, f"{supply:g}", *(f"{found[name]:.6g}" if name in found else "" for name in FIGURES),
           f"{seconds:.0f}", "fail" if failed else "pass"]
    return row, seconds, reason if failed else None


def main():
    source = commit(ROOT, SOURCES)
    jobs = [(bench, corner, supply) for bench, points in RUNS.items() for corner, supply in points]
    # the long ramp runs and the slow corners start first
    order = sorted(jobs, key=lambda job: (job[0] != "supply_ramp", job[1] != "ss", job[2]))
    start = time.time()
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(order, pool.map(run, order)))
    wall = time.time() - start

    for bench, points in RUNS.items():
        done = [results[(bench, corner, supply)] for corner, supply in points]
        core = sum(seconds for _, seconds, _ in done)
        note = (f"{source}; {len(done)} runs, {core / 60:.1f} core-minutes; the study's {len(jobs)} runs took "
                f"{wall / 60:.1f} min of wall time, {PARALLEL} at a time")
        header = ["corner", "vdd", *FIGURES, "core_s", "result"]
        write(HERE / f"{bench}.csv", header, [row for row, _, _ in done], note, script="study/periphery/powerup.py")
    print(f"{len(jobs)} runs in {wall / 60:.1f} min of wall time")

    failed = [(job, results[job][2]) for job in jobs if results[job][2]]
    for (bench, corner, supply), reason in failed:
        print(f"failed: {bench} {corner} {supply:g} V: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
