import numpy as np
import pytest

from bench import measure


def square(frequency, duty, stop, points=20001, delay=0.0):
    time = np.linspace(0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 50001)
    values = np.sin(2 * np.pi * 8e9 * time + 0.3)
    assert measure.frequency(time, values, 0.0, 0, 10e-9) == pytest.approx(8e9, rel=1e-5)


def test_frequency_is_not_halved_by_a_long_window():
    time = np.linspace(0, 20e-9, 100001)
    values = np.sin(2 * np.pi * 4e9 * time)
    assert measure.frequency(time, values, 0.0, 1e-9, 19e-9) == pytest.approx(4e9, rel=1e-4)


def test_duty_of_a_square_wave():
    time, values = square(250e6, 0.3, 40e-9, delay=0.5e-9)
    assert measure.duty(time, values, 0.5, 0, 40e-9) == pytest.approx(0.3, abs=2e-3)
    inverted = 1.0 - values
    assert measure.duty(time, inverted, 0.5, 0, 40e-9) == pytest.approx(0.7, abs=2e-3)


def test_pulses_give_start_and_width():
    time = np.linspace(0, 10, 10001)
    values = ((time > 2) & (time < 2.5)) | ((time > 6) & (time < 7.5))
    found = measure.pulses(time, values.astype(float), 0.5)
    assert [start for start, _ in found] == pytest.approx([2.0, 6.0], abs=2e-3)
    assert [width for _, width in found] == pytest.approx([0.5, 1.5], abs=2e-3)


def test_average_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.average(time, np.array([0.0, 1.0, 2.0]), 0.0, 2.0) == pytest.approx(1.0)
    assert measure.average(time, np.array([0.0, 1.0, 2.0]), 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(time, np.array([2.0, 2.0, 0.0]), 1.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_input_fails(time, values):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, values, 0.5)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average(time, np.ones(101), 0, 2e-9)


def test_too_few_edges_fail():
    time, values = square(250e6, 0.5, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, values, 0.5, 0, 6e-9)
