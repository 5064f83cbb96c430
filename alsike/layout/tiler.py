"""Mirrored arrays of a cell, and where each instance's ports land."""

from dataclasses import dataclass

import klayout.db as db

from . import tech


class TilingError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    """One instance of a tiling: its row and column, lower left corner and flips, and its ports in um."""

    row: int
    column: int
    x: float
    y: float
    mirror_x: bool          # flipped about a horizontal axis, so the cell's top edge is at the bottom
    mirror_y: bool          # flipped about a vertical axis
    trans: db.Trans
    ports: dict             # port name: list of (layer name, (left, bottom, right, top))


def port_boxes(cell):
    """Port name: [(layer name, box in um)] from the pin shapes under each label of the cell's own shapes.

    Only texts may sit on a label layer, and any other shape there is refused.
    """
    layout = cell.layout()
    found = {}
    for name, purpose in tech.LABELS.items():
        pins = [shape.bbox() for shape in cell.shapes(layout.layer(*tech.PINS[name])).each() if shape.is_box()]
        for shape in cell.shapes(layout.layer(*purpose)).each():
            if not shape.is_text():
                box = shape.bbox()
                raise TilingError(f"{cell.name}: a shape other than a text on the {name} label layer, at "
                                  f"({box.left / 1000}, {box.bottom / 1000}) um, where only texts name ports")
            point = db.Point(shape.text.x, shape.text.y)
            for pin in pins:
                if pin.contains(point):
                    box = (pin.left / 1000, pin.bottom / 1000, pin.right / 1000, pin.top / 1000)
                    found.setdefault(shape.text.string, []).append((name, box))
    return found


def _cell_of(cell, row, column):
    return cell(row, column) if callable(cell) else cell


def _flips(flip, index):
    if flip is None:
        return False
    if flip in ("odd", "even"):
        return index % 2 == (1 if flip == "odd" else 0)
    return bool(flip(index))


def tile(top, cell, rows, columns, row_pitch, column_pitch, flip_rows="odd", flip_columns=None,
         origin=(0.0, 0.0), first_row=0, ports=None):
    """Place rows x columns instances of cell in top, and return them as Placed, row by row.

    cell is a db.Cell or a function (row, column) -> db.Cell, each with its
    footprint from (0, 0) to its bounding box's upper right corner. Pitches
    and origin are in um. flip_rows and flip_columns are None, "odd", "even"
    or a function of the index; a flipped row is mirrored about X and a
    flipped column about Y, each within its own footprint, so that
    neighbours share their edges. Rows are numbered from first_row, which
    also sets the parity of "odd" and "even". ports maps a cell index to its
    port boxes, read from each cell's labels when not given.
    """
    if not isinstance(rows, int) or not isinstance(columns, int) or rows < 1 or columns < 1:
        raise TilingError(f"a tiling needs at least one row and one column, got {rows} x {columns}")
    ports = dict(ports or {})
    grid = [(row, column, _cell_of(cell, row, column))
            for row in range(first_row, first_row + rows) for column in range(columns)]

    # Check every cell and read its ports before placing any, so that a
    # refused tiling leaves top as it was.
    for _, _, this in grid:
        box = this.bbox()
        if box.left < 0 or box.bottom < 0:
            raise TilingError(f"{this.name}: its footprint must start at (0, 0), "
                              f"the bounding box starts at ({box.left / 1000}, {box.bottom / 1000}) um")
        if tech.um(column_pitch) < box.right or tech.um(row_pitch) < box.top:
            raise TilingError(f"{this.name}: pitch {column_pitch} x {row_pitch} um is smaller than the cell, "
                              f"{box.right / 1000} x {box.top / 1000} um")
        if this.cell_index() not in ports:
            ports[this.cell_index()] = port_boxes(this)

    placed = []
    for row, column, this in grid:
        width, height = this.bbox().right, this.bbox().top
        mirror_x, mirror_y = _flips(flip_rows, row), _flips(flip_columns, column)
        x = origin[0] + column * column_pitch
        y = origin[1] + (row - first_row) * row_pitch
        if mirror_x and mirror_y:
            trans = db.Trans(db.Trans.R180, tech.um(x) + width, tech.um(y) + height)
        elif mirror_x:
            trans = db.Trans(db.Trans.M0, tech.um(x), tech.um(y) + height)
        elif mirror_y:
            trans = db.Trans(db.Trans.M90, tech.um(x) + width, tech.um(y))
        else:
            trans = db.Trans(tech.um(x), tech.um(y))
        top.insert(db.CellInstArray(this.cell_index(), trans))

        landed = {}
        for name, boxes in ports[this.cell_index()].items():
            for layer, (left, bottom, right, upper) in boxes:
                moved = db.Box(tech.um(left), tech.um(bottom), tech.um(right), tech.um(upper)).transformed(trans)
                landed.setdefault(name, []).append(
                    (layer, (moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000)))
        placed.append(Placed(row, column, x, y, mirror_x, mirror_y, trans, landed))
    return placed
