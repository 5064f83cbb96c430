#!/usr/bin/env python3
"""Standby leakage of rowdec16 from its off transistors, against the block's own DC supply current.

Run from the project root after make (about 70 core-seconds of ngspice time):

    python3 study/periphery/standby.py
"""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from alsike import spice  # noqa: E402
from alsike.source import commit  # noqa: E402

BENCHES = ROOT / "benches"
DEVICE_DECK = BENCHES / "device_leakage.sp"
BLOCK_DECK = BENCHES / "rowdec16_standby.sp"
NETLIST = ROOT / "build" / "netlist" / "rowdec16.spice"
TABLE = HERE / "standby.csv"
BUILD = ROOT / "build" / "study" / "periphery"
SOURCES = ("alsike", "benches", "cells/gates", "cells/rowdec16", "study/periphery/standby.py")

VDD = 1.8
BLOCK = "rowdec16"
INSTANCE = "xdec"
PRIMITIVE = "sky130_fd_pr__"

# corner name: (model corner, temperature)
CORNERS = {"tt": ("tt", 27), "ff85": ("ff", 85)}
ADDRESSES = (0, 9)

# figure of device_leakage.sp: (model, W, L), um; the reversed figure adds _reversed
DEVICES = {
    "nfet_w420": ("nfet_01v8", 0.42, 0.15),
    "nfet_w650": ("nfet_01v8", 0.65, 0.15),
    "pfet_hvt_w420": ("pfet_01v8_hvt", 0.42, 0.15),
    "pfet_hvt_w630": ("pfet_01v8_hvt", 0.63, 0.15),
    "pfet_w420": ("pfet_01v8", 0.42, 0.15),
}

# A transistor is off when its gate is within this of its source, V, and its
# channel is fully biased when the drain is within it of the far rail. 10 mV
# moves a subthreshold current by about 30 % at 27 C.
MARGIN = 0.01

# a logic level, as a fraction of VDD, as in alsike.doe.study
LEVEL = 0.9

STATES = ("on", "off", "reversed", "stacked", "idle")
SUMMED = ("off", "reversed")

# periphery budget, pA, and the device counts of the blocks not built yet
BUDGET = {"tt": 50e3, "ff85": 800e3}
ESTIMATED = {"precharge": 9, "writedrv": 48, "sense": 216, "replica": 10, "trimdelay": 60, "ctrl": 150}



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


def instance_nets(deck_text, where):
    """Nets of the bench's rowdec16 instance, in port order."""
    for statement in statements(deck_text, where):
        words = statement.split()
        if words[0].lower() == INSTANCE:
            if words[-1].lower() != BLOCK:
                raise StandbyError(f"{where}: {INSTANCE} is a {words[-1]}, not {BLOCK}")
            return [word.lower() for word in words[1:-1]]
    raise StandbyError(f"{where}: no {INSTANCE} instance")


def block_transistors(netlist=NETLIST, deck=BLOCK_DECK):
    """Every transistor of rowdec16, named and connected as in the standby bench."""
    netlist, deck = Path(netlist), Path(deck)
    if not netlist.is_file():
        raise StandbyError(f"{netlist}: not found, make netlists builds it")
    cells = subcircuits(netlist.read_text(), netlist.name)
    if BLOCK not in cells:
        raise StandbyError(f"{netlist.name}: no {BLOCK} subcircuit")
    nets = instance_nets(deck.read_text(), deck.name)
    return flatten(cells, BLOCK, nets, INSTANCE, netlist.name)


def port_nets(netlist=NETLIST, deck=BLOCK_DECK):
    """port: the bench's net on it."""
    ports = subcircuits(Path(netlist).read_text(), Path(netlist).name)[BLOCK][0]
    nets = instance_nets(Path(deck).read_text(), Path(deck).name)
    if len(ports) != len(nets):
        raise StandbyError(f"{Path(deck).name}: {len(nets)} nets on the {len(ports)} ports of {BLOCK}")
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


