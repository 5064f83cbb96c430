"""Layout of sense: the skewed inverters under the bitlines of array16x8, and the registers and drivers below."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports, tech  # noqa: E402
from alsike.layout.gates import GATE_Y, RAIL, ROW_HEIGHT as H, TRACK_N  # noqa: E402
from alsike.layout.rows import BUS_PITCH, Pin, Router, Row  # noqa: E402
from alsike.layout.via_stack import via_stack  # noqa: E402
from sense import COLUMNS, LINE_X, PORTS  # noqa: E402
from library import COLUMN_GAP, DFF, DRIVER, SENSE  # noqa: E402

# edges, straps and fillers are shared with precharge, so that the blocks stack
_spec = importlib.util.spec_from_file_location("precharge_layout", ROOT / "cells" / "precharge" / "layout.py")
edges = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(edges)
WIDTH, STRAPS, LINE_HALF, LABEL = edges.WIDTH, edges.STRAPS, edges.LINE_HALF, edges.LABEL

# Rows from the lower edge: four of registers, then the sense row. Even rows are flipped,
# so that the sense row has VSS along the top edge as writedrv has along its lower edge.
ROWS = 5
SENSE_ROW = ROWS - 1
REGISTERS_X = (3.0, 23.0)
ROW_OF = {c: SENSE_ROW - 1 - c % 4 for c in range(COLUMNS)}
SIDE_OF = {c: c // 4 for c in range(COLUMNS)}

# offsets, um
INPUT = 0.2                  # A pad of the skewed inverter, under its bitline
D_VIA = 0.2                  # on the register's D wire, clear of its own met2
Q_END = 14.2                 # end of the register's Q track
# The register's own met3 closes every track of its row except this one over its first four
# columns, so D is reached there and Q leaves on it to the right.
D_TRACK = 0.55


def row_of(r):
    return r * H, r % 2 == 0


def register_x(c):
    return REGISTERS_X[SIDE_OF[c]]


def line_via(row, x):
    """via1 from the inverter's A onto the bitline, no wider than the line."""
    y = row.y(GATE_Y)
    via_stack(row.top, "met1", "met2", (x - 0.075, y - 0.1, x + 0.075, y + 0.1), min_area=False)


def supplies(top, rows):
    bands = {"VDD": db.Region(), "VSS": db.Region()}
    for row in rows:
        for net, (low, high) in (("VSS", (0, RAIL)), ("VDD", (H - RAIL, H))):
            a, b = sorted((row.y(low), row.y(high)))
            bands[net].insert(db.Box(0, tech.um(a), 1, tech.um(b)))
    height = ROWS * H
    for net, straps in STRAPS.items():
        for left, right in straps:
            draw.box(top, "met2", left, 0, right, height)
            for band in bands[net].merged().each():
                via_stack(top, "met1", "met2", (left, band.bbox().bottom / 1000, right, band.bbox().top / 1000))
        left, right = straps[0]
        ports.label(top, "met2", net, (left, 0, right, LABEL))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sense")
    rows = [Row(top, *row_of(r)) for r in range(ROWS)]
    drawn = {gate.name: gates.draw_gate(layout, gate) for gate in (SENSE, DFF, DRIVER, COLUMN_GAP)}
    inverter, register, driver = drawn[SENSE.name], drawn[DFF.name], drawn[DRIVER.name]

    def centre(gate, port):
        box = gate.ports[port][1]
        return (box[0] + box[2]) / 2

    # sense row, on the array's column pitch
    sense = rows[SENSE_ROW]
    starts = [round(LINE_X[f"BL[{c}]"] - INPUT, 3) for c in range(COLUMNS)]
    for x, following in zip(starts, starts[1:]):
        sense.place(inverter.cell, x)
        sense.place(drawn[COLUMN_GAP.name].cell, x + SENSE.width)
        if round(x + SENSE.width + COLUMN_GAP.width, 3) != following:
            raise ValueError(f"sense: the inverter at {following} um is off the column pitch")
    sense.place(inverter.cell, starts[-1])
    edges.fill(sense, layout, 0, starts[0])
    edges.fill(sense, layout, starts[-1] + SENSE.width, WIDTH)

    # bitlines from the top edge onto the inverters' inputs
    height = ROWS * H
    for c in range(COLUMNS):
        name = f"BL[{c}]"
        line_x = LINE_X[name]
        draw.box(top, "met2", line_x - LINE_HALF, sense.y(GATE_Y), line_x + LINE_HALF, height)
        line_via(sense, line_x)
        ports.label(top, "met2", name, (line_x - LINE_HALF, height - LABEL, line_x + LINE_HALF, height))

    # register rows: a register and its driver on each side
    for r in range(SENSE_ROW):
        x = 0.0
        for start in REGISTERS_X:
            edges.fill(rows[r], layout, x, start)
            rows[r].place(register.cell, start)
            rows[r].place(driver.cell, start + DFF.width)
            x = start + DFF.width + DRIVER.width
        edges.fill(rows[r], layout, x, WIDTH)

    # met4 lines on a pitch across the block; the registers' own met3 closes their rows' tracks
    lines = [x for x in (0.35 + BUS_PITCH * k for k in range(80)) if x < WIDTH - 0.2]
    router = Router(rows, buses=lines, width=WIDTH)
    met3 = tech.layer(layout, "met3")
    for r in range(ROWS):
        band = db.Box(0, tech.um(r * H), tech.um(WIDTH), tech.um((r + 1) * H))
        router.block_shapes(r, db.Region(top.begin_shapes_rec_touching(met3, band)).merged())

    for c in range(COLUMNS):
        r, x = ROW_OF[c], register_x(c)
        router.connect(f"SO{c}", [Pin(SENSE_ROW, starts[c] + centre(inverter, "Y"), "spine"),
                                  Pin(r, x + D_VIA, "met1", y=TRACK_N, tracks=(D_TRACK,))])
        out = x + DFF.width
        router.connect(f"DQ{c}", [Pin(r, x + Q_END, "met3", y=D_TRACK), Pin(r, out + centre(driver, "A"), "pad")])
        router.connect(f"DOUT[{c}]", [Pin(r, out + centre(driver, "Y"), "spine")], ("bottom",))
    clocks = [x + centre(register, "CK") for x in REGISTERS_X]
    router.connect("SAE", [Pin(SENSE_ROW, x, "met2") for x in clocks], ("left",))
    router.route()
    router.draw()

    # The router runs an edge track past the edge by its end cap, so SAE is cut back to the outline.
    for shape in list(top.shapes(met3).each()):
        box = shape.bbox()
        if box.left < 0:
            shape.box = db.Box(0, box.bottom, box.right, box.top)

    # register clocks on a met2 line for each side, up to SAE in the sense row
    _, placed = router.routes["SAE"]
    sae_y = sense.y(placed[SENSE_ROW][0])
    for x in clocks:
        draw.box(top, "met2", x - 0.13, rows[0].y(GATE_Y) - 0.13, x + 0.13, sae_y)
        for r in range(SENSE_ROW):
            rows[r].via("met1", "met2", x, GATE_Y)

    # port labels at the edges
    ports.label(top, "met3", "SAE", (0, sae_y - 0.15, LABEL, sae_y + 0.15))
    for c in range(COLUMNS):
        bus, _ = router.routes[f"DOUT[{c}]"]
        ports.label(top, "met4", f"DOUT[{c}]", (bus - 0.15, 0, bus + 0.15, LABEL))
    supplies(top, rows)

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
    print(f"sense: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
