"""Strap row of a tiled array: VSS at both edges, VDD in a well strip, taps for both, and vertical straps at the sides."""

from dataclasses import dataclass

import klayout.db as db

from . import draw, ports, tech
from .via_stack import via_stack


@dataclass(frozen=True)
class Sides:
    """The supply straps beside an array, on met2: VSS next to the cells and VDD outside it, each side alike."""

    width: float = 2.0       # of each side region
    strap: float = 0.6       # width of each strap
    inner: float = 0.3       # cells to VSS strap, and VSS strap to VDD strap

    def straps(self, span_left, span_right):
        """(net, left, right) of the four straps for cells from span_left to span_right."""
        vss_left = span_left - self.inner - self.strap
        vdd_left = vss_left - self.inner - self.strap
        vss_right = span_right + self.inner
        vdd_right = vss_right + self.strap + self.inner
        return [("VDD", vdd_left, vdd_left + self.strap), ("VSS", vss_left, vss_left + self.strap),
                ("VSS", vss_right, vss_right + self.strap), ("VDD", vdd_right, vdd_right + self.strap)]


def tie_rails(cell, rails, span_left, span_right, sides):
    """Extend each (net, bottom, top) rail of met1 from the cells to its straps, with vias onto them."""
    straps = sides.straps(span_left, span_right)
    for net in ("VSS", "VDD"):
        bands = db.Region()
        for name, bottom, top in rails:
            if name == net:
                bands.insert(db.Box(0, tech.um(bottom), 1, tech.um(top)))
        mine = [(left, right) for name, left, right in straps if name == net]
        outer = min(left for left, _ in mine), max(right for _, right in mine)
        for band in bands.merged().each():
            bottom, top = band.bbox().bottom / 1000, band.bbox().top / 1000
            draw.box(cell, "met1", outer[0], bottom, span_left, top)
            draw.box(cell, "met1", span_right, bottom, outer[1], top)
            for left, right in mine:
                via_stack(cell, "met1", "met2", (left, bottom, right, top))


def draw_straps(cell, span_left, span_right, bottom, top, sides):
    """The four vertical straps from bottom to top."""
    for _, left, right in sides.straps(span_left, span_right):
        draw.box(cell, "met2", left, bottom, right, top)


# rows of the strap, from its lower edge, um
RAIL = 0.23
PTAP = (0.45, 0.75)      # clear of the cells' own ptap implant below the edge
NWELL = (1.05, 1.95)
NTAP = (1.30, 1.60)
VDD_RAIL = (1.22, 1.68)
HEIGHT = 2.20
TAP_MARGIN = 0.2


class StrapError(ValueError):
    pass


def strap_row(layout, name, columns, pitch, feedthroughs, sides=Sides(), labels=True, neighbour_rail=RAIL):
    """A strap row for columns of the given pitch, with side regions for the straps.

    The columns start at sides.width. feedthroughs are (left, right) met2
    tracks in um from the left edge of column 0, one for every line that runs
    through the row. The rows above and below are taken to end in a VSS rail
    neighbour_rail wide, which joins the row's own, so the vias onto the
    straps sit on the joined rails. Returns the cell and the rails that it
    ties, as (net, bottom, top), for the level above.
    """
    if columns < 1:
        raise StrapError(f"a strap row needs at least one column, got {columns}")
    span_left = sides.width
    span_right = sides.width + columns * pitch
    for left, right in feedthroughs:
        if left < 0 or right > columns * pitch or right - left < tech.WIDTH["met2"]:
            raise StrapError(f"feedthrough {left} to {right} um must lie within the {columns * pitch:g} um "
                             f"of the columns and be at least {tech.WIDTH['met2']} um wide")
    cell = layout.create_cell(name)

    # rails
    for bottom, top in ((0, RAIL), (HEIGHT - RAIL, HEIGHT)):
        draw.box(cell, "li", span_left, bottom, span_right, top)
        draw.box(cell, "met1", span_left, bottom, span_right, top)
    draw.box(cell, "met1", span_left, VDD_RAIL[0], span_right, VDD_RAIL[1])
    tap_left, tap_right = span_left + TAP_MARGIN, span_right - TAP_MARGIN
    for left, right, centres in ((span_left, span_right, (RAIL / 2, HEIGHT - RAIL / 2)),
                                 (tap_left, tap_right, (sum(NTAP) / 2,))):
        for i in range(int((right - left - 0.2 - 0.17) / 0.36) + 1):
            x = left + 0.1 + i * 0.36
            for centre in centres:
                draw.box(cell, "mcon", x, centre - 0.085, x + 0.17, centre + 0.085)

    # taps: substrate under the lower VSS rail, well under the VDD rail
    # The substrate tap's implant runs down to the edge, where it merges with the
    # implant of the cells' own taps below.
    for (bottom, top), implant in ((PTAP, "psdm"), (NTAP, "nsdm")):
        draw.box(cell, "tap", tap_left, bottom, tap_right, top)
        low = 0 if implant == "psdm" else bottom - 0.125
        draw.box(cell, implant, tap_left - 0.125, low, tap_right + 0.125, top + 0.125)
        centre = (bottom + top) / 2
        for i in range(int((tap_right - tap_left - 0.24 + 0.17) / 0.34)):
            x = tap_left + 0.12 + i * 0.34
            draw.box(cell, "licon", x, centre - 0.085, x + 0.17, centre + 0.085)
    draw.box(cell, "li", tap_left, 0, tap_right, PTAP[1] + 0.02)
    draw.box(cell, "li", tap_left, NTAP[0] - 0.02, tap_right, NTAP[1] + 0.02)
    draw.box(cell, "nwell", span_left, NWELL[0], span_right, NWELL[1])

    # bitlines through the row
    for left, right in feedthroughs:
        draw.box(cell, "met2", span_left + left, 0, span_left + right, HEIGHT)

    # straps at both sides
    rails = [("VSS", -neighbour_rail, RAIL), ("VDD", *VDD_RAIL), ("VSS", HEIGHT - RAIL, HEIGHT + neighbour_rail)]
    draw_straps(cell, span_left, span_right, 0, HEIGHT, sides)
    tie_rails(cell, rails, span_left, span_right, sides)

    if labels:
        ports.label(cell, "met1", "VSS", (span_left, 0, span_right, RAIL))
        ports.label(cell, "met1", "VDD", (span_left, VDD_RAIL[0], span_right, VDD_RAIL[1]))
    return cell, rails
