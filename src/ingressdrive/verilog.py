"""Writes the behavioural Verilog model of a level-shifter cell from the delays of its sign-off run and the shortest
IN pulses that it passes."""

import argparse
import sys
from pathlib import Path

from . import kit, loads, values
from .values import volts

CELL = "ls18to33_c1p2"  # the central cell
ROWS = ("tplh", "tphl")
PULSES = {"pulse_high": "tplh", "pulse_low": "tphl"}  # each pulse's width is taken at the points of that delay
TYPICAL = ("tt", 27.0, 1.8, 3.3, None)


# a values file that can't be read, or that does not give every delay the model needs
ValuesError = values.ValuesError


def point(where):
    """signoff's 'where' of a delay ('ss temp=85 vdd=1.62 vddh=3.0') as (process, temp, vdd, vddh, sample), or
    None for a point off the grid (read by ingressdrive.values)."""
    try:
        process, at, sample = values.parse_where(where)
    except values.ValuesError:
        return None
    if process not in kit.PROCESSES or set(at) != {"temp", "vdd", "vddh"}:
        return None
    return (process, at["temp"], at["vdd"], at["vddh"], sample)


def label(key):
    process, temp, vdd, vddh, sample = key
    text = f"{process}, {temp:g} C, VDDL {volts(vdd)} V, VDDH {volts(vddh)} V"
    return text if sample is None else f"{text}, sample {sample}"


def read(path, rows=ROWS):
    """{row: {point: ns}} of the rows (tplh and tphl) of signoff's spec/values.csv at path, read whole by
    ingressdrive.values. Every value must stand at a point of the grid of its own, in ns and above 0."""
    found = {row: {} for row in rows}
    for entry in values.read(path):
        if entry.row not in rows:
            continue
        key = point(entry.where)
        if key is None:
            raise ValuesError(f"{path}: {entry.row} at {entry.where!r}, which is no point of the grid")
        if entry.unit != "ns":
            raise ValuesError(f"{path}: {entry.row} in {entry.unit!r}, not ns")
        if entry.value <= 0:
            raise ValuesError(f"{path}: {entry.row} of {entry.value:g} ns")
        if key in found[entry.row]:
            raise ValuesError(f"{path}: a second {entry.row} at {entry.where}")
        found[entry.row][key] = entry.value

    for row in rows:
        if not found[row]:
            raise ValuesError(f"{path} holds no value of row {row}")
        if TYPICAL not in found[row]:
            raise ValuesError(f"{path} holds no {row} at the typical point ({label(TYPICAL)})")
    return found


def read_pulses(path):
    """{row: {point: ns}} of the rows pulse_high and pulse_low that ingressdrive.pulses writes."""
    return read(path, tuple(PULSES))


def delays(found):
    """{"typical" | "least" | "greatest": {row: (ps, point)}} of read()."""
    chosen = {"typical": {}, "least": {}, "greatest": {}}
    for row in ROWS:
        values = found[row]
        keys = {"typical": TYPICAL, "least": min(values, key=values.get), "greatest": max(values, key=values.get)}
        for name, key in keys.items():
            chosen[name][row] = (round(values[key] * 1000, 3), key)
    return chosen


def widths(picked, pulses, path):
    """{"typical" | "least" | "greatest": {row: (ps, point)}} of the pulse widths at the points of the delays of
    delays(). Each width must lie above the amount by which its delay exceeds the other, or a kept pulse would
    bring OUT's edges out of order, and below its delay, since the model keeps or drops a pulse before OUT moves."""
    chosen = {}
    for name, at in picked.items():
        chosen[name] = {}
        for row, delay in PULSES.items():
            ps, key = picked[name][delay]
            if key not in pulses[row]:
                raise ValuesError(f"{path} holds no {row} at {label(key)}, the point of the {name} {delay}")
            width = round(pulses[row][key] * 1000, 3)
            other = at[ROWS[1 - ROWS.index(delay)]][0]
            if not width > ps - other:
                raise ValuesError(f"{path}: {row} of {width:.3f} ps at {label(key)} is not above {delay} less the "
                                  f"other delay ({ps - other:.3f} ps), so OUT's edges would come out of order")
            if not width < ps:
                raise ValuesError(f"{path}: {row} of {width:.3f} ps at {label(key)} is not below {delay} "
                                  f"({ps:.3f} ps)")
            chosen[name][row] = (width, key)
    return chosen


def _localparams(chosen, indent="    "):
    return "\n".join(f"{indent}localparam real {row.upper()} = {ps:.3f};  // {label(key)}"
                     for row, (ps, key) in chosen.items())


def model(found, values, pulses, pulses_path, out, cell=CELL):
    """The text of cell's model, its first line naming the command, the values file and the pulses file."""
    picked = delays(found)
    kept = widths(picked, pulses, pulses_path)
    counts = " and ".join(f"{len(found[row])} values of {row}" for row in ROWS)
    named = "" if cell == CELL else f" --cell {cell}"
    blocks = {name: _localparams({**picked[name], **kept[name]}) for name in picked}
    return TEMPLATE.format(
        command=f"python -m ingressdrive.verilog{named} --values {values} --pulses {pulses_path} --out {out}",
        values=values, pulses=pulses_path, cell=cell, load=f"{loads.load_of(cell):g}", counts=counts, **blocks)


