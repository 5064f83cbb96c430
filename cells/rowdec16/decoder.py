"""Logic and organisation of rowdec16: registers, predecoders, row gates and drivers, with their nets."""

import importlib.util
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import DRIVER, INPUT_DFF, NAND2, NAND3, WL_DRIVER  # noqa: E402

_spec = importlib.util.spec_from_file_location("array16x8_floorplan", CELLS / "array16x8" / "floorplan.py")
array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array)
ROWS, STRAP_AFTER, bus = array.ROWS, array.STRAP_AFTER, array.bus

BITS = 4
PORTS = [*bus("ADDR", BITS), "CK", "ACLK", "WEN", *bus("WL", ROWS), *bus("W", ROWS), *bus("WB", ROWS), "VDD", "VSS"]
DIRECTIONS = {"VDD": "inout", "VSS": "inout"}
for _name in PORTS:
    if _name.startswith(("WL", "W[", "WB")):
        DIRECTIONS[_name] = "out"
    DIRECTIONS.setdefault(_name, "in")

# Predecoded line: the NAND2 inputs (A, B). PA takes the low address pair, PB the high one.
PREDECODE = {
    "PA0": ("A1B", "A0B"), "PA1": ("A0", "A1B"), "PA2": ("A0B", "A1"), "PA3": ("A1", "A0"),
    "PB0": ("A3B", "A2B"), "PB1": ("A2", "A3B"), "PB2": ("A2B", "A3"), "PB3": ("A3", "A2"),
}

# Register rows from the bottom: the flip-flop of one address bit and two predecoders.
# A predecoder's inputs sit under vertical lines whose nets repeat the first one at the
# end (A1B, A0B, A1, A0, A1B), so that each NAND2's two inputs are neighbours.
# (bit, [(line, NAND2 column offset), ...])
REGISTER_ROWS = [
    (0, [("PA0", 0), ("PA3", 2)]),
    (1, [("PA2", 1), ("PA1", 3)]),
    (2, [("PB0", 0), ("PB3", 2)]),
    (3, [("PB2", 1), ("PB1", 3)]),
]
LINE_NETS = [("A1B", "A0B", "A1", "A0", "A1B"), ("A3B", "A2B", "A3", "A2", "A3B")]


def row_select(row):
    return f"PA{row % 4}", f"PB{row // 4}"


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    found = []
    for bit in range(BITS):
        found.append((f"xreg{bit}", INPUT_DFF, {"D": f"ADDR[{bit}]", "CK": "CK", "Q": f"A{bit}", "QB": f"A{bit}B"}))
    for line, (a, b) in PREDECODE.items():
        found.append((f"xpre{line.lower()}", NAND2, {"A": a, "B": b, "Y": f"{line}N"}))
        found.append((f"xbuf{line.lower()}", DRIVER, {"A": f"{line}N", "Y": line}))
    for row in range(ROWS):
        pa, pb = row_select(row)
        found += [
            (f"xr{row}wlg", NAND3, {"A": pa, "B": pb, "C": "ACLK", "Y": f"WLN{row}"}),
            (f"xr{row}wl", WL_DRIVER, {"A": f"WLN{row}", "Y": f"WL[{row}]"}),
            (f"xr{row}wg", NAND3, {"A": pa, "B": pb, "C": "WEN", "Y": f"WN{row}"}),
            (f"xr{row}w", DRIVER, {"A": f"WN{row}", "Y": f"W[{row}]"}),
            (f"xr{row}wb", DRIVER, {"A": f"W[{row}]", "Y": f"WB[{row}]"}),
        ]
    for _, _, nets in found:
        nets.update(VDD="VDD", VSS="VSS")
    return found


def check():
    """Each NAND2's inputs must be the lines above its two input columns."""
    for bit, placed in REGISTER_ROWS:
        nets = LINE_NETS[bit // 2]
        for line, offset in placed:
            if PREDECODE[line] != (nets[offset], nets[offset + 1]):
                raise ValueError(f"{line}: inputs {PREDECODE[line]} are not the lines {nets[offset:offset + 2]}")


check()
