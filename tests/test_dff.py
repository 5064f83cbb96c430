"""dff_n420_p630 schematic: function and clock-to-Q at tt, and Q held with CK stopped at ff and 85 C."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from alsike import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dff.sp"
NETLIST = ROOT / "build" / "netlist" / "dff_n420_p630.spice"
WAVEFORM = "dff_function.txt"
COLUMNS = ("time", "v(ck)", "v(d)", "v(q)", "v(qb)")

VDD = 1.8
STOP = 34e-9
MAX_STEP = 10e-12
RAMP = 50e-12

# stimulus of the deck
RISES = [2e-9 + 4e-9 * cycle for cycle in range(8)]
FALLS = [rise + 2e-9 for rise in RISES]
D_EDGES = [3.0e-9, 7.6e-9, 10.4e-9, 16.4e-9, 18.7e-9, 19.3e-9, 21.0e-9, 22.7e-9, 23.3e-9, 25.6e-9,
           29.6e-9, 30.4e-9]
EXPECTED = [0, 1, 0, 1, 0, 1, 0, 1]
MARGIN = 400e-12

# Q is checked from 600 ps after each rising CK edge, by which it is within
# 2 % of VDD of its rail at 5 fF, up to the next rising edge. Every saved
# point in that window is a sample point and must be within 10 % of VDD of
# the rail.
SETTLE = 600e-12
LEVEL = 0.1

LIGHT = 5e-15
HEAVY = 50e-15
TOLERANCE = 0.30
NAMES = ["supply", "ion_n_full", "ion_n_half", "ion_p_full", "ion_p_half",
         "tcq_rise_light", "tcq_fall_light", "tcq_rise_heavy", "tcq_fall_heavy"]

# load slope by hand
# Q swings from its rail to VDD/2 with one device of the output inverter on
# and in saturation, so k = (VDD/2) / I, with I the mean of that device's op
# currents at |VDS| = VDD and VDD/2 (printed by the deck).
#   rise, PMOS: 0.9 V / ((83.98 + 69.43) uA / 2) = 0.9 V / 76.70 uA = 11.73 ps/fF
#   fall, NMOS: 0.9 V / ((184.89 + 164.11) uA / 2) = 0.9 V / 174.50 uA = 5.16 ps/fF
HAND_SLOPE = {"rise": 11.73e-12 / 1e-15, "fall": 5.16e-12 / 1e-15}
DEVICE = {"rise": "p", "fall": "n"}

# stopped clock, benches/dff_static.sp
STATIC_DECK = ROOT / "benches" / "dff_static.sp"
STATIC_WAVEFORM = "dff_static.txt"
STOPPED = {"high": ("h1", "h0"), "low": ("l1", "l0")}
STATIC_COLUMNS = ("time", "v(ckh)", "v(ckl)", *(f"v(d{name})" for name in ("h1", "h0", "l1", "l0")),
                  *(f"v({node}{name})" for name in ("h1", "h0", "l1", "l0") for node in ("q", "qb")))
CORNER = "ff"
TEMPERATURE = 85
STATIC_STOP = 400.004e-6
COARSE_STEP = 50e-9
FINE_WINDOWS = ((0.0, 10e-9, MAX_STEP), (399.998e-6, STATIC_STOP, MAX_STEP))
STATIC_RISES = [2e-9, 6e-9, 400.002e-6]
STATIC_FALLS = {"h": [4e-9, 400e-6], "l": [4e-9, 8e-9]}
STATIC_D_EDGES = {"h": [3e-9, 7e-9], "l": [3e-9, 9e-9]}

# The stop is sized for an off 0.42 um nfet leaking about 11 pA. At ff and 27 C
# or at tt and 85 C the same device leaks under 1.5 pA, so a floor of 10 pA
# shows that the corner and the temperature took hold.
LEAKAGE_FLOOR = 10e-12
HOLD_FAILURE = "Q did not hold while CK was stopped"


class BenchError(RuntimeError):
    """A run of the bench that failed or left no usable result."""


class Run(NamedTuple):
    values: dict
    waveform: dict


# running the bench

def pdk_library():
    return spice.pdk_library(BenchError)


def substitute(text, pattern, line, where=DECK.name):
    return spice.substitute(text, pattern, line, where, BenchError)


def deck_text(deck=DECK, netlist=NETLIST, corner="tt", temperature=None):
    """deck with the kit library at corner and the netlist by absolute path, and temperature after the library."""
    text = deck.read_text()
    library = f".lib {pdk_library()} {corner}"
    if temperature is not None:
        if re.search(r"^\.temp\b", text, flags=re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{deck.name} sets its own .temp")
        library += f"\n.temp {temperature:g}"
    text = substitute(text, r"^\.lib .*$", library, deck.name)
    return substitute(text, r"^\.include .*$", f".include {Path(netlist).resolve()}", deck.name)


def run_bench(folder, netlist=NETLIST, deck=DECK, corner="tt", temperature=None):
    """ngspice log of a bench run in folder, with the kit library and netlist by absolute path."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    text = deck_text(deck, netlist, corner, temperature)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)

    # OMP_NUM_THREADS holds an OpenMP ngspice to one thread before the deck is read.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / f"{deck.stem}.log"
    with log_path.open("w") as log:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    log = log_path.read_text()
    if finished.returncode != 0:
        tail = " | ".join([line.strip() for line in log.splitlines() if line.strip()][-3:])
        raise BenchError(f"{folder}: ngspice exited with {finished.returncode}: {tail}")
    return log


