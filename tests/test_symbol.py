"""The xschem symbol of ls18to33_c1p2, as xschem netlists it and as the generator writes it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ingressdrive import symbol

ROOT = Path(__file__).resolve().parents[1]
CELL = "ls18to33_c1p2"
VIEWS = ROOT / "views" / CELL
NETLIST = VIEWS / f"{CELL}.spice"
CASES = ROOT / "tests/cases/symbol"
COMMAND = f"python -m ingressdrive.symbol views/{CELL}/{CELL}.spice --out views/{CELL}/{CELL}.sym"

PORTS = ["IN", "OUT", "VDDL", "VDDH", "VSS"]
DIRECTIONS = {"IN": "in", "OUT": "out", "VDDL": "inout", "VDDH": "inout", "VSS": "inout"}


def _pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+) pinnumber=(\d+)\}$", text, re.M)


def test_xschem_netlists_the_instance_with_its_nets_in_port_order(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    rc = tmp_path / "xschemrc"
    rc.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                  "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                  f"append XSCHEM_LIBRARY_PATH {{:{VIEWS}}}\n")

    # xschem creates ~/.xschem and records its recent files there, so HOME moves to the temporary folder.
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "--netlist_path", str(tmp_path),
               str(CASES / "top.sch")]
    run = subprocess.run(command, env=dict(os.environ, HOME=str(tmp_path)), stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"xschem exited {run.returncode}\n{run.stdout}{run.stderr}"
    assert not re.search(r"error|unable", run.stdout + run.stderr, re.I), run.stdout + run.stderr

    # xschem orders the nets by the .subckt line of the included netlist, so the pins' own order is tested apart.
    lines = (tmp_path / "top.spice").read_text().splitlines()
    nets = " ".join(f"{port.lower()}_net" for port in PORTS)
    assert f"x1 {nets} {CELL}" in lines
    assert f".include {NETLIST}" in lines


@pytest.mark.parametrize("netlist", [NETLIST, CASES / "continued.spice"], ids=["cell", "continued"])
def test_pins_follow_the_subckt_order(tmp_path, netlist):
    out = tmp_path / f"{netlist.stem}.sym"
    assert symbol.main([str(netlist), "--out", str(out)]) == 0
    assert _pins(out.read_text()) == [(port, DIRECTIONS[port], str(number)) for number, port in enumerate(PORTS, 1)]


def test_committed_symbol_is_up_to_date():
    assert re.search(rf"^\.subckt {CELL} (.*)$", NETLIST.read_text(), re.M).group(1).split() == PORTS
    fresh = symbol.symbol(CELL, symbol.ports(NETLIST.read_text(), CELL), COMMAND, f"views/{CELL}/{CELL}.spice")
    assert (VIEWS / f"{CELL}.sym").read_text() == fresh, f"stale symbol, run {COMMAND}"


@pytest.mark.parametrize("case, message", [("garbled", r"'VDDL=1\.8' is no port name"),
                                           ("no_ports", "names no port"),
                                           ("no_subckt", "has no .subckt no_subckt")])
def test_unusable_subckt_fails_and_writes_nothing(tmp_path, capsys, case, message):
    out = tmp_path / f"{case}.sym"
    assert symbol.main([str(CASES / f"{case}.spice"), "--out", str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()
