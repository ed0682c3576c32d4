# Lag of a ring behind its tuning input
import os
import pathlib
import sys

import numpy as np

from measure import wrdata
from measure.waveform import MeasurementError, check_waveform, rising_crossings

CLOCK = 160e6
PERIOD = 1 / CLOCK
STAGES = 31
PHASES = [f"ph{k}" for k in range(STAGES)]
POINTS = {"3p5": 3.5, "15p5": 15.5, "27p5": 27.5}
POINT_TOLERANCE = 2.0
SMALL_STEP = 0.1
SETTLE_SMALL = 15e-9
SETTLE_LARGE = 30e-9
SETTLE_START = 50e-9
STEP_THRESHOLD = 3e-3
STEP_SPAN = 1e-9
MIN_EDGES = 4
MIN_RATE_CHANGE = 0.05
VTUNE_DRIFT = 10e-3


def edge_times(time, phases, level):
    """Rising and falling crossings of level over all phases, each set sorted."""
    time, *phases = check_waveform(time, *phases)
    if not phases:
        raise MeasurementError("no phase waveforms")
    rising = np.sort(np.concatenate([rising_crossings(time, wave, level) for wave in phases]))
    falling = np.sort(np.concatenate([rising_crossings(time, -wave, -level) for wave in phases]))
    return rising, falling


def phase_line(edges, start, stop, counts_per_edge=2):
    """Least-squares line of the ring phase, in counts, over the edges in start..stop.

    Every edge of one direction advances the phase by two counts, so the edge
    index in the whole record, times two, is the phase. Returns the rate in
    counts per second and the phase at time zero.
    """
    edges = np.asarray(edges, dtype=float)
    inside = np.nonzero((edges >= start) & (edges < stop))[0]
    if inside.size < MIN_EDGES:
        raise MeasurementError(
            f"{inside.size} edges in {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {MIN_EDGES} needed")
    rate, offset = np.polyfit(edges[inside], counts_per_edge * inside.astype(float), 1)
    return rate, offset


def step_lag(edges, step_time, before, after):
    """Mean delay of the phase response to one step of rate.

    The phase deficit after the step, against a rate that changed at
    step_time, divided by the change of rate, is the time at which the
    asymptotes before and after the step meet, less step_time. Returns the
    lag in seconds and both rates in counts per clock.
    """
    rate0, offset0 = phase_line(edges, *before)
    rate1, offset1 = phase_line(edges, *after)
    change = rate1 - rate0
    if abs(change) * PERIOD < MIN_RATE_CHANGE:
        raise MeasurementError(f"the rate changed by only {change * PERIOD:.4f} counts per clock")
    meet = (offset0 - offset1) / change
    return meet - step_time, rate0 * PERIOD, rate1 * PERIOD


def ring_lag(rising, falling, step_time, before, after):
    """Lag from the rising and the falling edges, averaged, so that unequal stage delays cancel."""
    lag_rise, rate0_rise, rate1_rise = step_lag(rising, step_time, before, after)
    lag_fall, rate0_fall, rate1_fall = step_lag(falling, step_time, before, after)
    return ((lag_rise + lag_fall) / 2, (rate0_rise + rate0_fall) / 2,
            (rate1_rise + rate1_fall) / 2)


def find_steps(time, level):
    """Steps of a piecewise constant input, each as (start, stop, time, before, after).

    start and stop bound the edge. The step time is the centroid of the edge,
    which is its middle for a straight edge and takes in any slow settling.
    """
    time, level = check_waveform(time, level)
    grid = np.arange(time[0], time[-1] - STEP_SPAN, STEP_SPAN / 20)
    if grid.size < 2:
        raise MeasurementError("the record is shorter than one step span")
    sampled = np.interp(grid, time, level)
    change = np.interp(grid + STEP_SPAN, time, level) - sampled
    moving = np.abs(change) > STEP_THRESHOLD

    # group the moving samples into edges
    bounds = []
    index = np.nonzero(moving)[0]
    if index.size:
        breaks = np.nonzero(np.diff(index) > 1)[0]
        firsts = np.concatenate([[index[0]], index[breaks + 1]])
        lasts = np.concatenate([index[breaks], [index[-1]]])
        bounds = [(grid[a], grid[b] + STEP_SPAN) for a, b in zip(firsts, lasts)]

    # levels between edges and the centroid of each edge
    steps = []
    for number, (start, stop) in enumerate(bounds):
        previous_stop = bounds[number - 1][1] if number else time[0]
        next_start = bounds[number + 1][0] if number + 1 < len(bounds) else time[-1]
        before = np.median(level[(time >= previous_stop) & (time <= start)])
        after = np.median(level[(time >= stop) & (time <= next_start)])
        inside = (time > start) & (time < stop)
        edge_time = np.concatenate([[start], time[inside], [stop]])
        edge_level = np.interp(edge_time, time, level)
        share = (after - edge_level) / (after - before)
        centroid = start + np.sum(np.diff(edge_time) * (share[1:] + share[:-1]) / 2)
        steps.append((start, stop, centroid, before, after))
    return steps


def step_windows(steps, record_stop):
    """Fit windows before and after each small step."""
    windows = []
    for number, (start, stop, centroid, before, after) in enumerate(steps):
        if abs(after - before) >= SMALL_STEP:
            continue
        if number:
            previous = steps[number - 1]
            settle = SETTLE_SMALL if abs(previous[4] - previous[3]) < SMALL_STEP else SETTLE_LARGE
            window_before = (previous[1] + settle, start)
        else:
            window_before = (SETTLE_START, start)
        next_start = steps[number + 1][0] if number + 1 < len(steps) else record_stop
        window_after = (stop + SETTLE_SMALL, next_start)
        if window_before[1] <= window_before[0] or window_after[1] <= window_after[0]:
            raise MeasurementError(f"no room to settle around the step at {centroid * 1e9:.2f} ns")
        windows.append((number, window_before, window_after))
    return windows


