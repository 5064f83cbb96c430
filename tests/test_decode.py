"""Decode check of rowdec16: the post script on made-up waveforms, and the extracted decoder at tt."""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alsike.measure import decode

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("timing_hand", ROOT / "tests" / "test_timing_hand.py")
HAND = importlib.util.module_from_spec(spec)
spec.loader.exec_module(HAND)
BENCH = decode.schedule()
VDD = 1.8
NS = 1e-9
RUN = ROOT / "build" / "signoff" / "sram16x8.sim.decode_lumped" / "spec" / "decode_lumped" / "tt"


def ramp(time, start, end, low, high, edge=0.1 * NS):
    """low, rising to high at start and back at end, with linear edges."""
    up = np.clip((time - start) / edge, 0, 1)
    down = np.clip((time - end) / edge, 0, 1)
    return low + (high - low) * (up - down)


def ideal(predecode_delay=0.4 * NS, late=None):
    """Waveforms of a decoder that does exactly what it should. late holds the predecode delay of chosen cycles."""
    late = late or {}
    time = np.arange(0, BENCH.STOP * NS, 0.01 * NS)
    waves = {"time": time, "v(ck)": np.zeros_like(time), "v(aclk)": np.zeros_like(time)}
    for line in BENCH.PREDECODED:
        waves[f"v(xdec.{line})"] = np.zeros_like(time)
    for kind in ("wl", "w"):
        for r in range(len(BENCH.CYCLES)):
            waves[f"v({kind}{r})"] = np.zeros_like(time)
    for r in range(len(BENCH.CYCLES)):
        waves[f"v(wb{r})"] = np.full_like(time, VDD)
    for cycle, (address, write) in enumerate(BENCH.CYCLES):
        edge = BENCH.edge_times(cycle) * NS
        waves["v(ck)"] += ramp(time, edge, edge + BENCH.CLOCK_HIGH * NS, 0, VDD)
        on, off = edge + BENCH.ACCESS[0] * NS, edge + BENCH.ACCESS[1] * NS
        waves["v(aclk)"] += ramp(time, on, off, 0, VDD)
        waves[f"v(wl{address})"] += ramp(time, on + 0.1 * NS, off + 0.1 * NS, 0, VDD)
        if write:
            w_on, w_off = edge + BENCH.WRITE[0] * NS + 0.1 * NS, edge + BENCH.WRITE[1] * NS + 0.1 * NS
            waves[f"v(w{address})"] += ramp(time, w_on, w_off, 0, VDD)
            waves[f"v(wb{address})"] -= ramp(time, w_on + 0.05 * NS, w_off + 0.05 * NS, 0, VDD)
        rise = edge + late.get(cycle, predecode_delay)
        fall = edge + BENCH.PERIOD * NS + late.get(cycle + 1, predecode_delay)
        for line in BENCH.PREDECODED:
            index = int(line[2:])
            if (address % 4 if line[1] == "a" else address // 4) == index:
                waves[f"v(xdec.{line})"] += ramp(time, rise, fall, 0, VDD)
    return waves


def access(row):
    """ACLK rise and fall in the cycle that addresses row."""
    cycle = next(c for c, (address, _) in enumerate(BENCH.CYCLES) if address == row)
    edge = BENCH.edge_times(cycle) * NS
    return edge + BENCH.ACCESS[0] * NS, edge + BENCH.ACCESS[1] * NS


def run_check(waves):
    return decode.check(waves, BENCH.CYCLES, BENCH.FIRST_EDGE * NS, BENCH.PERIOD * NS, VDD)


# the check on made-up waveforms

def test_ideal_decoder_has_no_fault():
    faults, figures = run_check(ideal())
    assert faults == []
    assert figures["t_wl_rise_max_ps"] == pytest.approx(80, abs=2)
    assert figures["t_aclk_wl_max_ps"] == pytest.approx(100, abs=2)


@pytest.mark.parametrize("bump, caught", [(decode.LOW + 0.001, True), (decode.LOW - 0.001, False)])
def test_unselected_word_line_just_past_the_limit(bump, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(3) * NS
    waves["v(wl7)"] += ramp(time, edge + 3 * NS, edge + 3.5 * NS, 0, bump)
    faults, figures = run_check(waves)
    assert bool(faults) == caught
    assert figures["wl_low_max_mv"] == pytest.approx(1e3 * bump, abs=0.5)


@pytest.mark.parametrize("scale, caught", [(decode.HIGH - 0.001, True), (decode.HIGH + 0.001, False)])
def test_selected_word_line_just_short_of_its_level(scale, caught):
    waves = ideal()
    waves["v(wl5)"] *= scale
    faults, _ = run_check(waves)
    assert any("WL[5] of the address" in f for f in faults) == caught


@pytest.mark.parametrize("bump, caught", [(decode.LOW + 0.001, True), (decode.LOW - 0.001, False)])
def test_write_line_moving_in_a_read_just_past_the_limit(bump, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(4) * NS
    waves["v(w4)"] += ramp(time, edge + 3 * NS, edge + 4 * NS, 0, bump)
    faults, figures = run_check(waves)
    assert any("W[4] or WB[4] moved in a read" in f for f in faults) == caught
    assert figures["w_low_max_mv"] == pytest.approx(1e3 * bump, abs=0.5)


@pytest.mark.parametrize("dip, caught", [(decode.WB_DIP + 0.001, True), (decode.WB_DIP - 0.001, False)])
def test_write_bar_dipping_in_a_read_just_past_the_limit(dip, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(4) * NS
    waves["v(wb4)"] -= ramp(time, edge + 3 * NS, edge + 4 * NS, 0, dip)
    faults, figures = run_check(waves)
    assert any("W[4] or WB[4] moved in a read" in f for f in faults) == caught
    assert figures["wb_high_min_mv"] == pytest.approx(1e3 * (VDD - dip), abs=0.5)


@pytest.mark.parametrize("dip, caught", [(decode.WB_DIP + 0.001, True), (decode.WB_DIP - 0.001, False)])
def test_write_bar_dipping_on_another_row_just_past_the_limit(dip, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(1) * NS
    waves["v(wb9)"] -= ramp(time, edge + 3 * NS, edge + 4 * NS, 0, dip)
    faults, figures = run_check(waves)
    assert any("WB[9] moved for address 1" in f for f in faults) == caught
    assert figures["wb_high_min_mv"] == pytest.approx(1e3 * (VDD - dip), abs=0.5)


@pytest.mark.parametrize("bump, caught", [(decode.LOW + 0.001, True), (decode.LOW - 0.001, False)])
def test_write_line_rising_on_another_row_just_past_the_limit(bump, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(1) * NS
    waves["v(w9)"] += ramp(time, edge + 3 * NS, edge + 4 * NS, 0, bump)
    faults, figures = run_check(waves)
    assert any("W[9] or WB[9] moved for address 1" in f for f in faults) == caught
    assert figures["w_low_max_mv"] == pytest.approx(1e3 * bump, abs=0.5)


@pytest.mark.parametrize("line, stuck", [("w", 0), ("wb", VDD)])
def test_missing_write_is_caught(line, stuck):
    waves = ideal()
    waves[f"v({line}3)"][:] = stuck
    faults, _ = run_check(waves)
    assert any("W[3] or WB[3] did not switch" in f for f in faults)


@pytest.mark.parametrize("line, level, caught", [
    ("w", decode.HIGH * VDD - 0.001, True), ("w", decode.HIGH * VDD + 0.001, False),
    ("wb", (1 - decode.HIGH) * VDD + 0.001, True), ("wb", (1 - decode.HIGH) * VDD - 0.001, False)])
def test_write_lines_just_short_of_their_levels(line, level, caught):
    waves = ideal()
    if line == "w":
        waves["v(w3)"] *= level / VDD
    else:
        waves["v(wb3)"] = VDD - (VDD - waves["v(wb3)"]) * (VDD - level) / VDD
    faults, _ = run_check(waves)
    assert any("W[3] or WB[3] did not switch" in f for f in faults) == caught


@pytest.mark.parametrize("late, caught", [(0.05, True), (-0.05, False)])
def test_word_line_edge_past_the_next_clock_edge(late, caught):
    waves = ideal()
    on, _ = access(6)
    start = on + 0.1 * NS
    # a slow linear edge whose 90 % point lands just either side of the next CK edge
    edge = (BENCH.edge_times(7) * NS + late * NS - start) / 0.9
    waves["v(wl6)"] = ramp(waves["time"], start, start + edge, 0, VDD, edge=edge)
    faults, _ = run_check(waves)
    assert any("no full WL[6] edge" in f for f in faults) == caught


@pytest.mark.parametrize("count, caught", [(9, True), (10, False)])
def test_cycle_with_too_few_samples(count, caught):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(7) * NS
    inside = np.flatnonzero((time >= edge) & (time < edge + BENCH.PERIOD * NS))
    keep = np.ones_like(time, dtype=bool)
    keep[inside] = False
    keep[inside[np.linspace(0, len(inside) - 1, count).astype(int)]] = True
    sparse = {name: values[keep] for name, values in waves.items()}
    if caught:
        with pytest.raises(decode.DecodeError, match="cycle 7: 9 samples"):
            run_check(sparse)
    else:
        run_check(sparse)


# worst rows, with the odd row near either end so that the worst is taken in both orders

@pytest.mark.parametrize("row", [0, 1, 14, 15])
def test_slow_word_line_sets_the_rise_times(row):
    waves = ideal()
    on, off = access(row)
    waves[f"v(wl{row})"] = ramp(waves["time"], on + 0.1 * NS, off + 0.1 * NS, 0, VDD, edge=0.2 * NS)
    faults, figures = run_check(waves)
    assert faults == []
    assert figures["t_wl_rise_max_ps"] == pytest.approx(160, abs=2)
    assert figures["t_wl0_rise_ps"] == pytest.approx(160 if row == 0 else 80, abs=2)
    assert figures["t_wl15_rise_ps"] == pytest.approx(160 if row == 15 else 80, abs=2)


@pytest.mark.parametrize("row", [1, 14])
def test_late_word_line_sets_the_access_time(row):
    waves = ideal()
    on, off = access(row)
    waves[f"v(wl{row})"] = ramp(waves["time"], on + 0.2 * NS, off + 0.2 * NS, 0, VDD)
    faults, figures = run_check(waves)
    assert faults == []
    assert figures["t_aclk_wl_max_ps"] == pytest.approx(200, abs=2)
    assert figures["t_wl_rise_max_ps"] == pytest.approx(80, abs=2)


@pytest.mark.parametrize("row", [1, 14])
def test_weak_word_line_sets_the_least_high_level(row):
    waves = ideal()
    waves[f"v(wl{row})"] *= 0.95
    faults, figures = run_check(waves)
    assert faults == []
    assert figures["wl_high_min_mv"] == pytest.approx(950 * VDD, abs=0.5)


@pytest.mark.parametrize("line, row, cycle, step, figure", [
    ("wl", 1, 7, 0.05, "wl_low_max_mv"), ("wl", 14, 7, 0.05, "wl_low_max_mv"),
    ("w", 1, 7, 0.05, "w_low_max_mv"), ("w", 14, 7, 0.05, "w_low_max_mv"),
    ("w", 2, 2, 0.05, "w_low_max_mv"), ("w", 14, 14, 0.05, "w_low_max_mv"),
    ("wb", 1, 7, -0.2, "wb_high_min_mv"), ("wb", 14, 7, -0.2, "wb_high_min_mv"),
    ("wb", 2, 2, -0.2, "wb_high_min_mv"), ("wb", 14, 14, -0.2, "wb_high_min_mv")])
def test_level_figures_follow_the_worst_row(line, row, cycle, step, figure):
    waves = ideal()
    time = waves["time"]
    edge = BENCH.edge_times(cycle) * NS
    idle = waves[f"v({line}{row})"][0]
    waves[f"v({line}{row})"] += ramp(time, edge + 3 * NS, edge + 3.5 * NS, 0, step)
    faults, figures = run_check(waves)
    assert faults == []
    assert figures[figure] == pytest.approx(1e3 * (idle + step), abs=0.5)


# schedules and garbled waveforms

def test_shorter_schedule_still_checks_every_row():
    waves = ideal()
    edge = BENCH.edge_times(3) * NS
    waves["v(wl12)"] += ramp(waves["time"], edge + 3 * NS, edge + 3.5 * NS, 0, decode.LOW + 0.001)
    faults, _ = decode.check(waves, BENCH.CYCLES[:8], BENCH.FIRST_EDGE * NS, BENCH.PERIOD * NS, VDD)
    assert any("WL[12] reached" in f for f in faults)


@pytest.mark.parametrize("cycles, message", [
    ([], "no cycles"), ([*BENCH.CYCLES[:-1], (16, False)], "address 16 is not one of the 16 rows")])
def test_schedule_the_waveforms_cannot_answer_fails(cycles, message):
    with pytest.raises(decode.DecodeError, match=message):
        decode.check(ideal(), cycles, BENCH.FIRST_EDGE * NS, BENCH.PERIOD * NS, VDD)


def test_non_finite_row_lines_fail_the_check():
    waves = ideal()
    waves["v(w7)"][:] = math.nan
    waves["v(wb7)"][:] = math.nan
    with pytest.raises(decode.DecodeError, match=re.escape("v(w7), v(wb7) not finite")):
        run_check(waves)


def test_crossing_in_both_senses():
    time = np.linspace(0, 1, 11)
    rising = np.linspace(0, 1, 11)
    assert decode.crossing(time, rising, 0.55, 0) == pytest.approx(0.55)
    assert decode.crossing(time, rising[::-1], 0.55, 0, rising=False) == pytest.approx(0.45)
    assert decode.crossing(time, rising, 0.55, 0, rising=False) is None


@pytest.mark.parametrize("delays", [(0.3, 0.5), (0.5, 0.3)])
def test_predecode_settle_takes_the_slowest_line(delays):
    slow_first, slow_second = delays
    first = ideal(slow_first * NS)
    second = ideal(slow_second * NS)
    for line in BENCH.PREDECODED[4:]:
        first[f"v(xdec.{line})"] = second[f"v(xdec.{line})"]
    timing = (BENCH.CYCLES, BENCH.FIRST_EDGE * NS, BENCH.PERIOD * NS, VDD)
    settled = decode.predecode_settle(first, *timing, BENCH.PREDECODED)
    # the CK 50 % point lies half an edge after the edge; the lines cross half supply half an edge in
    assert settled == pytest.approx(max(delays) * NS, abs=0.02 * NS)


def run_settle(waves, cycles=BENCH.CYCLES):
    return decode.predecode_settle(waves, cycles, BENCH.FIRST_EDGE * NS, BENCH.PERIOD * NS, VDD,
                                   BENCH.PREDECODED)


@pytest.mark.parametrize("cycle", [1, 14])
def test_predecode_settle_takes_the_slowest_cycle(cycle):
    assert run_settle(ideal(late={cycle: 0.6 * NS})) == pytest.approx(0.6 * NS, abs=0.02 * NS)


def test_predecoded_line_that_never_switches_fails():
    waves = ideal()
    waves["v(xdec.pb2)"][:] = 0
    with pytest.raises(decode.DecodeError, match="pb2 did not switch"):
        run_settle(waves)


@pytest.mark.parametrize("late, caught", [(0.01, True), (-0.01, False)])
def test_predecoded_line_switching_past_the_next_clock_edge(late, caught):
    # the lines of cycle 6 cross half supply half an edge after they start to move
    delay = (BENCH.PERIOD - 0.05 + late) * NS
    waves = ideal(late={6: delay})
    if caught:
        with pytest.raises(decode.DecodeError, match="cycle 6: pa1 switched after the next CK edge"):
            run_settle(waves)
    else:
        assert run_settle(waves) == pytest.approx(delay, abs=0.02 * NS)


def test_predecode_settle_with_no_switching_line_fails():
    with pytest.raises(decode.DecodeError, match="no cycle switches"):
        run_settle(ideal(), BENCH.CYCLES[:1])


def test_non_finite_sample_fails_the_predecode_settle():
    waves = ideal()
    waves["v(xdec.pa1)"][100] = math.nan
    with pytest.raises(decode.DecodeError, match=re.escape("v(xdec.pa1) not finite")):
        run_settle(waves)


# reading the waveform file

def write_waves(path, waves, names=None):
    names = names or ["time", *BENCH.probes()]
    rows = np.column_stack([waves[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_waveform_file_round_trip(tmp_path):
    waves = ideal()
    write_waves(tmp_path / "w.txt", waves)
    loaded = decode.load(tmp_path / "w.txt", BENCH.probes())
    assert run_check(loaded)[0] == []


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(decode.DecodeError, match="wrote no waveforms"):
        decode.load(tmp_path / "absent.txt", BENCH.probes())


def test_wrong_columns_fail(tmp_path):
    waves = ideal()
    names = ["time", *BENCH.probes()]
    names[3], names[4] = names[4], names[3]
    write_waves(tmp_path / "w.txt", waves, names)
    with pytest.raises(decode.DecodeError, match="columns"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


def test_garbled_value_fails(tmp_path):
    write_waves(tmp_path / "w.txt", ideal())
    lines = (tmp_path / "w.txt").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan?")
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(decode.DecodeError, match="not all numbers"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


def test_time_that_does_not_rise_fails(tmp_path):
    waves = ideal()
    waves["time"] = waves["time"].copy()
    waves["time"][10] = waves["time"][9]
    write_waves(tmp_path / "w.txt", waves)
    with pytest.raises(decode.DecodeError, match="time does not rise"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(decode.DecodeError, match="empty"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


@pytest.mark.parametrize("kept, count", [(1, 0), (2, 1)])
def test_too_few_samples_fail(tmp_path, kept, count):
    write_waves(tmp_path / "w.txt", ideal())
    lines = (tmp_path / "w.txt").read_text().splitlines()
    (tmp_path / "w.txt").write_text("\n".join(lines[:kept]) + "\n")
    with pytest.raises(decode.DecodeError, match=f"{count} samples, too few"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


@pytest.mark.parametrize("every", [False, True])
def test_line_of_the_wrong_width_fails(tmp_path, every):
    write_waves(tmp_path / "w.txt", ideal())
    lines = (tmp_path / "w.txt").read_text().splitlines()
    for number in range(1, len(lines)) if every else [5]:
        lines[number] = lines[number].rsplit(" ", 1)[0]
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    width = len(BENCH.probes()) + 1
    number = 2 if every else 6
    with pytest.raises(decode.DecodeError, match=f"line {number} has {width - 1} values for {width}"):
        decode.load(tmp_path / "w.txt", BENCH.probes())


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_waveforms_fail(tmp_path, value):
    waves = ideal()
    waves["v(w7)"][:] = value
    waves["v(wb7)"][:] = value
    write_waves(tmp_path / "w.txt", waves)
    with pytest.raises(decode.DecodeError, match=re.escape("v(w7), v(wb7) not finite")):
        decode.load(tmp_path / "w.txt", BENCH.probes())


# the extracted decoder

def test_extracted_decoder_at_tt():
    """Each address raises its own WL alone, and W and WB switch only in its write."""
    done = subprocess.run(["signoff", "sim", "signoff/sram16x8.toml", "decode_lumped", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    text = (RUN / "post.log").read_text()
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+|inf|-inf|nan)$", text, re.M))
    assert figures.get("decode_faults") == 0, text
    for name in ("wl_low_max_mv", "wl_high_min_mv", "t_wl_rise_max_ps", "t_aclk_wl_max_ps",
                 "t_ck_predecode_max_ps"):
        assert math.isfinite(figures[name]), name
    assert figures["wl_low_max_mv"] < 1e3 * decode.LOW
    assert figures["wl_high_min_mv"] > 1e3 * decode.HIGH * VDD
    # the predecoded lines settle before the bench's ACLK rises
    assert figures["t_ck_predecode_max_ps"] < 1e3 * BENCH.ACCESS[0]
    print(", ".join(f"{k} = {v:.4g}" for k, v in figures.items()))

    # The lumped loads are the array's own rounded up, so the hand figures of the array run hold here too.
    hand = HAND.hand_figures(ROOT / "study" / "periphery" / "hand.csv")
    far = [f"{name}: {figures[name]:.1f} ps, hand {hand[name][1]:.1f} ps" for name in
           ("t_ck_predecode_max_ps", "t_aclk_wl_max_ps", "t_wl_rise_max_ps")
           if abs(hand[name][1] - figures[name]) > HAND.TOLERANCE * figures[name]]
    assert not far, "; ".join(far)


def test_committed_decks_are_the_scripts_output():
    for load, path in BENCH.OUTPUTS.items():
        assert path.read_text() == BENCH.deck(load), path.name
    assert BENCH.ROW_LOAD.read_text() == BENCH.row_load()
