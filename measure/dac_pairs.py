"""DAC unit charge per bit pair and clock-to-current delay."""

import os
import pathlib
import sys
from typing import NamedTuple

import numpy as np

from measure import wrdata
from measure.waveform import MeasurementError, check_waveform, rising_crossings, window

PERIOD = 6.25e-9
FIRST_CLOCK = 4
SETTLED = 3e-9
LEAST_PAIRS = 4
GATES = ["v(bitp)", "v(bitpb)", "v(bitn)", "v(bitnb)"]
COLUMNS = ["v(clkbuf)", "v(bit)", *GATES, "unit_p", "unit_n", "v(vdd)"]

# second harmonic at -3 dBFS
# The signal is 0.5 V sqrt(1/2) over a 41.7 mV LSB. Above mid-scale a 3.0-count
# assistant swing holds 2 x 3.0 sqrt(1/2) sin bits high, below it none, and
# each held bit moves 4 units, one count per unit flipped from -qu to +qu.
SIGNAL_COUNTS = 0.5 * np.sqrt(0.5) / 41.7e-3
HELD_PEAK = 2 * 3.0 * np.sqrt(0.5)
UNITS_PER_BIT = 4


class PairResult(NamedTuple):
    """Figures of one glitch run."""

    unit_current: float
    errors: dict
    glitch: float
    delay_rise: float
    delay_fall: float
    td_rise: float
    td_fall: float


def clock_edges(time, clock, level):
    """Rising crossings of the buffered clock."""
    time, clock = check_waveform(time, clock)
    edges = rising_crossings(time, clock, level)
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges")
    return edges


def clock_charges(time, current, edges):
    """Charge of current from each edge to the next."""
    time, current = check_waveform(time, current)
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window_time, window_values = window(time, current, start, stop)
        charges.append(np.trapezoid(window_values, window_time))
    return np.array(charges)


def settled_levels(time, current, edges, span=SETTLED):
    """Mean of current over the last span of each clock."""
    time, current = check_waveform(time, current)
    levels = []
    for stop in edges[1:]:
        window_time, window_values = window(time, current, stop - span, stop)
        levels.append(np.trapezoid(window_values, window_time) / span)
    return np.array(levels)


def clock_bits(time, bit, edges, level, span=SETTLED):
    """Logic level of the bit pin late in each clock."""
    time, bit = check_waveform(time, bit)
    middle = np.interp(edges[1:] - span / 2, time, bit)
    return (middle > level).astype(int)


def pair_errors(bits, charges, unit_charge, least=LEAST_PAIRS):
    """Mean charge error of the second clock of each pair 00, 01, 10, 11, in % of Iu Ts."""
    bits = np.asarray(bits, dtype=int)
    charges = np.asarray(charges, dtype=float)
    if bits.shape != charges.shape:
        raise MeasurementError("one bit per clock charge is needed")
    if not unit_charge > 0:
        raise MeasurementError("the unit charge must be positive")
    pairs = 2 * bits[:-1] + bits[1:]
    ideal = (2 * bits[1:] - 1) * unit_charge
    error = 100 * (charges[1:] - ideal) / unit_charge
    result = {}
    for pair, name in enumerate(["00", "01", "10", "11"]):
        chosen = pairs == pair
        if chosen.sum() < least:
            raise MeasurementError(f"pair {name} occurs {chosen.sum()} times, {least} needed")
        result[name] = float(error[chosen].mean())
    return result


def glitch_error(errors):
    """Error of a held 1 over a held 0 and its two transitions, the part not linear in the code."""
    return errors["11"] + errors["00"] - errors["01"] - errors["10"]


def step_delays(errors, period=PERIOD):
    """Delays of ideal steps that carry the charge of each edge, rise then fall."""
    rise = -period * (errors["01"] - errors["00"]) / 200
    fall = period * (errors["10"] - errors["11"]) / 200
    return rise, fall


def hd2_estimate_dbc(glitch_pct):
    """Second harmonic at -3 dBFS from the glitch error of each held bit."""
    if not np.isfinite(glitch_pct):
        raise MeasurementError("the glitch error is not a number")
    per_bit = UNITS_PER_BIT * abs(glitch_pct) / 200
    harmonic = 2 * HELD_PEAK * per_bit / (3 * np.pi)
    if harmonic == 0:
        return -np.inf
    return float(20 * np.log10(harmonic / SIGNAL_COUNTS))


