"""Logic gates at one row height: inverter, NAND2, NAND3, NOR2, transmission gate, pull-up, skewed and
current-starved inverters, D latch and D flip-flop."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import devices, draw, ports, tech
from .devices import Device, DeviceError
from .via_stack import via_stack

# Row template, um. The height is the bitcell's, so that a gate row matches one array row
# and rows flipped about X share their rails as the array's do.
ROW_HEIGHT = 3.485
RAIL = 0.33            # met1 and li rails; wider than the bitcell's so that rail contacts
RAIL_CONTACT = (0.10, 0.27)  # clear those of a mirrored neighbour row
PTAP = (0.22, 0.52)
NFET_BOTTOM = 0.79
PFET_TOP = ROW_HEIGHT - NFET_BOTTOM
GATE_Y = 1.745         # centre of every gate contact
NWELL_Y = 1.80         # nwell and pfet implant start; the nfet implant stops here
TRACK_N = 1.00         # met1 track over the nfet row
TRACK_P = 2.485        # met1 track over the pfet row
PITCH = 1.0            # device columns
EDGE = 0.5             # column centre to cell edge
TAP_INSET = 0.18       # tap ends inside the cell edge, so that abutted taps keep their spacing
WELL_OVERHANG = 0.05   # nwell past the cell edge, for its enclosure of the outer pfets

NMODELS = ("nfet_01v8", "nfet_01v8_lvt")
PMODELS = ("pfet_01v8", "pfet_01v8_hvt")

# pad geometry, relative to the gate's left edge
PAD = 0.33
PAD_GAP = 0.06         # poly pad to the gate


def _limits():
    """Widest nfet and pfet that leave room for the gate contacts and the well edge."""
    pad_poly = PAD / 2
    wn = min(GATE_Y - pad_poly - 0.11, NWELL_Y - tech.NWELL_SPACE_NDIFF) - NFET_BOTTOM
    # a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a)
    wp = PFET_TOP - max(GATE_Y + pad_poly + 0.11, GATE_Y + 0.085 + 0.235, NWELL_Y + tech.NWELL_ENCLOSE_PDIFF)
    return round(wn, 3), round(wp, 3)


WN_MAX, WP_MAX = _limits()


class GateError(DeviceError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    device: Device
    band: str          # "n" or "p"
    column: int
    left: str          # net on the left source/drain
    gate: str
    right: str


@dataclass(frozen=True)
class Gate:
    kind: str
    name: str
    ports: tuple                 # in subcircuit order
    transistors: tuple = ()
    parts: tuple = ()            # (instance, gate, {port: net}) of a composed gate
    columns: int = 0

    @property
    def width(self):
        if not self.transistors:
            return self.columns * PITCH
        return _width(_columns(self))

    def devices(self):
        """Every transistor, with composed gates flattened: (path, Transistor)."""
        found = [(t.name, t) for t in self.transistors]
        for instance, part, _ in self.parts:
            found += [(f"{instance}.{path}", t) for path, t in part.devices()]
        return found


def _device(model, kind, width, length):
    models = NMODELS if kind == "n" else PMODELS
    if model not in models:
        if model in tech.MODEL_LIMITS:
            raise GateError(f"{model}: not an {kind}fet, so it can't be the {kind}fet of a gate "
                            f"(the {kind}fets are {', '.join(models)})")
        Device(model, width, length, "none")  # names the model and the kit
        raise GateError(f"{model}: no such device")
    device = Device(model, width, length, "none")
    limit = WN_MAX if kind == "n" else WP_MAX
    if width > limit + 1e-9:
        raise GateError(f"{model}: W = {width} um is above {limit} um, the widest device that the "
                        f"gate row of {ROW_HEIGHT} um holds; add fingers instead")
    return device


def _flavour_tag(model):
    return {"nfet_01v8": "", "nfet_01v8_lvt": "lvt", "pfet_01v8": "svt", "pfet_01v8_hvt": ""}[model]


def _size_tag(prefix, width, length, model):
    text = f"{prefix}{tech.um(width)}"
    if abs(length - 0.15) > 1e-9:
        text += f"l{tech.um(length)}"
    return text + _flavour_tag(model)


def _name(kind, wn, wp, ln, lp, nmodel, pmodel, fingers=1):
    name = f"{kind}_{_size_tag('n', wn, ln, nmodel)}_{_size_tag('p', wp, lp, pmodel)}"
    return name + (f"_x{fingers}" if fingers > 1 else "")


def _pair(wn, wp, ln, lp, nmodel, pmodel):
    return _device(nmodel, "n", wn, ln), _device(pmodel, "p", wp, lp)


def inverter(wn=0.42, wp=0.42, fingers=1, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", ln=0.15, lp=0.15):
    """Y = not A, with `fingers` columns in parallel."""
    if fingers < 1:
        raise GateError(f"an inverter needs at least one finger, not {fingers}")
    n, p = _pair(wn, wp, ln, lp, nmodel, pmodel)
    devices_ = []
    for c in range(fingers):
        devices_.append(Transistor(f"N{c}", n, "n", c, "VSS", "A", "Y"))
        devices_.append(Transistor(f"P{c}", p, "p", c, "VDD", "A", "Y"))
    return Gate("inv", _name("inv", wn, wp, ln, lp, nmodel, pmodel, fingers), ("A", "Y", "VDD", "VSS"),
                tuple(devices_), columns=fingers)


def nand2(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", ln=0.15, lp=0.15):
    n, p = _pair(wn, wp, ln, lp, nmodel, pmodel)
    t = (Transistor("N0", n, "n", 0, "VSS", "A", "X"), Transistor("N1", n, "n", 1, "X", "B", "Y"),
         Transistor("P0", p, "p", 0, "Y", "A", "VDD"), Transistor("P1", p, "p", 1, "VDD", "B", "Y"))
    return Gate("nand2", _name("nand2", wn, wp, ln, lp, nmodel, pmodel), ("A", "B", "Y", "VDD", "VSS"), t, columns=2)


def nand3(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", ln=0.15, lp=0.15):
    n, p = _pair(wn, wp, ln, lp, nmodel, pmodel)
    t = (Transistor("N0", n, "n", 0, "VSS", "A", "X1"), Transistor("N1", n, "n", 1, "X1", "B", "X2"),
         Transistor("N2", n, "n", 2, "X2", "C", "Y"),
         Transistor("P0", p, "p", 0, "VDD", "A", "Y"), Transistor("P1", p, "p", 1, "Y", "B", "VDD"),
         Transistor("P2", p, "p", 2, "VDD", "C", "Y"))
    return Gate("nand3", _name("nand3", wn, wp, ln, lp, nmodel, pmodel), ("A", "B", "C", "Y", "VDD", "VSS"), t,
                columns=3)


def nor2(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", ln=0.15, lp=0.15):
    n, p = _pair(wn, wp, ln, lp, nmodel, pmodel)
    t = (Transistor("N0", n, "n", 0, "Y", "A", "VSS"), Transistor("N1", n, "n", 1, "VSS", "B", "Y"),
         Transistor("P0", p, "p", 0, "VDD", "A", "X"), Transistor("P1", p, "p", 1, "X", "B", "Y"))
    return Gate("nor2", _name("nor2", wn, wp, ln, lp, nmodel, pmodel), ("A", "B", "Y", "VDD", "VSS"), t, columns=2)


def tgate(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", ln=0.15, lp=0.15):
    """A to B, closed while EN is high and ENB low."""
    n, p = _pair(wn, wp, ln, lp, nmodel, pmodel)
    t = (Transistor("N0", n, "n", 0, "A", "EN", "B"), Transistor("P0", p, "p", 1, "B", "ENB", "A"))
    return Gate("tg", _name("tg", wn, wp, ln, lp, nmodel, pmodel), ("A", "B", "EN", "ENB", "VDD", "VSS"), t,
                columns=2)


def skewed(stack=4, fingers=4, wn=0.42, wp=0.63, nmodel="nfet_01v8", pmodel="pfet_01v8"):
    """Y = not A with `stack` nfets in series and `fingers` pfets in parallel, so that it trips above half supply."""
    if stack < 1 or fingers < 1:
        raise GateError(f"a skewed inverter needs at least one nfet and one pfet, not {stack} and {fingers}")
    n, p = _pair(wn, wp, 0.15, 0.15, nmodel, pmodel)
    devices_ = []
    for c in range(stack):
        left = "VSS" if c == 0 else f"X{c}"
        right = "Y" if c == stack - 1 else f"X{c + 1}"
        devices_.append(Transistor(f"N{c}", n, "n", c + fingers - stack if fingers > stack else c, left, "A", right))
    for c in range(fingers):
        devices_.append(Transistor(f"P{c}", p, "p", c + stack - fingers if stack > fingers else c, "VDD", "A", "Y"))
    name = _name("skew", wn, wp, 0.15, 0.15, nmodel, pmodel) + f"_s{stack}x{fingers}"
    return Gate("skew", name, ("A", "Y", "VDD", "VSS"), tuple(devices_), columns=max(stack, fingers))


def starved(wn=0.42, wp=0.63, weak=0.5, nmodel="nfet_01v8", pmodel="pfet_01v8"):
    """Y = not A through a foot and a head that T starves: with T high only the weak devices of length
    `weak` carry the current, with T low (TB high) the full-size ones do."""
    n, p = _pair(wn, wp, 0.15, 0.15, nmodel, pmodel)
    n_weak = _device(nmodel, "n", 0.42, weak)
    p_weak = _device(pmodel, "p", 0.42, weak)
    t = (Transistor("NW", n_weak, "n", 0, "VSS", "T", "X"), Transistor("PS", p, "p", 0, "VDD", "T", "Z"),
         Transistor("NS", n, "n", 1, "VSS", "TB", "X"), Transistor("PW", p_weak, "p", 1, "VDD", "TB", "Z"),
         Transistor("NA", n, "n", 2, "X", "A", "Y"), Transistor("PA", p, "p", 2, "Z", "A", "Y"))
    name = _name("starved", wn, wp, 0.15, 0.15, nmodel, pmodel) + f"_w{tech.um(weak)}"
    return Gate("starved", name, ("A", "T", "TB", "Y", "VDD", "VSS"), t, columns=3)


def pullup(wp=0.42, fingers=1, pmodel="pfet_01v8_hvt", lp=0.15):
    """A pfet from VDD to Y, gate A, with `fingers` columns in parallel and no nfet."""
    if fingers < 1:
        raise GateError(f"a pull-up needs at least one finger, not {fingers}")
    p = _device(pmodel, "p", wp, lp)
    devices_ = tuple(Transistor(f"P{c}", p, "p", c, "VDD", "A", "Y") for c in range(fingers))
    name = f"pullup_{_size_tag('p', wp, lp, pmodel)}" + (f"_x{fingers}" if fingers > 1 else "")
    return Gate("pullup", name, ("A", "Y", "VDD", "VSS"), devices_, columns=fingers)


# flip-flop: (instance, part, column, {port: net}); the clock is buffered inside
DFF_PARTS = (
    ("TM", "tg", 0, {"A": "D", "B": "M", "EN": "CKB", "ENB": "CKP"}),
    ("IC", "inv", 2, {"A": "CK", "Y": "CKB"}),
    ("IP", "inv", 3, {"A": "CKB", "Y": "CKP"}),
    ("IM", "inv", 4, {"A": "M", "Y": "MB"}),
    ("IK", "inv", 5, {"A": "MB", "Y": "X1"}),
    ("TK", "tg", 6, {"A": "X1", "B": "M", "EN": "CKP", "ENB": "CKB"}),
    ("TS", "tg", 8, {"A": "MB", "B": "S", "EN": "CKP", "ENB": "CKB"}),
    ("IS", "inv", 10, {"A": "S", "Y": "Q"}),
    ("IL", "inv", 11, {"A": "Q", "Y": "X2"}),
    ("TL", "tg", 12, {"A": "X2", "B": "S", "EN": "CKB", "ENB": "CKP"}),
    ("IQ", "inv", 14, {"A": "Q", "Y": "QB"}),
)
DFF_COLUMNS = 15


def dff(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt", hold=0):
    """Master-slave D flip-flop of transmission gates, taking D at the rising edge of CK.

    hold inverters, an even count, delay D in front of the master, so that an input that changes
    right after the edge reaches the master only once it has closed."""
    if hold < 0 or hold % 2:
        raise GateError(f"a flip-flop's hold delay is an even count of inverters, not {hold}")
    inv = inverter(wn, wp, 1, nmodel, pmodel)
    tg = tgate(wn, wp, nmodel, pmodel)
    parts = []
    chain = ["D", *(f"DH{k}" for k in range(1, hold + 1))]
    for k in range(hold):
        parts.append((f"H{k}", inv, {"A": chain[k], "Y": chain[k + 1], "VDD": "VDD", "VSS": "VSS"}))
    for instance, kind, _, nets in DFF_PARTS:
        part = inv if kind == "inv" else tg
        nets = {port: chain[-1] if net == "D" else net for port, net in nets.items()}
        parts.append((instance, part, {**nets, "VDD": "VDD", "VSS": "VSS"}))
    name = _name("dff", wn, wp, 0.15, 0.15, nmodel, pmodel) + (f"_h{hold}" if hold else "")
    return Gate("dff", name, ("D", "CK", "Q", "QB", "VDD", "VSS"), parts=tuple(parts), columns=DFF_COLUMNS + hold)


def dff_hold(gate):
    """Inverters of a flip-flop's hold delay."""
    return gate.columns - DFF_COLUMNS


