"""Tone phasors over whole periods of piecewise-linear waveforms."""

import numpy as np

from .errors import MeasurementError


def tone_window(frequencies, start, length):
    """Check that a window holds whole periods of every frequency, and return its end."""
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
            raise MeasurementError(f"a {length:g} s window holds {cycles:g} periods of {frequency:g} Hz")
    return start + length


def _segment_integrals(time, values, omega):
    # Exact integral of a piecewise-linear x(t) times exp(-j omega t), each segment taken from
    # its own start so that long runs lose no precision.
    t0 = time[:-1]
    step = np.diff(time)
    x0 = values[:-1]
    rise = values[1:] - x0
    if omega == 0:
        return (x0 + 0.5 * rise) * step
    theta = omega * step
    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, theta)
    tail = np.exp(-1j * safe)
    # flat part: integral of exp(-j theta u) over u in [0, 1]; ramp part: of u exp(-j theta u)
    flat = np.where(small, 1 - 0.5j * theta - theta**2 / 6, (1 - tail) / (1j * safe))
    ramp = np.where(small, 0.5 - 1j * theta / 3 - theta**2 / 8,
                    (tail * (1 + 1j * safe) - 1) / safe**2)
    return np.exp(-1j * omega * t0) * step * (x0 * flat + rise * ramp)


def _clip(time, values, start, stop):
    if start < time[0] - 1e-18 or stop > time[-1] + 1e-18:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    if stop <= start:
        raise MeasurementError("the window is empty")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.interp(clipped_time, time, values)
    return clipped_time, clipped_values


def phasor(time, values, frequency, start, stop):
    """Complex amplitude A exp(j phi) of A cos(2 pi f t + phi) over [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency < 0:
        raise MeasurementError("frequency must not be negative")
    length = stop - start
    if frequency > 0:
        tone_window([frequency], start, length)
    window_time, window_values = _clip(time, values, start, stop)
    omega = 2 * np.pi * frequency
    total = _segment_integrals(window_time, window_values, omega).sum()
    scale = 1.0 if frequency == 0 else 2.0
    return complex(scale * total / length)


def phasor_detrended(time, values, frequency, start, stop):
    """The tone's complex amplitude fitted together with an offset and a linear drift over
    [start, stop], by least squares over whole periods."""
    if frequency <= 0:
        raise MeasurementError("a drift can only be removed from a tone")
    raw = phasor(time, values, frequency, start, stop)
    window_time, window_values = _clip(np.asarray(time, dtype=float), np.asarray(values, dtype=float), start, stop)
    length = stop - start
    centre = (start + stop) / 2
    omega = 2 * np.pi * frequency

    # integral of the samples times (t - centre), exact for straight segments
    u0 = window_time[:-1] - centre
    u1 = window_time[1:] - centre
    x0 = window_values[:-1]
    x1 = window_values[1:]
    step = u1 - u0
    moment = float(np.sum(step * (x0 * (2 * u0 + u1) + x1 * (u0 + 2 * u1)) / 6))

    # the tone's phasor of a unit drift, and the drift that the tone and the samples leave
    drift = 2j * np.exp(-1j * omega * start) / omega
    slope = (moment - length / 2 * (raw * np.conj(drift)).real) / (length**3 / 12 - length / 2 * abs(drift) ** 2)
    return complex(raw - slope * drift)
