"""The electrode drive on its schematic: the planted grant on sense alone, the dead time measured twice, and the
benches' numerics at a quarter of their steps."""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ingressdrive import bench, edges, post, raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/edrive4"
SIZES = ROOT / "designs/edrive4/sizes.json"
PATCH = ROOT / "tests/faults/grant_on_sense_alone.patch"
TYPICAL = ("tt", 27, {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"})
# where the planted bug shows in the committed sweep: the fast corner, cold, both supplies high
FAST = ("ff", -40, {"vdd": 1.98, "vddh": 3.6, "cload": "1.2p"})


def schematic(folder, source=ROOT / "src"):
    """The block's schematic written by the library in source (a copy may carry a patch) into folder."""
    done = subprocess.run([sys.executable, "-m", "ingressdrive", "netlist", "edrive4", "--sizes", str(SIZES),
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(source)})
    assert done.returncode == 0, done.stderr
    return folder / "edrive4/edrive4.spice"


def figures(deck, cells, point, folder):
    """The deck's own figures and its post script's, at point (process, temp, params)."""
    process, temp, params = point
    found = bench.run(deck, [cells], process, temp, params, folder, may_fail=("old_fall", "new_rise"))
    name = deck.stem if deck.stem in ("seq", "sweep") else deck.stem.split("_")[0]
    marks = BENCHES / f"{name}_marks.json"
    measure = post.seq if name == "seq" else post.sweep
    found.update(measure(folder, marks, params["vdd"], params["vddh"]))
    return found


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return schematic(tmp_path_factory.mktemp("block"))


# the planted case

def test_a_grant_on_sense_alone_overlaps_in_the_sweep_and_the_block_does_not(block, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    planted = schematic(tmp_path / "planted", copy / "src")
    assert planted.read_text() != block.read_text()
    with ThreadPoolExecutor(2) as pool:
        bad, good = pool.map(lambda pair: figures(BENCHES / "sweep.sp", pair[0], FAST, tmp_path / pair[1]),
                             [(planted, "bad"), (block, "good")])
    assert bad["overlaps"] >= 1
    assert good["overlaps"] == 0


# dead time measured twice

def test_the_post_scripts_first_dead_time_agrees_with_ngspice_meas(block, tmp_path):
    found = figures(BENCHES / "seq.sp", block, TYPICAL, tmp_path / "seq")
    marks = json.loads((BENCHES / "seq_marks.json").read_text())
    first, slot = marks["handovers"][0], marks["slots"][1]
    assert (first["from"], first["to"], first["at_ns"]) == (0, 1, 1000.0)  # the deck measures this hand-over
    waves = raw.vectors(tmp_path / "seq/seq.raw", ["v(e0)", "v(e1)"])
    times = [time * 1e9 for time in waves["time"]]
    parsed = edges.dead_time(times, waves["v(e0)"], waves["v(e1)"], 0.33, first["at_ns"], slot["end_ns"])
    assert 2 < found["first_dead_ns"] < 50
    assert parsed == pytest.approx(found["first_dead_ns"], abs=1e-3)
    assert found["dead_ns"] <= parsed


# numerics at a quarter of the step

def quartered(deck, folder):
    """A copy of deck whose transient step, maximum step and relative tolerance are a quarter of the bench's."""
    text = bench.read_bench(deck)
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert match, f"{deck} has no tran line of the form 'tran STEP STOP 0 MAXSTEP'"
    step, stop, maximum = match.groups()
    quarter = f"tran {_quarter(step)} {stop} 0 {_quarter(maximum)}"
    tolerance = re.search(r"^option klu reltol=(\S+)$", text, re.M)
    assert tolerance, f"{deck} has no line 'option klu reltol=VALUE'"
    text = text.replace(match[0], quarter).replace(tolerance[0], f"option klu reltol={float(tolerance[1]) / 4:g}")
    path = folder / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _quarter(word):
    number, suffix = re.fullmatch(r"([0-9.]+)([a-z]*)", word).groups()
    return f"{float(number) / 4:g}{suffix}"


@pytest.mark.parametrize("name", ["seq", "sweep"])
def test_a_quarter_of_the_step_agrees_within_1_percent(name, block, tmp_path):
    deck = BENCHES / f"{name}.sp"
    fine = quartered(deck, tmp_path / "deck")
    with ThreadPoolExecutor(2) as pool:
        coarse, close = pool.map(lambda pair: figures(pair[0], block, TYPICAL, tmp_path / pair[1]),
                                 [(deck, "coarse"), (fine, "fine")])
    for key in coarse:
        if key.startswith(("overlaps", "missed")):
            assert coarse[key] == close[key], key
        elif key.endswith("_ns"):
            assert coarse[key] == pytest.approx(close[key], rel=0.01), key
