"""Rows of gates: placement in a row that may be flipped about X, and its wiring on met2 to met4."""

import klayout.db as db

from . import draw, ports, tech
from .gates import GATE_Y, RAIL, ROW_HEIGHT as H, TRACK_N, TRACK_P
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


def supply_straps(top, rails, straps, height, label=0.3):
    """Vertical met2 straps, {net: (left, right)}, with the rails of every (row, first gate x) run
    out to them on met1 and tied by one array of vias for each band of rails."""
    bands = {"VDD": db.Region(), "VSS": db.Region()}
    for row, start in rails:
        for net, (low, high) in (("VSS", (0, RAIL)), ("VDD", (H - RAIL, H))):
            a, b = sorted((row.y(low), row.y(high)))
            draw.box(top, "met1", 0, a, start, b)
            bands[net].insert(db.Box(0, tech.um(a), 1, tech.um(b)))
    for net, (left, right) in straps.items():
        draw.box(top, "met2", left, 0, right, height)
        ports.label(top, "met2", net, (left, 0, right, label))
        for band in bands[net].merged().each():
            a, b = band.bbox().bottom / 1000, band.bbox().top / 1000
            via_stack(top, "met1", "met2", (left, a, right, b))


# Routing between gates in rows: a pin reaches a met3 track of its row (or of the
# row named by its track_row) through via1, a met2 stub and via2, and a net that
# spans rows joins its tracks on a vertical met4 line.
TRACKS = (0.55, 1.18, 1.81, 2.44, 3.07)   # local y of the met3 tracks, 0.63 um apart
TRACK_HALF = 0.165
PAD_HALF = 0.165       # met3 and met4 pads of via2 and via3
MET3_SPACE = 0.3
BUS_HALF = 0.15
BUS_PITCH = 0.7
MIN_TRACK = 0.5        # centre to centre: with its pads a track then has the met3 least area
ANCHOR_CLEAR = 0.7     # past the end of met3 already drawn, where its own spacing margin stops


class RoutingError(ValueError):
    pass


class Pin:
    """A place where a net meets the wiring.

    kind: "pad" (met1 contact at GATE_Y), "spine" (met1 output from TRACK_N to TRACK_P),
    "met1" (a met1 point at local y), "met2" (a met2 line that crosses the whole row),
    "met3" (the end of a met3 wire already drawn at local y, which fixes the track)."""

    def __init__(self, row, x, kind, y=None, tracks=TRACKS, track_row=None):
        if kind not in ("pad", "spine", "met1", "met2", "met3"):
            raise RoutingError(f"unknown pin kind {kind}")
        self.row, self.x, self.kind, self.y = row, x, kind, y
        self.tracks = (y,) if kind == "met3" else tuple(tracks)
        self.track_row = row if track_row is None else track_row