# latch: the flip-flop's master, whose inverted node is QB, with an output inverter
LATCH_PARTS = tuple((instance, kind, column, {port: "QB" if net == "MB" else net for port, net in nets.items()})
                    for instance, kind, column, nets in DFF_PARTS[:6]) + (("IQ", "inv", 8, {"A": "QB", "Y": "Q"}),)
LATCH_COLUMNS = 9


def latch(wn=0.42, wp=0.42, nmodel="nfet_01v8", pmodel="pfet_01v8_hvt"):
    """D latch of transmission gates, transparent while CK is low and holding while it is high."""
    inv = inverter(wn, wp, 1, nmodel, pmodel)
    tg = tgate(wn, wp, nmodel, pmodel)
    parts = tuple((instance, inv if kind == "inv" else tg, {**nets, "VDD": "VDD", "VSS": "VSS"})
                  for instance, kind, _, nets in LATCH_PARTS)
    return Gate("latch", _name("latch", wn, wp, 0.15, 0.15, nmodel, pmodel), ("D", "CK", "Q", "QB", "VDD", "VSS"),
                parts=parts, columns=LATCH_COLUMNS)


def filler(columns=1):
    """Rails, taps and wells alone, to close a gap in a row of gates."""
    if columns < 1:
        raise GateError(f"a filler is at least one column wide, not {columns}")
    return Gate("fill", f"fill_x{columns}", ("VDD", "VSS"), columns=columns)


