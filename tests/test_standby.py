"""Standby leakage of rowdec16: device figures, the whole block, the table and the count's own rules."""

import csv
import importlib.util
import shutil
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("standby", ROOT / "study" / "periphery" / "standby.py")
standby = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby)
spec = importlib.util.spec_from_file_location("rowdec16_decoder", ROOT / "cells" / "rowdec16" / "decoder.py")
decoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder)

MARGIN, VDD, StandbyError, Transistor = standby.MARGIN, standby.VDD, standby.StandbyError, standby.Transistor

# The sum leaves out the stacked devices and runs about 1 % under the block.
# 1.1 either way leaves room for them and still catches a doubled or halved
# sum, or one that has lost a finger of the W drivers.
BELOW = 1.1
ABOVE = 1.1

# reruns agree to the table's four digits on one machine
RERUN_TOLERANCE = 1e-3


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The study's runs at the decks' gmin, and those of address 0 at a tenth of it."""
    root = tmp_path_factory.mktemp("standby")
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(standby.run_all, root / "nominal")
        lower = pool.submit(standby.run_all, root / "lower", addresses=(0,), gmin_scale=0.1)
        return {"nominal": nominal.result(), "lower": lower.result(), "root": root}


@pytest.fixture(scope="module")
def nets():
    return standby.port_nets()


@pytest.fixture(scope="module")
def transistors():
    return standby.block_transistors()


@pytest.fixture(scope="module")
def table():
    lines = standby.TABLE.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


# device figures

def test_every_off_device_leaks_more_at_ff_85(runs):
    leakage, _ = runs["nominal"]
    for kind in standby.DEVICES.values():
        assert 0 < leakage["tt"][kind]["off"] < leakage["ff85"][kind]["off"], kind


def test_hvt_pfet_leaks_less_than_the_regular_one(runs):
    leakage, _ = runs["nominal"]
    for corner in standby.CORNERS:
        assert leakage[corner]["pfet_01v8_hvt", 0.42, 0.15]["off"] < leakage[corner]["pfet_01v8", 0.42, 0.15]["off"]


def test_figures_hold_with_ten_times_lower_gmin(runs):
    # Every junction adds gmin * VDD, so a figure that moves when gmin falls is gmin's.
    leakage, blocks = runs["nominal"]
    lower_leakage, lower_blocks = runs["lower"]
    for corner in standby.CORNERS:
        for kind, figures in leakage[corner].items():
            for bias, value in figures.items():
                assert lower_leakage[corner][kind][bias] == pytest.approx(value, rel=0.01), (corner, kind, bias)
        assert lower_blocks[0, corner].idd == pytest.approx(blocks[0, corner].idd, rel=0.01), corner


# the whole block

def test_sum_of_off_devices_matches_the_block(runs, transistors):
    leakage, blocks = runs["nominal"]
    rows = standby.rows(transistors, leakage, blocks)
    for address in standby.ADDRESSES:
        total = next(row for row in rows if row["addr"] == address and row["model"] == "total")
        for corner in standby.CORNERS:
            measured = blocks[address, corner].idd * 1e12
            summed = total[f"sum_{corner}_pa"]
            assert measured / BELOW <= summed <= measured * ABOVE, (address, corner, summed, measured)


def test_standby_check_refuses_another_address(runs, nets):
    _, blocks = runs["nominal"]
    with pytest.raises(StandbyError, match="address 9"):
        standby.check_standby(blocks[0, "tt"].voltages, 9, nets)


@pytest.mark.parametrize("net, level", [("wl3", "low"), ("w3", "low"), ("wb3", "high")])
def test_standby_check_at_its_logic_level(runs, nets, net, level):
    _, blocks = runs["nominal"]
    voltages = dict(blocks[0, "tt"].voltages)
    limit = (1 - standby.LEVEL) * VDD if level == "low" else standby.LEVEL * VDD
    inside = -1e-3 if level == "low" else 1e-3
    voltages[net] = limit + inside
    standby.check_standby(voltages, 0, nets)
    voltages[net] = limit - inside
    with pytest.raises(StandbyError, match=net):
        standby.check_standby(voltages, 0, nets)


def test_missing_node_line_fails(runs, nets, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["root"] / "nominal" / "rowdec16_a0_tt", folder)
    nodes = folder / "rowdec16_nodes.txt"
    kept = [line for line in nodes.read_text().splitlines() if not line.startswith("xdec.pa0 ")]
    nodes.write_text("\n".join(kept) + "\n")
    with pytest.raises(StandbyError, match="no node xdec.pa0"):
        standby.block_standby(folder, 0, nets)


def test_missing_supply_line_fails(runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["root"] / "nominal" / "rowdec16_a0_tt", folder)
    figures = folder / "rowdec16_standby.txt"
    figures.write_text("".join(line + "\n" for line in figures.read_text().splitlines()
                               if not line.startswith("idd ")))
    with pytest.raises(StandbyError, match="no idd"):
        standby.block_standby(folder, 0, {})


# the committed table

def test_table_names_its_generator(table):
    first, _ = table
    assert first.startswith("# generated by study/periphery/standby.py on commit ")
    assert "uncommitted" not in first


def test_table_counts_match_a_fresh_count(runs, transistors, table):
    _, committed = table
    leakage, blocks = runs["nominal"]
    fresh = standby.rows(transistors, leakage, blocks)
    assert len(committed) == len(fresh)
    for old, new in zip(committed, fresh):
        assert old["addr"] == str(new["addr"]) and old["model"] == new["model"]
        for name in ("devices", *standby.STATES):
            if name in new:
                assert int(old[name]) == new[name], (old["addr"], old["model"], old["w_um"], name)
        for name, value in new.items():
            if name.endswith("_pa"):
                assert float(old[name]) == pytest.approx(value, rel=RERUN_TOLERANCE), (old["model"], name)


def test_netlist_holds_the_gate_library_devices(transistors):
    # The layout's own gate library, instance by instance, against the parsed schematic netlist.
    expected = Counter()
    for _, gate, _ in decoder.gate_instances():
        for _, device in gate.devices():
            expected[device.device.model, device.device.w, device.device.l] += 1
    found = Counter()
    for device in transistors:
        found[device.kind] += device.count
    assert found == expected
    assert sum(found.values()) == 568


# states

def test_gate_just_inside_the_off_margin_is_off():
    assert standby.state(MARGIN - 1e-4, VDD) == "off"
    assert standby.state(-MARGIN + 1e-4, VDD) == "off"


def test_gate_just_past_the_off_margin_is_on_or_stacked():
    assert standby.state(MARGIN + 1e-4, VDD) == "on"
    assert standby.state(-MARGIN - 1e-4, VDD) == "stacked"


def test_channel_just_short_of_full_bias_is_stacked():
    assert standby.state(0, VDD - MARGIN + 1e-4) == "off"
    assert standby.state(0, VDD - MARGIN - 1e-4) == "stacked"


def test_channel_at_the_idle_margin():
    assert standby.state(0, MARGIN - 1e-4) == "idle"
    assert standby.state(0, MARGIN + 1e-4) == "stacked"


def test_gate_at_the_reversed_margin():
    assert standby.state(-VDD + MARGIN - 1e-4, 0) == "reversed"
    assert standby.state(-VDD + MARGIN + 1e-4, 0) == "idle"
    assert standby.state(-VDD, MARGIN + 1e-4) == "stacked"


@pytest.mark.parametrize("drain, source", [(1.8, 0.0), (0.0, 1.8), (1.8, 0.5), (0.5, 1.8)])
def test_nfet_source_is_the_lower_terminal(drain, source):
    low = min(drain, source)
    assert standby.bias("n", drain, 0.0, source) == pytest.approx((-low, 1.8 - low))


@pytest.mark.parametrize("drain, source", [(1.8, 0.0), (0.0, 1.8), (1.3, 0.0), (0.0, 1.3)])
def test_pfet_source_is_the_higher_terminal(drain, source):
    high = max(drain, source)
    assert standby.bias("p", drain, 1.8, source) == pytest.approx((high - 1.8, high))


def test_classify_needs_every_node():
    device = Transistor("xdec.xm", "nfet_01v8", 0.42, 0.15, "y", "a", "vss", "vss", 1)
    assert standby.classify([device], {"y": 1.8, "a": 0.0, "vss": 0.0}) == {"xdec.xm": "off"}
    with pytest.raises(StandbyError, match="no node a"):
        standby.classify([device], {"y": 1.8, "vss": 0.0})


def test_classify_refuses_a_bulk_off_its_rail():
    device = Transistor("xdec.xm", "pfet_01v8_hvt", 0.42, 0.15, "y", "a", "vdd", "nw", 1)
    with pytest.raises(StandbyError, match="bulk"):
        standby.classify([device], {"y": 0.0, "a": 1.8, "vdd": 1.8, "nw": 1.7})


@pytest.mark.parametrize("total, block", [(30e3, 20e3), (20e3, 30e3)])
def test_budget_takes_the_larger_figure(total, block):
    table = [{"model": "total", "sum_tt_pa": total}, {"model": "block", "sum_tt_pa": block}]
    assert standby.verdicts(table, {"tt": 30e3}) == {"tt": (30e3, True)}
    assert standby.verdicts(table, {"tt": 30e3 - 1}) == {"tt": (30e3, False)}


# readers

def test_garbled_line_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("supply = 1.8000000000e+00\nidd = 1.9e-10 pA\n")
    with pytest.raises(StandbyError, match="line 2"):
        standby.read_values(path)


def test_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("xdec.pa0 = nan\n")
    with pytest.raises(StandbyError, match="line 1"):
        standby.read_values(path)


def test_repeated_name_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("idd = 1e-10\nidd = 2e-10\n")
    with pytest.raises(StandbyError, match="twice"):
        standby.read_values(path)


def test_unwritten_file_fails(tmp_path):
    with pytest.raises(StandbyError, match="was not written"):
        standby.read_values(tmp_path / "rowdec16_nodes.txt")


def test_multi_finger_device_is_refused(tmp_path):
    netlist = tmp_path / "rowdec16.spice"
    netlist.write_text(".subckt rowdec16 A Y VDD VSS\n"
                       "XMN0 VSS A Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdec a y vdd vss rowdec16\n.end\n")
    with pytest.raises(StandbyError, match="nf=2"):
        standby.block_transistors(netlist, deck)


def test_undefined_subcircuit_is_refused(tmp_path):
    netlist = tmp_path / "rowdec16.spice"
    netlist.write_text(".subckt rowdec16 A Y VDD VSS\nx1 A Y VDD VSS inv_missing\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdec a y vdd vss rowdec16\n.end\n")
    with pytest.raises(StandbyError, match="inv_missing"):
        standby.block_transistors(netlist, deck)
