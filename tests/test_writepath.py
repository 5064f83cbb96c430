"""Post script of the write-path bench on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alsike.measure import writepath  # noqa: E402

VDD = 1.8
BENCH = writepath.schedule()
STEP = 10e-12
RAMP = 20e-12


class Waves:
    """Ideal waveforms of the bench: every line as a list of (time, level) edges."""

    def __init__(self, cycles=BENCH.CYCLES):
        self.cycles = cycles
        self.stop = BENCH.edge(len(cycles)) * 1e-9
        self.edges = {probe: [(0.0, 0)] for probe in BENCH.probes()}
        for probe in self.edges:
            if probe.startswith("v(wb") or probe == "v(xwd.wdeb)":
                self.edges[probe] = [(0.0, 1)]
        words = BENCH.expected(cycles)
        for row in range(BENCH.ROWS):
            for column in range(BENCH.COLUMNS):
                self.edges[f"v(xarray.xr{row}c{column}.q)"] = [(0.0, (BENCH.INITIAL[row] >> column) & 1)]
        for cycle, (enable, write, address, _) in enumerate(cycles):
            rise = BENCH.edge(cycle) * 1e-9
            fall = rise + BENCH.PERIOD * 0.5e-9
            self.add("v(clk)", rise, 1, fall, 0)
            if cycle:
                self.predecode(cycles[cycle - 1][2], address, rise + 0.5e-9)
            if not enable:
                continue
            self.add("v(aclk)", rise + 1.0e-9, 1, fall + 0.7e-9, 0)
            self.add(f"v(wl{address})", rise + 1.2e-9, 1, fall + 0.9e-9, 0)
            self.add("v(pchb)", rise + 1.3e-9, 1, fall + 1.5e-9, 0)
            if write:
                self.add(f"v(w{address})", rise + 1.3e-9, 1, fall + 0.3e-9, 0)
                self.add(f"v(wb{address})", rise + 1.4e-9, 0, fall + 0.4e-9, 1)
                self.add("v(wde)", rise + 1.5e-9, 1, fall + 1.2e-9, 0)
                self.add("v(xwd.wdeb)", rise + 1.6e-9, 0, fall + 1.3e-9, 1)
            else:
                self.add("v(rwl)", rise + 1.2e-9, 1, fall + 0.9e-9, 0)
            for row in range(BENCH.ROWS):
                for column in range(BENCH.COLUMNS):
                    level = (words[cycle][row] >> column) & 1
                    probe = f"v(xarray.xr{row}c{column}.q)"
                    if self.edges[probe][-1][1] != level:
                        self.edges[probe].append((rise + 2e-9, level))

    def add(self, probe, *pairs):
        for time, level in zip(pairs[::2], pairs[1::2]):
            self.edges[probe].append((time, level))

    def predecode(self, before, after, when):
        for group, select in (("a", lambda a: a % 4), ("b", lambda a: a // 4)):
            for index in range(4):
                old, new = select(before) == index, select(after) == index
                if old != new:
                    self.edges[f"v(xdec.p{group}{index})"].append((when, int(new)))
                elif not self.edges[f"v(xdec.p{group}{index})"][1:] and old:
                    self.edges[f"v(xdec.p{group}{index})"][0] = (0.0, 1)

    def move(self, probe, cycle, old_offset, new_offset):
        start = BENCH.edge(cycle) * 1e-9
        self.edges[probe] = [(start + new_offset if abs(t - start - old_offset) < 1e-15 else t, level)
                             for t, level in self.edges[probe]]

    def sampled(self, q_override=None):
        time = np.arange(0.0, self.stop + STEP / 2, STEP)
        found = {"time": time}
        for probe, edges in self.edges.items():
            values = np.full(len(time), float(edges[0][1]) * VDD)
            for when, level in sorted(edges[1:]):
                ramp = np.clip((time - when) / RAMP, 0, 1)
                values = values + (level * VDD - values) * np.where(time >= when, ramp, 0)
            found[probe] = values
        for probe, (start, end, value) in (q_override or {}).items():
            inside = (found["time"] >= start) & (found["time"] < end)
            found[probe] = np.where(inside, value, found[probe])
        return found


def measure(waves):
    """Bit errors and figures of a run that passes every other check."""
    errors, figures, failures = writepath.measure(waves, BENCH, VDD)
    assert failures == []
    return errors, figures


def failures(waves):
    return writepath.measure(waves, BENCH, VDD)[2]


def edges():
    return [BENCH.edge(cycle) * 1e-9 for cycle in range(len(BENCH.CYCLES))]


def drop(waves, probe, cycle):
    """Leaves out the edges of a line in one cycle."""
    start, end = BENCH.edge(cycle) * 1e-9, BENCH.edge(cycle + 1) * 1e-9
    waves.edges[probe] = [(t, level) for t, level in waves.edges[probe] if not start <= t < end]


def write_run(folder, waves):
    """The bench's waveform file, every 20th sample (200 ps) to keep it small."""
    names = ["time", *BENCH.probes()]
    table = np.column_stack([waves[name][::20] for name in names])
    np.savetxt(folder / BENCH.WAVES, table, header=" ".join(names), comments="")


