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


def mean_crossings(time, value, rising=True, passes=3):
    """Crossings of value about its own mean over one period centred on each sample.

    A DC level that drifts moves fixed-level crossings by its slope over the signal's, cycle
    after cycle, and reads as a period error.  The centred one-period mean removes a linear
    drift exactly, so the period is first taken from mid-level crossings and then refined.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("waveform has too few points")
    edges = crossings(time, value, 0.5 * (value.max() + value.min()), rising)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    for _ in range(passes):
        if edges.size < 3:
            raise MeasureError("waveform has under two cycles")
        cycle = float(np.median(np.diff(edges)))
        centre = time[(time - 0.5 * cycle >= time[0]) & (time + 0.5 * cycle <= time[-1])]
        mean = (np.interp(centre + 0.5 * cycle, time, integral)
                - np.interp(centre - 0.5 * cycle, time, integral)) / cycle
        edges = crossings(centre, np.interp(centre, time, value) - mean, 0.0, rising)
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


def window_means(time, value, edges, size):
    """Means of value over consecutive windows of size cycles."""
    return np.array([cycle_mean(time, value, edges[start:start + size + 1])
                     for start in range(0, edges.size - size, size)])


def geometric_remainder(means, max_ratio=0.98):
    """Change still to come in window means that settle as a sum of decaying modes.

    means holds one row per window and one column per node.  The steps between windows are
    fitted by one second-order recurrence common to every column, which holds a fast mode
    left by a restart beside the slow one, or a damped ringing pair.  Where the fitted modes
    do not decay within max_ratio per window, one common ratio is fitted instead and held
    below max_ratio, so a drift that does not settle gives a bounded step.  Returns the
    change to come per column and the ratio of the slowest mode.
    """
    means = np.asarray(means, float)
    if means.ndim == 1:
        means = means[:, None]
    if means.shape[0] < 5:
        raise MeasureError("settling needs at least five windows")
    steps = np.diff(means, axis=0)

    # Second-order recurrence over all columns
    rows = np.array([[steps[j + 1, c], steps[j, c]] for j in range(steps.shape[0] - 2)
                     for c in range(steps.shape[1])])
    targets = np.array([steps[j + 2, c] for j in range(steps.shape[0] - 2)
                        for c in range(steps.shape[1])])
    (first, second), *_ = np.linalg.lstsq(rows, targets, rcond=None)
    roots = np.roots([1.0, -first, -second])
    slowest = float(np.max(np.abs(roots)))
    if slowest < max_ratio:
        history = [steps[-2], steps[-1]]
        total = np.zeros(steps.shape[1])
        for _ in range(int(np.ceil(np.log(1e-6) / np.log(max(slowest, 1e-3)))) + 2):
            following = first * history[-1] + second * history[-2]
            history.append(following)
            total += following
        return total, slowest

    # One common ratio
    previous, following = steps[:-1], steps[1:]
    power = float(np.sum(previous * previous))
    ratio = float(np.sum(previous * following)) / power if power > 0 else 0.0
    ratio = min(max(ratio, 0.0), max_ratio)
    powers = ratio ** np.arange(steps.shape[0])
    scale = (powers @ steps) / float(powers @ powers)
    return scale * powers[-1] * ratio / (1 - ratio), ratio


def edge_time(time, value, low, high):
    """Slower of the mean 10 to 90 % rise and the mean 90 to 10 % fall between low and high."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    bottom, top = low + 0.1 * (high - low), low + 0.9 * (high - low)
    times = []
    for rising in (True, False):
        first = crossings(time, value, bottom if rising else top, rising)
        second = crossings(time, value, top if rising else bottom, rising)
        spans = []
        for start in first:
            after = second[second > start]
            if after.size:
                spans.append(after[0] - start)
        if not spans:
            raise MeasureError("no complete %s edge" % ("rising" if rising else "falling"))
        times.append(float(np.mean(spans)))
    return max(times)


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
