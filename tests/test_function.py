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


WARMUP = 48


def sine_words(clocks, amplitude=8.5, noise=0.0, seed=3):
    strobes = np.arange(1, clocks + 1) * PERIOD
    random = np.random.default_rng(seed)
    ideal = 29.5 + amplitude * np.sin(2 * np.pi * function.SIGNAL * strobes - np.pi / 2)
    words = np.floor(ideal + random.uniform(0, 1, clocks) + noise * random.standard_normal(clocks))
    return strobes, words.astype(int)


def two_tone_words(clocks, ratio_db):
    """A large sine and a third harmonic ratio_db below it, orthogonal over the record."""
    strobes = np.arange(1, clocks + 1) * PERIOD
    phase = 2 * np.pi * function.SIGNAL * (strobes - WARMUP * PERIOD)
    amplitude = 4000.0
    words = 30000 + amplitude * np.sin(phase) + amplitude * 10 ** (-ratio_db / 20) * np.cos(3 * phase)
    return strobes, np.round(words).astype(int)


def test_sinad_reads_a_known_distortion():
    print("fitting sines with a harmonic 40 and 46 dB down")

    # the sinc3 filter passes the harmonic a little less than the fundamental
    def droop_db(frequency):
        x = np.pi * frequency / function.CLOCK
        return 60 * np.log10(abs(np.sin(function.RATIO * x) / (function.RATIO * np.sin(x))))

    for ratio_db in (40.0, 46.0):
        strobes, words = two_tone_words(WARMUP + 129, ratio_db)
        expected = ratio_db + droop_db(function.SIGNAL) - droop_db(3 * function.SIGNAL)
        assert function.sinad_of_record(strobes, words, 128, WARMUP) == pytest.approx(expected, abs=1.0)


def test_sinad_falls_with_noise():
    strobes, words = sine_words(WARMUP + 129)
    clean = function.sinad_of_record(strobes, words, 128, WARMUP)
    strobes, noisy = sine_words(WARMUP + 129, noise=3.0)
    assert function.sinad_of_record(strobes, noisy, 128, WARMUP) < clean - 6


def test_sinad_needs_the_whole_record():
    strobes, words = sine_words(100)
    with pytest.raises(ValueError):
        function.sinad_of_record(strobes, words, 128, WARMUP)


def test_regression_finds_the_cancelling_lag():
    print("regressing made-up main counts on assistant counts")
    random = np.random.default_rng(5)
    aux = random.integers(2, 6, 200)
    for lag in (1, 2):
        main = 16 - 4 * np.concatenate([np.full(lag, 3), aux[:-lag]])
        slopes = function.assistant_regression(main, aux)
        expected = np.zeros(3)
        expected[lag - 1] = -4
        assert slopes == pytest.approx(expected, abs=1e-9)

    # a main count that follows the assistant has the other sign
    main = 16 + 2 * np.concatenate([[3], aux[:-1]])
    assert function.assistant_regression(main, aux)[0] == pytest.approx(2.0)


def test_regression_needs_a_moving_assistant():
    with pytest.raises(ValueError):
        function.assistant_regression(np.arange(100), np.full(100, 3))
    with pytest.raises(ValueError):
        function.assistant_regression(np.arange(10), np.arange(10))


def test_parameters_from_the_deck(tmp_path):
    path = tmp_path / "function_params.txt"
    path.write_text("warmup_clocks = 48\nrecord_clocks = 128\n")
    assert function.read_parameters(path) == [48, 128]
    path.write_text("warmup_clocks = 48\n")
    with pytest.raises(ValueError):
        function.read_parameters(path)
    path.write_text("warmup_clocks = many\nrecord_clocks = 128\n")
    with pytest.raises(ValueError):
        function.read_parameters(path)
    with pytest.raises(FileNotFoundError):
        function.read_parameters(tmp_path / "absent.txt")


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    with pytest.raises(KeyError):
        function.main()


def test_main_fails_on_a_short_bit_file(tmp_path, monkeypatch):
    print("writing a bit file ten clocks short of the record")
    (tmp_path / "function_params.txt").write_text("warmup_clocks = 48\nrecord_clocks = 128\n")
    table = bit_table([15] * 167, [3] * 167)
    names = ["time"] + function.MAIN_BITS + function.AUX_BITS
    rows = np.column_stack([table[name] for name in names])
    (tmp_path / "function_bits.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        function.main()