TEMPLATE = """\
// Generated by `{command}` from {values} and {pulses}; do not edit.
// Behavioural model of {cell}, the 1.8 V to 3.3 V level shifter into {load} pF. OUT follows IN in phase,
// rising after TPLH and falling after TPHL. An IN pulse shorter than PULSE_HIGH (high) or PULSE_LOW (low)
// is dropped, since the cell's OUT then stays short of half VDDH. A longer one reaches OUT with the same
// two delays, so near those widths OUT's pulse is wider than the cell's runt. With USE_POWER_PINS, OUT is
// driven only where the cell was shown to hold it, which is low while VDDH is up and VDDL absent after a
// power-up with VDDH first, and high through a VDDL dropout that begins with OUT high, for as long as was
// measured. Elsewhere without both supplies OUT is x.
`timescale 1ps/1fs

module {cell} #(
    parameter real VDDH_RAMP_US = 10.0
) (
    input wire IN,
    output wire OUT
`ifdef USE_POWER_PINS
  , input wire VDDL
  , input wire VDDH
  , input wire VSS
`endif
);

    // Delays and pulse widths in ps, typical or at the least or greatest of {counts}
`ifdef LS18TO33_MIN
{least}
`elsif LS18TO33_MAX
{greatest}
`else
{typical}
`endif

`ifdef LS18TO33_MIN
`ifdef LS18TO33_MAX
    initial begin
        $display("{cell}: LS18TO33_MIN and LS18TO33_MAX are both defined");
        $finish;
    end
`endif
`endif

    // The VDDL-absent detector arms on VDDH ramps of up to 1 ms, and OUT stayed high through VDDL dropouts
    // of 1 ms with IN high. Neither was shown for longer, so past them OUT is x.
    localparam real RAMP_SHOWN_US = 1000.0;
    localparam real DROPOUT_SHOWN_PS = 1.0e9;

    // Supplies
`ifdef USE_POWER_PINS
    wire high_up = (VDDH === 1'b1) && (VSS === 1'b0);
    wire low_up = VDDL === 1'b1;
    wire low_off = VDDL === 1'b0;
`else
    wire high_up = 1'b1;
    wire low_up = 1'b1;
    wire low_off = 1'b0;
`endif

    reg level = 1'bx;
    reg high_before = 1'b0;
    reg low_before = 1'b0;
    reg high_first = 1'b0;
    reg dropped = 1'b0;
    reg held = 1'bx;
    reg hold_over = 1'b0;

    always @(IN or high_up or low_up or low_off or hold_over) begin
        // Supply events
        if (!high_up) begin
            high_first = 1'b0;
            dropped = 1'b0;
        end else if (!high_before) begin
            high_first = low_off;
        end else if (low_before && !low_up) begin
            // IN falls with VDDL in the same step, so the state is taken from OUT, not from IN.
            dropped = 1'b1;
            held = (OUT === 1'b1) ? 1'b1 : 1'bx;
        end
        if (low_up) begin
            high_first = 1'b0;
            dropped = 1'b0;
        end
        high_before = high_up;
        low_before = low_up;

        // Next level of OUT
        if (!high_up)
            level = 1'bx;
        else if (low_up)
            level = (IN === 1'b1) ? 1'b1 : (IN === 1'b0) ? 1'b0 : 1'bx;
        else if (!low_off)
            level = 1'bx;
        else if (high_first)
            level = (VDDH_RAMP_US <= RAMP_SHOWN_US) ? 1'b0 : 1'bx;
        else if (dropped && !hold_over)
            level = held;
        else
            level = 1'bx;
    end

    // Dropout hold
    always @(posedge dropped) begin : hold
        hold_over = 1'b0;
        #(DROPOUT_SHOWN_PS) hold_over = 1'b1;
    end

    always @(negedge dropped) begin
        disable hold;
        hold_over = 1'b0;
    end

    // Pulses and delays
    // The inertial delay of kept drops a pulse shorter than its width. The rest of each delay is a transport
    // delay, so that a pulse that is kept reaches OUT whole even where it is shorter than TPLH or TPHL.
    localparam real X_REST = ((TPLH < TPHL) ? TPLH : TPHL) - ((PULSE_HIGH < PULSE_LOW) ? PULSE_HIGH : PULSE_LOW);
    wire kept;
    reg out_level = 1'bx;

    assign #(PULSE_HIGH, PULSE_LOW) kept = level;

    always @(kept)
        case (kept)
            1'b1: out_level <= #(TPLH - PULSE_HIGH) 1'b1;
            1'b0: out_level <= #(TPHL - PULSE_LOW) 1'b0;
            default: out_level <= #(X_REST) 1'bx;
        endcase

    assign OUT = out_level;

endmodule
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.verilog",
                                     description="writes the behavioural Verilog model of a level-shifter cell")
    parser.add_argument("--cell", default=CELL, help=f"the cell (default {CELL})")
    parser.add_argument("--values", required=True, type=Path,
                        help="signoff's spec/values.csv of the cell's sign-off run, or its rows tplh and tphl")
    parser.add_argument("--pulses", required=True, type=Path,
                        help="the shortest IN pulses that the cell passes, as ingressdrive.pulses writes them")
    parser.add_argument("--out", required=True, type=Path, help="the model to write")
    args = parser.parse_args(argv)
    try:
        loads.load_of(args.cell)
        text = model(read(args.values), args.values, read_pulses(args.pulses), args.pulses, args.out, args.cell)
    except (ValuesError, loads.LoadError) as error:
        print(f"ingressdrive.verilog: {error}; nothing written", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
