"""MOS devices drawn by Magic's sky130 generators, cached as GDS under build/devices."""

import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor: model, width and length in um, and where its gate contact sits."""

    model: str
    w: float
    l: float = 0.15
    gate: str = "top"  # "top", "bottom", "both" or "none"

    def __post_init__(self):
        if self.model not in tech.MODEL_LIMITS:
            raise DeviceError(f"{self.model}: no such 1.8 V device in {tech.KIT} "
                              f"(known: {', '.join(sorted(tech.MODEL_LIMITS))})")
        w_min, l_min = tech.MODEL_LIMITS[self.model]
        if self.w < w_min - 1e-9:
            raise DeviceError(f"{self.model}: W = {self.w} um is below {w_min} um, "
                              f"the narrowest device its model covers")
        if self.l < l_min - 1e-9:
            raise DeviceError(f"{self.model}: L = {self.l} um is below {l_min} um, "
                              f"the shortest device its model covers")
        if self.gate not in ("top", "bottom", "both", "none"):
            raise DeviceError(f"{self.model}: gate contact '{self.gate}' is not top, bottom, both or none")

    @property
    def name(self):
        return f"{self.model}_w{tech.um(self.w)}_l{tech.um(self.l)}_{self.gate}"

    @property
    def kind(self):
        return self.model[0]  # "n" or "p"

    def magic_parameters(self):
        top = 1 if self.gate in ("top", "both") else 0
        bottom = 1 if self.gate in ("bottom", "both") else 0
        # li only on the contacts, so that metal 1 stays free for routing
        return (f"w {self.w} l {self.l} m 1 nf 1 guard 0 topc {top} botc {bottom} "
                f"viasrc 0 viadrn 0 viagate 0 full_metal 0")


def cache_folder():
    return Path(os.environ.get("ALSIKE_BUILD", "build")) / "devices"


def _magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so Magic's sky130 generators can't be found")
    rc = Path(root) / tech.KIT / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
    if not rc.is_file():
        raise DeviceError(f"Magic rc file {rc} is missing")
    return rc


def generate(devices):
    """Draw every device not yet cached, in one Magic batch run. Returns {name: gds path}."""
    folder = cache_folder()
    folder.mkdir(parents=True, exist_ok=True)
    paths = {d.name: folder / f"{d.name}.gds" for d in devices}
    missing = {d.name: d for d in devices if not paths[d.name].is_file()}
    if not missing:
        return paths

    lines = []
    for name, device in sorted(missing.items()):
        procedure = f"sky130::sky130_fd_pr__{device.model}"
        lines += [
            f"load {name}",
            f"set p [dict merge [{procedure}_defaults] {{{device.magic_parameters()}}}]",
            "box 0 0 0 0",
            f"{procedure}_draw $p",
            f"save {name}",
            f"gds write {(folder / name).resolve()}.gds",
        ]
    lines.append("quit -noprompt")

    with tempfile.TemporaryDirectory(dir=folder) as work:
        script = (Path(work) / "generate.tcl").resolve()
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(script)],
            cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    absent = [n for n in missing if not paths[n].is_file()]
    if run.returncode != 0 or absent:
        raise DeviceError(f"Magic did not write {', '.join(absent) or 'its devices'} "
                          f"(exit {run.returncode}):\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return paths


def place(layout, device, without=()):
    """The device's cell inside layout, read from the cache on first use.

    Layers named in `without` are left out, for a cell that draws them itself
    (one well over a row of pfets, say).
    """
    name = device.name + "".join(f"_no{layer}" for layer in without)
    cell = layout.cell(name)
    if cell is not None:
        return cell
    path = generate([device])[device.name]
    source = db.Layout()
    source.read(str(path))
    top = source.cell(device.name) or source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    for layer in without:
        cell.shapes(tech.layer(layout, layer)).clear()
    return cell


@dataclass
class Terminals:
    """Boxes of a placed device, in the device cell's own coordinates (dbu)."""

    diff: db.Box
    left: db.Box    # li stripe over the left source/drain
    right: db.Box   # li stripe over the right source/drain
    gates: list     # li pads over the gate contacts, bottom first


def terminals(layout, cell):
    li = tech.layer(layout, "li")
    diff = tech.layer(layout, "diff")
    diff_box = cell.bbox_per_layer(diff)
    if diff_box.empty():
        raise DeviceError(f"{cell.name}: no diffusion drawn")
    stripes, pads = [], []
    for shape in cell.shapes(li).each():
        box = shape.bbox()
        overlaps_channel = box.bottom < diff_box.top and box.top > diff_box.bottom
        (stripes if overlaps_channel else pads).append(box)
    if len(stripes) != 2:
        raise DeviceError(f"{cell.name}: expected two source/drain stripes, found {len(stripes)}")
    stripes.sort(key=lambda b: b.left)
    pads.sort(key=lambda b: b.bottom)
    return Terminals(diff_box, stripes[0], stripes[1], pads)
