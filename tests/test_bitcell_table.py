import sys
from pathlib import Path

import pytest

CELL = Path(__file__).resolve().parents[1] / "cells" / "bitcell7t"
sys.path.insert(0, str(CELL))

import cell  # noqa: E402
import schematic  # noqa: E402


def test_committed_schematic_follows_the_table():
    text = schematic.SCHEMATIC.read_text()
    assert schematic.update(text) == text


def test_flavour_change_rewrites_symbol_and_model():
    text = schematic.update(schematic.SCHEMATIC.read_text(), (1, 1, 0, 0, 0, 0, 1))
    assert "C {sky130_fd_pr/nfet_01v8.sym}" in text
    assert "{name=M1\nW=0.42" in text
    for name, model in (("M1", "nfet_01v8"), ("M2", "pfet_01v8_hvt"), ("M3", "nfet_01v8_lvt"),
                        ("M7", "pfet_01v8_hvt")):
        block = text[text.index(f"{{name={name}\n"):]
        assert block[:block.index("}")].endswith(f"model={model}\nspiceprefix=X\n")


def test_schematic_without_a_device_is_refused():
    text = schematic.SCHEMATIC.read_text()
    start = text.index("C {sky130_fd_pr/", text.index("name=M6") - 80)
    without = text[:start] + text[text.index("}\n", text.index("name=M6")) + 2:]
    with pytest.raises(ValueError, match="no instance for M6"):
        schematic.update(without)


@pytest.mark.parametrize("state", [(0, 1, 1), (0, 1, 1, 1, 1, 1, 2), "0111110"])
def test_bad_flavour_state_is_refused(state):
    with pytest.raises(ValueError, match="seven 0/1 values"):
        cell.models(state)


def test_models_follow_the_architecture_table():
    assert cell.models((0,) * 7) == {
        "M1": "nfet_01v8_lvt", "M2": "pfet_01v8", "M3": "nfet_01v8_lvt", "M4": "pfet_01v8",
        "M5": "nfet_01v8_lvt", "M6": "nfet_01v8_lvt", "M7": "pfet_01v8"}
    assert set(cell.models((1,) * 7).values()) == {"nfet_01v8", "pfet_01v8_hvt"}
