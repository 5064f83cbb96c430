"""Devices of bitcell7t: sizes, placement, and the threshold flavour of each device."""

# Flavour of each device, x1 to x7 in the order M1 to M7. A 1 picks the higher-Vt model.
# The state is the choice of study/doe/choose.py (its report is study/doe/choice.md),
# and tests/test_doe_choice.py holds the two equal.
FLAVOURS = (0, 1, 1, 1, 1, 1, 0)

# name: models for x = 0 and x = 1, W in um, gate contact side, layout column
# The inverter pfets share the gate contact of their nfet.
DEVICES = {
    "M1": (("nfet_01v8_lvt", "nfet_01v8"), 0.42, "top", 3),
    "M2": (("pfet_01v8", "pfet_01v8_hvt"), 0.42, "none", 0),
    "M3": (("nfet_01v8_lvt", "nfet_01v8"), 0.84, "top", 0),
    "M4": (("pfet_01v8", "pfet_01v8_hvt"), 0.42, "none", 1),
    "M5": (("nfet_01v8_lvt", "nfet_01v8"), 0.84, "top", 1),
    "M6": (("nfet_01v8_lvt", "nfet_01v8"), 0.84, "bottom", 2),
    "M7": (("pfet_01v8", "pfet_01v8_hvt"), 0.42, "top", 2),
}
LENGTH = 0.15


def models(flavours=FLAVOURS):
    """Model of each device for a flavour state."""
    if len(flavours) != len(DEVICES) or any(x not in (0, 1) for x in flavours):
        raise ValueError(f"a flavour state is seven 0/1 values, not {flavours!r}")
    return {name: choice[x] for (name, (choice, *_)), x in zip(DEVICES.items(), flavours)}


def devices(flavours=FLAVOURS):
    """name: (model, W, gate side, column) for a flavour state."""
    chosen = models(flavours)
    return {name: (chosen[name], width, gate, column)
            for name, (_, width, gate, column) in DEVICES.items()}


def implant_pairs():
    """(pfet, nfet) names whose implants would clash if both were drawn.

    An hvtp implant must stay 0.74 um from an lvtn implant, which the 0.60 um gap
    between the device rows can't give within one column of each other.
    """
    columns = {name: (choice[0][0], column) for name, (choice, _, _, column) in DEVICES.items()}
    return [(p, n) for p, (p_kind, p_column) in columns.items() if p_kind == "p"
            for n, (n_kind, n_column) in columns.items() if n_kind == "n" and abs(p_column - n_column) <= 1]


def implant_clash(flavours=FLAVOURS):
    """True when an hvt pfet sits within one column of an lvt nfet."""
    chosen = models(flavours)
    return any(chosen[p].endswith("_hvt") and chosen[n].endswith("_lvt") for p, n in implant_pairs())
