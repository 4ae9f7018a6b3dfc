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


# known answers that a swapped edge, a factor of 2 or a plain mean would miss

def trapezoid(rise, fall, high, period, count, step=1e-12):
    """Clock with linear edges of the given lengths, each edge's midpoint at a known time."""
    time = np.arange(0, count * period + step / 2, step)
    values = np.zeros_like(time)
    for index in range(count):
        start = index * period + period / 10
        values += np.clip((time - start) / rise + 0.5, 0, 1)
        values -= np.clip((time - start - high) / fall + 0.5, 0, 1)
    return time, values


def test_crossings_of_slow_rise_and_fast_fall():
    time, values = trapezoid(400e-12, 100e-12, 1.5e-9, 4e-9, 3)
    # a 400 ps rise crosses 0.75 a quarter of its length after its midpoint, a 100 ps fall a quarter before
    assert measure.crossings(time, values, 0.75, "rise") == pytest.approx(0.4e-9 + np.arange(3) * 4e-9 + 100e-12)
    assert measure.crossings(time, values, 0.75, "fall") == pytest.approx(1.9e-9 + np.arange(3) * 4e-9 - 25e-12)


def test_duty_follows_the_level_on_unequal_edges():
    time, values = trapezoid(400e-12, 100e-12, 1.5e-9, 4e-9, 6)
    assert measure.duty(time, values, 0.5, 0, 24e-9) == pytest.approx(1.5 / 4, abs=1e-4)
    assert measure.duty(time, values, 0.75, 0, 24e-9) == pytest.approx((1.5e-9 - 125e-12) / 4e-9, abs=1e-4)
    assert measure.duty(time, 1 - values, 0.5, 0, 24e-9) == pytest.approx(2.5 / 4, abs=1e-4)


def test_frequency_counts_only_edges_inside_the_window():
    time, values = square(250e6, 0.5, 40e-9, delay=0.5e-9)
    assert measure.frequency(time, values, 0.5, 10e-9, 30e-9) == pytest.approx(250e6, rel=1e-3)
    time = np.linspace(0, 20e-9, 200001)
    chirp = np.sin(2 * np.pi * np.where(time < 10e-9, 1e9 * time, 10 + 2e9 * (time - 10e-9)))
    assert measure.frequency(time, chirp, 0.0, 10.2e-9, 19.9e-9) == pytest.approx(2e9, rel=1e-3)
    assert measure.frequency(time, chirp, 0.0, 0.1e-9, 9.9e-9) == pytest.approx(1e9, rel=1e-3)


def test_pulses_of_unequal_widths_in_both_orders():
    time = np.linspace(0, 10, 10001)
    for widths in ((0.5, 1.5), (1.5, 0.5)):
        values = ((time > 2) & (time < 2 + widths[0])) | ((time > 6) & (time < 6 + widths[1]))
        found = measure.pulses(time, values.astype(float), 0.5)
        assert [width for _, width in found] == pytest.approx(list(widths), abs=2e-3)


def test_pulse_cut_by_the_end_of_the_run_is_left_out():
    time = np.linspace(0, 10, 10001)
    values = (((time > 2) & (time < 3)) | (time > 9)).astype(float)
    found = measure.pulses(time, values, 0.5)
    assert len(found) == 1
    assert found[0] == pytest.approx((2.0, 1.0), abs=2e-3)


def test_average_weighs_uneven_steps_by_time():
    # 1 for 9 s, then 10 for 1 s: 1.9, where a plain mean of the three samples would give 4
    time = np.array([0.0, 9.0, 9.0 + 1e-9, 10.0])
    values = np.array([1.0, 1.0, 10.0, 10.0])
    assert measure.average(time, values, 0.0, 10.0) == pytest.approx(1.9, rel=1e-6)
    assert measure.average(time, values, 8.0, 10.0) == pytest.approx(5.5, rel=1e-6)
