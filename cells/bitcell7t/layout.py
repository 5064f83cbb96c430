"""Layout of bitcell7t and its replica and dummy variants: Magic devices placed with klayout.db, wired on li to met3."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from alsike.layout import devices, draw, ports, tech  # noqa: E402
from alsike.layout.devices import Device  # noqa: E402
from alsike.layout.via_stack import via_stack  # noqa: E402
from cell import FLAVOURS, LENGTH, devices as cell_devices, implant_clash  # noqa: E402

# variant: its ports, in the order of its schematic
VARIANTS = {
    "bitcell7t": ["BL", "WL", "W", "WB", "VDD", "VSS"],
    "bitcell7t_replica": ["BL", "RWL", "W", "WB", "VDD", "VSS"],
    "bitcell7t_replica_load": ["BL", "W", "WB", "VDD", "VSS"],
    "bitcell7t_dummy": ["DWL", "W", "WB", "VDD", "VSS"],
}

PITCH = 1.0          # column pitch
FIRST = 0.545        # centre of column 0 from the left edge
NFET_BOTTOM = 0.79   # lower edge of the nfet diffusions
GAP = 0.60           # nfet diffusion top to pfet diffusion bottom
IMPLANT_GAP = 1.10   # the same where lvtn and hvtp meet: 0.74 um apart, each 0.18 um past its gates
RAIL = 0.23          # VDD and VSS rail width
LINE = 0.40          # WL, W and WB width on met3
BL_WIDTH = 0.17
RWL_X = 3.045        # replica word line on met2, between the write gate stacks and the access gate
RWL_WIDTH = 0.17
TIE_X = 2.93         # left edge of the li ties of Q to a rail, clear of the write gate pads


class Drawn(NamedTuple):
    cell: db.Cell
    width: float
    height: float
    ports: dict          # port: [(layer, (left, bottom, right, top))] in um
    write_strap: db.Cell


def _edges(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def draw_cell(layout, variant="bitcell7t", flavours=FLAVOURS, labels=True, write_strap=True, name=None):
    """Draw one variant into layout and return it.

    With labels off the cell carries no port labels, so that an array of it
    has only the array's own. With write_strap off the Write line's strap
    cell is returned but not placed, for an array that places one strap a
    column and row.
    """
    if variant not in VARIANTS:
        raise ValueError(f"no bitcell variant {variant!r}; the variants are {', '.join(VARIANTS)}")
    table = cell_devices(flavours)
    cell = layout.create_cell(name or variant)
    um = tech.um
    found = {}

    def port(layer, text, box):
        found.setdefault(text, []).append((layer, box))
        if labels:
            ports.label(cell, layer, text, box)

    # devices
    placed = {}
    devices.generate([Device(m, w, LENGTH, g) for m, w, g, c in table.values()])
    nfet_top = NFET_BOTTOM + max(w for m, w, g, c in table.values() if m.startswith("n"))
    pfet_bottom = nfet_top + (IMPLANT_GAP if implant_clash(flavours) else GAP)
    for device_name, (model, width, gate, column) in table.items():
        device = Device(model, width, LENGTH, gate)
        # the cell draws one well over every pfet
        sub = devices.place(layout, device, without=("nwell",) if device.kind == "p" else ())
        t = devices.terminals(layout, sub)
        x = FIRST + column * PITCH
        y = NFET_BOTTOM if device.kind == "n" else pfet_bottom
        shift = db.Trans(um(x) - t.diff.center().x, um(y) - t.diff.bottom)
        cell.insert(db.CellInstArray(sub.cell_index(), shift))
        placed[device_name] = (x, devices.Terminals(t.diff.transformed(shift), t.left.transformed(shift),
                                                    t.right.transformed(shift),
                                                    [p.transformed(shift) for p in t.gates]))

    pfet_top = pfet_bottom + max(w for m, w, g, c in table.values() if m.startswith("p"))
    x_m1 = placed["M1"][0]
    width = x_m1 + 0.365 + 0.205 + BL_WIDTH / 2 + 0.07
    gate_w = placed["M7"][1].gates[-1]
    height = gate_w.top / 1000 + 0.06 + 0.14 + RAIL

    # rails with their taps
    draw.box(cell, "met1", 0, 0, width, RAIL)
    draw.box(cell, "li", 0, 0, width, RAIL)
    draw.box(cell, "met1", 0, height - RAIL, width, height)
    draw.box(cell, "li", 0, height - RAIL, width, height)

    # Rows mirrored about X put their rails back to back, so contacts on a rail
    # would face the neighbour's 0.06 um away. The rails meet li over the taps
    # instead, and the tap implants run to the cell edge to merge with the
    # neighbour's.
    tap_left, tap_right = 0.2, FIRST + PITCH + 0.45
    ptap = (tap_left, NFET_BOTTOM - 0.27 - 0.30, tap_right, NFET_BOTTOM - 0.27)
    ntap = (tap_left, pfet_top + 0.27, tap_right, pfet_top + 0.27 + 0.30)
    for tap, implant, top_side in ((ptap, "psdm", False), (ntap, "nsdm", True)):
        draw.box(cell, "tap", *tap)
        if top_side:
            draw.box(cell, implant, tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, height)
        else:
            draw.box(cell, implant, tap[0] - 0.125, 0, tap[2] + 0.125, tap[3] + 0.125)
        yc = (tap[1] + tap[3]) / 2
        for i in range(int((tap[2] - tap[0] - 0.24 + 0.17) / 0.34)):
            x = tap[0] + 0.12 + i * 0.34
            draw.box(cell, "licon", x, yc - 0.085, x + 0.17, yc + 0.085)
        contacts = int((tap[2] - tap[0] - 0.24 - 0.17) / 0.36) + 1
        for i in range(contacts):
            x = tap[0] + 0.12 + i * 0.36
            draw.box(cell, "mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        if top_side:
            draw.box(cell, "li", tap[0], tap[1] - 0.02, tap[2], height)
            draw.box(cell, "met1", tap[0], yc - 0.085 - 0.06, tap[2], height)
        else:
            draw.box(cell, "li", tap[0], 0, tap[2], tap[3] + 0.02)
            draw.box(cell, "met1", tap[0], 0, tap[2], yc + 0.085 + 0.06)

    # supply stripes of the inverters
    for device_name in ("M3", "M5"):
        stripe = placed[device_name][1].left
        draw.box(cell, "li", stripe.left / 1000, RAIL - 0.01, stripe.right / 1000, stripe.bottom / 1000 + 0.01)
    for device_name in ("M2", "M4"):
        stripe = placed[device_name][1].left
        draw.box(cell, "li", stripe.left / 1000, stripe.top / 1000 - 0.01, stripe.right / 1000, height - RAIL + 0.01)

    # each inverter's pfet gate hangs from its nfet's gate contact
    for nfet, pfet in (("M3", "M2"), ("M5", "M4")):
        pad = placed[nfet][1].gates[-1]
        x = placed[nfet][0]
        draw.box(cell, "poly", x - LENGTH / 2, pad.bottom / 1000, x + LENGTH / 2, placed[pfet][1].diff.bottom / 1000)

    # QB: drains of inverter A to the gate of inverter B
    x_a = placed["M3"][0]
    strap = (x_a + 0.335, x_a + 0.505)
    for device_name, at_top in (("M3", True), ("M2", False)):
        stripe = placed[device_name][1].right
        if at_top:
            draw.box(cell, "li", stripe.left / 1000, stripe.top / 1000 - 0.17, strap[1], stripe.top / 1000)
        else:
            draw.box(cell, "li", stripe.left / 1000, stripe.bottom / 1000, strap[1], stripe.bottom / 1000 + 0.17)
    draw.box(cell, "li", strap[0], placed["M3"][1].right.top / 1000 - 0.17, strap[1],
             placed["M2"][1].right.bottom / 1000 + 0.17)
    gate_b = placed["M5"][1].gates[-1]
    draw.box(cell, "li", strap[0], gate_b.bottom / 1000, gate_b.left / 1000 + 0.01, gate_b.top / 1000)

    # QF: drains of inverter B to the left side of the transmission gate
    for left, right in (("M5", "M6"), ("M4", "M7")):
        a = placed[left][1].right
        b = placed[right][1].left
        low, high = max(a.bottom, b.bottom) / 1000, min(a.top, b.top) / 1000
        draw.box(cell, "li", a.left / 1000, low, b.right / 1000, high)
    m6_left, m7_left = placed["M6"][1].left, placed["M7"][1].left
    draw.box(cell, "li", m6_left.left / 1000, m6_left.top / 1000 - 0.01, m6_left.right / 1000, m7_left.bottom / 1000 + 0.01)

    # Q: transmission gate, access device and the gate of inverter A
    m6_right, m7_right = placed["M6"][1].right, placed["M7"][1].right
    draw.box(cell, "li", m6_right.left / 1000, m6_right.top / 1000 - 0.01, m6_right.right / 1000, m7_right.bottom / 1000 + 0.01)
    m1 = placed["M1"][1]
    draw.box(cell, "li", m6_right.left / 1000, m1.diff.bottom / 1000, m1.left.right / 1000, m1.diff.top / 1000)
    gate_a = placed["M3"][1].gates[-1]
    xq_a = (gate_a.left + gate_a.right) / 2000
    xq_t = (m6_right.left + m6_right.right) / 2000
    y_q = (gate_a.bottom + gate_a.top) / 2000
    via_stack(cell, "li", "met1", _edges(gate_a))
    via_stack(cell, "li", "met1", (xq_t - 0.085, y_q - 0.085, xq_t + 0.085, y_q + 0.085))
    draw.box(cell, "met1", xq_a, y_q - 0.085, xq_t, y_q + 0.085)

    # Q held at a rail in the replica cells
    if variant == "bitcell7t_replica":
        # level with the stripe ends, so that the tie leaves no notch beside them
        stripes_bottom = min(m6_right.bottom, m1.left.bottom) / 1000
        draw.box(cell, "li", m6_right.left / 1000, stripes_bottom, m1.left.right / 1000, m1.diff.bottom / 1000 + 0.17)
        draw.box(cell, "li", TIE_X, RAIL - 0.01, TIE_X + 0.2, stripes_bottom + 0.01)
    elif variant == "bitcell7t_replica_load":
        top = m7_right.top / 1000
        draw.box(cell, "li", m7_right.left / 1000, top - 0.2, TIE_X + 0.2, top)
        draw.box(cell, "li", TIE_X, top - 0.2, TIE_X + 0.2, height - RAIL + 0.01)

    # word lines on met3
    lines = {}
    for line, device_name, index in (("WL", "M1", -1), ("WB", "M6", 0), ("W", "M7", -1)):
        pad = placed[device_name][1].gates[index]
        yc = (pad.bottom + pad.top) / 2000
        lines[line] = (0, yc - LINE / 2, width, yc + LINE / 2)
        if line != "WL":
            via_stack(cell, "li", "met3", _edges(pad))
    access_pad = placed["M1"][1].gates[-1]
    if variant in ("bitcell7t", "bitcell7t_dummy"):
        via_stack(cell, "li", "met3", _edges(access_pad))
        draw.box(cell, "met3", *lines["WL"])
        port("met3", "WL" if variant == "bitcell7t" else "DWL", lines["WL"])
    elif variant == "bitcell7t_replica":
        # the access gate goes to a vertical RWL on met2 in place of the row's WL
        pads = via_stack(cell, "li", "met2", _edges(access_pad))
        draw.box(cell, "met2", RWL_X - RWL_WIDTH / 2, pads["met2"][1], pads["met2"][0], pads["met2"][3])
        replica_line = (RWL_X - RWL_WIDTH / 2, 0, RWL_X + RWL_WIDTH / 2, height)
        draw.box(cell, "met2", *replica_line)
        port("met2", "RWL", replica_line)
    else:
        # the load-only replica's access gate goes round the bitline stripe to VSS
        right = width - 0.07
        draw.box(cell, "li", access_pad.left / 1000, access_pad.bottom / 1000, right, access_pad.top / 1000)
        draw.box(cell, "li", right - 0.17, RAIL - 0.01, right, access_pad.top / 1000)
    draw.box(cell, "met3", *lines["WB"])
    port("met3", "WB", lines["WB"])
    # The Write line is its own strap cell, so that one column's segment can be dropped.
    strap_cell = layout.create_cell(f"{cell.name}_wstrap")
    draw.box(strap_cell, "met3", *lines["W"])
    if write_strap:
        cell.insert(db.CellInstArray(strap_cell.cell_index(), db.Trans()))
    port("met3", "W", lines["W"])

    # bitline on met2, tied to VDD in the dummy
    x_bl = width - 0.07 - BL_WIDTH / 2
    y_bl = (m1.right.bottom + m1.right.top) / 2000
    x_drain = (m1.right.left + m1.right.right) / 2000
    via_stack(cell, "li", "met1", (x_drain - 0.085, y_bl - 0.085, x_drain + 0.085, y_bl + 0.085))
    # a via taller than wide puts the wider enclosure along the line, inside the cell
    via_stack(cell, "met1", "met2", (x_bl - 0.075, y_bl - 0.09, x_bl + 0.075, y_bl + 0.09))
    draw.box(cell, "met1", x_drain, y_bl - 0.16, x_bl, y_bl + 0.16)
    if variant == "bitcell7t_dummy":
        y_tie = height - 0.165
        via_stack(cell, "met1", "met2", (x_bl - 0.075, y_tie - 0.09, x_bl + 0.075, y_tie + 0.09))
        draw.box(cell, "met2", x_bl - BL_WIDTH / 2, y_bl - 0.16, x_bl + BL_WIDTH / 2, y_tie)
    else:
        bitline = (x_bl - BL_WIDTH / 2, 0, x_bl + BL_WIDTH / 2, height)
        draw.box(cell, "met2", *bitline)
        port("met2", "BL", bitline)

    # supplies
    port("met1", "VSS", (0, 0, width, RAIL))
    port("met1", "VDD", (0, height - RAIL, width, height))

    # wells and implants
    # the well keeps its spacing from every nfet, however wide the nfets are drawn
    nwell = db.Region(db.Box(0, um(nfet_top + tech.NWELL_SPACE_NDIFF), um(width), um(height)))
    for device_name, (model, *_rest) in table.items():
        if model.startswith("n"):
            nwell -= db.Region(placed[device_name][1].diff).sized(um(tech.NWELL_SPACE_NDIFF))
    cell.shapes(tech.layer(layout, "nwell")).insert(nwell)
    # the nfet row's implant runs from edge to edge, to merge with the next column's
    draw.box(cell, "nsdm", 0, NFET_BOTTOM - tech.IMPLANT_ENCLOSE_DIFF, width, nfet_top + tech.IMPLANT_ENCLOSE_DIFF)
    for layer_name in ("nsdm", "psdm", "lvtn", "hvtp"):
        draw.close_gaps(cell, layer_name)

    if labels:
        ports.check_labelled(cell, VARIANTS[variant])
    if sorted(found) != sorted(VARIANTS[variant]):
        raise ValueError(f"{cell.name}: drew ports {', '.join(sorted(found))}, expected {', '.join(VARIANTS[variant])}")
    return Drawn(cell, width, height, found, strap_cell)


def build(path, flavours=FLAVOURS, variant="bitcell7t"):
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = draw_cell(layout, variant, flavours)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, drawn.cell, path)
    return drawn.width, drawn.height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--variant", default="bitcell7t", choices=list(VARIANTS))
    parser.add_argument("--flavours", help="seven 0/1 digits, x1 first, in place of cell.py's choice")
    args = parser.parse_args()
    flavours = FLAVOURS if args.flavours is None else tuple(int(c) for c in args.flavours)
    width, height = build(args.output, flavours, args.variant)
    print(f"{args.variant}: {width:.3f} x {height:.3f} um = {width * height:.2f} um2")


if __name__ == "__main__":
    main()
