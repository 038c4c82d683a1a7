import math

import pytest

from jewel_therm import design, loop, spread
from jewel_therm.waveform import MeasureError


def test_starting_vctrl_interpolates_log_frequency():
    curve = [(0.6, 0.1e6), (0.8, 0.4e6), (1.0, 1.6e6)]
    assert loop.starting_vctrl(curve, 0.2e6) == pytest.approx(0.7, abs=1e-9)
    assert loop.starting_vctrl(curve, 0.8e6) == pytest.approx(0.9, abs=1e-9)


def test_falling_ring_curve_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.4e6), (0.8, 0.3e6)], 0.35e6)


def test_flat_top_is_cut():
    curve = [(0.6, 0.1e6), (0.8, 0.4e6), (1.0, 1.6e6), (1.2, 1.605e6), (1.4, 1.9e6)]
    assert loop.starting_vctrl(curve, 0.8e6) == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(MeasureError):
        loop.starting_vctrl(curve, 1.7e6)


def test_a_slow_point_that_falls_restarts_the_curve():
    curve = [(0.40, 0.18e6), (0.425, 0.21e6), (0.45, 0.19e6), (0.50, 0.25e6), (0.525, 0.38e6)]
    assert loop.starting_vctrl(curve, 0.30e6) == pytest.approx(0.50 + 0.025 * math.log(0.30 / 0.25) / math.log(0.38 / 0.25), abs=1e-9)


def test_curve_slope_between_the_points_around():
    curve = [(0.50, 0.25e6), (0.525, 0.38e6), (0.55, 0.53e6)]
    assert loop.curve_slope(curve, 0.51) == pytest.approx(math.log(0.38 / 0.25) / 0.025, rel=1e-12)


def test_target_off_the_curve_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.1e6), (0.8, 0.4e6)], 0.05e6)


def test_a_ring_that_never_ran_fails():
    with pytest.raises(MeasureError):
        loop.starting_vctrl([(0.6, 0.4e6)], 0.35e6)


@pytest.mark.parametrize("lock", [0.35e6, 0.39e6])
def test_lock_from_two_net_currents(lock):
    per_hertz = 0.125e-12 * 0.6 / 4
    currents = [per_hertz * (lock - hertz) for hertz in spread.FREQUENCIES]
    assert spread.lock_frequency(currents) == pytest.approx(lock, rel=1e-9)


def test_net_current_that_rises_with_frequency_fails():
    with pytest.raises(MeasureError):
        spread.lock_frequency([1e-9, 2e-9])


def test_lock_formula():
    ideal = design.K_RATIO * 4 * 1e6 / 0.6 * 8.617333262e-5 * 303.15 * math.log(5)
    assert design.lock_frequency(30.0, vr_over_ideal=1.0, q_over_ideal=1.0) == pytest.approx(ideal, rel=1e-12)
