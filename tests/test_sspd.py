import numpy as np
import pytest

from bench.measure import MeasureError
from bench.sspd import (EDGE, reference, sine_fit, sine_slope, sine_zero, slope, tank_phase, transconductance,
                        wrap)

F_TANK = 8e9


def tank(phase_at_zero=0.0, sign=1.0):
    """A 0.9 V differential 8 GHz tank whose rising zero crossings sit at phase_at_zero degrees after k / F_TANK."""
    time = np.arange(0, 2e-9, 1e-13)
    difference = sign * 0.9 * np.sin(2 * np.pi * F_TANK * time - np.radians(phase_at_zero))
    return time, difference


# wrap

def test_wrap_folds_into_half_open_range():
    assert np.allclose(wrap([190.0, -190.0, 540.0, -180.0, 0.0]), [-170.0, 170.0, 180.0, 180.0, 0.0])


# tank_phase

def test_tank_phase_known_edges():
    time, difference = tank()
    edges = [1e-9 + 30 / 360 / F_TANK, 1e-9 - 45 / 360 / F_TANK]
    assert np.allclose(tank_phase(time, difference, edges), [30.0, -45.0], atol=0.05)


def test_tank_phase_follows_tank_delay():
    time, difference = tank(phase_at_zero=60.0)
    assert tank_phase(time, difference, [1e-9])[0] == pytest.approx(-60.0, abs=0.05)


def test_tank_phase_swapped_sides_moves_half_a_turn():
    time, difference = tank(sign=-1.0)
    assert abs(tank_phase(time, difference, [1e-9 + 30 / 360 / F_TANK])[0]) == pytest.approx(150.0, abs=0.05)


def test_tank_phase_needs_a_whole_cycle_around_the_edge():
    time, difference = tank()
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [1e-12])
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [time[-1]])


def test_tank_phase_refuses_garbled_input():
    time, difference = tank()
    difference[100] = np.nan
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [1e-9])


# sine fits

PHASES = np.array([-24.0, -8.0, 8.0, 24.0, 100.0])


def test_sine_fit_recovers_terms():
    values = 0.3 * np.sin(np.radians(PHASES)) - 0.1 * np.cos(np.radians(PHASES)) + 0.02
    assert np.allclose(sine_fit(PHASES, values), (0.3, -0.1, 0.02))


def test_sine_zero_rising_and_falling():
    phases = np.arange(0.0, 360.0, 45.0)
    values = 0.3 * np.sin(np.radians(phases - 40.0)) + 0.05
    shift = np.degrees(np.arcsin(0.05 / 0.3))
    assert sine_zero(phases, values, "rise") == pytest.approx(40.0 - shift)
    assert sine_zero(phases, values, "fall") == pytest.approx(float(wrap(220.0 + shift)))
    # a sign error swaps the two crossings, a factor of 2 in amplitude moves them only through the offset
    assert sine_zero(phases, -values, "rise") == pytest.approx(float(wrap(220.0 + shift)))
    assert sine_zero(phases, 2 * values, "rise") == pytest.approx(40.0 - shift)


def test_sine_zero_without_crossing():
    phases = np.arange(0.0, 360.0, 90.0)
    with pytest.raises(MeasureError):
        sine_zero(phases, 0.1 * np.sin(np.radians(phases)) + 0.2)


def test_sine_zero_refuses_garbled_input():
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0], [0.1, 0.2])
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0, 180.0, 270.0], [0.1, np.nan, -0.1, 0.0])
    with pytest.raises(MeasureError):
        sine_zero([10.0, 10.0, 10.0, 10.0], [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0, 180.0, 270.0], [0.1, 0.0, -0.1, 0.0], edge="up")


def test_sine_slope_per_radian():
    values = -2.0 * np.sin(np.radians(PHASES))
    assert sine_slope(PHASES, values, 0.0) == pytest.approx(-2.0)
    assert sine_slope(PHASES, values, 90.0) == pytest.approx(0.0, abs=1e-12)
    assert sine_slope(PHASES, values, 180.0) == pytest.approx(2.0)
    assert sine_slope(PHASES, 2 * values, 0.0) == pytest.approx(-4.0)


# slope and Gm

def test_slope_of_a_line():
    assert slope([1.0, 2.0, 4.0], [4.0, 7.0, 13.0]) == pytest.approx(3.0)
    assert slope([4.0, 1.0, 2.0], [13.0, 4.0, 7.0]) == pytest.approx(3.0)


def test_slope_refuses_garbled_input():
    for x, y in (([1.0], [2.0]), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]), ([2.0, 2.0], [1.0, 3.0])):
        with pytest.raises(MeasureError):
            slope(x, y)


def test_transconductance_in_both_orders():
    assert transconductance([0.1, -0.1], [-1.8e-6, 1.8e-6]) == pytest.approx(18e-6)
    assert transconductance([-0.1, 0.1], [1.8e-6, -1.8e-6]) == pytest.approx(18e-6)
    assert transconductance([0.1, -0.12], [-1.7e-6, 2.26e-6]) == pytest.approx(18e-6)
    assert transconductance([-0.12, 0.1], [2.26e-6, -1.7e-6]) == pytest.approx(18e-6)


def test_transconductance_sign_of_a_wrong_polarity():
    assert transconductance([0.1, -0.1], [1.8e-6, -1.8e-6]) == pytest.approx(-18e-6)


def test_transconductance_refuses_garbled_input():
    for held, current in (([0.1, 0.05], [-1e-6, 1e-6]), ([0.1], [1e-6]), ([0.1, -0.1, 0.2], [1e-6, 1e-6, 1e-6]),
                          ([0.1, -0.1], [np.nan, 1e-6]), ([0.0, -0.1], [0.0, 1e-6])):
        with pytest.raises(MeasureError):
            transconductance(held, current)


# reference

def test_reference_edges():
    text = reference([2e-9, 6.01e-9], 1.2, 4e-9)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert levels[0] == 1.2 and np.all(np.diff(times) > 0)
    falls = times[1:][(levels[:-1] == 1.2) & (levels[1:] == 0.0)]
    rises = times[1:][(levels[:-1] == 0.0) & (levels[1:] == 1.2)]
    assert np.allclose(falls - EDGE / 2, [2e-9, 6.01e-9])
    assert np.allclose(rises - EDGE / 2, [4e-9, 8.01e-9])
    assert "rref ref_source ref_clk 100" in text
