"""Tests of the sine fit and SINAD."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.sine import fit_sine, sinad_db

RATE = 1e6


def record(frequency, amplitude, phase, offset, samples=1000, harmonic=0.0, start=0.0):
    time = start + np.arange(samples) / RATE
    values = offset + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    values += harmonic * np.cos(3 * 2 * np.pi * frequency * time)
    return time, values


@pytest.mark.parametrize("phase", [0.3, -0.3])
def test_three_parameter_fit(phase):
    time, values = record(10e3, 0.4, phase, 0.1, harmonic=0.004)
    fit = fit_sine(time, values, frequency=10e3)
    assert fit.amplitude == pytest.approx(0.4, rel=1e-9)
    assert fit.phase == pytest.approx(phase, abs=1e-9)
    assert fit.offset == pytest.approx(0.1, abs=1e-12)
    # a third harmonic 40 dB down over whole periods
    assert sinad_db(fit) == pytest.approx(40.0, abs=1e-6)


def test_four_parameter_fit_finds_frequency():
    time, values = record(12_345.6, 0.25, -1.0, -0.05, samples=2000, start=3e-3)
    fit = fit_sine(time, values)
    assert fit.frequency == pytest.approx(12_345.6, rel=1e-9)
    assert fit.amplitude == pytest.approx(0.25, rel=1e-9)
    assert fit.phase == pytest.approx(-1.0, abs=1e-6)
    assert fit.offset == pytest.approx(-0.05, abs=1e-9)


def test_four_parameter_sinad_with_white_residual():
    time, values = record(12_345.6, 0.5, 0.2, 0.0, samples=4000)
    noise = np.random.default_rng(3).normal(0, 1e-3, time.size)
    fit = fit_sine(time, values + noise, guess=12_300)
    # 0.125 W of signal over 1e-6 W of noise is 50.97 dB
    assert sinad_db(fit) == pytest.approx(10 * np.log10(0.125 / 1e-6), abs=0.1)


@pytest.mark.parametrize("change", ["nan", "length", "short", "frequency", "flat"])
def test_bad_input_fails(change):
    time, values = record(10e3, 0.4, 0.3, 0.0, samples=200)
    options = {"frequency": 10e3}
    if change == "nan":
        values[7] = np.nan
    elif change == "length":
        values = values[:-1]
    elif change == "short":
        time, values = time[:4], values[:4]
    elif change == "frequency":
        options = {"frequency": -10e3}
    elif change == "flat":
        values = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        sinad_db(fit_sine(time, values, **options))
