"""The mirrored tiler: positions, flips and ports of a small cell in a 2 x 3 tiling."""

import klayout.db as db
import pytest

from alsike.layout import ports, tech
from alsike.layout.tiler import TilingError, port_boxes, tile

# A 1.0 x 0.5 um cell with a port A near its lower left corner and a
# marker in the same corner, so that every flip shows.
WIDTH, HEIGHT = 1.0, 0.5
PORT = (0.1, 0.1, 0.3, 0.2)
MARKER = (0.0, 0.0, 0.2, 0.05)
COLUMN_PITCH, ROW_PITCH = 1.2, 0.6


def small_cell(layout, name="small"):
    cell = layout.create_cell(name)
    cell.shapes(tech.layer(layout, "met1")).insert(db.Box(0, 0, tech.um(WIDTH), tech.um(HEIGHT)))
    cell.shapes(tech.layer(layout, "met2")).insert(db.Box(*(tech.um(v) for v in MARKER)))
    cell.shapes(tech.layer(layout, "met1")).insert(db.Box(*(tech.um(v) for v in PORT)))
    ports.label(cell, "met1", "A", PORT)
    return cell


def tiling(flip_rows="odd", flip_columns="odd"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    placed = tile(top, small_cell(layout), 2, 3, ROW_PITCH, COLUMN_PITCH, flip_rows, flip_columns)
    return layout, top, placed


# Worked out from the pitches: a flip about Y maps x to x0 + 1.0 - x and a
# flip about X maps y to y0 + 0.5 - y, each inside its own footprint.
EXPECTED = {
    # (row, column): (x0, y0, mirror_x, mirror_y, port A box)
    (0, 0): (0.0, 0.0, False, False, (0.1, 0.1, 0.3, 0.2)),
    (0, 1): (1.2, 0.0, False, True, (1.9, 0.1, 2.1, 0.2)),
    (0, 2): (2.4, 0.0, False, False, (2.5, 0.1, 2.7, 0.2)),
    (1, 0): (0.0, 0.6, True, False, (0.1, 0.9, 0.3, 1.0)),
    (1, 1): (1.2, 0.6, True, True, (1.9, 0.9, 2.1, 1.0)),
    (1, 2): (2.4, 0.6, True, False, (2.5, 0.9, 2.7, 1.0)),
}
MARKERS = {
    (0, 0): (0.0, 0.0, 0.2, 0.05),
    (0, 1): (2.0, 0.0, 2.2, 0.05),
    (0, 2): (2.4, 0.0, 2.6, 0.05),
    (1, 0): (0.0, 1.05, 0.2, 1.1),
    (1, 1): (2.0, 1.05, 2.2, 1.1),
    (1, 2): (2.4, 1.05, 2.6, 1.1),
}


def um_box(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def test_every_instance_lands_where_worked_out():
    _, _, placed = tiling()
    assert [(p.row, p.column) for p in placed] == list(EXPECTED)
    for p in placed:
        x, y, mirror_x, mirror_y, port = EXPECTED[(p.row, p.column)]
        assert (p.x, p.y, p.mirror_x, p.mirror_y) == pytest.approx((x, y, mirror_x, mirror_y)), (p.row, p.column)
        assert p.ports == {"A": [("met1", pytest.approx(port))]}, (p.row, p.column)


def test_the_drawn_shapes_follow_the_flips():
    layout, top, placed = tiling()
    markers = db.Region(top.begin_shapes_rec(tech.layer(layout, "met2"))).merged()
    drawn = sorted(tuple(round(v, 3) for v in um_box(p.bbox())) for p in markers.each())
    assert drawn == sorted(MARKERS.values())
    cells = db.Region(top.begin_shapes_rec(tech.layer(layout, "met1"))).merged()
    # the pitches leave a gap round every footprint, so each instance stays one polygon
    assert cells.count() == 6


def test_flips_can_be_turned_off_or_chosen_by_function():
    _, _, placed = tiling(flip_rows=None, flip_columns=lambda column: column == 2)
    assert [(p.mirror_x, p.mirror_y) for p in placed] == [(False, False), (False, False), (False, True)] * 2


def test_first_row_sets_the_parity_and_the_origin_moves_the_tiling():
    layout = db.Layout()
    top = layout.create_cell("top")
    placed = tile(top, small_cell(layout), 2, 1, ROW_PITCH, COLUMN_PITCH, origin=(5.0, 10.0), first_row=8)
    assert [(p.row, p.y, p.mirror_x) for p in placed] == [(8, 10.0, False), (9, pytest.approx(10.6), True)]
    assert placed[1].ports["A"] == [("met1", pytest.approx((5.1, 10.9, 5.3, 11.0)))]


def test_a_cell_function_picks_each_instance():
    layout = db.Layout()
    top = layout.create_cell("top")
    plain, other = small_cell(layout), small_cell(layout, "other")
    placed = tile(top, lambda row, column: other if row == 1 else plain, 2, 2, ROW_PITCH, COLUMN_PITCH)
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert sorted(names) == ["other", "other", "small", "small"]
    assert len(placed) == 4


def test_ports_given_for_an_unlabelled_cell():
    layout = db.Layout()
    top = layout.create_cell("top")
    bare = layout.create_cell("bare")
    bare.shapes(tech.layer(layout, "met1")).insert(db.Box(0, 0, 1000, 500))
    placed = tile(top, bare, 1, 2, ROW_PITCH, COLUMN_PITCH, ports={bare.cell_index(): {"B": [("met1", PORT)]}})
    assert placed[1].ports == {"B": [("met1", pytest.approx((1.3, 0.1, 1.5, 0.2)))]}
    assert port_boxes(bare) == {}


@pytest.mark.parametrize("rows, columns", [(0, 3), (2, 0), (-1, 3), (2, -2), (1.5, 2)])
def test_counts_below_one_are_refused(rows, columns):
    layout = db.Layout()
    with pytest.raises(TilingError, match="at least one row and one column"):
        tile(layout.create_cell("top"), small_cell(layout), rows, columns, ROW_PITCH, COLUMN_PITCH)


@pytest.mark.parametrize("row_pitch, column_pitch", [(0.495, 1.2), (0.6, 0.995)])
def test_a_pitch_smaller_than_the_cell_is_refused(row_pitch, column_pitch):
    layout = db.Layout()
    with pytest.raises(TilingError, match=r"pitch .* is smaller than the cell, 1.0 x 0.5 um"):
        tile(layout.create_cell("top"), small_cell(layout), 2, 3, row_pitch, column_pitch)


def test_a_pitch_equal_to_the_cell_is_accepted():
    layout = db.Layout()
    placed = tile(layout.create_cell("top"), small_cell(layout), 2, 2, HEIGHT, WIDTH)
    assert placed[-1].ports["A"] == [("met1", pytest.approx((1.1, 0.8, 1.3, 0.9)))]


def shifted_cell(layout, left, bottom):
    cell = layout.create_cell("shifted")
    cell.shapes(tech.layer(layout, "met1")).insert(db.Box(left, bottom, left + 1000, bottom + 500))
    return cell


# one grid step below zero is already refused
@pytest.mark.parametrize("left, bottom, start", [(-100, 0, r"\(-0.1, 0.0\)"), (-5, 0, r"\(-0.005, 0.0\)"),
                                                 (0, -5, r"\(0.0, -0.005\)"), (0, -250, r"\(0.0, -0.25\)")])
def test_a_cell_that_starts_below_or_left_of_the_origin_is_refused(left, bottom, start):
    layout = db.Layout()
    top = layout.create_cell("top")
    with pytest.raises(TilingError, match=r"shifted: its footprint must start at \(0, 0\), .* starts at " + start):
        tile(top, shifted_cell(layout, left, bottom), 2, 3, ROW_PITCH, COLUMN_PITCH)
    assert top.child_instances() == 0


@pytest.mark.parametrize("shifted_row", [0, 1])
def test_a_refused_cell_in_any_row_leaves_no_tiles(shifted_row):
    layout = db.Layout()
    top = layout.create_cell("top")
    plain, shifted = small_cell(layout), shifted_cell(layout, 0, -5)
    with pytest.raises(TilingError, match="shifted: its footprint must start at"):
        tile(top, lambda row, column: shifted if row == shifted_row else plain, 2, 3, ROW_PITCH, COLUMN_PITCH)
    assert top.child_instances() == 0


@pytest.mark.parametrize("stray", [db.Box(0, 0, 200, 100), db.Path([db.Point(0, 100), db.Point(200, 100)], 50),
                                   db.Polygon(db.Box(100, 100, 300, 200))])
def test_a_shape_other_than_text_on_a_label_layer_is_refused(stray):
    layout = db.Layout()
    top = layout.create_cell("top")
    cell = small_cell(layout)
    cell.shapes(layout.layer(*tech.LABELS["met1"])).insert(stray)
    with pytest.raises(TilingError, match="small: a shape other than a text on the met1 label layer"):
        port_boxes(cell)
    with pytest.raises(TilingError, match="small: a shape other than a text on the met1 label layer"):
        tile(top, cell, 2, 3, ROW_PITCH, COLUMN_PITCH)
    assert top.child_instances() == 0
