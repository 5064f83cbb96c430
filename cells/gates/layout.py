"""Layout of one gate of library.py."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import gates  # noqa: E402
from library import GATES  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--gate", required=True, choices=sorted(GATES))
    args = parser.parse_args()
    gate = GATES[args.gate]
    drawn = gates.build(gate, args.output)
    print(f"{gate.name}: {drawn.width:.3f} x {gates.ROW_HEIGHT:.3f} um = {drawn.width * gates.ROW_HEIGHT:.3f} um2")


if __name__ == "__main__":
    main()
