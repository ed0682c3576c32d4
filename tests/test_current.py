"""Tests of the mean supply current."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.current import mean_current


def test_ramp_between_samples():
    time = np.linspace(0, 100e-9, 11)
    current = 1e-3 + 1e4 * time
    # linear current, window ends between samples
    expected = 1e-3 + 1e4 * (13e-9 + 77e-9) / 2
    assert mean_current(time, current, 13e-9, 77e-9) == pytest.approx(expected, rel=1e-12)


def test_uneven_sampling_is_weighted_by_time():
    # 1 mA then 3 mA, with ten times more samples in the first half
    time = np.concatenate([np.linspace(0, 4.99e-9, 500), np.linspace(5.01e-9, 10e-9, 50)])
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert mean_current(time, current, 0.0, 10e-9) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_window_outside_record_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        mean_current(time, np.ones(11), start, stop)


def test_nan_fails():
    time = np.linspace(0, 10e-9, 11)
    current = np.ones(11)
    current[4] = np.nan
    with pytest.raises(MeasurementError):
        mean_current(time, current, 1e-9, 9e-9)
