"""The flavour choice of study/doe/choose.py: its bounds, its misses, and its answer on the committed table."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

from alsike.doe.ilp import STATES, state_string

ROOT = Path(__file__).resolve().parents[1]
DOE = ROOT / "study" / "doe"
TABLE = DOE / "factorial.csv"

sys.path.insert(0, str(ROOT / "cells" / "bitcell7t"))
import cell  # noqa: E402

spec = importlib.util.spec_from_file_location("choose", DOE / "choose.py")
choose = importlib.util.module_from_spec(spec)
spec.loader.exec_module(choose)


@pytest.fixture(scope="module")
def study():
    return choose.fit(choose.load(TABLE))


def test_the_choice_is_the_state_the_cell_is_drawn_with(study):
    held = choose.choose(study)
    assert held.choice.state == cell.FLAVOURS
    assert held.choice.state == (0, 1, 1, 1, 1, 1, 0)
    # the first answer, 0110100, meets every predicted bound but leaks 1652 pA at ff 85 C
    assert [state for state, _ in held.misses] == ["0110100"]
    assert "ff 85 C leakage 1652.3 pA" in held.misses[0][1]


def test_committed_report_is_what_the_generator_writes(tmp_path):
    assert choose.main(["--table", str(TABLE), "--out", str(tmp_path)]) == 0
    for name in ("choice.md", "errors.csv"):
        assert (tmp_path / name).read_text() == (DOE / name).read_text(), f"{name} is stale: rerun choose.py"


def test_implant_bounds_exclude_exactly_the_clashing_states():
    bounds = choose.implant_bounds()
    assert len(bounds) == len(cell.implant_pairs())
    clashing = 0
    for state in STATES:
        allowed = all(predictor.predict(state) >= least for predictor, least, _ in bounds)
        clash = cell.implant_clash(tuple(int(bit) for bit in state))
        assert allowed != clash, state_string(state)
        clashing += clash
    assert 0 < clashing < len(STATES)


# misses: a case just past each bound, and each bound alone

def row_table(study, **values):
    table = study.table.copy()
    state = "0111110"
    for name, value in values.items():
        table.loc[state, name] = value
    return table, state


@pytest.mark.parametrize("column, inside, outside, words", [
    ("snm_mv", 287.32, 287.31, "SNM 287.3 mV under the baseline's"),
    ("write_margin_mv", 150.0, 149.99, "write margin 150.0 mV under 150 mV"),
    ("leak_tt_pa", 34.72, 34.73, "tt leakage 34.7 pA over 34.7 pA"),
    ("leak_ff85_pa", 694.44, 694.45, "ff 85 C leakage 694.5 pA over 694.4 pA"),
])
def test_a_state_just_past_a_bound_misses(study, column, inside, outside, words):
    baseline = study.table.loc[choose.BASELINE].copy()
    baseline["snm_mv"] = 287.32
    table, state = row_table(study, **{column: inside})
    assert choose.misses(table, baseline, state) is None
    table, state = row_table(study, **{column: outside})
    assert words in choose.misses(table, baseline, state)


def test_every_miss_is_named(study):
    baseline = study.table.loc[choose.BASELINE]
    table, state = row_table(study, snm_mv=200.0, leak_ff85_pa=5000.0)
    reasons = choose.misses(table, baseline, state)
    assert "SNM 200.0 mV" in reasons and "ff 85 C leakage 5000.0 pA" in reasons


# inputs that must fail

def test_missing_table_fails(tmp_path, capsys):
    assert choose.main(["--table", str(tmp_path / "none.csv"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_table_without_a_state_fails(tmp_path, capsys):
    lines = TABLE.read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("0111110")) + "\n")
    assert choose.main(["--table", str(short), "--out", str(tmp_path)]) == 1
    assert "1 of the 128 states are missing, 0111110 first" in capsys.readouterr().err


def test_table_without_a_column_fails(tmp_path, capsys):
    lines = TABLE.read_text().splitlines()
    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(line if line.startswith("#") else ",".join(line.split(",")[:-1]) for line in lines) + "\n")
    assert choose.main(["--table", str(cut), "--out", str(tmp_path)]) == 1
    assert "no column leak_ff85_pa" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.csv"
    shutil.copy(TABLE, garbled)
    garbled.write_text(garbled.read_text().replace("0111110,", "0111110,x", 1))
    assert choose.main(["--table", str(garbled), "--out", str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_negative_leakage_fails(tmp_path, capsys):
    # the generator line, the header, then the baseline
    lines = TABLE.read_text().splitlines()
    fields = lines[2].split(",")
    assert fields[0] == "0000000"
    fields[-1] = "-1"
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join([*lines[:2], ",".join(fields), *lines[3:]]) + "\n")
    assert choose.main(["--table", str(bad), "--out", str(tmp_path)]) == 1
    assert "must be positive" in capsys.readouterr().err
