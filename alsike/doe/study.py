"""Responses of bitcell7t flavour states from ngspice, one run folder per bench and state."""

import os
import resource
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

from alsike import spice
from alsike.measure import snm_bench
from alsike.doe.ilp import as_states, state_string

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "study" / "doe" / "netlists"

VDD = 1.8
DECK = "run.sp"
LOG = "run.log"

# Q counts as a stored 1 above this fraction of VDD and as a 0 below 1 minus it
LEVEL = 0.9


class Bench(NamedTuple):
    deck: str
    corner: str
    vdd: float
    temp: float | None


# name: deck, corner, supply, temperature (None keeps the deck's)
RUNS = {
    "power": Bench("cell_power.sp", "tt", VDD, 27),
    "snm": Bench("read_snm.sp", "tt", VDD, None),
    "write": Bench("read_snm.sp", "fs", 1.62, None),
    "leak_tt": Bench("cell_leakage.sp", "tt", VDD, 27),
    "leak_ff85": Bench("cell_leakage.sp", "ff", VDD, 85),
}

# response: bench that gives it
RESPONSES = {
    "power_nw": "power",
    "snm_mv": "snm",
    "write_margin_mv": "write",
    "leak_tt_pa": "leak_tt",
    "leak_ff85_pa": "leak_ff85",
}


class StudyError(RuntimeError):
    """A run that failed or left no usable result."""


class Study(NamedTuple):
    results: dict
    core_seconds: float
    wall_seconds: float


def netlist_of(state):
    return NETLISTS / f"bitcell7t_{state}.spice"


def pdk_library():
    return spice.pdk_library(StudyError)


def _substitute(text, pattern, line, deck):
    return spice.substitute(text, pattern, line, deck, StudyError)


def deck_text(bench, netlist, library, gmin=None):
    """The bench deck with its corner, cell netlist, supply and temperature set, and gmin if given."""
    path = BENCHES / bench.deck
    text = path.read_text()
    text = _substitute(text, r"^\.lib .*$", f".lib {library} {bench.corner}", path)
    text = _substitute(text, r"^\.include .*$", f".include {Path(netlist).resolve()}", path)
    text = _substitute(text, r"^\.param vdd = .*$", f".param vdd = {bench.vdd:g}", path)
    if bench.temp is not None:
        text = _substitute(text, r"^\.temp .*$", f".temp {bench.temp:g}", path)
    if gmin is not None:
        text = _substitute(text, r"^\.option gmin=\S+$", f".option gmin={gmin:g}", path)
    return text


def deck_gmin(bench):
    """The gmin that a bench deck sets, in S."""
    return spice.gmin_of(BENCHES / RUNS[bench].deck, StudyError)


# results files

def _values(path):
    return spice.read_values(path, StudyError)


def _require(values, names, path, vdd):
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{path.name}: no {', '.join(missing)}")
    if abs(values["supply"] - vdd) > 1e-9:
        raise StudyError(f"{path.name}: supply {values['supply']:g} V, expected {vdd:g} V")


def _stored(values, one, zero, path, vdd):
    for name in one:
        if values[name] < LEVEL * vdd:
            raise StudyError(f"{path.name}: {name} = {values[name]:.4g} V, the cell did not hold a 1")
    for name in zero:
        if values[name] > (1 - LEVEL) * vdd:
            raise StudyError(f"{path.name}: {name} = {values[name]:.4g} V, the cell did not hold a 0")


def power(folder, vdd):
    """Mean power from the cell's VDD over the write and read sequence, in nW."""
    path = folder / "cell_power.txt"
    values = _values(path)
    _require(values, ["supply", "power", "q_write_1", "q_hold_1", "q_write_0", "q_hold_0"], path, vdd)
    _stored(values, ["q_write_1", "q_hold_1"], ["q_write_0", "q_hold_0"], path, vdd)
    if values["power"] <= 0:
        raise StudyError(f"{path.name}: power {values['power']:g} W is not positive")
    return values["power"] * 1e9


