"""Port reflection and supply power."""

import numpy as np

from .errors import MeasurementError


def s11_db(voltage, current, reference=50.0):
    """S11 in dB from the port voltage and the current into the port, as phasors."""
    if reference <= 0:
        raise MeasurementError("the reference impedance must be positive")
    incident = (voltage + reference * current) / 2
    reflected = (voltage - reference * current) / 2
    if abs(incident) == 0:
        raise MeasurementError("no wave is incident on the port")
    if abs(reflected) == 0:
        raise MeasurementError("the reflection is exactly zero, so its level in dB is undefined")
    return 20 * np.log10(abs(reflected) / abs(incident))


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], trapezoidal on the given points."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("the power window is outside the data")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    product = np.interp(grid, time, np.asarray(voltage, dtype=float)) * np.interp(
        grid, time, np.asarray(current, dtype=float))
    return float(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid)) / (stop - start))
