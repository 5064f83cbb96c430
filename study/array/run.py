#!/usr/bin/env python3
"""Column bench of array16x8 over the replica count k, the five corners and mismatch, and the choice of k.

Writes corners.csv, mismatch.csv, hand.csv and resistance.csv in this folder.
Run from the project root after make, outside CI (about 75 core-minutes):

    python3 study/array/run.py --replicas 1,2,3,4 --samples 40
"""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells" / "array16x8"))

from alsike.measure.network import resistance_from, resistors  # noqa: E402
from alsike.source import commit  # noqa: E402
from column import CORNER_COLUMNS, LEVELS, OPERATIONS  # noqa: E402
from floorplan import REPLICA_ACTIVE  # noqa: E402

CONFIG = "study/array/column.toml"
MAIN = "signoff/sram16x8.toml"
BUILD = ROOT / "build" / "study" / "array"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SOURCES = ("alsike", "benches", "cells", "study/array", "signoff")

# A plain inverter senses RBL, so its trip is taken at half supply. The sense
# inverter is skewed above half supply and not built yet, so the data bitline
# is taken at its earliest crossing that the bench prints, 0.7 VDD.
REPLICA_TRIP = 50
SENSE_TRIP = 70
NETS = ("WL[0]", "W[0]", "WB[0]", "DWL", "BL[0]", "RBL", "RWL")

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class StudyError(RuntimeError):
    pass


def expected_figures():
    names = ["errors"]
    for kind, row, data, *_ in OPERATIONS:
        if kind == "read" and data == 0:
            names += [f"t_r{row}c{column}_{level}_ps" for column in CORNER_COLUMNS for level in LEVELS]
            names += [f"t_rbl{row}_{level}_ps" for level in LEVELS]
        elif kind == "read":
            names += [f"v_r{row}c{column}_low_mv" for column in CORNER_COLUMNS]
    return names


def read_log(path, names):
    """name: value of the figures that a run printed; every name must be there once, and no run may miss a bit."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: the run left no log") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise StudyError(f"{path}: {match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise StudyError(f"{path}: {match.group(1)} is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    if found["errors"] != 0:
        raise StudyError(f"{path}: {found['errors']:g} written cells do not hold their data")
    return found


def bitline_time(figures, level):
    """The earliest read-0 crossing of the data bitlines at level percent of VDD, over the corner cells."""
    return min(value for name, value in figures.items() if re.fullmatch(rf"t_r\d+c\d+_{level}_ps", name))


def replica_time(figures, level):
    """The latest read-0 crossing of RBL at level percent of VDD, over the reads."""
    return max(value for name, value in figures.items() if re.fullmatch(rf"t_rbl\d+_{level}_ps", name))


def slack(figures):
    """ps from RBL at the replica trip to the first data bitline at the sense trip; positive is in time."""
    return bitline_time(figures, SENSE_TRIP) - replica_time(figures, REPLICA_TRIP)


def choose(table):
    """The least k whose slack is positive at every corner, from {k: {corner: figures}}."""
    if not table:
        raise StudyError("no replica counts to choose from")
    for k in sorted(table):
        missing = [corner for corner in CORNERS if corner not in table[k]]
        if missing:
            raise StudyError(f"k = {k} has no run at {', '.join(missing)}")
        if all(slack(table[k][corner]) > 0 for corner in CORNERS):
            return k
    raise StudyError(f"no k of {', '.join(map(str, sorted(table)))} brings RBL in before the data bitline at every corner")


def spread(samples, names):
    """name: (mean, sigma) over the samples."""
    if len(samples) < 2:
        raise StudyError(f"a spread needs at least two samples, got {len(samples)}")
    return {name: (statistics.fmean(s[name] for s in samples), statistics.stdev(s[name] for s in samples))
            for name in names}


def hand_time(capacitance_ff, current_ua, swing):
    """C_BL x swing / I_read, in ps."""
    if not (capacitance_ff > 0 and current_ua > 0 and 0 < swing):
        raise StudyError(f"C_BL {capacitance_ff} fF, I_read {current_ua} uA and swing {swing} V must all be positive")
    return capacitance_ff * 1e-15 * swing / (current_ua * 1e-6) * 1e12


HAND_FIGURES = ("c_bl", "swing", "i_read", "t_bench_50")


def load_hand(path):
    """figure: value from hand.csv, past its generator line; every figure of HAND_FIGURES must be there."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise StudyError(f"{path}: not found") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["figure", "value", "unit"]:
        raise StudyError(f"{path}: the header must be figure,value,unit")
    found = {}
    for fields in rows[1:]:
        if len(fields) != 3:
            raise StudyError(f"{path}: {fields!r} is not figure,value,unit")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise StudyError(f"{path}: {fields[0]} is not a number: {fields[1]!r}") from None
    missing = [name for name in HAND_FIGURES if name not in found]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return found


