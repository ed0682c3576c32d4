"""Per-clock codes from sampler bits."""

import numpy as np

from measure.waveform import MeasurementError, check_waveform, rising_crossings, value_at


def clock_edges(time, clock, vdd):
    """Rising edges of the clock at vdd/2."""
    time, clock = check_waveform(time, clock)
    edges = rising_crossings(time, clock, vdd / 2)
    if edges.size == 0:
        raise MeasurementError("no rising clock edge in the record")
    return edges


def strobe_times(edges, strobe_delay, stop):
    """Strobe times after each edge, kept while they lie in the record."""
    if strobe_delay <= 0:
        raise MeasurementError("the strobe must follow the clock edge")
    if edges.size > 1 and strobe_delay >= np.min(np.diff(edges)):
        raise MeasurementError("the strobe falls beyond the next clock edge")
    strobes = edges + strobe_delay
    strobes = strobes[strobes <= stop]
    if strobes.size == 0:
        raise MeasurementError("no strobe time inside the record")
    return strobes


def counts(time, clock, bits, vdd, strobe_delay):
    """Number of bits above vdd/2 at each strobe, one integer per clock.

    bits is a sequence of waveforms on the same time base as clock. Each is
    sampled strobe_delay seconds after every rising clock edge, for example
    Ts - 1 ns so that every bit has settled.
    """
    bits = list(bits)
    if not bits:
        raise MeasurementError("no bit waveforms")
    if vdd <= 0:
        raise MeasurementError("vdd must be positive")
    time, clock, *bits = check_waveform(time, clock, *bits)
    edges = clock_edges(time, clock, vdd)
    strobes = strobe_times(edges, strobe_delay, time[-1])

    # sample and count
    total = np.zeros(strobes.size, dtype=np.int64)
    for bit in bits:
        total += value_at(time, bit, strobes) > vdd / 2
    return total
