#!/usr/bin/env python3
"""Hand figures of the decode and write-path timing at tt, 1.8 V and 27 C, to hold wl_timing.csv and writepath.csv.

Writes hand.csv in this folder. Run from the project root (one ngspice operating point, a few seconds):

    python3 study/periphery/hand.py
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from alsike import spice  # noqa: E402
from alsike.source import commit  # noqa: E402

SOURCES = ("study/periphery/hand.py",)
TABLE = HERE / "hand.csv"
VDD = 1.8
EDGE = 50            # ps, 0 to 100 % of the benches' CLK, CK and ACLK sources

# Net capacitance at tt, fF. Each is the imaginary part of an AC current at 10 MHz into
# the net of the extracted blocks (sign-off extraction of commit 80324e8), wired as in the
# write-path bench with the array's row lines as their loads from row_load.csv, so a
# net's gate loads, diffusions and wiring all count, and every coupling counts as to
# ground. The figure is the mean of the net held low and held high. Where a kind of net
# repeats (registers, predecoded lines, rows), the heaviest is taken.
#   net            C      what it is
#   clkb          13.15   ctrl, CLK inverted, into the two CK drivers
#   ck            51.91   CK of ctrl and rowdec16 together
#   reg_ckb       10.60   a register's own clock inverter
#   reg_ckp        8.74   its second clock inverter
#   reg_s          6.98   slave node
#   a             10.36   Q, the address bit (A2)
#   ab             6.11   QB (A1B)
#   pn             6.57   predecoder NAND2 output (PB0N)
#   line          45.57   predecoded line (PA3), met4 with eight NAND3 inputs
#   wln            8.31   WL gate output (WLN15)
#   wl            17.29   WL[15], with the array's 11.35 fF
#   toggle_ckb    10.14   ctrl, the toggle register's clock inverters and slave
#   toggle_ckp     8.63
#   toggle_s       6.82
#   ta            20.52   TA, Q of the toggle register
#   tab            8.34   TAB, its QB
#   rbn            5.61   replica NAND2 output
#   rb            22.98   replica line RB, with its three NAND3 loads
#   aclkn         13.28   NOR2 of RA and RB
#   aclk         101.50   ACLK of ctrl and rowdec16 together
#   wde           24.18   WDE of ctrl and writedrv together
#   wdeb          15.56   WDEB inside writedrv
#   wdex           5.05   ctrl's copy of WDEB
#   pchi           4.35
#   pchn           6.51
#   pchb          30.79   PCHB of ctrl and precharge together
CAPACITANCE = {
    "clkb": 13.15, "ck": 51.91, "reg_ckb": 10.60, "reg_ckp": 8.74, "reg_s": 6.98, "a": 10.36, "ab": 6.11,
    "pn": 6.57, "line": 45.57, "wln": 8.31, "wl": 17.29, "toggle_ckb": 10.14, "toggle_ckp": 8.63,
    "toggle_s": 6.82, "ta": 20.52, "tab": 8.34, "rbn": 5.61, "rb": 22.98, "aclkn": 13.28, "aclk": 101.50,
    "wde": 24.18, "wdeb": 15.56, "wdex": 5.05, "pchi": 4.35, "pchn": 6.51, "pchb": 30.79,
}

# Drive of one finger of each pull path, with its gates at the rail and its output held
# at the far rail and at VDD/2 (the two sides of each pair), as a stage sees it while its
# output swings to half supply. The slave pull paths are the feeding inverter's device in
# series with an open transmission gate (nfet 0.42 um beside an hvt pfet 0.63 um).
#   kind      path                                    device that turns it on
#   n         nfet_01v8 0.42/0.15                     n
#   p         pfet_01v8_hvt 0.63/0.15                 p
#   n2        two nfet_01v8 0.42/0.15 in series       n
#   n3        three nfet_01v8 0.65/0.15 in series     n
#   tg_down   nfet 0.42, then the gate                n (the gate's nfet, on CKP)
#   tg_up     pfet 0.63, then the gate                p (the gate's pfet, on CKB)
PATHS = {
    "n": ("Xa{k} o{k} vdd 0 0 {nfet} w=0.42 l=0.15",),
    "p": ("Xa{k} o{k} 0 vdd vdd {pfet} w=0.63 l=0.15",),
    "n2": ("Xa{k} o{k} vdd x{k} 0 {nfet} w=0.42 l=0.15", "Xb{k} x{k} vdd 0 0 {nfet} w=0.42 l=0.15"),
    "n3": ("Xa{k} o{k} vdd x{k} 0 {nfet} w=0.65 l=0.15", "Xb{k} x{k} vdd y{k} 0 {nfet} w=0.65 l=0.15",
           "Xc{k} y{k} vdd 0 0 {nfet} w=0.65 l=0.15"),
    "tg_down": ("Xa{k} x{k} vdd 0 0 {nfet} w=0.42 l=0.15", "Xb{k} o{k} vdd x{k} 0 {nfet} w=0.42 l=0.15",
                "Xc{k} o{k} 0 x{k} vdd {pfet} w=0.63 l=0.15"),
    "tg_up": ("Xa{k} x{k} 0 vdd vdd {pfet} w=0.63 l=0.15", "Xb{k} o{k} vdd x{k} 0 {nfet} w=0.42 l=0.15",
              "Xc{k} o{k} 0 x{k} vdd {pfet} w=0.63 l=0.15"),
}
TURNS_ON = {"n": "n", "p": "p", "n2": "n", "n3": "n", "tg_down": "n", "tg_up": "p"}
PULLS_UP = {"p", "tg_up"}
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# A stage's delay is C x (VDD/2) / I, with I the mean of its path's two currents, plus
# k x T for its input's ramp (Sakurai and Newton, "Alpha-power law MOSFET model", IEEE
# JSSC 25(2), 1990). T is the 0 to 100 % ramp of the stage before, C x VDD / I, or the
# source's edge, and k = 1/2 - (1 - Vt/VDD) / (1 + alpha) of the device that turns on,
# with Vt and alpha from its operating points at VGS = VDD and 0.75 VDD. A step model
# alone came out 35 to 40 % fast on the register path, where every stage sees a ramp as
# long as its own swing.
#   kind      I at VDD, VDD/2 (uA)   mean     k      (printed by the run, tt)
#   n         184.9, 164.1           174.5    0.23
#   p          84.0,  69.4            76.7    0.28
#   n2        108.4,  98.2           103.3    0.23
#   n3        122.8, 112.7           117.7    0.23
#   tg_down   143.3,  98.3           120.8    0.23
#   tg_up      81.3,  36.1            58.7    0.28
#
# Stages (net, path, fingers). Each chain starts from a source edge and every stage takes
# the one before it as its input. The slave rises through the gate's pfet, which CKB opens
# before CKP rises, so the QB path leaves CKP out.
REGISTER_Q = [("reg_ckb", "n", 1), ("reg_ckp", "p", 1), ("reg_s", "tg_down", 1), ("a", "p", 1),
              ("pn", "n2", 1), ("line", "p", 2)]
REGISTER_QB = [("reg_ckb", "n", 1), ("reg_s", "tg_up", 1), ("a", "n", 1), ("ab", "p", 1),
               ("pn", "n2", 1), ("line", "p", 2)]
CLOCK = [("clkb", "n", 2), ("ck", "p", 6)]
REPLICA = [("toggle_ckb", "n", 1), ("toggle_s", "tg_up", 1), ("ta", "n", 1), ("tab", "p", 1), ("rbn", "n2", 1),
           ("rb", "p", 2), ("aclkn", "n", 1), ("aclk", "p", 6)]
REPLICA_Q = [("toggle_ckb", "n", 1), ("toggle_ckp", "p", 1), ("toggle_s", "tg_down", 1), ("ta", "p", 1),
             ("rbn", "n2", 1), ("rb", "p", 2), ("aclkn", "n", 1), ("aclk", "p", 6)]
ROW = [("wln", "n3", 1), ("wl", "p", 3)]
# End of a write: WDE falls, WDEB (writedrv) and WDEX (ctrl) rise from it, and PCHB
# falls three gates after WDEX.
PRECHARGE = [("wde", "n", 2), ("wdex", "p", 1), ("pchi", "n2", 1), ("pchn", "p", 1), ("pchb", "n", 2)]
RELEASE = [("wde", "n", 2), ("wdeb", "p", 2)]

DECK = """hand figures: drive currents, threshold and alpha
.lib {library} tt
.temp 27
.param vdd = {vdd}

