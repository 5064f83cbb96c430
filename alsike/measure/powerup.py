"""Post script of the power-up and supply-ramp benches: the stored words at the end, and WL, W, DWL, RWL, WDE and
WB against the supply at every sample while CLK is low."""

import os
import sys
from pathlib import Path

import numpy as np

from . import writepath
from .bench import script as bench_script
from .decode import DecodeError

LINE_LIMIT = 0.1     # of the supply at the same moment; WL, W, DWL, RWL or WDE at or above it fails
WB_LIMIT = 0.9       # of the supply at the same moment; WB at or below it fails
SUPPLY = "v(vdd)"


class PowerUpError(ValueError):
    pass


def schedule():
    return bench_script("powerup")


def load_waves(path, probes):
    """Waveforms under the schematic's probe names, read as the write-path bench reads its own, from t = 0."""
    try:
        waves = writepath.load_waves(path, probes)
    except (DecodeError, writepath.WritePathError) as error:
        raise PowerUpError(str(error)) from None
    if waves["time"][0] != 0:
        raise PowerUpError(f"{path}: time starts at {waves['time'][0]:.3g} s, not 0")
    return waves


def bit_errors(waves, initial, rows, columns):
    """[(row, column, volts, stored bit)] of every cell whose Q at the end is not the stored word's bit."""
    supply = waves[SUPPLY][-1]
    found = []
    for row in range(rows):
        for column in range(columns):
            q = waves[f"v(xarray.xr{row}c{column}.q)"][-1]
            bit = (initial[row] >> column) & 1
            if (q > supply / 2) != bool(bit):
                found.append((row, column, q, bit))
    return found


def line_levels(waves, rows):
    """Highest WL, W, DWL, RWL or WDE in mV and against the supply, lowest WB against the supply, and a message for
    each line past its limit."""
    supply = waves[SUPPLY]
    if np.any(supply <= 0):
        raise PowerUpError(f"the supply falls to {supply.min():.3f} V, so no line can be set against it")
    time = waves["time"]
    low = ["v(dwl)", "v(rwl)", "v(wde)", *(f"v({kind}{row})" for kind in ("wl", "w") for row in range(rows))]
    high = [f"v(wb{row})" for row in range(rows)]

    figures = {"line_max_mv": -np.inf, "line_max_fraction": -np.inf, "wb_min_fraction": np.inf}
    failures = []
    for probe in low:
        levels = waves[probe]
        fractions = levels / supply
        index = int(fractions.argmax())
        figures["line_max_mv"] = max(figures["line_max_mv"], 1e3 * levels.max())
        figures["line_max_fraction"] = max(figures["line_max_fraction"], fractions[index])
        if fractions[index] >= LINE_LIMIT:
            failures.append(message(probe, levels[index], supply[index], time[index], LINE_LIMIT))
    for probe in high:
        fractions = waves[probe] / supply
        index = int(fractions.argmin())
        figures["wb_min_fraction"] = min(figures["wb_min_fraction"], fractions[index])
        if fractions[index] <= WB_LIMIT:
            failures.append(message(probe, waves[probe][index], supply[index], time[index], WB_LIMIT))
    return figures, failures


def message(probe, volts, supply, when, limit):
    return (f"{probe[2:-1].upper()} at {1e3 * volts:.0f} mV at {1e9 * when:.3f} ns, {100 * volts / supply:.1f}% "
            f"of the supply of {1e3 * supply:.0f} mV, limit {100 * limit:.0f}%")


def measure(waves, bench):
    """Bit errors, figures and line failures of one run."""
    errors = bit_errors(waves, bench.INITIAL, bench.ROWS, bench.COLUMNS)
    figures, failures = line_levels(waves, bench.ROWS)
    return errors, {"errors": len(errors), **figures}, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    bench = schedule()
    try:
        waves = load_waves(folder / bench.WAVES, bench.probes())
        start = waves[SUPPLY][0]
        if abs(start - vdd) > 0.01 * vdd:
            raise PowerUpError(f"the run starts at a supply of {start:.3f} V, not {vdd:g} V")
        errors, figures, failures = measure(waves, bench)
    except PowerUpError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for row, column, q, bit in errors:
        print(f"error: row {row}, column {column}: Q = {q:.3f} V at the end, stored {bit}")
    for failure in failures:
        print(failure)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    if errors or failures:
        print(f"powerup: {len(errors)} stored bits changed, {len(failures)} lines past their limits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
