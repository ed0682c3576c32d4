"""Mean supply current over a window."""

import numpy as np

from measure.waveform import check_waveform, window


def mean_current(time, current, start, stop):
    """Trapezoidal mean of current over exactly start..stop."""
    time, current = check_waveform(time, current)
    window_time, window_current = window(time, current, start, stop)
    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    return float(charge / (stop - start))
