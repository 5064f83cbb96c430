"""Layout of ctrl: the registers in a column beside the straps, the gates to their right and in a row below
and above, wired by alsike/layout/rows.py."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports, tech  # noqa: E402
from alsike.layout.gates import GATE_Y, RAIL, ROW_HEIGHT as H, TRACK_N  # noqa: E402
from alsike.layout.rows import BUS_PITCH, Pin, Router, Row, supply_straps  # noqa: E402
from control import BITS, PORTS, gate_instances  # noqa: E402
from library import FILL, INPUT_DFF, LATCH  # noqa: E402

# x, um
STRAPS = {"VDD": (0.2, 0.8), "VSS": (1.1, 1.7)}
REGISTERS_X = 3.2
HOLD = gates.dff_hold(INPUT_DFF)         # inverters in front of each register's master
LOGIC_X = REGISTERS_X + INPUT_DFF.width
WIDTH = LOGIC_X + 8.0
CK_X = REGISTERS_X + HOLD + 2.2          # the registers' clock pads, on one met2 line
# The toggle register and the follow latch take D from the row above them on met2 beside
# the straps, because their own rows are closed on met3 by their wiring.
D_FROM_ABOVE = {"xtoggle": 2.1, "xfollow": 2.65}
LABEL = 0.3
ROWS = 14

# Placement: row: [(instance or None for a filler, x)]. Row 0 and 13 run the full
# width; rows 1 to 10 hold one register each with gates beside it, and row 11 the
# follow latch under the registers' clock line.
REGISTER_ROWS = [*(f"xregd{bit}" for bit in range(BITS)), "xregwe", "xtoggle"]
FOLLOW_ROW = len(REGISTER_ROWS) + 1
FOLLOW = ["fill"] * HOLD + ["xfollow"] + ["fill"] * round(INPUT_DFF.width - HOLD - LATCH.width)
ABOVE = FOLLOW_ROW + 1                   # the full row over the registers
LOGIC = {
    0: ["fill"] * (4 + HOLD) + ["xclkb", "xck0", "xck1", "xwenn", "xwen", "xdwln", "xdwl"],
    3: ["xpchb"] + ["fill"] * 6,
    4: ["xpchi", "xpchn"] + ["fill"] * 5,
    5: ["xwde", "xwdex"] + ["fill"] * 5,
    6: ["xwdeb"] + ["fill"] * 5,
    7: ["xopenb", "xopen"] + ["fill"] * 5,
    8: ["xaclk0", "xaclk1"] + ["fill"] * 2,
    9: ["xaclkn", "xrdn", "xrwl"],
    10: ["xrb", "xlb"] + ["fill"] * 4,
    11: ["xra", "xla"] + ["fill"] * 4,
    12: ["fill"] * 4 + ["xcen", "xtoggle0", "xtoggle1", "xtoggled", "xloadra0", "xloadra1", "xloadra2"]
        + ["fill"] * (3 + HOLD),
    13: ["fill"] * 3 + ["xloadrb0", "xloadrb1", "xloadrb2"] + ["fill"] * (11 + HOLD),
}
LOADS = {f"xload{line}{k}" for line in ("ra", "rb") for k in range(3)}
TIED_HIGH = {"xdwln": ("A", "B"), "xrdn": ("A",)}
UNUSED = {f"DB{bit}" for bit in range(BITS)}
EDGES = {"CK": ("top",), "ACLK": ("top",), "WEN": ("top",), "CLK": ("left",), "CE": ("left",), "DWL": ("right",),
         "RWL": ("right",), "DWLF": ("right",), "PCHB": ("right",), "WDE": ("right",),
         **{f"D[{bit}]": ("right",) for bit in range(BITS)}}


def row_of(r):
    return r * H, r % 2 == 1


def placements():
    """instance: (row, x) of every gate."""
    found = {}
    for index, name in enumerate(REGISTER_ROWS):
        found[name] = (index + 1, REGISTERS_X)
    instances = {name: gate for name, gate, _ in gate_instances()}
    rows = [(r, names, LOGIC_X if 1 <= r <= FOLLOW_ROW else REGISTERS_X, WIDTH) for r, names in LOGIC.items()]
    for r, names, x, end in rows + [(FOLLOW_ROW, FOLLOW, REGISTERS_X, LOGIC_X)]:
        for name in names:
            if name != "fill":
                found[name] = (r, x)
            x += FILL.width if name == "fill" else instances[name].width
        if abs(x - end) > 1e-6:
            raise ValueError(f"row {r} ends at {x:.3f} um, not {end} um")
    missing = set(instances) - set(found)
    if missing:
        raise ValueError(f"not placed: {', '.join(sorted(missing))}")
    return found


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ctrl")
    rows = [Row(top, *row_of(r)) for r in range(ROWS)]
    instances = gate_instances()
    drawn = {gate.name: gates.draw_gate(layout, gate) for _, gate, _ in instances}
    drawn[FILL.name] = gates.draw_gate(layout, FILL)
    where = placements()

    # gates and fillers
    for name, gate, _ in instances:
        r, x = where[name]
        rows[r].place(drawn[gate.name].cell, x)
    lookup = {n: g for n, g, _ in instances}
    for r in range(1, FOLLOW_ROW + 1):
        if r not in LOGIC:
            for k in range(round(WIDTH - LOGIC_X)):
                rows[r].place(drawn[FILL.name].cell, LOGIC_X + k)
    fillers = [(r, names, LOGIC_X if 1 <= r <= FOLLOW_ROW else REGISTERS_X) for r, names in LOGIC.items()]
    for r, names, x in fillers + [(FOLLOW_ROW, FOLLOW, REGISTERS_X)]:
        for name in names:
            if name == "fill":
                rows[r].place(drawn[FILL.name].cell, x)
                x += FILL.width
            else:
                x += lookup[name].width

    # met4 lines over the straps, and on a pitch from the register column to the right edge
    lines = [0.5, 1.2] + [x for x in (REGISTERS_X + 0.3 + BUS_PITCH * k for k in range(40)) if x < WIDTH - 0.2]
    router = Router(rows, buses=lines, width=WIDTH)
    met3 = tech.layer(layout, "met3")
    for r in range(ROWS):
        band = db.Box(0, tech.um(r * H), tech.um(WIDTH), tech.um((r + 1) * H))
        router.block_shapes(r, db.Region(top.begin_shapes_rec_touching(met3, band)).merged())

    # pins of every net
    nets = {}
    for name, gate, connections in instances:
        r, x = where[name]
        gate_ports = drawn[gate.name].ports
        for port, net in connections.items():
            if net in ("VDD", "VSS") or net in UNUSED:
                continue
            if name in LOADS and port in ("B", "C"):
                continue
            if name in TIED_HIGH and port in TIED_HIGH[name]:
                continue
            _, box = gate_ports[port]
            centre = x + (box[0] + box[2]) / 2
            if gate.kind in ("dff", "latch"):
                pin = register_pin(name, gate, port, r, x, box)
                if pin is None:
                    continue
            elif port in ("Y", "Q", "QB"):
                pin = Pin(r, centre, "spine")
            else:
                pin = Pin(r, centre, "pad")
            nets.setdefault(net, []).append(pin)

    # register clock line, reached from row 0
    nets["CK"].append(Pin(0, CK_X, "met2"))
    clock_rows = [where[n][0] for n in REGISTER_ROWS + ["xfollow"]]
    draw.box(top, "met2", CK_X - 0.13, 0, CK_X + 0.13, rows[max(clock_rows)].y(GATE_Y) + 0.13)
    for r in clock_rows:
        rows[r].via("met1", "met2", CK_X, GATE_Y)

    for net, pins in nets.items():
        if len(pins) > 1 or net in EDGES:
            router.connect(net, pins, EDGES.get(net, ()))
    router.route()
    router.draw()

    # replica loads: every input of a load gate on its first
    for name in LOADS:
        r, x = where[name]
        gate_ports = drawn[next(g for n, g, _ in instances if n == name).name].ports
        a, c = gate_ports["A"][1], gate_ports["C"][1]
        rows[r].box("met1", x + a[0], GATE_Y - 0.115, x + c[2], GATE_Y + 0.115)

    # copy of the WL gate: the address inputs held high
    for name, tied in TIED_HIGH.items():
        r, x = where[name]
        gate_ports = drawn[next(g for n, g, _ in instances if n == name).name].ports
        first, last = gate_ports[tied[0]][1], gate_ports[tied[-1]][1]
        rows[r].box("met1", x + first[0], GATE_Y - 0.115, x + last[2], GATE_Y + 0.115)
        pad = x + (first[0] + first[2]) / 2
        rows[r].via("met1", "met2", pad, GATE_Y)
        rows[r].box("met2", pad - 0.13, GATE_Y, pad + 0.13, H - RAIL / 2)
        rows[r].via("met1", "met2", pad, H - RAIL / 2)

    # register inputs from the left edge on met1, and the toggle loop from above
    for name in REGISTER_ROWS + ["xfollow"]:
        r, x = where[name]
        net = dict(next(c for n, _, c in instances if n == name))["D"]
        if name in D_FROM_ABOVE:
            rows[r].box("met1", D_FROM_ABOVE[name] - 0.145, TRACK_N - 0.115, x + 0.2, TRACK_N + 0.115)
            continue
        rows[r].box("met1", 0, TRACK_N - 0.115, x + 0.2, TRACK_N + 0.115)
        a, b = sorted((rows[r].y(TRACK_N - 0.115), rows[r].y(TRACK_N + 0.115)))
        ports.label(top, "met1", net, (0, a, LABEL, b))

    # port labels on the wires that reach an edge
    for net, edges in EDGES.items():
        bus, placed = router.routes[net]
        if "top" in edges:
            top_y = ROWS * H
            ports.label(top, "met4", net, (bus - 0.15, top_y - LABEL, bus + 0.15, top_y))
        for side in ("left", "right"):
            if side in edges:
                r = router.edge_rows[net]
                track = placed[r][0]
                a, b = sorted((rows[r].y(track) - 0.15, rows[r].y(track) + 0.15))
                x0 = 0 if side == "left" else WIDTH - LABEL
                ports.label(top, "met3", net, (x0, a, x0 + LABEL, b))

    supply_straps(top, [(row, REGISTERS_X) for row in rows], STRAPS, ROWS * H, LABEL)

    ports.check_labelled(top, PORTS)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, top, path)
    box = top.bbox()
    return box.width() / 1000, box.height() / 1000


def register_pin(name, gate, port, r, x, box):
    """Pin of a flip-flop or latch port, or None where the block wires it itself."""
    if port == "D":
        if name not in D_FROM_ABOVE:
            return None
        pin_x = D_FROM_ABOVE[name]
        return Pin(r, pin_x, "met1", y=TRACK_N, track_row=ABOVE)
    if port == "CK":
        return None
    if gate.kind == "latch":
        return Pin(r, x + (box[0] + box[2]) / 2, "spine" if port == "Q" else "pad")
    if port == "Q":
        return Pin(r, x + HOLD + 14.2, "met3", y=0.55)
    return Pin(r, x + (box[0] + box[2]) / 2, "spine", tracks=(3.07,))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    width, height = build(arguments.output)
    print(f"ctrl: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
