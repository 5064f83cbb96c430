"""DOE runs of the bitcell7t flavour states: L8 effects, reruns of the factorial table, variant netlists."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alsike.doe import L8, STATES, Predictor, half_effects, load_results, predictor_errors, state_string
from alsike.study import RESPONSES, StudyError, deck_gmin, run_bench, run_state, run_states

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "study" / "doe" / "factorial.csv"
VARIANTS = ROOT / "study" / "doe" / "variants.py"
COMMITTED = ROOT / "study" / "doe" / "netlists"
SCHEMATIC = ROOT / "build" / "netlist" / "bitcell7t.spice"

L8_STATES = [state_string(row) for row in L8]
BASELINE = "0000000"
RERUN = "0111100"
EFFECT_RESPONSES = ("power_nw", "snm_mv")

# Runs agree with the table to its seven digits on one machine. 0.1 % leaves
# room for another CPU's last-bit rounding through ngspice's convergence.
RERUN_TOLERANCE = 1e-3


@pytest.fixture(scope="module")
def table():
    return load_results(TABLE)


@pytest.fixture(scope="module")
def l8(tmp_path_factory):
    """Power and SNM of the L8 states, and every response of the two rerun states."""
    assert BASELINE in L8_STATES and RERUN in L8_STATES
    responses = {state: EFFECT_RESPONSES for state in L8_STATES}
    for state in (BASELINE, RERUN):
        responses[state] = tuple(RESPONSES)

    study = run_states(L8_STATES, tmp_path_factory.mktemp("l8"), responses=responses)
    print(f"L8 runs: {study.core_seconds:.1f} core-seconds, {study.wall_seconds:.1f} s wall time")
    return study.results


def column(results, response):
    return np.array([results[state][response] for state in L8_STATES])


# L8

def test_l8_responses_are_plausible(l8):
    for state in L8_STATES:
        power, snm = l8[state]["power_nw"], l8[state]["snm_mv"]
        assert math.isfinite(power) and 1 < power < 10_000, (state, power)
        assert math.isfinite(snm) and 50 < snm < 500, (state, snm)


@pytest.mark.parametrize("response", EFFECT_RESPONSES)
def test_l8_predictors(l8, response):
    # With seven main effects and a mean, the L8 is saturated, so the
    # predictor passes through every run it was fitted on.
    values = column(l8, response)
    effects = half_effects(L8, values)
    assert np.all(np.isfinite(effects))
    assert np.abs(effects).max() > 0

    predictor = Predictor.from_half_effects(values.mean(), effects)
    errors = predictor_errors(predictor, L8, values)
    assert errors.worst < 1e-9 * np.abs(values).max(), errors


# reruns of the table

def test_table_holds_every_state(table):
    assert list(table.columns) == ["state", *RESPONSES]
    assert sorted(table.state) == sorted(state_string(row) for row in STATES)
    for response in RESPONSES:
        assert np.all(np.isfinite(table[response]))


@pytest.mark.parametrize("state", [BASELINE, RERUN])
def test_rerun_matches_the_table(l8, table, state):
    row = table[table.state == state].iloc[0]
    for response in RESPONSES:
        assert l8[state][response] == pytest.approx(row[response], rel=RERUN_TOLERANCE), response


# leakage against gmin

@pytest.mark.parametrize("response", ["leak_tt_pa", "leak_ff85_pa"])
def test_leakage_holds_with_ten_times_lower_gmin(l8, tmp_path, response):
    # The junctions of the cell add gmin * VDD each to the current into VSS,
    # so a figure that moves when gmin falls is gmin's, not the devices'.
    bench = RESPONSES[response]
    lower = run_bench(RERUN, bench, tmp_path / bench, gmin=deck_gmin(bench) / 10)
    assert lower == pytest.approx(l8[RERUN][response], rel=0.01)


# one half-effect from two runs

def test_largest_snm_half_effect_from_two_runs(l8, tmp_path):
    # No two L8 rows differ in one factor only, so the factor is set alone on
    # the baseline. The L8 effect averages over the other factors' levels and
    # the pair is taken at the baseline only, so interactions separate the
    # two. Bounds of 0.67 to 1.5 allow interactions up to about a third of the
    # effect and still catch a doubled or halved effect or a flipped sign.
    effects = half_effects(L8, column(l8, "snm_mv"))
    factor = int(np.argmax(np.abs(effects)))
    state = "".join("1" if index == factor else "0" for index in range(7))

    single = run_state(state, tmp_path / state, responses=["snm_mv"])["snm_mv"]
    from_pair = (single - l8[BASELINE]["snm_mv"]) / 2
    assert np.sign(from_pair) == np.sign(effects[factor])
    assert 0.67 <= from_pair / effects[factor] <= 1.5, (factor + 1, from_pair, effects[factor])


# variant netlists

def make_variants(*arguments):
    return subprocess.run([sys.executable, str(VARIANTS), *map(str, arguments)],
                          capture_output=True, text=True)


def test_committed_netlists_match_the_schematic(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing, make netlists builds it"
    finished = make_variants("--out", tmp_path)
    assert finished.returncode == 0, finished.stderr

    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(f"bitcell7t_{state_string(row)}.spice" for row in STATES)
    assert sorted(path.name for path in COMMITTED.iterdir()) == made
    for name in made:
        assert (COMMITTED / name).read_text() == (tmp_path / name).read_text(), name


def test_variants_fail_on_a_missing_device(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing, make netlists builds it"
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    broken = tmp_path / "broken.spice"
    broken.write_text("".join(line for line in lines if not line.startswith("XM7 ")))

    finished = make_variants("--netlist", broken, "--out", tmp_path / "out")
    assert finished.returncode != 0
    assert "M7" in finished.stderr
    assert not (tmp_path / "out").exists()


# failures of the study

def test_missing_netlist_fails_the_study(tmp_path):
    folder = tmp_path / BASELINE
    with pytest.raises(StudyError, match=BASELINE) as raised:
        run_state(BASELINE, folder, responses=["snm_mv"], netlist=tmp_path / "missing.spice")
    assert str(folder) in str(raised.value)
