# Loop-coefficient script
import dataclasses

import numpy as np
import pytest

from scripts import loop_coefficients as loop

IDEAL = loop.Loop(k_d=0.5, delay=0.0, tau_a=0.0, tau_v=0.0, tau_o=0.0)


def test_known_loop_poles():
    # no direct path and no lag: 1 - 0.5/z + 0.5/z^2, poles 0.25 +- 0.661j
    print("placing the poles of a loop without direct path")
    poles = loop.closed_loop_poles(dataclasses.replace(IDEAL, k_d=0.0))
    largest = poles[np.argmax(np.abs(poles))]
    assert abs(largest) == pytest.approx(np.sqrt(0.5), abs=0.01)
    assert abs(largest.real) == pytest.approx(0.25, abs=0.01)
    assert abs(largest.imag) == pytest.approx(np.sqrt(0.4375), abs=0.01)


def test_ideal_loop_needs_half_a_count_direct():
    k_d, radius = loop.solve_kd(IDEAL)
    assert k_d == pytest.approx(0.5, abs=0.011)
    assert radius < 0.15


def test_lag_pushes_the_poles_out():
    lagged = dataclasses.replace(IDEAL, delay=0.18, tau_a=0.76, tau_v=0.7, tau_o=0.14, k_d=0.78)
    assert 0.9 < loop.largest_radius(lagged) < 1.0
    assert loop.largest_radius(loop.spread(lagged, 1.2)) > loop.largest_radius(lagged)


def test_dac1_flip_ramps_one_count():
    print("flipping one DAC1 unit for one clock")
    assert loop.flip_response(IDEAL, "dac1") == pytest.approx([1, 1, 1, 1], abs=5e-3)
    double = dataclasses.replace(IDEAL, k_int=2.0)
    assert loop.flip_response(double, "dac1") == pytest.approx([2, 2, 2, 2], abs=1e-2)


def test_eld_flip_steps_by_kd_through_the_pole():
    assert loop.flip_response(IDEAL, "eld") == pytest.approx([0.5, 0, 0, 0], abs=2e-3)
    late = dataclasses.replace(IDEAL, delay=0.25)
    assert loop.flip_response(late, "eld") == pytest.approx([0.5, 0, 0, 0], abs=2e-3)
    assert loop.flip_response(late, "dac1") == pytest.approx([0.75, 1, 1, 1], abs=5e-3)
    slow = dataclasses.replace(IDEAL, tau_a=1.0)
    expected = 0.5 * (1 - np.exp(-1.0))
    assert loop.flip_response(slow, "eld")[0] == pytest.approx(expected, abs=2e-3)
    assert loop.flip_response(slow, "eld")[1] == pytest.approx(expected * np.exp(-1.0), abs=2e-3)


def test_ideal_loop_reaches_the_textbook_record():
    # the same loop on the function record gives about 64 dB
    print("running the function record on the ideal loop")
    assert 62 < loop.median_sinad(IDEAL, phases=4) < 66


def test_ideal_swing_ratio_is_the_hand_figure():
    # +0.5 V: the waveform peaks near 4.75 counts against 12.75 without assistance
    print("running full-scale steps with and without the assistant")
    ratios = loop.swing_ratios(IDEAL)
    assert ratios["positive"] == pytest.approx(4.75 / 12.75, abs=0.01)
    assert ratios["negative"] == pytest.approx(4.75 / 12.75, abs=0.01)
    unassisted = loop.swing_peaks(dataclasses.replace(IDEAL, assisted=False), 12.0)[0]
    assert unassisted == pytest.approx(12.75, abs=0.05)


def test_targets_take_the_worst_in_both_orders():
    good = {0.8: 51.0, 1.0: 54.0, 1.2: 51.0}
    swing = {1.0: {"positive": 0.2, "negative": 0.25}}
    assert loop.meets(good, swing)
    assert not loop.meets(good, {1.0: {"positive": 0.27, "negative": 0.2}})
    assert not loop.meets(good, {1.0: {"positive": 0.2, "negative": 0.27}})
    assert not loop.meets({0.8: 49.0, 1.0: 54.0, 1.2: 51.0}, swing)
    assert not loop.meets({0.8: 51.0, 1.0: 54.0, 1.2: 49.0}, swing)


def test_main_prints_sizes(capsys):
    assert loop.main(["--quick", "--td", "0", "--tau-a", "0", "--tau-v", "0", "--tau-o", "0"]) == 0
    out = capsys.readouterr().out
    assert "cint_pf = 4.167" in out
    assert "dac1_unit_ua = 4.167" in out
    assert "kd = 0.500" in out


def test_delay_beyond_a_clock_fails():
    with pytest.raises(ValueError):
        loop.closed_loop_poles(dataclasses.replace(IDEAL, delay=1.2))


def test_garbled_argument_fails():
    with pytest.raises(SystemExit):
        loop.main(["--td", "fast"])


def test_fit_recovers_a_known_loop():
    print("fitting unit flips made by a known loop")
    known = loop.Loop(delay=0.07, k_int=1.2, tau_o=0.3, k_d=1.05, tau_a=0.25, tau_v=0.0)
    fitted = loop.fit_flips(loop.flip_response(known, "dac1"), loop.flip_response(known, "eld"), 0.07)
    assert fitted["k_d"] == pytest.approx(1.05, abs=0.02)
    assert fitted["tau_a"] == pytest.approx(0.25, abs=0.02)
    assert fitted["k_int"] == pytest.approx(1.2, abs=0.03)
    assert fitted["tau_o"] == pytest.approx(0.3, abs=0.03)


def test_fit_needs_four_numbers_each():
    with pytest.raises(ValueError):
        loop.fit_flips([1, 1, 1], [0.5, 0, 0, 0], 0.07)
    with pytest.raises(ValueError):
        loop.fit_flips([1, 1, np.nan, 1], [0.5, 0, 0, 0], 0.07)
