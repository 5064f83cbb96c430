"""Post script and decks of the power-up and supply-ramp benches, on synthetic waveforms."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alsike.measure import powerup, writepath  # noqa: E402

VDD = 1.8
BENCH = powerup.schedule()
STEP = 100e-12


def ramp(time):
    """The supply of the ramp deck at vret = 1.0 V."""
    corners = np.array([0, 20, 120, 170, 270, 290]) * 1e-9
    return np.interp(time, corners, [VDD, VDD, 1.0, 1.0, VDD, VDD])


def waves(supply=None, stop=20e-9):
    """A clean run: every line at its rail and every cell holding its word."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vdd = np.full(len(time), VDD) if supply is None else supply(time)
    found = {"time": time, **{probe: np.zeros(len(time)) for probe in BENCH.probes()}}
    found["v(vdd)"] = vdd
    for row in range(BENCH.ROWS):
        found[f"v(wb{row})"] = vdd.copy()
        for column in range(BENCH.COLUMNS):
            found[f"v(xarray.xr{row}c{column}.q)"] = vdd * ((BENCH.INITIAL[row] >> column) & 1)
    return found


def hold(found, probe, start, end, volts):
    inside = (found["time"] >= start) & (found["time"] < end)
    found[probe] = np.where(inside, volts, found[probe])
    return found


def measure(found):
    return powerup.measure(found, BENCH)


def write_run(folder, found, names=None):
    names = names or ["time", *BENCH.probes()]
    table = np.column_stack([found[name] for name in names])
    np.savetxt(folder / BENCH.WAVES, table, header=" ".join(names), comments="")


def run_main(folder, monkeypatch, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return powerup.main()


# clean runs

def test_clean_run_passes():
    errors, figures, failures = measure(waves())
    assert errors == [] and failures == []
    assert figures == {"errors": 0, "line_max_mv": 0, "line_max_fraction": 0, "wb_min_fraction": 1}


def test_clean_ramp_passes_through_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waves(ramp, 290e-9))
    assert run_main(tmp_path, monkeypatch) == 0
    out, err = capsys.readouterr()
    assert out == "errors = 0\nline_max_mv = 0\nline_max_fraction = 0\nwb_min_fraction = 1\n"
    assert err == ""


# row lines against the supply

@pytest.mark.parametrize("volts, fails", [(0.1 * VDD, True), (0.1 * VDD + 1e-3, True), (0.1 * VDD - 1e-3, False)])
def test_line_at_ten_percent_of_the_supply_fails(volts, fails):
    _, figures, failures = measure(hold(waves(), "v(w5)", 5e-9, 6e-9, volts))
    assert figures["line_max_mv"] == pytest.approx(1e3 * volts)
    assert figures["line_max_fraction"] == pytest.approx(volts / VDD)
    assert bool(failures) == fails


@pytest.mark.parametrize("volts, fails", [(0.1 * VDD + 1e-3, True), (0.1 * VDD - 1e-3, False)])
def test_read_line_at_ten_percent_of_the_supply_fails(volts, fails):
    _, figures, failures = measure(hold(waves(), "v(rwl)", 5e-9, 6e-9, volts))
    assert figures["line_max_mv"] == pytest.approx(1e3 * volts)
    assert [failure.split()[0] for failure in failures] == (["RWL"] if fails else [])


@pytest.mark.parametrize("volts, fails", [(0.9 * VDD, True), (0.9 * VDD - 1e-3, True), (0.9 * VDD + 1e-3, False)])
def test_wb_at_ninety_percent_of_the_supply_fails(volts, fails):
    _, figures, failures = measure(hold(waves(), "v(wb5)", 5e-9, 6e-9, volts))
    assert figures["wb_min_fraction"] == pytest.approx(volts / VDD)
    assert bool(failures) == fails


