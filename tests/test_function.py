# Output word decoding of the whole-modulator benches
import numpy as np
import pytest

from measure import function, swing

PERIOD = function.PERIOD


def bit_table(main_counts, aux_counts, vdd=1.2, points_per_clock=4):
    """Bits on a grid of a quarter clock; count k sets the first k bits high for that clock."""
    clocks = len(main_counts)
    time = np.arange(clocks * points_per_clock + 1) * PERIOD / points_per_clock
    table = {"time": time}
    index = np.clip(np.floor(time / PERIOD - 0.5).astype(int), 0, clocks - 1)
    for width, counts, names in ((31, main_counts, function.MAIN_BITS), (7, aux_counts, function.AUX_BITS)):
        counts = np.asarray(counts)
        for bit, name in enumerate(names):
            table[name] = np.where(counts[index] > bit, vdd, 0.0)
    return table


def test_word_adds_four_times_the_earlier_assistant_count():
    print("decoding three clocks")
    table = bit_table([10, 12, 20, 5], [1, 3, 0, 7])
    strobes, words = function.decoded_output(table, 1.2)
    # the strobe after clock k reads its bits and the assistant bits of clock k-1
    assert list(words[1:]) == [12 + 4 * 1, 20 + 4 * 3, 5 + 4 * 0]
    assert strobes[1] == pytest.approx(2 * PERIOD)


def test_threshold_is_half_the_supply():
    table = bit_table([31, 31], [0, 0], vdd=1.2)
    for name in function.MAIN_BITS:
        table[name] = table[name] * 0.45
    strobes, words = function.decoded_output(table, 1.2)
    assert words.max() == 0


def test_missing_clock_sample_fails():
    table = bit_table([10, 12, 14], [1, 1, 1])
    keep = np.ones(len(table["time"]), bool)
    keep[4] = False
    broken = {name: values[keep] for name, values in table.items()}
    with pytest.raises(ValueError):
        function.decoded_output(broken, 1.2)


def test_transfer_error_sees_gain_and_sign():
    print("checking the transfer error on a made-up staircase")
    strobes = np.arange(1, 301) * PERIOD
    spans = {"zero": (0, 100 * PERIOD), "positive": (101 * PERIOD, 200 * PERIOD),
             "negative": (201 * PERIOD, 300 * PERIOD)}
    exact = np.concatenate([np.full(100, 29.5), np.full(100, 41.5), np.full(100, 17.5)])
    assert swing.transfer_error_pct(strobes, exact, spans)[1] == pytest.approx(0.0)

    # half the gain on the positive side
    half = exact.copy()
    half[100:200] = 35.5
    assert swing.transfer_error_pct(strobes, half, spans)[1] == pytest.approx(25.0)

    # swapped polarity is a full-scale miss
    swapped = np.concatenate([np.full(100, 29.5), np.full(100, 17.5), np.full(100, 41.5)])
    assert swing.transfer_error_pct(strobes, swapped, spans)[1] == pytest.approx(100.0)


def test_worst_polarity_is_taken_in_both_orders():
    strobes = np.arange(1, 301) * PERIOD
    spans = {"zero": (0, 100 * PERIOD), "positive": (101 * PERIOD, 200 * PERIOD),
             "negative": (201 * PERIOD, 300 * PERIOD)}
    low_positive = np.concatenate([np.full(100, 29.5), np.full(100, 40.5), np.full(100, 17.0)])
    low_negative = np.concatenate([np.full(100, 29.5), np.full(100, 41.0), np.full(100, 18.5)])
    assert swing.transfer_error_pct(strobes, low_positive, spans)[1] == pytest.approx(100 / 24)
    assert swing.transfer_error_pct(strobes, low_negative, spans)[1] == pytest.approx(100 / 24)


def sine_words(clocks, amplitude=8.5, noise=0.0, seed=3):
    strobes = np.arange(1, clocks + 1) * PERIOD
    random = np.random.default_rng(seed)
    ideal = 29.5 + amplitude * np.sin(2 * np.pi * function.SIGNAL * strobes - np.pi / 2)
    words = np.floor(ideal + random.uniform(0, 1, clocks) + noise * random.standard_normal(clocks))
    return strobes, words.astype(int)


def test_sinad_of_a_dithered_sine_is_high():
    print("fitting a dithered sine after sinc3 decimation")
    strobes, words = sine_words(function.WARMUP + 129)
    clean = function.sinad_of_record(strobes, words, 128)
    strobes, noisy = sine_words(function.WARMUP + 129, noise=3.0)
    assert clean > 35
    assert function.sinad_of_record(strobes, noisy, 128) < clean - 6


def test_sinad_needs_the_whole_record():
    strobes, words = sine_words(100)
    with pytest.raises(ValueError):
        function.sinad_of_record(strobes, words, 128)
