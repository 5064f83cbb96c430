"""rowdec16: its predecode logic, its nets, and its row lines against those of array16x8."""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "rowdec16"))

import decoder  # noqa: E402

_spec = importlib.util.spec_from_file_location("rowdec16_layout", ROOT / "cells" / "rowdec16" / "layout.py")
layout_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout_script)


def levels(address):
    bits = {f"A{b}": (address >> b) & 1 for b in range(4)}
    bits.update({f"A{b}B": 1 - ((address >> b) & 1) for b in range(4)})
    return bits


@pytest.mark.parametrize("address", range(16))
def test_each_address_selects_exactly_its_predecoded_pair(address):
    bits = levels(address)
    # a NAND2 and an inverter
    high = {line for line, (a, b) in decoder.PREDECODE.items() if 1 - (1 - (bits[a] & bits[b]))}
    assert high == {f"PA{address % 4}", f"PB{address // 4}"}


def test_row_gates_take_their_rows_lines():
    gates = {name: nets for name, _, nets in decoder.gate_instances()}
    for row in range(decoder.ROWS):
        pa, pb = f"PA{row % 4}", f"PB{row // 4}"
        assert gates[f"xr{row}wlg"] == {"A": pa, "B": pb, "C": "ACLK", "Y": f"WLN{row}", "VDD": "VDD", "VSS": "VSS"}
        assert gates[f"xr{row}wg"]["C"] == "WEN"
        assert gates[f"xr{row}wl"]["Y"] == f"WL[{row}]"
        assert gates[f"xr{row}w"]["Y"] == f"W[{row}]"
        assert (gates[f"xr{row}wb"]["A"], gates[f"xr{row}wb"]["Y"]) == (f"W[{row}]", f"WB[{row}]")


def test_registers_take_the_buffered_clock():
    for bit in range(4):
        nets = next(n for name, _, n in decoder.gate_instances() if name == f"xreg{bit}")
        assert nets["CK"] == "CK" and nets["D"] == f"ADDR[{bit}]"


def test_predecoder_inputs_sit_under_their_lines():
    decoder.check()
    broken = dict(decoder.PREDECODE)
    decoder.PREDECODE["PA1"] = ("A1B", "A0")
    try:
        with pytest.raises(ValueError, match="PA1"):
            decoder.check()
    finally:
        decoder.PREDECODE.clear()
        decoder.PREDECODE.update(broken)


def labels(path, layer=(70, 5)):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x, shape.text.y)
    pins = {}
    for shape in top.shapes(layout.layer(layer[0], 16)).each():
        box = shape.bbox()
        for name, (x, y) in found.items():
            if box.contains(db.Point(x, y)):
                pins[name] = box
    return pins, top.bbox()


def test_row_lines_meet_the_arrays_without_jogs():
    decoder_pins, decoder_box = labels(ROOT / "build" / "gds" / "rowdec16.gds")
    array_pins, _ = labels(ROOT / "build" / "gds" / "array16x8.gds")
    shift = round(layout_script.REGISTERS_HEIGHT * 1000)
    names = [f"{kind}[{r}]" for kind in ("WL", "W", "WB") for r in range(decoder.ROWS)]
    for name in names:
        ours, theirs = decoder_pins[name], array_pins[name]
        assert ours.right == round(layout_script.WIDTH * 1000), name
        assert theirs.left == 0, name
        assert (ours.bottom, ours.top) == (theirs.bottom + shift, theirs.top + shift), name
    assert decoder_box.right == round(layout_script.WIDTH * 1000) + 50   # the nwell overhang of the last gates
