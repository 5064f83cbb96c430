"""Layout of rowdec16: address registers and predecoders below, row gates and drivers pitch-matched to array16x8."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from alsike.layout import draw, gates, ports  # noqa: E402
from alsike.layout.rows import Row, supply_straps  # noqa: E402
from alsike.layout.gates import GATE_Y, ROW_HEIGHT as H, TRACK_N  # noqa: E402
from alsike.layout.strap_row import HEIGHT as STRAP_HEIGHT  # noqa: E402
from decoder import (BITS, LINE_NETS, PORTS, PREDECODE, REGISTER_ROWS, ROWS, STRAP_AFTER,  # noqa: E402
                     row_select)
from library import DRIVER, FILL, INPUT_DFF as DFF, NAND2, NAND3, WL_DRIVER  # noqa: E402

# x, um
STRAPS = {"VDD": (0.2, 0.8), "VSS": (1.1, 1.7)}
ADDR_X = [3.6 - 0.5 * bit for bit in range(BITS)]   # lowest register row nearest the flip-flops
REGISTERS_X = 4.0
PREDECODE_X = REGISTERS_X + DFF.width
WIDTH = PREDECODE_X + 9.0
GATES_X = WIDTH - 13.0
BUS_X = REGISTERS_X + 0.5                             # first of ten met4 lines, 1 um apart
HOLD = gates.dff_hold(DFF)                            # inverters in front of each register's master
CK_X = REGISTERS_X + HOLD + 2.2

# y in a row, before any flip
Q_TRACK, QB_TRACK, QB_VIA = 0.55, 3.05, 2.42
PREDECODE_TRACKS = (1.25, 2.42)
ROW_TRACKS = {"PA": 0.5, "ACLK": 1.485, "PB": 2.42, "WEN": 3.05}
LINE_Y = {"WB": 0.515, "WL": 1.485, "W": 2.97}        # as array16x8 draws them
W_VIA, WB_VIA = 2.70, 0.64
REGISTERS_HEIGHT = BITS * H
LABEL = 0.3


def row_base(row):
    """Lower edge of a row of the array and whether it is flipped, as array16x8 tiles them."""
    if row <= STRAP_AFTER:
        return REGISTERS_HEIGHT + row * H, row % 2 == 1
    return REGISTERS_HEIGHT + row * H + STRAP_HEIGHT, row % 2 == 1


def register_base(bit):
    return bit * H, bit % 2 == 1


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rowdec16")
    drawn = {g.name: gates.draw_gate(layout, g) for g in (DFF, NAND2, NAND3, DRIVER, WL_DRIVER, FILL)}
    rails = []
    bus_points = {}          # net: [y] where a met4 line takes a via

    # registers and predecoders
    outputs = []             # (global y of the met4 jog, net, spine x, row)
    a_lines = {}             # (group, index): [y]
    for bit, placed in REGISTER_ROWS:
        row = Row(top, *register_base(bit))
        group = bit // 2
        nets = LINE_NETS[group]
        row.place(drawn[DFF.name].cell, REGISTERS_X)
        used = set()
        for line, offset in placed:
            row.place(drawn[NAND2.name].cell, PREDECODE_X + offset)
            used |= {offset, offset + 1}
            for index in (offset, offset + 1):
                x = PREDECODE_X + index + 0.2
                row.via("met1", "met2", x, GATE_Y)
                a_lines.setdefault((group, index), []).append(row.y(GATE_Y))
        for i, (line, offset) in enumerate(placed):
            x = PREDECODE_X + 5 + 2 * i
            row.place(drawn[DRIVER.name].cell, x)
            used |= {5 + 2 * i, 6 + 2 * i}
            track = PREDECODE_TRACKS[i]
            spine = PREDECODE_X + offset + 1.72
            pad = x + 0.2
            row.spine_via(spine, track, "met3")
            row.stub(pad, GATE_Y, track)
            row.track(spine, pad, track)
            out = x + 1.72
            row.spine_via(out, track, "met4", min_area=True)
            outputs.append((row.y(track), line, out, row))
        for column in range(9):
            if column not in used:
                row.place(drawn[FILL.name].cell, PREDECODE_X + column)

        # Q and QB out to their lines
        q_index = nets.index(f"A{bit}")
        qb_indices = [i for i, net in enumerate(nets) if net == f"A{bit}B"]
        q_x = PREDECODE_X + q_index + 0.2
        row.track(REGISTERS_X + HOLD + 14.2, q_x, Q_TRACK)
        row.via("met2", "met3", q_x, Q_TRACK)
        a_lines.setdefault((group, q_index), []).append(row.y(Q_TRACK))
        qb_out = REGISTERS_X + HOLD + 14.72
        row.via("met1", "met2", qb_out, QB_VIA)
        row.box("met2", qb_out - 0.13, QB_VIA, qb_out + 0.13, QB_TRACK)
        row.via("met2", "met3", qb_out, QB_TRACK)
        far = max(PREDECODE_X + i + 0.2 for i in qb_indices)
        row.track(qb_out, far, QB_TRACK)
        for i in qb_indices:
            x = PREDECODE_X + i + 0.2
            row.via("met2", "met3", x, QB_TRACK)
            if x - qb_out < 1.0:
                row.box("met2", qb_out, QB_TRACK - 0.14, x, QB_TRACK + 0.14)
            a_lines.setdefault((group, i), []).append(row.y(QB_TRACK))

        # address input on met2, from the lower edge to D
        d_x = REGISTERS_X + 0.2
        row.via("met1", "met2", d_x, TRACK_N)
        ax = ADDR_X[bit]
        draw.box(top, "met2", ax - 0.1, 0, ax + 0.1, row.y(TRACK_N) + 0.13)
        draw.box(top, "met2", ax - 0.1, row.y(TRACK_N) - 0.13, d_x + 0.13, row.y(TRACK_N) + 0.13)
        ports.label(top, "met2", f"ADDR[{bit}]", (ax - 0.1, 0, ax + 0.1, LABEL))

        row.via("met1", "met2", CK_X, GATE_Y)
        rails.append((row, REGISTERS_X))

    for (group, index), ys in a_lines.items():
        x = PREDECODE_X + index + 0.2
        draw.box(top, "met2", x - 0.13, min(ys) - 0.13, x + 0.13, max(ys) + 0.13)
    ck_top = Row(top, *register_base(BITS - 1)).y(GATE_Y)
    draw.box(top, "met2", CK_X - 0.13, 0, CK_X + 0.13, ck_top + 0.13)
    ports.label(top, "met2", "CK", (CK_X - 0.13, 0, CK_X + 0.13, LABEL))

    # The met4 lines are ordered by the height of their jogs, so that no jog
    # crosses a line: ACLK and WEN come from the lower edge, the lowest jog takes
    # the next line, and so on.
    lines = {"ACLK": BUS_X, "WEN": BUS_X + 1.0}
    for k, (y, net, out, row) in enumerate(sorted(outputs, key=lambda o: o[0])):
        x = BUS_X + 2.0 + k
        lines[net] = x
        draw.box(top, "met4", x - 0.15, y - 0.15, out + 0.165, y + 0.15)
        bus_points[net] = [y]
    bus_points["ACLK"] = [0.0]
    bus_points["WEN"] = [0.0]
    for net in ("ACLK", "WEN"):
        ports.label(top, "met4", net, (lines[net] - 0.15, 0, lines[net] + 0.15, LABEL))

    # row gates and drivers
    for r in range(ROWS):
        row = Row(top, *row_base(r))
        x = GATES_X
        for gate, offset in ((NAND3, 0), (WL_DRIVER, 3), (NAND3, 6), (DRIVER, 9), (DRIVER, 11)):
            row.place(drawn[gate.name].cell, x + offset)
        for spine, pad in ((2.72, 3.2), (8.72, 9.2), (10.72, 11.2)):
            row.box("met1", x + spine - 0.145, GATE_Y - 0.115, x + pad + 0.145, GATE_Y + 0.115)
        pa, pb = row_select(r)
        for net, kind, pins in ((pa, "PA", (0.2, 6.2)), (pb, "PB", (1.2, 7.2)), ("ACLK", "ACLK", (2.2,)),
                                ("WEN", "WEN", (8.2,))):
            track = ROW_TRACKS[kind]
            line_x = lines[net]
            row.via("met3", "met4", line_x, track)
            bus_points[net].append(row.y(track))
            row.track(line_x, x + max(pins), track)
            for pin in pins:
                row.stub(x + pin, GATE_Y, track)

        # outputs to the array's lines
        row.spine_via(x + 5.72, LINE_Y["WL"], "met3")
        row.spine_via(x + 10.72, W_VIA, "met3")
        row.spine_via(x + 12.72, WB_VIA, "met3")
        # WB is taken back over the W driver to give its stub the least area
        for name, start in (("WL", 5.72), ("W", 10.72), ("WB", 10.19)):
            row.box("met3", x + start - 0.19, LINE_Y[name] - 0.2, WIDTH, LINE_Y[name] + 0.2)
            a, b = sorted((row.y(LINE_Y[name] - 0.2), row.y(LINE_Y[name] + 0.2)))
            ports.label(top, "met3", f"{name}[{r}]", (WIDTH - LABEL, a, WIDTH, b))
        rails.append((row, GATES_X))

    for net, ys in bus_points.items():
        x = lines[net]
        draw.box(top, "met4", x - 0.15, min(ys) - 0.165, x + 0.15, max(ys) + 0.165)

    supply_straps(top, rails, STRAPS, row_base(ROWS - 1)[0] + H, LABEL)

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
    print(f"rowdec16: {width:.3f} x {height:.3f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
