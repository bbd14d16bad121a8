"""The search for the shortest IN pulse that reaches OUT, and the file it writes."""

from pathlib import Path

import pytest

from ingressdrive import pulses, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/verilog"


def cell(threshold_ns, offset_ns=0.0137, end_pct=0.0):
    """measure() of a cell whose OUT reaches 100 % from a width of threshold_ns at the buffer's input, with the IN
    width offset_ns longer; the widths it was asked for are kept in its attribute asked."""

    def measure(width):
        measure.asked.append(width)
        return width + offset_ns, 100.0 if width >= threshold_ns else 0.0, end_pct

    measure.asked = []
    return measure


def test_the_search_brackets_the_threshold_within_a_picosecond():
    shortest, longest = pulses.search(cell(0.7))
    assert 0.7137 <= shortest < 0.7137 + 0.001
    assert 0.7137 - 0.001 < longest < 0.7137
    assert shortest > longest


def test_the_search_runs_a_fixed_count_of_widths():
    measure = cell(0.5)
    pulses.search(measure)
    assert len(measure.asked) == 2 + pulses.HALVINGS
    assert measure.asked[:2] == [pulses.LEAST_NS, pulses.GREATEST_NS]


@pytest.mark.parametrize("peak, reaches", [(50.01, True), (49.99, False)])
def test_a_pulse_reaches_out_past_half_vddh(peak, reaches):
    def measure(width):
        return width, peak if 0.9 < width < 1.1 else (100.0 if width > 1 else 0.0), 0.0

    shortest, _longest = pulses.search(measure, least=0.5, greatest=1.5, halvings=1)
    assert (shortest == 1.0) is reaches


@pytest.mark.parametrize("end, fails", [(10.01, True), (9.99, False)])
def test_a_run_whose_out_does_not_come_back_is_undecided(end, fails):
    measure = cell(0.7, end_pct=end)
    if fails:
        with pytest.raises(pulses.PulseError, match="not back at its rail"):
            pulses.search(measure)
    else:
        pulses.search(measure)


def test_a_bracket_that_does_not_hold_fails():
    with pytest.raises(pulses.PulseError, match="already reaches OUT"):
        pulses.search(cell(0.1))
    with pytest.raises(pulses.PulseError, match="does not reach OUT"):
        pulses.search(cell(2.5))


def test_in_widths_that_do_not_grow_with_the_pulse_fail():
    def measure(width):
        return 1.0 - width, 100.0 if width >= 0.7 else 0.0, 0.0

    with pytest.raises(pulses.PulseError, match="is not above"):
        pulses.search(measure)


def test_the_points_are_those_of_each_delays_typical_least_and_greatest():
    found = pulses.points(verilog.read(CASES / "values.csv"))
    typical, fast, slow = verilog.TYPICAL, ("ff", -40.0, 1.98, 3.6, None), ("ss", 85.0, 1.62, 3.0, None)
    assert found == {"pulse_high": [typical, fast, slow], "pulse_low": [typical, fast, slow]}


def test_the_points_follow_each_delay_on_its_own(tmp_path):
    # the least tplh moved to tt, -40 C and the greatest tphl to ff, 85 C
    text = (CASES / "values.csv").read_text()
    text += "tplh,tt temp=-40 vdd=1.8 vddh=3.3,1.0,ns,layout\ntphl,ff temp=85 vdd=1.8 vddh=3.3,2.5,ns,layout\n"
    (tmp_path / "values.csv").write_text(text)
    found = pulses.points(verilog.read(tmp_path / "values.csv"))
    assert found["pulse_high"][1] == ("tt", -40.0, 1.8, 3.3, None)
    assert found["pulse_low"][2] == ("ff", 85.0, 1.8, 3.3, None)


def test_the_file_written_reads_back_as_the_models_pulses(tmp_path):
    key = ("ss", 85.0, 1.62, 3.0, None)
    out = tmp_path / "pulses.csv"
    pulses.write(out, {("pulse_high", verilog.TYPICAL): 0.7137, ("pulse_low", verilog.TYPICAL): 0.49,
                       ("pulse_high", key): 0.98, ("pulse_low", key): 0.65}, "Generated here")
    assert out.read_text().splitlines()[0] == "# Generated here"
    assert verilog.read_pulses(out) == {"pulse_high": {verilog.TYPICAL: 0.7137, key: 0.98},
                                        "pulse_low": {verilog.TYPICAL: 0.49, key: 0.65}}


def test_a_missing_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "pulses.csv"
    assert pulses.main(["--values", str(CASES / "values.csv"), "--netlist", str(tmp_path / "none.spice"),
                        "--out", str(out)]) == 1
    assert "none.spice is missing" in capsys.readouterr().err
    assert not out.exists()


def test_a_garbled_values_file_writes_nothing(tmp_path, capsys):
    (tmp_path / "cell.spice").write_text("* cell\n")
    (tmp_path / "values.csv").write_text("row,where,value\n")
    out = tmp_path / "pulses.csv"
    assert pulses.main(["--values", str(tmp_path / "values.csv"), "--netlist", str(tmp_path / "cell.spice"),
                        "--out", str(out)]) == 1
    assert "is not signoff's values" in capsys.readouterr().err
    assert not out.exists()


def test_a_failed_run_writes_nothing(tmp_path, capsys):
    # a netlist without the cell fails the first run of each search
    (tmp_path / "cell.spice").write_text("* no cell here\n")
    out = tmp_path / "pulses.csv"
    assert pulses.main(["--values", str(CASES / "values.csv"), "--netlist", str(tmp_path / "cell.spice"),
                        "--out", str(out), "--folder", str(tmp_path / "runs"), "-j", "1"]) == 1
    assert "nothing written" in capsys.readouterr().err
    assert not out.exists()
