"""Write-path hazards on the schematic at tt: precharge brought forward and an early access clock."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from alsike import spice
from alsike.measure import writepath
from alsike.measure.decode import crossing, load

ROOT = Path(__file__).resolve().parents[1]
BENCH = writepath.schedule()
NETLISTS = ROOT / "build" / "netlist"
CELLS = ["rowdec16", "precharge", "writedrv", "bitcell7t", "bitcell7t_dummy", "bitcell7t_replica",
         "bitcell7t_replica_load"]
ARRAY = ROOT / "cells" / "array16x8" / "array16x8.spice"
OUTPUTS = ("Y", "Q", "QB")
PENDING = ROOT / "signoff" / "pending"

VDD = 1.8
NS = 1e-9
PS = 1e-12
PERIOD = BENCH.PERIOD * NS
SHIFTS = (0, 100, 200)       # ps earlier than designed
REPLAY_TOLERANCE = 0.005     # V
EDGE_TOLERANCE = 3 * PS
FIRST_CYCLE = 10             # of the pattern, the first cycle of the access-clock deck

MAX_STEP = BENCH.MAX_STEP    # ps, with the bench's chgtol, which sets the step on every edge

DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)\s+L=(\S+)\s+W=(\S+)\s+nf=(\S+)", re.IGNORECASE)
BOUND = re.compile(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)")


class HazardError(RuntimeError):
    pass


# model library

def geometries(paths):
    """Model name: {(L, W)} in metres, over every transistor of the netlists, with W whole and per finger."""
    found = {}
    for path in paths:
        for model, length, width, fingers in DEVICE.findall(Path(path).read_text()):
            length, width = float(length) * 1e-6, float(width) * 1e-6
            found.setdefault(model.lower(), set()).update({(length, width), (length, width / float(fingers))})
    return found


def bin_holds(card, sizes):
    bounds = {name.lower(): float(value) for name, value in BOUND.findall(card)}
    if len(bounds) != 4:
        raise HazardError(f"model card without its bin: {card.splitlines()[0]}")
    slack = 1e-6
    return any(bounds["lmin"] * (1 - slack) <= length <= bounds["lmax"] * (1 + slack)
               and bounds["wmin"] * (1 - slack) <= width <= bounds["wmax"] * (1 + slack)
               for length, width in sizes)


def pruned_fets(text, used):
    """The kit's FET subcircuits with only the binned model cards that hold a used geometry."""
    kept, sizes, card = [], None, None

    def close_card():
        nonlocal card
        if card is not None and bin_holds("\n".join(card), sizes):
            kept.extend(card)
        card = None

    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            sizes = used.get(words[1].lower())
        elif keyword == ".ends":
            close_card()
            sizes = None
        if sizes is not None and keyword == ".model":
            close_card()
            card = [line]
            continue
        if card is not None and (not words or keyword.startswith(("+", "*"))):
            card.append(line)
            continue
        close_card()
        kept.append(line)
    return "\n".join(kept) + "\n"


def model_library(folder, paths, corner="tt"):
    """A copy of the kit's corner section whose FET subcircuits keep only the bins the netlists use.

    The kit's FET subcircuits hold some 40 binned model cards each, and ngspice copies all of
    them into every transistor, which takes about three minutes for this deck. The bins that
    are kept are the kit's own, so the models of the devices we use do not change.
    """
    kit = spice.pdk_library(HazardError)
    section = re.search(rf"^\.lib {corner}\n(.*?)^\.endl {corner}$", kit.read_text(), re.MULTILINE | re.DOTALL)
    if section is None:
        raise HazardError(f"{kit}: no .lib {corner} section")
    used = geometries(paths)
    fets = Path(folder).resolve() / "models_fet.spice"
    fets.write_text(pruned_fets((kit.parent / "continuous" / "models_fet.spice").read_text(), used))
    lines = []
    for line in section.group(1).splitlines():
        match = re.fullmatch(r"\.include\s+(\S+)", line.strip())
        if match:
            target = fets if match.group(1) == "continuous/models_fet.spice" else kit.parent / match.group(1)
            line = f".include {target}"
        lines.append(line)
    if fets.name not in "\n".join(lines):
        raise HazardError(f"{kit}: the {corner} section does not include continuous/models_fet.spice")
    library = fets.parent / f"models_{corner}.spice"
    library.write_text("\n".join(lines) + "\n")
    return library


# netlists and decks

