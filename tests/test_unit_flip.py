# Unit-flip response
import numpy as np
import pytest

from measure import unit_flip
from measure.waveform import MeasurementError

PERIOD = unit_flip.PERIOD


def clock_wave(time, first=3e-9, vdd=1.2):
    phase = ((time - first) / PERIOD) % 1.0
    return np.where((time >= first) & (phase < 0.5), vdd, 0.0)


def ramp_record(step_mv, delay=0.1, edge=40.5e-9, stop=80e-9):
    """Node A falls by step_mv over the clock that starts delay after the edge."""
    time = np.arange(0, stop, PERIOD / 200)
    start, end = edge + delay * PERIOD, edge + (1 + delay) * PERIOD
    drop = np.clip((time - start) / PERIOD, 0, 1) * step_mv * 1e-3
    return time, 0.05 - drop


def test_ramp_gives_its_step_per_clock():
    print("reading a made-up one-count ramp")
    time, node_a = ramp_record(25.0)
    drops = unit_flip.response(time, node_a, 40.5e-9) * 1e3
    assert drops == pytest.approx([22.5, 25.0, 25.0, 25.0], abs=0.05)
    time, node_a = ramp_record(50.0)
    assert unit_flip.response(time, node_a, 40.5e-9)[3] * 1e3 == pytest.approx(50.0, abs=0.1)


def test_rise_reads_negative():
    time, node_a = ramp_record(25.0)
    assert unit_flip.response(time, 0.1 - node_a, 40.5e-9)[3] * 1e3 == pytest.approx(-25.0, abs=0.05)


def test_edge_is_the_first_after_the_toggle():
    time = np.arange(0, 80e-9, 1e-12)
    clock = clock_wave(time)
    edge = unit_flip.flip_edge(time, clock, 1.2, 37e-9)
    assert edge == pytest.approx(40.5e-9, abs=2e-12)
    assert unit_flip.flip_edge(time, clock, 1.2, 41e-9) == pytest.approx(46.75e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        unit_flip.flip_edge(time, clock, 1.2, 79e-9)


def test_short_record_fails():
    time, node_a = ramp_record(25.0, stop=60e-9)
    with pytest.raises(MeasurementError):
        unit_flip.response(time, node_a, 40.5e-9)


def test_garbled_wave_fails():
    time, node_a = ramp_record(25.0)
    node_a[100] = np.nan
    with pytest.raises(MeasurementError):
        unit_flip.response(time, node_a, 40.5e-9)
