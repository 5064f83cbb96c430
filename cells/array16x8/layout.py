"""Layout of array16x8: the tiled bitcells with the replica column, the strap row, the dummy row and the side straps."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, ports, tech  # noqa: E402
from alsike.layout.strap_row import HEIGHT as STRAP_HEIGHT, Sides, draw_straps, strap_row, tie_rails  # noqa: E402
from alsike.layout.tiler import tile  # noqa: E402
from alsike.layout.via_stack import via_stack  # noqa: E402
from floorplan import COLUMNS, PORTS, REPLICA_ACTIVE, ROWS, STRAP_AFTER, active_rows  # noqa: E402

_spec = importlib.util.spec_from_file_location("bitcell7t_layout", ROOT / "cells" / "bitcell7t" / "layout.py")
bitcell = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bitcell)

SIDES = Sides()
LABEL = 0.3          # length of a port label along its line


def _box(layer_box):
    return layer_box[1]


def build(path, active=REPLICA_ACTIVE):
    on_rwl = active_rows(active)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array16x8")

    # cells, without labels; the Write strap of each data and replica cell is placed here
    data = bitcell.draw_cell(layout, "bitcell7t", labels=False, write_strap=False)
    replica = bitcell.draw_cell(layout, "bitcell7t_replica", labels=False, write_strap=False)
    load = bitcell.draw_cell(layout, "bitcell7t_replica_load", labels=False, write_strap=False)
    dummy = bitcell.draw_cell(layout, "bitcell7t_dummy", labels=False, write_strap=True)
    pitch, height = data.width, data.height
    known = {drawn.cell.cell_index(): drawn.ports for drawn in (data, replica, load, dummy)}

    left = SIDES.width
    replica_x = left + COLUMNS * pitch
    right = replica_x + pitch
    strap_y = (STRAP_AFTER + 1) * height
    upper_y = strap_y + STRAP_HEIGHT
    dummy_y = upper_y + (ROWS - STRAP_AFTER - 1) * height
    top_y = dummy_y + height

    def replica_cell(row, column):
        return (replica if row in on_rwl else load).cell

    lower_rows, upper_rows = STRAP_AFTER + 1, ROWS - STRAP_AFTER - 1
    cells, column_cells = [], []
    for count, first, y in ((lower_rows, 0, 0.0), (upper_rows, STRAP_AFTER + 1, upper_y)):
        cells += tile(top, data.cell, count, COLUMNS, height, pitch, origin=(left, y), first_row=first, ports=known)
        column_cells += tile(top, replica_cell, count, 1, height, pitch, origin=(replica_x, y), first_row=first,
                             ports=known)
    dummies = tile(top, dummy.cell, 1, COLUMNS, height, pitch, origin=(left, dummy_y), first_row=ROWS, ports=known)

    # Write straps, one for every column of every row
    for placed in cells + column_cells:
        top.insert(db.CellInstArray(data.write_strap.cell_index(), placed.trans))

    # strap row, with every bitline, RBL and RWL through it
    bitline = _box(data.ports["BL"][0])
    rwl = _box(replica.ports["RWL"][0])
    tracks = [(column * pitch + bitline[0], column * pitch + bitline[2]) for column in range(COLUMNS + 1)]
    tracks.append((COLUMNS * pitch + rwl[0], COLUMNS * pitch + rwl[2]))
    strap, strap_rails = strap_row(layout, "array16x8_strap", COLUMNS + 1, pitch, tracks, SIDES, labels=False)
    top.insert(db.CellInstArray(strap.cell_index(), db.Trans(0, tech.um(strap_y))))
    strap_bands = [(strap_y + bottom, strap_y + upper) for _, bottom, upper in strap_rails]

    # RWL runs the whole replica column, past the load-only cells and through the strap row
    rwl_x = (replica_x + rwl[0], replica_x + rwl[2])
    draw.box(top, "met2", rwl_x[0], 0, rwl_x[1], dummy_y)

    # side straps, and every rail of the cell rows tied to them; the strap row ties its own
    draw_straps(top, left, right, 0, top_y, SIDES)
    rails = []
    for placed in cells + dummies:
        if placed.column == 0:
            for net in ("VDD", "VSS"):
                _, (_, bottom, _, upper) = placed.ports[net][0]
                if any(low - 1e-6 <= bottom and upper <= high + 1e-6 for low, high in strap_bands):
                    continue
                # the rails at the array's edges are widened inwards beside the cells, to hold their vias
                if bottom < 1e-6:
                    upper = 2 * upper
                elif upper > top_y - 1e-6:
                    bottom = top_y - 2 * (top_y - bottom)
                rails.append((net, bottom, upper))
    tie_rails(top, rails, left, right, SIDES)

    # row lines out to the left edge, where the decoder meets them
    row_lines = {}
    for placed in cells:
        if placed.column == 0:
            for line in ("WL", "W", "WB"):
                _, (_, bottom, _, upper) = placed.ports[line][0]
                row_lines[f"{line}[{placed.row}]"] = (bottom, upper)
    for placed in dummies[:1]:
        _, (_, bottom, _, upper) = placed.ports["DWL"][0]
        row_lines["DWL"] = (bottom, upper)
    for name, (bottom, upper) in row_lines.items():
        draw.box(top, "met3", 0, bottom, left, upper)
        ports.label(top, "met3", name, (0, bottom, LABEL, upper))

    # the dummy row is never written: its W goes to VSS and its WB to VDD on the left straps
    straps = SIDES.straps(left, right)
    for line, net in (("W", "VSS"), ("WB", "VDD")):
        _, (_, bottom, _, upper) = dummies[0].ports[line][0]
        strap_left, strap_right = next((a, b) for name, a, b in straps if name == net)
        draw.box(top, "met3", strap_left, bottom, left, upper)
        via_stack(top, "met2", "met3", (strap_left, bottom, strap_right, upper))

    # bitline, replica bitline and replica word line ports at the lower edge
    for placed in cells:
        if placed.row == 0:
            _, (x0, _, x1, _) = placed.ports["BL"][0]
            ports.label(top, "met2", f"BL[{placed.column}]", (x0, 0, x1, LABEL))
    _, (x0, _, x1, _) = column_cells[0].ports["BL"][0]
    ports.label(top, "met2", "RBL", (x0, 0, x1, LABEL))
    ports.label(top, "met2", "RWL", (rwl_x[0], 0, rwl_x[1], LABEL))
    for net, strap_left, strap_right in straps[:2]:
        ports.label(top, "met2", net, (strap_left, 0, strap_right, LABEL))

    ports.check_labelled(top, PORTS)
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        other.delete()
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, top, path)
    box = top.bbox()
    return box.width() / 1000, box.height() / 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--replica", type=int, default=REPLICA_ACTIVE, help="replica cells on RWL")
    arguments = parser.parse_args()
    width, height = build(arguments.output, arguments.replica)
    print(f"array16x8: {width:.3f} x {height:.3f} um = {width * height:.1f} um2, "
          f"{width * height / (ROWS * COLUMNS):.2f} um2 a bit")


if __name__ == "__main__":
    main()
