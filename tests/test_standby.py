"""Standby leakage of the periphery: device figures, the whole blocks, the budget, the table and the count's own rules."""

import csv
import importlib.util
import re
import shutil
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


standby = load("standby", "study/periphery/standby.py")
LOGIC = {
    "rowdec16": load("rowdec16_decoder", "cells/rowdec16/decoder.py"),
    "ctrl": load("ctrl_control", "cells/ctrl/control.py"),
    "precharge": load("precharge_logic", "cells/precharge/precharge.py"),
    "writedrv": load("writedrv_logic", "cells/writedrv/writedrv.py"),
    "sense": load("sense_logic", "cells/sense/sense.py"),
    "replica": load("replica_logic", "cells/replica/replica.py"),
    "trimdelay": load("trimdelay_logic", "cells/trimdelay/trimdelay.py"),
}
DEVICE_COUNTS = {"rowdec16": 600, "ctrl": 474, "precharge": 18, "writedrv": 52, "sense": 272, "replica": 8,
                 "trimdelay": 98}

MARGIN, VDD, StandbyError, Transistor = standby.MARGIN, standby.VDD, standby.StandbyError, standby.Transistor
BLOCKS, CORNERS, RATIO, FLOOR = standby.BLOCKS, standby.CORNERS, standby.RATIO, standby.FLOOR

# reruns agree to the table's four digits on one machine
RERUN_TOLERANCE = 1e-3

