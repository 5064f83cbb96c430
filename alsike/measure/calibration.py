"""Trim calibration figures from the checkerboard pass table of the pattern bench."""

import re
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

CODES = 8            # TRIM[2:0]
HEADER = "code,errors"
WHOLE = re.compile(r"-?\d+")


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Calibration:
    first_clean: int | None
    clean_codes: int
    reads: int
    code: int | None
    margin: int


def checked(errors):
    """Wrong bits of each code read, as a list indexed by code, after checking the table."""
    pairs = list(errors.items() if isinstance(errors, Mapping) else errors)
    if not pairs:
        raise CalibrationError("the pass table is empty")

    table = []
    for position, pair in enumerate(pairs):
        try:
            code, wrong = pair
        except (TypeError, ValueError):
            raise CalibrationError(f"entry {position} is not a code and an error count: {pair!r}") from None
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
            raise CalibrationError(f"code {code!r} is not a trim code 0 to {CODES - 1}")
        if code != position:
            raise CalibrationError(f"code {code} is in place {position}, the table must run 0, 1, 2, ... "
                                   f"with no gap or repeat")
        if not isinstance(wrong, int) or isinstance(wrong, bool) or wrong < 0:
            raise CalibrationError(f"code {code}: {wrong!r} is not a count of wrong bits")
        table.append(wrong)
    return table


def calibrate(errors):
    """Figures of calibration from (code, wrong bits) in order from code 0, as a mapping or pairs."""
    table = checked(errors)
    clean = [code for code, wrong in enumerate(table) if wrong == 0]
    first = clean[0] if clean else None

    # The figures need the code above the first clean one, or every code when none is clean.
    if first is None and len(table) < CODES:
        raise CalibrationError(f"no clean code up to {len(table) - 1}, and the table stops before code {CODES - 1}")
    if first is not None and first < CODES - 1 and len(table) < first + 2:
        raise CalibrationError(f"the first clean code is {first}, and the table stops before code {first + 1}")

    if first is None:
        return Calibration(None, 0, CODES + 1, None, 0)
    if first == CODES - 1:
        return Calibration(first, len(clean), first + 1, None, 0)
    margin = 1 if table[first + 1] == 0 else 0
    return Calibration(first, len(clean), first + 1, first + 1, margin)


def read_table(path):
    """(code, wrong bits) of each row of a CSV table with the header code,errors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CalibrationError(f"{path}: no pass table ({error.strerror})") from None
    if not lines:
        raise CalibrationError(f"{path}: empty")
    if lines[0].strip() != HEADER:
        raise CalibrationError(f"{path}: header {lines[0][:40]!r} is not {HEADER!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2 or not all(WHOLE.fullmatch(field) for field in fields):
            raise CalibrationError(f"{path}: line {number} is not a whole code and error count: {line[:40]!r}")
        rows.append((int(fields[0]), int(fields[1])))
    return rows


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m alsike.measure.calibration TABLE", file=sys.stderr)
        return 2
    try:
        result = calibrate(read_table(arguments[0]))
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    print(f"trim_codes = {result.clean_codes}")
    print(f"trim_reads = {result.reads}")
    print(f"trim_margin = {result.margin}")
    if result.code is not None:
        print(f"trim_code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
