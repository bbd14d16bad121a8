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
def netlist(tmp_path_factory):
    """The cell as signoff extracts it."""
    return extract(tmp_path_factory.mktemp("extracted"))


@pytest.fixture(scope="module")
def spice(netlist, tmp_path_factory):
    """{run: waveform} of each deck of RUNS on the extracted cell."""
    folder = tmp_path_factory.mktemp("verilog")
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


def planted(fault, folder):
    """A copy of the model in folder with the planted fault's patch applied."""
    broken = folder / MODEL.name
    shutil.copy(MODEL, broken)
    call(["patch", "--batch", "--silent", str(broken), str(FAULTS / f"{fault}.patch")])
    assert broken.read_text() != MODEL.read_text()
    return broken


@pytest.mark.parametrize("fault, complaints", [
    ("verilog_swap_delays", ["hfirst fall at", "delay order"]),
    ("verilog_x_after_vddl", ["hfirst at 125 us", "OUT does not follow IN in the model"]),
])
def test_a_planted_fault_fails_the_comparison(fault, complaints, spice, tmp_path):
    broken = planted(fault, tmp_path)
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


# ---- IN pulses -------------------------------------------------------------------------------------------

PULSE_BENCH = ROOT / "benches/ls18to33/pulse.sp"
DEFINES = (None, "LS18TO33_MIN", "LS18TO33_MAX")
SENSES = {1: "high", 0: "low"}
EDGE = {1: "TPLH", 0: "TPHL"}  # the delay whose point a pulse of that sense is run at
WIDTH = {1: "PULSE_HIGH", 0: "PULSE_LOW"}
NEAR_PS = 20
PULSE_START_PS = 10000
_PARAM = re.compile(r"localparam real (\w+) = ([\d.]+);  // (\w+), (-?\d+) C, VDDL ([\d.]+) V, VDDH ([\d.]+) V$")


def model_params(text):
    """{define: {name: (ps, (process, temp, vdd, vddh))}} of the delays and widths of a model, with the points
    their comments name."""
    found, define = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["`ifdef"], ["`elsif"]):
            define = words[1]
        elif words[:1] == ["`else"]:
            define = None
        match = _PARAM.search(line)
        if match:
            point = (match[3], int(match[4]), float(match[5]), float(match[6]))
            found.setdefault(define, {})[match[1]] = (float(match[2]), point)
    return found


def model_points(text):
    """{define: {"TPLH": (process, temp, vdd, vddh), "TPHL": ...}} from the comments on the model's delays."""
    found = {define: {name: point for name, (_ps, point) in params.items() if name in EDGE.values()}
             for define, params in model_params(text).items()}
    if sorted(found, key=str) != sorted(DEFINES, key=str) or any(len(edges) != 2 for edges in found.values()):
        pytest.fail(f"the model names the points of its delays for {sorted(found, key=str)}, not for each define")
    return found


def cell_passes(peak):
    """Whether a pulse reaches OUT in the cell: OUT crosses half VDDH, as the delays count an edge."""
    return peak > 50


def cell_pulse(netlist, point, sense, width_ns, folder, deck=PULSE_BENCH):
    """(IN width at the cell's pin in ns, OUT's peak toward the pulse in % of VDDH) of one run of the pulse
    bench with a pulse of width_ns at the buffer's input."""
    process, temp, vdd, vddh = point
    params = {"vdd": vdd, "vddh": vddh, "cload": POINT["cload"], "tpw": f"{width_ns:.4f}n", "sense": sense}
    found = bench.run(deck, [netlist], process, temp, params, folder,
                      wanted=("in_width_ns", "out_peak_pct", "out_end_pct"))
    if found["out_end_pct"] > 10:
        pytest.fail(f"{folder.name}: OUT ends at {found['out_end_pct']:.1f} % toward the pulse, not back")
    return found["in_width_ns"], found["out_peak_pct"]


