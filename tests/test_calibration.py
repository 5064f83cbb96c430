"""Trim calibration figures from synthetic pass tables."""

import subprocess
import sys

import pytest

from alsike.measure.calibration import Calibration, CalibrationError, calibrate, main, read_table


def pairs(*wrong):
    return list(enumerate(wrong))


def write(folder, text):
    path = folder / "pass.csv"
    path.write_text(text)
    return path


# figures at the limits
def test_first_clean_code_7_has_no_margin_left():
    result = calibrate(pairs(3, 8, 2, 2, 1, 1, 1, 0))
    assert result == Calibration(first_clean=7, clean_codes=1, reads=8, code=None, margin=0)


def test_no_clean_code_needs_a_ninth_read():
    result = calibrate(pairs(8, 6, 4, 2, 1, 1, 1, 1))
    assert result == Calibration(first_clean=None, clean_codes=0, reads=9, code=None, margin=0)


def test_only_code_0_clean():
    result = calibrate(pairs(0, 1, 2, 1, 4, 1, 1, 1))
    assert result == Calibration(first_clean=0, clean_codes=1, reads=1, code=1, margin=0)


def test_every_code_clean():
    result = calibrate(pairs(0, 0, 0, 0, 0, 0, 0, 0))
    assert result == Calibration(first_clean=0, clean_codes=8, reads=1, code=1, margin=1)


def test_a_code_clean_by_luck_below_a_failing_one():
    result = calibrate(pairs(2, 0, 1, 0, 0, 0, 0, 0))
    assert result == Calibration(first_clean=1, clean_codes=6, reads=2, code=2, margin=0)


@pytest.mark.parametrize("top, margin", [(0, 1), (1, 0)], ids=["7 clean", "7 fails"])
def test_first_clean_code_6(top, margin):
    result = calibrate(pairs(4, 2, 1, 1, 1, 1, 0, top))
    assert result == Calibration(first_clean=6, clean_codes=2 - top, reads=7, code=7, margin=margin)


# The second table is the first mirrored from code 7 down, so a last clean
# code in place of the first gives other figures in each.
@pytest.mark.parametrize("wrong, first, clean, margin", [
    ((1, 0, 1, 1, 0, 0, 1, 1), 1, 3, 0),
    ((1, 1, 0, 0, 1, 1, 0, 1), 2, 3, 1),
], ids=["clean 1 4 5", "clean 2 3 6"])
def test_the_first_clean_code_is_taken(wrong, first, clean, margin):
    result = calibrate(pairs(*wrong))
    assert result == Calibration(first_clean=first, clean_codes=clean, reads=first + 1, code=first + 1, margin=margin)


def test_a_mapping_gives_the_same_figures():
    assert calibrate({0: 1, 1: 0, 2: 0}) == calibrate(pairs(1, 0, 0))


# tables of the CI bench, which stop at the code above the first clean one
@pytest.mark.parametrize("wrong, expected", [
    ((1, 1, 0, 0), Calibration(first_clean=2, clean_codes=2, reads=3, code=3, margin=1)),
    ((1, 1, 1, 1, 1, 1, 1, 0), Calibration(first_clean=7, clean_codes=1, reads=8, code=None, margin=0)),
], ids=["clean 2 stops at 3", "clean 7 stops at 7"])
def test_a_table_up_to_the_code_above_the_first_clean_one(wrong, expected):
    assert calibrate(pairs(*wrong)) == expected


