"""SKY130 layer numbers and the design rules that the primitives draw to."""

from dataclasses import dataclass

KIT = "sky130A"

# drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}

# label and pin purposes of the routing layers
LABELS = {name: (LAYERS[name][0], 5) for name in ("li", "met1", "met2", "met3", "met4")}
PINS = {name: (number, 16) for name, (number, _) in LABELS.items()}

# minimum width and spacing of each layer, um
WIDTH = {
    "diff": 0.15, "tap": 0.15, "poly": 0.15, "li": 0.17, "met1": 0.14,
    "met2": 0.14, "met3": 0.30, "met4": 0.30, "nwell": 0.84,
    "nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "hvtp": 0.38,
}
SPACE = {
    "diff": 0.27, "tap": 0.27, "poly": 0.21, "li": 0.17, "met1": 0.14,
    "met2": 0.14, "met3": 0.30, "met4": 0.30, "nwell": 1.27,
    "nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "hvtp": 0.38,
    "licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.20, "via3": 0.20,
}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24}

NWELL_ENCLOSE_PDIFF = 0.18
NWELL_SPACE_NDIFF = 0.34
IMPLANT_ENCLOSE_DIFF = 0.125
TAP_SPACE_DIFF = 0.27


@dataclass(frozen=True)
class Cut:
    """A contact or via: its size, spacing, and the enclosures of the layers below and above."""

    layer: str
    below: str
    above: str
    size: float
    space: float
    enclose_below: tuple  # (all sides, the two sides of one direction)
    enclose_above: tuple


CUTS = [
    Cut("licon", "diff", "li", 0.17, 0.17, (0.04, 0.06), (0.0, 0.08)),
    Cut("mcon", "li", "met1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    Cut("via", "met1", "met2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    Cut("via2", "met2", "met3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    Cut("via3", "met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
]
ROUTING = ["li", "met1", "met2", "met3", "met4"]

# narrowest and shortest device that each model card covers, um (read off the model bins)
MODEL_LIMITS = {
    "nfet_01v8": (0.36, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "pfet_01v8_hvt": (0.36, 0.15),
}


def layer(layout, name):
    """Index of a drawing layer in a klayout.db layout."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


GRID = 5  # manufacturing grid, dbu


def um(value):
    """Micrometres to database units (1 nm), snapped to the 5 nm grid."""
    return int(round(value * 1000 / GRID)) * GRID
