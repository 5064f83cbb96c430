"""Gate primitives: size and flavour limits, the logic of each device list, and the periphery library."""

import importlib.util
import itertools
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alsike.layout import gates, tech
from alsike.layout.devices import DeviceError
from alsike.layout.gates import GateError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "gates"))

from library import GATES, SENSE, SIGNED, STARVED  # noqa: E402


# sizes and flavours the kit or the row can't hold

def test_narrow_lvt_nfet_fails_naming_the_device_and_limit():
    with pytest.raises(DeviceError, match=r"nfet_01v8_lvt: W = 0.4 um is below 0.42 um"):
        gates.inverter(wn=0.40, nmodel="nfet_01v8_lvt")


def test_lvt_nfet_at_its_limit_is_accepted():
    assert gates.nand2(wn=0.42, nmodel="nfet_01v8_lvt", pmodel="pfet_01v8").name == "nand2_n420lvt_p420svt"


def test_made_up_model_fails_naming_it():
    with pytest.raises(DeviceError, match=r"nokit: no such 1.8 V device in sky130A"):
        gates.inverter(nmodel="nokit")
    with pytest.raises(DeviceError, match=r"nokit: no such 1.8 V device"):
        gates.dff(pmodel="nokit")


def test_pfet_model_as_nfet_fails():
    with pytest.raises(GateError, match=r"pfet_01v8: not an nfet"):
        gates.nor2(nmodel="pfet_01v8")


def test_width_just_past_the_row_fails():
    gates.inverter(wp=gates.WP_MAX)
    with pytest.raises(GateError, match=rf"pfet_01v8_hvt: W = {gates.WP_MAX + 0.005} um is above {gates.WP_MAX} um"):
        gates.inverter(wp=gates.WP_MAX + 0.005)
    gates.nand3(wn=gates.WN_MAX)
    with pytest.raises(GateError, match=r"nfet_01v8: W = .* um is above"):
        gates.nand3(wn=gates.WN_MAX + 0.005)


def test_short_device_fails():
    with pytest.raises(DeviceError, match=r"L = 0.14 um is below 0.15 um"):
        gates.tgate(ln=0.14)


def test_no_fingers_fails():
    with pytest.raises(GateError, match="at least one finger"):
        gates.inverter(fingers=0)
    with pytest.raises(GateError, match="at least one column"):
        gates.filler(0)


@pytest.mark.parametrize("stack, fingers", [(0, 4), (4, 0), (-1, 1)])
def test_skewed_inverter_without_an_nfet_or_a_pfet_fails(stack, fingers):
    with pytest.raises(GateError, match=f"at least one nfet and one pfet, not {stack} and {fingers}"):
        gates.skewed(stack=stack, fingers=fingers)


def test_weak_length_below_the_kit_models_fails():
    assert gates.starved(weak=0.15).name == "starved_n420_p630svt_w150"
    with pytest.raises(DeviceError, match=r"nfet_01v8: L = 0.145 um is below 0.15 um, the shortest device"):
        gates.starved(weak=0.145)


def test_lvtn_next_to_hvtp_fails_when_the_row_cannot_part_them():
    with pytest.raises(GateError, match="lvtn and hvtp"):
        layout = db.Layout()
        gates.draw_gate(layout, gates.inverter(wn=0.67, wp=0.63, nmodel="nfet_01v8_lvt"))


# logic of the device lists, by switch level

def settle(gate, inputs):
    """Level of every net of a static gate: 1, 0, or None where no on device reaches a rail."""
    level = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(len(gate.transistors) + 1):
        for t in gate.transistors:
            g = level.get(t.gate)
            on = g == (1 if t.band == "n" else 0)
            if not on:
                continue
            a, b = level.get(t.left), level.get(t.right)
            if a is not None and b is None:
                level[t.right] = a
            elif b is not None and a is None:
                level[t.left] = b
            elif a is not None and b is not None and a != b:
                raise AssertionError(f"{gate.name}: VDD and VSS meet through {t.name} for {inputs}")
    return level


