#!/usr/bin/env python3
"""Standby leakage of the periphery blocks, from their off transistors, against each block's own DC supply
current, and their total against the periphery's standby budget.

Run from the project root after make (about 150 core-seconds of ngspice time):

    python3 study/periphery/standby.py
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from alsike import spice  # noqa: E402
from alsike.source import commit  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
DEVICE_DECK = BENCHES / "device_leakage.sp"
TABLE = HERE / "standby.csv"
BUILD = ROOT / "build" / "study" / "periphery"
SOURCES = ("alsike", "benches", "cells/gates", "cells/rowdec16", "cells/ctrl", "cells/precharge", "cells/writedrv",
           "cells/sense", "cells/replica", "cells/trimdelay", "study/periphery/standby.py")

VDD = 1.8
PRIMITIVE = "sky130_fd_pr__"

# corner name: (model corner, temperature)
CORNERS = {"tt": ("tt", 27), "ff85": ("ff", 85)}

# figure of device_leakage.sp: (model, W, L), um; the reversed figure adds _reversed
DEVICES = {
    "nfet_w420": ("nfet_01v8", 0.42, 0.15),
    "nfet_w650": ("nfet_01v8", 0.65, 0.15),
    "nfet_w420_l250": ("nfet_01v8", 0.42, 0.25),
    "pfet_hvt_w420": ("pfet_01v8_hvt", 0.42, 0.15),
    "pfet_hvt_w630": ("pfet_01v8_hvt", 0.63, 0.15),
    "pfet_w420": ("pfet_01v8", 0.42, 0.15),
    "pfet_w630": ("pfet_01v8", 0.63, 0.15),
    "pfet_w420_l250": ("pfet_01v8", 0.42, 0.25),
}

# A transistor is off when its gate is within this of its source, V, and its
# channel is fully biased when the drain is within it of the far rail. 10 mV
# moves a subthreshold current by about 30 % at 27 C.
MARGIN = 0.01

# a logic level, as a fraction of VDD, as in alsike.doe.study
LEVEL = 0.9

STATES = ("on", "off", "reversed", "stacked", "idle")
SUMMED = ("off", "reversed")

# The sum leaves out the stacked devices and runs about 1 % under the block.
# 1.1 either way leaves room for them and still catches a doubled or halved
# sum, or one that has lost a finger of a driver. Below the floor, half the
# smallest figure of one device, the two only need to agree that nothing
# leaks, as in precharge, whose pull-ups are all on.
RATIO = 1.1
FLOOR = 0.01

# periphery budget, pA, and the device counts of the blocks not built yet
BUDGET = {"tt": 50e3, "ff85": 800e3}
UNBUILT = {}


class StandbyError(RuntimeError):
    """A run, netlist or operating point that the count cannot use."""


class Transistor(NamedTuple):
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str
    count: int

    @property
    def kind(self):
        return self.model, self.w, self.l

    @property
    def polarity(self):
        return self.model[0]


class Block(NamedTuple):
    name: str
    instance: str
    deck: Path
    netlist: Path
    states: dict      # label: {deck parameter: value}
    echoes: dict      # deck parameter: the name that the deck prints it under
    levels: Callable  # (held parameters, port nets) -> {net: whether it is high}


# blocks and their standby states

def bits(value, width):
    return [bool((value >> bit) & 1) for bit in range(width)]


def rowdec16_levels(held, nets):
    """Registers holding the address, its predecoded lines alone high, every WL and W low and every WB high."""
    address = held["addr"]
    high = {}
    for bit, value in enumerate(bits(address, 4)):
        high[f"xdec.a{bit}"] = value
        high[f"xdec.a{bit}b"] = not value
    for line in range(4):
        high[f"xdec.pa{line}"] = line == address % 4
        high[f"xdec.pb{line}"] = line == address // 4
    for row in range(16):
        high[nets[f"WL[{row}]"]] = False
        high[nets[f"W[{row}]"]] = False
        high[nets[f"WB[{row}]"]] = True
    return high


def ctrl_levels(held, nets):
    """Registers holding DIN and WE, TB equal to TA, and CK, ACLK, WEN, DWL, PCHB and WDE low."""
    high = {nets[port]: False for port in ("CK", "ACLK", "WEN", "DWL", "PCHB", "WDE")}
    for bit, value in enumerate(bits(held["din"], 8)):
        high[nets[f"D[{bit}]"]] = value
    high["xctrl.weq"] = bool(held["we"])
    high["xctrl.ta"] = high["xctrl.tb"] = bool(held["ta"])
    return high


def precharge_levels(held, nets):
    """PCHB low and every bitline high."""
    high = {nets["PCHB"]: False, nets["RBL"]: True}
    for bit in range(8):
        high[nets[f"BL[{bit}]"]] = True
    return high


def writedrv_levels(held, nets):
    """WDE low and WDEB high, each driver's output at its data bit, and every bitline high."""
    high = {nets["WDE"]: False, "xwd.wdeb": True}
    for bit, value in enumerate(bits(held["din"], 8)):
        high[nets[f"D[{bit}]"]] = value
        high[f"xwd.wd{bit}"] = value
        high[nets[f"BL[{bit}]"]] = True
    return high