# bit errors

def test_clean_run_has_no_errors_and_the_designed_gaps():
    errors, figures = measure(Waves().sampled())
    assert errors == []
    assert figures["gap_w_wl_ps"] == pytest.approx(600, abs=2)
    assert figures["gap_wb_wl_ps"] == pytest.approx(500, abs=2)
    assert figures["gap_wl_release_ps"] == pytest.approx(400, abs=2)
    assert figures["gap_release_pchb_ps"] == pytest.approx(200, abs=2)
    assert figures["gap_wl_pchb_ps"] == pytest.approx(600, abs=2)
    assert figures["slack_aclk_ps"] == pytest.approx(500, abs=2)
    assert figures["t_clk_predecode_ps"] == pytest.approx(500, abs=2)


@pytest.mark.parametrize("volts, errors", [(VDD / 2 + 0.01, 0), (VDD / 2 - 0.01, 1)])
def test_a_stored_one_counts_only_below_half_supply(volts, errors):
    # row 0 holds 0x55 through cycle 3, so column 0 is a 1 when cycle 2 ends
    end = BENCH.edge(3) * 1e-9
    found, _ = measure(Waves().sampled({"v(xarray.xr0c0.q)": (end - 1e-9, end - 0.2e-9, volts)}))
    assert len(found) == errors
    if errors:
        assert found[0][:3] == (2, 0, 0)


def test_a_word_that_is_not_addressed_must_not_change():
    when = (BENCH.edge(4) - 1) * 1e-9
    row, column = 7, 3
    stored = (BENCH.INITIAL[row] >> column) & 1
    found, _ = measure(Waves().sampled({f"v(xarray.xr{row}c{column}.q)": (when, np.inf, (1 - stored) * VDD)}))
    assert {(r, c) for _, r, c, _ in found} == {(row, column)}
    assert len(found) == len(BENCH.CYCLES) - 3


# end-of-cycle order

def test_precharge_one_picosecond_before_release_gives_a_negative_gap():
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move("v(pchb)", 4, fall + 1.5e-9, fall + 1.3e-9 - 1e-12)
    _, figures = measure(waves.sampled())
    assert figures["gap_release_pchb_ps"] == pytest.approx(-1, abs=0.5)


@pytest.mark.parametrize("late", [2, 7])
def test_smallest_gap_wins_whichever_cycle_has_it(late):
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move(f"v(wl{BENCH.CYCLES[late][2]})", late, fall + 0.9e-9, fall + 0.5e-9)
    _, figures = measure(waves.sampled())
    assert figures["gap_w_wl_ps"] == pytest.approx(200, abs=2)
    assert figures["gap_wl_release_ps"] == pytest.approx(400, abs=2)


def test_w_falling_after_wl_gives_a_negative_gap():
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move(f"v(w{BENCH.CYCLES[5][2]})", 5, fall + 0.3e-9, fall + 1.0e-9)
    _, figures = measure(waves.sampled())
    assert figures["gap_w_wl_ps"] == pytest.approx(-100, abs=2)


