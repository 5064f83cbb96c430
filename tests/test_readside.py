"""Figures of the trimstep and readpath benches from their ngspice logs, and the committed read-path study."""

import csv
import statistics
from pathlib import Path

import pytest

from alsike.measure import readside
from alsike.measure.calibration import calibrate
from alsike.measure.readside import ReadSideError

VDD = 1.8
DELAYS = [700.0, 770.0, 840.0, 910.0, 990.0, 1060.0, 1130.0, 1200.0]


def step_log(path, delays=DELAYS, times=None, extra=""):
    """A trimstep log: 16 reads of 8 bitline times, each code read twice."""
    times = times if times is not None else [95.0 + (k * 8 + c) % 7 for k in range(16) for c in range(8)]
    lines = ["Circuit: trimstep", "Doing analysis at TEMP = 27.000000", "bl0_0 = 9.5e-11"]
    for index, time in enumerate(times):
        lines.append(f"t_bl{index // 8}_{index % 8} = {time:.6e}")
    for read in range(16):
        lines.append(f"t_read{read}_code{read % 8} = {delays[read % 8]:.6e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# log reading

def test_values_of_other_names_and_text_are_left(tmp_path):
    log = step_log(tmp_path / "run.log")
    values = readside.log_values(log, (readside.BITLINE,))
    assert len(values) == 128 and "bl0_0" not in values


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ReadSideError, match="run.log was not written"):
        readside.log_values(tmp_path / "run.log", (readside.BITLINE,))


@pytest.mark.parametrize("value", ["nan", "inf", "failed", "1.0e-10x"])
def test_a_garbled_value_fails(tmp_path, value):
    log = step_log(tmp_path / "run.log", extra=f"t_bl3_9 = {value}\n")
    with pytest.raises(ReadSideError, match="t_bl3_9 is not a value"):
        readside.log_values(log, (readside.BITLINE,))


def test_a_value_printed_twice_fails(tmp_path):
    log = step_log(tmp_path / "run.log", extra="t_bl0_0 = 1.0\n")
    with pytest.raises(ReadSideError, match="t_bl0_0 printed twice"):
        readside.log_values(log, (readside.BITLINE,))


# trim step

def test_step_margin_is_the_least_step_less_three_sigma(tmp_path):
    log = step_log(tmp_path / "run.log")
    figures = readside.trimstep(tmp_path)
    times = [95.0 + i % 7 for i in range(128)]
    assert figures["bitline_sigma_ps"] == pytest.approx(statistics.stdev(times))
    assert figures["step_least_ps"] == pytest.approx(70.0)
    assert figures["step_margin"] == pytest.approx(70.0 - 3 * statistics.stdev(times))
    assert log.is_file()


@pytest.mark.parametrize("code", [2, 6])
def test_the_least_step_is_found_wherever_it_is(tmp_path, code):
    delays = list(DELAYS)
    for later in range(code, 8):
        delays[later] -= 30.0
    step_log(tmp_path / "run.log", delays=delays)
    figures = readside.trimstep(tmp_path)
    assert figures["step_code"] == code
    assert figures["step_least_ps"] == pytest.approx(DELAYS[code] - DELAYS[code - 1] - 30.0)


def test_a_step_down_gives_a_negative_margin(tmp_path):
    delays = list(DELAYS)
    delays[4] = delays[3] - 5.0
    step_log(tmp_path / "run.log", delays=delays)
    assert readside.trimstep(tmp_path)["step_margin"] < -5.0


@pytest.mark.parametrize("offset, sign", [(0.01, 1), (-0.01, -1)])
def test_margin_just_either_side_of_zero(tmp_path, offset, sign):
    times = [100.0 + (1.0 if i % 2 else -1.0) for i in range(128)]
    step = 3 * statistics.stdev(times) + offset
    step_log(tmp_path / "run.log", delays=[700.0 + step * k for k in range(8)], times=times)
    assert sign * readside.trimstep(tmp_path)["step_margin"] > 0


def test_fewer_than_128_bitline_times_fail(tmp_path):
    step_log(tmp_path / "run.log", times=[95.0] * 127)
    with pytest.raises(ReadSideError, match="127 bitline times"):
        readside.trimstep(tmp_path)


def test_a_code_without_a_delay_fails(tmp_path):
    log = step_log(tmp_path / "run.log")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "_code5 " not in line) + "\n")
    with pytest.raises(ReadSideError, match="no delay for code 5"):
        readside.trimstep(tmp_path)


# read path

def path_log(path, wrong=(), trip=1030.0, levels=None, missing=()):
    """A readpath log: words 0 (55) and 15 (AA) read at each code; wrong = {(code, row, bit)} flipped."""
    lines = ["Circuit: readpath", f"v_trip = {trip}"]
    read = 2
    for code in range(8):
        for row, data in ((0, 0x55), (15, 0xAA)):
            for bit in range(8):
                expected = (data >> bit) & 1
                level = expected ^ ((code, row, bit) in wrong)
                name = f"v_read{read}_code{code}_row{row}_bit{bit}_expect{expected}"
                if (code, row, bit) not in missing:
                    lines.append(f"{name} = {level * VDD * 1e3:.4f}")
                bitline = (levels or {}).get((read, bit), 1900.0 if expected else 5.0)
                lines.append(f"v_bl{read}_{bit} = {bitline}")
            read += 1
    path.write_text("\n".join(lines) + "\n")