def worst(lags):
    """The largest lag of a set."""
    lags = list(lags)
    if not lags:
        raise MeasurementError("no lag to choose from")
    return max(lags)


def point_name(*counts):
    """Name of the operating point nearest any of counts, or None when none is near."""
    distance, name = min((abs(target - count), name)
                         for name, target in POINTS.items() for count in counts)
    return name if distance <= POINT_TOLERANCE else None


def measure(table):
    """Figures of the lag record as (name, value) pairs, with the problems found."""
    for name in ["time", "vnode_a", "vdd", "vtune"] + PHASES:
        if name not in table:
            raise MeasurementError(f"the record has no vector {name}")
    time = table["time"]
    if time[-1] - time[0] < 3 * SETTLE_LARGE:
        raise MeasurementError(f"the record is only {(time[-1] - time[0]) * 1e9:.1f} ns long")
    vdd = float(np.mean(table["vdd"]))
    rising, falling = edge_times(time, [table[name] for name in PHASES], vdd / 2)
    steps = find_steps(time, table["vnode_a"])
    windows = step_windows(steps, time[-1])
    if len(windows) < 2 * len(POINTS):
        raise MeasurementError(f"{len(windows)} small steps found, {2 * len(POINTS)} needed")

    # lag of every small step, grouped by the count it starts from
    figures = []
    problems = []
    results = {}
    for number, before, after in windows:
        start, stop, centroid, level0, level1 = steps[number]
        try:
            lag, count0, count1 = ring_lag(rising, falling, centroid, before, after)
        except MeasurementError as error:
            problems.append(f"step at {centroid * 1e9:.2f} ns: {error}")
            continue
        if (count1 - count0) * (level1 - level0) <= 0:
            problems.append(f"step at {centroid * 1e9:.2f} ns moved the count the wrong way")
            continue
        name = point_name(count0, count1)
        if name is None:
            problems.append(f"counts {count0:.2f} and {count1:.2f} are near none of the points")
            continue
        direction = "up" if level1 > level0 else "down"
        print(f"step {direction} at {centroid * 1e9:.2f} ns, node A {level0:.4f} to {level1:.4f} V, "
              f"count {count0:.3f} to {count1:.3f}, lag {lag / PERIOD:.4f} Ts")
        results.setdefault(name, {})[direction] = (lag / PERIOD, count0, count1, level0, level1)

    # figures of each point
    for name, target in POINTS.items():
        point = results.get(name, {})
        if set(point) != {"up", "down"}:
            problems.append(f"point {name} lacks a step up or down")
            continue
        up, down = point["up"], point["down"]
        levels = [(up[3], (up[1] + down[2]) / 2), (up[4], (up[2] + down[1]) / 2)]
        levels.sort(key=lambda item: abs(item[1] - target))
        figures.append((f"node_a_v_{name}", levels[0][0]))
        figures.append((f"count_{name}", levels[0][1]))
        figures.append((f"node_a_v_{name}_step", levels[1][0]))
        figures.append((f"count_{name}_step", levels[1][1]))
        figures.append((f"lag_ts_{name}_up", up[0]))
        figures.append((f"lag_ts_{name}_down", down[0]))
        figures.append((f"lag_ts_{name}", worst([up[0], down[0]])))
        if name == "15p5":
            slope = [(up[2] - up[1]) / (up[4] - up[3]), (down[2] - down[1]) / (down[4] - down[3])]
            figures.append(("kc_counts_per_v", float(np.mean(slope))))
    if not problems:
        figures.append(("lag_ts", worst(value for key, value in figures
                                        if key in {f"lag_ts_{name}" for name in POINTS})))

    # vtune over the steps, which the frequency lock should hold
    vtune = table["vtune"]
    span = (time >= windows[0][1][0]) & (time <= time[-1])
    third = (time[-1] - windows[0][1][0]) / 3
    early = np.mean(vtune[span & (time < windows[0][1][0] + third)])
    late = np.mean(vtune[span & (time > time[-1] - third)])
    figures.append(("vtune_v", float(np.mean(vtune[span]))))
    if "ivtoi" in table:
        first = (time >= windows[0][1][0]) & (time < windows[0][1][1])
        figures.append(("vtoi_supply_ua", float(np.mean(table["ivtoi"][first]) * 1e6)))
    figures.append(("vtune_drift_mv", float((late - early) * 1e3)))
    if abs(late - early) > VTUNE_DRIFT:
        problems.append(f"vtune moved {(late - early) * 1e3:.1f} mV during the steps")
        figures = [item for item in figures if not item[0].startswith(("lag_ts", "kc_"))]
    return figures, problems


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder) / "vtoi_lag.txt"
    print(f"reading {path}")
    table = wrdata.read(path, ["vnode_a", "vdd", "vtune"] + PHASES)
    figures, problems = measure(table)
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    for problem in problems:
        print(f"not measured: {problem}")

    # a point that was not reached leaves its figures out, and lag_ts with them
    measured = any(name.startswith("lag_ts_") for name, _ in figures)
    return 0 if measured else 1


if __name__ == "__main__":
    sys.exit(main())
