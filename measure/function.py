# SINAD of the function record
import os
import pathlib
import sys

import numpy as np

from measure import decimate, sine, wrdata

CLOCK = 160e6
PERIOD = 1 / CLOCK
WARMUP = 48
SIGNAL = CLOCK / 256
RATIO = 8
MAIN_BITS = [f"d1_{k}" for k in range(31)]
AUX_BITS = [f"d2_{k}" for k in range(7)]


def decoded_output(table, vdd, period=PERIOD):
    """Y = ones(d1) + 4 ones(d2 one clock earlier), one word per clock, mid-bit samples."""
    time = table["time"]
    clocks = int(np.floor(time[-1] / period + 1e-6))
    strobes = np.arange(1, clocks + 1) * period
    index = np.searchsorted(time, strobes - period * 1e-3)
    if index.max() >= len(time) or np.any(np.abs(time[index] - strobes) > period * 1e-3):
        raise ValueError("the bit file has no sample at every clock")
    main = sum((table[name][index] > vdd / 2).astype(int) for name in MAIN_BITS)
    aux = sum((table[name][index] > vdd / 2).astype(int) for name in AUX_BITS)
    delayed = np.concatenate([[aux[0]], aux[:-1]])
    return strobes, main + 4 * delayed


def sinad_of_record(strobes, words, record, warmup=WARMUP, ratio=RATIO, signal=SIGNAL):
    """SINAD after sinc3 decimation of the record; the words before it fill the filter."""
    if len(words) < warmup + record:
        raise ValueError(f"{len(words)} clocks decoded, {warmup + record} needed")
    if warmup < 3 * ratio:
        raise ValueError("the warm-up must fill the sinc3 filter")
    decimated = decimate.sinc3_decimate(words[: warmup + record], ratio)
    times = strobes[ratio - 1 : warmup + record : ratio][: len(decimated)]
    keep = times >= strobes[warmup - 1]
    return sine.sinad_db(sine.fit_sine(times[keep], decimated[keep].astype(float), signal))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"reading {folder / 'function_bits.txt'}")
    table = wrdata.read(folder / "function_bits.txt", MAIN_BITS + AUX_BITS)
    strobes, words = decoded_output(table, vdd)

    # the deck runs one clock past the record
    clocks = len(words) - WARMUP - 1
    if clocks < 8 * RATIO:
        raise ValueError(f"only {clocks} clocks after the warm-up")
    record = words[WARMUP : WARMUP + clocks]
    print(f"record_clocks = {clocks}")
    print(f"record_mean_code = {record.mean():.3f}")
    print(f"record_min_code = {record.min()}")
    print(f"record_max_code = {record.max()}")
    print(f"sinad_db = {sinad_of_record(strobes, words, clocks):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
