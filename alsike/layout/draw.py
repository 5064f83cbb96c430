"""Small drawing helpers shared by the cell layouts."""

import klayout.db as db

from . import tech


def box(cell, layer_name, left, bottom, right, top):
    """A rectangle in um."""
    cell.shapes(tech.layer(cell.layout(), layer_name)).insert(
        db.Box(tech.um(left), tech.um(bottom), tech.um(right), tech.um(top)))


def close_gaps(cell, layer_name):
    """Merge the shapes of one layer and fill every gap narrower than its spacing rule.

    Implants and wells of neighbouring devices are drawn per device, and a gap under
    the spacing rule between two of them is a DRC error, so we grow, merge and shrink.
    """
    layout = cell.layout()
    index = tech.layer(layout, layer_name)
    half = tech.um(tech.SPACE[layer_name] / 2)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    closed = region.sized(half).merged().sized(-half)
    cell.shapes(index).insert(closed - region)


def write_gds(layout, top, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
