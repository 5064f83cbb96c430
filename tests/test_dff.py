"""dff_n420_p630 schematic at tt and 1.8 V: function over eight cycles and clock-to-Q at two loads."""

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


class BenchError(RuntimeError):
    """A run of the bench that failed or left no usable result."""


class Run(NamedTuple):
    values: dict
    waveform: dict


# running the bench

def pdk_library():
    return spice.pdk_library(BenchError)


def substitute(text, pattern, line):
    return spice.substitute(text, pattern, line, DECK.name, BenchError)


def run_bench(folder, netlist=NETLIST):
    """ngspice log of the bench run in folder, with the kit library and netlist by absolute path."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    text = substitute(DECK.read_text(), r"^\.lib .*$", f".lib {pdk_library()} tt")
    text = substitute(text, r"^\.include .*$", f".include {Path(netlist).resolve()}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK.name).write_text(text)

    # OMP_NUM_THREADS holds an OpenMP ngspice to one thread before the deck is read.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / "dff.log"
    with log_path.open("w") as log:
        finished = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log,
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


def load_waveform(path):
    """Columns of the deck's wrdata file by name, over the whole transient."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise BenchError(f"{path.name}: header is not {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {len(COLUMNS)} finite columns")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError(f"{path.name}: time is not strictly increasing")
    if time[0] != 0 or abs(time[-1] - STOP) > 1e-15 or np.diff(time).max() > MAX_STEP * (1 + 1e-9):
        raise BenchError(f"{path.name}: not a transient from 0 to {STOP:g} s in steps of at most {MAX_STEP:g} s")
    return dict(zip(COLUMNS, data.T))


# measurements

def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mismatches(time, ck, q, qb, expected, vdd=VDD):
    """(cycle, time, node, volts) of every sample point where Q or QB is off its expected rail.

    Cycle k runs from SETTLE after the k-th rising CK edge at 50 % to the
    next one, or to the end of the transient.
    """
    rises = crossings(time, ck, vdd / 2, rising=True)
    if len(rises) != len(expected):
        raise BenchError(f"{len(rises)} rising CK edges, expected {len(expected)}")
    ends = [*rises[1:], time[-1]]

    found = []
    for cycle, (start, end, value) in enumerate(zip(rises, ends, expected)):
        window = (time >= start + SETTLE) & (time <= end)
        least = int((end - start - SETTLE) / MAX_STEP)
        if np.count_nonzero(window) < max(least, 1):
            raise BenchError(f"cycle {cycle}: {np.count_nonzero(window)} sample points, expected {least}")
        for node, wave, target in (("Q", q, value * vdd), ("QB", qb, (1 - value) * vdd)):
            off = window & (np.abs(wave - target) > LEVEL * vdd)
            found += [(cycle, t, node, volts) for t, volts in zip(time[off], wave[off])]
    return found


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


def test_deck_runs_the_documented_transient():
    deck = DECK.read_text()
    assert re.findall(r"^tran .*$", deck, flags=re.MULTILINE) == ["tran 10p 34n 0 10p"]
    loads = {name: f"{load * 1e15:g}f" for name, load in (("1", LIGHT), ("light", LIGHT), ("heavy", HEAVY))}
    assert dict(re.findall(r"^C(\w+) q\w* 0 (\S+)$", deck, flags=re.MULTILINE)) == loads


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
