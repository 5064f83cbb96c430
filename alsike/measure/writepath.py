"""Post script of the write-path bench: bit errors at the end of every cycle, the end-of-cycle order of W, WL,
the write drivers and PCHB, the slack from the predecoded lines to the access clock, and the row lines while
no access runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .bench import script as bench_script
from .decode import DecodeError, crossing, load

SAMPLE_BEFORE_EDGE = 0.5   # ns; Q is read this long before the next rising edge
IDLE_LOW = 0.1             # of VDD, the most that WL, W, DWL, RWL and WDE may reach while no access runs
IDLE_HIGH = 0.9            # of VDD, the least that WB may fall to then


class WritePathError(ValueError):
    pass


def schedule():
    return bench_script("writepath")


def flattened(probe):
    """The name that an extracted netlist gives an inner net: v(xarray.xr0c0.q) becomes v(xarray.xr0c0_q)."""
    head, _, rest = probe.partition(".")
    return f"{head}.{rest.replace('.', '_')}" if rest else probe


def load_waves(path, probes):
    """Waveforms under the schematic's probe names, from a schematic or an extracted run."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].split()
    except FileNotFoundError:
        raise WritePathError(f"{path}: the bench wrote no waveforms") from None
    flat = [flattened(p) for p in probes]
    if header[1:] == flat and flat != list(probes):
        waves = load(path, flat)
        return {"time": waves["time"], **{probe: waves[name] for probe, name in zip(probes, flat)}}
    return load(path, probes)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WritePathError(f"no sample at {when * 1e9:.3f} ns")
    index = int(time.searchsorted(when))
    if time[index] == when:
        return values[index]
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def bit_errors(waves, cycles, expected, edges, period, vdd, rows, columns):
    """[(cycle, row, column, volts)] of every cell whose Q disagrees with the stored word at the end of a cycle."""
    time = waves["time"]
    found = []
    for cycle in range(len(cycles)):
        when = edges[cycle] + period - SAMPLE_BEFORE_EDGE * 1e-9
        for row in range(rows):
            for column in range(columns):
                q = value_at(time, waves[f"v(xarray.xr{row}c{column}.q)"], when)
                if (q > vdd / 2) != bool((expected[cycle][row] >> column) & 1):
                    found.append((cycle, row, column, q))
    return found


def end_order(waves, cycles, edges, period, vdd, late=None):
    """Edge times after CLK falls in each access: {cycle: {event: seconds}}.

    An access that misses an edge raises, or, when late is a list, adds its message there and is left out."""
    time = waves["time"]
    found = {}
    for cycle, (enable, write, address, _) in enumerate(cycles):
        if not enable:
            continue
        fall = edges[cycle] + period / 2
        events = {
            "wl": crossing(time, waves[f"v(wl{address})"], vdd / 2, fall, rising=False),
            "pchb": crossing(time, waves["v(pchb)"], vdd / 2, fall, rising=False),
        }
        if write:
            events["w"] = crossing(time, waves[f"v(w{address})"], vdd / 2, fall, rising=False)
            events["wb"] = crossing(time, waves[f"v(wb{address})"], vdd / 2, fall, rising=True)
            # a driver is released once both halves of its transmission gate are off
            wde = crossing(time, waves["v(wde)"], vdd / 2, fall, rising=False)
            wdeb = crossing(time, waves["v(xwd.wdeb)"], vdd / 2, fall, rising=True)
            events["release"] = None if None in (wde, wdeb) else max(wde, wdeb)
        missing = [name for name, when in events.items() if when is None or when > edges[cycle] + period]
        if missing:
            message = f"cycle {cycle}: no edge of {', '.join(missing)} before the next cycle"
            if late is None:
                raise WritePathError(message)
            late.append(message)
            continue
        found[cycle] = events
    return found


def gaps(order):
    """Smallest gap of each pair in the end-of-cycle order, in ps, over the accesses that have both events."""
    pairs = {"gap_w_wl_ps": ("w", "wl"), "gap_wb_wl_ps": ("wb", "wl"), "gap_wl_release_ps": ("wl", "release"),
             "gap_release_pchb_ps": ("release", "pchb"), "gap_wl_pchb_ps": ("wl", "pchb")}
    found = {}
    for name, (first, second) in pairs.items():
        values = [1e12 * (events[second] - events[first]) for events in order.values()
                  if first in events and second in events]
        if not values:
            raise WritePathError(f"{name}: no access has both {first} and {second}")
        found[name] = min(values)
    return found


