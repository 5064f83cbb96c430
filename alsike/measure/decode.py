"""Post script of the decode bench: which row lines rose in each cycle, and the WL edge times."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .bench import script as bench_script

LOW = 0.1            # V, the most that an unselected WL or W may reach
HIGH = 0.9           # of VDD, the least that a selected line must reach
# WB of a row that is not written may dip this far below VDD. A falling WL in the
# same row, or a falling WB in the next, pulls it down by about 150 mV through the
# array's wiring, and the cell's loop stays closed through M7 while W is low.
WB_DIP = 0.3         # V


class DecodeError(ValueError):
    pass


def schedule():
    return bench_script("decode")


def load(path, probes):
    """name: samples, from a wrdata file with one time column and a header of the probed vectors."""
    try:
        text = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DecodeError(f"{path}: the bench wrote no waveforms") from None
    if not text:
        raise DecodeError(f"{path}: empty")
    names = text[0].split()
    wanted = ["time", *probes]
    if names != wanted:
        raise DecodeError(f"{path}: columns {names[:4]}... are not {wanted[:4]}...")
    samples = []
    for number, line in enumerate(text[1:], 2):
        try:
            values = [float(v) for v in line.split()]
        except ValueError as error:
            raise DecodeError(f"{path}: line {number} is not all numbers ({error})") from None
        if len(values) != len(names):
            raise DecodeError(f"{path}: line {number} has {len(values)} values for {len(names)} columns")
        samples.append(values)
    if len(samples) < 2:
        raise DecodeError(f"{path}: {len(samples)} samples, too few for an edge")
    data = np.array(samples)
    waves = {name: data[:, i] for i, name in enumerate(names)}
    require_finite(waves, path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DecodeError(f"{path}: time does not rise")
    return waves


def require_finite(waves, source):
    bad = [name for name, values in waves.items() if not np.all(np.isfinite(values))]
    if bad:
        raise DecodeError(f"{source}: {', '.join(bad)} not finite")


def crossing(time, values, level, start, rising=True):
    """First time after start at which values cross level in the given sense, interpolated."""
    index = np.searchsorted(time, start)
    above = values >= level
    for i in range(max(index, 1), len(time)):
        if (rising and above[i] and not above[i - 1]) or (not rising and not above[i] and above[i - 1]):
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    return None


def predecode_settle(waves, cycles, first_edge, period, vdd, lines):
    """Longest time from a CK edge to a predecoded line crossing half supply, over the cycles that change it."""
    require_finite(waves, "predecode settle")
    time = waves["time"]
    longest = -math.inf
    for cycle in range(1, len(cycles)):
        start = first_edge + cycle * period
        clock = crossing(time, waves["v(ck)"], vdd / 2, start - 0.2 * period)
        if clock is None:
            raise DecodeError(f"cycle {cycle}: no CK edge")
        before, after = cycles[cycle - 1][0], cycles[cycle][0]
        for line in lines:
            group, index = line[1], int(line[2:])
            old = (before % 4 if group == "a" else before // 4) == index
            new = (after % 4 if group == "a" else after // 4) == index
            if old == new:
                continue
            settled = crossing(time, waves[f"v(xdec.{line})"], vdd / 2, clock, rising=new)
            if settled is None:
                raise DecodeError(f"cycle {cycle}: {line} did not switch")
            if settled > start + period:
                raise DecodeError(f"cycle {cycle}: {line} switched after the next CK edge")
            longest = max(longest, settled - clock)
    if longest == -math.inf:
        raise DecodeError("no cycle switches a predecoded line")
    return longest


def check(waves, cycles, first_edge, period, vdd):
    """Faults of each cycle and the WL timing: (faults, figures)."""
    require_finite(waves, "decode check")
    time = waves["time"]
    rows = sum(1 for name in waves if re.fullmatch(r"v\(wl\d+\)", name))
    if not cycles:
        raise DecodeError("no cycles to check")
    for address, _ in cycles:
        if not 0 <= address < rows:
            raise DecodeError(f"address {address} is not one of the {rows} rows in the waveforms")
    faults = []
    figures = {"wl_low_max_mv": -math.inf, "wl_high_min_mv": math.inf, "w_low_max_mv": -math.inf,
               "wb_high_min_mv": math.inf, "t_wl_rise_max_ps": -math.inf, "t_aclk_wl_max_ps": -math.inf}
    for cycle, (address, write) in enumerate(cycles):
        start = first_edge + cycle * period
        window = (time >= start) & (time < start + period)
        if window.sum() < 10:
            raise DecodeError(f"cycle {cycle}: {window.sum()} samples")
        for r in range(rows):
            wl = waves[f"v(wl{r})"][window]
            w = waves[f"v(w{r})"][window]
            wb = waves[f"v(wb{r})"][window]
            if r == address:
                figures["wl_high_min_mv"] = min(figures["wl_high_min_mv"], 1e3 * wl.max())
                if wl.max() < HIGH * vdd:
                    faults.append(f"cycle {cycle}: WL[{r}] of the address reached only {wl.max():.3f} V")
                if write and (w.max() < HIGH * vdd or wb.min() > vdd - HIGH * vdd):
                    faults.append(f"cycle {cycle}: W[{r}] or WB[{r}] did not switch in the write")
                if not write and (w.max() > LOW or wb.min() < vdd - WB_DIP):
                    faults.append(f"cycle {cycle}: W[{r}] or WB[{r}] moved in a read")
                if not write:
                    figures["w_low_max_mv"] = max(figures["w_low_max_mv"], 1e3 * w.max())
                    figures["wb_high_min_mv"] = min(figures["wb_high_min_mv"], 1e3 * wb.min())
                aclk = crossing(time, waves["v(aclk)"], vdd / 2, start)
                low = crossing(time, waves[f"v(wl{r})"], 0.1 * vdd, start)
                middle = crossing(time, waves[f"v(wl{r})"], 0.5 * vdd, start)
                high = crossing(time, waves[f"v(wl{r})"], 0.9 * vdd, start)
                if None in (aclk, low, middle, high) or high > start + period:
                    faults.append(f"cycle {cycle}: no full WL[{r}] edge")
                    continue
                figures["t_wl_rise_max_ps"] = max(figures["t_wl_rise_max_ps"], 1e12 * (high - low))
                figures["t_aclk_wl_max_ps"] = max(figures["t_aclk_wl_max_ps"], 1e12 * (middle - aclk))
                if r in (0, rows - 1):
                    figures[f"t_wl{r}_rise_ps"] = 1e12 * (high - low)
            else:
                figures["wl_low_max_mv"] = max(figures["wl_low_max_mv"], 1e3 * wl.max())
                figures["w_low_max_mv"] = max(figures["w_low_max_mv"], 1e3 * w.max())
                figures["wb_high_min_mv"] = min(figures["wb_high_min_mv"], 1e3 * wb.min())
                if wl.max() > LOW:
                    faults.append(f"cycle {cycle}: WL[{r}] reached {wl.max():.3f} V for address {address}")
                if w.max() > LOW or wb.min() < vdd - WB_DIP:
                    faults.append(f"cycle {cycle}: W[{r}] or WB[{r}] moved for address {address}")
    return faults, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    bench = schedule()
    waves = load(folder / bench.WAVES, bench.probes())
    timing = (bench.CYCLES, bench.FIRST_EDGE * 1e-9, bench.PERIOD * 1e-9, vdd)
    faults, figures = check(waves, *timing)
    figures["t_ck_predecode_max_ps"] = 1e12 * predecode_settle(waves, *timing, bench.PREDECODED)
    for fault in faults:
        print(f"fault: {fault}")
    print(f"decode_faults = {len(faults)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
