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
