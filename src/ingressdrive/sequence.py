"""SEL sequences of the edrive4 benches: the replay and sweep slot tables, written as PWL sources and marks."""

import argparse
import dataclasses
import json
import math
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPLAY = "benches/edrive4/replay.toml"
SWEEP = "benches/edrive4/sweep.toml"
OUT = "benches/edrive4"
COMMAND = "python -m ingressdrive sequence"
MODES = (4, 2, 1)
RULES = {4: "the next mass of 1-2-3-4", 2: "the other mass of its pair", 1: "the same mass"}
HANDOVERS = {4: ((1, 2), (2, 3), (3, 4), (4, 1)), 2: ((1, 2), (2, 1), (3, 4), (4, 3))}
MODE_CHANGES = ((4, 2), (4, 1), (2, 4), (2, 1), (1, 4), (1, 2))
RESET_MASS = 1
LEAD_NS = 100.0
SETTLE_NS = 600.0


class SequenceError(ValueError):
    """A slot table that can't be read, is garbled or breaks the front-end's order, or a replay that misses or
    repeats a change it must hold once."""


@dataclasses.dataclass(frozen=True)
class Segment:
    mode: int
    masses: tuple
    slot_ns: float


@dataclasses.dataclass(frozen=True)
class Replay:
    segments: tuple
    window_ns: float
    edge_ns: float


@dataclasses.dataclass(frozen=True)
class Step:
    via: int
    to: int
    spacing_ns: float


@dataclasses.dataclass(frozen=True)
class Sweep:
    step_ns: float
    edge_ns: float
    start: int
    steps: tuple


# ---- reading ----------------------------------------------------------------------------------------------

