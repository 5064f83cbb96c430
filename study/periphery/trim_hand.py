#!/usr/bin/env python3
"""Hand figures of the trim delay from RE to SAE at codes 0 and 7, at tt, 1.8 V and 27 C, to hold trimdelay.csv.

Writes trim_hand.csv in this folder. Run from the project root (one ngspice operating point, a few seconds):

    python3 study/periphery/trim_hand.py
"""

import csv
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from alsike import spice  # noqa: E402
from alsike.source import commit  # noqa: E402
from hand import VDD, HandError, run_deck, slope_factor, stage_delays  # noqa: E402

SOURCES = ("study/periphery/trim_hand.py", "study/periphery/hand.py")
TABLE = HERE / "trim_hand.csv"
EDGE = 100           # ps, 0 to 100 % of RE in the trimdelay bench
STAGES = 14

# Net capacitance at tt, fF, by code. Each is the imaginary part of an AC current at 10 MHz
# into the net of the extracted trimdelay (sign-off extraction of commit dcc843c), with SAE
# on the CK pins of eight extracted dff_n420_p630 as in the bench, TRIM at the code and RE
# at the level that puts the chain ahead of the net in step with it. The figure is the mean
# of the net held low and held high, so gate loads, diffusions and wiring all count and
# every coupling counts as to ground.
# The driving stage's own X and Z nodes were held at VSS and VDD in these runs, to leave
# them out of its load. They start and end a transition at their rail and lend the output
# charge early on. Left free, they add about 0.65 fF to a stage output at code 0 and 1.1 fF
# at code 7, and code 7 comes out 18 % slower than the extracted bench (46 % with 0.5 um
# weak devices).
#   net     code 0   code 7
#   S0       3.65     3.65
#   S1       3.62     3.62
#   S2       3.65     3.65
#   S3       3.64     3.55
#   S4       3.70     3.61
#   S5       3.54     3.63
#   S6       3.56     3.56
#   S7       3.65     3.65
#   S8       3.56     3.64
#   S9       3.57     3.57
#   S10      3.69     3.69
#   S11      3.67     3.67
#   S12      3.64     3.55
#   S13      3.13     3.22     xsaen's input only
#   SAEN     6.08     6.21     xsae, three fingers
#   SAE     17.43    17.43     with the eight flip-flop clocks
CAPACITANCE = {
    0: {"S0": 3.65, "S1": 3.62, "S2": 3.65, "S3": 3.64, "S4": 3.70, "S5": 3.54, "S6": 3.56, "S7": 3.65,
        "S8": 3.56, "S9": 3.57, "S10": 3.69, "S11": 3.67, "S12": 3.64, "S13": 3.13, "SAEN": 6.08, "SAE": 17.43},
    7: {"S0": 3.65, "S1": 3.62, "S2": 3.65, "S3": 3.55, "S4": 3.61, "S5": 3.63, "S6": 3.56, "S7": 3.65,
        "S8": 3.64, "S9": 3.57, "S10": 3.69, "S11": 3.67, "S12": 3.55, "S13": 3.22, "SAEN": 6.21, "SAE": 17.43},
}

# Pull paths of one finger, with their gates at the rail and the output held at the far
# rail and at VDD/2. A starved stage's path is its input device NA or PA in series with the
# foot or head that the code leaves on (T high at code 7, TB high at code 0).
#   kind    path                                             device that turns it on
#   na_ns   NA over NS, two nfet_01v8 0.42/0.15              n
#   na_nw   NA over NW, nfet_01v8 0.42/0.15 over 0.42/0.25   n
#   pa_ps   PA under PS, two pfet_01v8 0.63/0.15             ps
#   pa_pw   PA under PW, pfet_01v8 0.63/0.15 under 0.42/0.25 ps
#   n       nfet_01v8 0.42/0.15 (xsaen)                      n
#   p       pfet_01v8_hvt 0.63/0.15 (xsae)                   p
PATHS = {
    "na_ns": ("Xa{k} o{k} vdd x{k} 0 {nfet} w=0.42 l=0.15", "Xb{k} x{k} vdd 0 0 {nfet} w=0.42 l=0.15"),
    "na_nw": ("Xa{k} o{k} vdd x{k} 0 {nfet} w=0.42 l=0.15", "Xb{k} x{k} vdd 0 0 {nfet} w=0.42 l=0.25"),
    "pa_ps": ("Xa{k} o{k} 0 z{k} vdd {pfet} w=0.63 l=0.15", "Xb{k} z{k} 0 vdd vdd {pfet} w=0.63 l=0.15"),
    "pa_pw": ("Xa{k} o{k} 0 z{k} vdd {pfet} w=0.63 l=0.15", "Xb{k} z{k} 0 vdd vdd {pfet} w=0.42 l=0.25"),
    "n": ("Xa{k} o{k} vdd 0 0 {nfet} w=0.42 l=0.15",),
    "p": ("Xa{k} o{k} 0 vdd vdd {hvt} w=0.63 l=0.15",),
}
TURNS_ON = {"na_ns": "n", "na_nw": "n", "pa_ps": "ps", "pa_pw": "ps", "n": "n", "p": "p"}
PULLS_UP = {"pa_ps", "pa_pw", "p"}
NFET, PFET, HVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# The stage model is hand.py's: C x (VDD/2) / I, I the mean of the path's two currents,
# plus k x T for the input's ramp, T being the source's edge or the stage before's
# C x VDD / I. RE rises, so S0 falls and the edge alternates down the chain to SAE rising.
#   kind     I at VDD, VDD/2 (uA)   mean     k      (printed by the run, tt)
#   na_ns    108.4,  98.2           103.3    0.23
#   na_nw     66.0,  61.1            63.6    0.23
#   pa_ps     53.3,  45.5            49.4    0.24
#   pa_pw     19.7,  18.3            19.0    0.24
#   n        184.9, 164.1           174.5    0.23
#   p         84.0,  69.4            76.7    0.28