@pytest.mark.parametrize("probe", ["v(wde)", "v(xwd.wdeb)"])
def test_release_is_the_later_half_of_the_gate_whichever_it_is(probe):
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    old = 1.2e-9 if probe == "v(wde)" else 1.3e-9
    waves.move(probe, 5, fall + old, fall + 1.45e-9)
    _, figures = measure(waves.sampled())
    assert figures["gap_release_pchb_ps"] == pytest.approx(50, abs=2)
    assert figures["gap_wl_release_ps"] == pytest.approx(400, abs=2)


@pytest.mark.parametrize("probe, old", [("v(wde)", 1.2e-9), ("v(xwd.wdeb)", 1.3e-9)])
@pytest.mark.parametrize("past", [-2e-12, 2e-12])
def test_release_after_the_next_rising_clock_is_missing(probe, old, past):
    # the crossing comes half a ramp after the edge, 2 ps either side of the next rising CLK
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move(probe, 4, fall + old, BENCH.PERIOD * 1e-9 - RAMP / 2 + past)
    _, figures, found = writepath.measure(waves.sampled(), BENCH, VDD)
    if past > 0:
        assert found == ["cycle 4: no edge of release before the next cycle"]
        assert figures["gap_release_pchb_ps"] == pytest.approx(200, abs=2)
    else:
        # PCHB falls 11.51 ns into the cycle
        assert found == []
        assert figures["gap_release_pchb_ps"] == pytest.approx(-8488, abs=2)


def test_missing_edge_raises_when_no_list_is_given():
    waves = Waves()
    waves.edges["v(pchb)"] = [(0.0, 0)]
    with pytest.raises(writepath.WritePathError, match="cycle 1: no edge of pchb"):
        writepath.end_order(waves.sampled(), BENCH.CYCLES, edges(), BENCH.PERIOD * 1e-9, VDD)


def test_no_write_with_every_edge_fails_the_gaps_and_keeps_the_other_figures():
    waves = Waves()
    waves.edges["v(wde)"] = [(0.0, 0), (BENCH.edge(1) * 1e-9 + 1.5e-9, 1)]
    _, figures, found = writepath.measure(waves.sampled(), BENCH, VDD)
    writes = [cycle for cycle, (enable, write, *_) in enumerate(BENCH.CYCLES) if enable and write]
    assert found == [f"cycle {cycle}: no edge of release before the next cycle" for cycle in writes] + [
        "gap_w_wl_ps: no access has both w and wl"]
    assert not any(name.startswith("gap_") for name in figures)
    assert figures["slack_aclk_ps"] == pytest.approx(500, abs=2)


def test_missing_precharge_edge_fails():
    waves = Waves()
    waves.edges["v(pchb)"] = [(0.0, 0)]
    found = failures(waves.sampled())
    assert "cycle 1: no edge of pchb before the next cycle" in found


def test_gaps_come_from_the_accesses_that_have_every_edge():
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move(f"v(wl{BENCH.CYCLES[7][2]})", 7, fall + 0.9e-9, 3 * BENCH.PERIOD * 1e-9)
    waves.move(f"v(w{BENCH.CYCLES[2][2]})", 2, fall + 0.3e-9, fall + 0.7e-9)
    errors, figures, found = writepath.measure(waves.sampled(), BENCH, VDD)
    assert found == ["cycle 7: no edge of wl before the next cycle"]
    assert errors == []
    assert figures["gap_w_wl_ps"] == pytest.approx(200, abs=2)
    assert figures["idle_line_max_mv"] == 0


