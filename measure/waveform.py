"""Waveform checks and sampling."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or parameter that a measurement cannot use."""


def check_waveform(time, *columns):
    """Return time and columns as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("time must be a vector of at least two samples")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    arrays = []
    for index, column in enumerate(columns):
        array = np.asarray(column, dtype=float)
        if array.shape != time.shape:
            raise MeasurementError(
                f"waveform {index} has shape {array.shape}, time has {time.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"waveform {index} holds NaN or infinite values")
        arrays.append(array)
    return (time, *arrays)


def value_at(time, values, at):
    """Linear interpolation at the given times, which must lie in the record."""
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError(
            f"sample time outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(at, time, values)


def rising_crossings(time, values, level):
    """Times at which values cross level going up, linearly interpolated."""
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, values, start, stop):
    """Samples within start..stop, with both ends interpolated."""
    if not start < stop:
        raise MeasurementError("the window must have start < stop")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_values = np.concatenate([value_at(time, values, [start]), values[inside],
                                    value_at(time, values, [stop])])
    return window_time, window_values
