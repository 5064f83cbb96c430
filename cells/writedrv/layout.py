"""Layout of writedrv: one row of tristate drivers under the bitlines of array16x8."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports  # noqa: E402
from alsike.layout.gates import GATE_Y, ROW_HEIGHT as H, TRACK_N  # noqa: E402
from alsike.layout.rows import Row  # noqa: E402
from writedrv import COLUMNS, LINE_X, PORTS  # noqa: E402
from library import COLUMN_GAP, DRIVER, INV, WRITE_INV, WRITE_TG  # noqa: E402

# edges, straps and the line via are shared with precharge, so that the two rows stack
_spec = importlib.util.spec_from_file_location("precharge_layout", ROOT / "cells" / "precharge" / "layout.py")
edges = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(edges)
WIDTH, LINE_HALF, LABEL = edges.WIDTH, edges.LINE_HALF, edges.LABEL

# offsets in a column, from the left edge of its first inverter
PASS = INV.width + WRITE_INV.width
OUTPUT = PASS + 0.72          # B pad of the transmission gate
COLUMN = PASS + WRITE_TG.width + COLUMN_GAP.width

# DRIVER from WDE to WDEB, left of column 0; its second input pad takes the stub,
# because the first sits under the VSS strap.
DRIVER_X = 1.395
DRIVER_PAD = 1.2
DRIVER_OUT = 1.72

WDE_TRACK, WDEB_TRACK = 0.55, 2.42


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("writedrv")
    row = Row(top, 0.0, False)
    cells = {gate.name: gates.draw_gate(layout, gate).cell for gate in (INV, WRITE_INV, WRITE_TG, DRIVER, COLUMN_GAP)}

    # enable buffer
    edges.fill(row, layout, 0, DRIVER_X)
    row.place(cells[DRIVER.name], DRIVER_X)
    row.stub(DRIVER_X + DRIVER_PAD, GATE_Y, WDE_TRACK)
    row.spine_via(DRIVER_X + DRIVER_OUT, WDEB_TRACK, "met3")
    first = DRIVER_X + DRIVER.width

    for c in range(COLUMNS):
        x = round(LINE_X[f"BL[{c}]"] - OUTPUT, 3)
        if c == 0 and x != first:
            raise ValueError(f"writedrv: column 0 starts at {x} um, not next to the enable buffer at {first} um")
        for gate, offset in ((INV, 0), (WRITE_INV, INV.width), (WRITE_TG, PASS), (COLUMN_GAP, COLUMN - COLUMN_GAP.width)):
            row.place(cells[gate.name], x + offset)

        # data in on met2 from the lower edge
        data = x + 0.2
        row.via("met1", "met2", data, GATE_Y)
        draw.box(top, "met2", data - 0.13, 0, data + 0.13, GATE_Y + 0.13)
        ports.label(top, "met2", f"D[{c}]", (data - 0.13, 0, data + 0.13, LABEL))

        # inverter to inverter in the gate row, then to the transmission gate's A on the nfet track
        row.box("met1", x + 0.575, GATE_Y - 0.115, x + 1.345, GATE_Y + 0.115)
        row.box("met1", x + 1.575, TRACK_N - 0.115, x + PASS + 0.425, TRACK_N + 0.115)

        row.stub(x + PASS + 0.2, GATE_Y, WDE_TRACK)
        row.stub(x + PASS + 1.2, GATE_Y, WDEB_TRACK)

        name = f"BL[{c}]"
        line_x = LINE_X[name]
        draw.box(top, "met2", line_x - LINE_HALF, 0, line_x + LINE_HALF, H)
        edges.line_via(top, line_x)
        ports.label(top, "met2", name, (line_x - LINE_HALF, 0, line_x + LINE_HALF, LABEL))
    last = x
    edges.fill(row, layout, last + COLUMN, WIDTH)

    row.track(0.165, last + PASS + 0.2, WDE_TRACK)
    ports.label(top, "met3", "WDE", (0, WDE_TRACK - 0.165, LABEL, WDE_TRACK + 0.165))
    row.track(DRIVER_X + DRIVER_OUT, last + PASS + 1.2, WDEB_TRACK)
    edges.supplies(top)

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
    print(f"writedrv: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
