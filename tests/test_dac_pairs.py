"""Tests of the DAC charge per bit pair and the clock-to-current delay."""

import numpy as np
import pytest

from measure import MeasurementError, dac_pairs

PERIOD = 6.25e-9
UNIT = 4e-6
VDD = 1.2
RAMP = 40e-12

# clocks 0 to 3 are skipped, then 6 to 8 of each pair
PATTERN = [0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0]


def record(rise, fall, pattern=PATTERN, step=5e-12):
    """Clock, bit pin and unit current with linear steps centred rise and fall after each edge."""
    clocks = len(pattern)
    time = np.arange(0, (clocks + 0.5) * PERIOD, step)
    edges = 1e-9 + PERIOD * np.arange(clocks + 1)
    corners = [(edge + offset, level) for edge in edges
               for offset, level in [(-25e-12, 0), (25e-12, VDD),
                                     (PERIOD / 2 - 25e-12, VDD), (PERIOD / 2 + 25e-12, 0)]]
    clock = np.interp(time, *zip(*corners))

    # current and bit pin, step by step
    current = np.full(time.size, -UNIT)
    bit = np.zeros(time.size)
    for index in range(1, clocks):
        if pattern[index] == pattern[index - 1]:
            continue
        delay = rise if pattern[index] else fall
        sign = 1 if pattern[index] else -1
        centre = edges[index] + delay
        ramp = np.clip((time - centre) / RAMP + 0.5, 0, 1)
        current = np.where(time >= centre - RAMP, -sign * UNIT + 2 * sign * UNIT * ramp, current)
        bit = np.where(time >= centre, VDD * pattern[index], bit)
    return time, clock, bit, current


@pytest.mark.parametrize("rise, fall", [(0.30e-9, 0.34e-9), (0.34e-9, 0.30e-9)])
def test_known_delays_give_known_pair_errors(rise, fall):
    time, clock, bit, current = record(rise, fall)
    result = dac_pairs.measure(time, clock, bit, current, VDD)
    assert result.unit_current == pytest.approx(UNIT, rel=1e-6)
    assert result.td_rise == pytest.approx(rise, abs=1e-13)
    assert result.td_fall == pytest.approx(fall, abs=1e-13)
    assert result.delay_rise == pytest.approx(rise, abs=1e-13)
    assert result.delay_fall == pytest.approx(fall, abs=1e-13)
    # a step late by d loses 2 d / Ts of the unit charge
    assert result.errors["01"] == pytest.approx(-200 * rise / PERIOD, abs=1e-4)
    assert result.errors["10"] == pytest.approx(200 * fall / PERIOD, abs=1e-4)
    assert result.errors["00"] == pytest.approx(0, abs=1e-6)
    assert result.errors["11"] == pytest.approx(0, abs=1e-6)
    assert result.glitch == pytest.approx(200 * (rise - fall) / PERIOD, abs=1e-4)


def test_glitch_sign_follows_the_later_edge():
    late_fall = dac_pairs.measure(*record(0.30e-9, 0.34e-9), VDD)
    late_rise = dac_pairs.measure(*record(0.34e-9, 0.30e-9), VDD)
    assert late_fall.glitch == pytest.approx(-1.28, abs=1e-3)
    assert late_rise.glitch == pytest.approx(1.28, abs=1e-3)


def test_hd2_known_points():
    # 0.094% is the glitch error that the design note gives for -74 dBc
    assert dac_pairs.hd2_estimate_dbc(0.094) == pytest.approx(-73.99, abs=0.02)
    assert dac_pairs.hd2_estimate_dbc(-1.28) == pytest.approx(-51.31, abs=0.02)
    assert dac_pairs.hd2_estimate_dbc(0.0) == -np.inf


@pytest.mark.parametrize("values", [(0.41e-9, 0.47e-9), (0.47e-9, 0.41e-9)])
def test_worst_takes_the_larger_in_either_order(values):
    assert dac_pairs.worst(*values) == pytest.approx(0.47e-9)


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasurementError):
        dac_pairs.worst(0.4e-9, float("nan"))
    with pytest.raises(MeasurementError):
        dac_pairs.worst()


def test_missing_pair_fails():
    pattern = [0] * 6 + [1] * 26
    with pytest.raises(MeasurementError, match="pair"):
        dac_pairs.measure(*record(0.3e-9, 0.3e-9, pattern), VDD)


def test_bit_that_disagrees_with_the_current_fails():
    time, clock, bit, current = record(0.3e-9, 0.3e-9)
    late = time > 1e-9 + 20.5 * PERIOD
    flipped = np.where(late & (time < 1e-9 + 21 * PERIOD), VDD - bit, bit)
    with pytest.raises(MeasurementError, match="disagree"):
        dac_pairs.measure(time, clock, flipped, current, VDD)


def test_irregular_clock_fails():
    time, clock, bit, current = record(0.3e-9, 0.3e-9)
    clock[(time > 1e-9 + 10.6 * PERIOD) & (time < 1e-9 + 10.62 * PERIOD)] = VDD
    with pytest.raises(MeasurementError, match="period"):
        dac_pairs.measure(time, clock, bit, current, VDD)


def test_garbled_waveform_fails():
    time, clock, bit, current = record(0.3e-9, 0.3e-9)
    current[1000] = np.nan
    with pytest.raises(MeasurementError):
        dac_pairs.measure(time, clock, bit, current, VDD)


def write_waves(path, time, clock, bit, current, drop=None):
    columns = {"v(clkbuf)": clock, "v(bit)": bit, "v(bitp)": bit, "v(bitpb)": VDD - bit,
               "v(bitn)": bit, "v(bitnb)": VDD - bit, "unit_p": current / 2,
               "unit_n": -current / 2, "v(vdd)": np.full(time.size, VDD)}
    if drop:
        del columns[drop]
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    time, clock, bit, current = record(0.30e-9, 0.34e-9, step=10e-12)
    write_waves(tmp_path / "glitch_waves.txt", time, clock, bit, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_pairs.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["td_ns"]) == pytest.approx(0.34, abs=1e-3)
    assert float(printed["hd2_estimate_dbc"]) == pytest.approx(-51.31, abs=0.05)
    for name in ["charge_error_01_pct", "charge_error_10_pct", "td_rise_ns", "td_fall_ns",
                 "unit_current_ua", "glitch_error_pct", "held_gate_glitch_mv"]:
        assert name in printed


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch):
    time, clock, bit, current = record(0.30e-9, 0.34e-9, step=10e-12)
    write_waves(tmp_path / "glitch_waves.txt", time, clock, bit, current, drop="unit_n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        dac_pairs.main()
