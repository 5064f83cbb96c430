"""Contacts and vias from one routing layer to another, with the kit's enclosures."""

import math

import klayout.db as db

from . import tech


def _cut_array(extent, size, space, enclosure):
    """Number of cuts and the pitch that fit along one side."""
    pitch = size + space
    count = max(1, int(math.floor((extent - 2 * enclosure - size) / pitch + 1e-9)) + 1)
    return count, pitch


def via_stack(cell, bottom, top, box, layout=None, min_area=True):
    """Connect layer `bottom` to layer `top` inside box (um: left, bottom, right, top).

    Each cut layer gets as many cuts as the box allows, and every layer on the way gets
    a pad over the box, grown where a cut needs more enclosure or the layer more area.
    With min_area off the pads keep their enclosures only, for a stack on a wire
    that gives the area.
    """
    layout = layout or cell.layout()
    order = tech.ROUTING
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise ValueError(f"via_stack: no stack from {bottom} to {top}")
    left, lower, right, upper = box
    cx, cy = (left + right) / 2, (lower + upper) / 2
    width, height = right - left, upper - lower
    pads = {}
    for cut in tech.CUTS:
        if cut.below not in order or order.index(cut.below) < order.index(bottom):
            continue
        if order.index(cut.above) > order.index(top):
            break
        enclosure = max(cut.enclose_below[0], cut.enclose_above[0])
        nx, px = _cut_array(width, cut.size, cut.space, enclosure)
        ny, py = _cut_array(height, cut.size, cut.space, enclosure)
        span_x = (nx - 1) * px + cut.size
        span_y = (ny - 1) * py + cut.size
        x0, y0 = cx - span_x / 2, cy - span_y / 2
        shapes = cell.shapes(tech.layer(layout, cut.layer))
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * px, y0 + j * py
                shapes.insert(db.Box(tech.um(x), tech.um(y), tech.um(x + cut.size), tech.um(y + cut.size)))
        for name, enclose in ((cut.below, cut.enclose_below), (cut.above, cut.enclose_above)):
            # the wider enclosure goes on the direction with more room
            ex, ey = (enclose[1], enclose[0]) if width >= height else (enclose[0], enclose[1])
            need = (span_x + 2 * ex, span_y + 2 * ey)
            have = pads.get(name, (width, height))
            pads[name] = (max(have[0], need[0]), max(have[1], need[1]))
    for name, (w, h) in pads.items():
        area = tech.MIN_AREA.get(name, 0.0)
        if min_area and w * h < area:
            # grow the short side only, to keep clear of neighbours along the long one
            if w >= h:
                h = math.ceil(area / w / 0.01) * 0.01
            else:
                w = math.ceil(area / h / 0.01) * 0.01
        w, h = max(w, tech.WIDTH.get(name, 0.0)), max(h, tech.WIDTH.get(name, 0.0))
        cell.shapes(tech.layer(layout, name)).insert(
            db.Box(tech.um(cx - w / 2), tech.um(cy - h / 2), tech.um(cx + w / 2), tech.um(cy + h / 2)))
    return {name: (cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2) for name, (w, h) in pads.items()}
