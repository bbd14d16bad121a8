"""Post scripts of bench runs: the delays read again from a raw file with their gap to ngspice's .meas, and the
electrode drive's overlaps, missed slots, dead time, arrival and highest electrode levels from its raw files."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from . import edges, ngspice, raw

BENCHES = {"delay": {"raw": "delay.raw", "log": "run.log", "half_period": 10e-9,
                     "figures": ("tplh_ns", "tphl_ns", "trise_ns", "tfall_ns")},
           "seq": {"raw": "seq.raw", "marks": "benches/edrive4/seq_marks.json"},
           "sweep": {"raw": "sweep.raw", "marks": "benches/edrive4/sweep_marks.json"},
           "powerup": {"raws": ("powerup_hfirst.raw", "powerup_lfirst.raw"), "log": "run.log"},
           "dropout": {"raw": "dropout.raw", "log": "run.log"}}
DECK = "run.sp"  # the deck as signoff writes it into the run's folder
HELD = 1e18  # ns: a source's last level is read as held to here
ELECTRODES = tuple(f"v(e{index})" for index in range(4))
MODES = (4, 2, 1)
DROPOUT_RELEASE_NS = 10e3  # every E low this long after VDDL reaches 0 V
DROPOUT_BACK_NS = 4e3  # overlaps counted to this long after VDDL is back


class PostError(RuntimeError):
    """A run whose raw file, log or levels cannot give the figures."""


def gap_ps(measured, parsed):
    """The largest |parsed - measured| over the figures both hold (ns), in ps; a figure missing from either fails."""
    missing = sorted(set(measured) ^ set(parsed))
    if missing or not measured:
        raise PostError(f"the figures differ in name: {', '.join(missing) or 'none given'}")
    return max(abs(parsed[name] - measured[name]) for name in measured) * 1e3


def delay(folder, vdd, vddh):
    """{parser_NAME: value, parser_gap_ps: gap} of one delay-bench run in folder."""
    setup = BENCHES["delay"]
    folder = Path(folder)
    try:
        log = (folder / setup["log"]).read_text()
    except OSError as error:
        raise PostError(f"{folder / setup['log']}: can't be read: {error.strerror}") from None
    try:
        measured = ngspice.figures(log, setup["figures"])
        waves = raw.vectors(folder / setup["raw"], ["v(in)", "v(out)"])
        parsed = edges.delay_figures(waves["time"], waves["v(in)"], waves["v(out)"], vdd, vddh,
                                     setup["half_period"])
    except (ngspice.NgspiceError, raw.RawError, edges.EdgeError) as error:
        raise PostError(str(error)) from None
    out = {f"parser_{name}": parsed[name] for name in setup["figures"]}
    out["parser_gap_ps"] = gap_ps(measured, parsed)
    return out


def seq(folder, marks_path, vdd, vddh):
    """The replay's figures (edges.seq_figures) of one seq-bench run in folder, with its marks file."""
    marks = read_marks(marks_path, "seq")
    times, electrodes = _waves(Path(folder) / BENCHES["seq"]["raw"], marks["slots"][0]["start_ns"], marks["end_ns"])
    spans = [((slot["start_ns"] + slot["end_ns"]) / 2, slot["channel"]) for slot in marks["slots"]]
    _follows(folder, spans, vdd)
    try:
        return edges.seq_figures(times, electrodes, marks, vddh)
    except edges.EdgeError as error:
        raise PostError(str(error)) from None


def sweep(folder, marks_path, vdd, vddh):
    """The sweep's figures (edges.sweep_figures) of one sweep-bench run in folder, with its marks file."""
    marks = read_marks(marks_path, "sweep")
    times, electrodes = _waves(Path(folder) / BENCHES["sweep"]["raw"], marks["steps"][0]["start_ns"],
                               marks["end_ns"])
    spans = []
    for step in marks["steps"]:
        if step["first_ns"] > step["start_ns"]:
            spans.append(((step["start_ns"] + step["first_ns"]) / 2, step["from"]))
        spans.append(((step["last_ns"] + step["end_ns"]) / 2, step["to"]))
    _follows(folder, spans, vdd)
    try:
        return edges.sweep_figures(times, electrodes, marks["steps"], vddh)
    except edges.EdgeError as error:
        raise PostError(str(error)) from None