def sense_levels(held, nets):
    """SAE low, every bitline high and sense output low, and each register holding the inverse of its DOUT bit."""
    high = {nets["SAE"]: False}
    for bit, value in enumerate(bits(held["dout"], 8)):
        high[nets[f"BL[{bit}]"]] = True
        high[f"xsense.so{bit}"] = False
        high[f"xsense.xc{bit}reg.m"] = False
        high[f"xsense.dq{bit}"] = not value
        high[nets[f"DOUT[{bit}]"]] = value
    return high


def replica_levels(held, nets):
    """RBL high and RE low."""
    return {nets["RBL"]: True, nets["RE"]: False}


def trimdelay_levels(held, nets):
    """TRIM at its code, RE low, the starved chain alternating from it, SAEN high and SAE low."""
    high = {nets["RE"]: False, "xtrim.saen": True, nets["SAE"]: False}
    for bit, value in enumerate(bits(held["trim"], 3)):
        high[nets[f"TRIM[{bit}]"]] = value
        high[f"xtrim.trimb{bit}"] = not value
    for stage in range(14):
        high[f"xtrim.s{stage}"] = stage % 2 == 0
    return high


def block(name, instance, states, echoes, levels):
    return Block(name, instance, BENCHES / f"{name}_standby.sp", NETLISTS / f"{name}.spice", states, echoes, levels)


# The address and data states differ in every register and predecoder. ctrl's
# follow latch is open while CK is low, so TB equals TA, and the two ctrl states
# take both values. The sense columns are alike and each leaks by its own bit
# alone, so DOUT 00 and FF bound every word. TRIM codes 0 and 7 starve none and
# all of the stages.
BLOCKS = {b.name: b for b in (
    block("rowdec16", "xdec", {"a0": {"addr": 0}, "a9": {"addr": 9}}, {"addr": "address"}, rowdec16_levels),
    block("ctrl", "xctrl", {"d00": {"din": 0x00, "we": 0, "ta": 0}, "d55": {"din": 0x55, "we": 1, "ta": 1}},
          {"din": "din", "we": "we"}, ctrl_levels),
    block("precharge", "xpre", {"standby": {}}, {}, precharge_levels),
    block("writedrv", "xwd", {"d00": {"din": 0x00}, "d55": {"din": 0x55}}, {"din": "din"}, writedrv_levels),
    block("sense", "xsense", {"dout00": {"dout": 0x00}, "doutff": {"dout": 0xFF}}, {}, sense_levels),
    block("replica", "xrep", {"standby": {}}, {}, replica_levels),
    block("trimdelay", "xtrim", {"t0": {"trim": 0}, "t7": {"trim": 7}}, {"trim": "trim"}, trimdelay_levels),
)}


# netlists

def statements(text, where):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StandbyError(f"{where}, line {number}: continuation without a statement")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(text, where):
    """name: (ports, body statements) of every .subckt in a netlist, names in lower case."""
    found = {}
    current = None
    for statement in statements(text, where):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StandbyError(f"{where}: bad .subckt statement {statement[:60]!r}")
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise StandbyError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(statement)
    if current is not None:
        raise StandbyError(f"{where}: {current} has no .ends")
    return found


