"""Post script of a bench run: the delays read again from its raw file, and their gap to ngspice's .meas."""

import argparse
import os
import sys
from pathlib import Path

from . import edges, ngspice, raw

BENCHES = {"delay": {"raw": "delay.raw", "log": "run.log", "half_period": 10e-9,
                     "figures": ("tplh_ns", "tphl_ns", "trise_ns", "tfall_ns")}}


class PostError(RuntimeError):
    """A run whose raw file, log or levels cannot give the figures."""


def gap_ps(measured, parsed):
    """The largest |parsed - measured| over the figures both hold (ns), in ps; a figure missing from either fails."""
    missing = sorted(set(measured) ^ set(parsed))
    if missing or not measured:
        raise PostError(f"the figures differ in name: {', '.join(missing) or 'none given'}")
    return max(abs(parsed[name] - measured[name]) for name in measured) * 1e3


def delay(folder, vdd, vddh):
    """{parser_NAME: value, parser_gap_ps: gap} of one delay-bench run in folder."""
    setup = BENCHES["delay"]
    folder = Path(folder)
    try:
        log = (folder / setup["log"]).read_text()
    except OSError as error:
        raise PostError(f"{folder / setup['log']}: can't be read: {error.strerror}") from None
    try:
        measured = ngspice.figures(log, setup["figures"])
        waves = raw.vectors(folder / setup["raw"], ["v(in)", "v(out)"])
        parsed = edges.delay_figures(waves["time"], waves["v(in)"], waves["v(out)"], vdd, vddh,
                                     setup["half_period"])
    except (ngspice.NgspiceError, raw.RawError, edges.EdgeError) as error:
        raise PostError(str(error)) from None
    out = {f"parser_{name}": parsed[name] for name in setup["figures"]}
    out["parser_gap_ps"] = gap_ps(measured, parsed)
    return out


def _level(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PostError(f"{name} = {value!r} is no supply voltage") from None
    if not number > 0:
        raise PostError(f"{name} = {value!r} is no supply voltage")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="VDDL, V (SIGNOFF_VDD)")
    parser.add_argument("--vddh", default=os.environ.get("SIGNOFF_VDDH"), help="VDDH, V (SIGNOFF_VDDH)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: give --dir or set SIGNOFF_DIR")
        found = delay(args.dir, _level(args.vdd, "vdd"), _level(args.vddh, "vddh"))
    except PostError as error:
        print(f"ingressdrive.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