def stages(code):
    """(net, path, fingers) from RE to SAE at code 0 (every stage at full current) or 7 (every stage starved)."""
    fall, rise = {0: ("na_ns", "pa_ps"), 7: ("na_nw", "pa_pw")}[code]
    chain = [(f"S{stage}", rise if stage % 2 else fall, 1) for stage in range(STAGES)]
    return chain + [("SAEN", "n", 1), ("SAE", "p", 3)]


DECK = """trim hand figures: drive currents, threshold and alpha
.lib {library} tt
.temp 27
.param vdd = {vdd}

Vdd vdd 0 {{vdd}}
{paths}

* alpha: drain at the far rail, gate at VDD and 0.75 VDD
{alpha}

.control
set num_threads=1
set numdgt=7
op
{prints}
.endc
.end
"""
# device that turns a path on: model, width, pulls up
DEVICES = {"n": (NFET, 0.42, False), "ps": (PFET, 0.63, True), "p": (HVT, 0.63, True)}


# operating points

def deck():
    paths, alpha, prints = [], [], []
    for kind, lines in PATHS.items():
        up = kind in PULLS_UP
        for side, level in (("full", "0" if up else "{vdd}"), ("half", "{vdd/2}")):
            k = f"{kind}_{side}"
            paths += [line.format(k=k, nfet=NFET, pfet=PFET, hvt=HVT) for line in lines]
            paths.append(f"Vo{k} o{k} 0 {level}")
            prints.append(f"let i_{k} = {'' if up else '-'}i(vo{k})")
    for device, (model, width, up) in DEVICES.items():
        rail, drain, on, low = ("vdd", "0", "0", "{0.25 * vdd}") if up else ("0", "{vdd}", "vdd", "{0.75 * vdd}")
        alpha += [f"X{device}a {device}a {on} {rail} {rail} {model} w={width} l=0.15",
                  f"V{device}a {device}a 0 {drain}",
                  f"X{device}b {device}b {device}g {rail} {rail} {model} w={width} l=0.15",
                  f"V{device}b {device}b 0 {drain}",
                  f"V{device}g {device}g 0 {low}"]
        sign = "" if up else "-"
        prints += [f"let vt_{device} = abs(@m.x{device}a.m{model}[vth])",
                   f"let i_{device}_vdd = {sign}i(v{device}a)", f"let i_{device}_low = {sign}i(v{device}b)"]
    names = [line.split()[1] for line in prints]
    prints.append("print " + " ".join(names))
    return DECK.format(library=spice.pdk_library(HandError), vdd=VDD, paths="\n".join(paths),
                       alpha="\n".join(alpha), prints="\n".join(prints)), names


def operating_points():
    """name: value of the deck's printed figures, from one ngspice run in a scratch folder."""
    text, names = deck()
    return run_deck(text, names, "trim_hand.sp")


# stage model

def currents(points):
    return {kind: (points[f"i_{kind}_full"] + points[f"i_{kind}_half"]) / 2 for kind in PATHS}


def factors(points):
    return {device: slope_factor(points[f"vt_{device}"], points[f"i_{device}_vdd"], points[f"i_{device}_low"])[0]
            for device in DEVICES}


def chain(code, points, edge=EDGE):
    """(delay in ps, [(net, C fF, I uA, ps)]) from RE at half supply to SAE at half supply."""
    return stage_delays(stages(code), CAPACITANCE[code], currents(points), factors(points), TURNS_ON, edge)


def describe(rows):
    return "; ".join(f"{net} {c:.2f} fF {i:.1f} uA {t:.0f} ps" for net, c, i, t in rows)


def figures(points):
    """[(figure, table, hand ps, inputs)] at tt, 1.8 V and 27 C."""
    found = []
    for code in (0, 7):
        delay, rows = chain(code, points)
        found.append((f"t_code{code}", "trimdelay.csv", delay, describe(rows)))
    return found


def main():
    points = operating_points()
    for kind, current in currents(points).items():
        print(f"{kind}: {points[f'i_{kind}_full'] * 1e6:.1f}, {points[f'i_{kind}_half'] * 1e6:.1f} uA, "
              f"mean {current * 1e6:.1f} uA")
    for device in DEVICES:
        factor, alpha = slope_factor(points[f"vt_{device}"], points[f"i_{device}_vdd"], points[f"i_{device}_low"])
        print(f"{device}: Vt {points[f'vt_{device}']:.3f} V, alpha {alpha:.2f}, k {factor:.3f}")
    rows = figures(points)
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# generated by study/periphery/trim_hand.py on {commit(ROOT, SOURCES)}\n")
        writer = csv.writer(handle)
        writer.writerow(["figure", "table", "corner", "vdd", "temp", "hand_ps", "inputs"])
        for figure, table, value, inputs in rows:
            writer.writerow([figure, table, "tt", "1.8", "27", f"{value:.1f}", inputs])
            print(f"{figure} = {value:.1f} ps ({table})")


if __name__ == "__main__":
    main()
