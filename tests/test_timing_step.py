"""The timing options of the decode decks against a fixed 10 ps step: decode_lumped at tt, extracted rowdec16."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decode as BENCH  # noqa: E402
from column import CHGTOL  # noqa: E402

OUT = "build/signoff/timing_step"
TOLERANCE = 5.0      # ps, on every printed time
REFERENCE_STEP = 10  # ps
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TRAN = re.compile(r"^tran 10p (\S+) 0 (\d+)p$", re.MULTILINE)
OPTION = re.compile(r"^\.option chgtol=(\S+)\n", re.MULTILINE)


class StepError(RuntimeError):
    pass


def times(text):
    """Every printed time (name t_*_ps) of a decode post log; any other line must be a figure or a fault."""
    found = {}
    for line in text.splitlines():
        if line.startswith("fault: "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise StepError(f"unparsed line in the post log: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StepError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise StepError(f"{match.group(1)} is not finite")
        if match.group(1).startswith("t_") and match.group(1).endswith("_ps"):
            found[match.group(1)] = value
    if not found:
        raise StepError("the post log prints no time")
    return found


def apart(committed, reference, tolerance=TOLERANCE):
    """Names whose times differ by more than tolerance ps, largest first; both runs must print the same times."""
    if set(committed) != set(reference):
        raise StepError(f"the runs print different times: {sorted(set(committed) ^ set(reference))}")
    gaps = {name: abs(committed[name] - reference[name]) for name in committed}
    return sorted((name for name in gaps if gaps[name] > tolerance), key=lambda name: -gaps[name])


def fixed_step(deck):
    """The deck with ngspice's default chgtol and a fixed 10 ps maximum step."""
    if len(TRAN.findall(deck)) != 1 or len(OPTION.findall(deck)) != 1:
        raise StepError("the deck must hold exactly one tran line and one chgtol option")
    deck = OPTION.sub("", deck)
    return TRAN.sub(lambda match: f"tran 10p {match.group(1)} 0 {REFERENCE_STEP}p", deck)


def post(folder):
    done = subprocess.run([sys.executable, "-m", "alsike.measure.decode"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"})
    if done.returncode != 0:
        raise StepError(f"post script failed: {done.stderr[-1000:]}")
    return done.stdout


def committed_run():
    command = ["signoff", "sim", "signoff/sram16x8.toml", "decode_lumped", "--corner", "tt", "-j", "1", "--out", OUT]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise StepError(f"{' '.join(command)} failed:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}")
    return ROOT / OUT / "spec" / "decode_lumped" / "tt"


def reference_run(folder, run):
    """The committed run's own deck, as signoff wrote it, at the fixed step."""
    folder.mkdir()
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(fixed_step((run / "run.sp").read_text()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise StepError(f"ngspice failed at the fixed step: {done.stdout[-1500:]}")
    return post(folder)


# the comparison

def test_times_just_past_the_tolerance_in_both_orders():
    reference = {"t_a_ps": 100.0, "t_b_ps": 200.0}
    assert apart({"t_a_ps": 104.9, "t_b_ps": 195.1}, reference) == []
    assert apart({"t_a_ps": 105.1, "t_b_ps": 200.0}, reference) == ["t_a_ps"]
    assert apart({"t_a_ps": 100.0, "t_b_ps": 194.9}, reference) == ["t_b_ps"]
    assert apart({"t_a_ps": 94.0, "t_b_ps": 206.5}, reference) == ["t_b_ps", "t_a_ps"]
    assert apart({"t_a_ps": 106.5, "t_b_ps": 194.0}, reference) == ["t_a_ps", "t_b_ps"]


def test_a_time_missing_from_one_run_fails():
    with pytest.raises(StepError, match="different times"):
        apart({"t_a_ps": 1.0}, {"t_a_ps": 1.0, "t_b_ps": 2.0})
    with pytest.raises(StepError, match="different times"):
        apart({"t_a_ps": 1.0, "t_b_ps": 2.0}, {"t_a_ps": 1.0})


@pytest.mark.parametrize("text, message", [
    ("decode_faults = 0\nt_a_ps = 1.0\nwarning\n", "unparsed"),
    ("t_a_ps = fast\n", "not a number"),
    ("t_a_ps = nan\n", "not finite"),
    ("decode_faults = 0\nwl_low_max_mv = 3\n", "no time"),
    ("", "no time"),
])
def test_a_garbled_post_log_fails(text, message):
    with pytest.raises(StepError, match=message):
        times(text)


def test_the_reference_deck_has_the_fixed_step_and_the_default_chgtol():
    deck = (ROOT / "benches" / "decode_lumped.sp").read_text()
    reference = fixed_step(deck)
    assert f".option chgtol={CHGTOL}" in deck and "chgtol" not in reference
    assert TRAN.findall(deck) == [(f"{BENCH.STOP:g}n", str(BENCH.MAX_STEP))]
    assert TRAN.findall(reference) == [(f"{BENCH.STOP:g}n", "10")]
    with pytest.raises(StepError, match="exactly one"):
        fixed_step(OPTION.sub("", deck))
    with pytest.raises(StepError, match="exactly one"):
        fixed_step(deck + deck)


# the decks

@pytest.mark.parametrize("name", ["decode.sp", "decode_lumped.sp", "column.sp"])
def test_every_timing_deck_sets_chgtol(name):
    assert re.findall(r"^\.option chgtol=(\S+)$", (ROOT / "benches" / name).read_text(), re.MULTILINE) == [CHGTOL]


def test_committed_options_against_a_fixed_10ps_step(tmp_path):
    """Every time the decode post script prints is within 5 ps of the same deck run at a fixed 10 ps step."""
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    run = committed_run()
    # the reference reruns the deck that signoff wrote, so the two runs go one after the other
    reference = times(reference_run(tmp_path / "reference", run))
    ours = times((run / "post.log").read_text())
    print("\n" + "\n".join(f"{name}: {ours[name]:.2f} ps, fixed step {reference[name]:.2f} ps" for name in sorted(ours)))
    assert apart(ours, reference) == [], "times more than 5 ps off the fixed 10 ps step"
