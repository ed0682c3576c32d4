"""Tests of per-clock codes."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.codes import clock_edges, counts

PERIOD = 6.25e-9
VDD = 1.2
STEP = 10e-12


def square(time, period, high_fraction, delay, edge=100e-12):
    """Clock with linear edges, first rising edge starting at delay."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_fraction * period) / edge, 0, 1)
    wave = VDD * (rise - fall)
    wave[time < delay] = 0
    return wave


def bit_wave(time, levels, high=VDD, low=0.0, lag=300e-12, delay=1e-9):
    """Bit that takes levels[k] lag seconds after clock edge k."""
    wave = np.full(time.shape, low)
    for index, level in enumerate(levels):
        start = delay + index * PERIOD + lag
        wave[time >= start] = high if level else low
    return wave


@pytest.fixture
def record():
    time = np.arange(0, 8 * PERIOD + 1e-9, STEP)
    clock = square(time, PERIOD, 0.3, 1e-9)
    return time, clock


def test_counts_per_clock(record):
    time, clock = record
    bits = [
        bit_wave(time, [1, 0, 1, 1, 0, 0, 1, 0]),
        bit_wave(time, [0, 0, 1, 1, 1, 0, 1, 0]),
        bit_wave(time, [1, 1, 1, 0, 0, 0, 1, 0]),
    ]
    result = counts(time, clock, bits, VDD, PERIOD - 1e-9)
    assert result.dtype.kind == "i"
    np.testing.assert_array_equal(result, [2, 1, 3, 2, 1, 0, 3, 0])


def test_edges_are_rising_at_half_vdd(record):
    time, clock = record
    edges = clock_edges(time, clock, VDD)
    np.testing.assert_allclose(edges, 1e-9 + 50e-12 + PERIOD * np.arange(8), atol=1e-15)


def test_threshold_is_half_vdd(record):
    time, clock = record
    # a weak high at 0.7 V counts, a high low level at 0.5 V does not
    weak = bit_wave(time, [1, 0, 1, 0, 1, 0, 1, 0], high=0.7, low=0.5)
    result = counts(time, clock, [weak], VDD, PERIOD - 1e-9)
    np.testing.assert_array_equal(result, [1, 0, 1, 0, 1, 0, 1, 0])


def test_strobe_beyond_record_end_is_dropped(record):
    time, clock = record
    bits = [bit_wave(time, [1] * 8)]
    result = counts(time[: -150], clock[: -150], [bits[0][: -150]], VDD, PERIOD - 1e-9)
    assert result.size == 7


@pytest.mark.parametrize("change", ["length", "nan", "flat", "late", "early", "empty"])
def test_bad_input_fails(record, change):
    time, clock = record
    bits = [bit_wave(time, [1] * 8)]
    delay = PERIOD - 1e-9
    if change == "length":
        bits = [bits[0][:-1]]
    elif change == "nan":
        bits[0][100] = np.nan
    elif change == "flat":
        clock = np.zeros_like(time)
    elif change == "late":
        delay = PERIOD + 1e-12
    elif change == "early":
        delay = 0.0
    elif change == "empty":
        bits = []
    with pytest.raises(MeasurementError):
        counts(time, clock, bits, VDD, delay)
