"""This script generated single_crossing_curve_a.txt and single_crossing_curve_b.txt in this folder.

They are the butterfly sweeps of benches/read_snm.sp at tt and 1.8 V, on the
project netlist of bitcell7t with M1 (the transistor gated by WL) four times
wider, where the read destroys the stored 0. Run from the project root:

    python3 tests/cases/make_single_crossing.py [NETLIST]
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WIDENING = 4


def widen_access(netlist):
    lines, widened = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].lower() in "xm" and words[2].lower() == "wl":
            line, count = re.subn(r"(?i)(\bW\s*=\s*)([0-9.]+(?:e[+-]?\d+)?)(?=\s|$)",
                                  lambda match: f"{match[1]}{float(match[2]) * WIDENING:.6g}", line)
            widened += count
        lines.append(line)
    if widened != 1:
        raise SystemExit(f"expected one plain W= on the transistor gated by WL, found {widened}")
    return "\n".join(lines) + "\n"


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/netlist/bitcell7t.spice"
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        (scratch / "build/netlist").mkdir(parents=True)
        (scratch / "build/netlist/bitcell7t.spice").write_text(widen_access(source.read_text()))
        (scratch / "benches").mkdir()
        shutil.copy(ROOT / "benches/read_snm.sp", scratch / "benches")
        (scratch / "run").mkdir()

        done = subprocess.run(["ngspice", "-b", "../benches/read_snm.sp"], cwd=scratch / "run", capture_output=True, text=True)
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", done.stdout + done.stderr):
            raise SystemExit(done.stdout + done.stderr)

        for curve in ("a", "b"):
            shutil.copy(scratch / f"run/snm_curve_{curve}.txt", HERE / f"single_crossing_curve_{curve}.txt")


if __name__ == "__main__":
    main()