def crossing_delays(time, current, edges, bits, middle):
    """Mean delay from the clock edge to the middle of the current step, rise then fall."""
    time, current = check_waveform(time, current)
    bits = np.asarray(bits, dtype=int)
    if bits.size != edges.size - 1:
        raise MeasurementError("one bit per clock is needed")
    delays = {1: [], 0: []}
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        start, stop = edges[index], edges[index + 1]
        window_time, window_values = window(time, current, start, stop)
        above = window_values > middle if bits[index] else window_values < middle
        if above[0] or not above.any():
            raise MeasurementError(f"the current of clock {index} does not cross its middle")
        after = int(np.argmax(above))
        before = after - 1
        fraction = (middle - window_values[before]) / (window_values[after] - window_values[before])
        crossing = window_time[before] + fraction * (window_time[after] - window_time[before])
        delays[bits[index]].append(crossing - start)
    if not delays[1] or not delays[0]:
        raise MeasurementError("the record needs a rising and a falling bit")
    return float(np.mean(delays[1])), float(np.mean(delays[0]))


def worst(*values):
    """Largest of the values, which must all be finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst of no value or of a value that is not a number")
    return float(values.max())


def measure(time, clock, bit, current, vdd, first=FIRST_CLOCK, period=PERIOD):
    """Pair errors, step delays and crossing delays of one record."""
    level = vdd / 2
    edges = clock_edges(time, clock, level)
    edges = edges[first:]
    if edges.size < 2 or np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasurementError("the clock edges are not one period apart")
    bits = clock_bits(time, bit, edges, level)
    charges = clock_charges(time, current, edges)
    levels = settled_levels(time, current, edges)

    # check the bit against the settled current of its clock
    if np.any((levels > 0) != (bits == 1)):
        raise MeasurementError("the bit pin and the sign of the unit current disagree")

    # take the unit current from the settled clocks
    # A static offset between the two states adds the same error to every pair
    # and cancels in the glitch error.
    high = levels[bits == 1].mean()
    low = levels[bits == 0].mean()
    unit_current = (high - low) / 2
    errors = pair_errors(bits, charges, unit_current * period)
    rise, fall = step_delays(errors, period)
    td_rise, td_fall = crossing_delays(time, current, edges, bits, (high + low) / 2)
    return PairResult(unit_current, errors, glitch_error(errors), rise, fall, td_rise, td_fall)


def held_glitch(time, gates, edges, bits, vdd, span=SETTLED):
    """Largest excursion of a switch gate from its rail during clocks whose bit is held."""
    worst_excursion = 0.0
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            continue
        start, stop = edges[index], edges[index + 1] - span
        for values in gates:
            _, window_values = window(time, values, start, stop)
            rail = vdd if window_values[0] > vdd / 2 else 0.0
            worst_excursion = max(worst_excursion, float(np.abs(window_values - rail).max()))
    return worst_excursion


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "glitch_waves.txt"
    print(f"reading {path}")
    table = wrdata.read(path, COLUMNS)
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    current = (table["unit_p"] - table["unit_n"]) / 2
    result = measure(time, table["v(clkbuf)"], table["v(bit)"], current, vdd)

    edges = clock_edges(time, table["v(clkbuf)"], vdd / 2)[FIRST_CLOCK:]
    bits = clock_bits(time, table["v(bit)"], edges, vdd / 2)
    excursion = held_glitch(time, [table[name] for name in GATES], edges, bits, vdd)

    print(f"unit_current_ua = {1e6 * result.unit_current:.4f}")
    for name, value in result.errors.items():
        print(f"charge_error_{name}_pct = {value:.4f}")
    print(f"glitch_error_pct = {result.glitch:.4f}")
    print(f"delay_rise_ps = {1e12 * result.delay_rise:.2f}")
    print(f"delay_fall_ps = {1e12 * result.delay_fall:.2f}")
    print(f"td_rise_ns = {1e9 * result.td_rise:.4f}")
    print(f"td_fall_ns = {1e9 * result.td_fall:.4f}")
    print(f"td_ns = {1e9 * worst(result.td_rise, result.td_fall):.4f}")
    print(f"hd2_estimate_dbc = {hd2_estimate_dbc(result.glitch):.2f}")
    print(f"held_gate_glitch_mv = {1e3 * excursion:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
