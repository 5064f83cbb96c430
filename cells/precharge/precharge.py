"""Bitline precharge of sram16x8: a pull-up on each data bitline and on RBL, all gated by PCHB."""

import importlib.util
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import PRECHARGE  # noqa: E402

_spec = importlib.util.spec_from_file_location("array16x8_floorplan", CELLS / "array16x8" / "floorplan.py")
array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array)
COLUMNS, bus = array.COLUMNS, array.bus

LINES = [*bus("BL", COLUMNS), "RBL"]
PORTS = ["PCHB", *LINES, "VDD", "VSS"]
DIRECTIONS = {"PCHB": "in", **{name: "inout" for name in PORTS[1:]}}

# line centres of array16x8 at its lower edge, um
PITCH = 4.27
LINE_X = {**{f"BL[{c}]": round(6.115 + PITCH * c, 3) for c in range(COLUMNS)}, "RBL": 40.275}


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    found = []
    for line in LINES:
        name = "xrbl" if line == "RBL" else f"xbl{line[3:-1]}"
        found.append((name, PRECHARGE, {"A": "PCHB", "Y": line, "VDD": "VDD", "VSS": "VSS"}))
    return found
