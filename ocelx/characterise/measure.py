"""Crossings, transitions, charge and energy from sampled ngspice waveforms."""

from ocelx.characterise.spice import SpiceError


class MeasureError(SpiceError):
    pass


def crossing(times, values, level, rising, start=0.0):
    """Time of the first crossing of level in the given sense at or after start."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform with fewer than two points or unequal columns")
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            t0, t1 = times[index - 1], times[index]
            return t0 + (level - before) * (t1 - t0) / (after - before)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} after {start:.4g} s")


def transition(times, values, vdd, rising, start=0.0, low=0.1, high=0.9):
    """10 to 90 % transition time of the first edge after start."""
    first, second = (low, high) if rising else (high, low)
    begin = crossing(times, values, first * vdd, rising, start)
    end = crossing(times, values, second * vdd, rising, begin)
    return end - begin


def delay(times, source, target, vdd, source_rising, target_rising, start=0.0, threshold=0.5):
    """Delay from the source's threshold crossing to the target's, both after start.

    A slow input edge can move the output through its threshold first, so the delay may be negative.
    """
    begin = crossing(times, source, threshold * vdd, source_rising, start)
    return crossing(times, target, threshold * vdd, target_rising, start) - begin


def integral(times, values, start, end):
    """Trapezoidal integral of a sampled waveform between two times."""
    if end <= start:
        raise MeasureError("integration window ends before it starts")
    if start < times[0] or end > times[-1]:
        raise MeasureError("integration window outside the simulated time")
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], end)
        if t1 <= t0:
            continue
        span = times[index] - times[index - 1]
        v0 = values[index - 1] + (values[index] - values[index - 1]) * (t0 - times[index - 1]) / span
        v1 = values[index - 1] + (values[index] - values[index - 1]) * (t1 - times[index - 1]) / span
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s is outside the simulated time")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
    return values[-1]


def settled(times, values, time, level, tolerance):
    """Raise unless the waveform is within tolerance of level at the given time."""
    found = value_at(times, values, time)
    if not abs(found - level) <= tolerance:
        raise MeasureError(f"{found:.4g} V at {time:.4g} s, expected {level:.4g} V within {tolerance:.3g} V")
    return found


def worst(values):
    """Greatest of a non-empty list of measurements."""
    values = list(values)
    if not values:
        raise MeasureError("nothing measured to take the worst of")
    return max(values)
