"""Waveform measurements shared by the benches' post scripts and the model."""

from .errors import MeasurementError, NotSettled
from .waveform import Waveforms, read_wrdata
from .tone import phasor, phasor_detrended, tone_window
from .timing import crossings, high_times, duty_series, settling_time
from .rf import s11_db, average_power
from .iq import irr_db, irr_from_phasors, iq_errors
from .stats import worst

__all__ = [
    "MeasurementError", "NotSettled", "Waveforms", "read_wrdata", "phasor", "phasor_detrended", "tone_window", "crossings",
    "high_times", "duty_series", "settling_time", "s11_db", "average_power", "irr_db",
    "irr_from_phasors", "iq_errors", "worst",
]
