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
    return writepath.measure(waves, BENCH, VDD)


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


def test_missing_precharge_edge_fails():
    waves = Waves()
    waves.edges["v(pchb)"] = [(0.0, 0)]
    with pytest.raises(writepath.WritePathError, match="pchb"):
        measure(waves.sampled())


# access-clock slack

@pytest.mark.parametrize("early", [2, 3])
def test_slack_is_the_least_over_cycles_in_either_order(early):
    waves = Waves()
    waves.move("v(aclk)", early, 1.0e-9, 0.45e-9)
    _, figures = measure(waves.sampled())
    assert figures["slack_aclk_ps"] == pytest.approx(-50, abs=2)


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


def test_sample_outside_the_run_fails():
    waves = Waves().sampled()
    short = {name: values[:len(values) // 2] for name, values in waves.items()}
    with pytest.raises(writepath.WritePathError, match="no sample"):
        measure(short)