def model_pulse(model, define, sense, width_ps, folder):
    """The levels OUT takes in the model after an IN pulse of width_ps: none when the model drops it."""
    defines = [f"SENSE={sense}", f"WIDTH_PS={width_ps:.3f}", *([define] if define else [])]
    events, _output = simulate(model, CASES / "pulse_tb.v", folder, defines)
    return [level for time, level in events.get("pulse", {}).get("OUT", []) if time > PULSE_START_PS]


def pulse_disagreement(out, define, sense, width_ns, peak):
    """What the model's OUT (model_pulse) does otherwise than the cell's after the same IN pulse, or None."""
    expected = [str(sense), str(1 - sense)] if cell_passes(peak) else []
    if out == expected:
        return None
    return (f"{SENSES[sense]} IN pulse of {width_ns * 1000:.1f} ps at {define or 'typical'}: the cell's OUT reaches "
            f"{peak:.1f} % of VDDH, the model's OUT {' then '.join(out) if out else 'does not move'}")


@pytest.fixture(scope="module")
def one_ns(netlist, tmp_path_factory):
    """{(define, sense): (IN width ns, OUT peak %)} with a 1 ns pulse at the buffer's input, each at the point of
    the model's delay of the pulse's first edge."""
    points = model_points(MODEL.read_text())
    folder = tmp_path_factory.mktemp("pulses")
    cases = [(define, sense) for define in DEFINES for sense in SENSES]
    with ThreadPoolExecutor(3) as pool:
        runs = {(define, sense): pool.submit(cell_pulse, netlist, points[define][EDGE[sense]], sense, 1.0,
                                             folder / f"{define or 'typical'}_{SENSES[sense]}")
                for define, sense in cases}
        return {case: run.result() for case, run in runs.items()}


@pytest.mark.parametrize("define", DEFINES)
@pytest.mark.parametrize("sense", SENSES)
def test_a_1_ns_in_pulse_reaches_out_in_the_model_as_in_the_cell(define, sense, one_ns, tmp_path):
    width, peak = one_ns[define, sense]
    out = model_pulse(MODEL, define, sense, width * 1000, tmp_path)
    assert pulse_disagreement(out, define, sense, width, peak) is None


def test_the_model_behind_one_inertial_delay_again_drops_every_1_ns_pulse(one_ns, tmp_path):
    broken = planted("verilog_inertial_delay", tmp_path)
    found = []
    for (define, sense), (width, peak) in one_ns.items():
        folder = tmp_path / f"{define or 'typical'}_{SENSES[sense]}"
        folder.mkdir()
        found.append(pulse_disagreement(model_pulse(broken, define, sense, width * 1000, folder), define, sense,
                                        width, peak))
    assert all(line and "the model's OUT does not move" in line for line in found), found


@pytest.fixture(scope="module")
def near_widths(netlist, one_ns, tmp_path_factory):
    """{(define, sense, step): (IN width ns, OUT peak %)} with pulses 20 ps shorter (step -1) and longer (+1) at
    the cell's IN than the model's width, the buffer's share of the width taken from the 1 ns run."""
    params = model_params(MODEL.read_text())
    folder = tmp_path_factory.mktemp("near")
    with ThreadPoolExecutor(3) as pool:
        runs = {}
        for define in DEFINES:
            for sense in SENSES:
                width, point = params[define][WIDTH[sense]]
                offset = one_ns[define, sense][0] - 1.0
                for step in (-1, 1):
                    runs[define, sense, step] = pool.submit(
                        cell_pulse, netlist, point, sense, width / 1000 - offset + step * NEAR_PS / 1000,
                        folder / f"{define or 'typical'}_{SENSES[sense]}_{step}")
        return {case: run.result() for case, run in runs.items()}