def leakage(folder, vdd):
    """Hold current into VSS, the mean of stored 0 and stored 1, in pA."""
    path = folder / "cell_leakage.txt"
    values = _values(path)
    _require(values, ["supply", "leak_0", "leak_1", "q_0", "q_1"], path, vdd)
    _stored(values, ["q_1"], ["q_0"], path, vdd)
    for name in ("leak_0", "leak_1"):
        if values[name] <= 0:
            raise StudyError(f"{path.name}: {name} = {values[name]:g} A does not flow into VSS")
    return (values["leak_0"] + values["leak_1"]) / 2 * 1e12


def snm(folder, vdd):
    try:
        return snm_bench.measure(folder)[0] * 1e3
    except (OSError, ValueError) as error:
        raise StudyError(str(error)) from None


def write_margin(folder, vdd):
    try:
        return snm_bench.measure(folder)[1] * 1e3
    except (OSError, ValueError) as error:
        raise StudyError(str(error)) from None


MEASURES = {
    "power": power,
    "snm": snm,
    "write": write_margin,
    "leak_tt": leakage,
    "leak_ff85": leakage,
}


# runs

def _run(state, name, folder, netlist, library, gmin=None):
    """One ngspice run in a fresh folder, and the value it measures."""
    bench = RUNS[name]
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / DECK).write_text(deck_text(bench, netlist, library, gmin))

        # An OpenMP ngspice takes num_threads from spinit or .spiceinit, before
        # the deck is read, so the environment holds each run to one thread.
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with (folder / LOG).open("w") as log:
            finished = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        if finished.returncode != 0:
            tail = (folder / LOG).read_text().strip().splitlines()[-3:]
            raise StudyError(f"ngspice exited with {finished.returncode}: {' | '.join(tail)}")
        return MEASURES[name](folder, bench.vdd)
    except (StudyError, OSError) as error:
        raise StudyError(f"state {state}, {name} at {bench.corner} {bench.vdd:g} V, {folder}: {error}") from None


def _plan(states, folders, responses, netlists):
    plan = []
    for state in states:
        wanted = responses.get(state, ()) if isinstance(responses, dict) else responses
        unknown = [response for response in wanted if response not in RESPONSES]
        if unknown:
            raise StudyError(f"unknown responses {', '.join(unknown)}")
        netlist = Path(netlists.get(state, netlist_of(state)))
        plan += [(state, response, Path(folders[state]) / RESPONSES[response], netlist) for response in wanted]
    return plan


def _execute(plan, jobs):
    """Every run of the plan, jobs at a time, and the responses by state."""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    library = pdk_library()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = {pool.submit(_run, state, RESPONSES[response], folder, netlist, library): (state, response)
                   for state, response, folder, netlist in plan}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    results = {}
    for future, (state, response) in futures.items():
        results.setdefault(state, {})[response] = future.result()
    core = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return Study(results, core, time.monotonic() - start)


def run_states(states, root, jobs=None, responses=tuple(RESPONSES), netlists=None):
    """Responses of every state, the runs of a state in root/<state>/<bench>.

    responses is one list for every state or a dict of lists by state. jobs
    runs go side by side, os.cpu_count() by default. netlists maps a state to
    its netlist, and a state not in it takes its committed variant.
    """
    states = [state_string(state) for state in as_states(states).reshape(-1, 7)]
    root = Path(root)
    plan = _plan(states, {state: root / state for state in states}, responses, netlists or {})
    return _execute(plan, jobs)


def run_bench(state, bench, folder, gmin=None, netlist=None):
    """One bench of one state in folder, with the deck's gmin replaced if gmin is given."""
    state = state_string(as_states(state))
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    return _run(state, bench, Path(folder), Path(netlist or netlist_of(state)), pdk_library(), gmin)


def run_state(state, folder, jobs=None, responses=tuple(RESPONSES), netlist=None):
    """Responses of one state, its runs in folder/<bench>."""
    state = state_string(as_states(state))
    plan = _plan([state], {state: folder}, responses, {state: netlist} if netlist is not None else {})
    return _execute(plan, jobs).results[state]