def parameters(words, where):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise StandbyError(f"{where}: parameter {word!r} is not a number") from None
    return values


def transistor(name, nets, model, words, where):
    if len(nets) != 4:
        raise StandbyError(f"{where}: {name} has {len(nets)} terminals, a transistor has 4")
    model = model[len(PRIMITIVE):]
    if model[0] not in "np" or "fet" not in model:
        raise StandbyError(f"{where}: {name} is a {model}, not a transistor")
    values = parameters(words, where)
    if "w" not in values or "l" not in values:
        raise StandbyError(f"{where}: {name} has no W or L")

    # The device deck measures one finger, so a multi-finger device has no figure.
    if values.get("nf", 1) != 1:
        raise StandbyError(f"{where}: {name} has nf={values['nf']:g}, only single fingers are measured")
    count = values.get("m", 1)
    if count < 1 or count != int(count):
        raise StandbyError(f"{where}: {name} has m={count:g}")
    return Transistor(name, model, round(values["w"], 4), round(values["l"], 4), *nets, int(count))


def flatten(cells, cell, nets, path, where):
    """Transistors of cell with its ports on nets; inner nets and names take the instance path."""
    ports, body = cells[cell]
    if len(nets) != len(ports):
        raise StandbyError(f"{where}: {path or cell} has {len(nets)} nets for {len(ports)} ports of {cell}")
    mapping = dict(zip((port.lower() for port in ports), nets))

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}" if path else name)

    found = []
    for statement in body:
        words = statement.split()
        name = words[0].lower()
        if not name.startswith("x"):
            raise StandbyError(f"{where}: {cell} holds {words[0]}, which is not an instance")
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise StandbyError(f"{where}: {words[0]} names no subcircuit")
        master = positional[-1].lower()
        terminals = [net(word) for word in positional[:-1]]
        full = f"{path}.{name}" if path else name
        if master.startswith(PRIMITIVE):
            found.append(transistor(full, terminals, master, [word for word in words[1:] if "=" in word], where))
        elif master in cells:
            found += flatten(cells, master, terminals, full, where)
        else:
            raise StandbyError(f"{where}: {words[0]} is a {master}, which is not defined")
    return found


def instance_nets(block, deck_text, where):
    """Nets of the bench's instance of the block, in port order."""
    for statement in statements(deck_text, where):
        words = statement.split()
        if words[0].lower() == block.instance:
            if words[-1].lower() != block.name:
                raise StandbyError(f"{where}: {block.instance} is a {words[-1]}, not {block.name}")
            return [word.lower() for word in words[1:-1]]
    raise StandbyError(f"{where}: no {block.instance} instance")


def block_transistors(block, netlist=None, deck=None):
    """Every transistor of the block, named and connected as in its standby bench."""
    netlist, deck = Path(netlist or block.netlist), Path(deck or block.deck)
    if not netlist.is_file():
        raise StandbyError(f"{netlist}: not found, make netlists builds it")
    cells = subcircuits(netlist.read_text(), netlist.name)
    if block.name not in cells:
        raise StandbyError(f"{netlist.name}: no {block.name} subcircuit")
    nets = instance_nets(block, deck.read_text(), deck.name)
    return flatten(cells, block.name, nets, block.instance, netlist.name)


def port_nets(block, netlist=None, deck=None):
    """port: the bench's net on it."""
    netlist, deck = Path(netlist or block.netlist), Path(deck or block.deck)
    if not netlist.is_file():
        raise StandbyError(f"{netlist}: not found, make netlists builds it")
    cells = subcircuits(netlist.read_text(), netlist.name)
    if block.name not in cells:
        raise StandbyError(f"{netlist.name}: no {block.name} subcircuit")
    ports = cells[block.name][0]
    nets = instance_nets(block, deck.read_text(), deck.name)
    if len(ports) != len(nets):
        raise StandbyError(f"{deck.name}: {len(nets)} nets on the {len(ports)} ports of {block.name}")
    return dict(zip(ports, nets))