def access_slack(waves, cycles, edges, period, vdd):
    """Smallest time from the last predecoded line that changes to ACLK rising, and the longest CLK to that line.

    Only accesses whose address changes take part, because the lines of the others do not move."""
    time = waves["time"]
    slack, settle = math.inf, -math.inf
    for cycle in range(1, len(cycles)):
        enable, _, after, _ = cycles[cycle]
        before = cycles[cycle - 1][2]
        if not enable or before == after:
            continue
        # an edge after the next rising CLK belongs to the next access and counts as missing here
        end = edges[cycle] + period
        clock = crossing(time, waves["v(clk)"], vdd / 2, edges[cycle] - 1e-9)
        aclk = crossing(time, waves["v(aclk)"], vdd / 2, edges[cycle] - 1e-9)
        if clock is None or aclk is None or max(clock, aclk) > end:
            raise WritePathError(f"cycle {cycle}: no rising edge of CLK or ACLK before the next cycle")
        last = -math.inf
        for group, select in (("a", lambda a: a % 4), ("b", lambda a: a // 4)):
            for index in range(4):
                old, new = select(before) == index, select(after) == index
                if old == new:
                    continue
                line = crossing(time, waves[f"v(xdec.p{group}{index})"], vdd / 2, clock, rising=new)
                if line is None or line > end:
                    raise WritePathError(f"cycle {cycle}: P{group.upper()}{index} did not switch before the next cycle")
                last = max(last, line)
        slack = min(slack, aclk - last)
        settle = max(settle, last - clock)
    if slack == math.inf:
        raise WritePathError("no access changes the address")
    return {"slack_aclk_ps": 1e12 * slack, "t_clk_predecode_ps": 1e12 * settle}


def idle_windows(cycles, edges, period):
    """(start, end) in seconds of the time before the first edge and of every cycle with CE low."""
    return [(0.0, edges[0])] + [(edges[cycle], edges[cycle] + period)
                                for cycle, (enable, *_) in enumerate(cycles) if not enable]


def idle_lines(waves, windows, rows, vdd):
    """Highest WL, W, DWL, RWL or WDE and lowest WB in the windows, in mV, and a message for each line past its
    limit."""
    low = ["v(dwl)", "v(rwl)", "v(wde)", *(f"v({kind}{row})" for kind in ("wl", "w") for row in range(rows))]
    high = [f"v(wb{row})" for row in range(rows)]
    missing = [probe for probe in low + high if probe not in waves]
    if missing:
        return {}, [f"no {', '.join(missing)} in the waveforms"]
    time = waves["time"]
    outside = [start for start, end in windows if start < time[0] or end > time[-1]]
    if outside:
        return {}, [f"no samples from {outside[0] * 1e9:.3f} ns, where no access runs"]

    # the levels at the ends of each window count as well as the samples inside
    times = np.unique(np.concatenate([np.r_[start, time[(time > start) & (time < end)], end]
                                      for start, end in windows]))
    figures, failures = {}, []
    for name, probes, sign, limit in (("idle_line_max_mv", low, 1, IDLE_LOW * vdd),
                                      ("idle_wb_min_mv", high, -1, IDLE_HIGH * vdd)):
        worst = -math.inf
        for probe in probes:
            levels = sign * np.interp(times, time, waves[probe])
            index = int(levels.argmax())
            worst = max(worst, levels[index])
            if levels[index] >= sign * limit:
                failures.append(f"{probe[2:-1].upper()} at {sign * levels[index] * 1e3:.0f} mV at "
                                f"{times[index] * 1e9:.3f} ns while no access runs, limit {limit * 1e3:.0f} mV")
        figures[name] = sign * worst * 1e3
    return figures, failures


def measure(waves, bench, vdd):
    """Bit errors, figures and failures. A check that fails leaves out its own figures, not the others'."""
    missing = [probe for probe in bench.probes() if probe not in waves]
    if missing:
        raise WritePathError(f"no {', '.join(missing)} in the waveforms")
    edges = [bench.edge(cycle) * 1e-9 for cycle in range(len(bench.CYCLES))]
    period = bench.PERIOD * 1e-9
    errors = bit_errors(waves, bench.CYCLES, bench.expected(), edges, period, vdd, bench.ROWS, bench.COLUMNS)
    figures, failures = {"errors": len(errors)}, []
    order = end_order(waves, bench.CYCLES, edges, period, vdd, late=failures)
    for check in (lambda: gaps(order), lambda: access_slack(waves, bench.CYCLES, edges, period, vdd)):
        try:
            figures.update(check())
        except WritePathError as error:
            failures.append(str(error))
    idle, broken = idle_lines(waves, idle_windows(bench.CYCLES, edges, period), bench.ROWS, vdd)
    figures.update(idle)
    return errors, figures, failures + broken


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    bench = schedule()
    try:
        waves = load_waves(folder / bench.WAVES, bench.probes())
        errors, figures, failures = measure(waves, bench, vdd)
    except (DecodeError, WritePathError) as error:
        print(f"writepath: {error}", file=sys.stderr)
        return 1
    for cycle, row, column, q in errors:
        print(f"error: cycle {cycle}, row {row}, column {column}: Q = {q:.3f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"writepath: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
