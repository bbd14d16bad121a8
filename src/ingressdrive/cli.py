"""python -m ingressdrive COMMAND DESIGN [--out FOLDER]: the steps the Makefile calls.

    netlist ls18to33 --out build/views   writes FOLDER/CELL/CELL.spice from designs/ls18to33/sizes.json
    layout  ls18to33 --out build/gds     writes FOLDER/CELL.gds
    lef     ls18to33 --gds G --out build/views   writes FOLDER/CELL/CELL.lef from the GDS
    size    ls18to33 --replay --out build/sizes/ls18to33.json [-j N]
                                         repeats the committed search of designs/ls18to33/sizes.json (make)
    size    ls18to33 --search --out designs/ls18to33/sizes.json [-j N] [--trials T] [--seed S] [--rounds R]
                                         searches, sweeps and writes the sizes (make size)
    crossings ls18to33 [-j N]            runs the crossings study and writes its table (make crossings)
"""

import argparse
import sys
from pathlib import Path

from . import circuit, netlist


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["crossings"]:
        from . import crossings
        return crossings.main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m ingressdrive")
    parser.add_argument("command", choices=["netlist", "layout", "lef", "size"])
    parser.add_argument("design")
    parser.add_argument("--sizes", help="sizes file (default designs/DESIGN/sizes.json)")
    parser.add_argument("--gds", help="the layout a LEF is written from")
    parser.add_argument("--out", required=True, type=Path)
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
    try:
        sizes = Path(args.sizes or Path("designs", args.design, "sizes.json"))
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


def _size(args, parser):
    from . import optimise
    if args.replay == args.search:
        parser.error("size needs one of --replay and --search")
    if args.j < 1:
        parser.error("-j needs at least one worker")
    sizes = Path(args.sizes or Path("designs", args.design, "sizes.json"))
    try:
        if args.design != "ls18to33":
            raise optimise.SizingError(f"no sizing for {args.design!r}; known: ls18to33")
        def progress(line):
            print(line, flush=True)

        if args.replay:
            path = optimise.replay(sizes, args.out, args.work / "replay", args.j, progress)
        else:
            start = circuit.read_sizes(sizes)
            circuit.ls18to33(start)  # a start that is no buildable cell fails here, before any run
            path = optimise.size(start, args.out, args.work / "search", args.j, seed=args.seed, trials=args.trials,
                                 batch_size=args.batch, rounds=args.rounds, progress=progress)
    except (optimise.SizingError, circuit.SizesError) as error:
        print(f"ingressdrive size: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0
