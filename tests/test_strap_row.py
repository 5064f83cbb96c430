"""The strap row: rails, taps for both wells, unbroken bitline tracks and the side straps."""

import klayout.db as db
import pytest

from alsike.layout import strap_row as strap
from alsike.layout import tech

PITCH = 4.27
TRACKS = [(4.03, 4.2), (8.3, 8.47)]


def row(columns=2, tracks=TRACKS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, rails = strap.strap_row(layout, "strap", columns, PITCH, tracks)
    return layout, cell, rails


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()


def um(box):
    return tuple(round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top))


def test_every_track_runs_through_the_whole_row():
    layout, cell, _ = row()
    met2 = region(layout, cell, "met2")
    for left, right in TRACKS:
        track = db.Region(db.Box(*(tech.um(v) for v in (strap.Sides().width + left, 0,
                                                          strap.Sides().width + right, strap.HEIGHT))))
        assert (track - met2).is_empty(), (left, right)


def test_taps_for_both_wells():
    layout, cell, _ = row()
    taps = region(layout, cell, "tap")
    nwell = region(layout, cell, "nwell")
    inside = taps & nwell
    assert inside.count() == 1 and (taps - nwell).count() == 1
    # the well tap sits at least the kit's 0.18 um inside the well
    assert (inside.sized(tech.um(0.18)) - nwell).is_empty()
    assert not (inside & region(layout, cell, "nsdm")).is_empty()
    assert not ((taps - nwell) & region(layout, cell, "psdm")).is_empty()


def test_rails_and_side_straps():
    layout, cell, rails = row()
    assert [net for net, *_ in rails] == ["VSS", "VDD", "VSS"]
    sides = strap.Sides()
    right = sides.width + 2 * PITCH
    straps = sides.straps(sides.width, right)
    assert [net for net, *_ in straps] == ["VDD", "VSS", "VSS", "VDD"]
    met2, vias = region(layout, cell, "met2"), region(layout, cell, "via")
    for net, left, right_edge in straps:
        full = db.Region(db.Box(tech.um(left), 0, tech.um(right_edge), tech.um(strap.HEIGHT)))
        assert (full - met2).is_empty(), net
        # VSS straps take both VSS rails, VDD straps the VDD rail
        assert (vias & full).count() >= (2 if net == "VSS" else 1), net


def test_too_few_columns_and_a_stray_track_are_refused():
    with pytest.raises(strap.StrapError, match="at least one column"):
        row(columns=0)
    with pytest.raises(strap.StrapError, match="must lie within the 8.54 um"):
        row(tracks=[(8.5, 8.67)])
    with pytest.raises(strap.StrapError, match="at least 0.14 um wide"):
        row(tracks=[(1.0, 1.1)])
