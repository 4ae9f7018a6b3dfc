import numpy as np
import pytest

from bench import lock
from bench.measure import MeasureError

PERIOD = 125e-12


def test_phase_of_edges_after_and_before_a_crossing():
    rises = np.arange(10) * PERIOD
    edges = np.array([2 * PERIOD + PERIOD / 36, 5 * PERIOD - PERIOD / 18])
    assert lock.tank_phase(rises, edges) == pytest.approx([10.0, -20.0])


def test_phase_sign_follows_a_late_edge():
    rises = np.arange(10) * PERIOD
    late = lock.tank_phase(rises, [3 * PERIOD + 2e-12])
    early = lock.tank_phase(rises, [3 * PERIOD - 2e-12])
    assert late[0] > 0 > early[0]
    assert late[0] == pytest.approx(5.76, abs=0.01)


def test_edge_outside_the_crossings_fails():
    with pytest.raises(MeasureError):
        lock.tank_phase(np.arange(5) * PERIOD, [10 * PERIOD])
    with pytest.raises(MeasureError):
        lock.tank_phase([0.0], [0.0])


def test_wander_across_the_wrap():
    assert lock.wander([179.0, -179.0, 178.0]) == pytest.approx(3.0)
    assert lock.wander([-1.0, 2.0, 0.5]) == pytest.approx(3.0)
    assert lock.wander([2.0, 0.5, -1.0]) == pytest.approx(3.0)


def test_wander_needs_two_phases():
    with pytest.raises(MeasureError):
        lock.wander([1.0])
    with pytest.raises(MeasureError):
        lock.wander([1.0, np.nan])


def test_cycles_count_32_per_reference_period():
    rises = np.arange(0, 700) * PERIOD + 10e-12
    assert lock.cycles(rises, 4e-9, 84e-9) == 640
    slow = np.arange(0, 700) * (PERIOD * 1.01) + 10e-12
    assert lock.cycles(slow, 4e-9, 84e-9) < 640


def test_cycles_window_must_be_covered():
    with pytest.raises(MeasureError):
        lock.cycles(np.arange(10) * PERIOD, 0.5 * PERIOD, 20 * PERIOD)


def test_pulse_count_in_a_window():
    time = np.linspace(0, 100e-9, 100001)
    values = np.zeros_like(time)
    for start in (10e-9, 50e-9, 70e-9):
        values[(time >= start) & (time < start + 0.2e-9)] = 1.2
    assert lock.pulse_count(time, values, 0.6, 40e-9, 100e-9) == 2
    assert lock.pulse_count(time, values, 0.6, 0, 40e-9) == 1
    assert lock.pulse_count(time, values, 0.6, 50.1e-9, 60e-9) == 1


def test_rail_power_of_two_rails():
    time = np.linspace(0, 1e-9, 11)
    power = lock.rail_power(time, [np.full(11, -2e-3), np.full(11, -10e-3)], [1.2, 1.5], 0, 1e-9)
    assert power == pytest.approx(2e-3 * 1.2 + 10e-3 * 1.5)
    with pytest.raises(MeasureError):
        lock.rail_power(time, [np.full(11, -2e-3)], [1.2, 1.5], 0, 1e-9)


def test_count_window_lies_between_crossings():
    assert lock.count_offset([0.0, 2.0, -2.0], PERIOD) == pytest.approx(PERIOD / 2)
    assert lock.count_offset([-178.0, 178.0], PERIOD) == pytest.approx(0.0, abs=1e-3 * PERIOD) or \
        lock.count_offset([-178.0, 178.0], PERIOD) == pytest.approx(PERIOD, abs=1e-3 * PERIOD)
    assert lock.count_offset([90.0], PERIOD) == pytest.approx(PERIOD / 4)
    assert lock.count_offset([-90.0], PERIOD) == pytest.approx(3 * PERIOD / 4)


def test_count_window_keeps_640_at_a_half_period_lock():
    # crossings half a period from every sampling edge, with the tank a little fast
    edges = np.arange(0, 21) * 4e-9 + 1e-9
    rises = np.arange(-40, 700) * (PERIOD * 0.99999) + 1e-9 - PERIOD / 2 + 0.3e-12
    phases = lock.tank_phase(rises, edges)
    offset = lock.count_offset(phases, PERIOD)
    assert lock.cycles(rises, edges[0] + offset, edges[-1] + offset) == 640


def test_count_offset_needs_phases():
    with pytest.raises(MeasureError):
        lock.count_offset([], PERIOD)
    with pytest.raises(MeasureError):
        lock.count_offset([np.nan], PERIOD)


def test_circular_mean_near_the_wrap():
    assert abs(lock.circular_mean([179.0, -179.0, 180.0])) == pytest.approx(180.0, abs=1e-6)
    assert lock.circular_mean([10.0, 20.0]) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        lock.circular_mean([0.0, 180.0])
    with pytest.raises(MeasureError):
        lock.circular_mean([])


def test_count_window_sits_between_crossings_at_a_lock_near_180():
    edges = np.arange(0, 21) * 4e-9 + 1e-9
    rises = np.arange(-40, 700) * PERIOD + 1e-9 - PERIOD * 179.0 / 360
    phases = lock.tank_phase(rises, edges)
    assert abs(lock.circular_mean(phases)) == pytest.approx(179.0, abs=1e-6)
    offset = lock.count_offset(phases, PERIOD)
    start, stop = edges[0] + offset, edges[-1] + offset
    nearest = np.min(np.abs(rises[:, None] - np.array([start, stop])[None, :]))
    assert nearest == pytest.approx(PERIOD / 2, abs=0.01 * PERIOD)
    assert lock.cycles(rises, start, stop) == 640


