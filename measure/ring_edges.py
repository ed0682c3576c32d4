# Edges running in each ring after wake-up
"""Counts the edges that run round each ring after the release of pd.

A ring of an odd number of inverting stages always holds an odd number of
places where two neighbouring phases sit at the same logic level. Each such
place is an edge on its way round. One edge is the mode that the count
assumes; three or more run every phase at a multiple of that rate.

Where a falling phase and its rising neighbour are both on one side of vdd/2
for an instant, one edge reads as three. A ring that runs more edges keeps
them for many periods, so the count of each sample is the least count over
the SPAN before it, which drops such instants.
"""
import os
import pathlib
import sys

import numpy as np

from measure import wrdata
from measure.waveform import MeasurementError, check_waveform, rising_crossings

# window after release, seconds
WINDOW_START = 0.2e-6
WINDOW_STOP = 1.2e-6

# a ring must keep running through the window
MIN_RISES = 10

# shortest run of a count that counts, seconds
SPAN = 2e-9

RINGS = {
    "ring31": [f"m{k}" for k in range(31)],
    "assist": [f"a{k}" for k in range(7)],
    "replica": [f"r{k}" for k in range(7)],
}


def release_time(time, pd, vdd):
    """Time at which pd first falls through vdd/2; pd must start high."""
    time, pd, vdd = check_waveform(time, pd, vdd)
    high = pd > vdd / 2
    if not high[0]:
        raise MeasurementError("pd is low at the start, so the rings do not start from power-down")
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0:
        raise MeasurementError("pd is never released")
    k = falls[0]
    level = vdd[k] / 2
    fraction = (pd[k] - level) / (pd[k] - pd[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k])


def edge_count(phases, vdd):
    """Neighbouring phase pairs on the same side of vdd/2, for every sample."""
    phases = np.asarray(phases, dtype=float)
    high = phases > np.asarray(vdd, dtype=float) / 2
    return np.sum(high == np.roll(high, -1, axis=0), axis=0)


def lasting(time, counts, span=SPAN):
    """Least count over the span that ends at each sample."""
    # the tolerance keeps a sample that lies exactly one span back
    first = np.searchsorted(time, time - span * (1 + 1e-6), side="left")
    return np.array([counts[start:stop + 1].min() for stop, start in enumerate(first)])


def ring_edges(time, phases, vdd, start, stop):
    """Largest lasting edge count in start..stop, and the rises of the first phase there."""
    time, vdd, *phases = check_waveform(time, vdd, *phases)
    if len(phases) < 3 or len(phases) % 2 == 0:
        raise MeasurementError(f"{len(phases)} phases, a ring needs an odd number of at least 3")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples in the window")
    counts = lasting(time, edge_count(np.array(phases), vdd))[inside]
    rises = rising_crossings(time[inside], phases[0][inside], float(np.mean(vdd[inside])) / 2)
    return int(counts.max()), rises


def measure(table, rings=tuple(RINGS)):
    """Figures and problems of a wake-up record, for the named rings."""
    time = table["time"]
    released = release_time(time, table["pdpin"], table["vdd"])
    start, stop = released + WINDOW_START, released + WINDOW_STOP
    figures, problems = [], []
    for ring in rings:
        if ring not in RINGS:
            raise MeasurementError(f"unknown ring {ring}, known: {', '.join(RINGS)}")
        names = RINGS[ring]
        edges, rises = ring_edges(time, [table[name] for name in names], table["vdd"], start, stop)
        if rises.size < MIN_RISES:
            problems.append(f"{ring} first phase rose {rises.size} times in the window, "
                            f"{MIN_RISES} needed, so its edges are withheld")
            continue
        figures.append((f"{ring}_edges", edges))
        rate = (rises.size - 1) / (rises[-1] - rises[0])
        figures.append((f"{ring}_phase_mhz", rate / 1e6))
    return figures, problems


def main(argv=None):
    """Usage: python3 -m measure.ring_edges RECORD RING [RING ...], RECORD in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        raise MeasurementError("give the record's file name and at least one ring")
    record, rings = argv[0], argv[1:]
    unknown = [ring for ring in rings if ring not in RINGS]
    if unknown:
        raise MeasurementError(f"unknown ring {', '.join(unknown)}, known: {', '.join(RINGS)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder) / record
    print(f"reading {path}")
    names = ["vdd", "pdpin"] + [name for ring in rings for name in RINGS[ring]]
    table = wrdata.read(path, names)
    figures, problems = measure(table, rings)
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    for problem in problems:
        print(f"not measured: {problem}")
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
