"""Layout of trimdelay: the stages in chain order along three rows, wired stage to stage on met2 and the trim
lines by alsike/layout/rows.py."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports, tech  # noqa: E402
from alsike.layout.gates import GATE_Y, ROW_HEIGHT as H  # noqa: E402
from alsike.layout.rows import BUS_PITCH, Pin, Router, Row, supply_straps  # noqa: E402
from trimdelay import PORTS, gate_instances  # noqa: E402
from library import FILL  # noqa: E402

# x, um
STRAPS = {"VDD": (0.2, 0.8), "VSS": (1.1, 1.7)}
START = 2.0
LABEL = 0.3

# Placement: instances left to right in each row. The chain runs to the right in rows 0
# and 2 and back to the left in row 1, whose stages are mirrored about Y so that each
# output still sits next to the following input. Row 1 is shifted so that each turn
# lands on an input pad within half a um of the output that drives it.
ROWS = [
    ["xtrimb0", *(f"xstage{k}" for k in range(5)), "xtrimb1"],
    [f"xstage{k}" for k in range(9, 4, -1)],
    ["xtrimb2", *(f"xstage{k}" for k in range(10, 14)), "xsaen", "xsae"],
]
MIRRORED = {f"xstage{k}" for k in range(5, 10)}

# Stage to stage, met2 runs at JUMP (local y) under the gate contacts and clear of the
# gates' own met1, because the trim lines rise from the contacts to tracks above them. A
# turn that leaves a row by its upper side starts at TURN instead.
JUMP = 1.3
TURN = 2.3
HALF = 0.08

# Trim lines keep to the two tracks over the pfets, away from the chain's contacts. RE,
# SAE and the input of xtrimb1 along row 1 take tracks under the contacts where no
# stage-to-stage met2 runs (stage 5 is past the met2 of its row), so that row 0 needs no
# third track. That input takes 0.55, the track furthest from the met2.
ABOVE = (2.44, 3.07)
BELOW = (0.55, 1.18)

# Row in which each inverter's trim input enters at the left edge. It goes by inverter,
# not by bit, so that the layout follows the gate list whichever bit each inverter takes.
ENTRY = {"xtrimb0": 0, "xtrimb1": 1, "xtrimb2": 2}


def edges(instances):
    """{net: (side, row, tracks)} of every net that reaches an edge."""
    found = {"RE": ("left", 0, BELOW), "SAE": ("right", len(ROWS) - 1, BELOW)}
    for name, _, nets in instances:
        if name in ENTRY:
            found[nets["A"]] = ("left", ENTRY[name], (0.55,) if name == "xtrimb1" else ABOVE)
    return found


class Placed:
    """Where every gate sits, and its ports in the block's x."""

    def __init__(self, layout):
        self.gates = {name: gate for name, gate, _ in gate_instances()}
        self.drawn = {gate.name: gates.draw_gate(layout, gate) for gate in self.gates.values()}
        self.where = {}
        for r in (0, 2):
            self._row(r, START)
        stage = self.gates["xstage9"]
        reach = self.local("xstage9", "Y") + self.local("xstage10", "A") - stage.width
        self._row(1, self.where["xstage10"][1] + round(reach))
        self.width = max(x + self.gates[name].width for name, (_, x) in self.where.items())
        missing = set(self.gates) - set(self.where)
        if missing:
            raise ValueError(f"not placed: {', '.join(sorted(missing))}")

    def _row(self, r, x):
        for name in ROWS[r]:
            self.where[name] = (r, x)
            x += self.gates[name].width

    def local(self, name, port):
        _, box = self.drawn[self.gates[name].name].ports[port]
        return (box[0] + box[2]) / 2

    def x(self, name, port):
        width, centre = self.gates[name].width, self.local(name, port)
        _, x = self.where[name]
        return round(x + width - centre if name in MIRRORED else x + centre, 3)

    def row(self, name):
        return self.where[name][0]


def place(row, cell, x, width, mirrored):
    if not mirrored:
        row.place(cell, x)
        return
    if row.flipped:
        trans = db.Trans(db.Trans.R180, tech.um(x + width), tech.um(row.base + H))
    else:
        trans = db.Trans(db.Trans.M90, tech.um(x + width), tech.um(row.base))
    row.top.insert(db.CellInstArray(cell.cell_index(), trans))


