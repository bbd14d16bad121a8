"""The project's own reading of ngspice raw files, its crossings, and the delay bench's post script."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ingressdrive import bench, edges, post, raw

ROOT = Path(__file__).resolve().parents[1]
RAMP = ROOT / "tests/cases/raw/ramp.sp"
SCHEMATIC = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.spice"


@pytest.fixture(scope="module")
def ramp_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    shutil.copy(RAMP, folder)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, check=True, capture_output=True)
    return {kind: folder / f"ramp_{kind}.raw" for kind in ("binary", "ascii")}


# reading

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_a_ramp_of_known_slope_crosses_at_the_hand_calculated_time(kind, ramp_files):
    # 1 V in 1 ns: 0.3 V is crossed at 0.3 ns rising and at 2.7 ns falling
    waves = raw.vectors(ramp_files[kind], ["v(a)"])
    assert edges.crossing(waves["time"], waves["v(a)"], 0.3, True) == pytest.approx(0.3e-9, abs=1e-17)
    assert edges.crossing(waves["time"], waves["v(a)"], 0.3, False) == pytest.approx(2.7e-9, abs=1e-17)


def test_binary_and_ascii_files_of_one_run_agree(ramp_files):
    binary, ascii_ = (raw.vectors(ramp_files[kind], ["v(a)"]) for kind in ("binary", "ascii"))
    assert len(binary["time"]) == len(ascii_["time"]) > 10
    for name in ("time", "v(a)"):
        assert ascii_[name] == pytest.approx(binary[name], rel=1e-9, abs=1e-18)


def test_the_binary_file_reads_as_its_deck_says(ramp_files):
    plot = raw.read(ramp_files["binary"])[0]
    assert plot["plotname"].lower().startswith("transient") and set(plot["vectors"]) == {"time", "v(a)"}
    waves = raw.vectors(ramp_files["binary"], ["v(a)"])
    assert max(waves["v(a)"]) == pytest.approx(1.0) and waves["time"][-1] == pytest.approx(3e-9)


def test_a_file_cut_in_the_middle_of_a_point_fails(ramp_files, tmp_path):
    data = ramp_files["binary"].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-12])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_an_ascii_file_cut_in_the_middle_of_a_point_fails(ramp_files, tmp_path):
    text = ramp_files["ascii"].read_text().rstrip("\n")
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("\n")] + "\n")  # the last point without its last value
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


@pytest.mark.parametrize("change", [+1, -1])
def test_a_point_count_that_disagrees_with_the_data_fails(ramp_files, change, tmp_path):
    data = ramp_files["binary"].read_bytes()
    head, _sep, rest = data.partition(b"No. Points: ")
    count, _newline, tail = rest.partition(b"\n")
    wrong = tmp_path / "wrong.raw"
    wrong.write_bytes(head + b"No. Points: " + str(int(count) + change).encode() + b"\n" + tail)
    with pytest.raises(raw.RawError):
        raw.read(wrong)


@pytest.mark.parametrize("text, says", [
    ("", "no plot"), ("Title: x\nFlags: complex\nNo. Variables: 1\nNo. Points: 0\nVariables:\n\t0\ttime\ttime\nBinary:\n",
                     "only real data"),
    ("Title: x\nFlags: real\nNo. Variables: two\nVariables:\n", "whole number"), ("garbage without a colon\n", "garbled")])
def test_a_garbled_header_fails(text, says, tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(raw.RawError, match=says):
        raw.read(path)


def test_a_missing_file_or_vector_fails(ramp_files, tmp_path):
    with pytest.raises(raw.RawError, match="can't be read"):
        raw.read(tmp_path / "absent.raw")
    with pytest.raises(raw.RawError, match=r"no vector v\(out\)"):
        raw.vectors(ramp_files["binary"], ["v(out)"])


# crossings

def test_a_crossing_on_a_sample_and_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    assert edges.crossing(times, [0.0, 0.5, 1.0, 1.0], 0.5, True) == 1.0
    assert edges.crossing(times, [0.0, 0.2, 1.0, 1.0], 0.5, True) == pytest.approx(1.375)


@pytest.mark.parametrize("order", ["up then down", "down then up"])
def test_a_rising_and_a_falling_crossing_of_one_level_in_either_order(order):
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0] if order == "up then down" else [1.0, 0.0, 0.0, 1.0, 1.0]
    rise, fall = edges.crossing(times, values, 0.25, True), edges.crossing(times, values, 0.25, False)
    assert (rise, fall) == ((0.25, 2.75) if order == "up then down" else (2.25, 0.75))


def test_a_missing_crossing_fails_and_a_touch_is_no_crossing():
    with pytest.raises(edges.EdgeError, match="no rising crossing"):
        edges.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.5, True, after=1.5)
    with pytest.raises(edges.EdgeError, match="no falling crossing"):
        edges.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.5, False)


# the delay bench's post script

@pytest.fixture(scope="module")
def delay_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay")
    # ss, 85 C, 1.62 / 3.0 V, where the schematic's tplh and tphl differ by about 30 ps
    bench.run(ROOT / "benches/ls18to33/delay.sp", [SCHEMATIC], "ss", 85, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p"},
              folder, wanted=post.BENCHES["delay"]["figures"], may_fail=("tout", "t10", "t90"))
    return folder


def test_the_parser_agrees_with_meas_on_a_run_and_a_swapped_edge_is_caught(delay_run):
    found = post.delay(delay_run, 1.62, 3.0)
    assert 0 <= found["parser_gap_ps"] < 0.1
    parsed = {name: found[f"parser_{name}"] for name in post.BENCHES["delay"]["figures"]}
    measured = bench.parse_figures((delay_run / "run.log").read_text(), post.BENCHES["delay"]["figures"])
    swapped = {**parsed, "tplh_ns": parsed["tphl_ns"], "tphl_ns": parsed["tplh_ns"]}
    assert abs(measured["tplh_ns"] - measured["tphl_ns"]) > 0.02
    assert post.gap_ps(measured, swapped) > 10


def test_the_post_script_prints_the_gap(delay_run, capsys):
    assert post.main(["delay", "--dir", str(delay_run), "--vdd", "1.62", "--vddh", "3.0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["parser_tplh_ns", "parser_tphl_ns", "parser_trise_ns",
                                                         "parser_tfall_ns", "parser_gap_ps"]


@pytest.mark.parametrize("damage", ["no raw file", "garbled raw file", "no v(out)", "no crossing", "no log",
                                    "no folder", "no vddh"])
def test_the_post_script_fails_loudly(ramp_files, damage, delay_run, tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDH"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    shutil.copytree(delay_run, folder)
    args = ["delay", "--dir", str(folder), "--vdd", "1.62", "--vddh", "3.0"]
    if damage == "no raw file":
        (folder / "delay.raw").unlink()
    elif damage == "garbled raw file":
        (folder / "delay.raw").write_bytes(b"\x00\x01 not a raw file\n")
    elif damage == "no v(out)":
        shutil.copy(ramp_files["binary"], folder / "delay.raw")
    elif damage == "no crossing":
        args[-1] = "9.9"  # OUT never reaches half of a 9.9 V supply
    elif damage == "no log":
        (folder / "run.log").unlink()
    elif damage == "no folder":
        args[2] = ""
    else:
        args = args[:-2]
    assert post.main(args) == 1
    assert "ingressdrive.post delay:" in capsys.readouterr().err
