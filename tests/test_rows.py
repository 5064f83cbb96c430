"""Row router of alsike/layout/rows.py: track and met4 line choice, on small rows."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alsike.layout import rows  # noqa: E402
from alsike.layout.gates import ROW_HEIGHT as H  # noqa: E402


def router(count=2, width=10.0, buses=(5.0, 7.0, 9.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    placed = [rows.Row(top, r * H, r % 2 == 1) for r in range(count)]
    routed = rows.Router(placed, buses=list(buses), width=width)
    routed.layout = layout   # keeps the layout alive with the router
    return routed, top


def test_overlapping_nets_take_different_tracks():
    r, _ = router()
    r.connect("A", [rows.Pin(0, 1.2, "pad"), rows.Pin(0, 4.2, "pad")])
    r.connect("B", [rows.Pin(0, 2.2, "pad"), rows.Pin(0, 5.2, "pad")])
    r.route()
    assert r.routes["A"][1][0][0] != r.routes["B"][1][0][0]


def test_nets_apart_by_the_spacing_share_a_track_and_closer_ones_do_not():
    for gap, shared in ((2 * rows.PAD_HALF + rows.MET3_SPACE, True), (2 * rows.PAD_HALF + rows.MET3_SPACE - 0.01, False)):
        r, _ = router()
        r.connect("A", [rows.Pin(0, 1.0, "pad"), rows.Pin(0, 2.0, "pad")])
        r.connect("B", [rows.Pin(0, 2.0 + gap, "pad"), rows.Pin(0, 3.0 + gap, "pad")])
        r.route()
        same = r.routes["A"][1][0][0] == r.routes["B"][1][0][0]
        assert same == shared, gap


def test_net_over_two_rows_takes_a_met4_line():
    r, top = router()
    r.connect("A", [rows.Pin(0, 6.2, "pad"), rows.Pin(1, 7.2, "spine")])
    r.route()
    bus, placed = r.routes["A"]
    assert bus in (5.0, 7.0) and set(placed) == {0, 1}
    r.draw()
    assert not db.Region(top.begin_shapes_rec(top.layout().layer(71, 20))).is_empty()


def test_blocked_track_is_avoided_and_a_full_row_fails():
    r, _ = router(count=1)
    r.block(0, 0.0, 10.0, tracks=[t for t in rows.TRACKS if t != 2.44])
    r.connect("A", [rows.Pin(0, 1.2, "pad"), rows.Pin(0, 3.2, "pad")])
    r.route()
    assert r.routes["A"][1][0][0] == 2.44
    r2, _ = router(count=1)
    r2.block(0, 0.0, 10.0)
    r2.connect("A", [rows.Pin(0, 1.2, "pad"), rows.Pin(0, 3.2, "pad")])
    with pytest.raises(rows.RoutingError, match="A"):
        r2.route()


def test_spine_never_takes_the_track_at_the_gate_contacts():
    r, _ = router(count=1)
    r.block(0, 0.0, 10.0, tracks=[t for t in rows.TRACKS if t != 1.81])
    r.connect("A", [rows.Pin(0, 1.72, "spine"), rows.Pin(0, 3.2, "pad")])
    with pytest.raises(rows.RoutingError):
        r.route()


def test_wire_from_drawn_met3_runs_only_to_the_right():
    r, _ = router(count=1)
    r.connect("A", [rows.Pin(0, 4.0, "met3", y=0.55), rows.Pin(0, 6.2, "pad")])
    r.route()
    assert r.routes["A"][1][0] == (0.55, 4.0, 6.2)
    r2, _ = router(count=1)
    r2.connect("A", [rows.Pin(0, 4.0, "met3", y=0.55), rows.Pin(0, 2.2, "pad")])
    with pytest.raises(rows.RoutingError):
        r2.route()


def test_right_edge_runs_the_track_to_the_block_edge():
    r, _ = router(count=1, width=12.0)
    r.connect("A", [rows.Pin(0, 4.2, "spine")], edges=("right",))
    r.route()
    assert r.routes["A"][1][0][2] == 12.0


@pytest.mark.parametrize("call, message", [
    (lambda r: r.connect("A", []), "no pins"),
    (lambda r: rows.Pin(0, 1.0, "met5"), "unknown pin kind"),
])
def test_bad_requests_fail(call, message):
    r, _ = router()
    with pytest.raises(rows.RoutingError, match=message):
        call(r)


def test_a_net_connected_twice_fails():
    r, _ = router()
    r.connect("A", [rows.Pin(0, 1.0, "pad")])
    with pytest.raises(rows.RoutingError, match="twice"):
        r.connect("A", [rows.Pin(0, 2.0, "pad")])
