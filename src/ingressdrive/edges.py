"""Threshold crossings of sampled waveforms, and the delay bench's edges from them."""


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
        time = times[index] if end == level else \
            times[index - 1] + (level - start) / (end - start) * (times[index] - times[index - 1])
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
