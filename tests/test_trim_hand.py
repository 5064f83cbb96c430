"""The trim delay of the extracted block against the hand figures of study/periphery/trim_hand.py, at tt, 1.8 V and 27 C."""

import csv
import importlib.util
import re
import sys
from pathlib import Path

import pytest

from test_timing_hand import TimingTableError, number, rows

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "study" / "periphery"
TOLERANCE = 0.30
FIGURES = ("t_code0", "t_code7")
BENCH = "trimdelay.csv"
HAND = "trim_hand.csv"


def hand_figures(path):
    """figure: hand ps of trim_hand.csv, each of FIGURES exactly once, at tt, 1.8 V, 27 C and against trimdelay.csv."""
    found = {}
    for row in rows(path):
        figure = row.get("figure")
        if figure in found:
            raise TimingTableError(f"{Path(path).name}: {figure} twice")
        if row.get("corner") != "tt" or number(path, row, "vdd") != 1.8 or number(path, row, "temp") != 27:
            raise TimingTableError(f"{Path(path).name}: {figure} is not at tt, 1.8 V, 27 C")
        if row.get("table") != BENCH:
            raise TimingTableError(f"{Path(path).name}: {figure} is compared with {row.get('table')}, not {BENCH}")
        found[figure] = number(path, row, "hand_ps")
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise TimingTableError(f"{Path(path).name}: no hand figure of {', '.join(missing)}")
    return {figure: found[figure] for figure in FIGURES}


def bench_row(path):
    """The one tt row of trimdelay.csv, whose rows are at 1.8 V and 27 C unless they say otherwise."""
    matches = []
    for row in rows(path):
        if row.get("corner") != "tt":
            continue
        if "vdd" in row and number(path, row, "vdd") != 1.8:
            continue
        if "temp" in row and number(path, row, "temp") != 27:
            continue
        matches.append(row)
    if len(matches) != 1:
        raise TimingTableError(f"{Path(path).name}: {len(matches)} rows at tt, 1.8 V, 27 C, expected one")
    return matches[0]


def disagreements(folder):
    """Messages for each hand figure more than TOLERANCE from the bench's, relative to the bench."""
    folder = Path(folder)
    hand = hand_figures(folder / HAND)
    row = bench_row(folder / BENCH)
    messages = []
    for figure, value in hand.items():
        measured = 1000 * number(folder / BENCH, row, figure)
        if measured <= 0:
            raise TimingTableError(f"{BENCH}: {figure} is not a positive delay: {row[figure]!r}")
        if abs(value - measured) > TOLERANCE * measured:
            messages.append(f"{figure}: hand {value:.1f} ps, {BENCH} {measured:.1f} ps "
                            f"({100 * (value / measured - 1):+.1f} %, limit {100 * TOLERANCE:.0f} %)")
    return messages


# committed tables

def test_trim_delay_agrees_with_hand_figures():
    messages = disagreements(STUDY)
    assert not messages, "; ".join(messages)


# the limit and broken inputs, on copies

def copy_tables(folder, hand_factor=1.0, figure=None):
    """The committed tables in folder, with one hand figure (both by default) at hand_factor times the bench's."""
    (folder / BENCH).write_text((STUDY / BENCH).read_text())
    lines = (STUDY / HAND).read_text().splitlines()
    reader = list(csv.reader(lines[1:]))
    header, body = reader[0], reader[1:]
    bench = bench_row(STUDY / BENCH)
    for row in body:
        # each hand figure starts at the bench's own value, so the factor alone sets the gap
        measured = 1000 * float(bench[row[0]])
        row[header.index("hand_ps")] = repr(measured * (hand_factor if figure in (None, row[0]) else 1.0))
    with open(folder / HAND, "w", newline="") as handle:
        handle.write(lines[0] + "\n")
        csv.writer(handle).writerows([header, *body])
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("factor, passes", [(1.301, False), (0.699, False), (1.299, True), (0.701, True)])
def test_limit_is_30_percent_both_ways(tmp_path, factor, passes):
    for figure in FIGURES:
        folder = tmp_path / figure
        folder.mkdir()
        messages = disagreements(copy_tables(folder, factor, figure))
        assert (not messages) == passes, f"{figure} at {factor}: {messages}"
        if not passes:
            assert len(messages) == 1 and messages[0].startswith(f"{figure}:"), messages


