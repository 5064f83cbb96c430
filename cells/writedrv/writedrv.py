"""Write drivers of sram16x8: a tristate driver from D[c] onto BL[c] for each column, enabled by WDE."""

import importlib.util
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import DRIVER, INV, WRITE_INV, WRITE_TG  # noqa: E402

_spec = importlib.util.spec_from_file_location("array16x8_floorplan", CELLS / "array16x8" / "floorplan.py")
array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array)
COLUMNS, bus = array.COLUMNS, array.bus

PORTS = ["WDE", *bus("D", COLUMNS), *bus("BL", COLUMNS), "VDD", "VSS"]
DIRECTIONS = {name: "inout" if name.startswith("BL") or name in ("VDD", "VSS") else "in" for name in PORTS}

# bitline centres of array16x8 at its lower edge, um
PITCH = 4.27
LINE_X = {f"BL[{c}]": round(6.115 + PITCH * c, 3) for c in range(COLUMNS)}


def column_instances(c):
    """The driver of one column: D[c] inverted, inverted again, and passed onto BL[c] while WDE is high."""
    return [
        (f"xc{c}in", INV, {"A": f"D[{c}]", "Y": f"DB{c}"}),
        (f"xc{c}out", WRITE_INV, {"A": f"DB{c}", "Y": f"WD{c}"}),
        (f"xc{c}pass", WRITE_TG, {"A": f"WD{c}", "B": f"BL[{c}]", "EN": "WDE", "ENB": "WDEB"}),
    ]


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    found = [("xenable", DRIVER, {"A": "WDE", "Y": "WDEB"})]
    for c in range(COLUMNS):
        found += column_instances(c)
    for _, _, nets in found:
        nets.update(VDD="VDD", VSS="VSS")
    return found