@pytest.mark.parametrize("gate, function", [
    (gates.inverter(), lambda a: 1 - a),
    (gates.inverter(fingers=3), lambda a: 1 - a),
    (gates.nand2(), lambda a, b: 1 - (a & b)),
    (gates.nand3(), lambda a, b, c: 1 - (a & b & c)),
    (gates.nor2(), lambda a, b: 1 - (a | b)),
])
def test_static_gate_truth_table(gate, function):
    names = [p for p in gate.ports if p not in ("Y", "VDD", "VSS")]
    for values in itertools.product((0, 1), repeat=len(names)):
        assert settle(gate, dict(zip(names, values)))["Y"] == function(*values), (gate.name, values)


def test_transmission_gate_passes_only_when_enabled():
    tg = gates.tgate()
    for data in (0, 1):
        assert settle(tg, {"A": data, "EN": 1, "ENB": 0})["B"] == data
        assert settle(tg, {"A": data, "EN": 0, "ENB": 1}).get("B") is None


def conducting(gate, inputs, start, end):
    """Every path of on devices from start to end that meets no other rail, as device names from start."""
    on = [t for t in gate.transistors if inputs.get(t.gate) == (1 if t.band == "n" else 0)]
    found = []

    def walk(net, seen, path):
        if net == end:
            found.append(tuple(path))
            return
        for t in on:
            if t.name in path or net not in (t.left, t.right):
                continue
            other = t.right if net == t.left else t.left
            if other in seen or (other in ("VDD", "VSS") and other != end):
                continue
            walk(other, seen | {other}, path + [t.name])

    walk(start, {start}, [])
    return sorted(found)


@pytest.mark.parametrize("stack, fingers", [(4, 4), (3, 2), (2, 3), (1, 1)])
def test_skewed_inverter_has_one_nfet_stack_and_parallel_pfets(stack, fingers):
    gate = gates.skewed(stack=stack, fingers=fingers)
    for a in (0, 1):
        assert settle(gate, {"A": a})["Y"] == 1 - a
    assert conducting(gate, {"A": 1}, "VSS", "Y") == [tuple(f"N{k}" for k in range(stack))]
    assert conducting(gate, {"A": 0}, "VDD", "Y") == [(f"P{k}",) for k in range(fingers)]
    assert conducting(gate, {"A": 1}, "VDD", "Y") == []
    assert conducting(gate, {"A": 0}, "VSS", "Y") == []


@pytest.mark.parametrize("weak", [0.5, 1.0])
@pytest.mark.parametrize("t, tb, down, up", [
    (1, 0, ("NW", "NA"), ("PW", "PA")),
    (0, 1, ("NS", "NA"), ("PS", "PA")),
])
def test_starved_inverter_conducts_through_the_weak_or_the_full_devices(weak, t, tb, down, up):
    gate = gates.starved(weak=weak)
    for a in (0, 1):
        inputs = {"A": a, "T": t, "TB": tb}
        assert settle(gate, inputs).get("Y") == 1 - a
        assert conducting(gate, inputs, "VSS", "Y") == ([down] if a else [])
        assert conducting(gate, inputs, "VDD", "Y") == ([] if a else [up])
    lengths = {d.name: d.device.l for d in gate.transistors}
    assert {lengths[down[0]], lengths[up[0]]} == ({weak} if t else {0.15})
    assert lengths["NA"] == lengths["PA"] == 0.15


def clocked(gate, levels, inputs):
    """Levels of a flip-flop or latch after inputs, by its parts: an inverter drives Y, a closed
    transmission gate drives B from A, and an open one leaves B as it was."""
    levels = {**levels, **inputs}
    for _ in range(4 * len(gate.parts)):
        for _, part, nets in gate.parts:
            if part.kind == "inv" and nets["A"] in levels:
                levels[nets["Y"]] = 1 - levels[nets["A"]]
            elif part.kind == "tg" and levels.get(nets["EN"]) == 1 and nets["A"] in levels:
                levels[nets["B"]] = levels[nets["A"]]
    return levels


@pytest.mark.parametrize("gate", [gates.dff(), gates.dff(hold=4)])
def test_flip_flop_takes_d_only_at_the_rising_edge(gate):
    for data in (0, 1):
        levels = clocked(gate, {}, {"CK": 0, "D": 1 - data})
        levels = clocked(gate, levels, {"CK": 1})
        levels = clocked(gate, levels, {"CK": 0, "D": data})
        assert levels["Q"] == 1 - data
        levels = clocked(gate, levels, {"CK": 1})
        assert (levels["Q"], levels["QB"]) == (data, 1 - data)
        levels = clocked(gate, levels, {"D": 1 - data})
        assert levels["Q"] == data