def check_standby(voltages, address, nets, vdd=VDD):
    """Registers holding address, its predecoded lines alone high, every WL and W low and every WB high."""
    high = {}
    for bit in range(4):
        value = (address >> bit) & 1
        high[f"{INSTANCE}.a{bit}"] = bool(value)
        high[f"{INSTANCE}.a{bit}b"] = not value
    for line in range(4):
        high[f"{INSTANCE}.pa{line}"] = line == address % 4
        high[f"{INSTANCE}.pb{line}"] = line == address // 4
    for row in range(16):
        high[nets[f"WL[{row}]"]] = False
        high[nets[f"W[{row}]"]] = False
        high[nets[f"WB[{row}]"]] = True
    for net, wanted in high.items():
        value = voltage(voltages, net)
        if wanted and value < LEVEL * vdd or not wanted and value > (1 - LEVEL) * vdd:
            raise StandbyError(f"address {address}: {net} = {value:.4g} V, expected {'high' if wanted else 'low'}")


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


def deck_text(deck, corner, library, address=None, gmin=None, netlist=NETLIST):
    """The deck with its corner, temperature and, where given, address, netlist and gmin set."""
    deck = Path(deck)
    model, temperature = CORNERS[corner]
    text = deck.read_text()
    text = substitute(text, r"^\.lib .*$", f".lib {library} {model}", deck.name)
    text = substitute(text, r"^\.param vdd = .*$", f".param vdd = {VDD:g}", deck.name)
    text = substitute(text, r"^\.temp .*$", f".temp {temperature:g}", deck.name)
    if address is not None:
        text = substitute(text, r"^\.include .*$", f".include {Path(netlist).resolve()}", deck.name)
        text = substitute(text, r"^\.param addr = .*$", f".param addr = {address:d}", deck.name)
    if gmin is not None:
        text = substitute(text, r"^\.option gmin=\S+$", f".option gmin={gmin:g}", deck.name)
    return text


def simulate(deck, folder, corner, address=None, gmin=None, netlist=NETLIST):
    """One ngspice run in a fresh folder."""
    folder = Path(folder)
    where = f"{Path(deck).name} at {corner}" + (f", address {address}" if address is not None else "")
    if shutil.which("ngspice") is None:
        raise StandbyError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_text(deck, corner, pdk_library(), address, gmin, netlist))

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


def block_standby(folder, address, nets):
    """Supply current and node voltages of one standby run, its logic state checked."""
    folder = Path(folder)
    values = read_values(folder / "rowdec16_standby.txt")
    require(values, ["supply", "address", "idd", "iss"], "rowdec16_standby.txt")
    if abs(values["supply"] - VDD) > 1e-9:
        raise StandbyError(f"rowdec16_standby.txt: supply {values['supply']:g} V, expected {VDD:g} V")
    if abs(values["address"] - address) > 1e-6:
        raise StandbyError(f"rowdec16_standby.txt: address {values['address']:g}, expected {address}")
    if values["idd"] <= 0:
        raise StandbyError(f"rowdec16_standby.txt: idd = {values['idd']:g} A does not flow from VDD")
    voltages = read_values(folder / "rowdec16_nodes.txt")
    check_standby(voltages, address, nets)
    return Standby(values["idd"], values["iss"], voltages)


def run_all(root, addresses=ADDRESSES, gmin_scale=None, jobs=None):
    """Device figures by corner and standby runs by (address, corner), each in its own folder under root.

    gmin_scale, if given, multiplies the gmin of both decks.
    """
    root = Path(root)
    nets = port_nets()
    device_gmin = None if gmin_scale is None else deck_gmin(DEVICE_DECK) * gmin_scale
    block_gmin = None if gmin_scale is None else deck_gmin(BLOCK_DECK) * gmin_scale
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        devices = {corner: pool.submit(simulate, DEVICE_DECK, root / f"devices_{corner}", corner, None, device_gmin)
                   for corner in CORNERS}
        blocks = {(address, corner): pool.submit(simulate, BLOCK_DECK, root / f"{BLOCK}_a{address}_{corner}",
                                                 corner, address, block_gmin)
                  for address in addresses for corner in CORNERS}
        leakage = {corner: device_leakage(future.result()) for corner, future in devices.items()}
        standby = {key: block_standby(future.result(), key[0], nets) for key, future in blocks.items()}
    return leakage, standby


# table

