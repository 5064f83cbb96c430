"""trimdelay and replica: committed views, device counts, port labels, the trim chain by switch level and RBL's line."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from alsike import xschem
from alsike.layout import ports, tech
from test_gates import settle
from test_precharge_writedrv import flatten, netlist_devices

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("trimdelay", "replica")
DEVICES = {"trimdelay": 98, "replica": 8}
BITS = 3


def load(block, script):
    spec = importlib.util.spec_from_file_location(f"{block}_{script}", ROOT / "cells" / block / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCHEMATICS = {block: load(block, "schematic") for block in BLOCKS}


def read(block):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{block}.gds"))
    return layout


# views and netlists

@pytest.mark.parametrize("block", BLOCKS)
def test_committed_schematic_is_the_scripts_output(block):
    script = SCHEMATICS[block]
    ports_ = [(name, script.DIRECTIONS[name]) for name in script.PORTS]
    instances = [(f"gates/{gate.name}.sym", f"name={name}", nets) for name, gate, nets in script.gate_instances()]
    folder = ROOT / "cells" / block
    assert (folder / f"{block}.sch").read_text() == xschem.schematic(ports_, instances, script.NOTE)
    assert (folder / f"{block}.sym").read_text() == xschem.symbol(ports_, script.NOTE)


@pytest.mark.parametrize("block", BLOCKS)
def test_device_count(block):
    script = SCHEMATICS[block]
    assert sum(len(gate.devices()) for _, gate, _ in script.gate_instances()) == DEVICES[block]
    text = (ROOT / "build" / "netlist" / f"{block}.spice").read_text()
    assert netlist_devices(text, block) == DEVICES[block]


# port labels

def labels(layout):
    """name: (x, y) in um of every text in the top cell."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found


@pytest.mark.parametrize("block, edges", [
    ("trimdelay", {"RE": "left", "TRIM[0]": "left", "TRIM[1]": "left", "TRIM[2]": "left", "SAE": "right"}),
    ("replica", {"RBL": "top", "RE": "right"}),
])
def test_every_port_is_labelled_on_metal_at_its_edge(block, edges):
    layout = read(block)
    script = SCHEMATICS[block]
    assert set(ports.check_labelled(layout.top_cell(), script.PORTS)) == set(script.PORTS)
    found = labels(layout)
    assert set(found) == set(script.PORTS)
    box = layout.top_cell().bbox()
    right, top = box.right / 1000, box.top / 1000
    for net, edge in edges.items():
        x, y = found[net]
        assert {"left": x < 0.5, "right": x > right - 0.5, "top": y > top - 0.5}[edge], (net, edge)


# trim chain by switch level

def trim_inputs(code, re):
    return {"RE": re, **{f"TRIM[{bit}]": (code >> bit) & 1 for bit in range(BITS)}}


def stages():
    return [(name, nets) for name, gate, nets in SCHEMATICS["trimdelay"].gate_instances() if gate.kind == "starved"]


@pytest.mark.parametrize("code", range(2 ** BITS))
def test_chain_from_re_to_sae_does_not_invert(code):
    block = flatten(SCHEMATICS["trimdelay"].gate_instances())
    for re in (0, 1):
        assert settle(block, trim_inputs(code, re)).get("SAE") == re, (code, re)


@pytest.mark.parametrize("bit", range(BITS))
def test_trim_bit_starves_its_own_stages_through_its_own_inverter(bit):
    block = flatten(SCHEMATICS["trimdelay"].gate_instances())
    idle = settle(block, trim_inputs(0, 0))
    assert all((idle[nets["T"]], idle[nets["TB"]]) == (0, 1) for _, nets in stages())

    level = settle(block, trim_inputs(1 << bit, 0))
    by_t = {name for name, nets in stages() if level[nets["T"]] == 1}
    by_tb = {name for name, nets in stages() if level[nets["TB"]] == 0}
    assert len(by_t) == 2 * 2 ** bit
    assert by_tb == by_t


# stage order in the layout

def test_each_stage_output_sits_next_to_the_input_that_it_drives():
    script = load("trimdelay", "layout")
    layout = db.Layout()
    placed = script.Placed(layout)
    instances = SCHEMATICS["trimdelay"].gate_instances()
    drivers = {nets["Y"]: name for name, _, nets in instances}
    far = []
    for name, _, nets in instances:
        source = drivers.get(nets["A"])
        if source is None:
            continue
        rows = abs(placed.row(source) - placed.row(name))
        gap = abs(placed.x(source, "Y") - placed.x(name, "A"))
        if rows > 1 or gap > 3.5:
            far.append((nets["A"], rows, gap))
    assert far == []


# RBL of the replica

def pad_of(layout, instance, port):
    """Pin box of a port of a placed gate, in the top cell's coordinates."""
    cell = layout.cell(instance.cell_index)
    text = next(s.text for s in cell.shapes(layout.layer(*tech.LABELS["met1"])).each()
                if s.is_text() and s.text.string == port)
    pins = cell.shapes(layout.layer(*tech.PINS["met1"]))
    box = next(s.bbox() for s in pins.each() if s.bbox().contains(db.Point(text.x, text.y)))
    return box.transformed(instance.trans)


def rbl_reaches_input(layout):
    """Whether RBL's met2 runs from the upper edge to a via on the inverter's input pad, and why not."""
    top = layout.top_cell()
    text = next((s.text for s in top.shapes(layout.layer(*tech.LABELS["met2"])).each()
                 if s.is_text() and s.text.string == "RBL"), None)
    if text is None:
        return "no RBL label on met2"
    met2 = db.Region(top.begin_shapes_rec(tech.layer(layout, "met2"))).merged()
    line = met2.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
    if line.is_empty():
        return "no met2 under the label"
    if line.bbox().top != top.bbox().top:
        return f"line stops {(top.bbox().top - line.bbox().top) / 1000:.3f} um under the upper edge"
    inverter = next(i for i in top.each_inst() if layout.cell(i.cell_index).name.startswith("skew_"))
    pad = db.Region(pad_of(layout, inverter, "A"))
    vias = db.Region(top.begin_shapes_rec(tech.layer(layout, "via"))) & line
    if (vias & pad).is_empty():
        return "no via from the line onto the inverter's input"
    return None


def test_rbl_runs_from_the_upper_edge_to_the_inverter_input():
    assert rbl_reaches_input(read("replica")) is None
