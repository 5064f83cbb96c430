"""Layout of replica: the skewed inverter in one row, RBL down to its input from the upper edge and RE out to
the right."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports  # noqa: E402
from alsike.layout.gates import GATE_Y, ROW_HEIGHT as H  # noqa: E402
from alsike.layout.rows import Pin, Router, Row, supply_straps  # noqa: E402
from replica import PORTS, gate_instances  # noqa: E402
from library import FILL  # noqa: E402

# x, um
STRAPS = {"VDD": (0.2, 0.8), "VSS": (1.1, 1.7)}
START = 2.0
LINE_HALF = 0.13
LABEL = 0.3


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("replica")
    row = Row(top, 0.0, False)
    (name, inverter, nets), = gate_instances()
    drawn = gates.draw_gate(layout, inverter)

    # the inverter, and one filler that gives RE's track its length to the edge
    row.place(drawn.cell, START)
    row.place(gates.draw_gate(layout, FILL).cell, START + inverter.width)
    width = START + inverter.width + FILL.width

    def centre(port):
        _, box = drawn.ports[port]
        return START + (box[0] + box[2]) / 2

    # RBL from the upper edge
    line = centre("A")
    draw.box(top, "met2", line - LINE_HALF, GATE_Y, line + LINE_HALF, H)
    row.via("met1", "met2", line, GATE_Y)
    ports.label(top, "met2", nets["A"], (line - LINE_HALF, H - LABEL, line + LINE_HALF, H))

    # RE to the right edge
    router = Router([row], buses=[], width=width)
    router.connect(nets["Y"], [Pin(0, centre("Y"), "spine")], ("right",))
    router.route()
    router.draw()
    _, placed = router.routes[nets["Y"]]
    track = placed[0][0]
    ports.label(top, "met3", nets["Y"], (width - LABEL, track - 0.15, width, track + 0.15))

    supply_straps(top, [(row, START)], STRAPS, H, LABEL)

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
    print(f"replica: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