def powerup(folder, vddh):
    """The power-up figures of one powerup-bench run in folder: overlaps over both orders' runs, and the highest E
    that must stay low in each order as a share of VDDH (%). With VDDH first, every E must stay low until VDDL
    starts to rise; E1 to E3, which SEL never requests, must stay low throughout either run."""
    times_log = _log_figures(folder, "powerup", ("hfirst_second_up_us", "hfirst_end_us", "lfirst_second_up_us",
                                                 "lfirst_end_us"))
    out = {"overlaps": 0}
    for order, name in zip(("hfirst", "lfirst"), BENCHES["powerup"]["raws"]):
        second_up, end = (times_log[f"{order}_{key}_us"] * 1e3 for key in ("second_up", "end"))
        if not 0 < second_up < end:
            raise PostError(f"{order}: the second supply rises at {second_up:g} ns, outside the run (0 to {end:g} ns)")
        times, electrodes = _waves(Path(folder) / name, 0.0, end)
        end = min(end, times[-1])  # the log's times are rounded
        try:
            out["overlaps"] += len(edges.overlaps(times, electrodes, 0.1 * vddh))
            highest = max(edges.peak(times, values, 0.0, end) for values in electrodes[1:])
            if order == "hfirst":
                highest = max(highest, *(edges.peak(times, values, 0.0, second_up) for values in electrodes))
        except edges.EdgeError as error:
            raise PostError(f"{name}: {error}") from None
        out[f"e_peak_{order}_pct"] = 100 * highest / vddh
    return out


def dropout(folder, vddh, release_ns=DROPOUT_RELEASE_NS, back_ns=DROPOUT_BACK_NS):
    """The dropout figures of one dropout-bench run in folder: e_peak_pct, the highest E[3:0] as a share of VDDH
    (%) from release_ns after VDDL reaches 0 V to the end of its absence, and overlaps from the start of VDDL's
    fall to back_ns after it is back."""
    times_log = _log_figures(folder, "dropout", ("fall_us", "zero_us", "return_us", "back_us", "end_us"))
    fall, zero, rise, back, end = (times_log[f"{key}_us"] * 1e3 for key in ("fall", "zero", "return", "back",
                                                                             "end"))
    if not 0 <= fall < zero < zero + release_ns < rise < back < back + back_ns <= end:
        raise PostError(f"the run's times are out of order: fall {fall:g}, zero {zero:g}, return {rise:g}, "
                        f"back {back:g}, end {end:g} ns")
    times, electrodes = _waves(Path(folder) / BENCHES["dropout"]["raw"], 0.0, end)
    stop = min(back + back_ns, times[-1])  # the log's times are rounded
    try:
        highest = max(edges.peak(times, values, zero + release_ns, rise) for values in electrodes)
        found = edges.overlaps_within(times, electrodes, 0.1 * vddh, fall, stop)
    except edges.EdgeError as error:
        raise PostError(f"{BENCHES['dropout']['raw']}: {error}") from None
    return {"e_peak_pct": 100 * highest / vddh, "overlaps": len(found)}


def _log_figures(folder, name, wanted):
    path = Path(folder) / BENCHES[name]["log"]
    try:
        return ngspice.figures(path.read_text(), wanted)
    except OSError as error:
        raise PostError(f"{path}: can't be read: {error.strerror}") from None
    except ngspice.NgspiceError as error:
        raise PostError(f"{path}: {error}") from None


def _waves(path, start, end):
    """Time in ns and E[3:0] of a run's raw file, which must hold start to end (ns)."""
    try:
        waves = raw.vectors(path, list(ELECTRODES))
    except raw.RawError as error:
        raise PostError(str(error)) from None
    times = [time * 1e9 for time in waves["time"]]
    if len(times) < 2:
        raise PostError(f"{path}: holds {len(times)} points")
    if start < times[0] or end > times[-1] + 1e-3:
        raise PostError(f"{path}: the run holds {times[0]:g} to {times[-1]:g} ns, not {start:g} to {end:g} ns")
    return times, [waves[vector] for vector in ELECTRODES]


def selects(deck_text, vdd):
    """{channel: (times in ns, levels in V)} of the deck's sources VSEL0 to VSEL3, each a PWL or a constant, whose
    levels are numbers, {vdd} or {FRACTION*vdd}."""
    found = {}
    for line in deck_text.splitlines():
        constant = re.match(r"\s*vsel(\d)\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)\s*$", line, re.I)
        if constant:
            level = _volts(constant[2], vdd, constant[1])
            found[int(constant[1])] = ([0.0, HELD], [level, level])
            continue
        match = re.match(r"\s*vsel(\d)\s+\S+\s+\S+\s+pwl\s*\((.*)\)\s*$", line, re.I)
        if not match:
            continue
        words = match[2].split()
        if len(words) < 2 or len(words) % 2:
            raise PostError(f"the deck's VSEL{match[1]} has an odd count of PWL values")
        times, levels = [], []
        for time, level in zip(words[::2], words[1::2]):
            times.append(_ns(time, match[1]))
            levels.append(_volts(level, vdd, match[1]))
        found[int(match[1])] = ([*times, HELD], [*levels, levels[-1]])  # the last level holds
    if sorted(found) != list(range(4)):
        raise PostError(f"the deck holds PWL sources VSEL{sorted(found)}, not VSEL0 to VSEL3")
    return found


