"""Logic of ctrl: clock buffer, input registers, the access clock from a replica of the address path, the write
and read pulses and the precharge timing."""

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import DRIVER, INPUT_DFF, INV, LATCH, NAND2, NAND3, NOR2, WL_DRIVER  # noqa: E402

BITS = 8


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


PORTS = ["CLK", "CE", "WE", *bus("DIN", BITS), "DWLF", "CK", "ACLK", "WEN", "DWL", "RWL", "PCHB", "WDE",
         *bus("D", BITS), "VDD", "VSS"]
INPUTS = {"CLK", "CE", "WE", "DWLF", *bus("DIN", BITS)}
DIRECTIONS = {name: "inout" if name in ("VDD", "VSS") else "in" if name in INPUTS else "out" for name in PORTS}

# Replica of rowdec16's slowest address path. The toggle register TA changes at a
# rising edge only when CE is high there. TB is a latch that follows TA while CK is
# low and holds while CK is high, so in an access exactly one replica predecoder (RA
# or RB, each a NAND2 and a driver as in rowdec16) raises its line after the rising
# edge and drops it after the falling edge. With CK low TB equals TA, so RA, RB and
# ACLK are low whatever TA came up as, from the operating point on. Each line carries the load of a predecoded line, the NAND3 inputs of
# four rows (eight gates) and the line's wiring, here three NAND3 with their inputs
# tied together. CE is taken at the edge by the toggle register itself, so a CE that
# falls there cannot race the replica into a short ACLK pulse.
REPLICA_LOADS = 3


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    # CK drives fifteen flip-flops and the ADDR line of rowdec16, so two drivers share
    # it to keep the registers' hold time short
    found = [
        ("xclkb", DRIVER, {"A": "CLK", "Y": "CLKB"}),
        ("xck0", WL_DRIVER, {"A": "CLKB", "Y": "CK"}),
        ("xck1", WL_DRIVER, {"A": "CLKB", "Y": "CK"}),
    ]

    # input registers
    for bit in range(BITS):
        found.append((f"xregd{bit}", INPUT_DFF, {"D": f"DIN[{bit}]", "CK": "CK", "Q": f"D[{bit}]", "QB": f"DB{bit}"}))
    found.append(("xregwe", INPUT_DFF, {"D": "WE", "CK": "CK", "Q": "WEQ", "QB": "WEQB"}))

    # replica address path, with CE choosing between toggling and holding
    found += [
        ("xcen", INV, {"A": "CE", "Y": "CEN"}),
        ("xtoggle0", NAND2, {"A": "CE", "B": "TAB", "Y": "TN0"}),
        ("xtoggle1", NAND2, {"A": "CEN", "B": "TA", "Y": "TN1"}),
        ("xtoggled", NAND2, {"A": "TN0", "B": "TN1", "Y": "TD"}),
        ("xtoggle", INPUT_DFF, {"D": "TD", "CK": "CK", "Q": "TA", "QB": "TAB"}),
        ("xfollow", LATCH, {"D": "TA", "CK": "CK", "Q": "TB", "QB": "TBB"}),
        ("xra", NAND2, {"A": "TA", "B": "TBB", "Y": "RAN"}),
        ("xla", DRIVER, {"A": "RAN", "Y": "RA"}),
        ("xrb", NAND2, {"A": "TAB", "B": "TB", "Y": "RBN"}),
        ("xlb", DRIVER, {"A": "RBN", "Y": "RB"}),
    ]
    for line in ("RA", "RB"):
        for k in range(REPLICA_LOADS):
            found.append((f"xload{line.lower()}{k}", NAND3, {"A": line, "B": line, "C": line, "Y": f"{line}L{k}"}))

    # access clock: one NOR2 past the replica lines, then two drivers for the sixteen
    # row gates of rowdec16
    found += [
        ("xaclkn", NOR2, {"A": "RA", "B": "RB", "Y": "ACLKN"}),
        ("xaclk0", WL_DRIVER, {"A": "ACLKN", "Y": "ACLK"}),
        ("xaclk1", WL_DRIVER, {"A": "ACLKN", "Y": "ACLK"}),
    ]

    # W falls with CK, well ahead of ACLK, so that the cell's loop closes before WL falls
    found += [
        ("xwenn", NAND3, {"A": "WEQ", "B": "CK", "C": "ACLK", "Y": "WENN"}),
        ("xwen", DRIVER, {"A": "WENN", "Y": "WEN"}),
    ]

    # dummy word line, a copy of rowdec16's WL gate and driver
    found += [
        ("xdwln", NAND3, {"A": "VDD", "B": "VDD", "C": "ACLK", "Y": "DWLN"}),
        ("xdwl", WL_DRIVER, {"A": "DWLN", "Y": "DWL"}),
    ]

    # read pulse and RWL driver
    found += [
        ("xrdn", NAND3, {"A": "VDD", "B": "WEQB", "C": "ACLK", "Y": "RDN"}),
        ("xrwl", WL_DRIVER, {"A": "RDN", "Y": "RWL"}),
    ]

    # The access window stays open until the far end of DWL has fallen. The write
    # drivers need PCHB high to turn on, and PCHB can only fall once they are off:
    # WDEX copies the release inside writedrv, an inverter on WDE, and PCHB waits for
    # it and two gates more.
    found += [
        ("xopenb", NOR2, {"A": "ACLK", "B": "DWLF", "Y": "OPENB"}),
        ("xopen", INV, {"A": "OPENB", "Y": "OPEN"}),
        ("xwdeb", NAND3, {"A": "WEQ", "B": "PCHB", "C": "OPEN", "Y": "WDEB"}),
        ("xwde", DRIVER, {"A": "WDEB", "Y": "WDE"}),
        ("xwdex", INV, {"A": "WDE", "Y": "WDEX"}),
        ("xpchi", NAND2, {"A": "OPENB", "B": "WDEX", "Y": "PCHI"}),
        ("xpchn", INV, {"A": "PCHI", "Y": "PCHN"}),
        ("xpchb", DRIVER, {"A": "PCHN", "Y": "PCHB"}),
    ]
    for _, _, nets in found:
        nets.update(VDD="VDD", VSS="VSS")
    return found


def device_count():
    return sum(len(gate.devices()) for _, gate, _ in gate_instances())
