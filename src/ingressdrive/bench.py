"""Runs one of the project's bench decks at one PVT point with ngspice, and reads its figures.

A run is built the way signoff builds its runs (ingressdrive: architecture, section 4): the
kit's model lines for the process and the temperature first, then the cells (the schematic
under test and the sky130_fd_sc_hd cells the bench instantiates, copied out of the kit's
library into the run folder), then the bench, then the point's .param lines AFTER the bench,
since ngspice keeps the last .param and a default left in a bench would otherwise win
silently. Each run folder has its own .spiceinit (one thread); ingressdrive.ngspice runs it.

The bench prints its figures as "name = number" lines. Any ngspice error fails the run,
except a failed measure whose name the caller lists in may_fail (as a bench's may_fail in
the signoff configuration); a wanted figure that is missing, printed twice or not a finite
number fails it too.
"""

import re
from pathlib import Path

from . import kit, ngspice

# ngspice.SPICEINIT (the kit's init, one thread) and ten digits in printed figures, as signoff prints them
SPICEINIT = (*ngspice.SPICEINIT, "set numdgt=10")
HD_PREFIX = "sky130_fd_sc_hd__"


class BenchError(RuntimeError):
    """A run that failed, or whose printed figures can't be read."""


def parse_figures(text, wanted=()):
    """ngspice.figures, failing as a BenchError."""
    try:
        return ngspice.figures(text, wanted)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def hd_library():
    return kit.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def hd_cells(text, library_text=None):
    """The .subckt blocks of the sky130_fd_sc_hd cells that text instantiates, and those they instantiate."""
    library_text = library_text if library_text is not None else hd_library().read_text()
    blocks = {match[1]: match[0] for match in
              re.finditer(rf"^\.subckt ({HD_PREFIX}\w+)\b.*?^\.ends\b.*?$", library_text, re.S | re.M | re.I)}
    wanted = []

    def need(source):
        for line in source.splitlines():
            if line.lstrip().lower().startswith(("x", "+")):
                for name in re.findall(rf"\b({HD_PREFIX}\w+)\b", line):
                    if name not in wanted:
                        if name not in blocks:
                            raise BenchError(f"{name} is not in the kit's sky130_fd_sc_hd library")
                        wanted.append(name)
                        need(blocks[name])

    need(text)
    return "\n".join(blocks[name] for name in wanted)


def deck(bench_text, process, temp, params, title="run", cells="cells.spice", seed=None, rescap=None):
    """The text of one run: models and temperature, cells, the bench (its title line and .end dropped),
    then the point's .param lines. seed: a mismatch sample (the kit's mismatch section and that seed), as
    signoff runs one; None for none. cells: the path the run includes its cells from. rescap: a res/cap
    section of the kit crossed with the process (kit.model_lines)."""
    lines = bench_text.splitlines()
    if not lines:
        raise BenchError("the bench is empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    models = kit.model_lines(process, mismatch=seed is not None, rescap=rescap)
    if seed is not None:
        models.append(f".option seed={seed}")
    return "\n".join([f"* {title}: {process}, {temp} C, " + ", ".join(f"{k}={v}" for k, v in params.items()),
                      *models, f".temp {temp}", f".include {cells}", *body,
                      *(f".param {name}={value}" for name, value in params.items()), ".end", ""])


def read_bench(path):
    """The text of a bench with its own .include files read in, as signoff reads them: a relative path is taken
    from the bench's folder, and an include that is missing fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: can't be read: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line.strip(), re.I)
        if not match:
            lines.append(line)
            continue
        included = path.parent / match[1]
        try:
            lines += [f"* {line.strip()}", *included.read_text().splitlines()]
        except OSError as error:
            raise BenchError(f"{path}: {line.strip()}: {included} can't be read: {error.strerror}") from None
    return "\n".join(lines) + "\n"


def allowed(may_fail):
    """The error patterns that a failed measure of one of the names may_fail matches (a bench's may_fail)."""
    return [rf"^\s*Error: measure\s+{re.escape(name)}\s" for name in may_fail]


def run(bench_path, netlists, process, temp, params, folder, wanted=(), may_fail=(), seed=None):
    """Runs the bench deck at (process, temp, params) on the given cell netlists in folder, and returns
    its figures (the wanted ones, or all). params holds vdd and the bench's parameters (vddh, cload); seed picks
    a mismatch sample, as `deck` does."""
    bench_path = Path(bench_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench_text = read_bench(bench_path)
    cells = [Path(path).read_text() for path in netlists]
    (folder / "cells.spice").write_text("\n".join([*cells, hd_cells(bench_text)]) + "\n")
    allow = allowed(may_fail)
    try:
        output = ngspice.run(deck(bench_text, process, temp, params, title=bench_path.name, seed=seed), folder,
                             "run.sp", init=SPICEINIT, allow=allow)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    (folder / "run.log").write_text(output)
    try:
        return parse_figures(output, wanted)
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / 'run.log'}") from None
