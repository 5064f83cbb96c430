"""ctrl: the order of its edges in a unit-delay model of its gates, its netlists and its layout's ports."""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "ctrl"))

import control  # noqa: E402
from alsike.layout import tech  # noqa: E402

_spec = importlib.util.spec_from_file_location("ctrl_schematic", ROOT / "cells" / "ctrl" / "schematic.py")
schematic_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic_script)

FUNCTIONS = {
    "inv": lambda v: 1 - v["A"],
    "nand2": lambda v: 1 - (v["A"] & v["B"]),
    "nand3": lambda v: 1 - (v["A"] & v["B"] & v["C"]),
    "nor2": lambda v: 1 - (v["A"] | v["B"]),
}
REGISTER_DELAY = 3


class UnitDelay:
    """Every gate and latch switches one step after its inputs, a flip-flop three steps after its clock rises.

    registers gives the starting Q of flip-flops and latches by instance. The levels that the gates then settle
    to stand for the operating point."""

    def __init__(self, inputs, registers):
        self.gates = control.gate_instances()
        self.level = {"VDD": 1, "VSS": 0, **inputs}
        for name, gate, nets in self.gates:
            if gate.kind in ("dff", "latch"):
                q = registers.get(name, 0)
                self.level[nets["Q"]], self.level[nets["QB"]] = q, 1 - q
        for net in {n["Y"] for _, g, n in self.gates if "Y" in n}:
            self.level.setdefault(net, 0)
        # the starting levels settle before any clock edge counts
        self.time, self.events, self.pending, self.capture = 0, [], [], False
        self.settle()
        self.capture, self.events = True, []

    def step(self):
        clocks = {nets["CK"]: self.level[nets["CK"]] for _, gate, nets in self.gates if gate.kind == "dff"}
        new = {}
        for name, gate, nets in self.gates:
            if gate.kind == "dff":
                continue
            if gate.kind == "latch":
                q = self.level[nets["Q"]] if self.level[nets["CK"]] else self.level[nets["D"]]
                if q != self.level[nets["Q"]] or q == self.level[nets["QB"]]:
                    new[nets["Q"]], new[nets["QB"]] = q, 1 - q
                continue
            value = FUNCTIONS[gate.kind]({port: self.level[net] for port, net in nets.items()})
            if value != self.level[nets["Y"]]:
                new[nets["Y"]] = value
        for when, net, value in [p for p in self.pending if p[0] == self.time + 1]:
            new[net] = value
        self.pending = [p for p in self.pending if p[0] > self.time + 1]
        self.time += 1
        for net, value in new.items():
            self.level[net] = value
            self.events.append((self.time, net, value))
        for name, gate, nets in self.gates:
            if self.capture and gate.kind == "dff" and not clocks[nets["CK"]] and self.level[nets["CK"]]:
                d = self.level[nets["D"]]
                self.pending += [(self.time + REGISTER_DELAY, nets["Q"], d),
                                 (self.time + REGISTER_DELAY, nets["QB"], 1 - d)]
        return bool(new) or bool(self.pending)

    def settle(self, limit=200):
        for _ in range(limit):
            if not self.step():
                return
        raise AssertionError("ctrl did not settle")

    def drive(self, **inputs):
        self.level.update(inputs)
        self.settle()

    def first(self, net, value, after=0):
        for when, name, level in self.events:
            if name == net and level == value and when > after:
                return when
        raise AssertionError(f"{net} never went to {value} after step {after}")


def cycle(model, ce, we, dwl_delay=2):
    """One clock cycle; the far end of DWL follows DWL after dwl_delay steps."""
    model.drive(CE=ce, WE=we)
    start = model.time
    model.drive(CLK=1)
    for _ in range(dwl_delay):
        model.step()
    model.drive(DWLF=model.level["DWL"])
    rise = start
    fall = model.time
    model.drive(CLK=0)
    for _ in range(dwl_delay):
        model.step()
    model.drive(DWLF=model.level["DWL"])
    model.settle()
    return rise, fall


def fresh():
    inputs = {"CLK": 0, "CE": 0, "WE": 0, "DWLF": 0, **{f"DIN[{b}]": 0 for b in range(control.BITS)}}
    return UnitDelay(inputs, {"xtoggle": 0, "xfollow": 0})


def test_standby_leaves_every_output_low():
    model = fresh()
    cycle(model, ce=0, we=1)
    for net in ("ACLK", "WEN", "DWL", "RWL", "WDE", "PCHB"):
        assert model.level[net] == 0, net


