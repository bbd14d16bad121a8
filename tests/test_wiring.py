"""ingressdrive.wiring on small netlists of tests/cases/wiring."""

import subprocess
import sys
from pathlib import Path

import pytest

from ingressdrive import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/wiring"
READABLE = ["hand", "one_net", "two_nets", "order_forward", "order_reverse", "suffixed", "enotation",
            "continued", "magic_excerpt"]


def test_hand_sums():
    # C1 x-y 2 fF, C2 x-x 0.5 fF, C3 OUT-VSS 3 fF
    # X: 2 + 0.5 = 2.5, Y: 2, OUT: 3, VSS: 3; total 2 + 0.5 + 3 = 5.5
    nets = wiring.capacitance(CASES / "hand.spice")
    assert nets == pytest.approx({"X": 2.5, "Y": 2.0, "OUT": 3.0, "VSS": 3.0})
    assert wiring.total(CASES / "hand.spice") == pytest.approx(5.5)


def test_node_names_fall_on_the_schematic_nets():
    assert wiring.net("x__a_3745_174n1") == "X"
    assert wiring.net("VSS__label4xt5") == "VSS"
    assert wiring.net("VSS") == "VSS"
    assert wiring.net("s1") == "S1"
    assert wiring.net("x_b__a_4000_174n0") == "X_B"
    assert wiring.net("abs__a__b") == "ABS"


def test_two_pieces_of_one_net_count_once():
    assert wiring.capacitance(CASES / "one_net.spice") == pytest.approx({"X": 0.15})


def test_two_nets_each_see_the_whole_capacitor():
    assert wiring.capacitance(CASES / "two_nets.spice") == pytest.approx({"X": 0.15, "X_B": 0.15})
    assert wiring.total(CASES / "two_nets.spice") == pytest.approx(0.15)


def test_node_order_does_not_matter():
    forward, reverse = CASES / "order_forward.spice", CASES / "order_reverse.spice"
    assert wiring.capacitance(forward) == pytest.approx(wiring.capacitance(reverse))
    assert wiring.capacitance(forward) == pytest.approx({"IN": 0.113805, "X": 0.113805, "S2": 0.42, "OUT": 0.42,
                                                         "VSS": 0.21})
    assert wiring.total(forward) == pytest.approx(wiring.total(reverse))


def test_suffixed_values_agree_with_e_notation():
    suffixed = wiring.capacitance(CASES / "suffixed.spice")
    assert suffixed == pytest.approx(wiring.capacitance(CASES / "enotation.spice"), rel=1e-12)
    assert suffixed["X"] == pytest.approx(503.0)
    assert wiring.total(CASES / "suffixed.spice") == pytest.approx(wiring.total(CASES / "enotation.spice"), rel=1e-12)


@pytest.mark.parametrize("text, femtofarads", [("1.5e-15", 1.5), ("1.5f", 1.5), ("1.5fF", 1.5), ("1.5F", 1.5),
                                               ("1.5p", 1500), ("1.5pF", 1500), ("1.5m", 1.5e12),
                                               ("1.5meg", 1.5e21), (".5f", 0.5), ("-1f", -1), ("2", 2e15)])
def test_spice_numbers(text, femtofarads):
    assert wiring.farads(text) * 1e15 == pytest.approx(femtofarads)


@pytest.mark.parametrize("text", ["1.2.3f", "f", "1.5x", "1.5pFF", "{cw}", "nan", "inf", "1e", ""])
def test_no_number(text):
    assert wiring.farads(text) is None


def test_continuation_lines_are_joined():
    assert wiring.capacitance(CASES / "continued.spice") == pytest.approx(wiring.capacitance(CASES / "enotation.spice"))
    assert len(wiring.capacitors(CASES / "continued.spice")) == 9


def test_a_magic_excerpt():
    # X: Cw11, Cw12 to IN and Cw178 to Cw181 to y; Y: Cw13 to IN and the same four
    nets = wiring.capacitance(CASES / "magic_excerpt.spice")
    assert nets["X"] == pytest.approx(2 * 0.113805 + 4 * 0.304235)
    assert nets["Y"] == pytest.approx(0.097955 + 4 * 0.304235)
    assert set(nets) == {"IN", "VDDH", "VDDL", "VSS", "ABS", "ABSB", "INB", "S1", "X", "Y"}


@pytest.mark.parametrize("case", READABLE)
def test_nets_less_the_shared_capacitors_give_the_total(case):
    path = CASES / f"{case}.spice"
    shared = sum(capacitor.femtofarads for capacitor in wiring.capacitors(path) if capacitor.first != capacitor.second)
    assert sum(wiring.capacitance(path).values()) - shared == pytest.approx(wiring.total(path))


def test_a_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match=r"garbled\.spice:4: .*'1\.2\.3f'"):
        wiring.capacitance(CASES / "garbled.spice")


def test_a_capacitor_without_its_value_fails():
    with pytest.raises(wiring.WiringError, match=r"few_fields\.spice:4: capacitor C2 has 3 fields"):
        wiring.capacitance(CASES / "few_fields.spice")


def test_more_than_a_value_fails(tmp_path):
    path = tmp_path / "multiplier.spice"
    path.write_text("C1 IN OUT 1.5e-15 m=2\n")
    with pytest.raises(wiring.WiringError, match=r"multiplier\.spice:1: .*m=2"):
        wiring.total(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match=r"absent\.spice: cannot be read"):
        wiring.capacitance(tmp_path / "absent.spice")


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match=r"no_capacitor\.spice: no capacitor"):
        wiring.capacitance(CASES / "no_capacitor.spice")
    with pytest.raises(wiring.WiringError):
        wiring.total(CASES / "no_capacitor.spice")


def test_command_prints_the_named_nets(capsys):
    assert wiring.main([str(CASES / "hand.spice"), "x", "OUT"]) == 0
    assert capsys.readouterr().out == "wiring_X_ff = 2.500\nwiring_OUT_ff = 3.000\nwiring_total_ff = 5.500\n"


def test_command_prints_every_net_in_name_order():
    done = subprocess.run([sys.executable, "-m", "ingressdrive.wiring", str(CASES / "hand.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["wiring_OUT_ff = 3.000", "wiring_VSS_ff = 3.000", "wiring_X_ff = 2.500",
                                       "wiring_Y_ff = 2.000", "wiring_total_ff = 5.500", ""]


def test_command_fails_on_a_net_the_file_lacks(capsys):
    assert wiring.main([str(CASES / "hand.spice"), "X", "S1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no capacitor on S1" in captured.err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
    assert "cannot be read" in capsys.readouterr().err