@pytest.mark.parametrize("name", [BENCH, HAND])
def test_missing_table(tmp_path, name):
    copy_tables(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(TimingTableError, match=f"{name}: no such table"):
        disagreements(tmp_path)


@pytest.mark.parametrize("figure", FIGURES)
def test_missing_hand_figure(tmp_path, figure):
    copy_tables(tmp_path)
    path = tmp_path / HAND
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{figure},")) + "\n")
    with pytest.raises(TimingTableError, match=f"no hand figure of {figure}"):
        disagreements(tmp_path)


@pytest.mark.parametrize("figure", FIGURES)
def test_missing_bench_column(tmp_path, figure):
    copy_tables(tmp_path)
    edit(tmp_path / BENCH, f",{figure},", f",{figure}_ns,")
    with pytest.raises(TimingTableError, match=f"no column {figure}"):
        disagreements(tmp_path)


def replace_field(path, line_start, column, text):
    """path with the field in column of the first line starting with line_start set to text."""
    lines = path.read_text().splitlines()
    header = next(csv.reader([lines[1]]))
    index = next(position for position, line in enumerate(lines) if line.startswith(line_start))
    fields = next(csv.reader([lines[index]]))
    fields[header.index(column)] = text
    lines[index] = ",".join(f'"{field}"' if "," in field else field for field in fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("text", ["1x.35", "", "nan", "-1.35", "0"])
def test_garbled_bench_figure(tmp_path, figure, text):
    copy_tables(tmp_path)
    replace_field(tmp_path / BENCH, "tt,", figure, text)
    with pytest.raises(TimingTableError, match=f"{figure} is not"):
        disagreements(tmp_path)


@pytest.mark.parametrize("figure", FIGURES)
def test_garbled_hand_figure(tmp_path, figure):
    copy_tables(tmp_path)
    replace_field(tmp_path / HAND, f"{figure},", "hand_ps", "13x2.0")
    with pytest.raises(TimingTableError, match="hand_ps is not a number"):
        disagreements(tmp_path)


@pytest.mark.parametrize("name", [BENCH, HAND])
def test_garbled_first_line(tmp_path, name):
    copy_tables(tmp_path)
    edit(tmp_path / name, "# generated by", "generated by")
    with pytest.raises(TimingTableError, match="no '# generated by' line"):
        disagreements(tmp_path)


def test_short_bench_row(tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / BENCH
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(",", 3)[0] if line.startswith("tt,") else line for line in lines) + "\n")
    with pytest.raises(TimingTableError, match="does not match the header"):
        disagreements(tmp_path)


@pytest.mark.parametrize("rows_at_tt", [0, 2])
def test_one_tt_row(tmp_path, rows_at_tt):
    copy_tables(tmp_path)
    path = tmp_path / BENCH
    lines = path.read_text().splitlines()
    row = next(line for line in lines if line.startswith("tt,"))
    lines = [line for line in lines if line != row] + [row] * rows_at_tt
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TimingTableError, match=f"{rows_at_tt} rows at tt"):
        disagreements(tmp_path)


