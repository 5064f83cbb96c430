"""precharge and writedrv: committed views, lines under the array's, device counts and logic by switch level."""

import dataclasses
import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from alsike import xschem
from alsike.layout.gates import ROW_HEIGHT
from test_gates import settle

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("precharge", "writedrv")
DEVICES = {"precharge": 18, "writedrv": 52}


def load(block, script):
    spec = importlib.util.spec_from_file_location(f"{block}_{script}", ROOT / "cells" / block / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCHEMATICS = {block: load(block, "schematic") for block in BLOCKS}


@pytest.mark.parametrize("block", BLOCKS)
def test_committed_schematic_is_the_scripts_output(block):
    script = SCHEMATICS[block]
    ports = [(name, script.DIRECTIONS[name]) for name in script.PORTS]
    instances = [(f"gates/{gate.name}.sym", f"name={name}", nets) for name, gate, nets in script.gate_instances()]
    folder = ROOT / "cells" / block
    assert (folder / f"{block}.sch").read_text() == xschem.schematic(ports, instances, script.NOTE)
    assert (folder / f"{block}.sym").read_text() == xschem.symbol(ports, script.NOTE)


# lines and straps against array16x8

def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labelled(layout):
    """name: pin box of each met2 port in the top cell."""
    top = layout.top_cell()
    texts = [s.text for s in top.shapes(layout.layer(69, 5)).each() if s.is_text()]
    pins = {}
    for shape in top.shapes(layout.layer(69, 16)).each():
        for text in texts:
            if shape.bbox().contains(db.Point(text.x, text.y)):
                pins[text.string] = shape.bbox()
    return pins


def array_pins():
    return labelled(read(ROOT / "build" / "gds" / "array16x8.gds"))


def misplaced(layout, theirs):
    """Labelled met2 lines off the centre of the array's, or not drawn over the block's full height.

    The array's pins are its bitlines at the lower edge, 0.17 um wide, so the centres are compared.
    """
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(69, 20)))
    height = round(ROW_HEIGHT * 1000)
    wrong = []
    for name, pin in labelled(layout).items():
        if name not in theirs:
            continue
        drawn = db.Region(db.Box(pin.left, 0, pin.right, height)) - metal
        if pin.center().x != theirs[name].center().x or not drawn.is_empty():
            wrong.append(name)
    return wrong


def shift(layout, name, dx):
    """Move a labelled met2 line, its pads and its label along x."""
    top = layout.top_cell()
    text = next(s.text for s in top.shapes(layout.layer(69, 5)).each() if s.is_text() and s.text.string == name)
    metal = db.Region(top.shapes(layout.layer(69, 20))).merged()
    line = metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).bbox()
    for datatype in (20, 5, 16):
        shapes = top.shapes(layout.layer(69, datatype))
        for shape in list(shapes.each()):
            if line.contains(shape.bbox().center()):
                shape.transform(db.Trans(dx, 0))


@pytest.mark.parametrize("block", BLOCKS)
def test_lines_and_straps_sit_at_the_arrays_x(block):
    pins = array_pins()
    script = SCHEMATICS[block]
    expected = [p for p in script.PORTS if p.startswith("BL[") or p in ("RBL", "VDD", "VSS")]
    layout = read(ROOT / "build" / "gds" / f"{block}.gds")
    assert set(expected) <= set(labelled(layout))
    assert misplaced(layout, {name: pins[name] for name in expected}) == []


@pytest.mark.parametrize("block, line", [("precharge", "RBL"), ("writedrv", "BL[3]")])
def test_line_moved_by_one_grid_step_is_found(block, line):
    pins = array_pins()
    layout = read(ROOT / "build" / "gds" / f"{block}.gds")
    shift(layout, line, 5)
    assert misplaced(layout, pins) == [line]


# devices

def netlist_devices(text, name):
    """Transistors under subcircuit name of an xschem netlist, through every level."""
    bodies = dict(re.findall(r"^\.subckt (\S+) .*?$(.*?)^\.ends", text, re.M | re.S))
    count = 0
    for line in bodies[name].splitlines():
        if line.startswith("XM"):
            count += 1
        elif line.startswith("x"):
            count += netlist_devices(text, line.split()[-1])
    return count


@pytest.mark.parametrize("block", BLOCKS)
def test_device_count(block):
    script = SCHEMATICS[block]
    assert sum(len(gate.devices()) for _, gate, _ in script.gate_instances()) == DEVICES[block]
    text = (ROOT / "build" / "netlist" / f"{block}.spice").read_text()
    assert netlist_devices(text, block) == DEVICES[block]


# logic by switch level

def flatten(instances):
    transistors = []
    for instance, gate, nets in instances:
        def net(name):
            return nets.get(name, f"{instance}.{name}")
        for path, t in gate.devices():
            transistors.append(dataclasses.replace(t, name=f"{instance}.{path}", left=net(t.left), gate=net(t.gate),
                                                   right=net(t.right)))
    return SimpleNamespace(name="+".join(i for i, _, _ in instances), transistors=transistors)


def test_precharge_holds_every_line_high_while_pchb_is_low():
    block = flatten(SCHEMATICS["precharge"].gate_instances())
    lines = [p for p in SCHEMATICS["precharge"].PORTS if p.startswith("BL[") or p == "RBL"]
    assert all(settle(block, {"PCHB": 0})[line] == 1 for line in lines)
    assert all(settle(block, {"PCHB": 1}).get(line) is None for line in lines)


@pytest.mark.parametrize("data", (0, 1))
def test_write_column_drives_its_bitline_only_while_enabled(data):
    script = SCHEMATICS["writedrv"]
    column = flatten([i for i in script.gate_instances() if i[0] == "xenable" or i[0].startswith("xc5")])
    assert settle(column, {"WDE": 1, "D[5]": data})["BL[5]"] == data
    assert settle(column, {"WDE": 0, "D[5]": data}).get("BL[5]") is None
