"""Port labels on metal, in the top cell."""

import klayout.db as db

from . import tech


def label(cell, layer_name, text, box):
    """Pin shape and text for one port on a routing layer; box in um."""
    if layer_name not in tech.LABELS:
        raise ValueError(f"port {text}: {layer_name} is not a routing layer with a label purpose")
    layout = cell.layout()
    left, bottom, right, top = (tech.um(v) for v in box)
    pin = db.Box(left, bottom, right, top)
    cell.shapes(layout.layer(*tech.PINS[layer_name])).insert(pin)
    cell.shapes(layout.layer(*tech.LABELS[layer_name])).insert(db.Text(text, pin.center().x, pin.center().y))


def check_labelled(cell, ports):
    """Raise unless every port has a text on a label layer of the top cell over drawn metal."""
    layout = cell.layout()
    found = {}
    for name, purpose in tech.LABELS.items():
        drawn = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        for shape in cell.shapes(layout.layer(*purpose)).each():
            if shape.is_text() and drawn.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))).count():
                found.setdefault(shape.text.string, name)
    missing = [p for p in ports if p not in found]
    if missing:
        raise ValueError(f"{cell.name}: ports without a label on metal: {', '.join(missing)}")
    return found
