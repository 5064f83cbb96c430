"""array16x8: the typed-out netlist, the replica rows and the drawn layout."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "cells" / "array16x8"
sys.path.insert(0, str(ARRAY))

import floorplan  # noqa: E402
import netlist  # noqa: E402

GDS = ROOT / "build" / "gds" / "array16x8.gds"


def test_committed_netlist_is_what_the_script_types():
    assert netlist.OUTPUT.read_text() == netlist.netlist(), "array16x8.spice is stale: rerun cells/array16x8/netlist.py"


def test_netlist_holds_every_cell_once():
    lines = netlist.netlist(3).splitlines()
    assert lines[1] == ".subckt array16x8 " + " ".join(floorplan.PORTS)
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert cells.count("bitcell7t") == 128
    assert cells.count("bitcell7t_replica") == 3 and cells.count("bitcell7t_replica_load") == 13
    assert cells.count("bitcell7t_dummy") == 8
    assert "xr13rep RBL RWL W[13] WB[13] VDD VSS bitcell7t_replica" in lines
    assert "xr12rep RBL W[12] WB[12] VDD VSS bitcell7t_replica_load" in lines


@pytest.mark.parametrize("active, rows", [(1, {15}), (4, {12, 13, 14, 15}), (16, set(range(16)))])
def test_active_replica_rows_count_from_the_top(active, rows):
    assert floorplan.active_rows(active) == rows


@pytest.mark.parametrize("active", [0, 17, -1])
def test_replica_count_out_of_range_is_refused(active):
    with pytest.raises(ValueError, match="between 1 and 16 replica cells"):
        floorplan.active_rows(active)


def test_script_writes_a_chosen_replica_count(tmp_path):
    out = tmp_path / "array.spice"
    done = subprocess.run([sys.executable, str(ARRAY / "netlist.py"), "--replica", "2", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().count("bitcell7t_replica\n") == 2


def test_layout_has_a_write_strap_for_every_row_and_column():
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing; make builds it"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    straps = [i for i in top.each_inst() if layout.cell(i.cell_index).name == "bitcell7t_wstrap"]
    assert len(straps) == floorplan.ROWS * (floorplan.COLUMNS + 1)
    assert top.name == "array16x8"
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    assert texts == set(floorplan.PORTS)
