"""Tests of sinc3 decimation."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.decimate import sinc3_decimate, sinc3_fir, sinc3_kernel


def test_kernel_for_four():
    np.testing.assert_array_equal(sinc3_kernel(4), [1, 3, 6, 10, 12, 12, 10, 6, 3, 1])


@pytest.mark.parametrize("ratio", [1, 5, 8, 128])
def test_integrators_match_convolution(ratio):
    codes = np.random.default_rng(7).integers(0, 60, size=40 * ratio)
    expected = np.convolve(codes, sinc3_kernel(ratio))[ratio - 1:codes.size:ratio]
    np.testing.assert_array_equal(sinc3_decimate(codes, ratio), expected)
    np.testing.assert_array_equal(sinc3_fir(codes, ratio)[ratio - 1::ratio], expected)


def test_gain_is_ratio_cubed():
    words = sinc3_decimate(np.full(64, 3), 8)
    assert words[2:].tolist() == [3 * 8 ** 3] * 6
    assert words[0] < words[1] < words[2]


def test_impulse_lands_on_kernel_taps():
    codes = np.zeros(40, dtype=int)
    codes[5] = 1
    # outputs after inputs 3, 7, 11, ... see taps 3 - 5, 7 - 5, ...
    kernel = sinc3_kernel(4)
    expected = [kernel[n - 5] if 0 <= n - 5 < kernel.size else 0 for n in range(3, 40, 4)]
    np.testing.assert_array_equal(sinc3_decimate(codes, 4), expected)


@pytest.mark.parametrize("codes, ratio", [
    (np.array([1.0, 2.0, 3.0]), 2),
    (np.array([1, 2, 3]), 0),
    (np.array([1, 2, 3]), 2.5),
    (np.array([], dtype=int), 2),
    (np.array([[1, 2], [3, 4]]), 2),
])
def test_bad_input_fails(codes, ratio):
    with pytest.raises(MeasurementError):
        sinc3_decimate(codes, ratio)
