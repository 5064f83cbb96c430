"""Devices of bitcell7t: sizes, placement, and the threshold flavour of each device."""

# Flavour of each device, x1 to x7 in the order M1 to M7. A 1 picks the higher-Vt model.
FLAVOURS = (0, 0, 0, 0, 0, 0, 0)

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
