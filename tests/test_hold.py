"""Post script of the hold bench on synthetic waveforms, and the fine sweep of its study runner."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from alsike.measure import hold

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("hold_study", ROOT / "study" / "periphery" / "hold.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

VDD = 1.8
BENCH = hold.schedule()
INPUTS = BENCH.INPUTS
RAMP = BENCH.EDGE * 1e-9
CLOCK_TO_OUTPUT = 0.3e-9
GRID = 20e-12
SENSES = ("rise", "fall")


class Waves:
    """Ideal waveforms of a run in which an input change is held when its offset (ps) is at or past the
    requirement of its input and sense, and taken at the edge before it otherwise."""

    def __init__(self, requirements=None, start=BENCH.START, step=BENCH.STEP, toggle=0):
        self.requirements = {name: {"rise": 0.0, "fall": 0.0} for name in INPUTS}
        for (name, sense), value in (requirements or {}).items():
            self.requirements[name][sense] = value
        self.offsets = [start + index * step for index in BENCH.cycles()]
        self.stop = BENCH.stop() * 1e-9
        self.edges = {probe: [(0.0, 0)] for probe in BENCH.probes()}

        for cycle in range(len(self.offsets) + 1):
            rise = BENCH.edge(cycle) * 1e-9
            for probe in ("v(clk)", "v(ck)"):
                self.edges[probe] += [(rise, 1), (rise + BENCH.PERIOD * 0.5e-9, 0)]

        for name in INPUTS:
            probe, register = f"v({name})", BENCH.REGISTERS[name]
            state = toggle if name in BENCH.TOGGLED else BENCH.level(name, 0)
            self.edges[probe] = [(0.0, BENCH.level(name, 0))]
            self.edges[register] = [(0.0, state)]
            for cycle, offset in enumerate(self.offsets):
                edge = BENCH.edge(cycle) * 1e-9
                old, new = BENCH.level(name, cycle), BENCH.level(name, cycle + 1)
                self.edges[probe].append((edge + offset * 1e-12, new))
                held = offset >= self.requirements[name]["rise" if new else "fall"]
                sampled = old if held else new
                state = state ^ sampled if name in BENCH.TOGGLED else sampled
                if state != self.edges[register][-1][1]:
                    self.edges[register].append((edge + CLOCK_TO_OUTPUT, state))

    def change(self, cycle):
        """Time at which the input starts to move in cycle."""
        return BENCH.edge(cycle) * 1e-9 + self.offsets[cycle] * 1e-12

    def sampled(self):
        breaks = [when for edges in self.edges.values() for when, _ in edges]
        time = np.unique(np.concatenate([np.arange(0.0, self.stop + GRID / 2, GRID), breaks,
                                         np.array(breaks) + RAMP]))
        time = time[time <= self.stop]
        found = {"time": time}
        for probe, edges in self.edges.items():
            points, levels = [0.0], [edges[0][1] * VDD]
            for when, level in sorted(edges[1:]):
                points += [when, when + RAMP]
                levels += [levels[-1], level * VDD]
            found[probe] = np.interp(time, points, levels)
        return found


def measure(waves):
    return hold.measure(waves.sampled(), BENCH, VDD)


def write_run(folder, waves, names=None):
    names = names or ["time", *BENCH.probes()]
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / BENCH.WAVES, table, header=" ".join(names), comments="")


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return hold.main()


def test_schedule_moves_every_input_once_up_and_once_down_at_each_offset():
    for name in INPUTS:
        moves = {}
        for cycle, index in enumerate(BENCH.cycles()):
            moves.setdefault(index, []).append(BENCH.level(name, cycle + 1))
        assert all(sorted(levels) == [0, 1] for levels in moves.values())
        assert sorted(moves) == list(range(BENCH.OFFSETS))


# requirement of each input

def staggered():
    """Rising requirement climbing by 100 ps along the inputs and falling requirement descending."""
    return {**{(name, "rise"): -900 + 100 * index for index, name in enumerate(INPUTS)},
            **{(name, "fall"): 400 - 100 * index for index, name in enumerate(INPUTS)}}


def test_clean_sweep_gives_each_input_its_own_requirement():
    figures = measure(Waves(staggered()))
    expected = {}
    for (name, sense), value in staggered().items():
        expected[f"hold_{name}_{sense}_ps"] = value
        expected[f"taken_{name}_{sense}_ps"] = value - BENCH.STEP
    expected.update(hold_rise_ps=400, hold_fall_ps=400, hold_margin_ps=100, unresolved=0)
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("first, last", [(300, 200), (200, 300)])
def test_worst_input_wins_whichever_end_of_the_list_it_is_at(sense, first, last):
    other = "fall" if sense == "rise" else "rise"
    figures = measure(Waves({(INPUTS[0], sense): first, (INPUTS[-1], sense): last, (INPUTS[5], other): -300}))
    assert figures[f"hold_{sense}_ps"] == pytest.approx(300, abs=1e-6)
    assert figures[f"hold_{other}_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["hold_margin_ps"] == pytest.approx(200, abs=1e-6)
    assert figures[f"hold_{INPUTS[0]}_{sense}_ps"] == pytest.approx(first, abs=1e-6)
    assert figures[f"hold_{INPUTS[-1]}_{sense}_ps"] == pytest.approx(last, abs=1e-6)


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("name", ["din3", "ce", "addr2"])
def test_an_input_taken_at_every_offset_is_not_bracketed(name, sense):
    with pytest.raises(hold.HoldError, match=f"{name} {sense}: even the latest change, 900 ps"):
        measure(Waves({(name, sense): math.inf}))


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("name", ["din3", "ce", "addr2"])
def test_an_input_held_at_every_offset_is_out_of_reach_of_the_sweep(name, sense):
    with pytest.raises(hold.HoldError, match=f"{name} {sense}: the earliest change, -1000 ps.*does not reach"):
        measure(Waves({(name, sense): -math.inf}))


@pytest.mark.parametrize("requirement, fails", [(-1000, True), (-900, False), (900, False), (901, True)])
def test_requirements_at_the_ends_of_the_sweep(requirement, fails):
    waves = Waves({("we", "fall"): requirement})
    if fails:
        with pytest.raises(hold.HoldError, match="we fall"):
            measure(waves)
    else:
        figures = measure(waves)
        assert figures["hold_we_fall_ps"] == pytest.approx(requirement, abs=1e-6)
        assert figures["taken_we_fall_ps"] == pytest.approx(requirement - BENCH.STEP, abs=1e-6)


@pytest.mark.parametrize("requirement", [304, 305])
def test_neighbouring_offsets_either_side_of_the_requirement(requirement):
    # one picosecond steps from 290 ps, with every other input held from 295 ps
    others = {(name, sense): 295 for name in INPUTS for sense in SENSES}
    figures = measure(Waves({**others, ("addr1", "rise"): requirement}, start=290, step=1))
    assert figures["hold_addr1_rise_ps"] == pytest.approx(requirement, abs=1e-6)
    assert figures["taken_addr1_rise_ps"] == pytest.approx(requirement - 1, abs=1e-6)
    assert figures["hold_rise_ps"] == pytest.approx(requirement, abs=1e-6)
    assert figures["hold_fall_ps"] == pytest.approx(295, abs=1e-6)


@pytest.mark.parametrize("requirement, margin", [(499, 1), (500, 0), (501, -1)])
def test_margin_either_side_of_the_datasheet_hold_time(requirement, margin):
    others = {(name, sense): 495 for name in INPUTS for sense in SENSES}
    figures = measure(Waves({**others, ("din6", "fall"): requirement}, start=490, step=1))
    assert figures["hold_margin_ps"] == pytest.approx(margin, abs=1e-6)


# toggled CE register

@pytest.mark.parametrize("toggle", [0, 1])
@pytest.mark.parametrize("rise, fall", [(-400, 200), (200, -400)])
def test_ce_is_read_from_the_turns_of_its_toggle_register(rise, fall, toggle):
    waves = Waves({("ce", "rise"): rise, ("ce", "fall"): fall}, toggle=toggle)
    turns = len(waves.edges[BENCH.REGISTERS["ce"]]) - 1
    assert 0 < turns < len(waves.offsets)
    figures = measure(waves)
    assert figures["hold_ce_rise_ps"] == pytest.approx(rise, abs=1e-6)
    assert figures["hold_ce_fall_ps"] == pytest.approx(fall, abs=1e-6)
    assert figures["hold_rise_ps"] == pytest.approx(max(rise, 0), abs=1e-6)
    assert figures["hold_fall_ps"] == pytest.approx(max(fall, 0), abs=1e-6)


def test_toggle_register_that_never_turns_over_fails():
    waves = Waves()
    register = BENCH.REGISTERS["ce"]
    waves.edges[register] = waves.edges[register][:1]
    with pytest.raises(hold.HoldError, match="ce "):
        measure(waves)


# input changes

def test_change_missing_from_a_cycle_fails():
    waves = Waves()
    waves.edges["v(din3)"] = [edge for edge in waves.edges["v(din3)"] if edge[0] != waves.change(7)]
    with pytest.raises(hold.HoldError, match="cycle 7: din3 does not change"):
        measure(waves)


def test_input_moving_back_after_its_change_fails():
    waves = Waves()
    when = waves.change(12)
    old, new = BENCH.level("addr0", 12), BENCH.level("addr0", 13)
    waves.edges["v(addr0)"] += [(when + 0.4e-9, old), (when + 0.6e-9, new)]
    with pytest.raises(hold.HoldError, match="cycle 12: addr0 changes twice"):
        measure(waves)


def test_input_that_moved_before_its_window_fails():
    # moves early, back inside the window, and again at the scheduled time
    waves = Waves()
    edge = BENCH.edge(20) * 1e-9
    old, new = BENCH.level("we", 20), BENCH.level("we", 21)
    waves.edges["v(we)"] += [(edge - 2.2e-9, new), (edge - 1.5e-9, old)]
    with pytest.raises(hold.HoldError, match="cycle 20: we has left its old level"):
        measure(waves)


def unresolved_at(waves, cycle, name, distance):
    """The sampled waves with the register of name distance x VDD from the rail it holds at the sample."""
    found = waves.sampled()
    register = BENCH.REGISTERS[name]
    sample = (BENCH.edge(cycle) + BENCH.SAMPLE) * 1e-9
    window = (found["time"] > sample - 0.1e-9) & (found["time"] < sample + 0.1e-9)
    low = found[register][window].mean() < VDD / 2
    found[register][window] = distance * VDD if low else (1 - distance) * VDD
    return found


@pytest.mark.parametrize("distance, counted", [(0.09, False), (0.11, True), (0.5, True)])
def test_register_between_its_rails_at_the_sample_is_not_held(distance, counted):
    # din2 rises at cycle 30 (offset 500 ps), past its requirement of 0 ps
    waves = Waves()
    assert BENCH.level("din2", 31) and not BENCH.level("din2", 30)
    figures = hold.measure(unresolved_at(waves, 30, "din2", distance), BENCH, VDD)
    assert figures["unresolved"] == int(counted)
    assert figures["hold_din2_rise_ps"] == pytest.approx(600 if counted else 0, abs=0.01)
    assert figures["hold_din2_fall_ps"] == pytest.approx(0, abs=0.01)


def test_toggle_register_between_its_rails_leaves_its_next_turn_unknown():
    # TA unresolved at the end of cycle 30, so cycle 31 can't tell a turn from a hold either
    waves = Waves()
    figures = hold.measure(unresolved_at(waves, 30, "ce", 0.5), BENCH, VDD)
    assert figures["unresolved"] == 1
    assert max(figures["hold_ce_rise_ps"], figures["hold_ce_fall_ps"]) == pytest.approx(600, abs=0.01)


def test_missing_clock_edge_fails():
    waves = Waves()
    rise = BENCH.edge(9) * 1e-9
    waves.edges["v(clk)"] = [edge for edge in waves.edges["v(clk)"] if edge[0] not in (rise, rise + 2e-9)]
    with pytest.raises(hold.HoldError, match="cycle 9: no CLK edge"):
        measure(waves)


# waveform file

def test_clean_run_passes_through_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, Waves(staggered()).sampled())
    assert run_main(tmp_path, monkeypatch) == 0
    out, err = capsys.readouterr()
    assert "hold_din0_rise_ps = -900\n" in out and "hold_margin_ps = 100\n" in out
    assert err == ""


def test_unbracketed_run_fails_through_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, Waves({("din5", "rise"): math.inf}).sampled())
    assert run_main(tmp_path, monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "din5 rise: even the latest change" in err


def test_missing_waveform_file_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "wrote no waveforms" in capsys.readouterr().err


def test_missing_probe_column_fails(tmp_path, monkeypatch, capsys):
    names = ["time", *(probe for probe in BENCH.probes() if probe != BENCH.REGISTERS["ce"])]
    write_run(tmp_path, Waves().sampled(), names)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "columns" in capsys.readouterr().err


def test_garbled_header_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, Waves().sampled())
    path = tmp_path / BENCH.WAVES
    lines = path.read_text().split("\n", 1)
    path.write_text(lines[0].replace("v(din4)", "v(din4") + "\n" + lines[1])
    assert run_main(tmp_path, monkeypatch) == 1
    assert "columns" in capsys.readouterr().err


# study runner

def coarse_figures(requirements):
    """What the post script prints for a coarse run with each input held from its requirement on."""
    found = {}
    for name in INPUTS:
        for sense in SENSES:
            found[f"hold_{name}_{sense}_ps"] = requirements.get((name, sense), 0)
            found[f"taken_{name}_{sense}_ps"] = found[f"hold_{name}_{sense}_ps"] - BENCH.STEP
    found["hold_rise_ps"] = max(found[f"hold_{name}_rise_ps"] for name in INPUTS)
    found["hold_fall_ps"] = max(found[f"hold_{name}_fall_ps"] for name in INPUTS)
    found["hold_margin_ps"] = hold.HOLD_TIME - max(found["hold_rise_ps"], found["hold_fall_ps"])
    found["unresolved"] = 0
    return found


def test_fine_sweep_reaches_from_the_earliest_taken_offset_to_the_latest_requirement():
    # -200 ps taken by ce, held from 400 ps by din0: 600 ps over 19 steps is 31.6, so 35 ps
    found = coarse_figures({("ce", "rise"): -100, ("ce", "fall"): -100, ("din0", "rise"): 400})
    assert study.fine_sweep(found) == (-200, 35)


def test_fine_sweep_of_one_coarse_step_is_ten_picoseconds():
    found = coarse_figures({(name, sense): 300 for name in INPUTS for sense in SENSES})
    assert study.fine_sweep(found) == (200, 10)


def test_fine_sweep_from_a_measured_coarse_run():
    found = measure(Waves(staggered()))
    start, step = study.fine_sweep(found)
    assert (start, step) == (-1000, 75)
    assert start + (BENCH.OFFSETS - 1) * step >= 400


@pytest.mark.parametrize("latest, fails", [(1675, False), (1680, True)])
def test_fine_sweep_must_stay_inside_the_bench_window(latest, fails):
    # From 1200 ps, 19 steps of 25 ps end at 1675 ps, and that change is over before 1.7 ns.
    # A requirement 5 ps later takes 30 ps steps, which end at 1770 ps.
    found = coarse_figures({(name, sense): 1300 for name in INPUTS for sense in SENSES})
    found["hold_din0_rise_ps"] = latest
    if fails:
        with pytest.raises(study.StudyError, match="leaves the bench's window"):
            study.fine_sweep(found)
    else:
        assert study.fine_sweep(found) == (1200, 25)


def test_fine_sweep_of_a_run_that_brackets_nothing_fails():
    summary = {name: value for name, value in coarse_figures({}).items() if not study.PER_INPUT.match(name)}
    for found in ({}, summary, {**summary, "hold_din0_rise_ps": 100, "taken_din0_rise_ps": 100}):
        with pytest.raises(study.StudyError, match="brackets no input"):
            study.fine_sweep(found)


def test_fine_sweep_needs_both_offsets_of_every_input():
    found = coarse_figures({})
    del found["taken_we_rise_ps"]
    with pytest.raises(study.StudyError, match="we rise only its hold offset"):
        study.fine_sweep(found)


def run_study(tmp_path, monkeypatch, simulate):
    monkeypatch.setattr(study, "simulate", simulate)
    monkeypatch.setattr(study, "TABLE", tmp_path / "hold.csv")
    monkeypatch.setattr(study, "commit", lambda root, paths: "0123abc")
    code = study.main([])
    return code, (tmp_path / "hold.csv").read_text().splitlines()


def test_study_table_has_a_row_per_point_and_sense(tmp_path, monkeypatch):
    found = coarse_figures({("din2", "rise"): 300, ("ce", "fall"): -200})
    runs = []

    def simulate(point, start, step):
        runs.append((point, start, step))
        return found

    code, lines = run_study(tmp_path, monkeypatch, simulate)
    assert code == 0
    assert sorted(runs) == sorted([(point, -1000, 100) for point in study.POINTS]
                                  + [(point, -300, 35) for point in study.POINTS])
    assert lines[0] == "# generated by study/periphery/hold.py on 0123abc; do not edit by hand"
    assert lines[1].startswith(f"# python3 study/periphery/hold.py: {len(study.POINTS)} points in ")
    assert lines[2] == "corner,vdd,temp,sense,hold_ps,input,resolution_ps,hold_margin_ps,unresolved"
    assert lines[3:5] == ["ss,1.62,-40,rise,300.0,din2,35,200.0,0",
                          "ss,1.62,-40,fall,0.0," + " ".join(name for name in INPUTS if name != "ce") + ",35,500.0,0"]
    assert [line.split(",")[:4] for line in lines[5::2]] == [
        [corner, f"{vdd:g}", f"{temp:g}", "rise"] for corner, vdd, temp in study.POINTS[1:]]
    assert len(lines) == 3 + 2 * len(study.POINTS)


def test_study_table_counts_the_unresolved_samples_of_both_sweeps(tmp_path, monkeypatch):
    def simulate(point, start, step):
        return {**coarse_figures({}), "unresolved": 1 if start == -1000 else 2}

    code, lines = run_study(tmp_path, monkeypatch, simulate)
    assert code == 0
    assert {line.split(",")[-1] for line in lines[3:]} == {"3"}


def test_failed_run_stops_the_study_table_with_its_message(tmp_path, monkeypatch):
    def simulate(point, start, step):
        if point == ("ss", 1.62, 27):
            raise study.StudyError("signoff sim failed:\nhold: ce rise: even the latest change")
        return coarse_figures({})

    code, lines = run_study(tmp_path, monkeypatch, simulate)
    assert code == 1
    assert [line.split(",")[:4] for line in lines[3:5]] == [["ss", "1.62", "-40", "rise"],
                                                            ["ss", "1.62", "-40", "fall"]]
    assert lines[5:] == ["# stopped at ss, 1.62 V, 27 C: signoff sim failed:",
                         "# hold: ce rise: even the latest change"]
