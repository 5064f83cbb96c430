"""Largest-square SNM, trip point, write margin and the read_snm post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alsike.measure import snm_bench
from alsike.measure.snm import largest_square, load_sweep, read_snm, trip_point, write_margin

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
RAMP = 1e-6


# synthetic curves

def inverter(threshold, width=RAMP, points=181):
    """An inverter that falls from VDD to 0 between threshold and threshold + width."""
    corners = [0.0, threshold, threshold + width, VDD]
    sweep = np.union1d(np.linspace(0.0, VDD, points), corners)
    return sweep, np.interp(sweep, corners, [VDD, VDD, 0.0, 0.0])


def butterfly(threshold_a, threshold_b, width=RAMP):
    """Curve A switching at threshold_a on Q, curve B switching at threshold_b on QB."""
    return (*inverter(threshold_a, width), *inverter(threshold_b, width))


def run_post(folder, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "alsike.measure.snm_bench"], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def write_waveform(path, q_end=1.236, end=snm_bench.WRITE_END, repeat=None):
    time = np.linspace(0.0, end, 52)
    if repeat is not None:
        time[repeat + 1] = time[repeat]
    np.savetxt(path, np.column_stack([time, np.interp(time, [0.0, 1e-10, end], [0.0, 0.0, q_end])]))


def bench_folder(folder):
    """A run folder as the deck leaves it, from the committed single-crossing sweeps."""
    shutil.copy(CASES / "single_crossing_curve_a.txt", folder / snm_bench.CURVE_A)
    shutil.copy(CASES / "single_crossing_curve_b.txt", folder / snm_bench.CURVE_B)
    write_waveform(folder / snm_bench.WRITE)
    return folder


# largest square

# The steps of these inverters are ramps RAMP wide, which can move a corner
# of the square by up to RAMP, so that is the tolerance.

def test_ideal_inverters_at_half_supply():
    upper, lower = largest_square(*butterfly(VDD / 2, VDD / 2))
    assert upper == pytest.approx(VDD / 2, abs=RAMP)
    assert lower == pytest.approx(VDD / 2, abs=RAMP)


def test_finite_gain_inverters():
    # Gain G through VDD/2: the square runs from the corner of curve B at
    # (0, VDD/2 + VDD/2G) to the corner of curve A at (VDD/2 - VDD/2G, VDD),
    # so its side is VDD (G - 1) / 2G.
    gain = 4.0
    corners = [0.0, VDD / 2 - VDD / (2 * gain), VDD / 2 + VDD / (2 * gain), VDD]
    sweep = np.union1d(np.linspace(0.0, VDD, 91), corners)
    curve = np.interp(sweep, corners, [VDD, VDD, 0.0, 0.0])

    upper, lower = largest_square(sweep, curve, sweep, curve)
    assert upper == pytest.approx(VDD * (gain - 1) / (2 * gain), abs=1e-9)
    assert lower == pytest.approx(VDD * (gain - 1) / (2 * gain), abs=1e-9)


def test_unequal_lobes_in_both_orders():
    # The upper-left eye is 0.7 V wide and 0.8 V tall, the lower-right one
    # 1.1 V wide and 1.0 V tall, so the squares are 0.7 and 1.0 V.
    q, qb_of_q, qb, q_of_qb = butterfly(0.7, 1.0)
    assert largest_square(q, qb_of_q, qb, q_of_qb) == pytest.approx((0.7, 1.0), abs=RAMP)
    assert largest_square(qb, q_of_qb, q, qb_of_q) == pytest.approx((1.0, 0.7), abs=RAMP)
    assert read_snm(q, qb_of_q, qb, q_of_qb) == pytest.approx(0.7, abs=RAMP)
    assert read_snm(qb, q_of_qb, q, qb_of_q) == pytest.approx(0.7, abs=RAMP)


@pytest.mark.parametrize("threshold, passes", [(0.0995, False), (0.1005, True)])
def test_either_side_of_the_limit(threshold, passes):
    value = read_snm(*butterfly(threshold, VDD / 2))
    assert value == pytest.approx(threshold, abs=RAMP)
    assert (value >= 0.100) is passes


def test_single_crossing_sweep():
    # The committed butterfly of the cell with M1 four times wider, tt and
    # 1.8 V, where the read destroys the stored 0 and the curves cross once.
    q, qb_of_q = load_sweep(CASES / "single_crossing_curve_a.txt")
    qb, q_of_qb = load_sweep(CASES / "single_crossing_curve_b.txt")
    upper, lower = largest_square(q, qb_of_q, qb, q_of_qb)
    assert upper == pytest.approx(-0.065298, abs=1e-6)
    assert lower == pytest.approx(0.696262, abs=1e-6)
    assert read_snm(q, qb_of_q, qb, q_of_qb) == upper


def test_closed_lobe_gives_its_overlap_as_a_negative_square():
    # Inverter A switches at Q = 0.6 V, but curve B falls only to Q = 0.8 V
    # once QB passes 1.2 V, so the stored 0 has no lobe and the curves
    # overlap by 0.2 V. The other lobe spans 0.6 to 1.8 V in Q and 0 to 1.2 V in QB.
    q, qb_of_q = inverter(0.6)
    corners = [0.0, 1.2 - RAMP, 1.2, VDD]
    qb = np.union1d(np.linspace(0.0, VDD, 181), corners)
    q_of_qb = np.interp(qb, corners, [VDD, VDD, 0.8, 0.8])
    assert largest_square(q, qb_of_q, qb, q_of_qb) == pytest.approx((-0.2, 1.2), abs=RAMP)
    assert largest_square(qb, q_of_qb, q, qb_of_q) == pytest.approx((1.2, -0.2), abs=RAMP)
    assert read_snm(q, qb_of_q, qb, q_of_qb) == pytest.approx(-0.2, abs=RAMP)


def test_crossing_exactly_on_the_corner_gives_zero():
    # Curve B stands on the vertical edge of curve A, so the upper lobe has just closed.
    q, qb_of_q = inverter(0.6)
    corners = [0.0, VDD - 0.6 - RAMP, VDD - 0.6, VDD]
    qb = np.union1d(np.linspace(0.0, VDD, 181), corners)
    q_of_qb = np.interp(qb, corners, [VDD, VDD, 0.6, 0.6])
    upper, _ = largest_square(q, qb_of_q, qb, q_of_qb)
    assert upper == pytest.approx(0.0, abs=RAMP)


def garbled_inputs():
    q, qb_of_q, qb, q_of_qb = butterfly(0.7, 1.0)
    with_nan = qb_of_q.copy()
    with_nan[40] = np.nan
    backwards = q.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    humped = np.interp(q, [0.0, 0.5, 0.7, 0.8, 1.0, VDD], [VDD, VDD, 0.3, 1.0, 0.0, 0.0])
    return {
        "lengths": ((q[:-1], qb_of_q, qb, q_of_qb), "points but response has"),
        "few points": ((q[:5], qb_of_q[:5], qb, q_of_qb), "at least 10"),
        "nan": ((q, with_nan, qb, q_of_qb), "NaN"),
        "axis": ((backwards, qb_of_q, qb, q_of_qb), "strictly increasing"),
        "non-monotone": ((q, humped, qb, q_of_qb), "must fall"),
        "swapped axes": ((qb_of_q, q, qb, q_of_qb), "strictly increasing"),
        "rising curve": ((q, VDD - qb_of_q, qb, q_of_qb), "must fall"),
    }


@pytest.mark.parametrize("case", list(garbled_inputs()))
def test_garbled_curves_are_refused(case):
    arguments, message = garbled_inputs()[case]
    with pytest.raises(ValueError, match=message):
        largest_square(*arguments)


# trip point and write margin

def test_trip_point_and_write_margin():
    # Slope -4 from (0.5, 1.8) meets QB = Q at Q = 3.8 / 5 = 0.76 V.
    corners = [0.0, 0.5, 0.95, VDD]
    q = np.union1d(np.linspace(0.0, VDD, 91), corners)
    trip = trip_point(q, np.interp(q, corners, [VDD, VDD, 0.0, 0.0]))
    assert trip == pytest.approx(0.76, abs=1e-12)
    assert write_margin(1.236, trip) == pytest.approx(0.476, abs=1e-12)


def test_trip_point_needs_a_crossing():
    q = np.linspace(0.0, 1.7, 50)
    with pytest.raises(ValueError, match="never crosses"):
        trip_point(q, np.full_like(q, VDD))


# sweep files

def test_load_sweep_reads_wrdata():
    q, qb_of_q = load_sweep(CASES / "single_crossing_curve_a.txt")
    assert len(q) == len(qb_of_q) == 901
    assert q[0] == 0.0 and q[-1] == pytest.approx(VDD)


@pytest.mark.parametrize("name", ["single_crossing_curve_a.txt", "single_crossing_curve_b.txt"])
def test_committed_sweeps_name_their_generator(name):
    first = (CASES / name).read_text().splitlines()[0]
    assert first.startswith("# generated by tests/cases/make_single_crossing.py on commit ")


def test_generator_line_is_skipped_only_ahead_of_the_data(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# generated by a script\n0 1.8\n1.8 0\n")
    q, qb = load_sweep(path)
    assert q.tolist() == [0.0, 1.8] and qb.tolist() == [1.8, 0.0]
    path.write_text("0 1.8\n# a comment among the data\n1.8 0\n")
    with pytest.raises(ValueError, match="line 2: expected two columns"):
        load_sweep(path)


def test_missing_sweep_names_the_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        load_sweep(tmp_path / "absent.txt")


def test_garbled_sweep_names_the_file_and_line():
    with pytest.raises(ValueError, match=r"garbled_sweep.txt, line 5"):
        load_sweep(CASES / "garbled_sweep.txt")


@pytest.mark.parametrize("text, message", [("", "no data"), ("0 1\n1 nan\n", "finite"), ("0 1 2\n", "two columns")])
def test_other_bad_sweeps(tmp_path, text, message):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        load_sweep(tmp_path / "sweep.txt")


# post script

def test_post_prints_two_figures(tmp_path):
    folder = bench_folder(tmp_path)
    done = run_post(folder)
    assert done.returncode == 0, done.stderr

    q, qb_of_q = load_sweep(CASES / "single_crossing_curve_a.txt")
    qb, q_of_qb = load_sweep(CASES / "single_crossing_curve_b.txt")
    snm = read_snm(q, qb_of_q, qb, q_of_qb) * 1e3
    margin = (1.236 - trip_point(q, qb_of_q)) * 1e3
    assert done.stdout.splitlines() == [f"snm = {snm:.2f}", f"write_margin = {margin:.2f}"]
    assert snm <= 0


def test_post_reads_the_current_folder_without_signoff_dir(tmp_path):
    done = run_post(None, cwd=bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["snm", "write_margin"]


def test_post_fails_on_a_missing_file(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / snm_bench.WRITE).unlink()
    done = run_post(folder)
    assert done.returncode != 0
    assert snm_bench.WRITE in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("margin, passes", [(0.0995, False), (0.1005, True)])
def test_post_write_margin_either_side_of_the_limit(tmp_path, margin, passes):
    folder = bench_folder(tmp_path)
    trip = trip_point(*load_sweep(CASES / "single_crossing_curve_a.txt"))
    write_waveform(folder / snm_bench.WRITE, q_end=trip + margin)
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    printed = float(done.stdout.splitlines()[1].removeprefix("write_margin = "))
    assert printed == pytest.approx(margin * 1e3, abs=0.01)
    assert (printed >= 100) is passes


@pytest.mark.parametrize("waveform, message", [
    ({"repeat": 20}, "not strictly increasing"),
    ({"end": 1e-9}, "not from 0 to the end of the write"),
    ({"end": 5.2e-9}, "not from 0 to the end of the write"),
])
def test_post_fails_on_a_garbled_or_short_write(tmp_path, waveform, message):
    folder = bench_folder(tmp_path)
    write_waveform(folder / snm_bench.WRITE, **waveform)
    done = run_post(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_write_end_is_the_stop_time_of_the_deck():
    stops = [line.split()[2] for line in (ROOT / "benches/read_snm.sp").read_text().splitlines()
             if line.startswith("tran ")]
    assert stops == ["5.1n"]
    assert snm_bench.WRITE_END == pytest.approx(5.1e-9, abs=1e-18)


def test_post_fails_on_a_garbled_sweep(tmp_path):
    folder = bench_folder(tmp_path)
    shutil.copy(CASES / "garbled_sweep.txt", folder / snm_bench.CURVE_B)
    done = run_post(folder)
    assert done.returncode != 0
    assert f"{snm_bench.CURVE_B}, line 5" in done.stderr
    assert done.stdout == ""
