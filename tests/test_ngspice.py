"""ingressdrive.ngspice: a run's output, its folder, and the failures that exit 0."""

import pytest

from ingressdrive import ngspice

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
print vb
{extra}
.endc
.end
"""


def test_run_prints_figures_and_keeps_its_folder(tmp_path):
    output = ngspice.run(DIVIDER.format(extra=""), tmp_path / "run")
    assert ngspice.figures(output, ["vb"])["vb"] == pytest.approx(0.75)
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text().splitlines()
    assert (tmp_path / "run/deck.sp").is_file()


def test_error_that_exits_zero_raises():
    with pytest.raises(ngspice.NgspiceError, match="invalid"):
        ngspice.run(DIVIDER.format(extra="let q = i(vnone)\nprint q"))


def test_missing_include_raises():
    with pytest.raises(ngspice.NgspiceError, match="exited 1"):
        ngspice.run(DIVIDER.format(extra="").replace("v1 a 0 1", ".include no_such.spice\nv1 a 0 1"))


def test_allowed_error_is_tolerated():
    deck = DIVIDER.format(extra="tran 1n 10n\nmeas tran never when v(b)=2 rise=1")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck)
    try:
        ngspice.run(deck, allow=[r"measure\s+never"])
    except ngspice.NgspiceError as error:
        pytest.fail(f"an allowed error raised: {error}")


def test_figures_reads_name_equals_value_lines():
    text = "Note: a\nvb = 7.500000e-01\n  tplh_ns = 1.25\nnot a figure = 1 2\nm = 1 from= 2 to= 3\n"
    assert ngspice.figures(text) == {"vb": 0.75, "tplh_ns": 1.25}
    with pytest.raises(ngspice.NgspiceError, match="not a finite number"):
        ngspice.figures(text + "x=nan\n")
