"""Sense row of sram16x8: a skewed inverter on each bitline, an output register that the rising edge of SAE clocks, and an output driver."""

import importlib.util
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import DFF, DRIVER, SENSE  # noqa: E402

_spec = importlib.util.spec_from_file_location("array16x8_floorplan", CELLS / "array16x8" / "floorplan.py")
array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array)
COLUMNS, bus = array.COLUMNS, array.bus

PORTS = ["SAE", *bus("BL", COLUMNS), *bus("DOUT", COLUMNS), "VDD", "VSS"]
DIRECTIONS = {name: "out" if name.startswith("DOUT") else "inout" if name in ("VDD", "VSS") else "in"
              for name in PORTS}

# bitline centres of array16x8 at its lower edge, um
PITCH = 4.27
LINE_X = {f"BL[{c}]": round(6.115 + PITCH * c, 3) for c in range(COLUMNS)}


def column_instances(c):
    """One column: the bitline into the skewed inverter, its output into the register, Q out through the driver.

    A 0 read pulls BL low, so SO rises and Q takes a 1, and the driver turns it back into DOUT = 0."""
    return [
        (f"xc{c}sense", SENSE, {"A": f"BL[{c}]", "Y": f"SO{c}"}),
        (f"xc{c}reg", DFF, {"D": f"SO{c}", "CK": "SAE", "Q": f"DQ{c}", "QB": f"DQB{c}"}),
        (f"xc{c}out", DRIVER, {"A": f"DQ{c}", "Y": f"DOUT[{c}]"}),
    ]


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    found = []
    for c in range(COLUMNS):
        found += column_instances(c)
    for _, _, nets in found:
        nets.update(VDD="VDD", VSS="VSS")
    return found


def device_count():
    return sum(len(gate.devices()) for _, gate, _ in gate_instances())