def _ns(word, index):
    match = re.fullmatch(r"([-+0-9.eE]+)(n?)", word)
    try:
        return float(match[1]) * (1 if match[2] else 1e9)
    except (TypeError, ValueError):
        raise PostError(f"the deck's VSEL{index} has the time {word!r}") from None


def _volts(word, vdd, index):
    match = re.fullmatch(r"\{(?:([0-9.eE+-]+)\*)?vdd\}", word)
    try:
        return vdd * float(match[1] or 1) if match else float(word)
    except ValueError:
        raise PostError(f"the deck's VSEL{index} has the level {word!r}") from None


def _follows(folder, spans, vdd):
    # A marks file of another sequence than the deck's would give figures of the wrong slots, so the deck's own
    # SEL sources are read in the middle of each span [(ns, channel)] and must select exactly that channel.
    path = Path(folder) / DECK
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"{path}: can't be read: {error.strerror}") from None
    sources = selects(text, vdd)
    for time, channel in spans:
        for index, (times, levels) in sources.items():
            try:
                level = edges.level_at(times, levels, time)
            except edges.EdgeError as error:
                raise PostError(f"{path}: VSEL{index}: {error}") from None
            if (level > vdd / 2) != (index == channel):
                raise PostError(f"the deck's SEL does not follow the marks: at {time:g} ns SEL{index} is "
                                f"{level:.3g} V while the marks select channel {channel}")


# marks files

def read_marks(path, bench):
    """The marks file of bench (seq or sweep), read and checked: times finite, spans in order, channels 0 to 3,
    every change of channel between slots a hand-over, each hand-over and mode change at a slot's start."""
    path = Path(path)
    try:
        marks = json.loads(path.read_text())
    except OSError as error:
        raise PostError(f"{path}: can't be read: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PostError(f"{path}: is not JSON: {error}") from None
    try:
        if not isinstance(marks, dict):
            raise PostError("holds no object")
        if bench == "seq":
            _seq_marks(marks)
        else:
            _sweep_marks(marks)
    except PostError as error:
        raise PostError(f"{path}: {error}") from None
    return marks


def _seq_marks(marks):
    _number(marks, "end_ns")
    if _number(marks, "window_ns") <= 0:
        raise PostError(f"window_ns is {marks['window_ns']!r}")
    slots = _records(marks, "slots", ("start_ns", "end_ns", "channel", "mass", "mode"))
    handovers = _records(marks, "handovers", ("at_ns", "from", "to", "mode_change"), empty=True)
    changes = _records(marks, "mode_changes", ("at_ns", "from_mode", "to_mode"), empty=True)

    # slots
    previous = None
    for number, slot in enumerate(slots):
        where = f"slot {number}"
        start, end = _number(slot, "start_ns", where), _number(slot, "end_ns", where)
        channel = _channel(slot, "channel", where)
        if type(slot["mass"]) is not int or slot["mass"] != channel + 1:
            raise PostError(f"{where}: mass {slot['mass']!r} is not channel {channel} + 1")
        _mode(slot, "mode", where)
        if not start < end or previous is not None and start < previous["end_ns"]:
            raise PostError(f"{where} ({start:g} to {end:g} ns) is empty or out of order")
        previous = slot
    if slots[-1]["end_ns"] > marks["end_ns"]:
        raise PostError(f"the last slot ends at {slots[-1]['end_ns']:g} ns, after end_ns {marks['end_ns']:g}")

    # hand-overs and mode changes at slot boundaries
    change_times = []
    for number, change in enumerate(changes):
        where = f"mode change {number}"
        at = _number(change, "at_ns", where)
        before, after = _boundary(slots, at, where)
        if (_mode(change, "from_mode", where), _mode(change, "to_mode", where)) != (before["mode"], after["mode"]):
            raise PostError(f"{where} at {at:g} ns is from {change['from_mode']} to {change['to_mode']}, the slots "
                            f"from {before['mode']} to {after['mode']}")
        change_times.append(at)
    handed = []
    for number, handover in enumerate(handovers):
        where = f"hand-over {number}"
        at = _number(handover, "at_ns", where)
        before, after = _boundary(slots, at, where)
        if (_channel(handover, "from", where), _channel(handover, "to", where)) != (before["channel"],
                                                                                  after["channel"]) \
                or before["channel"] == after["channel"]:
            raise PostError(f"{where} at {at:g} ns is from {handover['from']} to {handover['to']}, the slots from "
                            f"{before['channel']} to {after['channel']}")
        changed = _near(at, change_times)
        if handover["mode_change"] is not changed:
            raise PostError(f"{where} at {at:g} ns: mode_change is {handover['mode_change']!r}, and "
                            f"{'a' if changed else 'no'} mode change is listed there")
        handed.append(at)
    for before, after in zip(slots, slots[1:]):
        if before["channel"] != after["channel"] and not _near(after["start_ns"], handed):
            raise PostError(f"the channel changes at {after['start_ns']:g} ns with no hand-over")
        if before["mode"] != after["mode"] and not _near(after["start_ns"], change_times):
            raise PostError(f"the mode changes at {after['start_ns']:g} ns with no mode change")


def _sweep_marks(marks):
    _number(marks, "end_ns")
    steps = _records(marks, "steps", ("start_ns", "end_ns", "first_ns", "last_ns", "from", "via", "to", "spacing_ns"))
    previous = None
    for number, step in enumerate(steps):
        where = f"step {number}"
        start, end, first, last, spacing = (_number(step, key, where)
                                            for key in ("start_ns", "end_ns", "first_ns", "last_ns", "spacing_ns"))
        for key in ("from", "via", "to"):
            _channel(step, key, where)
        if not start <= first <= last < end or previous is not None and start < previous["end_ns"]:
            raise PostError(f"{where} ({start:g}, {first:g}, {last:g}, {end:g} ns) is out of order")
        if spacing < 0 or not math.isclose(last - first, spacing, abs_tol=1e-6):
            raise PostError(f"{where}: last_ns - first_ns is {last - first:g} ns, spacing_ns {spacing:g}")
        previous = step
    if steps[-1]["end_ns"] > marks["end_ns"]:
        raise PostError(f"the last step ends at {steps[-1]['end_ns']:g} ns, after end_ns {marks['end_ns']:g}")


def _records(marks, key, fields, empty=False):
    records = marks.get(key)
    if not isinstance(records, list):
        raise PostError(f"{key} is {'missing' if records is None else repr(records)}, not a list")
    if not records and not empty:
        raise PostError(f"{key} is empty")
    for number, record in enumerate(records):
        missing = [field for field in fields if not isinstance(record, dict) or field not in record]
        if missing:
            raise PostError(f"{key}[{number}] has no {', '.join(missing)}")
    return records


def _number(record, key, where=None):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"{where + ': ' if where else ''}{key} is {value!r}, not a number")
    return value