# tables that cannot decide a figure
@pytest.mark.parametrize("wrong, message", [
    ((1, 1, 0), "first clean code is 2, and the table stops before code 3"),
    ((0,), "first clean code is 0, and the table stops before code 1"),
    ((1, 1, 1, 1, 1, 1, 1), "no clean code up to 6"),
    ((3,), "no clean code up to 0"),
], ids=["clean 2 stops at 2", "clean 0 stops at 0", "none clean stops at 6", "none clean stops at 0"])
def test_a_truncated_table_fails(wrong, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate(pairs(*wrong))


@pytest.mark.parametrize("table, message", [
    ([], "empty"),
    ([(1, 0), (2, 0)], "code 1 is in place 0"),
    ([(0, 1), (2, 0), (3, 0)], "code 2 is in place 1"),
    ([(0, 1), (1, 0), (1, 0), (2, 0)], "code 1 is in place 2"),
    ([(0, 1), (2, 0), (1, 0)], "code 2 is in place 1"),
    (pairs(1, 1, 1, 1, 1, 1, 1, 1, 0), "code 8 is not a trim code"),
    ([(-1, 0), (0, 0)], "code -1 is not a trim code"),
    ([(0, 1), (1, -1), (2, 0)], "-1 is not a count"),
    ([(0, 1), (1, 0.0), (2, 0)], "0.0 is not a count"),
    ([(0, 1), (1, "0"), (2, 0)], "'0' is not a count"),
    ([(0, 1), (1, None), (2, 0)], "None is not a count"),
    ([(0, 1), (1, False), (2, 0)], "False is not a count"),
    ([(0, 1), (1.0, 0), (2, 0)], "1.0 is not a trim code"),
    ([(0, 1), (1,), (2, 0)], "entry 1 is not a code and an error count"),
], ids=["empty", "starts at 1", "gap", "repeat", "out of order", "code 8", "code -1", "negative",
        "float count", "text count", "no count", "bool count", "float code", "short entry"])
def test_a_garbled_table_fails(table, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate(table)


# table files
def test_read_a_table(tmp_path):
    path = write(tmp_path, "code,errors\n0,4\n1, 1\n2,0\n3,0\n")
    assert read_table(path) == [(0, 4), (1, 1), (2, 0), (3, 0)]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("code,wrong\n0,0\n1,0\n", "header 'code,wrong'"),
    ("errors,code\n0,0\n1,0\n", "header 'errors,code'"),
    ("0,0\n1,0\n", "header '0,0'"),
    ("code,errors\n0,1\n1;0\n2,0\n", "line 3 is not"),
    ("code,errors\n0,1\n1,0,0\n2,0\n", "line 3 is not"),
    ("code,errors\n0,1\n1,0.5\n2,0\n", "line 3 is not"),
    ("code,errors\n0,1\none,0\n2,0\n", "line 3 is not"),
    ("code,errors\n0,1\n1,\n2,0\n", "line 3 is not"),
    ("code,errors\n0,1\n\n1,0\n2,0\n", "line 3 is not"),
], ids=["empty", "wrong name", "swapped", "no header", "semicolon", "three fields", "fraction", "word",
        "no count", "blank line"])
def test_a_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(CalibrationError, match=message):
        read_table(write(tmp_path, text))


def test_a_file_with_a_header_only_fails(tmp_path):
    with pytest.raises(CalibrationError, match="empty"):
        calibrate(read_table(write(tmp_path, "code,errors\n")))


def test_a_negative_count_in_a_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="-2 is not a count"):
        calibrate(read_table(write(tmp_path, "code,errors\n0,1\n1,-2\n2,0\n")))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="no pass table"):
        read_table(tmp_path / "absent.csv")


# command line
def test_the_command_prints_the_figures(tmp_path):
    path = write(tmp_path, "code,errors\n0,5\n1,1\n2,0\n3,0\n")
    run = subprocess.run([sys.executable, "-m", "alsike.measure.calibration", str(path)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["trim_codes = 2", "trim_reads = 3", "trim_margin = 1", "trim_code = 3"]


def test_the_command_leaves_out_a_missing_code(tmp_path, capsys):
    path = write(tmp_path, "code,errors\n" + "".join(f"{code},1\n" for code in range(7)) + "7,0\n")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["trim_codes = 1", "trim_reads = 8", "trim_margin = 0"]


@pytest.mark.parametrize("text, message", [
    ("code,errors\n0,1\n1,0\n", "stops before code 2"),
    ("code,errors\n0,1\n2,0\n3,0\n", "code 2 is in place 1"),
], ids=["truncated", "gap"])
def test_the_command_fails_on_a_bad_table(tmp_path, capsys, text, message):
    assert main([str(write(tmp_path, text))]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_the_command_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, "-m", "alsike.measure.calibration", str(tmp_path / "absent.csv")],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0 and run.stdout == ""
    assert "no pass table" in run.stderr