def measured(log, names):
    """Values of the 'name = value' lines of an ngspice log, each name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} lines in the log, expected one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{name}: not a number: {found[0]!r}")
        values[name] = value
    return values


def load_waveform(path, columns=COLUMNS, stop=STOP, max_step=MAX_STEP, fine=()):
    """Columns of a wrdata file by name, over the whole transient.

    fine holds (start, end, step) windows in which no step may be longer than step.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise BenchError(f"{path.name}: header is not {' '.join(columns)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {len(columns)} finite columns")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError(f"{path.name}: time is not strictly increasing")
    step = np.diff(time)
    if time[0] != 0 or abs(time[-1] - stop) > 1e-15 or step.max() > max_step * (1 + 1e-9):
        raise BenchError(f"{path.name}: not a transient from 0 to {stop:g} s in steps of at most {max_step:g} s")
    for start, end, most in fine:
        inside = (time[1:] > start) & (time[:-1] < end)
        if not inside.any() or step[inside].max() > most * (1 + 1e-9):
            raise BenchError(f"{path.name}: not in steps of at most {most:g} s from {start:g} to {end:g} s")
    return dict(zip(columns, data.T))


# measurements

def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mismatches(time, ck, q, qb, expected, vdd=VDD, max_step=MAX_STEP):
    """(cycle, time, node, volts) of every sample point where Q or QB is off its expected rail.

    Cycle k runs from SETTLE after the k-th rising CK edge at 50 % to the
    next one, or to the end of the transient, and must hold at least the
    sample points that steps of max_step would give.
    """
    rises = crossings(time, ck, vdd / 2, rising=True)
    if len(rises) != len(expected):
        raise BenchError(f"{len(rises)} rising CK edges, expected {len(expected)}")
    ends = [*rises[1:], time[-1]]

    found = []
    for cycle, (start, end, value) in enumerate(zip(rises, ends, expected)):
        window = (time >= start + SETTLE) & (time <= end)
        least = int((end - start - SETTLE) / max_step)
        if np.count_nonzero(window) < max(least, 1):
            raise BenchError(f"cycle {cycle}: {np.count_nonzero(window)} sample points, expected {least}")
        for node, wave, target in (("Q", q, value * vdd), ("QB", qb, (1 - value) * vdd)):
            off = window & (np.abs(wave - target) > LEVEL * vdd)
            found += [(cycle, t, node, volts) for t, volts in zip(time[off], wave[off])]
    return found


def stop_errors(time, ck, q, qb, stored, level, vdd=VDD):
    """What went wrong around the stop of CK at level, for a flip-flop that takes stored at the edge before it.

    Q takes the complement of stored at the edge ahead of that one, holds
    stored through the stop and takes the complement at the first edge after.
    """
    found = mismatches(time, ck, q, qb, [1 - stored, stored, 1 - stored], vdd, COARSE_STEP)
    phases = ("wrong value before the stop", f"{HOLD_FAILURE} {level}",
              "wrong value from the first edge after the stop")
    errors = []
    for cycle, phase in enumerate(phases):
        points = [(moment, node, volts) for index, moment, node, volts in found if index == cycle]
        if points:
            moment, node, volts = points[0]
            errors.append(f"{phase}: {len(points)} points off the rail, first {node} at {volts:.4f} V "
                          f"at {moment * 1e6:.4f} us")
    return errors