Vdd vdd 0 {{vdd}}
{paths}

* alpha: drain at the far rail, gate at VDD and 0.75 VDD
Xna na vdd 0 0 {nfet} w=0.42 l=0.15
Vna na 0 {{vdd}}
Xnb nb ng 0 0 {nfet} w=0.42 l=0.15
Vnb nb 0 {{vdd}}
Vng ng 0 {{0.75 * vdd}}
Xpa pa 0 vdd vdd {pfet} w=0.63 l=0.15
Vpa pa 0 0
Xpb pb pg vdd vdd {pfet} w=0.63 l=0.15
Vpb pb 0 0
Vpg pg 0 {{0.25 * vdd}}

* WL driver finger at 10, 50 and 90 % of the WL swing
{rise}

.control
set num_threads=1
set numdgt=7
op
{prints}
.endc
.end
"""
NUMBER = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class HandError(RuntimeError):
    pass


# operating points

def deck():
    paths, prints = [], []
    for kind, lines in PATHS.items():
        for side, level in (("full", "0" if kind in PULLS_UP else "{vdd}"), ("half", "{vdd/2}")):
            k = f"{kind}_{side}"
            paths += [line.format(k=k, nfet=NFET, pfet=PFET) for line in lines]
            paths.append(f"Vo{k} o{k} 0 {level}")
            sign = "" if kind in PULLS_UP else "-"
            prints.append(f"let i_{k} = {sign}i(vo{k})")
    rise = []
    for percent in (10, 50, 90):
        rise += [f"Xw{percent} w{percent} 0 vdd vdd {PFET} w=0.63 l=0.15",
                 f"Vw{percent} w{percent} 0 {{{percent / 100} * vdd}}"]
        prints.append(f"let i_rise_{percent} = i(vw{percent})")
    prints += ["let vt_n = @m.xna.m{0}[vth]".format(NFET), "let vt_p = abs(@m.xpa.m{0}[vth])".format(PFET),
               "let i_n_vdd = -i(vna)", "let i_n_low = -i(vnb)", "let i_p_vdd = i(vpa)", "let i_p_low = i(vpb)"]
    names = [line.split()[1] for line in prints]
    prints.append("print " + " ".join(names))
    return DECK.format(library=spice.pdk_library(HandError), vdd=VDD, paths="\n".join(paths), rise="\n".join(rise),
                       nfet=NFET, pfet=PFET, prints="\n".join(prints)), names


def operating_points():
    """name: value of the deck's printed figures, from one ngspice run in a scratch folder."""
    text, names = deck()
    return run_deck(text, names, "hand.sp")


