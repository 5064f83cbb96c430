"""Decks of our own benches run outside sign-off: the kit's model library and the lines a runner sets."""

import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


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