# operating point

def bias(polarity, drain, gate, source):
    """(gate drive, channel bias) in the sense that turns the device on; the channel bias is never negative."""
    low, high = min(drain, source), max(drain, source)
    if polarity == "n":
        return gate - low, high - low
    if polarity == "p":
        return high - gate, high - low
    raise StandbyError(f"polarity {polarity!r} is neither n nor p")


def state(drive, channel, vdd=VDD):
    """on, off (no gate drive and full VDD across), reversed (no channel bias, gate VDD past both
    diffusions), stacked (off, with a node between the rails) or idle."""
    if drive > MARGIN:
        return "on"
    if channel <= MARGIN:
        return "reversed" if drive <= -(vdd - MARGIN) else "idle"
    if abs(drive) <= MARGIN and channel >= vdd - MARGIN:
        return "off"
    return "stacked"


def voltage(voltages, net):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise StandbyError(f"the operating point has no node {net}")
    return voltages[net]


def classify(transistors, voltages, vdd=VDD):
    """State of every transistor at an operating point, by name."""
    states = {}
    for device in transistors:
        rail = 0.0 if device.polarity == "n" else vdd
        if abs(voltage(voltages, device.bulk) - rail) > MARGIN:
            raise StandbyError(f"{device.name}: bulk {device.bulk} is not at its rail")
        drive, channel = bias(device.polarity, *(voltage(voltages, net)
                                                 for net in (device.drain, device.gate, device.source)))
        states[device.name] = state(drive, channel, vdd)
    return states


def counts(transistors, states):
    """kind: {state: devices}, every kind with every state."""
    table = {}
    for device in transistors:
        row = table.setdefault(device.kind, dict.fromkeys(STATES, 0))
        row[states[device.name]] += device.count
    return table


def check_standby(voltages, high, where, vdd=VDD):
    """Every net of high at its logic level."""
    for net, wanted in high.items():
        value = voltage(voltages, net)
        if wanted and value < LEVEL * vdd or not wanted and value > (1 - LEVEL) * vdd:
            raise StandbyError(f"{where}: {net} = {value:.4g} V, expected {'high' if wanted else 'low'}")


# runs

def read_values(path):
    return spice.read_values(path, StandbyError)


def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise StandbyError(f"{where}: no {', '.join(missing)}")


def substitute(text, pattern, line, where):
    return spice.substitute(text, pattern, line, where, StandbyError)


def pdk_library():
    return spice.pdk_library(StandbyError)


def deck_gmin(deck):
    return spice.gmin_of(deck, StandbyError)


def deck_text(deck, corner, library, held=None, gmin=None, netlist=None):
    """The deck with its corner, temperature and, where given, held parameters, netlist and gmin set."""
    deck = Path(deck)
    model, temperature = CORNERS[corner]
    text = deck.read_text()
    if re.search(r"^\s*\.temp\b", text, flags=re.MULTILINE | re.IGNORECASE):
        raise StandbyError(f"{deck.name}: holds its own .temp line, the runner sets the temperature")
    text = substitute(text, r"^\.lib .*$", f".lib {library} {model}\n.temp {temperature:g}", deck.name)
    text = substitute(text, r"^\.param vdd = .*$", f".param vdd = {VDD:g}", deck.name)
    if netlist is not None:
        text = substitute(text, r"^\.include .*$", f".include {Path(netlist).resolve()}", deck.name)
    for name, value in (held or {}).items():
        text = substitute(text, rf"^\.param {name} = .*$", f".param {name} = {value:d}", deck.name)
    if gmin is not None:
        text = substitute(text, r"^\.option gmin=\S+$", f".option gmin={gmin:g}", deck.name)
    return text


def simulate(deck, folder, corner, held=None, gmin=None, netlist=None):
    """One ngspice run in a fresh folder."""
    folder = Path(folder)
    where = f"{Path(deck).name} at {corner}" + "".join(f", {name} {value}" for name, value in (held or {}).items())
    if shutil.which("ngspice") is None:
        raise StandbyError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_text(deck, corner, pdk_library(), held, gmin, netlist))

    # ngspice takes num_threads from spinit before the deck is read, so the
    # environment holds each run to one thread as well.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with (folder / "run.log").open("w") as log:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    if finished.returncode != 0:
        tail = (folder / "run.log").read_text().strip().splitlines()[-3:]
        raise StandbyError(f"{where}, {folder}: ngspice exited with {finished.returncode}: {' | '.join(tail)}")
    return folder


