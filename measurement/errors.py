class MeasurementError(ValueError):
    """A waveform or figure that cannot give a trustworthy answer."""


class NotSettled(MeasurementError):
    """A waveform is still outside its limits at the end of the run."""
