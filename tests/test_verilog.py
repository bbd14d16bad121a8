"""The Verilog model of ls18to33_c1p2 against ngspice runs of the extracted cell, and its generator."""

import bisect
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ingressdrive import bench, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/verilog"
FAULTS = ROOT / "tests/faults"
MODEL = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.v"
CELL = "ls18to33_c1p2"
POINT = {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"}

# ngspice runs at tt, with the temperature and the count of IN edges of each deck. The 10 ms ramp is run
# in ngspice too (under a second), since at 85 C it shows the detector unarmed, the listed miss that the
# model's x there rests on.
RUNS = {"hfirst": (27, 8), "lfirst": (27, 2), "slow_ramp": (85, 0)}

# OUT after each supply event, with the run, the time in us, the event, and whether the cell was shown
# to hold OUT there. Where it was, the model must give ngspice's state, and elsewhere it must give x.
CHECKS = [
    ("hfirst", 5, "VDDH ramping, VDDL absent", False),
    ("hfirst", 105, "VDDH up, VDDL absent for 95 us", True),
    ("hfirst", 125, "VDDL up after VDDH, IN low", True),
    ("hfirst", 139, "IN high", True),
    ("hfirst", 245, "VDDL absent for 95 us, IN high before it", True),
    ("hfirst", 270, "VDDL back, IN high", True),
    ("hfirst", 284, "IN low", True),
    ("lfirst", 18, "VDDL up, VDDH absent", False),
    ("lfirst", 40, "VDDH up after VDDL, IN low", True),
    ("slow_ramp", 10090, "VDDH up after a 10 ms ramp at 85 C, VDDL absent", False),
    ("slow_ramp", 10125, "VDDL up after it, IN low", True),
]

# At tt, 27 C the two delays differ by about 80 ps, close to the edge tolerance, so a model with the
# two swapped passes on its rising edges. The order of the two is therefore checked as well.
ORDER_PS = 20


def edge_agrees(cell_ps, model_ps):
    return abs(model_ps - cell_ps) <= 0.05 * cell_ps + 10


def order_agrees(cell, model):
    """cell and model are (mean rise delay, mean fall delay) in ps."""
    gap = cell[0] - cell[1]
    return abs(gap) <= ORDER_PS or (model[0] - model[1]) * gap > 0


def cell_state(out, vddh):
    if vddh < 0.9 * POINT["vddh"]:
        return None
    if out < 0.1 * vddh:
        return "0"
    if out > 0.9 * vddh:
        return "1"
    return None


# ---- ngspice ---------------------------------------------------------------------------------------------

def columns(path):
    """wrdata's columns with wr_singlescale and wr_vecnames: {name: [values]}."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def sample(wave, name, seconds):
    time = wave["time"]
    k = bisect.bisect_left(time, seconds)
    if not 0 < k < len(time):
        pytest.fail(f"{seconds} s is outside the run (0 to {time[-1]} s)")
    share = (seconds - time[k - 1]) / (time[k] - time[k - 1])
    return wave[name][k - 1] + share * (wave[name][k] - wave[name][k - 1])


def crossings(time, signal, supply):
    """[(seconds, rising)] where signal crosses half of supply while supply is within 10 % of its highest."""
    full = 0.9 * max(supply)
    found = []
    for k in range(1, len(time)):
        before, after = signal[k - 1] - supply[k - 1] / 2, signal[k] - supply[k] / 2
        if (before < 0) != (after < 0) and min(supply[k - 1], supply[k]) > full:
            found.append((time[k - 1] + before / (before - after) * (time[k] - time[k - 1]), after > 0))
    return found


def extract(folder):
    command = ["signoff", "extract", "signoff/ls18to33.toml", CELL, "-j", "1", "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted")]
    call(command, cwd=ROOT)
    netlist = folder / "extracted" / f"{CELL}.spice"
    if not netlist.exists():
        pytest.fail(f"signoff extract wrote no {netlist}")
    return netlist


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    """{run: waveform} of each deck of RUNS on the cell as signoff extracts it."""
    folder = tmp_path_factory.mktemp("verilog")
    netlist = extract(folder)
    with ThreadPoolExecutor(len(RUNS)) as pool:
        runs = [pool.submit(bench.run, CASES / f"{name}.sp", [netlist], "tt", temp, POINT, folder / name)
                for name, (temp, _edges) in RUNS.items()]
        for done in runs:
            done.result()
    return {name: columns(folder / name / f"{name}.txt") for name in RUNS}


# ---- Icarus ----------------------------------------------------------------------------------------------

_EVENT = re.compile(r"^(\w+) (IN|OUT) (\d+\.\d+) ([01xz])$")


def call(command, cwd=None):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}: {(done.stdout + done.stderr).strip()[-1500:]}")
    return done.stdout


def simulate(model, testbench, folder, defines=("USE_POWER_PINS",)):
    """({instance: {"IN": [(ps, value)], "OUT": [...]}}, vvp's output) of a testbench on the model."""
    compiled = folder / f"{testbench.stem}.vvp"
    call(["iverilog", "-g2005", "-o", str(compiled), *(f"-D{name}" for name in defines), str(testbench), str(model)])
    output = call(["vvp", "-n", str(compiled)])
    events = {}
    for line in output.splitlines():
        match = _EVENT.match(line.strip())
        if match:
            events.setdefault(match[1], {"IN": [], "OUT": []})[match[2]].append((float(match[3]), match[4]))
    return events, output


def model_state(changes, ps):
    value = "x"
    for time, level in changes:
        if time > ps:
            break
        value = level
    return value


# ---- comparison ------------------------------------------------------------------------------------------

def edges(wave, events):
    """[(edge, cell delay, model delay)] in ps after each IN edge of an ngspice run; None where OUT does not follow."""
    time = wave["time"]
    cell_in = crossings(time, wave["v(in)"], wave["v(vddl)"])
    cell_out = crossings(time, wave["v(out)"], wave["v(vddh)"])
    model_in, model_out = events.get("IN", []), events.get("OUT", [])
    found = []
    for k, (start, rising) in enumerate(cell_in):
        value = "1" if rising else "0"
        end = cell_in[k + 1][0] if k + 1 < len(cell_in) else math.inf
        cell = next((t for t, up in cell_out if start < t < end and up == rising), None)
        ps = start * 1e12

        # The model's IN edge is where the deck's 0.1 ns ramp starts, ahead of the buffer's output.
        edge = next((t for t, level in model_in if ps - 1000 <= t <= ps and level == value), None)
        model = None
        if edge is not None:
            stop = next((t for t, _level in model_in if t > edge), math.inf)
            model = next((t - edge for t, level in model_out if edge < t < stop and level == value), None)
        found.append((f"{'rise' if rising else 'fall'} at {ps / 1e6:.3f} us",
                      None if cell is None else (cell - start) * 1e12, model))
    return found


def disagreements(spice, events):
    """What the model does otherwise than the cell, one line each."""
    found = []
    delays = {True: [], False: []}

    # Edges
    for name, (_temp, count) in RUNS.items():
        paired = edges(spice[name], events.get(name, {}))
        if len(paired) != count:
            found.append(f"{name}: {len(paired)} IN edges in ngspice, {count} in the deck")
        for edge, cell, model in paired:
            if cell is None or model is None:
                found.append(f"{name} {edge}: OUT does not follow IN in the {'cell' if cell is None else 'model'}")
                continue
            if not edge_agrees(cell, model):
                found.append(f"{name} {edge}: cell {cell:.1f} ps, model {model:.1f} ps, "
                             f"{model - cell:+.1f} ps against {0.05 * cell + 10:.1f} ps allowed")
            delays[edge.startswith("rise")].append((cell, model))

    # Delay order
    if delays[True] and delays[False]:
        mean = {rising: [sum(pair[side] for pair in pairs) / len(pairs) for side in (0, 1)]
                for rising, pairs in delays.items()}
        cell, model = (mean[True][0], mean[False][0]), (mean[True][1], mean[False][1])
        if not order_agrees(cell, model):
            found.append(f"delay order: cell rise {cell[0]:.1f} ps, fall {cell[1]:.1f} ps; "
                         f"model rise {model[0]:.1f} ps, fall {model[1]:.1f} ps")

    # OUT after supply events
    for name, us, event, shown in CHECKS:
        wave = spice[name]
        cell = cell_state(sample(wave, "v(out)", us * 1e-6), sample(wave, "v(vddh)", us * 1e-6))
        model = model_state(events.get(name, {}).get("OUT", []), us * 1e6)
        if shown and model != cell:
            found.append(f"{name} at {us} us, {event}: cell {cell or 'between 10 and 90 %'}, model {model}")
        if not shown and model != "x":
            found.append(f"{name} at {us} us, {event}: model {model} where the cell was not shown to hold OUT")
    return found


def test_the_model_follows_the_cell(spice, tmp_path):
    events, _output = simulate(MODEL, CASES / "stimulus_tb.v", tmp_path)
    assert disagreements(spice, events) == []


def test_the_detector_stays_unarmed_on_a_10_ms_vddh_ramp_at_85_c(spice):
    # Should this fail, the cell holds OUT low after a 10 ms ramp too, and the model may promise it.
    wave = spice["slow_ramp"]
    assert sample(wave, "v(xdut.abs)", 10.09e-3) < 0.5 * sample(wave, "v(vddh)", 10.09e-3)


@pytest.mark.parametrize("fault, complaints", [
    ("verilog_swap_delays", ["hfirst fall at", "delay order"]),
    ("verilog_x_after_vddl", ["hfirst at 125 us", "OUT does not follow IN in the model"]),
])
def test_a_planted_fault_fails_the_comparison(fault, complaints, spice, tmp_path):
    broken = tmp_path / MODEL.name
    shutil.copy(MODEL, broken)
    call(["patch", "--batch", "--silent", str(broken), str(FAULTS / f"{fault}.patch")])
    assert broken.read_text() != MODEL.read_text()
    events, _output = simulate(broken, CASES / "stimulus_tb.v", tmp_path)
    found = disagreements(spice, events)
    for complaint in complaints:
        assert any(complaint in line for line in found), (complaint, found)


def test_a_model_that_prints_nothing_disagrees_wherever_the_cell_drives_out(spice):
    found = disagreements(spice, {})
    assert sum("OUT does not follow IN in the model" in line for line in found) == 10
    assert sum(" us, " in line for line in found) == sum(shown for *_check, shown in CHECKS)


def test_an_ngspice_run_without_its_in_edges_disagrees(spice, tmp_path):
    events, _output = simulate(MODEL, CASES / "stimulus_tb.v", tmp_path)
    flat = dict(spice["hfirst"], **{"v(in)": [0.0] * len(spice["hfirst"]["time"])})
    assert "hfirst: 0 IN edges in ngspice, 8 in the deck" in disagreements(dict(spice, hfirst=flat), events)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate(MODEL, CASES / "stimulus_tb.v", tmp_path)


# ---- the comparison's limits -----------------------------------------------------------------------------

@pytest.mark.parametrize("model_ps, agrees", [(1061, False), (1059, True), (939, False), (941, True)])
def test_an_edge_agrees_within_5_percent_and_10_ps(model_ps, agrees):
    assert edge_agrees(1000, model_ps) is agrees


@pytest.mark.parametrize("cell, model, agrees", [
    ((1470, 1390), (1390, 1470), False),
    ((1390, 1470), (1470, 1390), False),
    ((1400, 1379), (1379, 1400), False),
    ((1400, 1381), (1381, 1400), True),
    ((1470, 1390), (1460, 1400), True),
])
def test_the_delay_order_is_checked_past_20_ps(cell, model, agrees):
    assert order_agrees(cell, model) is agrees


@pytest.mark.parametrize("out, vddh, state", [
    (0.099 * 3.3, 3.3, "0"), (0.101 * 3.3, 3.3, None), (0.899 * 3.3, 3.3, None), (0.901 * 3.3, 3.3, "1"),
    (0.0, 2.98, "0"), (0.0, 2.96, None), (0.0, 0.0, None),
])
def test_the_cells_state_is_read_below_10_and_above_90_percent_of_a_vddh_that_is_up(out, vddh, state):
    assert cell_state(out, vddh) == state


# ---- the model alone -------------------------------------------------------------------------------------

LIMITS = [
    ("ramp_shown", 50, "0"), ("ramp_past", 50, "x"),
    ("dropout_high", 1099, "1"), ("dropout_high", 1101, "x"), ("dropout_high", 1210, "1"),
    ("dropout_low", 150, "x"), ("dropout_low", 1210, "0"),
    ("dropout_twice", 1650, "1"), ("dropout_twice", 1701, "x"),
    ("vss_high", 110, "x"), ("vss_high", 130, "1"),
    ("vddl_unknown", 110, "x"), ("vddl_unknown", 130, "1"),
    ("vddh_away", 110, "x"), ("vddh_away", 130, "1"),
]


def test_the_model_just_inside_and_past_what_was_shown(tmp_path):
    events, _output = simulate(MODEL, CASES / "limits_tb.v", tmp_path)
    got = [(name, us, model_state(events.get(name, {}).get("OUT", []), us * 1e6)) for name, us, _state in LIMITS]
    assert got == LIMITS


def generated(folder, values=CASES / "values.csv"):
    out = folder / "model.v"
    assert verilog.main(["--values", str(values), "--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("define, tplh, tphl", [
    (None, 1500, 1400),
    ("LS18TO33_MIN", 1100, 1050),
    ("LS18TO33_MAX", 2000, 1900),
])
def test_the_delays_are_chosen_by_define_without_power_pins(define, tplh, tphl, tmp_path):
    # the least tplh of the values comes first and its greatest last, and tphl the other way round
    events, _output = simulate(generated(tmp_path), CASES / "nopins_tb.v", tmp_path, [define] if define else [])
    expected = [(10000 + tphl, "0"), (20000 + tplh, "1"), (40000 + tphl, "0"), (60000 + min(tplh, tphl), "x"),
                (70000 + tplh, "1")]
    assert events["nopins"]["OUT"] == [(pytest.approx(ps, abs=1e-3), value) for ps, value in expected]


def test_both_defines_stop_the_run(tmp_path):
    events, output = simulate(generated(tmp_path), CASES / "nopins_tb.v", tmp_path, ["LS18TO33_MIN", "LS18TO33_MAX"])
    assert "LS18TO33_MIN and LS18TO33_MAX are both defined" in output
    assert not events.get("nopins", {}).get("OUT")


# ---- the generator ---------------------------------------------------------------------------------------

def test_the_first_line_names_the_command_and_the_values(tmp_path):
    out = generated(tmp_path)
    values = CASES / "values.csv"
    assert out.read_text().splitlines()[0] == (
        f"// Generated by `python -m ingressdrive.verilog --values {values} --out {out}` from {values}; do not edit.")
    assert MODEL.read_text().splitlines()[0] == (
        "// Generated by `python -m ingressdrive.verilog --values build/signoff/ls18to33/spec/values.csv "
        "--out views/ls18to33_c1p2/ls18to33_c1p2.v` from build/signoff/ls18to33/spec/values.csv; do not edit.")


TYPICAL_TPLH = "tplh,tt temp=27 vdd=1.8 vddh=3.3,1.5,ns,layout"


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value", "is not signoff's values"),
    ("tphl,", "skew,", "no value of row tphl"),
    (TYPICAL_TPLH + "\n", "", "no tplh at the typical point"),
    (TYPICAL_TPLH, TYPICAL_TPLH.replace("1.5", "fast"), "'fast' is no number"),
    (TYPICAL_TPLH, TYPICAL_TPLH.replace("1.5", "nan"), "'nan' is not finite"),
    (TYPICAL_TPLH, "tplh,tt temp=27 vdd=1.8 vddh=3.3,1.5", "line 3: 3 fields"),
    (TYPICAL_TPLH, TYPICAL_TPLH + "\n", "line 4: 0 fields"),
    (TYPICAL_TPLH, TYPICAL_TPLH + "\n" + TYPICAL_TPLH.replace("1.5", "1.6"), "a second tplh"),
    ("tplh,ff temp=-40 vdd=1.98 vddh=3.6", "tplh,ff temp=-40 vdd=1.98", "no point of the grid"),
    (TYPICAL_TPLH, TYPICAL_TPLH.replace(",ns,", ",ps,"), "in 'ps', not ns"),
    (TYPICAL_TPLH, TYPICAL_TPLH.replace("1.5", "-1.5"), "tplh of -1.5 ns"),
])
def test_a_garbled_or_short_values_file_writes_nothing(old, new, message, tmp_path, capsys):
    text = (CASES / "values.csv").read_text()
    assert old in text
    values = tmp_path / "values.csv"
    values.write_text(text.replace(old, new))
    out = tmp_path / "model.v"
    assert verilog.main(["--values", str(values), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_values_file_fails_the_command_and_keeps_the_model(tmp_path):
    out = tmp_path / "model.v"
    out.write_text("earlier model\n")
    done = subprocess.run([sys.executable, "-m", "ingressdrive.verilog", "--values", str(tmp_path / "none.csv"),
                           "--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "none.csv can't be read" in done.stderr
    assert out.read_text() == "earlier model\n"


# ---- the recorded cells' models --------------------------------------------------------------------------

RECORDED = ("ls18to33_c0p5", "ls18to33_c5p0")


def recorded_delays(cell):
    """(tplh, tphl) in ps at the typical point, from the recorded run's delays that the cell's model names."""
    found = verilog.read(ROOT / "designs" / cell / "delays.csv")
    return tuple(found[row][verilog.TYPICAL] * 1000 for row in verilog.ROWS)


def first_edges(model, cell, folder):
    """(rise, fall) delays in ps of the model's first IN edges with both supplies up (lfirst, at 45 us)."""
    testbench = folder / f"stimulus_{cell}_tb.v"
    testbench.write_text((CASES / "stimulus_tb.v").read_text().replace(CELL, cell))
    events, _output = simulate(model, testbench, folder)
    model_in, model_out = events["lfirst"]["IN"], events["lfirst"]["OUT"]
    rise = next(t for t, level in model_in if level == "1")
    fall = next(t for t, level in model_in if t > rise and level == "0")
    return tuple(next(t for t, level in model_out if t > edge and level == value) - edge
                 for edge, value in ((rise, "1"), (fall, "0")))


def agrees_with(cell, delays):
    return all(abs(model - recorded) <= 1.0 for model, recorded in zip(delays, recorded_delays(cell)))


@pytest.mark.parametrize("cell", RECORDED)
def test_each_recorded_cells_model_gives_its_own_delays(cell, tmp_path):
    model = ROOT / "views" / cell / f"{cell}.v"
    assert agrees_with(cell, first_edges(model, cell, tmp_path))


@pytest.mark.parametrize("cell, other", [RECORDED, RECORDED[::-1]])
def test_a_model_written_with_the_other_loads_delays_fails(cell, other, tmp_path):
    delays = f"designs/{other}/delays.csv"
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.model(verilog.read(ROOT / delays), delays, f"views/{cell}/{cell}.v", cell))
    assert not agrees_with(cell, first_edges(model, cell, tmp_path))
