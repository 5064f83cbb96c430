"""Seevinck's noise-source SNM against the largest square of the read_snm bench, tt and 1.8 V."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from alsike.measure import snm_bench
from alsike.measure.seevinck import GATE_A, GATE_B, cut_loop, noise_margin, run_ngspice, surviving_noise
from alsike.measure.snm import largest_square, load_sweep

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/bitcell7t.spice"
DECK = ROOT / "benches/read_snm.sp"
AGREEMENT = 0.010


@pytest.fixture
def netlist():
    # A missing tool or netlist fails the test rather than skipping it.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; build the bitcell7t netlist first"
    return NETLIST


def test_cut_loop_renames_only_the_inverter_gates(netlist):
    original = netlist.read_text()
    cut = cut_loop(original)
    changed = [(before.split(), after.split()) for before, after in zip(original.splitlines(), cut.splitlines()) if before != after]
    assert len(changed) == 4
    assert sorted((before[2], after[2]) for before, after in changed) == [("Q", GATE_A)] * 2 + [("QB", GATE_B)] * 2
    assert all(before[:2] + before[3:] == after[:2] + after[3:] for before, after in changed)


def test_cut_loop_refuses_a_cell_without_the_loop():
    with pytest.raises(ValueError, match="two transistors gated by Q"):
        cut_loop(".subckt bitcell7t BL WL W WB VDD VSS\nXM1 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42\n.ends\n")


def test_surviving_noise_takes_the_last_point_before_the_flip():
    noise = np.linspace(-0.9, 0.9, 19)
    q = np.where(noise < 0.25, 0.3, 1.8)
    assert surviving_noise(noise, q, 1.8) == pytest.approx(0.2)
    with pytest.raises(ValueError, match="never flipped"):
        surviving_noise(noise, np.full_like(noise, 0.3), 1.8)
    with pytest.raises(ValueError, match="does not start"):
        surviving_noise(noise, np.full_like(noise, 1.8), 1.8)


def test_noise_sources_agree_with_the_largest_square(netlist, tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    run_ngspice(DECK, bench)
    upper, lower = largest_square(*load_sweep(bench / snm_bench.CURVE_A), *load_sweep(bench / snm_bench.CURVE_B))

    # the stored 0, disturbed by the read, is the small lobe
    assert 0 < upper < lower

    folder = tmp_path / "seevinck"
    folder.mkdir()
    margin = noise_margin(netlist, folder, corner="tt", vdd=1.8)
    print(f"largest square {upper * 1e3:.1f} mV and {lower * 1e3:.1f} mV, noise sources {margin * 1e3:.1f} mV")
    assert margin == pytest.approx(upper, abs=AGREEMENT)
