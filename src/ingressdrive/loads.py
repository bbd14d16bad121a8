"""The load of a level-shifter cell: its range, the cell's name, and the limits it is sized and signed off against."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CENTRAL = 1.2  # pF: the central cell's load, whose limits file is signoff/ls18to33.limits.toml
LEAST, GREATEST = 0.1, 10.0  # pF
LOCKED = {0.5: "signoff/ls18to33_c0p5.limits.toml", 1.2: "signoff/ls18to33.limits.toml",
          5.0: "signoff/ls18to33_c5p0.limits.toml"}
DERIVED = "build/limits"
BENCHES = "benches/ls18to33"
BUILT_BENCHES = "build/benches"
IAVG_PER_CVF = 2.5  # the average-current row, as a multiple of cload x 3.3 V x 2 MHz
_NAME = re.compile(r"^ls18to33_c(\d+)p(\d+)$")


class LoadError(ValueError):
    """A load outside the library's range, a garbled cell name, or limits for another load."""


def parse(value):
    """The load in pF from text or a number: finite, from 0.1 to 10 pF."""
    try:
        load = float(value) if not isinstance(value, bool) else math.nan
    except (TypeError, ValueError):
        load = math.nan
    if not math.isfinite(load) or not LEAST - 1e-9 <= load <= GREATEST + 1e-9:
        raise LoadError(f"load {value!r} is not a number of pF from {LEAST:g} to {GREATEST:g}")
    return round(load, 6)


def cell_name(load):
    """ls18to33_c0p5 for 0.5 pF, ls18to33_c2p2 for 2.2 pF, ls18to33_c5p0 for 5 pF."""
    text = f"{parse(load):g}"
    if "." not in text:
        text += ".0"
    return "ls18to33_c" + text.replace(".", "p")


def load_of(cell):
    """The load in pF that a cell's name gives (the inverse of cell_name)."""
    match = _NAME.match(str(cell))
    if not match:
        raise LoadError(f"{cell!r} is not a cell name such as ls18to33_c1p2")
    load = parse(f"{match[1]}.{match[2]}")
    if cell_name(load) != cell:
        raise LoadError(f"{cell!r} is not how the load {load:g} pF is named ({cell_name(load)})")
    return load


def locked(load):
    """The locked limits file of a load, or None."""
    found = [path for value, path in LOCKED.items() if abs(value - parse(load)) < 1e-9]
    return found[0] if found else None


def derived_text(load):
    """The limits of a load without a locked file, by the rule the locked ones follow: every row and condition
    as at 1.2 pF, the load in each corner's parameters, and the average current at most 2.5 x cload x 3.3 V x
    2 MHz."""
    load = parse(load)
    text = (ROOT / LOCKED[CENTRAL]).read_text()
    count = text.count('cload = "1.2p"')
    if count == 0:
        raise LoadError(f"{LOCKED[CENTRAL]} sets no cload in its corners")
    text = text.replace('cload = "1.2p"', f'cload = "{load:g}p"')
    iavg = round(IAVG_PER_CVF * load * 3.3 * 2, 6)
    block = re.search(r'(\[\[spec\]\]\nname = "iavg"\n.*?\nmax = )([-\d.]+)', text, re.S)
    if not block:
        raise LoadError(f"{LOCKED[CENTRAL]} has no iavg row with a maximum")
    text = text[:block.start(2)] + f"{iavg:g}" + text[block.end(2):]
    head = (f"# Derived limits of ls18to33 at {load:g} pF, written by ingressdrive.loads: NOT SIGNED OFF. No\n"
            f"# locked specification exists at this load. Every row is that of {LOCKED[CENTRAL]},\n"
            f"# with cload = {load:g}p and iavg at most {IAVG_PER_CVF:g} x cload x 3.3 V x 2 MHz = {iavg:g} uA.\n")
    return head + text


def limits_path(load, folder=None):
    """(path, locked) of the limits a load is sized against: its locked file, or a derived one written under
    build/limits/."""
    found = locked(load)
    if found:
        return ROOT / found, True
    folder = Path(folder) if folder else ROOT / DERIVED
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell_name(load)}.limits.toml"
    path.write_text(derived_text(load))
    return path, False


def check(limits, load):
    """Fails unless every corner of the limits (a spec.Spec) sets cload to the load."""
    loads = set()
    for corner in limits.corners:
        value = str(corner.params.get("cload", ""))
        try:
            loads.add(parse(value.removesuffix("p")))
        except LoadError:
            raise LoadError(f"{limits.path}: corner {corner.name} sets cload {value!r}, not a load in pF") from None
    if loads != {parse(load)}:
        shown = ", ".join(f"{value:g} pF" for value in sorted(loads)) or "no load"
        raise LoadError(f"{limits.path} is for {shown}, the sizes for {parse(load):g} pF")


def bench_text(text, cell):
    """A bench of the central cell with its one instance of ls18to33_c1p2 made an instance of cell."""
    central = cell_name(CENTRAL)
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if re.search(rf"\b{central}\b", line)]
    if len(found) != 1 or not lines[found[0]].lstrip().upper().startswith("X"):
        raise LoadError(f"a bench must instantiate {central} on exactly one line, not {len(found)}")
    load_of(cell)
    lines[found[0]] = re.sub(rf"\b{central}\b", cell, lines[found[0]])
    return "".join(lines)


def bench_path(name, cell):
    """The deck of bench name for cell: the committed one for the central cell, else its copy under build/."""
    if cell == cell_name(CENTRAL):
        return ROOT / BENCHES / f"{name}.sp"
    path = ROOT / BUILT_BENCHES / cell / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bench_text((ROOT / BENCHES / f"{name}.sp").read_text(), cell))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.loads")
    parser.add_argument("cell", help="writes build/benches/CELL/*.sp, the central cell's benches for CELL")
    args = parser.parse_args(argv)
    try:
        for deck in sorted((ROOT / BENCHES).glob("*.sp")):
            print(f"wrote {bench_path(deck.stem, args.cell).relative_to(ROOT)}")
    except LoadError as error:
        print(f"ingressdrive.loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
