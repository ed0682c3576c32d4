"""Least-squares sine fit and SINAD."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasurementError, check_waveform


@dataclass(frozen=True)
class SineFit:
    """values = offset + amplitude cos(2 pi frequency time + phase) + residual"""

    amplitude: float
    phase: float
    offset: float
    frequency: float
    residual: np.ndarray


def _three_parameter(time, values, frequency):
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return a, b, c


def _frequency_guess(time, values):
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise MeasurementError("uneven sampling: give a frequency guess")
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * np.hanning(values.size)))
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak == spectrum.size - 1:
        return peak / (values.size * step[0])

    # refine the bin by a parabola through the log magnitudes
    left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
    shift = 0.5 * (left - right) / (left - 2 * centre + right)
    return (peak + shift) / (values.size * step[0])


def fit_sine(time, values, frequency=None, guess=None, iterations=30):
    """Fit a sine to values.

    With frequency given, the fit has three parameters (amplitude, phase and
    offset). Otherwise the frequency is a fourth parameter, found by
    Gauss-Newton iteration from guess, or from the spectral peak when guess is
    None.
    """
    time, values = check_waveform(time, values)
    if time.size < 5:
        raise MeasurementError("a sine fit needs at least five samples")

    # known frequency
    if frequency is not None:
        if not frequency > 0:
            raise MeasurementError("frequency must be positive")
        a, b, c = _three_parameter(time, values, frequency)
        return _result(time, values, a, b, c, frequency)

    # frequency as a fourth parameter
    frequency = _frequency_guess(time, values) if guess is None else float(guess)
    if not frequency > 0:
        raise MeasurementError("frequency guess must be positive")
    origin = time[0]
    shifted = time - origin
    a, b, c = _three_parameter(shifted, values, frequency)
    for _ in range(iterations):
        omega = 2 * np.pi * frequency
        cosine, sine = np.cos(omega * shifted), np.sin(omega * shifted)
        slope = 2 * np.pi * shifted * (-a * sine + b * cosine)
        basis = np.column_stack([cosine, sine, np.ones_like(shifted), slope])
        (a, b, c, correction), *_ = np.linalg.lstsq(basis, values, rcond=None)
        frequency += correction
        if abs(correction) <= 1e-12 * frequency:
            break
    else:
        raise MeasurementError("four-parameter sine fit did not converge")
    if not frequency > 0:
        raise MeasurementError("four-parameter sine fit ran to a negative frequency")
    a, b, c = _three_parameter(shifted, values, frequency)

    # refer the phase to time zero
    fit = _result(shifted, values, a, b, c, frequency)
    phase = fit.phase - 2 * np.pi * frequency * origin
    return SineFit(fit.amplitude, float(np.angle(np.exp(1j * phase))), fit.offset,
                   fit.frequency, fit.residual)


def _result(time, values, a, b, c, frequency):
    omega = 2 * np.pi * frequency
    model = a * np.cos(omega * time) + b * np.sin(omega * time) + c
    return SineFit(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c),
                   float(frequency), values - model)


def sinad_db(fit):
    """Signal power over residual power, in dB."""
    signal = fit.amplitude ** 2 / 2
    noise = float(np.mean(fit.residual ** 2))
    if signal == 0 or noise == 0:
        raise MeasurementError("zero signal or zero residual: SINAD is undefined")
    return 10 * np.log10(signal / noise)
