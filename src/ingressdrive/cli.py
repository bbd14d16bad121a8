"""python -m ingressdrive COMMAND DESIGN [options]: the steps the Makefile calls.

    netlist ls18to33 --sizes S --out build/views       writes FOLDER/CELL/CELL.spice from the sizes S
    layout  ls18to33 --sizes S --out build/gds         writes FOLDER/CELL.gds
    lef     ls18to33 --sizes S --gds G --out build/views   writes FOLDER/CELL/CELL.lef from the GDS
    size    ls18to33 [--cell CELL | --cload PF] --replay --out build/sizes/ls18to33.json [-j N]
                                         repeats the committed search of designs/CELL/sizes.json (make)
    size    ls18to33 [--cell CELL | --cload PF] --search [-j N] [--trials T] [--seed S] [--rounds R]
                                         searches, sweeps and writes designs/CELL/sizes.json (make size)
    crossings ls18to33 [-j N]            runs the crossings study and writes its table (make crossings)
    datasheet CELL ... [--check] [-j N]  writes views/CELL/datasheet.md from the sign-off run (make datasheet)
    sequence [--check]                   writes edrive4's SEL sources and marks from its slot tables

CELL follows the load (ls18to33_c1p2 at 1.2 pF, the default; ls18to33_c5p0 at 5 pF).
"""

import argparse
import sys
from pathlib import Path

from . import circuit, loads, netlist


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["crossings"]:
        from . import crossings
        return crossings.main(argv[1:])
    if argv[:1] == ["datasheet"]:
        from . import datasheet
        return datasheet.main(argv[1:])
    if argv[:1] == ["sequence"]:
        from . import sequence
        return sequence.main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m ingressdrive")
    parser.add_argument("command", choices=["netlist", "layout", "lef", "size"])
    parser.add_argument("design")
    parser.add_argument("--sizes", help="sizes file (default designs/CELL/sizes.json)")
    parser.add_argument("--cell", help=f"the cell, named by its load (default {loads.cell_name(loads.CENTRAL)})")
    parser.add_argument("--cload", help="size: the load in pF, 0.1 to 10 (the cell follows it)")
    parser.add_argument("--gds", help="the layout a LEF is written from")
    parser.add_argument("--out", type=Path, help="the folder or file written (size --search: designs/CELL/sizes.json)")
    parser.add_argument("--replay", action="store_true", help="size: repeat the committed search")
    parser.add_argument("--search", action="store_true", help="size: search, sweep and write the sizes")
    parser.add_argument("-j", type=int, default=2, help="size: workers (ngspice runs and extractions at once)")
    parser.add_argument("--work", type=Path, default=Path("build/size"), help="size: folder of the runs")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trials", type=int, default=32)
    parser.add_argument("--batch", type=int, default=4)
    parser.add_argument("--rounds", type=int, default=3)
    args = parser.parse_args(argv)
    if args.command == "size":
        return _size(args, parser)
    if args.out is None:
        parser.error(f"{args.command} needs --out")
    try:
        sizes = Path(args.sizes or Path("designs", args.cell or loads.cell_name(loads.CENTRAL), "sizes.json"))
        cell = circuit.build(args.design, sizes)
        if args.command == "netlist":
            path = netlist.write(cell, args.out / cell.name / f"{cell.name}.spice", source=sizes.as_posix())
        elif args.command == "layout":
            from .layout import cells
            path = cells.write(cell, args.out / f"{cell.name}.gds")
        else:
            from .layout import lef
            if not args.gds:
                parser.error("lef needs --gds")
            path = lef.write(cell, Path(args.gds), args.out / cell.name / f"{cell.name}.lef")
    except (circuit.SizesError, OSError, ValueError, RuntimeError) as error:
        print(f"ingressdrive {args.command}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _cell(args):
    """The cell that --cell or --cload names (both must agree), the central one by default."""
    if args.cload is not None:
        cell = loads.cell_name(loads.parse(args.cload))
        if args.cell and args.cell != cell:
            raise loads.LoadError(f"--cell {args.cell} and --cload {args.cload} name different cells")
        return cell
    cell = args.cell or loads.cell_name(loads.CENTRAL)
    loads.load_of(cell)
    return cell


def _size(args, parser):
    from . import optimise
    if args.replay == args.search:
        parser.error("size needs one of --replay and --search")
    if args.j < 1:
        parser.error("-j needs at least one worker")
    try:
        if args.design != "ls18to33":
            raise optimise.SizingError(f"no sizing for {args.design!r}; known: ls18to33")
        cell = _cell(args)
        load = loads.load_of(cell)
        sizes = Path(args.sizes or Path("designs", cell, "sizes.json"))
        limits, locked = loads.limits_path(load)
        if not locked:
            print(f"{cell}: no locked limits at {load:g} pF; sized against {limits}, derived by the rule of the "
                  f"locked files: NOT SIGNED OFF", flush=True)

        def progress(line):
            print(line, flush=True)

        if args.replay:
            if args.out is None:
                parser.error("size --replay needs --out")
            path = optimise.replay(sizes, args.out, args.work / cell / "replay", args.j, progress)
        else:
            if sizes.exists():
                start = circuit.read_sizes(sizes)
            else:
                central = Path("designs", loads.cell_name(loads.CENTRAL), "sizes.json")
                start = optimise.starting_sizes(circuit.read_sizes(central), load)
                print(f"{sizes} is missing: starting from {central}, its chain scaled to {load:g} pF", flush=True)
            if optimise.cload_of(start) != load or start.get("cell") != cell:
                raise optimise.SizingError(f"{sizes} holds {start.get('cell')} at {start.get('cload_pf')} pF, "
                                           f"not {cell}")
            circuit.ls18to33(start)  # a start that is no buildable cell fails here, before any run
            out = args.out or Path("designs", cell, "sizes.json")
            out.parent.mkdir(parents=True, exist_ok=True)
            path = optimise.size(start, out, args.work / cell / "search", args.j, seed=args.seed,
                                 trials=args.trials, batch_size=args.batch, rounds=args.rounds, progress=progress)
    except (optimise.SizingError, circuit.SizesError, loads.LoadError) as error:
        print(f"ingressdrive size: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0