@pytest.mark.parametrize("step", (-1, 1))
@pytest.mark.parametrize("define", DEFINES)
@pytest.mark.parametrize("sense", SENSES)
def test_a_pulse_just_past_the_models_width_does_in_the_model_what_it_does_in_the_cell(step, define, sense,
                                                                                      near_widths, tmp_path):
    width, peak = near_widths[define, sense, step]
    threshold, _point = model_params(MODEL.read_text())[define][WIDTH[sense]]
    # The buffer narrows a 1 ns low pulse by up to 13 ps more than a short one, so a case may lie nearer.
    assert 5 <= step * (width * 1000 - threshold) <= 2 * NEAR_PS
    out = model_pulse(MODEL, define, sense, width * 1000, tmp_path)
    assert pulse_disagreement(out, define, sense, width, peak) is None


def test_the_pulse_bench_near_the_width_at_a_quarter_of_its_step_and_tolerance(netlist, tmp_path):
    # a high pulse at tt, 27 C whose OUT just crosses half VDDH, where the peak moves 1.5 % in 10 ps
    old = "option reltol=1e-4 trtol=1 klu\ntran 10p 12n 0 20p"
    text = PULSE_BENCH.read_text()
    assert text.count(old) == 1
    fine = tmp_path / "pulse_quarter.sp"
    fine.write_text(text.replace(old, "option reltol=2.5e-5 trtol=1 klu\ntran 2.5p 12n 0 5p"))
    point = ("tt", 27, 1.8, 3.3)
    coarse_width, coarse_peak = cell_pulse(netlist, point, 1, 0.705, tmp_path / "coarse")
    fine_width, fine_peak = cell_pulse(netlist, point, 1, 0.705, tmp_path / "fine", fine)
    assert 40 < coarse_peak < 60
    assert abs(coarse_peak - fine_peak) < 0.5
    assert abs(coarse_width - fine_width) < 0.002


@pytest.mark.parametrize("out, peak, agrees", [
    (["1", "0"], 50.1, True), ([], 49.9, True),
    ([], 50.1, False), (["1", "0"], 49.9, False),
    (["0", "1"], 84.5, False), (["1"], 84.5, False), (["1", "0", "1", "0"], 84.5, False), (["x", "0"], 84.5, False),
])
def test_a_high_pulse_agrees_when_out_crosses_half_vddh_in_both_or_neither(out, peak, agrees):
    assert (pulse_disagreement(out, None, 1, 1.0, peak) is None) is agrees


def test_a_low_pulse_must_bring_out_low_then_high():
    assert pulse_disagreement(["0", "1"], None, 0, 1.0, 100.0) is None
    assert pulse_disagreement(["1", "0"], None, 0, 1.0, 100.0) is not None


def test_a_model_without_the_points_of_its_delays_fails():
    text = MODEL.read_text()
    with pytest.raises(pytest.fail.Exception, match="names the points of its delays"):
        model_points(text.replace("// ss, 85 C", "// ss, hot"))
    points = model_points(text)
    assert points["LS18TO33_MAX"]["TPLH"][:2] != points["LS18TO33_MIN"]["TPLH"][:2]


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


SWEEP_PERIOD_PS = 10000


def sweep_widths(threshold):
    """IN widths in ps from 5 ps to 2.5 ns, with the model's width and 0.5 ps either side of it."""
    grid = [5.0 * k for k in range(1, 501) if abs(5.0 * k - threshold) > 0.01]
    return sorted(grid + [threshold - 0.5, threshold, threshold + 0.5])


def sweep_testbench(cell, sense, widths):
    """A testbench of one IN pulse of each width, one every SWEEP_PERIOD_PS from 10 ns."""
    steps = [f"        #({SWEEP_PERIOD_PS / 2}) in = {1 - sense};"]
    for k, width in enumerate(widths):
        steps += [f"        #({SWEEP_PERIOD_PS - (widths[k - 1] if k else SWEEP_PERIOD_PS / 2):.3f}) in = {sense};",
                  f"        #({width:.3f}) in = {1 - sense};"]
    return "\n".join([
        "`timescale 1ps/1fs", "module sweep_tb;", "    reg in = 1'bx;", "    wire out;",
        f"    {cell} dut (.IN(in), .OUT(out));", "    initial begin", *steps, f"        #({SWEEP_PERIOD_PS}) $finish;",
        "    end", '    always @(in) $display("sweep IN %.3f %b", $realtime, in);',
        '    always @(out) $display("sweep OUT %.3f %b", $realtime, out);', "endmodule", ""])


