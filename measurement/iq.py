"""Quadrature errors and image rejection by the polyphase formula."""

import math

from .errors import MeasurementError


def irr_db(gain_ratio, phase_error_deg):
    """IRR = (1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2), in dB."""
    if not (math.isfinite(gain_ratio) and math.isfinite(phase_error_deg)) or gain_ratio <= 0:
        raise MeasurementError("the gain ratio must be positive and both errors finite")
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio**2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio**2
    if image <= 0:
        raise MeasurementError("perfect quadrature gives an unbounded image rejection")
    return 10 * math.log10(wanted / image)


def iq_errors(i_phasor, q_phasor, q_lags=True):
    """Amplitude ratio |Q|/|I|, and how far the I-to-Q separation exceeds 90 degrees.

    q_lags says which way Q is meant to be turned from I for the tone being measured."""
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasurementError("a channel has no tone")
    turn = i_phasor / q_phasor if q_lags else q_phasor / i_phasor
    separation = math.degrees(math.atan2(turn.imag, turn.real))
    error = (separation - 90.0 + 180.0) % 360.0 - 180.0
    return abs(q_phasor) / abs(i_phasor), error


def irr_from_phasors(i_phasor, q_phasor, q_lags=True):
    ratio, error = iq_errors(i_phasor, q_phasor, q_lags)
    return irr_db(ratio, error)
