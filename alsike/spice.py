"""Decks of our own benches run outside sign-off: the kit's model library and the lines a runner sets."""

import math
import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
VALUE = re.compile(r"([\w.#\[\]]+) = (\S+)")


class DeckError(RuntimeError):
    pass


def pdk_library(error=DeckError):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise error("PDK_ROOT is not set")
    library = Path(pdk) / LIBRARY
    if not library.is_file():
        raise error(f"{library}: not found, PDK_ROOT must hold sky130A")
    return library


def substitute(text, pattern, line, where, error=DeckError):
    """text with the one line that matches pattern replaced by line."""
    changed, count = re.subn(pattern, lambda _: line, text, flags=re.MULTILINE)
    if count != 1:
        raise error(f"{where}: expected one line matching {pattern!r}, found {count}")
    return changed


def gmin_of(path, error=DeckError):
    """The gmin that a deck sets, in S."""
    found = re.findall(r"^\.option gmin=(\S+)$", Path(path).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise error(f"{path}: expected one .option gmin= line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise error(f"{path}: gmin is not a number: {found[0]!r}") from None


def read_values(path, error=DeckError):
    """name: value of the name = value lines of an ngspice print; any other line, or a name twice, fails."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path.name} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE.fullmatch(line.strip())
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise error(f"{path.name}, line {number}: not a value: {line.strip()[:60]!r}")
        if match.group(1) in values:
            raise error(f"{path.name}, line {number}: {match.group(1)} printed twice")
        values[match.group(1)] = value
    return values
