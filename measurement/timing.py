"""Edge times, high times and settling of clock waveforms."""

import math

import numpy as np

from .errors import MeasurementError, NotSettled


def crossings(time, values, threshold):
    """Rising and falling crossing times of a threshold, each the root of the cubic through the
    two samples that bracket it and the nearest one beyond each of them, taken inside the bracket."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"{values.size} values against {time.size} time points")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(threshold)):
        raise MeasurementError("a time, value or threshold is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase monotonically")
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    when = edge_times(time, values - threshold, index)
    up = values[index + 1] > values[index]
    return when[up], when[~up]


def outer_samples(time, index):
    """The nearest sample before each bracket and after it at another time than the bracket's
    own ends, or -1 where the record has none."""
    before, after = index - 1, index + 2
    for k in np.nonzero((before >= 0) & (time[np.maximum(before, 0)] == time[index]))[0]:
        while before[k] >= 0 and time[before[k]] == time[index[k]]:
            before[k] -= 1
    last = time.size - 1
    for k in np.nonzero((after <= last) & (time[np.minimum(after, last)] == time[index + 1]))[0]:
        while after[k] <= last and time[after[k]] == time[index[k] + 1]:
            after[k] += 1
    after[after > last] = -1
    return before, after


def edge_times(time, offset, index):
    """Where offset (the waveform less its threshold) passes zero between samples index and
    index + 1, which lie on either side of it."""
    left, right = time[index], time[index + 1]
    when = left.copy()
    before, after = outer_samples(time, index)

    # The first and last intervals of the record have no sample on one side, so a crossing
    # there is interpolated linearly. No window reaches the ends of a record. A step written
    # twice at one time crosses at that time.
    ends = ((before < 0) | (after < 0)) & (right > left)
    when[ends] = left[ends] - offset[index[ends]] * (right[ends] - left[ends]) / (
        offset[index[ends] + 1] - offset[index[ends]])
    cubic = (before >= 0) & (after >= 0) & (right > left)
    if not cubic.any():
        return when
    index, before, after = index[cubic], before[cubic], after[cubic]
    left, step = left[cubic], right[cubic] - left[cubic]

    # Newton's form on the bracket's ends first (positions 0 and 1 of the local time), then the
    # outer samples, so that the terms stay well scaled when the outer steps are far longer
    early = (time[before] - left) / step
    late = (time[after] - left) / step
    y0, y1, y2, y3 = offset[index], offset[index + 1], offset[before], offset[after]
    d1 = y1 - y0
    d2 = ((y2 - y1) / (early - 1) - d1) / early
    d3 = (((y3 - y2) / (late - early) - (y2 - y1) / (early - 1)) / (late - 1) - d2) / late
    # y0 + d1 s + d2 s (s - 1) + d3 s (s - 1) (s - early) in powers of s, signed to rise
    sign = np.where(y1 > y0, 1.0, -1.0)
    c0, c1 = sign * y0, sign * (d1 - d2 + d3 * early)
    c2, c3 = sign * (d2 - d3 * (1 + early)), sign * d3
    cubic_at = lambda s: ((c3 * s + c2) * s + c1) * s + c0

    # The bracket's ends lie on either side of zero, so the cubic crosses once or three times
    # inside it. Three crossings (a maximum at or above zero followed by a minimum at or below
    # it, both inside) mean that the samples do not resolve the edge, and no crossing is guessed.
    a, b = 3 * c3, 2 * c2
    with np.errstate(divide="ignore", invalid="ignore"):
        root = np.sqrt(b * b - 4 * a * c1)
        first = (-b - root) / (2 * a)
        second = (-b + root) / (2 * a)
    low, high = np.minimum(first, second), np.maximum(first, second)
    both_inside = (c3 > 0) & (low > 0) & (high < 1)
    unresolved = both_inside & (cubic_at(low) >= 0) & (cubic_at(high) <= 0)
    if unresolved.any():
        at = left[np.argmax(unresolved)]
        raise MeasurementError(f"the edge at {1e9 * at:.4f} ns is not resolved by its samples "
                               "(its cubic crosses the threshold three times between two of them)")

    # bisection, down to the last bit of the step
    lower, upper = np.zeros(index.size), np.ones(index.size)
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        positive = cubic_at(middle) > 0
        upper = np.where(positive, middle, upper)
        lower = np.where(positive, lower, middle)
    when[cubic] = left + 0.5 * (lower + upper) * step
    return when


def high_times(time, values, threshold, start, stop):
    """(rise time, high time) of every whole pulse that rises at or after start and falls by stop."""
    rising, falling = crossings(time, values, threshold)
    pulses = []
    for rise in rising[(rising >= start) & (rising < stop)]:
        later = falling[falling > rise]
        if later.size and later[0] <= stop:
            pulses.append((rise, later[0] - rise))
    return pulses


def duty_series(time, values, threshold, period, start, stop):
    """Per-pulse high time as a percentage of the given period."""
    if period <= 0:
        raise MeasurementError("the period must be positive")
    pulses = high_times(time, values, threshold, start, stop)
    if not pulses:
        raise MeasurementError("no whole pulse crosses the threshold in the window")
    return [(rise, 100.0 * width / period) for rise, width in pulses]


def pulse_spread(series_list, start, stop):
    """Standard deviation (over N) of the single high times of each series of (rise, high time)
    with rises from start to stop, in the unit of the high times, worst series."""
    if not series_list:
        raise MeasurementError("no series to read a spread from")
    spreads = []
    for series in series_list:
        inside = [duty for rise, duty in series if start <= rise < stop]
        if len(inside) < 2:
            raise MeasurementError(f"{len(inside)} pulses in the window, at least two are needed for a spread")
        spreads.append(float(np.std(inside)))
    return max(spreads)


def release_time(time, values, threshold, start):
    """First rise of values through threshold at or after start; raises NotSettled if none."""
    rising, _ = crossings(time, values, threshold)
    later = rising[rising >= start]
    if later.size == 0:
        raise NotSettled("the release never rises after the enable")
    return float(later[0])


def settling_time(series_list, low, high, reference, stop, period):
    """Time after reference from which every pulse of every series stays within [low, high].

    A series with a missing pulse (a gap of more than 1.5 periods, or no pulse in the last period
    before stop) counts as out of range there. Raises when the last pulses are still out of range."""
    last_bad = reference
    for series in series_list:
        if not series:
            raise MeasurementError("a phase has no pulses")
        rises = [rise for rise, _ in series]
        if stop - rises[-1] > 2.5 * period:
            raise MeasurementError("a phase stops toggling before the end of the run")
        previous = None
        for rise, duty in series:
            if not (low <= duty <= high):
                last_bad = max(last_bad, rise + period)
            if previous is not None and rise - previous > 1.5 * period:
                last_bad = max(last_bad, rise)
            previous = rise
        if not (low <= series[-1][1] <= high):
            raise NotSettled("a phase is still outside its limits at the end of the run")
    return last_bad - reference


def stationary_time(series_list, controls, period, final_start, stop, duty_band=0.05, volt_band=5e-3, group=10):
    """Time after which every phase's high time, averaged over group consecutive pulses, stays
    within duty_band (in % of the period) of its mean over final_start to stop, and every control
    (time, values) within volt_band of its own mean there. A run still moving at its end gives stop."""
    latest = None
    for series in series_list:
        rises = np.array([rise for rise, _ in series])
        duties = np.array([duty for _, duty in series])
        final = duties[(rises >= final_start) & (rises < stop)]
        if final.size == 0 or duties.size < group:
            raise MeasurementError("a phase has too few pulses to tell its final high time")
        averaged = np.convolve(duties, np.ones(group) / group, mode="valid")
        ends = rises[group - 1:] + period
        away = np.nonzero(np.abs(averaged - final.mean()) > duty_band)[0]
        moment = ends[away[-1]] if away.size else rises[0]
        latest = moment if latest is None else max(latest, moment)
    for time, values in controls:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        inside = (time >= final_start) & (time <= stop)
        if not inside.any():
            raise MeasurementError("a control has no sample in the final window")
        away = np.nonzero((np.abs(values - values[inside].mean()) > volt_band) & (time <= stop))[0]
        if away.size:
            moment = stop if away[-1] + 1 >= time.size else time[away[-1] + 1]
            latest = max(latest, min(moment, stop))
    return float(latest)