class Router:
    def __init__(self, rows, buses, width):
        self.rows = rows            # [Row]
        self.buses = sorted(buses)  # candidate x of met4 lines
        self.width = width
        self.nets = {}              # net: ([Pin], edges)
        self.blocked = {}           # (row, track): [(x0, x1)]
        self.used = {}              # (row, track): [(x0, x1, net)]
        self.bus_used = []          # (x, y0, y1, net)
        self.routes = {}            # net: (bus x or None, {row: (track, x0, x1)})
        self.edge_rows = {}

    def connect(self, net, pins, edges=(), edge_row=None):
        """edges: "top" or "bottom" runs the net's met4 line to that edge, "left" or "right" its met3
        track in edge_row (the first pin's row unless given)."""
        if net in self.nets:
            raise RoutingError(f"{net}: connected twice")
        pins = list(pins)
        if not pins:
            raise RoutingError(f"{net}: no pins")
        self.nets[net] = (pins, tuple(edges))
        self.edge_rows[net] = pins[0].track_row if edge_row is None else edge_row

    def block(self, row, x0, x1, tracks=TRACKS):
        for track in tracks:
            self.blocked.setdefault((row, track), []).append((x0, x1))

    def block_shapes(self, row, region):
        """Keep the tracks of a row clear of met3 already drawn there (a flip-flop's own wiring)."""
        for polygon in region.each():
            box = polygon.bbox()
            x0, x1 = box.left / 1000, box.right / 1000
            y0, y1 = sorted((box.bottom / 1000, box.top / 1000))
            for track in TRACKS:
                ty = self.rows[row].y(track)
                if ty + PAD_HALF + MET3_SPACE > y0 and ty - PAD_HALF - MET3_SPACE < y1:
                    self.block(row, x0 - MET3_SPACE, x1 + MET3_SPACE, (track,))

    # allocation
    def _free(self, row, track, x0, x1, net, anchor):
        """Whether [x0, x1] of a net fits on a track. A wire that continues met3 already drawn at
        anchor may only run on to the right of it, clear of the shapes around its start."""
        reach = 2 * PAD_HALF + MET3_SPACE
        for a, b, other in self.used.get((row, track), []) + self.reserved.get((row, track), []):
            if other != net and x0 - reach < b and a < x1 + reach:
                return False
        if anchor is not None:
            if x0 < anchor - 1e-6:
                return False
            x0 = anchor + ANCHOR_CLEAR
        for a, b in self.blocked.get((row, track), []):
            if x0 - PAD_HALF < b and a < x1 + PAD_HALF:
                return False
        return True

    def _bus_free(self, x, y0, y1):
        return all(abs(x - bx) >= 2 * BUS_HALF + MET3_SPACE + 0.03 or y1 < by0 - 0.5 or y0 > by1 + 0.5
                   for bx, by0, by1, _ in self.bus_used)

    def _place_rows(self, net, by_row, edges, bus):
        """{row: (track, x0, x1)} for every row of the net with the given met4 line, or None."""
        placed = {}
        for row, row_pins in by_row.items():
            xs = [p.x for p in row_pins] + ([bus] if bus is not None else [])
            if row == self.edge_rows[net]:
                xs += [0.0] if "left" in edges else []
                xs += [self.width] if "right" in edges else []
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < MIN_TRACK:
                x1 = x0 + MIN_TRACK
            tracks = set(TRACKS)
            for pin in row_pins:
                tracks &= set(pin.tracks)
            anchors = [p.x for p in row_pins if p.kind == "met3"]
            anchor = min(anchors) if anchors else None
            # a spine's via at the gate contacts' height would crowd the next gate's input
            if any(p.kind == "spine" and p.track_row == p.row for p in row_pins):
                tracks.discard(1.81)
            for track in sorted(tracks, key=lambda t: (abs(t - GATE_Y), t)):
                if self._free(row, track, x0, x1, net, anchor):
                    placed[row] = (track, x0, x1)
                    break
            else:
                return None
        return placed

    def route(self):
        def difficulty(item):
            net, (pins, edges) = item
            return (min(len(p.tracks) for p in pins), -len({p.track_row for p in pins}))

        # pins held to one track keep their place from the start
        self.reserved = {}
        for net, (pins, _) in self.nets.items():
            for pin in pins:
                if len(pin.tracks) == 1:
                    self.reserved.setdefault((pin.track_row, pin.tracks[0]), []).append((pin.x, pin.x, net))

        for net, (pins, edges) in sorted(self.nets.items(), key=difficulty):
            by_row = {}
            for pin in pins:
                by_row.setdefault(pin.track_row, []).append(pin)
            by_row.setdefault(self.edge_rows[net], [])
            candidates = [None]
            if len(by_row) > 1 or {"top", "bottom"} & set(edges):
                ys = [self.rows[r].y(GATE_Y) for r in by_row]
                low = 0.0 if "bottom" in edges else min(ys) - 2
                high = max(r.base for r in self.rows) + H if "top" in edges else max(ys) + 2

                def length(bus):
                    total = 0.0
                    for row_pins in by_row.values():
                        xs = [p.x for p in row_pins] + [bus]
                        total += max(xs) - min(xs)
                    return total

                candidates = [x for x in sorted(self.buses, key=length) if self._bus_free(x, low, high)]
            for bus in candidates:
                placed = self._place_rows(net, by_row, edges, bus)
                if placed is not None:
                    break
            else:
                raise RoutingError(f"{net}: no met4 line and tracks that reach rows {sorted(by_row)}")
            if bus is not None:
                self.bus_used.append((bus, low, high, net))
            for row, (track, x0, x1) in placed.items():
                self.used.setdefault((row, track), []).append((x0, x1, net))
            self.routes[net] = (bus, placed)

    # drawing
    def draw(self):
        for net, (bus, placed) in self.routes.items():
            pins, edges = self.nets[net]
            for row, (track, x0, x1) in placed.items():
                self.rows[row].track(x0, x1, track, half=TRACK_HALF)
                if bus is not None:
                    self.rows[row].via("met3", "met4", bus, track)
            for pin in pins:
                self._draw_pin(pin, placed[pin.track_row][0])
            # neighbouring pins of one net share their via pads on met2
            for row, (track, _, _) in placed.items():
                xs = sorted(p.x for p in pins if p.track_row == row and p.kind != "met3")
                for a, b in zip(xs, xs[1:]):
                    if b - a < 0.8:
                        y = self.rows[row].y(track)
                        draw.box(self.rows[0].top, "met2", a, y - 0.185, b, y + 0.185)
            if bus is not None:
                ys = [self.rows[r].y(t) for r, (t, _, _) in placed.items()]
                low = 0.0 if "bottom" in edges else min(ys) - PAD_HALF
                high = max(r.base for r in self.rows) + H if "top" in edges else max(ys) + PAD_HALF
                draw.box(self.rows[0].top, "met4", bus - BUS_HALF, low, bus + BUS_HALF, high)

    def _draw_pin(self, pin, track):
        row, target = self.rows[pin.row], self.rows[pin.track_row]
        ty = target.y(track)
        if pin.kind == "met3":
            return
        if pin.kind == "met2":
            target.via("met2", "met3", pin.x, track)
            return
        if pin.kind == "pad":
            start = row.y(GATE_Y)
            row.via("met1", "met2", pin.x, GATE_Y)
        elif pin.kind == "met1":
            start = row.y(pin.y)
            row.via("met1", "met2", pin.x, pin.y)
        else:
            local = min(max(track if pin.track_row == pin.row else GATE_Y, TRACK_N), TRACK_P)
            start = row.y(local)
            row.spine_via(pin.x, local, "met2")
        a, b = sorted((start, ty))
        draw.box(row.top, "met2", pin.x - 0.13, a, pin.x + 0.13, b)
        target.via("met2", "met3", pin.x, track)