def device_leakage(folder):
    """(model, W, L): {off, reversed: current from VDD}, A."""
    values = read_values(Path(folder) / "device_leakage.txt")
    names = {"off": "{}", "reversed": "{}_reversed"}
    require(values, ["supply", *(name.format(device) for device in DEVICES for name in names.values())],
            "device_leakage.txt")
    if abs(values["supply"] - VDD) > 1e-9:
        raise StandbyError(f"device_leakage.txt: supply {values['supply']:g} V, expected {VDD:g} V")
    leakage = {}
    for device, kind in DEVICES.items():
        for bias_name, name in names.items():
            name = name.format(device)
            if values[name] <= 0:
                raise StandbyError(f"device_leakage.txt: {name} = {values[name]:g} A does not flow from VDD")
            leakage.setdefault(kind, {})[bias_name] = values[name]
    return leakage


class Standby(NamedTuple):
    idd: float
    iss: float
    voltages: dict


def block_standby(folder, block, label, nets):
    """Supply current and node voltages of one standby run, its logic state checked."""
    folder = Path(folder)
    figures = f"{block.name}_standby.txt"
    held = block.states[label]
    values = read_values(folder / figures)
    require(values, ["supply", *block.echoes.values(), "idd", "iss"], figures)
    if abs(values["supply"] - VDD) > 1e-9:
        raise StandbyError(f"{figures}: supply {values['supply']:g} V, expected {VDD:g} V")
    for parameter, name in block.echoes.items():
        if abs(values[name] - held[parameter]) > 1e-6:
            raise StandbyError(f"{figures}: {name} {values[name]:g}, expected {held[parameter]}")
    if values["idd"] <= 0:
        raise StandbyError(f"{figures}: idd = {values['idd']:g} A does not flow from VDD")
    voltages = read_values(folder / f"{block.name}_nodes.txt")
    check_standby(voltages, block.levels(held, nets), f"{block.name} {label}")
    return Standby(values["idd"], values["iss"], voltages)


