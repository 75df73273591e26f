class MeasureError(ValueError):
    """A waveform file or a measurement that cannot give a trusted figure."""