@pytest.mark.parametrize("start, fails", [(140e-9, True), (5e-9, False), (280e-9, False)])
def test_line_of_150_mv_fails_at_1_v_but_not_at_1_8_v(start, fails):
    _, figures, failures = measure(hold(waves(ramp, 290e-9), "v(wl7)", start, start + 1e-9, 0.15))
    assert figures["line_max_mv"] == pytest.approx(150)
    assert figures["line_max_fraction"] == pytest.approx(0.15 if fails else 0.15 / VDD)
    assert failures == (["WL7 at 150 mV at 140.000 ns, 15.0% of the supply of 1000 mV, limit 10%"] if fails else [])


def test_wb_following_the_ramp_passes_and_a_dip_at_1_v_fails():
    found = waves(ramp, 290e-9)
    assert measure(found)[2] == []
    _, figures, failures = measure(hold(found, "v(wb12)", 150e-9, 151e-9, 0.85))
    assert figures["wb_min_fraction"] == pytest.approx(0.85)
    assert failures == ["WB12 at 850 mV at 150.000 ns, 85.0% of the supply of 1000 mV, limit 90%"]


def test_line_high_at_the_first_sample_fails():
    found = hold(waves(), "v(wde)", 0, 0.05e-9, VDD)
    _, figures, failures = measure(found)
    assert figures["line_max_mv"] == pytest.approx(1e3 * VDD)
    assert failures == ["WDE at 1800 mV at 0.000 ns, 100.0% of the supply of 1800 mV, limit 10%"]


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_of_two_lines_over_the_limit_whichever_comes_first(first, second):
    found = hold(waves(), "v(wl2)", 4e-9, 5e-9, first)
    found = hold(found, "v(dwl)", 12e-9, 13e-9, second)
    found = hold(found, "v(wb4)", 4e-9, 5e-9, VDD - first)
    found = hold(found, "v(wb11)", 12e-9, 13e-9, VDD - second)
    _, figures, failures = measure(found)
    assert figures["line_max_mv"] == pytest.approx(800)
    assert figures["line_max_fraction"] == pytest.approx(0.8 / VDD)
    assert figures["wb_min_fraction"] == pytest.approx(1 - 0.8 / VDD)
    assert [failure.split()[0] for failure in failures] == ["DWL", "WL2", "WB4", "WB11"]


def test_supply_at_zero_fails():
    found = hold(waves(), "v(vdd)", 5e-9, 6e-9, 0.0)
    with pytest.raises(powerup.PowerUpError, match="supply falls to 0.000 V"):
        measure(found)


# stored words

