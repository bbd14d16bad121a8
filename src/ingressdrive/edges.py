"""Threshold crossings of sampled waveforms, the delay bench's edges from them, and the intervals and figures of
the electrode drive's benches."""

import bisect
import math


class EdgeError(ValueError):
    """A crossing that is not there, or waveforms that cannot hold one."""


def crossing(times, values, level, rising, after=0.0, count=1):
    """The time of the count-th crossing of level at or after `after`, rising or falling, by linear
    interpolation between the two samples around it. A sample exactly at level is the crossing; a waveform
    that touches the level without passing it does not cross."""
    if len(times) != len(values) or len(times) < 2:
        raise EdgeError(f"{len(times)} times and {len(values)} values hold no crossing")
    seen = 0
    for index in range(1, len(times)):
        start, end = values[index - 1], values[index]
        if times[index] < after:
            continue
        passes = start < level <= end if rising else start > level >= end
        if not passes:
            continue
        time = _between(times, values, index, level)
        if time < after:
            continue
        seen += 1
        if seen == count:
            return time
    sense = "rising" if rising else "falling"
    raise EdgeError(f"no {sense} crossing {count} of {level:g} after {after:g} s")


def delay_figures(times, vin, vout, vdd, vddh, half_period):
    """{tplh_ns, tphl_ns, trise_ns, tfall_ns} of the delay bench's two IN edges, measured as its .meas lines do:
    IN through VDDL / 2 rising then falling; OUT through VDDH / 2, 10 % and 90 % of VDDH in the same sense after
    each. A crossing missing within the half period after its IN edge fails."""
    out = {}
    for rising, delay, transition in ((True, "tplh_ns", "trise_ns"), (False, "tphl_ns", "tfall_ns")):
        start = crossing(times, vin, vdd / 2, rising)
        found = {}
        for name, share in (("mid", 0.5), ("low", 0.1), ("high", 0.9)):
            found[name] = crossing(times, vout, share * vddh, rising, after=start)
            if found[name] - start > half_period:
                raise EdgeError(f"OUT crosses {share:.0%} of VDDH {found[name] - start:.3g} s after IN, past the "
                                f"half period")
        out[delay] = (found["mid"] - start) * 1e9
        out[transition] = abs(found["high"] - found["low"]) * 1e9
    return out


# intervals of the electrode drive's benches

def above(times, values, level):
    """The intervals [(start, end)] in which values are strictly above level, each end interpolated linearly
    as `crossing` does. An interval open at either end of the waveform starts or ends there."""
    _check(times, values)
    return _above(times, values, level)


def overlaps(times, channels, level):
    """The maximal intervals [(start, end)] of positive length in which two or more of channels (value lists
    on times) are above level. Two channels that only touch level (one reaches it as the other leaves it)
    have no overlap."""
    for values in channels:
        _check(times, values)
    return _overlaps(times, channels, level)


def level_at(times, values, time):
    """The value at time, interpolated linearly between the samples around it."""
    _check(times, values)
    return _level_at(times, values, time)


def dead_time(times, old, new, level, at, stop):
    """New's first rising crossing of level less old's first falling crossing, both in [at, stop), a missing
    one taken as stop."""
    _check(times, old)
    _check(times, new)
    return _dead_time(times, old, new, level, at, stop)


def seq_figures(times, channels, marks, vddh):
    """The replay's figures from E[3:0] (channels, on times in ns) and its marks (slots, hand-overs and mode
    changes, in ns): overlaps_mN for each mode that has a slot, overlaps_switch when there is a mode change,
    missed_slots, dead_ns when there is a hand-over, and arrive_ns."""
    for values in channels:
        _check(times, values)
    slots, window = marks["slots"], marks["window_ns"]
    if not slots:
        raise EdgeError("the marks hold no slot")
    for slot in slots:
        _channel(slot["channel"], channels)
    _covers(times, slots[0]["start_ns"], slots[-1]["end_ns"])
    low, high = 0.1 * vddh, 0.9 * vddh
    out = {}

    # overlaps by mode and about each mode change
    # An overlap that begins before the first slot counts in the first slot's mode, so the settling at the
    # start of the run is never left out.
    found = _overlaps(times, channels, low)
    starts = [slot["start_ns"] for slot in slots]
    for mode in (4, 2, 1):
        if any(slot["mode"] == mode for slot in slots):
            out[f"overlaps_m{mode}"] = sum(1 for begin, _end in found
                                           if slots[max(0, bisect.bisect_right(starts, begin) - 1)]["mode"] == mode)
    if marks["mode_changes"]:
        out["overlaps_switch"] = sum(1 for begin, end in found if any(
            begin < change["at_ns"] + window and end > change["at_ns"] - window for change in marks["mode_changes"]))

    # slots
    # The selected channel arrives at the slot's start only when it stays above 90% to the slot's end; one that
    # falls inside its own slot arrives when it rises again, or never.
    missed, arrivals = 0, []
    for slot in slots:
        start, stop, selected = slot["start_ns"], slot["end_ns"], slot["channel"]
        reached = _arrival(times, channels[selected], high, start, stop)
        arrivals.append(stop - start if reached is None else reached - start)
        late = reached is None or reached > start + window
        others = [values for index, values in enumerate(channels) if index != selected]
        stray = any(_first_crossing(times, values, low, True, start, stop) is not None
                    or _level_at(times, values, start + window) > low for values in others)
        missed += late or stray
    out["missed_slots"] = missed

    # hand-overs
    if marks["handovers"]:
        deads = []
        for handover in marks["handovers"]:
            slot = _slot_at(slots, handover["at_ns"])
            old, new = (channels[_channel(handover[key], channels)] for key in ("from", "to"))
            deads.append(_dead_time(times, old, new, low, handover["at_ns"], slot["end_ns"]))
        out["dead_ns"] = min(deads)
    out["arrive_ns"] = max(arrivals)
    return out


