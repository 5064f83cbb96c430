"""The strap row: rails, taps for both wells, unbroken bitline tracks, the side straps and the spacing of its nets."""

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
    with pytest.raises(strap.StrapError, match="-0.005 to 0.165 um must lie within the 8.54 um"):
        row(tracks=[(-0.005, 0.165)])
    with pytest.raises(strap.StrapError, match="-0.5 to -0.3 um must lie within"):
        row(tracks=[(-0.5, -0.3)])
    with pytest.raises(strap.StrapError, match="at least 0.14 um wide"):
        row(tracks=[(1.0, 1.1)])


# connectivity of the row

CONDUCTORS = ["tap", "li", "met1", "met2"]
CUTS = [("licon", "tap", "li"), ("mcon", "li", "met1"), ("via", "met1", "met2")]


def nets(layout, cell):
    """Net name: layer name: merged shapes, with the names taken from the met1 labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(tech.layer(layout, name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for cut, below, above in CUTS:
        layers[cut] = l2n.make_layer(tech.layer(layout, cut), cut)
        l2n.connect(layers[cut])
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    labels = l2n.make_text_layer(layout.layer(*tech.LABELS["met1"]), "met1_label")
    l2n.connect(layers["met1"], labels)
    l2n.extract_netlist()
    found = {}
    for number, net in enumerate(l2n.netlist().circuit_by_name(cell.name).each_net()):
        name = net.name or f"unnamed {number}"
        assert name not in found, f"two nets named {name}"
        found[name] = {layer: l2n.shapes_of_net(net, layers[layer], True).merged() for layer in CONDUCTORS}
    return found


def apart(first, second):
    """Layers on which two nets touch or come closer than the layer's spacing."""
    close = []
    for layer in CONDUCTORS:
        touching = first[layer].interacting(second[layer]).count()
        if touching or first[layer].separation_check(second[layer], tech.um(tech.SPACE[layer])).count():
            close.append(layer)
    return close


@pytest.mark.parametrize("columns, tracks", [(2, TRACKS), (1, [(0.0, 0.17)]), (2, [(0.0, 0.17), (8.37, 8.54)])])
def test_vdd_and_vss_are_apart_on_every_layer(columns, tracks):
    layout, cell, _ = row(columns, tracks)
    found = nets(layout, cell)

    # A short joins both labels into one net, named "VDD,VSS", which then
    # counts as both supplies, so the check below reports it on every layer.
    supply = {}
    for net in ("VDD", "VSS"):
        supply[net] = {layer: db.Region() for layer in CONDUCTORS}
        for name, shapes in found.items():
            if net in name.split(","):
                for layer in CONDUCTORS:
                    supply[net][layer] += shapes[layer]
    assert apart(supply["VDD"], supply["VSS"]) == []
    assert sorted(name for name in found if not name.startswith("unnamed")) == ["VDD", "VSS"]

    # every net, the tracks included, keeps its spacing to every other
    names = sorted(found)
    for position, first in enumerate(names):
        for second in names[position + 1:]:
            assert apart(found[first], found[second]) == [], (first, second)

    # each supply keeps its own strap on met2 at both sides
    sides = strap.Sides()
    right = sides.width + columns * PITCH
    for net, left, right_edge in sides.straps(sides.width, right):
        full = db.Region(db.Box(tech.um(left), 0, tech.um(right_edge), tech.um(strap.HEIGHT)))
        assert (full - found[net]["met2"]).is_empty(), (net, left)


@pytest.mark.parametrize("gap, close", [(0.14, []), (0.135, ["met2"]), (0.0, ["met2"]), (-0.1, ["met2"])])
def test_the_spacing_check_sees_one_grid_step_under_the_rule(gap, close):
    def net(left, right):
        shapes = {layer: db.Region() for layer in CONDUCTORS}
        shapes["met2"].insert(db.Box(tech.um(left), 0, tech.um(right), tech.um(2.0)))
        return shapes

    assert apart(net(0, 0.6), net(0.6 + gap, 1.2 + gap)) == close
    assert apart(net(0.6 + gap, 1.2 + gap), net(0, 0.6)) == close
