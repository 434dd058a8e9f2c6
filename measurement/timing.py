"""Edge times, high times and settling of clock waveforms."""

import numpy as np

from .errors import MeasurementError, NotSettled


def crossings(time, values, threshold):
    """Rising and falling crossing times of a threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    values = np.asarray(values, dtype=float)
    rising, falling = [], []
    for index in change:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(when)
    return np.array(rising), np.array(falling)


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
