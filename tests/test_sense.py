"""sense: committed views, device count, port labels, bitlines under the array's and one column by switch level."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from alsike import xschem
from alsike.layout import tech
from test_gates import clocked, settle
from test_precharge_writedrv import array_pins, flatten, labelled, netlist_devices, read, shift

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "sense.gds"


def load(script):
    spec = importlib.util.spec_from_file_location(f"sense_{script}", ROOT / "cells" / "sense" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCHEMATIC = load("schematic")
LINES = [p for p in SCHEMATIC.PORTS if p.startswith("BL[")]


def test_committed_schematic_is_the_scripts_output():
    ports = [(name, SCHEMATIC.DIRECTIONS[name]) for name in SCHEMATIC.PORTS]
    instances = [(f"gates/{gate.name}.sym", f"name={name}", nets) for name, gate, nets in SCHEMATIC.gate_instances()]
    folder = ROOT / "cells" / "sense"
    assert (folder / "sense.sch").read_text() == xschem.schematic(ports, instances, SCHEMATIC.NOTE)
    assert (folder / "sense.sym").read_text() == xschem.symbol(ports, SCHEMATIC.NOTE)


# devices: the skewed inverter 8, the flip-flop 22 (7 inverters, 4 transmission gates), the driver 4

def test_device_count():
    per_column = {}
    for name, gate, _ in SCHEMATIC.gate_instances():
        per_column[name[3:]] = per_column.get(name[3:], 0) + len(gate.devices())
    assert per_column == {"sense": 8 * 8, "reg": 8 * 22, "out": 8 * 4}
    text = (ROOT / "build" / "netlist" / "sense.spice").read_text()
    assert netlist_devices(text, "sense") == sum(per_column.values()) == 272


# port labels

def texts(layout):
    """name: (x, y) of each text in the top cell on metal of its own layer."""
    top = layout.top_cell()
    found = {}
    for name, purpose in tech.LABELS.items():
        metal = db.Region(top.begin_shapes_rec(tech.layer(layout, name)))
        for shape in top.shapes(layout.layer(*purpose)).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not metal.interacting(spot).is_empty():
                found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


def label_faults(layout):
    """Ports without a label on metal, or labelled away from their edge: BL at the top, DOUT at the
    bottom, SAE at the left."""
    box = layout.top_cell().bbox()
    found = texts(layout)
    edge = tech.um(0.3)
    faults = [p for p in SCHEMATIC.PORTS if p not in found]
    for name, (x, y) in found.items():
        if (name.startswith("BL[") and y < box.top - edge or name.startswith("DOUT[") and y > edge
                or name == "SAE" and x > edge):
            faults.append(name)
    return faults


def test_every_port_is_labelled_on_metal_at_its_edge():
    assert label_faults(read(GDS)) == []


def move_text(layout, name, dx, dy):
    top = layout.top_cell()
    for purpose in tech.LABELS.values():
        for shape in top.shapes(layout.layer(*purpose)).each():
            if shape.is_text() and shape.text.string == name:
                shape.transform(db.Trans(dx, dy))


@pytest.mark.parametrize("name, dx, dy", [("SAE", 10000, 0), ("DOUT[6]", 0, 1000), ("BL[2]", 0, -1000),
                                          ("VDD", 0, -20000)])
def test_label_off_its_edge_or_off_metal_is_found(name, dx, dy):
    layout = read(GDS)
    move_text(layout, name, dx, dy)
    assert label_faults(layout) == [name]


# bitlines against array16x8

def inputs(layout):
    """met1 pin boxes of A of every skewed inverter, in the top cell's coordinates."""
    top = layout.top_cell()
    gate = next(layout.cell(i) for i in top.each_child_cell() if layout.cell(i).name.startswith("skew_"))
    text = next(s.text for s in gate.shapes(layout.layer(*tech.LABELS["met1"])).each()
                if s.is_text() and s.text.string == "A")
    pad = next(s.bbox() for s in gate.shapes(layout.layer(*tech.PINS["met1"])).each()
               if s.bbox().contains(db.Point(text.x, text.y)))
    return [pad.transformed(instance.trans) for instance in top.each_inst() if instance.cell_index == gate.cell_index()]


