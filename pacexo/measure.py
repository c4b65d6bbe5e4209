"""Waveform measurements over whole cycles."""

import numpy as np


_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times where value crosses level, by linear interpolation."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.size != value.size or time.size < 2:
        raise MeasureError("waveform has too few points")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def check_train(edges, cycles, tolerance=0.05):
    """Reject an edge train with fewer cycles than asked or a missing or extra edge."""
    edges = np.asarray(edges, float)
    if edges.size < cycles + 1:
        raise MeasureError("only %d edges, %d cycles needed" % (edges.size, cycles))
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if np.any(np.abs(spacing - typical) > tolerance * typical):
        raise MeasureError("edge train has a gap or a runt edge")
    return edges


def period(edges, cycles):
    """Least-squares period of an edge train over at least cycles whole cycles."""
    edges = check_train(edges, cycles)
    count = np.arange(edges.size)
    slope, _ = np.polyfit(count, edges, 1)
    return float(slope)


def window(time, edges):
    """Index range of samples inside the first and last edge."""
    return (time >= edges[0]) & (time <= edges[-1])


def cycle_mean(time, value, edges):
    """Time average of value between the first and the last edge."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    inside = window(time, edges)
    inner_time = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    inner_value = np.interp(inner_time, time, value)
    return float(_trapezoid(inner_value, inner_time) / (edges[-1] - edges[0]))


def duty(time, value, level, cycles):
    """High share of each cycle, averaged, from rising to rising edge."""
    rise = check_train(crossings(time, value, level, True), cycles)
    fall = crossings(time, value, level, False)
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("cycle without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def peak_to_peak(time, value, edges):
    """Mean of the peak-to-peak values of the whole cycles between edges."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = value[(time >= start) & (time <= stop)]
        if inside.size < 8:
            raise MeasureError("cycle with under 8 samples")
        swings.append(inside.max() - inside.min())
    return float(np.mean(swings))


def amplitude(time, value, edges):
    """Peak amplitude of a sine from its rms over whole cycles."""
    mean = cycle_mean(time, value, edges)
    power = cycle_mean(time, (np.asarray(value, float) - mean) ** 2, edges)
    return float(np.sqrt(2.0 * power))


def worst(values, key=abs):
    """The value of largest magnitude, whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=key)


def settle_time(time, value, start, stop, band=0.02):
    """Time after start when value last enters and then stays within band of its value at stop."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise MeasureError("record does not cover %g to %g s" % (start, stop))
    inside = (time >= start) & (time <= stop)
    final = float(np.interp(stop, time, value))
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(value[inside] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[inside][last] - start)