def gap(width):
    """Rails, wells and implants without taps, for a row whose gates sit off the 1 um grid."""
    width = round(width, 3)
    if not 0 < width < PITCH:
        raise GateError(f"a gap is narrower than {PITCH} um, not {width} um; use fillers instead")
    return Gate("fill", f"gap_w{round(width * 1000)}", ("VDD", "VSS"), columns=width)


KINDS = {"inv": inverter, "nand2": nand2, "nand3": nand3, "nor2": nor2, "tg": tgate, "pullup": pullup, "dff": dff,
         "latch": latch, "skew": skewed, "starved": starved,
         "fill": filler}


# layout

def _um(box):
    return tuple(v / 1000 for v in (box.left, box.bottom, box.right, box.top))


@dataclass
class _Column:
    x: float
    length: float
    n: devices.Terminals = None
    p: devices.Terminals = None
    lengths: dict = field(default_factory=lambda: {"n": 0.15, "p": 0.15})

    def stripe(self, band, side):
        t = self.n if band == "n" else self.p
        return _um(t.left if side == "left" else t.right)

    def pad_x(self):
        """Centre of the gate contact, left of the gate."""
        return self.x - self.length / 2 - PAD_GAP - PAD / 2

    def strap_x(self, band="n"):
        return self.x + self.lengths[band] / 2 + 0.145