@pytest.mark.parametrize("cell", [CELL, *("ls18to33_c0p5", "ls18to33_c5p0")])
@pytest.mark.parametrize("define", DEFINES)
@pytest.mark.parametrize("sense", SENSES)
def test_the_model_drops_each_pulse_below_its_width_and_keeps_each_other_whole_and_in_order(cell, define, sense,
                                                                                            tmp_path):
    params = {name: ps for name, (ps, _point) in model_params((ROOT / "views" / cell / f"{cell}.v").read_text())[
        define].items()}
    first, second = (params["TPLH"], params["TPHL"]) if sense else (params["TPHL"], params["TPLH"])
    threshold = params[WIDTH[sense]]
    widths = sweep_widths(threshold)
    testbench = tmp_path / "sweep_tb.v"
    testbench.write_text(sweep_testbench(cell, sense, widths))
    events, _output = simulate(ROOT / "views" / cell / f"{cell}.v", testbench, tmp_path, [define] if define else [])
    out = events["sweep"]["OUT"]
    assert out[:1] == [(pytest.approx(SWEEP_PERIOD_PS / 2 + second, abs=2e-3), str(1 - sense))]
    wrong = []
    for k, width in enumerate(widths):
        start = (k + 1) * SWEEP_PERIOD_PS
        seen = [(time - start, level) for time, level in out if start <= time < start + SWEEP_PERIOD_PS]
        expected = [(first, str(sense)), (width + second, str(1 - sense))] if width >= threshold else []
        if seen != [(pytest.approx(ps, abs=2e-3), level) for ps, level in expected]:
            wrong.append(f"{width:.1f} ps: {seen} against {expected}")
    assert wrong == []


def generated(folder, values=CASES / "values.csv", pulses=CASES / "pulses.csv"):
    out = folder / "model.v"
    assert verilog.main(["--values", str(values), "--pulses", str(pulses), "--out", str(out)]) == 0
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

def test_the_first_line_names_the_command_the_values_and_the_pulses(tmp_path):
    out = generated(tmp_path)
    values, pulses = CASES / "values.csv", CASES / "pulses.csv"
    assert out.read_text().splitlines()[0] == (
        f"// Generated by `python -m ingressdrive.verilog --values {values} --pulses {pulses} --out {out}` "
        f"from {values} and {pulses}; do not edit.")
    assert MODEL.read_text().splitlines()[0] == (
        "// Generated by `python -m ingressdrive.verilog --values build/signoff/ls18to33/spec/values.csv "
        "--pulses designs/ls18to33_c1p2/pulses.csv --out views/ls18to33_c1p2/ls18to33_c1p2.v` "
        "from build/signoff/ls18to33/spec/values.csv and designs/ls18to33_c1p2/pulses.csv; do not edit.")


def edited(name, old, new, folder):
    """A copy in folder of the case file name, with old replaced by new."""
    text = (CASES / name).read_text()
    assert old in text
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def writes_nothing(folder, values=CASES / "values.csv", pulses=CASES / "pulses.csv"):
    out = folder / "model.v"
    return verilog.main(["--values", str(values), "--pulses", str(pulses), "--out", str(out)]) == 1 and not out.exists()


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
    assert writes_nothing(tmp_path, values=edited("values.csv", old, new, tmp_path))
    assert message in capsys.readouterr().err