def sweep_figures(times, channels, steps, vddh):
    """The sweep's figures from E[3:0] (channels, on times in ns) and its steps (in ns): overlaps over the whole
    run, and arrive_ns, the latest over the steps from last_ns to the `to` channel above 90% of VDDH (the step's
    remaining length when it never gets there)."""
    for values in channels:
        _check(times, values)
    if not steps:
        raise EdgeError("the marks hold no step")
    _covers(times, steps[0]["start_ns"], steps[-1]["end_ns"])
    arrivals = []
    for step in steps:
        values = channels[_channel(step["to"], channels)]
        reached = _arrival(times, values, 0.9 * vddh, step["last_ns"], step["end_ns"])
        arrivals.append((step["end_ns"] if reached is None else reached) - step["last_ns"])
    return {"overlaps": len(_overlaps(times, channels, 0.1 * vddh)), "arrive_ns": max(arrivals)}


def peak(times, values, start, stop):
    """The highest value from start to stop, the ends read by linear interpolation."""
    _check(times, values)
    if not start < stop:
        raise EdgeError(f"the window {start:g} to {stop:g} is empty")
    _covers(times, start, stop)
    stop = min(stop, times[-1])
    inside = [value for time, value in zip(times, values) if start < time < stop]
    return max([_level_at(times, values, start), _level_at(times, values, stop), *inside])


def overlaps_within(times, channels, level, start, stop):
    """The overlaps (as `overlaps` gives them) that reach into the window from start to stop, each clipped to it;
    one that only touches an end of the window is not in it."""
    for values in channels:
        _check(times, values)
    if not start < stop:
        raise EdgeError(f"the window {start:g} to {stop:g} is empty")
    _covers(times, start, stop)
    return [(max(begin, start), min(end, stop)) for begin, end in _overlaps(times, channels, level)
            if begin < stop and end > start]


# workings

def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise EdgeError(f"{len(times)} times and {len(values)} values hold no waveform")
    for index, (time, value) in enumerate(zip(times, values)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EdgeError(f"sample {index} ({time!r}, {value!r}) is not a finite number")
        if index and time < times[index - 1]:
            raise EdgeError(f"time goes back at sample {index}: {times[index - 1]!r} then {time!r}")


def _covers(times, start, stop):
    if start < times[0] or stop > times[-1] and not math.isclose(stop, times[-1], rel_tol=1e-9):
        raise EdgeError(f"the waveforms run from {times[0]:g} to {times[-1]:g}, not over {start:g} to {stop:g}")


def _channel(index, channels):
    if not 0 <= index < len(channels):
        raise EdgeError(f"channel {index} is not one of the {len(channels)} given")
    return index


def _slot_at(slots, time):
    for slot in slots:
        if math.isclose(slot["start_ns"], time, rel_tol=0, abs_tol=1e-6):
            return slot
    raise EdgeError(f"no slot starts at the hand-over at {time:g}")


def _between(times, values, index, level):
    """Where the segment ending at sample index meets level (it does), as `crossing` places it."""
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    if v1 == level:
        return t1
    if v0 == level:
        return t0
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def _above(times, values, level):
    intervals = []
    begin = times[0] if values[0] > level else None
    for index in range(1, len(times)):
        high = values[index] > level
        if begin is None and high:
            begin = _between(times, values, index, level)
        elif begin is not None and not high:
            end = _between(times, values, index, level)
            if end > begin:
                intervals.append((begin, end))
            begin = None
    if begin is not None and times[-1] > begin:
        intervals.append((begin, times[-1]))
    return intervals


def _overlaps(times, channels, level):
    # An end sorts before a start at the same time: the intervals are open, so channels that meet there
    # are never above together.
    events = sorted((time, step) for values in channels for begin, end in _above(times, values, level)
                    for time, step in ((begin, 1), (end, -1)))
    found, count, begin = [], 0, None
    for time, step in events:
        count += step
        if count >= 2 and begin is None:
            begin = time
        elif count < 2 and begin is not None:
            if time > begin:
                found.append((begin, time))
            begin = None
    return found


def _level_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise EdgeError(f"{time:g} is outside the waveform ({times[0]:g} to {times[-1]:g})")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (time - t0) / (t1 - t0) * (v1 - v0)


def _first_crossing(times, values, level, rising, start, stop):
    for index in range(max(1, bisect.bisect_left(times, start)), len(times)):
        if times[index - 1] >= stop:
            break
        v0, v1 = values[index - 1], values[index]
        if not (v0 < level <= v1 if rising else v0 > level >= v1):
            continue
        time = _between(times, values, index, level)
        if time >= stop:
            break
        if time >= start:
            return time
    return None


def _arrival(times, values, level, start, stop):
    if _level_at(times, values, start) > level and _first_crossing(times, values, level, False, start, stop) is None:
        return start
    return _first_crossing(times, values, level, True, start, stop)


def _dead_time(times, old, new, level, at, stop):
    fall = _first_crossing(times, old, level, False, at, stop)
    rise = _first_crossing(times, new, level, True, at, stop)
    # A new channel already above the level at the hand-over rises there, so the figure turns negative
    # rather than reading as the slot's whole length.
    if _level_at(times, new, at) > level:
        rise = at
    return (stop if rise is None else rise) - (stop if fall is None else fall)