def _channel(record, key, where):
    value = record[key]
    if type(value) is not int or value not in range(4):
        raise PostError(f"{where}: {key} is {value!r}, not a channel 0 to 3")
    return value


def _mode(record, key, where):
    value = record[key]
    if type(value) is not int or value not in MODES:
        raise PostError(f"{where}: {key} is {value!r}, not a mode 4, 2 or 1")
    return value


def _boundary(slots, at, where):
    for number, slot in enumerate(slots[1:], 1):
        if _near(at, [slot["start_ns"]]):
            return slots[number - 1], slot
    raise PostError(f"{where} at {at!r} ns is not at the start of a slot after the first")


def _near(time, times):
    return any(math.isclose(time, other, rel_tol=0, abs_tol=1e-6) for other in times)


def _level(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PostError(f"{name} = {value!r} is no supply voltage") from None
    if not number > 0:
        raise PostError(f"{name} = {value!r} is no supply voltage")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="VDDL, V (SIGNOFF_VDD)")
    parser.add_argument("--vddh", default=os.environ.get("SIGNOFF_VDDH"), help="VDDH, V (SIGNOFF_VDDH)")
    parser.add_argument("--marks", help="the marks file of seq or sweep (default benches/edrive4/BENCH_marks.json)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: give --dir or set SIGNOFF_DIR")
        levels = _level(args.vdd, "vdd"), _level(args.vddh, "vddh")
        if args.bench in ("delay", "powerup", "dropout") and args.marks:
            raise PostError(f"the {args.bench} bench reads no marks file")
        if args.bench == "delay":
            found = delay(args.dir, *levels)
        elif args.bench == "powerup":
            found = powerup(args.dir, levels[1])
        elif args.bench == "dropout":
            found = dropout(args.dir, levels[1])
        else:
            measure = seq if args.bench == "seq" else sweep
            found = measure(args.dir, args.marks or BENCHES[args.bench]["marks"], *levels)
    except PostError as error:
        print(f"ingressdrive.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