def test_latch_follows_d_while_ck_is_low_and_holds_while_it_is_high():
    latch = gates.latch()
    for data in (0, 1):
        levels = clocked(latch, {}, {"CK": 0, "D": data})
        assert (levels["Q"], levels["QB"]) == (data, 1 - data)
        levels = clocked(latch, levels, {"CK": 1})
        levels = clocked(latch, levels, {"D": 1 - data})
        assert (levels["Q"], levels["QB"]) == (data, 1 - data)
        levels = clocked(latch, levels, {"CK": 0})
        assert levels["Q"] == 1 - data


def test_hold_delay_is_an_even_chain_in_front_of_the_master():
    gate = gates.dff(wp=0.63, hold=4)
    assert gate.name == "dff_n420_p630_h4" and gates.dff_hold(gate) == 4
    assert gate.width == gates.dff(wp=0.63).width + 4
    chain = [(instance, nets["A"], nets["Y"]) for instance, part, nets in gate.parts if instance.startswith("H")]
    assert chain == [("H0", "D", "DH1"), ("H1", "DH1", "DH2"), ("H2", "DH2", "DH3"), ("H3", "DH3", "DH4")]
    master = next(nets for instance, _, nets in gate.parts if instance == "TM")
    assert master["A"] == "DH4"
    assert [nets for _, _, nets in gate.parts if "D" in nets.values()] == [
        {"A": "D", "Y": "DH1", "VDD": "VDD", "VSS": "VSS"}]


@pytest.mark.parametrize("hold", [-2, 1, 3])
def test_odd_or_negative_hold_delay_fails(hold):
    with pytest.raises(GateError, match=f"even count of inverters, not {hold}"):
        gates.dff(hold=hold)


def test_inverter_fingers_repeat_the_device_pair():
    inv = gates.inverter(wp=0.63, fingers=3)
    assert [t.name for t in inv.transistors] == ["N0", "P0", "N1", "P1", "N2", "P2"]
    assert {t.device.w for t in inv.transistors if t.band == "p"} == {0.63}


# the periphery library and its sign-off entries

def test_every_signed_gate_is_a_signoff_cell():
    text = (ROOT / "signoff" / "gates.toml").read_text()
    cells = re.findall(r'^name = "(\w+)"', text, re.M)
    assert cells == SIGNED
    for name in SIGNED:
        assert f'ports = "{" ".join(GATES[name].ports)}"' in text


def test_netlist_rule_lists_every_gate():
    text = (ROOT / "cells" / "gates" / "netlist.mk").read_text()
    listed = re.search(r"^GATE_CELLS := (.*?)(?<!\\)$", text, re.M | re.S).group(1).replace("\\\n", " ").split()
    assert sorted(listed) == sorted(GATES)


def test_library_holds_every_kind():
    assert {g.kind for g in GATES.values()} == set(gates.KINDS)


def test_off_read_path_pfets_are_hvt():
    read_path = {SENSE.name, STARVED.name}
    for name, gate in GATES.items():
        for _, t in gate.devices():
            if t.band == "p":
                wanted = "pfet_01v8" if name in read_path else "pfet_01v8_hvt"
                assert t.device.model == wanted, (name, t.name)


@pytest.mark.parametrize("name", sorted(GATES))
def test_gate_layout_is_a_whole_number_of_columns_at_the_row_height(name):
    gate = GATES[name]
    path = ROOT / "build" / "gds" / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    rails = db.Region(cell.begin_shapes_rec(tech.layer(layout, "met1"))).merged()
    frame = rails.bbox()
    assert frame.height() == tech.um(gates.ROW_HEIGHT)
    assert frame.width() == tech.um(gate.width)
    if gate.name.startswith("gap_"):
        assert 0 < gate.width < gates.PITCH
    else:
        assert gate.width == pytest.approx(round(gate.width))


