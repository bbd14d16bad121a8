"""Runs a deck through batch ngspice, one thread, in a folder of its own, and reads what it prints.

ngspice does not always say a failure in its exit status: a vector that a `let` or `print`
names but that does not exist, or a failed measure, prints "Error: ..." and the run still
exits 0. So a run fails here on a non-zero exit or on any line of its output that starts
with "Error" (any case) or holds "fatal", unless the caller lists that line as allowed.
No time limit is set: a run's length is bounded by the deck (steps, samples), not by seconds.
"""

import math
import re
import subprocess
import tempfile
from pathlib import Path

# The kit's ngspice init (sky130A/libs.tech/combined/spinit) plus one thread a run.
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

_ERROR = re.compile(r"^\s*error\b|fatal", re.I)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class NgspiceError(RuntimeError):
    """An ngspice run that could not start, exited non-zero, or printed an error."""


def run(deck, folder=None, name="deck.sp", init=SPICEINIT, allow=()):
    """Writes deck (text) as folder/name and a .spiceinit of the init lines, runs `ngspice -b name`
    there, and returns its standard output.

    folder: a folder to keep the run in (made if missing); None runs in a temporary folder that
    is removed afterwards. allow: regular expressions; an error line that matches one of them
    (re.search) is tolerated, e.g. a measure that a bench may fail.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="ngspice-") as temporary:
            return run(deck, temporary, name, init, allow)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in init))
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise NgspiceError(f"ngspice could not be started: {error}") from None
    output = done.stdout + "\n" + done.stderr
    errors = error_lines(output, allow)
    if done.returncode != 0 or errors:
        shown = "\n  ".join(errors[:8]) or output.strip()[-2000:]
        raise NgspiceError(f"ngspice run of {folder / name} exited {done.returncode}:\n  {shown}")
    return done.stdout


def error_lines(output, allow=()):
    """The lines of a run's output that say it failed (start with "Error", any case, or hold "fatal"), less
    those that match one of the allow patterns (re.search)."""
    return [line.strip() for line in output.splitlines()
            if _ERROR.search(line) and not any(re.search(pattern, line) for pattern in allow)]


def figures(text, wanted=()):
    """{name: value} of every 'name = value' line (one token after '='), and each wanted name checked.

    A figure line whose value is no finite number raises, as does a wanted name that is missing or
    printed more than once. Lines with more after the value (a .meas with from= and to=) are not figures.
    Returns the wanted figures when some are named, else all.
    """
    found, counts = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            figure = float(value)
        except ValueError:
            raise NgspiceError(f"line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise NgspiceError(f"line {number}: {name} = {value} is not a finite number")
        found[name] = figure
        counts[name] = counts.get(name, 0) + 1
    missing = [name for name in wanted if name not in found]
    if missing:
        raise NgspiceError(f"no line 'NAME = number' for {', '.join(missing)}")
    twice = [name for name in wanted if counts[name] > 1]
    if twice:
        raise NgspiceError(f"printed more than once: {', '.join(twice)}")
    return {name: found[name] for name in wanted} if wanted else found
