"""Writes the device models and widths of bitcell7t.sch and its variants from cell.py, leaving the drawings as they are."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell  # noqa: E402

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / "bitcell7t.sch"
SCHEMATICS = [HERE / f"{name}.sch" for name in ("bitcell7t", "bitcell7t_replica", "bitcell7t_replica_load", "bitcell7t_dummy")]
INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\}(.*?)\{name=(M\d)\n(.*?)\}", re.M | re.S)


def update(text, flavours=cell.FLAVOURS, name="bitcell7t.sch"):
    table = cell.devices(flavours)
    seen = set()

    def rewrite(match):
        _, placement, device, body = match.groups()
        if device not in table:
            raise ValueError(f"{name}: {device} is not in cell.py")
        seen.add(device)
        model, width, *_ = table[device]
        body = re.sub(r"^W=.*$", f"W={width}", body, flags=re.M)
        body = re.sub(r"^L=.*$", f"L={cell.LENGTH}", body, flags=re.M)
        body = re.sub(r"^model=.*$", f"model={model}", body, flags=re.M)
        return f"C {{sky130_fd_pr/{model}.sym}}{placement}{{name={device}\n{body}}}"

    text = INSTANCE.sub(rewrite, text)
    missing = sorted(set(table) - seen)
    if missing:
        raise ValueError(f"{name}: no instance for {', '.join(missing)}")
    return text


def main():
    for path in SCHEMATICS:
        old = path.read_text()
        new = update(old, name=path.name)
        if new != old:
            path.write_text(new)


if __name__ == "__main__":
    main()