def ctrl_gates():
    spec = importlib.util.spec_from_file_location("ctrl_control", ROOT / "cells" / "ctrl" / "control.py")
    control = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(control)
    return control.gate_instances()


def rename(text, instance, net, new):
    """text with net renamed to new on the one instance line of that name."""
    pattern = rf"^{re.escape(instance)} .*$"
    lines = re.findall(pattern, text, flags=re.MULTILINE)
    if len(lines) != 1 or net not in lines[0].split()[1:]:
        raise HazardError(f"ctrl: expected one {instance} line with {net}, found {lines}")
    words = [new if word == net else word for word in lines[0].split()]
    return re.sub(pattern, lambda _: " ".join(words), text, flags=re.MULTILINE)


def ctrl_copy(folder, net, new, inputs, added=()):
    """A copy of ctrl's netlist in folder, in which the drivers of net use new instead, and with inputs
    every gate input on net as well.

    The port keeps its name, so that a source on the deck's net stands in for the drivers.
    """
    gates = ctrl_gates()
    drivers = [instance for instance, _, nets in gates if net in (nets.get(port) for port in OUTPUTS)]
    users = [instance for instance, _, nets in gates
             if net in (value for port, value in nets.items() if port not in OUTPUTS)]
    if not drivers:
        raise HazardError(f"ctrl: nothing drives {net}")
    text = (NETLISTS / "ctrl.spice").read_text()
    for instance in drivers + (users if inputs else []):
        text = rename(text, instance, net, new)
    text, count = re.subn(r"^(\.subckt ctrl .*?)^\.ends$", lambda match: match.group(1) + "".join(
        f"{line}\n" for line in added) + ".ends", text, count=1, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise HazardError("ctrl: no .subckt ctrl in the netlist")
    path = folder / "ctrl.spice"
    path.write_text(text)
    return path


def source(name, net, time, values):
    """PWL source of a waveform, with its corners on continuation lines."""
    pairs = [f"{t:.6e} {v:.5f}" for t, v in zip(time, values)]
    lines = [f"V{name} {net} 0 pwl("]
    lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def corners(time, values, tolerance=REPLAY_TOLERANCE):
    """Samples of a waveform that keep it within tolerance of straight lines between them.

    Every corner of a PWL source is a breakpoint that costs the simulator small steps,
    so a flat stretch between two edges keeps only its ends.
    """
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = np.interp(time[inner], time[[first, last]], values[[first, last]])
        error = np.abs(values[inner] - line)
        worst = int(error.argmax())
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return time[keep], values[keep]


def replay(time, values, windows, shift):
    """Corners of a waveform with every sample inside a (start, end) window moved shift earlier.

    Each window must start and end where the waveform is flat, because the samples in the
    shift before a window are dropped and the shift at its end is bridged by a straight line.
    """
    moved, keep = time.copy(), np.ones(len(time), dtype=bool)
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        moved[inside] -= shift
        keep &= ~((time >= start - shift) & (time < start))
    moved, values = moved[keep], values[keep]
    if np.any(np.diff(moved) <= 0):
        raise HazardError("replayed waveform does not rise in time")
    return corners(moved, values)


def netlists(ctrl=NETLISTS / "ctrl.spice"):
    found = [Path(ctrl).resolve(), *(NETLISTS / f"{cell}.spice" for cell in CELLS), ARRAY]
    missing = [str(path) for path in found if not Path(path).is_file()]
    assert not missing, f"missing netlists, make builds them: {missing}"
    return found


def deck(folder, library, cycles, initial, ctrl, extra=(), probes=(), registers=BENCH.REGISTERS):
    stop = BENCH.edge(len(cycles))
    includes = netlists(ctrl)
    text = BENCH.deck(cycles=cycles, initial=initial, title="write-path hazard", includes=includes,
                      registers=registers, extra=list(extra))
    where = f"{folder.name} deck"
    text = spice.substitute(text, r"^\.lib .*$", f".include {library}", where, HazardError)
    text = spice.substitute(text, r"^tran .*$", f"tran 10p {stop:g}n 0 {MAX_STEP}p", where, HazardError)
    names = [*BENCH.probes(), *probes]
    text = spice.substitute(text, r"^wrdata .*$", f"wrdata {BENCH.WAVES} {' '.join(names)}", where, HazardError)
    return text, names, stop * NS


def simulate(folder, library, cycles, initial, ctrl, extra=(), probes=(), registers=BENCH.REGISTERS):
    """Waveforms of one ngspice run of the write path, in its own folder."""
    folder.mkdir(parents=True)
    text, names, stop = deck(folder, library, cycles, initial, ctrl, extra, probes, registers)
    (folder / "writepath.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise HazardError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with (folder / "ngspice.log").open("w") as log:
        finished = subprocess.run(["ngspice", "-b", "writepath.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    log = (folder / "ngspice.log").read_text()
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if finished.returncode != 0 or errors:
        raise HazardError(f"{folder.name}: ngspice exited with {finished.returncode}: {errors[:3]}")
    waves = load(folder / BENCH.WAVES, names)
    if abs(waves["time"][-1] - stop) > 1 * PS:
        raise HazardError(f"{folder.name}: transient ended at {waves['time'][-1] / NS:.3f} ns")
    return waves


def edge_times(waves, probe, start, rising):
    """50 % crossing and 10-90 % transition time of the first edge of probe after start."""
    time, values = waves["time"], waves[probe]
    levels = (0.1 * VDD, 0.5 * VDD, 0.9 * VDD) if rising else (0.9 * VDD, 0.5 * VDD, 0.1 * VDD)
    found = [crossing(time, values, level, start, rising) for level in levels]
    if None in found:
        raise HazardError(f"no {'rising' if rising else 'falling'} edge of {probe} after {start / NS:.2f} ns")
    return found[1], found[2] - found[0]


def errors(waves, cycles, initial):
    edges = [BENCH.edge(cycle) * NS for cycle in range(len(cycles))]
    expected = BENCH.expected(cycles, initial)
    return writepath.bit_errors(waves, cycles, expected, edges, PERIOD, VDD, BENCH.ROWS, BENCH.COLUMNS)


def describe(found, first=0):
    return "; ".join(f"cycle {first + cycle}, word {row}, bit {column}: Q = {q:.2f} V"
                     for cycle, row, column, q in found)


def nearest_flip(waves, cycles, initial):
    """(cycle, word, bit, Q) of the held bit whose Q came nearest to half supply.

    The row that a cycle writes is left out of that cycle.
    """
    words = [initial, *BENCH.expected(cycles, initial)]
    found = []
    for cycle, (enable, write, address, _) in enumerate(cycles):
        start = BENCH.edge(cycle) * NS
        inside = (waves["time"] >= start) & (waves["time"] < start + PERIOD)
        for row in range(BENCH.ROWS):
            if enable and write and row == address:
                continue
            for bit in range(BENCH.COLUMNS):
                q = waves[f"v({BENCH.cell(row, bit)}.q)"][inside]
                volts = q.min() if (words[cycle][row] >> bit) & 1 else q.max()
                found.append((abs(volts - VDD / 2), cycle, row, bit, volts))
    return min(found)[1:]


def highest_zero(waves, row, start):
    """Highest Q after start over the cells of row, which hold 0, and its bit."""
    after = waves["time"] >= start
    return max((waves[f"v({BENCH.cell(row, bit)}.q)"][after].max(), bit) for bit in range(BENCH.COLUMNS))


def aclk_edges(waves, cycles):
    """50 % crossings of ACLK rising and falling in each cycle."""
    found = []
    for cycle in range(len(cycles)):
        edge = BENCH.edge(cycle) * NS
        rise, _ = edge_times(waves, "v(aclk)", edge, rising=True)
        fall, _ = edge_times(waves, "v(aclk)", edge + PERIOD / 2, rising=False)
        found.append((rise, fall))
    return found


def out_of_order(gaps):
    """Names and values of the designed gaps, in s, that are not positive."""
    return [f"{name} {value / PS:.0f} ps" for name, value in gaps.items() if not value > 0]


def pending_miss(case):
    """Whether signoff/pending lists a case of these tests as failing (miss:hazards:CASE)."""
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return f"miss:hazards:{case}" in rows


def test_out_of_order_names_every_gap_not_positive():
    gaps = {"late": 1 * PS, "even": 0.0, "early": -1 * PS, "lost": math.nan, "next": 250 * PS}
    assert out_of_order(gaps) == ["even 0 ps", "early -1 ps", "lost nan ps"]
    assert out_of_order({"first": -2 * PS, "second": 3 * PS}) == ["first -2 ps"]
    assert out_of_order({"first": 3 * PS, "second": -2 * PS}) == ["second -2 ps"]


# precharge brought forward

def test_precharge_brought_forward_against_a_written_zero(tmp_path):
    cycles = [(1, 1, 0, 0x00)]
    initial = list(BENCH.INITIAL)
    initial[0] = 0xFF
    start = BENCH.edge(0) * NS
    fall = start + PERIOD / 2

    library = model_library(tmp_path, netlists())
    designed = simulate(tmp_path / "designed", library, cycles, initial, NETLISTS / "ctrl.spice")
    found = errors(designed, cycles, initial)
    assert not found, f"designed timing: {describe(found)}"
    order = writepath.end_order(designed, cycles, [start], PERIOD, VDD)[0]
    pchb, slope = edge_times(designed, "v(pchb)", fall, rising=False)
    print(f"\ndesigned: PCHB falls {(pchb - fall) / PS:.0f} ps after CLK, 10-90 % in {slope / PS:.0f} ps, "
          f"{(pchb - order['wl']) / PS:.0f} ps after WL0, {(pchb - order['release']) / PS:.0f} ps after the "
          "drivers' release; highest written 0 {:.2f} V (bit {})".format(*highest_zero(designed, 0, fall)))
    late = out_of_order({"PCHB after CLK falls": pchb - fall, "PCHB after WL0 falls": pchb - order["wl"],
                         "PCHB after the drivers' release": pchb - order["release"]})
    assert not late, f"designed timing out of order: {', '.join(late)}"

    # Precharge alone takes the replayed PCHB. ctrl's own PCHB keeps a precharge row
    # as its load, so that its write-enable gate still sees the designed edge.
    precharge_load = "xpchbload PCHBD " + "VDD " * (BENCH.COLUMNS + 2) + "VSS precharge"
    ctrl = ctrl_copy(tmp_path, "PCHB", "PCHBD", inputs=True, added=[precharge_load])

    def early(shift):
        time, values = replay(designed["time"], designed["v(pchb)"], [(fall, fall + PERIOD / 4)], shift * PS)
        return simulate(tmp_path / f"early{shift}", library, cycles, initial, ctrl,
                        extra=[source("pchb", "pchb", time, values)], probes=["v(xctrl.pchbd)"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(SHIFTS, pool.map(early, SHIFTS)))

    flipped, moved = {}, {}
    for shift, waves in runs.items():
        replayed, _ = edge_times(waves, "v(pchb)", fall, rising=False)
        own, _ = edge_times(waves, "v(xctrl.pchbd)", fall, rising=False)
        order = writepath.end_order(waves, cycles, [start], PERIOD, VDD)[0]
        flipped[shift] = errors(waves, cycles, initial)
        print(f"{shift} ps earlier: PCHB falls {(replayed - fall) / PS:.0f} ps after CLK, "
              f"{(replayed - order['wl']) / PS:.0f} ps after WL0, {(replayed - order['release']) / PS:.0f} ps "
              f"after the release, ctrl's own PCHB {(own - pchb) / PS:+.0f} ps from designed; "
              "highest written 0 {:.2f} V (bit {}); ".format(*highest_zero(waves, 0, fall))
              + (describe(flipped[shift]) or "every 0 kept"))
        assert replayed == pytest.approx(pchb - shift * PS, abs=EDGE_TOLERANCE), f"{shift} ps: replayed PCHB edge"
        moved[shift] = own - pchb
    assert not flipped[0], f"0 ps replay: {describe(flipped[0])}"

    # The early precharge pulls the bitlines up under the drivers' gates, which couples into
    # WDE and can move ctrl's own PCHB by a few ps. A listed miss expects that here.
    kept = all(abs(shift) <= EDGE_TOLERANCE for shift in moved.values())
    if pending_miss("precharge_own_edge"):
        assert not kept, "ctrl's own PCHB keeps its edge: drop miss:hazards:precharge_own_edge from signoff/pending"
    else:
        assert kept, "ctrl's own PCHB edge moved by " + ", ".join(
            f"{(value / PS):+.1f} ps at {shift} ps" for shift, value in moved.items())


# access clock moved earlier

def test_early_access_clock_over_cycles_10_to_13(tmp_path):
    # reads put the complement of the word read on DIN
    cycles = [(1, 1, 15, 0xAA), (1, 0, 0, 0xAA), (1, 0, 15, 0x55), (1, 1, 0, 0x01)]
    initial = list(BENCH.INITIAL)
    initial[0], initial[15] = 0x55, 0xFF

    # The deck starts at cycle 10 with the registers holding the write of w0 = 55 from
    # cycle 9, not at rest after CE low, because an early ACLK at the cycle 10 edge must
    # find WE, DIN and ADDR as the pattern leaves them.
    data = {f"d{bit}": (0x55 >> bit) & 1 for bit in range(BENCH.COLUMNS)}
    complement = {f"xctrl.db{bit}": 1 - level for bit, level in enumerate(data.values())}
    address = {f"xdec.a{bit}": 0 for bit in range(4)} | {f"xdec.a{bit}b": 1 for bit in range(4)}
    written = data | complement | address
    registers = dict(BENCH.REGISTERS, weq=1, weqb=0)
    state = ".ic " + " ".join(f"v({net})={'{vdd}' if level else 0}" for net, level in written.items())
    held = {**{f"xctrl.{net}": level for net, level in registers.items()}, **written}
    library = model_library(tmp_path, netlists())

    def run(folder, ctrl, extra=()):
        waves = simulate(folder, library, cycles, initial, ctrl, extra=[state, *extra],
                         probes=[f"v({net})" for net in held], registers=registers)
        before = BENCH.edge(0) * NS - 1 * NS
        for net, level in held.items():
            volts = float(np.interp(before, waves["time"], waves[f"v({net})"]))
            assert abs(volts - level * VDD) < 0.1 * VDD, f"{folder.name}: {net} at {volts:.2f} V before cycle 10"
        return waves

    designed = run(tmp_path / "designed", NETLISTS / "ctrl.spice")
    found = errors(designed, cycles, initial)
    assert not found, f"designed timing: {describe(found, FIRST_CYCLE)}"
    edges = aclk_edges(designed, cycles)
    print()
    gaps = {}
    for cycle, (rise, fall) in enumerate(edges):
        edge = BENCH.edge(cycle) * NS
        print(f"designed, cycle {FIRST_CYCLE + cycle}: ACLK rises {(rise - edge) / PS:.0f} ps after CLK "
              f"({rise / NS:.3f} ns) and falls {(fall - edge - PERIOD / 2) / PS:.0f} ps after CLK "
              f"({fall / NS:.3f} ns)")
        gaps[f"cycle {FIRST_CYCLE + cycle}: ACLK rises after CLK"] = rise - edge
        gaps[f"cycle {FIRST_CYCLE + cycle}: ACLK falls after CLK"] = fall - edge - PERIOD / 2
    late = out_of_order(gaps)
    assert not late, f"designed timing out of order: {', '.join(late)}"
    cycle, row, bit, volts = nearest_flip(designed, cycles, initial)
    print(f"designed: nearest to flipping cycle {FIRST_CYCLE + cycle}, word {row}, bit {bit} at {volts:.2f} V")

    # Every ACLK input, the row gates of rowdec16 and ctrl's own gates alike, takes the replay.
    ctrl = ctrl_copy(tmp_path, "ACLK", "ACLKD", inputs=False)
    windows = [(BENCH.edge(cycle) * NS, BENCH.edge(cycle) * NS + PERIOD / 4) for cycle in range(len(cycles))]

    def early(shift):
        time, values = replay(designed["time"], designed["v(aclk)"], windows, shift * PS)
        return run(tmp_path / f"early{shift}", ctrl, extra=[source("aclk", "aclk", time, values)])

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(SHIFTS, pool.map(early, SHIFTS)))

    flipped = {}
    for shift, waves in runs.items():
        for cycle, ((rise, fall), (designed_rise, designed_fall)) in enumerate(zip(aclk_edges(waves, cycles), edges)):
            name = f"{shift} ps, cycle {FIRST_CYCLE + cycle}"
            assert rise == pytest.approx(designed_rise - shift * PS, abs=EDGE_TOLERANCE), f"{name}: ACLK rise"
            assert fall == pytest.approx(designed_fall, abs=EDGE_TOLERANCE), f"{name}: ACLK fall"
        flipped[shift] = errors(waves, cycles, initial)
        cycle, row, bit, volts = nearest_flip(waves, cycles, initial)
        print(f"{shift} ps earlier: nearest to flipping cycle {FIRST_CYCLE + cycle}, word {row}, bit {bit} at "
              f"{volts:.2f} V; " + (describe(flipped[shift], FIRST_CYCLE) or "every bit kept"))
    assert not flipped[0], f"0 ps replay: {describe(flipped[0], FIRST_CYCLE)}"
