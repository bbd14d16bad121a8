"""The limits a sizing is held to, and the load they are for."""

import math
from pathlib import Path

from .. import loads, spec


ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/ls18to33.toml"
LIMITS = "signoff/ls18to33.limits.toml"


class SizingError(RuntimeError):
    """A sizing that cannot go on: a garbled input, an infeasible bound, a failed run, rounds spent."""


def cload_of(sizes):
    """The cell's load in pF from its sizes (cload_pf): a finite number above zero, or a SizingError."""
    value = sizes.get("cload_pf") if isinstance(sizes, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"cload_pf = {value!r} is no load: a number of pF above zero is needed")
    return float(value)


def read_limits(path=None):
    """The locked specification as a spec.Spec; a missing or garbled file is a SizingError."""
    try:
        return spec.read(Path(path) if path else ROOT / LIMITS)
    except spec.SpecError as error:
        raise SizingError(f"the limits can't be used: {error}") from None


def limits_of(sizes, path=None):
    """(path, spec.Spec) of the limits that sizes are sized against: path, or else those of the sizes' load
    (ingressdrive.loads); limits whose corners set another load than the sizes' fail."""
    load = cload_of(sizes)
    try:
        path = Path(path) if path else loads.limits_path(load)[0]
        limits = read_limits(path)
        loads.check(limits, load)
    except loads.LoadError as error:
        raise SizingError(str(error)) from None
    return path, limits