TYPICAL_HIGH = "pulse_high,tt temp=27 vdd=1.8 vddh=3.3,0.7,ns,layout"
SLOW_LOW = "pulse_low,ss temp=85 vdd=1.62 vddh=3.0,0.65,ns,layout"


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where", "is not signoff's values"),
    ("pulse_low,", "pulse_lo,", "no value of row pulse_low"),
    (TYPICAL_HIGH + "\n", "", "no pulse_high at the typical point"),
    (SLOW_LOW + "\n", "", "no pulse_low at ss, 85 C, VDDL 1.62 V, VDDH 3.0 V, the point of the greatest tphl"),
    (TYPICAL_HIGH, TYPICAL_HIGH.replace("0.7", "short"), "'short' is no number"),
    (TYPICAL_HIGH, TYPICAL_HIGH.replace("0.7", "0"), "pulse_high of 0 ns"),
    (TYPICAL_HIGH, TYPICAL_HIGH + "\n" + TYPICAL_HIGH, "a second pulse_high"),
    # tplh exceeds tphl by 100 ps at tt, 27 C, and a width must stay below its delay
    (TYPICAL_HIGH, TYPICAL_HIGH.replace("0.7", "0.1"), "is not above tplh less the other delay (100.000 ps)"),
    (TYPICAL_HIGH, TYPICAL_HIGH.replace("0.7", "1.5"), "is not below tplh (1500.000 ps)"),
    (SLOW_LOW, SLOW_LOW.replace("0.65", "1.9"), "is not below tphl (1900.000 ps)"),
])
def test_a_garbled_or_short_pulses_file_writes_nothing(old, new, message, tmp_path, capsys):
    assert writes_nothing(tmp_path, pulses=edited("pulses.csv", old, new, tmp_path))
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("width", ["0.101", "1.499"])
def test_a_width_just_inside_its_bounds_is_taken(width, tmp_path):
    pulses = edited("pulses.csv", TYPICAL_HIGH, TYPICAL_HIGH.replace("0.7", width), tmp_path)
    text = generated(tmp_path, pulses=pulses).read_text()
    assert f"localparam real PULSE_HIGH = {float(width) * 1000:.3f};  // tt, 27 C" in text


def test_a_low_pulse_must_exceed_the_amount_by_which_tphl_exceeds_tplh(tmp_path, capsys):
    # tphl above tplh by 200 ps at tt, 27 C: a low pulse of 200 ps would end OUT high
    values = edited("values.csv", TYPICAL_TPLH, TYPICAL_TPLH.replace("1.5", "1.2"), tmp_path)
    typical_low = "pulse_low,tt temp=27 vdd=1.8 vddh=3.3,0.5,"
    assert writes_nothing(tmp_path, values, edited("pulses.csv", typical_low, typical_low.replace("0.5", "0.2"),
                                                   tmp_path))
    assert "pulse_low of 200.000 ps at tt, 27 C, VDDL 1.8 V, VDDH 3.3 V is not above tphl" in capsys.readouterr().err
    assert not writes_nothing(tmp_path, values, edited("pulses.csv", typical_low, typical_low.replace("0.5", "0.201"),
                                                       tmp_path))


def test_a_missing_values_file_fails_the_command_and_keeps_the_model(tmp_path):
    out = tmp_path / "model.v"
    out.write_text("earlier model\n")
    for values, pulses in ((tmp_path / "none.csv", CASES / "pulses.csv"), (CASES / "values.csv", tmp_path / "none.csv")):
        done = subprocess.run([sys.executable, "-m", "ingressdrive.verilog", "--values", str(values),
                               "--pulses", str(pulses), "--out", str(out)], capture_output=True, text=True)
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
    pulses = f"designs/{other}/pulses.csv"
    model.write_text(verilog.model(verilog.read(ROOT / delays), delays, verilog.read_pulses(ROOT / pulses), pulses,
                                   f"views/{cell}/{cell}.v", cell))
    assert not agrees_with(cell, first_edges(model, cell, tmp_path))