def test_flipped_bit_is_printed_first_and_fails(tmp_path, monkeypatch, capsys):
    # row 5 holds F5, so column 0 is a 1
    write_run(tmp_path, hold(waves(), "v(xarray.xr5c0.q)", 3e-9, 21e-9, 0.05))
    assert run_main(tmp_path, monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out.startswith("error: row 5, column 0: Q = 0.050 V at the end, stored 1\nerrors = 1\n")
    assert "1 stored bits changed" in err


def test_bit_is_read_against_half_of_the_final_supply():
    found = hold(waves(ramp, 290e-9), "v(xarray.xr6c0.q)", 280e-9, 291e-9, 0.95)
    assert measure(found)[0] == [(6, 0, 0.95, 0)]
    found = hold(found, "v(xarray.xr6c0.q)", 280e-9, 291e-9, 0.85)
    assert measure(found)[0] == []


def test_errors_and_lines_come_before_the_figures(tmp_path, monkeypatch, capsys):
    found = hold(waves(), "v(w5)", 0, 2e-9, VDD)
    write_run(tmp_path, hold(found, "v(xarray.xr5c1.q)", 3e-9, 21e-9, VDD))
    assert run_main(tmp_path, monkeypatch) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "error: row 5, column 1: Q = 1.800 V at the end, stored 0"
    assert lines[1].startswith("W5 at 1800 mV at 0.000 ns")
    assert lines[2:] == ["errors = 1", "line_max_mv = 1800", "line_max_fraction = 1", "wb_min_fraction = 1"]


# inputs

def test_missing_waveform_file_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "wrote no waveforms" in capsys.readouterr().err


def test_missing_probe_fails(tmp_path, monkeypatch, capsys):
    names = [name for name in ["time", *BENCH.probes()] if name != "v(w5)"]
    write_run(tmp_path, waves(), names)
    assert run_main(tmp_path, monkeypatch) == 1
    assert re.search(r"columns .* are not \['time', ", capsys.readouterr().err)


@pytest.mark.parametrize("header", ["", "v(vdd) time", "time v(vdd) v(vdd)", "0 1 2"])
def test_garbled_header_fails(tmp_path, monkeypatch, capsys, header):
    write_run(tmp_path, waves())
    text = (tmp_path / BENCH.WAVES).read_text().split("\n", 1)[1]
    (tmp_path / BENCH.WAVES).write_text(f"{header}\n{text}")
    assert run_main(tmp_path, monkeypatch) == 1
    assert re.search(r"columns .* are not \['time', |empty", capsys.readouterr().err)


def test_short_header_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waves(), ["time", *BENCH.probes()])
    header, text = (tmp_path / BENCH.WAVES).read_text().split("\n", 1)
    (tmp_path / BENCH.WAVES).write_text(f"{header} v(extra)\n{text}")
    assert run_main(tmp_path, monkeypatch) == 1
    assert re.search(r"columns .* are not \['time', ", capsys.readouterr().err)


def test_garbled_number_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waves())
    header, first, rest = (tmp_path / BENCH.WAVES).read_text().split("\n", 2)
    (tmp_path / BENCH.WAVES).write_text(f"{header}\n{first}\n{rest.replace('0', 'x', 3)}")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "not all numbers" in capsys.readouterr().err


def test_run_at_another_supply_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waves())
    assert run_main(tmp_path, monkeypatch, vdd=1.62) == 1
    assert "starts at a supply of 1.800 V, not 1.62 V" in capsys.readouterr().err


def test_extracted_names_of_inner_nets_are_read_as_the_schematics(tmp_path):
    names = ["time", *(writepath.flattened(probe) for probe in BENCH.probes())]
    write_run(tmp_path, dict(zip(names, waves().values())), names)
    found = powerup.load_waves(tmp_path / BENCH.WAVES, BENCH.probes())
    assert "v(xarray.xr15c7.q)" in found and "v(xarray.xr15c7_q)" in names


def test_run_that_does_not_start_at_zero_fails(tmp_path, monkeypatch, capsys):
    found = waves()
    found["time"] = found["time"] + 1e-12
    write_run(tmp_path, found)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "not 0" in capsys.readouterr().err


# decks

def test_committed_decks_are_the_scripts_output():
    assert BENCH.POWERUP.read_text() == BENCH.deck(), "benches/powerup.sp is stale: rerun benches/powerup.py"
    assert BENCH.SUPPLY_RAMP.read_text() == BENCH.deck(ramp=True), "benches/supply_ramp.sp is stale"


@pytest.mark.parametrize("ramp", [False, True])
def test_decks_leave_temperature_to_signoff_and_tb_free(ramp):
    text = BENCH.deck(ramp=ramp)
    assert not re.search(r"(?im)^\.temp", text)
    assert ".option chgtol=1e-16" in text and "set num_threads=1" in text
    assert re.search(r"(?m)^tran 10p \d+n 0 100p$", text)
    assert re.search(r"(?m)^\.nodeset .*v\(xctrl\.tb\)=0 v\(xctrl\.tbb\)=\{vdd\}$", text)
    assert not re.search(r"(?m)^\.ic .*xctrl", text)


def test_registered_word_is_the_inverse_of_the_stored_one():
    assert BENCH.ADDRESS == 5 and BENCH.DATA == BENCH.INITIAL[5] ^ 0xFF == 0x0A
