#!/usr/bin/env python3
"""Types out the write-path deck: ctrl, rowdec16, precharge and writedrv around array16x8, with words written
and read at the bench period while every input changes right after its hold time."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "cells" / "array16x8"))
sys.path.insert(0, str(HERE))

from column import CHGTOL, pwl, transient  # noqa: E402
from floorplan import COLUMNS, ROWS  # noqa: E402

OUTPUT = HERE / "writepath.sp"
PERIOD = 20.0        # ns, 50% duty
FIRST_EDGE = 10.0    # ns
HOLD = 0.5           # ns after the CLK edge, the macro's input hold time; ADDR, WE, CE and DIN change then
MAX_STEP = 250       # ps
WAVES = "writepath_waves.txt"

# (CE, WE, address, data) of each cycle. The first cycle leaves CE low, so that the
# access-clock replica and the registers start from one state. A read cycle drives
# the inverse of the last data on DIN, which must not reach the bitlines.
CYCLES = [
    (0, 0, 0, 0x00),
    (1, 1, 0, 0x55),
    (1, 1, 15, 0xAA),
    (1, 0, 0, 0x55 ^ 0xFF),
    (1, 1, 0, 0x00),
    (1, 1, 15, 0x00),
    (1, 0, 15, 0xFF),
    (1, 1, 0, 0xFF),
    (1, 1, 15, 0xFF),
]

# Stored words at the start. Every row differs from its neighbours and from the
# data written, so that a write into the wrong row or column shows.
INITIAL = [(0x3C + 37 * row) & 0xFF for row in range(ROWS)]

# cell netlists: schematic views, which sign-off replaces by the extracted ones
INCLUDES = ["../build/netlist/ctrl.spice", "../build/netlist/rowdec16.spice", "../build/netlist/precharge.spice",
            "../build/netlist/writedrv.spice", "../cells/array16x8/array16x8.spice"]


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def stop():
    return edge(len(CYCLES))


def waveforms(cycles=CYCLES):
    lines = {"clk": [(0, 0)]}
    first = cycles[0]
    lines["ce"] = [(0, first[0])]
    lines["we"] = [(0, first[1])]
    for bit in range(4):
        lines[f"addr{bit}"] = [(0, (first[2] >> bit) & 1)]
    for bit in range(COLUMNS):
        lines[f"din{bit}"] = [(0, (first[3] >> bit) & 1)]
    for cycle in range(len(cycles)):
        lines["clk"] += [(edge(cycle), 1), (edge(cycle) + PERIOD / 2, 0)]
        if cycle + 1 == len(cycles):
            break
        ce, we, address, data = cycles[cycle + 1]
        change = edge(cycle) + HOLD
        lines["ce"].append((change, ce))
        lines["we"].append((change, we))
        for bit in range(4):
            lines[f"addr{bit}"].append((change, (address >> bit) & 1))
        for bit in range(COLUMNS):
            lines[f"din{bit}"].append((change, (data >> bit) & 1))
    return lines


def expected(cycles=CYCLES, initial=INITIAL):
    """Stored words at the end of each cycle."""
    words, found = list(initial), []
    for ce, we, address, data in cycles:
        if ce and we:
            words[address] = data
        found.append(list(words))
    return found


def cell(row, column):
    return f"xarray.xr{row}c{column}"


# The registers of ctrl start with WE low and the access-clock replica at rest, as
# after a cycle with CE low, so that nothing opens before the first edge.
REGISTERS = {"weq": 0, "weqb": 1, "ta": 0, "tab": 1, "tb": 0, "tbb": 1}


def initial_conditions(initial=INITIAL, registers=REGISTERS):
    lines = [".ic " + " ".join(f"v(xctrl.{net})={'{vdd}' if level else 0}" for net, level in registers.items())]
    for row in range(ROWS):
        terms = []
        for column in range(COLUMNS):
            one = (initial[row] >> column) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            name = cell(row, column)
            terms.append(f"v({name}.q)={q} v({name}.qb)={qb} v({name}.qf)={q}")
        lines.append(".ic " + " ".join(terms))
    return lines


def probes():
    found = ["v(clk)", "v(ck)", "v(aclk)", "v(wen)", "v(dwl)", "v(rwl)", "v(pchb)", "v(wde)", "v(xwd.wdeb)"]
    found += [f"v(xdec.p{group}{i})" for group in "ab" for i in range(4)]
    found += [f"v({kind}{row})" for kind in ("wl", "w", "wb") for row in range(ROWS)]
    found += [f"v(bl{c})" for c in range(COLUMNS)]
    found += [f"v({cell(row, column)}.q)" for row in range(ROWS) for column in range(COLUMNS)]
    return found


def instances(dwlf="dwl", aclk_rows="aclk", pchb_rows="pchb"):
    rows = range(ROWS)
    wl = " ".join(f"wl{r}" for r in rows)
    w = " ".join(f"w{r}" for r in rows)
    wb = " ".join(f"wb{r}" for r in rows)
    bl = " ".join(f"bl{c}" for c in range(COLUMNS))
    din = " ".join(f"din{c}" for c in range(COLUMNS))
    d = " ".join(f"d{c}" for c in range(COLUMNS))
    addr = " ".join(f"addr{b}" for b in range(4))
    return [
        f"xctrl clk ce we {din} {dwlf} ck aclk wen dwl rwl pchb wde {d} vdd vss ctrl",
        f"xdec {addr} ck {aclk_rows} wen {wl} {w} {wb} vdd vss rowdec16",
        f"xpre {pchb_rows} {bl} rbl vdd vss precharge",
        f"xwd wde {d} {bl} vdd vss writedrv",
        "* the far end of DWL is the array's DWL pin",
        f"xarray {bl} rbl {wl} {w} {wb} rwl dwl vdd vss array16x8",
    ]


def deck(cycles=CYCLES, initial=INITIAL, title="ctrl, rowdec16, precharge and writedrv write array16x8",
         extra=(), waves=WAVES, includes=INCLUDES, registers=REGISTERS, **nets):
    lines = [
        f"write path: {title}",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        *[f".include {path}" for path in includes],
        ".param vdd = 1.8",
        "* generated by benches/writepath.py; do not edit by hand",
        f".option chgtol={CHGTOL}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* inputs, each changed right after its hold time",
    ]
    for name, points in waveforms(cycles).items():
        lines.append(f"V{name} {name} 0 {pwl(points)}")
    lines += ["", *instances(**nets), *extra, "", "* stored words at the start",
              *initial_conditions(initial, registers), ""]
    end = edge(len(cycles))
    lines += [
        *transient(end, MAX_STEP, waves, probes()),
    ]
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.write_text(deck())


if __name__ == "__main__":
    main()
