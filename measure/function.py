# SINAD of the function record
import os
import pathlib
import sys

import numpy as np

from measure import decimate, sine, wrdata

CLOCK = 160e6
PERIOD = 1 / CLOCK
SIGNAL = CLOCK / 256
RATIO = 8
MAIN_BITS = [f"d1_{k}" for k in range(31)]
AUX_BITS = [f"d2_{k}" for k in range(7)]


def decoded_codes(table, vdd, period=PERIOD):
    """Main and assistant counts of each clock, from mid-bit samples after each strobe."""
    time = table["time"]
    clocks = int(np.floor(time[-1] / period + 1e-6))
    strobes = np.arange(1, clocks + 1) * period
    index = np.searchsorted(time, strobes - period * 1e-3)
    if index.max() >= len(time) or np.any(np.abs(time[index] - strobes) > period * 1e-3):
        raise ValueError("the bit file has no sample at every clock")
    main = sum((table[name][index] > vdd / 2).astype(int) for name in MAIN_BITS)
    aux = sum((table[name][index] > vdd / 2).astype(int) for name in AUX_BITS)
    return strobes, main, aux


def decoded_output(table, vdd, period=PERIOD):
    """Y = ones(d1) + 4 ones(d2 one clock earlier), one word per clock."""
    strobes, main, aux = decoded_codes(table, vdd, period)
    delayed = np.concatenate([[aux[0]], aux[:-1]])
    return strobes, main + 4 * delayed


def assistant_regression(main, aux, lags=3):
    """Slopes of the main count's change on the assistant count's change one to lags clocks earlier.

    With the assistant's error cancelled, the main count answers a step of the
    assistant count by exactly -4 one clock later, so the slopes are -4, 0, 0.
    First differences remove the slow input, which both counts follow.
    """
    main = np.diff(np.asarray(main, dtype=float))
    aux = np.diff(np.asarray(aux, dtype=float))
    if main.shape != aux.shape or main.size < 4 * (lags + 1):
        raise ValueError(f"{main.size + 1} clocks are too few for {lags} lags")
    rows = main.size - lags
    basis = np.column_stack([np.ones(rows)] + [aux[lags - lag:lags - lag + rows] for lag in range(1, lags + 1)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the assistant count does not move enough to regress on")
    slopes, *_ = np.linalg.lstsq(basis, main[lags:], rcond=None)
    return slopes[1:]


def sinad_of_record(strobes, words, record, warmup, ratio=RATIO, signal=SIGNAL):
    """SINAD after sinc3 decimation of the record; the words before it fill the filter."""
    if len(words) < warmup + record:
        raise ValueError(f"{len(words)} clocks decoded, {warmup + record} needed")
    if warmup < 3 * ratio:
        raise ValueError("the warm-up must fill the sinc3 filter")
    decimated = decimate.sinc3_decimate(words[: warmup + record], ratio)
    times = strobes[ratio - 1 : warmup + record : ratio][: len(decimated)]
    keep = times >= strobes[warmup - 1]
    return sine.sinad_db(sine.fit_sine(times[keep], decimated[keep].astype(float), signal))


def read_parameters(path, names=("warmup_clocks", "record_clocks"), number=int):
    """Numbers that the deck writes as name = value lines, whole numbers unless number says otherwise."""
    values = {}
    for line_number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = number(float(value))
        except ValueError:
            raise ValueError(f"{path}:{line_number}: cannot read {line.strip()!r}") from None
        if not equals:
            raise ValueError(f"{path}:{line_number}: no = in {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    warmup, record = read_parameters(folder / "function_params.txt")
    print(f"reading {folder / 'function_bits.txt'}, {warmup} warm-up and {record} recorded clocks")
    table = wrdata.read(folder / "function_bits.txt", MAIN_BITS + AUX_BITS)
    strobes, main, aux = decoded_codes(table, vdd)
    strobes, words = decoded_output(table, vdd)

    # the deck runs one clock past the record
    if len(words) < warmup + record + 1:
        raise ValueError(f"{len(words)} clocks decoded, the deck asked for {warmup + record + 1}")
    span = words[warmup:warmup + record]
    print(f"record_clocks = {record}")
    print(f"record_mean_code = {span.mean():.3f}")
    print(f"record_min_code = {span.min()}")
    print(f"record_max_code = {span.max()}")
    for lag, slope in enumerate(assistant_regression(main[warmup:warmup + record], aux[warmup:warmup + record]), start=1):
        print(f"d1_on_d2_lag{lag} = {slope:.3f}")
    print(f"sinad_db = {sinad_of_record(strobes, words, record, warmup=warmup):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
