"""The shortest IN pulses that a level-shifter cell passes to OUT, at the points of its Verilog model's delays."""

import argparse
import concurrent.futures
import itertools
import sys
from pathlib import Path

from . import bench, loads, values, verilog

ROOT = Path(__file__).resolve().parents[2]
BENCH = "pulse"
ROWS = {"pulse_high": ("tplh", 1), "pulse_low": ("tphl", 0)}  # row: (the delay whose points it takes, sense)
WANTED = ("in_width_ns", "out_peak_pct", "out_end_pct")

# A pulse reaches OUT when OUT crosses half VDDH, as the delays count an edge. OUT must be back within 10 % of
# its rail by the end of the run, or the run is undecided.
HALF_PCT = 50.0
BACK_PCT = 10.0

# The width at the buffer's input is bisected between these, by count: 11 halvings of 1.75 ns leave 0.9 ps.
LEAST_NS = 0.25
GREATEST_NS = 2.0
HALVINGS = 11


class PulseError(RuntimeError):
    """A search that can't give a width: a bracket that does not hold, a run that can't be read or is undecided."""


def search(measure, least=LEAST_NS, greatest=GREATEST_NS, halvings=HALVINGS):
    """(IN width of the shortest pulse that reached OUT, IN width of the longest that did not), in ns at the cell's
    pin, by bisecting the width at the buffer's input. measure(width_ns) gives the pulse bench's in_width_ns,
    out_peak_pct and out_end_pct."""

    def reaches(width):
        in_width, peak, end = measure(width)
        if end > BACK_PCT:
            raise PulseError(f"OUT ends at {end:.1f} % toward a pulse of {width:.4f} ns, not back at its rail")
        return peak > HALF_PCT, in_width

    passed, dropped = reaches(least), reaches(greatest)
    if passed[0]:
        raise PulseError(f"a pulse of {least:g} ns at the buffer's input already reaches OUT")
    if not dropped[0]:
        raise PulseError(f"a pulse of {greatest:g} ns at the buffer's input does not reach OUT")
    shortest, longest = dropped[1], passed[1]

    for _step in range(halvings):
        middle = (least + greatest) / 2
        reached, in_width = reaches(middle)
        if reached:
            greatest, shortest = middle, in_width
        else:
            least, longest = middle, in_width

    if not longest < shortest:
        raise PulseError(f"the IN width of the shortest pulse that reached OUT ({shortest:.6f} ns) is not above "
                         f"that of the longest that did not ({longest:.6f} ns)")
    return shortest, longest


def points(found):
    """{row: [point, ...]} of the rows of ROWS: the points of the typical, least and greatest value of their delay
    in verilog.read's values, without repeats."""
    chosen = verilog.delays(found)
    return {row: list(dict.fromkeys(chosen[name][delay][1] for name in ("typical", "least", "greatest")))
            for row, (delay, _sense) in ROWS.items()}


def where(key):
    """signoff's 'where' of a point of verilog.point."""
    process, temp, vdd, vddh, _sample = key
    return f"{process} temp={temp:g} vdd={values.volts(vdd)} vddh={values.volts(vddh)}"


def run_name(key):
    process, temp, vdd, vddh, _sample = key
    return f"{process}_{temp:g}C_{values.volts(vdd)}V_{values.volts(vddh)}V"


def measure_at(deck, cell, netlist, row, key, folder):
    """measure(width_ns) of search for row at the point key: one run of the pulse bench deck a width, each in a
    folder of its own under folder."""
    process, temp, vdd, vddh, _sample = key
    sense = ROWS[row][1]
    count = itertools.count()

    def measure(width):
        params = {"vdd": values.volts(vdd), "vddh": values.volts(vddh), "cload": f"{loads.load_of(cell):g}p",
                  "tpw": f"{width:.6f}n", "sense": sense}
        try:
            found = bench.run(deck, [netlist], process, temp, params, folder / f"run{next(count):02d}", WANTED)
        except bench.BenchError as error:
            raise PulseError(str(error)) from None
        return tuple(found[name] for name in WANTED)

    return measure


def write(out, found, note):
    lines = [values.NOTE + note, ",".join(values.COLUMNS)]
    lines += [f"{row},{where(key)},{width:.6f},ns,layout" for (row, key), width in found.items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.pulses",
                                     description="writes the shortest IN pulses that a cell passes to OUT")
    parser.add_argument("--cell", default=verilog.CELL, help=f"the cell (default {verilog.CELL})")
    parser.add_argument("--values", required=True, type=Path,
                        help="the values the cell's model takes its delays from, whose points are searched")
    parser.add_argument("--netlist", required=True, type=Path, help="the cell as signoff extracts it")
    parser.add_argument("--out", required=True, type=Path, help="the file to write")
    parser.add_argument("--folder", type=Path, help="where the runs go (default build/pulses/CELL)")
    parser.add_argument("-j", type=int, default=2, help="searches at once")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "pulses" / args.cell
    command = (f"python -m ingressdrive.pulses --cell {args.cell} --values {args.values} --netlist {args.netlist} "
               f"--out {args.out}")
    try:
        loads.load_of(args.cell)
        if not args.netlist.is_file():
            raise PulseError(f"{args.netlist} is missing")
        wanted = [(row, key) for row, keys in points(verilog.read(args.values)).items() for key in keys]

        # the deck is written once, before any search reads it
        deck = loads.bench_path(BENCH, args.cell)
        with concurrent.futures.ThreadPoolExecutor(max(1, args.j)) as pool:
            runs = {(row, key): pool.submit(search, measure_at(deck, args.cell, args.netlist, row, key,
                                                               folder / f"{row}_{run_name(key)}"))
                    for row, key in wanted}
            found = {}
            for (row, key), run in runs.items():
                try:
                    shortest, longest = run.result()
                except PulseError:
                    pool.shutdown(cancel_futures=True)
                    raise
                found[row, key] = shortest
                print(f"{row} at {verilog.label(key)}: {shortest * 1000:.1f} ps reaches OUT, "
                      f"{longest * 1000:.1f} ps does not")
    except (PulseError, verilog.ValuesError, loads.LoadError) as error:
        print(f"ingressdrive.pulses: {error}; nothing written", file=sys.stderr)
        return 1
    write(args.out, found, f"Generated by `{command}`; do not edit.")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
