"""Decks that sign-off or the standby runner runs leave the temperature to their runner."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram16x8.toml"
STANDBY = [ROOT / "benches" / f"{name}.sp" for name in ("rowdec16_standby", "ctrl_standby", "precharge_standby",
                                                        "writedrv_standby", "device_leakage")]
TEMP = re.compile(r"^\s*\.temp\b", flags=re.MULTILINE | re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def bench_decks(config, root=ROOT):
    """Every deck of a [[bench]] entry in config and the files it includes, paths from root."""
    config = Path(config)
    if not config.is_file():
        raise DeckError(f"{config}: not found")
    with config.open("rb") as source:
        entries = tomllib.load(source)

    decks = []
    for included in entries.get("include", []):
        decks += bench_decks(root / included, root)
    for bench in entries.get("bench", []):
        if "deck" in bench:
            decks.append(root / bench["deck"])
        elif "command" not in bench:
            raise DeckError(f"{config.name}: bench {bench.get('name')!r} has neither deck nor command")
    return decks


def own_temperatures(deck):
    """Numbers of the lines of deck that set a temperature."""
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck}: not found")
    return [number for number, line in enumerate(deck.read_text().splitlines(), 1) if TEMP.match(line)]


# the committed decks

def test_config_names_the_design_aid_decks():
    names = {deck.name for deck in bench_decks(CONFIG)}
    assert {"read_snm.sp", "decode.sp", "decode_lumped.sp", "row_load.sp", "writepath.sp"} <= names


def test_no_deck_sets_its_own_temperature():
    decks = [*bench_decks(CONFIG), *STANDBY]
    found = {deck.name: own_temperatures(deck) for deck in decks}
    assert {name: lines for name, lines in found.items() if lines} == {}


# the check itself

def config_with(tmp_path, deck_line):
    config = tmp_path / "config.toml"
    config.write_text(f'[[bench]]\nname = "one"\n{deck_line}\n')
    return config


@pytest.mark.parametrize("line", [".temp 27", ".TEMP 85", "  .temp -40"])
def test_deck_with_a_temperature_is_caught(tmp_path, line):
    deck = tmp_path / "one.sp"
    deck.write_text(f"one\nVdd vdd 0 {{vdd}}\n{line}\n.end\n")
    assert own_temperatures(deck) == [3]


def test_comment_and_option_names_are_not_a_temperature(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("one\n* .temp is set by the runner\n.tempest_option\n.end\n")
    assert own_temperatures(deck) == []


def test_missing_deck_fails(tmp_path):
    config = config_with(tmp_path, 'deck = "benches/absent.sp"')
    decks = bench_decks(config, tmp_path)
    with pytest.raises(DeckError, match="absent.sp: not found"):
        own_temperatures(decks[0])


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = ["absent.toml"]\n')
    with pytest.raises(DeckError, match="absent.toml: not found"):
        bench_decks(config, tmp_path)


def test_bench_without_deck_or_command_fails(tmp_path):
    config = config_with(tmp_path, 'post = "python3 -m alsike.measure.decode"')
    with pytest.raises(DeckError, match="neither deck nor command"):
        bench_decks(config, tmp_path)


def test_garbled_config_fails(tmp_path):
    config = config_with(tmp_path, 'deck = "benches/one.sp')
    with pytest.raises(tomllib.TOMLDecodeError):
        bench_decks(config, tmp_path)


def test_included_bench_is_read(tmp_path):
    (tmp_path / "inner.toml").write_text('[[bench]]\nname = "inner"\ndeck = "inner.sp"\n')
    config = tmp_path / "config.toml"
    config.write_text('include = ["inner.toml"]\n\n[[bench]]\nname = "outer"\ndeck = "outer.sp"\n')
    assert bench_decks(config, tmp_path) == [tmp_path / "inner.sp", tmp_path / "outer.sp"]