def test_clean_table_calibrates_to_code_one(tmp_path):
    path_log(tmp_path / "run.log")
    figures = readside.readpath(tmp_path, VDD)
    assert (figures["trim_codes"], figures["trim_reads"], figures["trim_margin"], figures["trim_code"]) == (8, 1, 1, 1)
    assert (tmp_path / "pass_table.csv").read_text().startswith("code,errors\n0,0\n1,0\n")


def test_early_codes_failing_move_the_calibration(tmp_path):
    path_log(tmp_path / "run.log", wrong={(0, 0, 1), (0, 15, 2), (1, 15, 0)})
    figures = readside.readpath(tmp_path, VDD)
    assert (figures["errors_code0"], figures["errors_code1"]) == (2, 1)
    assert (figures["trim_reads"], figures["trim_code"], figures["trim_margin"]) == (3, 3, 1)


@pytest.mark.parametrize("expected, level, is_wrong", [(0, 0.09, False), (0, 0.11, True), (1, 0.91, False),
                                                        (1, 0.89, True)])
def test_dout_between_the_rails_counts_as_wrong(expected, level, is_wrong):
    assert readside.wrong(expected, level) == is_wrong


@pytest.mark.parametrize("read, bit", [(2, 0), (17, 7)])
def test_sense_margin_is_the_least_over_the_bits(tmp_path, read, bit):
    # word 0 bit 0 holds 1, word 15 bit 7 holds 1: a 1 read 100 mV above the trip
    path_log(tmp_path / "run.log", levels={(read, bit): 1130.0})
    figures = readside.readpath(tmp_path, VDD)
    code = (read - 2) // 2
    assert figures[f"sense_margin_code{code}_mv"] == pytest.approx(100.0)


def test_a_zero_above_the_trip_gives_a_negative_margin(tmp_path):
    path_log(tmp_path / "run.log", levels={(3, 0): 1100.0})
    assert readside.readpath(tmp_path, VDD)["sense_margin_code0_mv"] == pytest.approx(-70.0)


def test_a_missing_bit_fails(tmp_path):
    path_log(tmp_path / "run.log", missing={(3, 15, 4)})
    with pytest.raises(ReadSideError, match="read with 16 bits"):
        readside.readpath(tmp_path, VDD)


def test_the_same_bit_missing_at_every_code_fails(tmp_path):
    path_log(tmp_path / "run.log", missing={(code, 15, 4) for code in range(8)})
    with pytest.raises(ReadSideError, match=r"read with 16 bits, not \[15\]"):
        readside.readpath(tmp_path, VDD)


def test_a_missing_trip_fails(tmp_path):
    path_log(tmp_path / "run.log")
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("v_trip = 1030.0\n", ""))
    with pytest.raises(ReadSideError, match="no sense trip point"):
        readside.readpath(tmp_path, VDD)


def test_main_fails_on_a_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readside.main(["trimstep"]) == 1
    assert "run.log was not written" in capsys.readouterr().err
    assert readside.main(["nothing"]) == 2


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    step_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readside.main(["trimstep"]) == 0
    assert "step_margin = " in capsys.readouterr().out


# committed read-path study

STUDY = Path(__file__).resolve().parents[1] / "study" / "readpath"


def committed(name):
    lines = (STUDY / name).read_text().splitlines()
    assert lines[0].startswith("# generated by study/readpath/run.py on ")
    return list(csv.DictReader(lines[1:]))


def test_every_point_calibrates_with_one_code_of_margin():
    rows = committed("readpath.csv")
    assert [(row["corner"], row["vdd"]) for row in rows] == [("tt", "1.8"), ("ss", "1.8"), ("ff", "1.8"),
                                                             ("sf", "1.8"), ("fs", "1.8"), ("ss", "1.62")]
    for row in rows:
        assert float(row["trim_margin"]) == 1, row["corner"]
        assert float(row["sense_margin_mv"]) > 0, row["corner"]


def test_committed_figures_follow_from_the_pass_tables():
    tables = {}
    for row in committed("pass_tables.csv"):
        tables.setdefault((row["corner"], row["vdd"]), []).append((int(row["code"]), int(row["errors"])))
    for row in committed("readpath.csv"):
        result = calibrate(tables[row["corner"], row["vdd"]])
        assert (result.clean_codes, result.reads, result.margin, result.code) == (
            float(row["trim_codes"]), float(row["trim_reads"]), float(row["trim_margin"]), float(row["trim_code"]))


def test_sense_margin_at_tt_against_the_hand_figure():
    # A bitline that reads 1 stays at VDD, so its margin worked out from the trip point alone is VDD less the trip.
    row = next(row for row in committed("readpath.csv") if (row["corner"], row["vdd"]) == ("tt", "1.8"))
    hand = 1800.0 - float(row["v_trip_mv"])
    assert abs(float(row["sense_margin_mv"]) - hand) < 0.1 * hand
