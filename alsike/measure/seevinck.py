"""Read SNM of bitcell7t by Seevinck's noise-source method."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from alsike.measure.snm import load_sweep

CELL = "bitcell7t"
GATE_A = "QIN"
GATE_B = "QBIN"
SWEEP_FILE = "seevinck.txt"

DECK = """\
bitcell7t read SNM by noise sources
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include {netlist}
.param vdd = {vdd}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
X1 bl wl w wb vdd vss {cell}

* read bias
Vbl bl 0 {{vdd}}
Vwl wl 0 {{vdd}}
Vw w 0 0
Vwb wb 0 {{vdd}}

* noise sources
* Inverter A sees Q + Vn and inverter B sees QB - Vn, so both push the stored
* 0 towards a 1 and the largest Vn that the cell survives is the square of
* the Q = 0 lobe. The sweep starts at -VDD/2, where the stored 0 is the only
* state, and the DC continuation follows that state until it vanishes.
Vn noise 0 0
En1 x1.{gate_a} x1.q noise 0 1
En2 x1.{gate_b} x1.qb noise 0 -1

.control
set num_threads=1
dc vn {start} {stop} {step}
wrdata {sweep_file} v(x1.q)
.endc

.end
"""


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cut_loop(netlist):
    """The cell's netlist with the gate nets of inverter A (Q) and inverter B (QB) renamed."""
    if re.search(rf"(?i)(?<![\w.]){GATE_A}(?![\w.])|(?<![\w.]){GATE_B}(?![\w.])", netlist):
        raise ValueError(f"the netlist already has a net {GATE_A} or {GATE_B}")

    renamed = {"q": 0, "qb": 0}
    lines, inside = [], False
    for line in _logical_lines(netlist):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
        elif first == ".ends":
            inside = False
        elif inside and first[:1] in ("x", "m") and len(words) > 5 and words[2].lower() in renamed:
            gate = words[2].lower()
            renamed[gate] += 1
            line = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", lambda match: match[1] + (GATE_A if gate == "q" else GATE_B), line)
        lines.append(line)

    if renamed != {"q": 2, "qb": 2}:
        raise ValueError(f"expected two transistors gated by Q and two by QB in .subckt {CELL}, "
                         f"found {renamed['q']} and {renamed['qb']}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder, and return its log. Any ngspice error raises RuntimeError."""
    folder = Path(folder)
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set, so the sky130A models can't be found")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return log


def surviving_noise(noise, q, vdd):
    """The largest swept Vn at which Q still holds the 0, in volts."""
    noise, q = np.asarray(noise, dtype=float), np.asarray(q, dtype=float)
    high = q > vdd / 2
    if high[0]:
        raise ValueError(f"the noise sweep does not start from the stored 0 (Q = {q[0]:.3f} V at Vn = {noise[0]:.3f} V)")
    if not high.any():
        raise ValueError(f"the cell never flipped up to Vn = {noise[-1]:.3f} V")
    return float(noise[np.argmax(high) - 1])


def noise_margin(netlist_path, folder, corner="tt", vdd=1.8, step=0.5e-3):
    """Seevinck's SNM of the stored 0 during a read, in volts, from a copy of the netlist with its loop cut."""
    folder = Path(folder)
    netlist = folder / f"{CELL}_cut.spice"
    netlist.write_text(cut_loop(Path(netlist_path).read_text()))

    deck = folder / "seevinck.sp"
    deck.write_text(DECK.format(corner=corner, netlist=netlist.name, vdd=vdd, cell=CELL, gate_a=GATE_A, gate_b=GATE_B,
                                start=-vdd / 2, stop=vdd / 2, step=step, sweep_file=SWEEP_FILE))
    run_ngspice(deck, folder)

    noise, q = load_sweep(folder / SWEEP_FILE)
    return surviving_noise(noise, q, vdd)