def predict(delay, load, other_load, slope):
    """Clock-to-Q at other_load from the one at load, with t(C) = t_int + k C and k by hand.

    The load term k C at the simulated load is scaled by the load ratio.
    """
    if load <= 0 or other_load <= 0:
        raise ValueError(f"loads must be positive, got {load:g} and {other_load:g} F")
    intrinsic = delay - slope * load
    return intrinsic + slope * load * (other_load / load)


def agrees(predicted, simulated, tolerance=TOLERANCE):
    """Whether predicted is within tolerance of simulated, as a fraction of simulated."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise ValueError(f"not a delay pair: predicted {predicted!r}, simulated {simulated!r}")
    return abs(predicted - simulated) <= tolerance * simulated


# one run of the bench

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing, make netlists builds it"
    folder = tmp_path_factory.mktemp("dff")
    values = measured(run_bench(folder), NAMES)
    assert values["supply"] == pytest.approx(VDD, abs=1e-9)
    for edge in ("rise", "fall"):
        print(f"clock-to-Q {edge}: {values[f'tcq_{edge}_light'] * 1e12:.1f} ps at 5 fF, "
              f"{values[f'tcq_{edge}_heavy'] * 1e12:.1f} ps at 50 fF")
    return Run(values, load_waveform(folder / WAVEFORM))


@pytest.fixture(scope="module")
def static(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing, make netlists builds it"
    folder = tmp_path_factory.mktemp("dff_static")
    values = measured(run_bench(folder, deck=STATIC_DECK, corner=CORNER, temperature=TEMPERATURE), ["ioff"])
    print(f"off 0.42 um nfet at {CORNER} and {TEMPERATURE} C: {values['ioff'] * 1e12:.2f} pA")
    waveform = load_waveform(folder / STATIC_WAVEFORM, STATIC_COLUMNS, STATIC_STOP, COARSE_STEP, FINE_WINDOWS)
    return Run(values, waveform)


# function

def test_q_takes_d_at_rising_edges_only(bench):
    wave = bench.waveform
    found = mismatches(wave["time"], wave["v(ck)"], wave["v(q)"], wave["v(qb)"], EXPECTED)
    assert not found, found[:10]


def test_stimulus_is_as_documented(bench):
    wave = bench.waveform
    time, ck, d = wave["time"], wave["v(ck)"], wave["v(d)"]
    ck_edges = np.sort(np.concatenate([crossings(time, ck, VDD / 2, True), crossings(time, ck, VDD / 2, False)]))
    d_edges = np.sort(np.concatenate([crossings(time, d, VDD / 2, True), crossings(time, d, VDD / 2, False)]))

    # Both ramps are 50 ps, so starts and 50 % points are the same distance apart.
    assert ck_edges == pytest.approx(np.sort(RISES + FALLS) + RAMP / 2, abs=1e-12)
    assert d_edges == pytest.approx(np.array(D_EDGES) + RAMP / 2, abs=1e-12)
    assert np.abs(d_edges[:, None] - ck_edges[None, :]).min() >= MARGIN - 1e-12

    at_rises = np.interp(np.array(RISES) + RAMP / 2, time, d)
    assert [int(level > VDD / 2) for level in at_rises] == EXPECTED


def test_margin_exceeds_clock_to_q(bench):
    # The master samples D through one gate and one inverter and closes within
    # the two clock inverters, all of them shorter than the CK to Q path, so a
    # D edge one clock-to-Q away from a CK edge is clear of the sampling.
    assert MARGIN > bench.values["tcq_rise_light"]
    assert MARGIN > bench.values["tcq_fall_light"]


# checker on made-up waveforms

def steps(time, initial, changes):
    """A waveform at initial that ramps in RAMP to each (start, value) in turn."""
    corners, levels = [0.0], [initial]
    for start, value in changes:
        corners += [start, start + RAMP]
        levels += [levels[-1], value]
    return np.interp(time, corners, levels)


def made_up(expected=EXPECTED, delay=250e-12, step=MAX_STEP):
    time = np.linspace(0.0, STOP, round(STOP / step) + 1)
    ck = steps(time, 0.0, sorted([(rise, VDD) for rise in RISES] + [(fall, 0.0) for fall in FALLS]))
    q = steps(time, VDD, [(rise + delay, value * VDD) for rise, value in zip(RISES, expected)])
    return time, ck, q, VDD - q


def test_checker_passes_a_clean_flip_flop():
    assert mismatches(*made_up(), EXPECTED) == []


def test_checker_finds_a_glitch_in_a_low_half():
    time, ck, q, qb = made_up()
    glitch = (time > 17.0e-9) & (time < 17.05e-9)
    q[glitch] = VDD / 2
    found = mismatches(time, ck, q, qb, EXPECTED)
    assert {(cycle, node) for cycle, _, node, _ in found} == {(3, "Q")}


@pytest.mark.parametrize("fraction, counted", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("cycle", [2, 3])
def test_checker_glitch_either_side_of_the_level(cycle, fraction, counted):
    # Cycle 2 holds Q at 0 and cycle 3 at VDD, so the glitch goes up from 0 or down from VDD.
    time, ck, q, qb = made_up()
    glitch = (time > RISES[cycle] + 1.5e-9) & (time < RISES[cycle] + 1.55e-9)
    q[glitch] = VDD * (fraction if EXPECTED[cycle] == 0 else 1 - fraction)
    found = mismatches(time, ck, q, qb, EXPECTED)
    assert {(index, node) for index, _, node, _ in found} == ({(cycle, "Q")} if counted else set())


def test_checker_finds_q_late_by_a_cycle():
    time, ck, q, qb = made_up(expected=[1, *EXPECTED[:-1]])
    found = mismatches(time, ck, q, qb, EXPECTED)
    assert {cycle for cycle, _, _, _ in found} == set(range(8))


def test_checker_finds_qb_that_is_not_the_complement():
    time, ck, q, _ = made_up()
    found = mismatches(time, ck, q, q, EXPECTED)
    assert {node for _, _, node, _ in found} == {"QB"}


def test_checker_fails_on_a_missing_edge():
    time, ck, q, qb = made_up()
    with pytest.raises(BenchError, match="8 rising CK edges, expected 9"):
        mismatches(time, ck, q, qb, EXPECTED + [0])
    ck[time > 29e-9] = 0.0
    with pytest.raises(BenchError, match="7 rising CK edges, expected 8"):
        mismatches(time, ck, q, qb, EXPECTED)


def test_checker_fails_on_sparse_samples():
    time, ck, q, qb = made_up(step=MAX_STEP / 2)
    keep = (time < 14.7e-9) | (time > 17.9e-9) | (np.arange(len(time)) % 40 == 0)
    with pytest.raises(BenchError, match="cycle 3: .* sample points"):
        mismatches(time[keep], ck[keep], q[keep], qb[keep], EXPECTED)


# clock-to-Q

def test_hand_slopes_match_the_op_currents(bench):
    for edge, device in DEVICE.items():
        current = (bench.values[f"ion_{device}_full"] + bench.values[f"ion_{device}_half"]) / 2
        assert (VDD / 2) / current == pytest.approx(HAND_SLOPE[edge], rel=0.005), edge


def test_heavy_load_clock_to_q_from_the_light_load(bench):
    for edge in ("rise", "fall"):
        light, heavy = bench.values[f"tcq_{edge}_light"], bench.values[f"tcq_{edge}_heavy"]
        assert 0 < light < heavy < RISES[1] - RISES[0], edge
        predicted = predict(light, LIGHT, HEAVY, HAND_SLOPE[edge])
        print(f"{edge}: predicted {predicted * 1e12:.1f} ps, simulated {heavy * 1e12:.1f} ps, "
              f"ratio {predicted / heavy:.3f}")
        assert agrees(predicted, heavy), (edge, predicted, heavy)


def test_comparison_refuses_a_wrong_load_term_or_edge(bench):
    values = bench.values
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        light, heavy = values[f"tcq_{edge}_light"], values[f"tcq_{edge}_heavy"]
        slope = HAND_SLOPE[edge]
        intrinsic = light - slope * LIGHT
        for factor in (2, 0.5):
            assert not agrees(intrinsic + factor * slope * HEAVY, heavy), (edge, factor)
        assert not agrees(predict(light, LIGHT, HEAVY, HAND_SLOPE[other]), heavy), edge
        assert not agrees(predict(light, LIGHT, HEAVY, slope), values[f"tcq_{other}_heavy"]), edge


@pytest.mark.parametrize("predicted, passes", [(130.1, False), (129.9, True), (69.9, False), (70.1, True)])
def test_agreement_either_side_of_the_limit(predicted, passes):
    assert agrees(predicted * 1e-12, 100e-12) is passes


def test_prediction_in_both_directions():
    # t(C) = 100 ps + 10 ps/fF C is exactly linear, so either load predicts the other.
    slope = 10e-12 / 1e-15
    assert predict(150e-12, 5e-15, 50e-15, slope) == pytest.approx(600e-12, rel=1e-12)
    assert predict(600e-12, 50e-15, 5e-15, slope) == pytest.approx(150e-12, rel=1e-12)


@pytest.mark.parametrize("predicted, simulated", [(1e-10, 0.0), (1e-10, -1e-10), (math.nan, 1e-10), (1e-10, math.inf)])
def test_agreement_refuses_a_garbled_delay(predicted, simulated):
    with pytest.raises(ValueError, match="not a delay pair"):
        agrees(predicted, simulated)


def test_prediction_refuses_a_zero_load():
    with pytest.raises(ValueError, match="loads must be positive"):
        predict(150e-12, 0.0, 50e-15, 10e-12 / 1e-15)


def test_timing_deck_sets_chgtol():
    assert re.findall(r"^\.option chgtol=(\S+)$", DECK.read_text(), flags=re.MULTILINE) == ["1e-16"]


def test_deck_runs_the_documented_transient():
    deck = DECK.read_text()
    assert re.findall(r"^tran .*$", deck, flags=re.MULTILINE) == ["tran 10p 34n 0 10p"]
    loads = {name: f"{load * 1e15:g}f" for name, load in (("1", LIGHT), ("light", LIGHT), ("heavy", HEAVY))}
    assert dict(re.findall(r"^C(\w+) q\w* 0 (\S+)$", deck, flags=re.MULTILINE)) == loads


# stopped clock

def stop_check(waveform, level):
    errors = []
    for name in STOPPED[level]:
        signals = [waveform[column] for column in ("time", f"v(ck{name[0]})", f"v(q{name})", f"v(qb{name})")]
        errors += [f"x{name}: {error}" for error in stop_errors(*signals, int(name[1]), level)]
    return errors


def test_q_holds_with_ck_stopped_high(static):
    errors = stop_check(static.waveform, "high")
    assert not errors, "; ".join(errors)


def test_q_holds_with_ck_stopped_low(static):
    errors = stop_check(static.waveform, "low")
    assert not errors, "; ".join(errors)


def test_static_run_is_at_ff_and_85_c(static):
    assert static.values["ioff"] >= LEAKAGE_FLOOR


@pytest.mark.parametrize("name", ["h1", "h0", "l1", "l0"])
def test_static_stimulus_is_as_documented(static, name):
    wave = static.waveform
    time, ck, d = wave["time"], wave[f"v(ck{name[0]})"], wave[f"v(d{name})"]
    rises, falls, d_edges = STATIC_RISES, STATIC_FALLS[name[0]], STATIC_D_EDGES[name[0]]
    assert crossings(time, ck, VDD / 2, True) == pytest.approx(np.array(rises) + RAMP / 2, abs=1e-12)
    assert crossings(time, ck, VDD / 2, False) == pytest.approx(np.array(falls) + RAMP / 2, abs=1e-12)
    found = np.sort(np.concatenate([crossings(time, d, VDD / 2, True), crossings(time, d, VDD / 2, False)]))
    assert found == pytest.approx(np.array(d_edges) + RAMP / 2, abs=1e-12)
    assert np.abs(np.array(d_edges)[:, None] - np.array(rises + falls)[None, :]).min() >= MARGIN - 1e-12

    stored = int(name[1])
    at_rises = np.interp(np.array(rises) + RAMP / 2, time, d)
    assert [int(level > VDD / 2) for level in at_rises] == [1 - stored, stored, 1 - stored]


def test_static_deck_settings():
    deck = STATIC_DECK.read_text()
    assert re.findall(r"^tran .*$", deck, flags=re.MULTILINE) == ["tran 10p 400004n 0 50n"]
    assert re.findall(r"^\.option chgtol=(\S+)$", deck, flags=re.MULTILINE) == ["1e-16"]
    assert re.findall(r"^\.lib \S+ (\S+)$", deck, flags=re.MULTILINE) == [CORNER]
    assert not re.search(r"^\.temp\b", deck, flags=re.MULTILINE | re.IGNORECASE)

    lines = deck_text(STATIC_DECK, NETLIST, CORNER, TEMPERATURE).splitlines()
    assert [line for line in lines if line.lower().startswith(".temp")] == [".temp 85"]
    assert lines[lines.index(".temp 85") - 1] == f".lib {pdk_library()} {CORNER}"


def test_deck_with_its_own_temperature_is_refused(tmp_path):
    deck = tmp_path / STATIC_DECK.name
    deck.write_text(STATIC_DECK.read_text().replace(".param vdd = 1.8\n", ".param vdd = 1.8\n.temp 27\n"))
    with pytest.raises(BenchError, match="sets its own .temp"):
        deck_text(deck, NETLIST, CORNER, TEMPERATURE)


def made_up_stop(level, stored, delay=250e-12):
    """Time, CK, Q and QB of a flip-flop that holds stored through the stop of CK at level."""
    time = np.concatenate([np.arange(0.0, 10e-9, MAX_STEP), np.arange(10e-9, 399.998e-6, COARSE_STEP),
                           np.linspace(399.998e-6, STATIC_STOP, 601)])
    falls = STATIC_FALLS[level[0]]
    ck = steps(time, 0.0, sorted([(rise, VDD) for rise in STATIC_RISES] + [(fall, 0.0) for fall in falls]))
    values = [1 - stored, stored, 1 - stored]
    q = steps(time, stored * VDD, [(rise + delay, value * VDD) for rise, value in zip(STATIC_RISES, values)])
    return time, ck, q, VDD - q


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("level", ["high", "low"])
def test_stop_check_passes_a_static_flip_flop(level, stored):
    assert stop_errors(*made_up_stop(level, stored), stored, level) == []


@pytest.mark.parametrize("fraction, caught", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("level", ["high", "low"])
def test_stop_check_either_side_of_the_level(level, stored, fraction, caught):
    time, ck, q, qb = made_up_stop(level, stored)
    drift = (time > 200e-6) & (time < 200.2e-6)
    q[drift] = VDD * (1 - fraction if stored else fraction)
    errors = stop_errors(time, ck, q, qb, stored, level)
    assert [error.split(":")[0] for error in errors] == ([f"{HOLD_FAILURE} {level}"] if caught else [])


def test_stop_check_finds_q_that_misses_the_edge_after_the_stop():
    time, ck, q, qb = made_up_stop("high", 1)
    late = time > 400.001e-6
    q[late], qb[late] = VDD, 0.0
    errors = stop_errors(time, ck, q, qb, 1, "high")
    assert [error.split(":")[0] for error in errors] == ["wrong value from the first edge after the stop"]


def test_stop_check_fails_on_a_missing_edge():
    time, ck, q, qb = made_up_stop("low", 0)
    ck[time > 400e-6] = 0.0
    with pytest.raises(BenchError, match="2 rising CK edges, expected 3"):
        stop_errors(time, ck, q, qb, 0, "low")


def test_stop_check_fails_on_sparse_samples():
    time, ck, q, qb = made_up_stop("high", 0)
    keep = (time < 100e-6) | (time > 300e-6) | (np.arange(len(time)) % 3 == 0)
    with pytest.raises(BenchError, match="cycle 1: .* sample points"):
        stop_errors(time[keep], ck[keep], q[keep], qb[keep], 0, "high")


# missing and garbled results

LOG = """\
supply = 1.8000000e+00
tcq_rise_light      =  2.620169e-10 targ=  6.287017e-09 trig=  6.025000e-09
"""


def test_measured_reads_print_and_meas_lines():
    assert measured(LOG, ["supply", "tcq_rise_light"]) == {"supply": 1.8, "tcq_rise_light": 2.620169e-10}


def test_failed_measurement_is_refused():
    log = LOG.replace("tcq_rise_light      =  2.620169e-10 targ=  6.287017e-09 trig=  6.025000e-09\n",
                      "Error: measure  tcq_rise_light  trig(TARG) : out of interval\n"
                      " meas tran tcq_rise_light trig v(ck) val=0.9 td=5n rise=1 failed!\n")
    with pytest.raises(BenchError, match="tcq_rise_light: 0 lines in the log"):
        measured(log, ["supply", "tcq_rise_light"])


@pytest.mark.parametrize("value", ["2.62e-10ps", "nan", "*"])
def test_garbled_measurement_is_refused(value):
    with pytest.raises(BenchError, match="tcq_rise_light: not a number"):
        measured(LOG.replace("2.620169e-10", value), ["tcq_rise_light"])


def test_repeated_measurement_is_refused():
    with pytest.raises(BenchError, match="supply: 2 lines in the log"):
        measured(LOG + "supply = 1.8\n", ["supply"])


def test_failed_run_is_refused(tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1: .*absent.spice"):
        run_bench(tmp_path / "run", netlist=tmp_path / "absent.spice")


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="PDK_ROOT must hold sky130A"):
        run_bench(tmp_path / "run")


def write_waveform(path, time):
    rows = [" ".join(COLUMNS)] + [f"{t:.7e} 0 0 0 1.8" for t in time]
    path.write_text("\n".join(rows) + "\n")


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(BenchError, match=f"{WAVEFORM} was not written"):
        load_waveform(tmp_path / WAVEFORM)


def test_short_waveform_is_refused(tmp_path):
    write_waveform(tmp_path / WAVEFORM, np.linspace(0.0, STOP / 2, round(STOP / 2 / MAX_STEP) + 1))
    with pytest.raises(BenchError, match="not a transient from 0"):
        load_waveform(tmp_path / WAVEFORM)


def test_garbled_waveform_is_refused(tmp_path):
    path = tmp_path / WAVEFORM
    write_waveform(path, np.linspace(0.0, STOP, round(STOP / MAX_STEP) + 1))
    assert len(load_waveform(path)["time"]) == round(STOP / MAX_STEP) + 1
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" 0 0 ", " 0 x ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=WAVEFORM):
        load_waveform(path)
    path.write_text("time v(ck) v(q)\n0 0 0\n")
    with pytest.raises(BenchError, match="header is not"):
        load_waveform(path)


def grid():
    return np.linspace(0.0, STOP, round(STOP / MAX_STEP) + 1)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_waveform_is_refused(tmp_path, value):
    path = tmp_path / WAVEFORM
    write_waveform(path, grid())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" 0 0 ", f" 0 {value} ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="expected 5 finite columns"):
        load_waveform(path)


def test_step_just_over_the_maximum_is_refused(tmp_path):
    time = grid()
    time[100] += MAX_STEP * 1e-3
    write_waveform(tmp_path / WAVEFORM, time)
    with pytest.raises(BenchError, match="in steps of at most 1e-11 s"):
        load_waveform(tmp_path / WAVEFORM)


def test_waveform_that_starts_late_is_refused(tmp_path):
    write_waveform(tmp_path / WAVEFORM, np.linspace(1e-12, STOP, round(STOP / MAX_STEP) + 1))
    with pytest.raises(BenchError, match="not a transient from 0"):
        load_waveform(tmp_path / WAVEFORM)


@pytest.mark.parametrize("change", ["repeated", "backwards"])
def test_time_that_does_not_rise_is_refused(tmp_path, change):
    time = grid()
    if change == "repeated":
        time[100] = time[99]
    else:
        time[[99, 100]] = time[[100, 99]]
    write_waveform(tmp_path / WAVEFORM, time)
    with pytest.raises(BenchError, match="time is not strictly increasing"):
        load_waveform(tmp_path / WAVEFORM)


def test_fine_window_either_side_of_its_step(tmp_path):
    # One 20 ps step at 11 ns, in a run whose steps may be up to 20 ps long.
    path = tmp_path / WAVEFORM
    write_waveform(path, np.delete(grid(), 1100))
    assert len(load_waveform(path, max_step=2 * MAX_STEP, fine=((12e-9, 14e-9, MAX_STEP),))["time"]) == 3400
    with pytest.raises(BenchError, match="not in steps of at most 1e-11 s from 1e-08"):
        load_waveform(path, max_step=2 * MAX_STEP, fine=((10e-9, 12e-9, MAX_STEP),))
    with pytest.raises(BenchError, match="from 4e-08"):
        load_waveform(path, max_step=2 * MAX_STEP, fine=((40e-9, 41e-9, MAX_STEP),))
