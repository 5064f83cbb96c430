"""Rows of gates: placement in a row that may be flipped about X, and its wiring on met2 to met4."""

import klayout.db as db

from . import draw, tech
from .gates import ROW_HEIGHT as H, TRACK_N, TRACK_P
from .via_stack import via_stack


class Row:
    """Coordinates of one row of gates: y is given as in an unflipped row."""

    def __init__(self, top, base, flipped):
        self.top, self.base, self.flipped = top, base, flipped

    def y(self, local):
        return self.base + (H - local if self.flipped else local)

    def box(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.y(y0), self.y(y1)))
        draw.box(self.top, layer, x0, a, x1, b)

    def place(self, gate_cell, x):
        if self.flipped:
            trans = db.Trans(db.Trans.M0, tech.um(x), tech.um(self.base + H))
        else:
            trans = db.Trans(tech.um(x), tech.um(self.base))
        self.top.insert(db.CellInstArray(gate_cell.cell_index(), trans))

    def via(self, bottom, top_layer, x, local, min_area=False):
        """A stack on a horizontal wire: wider than tall, so that the wider enclosures run along it."""
        y = self.y(local)
        half = 0.075 if bottom == "met1" else 0.1
        via_stack(self.top, bottom, top_layer, (x - half - 0.01, y - half, x + half + 0.01, y + half),
                  min_area=min_area)

    def spine_via(self, x, local, top_layer, min_area=False):
        """A stack on a gate's output spine, which is widened to the via pad to leave no slit beside it."""
        self.box("met1", x - 0.16, min(local - 0.16, TRACK_N - 0.145), x + 0.16, max(local + 0.16, TRACK_P + 0.145))
        y = self.y(local)
        # taller than wide, so that the wider enclosures run along the spine
        via_stack(self.top, "met1", top_layer, (x - 0.075, y - 0.1, x + 0.075, y + 0.1), min_area=min_area)

    def stub(self, x, local_from, local_to):
        """A gate contact at x down or up to a met3 track: via1, met2 and via2."""
        self.via("met1", "met2", x, local_from)
        self.box("met2", x - 0.13, local_from, x + 0.13, local_to)
        self.via("met2", "met3", x, local_to)

    def track(self, x0, x1, local, layer="met3", half=0.165):
        self.box(layer, min(x0, x1) - 0.165, local - half, max(x0, x1) + 0.165, local + half)