def test_gap_has_no_taps_and_keeps_the_rails():
    path = ROOT / "build" / "scratch" / "gap_test.gds"
    gap = gates.gap(0.27)
    gates.build(gap, path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(gap.name)
    assert db.Region(cell.begin_shapes_rec(tech.layer(layout, "tap"))).is_empty()
    assert db.Region(cell.begin_shapes_rec(tech.layer(layout, "met1"))).merged().count() == 2
    assert not db.Region(cell.begin_shapes_rec(tech.layer(layout, "nwell"))).is_empty()


@pytest.mark.parametrize("width", [0.0, 1.0, -0.2])
def test_gap_width_outside_a_column_is_refused(width):
    with pytest.raises(gates.GateError, match="narrower than"):
        gates.gap(width)


def test_pullup_has_no_nfet_and_drives_its_output_high():
    pullup = gates.pullup(wp=0.63, fingers=2)
    assert {t.band for t in pullup.transistors} == {"p"}
    assert settle(pullup, {"A": 0})["Y"] == 1
    assert settle(pullup, {"A": 1}).get("Y") is None
    with pytest.raises(gates.GateError, match="at least one finger"):
        gates.pullup(fingers=0)


@pytest.mark.parametrize("gate", [gates.skewed(), gates.skewed(3, 2), gates.skewed(2, 3), gates.starved()],
                         ids=lambda gate: gate.name)
def test_read_path_gate_has_inputs_on_the_gate_row_and_y_on_a_spine(gate):
    layout = db.Layout()
    drawn = gates.draw_gate(layout, gate)
    columns = gates._columns(gate)
    inputs = [p for p in gate.ports if p not in ("Y", "VDD", "VSS")]
    assert sorted(drawn.ports) == sorted(gate.ports)
    for net in inputs:
        layer, box = drawn.ports[net]
        assert layer == "met1" and (box[1] + box[3]) / 2 == pytest.approx(gates.GATE_Y), net
    layer, (left, bottom, right, top) = drawn.ports["Y"]
    assert layer == "met1" and left > columns[-1].x and right < drawn.width
    assert bottom <= gates.TRACK_N - 0.1 and top >= gates.TRACK_P + 0.1

    # every gate contact of A on one met1 shape
    met1 = db.Region(drawn.cell.begin_shapes_rec(tech.layer(layout, "met1"))).merged()
    a_box = db.Box(*(tech.um(v) for v in drawn.ports["A"][1]))
    joined = met1.interacting(db.Region(a_box))
    for column in (columns if gate.kind == "skew" else columns[-1:]):
        point = db.Box(tech.um(column.pad_x()) - 5, tech.um(gates.GATE_Y) - 5,
                       tech.um(column.pad_x()) + 5, tech.um(gates.GATE_Y) + 5)
        assert not joined.interacting(db.Region(point)).is_empty(), column.x


def netlist_devices(name):
    """(model, W, L, drain, gate, source, bulk) of each device line of a gate's own subcircuit."""
    text = (ROOT / "build" / "netlist" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S)
    assert body, f"{name}: no subcircuit in its netlist"
    found = []
    for line in body.group(1).splitlines():
        match = re.match(r"^XM\w+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) L=([\d.]+) W=([\d.]+) nf=1 m=1$", line)
        if match:
            d, g, s, b, model, length, width = match.groups()
            found.append((model, float(width), float(length), d, g, s, b))
        elif line.startswith("XM"):
            raise AssertionError(f"{name}: unread device line {line!r}")
    return sorted(found)


@pytest.mark.parametrize("name", sorted(n for n, g in GATES.items() if g.transistors))
def test_xschem_netlist_holds_the_device_list(name):
    gate = GATES[name]
    wanted = sorted((t.device.model, t.device.w, t.device.l, t.left, t.gate, t.right, "VSS" if t.band == "n" else "VDD")
                    for t in gate.transistors)
    assert netlist_devices(name) == wanted


def test_committed_schematics_are_the_scripts_output():
    spec = importlib.util.spec_from_file_location("gates_schematic", ROOT / "cells" / "gates" / "schematic.py")
    schematic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(schematic)
    for gate in GATES.values():
        ports = schematic.directions(gate)
        folder = ROOT / "cells" / "gates"
        assert (folder / f"{gate.name}.sch").read_text() == schematic.xschem.schematic(
            ports, schematic.instances(gate), schematic.NOTE), gate.name
        assert (folder / f"{gate.name}.sym").read_text() == schematic.xschem.symbol(ports, schematic.NOTE), gate.name