# Each junction adds gmin times its voltage at every corner, and the tt figures
# are the smaller ones, so the rerun at a tenth of the gmin is made at tt only.
LOWER_GMIN = {"rowdec16": ("a0",), "ctrl": ("d00",)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The study's runs at the decks' gmin, and a few at a tenth of it."""
    root = tmp_path_factory.mktemp("standby")
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(standby.run_all, root / "nominal")
        lower = pool.submit(standby.run_all, root / "lower", LOWER_GMIN, ("tt",), 0.1)
        return {"nominal": nominal.result(), "lower": lower.result(), "root": root}


@pytest.fixture(scope="module")
def nets():
    return {name: standby.port_nets(block) for name, block in BLOCKS.items()}


@pytest.fixture(scope="module")
def transistors():
    return {name: standby.block_transistors(block) for name, block in BLOCKS.items()}


@pytest.fixture(scope="module")
def devices(transistors):
    return {name: sum(device.count for device in found) for name, found in transistors.items()}


@pytest.fixture(scope="module")
def fresh(runs, transistors, devices):
    leakage, blocks = runs["nominal"]
    table = standby.rows(transistors, leakage, blocks)
    return table + standby.summary(table, devices)


@pytest.fixture(scope="module")
def table():
    lines = standby.TABLE.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def voltages_of(runs, name, label, corner="tt"):
    _, blocks = runs["nominal"]
    return dict(blocks[name, label, corner].voltages)


def levels(name, label, nets):
    return BLOCKS[name].levels(BLOCKS[name].states[label], nets[name])


# device figures

def test_every_off_device_leaks_more_at_ff_85(runs):
    leakage, _ = runs["nominal"]
    for kind in standby.DEVICES.values():
        assert 0 < leakage["tt"][kind]["off"] < leakage["ff85"][kind]["off"], kind


def test_hvt_pfet_leaks_less_than_the_regular_one(runs):
    leakage, _ = runs["nominal"]
    for corner in CORNERS:
        assert leakage[corner]["pfet_01v8_hvt", 0.42, 0.15]["off"] < leakage[corner]["pfet_01v8", 0.42, 0.15]["off"]


def test_figures_hold_with_ten_times_lower_gmin(runs):
    # A figure that moves when gmin falls is gmin's.
    leakage, blocks = runs["nominal"]
    lower_leakage, lower_blocks = runs["lower"]
    for kind, figures in leakage["tt"].items():
        for bias, value in figures.items():
            assert lower_leakage["tt"][kind][bias] == pytest.approx(value, rel=0.01), (kind, bias)
    for name, labels in LOWER_GMIN.items():
        for label in labels:
            key = (name, label, "tt")
            assert lower_blocks[key].idd == pytest.approx(blocks[key].idd, rel=0.01), key


def test_every_deck_sets_gmin_far_below_its_currents():
    for deck in (standby.DEVICE_DECK, *(block.deck for block in BLOCKS.values())):
        assert standby.deck_gmin(deck) <= 1e-18, deck.name


# the whole blocks

def test_sum_of_off_devices_matches_each_block(fresh):
    for row in fresh:
        if row["block"] in BLOCKS and row["model"] == "total":
            own = next(other for other in fresh if other["model"] == "block"
                       and (other["block"], other["state"]) == (row["block"], row["state"]))
            for corner in CORNERS:
                summed, measured = row[f"sum_{corner}_pa"], own[f"sum_{corner}_pa"]
                assert standby.agrees(summed, measured), (row["block"], row["state"], corner, summed, measured)


def test_precharge_pull_ups_are_all_on(fresh):
    # The bitline leakage of the array and of writedrv flows through them and is counted there.
    total = next(row for row in fresh if row["block"] == "precharge" and row["model"] == "total")
    own = next(row for row in fresh if row["block"] == "precharge" and row["model"] == "block")
    assert total["on"] == total["devices"] == 18
    for corner in CORNERS:
        assert total[f"sum_{corner}_pa"] == 0
        assert 0 < own[f"sum_{corner}_pa"] <= FLOOR


def test_every_block_and_the_periphery_have_a_verdict(fresh, devices):
    found = standby.verdicts(fresh, devices)
    assert set(found) == {(name, corner) for name in [*BLOCKS, "periphery"] for corner in CORNERS}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", [*BLOCKS, "periphery"])
def test_block_is_within_its_share_and_the_periphery_within_the_budget(fresh, devices, name, corner):
    largest, limit, met = standby.verdicts(fresh, devices)[name, corner]
    if pending_miss(f"share_{name}_{corner}"):
        assert not met, f"{name} is within its share at {corner}: drop miss:standby:share_{name}_{corner}"
        return
    assert met, (name, corner, largest, limit)


def test_budget_counts_every_block(fresh):
    # Every block is built, so the shares are taken over the built devices alone.
    assert standby.UNBUILT == {}
    assert not [row for row in fresh if row["block"] == "unbuilt"]
    summary = {row["model"]: row for row in fresh if row["block"] == "periphery"}
    assert set(summary) == {"total", "budget"}
    assert summary["budget"]["devices"] == summary["total"]["devices"] == sum(DEVICE_COUNTS.values())


def test_read_blocks_leak_through_their_regular_pfets(fresh):
    # Every sense and replica pfet, and the input pfet of each starved stage whose input is high.
    regular = {"sense": 32, "replica": 4, "trimdelay": 7}
    for name, off in regular.items():
        for label in BLOCKS[name].states:
            rows = [row for row in fresh if (row["block"], row["state"]) == (name, label)]
            pfets = next(row for row in rows
                         if (row["model"], row.get("w_um"), row.get("l_um")) == ("pfet_01v8", 0.63, 0.15))
            total = next(row for row in rows if row["model"] == "total")
            assert pfets["off"] == off, (name, label)
            for corner in CORNERS:
                assert pfets[f"sum_{corner}_pa"] > 0.95 * total[f"sum_{corner}_pa"], (name, label, corner)


# standby states

@pytest.mark.parametrize("name, label, other", [
    ("rowdec16", "a0", "a9"), ("rowdec16", "a9", "a0"),
    ("ctrl", "d00", "d55"), ("ctrl", "d55", "d00"),
    ("writedrv", "d00", "d55"), ("writedrv", "d55", "d00"),
    ("sense", "dout00", "doutff"), ("sense", "doutff", "dout00"),
    ("trimdelay", "t0", "t7"), ("trimdelay", "t7", "t0"),
])
def test_standby_check_refuses_another_state(runs, nets, name, label, other):
    voltages = voltages_of(runs, name, label)
    standby.check_standby(voltages, levels(name, label, nets), f"{name} {label}")
    with pytest.raises(StandbyError, match=f"{name} {other}"):
        standby.check_standby(voltages, levels(name, other, nets), f"{name} {other}")


@pytest.mark.parametrize("name, label, net, level", [
    ("rowdec16", "a0", "wl3", "low"), ("rowdec16", "a0", "w3", "low"), ("rowdec16", "a0", "wb3", "high"),
    ("ctrl", "d00", "pchb", "low"), ("ctrl", "d00", "xctrl.tb", "low"), ("ctrl", "d55", "xctrl.tb", "high"),
    ("ctrl", "d55", "xctrl.weq", "high"), ("ctrl", "d55", "aclk", "low"),
    ("precharge", "standby", "rbl", "high"),
    ("writedrv", "d00", "xwd.wdeb", "high"), ("writedrv", "d55", "xwd.wd1", "low"),
    ("sense", "dout00", "sae", "low"), ("sense", "dout00", "xsense.so3", "low"),
    ("sense", "dout00", "xsense.xc3reg.m", "low"), ("sense", "dout00", "xsense.dq3", "high"),
    ("sense", "doutff", "dout3", "high"), ("sense", "doutff", "bl", "high"),
    ("replica", "standby", "rbl", "high"), ("replica", "standby", "re", "low"),
    ("trimdelay", "t0", "re", "low"), ("trimdelay", "t0", "xtrim.trimb2", "high"),
    ("trimdelay", "t7", "trim2", "high"), ("trimdelay", "t7", "xtrim.s12", "high"),
    ("trimdelay", "t7", "xtrim.s13", "low"), ("trimdelay", "t7", "xtrim.saen", "high"),
    ("trimdelay", "t0", "sae", "low"),
])
def test_standby_check_at_its_logic_level(runs, nets, name, label, net, level):
    voltages = voltages_of(runs, name, label)
    high = levels(name, label, nets)
    limit = (1 - standby.LEVEL) * VDD if level == "low" else standby.LEVEL * VDD
    inside = -1e-3 if level == "low" else 1e-3
    voltages[net] = limit + inside
    standby.check_standby(voltages, high, "run")
    voltages[net] = limit - inside
    with pytest.raises(StandbyError, match=net):
        standby.check_standby(voltages, high, "run")


def test_missing_node_line_fails(runs, nets, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["root"] / "nominal" / "ctrl_d55_tt", folder)
    nodes = folder / "ctrl_nodes.txt"
    kept = [line for line in nodes.read_text().splitlines() if not line.startswith("xctrl.tb ")]
    nodes.write_text("\n".join(kept) + "\n")
    with pytest.raises(StandbyError, match="no node xctrl.tb"):
        standby.block_standby(folder, BLOCKS["ctrl"], "d55", nets["ctrl"])


def test_missing_supply_line_fails(runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["root"] / "nominal" / "rowdec16_a0_tt", folder)
    figures = folder / "rowdec16_standby.txt"
    figures.write_text("".join(line + "\n" for line in figures.read_text().splitlines()
                               if not line.startswith("idd ")))
    with pytest.raises(StandbyError, match="no idd"):
        standby.block_standby(folder, BLOCKS["rowdec16"], "a0", {})


def test_run_of_another_state_fails(runs, nets):
    folder = runs["root"] / "nominal" / "writedrv_d55_tt"
    with pytest.raises(StandbyError, match="din 85, expected 0"):
        standby.block_standby(folder, BLOCKS["writedrv"], "d00", nets["writedrv"])


def test_run_of_another_trim_code_fails(runs, nets):
    folder = runs["root"] / "nominal" / "trimdelay_t7_ff85"
    with pytest.raises(StandbyError, match="trim 7, expected 0"):
        standby.block_standby(folder, BLOCKS["trimdelay"], "t0", nets["trimdelay"])


def test_missing_device_figure_fails(runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["root"] / "nominal" / "devices_ff85", folder)
    figures = folder / "device_leakage.txt"
    figures.write_text("".join(line + "\n" for line in figures.read_text().splitlines()
                               if not line.startswith("pfet_w630 ")))
    with pytest.raises(StandbyError, match="no pfet_w630"):
        standby.device_leakage(folder)


def test_missing_run_fails(runs, transistors):
    leakage, blocks = runs["nominal"]
    partial = {key: run for key, run in blocks.items() if key != ("ctrl", "d55", "ff85")}
    with pytest.raises(StandbyError, match="ctrl d55: no run at ff85"):
        standby.rows(transistors, leakage, partial)


# the committed table

def test_table_names_its_generator(table):
    first, _ = table
    assert first.startswith("# generated by study/periphery/standby.py on commit ")
    assert "uncommitted" not in first


def test_table_matches_a_fresh_count(fresh, table):
    _, committed = table
    assert len(committed) == len(fresh)
    for old, new in zip(committed, fresh):
        assert (old["block"], old["state"], old["model"]) == (new["block"], new["state"], new["model"])
        for name in ("devices", *standby.STATES):
            if name in new:
                assert int(old[name]) == new[name], (old["block"], old["state"], old["model"], old["w_um"], name)
        for name, value in new.items():
            if name.endswith("_pa"):
                assert float(old[name]) == pytest.approx(value, rel=RERUN_TOLERANCE), \
                    (old["block"], old["state"], old["model"], name)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", [*BLOCKS, "periphery"])
def test_committed_table_meets_the_budget(table, devices, name, corner):
    _, committed = table
    largest, limit, met = standby.verdicts(committed, devices)[name, corner]
    if pending_miss(f"share_{name}_{corner}"):
        assert not met, f"{name} is within its share at {corner}: drop miss:standby:share_{name}_{corner}"
        return
    assert met, (name, corner, largest, limit)


def pending_miss(case):
    """Whether signoff/pending lists a case of these tests as failing (miss:standby:CASE)."""
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return f"miss:standby:{case}" in rows


@pytest.mark.parametrize("name", list(BLOCKS))
def test_netlist_holds_the_gate_library_devices(transistors, name):
    # The layout's own gate list, instance by instance, against the parsed schematic netlist.
    expected = Counter()
    for _, gate, _ in LOGIC[name].gate_instances():
        for _, device in gate.devices():
            expected[device.device.model, device.device.w, device.device.l] += 1
    found = Counter()
    for device in transistors[name]:
        found[device.kind] += device.count
    assert found == expected
    assert sum(found.values()) == DEVICE_COUNTS[name]


# sum against the block

def test_sum_at_the_ratio_agrees():
    assert standby.agrees(110.0, 100.0)
    assert standby.agrees(100.0 / RATIO, 100.0)


def test_sum_just_past_the_ratio_disagrees():
    assert not standby.agrees(110.0 * 1.0001, 100.0)
    assert not standby.agrees(100.0 / RATIO / 1.0001, 100.0)


def test_currents_under_the_floor_agree():
    assert standby.agrees(0.0, FLOOR)
    assert standby.agrees(FLOOR, 0.0)
    assert not standby.agrees(0.0, FLOOR * 1.0001)
    assert not standby.agrees(FLOOR * 1.0001, 0.0)


@pytest.mark.parametrize("summed, measured", [(float("nan"), 1.0), (1.0, float("inf")), (-1.0, 1.0), (None, 1.0)])
def test_garbled_current_fails(summed, measured):
    with pytest.raises(StandbyError, match="not a current"):
        standby.agrees(summed, measured)


# worst state and budget

def summary_rows(figures):
    """Rows of total and block figures at tt, from (block, state, model): pA."""
    return [{"block": name, "state": label, "model": model, "sum_tt_pa": value}
            for (name, label, model), value in figures.items()]


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_worst_state_is_the_larger(first, second):
    table = summary_rows({("ctrl", "d00", "total"): first, ("ctrl", "d55", "total"): second})
    expected = (first, "d00") if first > second else (second, "d55")
    assert standby.worst(table, "ctrl", ("tt",)) == {"tt": expected}


@pytest.mark.parametrize("total, block", [(30e3, 20e3), (20e3, 30e3)])
def test_worst_takes_the_larger_of_sum_and_block(total, block):
    table = summary_rows({("ctrl", "d00", "total"): total, ("ctrl", "d00", "block"): block})
    assert standby.worst(table, "ctrl", ("tt",)) == {"tt": (30e3, "d00")}


def test_block_at_its_share_is_within():
    table = summary_rows({("ctrl", "d00", "total"): 100.0, ("writedrv", "d00", "total"): 300.0})
    found = standby.verdicts(table, {"ctrl": 1, "writedrv": 3}, {"tt": 800.0}, {"sense": 4})
    assert found["ctrl", "tt"] == (100.0, 100.0, True)
    assert found["writedrv", "tt"] == (300.0, 300.0, True)
    assert found["periphery", "tt"] == (400.0, 800.0, True)


def test_block_just_past_its_share_is_not():
    table = summary_rows({("ctrl", "d00", "total"): 100.01, ("writedrv", "d00", "total"): 300.0})
    found = standby.verdicts(table, {"ctrl": 1, "writedrv": 3}, {"tt": 800.0}, {"sense": 4})
    assert found["ctrl", "tt"][2] is False
    assert found["writedrv", "tt"][2] is True


def test_unbuilt_blocks_take_their_share_of_the_budget():
    table = summary_rows({("ctrl", "d00", "total"): 50.0, ("writedrv", "d00", "total"): 300.0})
    found = standby.summary(table, {"ctrl": 1, "writedrv": 3}, {"tt": 800.0}, {"sense": 4})
    summary = {(row["block"], row["model"]): row for row in found}
    assert summary["ctrl", "share"]["sum_tt_pa"] == 100.0
    assert summary["periphery", "total"]["devices"] == 4
    assert summary["periphery", "budget"]["devices"] == 8
    assert summary["unbuilt", "share"]["devices"] == summary["unbuilt", "left"]["devices"] == 4
    assert summary["unbuilt", "share"]["sum_tt_pa"] == 400.0
    assert summary["unbuilt", "left"]["sum_tt_pa"] == 450.0


def test_no_unbuilt_rows_once_every_block_is_built():
    table = summary_rows({("ctrl", "d00", "total"): 50.0, ("writedrv", "d00", "total"): 300.0})
    found = standby.summary(table, {"ctrl": 1, "writedrv": 3}, {"tt": 800.0}, {})
    assert [(row["block"], row["model"]) for row in found][-2:] == [("periphery", "total"), ("periphery", "budget")]
    assert not [row for row in found if row["block"] == "unbuilt"]
    assert found[-1]["devices"] == 4


def test_periphery_just_past_the_budget_is_not_within():
    # With no unbuilt blocks the shares add up to the budget.
    table = summary_rows({("ctrl", "d00", "total"): 400.0, ("writedrv", "d00", "total"): 400.0})
    assert standby.verdicts(table, {"ctrl": 1, "writedrv": 1}, {"tt": 800.0}, {})["periphery", "tt"][2] is True
    table[1]["sum_tt_pa"] = 400.01
    assert standby.verdicts(table, {"ctrl": 1, "writedrv": 1}, {"tt": 800.0}, {})["periphery", "tt"][2] is False


def test_block_without_figures_fails():
    table = summary_rows({("ctrl", "d00", "total"): 100.0})
    with pytest.raises(StandbyError, match="writedrv: no total or block figure"):
        standby.verdicts(table, {"ctrl": 1, "writedrv": 1}, {"tt": 800.0}, {})


@pytest.mark.parametrize("value", ["", "12 pA", "nan", None])
def test_garbled_figure_fails(value):
    table = summary_rows({("ctrl", "d00", "total"): 100.0, ("ctrl", "d55", "total"): value})
    with pytest.raises(StandbyError, match="ctrl d55 total: sum_tt_pa"):
        standby.worst(table, "ctrl", ("tt",))


# device states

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


# deck text

def temperatures(text):
    return re.findall(r"^\.temp (\S+)$", text, flags=re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("name", [*BLOCKS, "devices"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_runner_sets_the_corner_temperature(name, corner):
    if name == "devices":
        text = standby.deck_text(standby.DEVICE_DECK, corner, "kit.lib.spice")
    else:
        block = BLOCKS[name]
        label = next(iter(block.states))
        text = standby.deck_text(block.deck, corner, "kit.lib.spice", block.states[label], 1e-18, block.netlist)
    _, temperature = CORNERS[corner]
    assert temperatures(text) == [f"{temperature:g}"]
    lines = text.splitlines()
    assert lines[lines.index(f".temp {temperature:g}") - 1].startswith(".lib kit.lib.spice ")


def test_every_run_holds_one_temperature(runs):
    folders = sorted((runs["root"] / "nominal").iterdir())
    assert len(folders) == len(CORNERS) * (1 + sum(len(block.states) for block in BLOCKS.values()))
    for folder in folders:
        corner = folder.name.rsplit("_", 1)[1]
        _, temperature = CORNERS[corner]
        assert temperatures((folder / "run.sp").read_text()) == [f"{temperature:g}"], folder.name


@pytest.mark.parametrize("line", [".temp 27", ".TEMP 85"])
def test_block_deck_with_its_own_temperature_fails(tmp_path, line):
    text = BLOCKS["ctrl"].deck.read_text().splitlines()
    text.insert(2, line)
    deck = tmp_path / "ctrl_standby.sp"
    deck.write_text("\n".join(text) + "\n")
    with pytest.raises(StandbyError, match="own .temp"):
        standby.deck_text(deck, "tt", "kit.lib.spice", BLOCKS["ctrl"].states["d00"])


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
        standby.block_transistors(BLOCKS["rowdec16"], netlist, deck)


def test_undefined_subcircuit_is_refused(tmp_path):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt ctrl A Y VDD VSS\nx1 A Y VDD VSS inv_missing\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxctrl a y vdd vss ctrl\n.end\n")
    with pytest.raises(StandbyError, match="inv_missing"):
        standby.block_transistors(BLOCKS["ctrl"], netlist, deck)


def test_bench_with_another_block_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxwd a y vdd vss precharge\n.end\n")
    with pytest.raises(StandbyError, match="xwd is a precharge, not writedrv"):
        standby.port_nets(BLOCKS["writedrv"], deck=deck)
