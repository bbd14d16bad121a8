"""python -m ingressdrive COMMAND DESIGN [--out FOLDER]: the steps the Makefile calls.

    netlist ls18to33 --out build/views   writes FOLDER/CELL/CELL.spice from designs/ls18to33/sizes.json
    layout  ls18to33 --out build/gds     writes FOLDER/CELL.gds
    lef     ls18to33 --gds G --out build/views   writes FOLDER/CELL/CELL.lef from the GDS
"""

import argparse
import sys
from pathlib import Path

from . import circuit, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive")
    parser.add_argument("command", choices=["netlist", "layout", "lef"])
    parser.add_argument("design")
    parser.add_argument("--sizes", help="sizes file (default designs/DESIGN/sizes.json)")
    parser.add_argument("--gds", help="the layout a LEF is written from")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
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