@dataclass
class Drawn:
    cell: db.Cell
    width: float
    ports: dict = field(default_factory=dict)   # port: (layer, box in um)


def _margin(length):
    """Column centre to cell edge for a gate length: diffusion, gate contact and stripe clear the neighbour's."""
    return max(EDGE, (length + 0.58) / 2 + 0.135, length / 2 + PAD_GAP + PAD + 0.035)


def _columns(gate):
    if not gate.transistors:
        return []
    lengths = [0.15] * gate.columns
    for t in gate.transistors:
        lengths[t.column] = max(lengths[t.column], t.device.l)
    columns, x = [], 0.0
    for c, length in enumerate(lengths):
        x += _margin(length) if c == 0 else max(PITCH, _margin(lengths[c - 1]) + _margin(length))
        columns.append(_Column(round(x, 3), length))
    return columns


def _width(columns):
    """Right edge of the last column, rounded up to whole columns."""
    # long devices widen the columns; the slack goes to the right so that the row stays on its grid
    edge = columns[-1].x + _margin(columns[-1].length)
    return round(math.ceil(round(edge / PITCH, 6)) * PITCH, 3)


class _Builder:
    def __init__(self, layout, gate, labels=True):
        self.layout, self.gate, self.labels = layout, gate, labels
        self.cell = layout.create_cell(gate.name)
        self.width = gate.width
        self.ports = {}
        self.columns = _columns(gate)
        if self.columns:
            self.width = _width(self.columns)

    def box(self, layer, left, bottom, right, top):
        draw.box(self.cell, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def mcon(self, x, y, wide_x=True):
        """Contact from li to met1 at (x, y), with a met1 pad of the layer's least area."""
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        pad = (x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("met1", *pad)
        return pad

    def port(self, name, layer, box):
        self.ports[name] = (layer, box)

    # devices, rails, taps, wells
    def place(self):
        for t in self.gate.transistors:
            column = self.columns[t.column]
            column.lengths[t.band] = t.device.l
            sub = devices.place(self.layout, t.device, without=("nwell",) if t.band == "p" else ())
            terms = devices.terminals(self.layout, sub)
            y = tech.um(NFET_BOTTOM) - terms.diff.bottom if t.band == "n" else tech.um(PFET_TOP) - terms.diff.top
            shift = db.Trans(tech.um(column.x) - terms.diff.center().x, y)
            self.cell.insert(db.CellInstArray(sub.cell_index(), shift))
            placed = devices.Terminals(terms.diff.transformed(shift), terms.left.transformed(shift),
                                       terms.right.transformed(shift), [])
            if t.band == "n":
                column.n = placed
            else:
                column.p = placed
        self._check_implants()

    def _check_implants(self):
        lvt = any(t.device.model.endswith("_lvt") for t in self.gate.transistors)
        hvt = any(t.device.model.endswith("_hvt") for t in self.gate.transistors)
        if lvt and hvt:
            top_n = max(NFET_BOTTOM + t.device.w for t in self.gate.transistors if t.band == "n") + 0.18
            bottom_p = min(PFET_TOP - t.device.w for t in self.gate.transistors if t.band == "p") - 0.18
            if bottom_p - top_n < 0.74 - 1e-9:
                raise GateError(f"{self.gate.name}: lvtn and hvtp would be {bottom_p - top_n:.3f} um apart, "
                                f"below their 0.74 um spacing; narrow the devices or pick other flavours")

    def frame(self):
        w, h = self.width, ROW_HEIGHT
        for bottom, top in ((0, RAIL), (h - RAIL, h)):
            self.box("met1", 0, bottom, w, top)
        self.box("li", 0, 0, w, PTAP[1])
        self.box("li", 0, h - PTAP[1], w, h)
        x = 0.095
        while x + 0.17 <= w - 0.095 + 1e-9:
            for y0, y1 in (RAIL_CONTACT, (h - RAIL_CONTACT[1], h - RAIL_CONTACT[0])):
                self.box("mcon", x, y0, x + 0.17, y1)
            x += 0.36
        # a gap narrower than a tap contact and its enclosures leaves the taps to its neighbours
        taps = w - 2 * TAP_INSET >= 0.41 - 1e-9
        for (y0, y1), implant, other in ((PTAP, "psdm", (0, PTAP[1] + 0.125)),
                                         ((h - PTAP[1], h - PTAP[0]), "nsdm", (h - PTAP[1] - 0.125, h))):
            self.box(implant, 0, other[0], w, other[1])
            if not taps:
                continue
            self.box("tap", TAP_INSET, y0, w - TAP_INSET, y1)
            yc = (y0 + y1) / 2
            x = TAP_INSET + 0.12
            while x + 0.17 <= w - TAP_INSET - 0.12 + 1e-9:
                self.box("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
                x += 0.34
        self.box("nsdm", 0, NFET_BOTTOM - tech.IMPLANT_ENCLOSE_DIFF, w, NWELL_Y)
        self.box("psdm", 0, NWELL_Y, w, PFET_TOP + tech.IMPLANT_ENCLOSE_DIFF)
        self.box("nwell", -WELL_OVERHANG, NWELL_Y, w + WELL_OVERHANG, h)
        for layer in ("lvtn", "hvtp"):
            draw.close_gaps(self.cell, layer)
        self.port("VSS", "met1", (0, 0, w, RAIL))
        self.port("VDD", "met1", (0, h - RAIL, w, h))

    # wiring
    def to_rail(self, band, box):
        left, bottom, right, top = box
        if band == "n":
            self.box("li", left, PTAP[1] - 0.01, right, bottom + 0.01)
        else:
            self.box("li", left, top - 0.01, right, ROW_HEIGHT - PTAP[1] + 0.01)

    def bridge(self, band, c):
        """li across from column c's right stripe to column c+1's left stripe."""
        a, b = self.columns[c].stripe(band, "right"), self.columns[c + 1].stripe(band, "left")
        box = (a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
        self.box("li", *box)
        return box

    def strap(self, c):
        """li from column c's right nfet stripe to its right pfet stripe, through the gate row."""
        n, p = self.columns[c].stripe("n", "right"), self.columns[c].stripe("p", "right")
        box = (min(n[0], p[0]), n[3] - 0.01, max(n[2], p[2]), p[1] + 0.01)
        self.box("li", *box)
        return box

    def gate_pad(self, c, net, bands=("n", "p")):
        """Poly from the devices of column c to a contact left of the gate; returns the met1 pad."""
        column = self.columns[c]
        half = column.length / 2
        if column.n is not None and "n" in bands:
            self.box("poly", column.x - column.lengths["n"] / 2, column.n.diff.top / 1000,
                     column.x + column.lengths["n"] / 2, GATE_Y)
        if column.p is not None and "p" in bands:
            self.box("poly", column.x - column.lengths["p"] / 2, GATE_Y,
                     column.x + column.lengths["p"] / 2, column.p.diff.bottom / 1000)
        xc = column.pad_x()
        self.box("poly", xc - PAD / 2, GATE_Y - PAD / 2, column.x + half, GATE_Y + PAD / 2)
        self.box("licon", xc - 0.085, GATE_Y - 0.085, xc + 0.085, GATE_Y + 0.085)
        self.box("npc", xc - 0.185, GATE_Y - 0.185, xc + 0.185, GATE_Y + 0.185)
        self.box("li", xc - PAD / 2, GATE_Y - 0.085, xc + PAD / 2, GATE_Y + 0.085)
        pad = self.mcon(xc, GATE_Y)
        if net in self.ports:
            raise GateError(f"{self.gate.name}: two contacts for {net}")
        self.port(net, "met1", pad)
        return pad

    def spine(self, c, low=TRACK_N, high=TRACK_P):
        """met1 along column c's right stripes, from the nfet track to the pfet track."""
        xn, xp = self.columns[c].strap_x("n"), self.columns[c].strap_x("p")
        box = (min(xn, xp) - 0.145, low - 0.145, max(xn, xp) + 0.145, high + 0.145)
        self.box("met1", *box)
        return box

    def finish(self):
        if self.labels:
            for name, (layer, box) in self.ports.items():
                ports.label(self.cell, layer, name, box)
            ports.check_labelled(self.cell, self.gate.ports)
        missing = [p for p in self.gate.ports if p not in self.ports]
        if missing:
            raise GateError(f"{self.gate.name}: no shape for {', '.join(missing)}")
        return Drawn(self.cell, self.width, self.ports)


def _draw_fingers(b, bands=("n", "p")):
    """Parallel columns from the rails to Y, one gate line each: the inverter, or the pull-up with its pfets alone."""
    tracks = {"n": TRACK_N, "p": TRACK_P}
    for c in range(len(b.columns)):
        for band in bands:
            b.to_rail(band, b.columns[c].stripe(band, "left"))
            b.mcon(b.columns[c].strap_x(band), tracks[band])
        if len(bands) == 2:
            b.strap(c)
    last = len(b.columns) - 1
    pads = [b.gate_pad(c, "A" if c == 0 else f"A{c}", bands=bands) for c in range(len(b.columns))]
    for c in range(1, len(b.columns)):
        del b.ports[f"A{c}"]
    if last:
        joined, track = bands[0], tracks[bands[0]]
        b.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
        b.box("met1", b.columns[0].strap_x(joined) - 0.145, track - 0.115, b.columns[last].strap_x(joined) + 0.145,
              track + 0.115)
    b.port("Y", "met1", b.spine(last))


def _draw_nand2(b):
    b.to_rail("n", b.columns[0].stripe("n", "left"))
    b.bridge("n", 0)
    b.to_rail("p", b.bridge("p", 0))
    b.strap(1)
    left = b.columns[0].stripe("p", "left")
    x0 = (left[0] + left[2]) / 2
    b.mcon(x0, TRACK_P)
    x1 = b.columns[1].strap_x("p")
    b.mcon(x1, TRACK_P)
    b.mcon(b.columns[1].strap_x("n"), TRACK_N)
    b.box("met1", x0 - 0.145, TRACK_P - 0.115, x1 + 0.145, TRACK_P + 0.115)
    b.gate_pad(0, "A")
    b.gate_pad(1, "B")
    b.port("Y", "met1", b.spine(1))


def _draw_nand3(b):
    b.to_rail("n", b.columns[0].stripe("n", "left"))
    b.bridge("n", 0)
    b.bridge("n", 1)
    b.to_rail("p", b.columns[0].stripe("p", "left"))
    out = b.bridge("p", 0)
    b.to_rail("p", b.bridge("p", 1))
    b.strap(2)
    x0 = (out[0] + out[2]) / 2
    b.mcon(x0, TRACK_P)
    x2 = b.columns[2].strap_x("p")
    b.mcon(x2, TRACK_P)
    b.mcon(b.columns[2].strap_x("n"), TRACK_N)
    b.box("met1", x0 - 0.145, TRACK_P - 0.115, x2 + 0.145, TRACK_P + 0.115)
    for c, net in enumerate("ABC"):
        b.gate_pad(c, net)
    b.port("Y", "met1", b.spine(2))


def _draw_nor2(b):
    b.to_rail("n", b.bridge("n", 0))
    b.to_rail("p", b.columns[0].stripe("p", "left"))
    b.bridge("p", 0)
    b.strap(1)
    left = b.columns[0].stripe("n", "left")
    x0 = (left[0] + left[2]) / 2
    b.mcon(x0, TRACK_N)
    x1 = b.columns[1].strap_x("n")
    b.mcon(x1, TRACK_N)
    b.mcon(b.columns[1].strap_x("p"), TRACK_P)
    b.box("met1", x0 - 0.145, TRACK_N - 0.115, x1 + 0.145, TRACK_N + 0.115)
    b.gate_pad(0, "A")
    b.gate_pad(1, "B")
    b.port("Y", "met1", b.spine(1))


def _draw_tg(b):
    n, p = b.columns[0], b.columns[1]
    # B: the nfet's right stripe up into the empty pfet place of column 0, then across
    right = n.stripe("n", "right")
    p_left = p.stripe("p", "left")
    b.box("li", right[0], right[3] - 0.01, right[2], p_left[3])
    b.box("li", right[0], p_left[1], p_left[2], p_left[3])
    b.port("B", "met1", b.mcon(n.strap_x("n"), GATE_Y))
    # A: the nfet's left stripe to the pfet's right stripe on met1
    left = n.stripe("n", "left")
    xa = (left[0] + left[2]) / 2
    b.mcon(xa, TRACK_N)
    x1 = p.strap_x("p")
    b.mcon(x1, TRACK_P)
    b.box("met1", xa - 0.145, TRACK_N - 0.115, x1 + 0.145, TRACK_N + 0.115)
    b.port("A", "met1", b.spine(1))
    b.gate_pad(0, "EN", bands=("n",))
    b.gate_pad(1, "ENB", bands=("p",))


def _draw_skewed(b):
    """nfets in series on li bridges from VSS to Y, pfets in parallel from VDD to Y, every gate A."""
    n_columns = sorted(t.column for t in b.gate.transistors if t.band == "n")
    p_columns = sorted(t.column for t in b.gate.transistors if t.band == "p")
    last = len(b.columns) - 1

    # nfet stack
    b.to_rail("n", b.columns[n_columns[0]].stripe("n", "left"))
    for c in n_columns[:-1]:
        b.bridge("n", c)

    # pfets joined to Y on the pfet track
    for c in p_columns:
        b.to_rail("p", b.columns[c].stripe("p", "left"))
        b.mcon(b.columns[c].strap_x("p"), TRACK_P)
    b.box("met1", b.columns[p_columns[0]].strap_x("p") - 0.145, TRACK_P - 0.115,
          b.columns[last].strap_x("p") + 0.145, TRACK_P + 0.115)
    b.strap(last)
    b.mcon(b.columns[last].strap_x("n"), TRACK_N)

    # one A, the gate pads joined on met1
    pads = [b.gate_pad(c, "A" if c == 0 else f"A{c}") for c in range(len(b.columns))]
    for c in range(1, len(b.columns)):
        del b.ports[f"A{c}"]
    b.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
    b.port("Y", "met1", b.spine(last))


def _draw_starved(b):
    """Foot and head in columns 0 and 1, the A pair in column 2: X on the nfet track, Z on the pfet track."""
    tracks = {"n": TRACK_N, "p": TRACK_P}
    for band in ("n", "p"):
        for c in (0, 1):
            b.to_rail(band, b.columns[c].stripe(band, "left"))
            b.mcon(b.columns[c].strap_x(band), tracks[band])
        b.box("met1", b.columns[0].strap_x(band) - 0.145, tracks[band] - 0.115,
              b.columns[1].strap_x(band) + 0.145, tracks[band] + 0.115)
        b.bridge(band, 1)
        b.mcon(b.columns[2].strap_x(band), tracks[band])
    b.strap(2)
    for c, net in enumerate(("T", "TB", "A")):
        b.gate_pad(c, net)
    b.port("Y", "met1", b.spine(2))


_DRAW = {"fill": lambda b: None, "inv": _draw_fingers, "nand2": _draw_nand2, "nand3": _draw_nand3,
         "nor2": _draw_nor2, "tg": _draw_tg, "pullup": lambda b: _draw_fingers(b, bands=("p",)),
         "skew": _draw_skewed, "starved": _draw_starved}


def draw_gate(layout, gate, labels=True):
    """Draw gate into layout, or return the cell already drawn. Returns Drawn."""
    existing = layout.cell(gate.name)
    if existing is not None:
        return _drawn_cache[(id(layout), gate.name)]
    if gate.kind in ("dff", "latch"):
        drawn = _draw_dff(layout, gate, labels)
    else:
        b = _Builder(layout, gate, labels)
        b.place()
        b.frame()
        _DRAW[gate.kind](b)
        drawn = b.finish()
    _drawn_cache[(id(layout), gate.name)] = drawn
    return drawn


_drawn_cache = {}


# flip-flop wiring: met2 stubs from each port to a met3 track
DFF_TRACKS = {"CKB": 2.95, "CKP": 2.25, "M": 1.25, "S": 1.25, "MB": 0.55, "Q": 0.55}


def _draw_dff(layout, gate, labels):
    """A flip-flop or a latch: its parts in a row, wired on met1 and on met3 tracks."""
    cell = layout.create_cell(gate.name)
    latched = gate.kind == "latch"
    hold = 0 if latched else dff_hold(gate)
    table = LATCH_PARTS if latched else DFF_PARTS
    columns = list(range(hold)) + [column + hold for _, _, column, _ in table]
    placed = {}
    for (instance, part, nets), column in zip(gate.parts, columns):
        drawn = draw_gate(layout, part, labels=True)
        x = column * PITCH
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(tech.um(x), 0)))
        for port, (layer, box) in drawn.ports.items():
            if port in ("VDD", "VSS"):
                continue
            placed.setdefault(nets[port], []).append((instance, port, (box[0] + x, box[1], box[2] + x, box[3])))

    def centre(box):
        return (box[0] + box[2]) / 2

    def at_gate_row(box):
        return (centre(box), GATE_Y)

    # neighbours joined on met1 in the gate row
    joined = {"CKB": ("IC", "IP"), "QB": ("IM", "IK")} if latched else \
        {"CKB": ("IC", "IP"), "MB": ("IM", "IK"), "Q": ("IS", "IL")}
    for net, (first, second) in joined.items():
        a = next(b for i, p, b in placed[net] if i == first and p == "Y")
        z = next(b for i, p, b in placed[net] if i == second and p == "A")
        draw.box(cell, "met1", centre(a) - 0.115, GATE_Y - 0.115, z[2], GATE_Y + 0.115)

    # inverter outputs to the keeper gates on the nfet track
    for net, (inv, tg) in ({"X1": ("IK", "TK")} if latched else {"X1": ("IK", "TK"), "X2": ("IL", "TL")}).items():
        a = next(b for i, p, b in placed[net] if i == inv)
        z = next(b for i, p, b in placed[net] if i == tg)
        draw.box(cell, "met1", centre(a) - 0.115, TRACK_N - 0.115, centre(z), TRACK_N + 0.115)

    tracks = {"CKB": 2.95, "CKP": 2.25, "M": 1.25, "QB": 0.55} if latched else DFF_TRACKS
    for net, y in tracks.items():
        points = []
        for instance, port, box in placed[net]:
            if net in joined and (instance, port) == (joined[net][0], "Y"):
                continue
            points.append(at_gate_row(box)[0])
        for x in points:
            via_stack(cell, "met1", "met2", (x - 0.075, GATE_Y - 0.075, x + 0.075, GATE_Y + 0.075), min_area=False)
            via_stack(cell, "met2", "met3", (x - 0.1, y - 0.1, x + 0.1, y + 0.1), min_area=False)
            low, high = sorted((GATE_Y, y))
            draw.box(cell, "met2", x - 0.13, low, x + 0.13, high)
        draw.box(cell, "met3", min(points) - 0.165, y - 0.15, max(points) + 0.165, y + 0.15)

    # hold delay: each inverter into the next in the gate row, the last into the master on the nfet track
    for k in range(1, hold):
        a = next(b for i, p, b in placed[f"DH{k}"] if p == "Y")
        z = next(b for i, p, b in placed[f"DH{k}"] if p == "A")
        draw.box(cell, "met1", centre(a) - 0.115, GATE_Y - 0.115, z[2], GATE_Y + 0.115)
    if hold:
        a = next(b for i, p, b in placed[f"DH{hold}"] if p == "Y")
        z = next(b for i, p, b in placed[f"DH{hold}"] if i == "TM")
        draw.box(cell, "met1", centre(a) - 0.115, TRACK_N - 0.115, centre(z), TRACK_N + 0.115)

    found = {}
    d = next(b for i, p, b in placed["D"])
    # D reaches the cell's left edge on met1 along the nfet track
    found["D"] = ("met1", (0.05, TRACK_N - 0.115, d[2], TRACK_N + 0.115))
    draw.box(cell, "met1", *found["D"][1])
    if hold:
        draw.box(cell, "met1", d[0], TRACK_N, d[2], GATE_Y)
    found["CK"] = ("met1", placed["CK"][0][2])
    if latched:
        # QB is the output inverter's input, at the right end of the row beside Q
        found["Q"] = ("met1", placed["Q"][0][2])
        found["QB"] = ("met1", next(b for i, p, b in placed["QB"] if i == "IQ"))
    else:
        found["Q"] = ("met1", next(b for i, p, b in placed["Q"] if i == "IS"))
        found["QB"] = ("met1", placed["QB"][0][2])
    found["VSS"] = ("met1", (0, 0, gate.width, RAIL))
    found["VDD"] = ("met1", (0, ROW_HEIGHT - RAIL, gate.width, ROW_HEIGHT))
    if labels:
        for name, (layer, box) in found.items():
            ports.label(cell, layer, name, box)
        ports.check_labelled(cell, gate.ports)
    return Drawn(cell, gate.width, found)


def build(gate, path):
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = draw_gate(layout, gate)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, drawn.cell, path)
    return drawn
