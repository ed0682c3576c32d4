"""Sinc3 filtering and decimation of code streams."""

import numpy as np

from measure.waveform import MeasurementError


def _check(codes, ratio):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes must be a non-empty vector")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError(f"codes must be integers, not {codes.dtype}")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise MeasurementError(f"ratio must be a positive integer, not {ratio!r}")
    return codes.astype(np.int64), int(ratio)


def sinc3_kernel(ratio):
    """Impulse response of sinc3 for decimation by ratio, length 3 ratio - 2."""
    _, ratio = _check([0], ratio)
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def sinc3_fir(codes, ratio):
    """Causal sinc3 filter at the input rate, same length as codes, gain ratio**3."""
    codes, ratio = _check(codes, ratio)
    return np.convolve(codes, sinc3_kernel(ratio))[:codes.size]


def sinc3_decimate(codes, ratio):
    """Sinc3 decimation as three integrators, a decimator and three differentiators.

    Every state starts at zero. Output m is taken after input (m + 1) ratio - 1,
    so it equals sinc3_fir(codes, ratio)[ratio - 1::ratio]. The gain is ratio**3.
    """
    codes, ratio = _check(codes, ratio)

    # integrate at the input rate
    integrated = codes
    for _ in range(3):
        integrated = np.cumsum(integrated)

    # decimate, then differentiate at the output rate
    words = integrated[ratio - 1::ratio]
    for _ in range(3):
        words = np.diff(words, prepend=0)
    return words
