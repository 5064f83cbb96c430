"""Figures of the read-side benches: the trim step against the bitline spread, and the checkerboard pass table."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

from .calibration import CODES, CalibrationError, calibrate

LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
BITLINE = re.compile(r"t_bl(\d+)_(\d+)")
CODE_DELAY = re.compile(r"t_read(\d+)_code(\d+)")
READ = re.compile(r"v_read(\d+)_code(\d+)_row(\d+)_bit(\d+)_expect([01])")
LEVEL = re.compile(r"v_bl(\d+)_(\d+)")
BITLINE_TIMES = 128   # at least, for the spread
RESOLVED = 0.1        # DOUT within this fraction of the supply from a rail counts as a level
BITS_READ = 16        # at each code: both words of the checkerboard


class ReadSideError(ValueError):
    pass


def log_values(path, patterns):
    """name: value of the 'name = value' lines of an ngspice log whose name matches one of patterns."""
    path = Path(path)
    if not path.is_file():
        raise ReadSideError(f"{path.name} was not written")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or not any(p.fullmatch(match.group(1)) for p in patterns):
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReadSideError(f"{path.name}, line {number}: {name} is not a value: {match.group(2)[:30]!r}")
        if name in found:
            raise ReadSideError(f"{path.name}, line {number}: {name} printed twice")
        found[name] = value
    return found


# trimstep

def code_delays(values):
    """Mean RE-to-SAE delay of each code, from t_read<k>_code<c> in ps; every code must be there."""
    by_code = {}
    for name, value in values.items():
        match = CODE_DELAY.fullmatch(name)
        if match:
            by_code.setdefault(int(match.group(2)), []).append(value)
    missing = [code for code in range(CODES) if code not in by_code]
    if missing or len(by_code) != CODES:
        raise ReadSideError(f"no delay for code {', '.join(map(str, missing)) or 'outside 0..7'}")
    return [statistics.fmean(by_code[code]) for code in range(CODES)]


def bitline_times(values, least=BITLINE_TIMES):
    times = [value for name, value in values.items() if BITLINE.fullmatch(name)]
    if len(times) < least:
        raise ReadSideError(f"{len(times)} bitline times, fewer than the {least} the spread needs")
    return times


def step_figures(times, delays):
    """step_margin: the least step between neighbouring codes less three sigma of the bitline times, in ps."""
    if len(delays) != CODES:
        raise ReadSideError(f"{len(delays)} code delays, not {CODES}")
    sigma = statistics.stdev(times)
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    least = min(steps)
    figures = {"step_margin": least - 3 * sigma, "step_least_ps": least, "step_code": steps.index(least) + 1,
               "bitline_sigma_ps": sigma, "bitline_mean_ps": statistics.fmean(times),
               "bitline_spread_ps": max(times) - min(times)}
    figures.update({f"step{code}_ps": step for code, step in enumerate(steps, 1)})
    figures.update({f"t_code{code}_ps": delay for code, delay in enumerate(delays)})
    return figures


def trimstep(folder):
    values = log_values(folder / "run.log", (BITLINE, CODE_DELAY))
    return step_figures(bitline_times(values), code_delays(values))


# readpath

def read_results(values, vdd):
    """[(read, code, row, bit, expected, level)] of every DOUT sample, in read order."""
    found = []
    for name, value in values.items():
        match = READ.fullmatch(name)
        if match:
            read, code, row, bit, expected = map(int, match.groups())
            found.append((read, code, row, bit, expected, value / 1e3 / vdd))
    if not found:
        raise ReadSideError("no DOUT sample in the log")
    return sorted(found)


def wrong(expected, level):
    """A DOUT level that is not the expected rail, including one left between the rails."""
    if expected:
        return level < 1 - RESOLVED
    return level > RESOLVED


def pass_table(results):
    """[(code, wrong bits)] in code order, each code read with every one of its bits."""
    table, bits = {}, {}
    for _, code, row, bit, expected, level in results:
        table[code] = table.get(code, 0) + wrong(expected, level)
        bits.setdefault(code, set()).add((row, bit))
    sizes = {len(found) for found in bits.values()}
    if sizes != {BITS_READ}:
        raise ReadSideError(f"each code must be read with {BITS_READ} bits, not {sorted(sizes)}")
    return sorted(table.items())


def sense_margins(results, levels, trip_mv):
    """Least margin of the bitline to the sense trip at the rising edge of SAE, in mV, for each code.

    A 0 needs the bitline below the trip, a 1 above it."""
    margins = {}
    for read, code, _, bit, expected, _ in results:
        key = f"v_bl{read}_{bit}"
        if key not in levels:
            raise ReadSideError(f"no bitline level {key} at SAE")
        margin = levels[key] - trip_mv if expected else trip_mv - levels[key]
        margins[code] = min(margins.get(code, math.inf), margin)
    return margins


def readpath(folder, vdd):
    values = log_values(folder / "run.log", (READ, LEVEL, re.compile("v_trip")))
    if "v_trip" not in values:
        raise ReadSideError("no sense trip point in the log")
    results = read_results(values, vdd)
    table = pass_table(results)
    margins = sense_margins(results, values, values["v_trip"])
    (folder / "pass_table.csv").write_text("code,errors\n" + "".join(f"{c},{e}\n" for c, e in table))
    figures = {f"errors_code{code}": errors for code, errors in table}
    figures.update({f"sense_margin_code{code}_mv": margin for code, margin in sorted(margins.items())})
    figures["v_trip_mv"] = values["v_trip"]
    result = calibrate(table)
    figures.update(trim_codes=result.clean_codes, trim_reads=result.reads, trim_margin=result.margin)
    if result.code is not None:
        figures["trim_code"] = result.code
        figures["sense_margin_mv"] = margins[result.code]
    return figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in ("trimstep", "readpath"):
        print("usage: python3 -m alsike.measure.readside trimstep|readpath", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    try:
        figures = trimstep(folder) if arguments[0] == "trimstep" else readpath(folder, vdd)
    except (ReadSideError, CalibrationError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
