"""Resistance from a port through the wire resistors of one net."""

import pytest

from alsike.measure.network import resistance_from, resistors


def reach(*lines):
    return resistance_from("N", resistors("\n".join(lines), "N"))


def test_series_and_parallel_resistance():
    reached = reach("Rw0 N N__1 1", "Rw1 N__1 N__2 2", "Rw2 N__2 N__3 3", "Rw3 N__3 N__4 2", "Rw4 N__3 N__4 2",
                    "Rw5 M M__1 50", "C0 N 0 1e-15")
    assert reached["N__3"] == pytest.approx(6.0) and reached["N__4"] == pytest.approx(7.0)
    assert reached["N"] == 0.0


# By hand, the far node sees 2 ohm and then 3 ohm against 1 + 5 ohm, so
# 2 + 3 * 6 / 9 = 4 ohm, and the node in the loop sees 2 + 1 * 8 / 9 ohm.
@pytest.mark.parametrize("direct, near, far", [(3, 1, 5), (6, 1, 2)])
def test_far_node_through_a_loop_of_unequal_paths(direct, near, far):
    reached = reach("Rw0 N N__1 2", f"Rw1 N__1 N__2 {direct}", f"Rw2 N__1 N__3 {near}", f"Rw3 N__3 N__2 {far}")
    loop = direct + near + far
    assert reached["N__2"] == pytest.approx(2 + direct * (near + far) / loop, rel=1e-12)
    assert reached["N__2"] == pytest.approx(4.0, rel=1e-12)
    assert reached["N__3"] == pytest.approx(2 + near * (direct + far) / loop, rel=1e-12)


@pytest.mark.parametrize("floating", [
    ["Rw1 N__2 N__3 1"],
    ["Rw1 N__2 N__3 0.3", "Rw2 N__3 N__4 0.7", "Rw3 N__2 N__4 0.11"],
    ["Rw1 N__2 N__3 0.3", "Rw2 N__3 N__4 0.7", "Rw3 N__2 N__4 0.11", "Rw4 N__4 N__5 0.2", "Rw5 N__3 N__5 0.13"],
], ids=["one", "loop of three", "bridge of five"])
def test_a_floating_piece_fails(floating):
    with pytest.raises(ValueError, match="do not form one connected net, .* not reached .*first N__2"):
        reach("Rw0 N N__1 1", *floating)


@pytest.mark.parametrize("text, message", [
    ("Rw0 N M 5", "to another net"),
    ("Rw0 N N__1", "not a resistor"),
    ("Rw0 N N__1 -2", "must be positive"),
    ("Rw0 M M__1 2", "no resistor touches N"),
    ("", "no resistor touches N"),
])
def test_bad_networks_fail(text, message):
    with pytest.raises(ValueError, match=message):
        resistance_from("N", resistors(text, "N"))