def fill(row, layout, taken, width):
    """Fillers over every whole um from START to width that no gate takes."""
    cell = gates.draw_gate(layout, FILL).cell
    x = START
    while x < width - 1e-6:
        if not any(a - 1e-6 <= x < b - 1e-6 for a, b in taken):
            row.place(cell, x)
        x += 1


def jumper(row, spine, pad):
    """An output to an input further along the same row, on met2 under the gate contacts."""
    row.spine_via(spine, JUMP, "met2")
    row.box("met2", min(spine, pad) - HALF, JUMP - HALF, max(spine, pad) + HALF, JUMP + HALF)
    row.box("met2", pad - HALF, JUMP, pad + HALF, GATE_Y)
    row.via("met1", "met2", pad, GATE_Y)


def turn(top, source, target, spine, pad):
    """An output to an input in the row above or below, on met2 to the rail that the rows share, along it
    and on to the input."""
    upper = (target.base > source.base) != source.flipped
    local = TURN if upper else JUMP
    source.spine_via(spine, local, "met2")
    rail = max(source.base, target.base)
    a, b = sorted((source.y(local), rail))
    draw.box(top, "met2", spine - HALF, a, spine + HALF, b)
    draw.box(top, "met2", min(spine, pad) - HALF, rail - HALF, max(spine, pad) + HALF, rail + HALF)
    a, b = sorted((rail, target.y(GATE_Y)))
    draw.box(top, "met2", pad - HALF, a, pad + HALF, b)
    target.via("met1", "met2", pad, GATE_Y)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trimdelay")
    rows = [Row(top, r * H, r % 2 == 1) for r in range(len(ROWS))]
    placed = Placed(layout)
    instances = gate_instances()

    # gates and fillers
    taken = {r: [] for r in range(len(ROWS))}
    for name, gate, _ in instances:
        r, x = placed.where[name]
        place(rows[r], placed.drawn[gate.name].cell, x, gate.width, name in MIRRORED)
        taken[r].append((x, x + gate.width))
    for r, row in enumerate(rows):
        fill(row, layout, taken[r], placed.width)

    # chain: every output that drives one input
    drivers = {nets["Y"]: name for name, _, nets in instances}
    chained = set()
    for name, _, nets in instances:
        source = drivers.get(nets["A"])
        if source is None:
            continue
        chained.add(nets["A"])
        spine, pad = placed.x(source, "Y"), placed.x(name, "A")
        r0, r1 = placed.row(source), placed.row(name)
        if r0 != r1:
            turn(top, rows[r0], rows[r1], spine, pad)
        elif abs(pad - spine) < 1.0:
            # an inverter next to its driver: met1 across at the contacts' height
            rows[r0].box("met1", min(spine, pad) - 0.145, GATE_Y - 0.115, max(spine, pad) + 0.145, GATE_Y + 0.115)
        else:
            jumper(rows[r0], spine, pad)

    # trim lines, RE and SAE on met3 tracks and met4 lines
    lines = [x for x in (START + 0.3 + BUS_PITCH * k for k in range(40)) if x < placed.width - 1.0]
    router = Router(rows, buses=lines, width=placed.width)
    outside = edges(instances)
    nets = {}
    for name, _, connections in instances:
        r = placed.row(name)
        for port, net in connections.items():
            if net in ("VDD", "VSS") or net in chained:
                continue
            side, edge_row, tracks = outside.get(net, (None, None, ABOVE))
            kind = "spine" if port == "Y" else "pad"
            nets.setdefault(net, []).append(Pin(r, placed.x(name, port), kind,
                                                tracks=tracks if r == edge_row else ABOVE))
    for net, pins in nets.items():
        side, edge_row, _ = outside.get(net, (None, None, None))
        router.connect(net, pins, (side,) if side else (), edge_row=edge_row)
    router.route()
    router.draw()

    # port labels on the tracks that reach an edge
    for net, (side, r, _) in outside.items():
        track = router.routes[net][1][r][0]
        a, b = sorted((rows[r].y(track) - 0.15, rows[r].y(track) + 0.15))
        x0 = 0 if side == "left" else placed.width - LABEL
        ports.label(top, "met3", net, (x0, a, x0 + LABEL, b))

    supply_straps(top, [(row, START) for row in rows], STRAPS, len(ROWS) * H, LABEL)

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
    print(f"trimdelay: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
