"""Replica periphery of sram16x8: the inverter that turns the falling replica bitline into the rising replica edge RE."""

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CELLS / "gates"))

from library import SENSE  # noqa: E402

PORTS = ["RBL", "RE", "VDD", "VSS"]
DIRECTIONS = {"RBL": "in", "RE": "out", "VDD": "inout", "VSS": "inout"}

# RBL centre of array16x8 at its lower edge, um
LINE_X = {"RBL": 40.275}


def gate_instances():
    """(instance, gate, {port: net}) of every gate, in schematic order.

    The inverter is a copy of the sense inverter, so that its trip point follows the sense trip point over
    the corners and RBL carries the same gate load as a data bitline."""
    return [("xreplica", SENSE, {"A": "RBL", "Y": "RE", "VDD": "VDD", "VSS": "VSS"})]


def device_count():
    return sum(len(gate.devices()) for _, gate, _ in gate_instances())
