"""The column study of array16x8: its log reader, the choice of k, the hand calculation, and its decks."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "study" / "array"

spec = importlib.util.spec_from_file_location("array_study", STUDY / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
sys.path.insert(0, str(ROOT / "benches"))
import column  # noqa: E402

spec = importlib.util.spec_from_file_location("array_recheck", STUDY / "recheck.py")
recheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recheck)

NAMES = study.expected_figures()


def figures(bitline=100.0, replica=60.0, errors=0):
    """Every figure of a run, with every bitline time and every RBL time at one value."""
    values = {}
    for name in NAMES:
        if name.startswith("t_rbl"):
            values[name] = replica
        elif name.startswith("t_r"):
            values[name] = bitline
        elif name.startswith("v_"):
            values[name] = 1800.0
    values["errors"] = errors
    return values


def log_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


# log reader

def test_a_complete_log_is_read(tmp_path):
    (tmp_path / "run.log").write_text("some ngspice chatter\n" + log_text(figures()))
    assert study.read_log(tmp_path / "run.log", NAMES)["t_r0c0_50_ps"] == 100.0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("t_r15c7_60_ps = ", "t_r15c7_60_ps = nan"), "no t_r15c7_60_ps"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("t_rbl0_50")), "no t_rbl0_50_ps"),
    (lambda text: text + "t_rbl0_50_ps = 1.0\n", "printed twice"),
    (lambda text: text.replace("errors = 0.0000000000e+00", "errors = 1.0000000000e+00"), "1 written cells"),
])
def test_a_garbled_or_short_log_fails(tmp_path, change, message):
    (tmp_path / "run.log").write_text(change(log_text(figures())))
    with pytest.raises(study.StudyError, match=message):
        study.read_log(tmp_path / "run.log", NAMES)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no log"):
        study.read_log(tmp_path / "run.log", NAMES)


# worst times and the choice of k

def test_earliest_bitline_and_latest_replica_in_either_order():
    values = figures()
    values["t_r15c7_70_ps"], values["t_r0c0_70_ps"] = 70.0, 80.0
    values["t_rbl15_50_ps"], values["t_rbl0_50_ps"] = 65.0, 55.0
    assert study.bitline_time(values, 70) == 70.0 and study.replica_time(values, 50) == 65.0
    values["t_r15c7_70_ps"], values["t_r0c0_70_ps"] = 80.0, 70.0
    values["t_rbl15_50_ps"], values["t_rbl0_50_ps"] = 55.0, 65.0
    assert study.bitline_time(values, 70) == 70.0 and study.replica_time(values, 50) == 65.0
    assert study.slack(values) == 5.0


def table(slow_corner_replica):
    """k = 1 is too slow at ss, k = 2 has RBL at slow_corner_replica ps at ss against a bitline at 100 ps."""
    runs = {1: {corner: figures(replica=60.0) for corner in study.CORNERS},
            2: {corner: figures(replica=40.0) for corner in study.CORNERS}}
    runs[1]["ss"] = figures(replica=120.0)
    runs[2]["ss"] = figures(replica=slow_corner_replica)
    return runs


def test_the_least_k_in_time_at_every_corner_is_chosen():
    assert study.choose(table(99.9)) == 2
    assert study.choose(dict(reversed(table(99.9).items()))) == 2


def test_a_replica_level_with_the_bitline_is_not_in_time():
    with pytest.raises(study.StudyError, match="no k of 1, 2"):
        study.choose(table(100.0))


def test_a_missing_corner_fails():
    runs = table(50.0)
    del runs[1]["fs"]
    with pytest.raises(study.StudyError, match="k = 1 has no run at fs"):
        study.choose(runs)
    with pytest.raises(study.StudyError, match="no replica counts"):
        study.choose({})


# hand calculation: C_BL x swing / I_read against the bench at tt

def test_read_time_against_the_hand_figure():
    hand = study.load_hand(STUDY / "hand.csv")
    estimate = study.hand_time(hand["c_bl"], hand["i_read"], hand["swing"])
    print(f"hand {estimate:.1f} ps, bench {hand['t_bench_50']:.1f} ps")
    assert hand["t_bench_50"] == pytest.approx(estimate, rel=0.30)


def test_hand_figures_missing_or_garbled_fail(tmp_path):
    lines = (STUDY / "hand.csv").read_text().splitlines()
    short = tmp_path / "hand.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("i_read")) + "\n")
    with pytest.raises(study.StudyError, match="no i_read"):
        study.load_hand(short)
    short.write_text("\n".join("c_bl,x,fF" if line.startswith("c_bl") else line for line in lines) + "\n")
    with pytest.raises(study.StudyError, match="c_bl is not a number"):
        study.load_hand(short)
    with pytest.raises(study.StudyError, match="not found"):
        study.load_hand(tmp_path / "none.csv")
    with pytest.raises(study.StudyError, match="must all be positive"):
        study.hand_time(16.0, 0.0, 0.9)


# the column bench rerun with chgtol set, against the committed corners

def test_no_slack_of_the_chosen_k_moved_in_the_rerun():
    lines = [line for line in (STUDY / "recheck.csv").read_text().splitlines() if not line.startswith("#")]
    rows = [line.split(",") for line in lines[1:]]
    assert lines[0] == "k,corner,figure,before,now,change"
    table = [(corner, figure, float(old), float(new)) for k, corner, figure, old, new, _ in rows]
    assert {k for k, *_ in rows} == {"2"}
    slacks = {corner: new for corner, figure, _, new in table if figure == "slack_ps"}
    assert sorted(slacks) == sorted(study.CORNERS)
    assert all(value > 0 for value in slacks.values()), slacks
    assert recheck.moved(table) == []
    committed = recheck.committed(STUDY / "corners.csv", 2)
    assert all(committed[corner][figure] == old for corner, figure, old, _ in table)


@pytest.mark.parametrize("change, moved", [(3.01, ["ss"]), (-3.01, ["ss"]), (2.99, []), (-2.99, [])])
def test_a_slack_just_past_3_ps_either_way_has_moved(change, moved):
    table = [("tt", "slack_ps", 11.0, 11.0), ("ss", "slack_ps", 15.0, 15.0 + change),
             ("ss", "t_r0c0_50_ps", 150.0, 160.0)]
    assert recheck.moved(table) == moved


def test_committed_corners_missing_or_garbled_fail(tmp_path):
    lines = (STUDY / "corners.csv").read_text().splitlines()
    table = tmp_path / "corners.csv"
    table.write_text("\n".join(line for line in lines if not line.startswith("2,ff,")) + "\n")
    with pytest.raises(recheck.StudyError, match="no k = 2 row at ff"):
        recheck.committed(table, 2)
    table.write_text("\n".join(line.replace("2,tt,", "2,tt,x", 1) for line in lines) + "\n")
    with pytest.raises(recheck.StudyError, match="unreadable row"):
        recheck.committed(table, 2)
    with pytest.raises(recheck.StudyError, match="not found"):
        recheck.committed(tmp_path / "none.csv", 2)


# decks

def test_committed_decks_are_what_the_generator_types():
    assert column.OUTPUT.read_text() == column.deck(), "benches/column.sp is stale: rerun benches/column.py"
    assert column.CAPACITANCE.read_text() == column.capacitance_deck(), "benches/column_cap.sp is stale"


def test_every_write_is_checked_on_every_column():
    text = column.deck()
    writes = [op for op in column.OPERATIONS if op[0] == "write"]
    assert text.count("meas tran q") == len(column.OPERATIONS) * 8
    assert text.count("< 0.9 * supply") == 8 * sum(1 for op in column.OPERATIONS if op[2] == 1)
    assert text.count("> 0.1 * supply") == 8 * sum(1 for op in column.OPERATIONS if op[2] == 0)
    assert len(writes) == 4 and {(row, data) for _, row, data, *_ in writes} == {(0, 0), (15, 1), (0, 1), (15, 0)}