def test_bit_errors_are_printed_before_a_missing_edge_fails(tmp_path, monkeypatch, capsys):
    # row 0 holds 0x55 through cycle 3, so column 0 is a 1 when cycle 2 ends
    waves = Waves()
    fall = BENCH.PERIOD * 0.5e-9
    waves.move(f"v(wl{BENCH.CYCLES[7][2]})", 7, fall + 0.9e-9, 3 * BENCH.PERIOD * 1e-9)
    end = BENCH.edge(3) * 1e-9
    write_run(tmp_path, waves.sampled({"v(xarray.xr0c0.q)": (end - 1e-9, end - 0.2e-9, 0.0)}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert writepath.main() == 1
    out, err = capsys.readouterr()
    assert out.startswith("error: cycle 2, row 0, column 0: Q = 0.000 V\nerrors = 1\n")
    assert "cycle 7: no edge of wl before the next cycle" in err


def test_clean_run_passes_through_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, Waves().sampled())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert writepath.main() == 0
    out, err = capsys.readouterr()
    assert "errors = 0\n" in out and "idle_line_max_mv = 0\n" in out and "idle_wb_min_mv = 1800\n" in out
    assert err == ""


# access-clock slack

@pytest.mark.parametrize("early", [2, 3])
def test_slack_is_the_least_over_cycles_in_either_order(early):
    waves = Waves()
    waves.move("v(aclk)", early, 1.0e-9, 0.45e-9)
    _, figures = measure(waves.sampled())
    assert figures["slack_aclk_ps"] == pytest.approx(-50, abs=2)
    assert figures["t_clk_predecode_ps"] == pytest.approx(500, abs=2)


@pytest.mark.parametrize("cycle, line", [(2, "pa0"), (8, "pb3")])
def test_last_line_sets_slack_and_settle_in_either_order(cycle, line):
    # cycles 2 and 8 are the first and last address changes, and PA0 and PB3 the first and last lines taken
    waves = Waves()
    waves.move(f"v(xdec.{line})", cycle, 0.5e-9, 0.8e-9)
    _, figures = measure(waves.sampled())
    assert figures["slack_aclk_ps"] == pytest.approx(200, abs=2)
    assert figures["t_clk_predecode_ps"] == pytest.approx(800, abs=2)


@pytest.mark.parametrize("past", [-2e-12, 2e-12])
def test_predecoded_line_after_the_next_rising_clock_did_not_switch(past):
    waves = Waves()
    waves.move("v(xdec.pa0)", 2, 0.5e-9, BENCH.PERIOD * 1e-9 - RAMP / 2 + past)
    _, figures, found = writepath.measure(waves.sampled(), BENCH, VDD)
    if past > 0:
        assert found == ["cycle 2: PA0 did not switch before the next cycle"]
        assert "slack_aclk_ps" not in figures and "t_clk_predecode_ps" not in figures
    else:
        assert found == []
        assert figures["slack_aclk_ps"] == pytest.approx(-18988, abs=2)
        assert figures["t_clk_predecode_ps"] == pytest.approx(19988, abs=2)


def test_predecoded_line_that_never_switches_fails():
    waves = Waves()
    drop(waves, "v(xdec.pb3)", 8)
    assert failures(waves.sampled()) == ["cycle 8: PB3 did not switch before the next cycle"]


@pytest.mark.parametrize("probe", ["v(clk)", "v(aclk)"])
@pytest.mark.parametrize("cycle", [5, 8])
def test_clock_edge_missing_from_an_access_is_not_taken_from_the_next(probe, cycle):
    waves = Waves()
    drop(waves, probe, cycle)
    assert failures(waves.sampled()) == [f"cycle {cycle}: no rising edge of CLK or ACLK before the next cycle"]


def test_slack_leaves_out_a_cycle_with_ce_low():
    # CE is low in cycle 4 while the address moves to 15, and that cycle has no ACLK
    cycles = list(BENCH.CYCLES)
    cycles[4] = (0, 0, 15, 0)
    figures = writepath.access_slack(Waves(cycles).sampled(), cycles, edges(), BENCH.PERIOD * 1e-9, VDD)
    assert figures["slack_aclk_ps"] == pytest.approx(500, abs=2)
    assert figures["t_clk_predecode_ps"] == pytest.approx(500, abs=2)


def test_no_address_change_fails():
    cycles = [(1, 1, 0, 0)] * len(BENCH.CYCLES)
    with pytest.raises(writepath.WritePathError, match="no access changes the address"):
        writepath.access_slack(Waves().sampled(), cycles, edges(), BENCH.PERIOD * 1e-9, VDD)


# row lines while no access runs

def test_idle_windows_are_the_start_and_every_cycle_with_ce_low():
    cycles = [(1, 1, 0, 0), (0, 1, 3, 0), (1, 0, 3, 0), (0, 0, 5, 0)]
    assert writepath.idle_windows(cycles, [10, 30, 50, 70], 20) == [(0.0, 10), (30, 50), (70, 90)]


def test_clean_run_holds_every_line_at_its_rail():
    _, figures = measure(Waves().sampled())
    assert figures["idle_line_max_mv"] == 0
    assert figures["idle_wb_min_mv"] == pytest.approx(1e3 * VDD)


def test_middle_row_selected_for_two_nanoseconds_in_a_cycle_with_ce_low_fails():
    waves = Waves()
    waves.add("v(wl7)", 15e-9, 1, 17e-9, 0)
    found = failures(waves.sampled())
    assert len(found) == 1 and found[0].startswith("WL7 at 1800 mV at 15.0")


def test_first_row_selected_at_the_start_fails():
    waves = Waves()
    waves.edges["v(wl0)"][0] = (0.0, 1)
    waves.add("v(wl0)", 1e-9, 0)
    assert failures(waves.sampled()) == ["WL0 at 1800 mV at 0.000 ns while no access runs, limit 180 mV"]


@pytest.mark.parametrize("probe, name", [("v(dwl)", "DWL"), ("v(wde)", "WDE")])
def test_dummy_row_and_driver_enable_raised_before_the_first_access_fail(probe, name):
    start = BENCH.edge(0) * 1e-9 + 12e-9
    found = failures(Waves().sampled({probe: (start, start + 1e-9, VDD)}))
    assert len(found) == 1 and found[0].startswith(f"{name} at 1800 mV")


@pytest.mark.parametrize("probe, level, fails", [
    ("v(w3)", IDLE_LOW := 0.1 * VDD, True), ("v(w3)", IDLE_LOW + 1e-3, True), ("v(w3)", IDLE_LOW - 1e-3, False),
    ("v(wb3)", IDLE_HIGH := 0.9 * VDD, True), ("v(wb3)", IDLE_HIGH - 1e-3, True),
    ("v(wb3)", IDLE_HIGH + 1e-3, False)])
def test_limits_at_ten_and_ninety_percent_of_supply(probe, level, fails):
    waves = Waves().sampled({probe: (20e-9, 22e-9, level)})
    _, figures, found = writepath.measure(waves, BENCH, VDD)
    name = "idle_line_max_mv" if probe.startswith("v(w3") else "idle_wb_min_mv"
    assert figures[name] == pytest.approx(1e3 * level)
    assert bool(found) == fails


@pytest.mark.parametrize("level, fails", [(IDLE_LOW + 1e-3, True), (IDLE_LOW - 1e-3, False)])
def test_read_line_in_a_cycle_with_ce_low_at_ten_percent_of_supply(level, fails):
    _, figures, found = writepath.measure(Waves().sampled({"v(rwl)": (20e-9, 22e-9, level)}), BENCH, VDD)
    assert figures["idle_line_max_mv"] == pytest.approx(1e3 * level)
    assert [message.split()[0] for message in found] == (["RWL"] if fails else [])


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_highest_low_line_and_lowest_wb_whichever_comes_first(first, second):
    waves = Waves().sampled({"v(wl2)": (14e-9, 15e-9, first), "v(w9)": (25e-9, 26e-9, second),
                             "v(wb4)": (14e-9, 15e-9, VDD - first), "v(wb11)": (25e-9, 26e-9, VDD - second)})
    _, figures, found = writepath.measure(waves, BENCH, VDD)
    assert figures["idle_line_max_mv"] == pytest.approx(800)
    assert figures["idle_wb_min_mv"] == pytest.approx(1e3 * (VDD - 0.8))
    assert [message.split()[0] for message in found] == ["WL2", "W9", "WB4", "WB11"]


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_highest_level_of_one_line_whichever_comes_first(first, second):
    waves = Waves().sampled({"v(w9)": (14e-9, 15e-9, first), "v(wb4)": (14e-9, 15e-9, VDD - first)})
    inside = (waves["time"] >= 25e-9) & (waves["time"] < 26e-9)
    waves["v(w9)"] = np.where(inside, second, waves["v(w9)"])
    waves["v(wb4)"] = np.where(inside, VDD - second, waves["v(wb4)"])
    _, figures, found = writepath.measure(waves, BENCH, VDD)
    assert figures["idle_line_max_mv"] == pytest.approx(800)
    assert figures["idle_wb_min_mv"] == pytest.approx(1e3 * (VDD - 0.8))
    when = "14.0" if first > second else "25.0"
    assert len(found) == 2
    assert found[0].startswith(f"W9 at 800 mV at {when}") and found[1].startswith(f"WB4 at 1000 mV at {when}")


@pytest.mark.parametrize("skipped, window, first", [(100, (0.0, 10e-9), "0.000"), (0, (189e-9, 191e-9), "189.000")])
def test_window_outside_the_samples_fails(skipped, window, first):
    # the run ends at 190 ns, and leaving out the first 100 samples starts it at 1 ns
    waves = {name: values[skipped:] for name, values in Waves().sampled().items()}
    assert writepath.idle_lines(waves, [window], BENCH.ROWS, VDD) == (
        {}, [f"no samples from {first} ns, where no access runs"])


def test_a_line_left_out_of_the_waveforms_fails():
    waves = Waves().sampled()
    del waves["v(wde)"]
    with pytest.raises(writepath.WritePathError, match=r"no v\(wde\) in the waveforms"):
        writepath.measure(waves, BENCH, VDD)
    assert writepath.idle_lines(waves, [(0.0, 1e-9)], BENCH.ROWS, VDD) == ({}, ["no v(wde) in the waveforms"])


# inputs

def test_missing_waveform_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert writepath.main() == 1
    assert "wrote no waveforms" in capsys.readouterr().err


def test_garbled_waveform_file_fails(tmp_path, monkeypatch, capsys):
    header = " ".join(["time", *BENCH.probes()])
    row = " ".join(["0"] * (len(BENCH.probes()) + 1))
    (tmp_path / BENCH.WAVES).write_text(f"{header}\n{row}\n{row.replace('0', 'x', 3)}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert writepath.main() == 1
    assert "not all numbers" in capsys.readouterr().err


def write_waves(path, names, samples=3):
    rows = [" ".join([str(i * 1e-12), *(["0"] * (len(names) - 1))]) for i in range(samples)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_extracted_names_of_inner_nets_are_read_as_the_schematics(tmp_path):
    probes = BENCH.probes()
    write_waves(tmp_path / "waves.txt", ["time", *(writepath.flattened(p) for p in probes)])
    waves = writepath.load_waves(tmp_path / "waves.txt", probes)
    assert "v(xarray.xr15c7.q)" in waves and writepath.flattened("v(xarray.xr15c7.q)") == "v(xarray.xr15c7_q)"
    assert writepath.flattened("v(aclk)") == "v(aclk)"


def test_other_column_names_fail(tmp_path):
    probes = BENCH.probes()
    names = ["time", *probes]
    names[5] = "v(other)"
    write_waves(tmp_path / "waves.txt", names)
    with pytest.raises(Exception, match="columns"):
        writepath.load_waves(tmp_path / "waves.txt", probes)


@pytest.mark.parametrize("when", [0.5e-9, 3.5e-9])
def test_value_before_or_after_the_samples_fails(when):
    with pytest.raises(writepath.WritePathError, match="no sample"):
        writepath.value_at(np.array([1e-9, 2e-9, 3e-9]), np.array([0.0, 1.0, 2.0]), when)


def test_sample_outside_the_run_fails():
    waves = Waves().sampled()
    short = {name: values[:len(values) // 2] for name, values in waves.items()}
    with pytest.raises(writepath.WritePathError, match="no sample"):
        measure(short)