def cores():
    """Cores this process may run on."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def run_all(root, states=None, corners=tuple(CORNERS), gmin_scale=None, jobs=None):
    """Device figures by corner and standby runs by (block, state, corner), each in its own folder under root.

    states maps a block to the labels of its states to run, every state of every block by default.
    gmin_scale, if given, multiplies the gmin of every deck.
    """
    root = Path(root)
    states = states or {name: tuple(block.states) for name, block in BLOCKS.items()}
    nets = {name: port_nets(BLOCKS[name]) for name in states}

    def gmin(deck):
        return None if gmin_scale is None else deck_gmin(deck) * gmin_scale

    # The block runs are submitted ahead of the short device runs so that two cores stay busy to the end.
    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        blocks = {}
        for name, labels in states.items():
            block = BLOCKS[name]
            for label in labels:
                for corner in corners:
                    blocks[name, label, corner] = pool.submit(
                        simulate, block.deck, root / f"{name}_{label}_{corner}", corner, block.states[label],
                        gmin(block.deck), block.netlist)
        devices = {corner: pool.submit(simulate, DEVICE_DECK, root / f"devices_{corner}", corner, None,
                                       gmin(DEVICE_DECK))
                   for corner in corners}
        leakage = {corner: device_leakage(future.result()) for corner, future in devices.items()}
        standby = {key: block_standby(future.result(), BLOCKS[key[0]], key[1], nets[key[0]])
                   for key, future in blocks.items()}
    return leakage, standby


# table

def state_rows(name, label, transistors, leakage, standby):
    """A row per kind, then the total and the block's own current, in pA, of one block in one state.

    standby maps each corner to that state's run.
    """
    where = f"{name} {label}"

    # The tt operating point decides each device's state at both corners, so
    # every device in the sum must be in the same state at every corner.
    states = {corner: classify(transistors, standby[corner].voltages) for corner in CORNERS}
    for corner in CORNERS:
        moved = [device for device, value in states[corner].items()
                 if value != states["tt"][device] and (value in SUMMED or states["tt"][device] in SUMMED)]
        if moved:
            raise StandbyError(f"{where}: {moved[0]} and {len(moved) - 1} more are "
                               f"{states['tt'][moved[0]]} at tt and {states[corner][moved[0]]} at {corner}")
    found = counts(transistors, states["tt"])
    unknown = [kind for kind in found if kind not in leakage["tt"]]
    if unknown:
        raise StandbyError(f"{where}: no device figure for {', '.join(map(str, unknown))}")

    table = []
    totals = dict.fromkeys(["devices", *STATES, *(f"sum_{corner}" for corner in CORNERS)], 0)
    for kind in leakage["tt"]:
        model, w, l = kind
        row = {"block": name, "state": label, "model": model, "w_um": w, "l_um": l}
        tally = found.get(kind, dict.fromkeys(STATES, 0))
        row["devices"] = sum(tally.values())
        row.update(tally)
        for corner in CORNERS:
            row[f"sum_{corner}_pa"] = 0.0
            for bias_name in SUMMED:
                row[f"leak_{bias_name}_{corner}_pa"] = leakage[corner][kind][bias_name] * 1e12
                row[f"sum_{corner}_pa"] += tally[bias_name] * row[f"leak_{bias_name}_{corner}_pa"]
            totals[f"sum_{corner}"] += row[f"sum_{corner}_pa"]
        for column in ("devices", *STATES):
            totals[column] += row[column]
        table.append(row)
    total = {"block": name, "state": label, "model": "total", "devices": totals["devices"],
             **{column: totals[column] for column in STATES}}
    own = {"block": name, "state": label, "model": "block"}
    for corner in CORNERS:
        total[f"sum_{corner}_pa"] = totals[f"sum_{corner}"]
        own[f"sum_{corner}_pa"] = standby[corner].idd * 1e12
    return table + [total, own]


def rows(transistors, leakage, standby):
    """The rows of every state of every block in transistors (block: its transistors)."""
    table = []
    for name, devices in transistors.items():
        for label in BLOCKS[name].states:
            missing = [corner for corner in CORNERS if (name, label, corner) not in standby]
            if missing:
                raise StandbyError(f"{name} {label}: no run at {', '.join(missing)}")
            runs = {corner: standby[name, label, corner] for corner in CORNERS}
            table += state_rows(name, label, devices, leakage, runs)
    return table


def figure(row, column):
    """A figure of a row as a number; a missing or garbled one fails."""
    value = row.get(column)
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise StandbyError(f"{row.get('block')} {row.get('state')} {row.get('model')}: {column} is {value!r}")
    return number


def agrees(summed, measured, ratio=RATIO, floor=FLOOR):
    """Whether the sum is within ratio of the block's own current either way, or both are at most floor, pA."""
    for value in (summed, measured):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StandbyError(f"{value!r} is not a current")
    if summed <= floor and measured <= floor:
        return True
    return measured / ratio <= summed <= measured * ratio


def worst(table, name, corners=tuple(CORNERS)):
    """corner: (figure, state) of the block's state with the largest sum or own current, pA."""
    found = {}
    for corner in corners:
        figures = [(figure(row, f"sum_{corner}_pa"), row["state"]) for row in table
                   if row.get("block") == name and row.get("model") in ("total", "block")]
        if not figures:
            raise StandbyError(f"{name}: no total or block figure at {corner}")
        found[corner] = max(figures)
    return found


def verdicts(table, devices, budget=BUDGET, unbuilt=UNBUILT):
    """(block, corner): (figure, limit, whether it is within) for every block of devices (block: its devices)
    against its share of the budget by device count, and ("periphery", corner) for the sum of their worst
    figures against the whole budget, pA."""
    whole = sum(devices.values()) + sum(unbuilt.values())
    found = {}
    for corner, limit in budget.items():
        total = 0.0
        for name, count in devices.items():
            largest, _ = worst(table, name, tuple(budget))[corner]
            share = limit * count / whole
            found[name, corner] = (largest, share, largest <= share)
            total += largest
        found["periphery", corner] = (total, limit, total <= limit)
    return found