def rows(transistors, leakage, standby, addresses=ADDRESSES):
    """Table rows by address: a row per kind, then the total and the block's own current, in pA."""
    table = []
    for address in addresses:
        # The tt operating point decides each device's state at both corners, so
        # every device in the sum must be in the same state at every corner.
        states = {corner: classify(transistors, standby[address, corner].voltages) for corner in CORNERS}
        for corner in CORNERS:
            moved = [name for name, value in states[corner].items()
                     if value != states["tt"][name] and (value in SUMMED or states["tt"][name] in SUMMED)]
            if moved:
                raise StandbyError(f"address {address}: {moved[0]} and {len(moved) - 1} more are "
                                   f"{states['tt'][moved[0]]} at tt and {states[corner][moved[0]]} at {corner}")
        found = counts(transistors, states["tt"])
        unknown = [kind for kind in found if kind not in leakage["tt"]]
        if unknown:
            raise StandbyError(f"no device figure for {', '.join(map(str, unknown))}")
        totals = dict.fromkeys(["devices", *STATES, *(f"sum_{corner}" for corner in CORNERS)], 0)
        for kind in leakage["tt"]:
            model, w, l = kind
            row = {"addr": address, "model": model, "w_um": w, "l_um": l}
            tally = found.get(kind, dict.fromkeys(STATES, 0))
            row["devices"] = sum(tally.values())
            row.update(tally)
            for corner in CORNERS:
                row[f"sum_{corner}_pa"] = 0.0
                for name in SUMMED:
                    row[f"leak_{name}_{corner}_pa"] = leakage[corner][kind][name] * 1e12
                    row[f"sum_{corner}_pa"] += tally[name] * row[f"leak_{name}_{corner}_pa"]
                totals[f"sum_{corner}"] += row[f"sum_{corner}_pa"]
            for name in ("devices", *STATES):
                totals[name] += row[name]
            table.append(row)
        total = {"addr": address, "model": "total", "devices": totals["devices"],
                 **{name: totals[name] for name in STATES}}
        block = {"addr": address, "model": "block"}
        for corner in CORNERS:
            total[f"sum_{corner}_pa"] = totals[f"sum_{corner}"]
            block[f"sum_{corner}_pa"] = standby[address, corner].idd * 1e12
        table += [total, block]
    return table


COLUMNS = ["addr", "model", "w_um", "l_um", "devices", *STATES,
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


def share(devices):
    """rowdec16's fraction of the periphery's devices, and its part of each budget in pA."""
    fraction = devices / (devices + sum(ESTIMATED.values()))
    return fraction, {corner: fraction * budget for corner, budget in BUDGET.items()}


def verdicts(table, budget):
    """corner: (largest sum or block current, whether it is within the share), pA."""
    found = {}
    for corner, limit in budget.items():
        figures = [row[f"sum_{corner}_pa"] for row in table if row["model"] in ("total", "block")]
        if not figures:
            raise StandbyError(f"no total or block figure at {corner}")
        largest = max(figures)
        found[corner] = (largest, largest <= limit)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", type=Path, default=TABLE, help="CSV table to write")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: every core)")
    arguments = parser.parse_args(argv)

    try:
        source = commit(ROOT, SOURCES)
        transistors = block_transistors()
        leakage, standby = run_all(arguments.build, jobs=arguments.jobs)
        table = rows(transistors, leakage, standby)
    except (StandbyError, RuntimeError, OSError, ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    write_table(arguments.out, table, source)

    devices = sum(device.count for device in transistors)
    fraction, budget = share(devices)
    print(f"standby: {devices} devices in {BLOCK}, table in {arguments.out}")
    for address in ADDRESSES:
        total = next(row for row in table if row["addr"] == address and row["model"] == "total")
        block = next(row for row in table if row["addr"] == address and row["model"] == "block")
        for corner in CORNERS:
            summed, measured = total[f"sum_{corner}_pa"], block[f"sum_{corner}_pa"]
            print(f"standby: address {address} at {corner}: sum {summed:.4g} pA, block {measured:.4g} pA, "
                  f"ratio {summed / measured:.3f}")
    print(f"standby: share {devices} / ({devices} + {sum(ESTIMATED.values())}) = {fraction:.4f}")
    for corner, (largest, met) in verdicts(table, budget).items():
        print(f"standby: {corner} budget {BUDGET[corner] / 1e3:g} nA, share {budget[corner] / 1e3:.2f} nA, "
              f"largest figure {largest / 1e3:.4g} nA, {'met' if met else 'not met'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
