import numpy as np
import pytest

from bench import measure, slicer

PERIOD = 4e-9


def clock(duties, points_per_period=4000, edge=0.0, level=1.2):
    """A clock whose k-th period is high for duties[k] of it, with linear edges of the given 0 to 100 % length."""
    time = np.linspace(0, len(duties) * PERIOD, len(duties) * points_per_period + 1)
    values = np.zeros_like(time)
    for index, duty in enumerate(duties):
        rise = index * PERIOD
        fall = rise + duty * PERIOD
        for start, sign in ((rise, 1), (fall, -1)):
            ramp = np.clip((time - start) / edge, 0, 1) if edge else (time >= start).astype(float)
            values += sign * ramp
    return time, level * values


# duty of each period

def test_period_duties_follow_the_waveform():
    time, values = clock([0.40, 0.55, 0.50, 0.60])
    starts, duties = slicer.period_duties(time, values, 0.6)
    # the run starts high, so the first whole period begins at the second rise
    assert starts == pytest.approx([PERIOD, 2 * PERIOD], abs=2e-12)
    assert duties == pytest.approx([55.0, 50.0], abs=0.1)


def test_period_duties_of_a_flat_line_fail():
    time = np.linspace(0, 40e-9, 1001)
    with pytest.raises(measure.MeasureError):
        slicer.period_duties(time, np.full_like(time, 0.3), 0.6)


# settling

def test_settling_ends_with_the_last_period_outside_the_band():
    starts = np.arange(10) * PERIOD
    duties = np.array([46.0, 48.0, 49.0, 49.6, 50.2, 49.8, 50.1, 50.0, 50.0, 50.0])
    assert slicer.settling(starts, duties, 50.0, 0.15) == pytest.approx(6 * PERIOD)
    assert slicer.settling(starts, duties, 50.0, 0.25) == pytest.approx(4 * PERIOD)
    assert slicer.settling(starts, duties, 50.0, 1.5) == pytest.approx(2 * PERIOD)


def test_settling_at_once_and_never():
    starts = np.arange(5) * PERIOD
    assert slicer.settling(starts, np.full(5, 50.0), 50.0, 0.25) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        slicer.settling(starts, np.array([50, 50, 50, 50, 53.0]), 50.0, 0.25)


def test_settling_refuses_broken_input():
    with pytest.raises(measure.MeasureError):
        slicer.settling([0.0, PERIOD], [50.0, np.nan], 50.0, 0.25)
    with pytest.raises(measure.MeasureError):
        slicer.settling([0.0], [50.0], 50.0, 0.25)


# delay and edge

def test_delay_from_the_falling_zero_crossing():
    time = np.linspace(0, 40e-9, 200001)
    source = 0.4 * np.sin(2 * np.pi * 250e6 * time)
    late = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 250e6 * (time - 300e-12)))
    assert slicer.edge_delay(time, source, late, 0.0, 0.6, 10e-9, 38e-9) == pytest.approx(300e-12, abs=2e-12)
    early = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 250e6 * (time - 1.5e-9)))
    assert slicer.edge_delay(time, source, early, 0.0, 0.6, 10e-9, 38e-9) == pytest.approx(1.5e-9, abs=2e-12)


def test_delay_does_not_take_the_rising_crossing():
    time = np.linspace(0, 40e-9, 200001)
    source = 0.4 * np.sin(2 * np.pi * 250e6 * time)
    inverted = 0.6 - 0.6 * np.sign(np.sin(2 * np.pi * 250e6 * (time - 300e-12)))
    assert slicer.edge_delay(time, source, inverted, 0.0, 0.6, 10e-9, 38e-9) == pytest.approx(2.3e-9, abs=2e-12)


def test_fall_time_of_a_linear_edge():
    time, values = clock([0.5] * 8, edge=50e-12)
    # 10 to 90 % of a 50 ps ramp is 40 ps
    assert slicer.fall_time(time, values, 0.12, 1.08, 4e-9, 30e-9) == pytest.approx(40e-12, abs=1e-12)
    time, values = clock([0.5] * 8, edge=100e-12)
    assert slicer.fall_time(time, values, 0.12, 1.08, 4e-9, 30e-9) == pytest.approx(80e-12, abs=1e-12)


def test_fall_time_refuses_swapped_levels_and_a_bad_window():
    time, values = clock([0.5] * 8, edge=50e-12)
    with pytest.raises(measure.MeasureError):
        slicer.fall_time(time, values, 1.08, 0.12, 4e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        slicer.fall_time(time, values, 0.12, 1.08, 4e-9, 60e-9)