def test_hand_figure_twice(tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / HAND
    lines = path.read_text().splitlines()
    path.write_text("\n".join([*lines, next(line for line in lines if line.startswith("t_code0,"))]) + "\n")
    with pytest.raises(TimingTableError, match="t_code0 twice"):
        disagreements(tmp_path)


def test_hand_figure_against_another_table(tmp_path):
    copy_tables(tmp_path)
    replace_field(tmp_path / HAND, "t_code0,", "table", "trimstep.csv")
    with pytest.raises(TimingTableError, match="t_code0 is compared with trimstep.csv"):
        disagreements(tmp_path)


def test_hand_figure_away_from_the_point(tmp_path):
    copy_tables(tmp_path)
    replace_field(tmp_path / HAND, "t_code7,", "temp", "85")
    with pytest.raises(TimingTableError, match="t_code7 is not at tt, 1.8 V, 27 C"):
        disagreements(tmp_path)


# the hand script itself

spec = importlib.util.spec_from_file_location("trim_hand", STUDY / "trim_hand.py")
TRIM = importlib.util.module_from_spec(spec)
spec.loader.exec_module(TRIM)


def test_paths_are_the_gates_of_the_block():
    sys.path.insert(0, str(ROOT / "cells" / "gates"))
    from library import INV, STARVED, WL_DRIVER

    models = {"{nfet}": TRIM.NFET, "{pfet}": TRIM.PFET, "{hvt}": TRIM.HVT}

    def sizes(gate, *names):
        found = {t.name: t.device for t in gate.transistors}
        return [(f"sky130_fd_pr__{found[name].model}", found[name].w, found[name].l) for name in names]

    def path(kind):
        lines = [re.search(r"(\{\w+\}) w=([0-9.]+) l=([0-9.]+)$", line) for line in TRIM.PATHS[kind]]
        return [(models[match.group(1)], float(match.group(2)), float(match.group(3))) for match in lines]

    assert path("na_ns") == sizes(STARVED, "NA", "NS")
    assert path("na_nw") == sizes(STARVED, "NA", "NW")
    assert path("pa_ps") == sizes(STARVED, "PA", "PS")
    assert path("pa_pw") == sizes(STARVED, "PA", "PW")
    assert path("n") == sizes(INV, "N0")
    assert path("p") == sizes(WL_DRIVER, "P0")
    assert TRIM.stages(0)[-1][2] == WL_DRIVER.columns


@pytest.mark.parametrize("code, fall, rise", [(0, "na_ns", "pa_ps"), (7, "na_nw", "pa_pw")])
def test_stages_alternate_from_re_rising(code, fall, rise):
    found = TRIM.stages(code)
    assert [net for net, _, _ in found] == [f"S{stage}" for stage in range(14)] + ["SAEN", "SAE"]
    assert [kind for _, kind, _ in found[:14]] == [fall, rise] * 7
    assert found[14:] == [("SAEN", "n", 1), ("SAE", "p", 3)]


def test_chain_adds_each_stage_and_the_ramp_of_the_one_before():
    points = {f"i_{kind}_{side}": 100e-6 for kind in TRIM.PATHS for side in ("full", "half")}
    points["i_na_nw_full"] = points["i_na_nw_half"] = 50e-6
    for device in TRIM.DEVICES:
        points.update({f"vt_{device}": 0.45, f"i_{device}_vdd": 1.35e-4, f"i_{device}_low": 0.9e-4})
    k = TRIM.slope_factor(0.45, 1.35e-4, 0.9e-4)[0]
    total, found = TRIM.chain(7, points, edge=40)
    first = TRIM.CAPACITANCE[7]["S0"] * 1e-15 * (TRIM.VDD / 2) / 50e-6 * 1e12
    second = TRIM.CAPACITANCE[7]["S1"] * 1e-15 * (TRIM.VDD / 2) / 100e-6 * 1e12
    last = TRIM.CAPACITANCE[7]["SAE"] * 1e-15 * (TRIM.VDD / 2) / 300e-6 * 1e12
    before = TRIM.CAPACITANCE[7]["SAEN"] * 1e-15 * (TRIM.VDD / 2) / 100e-6 * 1e12
    assert found[0][3] == pytest.approx(first + k * 40)
    assert found[1][3] == pytest.approx(second + k * 2 * first)
    assert found[-1][3] == pytest.approx(last + k * 2 * before)
    assert total == pytest.approx(sum(row[3] for row in found))


def test_committed_hand_table_is_what_the_script_gives():
    """One ngspice operating point; a stale or edited trim_hand.csv fails."""
    made = {figure: value for figure, _, value, _ in TRIM.figures(TRIM.operating_points())}
    committed = hand_figures(STUDY / HAND)
    assert sorted(made) == sorted(committed)
    assert all(abs(made[figure] - committed[figure]) <= 0.05 for figure in made), (made, committed)
