# Loop-coefficient script
import numpy as np
import pytest

from scripts import loop_coefficients as loop


def test_ideal_loop_needs_half_a_count_direct():
    # no delay, no pole: kd is 0.5 and every NTF pole sits at the origin
    k_d, radius = loop.solve_kd(1.0, 0.0, 1e-6)
    assert k_d == pytest.approx(0.5, abs=2e-3)
    assert radius < 0.02


def test_integrator_path_ramps_one_count_per_clock():
    # the ramp gives half a count in the first clock and one in each after it
    counts = loop.node_a_counts(1.0, 0.0, 0.0, 1e-6)
    assert counts[0] == pytest.approx(0.5, abs=2e-3)
    assert counts[3] == pytest.approx(1.0, abs=2e-3)
    assert loop.node_a_counts(-1.0, 0.0, 0.0, 1e-6)[3] == pytest.approx(-1.0, abs=2e-3)


def test_direct_path_lands_in_the_delayed_clock():
    # a quarter-clock delay moves a quarter of the direct step into the second clock
    counts = loop.node_a_counts(0.0, 1.0, 0.25, 1e-6)
    assert counts[0] == pytest.approx(0.75, abs=2e-3)
    assert counts[1] == pytest.approx(0.25, abs=2e-3)


def test_delay_and_pole_raise_kd():
    k_d, radius = loop.solve_kd(1.0, 0.064, 0.48)
    assert 0.5 < k_d < 0.8
    assert radius < 1.0


def test_main_prints_sizes(capsys):
    assert loop.main(["--td", "0", "--ca", "1e-18"]) == 0
    out = capsys.readouterr().out
    assert "cint_pf = 4.167" in out
    assert "dac1_unit_ua = 4.167" in out


def test_garbled_argument_fails():
    with pytest.raises(SystemExit):
        loop.main(["--td", "fast"])