def run_deck(text, names, file_name):
    """name: value of the printed names of one operating-point deck, run by ngspice in a scratch folder. Every
    name must be printed, finite, and positive where it is a current (i_...)."""
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / file_name).write_text(text)
        done = subprocess.run(["ngspice", "-b", file_name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        raise HandError(f"ngspice exited with {done.returncode}: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    found = {}
    for line in done.stdout.splitlines():
        match = NUMBER.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name]) or (name.startswith("i_") and found[name] <= 0)]
    if bad:
        raise HandError(f"not a positive current: {', '.join(bad)}")
    return found


def slope_factor(vt, high, low):
    """Sakurai and Newton's k from the threshold and the currents at VGS = VDD and 0.75 VDD."""
    alpha = math.log(high / low) / math.log((VDD - vt) / (0.75 * VDD - vt))
    return 0.5 - (1 - vt / VDD) / (1 + alpha), alpha


# stage model

def currents(points):
    return {kind: (points[f"i_{kind}_full"] + points[f"i_{kind}_half"]) / 2 for kind in PATHS}


def chain(stages, points, edge=EDGE):
    """(delay in ps, [(net, C fF, I uA, ps)]) of stages in series from a source edge of edge ps."""
    factor = {"n": slope_factor(points["vt_n"], points["i_n_vdd"], points["i_n_low"])[0],
              "p": slope_factor(points["vt_p"], points["i_p_vdd"], points["i_p_low"])[0]}
    return stage_delays(stages, CAPACITANCE, currents(points), factor, TURNS_ON, edge)