def _table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SequenceError(f"{path} can't be read: {error.strerror or error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SequenceError(f"{path} is not TOML: {error}") from None
    if not table:
        raise SequenceError(f"{path} is empty")
    return table


def _keys(table, where, keys):
    if not isinstance(table, dict):
        raise SequenceError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise SequenceError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SequenceError(f"{where} has the unknown key {', '.join(unknown)} (known: {', '.join(keys)})")


def _number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SequenceError(f"{where}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise SequenceError(f"{where}: {key} is {value!r}, not finite")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise SequenceError(f"{where}: {key} of {value:g} is not positive")
    return value


def _mass(value, key, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SequenceError(f"{where}: {key} holds {value!r}, not a whole number")
    if not 1 <= value <= 4:
        raise SequenceError(f"{where}: mass {value} is outside 1 to 4")
    return value


def _masses(table, key, where, count=None):
    value = table[key]
    if not isinstance(value, list) or not value:
        raise SequenceError(f"{where}: {key} is {value!r}, not a list of masses")
    if count is not None and len(value) != count:
        raise SequenceError(f"{where}: {key} holds {len(value)} masses, not {count}")
    return tuple(_mass(mass, key, where) for mass in value)


def following(mode, mass):
    """The mass the front-end reads in the slot after one on mass, within a segment of mode."""
    if mode == 4:
        return mass % 4 + 1
    if mode == 2:
        return mass + 1 if mass % 2 else mass - 1
    return mass


def read_replay(path):
    """The replay of path, every segment in the order of its mode and every boundary a change of mode and of
    mass; its coverage is checked by coverage()."""
    table = _table(path)
    _keys(table, str(path), ("window_ns", "edge_ns", "segment"))
    window = _positive(table, "window_ns", str(path))
    edge = _positive(table, "edge_ns", str(path))
    if edge >= window:
        raise SequenceError(f"{path}: edge_ns of {edge:g} is not shorter than the window ({window:g} ns)")
    entries = table["segment"]
    if not isinstance(entries, list) or not entries:
        raise SequenceError(f"{path}: segment is not a list of [[segment]] tables")

    segments = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: segment {index}"
        _keys(entry, where, ("mode", "masses", "slot_ns"))
        mode = entry["mode"]
        if isinstance(mode, bool) or not isinstance(mode, int) or mode not in MODES:
            raise SequenceError(f"{where}: mode {mode!r} is not 4, 2 or 1")
        masses = _masses(entry, "masses", where)
        slot = _positive(entry, "slot_ns", where)
        if window >= slot:
            raise SequenceError(f"{where}: the window ({window:g} ns) is not shorter than its slot ({slot:g} ns)")
        for before, after in zip(masses, masses[1:]):
            if after != following(mode, before):
                raise SequenceError(f"{where}: mass {after} after mass {before} breaks the {mode}-mass order "
                                    f"({RULES[mode]})")
        segments.append(Segment(mode, masses, slot))

    # boundaries
    if segments[0].masses[0] != RESET_MASS:
        raise SequenceError(f"{path}: segment 1 begins on mass {segments[0].masses[0]}, not on mass {RESET_MASS}, "
                            f"the sequencer's reset state")
    for index, (before, after) in enumerate(zip(segments, segments[1:]), 2):
        if after.mode == before.mode:
            raise SequenceError(f"{path}: segment {index} is in {after.mode}-mass mode like the segment before it "
                                f"(consecutive segments change the mode)")
        if after.masses[0] == before.masses[-1]:
            raise SequenceError(f"{path}: the mode change {before.mode}->{after.mode} at segment {index} stays on "
                                f"mass {after.masses[0]} (a mode change must change the mass)")
    return Replay(tuple(segments), window, edge)


def coverage(replay, path=REPLAY):
    """Fails unless the replay holds every hand-over of HANDOVERS and every mode change exactly once, and a
    1-mass segment of two slots or more."""
    handovers = Counter()
    for segment in replay.segments:
        if segment.mode in HANDOVERS:
            handovers.update((segment.mode, *pair) for pair in zip(segment.masses, segment.masses[1:]))
    changes = Counter((before.mode, after.mode) for before, after in zip(replay.segments, replay.segments[1:]))

    wanted = [(f"{mode}-mass hand-over {a}->{b}", handovers[(mode, a, b)])
              for mode, pairs in HANDOVERS.items() for a, b in pairs]
    wanted += [(f"mode change {a}->{b}", changes[(a, b)]) for a, b in MODE_CHANGES]
    problems = []
    missing = [name for name, count in wanted if count == 0]
    repeated = [f"{name} ({count} times)" for name, count in wanted if count > 1]
    if missing:
        problems.append("missing " + ", ".join(missing))
    if repeated:
        problems.append("repeated " + ", ".join(repeated))
    if not any(segment.mode == 1 and len(segment.masses) >= 2 for segment in replay.segments):
        problems.append("no 1-mass segment of two slots or more")
    if problems:
        raise SequenceError(f"{path}: the replay must hold each change exactly once: {'; '.join(problems)}")


def read_sweep(path):
    """The sweep of path. Every step changes SEL twice, and its second change leaves SETTLE_NS to its end."""
    table = _table(path)
    _keys(table, str(path), ("step_ns", "edge_ns", "start", "step"))
    step_ns = _positive(table, "step_ns", str(path))
    edge = _positive(table, "edge_ns", str(path))
    if edge >= LEAD_NS:
        raise SequenceError(f"{path}: edge_ns of {edge:g} is not shorter than the {LEAD_NS:g} ns lead to a step's "
                            f"first change")
    start = _mass(table["start"], "start", str(path))
    entries = table["step"]
    if not isinstance(entries, list) or not entries:
        raise SequenceError(f"{path}: step is not a list of [[step]] tables")

    steps = []
    mass = start
    for index, entry in enumerate(entries, 1):
        where = f"{path}: step {index}"
        _keys(entry, where, ("masses", "spacing_ns"))
        via, to = _masses(entry, "masses", where, count=2)
        spacing = _number(entry, "spacing_ns", where)
        if spacing < 0:
            raise SequenceError(f"{where}: spacing_ns of {spacing:g} is negative")
        left = step_ns - LEAD_NS - spacing
        if left < SETTLE_NS:
            raise SequenceError(f"{where}: spacing_ns of {spacing:g} leaves {left:g} ns after the last change, "
                                f"less than {SETTLE_NS:g} ns")
        if via == mass:
            raise SequenceError(f"{where}: the first change stays on mass {mass}")
        if to == via:
            raise SequenceError(f"{where}: the second change stays on mass {via}")
        steps.append(Step(via, to, spacing))
        mass = to
    return Sweep(step_ns, edge, start, tuple(steps))


# ---- marks ------------------------------------------------------------------------------------------------

def source(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def replay_marks(replay, origin):
    slots, handovers, changes = [], [], []
    time = 0.0
    last = None
    for index, segment in enumerate(replay.segments):
        for k, mass in enumerate(segment.masses):
            if last is not None and mass != last:
                handovers.append({"at_ns": time, "from": last - 1, "to": mass - 1, "mode_change": k == 0})
            if index and k == 0:
                changes.append({"at_ns": time, "from_mode": replay.segments[index - 1].mode,
                                "to_mode": segment.mode})
            slots.append({"start_ns": time, "end_ns": time + segment.slot_ns, "channel": mass - 1, "mass": mass,
                          "mode": segment.mode})
            time += segment.slot_ns
            last = mass
    return {"source": origin, "generator": COMMAND, "note": "generated; do not edit", "end_ns": time,
            "window_ns": replay.window_ns, "slots": slots, "handovers": handovers, "mode_changes": changes}


def sweep_marks(sweep, origin):
    steps = []
    mass = sweep.start
    for k, step in enumerate(sweep.steps):
        start = k * sweep.step_ns
        first = start + LEAD_NS
        steps.append({"start_ns": start, "end_ns": start + sweep.step_ns, "first_ns": first,
                      "last_ns": first + step.spacing_ns, "from": mass - 1, "via": step.via - 1, "to": step.to - 1,
                      "spacing_ns": step.spacing_ns})
        mass = step.to
    return {"source": origin, "generator": COMMAND, "note": "generated; do not edit",
            "end_ns": len(sweep.steps) * sweep.step_ns, "steps": steps}


def marks_text(marks):
    """The marks as JSON, a line for each entry of a list."""
    lists = [key for key, value in marks.items() if isinstance(value, list)]
    head = [f"{json.dumps(key)}: {json.dumps(value)}" for key, value in marks.items() if key not in lists]
    lines = ["{" + ", ".join(head[:3]) + ","]
    lines += [f" {entry}," for entry in head[3:]]
    for n, key in enumerate(lists):
        entries = [f"  {json.dumps(entry)}" for entry in marks[key]]
        lines.append(f" {json.dumps(key)}: [")
        lines.append(",\n".join(entries))
        lines.append(" ]" + ("," if n + 1 < len(lists) else "}"))
    return "\n".join(line for line in lines if line) + "\n"


# ---- PWL sources ------------------------------------------------------------------------------------------

def _time(ns):
    if ns == 0:
        return "0"
    return f"{round(ns, 6):.6f}".rstrip("0").rstrip(".") + "n"


def _level(share):
    share = round(share, 9)
    if share == 0:
        return "0"
    if share == 1:
        return "{vdd}"
    return f"{{{share:g}*vdd}}"


def line_points(initial, toggles, edge, end):
    """[(ns, share of VDDL)] of one SEL line that starts at initial (0 or 1) and takes each level of toggles
    [(ns, level)] in a linear ramp of edge centred on its time."""
    half = edge / 2
    points = [(0.0, initial)]
    level = initial
    k = 0
    while k < len(toggles):
        at, new = toggles[k]
        if new == level:
            raise SequenceError(f"a change at {at:g} ns leaves its SEL line at {level}")

        # A pulse no longer than an edge never completes its first ramp, so it is written as the lesser of its
        # two ramps (the greater for a dip): a triangle through the middle of the two changes.
        if k + 1 < len(toggles) and toggles[k + 1][0] - at <= edge + 1e-9:
            after, back = toggles[k + 1]
            share = 0.5 + (after - at) / (2 * edge)
            points += [(at - half, level), ((at + after) / 2, level + (new - level) * share), (after + half, back)]
            k += 2
            continue
        points += [(at - half, level), (at + half, new)]
        level = new
        k += 1
    points.append((end, level))

    for before, after in zip(points, points[1:]):
        if round(after[0], 6) <= round(before[0], 6):
            raise SequenceError(f"SEL changes at {before[0]:g} and {after[0]:g} ns are closer than an edge")
    return points


def sources(initial, changes, edge, end):
    """The four PWL lines of SEL from the channel at time 0 and the changes [(ns, from, to)]."""
    lines = []
    for channel in range(4):
        toggles = []
        for at, old, new in changes:
            if channel == old:
                toggles.append((at, 0))
            if channel == new:
                toggles.append((at, 1))
        points = line_points(1 if channel == initial else 0, toggles, edge, end)
        values = " ".join(f"{_time(ns)} {_level(share)}" for ns, share in points)
        lines.append(f"VSEL{channel} psel{channel} 0 pwl({values})")
    return lines


def replay_sources(replay, marks):
    changes = [(entry["at_ns"], entry["from"], entry["to"]) for entry in marks["handovers"]]
    return sources(marks["slots"][0]["channel"], changes, replay.edge_ns, marks["end_ns"])


def sweep_sources(sweep, marks):
    changes = []
    for step in marks["steps"]:
        changes += [(step["first_ns"], step["from"], step["via"]), (step["last_ns"], step["via"], step["to"])]
    return sources(sweep.start - 1, changes, sweep.edge_ns, marks["end_ns"])


def include_text(lines, origin):
    return f"* Generated by `{COMMAND}` from {origin}; do not edit.\n" + "\n".join(lines) + "\n"


# ---- command ----------------------------------------------------------------------------------------------

def outputs(replay_path, sweep_path):
    """{file name: text} of the four generated files, every table read and checked first."""
    replay = read_replay(replay_path)
    coverage(replay, replay_path)
    sweep = read_sweep(sweep_path)
    replay_origin, sweep_origin = source(replay_path), source(sweep_path)
    seq = replay_marks(replay, replay_origin)
    swept = sweep_marks(sweep, sweep_origin)
    return {
        "seq_sel.inc": include_text(replay_sources(replay, seq), replay_origin),
        "seq_marks.json": marks_text(seq),
        "sweep_sel.inc": include_text(sweep_sources(sweep, swept), sweep_origin),
        "sweep_marks.json": marks_text(swept),
    }


def differing(files, folder):
    """The names of files whose text differs from folder's copy, or that folder lacks."""
    found = []
    for name, text in files.items():
        path = Path(folder) / name
        try:
            same = path.read_text() == text
        except OSError:
            same = False
        if not same:
            found.append(name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="writes edrive4's SEL sources and marks from its slot tables")
    parser.add_argument("--replay", type=Path, default=ROOT / REPLAY, help=f"replay table (default {REPLAY})")
    parser.add_argument("--sweep", type=Path, default=ROOT / SWEEP, help=f"sweep table (default {SWEEP})")
    parser.add_argument("--out", type=Path, default=ROOT / OUT, help=f"folder written (default {OUT})")
    parser.add_argument("--check", action="store_true", help="compare with the files in the folder, write nothing")
    args = parser.parse_args(argv)
    try:
        files = outputs(args.replay, args.sweep)
        if args.check:
            found = differing(files, args.out)
            if found:
                verb = "differs" if len(found) == 1 else "differ"
                raise SequenceError(f"{', '.join(found)} in {args.out} {verb} from a fresh run of {COMMAND}")
            print(f"the {len(files)} files in {args.out} agree with a fresh run")
            return 0
        args.out.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (args.out / name).write_text(text)
    except SequenceError as error:
        print(f"ingressdrive sequence: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ingressdrive sequence: {args.out} can't be written: {error}", file=sys.stderr)
        return 1
    print(f"wrote {', '.join(files)} in {args.out}")
    return 0
