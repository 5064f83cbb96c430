"""Trim delay of sram16x8: current-starved stages from the replica edge RE to the sense enable SAE."""

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import INV, STARVED, WL_DRIVER  # noqa: E402

BITS = 3


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


PORTS = ["RE", *bus("TRIM", BITS), "SAE", "VDD", "VSS"]
DIRECTIONS = {name: "out" if name == "SAE" else "inout" if name in ("VDD", "VSS") else "in" for name in PORTS}

# A unit is two starved stages, so that it delays both edges of RE by the same time
# whichever way they enter it. TRIM bit b starves 2**b units, so every code adds the
# same step.
STAGES_PER_UNIT = 2
UNITS = [bit for bit in range(BITS) for _ in range(2 ** bit)]


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order."""
    found = [(f"xtrimb{bit}", INV, {"A": f"TRIM[{bit}]", "Y": f"TRIMB{bit}"}) for bit in range(BITS)]

    # starved chain
    node, stage = "RE", 0
    for bit in UNITS:
        for _ in range(STAGES_PER_UNIT):
            found.append((f"xstage{stage}", STARVED, {"A": node, "T": f"TRIM[{bit}]", "TB": f"TRIMB{bit}",
                                                      "Y": f"S{stage}"}))
            node, stage = f"S{stage}", stage + 1

    # SAE clocks the eight output registers of the sense row
    found += [
        ("xsaen", INV, {"A": node, "Y": "SAEN"}),
        ("xsae", WL_DRIVER, {"A": "SAEN", "Y": "SAE"}),
    ]
    for _, _, nets in found:
        nets.update(VDD="VDD", VSS="VSS")
    return found


def device_count():
    return sum(len(gate.devices()) for _, gate, _ in gate_instances())