def summary(table, devices, budget=BUDGET, unbuilt=UNBUILT):
    """Rows of each block's worst figure and its share, then the periphery's total and budget, and where blocks
    are still unbuilt, their share by device count and what the built ones leave of the budget, pA."""
    found = verdicts(table, devices, budget, unbuilt)
    whole = sum(devices.values()) + sum(unbuilt.values())
    left = sum(unbuilt.values())
    summary_rows = []
    for name, count in devices.items():
        labels = [state for _, state in worst(table, name, tuple(budget)).values()]
        largest = {"block": name, "state": "/".join(dict.fromkeys(labels)), "model": "worst", "devices": count}
        share = {"block": name, "state": "", "model": "share", "devices": count}
        for corner in budget:
            largest[f"sum_{corner}_pa"], share[f"sum_{corner}_pa"], _ = found[name, corner]
        summary_rows += [largest, share]
    total = {"block": "periphery", "state": "", "model": "total", "devices": sum(devices.values())}
    limit = {"block": "periphery", "state": "", "model": "budget", "devices": whole}
    share = {"block": "unbuilt", "state": "", "model": "share", "devices": left}
    rest = {"block": "unbuilt", "state": "", "model": "left", "devices": left}
    for corner, whole_budget in budget.items():
        total[f"sum_{corner}_pa"], limit[f"sum_{corner}_pa"], _ = found["periphery", corner]
        share[f"sum_{corner}_pa"] = whole_budget * left / whole
        rest[f"sum_{corner}_pa"] = whole_budget - total[f"sum_{corner}_pa"]
    if not unbuilt:
        return summary_rows + [total, limit]
    return summary_rows + [total, limit, share, rest]


COLUMNS = ["block", "state", "model", "w_um", "l_um", "devices", *STATES,
           *(f"leak_{name}_{corner}_pa" for name in SUMMED for corner in CORNERS),
           *(f"sum_{corner}_pa" for corner in CORNERS)]


def cell(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return "" if value is None else str(value)


def write_table(path, table, source):
    with Path(path).open("w", newline="") as file:
        file.write(f"# generated by study/periphery/standby.py on commit {source}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([cell(row.get(name)) for name in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", type=Path, default=TABLE, help="CSV table to write")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs side by side (default: every core this process may use)")
    arguments = parser.parse_args(argv)

    try:
        source = commit(ROOT, SOURCES)
        transistors = {name: block_transistors(block) for name, block in BLOCKS.items()}
        leakage, standby = run_all(arguments.build, jobs=arguments.jobs)
        table = rows(transistors, leakage, standby)
        devices = {name: sum(device.count for device in found) for name, found in transistors.items()}
        table += summary(table, devices)
        found = verdicts(table, devices)
    except (StandbyError, RuntimeError, OSError, ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    write_table(arguments.out, table, source)

    print(f"standby: table in {arguments.out}")
    for name, block in BLOCKS.items():
        for label in block.states:
            total = next(row for row in table if row["block"] == name and row["state"] == label
                         and row["model"] == "total")
            own = next(row for row in table if row["block"] == name and row["state"] == label
                       and row["model"] == "block")
            for corner in CORNERS:
                summed, measured = total[f"sum_{corner}_pa"], own[f"sum_{corner}_pa"]
                print(f"standby: {name} {label} at {corner}: sum {summed:.4g} pA, block {measured:.4g} pA, "
                      f"{'agree' if agrees(summed, measured) else 'disagree'}")
    whole = sum(devices.values()) + sum(UNBUILT.values())
    for (name, corner), (largest, limit, met) in found.items():
        part = "budget" if name == "periphery" else f"share {devices[name]} / {whole}"
        print(f"standby: {name} at {corner}: {largest / 1e3:.4g} nA against its {part} of {limit / 1e3:.4g} nA, "
              f"{'met' if met else 'not met'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
