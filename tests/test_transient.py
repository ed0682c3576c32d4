"""Tests of peak deviation and settling."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.transient import clock_end_peak, peak_deviation, settle_time


def bumps(positive, negative):
    """Reference 0.6 V with a bump and a dip inside 10..40 ns and a spike outside."""
    time = np.linspace(0, 50e-9, 501)
    values = np.full(time.size, 0.6)
    values[200] += positive
    values[300] += negative
    values[450] += 1.0
    return time, values


@pytest.mark.parametrize("positive, negative", [(0.3, -0.1), (0.1, -0.3)])
def test_peak_deviation_per_polarity(positive, negative):
    time, values = bumps(positive, negative)
    peaks = peak_deviation(time, values, 0.6, 10e-9, 40e-9)
    assert peaks.positive == pytest.approx(positive, abs=1e-12)
    assert peaks.negative == pytest.approx(negative, abs=1e-12)


def test_peak_deviation_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 2.0, 3.0])
    peaks = peak_deviation(time, values, 1.0, 0.25, 2.5)
    assert peaks == pytest.approx((1.5, -0.75))


@pytest.mark.parametrize("ends", [[0.1, -0.05, 0.2, -0.15], [-0.2, 0.15, -0.1, 0.05]])
def test_clock_end_peak_uses_edge_values(ends):
    edges = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    time = np.linspace(0, 50e-9, 5001)
    values = 0.6 + np.interp(time, edges, ends)
    # a spike inside a clock must not count
    values[(time > 24e-9) & (time < 26e-9)] += 1.0
    peaks = clock_end_peak(time, values, edges, 0.6, 5e-9, 45e-9)
    assert peaks.positive == pytest.approx(max(ends), abs=1e-12)
    assert peaks.negative == pytest.approx(min(ends), abs=1e-12)


def test_settle_takes_the_last_exit():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    values = np.array([0.0, 1.2, 0.95, 1.03, 1.0, 1.0])
    settle = settle_time(time, values, start=0.0, tolerance=0.02, final_window=5.0)
    assert settle == pytest.approx(3 + 1 / 3, abs=1e-12)
    # measured from a later start
    assert settle_time(time, values, 0.5, 0.02, 5.0) == pytest.approx(2.5 + 1 / 3, abs=1e-12)


def test_settle_of_falling_exponential():
    tau = 20e-9
    time = np.linspace(0, 1e-6, 100001)
    values = 0.2 + 0.8 * np.exp(-time / tau)
    settle = settle_time(time, values, 0.0, 0.01 * 0.8, 100e-9, final=0.2)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-4)


@pytest.mark.parametrize("change", ["ramp", "late_step", "nan", "window"])
def test_unsettled_or_bad_input_fails(change):
    time = np.linspace(0, 1e-6, 1001)
    values = np.ones(time.size)
    final_window = 100e-9
    if change == "ramp":
        values = time / 1e-6
    elif change == "late_step":
        values[-20:] = 1.5
    elif change == "nan":
        values[10] = np.nan
    elif change == "window":
        final_window = 2e-6
    with pytest.raises(MeasurementError):
        settle_time(time, values, 0.0, 0.01, final_window)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (10e-9, 60e-9), (20e-9, 10e-9)])
def test_window_outside_record_fails(start, stop):
    time, values = bumps(0.1, -0.1)
    with pytest.raises(MeasurementError):
        peak_deviation(time, values, 0.6, start, stop)
