class MeasurementError(ValueError):
    """A waveform or figure that cannot give a trustworthy answer."""
