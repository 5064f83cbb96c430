"""Layout of precharge: one row of pull-ups under the bitlines of array16x8."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports  # noqa: E402
from alsike.layout.gates import GATE_Y, RAIL, ROW_HEIGHT as H  # noqa: E402
from alsike.layout.rows import Row  # noqa: E402
from alsike.layout.via_stack import via_stack  # noqa: E402
from precharge import LINE_X, LINES, PORTS  # noqa: E402
from library import COLUMN_GAP, FILL, FILL2, PRECHARGE  # noqa: E402

# x, um, as array16x8 draws its straps at its lower edge
WIDTH = 42.25
STRAPS = {"VDD": [(0.2, 0.8), (41.63, 42.23)], "VSS": [(1.1, 1.7), (40.73, 41.33)]}
LINE_HALF = 0.13

# offsets in a pull-up
OUTPUT = 1.72
INPUT = 0.2

PCHB_TRACK = 0.55
LABEL = 0.3


def fill(row, layout, start, end):
    """Fillers from start to end, with the part under 1 um as a gap at whichever end is the block's edge."""
    span = round(end - start, 3)
    whole = math.floor(span + 1e-9)
    rest = round(span - whole, 3)
    x = start
    if rest and start == 0:
        row.place(gates.draw_gate(layout, gates.gap(rest)).cell, 0)
        x = rest
    for _ in range(whole):
        row.place(gates.draw_gate(layout, FILL).cell, x)
        x += 1
    if rest and start != 0:
        row.place(gates.draw_gate(layout, gates.gap(rest)).cell, x)


def line_via(top, x):
    """via1 from an output onto its line, no wider than the line."""
    via_stack(top, "met1", "met2", (x - 0.075, GATE_Y - 0.1, x + 0.075, GATE_Y + 0.1), min_area=False)


def supplies(top):
    for net, straps in STRAPS.items():
        rail = (0, RAIL) if net == "VSS" else (H - RAIL, H)
        for left, right in straps:
            draw.box(top, "met2", left, 0, right, H)
            via_stack(top, "met1", "met2", (left, rail[0], right, rail[1]))
        left, right = straps[0]
        ports.label(top, "met2", net, (left, 0, right, LABEL))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("precharge")
    row = Row(top, 0.0, False)
    pullup = gates.draw_gate(layout, PRECHARGE).cell

    # pull-ups with their outputs on the lines
    starts = [round(LINE_X[line] - OUTPUT, 3) for line in LINES]
    for line, x in zip(LINES, starts):
        row.place(pullup, x)
        line_x = LINE_X[line]
        draw.box(top, "met2", line_x - LINE_HALF, 0, line_x + LINE_HALF, H)
        line_via(top, line_x)
        ports.label(top, "met2", line, (line_x - LINE_HALF, 0, line_x + LINE_HALF, LABEL))
        row.stub(x + INPUT, GATE_Y, PCHB_TRACK)

    # fillers between the pull-ups, which sit on the array's column pitch
    for x, following in zip(starts, starts[1:]):
        end = x + PRECHARGE.width
        row.place(gates.draw_gate(layout, FILL2).cell, end)
        row.place(gates.draw_gate(layout, COLUMN_GAP).cell, end + FILL2.width)
        if round(end + FILL2.width + COLUMN_GAP.width, 3) != following:
            raise ValueError(f"precharge: the pull-up at {following} um is off the column pitch")
    fill(row, layout, 0, starts[0])
    fill(row, layout, starts[-1] + PRECHARGE.width, WIDTH)

    row.track(0.165, starts[-1] + INPUT, PCHB_TRACK)
    ports.label(top, "met3", "PCHB", (0, PCHB_TRACK - 0.165, LABEL, PCHB_TRACK + 0.165))
    supplies(top)

    ports.check_labelled(top, PORTS)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, top, path)
    box = top.bbox()
    return box.width() / 1000, box.height() / 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    width, height = build(arguments.output)
    print(f"precharge: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
