"""Peak deviation and settling of transient waveforms."""

from typing import NamedTuple

import numpy as np

from measure.waveform import MeasurementError, check_waveform, value_at, window


class Peaks(NamedTuple):
    """Most positive and most negative deviation from a reference."""

    positive: float
    negative: float


def peak_deviation(time, values, reference, start, stop):
    """Extremes of values - reference within start..stop, interpolated at the ends."""
    time, values = check_waveform(time, values)
    _, window_values = window(time, values, start, stop)
    deviation = window_values - reference
    return Peaks(float(deviation.max()), float(deviation.min()))


def clock_end_peak(time, values, edges, reference, start, stop):
    """Extremes of values - reference sampled at the clock edges within start..stop.

    The value at an edge is the value at the end of the clock that it closes.
    """
    time, values = check_waveform(time, values)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edges must be a vector of finite times")
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size == 0:
        raise MeasurementError("no clock edge inside the window")
    deviation = value_at(time, values, chosen) - reference
    return Peaks(float(deviation.max()), float(deviation.min()))


def settle_time(time, values, start, tolerance, final_window, final=None):
    """Time after start at which values last leave final +- tolerance.

    final defaults to the mean over the last final_window seconds. Every sample
    in that window must lie inside the band, otherwise the waveform has not
    settled within the record and MeasurementError is raised.
    """
    time, values = check_waveform(time, values)
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not 0 < final_window < time[-1] - start:
        raise MeasurementError("final window must be positive and end after start")
    if start < time[0]:
        raise MeasurementError("start lies before the record")

    # final value and the settled tail
    tail = time >= time[-1] - final_window
    if final is None:
        final = float(values[tail].mean())
    deviation = np.abs(values - final)
    if np.any(deviation[tail] > tolerance):
        raise MeasurementError(
            f"not settled: {deviation[tail].max():.4g} from final in the last {final_window:.4g} s")

    # last exit from the band after start
    after = time >= start
    outside = np.nonzero(after & (deviation > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)
