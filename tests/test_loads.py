"""The load as an input: its range, the cell's name, the limits it is sized against, and the command line."""

import copy
import json
from pathlib import Path

import pytest

from ingressdrive import cli, loads, optimise, spec

ROOT = Path(__file__).resolve().parents[1]
CENTRAL = json.loads((ROOT / "designs/ls18to33_c1p2/sizes.json").read_text())


@pytest.mark.parametrize("value", ["0", "-1.2", "10.5", "abc", "", None, "nan", "inf", True])
def test_a_load_outside_0_1_to_10_pf_or_not_a_number_is_refused(value):
    with pytest.raises(loads.LoadError, match="not a number of pF from 0.1 to 10"):
        loads.parse(value)


@pytest.mark.parametrize("load, name", [(0.1, "ls18to33_c0p1"), (0.5, "ls18to33_c0p5"), (1.2, "ls18to33_c1p2"),
                                        (2.2, "ls18to33_c2p2"), (5, "ls18to33_c5p0"), ("10", "ls18to33_c10p0"),
                                        (0.25, "ls18to33_c0p25")])
def test_each_accepted_load_names_its_cell_and_back(load, name):
    assert loads.cell_name(load) == name
    assert loads.load_of(name) == loads.parse(load)


@pytest.mark.parametrize("name", ["ls18to33", "ls18to33_c5", "ls18to33_c05p0", "ls18to33_c10p5", "nokit_c1p2"])
def test_a_garbled_cell_name_is_refused(name):
    with pytest.raises(loads.LoadError):
        loads.load_of(name)


@pytest.mark.parametrize("load", [0.5, 5.0])
def test_the_rule_gives_the_locked_files_binding_rows_and_corners(load, tmp_path):
    path = tmp_path / "derived.toml"
    path.write_text(loads.derived_text(load))
    derived, locked = spec.read(path), spec.read(ROOT / loads.LOCKED[load])
    assert [corner.params for corner in derived.corners] == [corner.params for corner in locked.corners]
    keys = lambda row: (row.name, row.figure, row.min, row.max, row.unit, row.at, row.samples, row.corners)
    assert [keys(row) for row in derived.binding()] == [keys(row) for row in locked.binding()]
    assert derived.row("iavg").max == pytest.approx(2.5 * load * 3.3 * 2)


def test_a_load_without_a_locked_file_gets_derived_limits_marked_not_signed_off(tmp_path):
    path, is_locked = loads.limits_path(2.2, tmp_path)
    assert not is_locked and path == tmp_path / "ls18to33_c2p2.limits.toml"
    text = path.read_text()
    assert "NOT SIGNED OFF" in text.splitlines()[0]
    limits = spec.read(path)
    loads.check(limits, 2.2)
    assert limits.row("iavg").max == pytest.approx(36.3)
    assert loads.limits_path(5, tmp_path) == (ROOT / "signoff/ls18to33_c5p0.limits.toml", True)


def test_sizes_whose_load_disagrees_with_their_limits_are_refused():
    sizes = copy.deepcopy(CENTRAL)
    sizes["cload_pf"] = 5.0
    with pytest.raises(optimise.SizingError, match="ls18to33.limits.toml is for 1.2 pF, the sizes for 5 pF"):
        optimise.limits_of(sizes, ROOT / "signoff/ls18to33.limits.toml")
    path, limits = optimise.limits_of(sizes)
    assert path == ROOT / "signoff/ls18to33_c5p0.limits.toml" and limits.row("iavg").max == 82.5


@pytest.mark.parametrize("args, says", [(["--cload", "0"], "not a number of pF"),
                                        (["--cload", "10.5"], "not a number of pF"),
                                        (["--cload", "abc"], "not a number of pF"),
                                        (["--cload", ""], "not a number of pF"),
                                        (["--cell", "ls18to33_c5p0", "--cload", "0.5"], "different cells"),
                                        (["--cell", "ls18to33_c5"], "not a cell name")])
def test_the_command_refuses_a_bad_load_and_writes_nothing(args, says, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(optimise, "size", lambda *a, **k: pytest.fail("a sizing was started"))
    out = tmp_path / "sizes.json"
    assert cli.main(["size", "ls18to33", *args, "--search", "--out", str(out), "--work", str(tmp_path)]) == 1
    assert says in capsys.readouterr().err and not out.exists()


def test_the_start_for_another_load_scales_the_chain_and_stays_in_the_searched_space():
    start = optimise.starting_sizes(CENTRAL, 5.0)
    assert start["cell"] == "ls18to33_c5p0" and start["cload_pf"] == 5.0
    last = start["chain"]["stages"][-1]["p"]
    central = CENTRAL["chain"]["stages"][-1]["p"]
    assert last["w"] * last["nf"] == pytest.approx(central["w"] * central["nf"] * 5 / 1.2, rel=0.01)
    bounds = optimise.space(5.0)
    params = optimise.params_of(start, bounds)
    assert all(bounds[key][0] <= value <= bounds[key][1] for key, value in params.items())
    assert optimise.space(1.2) == optimise.SPACE


def test_the_command_says_when_a_load_has_no_locked_limits(tmp_path, capsys, monkeypatch):
    started = []
    monkeypatch.setattr(optimise, "size", lambda start, out, *a, **k: started.append((start["cell"], out)) or out)
    assert cli.main(["size", "ls18to33", "--cload", "2.2", "--search", "--out", str(tmp_path / "s.json"),
                     "--work", str(tmp_path)]) == 0
    assert "NOT SIGNED OFF" in capsys.readouterr().out
    assert started == [("ls18to33_c2p2", tmp_path / "s.json")]