def test_a_cycle_slip_changes_the_count():
    rises = np.arange(0, 700) * PERIOD + 10e-12
    slipped = np.sort(np.append(rises, 40e-9 + 3e-12))
    assert lock.cycles(rises, 4e-9, 84e-9) == 640
    assert lock.cycles(slipped, 4e-9, 84e-9) == 641


def test_the_wander_of_a_settling_step():
    phases = 10.0 * np.exp(-np.arange(21) / 4.0) - 176.0
    assert lock.wander(phases) == pytest.approx(10.0 * (1 - np.exp(-5.0)), rel=1e-9)


def test_power_is_not_doubled_or_halved():
    time = np.linspace(0, 4e-9, 401)
    current = -5e-3 * (1 + np.sin(2 * np.pi * 250e6 * time))
    power = lock.rail_power(time, [current], [1.2], 0, 4e-9)
    assert power == pytest.approx(6e-3, rel=1e-3)


def test_period_frequency_of_a_known_tank():
    frequency = 8.001e9
    rises = np.arange(0, 400) / frequency
    edges = 1e-9 + np.arange(8) * 4e-9
    assert lock.period_frequencies(rises, edges) == pytest.approx(np.full(7, frequency), rel=1e-12)
    assert lock.cycle_index(rises, [0.5 / frequency])[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        lock.period_frequencies(rises, [2e-9])


def test_snapshot_and_its_initial_conditions():
    time = np.array([0.0, 1e-9, 2e-9])
    values = lock.snapshot(time, {"xcore.n1": np.array([0.0, 1.0, 0.0]), "vtune": np.full(3, 0.6)}, 1.5e-9)
    assert values == {"xcore.n1": pytest.approx(0.5), "vtune": pytest.approx(0.6)}
    assert lock.initial_conditions(values) == ".ic v(xcore.n1)=0.5\n.ic v(vtune)=0.6\n"
    with pytest.raises(MeasureError):
        lock.snapshot(time, {"vtune": np.full(3, 0.6)}, 3e-9)


def test_reference_drift_over_the_window():
    reference = np.arange(21) * 4e-9
    edges = reference + 50e-12 + np.linspace(0, 0.8e-12, 21)
    assert lock.delay_drift(reference, edges) == pytest.approx(0.8e-12)
    assert lock.delay_drift(reference, reference + 50e-12) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(MeasureError):
        lock.delay_drift(reference + 1e-9, edges)


def test_circular_mean_keeps_the_sign():
    assert lock.circular_mean([-10.0, -20.0]) == pytest.approx(-15.0)
    assert lock.circular_mean([-170.0, 170.0, -178.0]) == pytest.approx(-179.33, abs=0.01)


def test_reference_drift_is_peak_to_peak():
    reference = np.arange(21) * 4e-9
    bump = np.concatenate((np.linspace(0, 1.5e-12, 11), np.linspace(1.5e-12, 0.2e-12, 10)))
    assert lock.delay_drift(reference, reference + 50e-12 + bump) == pytest.approx(1.5e-12)


def test_period_frequency_uses_the_edge_spacing():
    frequency = 8e9
    rises = np.arange(0, 400) / frequency
    edges = 1e-9 + np.arange(8) * 4.1e-9
    assert lock.period_frequencies(rises, edges) == pytest.approx(np.full(7, frequency), rel=1e-12)


def test_offset_fit_takes_the_slope_it_is_given():
    vtune = np.array([0.6010, 0.6012, 0.6009, 0.6011])
    frequency = 8e9 + 190e6 * (vtune - 0.6142)
    fit = lock.OffsetFit(vtune, frequency, 190e6)
    assert fit.vtune_for(8e9) == pytest.approx(0.6142, abs=1e-7)
    assert fit.error(0.6142, 8e9) == pytest.approx(0.0, abs=1.0)
    assert fit.error(0.6152, 8e9) == pytest.approx(190e3, rel=1e-6)
    assert lock.OffsetFit(vtune, frequency, 95e6).vtune_for(8e9) == pytest.approx(0.6010 + 2 * 0.0132, abs=2e-4)


def test_offset_fit_widens_its_error_by_the_scatter():
    vtune = np.full(4, 0.6)
    frequency = 8e9 + np.array([1e5, -1e5, 1e5, -1e5])
    fit = lock.OffsetFit(vtune, frequency, 190e6)
    assert fit.error(0.6, 8e9) == pytest.approx(np.sqrt(4e10 / 3) / 2, rel=1e-6)
    with pytest.raises(MeasureError):
        lock.OffsetFit(vtune, frequency, -190e6)


def test_offset_fit_refuses_short_or_broken_points():
    with pytest.raises(MeasureError):
        lock.OffsetFit([0.6, 0.61], [8e9, 8.001e9], 190e6)
    with pytest.raises(MeasureError):
        lock.OffsetFit([0.6, np.nan, 0.62], [8e9, 8.001e9, 8.002e9], 190e6)


def test_spread_of_estimates_across_the_wrap():
    assert lock.spread([179.0, -179.5, 178.0, -178.0]) == pytest.approx(4.0)
    assert lock.spread([-120.0, -118.0, -121.5]) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        lock.spread([10.0])
    with pytest.raises(MeasureError):
        lock.spread([10.0, np.nan])
