"""xschem schematics and symbols typed out from a list of instances, with every pin named by a label."""

import os
import re
from pathlib import Path

PIN = re.compile(r"^B 5 ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) \{name=(\S+?)[ }]", re.M)
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
DIRECTIONS = {"in": "ipin", "out": "opin", "inout": "iopin"}


class SchematicError(ValueError):
    pass


def library_paths():
    """Folders that xschem searches for symbols: the kit's and our cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set, so the kit's xschem symbols can't be found")
    return [Path(root) / "sky130A" / "libs.tech" / "xschem", Path(__file__).resolve().parents[1] / "cells"]


def symbol_pins(reference, paths=None):
    """name: (x, y) of each pin of a symbol such as sky130_fd_pr/nfet_01v8.sym, in its own order."""
    for folder in paths or library_paths():
        path = Path(folder) / reference
        if path.is_file():
            pins = {}
            for match in PIN.finditer(path.read_text()):
                x0, y0, x1, y1 = (float(v) for v in match.groups()[:4])
                pins[match.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
            if not pins:
                raise SchematicError(f"{path}: no pins")
            return pins
    raise SchematicError(f"symbol {reference} is not in {', '.join(str(p) for p in paths or library_paths())}")


def _number(value):
    return f"{value:g}"


def schematic(ports, instances, note, paths=None):
    """Text of a .sch file.

    ports: [(name, direction)] in subcircuit order. instances: [(symbol, properties, {pin: net})],
    where properties is the text between the braces and starts with name=. Every pin of
    every symbol must be given a net.
    """
    lines = [HEADER + "G {}\nK {}\nV {}\nS {}\nE {}"]
    lines.append(f"T {{{note}}} 0 -120 0 0 0.4 0.4 {{}}")
    for index, (name, direction) in enumerate(ports):
        symbol = DIRECTIONS[direction]
        lines.append(f"C {{devices/{symbol}.sym}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    label = len(ports) + 1
    for index, (symbol, properties, nets) in enumerate(instances):
        pins = symbol_pins(symbol, paths)
        missing = [p for p in pins if p not in nets]
        extra = [p for p in nets if p not in pins]
        if missing or extra:
            raise SchematicError(f"{properties.split()[0]}: pins {missing} have no net, and {extra} are not pins of {symbol}")
        x, y = 400 + (index % 16) * 300, (index // 16) * 300
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")
        for pin, (px, py) in pins.items():
            lines.append(f"C {{devices/lab_pin.sym}} {_number(x + px)} {_number(y + py)} 0 0 "
                         f"{{name=l{label} lab={nets[pin]}}}")
            label += 1
    return "\n".join(lines) + "\n"


def symbol(ports, note):
    """Text of a box .sym for a subcircuit: inputs on the left, outputs on the right, supplies at top and bottom."""
    left = [p for p, d in ports if d == "in"]
    right = [p for p, d in ports if d in ("out", "inout") and p not in ("VDD", "VSS")]
    rows = max(len(left), len(right), 1)
    height = 20 * rows + 40
    lines = [HEADER + 'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}']
    lines += [f"L 4 -80 0 80 0 {{}}", f"L 4 -80 {height} 80 {height} {{}}",
              f"L 4 -80 0 -80 {height} {{}}", f"L 4 80 0 80 {height} {{}}"]
    body = []
    for name, direction in ports:
        if name == "VDD":
            x, y, text = 0, -20, (0, 5)
        elif name == "VSS":
            x, y, text = 0, height + 20, (0, height - 15)
        elif direction == "in":
            x, y = -100, 20 + 20 * left.index(name)
            text = (-75, y - 5)
        else:
            x, y = 100, 20 + 20 * right.index(name)
            text = (45, y - 5)
        edge = (-80 if x < 0 else 80 if x > 0 else 0)
        if x:
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {0 if y < 0 else height} {{}}")
        body.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        body.append(f"T {{{name}}} {text[0]} {text[1]} 0 0 0.15 0.15 {{}}")
    lines += body
    lines.append(f"T {{@symname}} -70 {height + 35} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -70 -35 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{note}}} -70 {height + 55} 0 0 0.1 0.1 {{}}")
    return "\n".join(lines) + "\n"


def write_block(folder, name, ports, directions, instances, note):
    """NAME.sch and NAME.sym of a block of gates from its [(instance, gate, {pin: net})]."""
    pins = [(port, directions[port]) for port in ports]
    placed = [(f"gates/{gate.name}.sym", f"name={instance}", nets) for instance, gate, nets in instances]
    (Path(folder) / f"{name}.sch").write_text(schematic(pins, placed, note))
    (Path(folder) / f"{name}.sym").write_text(symbol(pins, note))
