import os

import klayout.db as db
import pytest

from alsike.layout import devices, ports, tech
from alsike.layout.devices import Device, DeviceError
from alsike.layout.via_stack import via_stack


# device requests the kit can't model

def test_narrow_lvt_nfet_is_refused():
    with pytest.raises(DeviceError, match=r"nfet_01v8_lvt: W = 0.4 um is below 0.42 um"):
        Device("nfet_01v8_lvt", 0.40)


def test_lvt_nfet_at_its_limit_is_accepted():
    assert Device("nfet_01v8_lvt", 0.42).name == "nfet_01v8_lvt_w420_l150_top"


def test_short_device_is_refused():
    with pytest.raises(DeviceError, match=r"pfet_01v8: L = 0.14 um is below 0.15 um"):
        Device("pfet_01v8", 0.42, 0.14)


def test_unknown_kit_device_is_refused():
    with pytest.raises(DeviceError, match="nokit_nfet: no such 1.8 V device"):
        Device("nokit_nfet", 1.0)


def test_bad_gate_side_is_refused():
    with pytest.raises(DeviceError, match="gate contact 'left'"):
        Device("nfet_01v8", 0.42, 0.15, "left")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ALSIKE_BUILD", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceError, match="magicrc is missing"):
        devices.generate([Device("nfet_01v8", 0.5)])


# generated devices

def test_generated_device_has_two_stripes_and_a_gate_pad(tmp_path, monkeypatch):
    monkeypatch.setenv("ALSIKE_BUILD", str(tmp_path))
    layout = db.Layout()
    device = Device("nfet_01v8_lvt", 0.84, 0.15, "bottom")
    cell = devices.place(layout, device)
    t = devices.terminals(layout, cell)
    assert t.diff.height() == 840
    assert len(t.gates) == 1 and t.gates[0].top <= t.diff.bottom
    assert t.left.right < t.right.left
    assert (tmp_path / "devices" / f"{device.name}.gds").is_file()
    assert not cell.bbox_per_layer(tech.layer(layout, "lvtn")).empty()


# via stack

def _cuts(cell, name):
    return [s.bbox() for s in cell.shapes(tech.layer(cell.layout(), name)).each()]


def test_via_stack_encloses_every_cut():
    layout = db.Layout()
    cell = layout.create_cell("stack")
    via_stack(cell, "li", "met3", (0.0, 0.0, 0.17, 0.17))
    for cut in tech.CUTS[1:4]:
        boxes = _cuts(cell, cut.layer)
        assert len(boxes) == 1 and boxes[0].width() == tech.um(cut.size)
        for name, (least, _) in ((cut.below, cut.enclose_below), (cut.above, cut.enclose_above)):
            pad = db.Region(cell.shapes(tech.layer(layout, name)))
            assert pad.bbox().enlarged(-tech.um(least), -tech.um(least)).contains(boxes[0].p1)
    area = db.Region(cell.shapes(tech.layer(layout, "met1"))).area() / 1e6
    assert area >= tech.MIN_AREA["met1"]


def test_via_stack_fills_a_wide_box_with_an_array():
    layout = db.Layout()
    cell = layout.create_cell("stack")
    via_stack(cell, "met1", "met2", (0.0, 0.0, 1.0, 0.3))
    assert len(_cuts(cell, "via")) == 3


def test_via_stack_refuses_a_downward_stack():
    layout = db.Layout()
    with pytest.raises(ValueError, match="no stack from met2 to li"):
        via_stack(layout.create_cell("x"), "met2", "li", (0, 0, 1, 1))


# port labels

def test_every_port_needs_a_label_on_metal():
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(tech.layer(layout, "met1")).insert(db.Box(0, 0, 1000, 300))
    ports.label(cell, "met1", "VSS", (0, 0, 1.0, 0.3))
    assert ports.check_labelled(cell, ["VSS"]) == {"VSS": "met1"}
    with pytest.raises(ValueError, match="ports without a label on metal: VDD"):
        ports.check_labelled(cell, ["VSS", "VDD"])


def test_label_off_metal_does_not_count():
    layout = db.Layout()
    cell = layout.create_cell("top")
    ports.label(cell, "met2", "BL", (0, 0, 0.2, 1.0))
    with pytest.raises(ValueError, match="BL"):
        ports.check_labelled(cell, ["BL"])