# runs

def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed ({done.returncode}): {(done.stdout + done.stderr)[-600:]}")
    return done.stdout


def variant(k):
    BUILD.mkdir(parents=True, exist_ok=True)
    run([sys.executable, "cells/array16x8/layout.py", str(BUILD / f"array16x8_k{k}.gds"), "--replica", str(k)])
    run([sys.executable, "cells/array16x8/netlist.py", "--replica", str(k), "--out", str(BUILD / f"array16x8_k{k}.spice")])


def simulate(k, parasitics="c", corner=None, samples=0):
    command = ["signoff", "sim", CONFIG, "column", "-D", f"k={k}", "-D", f"parasitics={parasitics}"]
    if corner:
        command += ["--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    run(command)
    return ROOT / "build" / "signoff" / f"column-k{k}-{parasitics}.sim.column" / "spec" / "column"


def single(bench, name):
    output = run(["signoff", "sim", MAIN, bench, "--corner", "tt"])
    match = re.search(rf"\b{name}=([-+0-9.eE]+)", output)
    if not match:
        raise StudyError(f"{bench} printed no {name}: {output[-300:]}")
    return float(match.group(1))


def write(path, header, rows, command, source):
    with path.open("w", newline="") as file:
        file.write(f"# generated by study/array/run.py ({command}) on commit {source}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--replicas", default="1,2,3,4", help="replica counts k to simulate")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples at tt for the chosen k")
    arguments = parser.parse_args(argv)
    command = f"--replicas {arguments.replicas} --samples {arguments.samples}"
    names = expected_figures()

    try:
        source = commit(ROOT, SOURCES)
        replicas = sorted({int(word) for word in arguments.replicas.split(",")})
        table = {}
        for k in replicas:
            variant(k)
            folder = simulate(k)
            table[k] = {corner: read_log(folder / corner / "run.log", names) for corner in CORNERS}
        chosen = choose(table)

        # mismatch at tt, and the wire resistance of the lines
        folder = simulate(chosen, corner="tt", samples=arguments.samples)
        samples = [read_log(folder / f"tt_sample_{index}" / "run.log", names)
                   for index in range(1, arguments.samples + 1)]
        run(["signoff", "extract", CONFIG, "array16x8", "-D", f"k={chosen}", "-D", "parasitics=rc"])
        extracted = (ROOT / "build" / "extracted" / "array16x8.spice").read_text()
        resistance = {}
        for net in NETS:
            reached = resistance_from(net, resistors(extracted, net))
            wire = [value for node, value in reached.items() if "xt" not in node]
            resistance[net] = (max(wire), max(reached.values()))

        capacitance = single("column_cap", "c_bl_ff")
        current = single("cell_read_current", "i_read_ua")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 1

    figures = [name for name in names if name != "errors"]
    write(HERE / "corners.csv", ["k", "corner", *figures, "slack_ps"],
          [[k, corner, *(f"{table[k][corner][name]:.2f}" for name in figures), f"{slack(table[k][corner]):.2f}"]
           for k in replicas for corner in CORNERS], command, source)
    write(HERE / "mismatch.csv", ["sample", *figures, "slack_ps"],
          [[index, *(f"{sample[name]:.2f}" for name in figures), f"{slack(sample):.2f}"]
           for index, sample in enumerate(samples, 1)], command, source)
    write(HERE / "resistance.csv", ["net", "wire_ohm", "to_farthest_terminal_ohm"],
          [[net, f"{wire:.2f}", f"{far:.1f}"] for net, (wire, far) in resistance.items()], command, source)
    nominal = table[chosen]["tt"]
    write(HERE / "hand.csv", ["figure", "value", "unit"], [
        ["k", chosen, ""],
        ["c_bl", f"{capacitance:.3f}", "fF"],
        ["swing", "0.9", "V"],
        ["i_read", f"{current:.2f}", "uA"],
        ["t_bench_50", f"{nominal['t_r0c0_50_ps']:.2f}", "ps"],
    ], command, source)

    print(f"run: k = {chosen}, floorplan.py has {REPLICA_ACTIVE}")
    for name in ("t_r0c0_50_ps", "t_r0c7_50_ps", "t_r0c0_70_ps", f"t_rbl0_{REPLICA_TRIP}_ps"):
        mean, sigma = spread(samples, [name])[name]
        print(f"run: {name} at tt over {len(samples)} samples: mean {mean:.2f}, sigma {sigma:.2f}")
    print(f"run: hand {hand_time(capacitance, current, 0.9):.1f} ps against the bench's {nominal['t_r0c0_50_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
