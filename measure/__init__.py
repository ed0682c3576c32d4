"""Waveform measurements for the modulator testbenches."""

from measure.waveform import MeasurementError

__all__ = ["MeasurementError"]