def line_faults(layout, theirs):
    """Bitlines off the centre of the array's, or not on met2 without a break from the top edge down
    to a via onto an inverter's A."""
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(tech.layer(layout, "met2")))
    vias = db.Region(top.begin_shapes_rec(tech.layer(layout, "via")))
    height = top.bbox().top
    pins = labelled(layout)
    pads = inputs(layout)
    wrong = []
    for name in LINES:
        pin = pins.get(name)
        if pin is None or pin.center().x != theirs[name].center().x:
            wrong.append(name)
            continue
        under = [pad for pad in pads if pad.left <= pin.center().x <= pad.right]
        landing = vias & db.Region(db.Box(pin.left, under[0].bottom, pin.right, under[0].top)) if under else db.Region()
        if landing.is_empty():
            wrong.append(name)
            continue
        if not (db.Region(db.Box(pin.left, landing.bbox().bottom, pin.right, height)) - metal).is_empty():
            wrong.append(name)
    return wrong


def test_bitlines_sit_at_the_arrays_x_and_reach_the_inverters():
    assert line_faults(read(GDS), array_pins()) == []


def test_straps_sit_at_the_arrays_x_over_the_full_height():
    theirs = array_pins()
    layout = read(GDS)
    metal = db.Region(layout.top_cell().begin_shapes_rec(tech.layer(layout, "met2")))
    height = layout.top_cell().bbox().top
    for net in ("VDD", "VSS"):
        pin = labelled(layout)[net]
        assert pin.center().x == theirs[net].center().x, net
        assert (db.Region(db.Box(pin.left, 0, pin.right, height)) - metal).is_empty(), net


def test_bitline_moved_by_one_grid_step_is_found():
    layout = read(GDS)
    shift(layout, "BL[3]", 5)
    assert line_faults(layout, array_pins()) == ["BL[3]"]


def test_bitline_with_a_break_is_found():
    layout = read(GDS)
    top = layout.top_cell()
    x, height = array_pins()["BL[6]"].center().x, top.bbox().top
    shapes = top.shapes(tech.layer(layout, "met2"))
    kept = db.Region(shapes) - db.Region(db.Box(x - 200, height - 1000, x + 200, height - 800))
    shapes.clear()
    shapes.insert(kept)
    assert line_faults(layout, array_pins()) == ["BL[6]"]


# one column by switch level: a 0 read pulls BL low, Q takes a 1 at the rising edge of SAE, DOUT = 0

def column(c):
    """Levels after each step of SAE and BL through column c: the register takes its own D and CK,
    and the inverters settle from BL and the register's outputs."""
    instances = [i for i in SCHEMATIC.gate_instances() if i[0].startswith(f"xc{c}")]
    static = flatten([i for i in instances if i[1].kind != "dff"])
    _, register, nets = next(i for i in instances if i[1].kind == "dff")
    held = (f"BL[{c}]", "SAE", nets["Q"], nets["QB"])
    inside = {}

    def step(levels, inputs):
        levels = {**levels, **inputs}
        for _ in range(3):
            levels = settle(static, {net: levels[net] for net in held if levels.get(net) is not None})
            pins = {port: levels[nets[port]] for port in ("D", "CK") if levels.get(nets[port]) is not None}
            inside.update(clocked(register, inside, pins))
            levels.update({nets[port]: inside.get(port) for port in ("Q", "QB")})
        return levels

    return step


@pytest.mark.parametrize("c", [0, 5])
def test_column_takes_the_bitline_only_at_the_rising_edge_of_sae(c):
    step = column(c)
    dout = f"DOUT[{c}]"
    levels = {}
    for data in (0, 1):
        levels = step(levels, {"SAE": 0, f"BL[{c}]": data})
        levels = step(levels, {"SAE": 1})
        assert levels.get(dout) == data
        levels = step(levels, {f"BL[{c}]": 1 - data})
        assert levels.get(dout) == data
        levels = step(levels, {"SAE": 0})
        assert levels.get(dout) == data
