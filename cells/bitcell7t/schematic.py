"""Writes the device models and widths of bitcell7t.sch from cell.py, leaving the drawing as it is."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parent / "bitcell7t.sch"
INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\}(.*?)\{name=(M\d)\n(.*?)\}", re.M | re.S)


def update(text, flavours=cell.FLAVOURS):
    table = cell.devices(flavours)
    seen = set()

    def rewrite(match):
        _, placement, name, body = match.groups()
        if name not in table:
            raise ValueError(f"bitcell7t.sch: {name} is not in cell.py")
        seen.add(name)
        model, width, *_ = table[name]
        body = re.sub(r"^W=.*$", f"W={width}", body, flags=re.M)
        body = re.sub(r"^L=.*$", f"L={cell.LENGTH}", body, flags=re.M)
        body = re.sub(r"^model=.*$", f"model={model}", body, flags=re.M)
        return f"C {{sky130_fd_pr/{model}.sym}}{placement}{{name={name}\n{body}}}"

    text = INSTANCE.sub(rewrite, text)
    missing = sorted(set(table) - seen)
    if missing:
        raise ValueError(f"bitcell7t.sch: no instance for {', '.join(missing)}")
    return text


def main():
    old = SCHEMATIC.read_text()
    new = update(old)
    if new != old:
        SCHEMATIC.write_text(new)


if __name__ == "__main__":
    main()