def test_write_cycle_keeps_the_designed_order():
    model = fresh()
    cycle(model, ce=0, we=0)
    rise, fall = cycle(model, ce=1, we=1)
    aclk = model.first("ACLK", 1, rise)
    assert model.first("WEQ", 1, rise) < aclk
    assert model.first("PCHB", 1, rise) < model.first("WDE", 1, rise)
    assert model.first("WEN", 1, rise) > aclk

    # end of the cycle: W, then WL, then the drivers, then precharge
    wen = model.first("WEN", 0, fall)
    aclk_fall = model.first("ACLK", 0, fall)
    assert wen < aclk_fall < model.first("DWL", 0, fall)
    assert model.first("DWL", 0, fall) < model.first("WDE", 0, fall) < model.first("PCHB", 0, fall)
    assert not [when for when, net, value in model.events if net == "RWL" and value and when > rise]


def test_read_cycle_never_enables_the_drivers():
    model = fresh()
    cycle(model, ce=0, we=0)
    rise, fall = cycle(model, ce=1, we=0)
    assert model.first("ACLK", 1, rise)
    assert all(net not in ("WEN", "WDE") for when, net, _ in model.events if when > rise)
    assert model.first("DWL", 0, fall) < model.first("PCHB", 0, fall)


def test_read_pulse_follows_the_row_in_a_read():
    model = fresh()
    cycle(model, ce=0, we=0)
    rise, fall = cycle(model, ce=1, we=0)

    # RWL takes the path of a row's WL, as DWL does
    assert model.first("RWL", 1, rise) > model.first("ACLK", 1, rise)
    assert model.first("RWL", 0, fall) > model.first("ACLK", 0, fall)
    assert (model.first("RWL", 1, rise), model.first("RWL", 0, fall)) == \
        (model.first("DWL", 1, rise), model.first("DWL", 0, fall))


@pytest.mark.parametrize("previous_we", [0, 1])
def test_read_pulse_stays_low_with_ce_low(previous_we):
    model = fresh()
    cycle(model, ce=1, we=previous_we)
    rise, _ = cycle(model, ce=0, we=0)
    assert not [when for when, net, value in model.events if net == "RWL" and value and when > rise]


def test_replica_toggles_only_in_an_access():
    model = fresh()
    levels = []
    for enable in (0, 1, 1, 0, 0, 1):
        rise, _ = cycle(model, ce=enable, we=0)
        opened = any(net == "ACLK" and value == 1 for when, net, value in model.events if when > rise)
        levels.append((model.level["TA"], model.level["TB"], opened))
    assert levels == [(0, 0, False), (1, 1, True), (0, 0, True), (0, 0, False), (0, 0, False), (1, 1, True)]


@pytest.mark.parametrize("ta, tb", [(0, 1), (1, 0), (1, 1)])
@pytest.mark.parametrize("we", [0, 1])
def test_any_start_with_clk_low_keeps_the_row_closed(ta, tb, we):
    # the registers as an operating point may leave them, TA and TB unequal included
    inputs = {"CLK": 0, "CE": 0, "WE": we, "DWLF": 0, **{f"DIN[{b}]": 1 for b in range(control.BITS)}}
    model = UnitDelay(inputs, {"xtoggle": ta, "xfollow": tb, "xregwe": we})
    assert [model.level[net] for net in ("TB", "ACLK", "WEN", "DWL", "RWL", "WDE")] == [ta, 0, 0, 0, 0, 0]
    rise, _ = cycle(model, ce=0, we=we)
    assert all(not (net in ("ACLK", "WEN", "DWL", "RWL", "WDE") and value) for when, net, value in model.events)


def test_follow_latch_holds_while_clk_is_high():
    model = fresh()
    cycle(model, ce=0, we=0)
    model.drive(CE=1)
    model.drive(CLK=1)
    assert (model.level["TA"], model.level["TB"], model.level["ACLK"]) == (1, 0, 1)
    model.drive(CLK=0)
    assert (model.level["TA"], model.level["TB"], model.level["ACLK"]) == (1, 1, 0)


def test_device_count():
    # ten input registers with four hold inverters each, the follow latch and the gates
    assert control.device_count() == 474


def test_committed_schematic_is_the_scripts_output(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic_script, "HERE", tmp_path)
    schematic_script.main()
    for name in ("ctrl.sch", "ctrl.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / "ctrl" / name).read_text()


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found, top.bbox()


def test_every_port_is_labelled_at_its_edge():
    found, box = labels(ROOT / "build" / "gds" / "ctrl.gds")
    assert set(found) == set(control.PORTS)
    top, right = box.top / 1000, box.right / 1000
    for net in ("CK", "ACLK", "WEN"):
        assert found[net][1] > top - 0.5, net
    for net in ("DWL", "RWL", "PCHB", "WDE", "DWLF", *(f"D[{b}]" for b in range(control.BITS))):
        assert found[net][0] > right - 0.8, net
    for net in ("CLK", "CE", "WE", *(f"DIN[{b}]" for b in range(control.BITS))):
        assert found[net][0] < 0.5, net
