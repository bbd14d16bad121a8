"""make size: the sweep of every point after extraction, and the rounds around the search."""

import shutil
import subprocess
from pathlib import Path

from .. import circuit, loads, netlist
from . import points, searching
from .judging import best, feasible, objective_rows
from .limits import ROOT, SizingError, limits_of
from .points import bench_rows, read_values, worst_of_each_row
from .replaying import result
from .runs import BENCHES, MAY_FAIL
from .searching import rejections


def sweep(sizes, folder, workers, limits_path=None):
    """Simulates sizes at every point of every row and the Monte Carlo after extraction, by `signoff sim` on a
    configuration that names the candidate's schematic and layout and includes the limits of its load; returns
    read_values() of its values."""
    from ..layout import cells
    path, limits = limits_of(sizes, limits_path)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = circuit.ls18to33(sizes)
    netlist.write(cell, folder / "cell.spice")
    cells.write(cell, folder / "cell.gds")
    relative = folder.resolve().relative_to(ROOT)
    benches = "".join(f'[[bench]]\nname = "{name}"\ndeck = "{loads.bench_path(name, cell.name).relative_to(ROOT)}"\n' +
                      (f"may_fail = {list(MAY_FAIL[name])!r}\n".replace("'", '"') if name in MAY_FAIL else "") + "\n"
                      for name in BENCHES)
    (folder / "sweep.toml").write_text("\n".join([
        f'include = "{Path(path).resolve().relative_to(ROOT)}"', 'name = "sweep"', "[[cell]]", f'name = "{cell.name}"',
        f'layout = "{relative}/cell.gds"', f'schematic = "{relative}/cell.spice"', 'ports = "IN OUT VDDL VDDH VSS"',
        'parasitics = "rc"', "", benches]))
    done = subprocess.run(["signoff", "sim", str(relative / "sweep.toml"), *BENCHES, "-j", str(workers),
                           "--out", str(relative / "signoff")], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    values = folder / "signoff" / "spec" / "values.csv"
    if not values.exists():
        raise SizingError(f"signoff sim of {folder} gave no values (exit {done.returncode}); see {folder / 'sweep.log'}")
    return read_values(values, bench_rows(limits))


def size(start, out, folder, workers, seed=1, trials=32, batch_size=4, rounds=3, progress=print, limits_path=None):
    """make size: sweeps the starting sizes to choose the inner set by behaviour, then searches, sweeps the result
    and adds each failing point (or mismatch sample, with its seed) to the inner set, for at most rounds rounds;
    writes out only when a sweep finds nothing failing."""
    base = {key: value for key, value in start.items() if key != "sizing"}
    limits_path, limits = limits_of(base, limits_path)
    objective_rows(limits)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)  # no round or sweep of an earlier run is left to be mistaken for this one's
    progress("sweep of the starting sizes")
    inner = points.worst_points(limits, sweep(base, folder / "sweep0", workers, limits_path))
    history = []
    for number in range(1, rounds + 1):
        progress(f"round {number}: {len(inner)} inner points")
        chosen, outcomes, _asked = searching.search(base, inner, seed, trials, batch_size, folder / f"round{number}", workers,
                                          progress, limits_path)
        trial, outcome = best(list(outcomes.items()))
        values = sweep(chosen, folder / f"sweep{number}", workers, limits_path)
        short, failing = points.failing_points(limits, values, keep_margin=True), points.failing_points(limits, values)
        history.append({"round": number, "inner": len(inner), "best_trial": trial, "feasible": feasible(outcome),
                        "objective": outcome["objective"],
                        "short": sorted({f"{name} at {point.key}" for name, point, _v in short}),
                        "failed": sorted({f"{name} at {point.key}" for name, point, _v in failing})})
        # a result short of margin in its sweep is kept only after the last round, and only if it meets the limits
        if not short or (number == rounds and not failing):
            text = result(chosen, base, inner, seed, trials, batch_size, trial, outcome, history,
                          rejections(outcomes))
            Path(out).write_text(text)
            return Path(out)
        inner = sorted(set(inner) | set(worst_of_each_row(limits, short)))
    raise SizingError(f"{rounds} rounds spent and rows still fail: "
                      + "; ".join(f"{entry['round']}: {', '.join(entry['failed'][:6])}" for entry in history))