def stage_delays(stages, capacitance, drive, factor, turns_on, edge):
    """(delay in ps, [(net, C fF, I uA, ps)]) of stages (net, path, fingers) in series from a source edge of edge
    ps: C in fF by net, drive in A by path, the slope factor by the device that turns_on gives for a path."""
    ramp, total, rows = edge, 0.0, []
    for net, kind, fingers in stages:
        farads = capacitance[net] * 1e-15
        current = drive[kind] * fingers
        step = farads * (VDD / 2) / current
        delay = step * 1e12 + factor[turns_on[kind]] * ramp
        rows.append((net, farads * 1e15, current * 1e6, delay))
        total += delay
        ramp = 2 * step * 1e12
    return total, rows


def rise_time(points):
    """10 to 90 % of WL by Simpson's rule over 1/I of the three driver fingers at 10, 50 and 90 % of the swing."""
    inverse = [1 / (3 * points[f"i_rise_{percent}"]) for percent in (10, 50, 90)]
    per_volt = (inverse[0] + 4 * inverse[1] + inverse[2]) / 6
    return CAPACITANCE["wl"] * 1e-15 * 0.8 * VDD * per_volt * 1e12, 0.8 * VDD / per_volt * 1e6


def describe(rows):
    return "; ".join(f"{net} {c:.2f} fF {i:.1f} uA {t:.0f} ps" for net, c, i, t in rows)


def figures(points):
    """[(figure, table, hand ps, inputs)] at tt, 1.8 V and 27 C."""
    found = []

    # register and predecode, from an ideal CK (decode bench) and from CLK through ctrl
    paths = {name: chain(stages, points) for name, stages in (("Q", REGISTER_Q), ("QB", REGISTER_QB))}
    name = max(paths, key=lambda key: paths[key][0])
    found.append(("t_ck_predecode_max_ps", "wl_timing.csv", paths[name][0],
                  f"slower register path {name}: {describe(paths[name][1])}"))
    clocked = {key: chain(CLOCK + stages, points) for key, stages in (("Q", REGISTER_Q), ("QB", REGISTER_QB))}
    name = max(clocked, key=lambda key: clocked[key][0])
    found.append(("t_clk_predecode_ps", "writepath.csv", clocked[name][0],
                  f"slower register path {name}: {describe(clocked[name][1])}"))

    # ACLK to WL at half supply, and the WL rise
    delay, rows = chain(ROW, points)
    found.append(("t_aclk_wl_max_ps", "wl_timing.csv", delay, describe(rows)))
    rise, current = rise_time(points)
    found.append(("t_wl_rise_max_ps", "wl_timing.csv", rise,
                  f"wl {CAPACITANCE['wl']:.2f} fF over 1.44 V at {current:.1f} uA, the harmonic mean over the swing"))

    # drivers released to PCHB falling
    precharge, rows = chain(PRECHARGE, points)
    release, released = chain(RELEASE, points)
    found.append(("gap_release_pchb_ps", "writepath.csv", precharge - release,
                  f"PCHB {describe(rows)}; less WDEB {describe(released)}"))

    # ACLK after the last predecoded line: the faster replica path less the slower address path
    replica = {key: chain(CLOCK + stages, points) for key, stages in (("QB", REPLICA), ("Q", REPLICA_Q))}
    name = min(replica, key=lambda key: replica[key][0])
    slowest = max(clocked, key=lambda key: clocked[key][0])
    found.append(("slack_aclk_ps", "writepath.csv", replica[name][0] - clocked[slowest][0],
                  f"faster replica path {name}: {describe(replica[name][1])}; less the address path {slowest}"))
    return found


def main():
    points = operating_points()
    for kind, current in currents(points).items():
        print(f"{kind}: {points[f'i_{kind}_full'] * 1e6:.1f}, {points[f'i_{kind}_half'] * 1e6:.1f} uA, "
              f"mean {current * 1e6:.1f} uA")
    for device in ("n", "p"):
        factor, alpha = slope_factor(points[f"vt_{device}"], points[f"i_{device}_vdd"], points[f"i_{device}_low"])
        print(f"{device}: Vt {points[f'vt_{device}']:.3f} V, alpha {alpha:.2f}, k {factor:.3f}")
    rows = figures(points)
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# generated by study/periphery/hand.py on {commit(ROOT, SOURCES)}\n")
        writer = csv.writer(handle)
        writer.writerow(["figure", "table", "corner", "vdd", "temp", "hand_ps", "inputs"])
        for figure, table, value, inputs in rows:
            writer.writerow([figure, table, "tt", "1.8", "27", f"{value:.1f}", inputs])
            print(f"{figure} = {value:.1f} ps ({table})")


if __name__ == "__main__":
    main()
