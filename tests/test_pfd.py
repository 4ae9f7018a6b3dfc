import numpy as np
import pytest

from bench import measure, pfd


def pulse_train(starts_widths, stop, points=40001, level=1.2):
    time = np.linspace(0, stop, points)
    values = np.zeros_like(time)
    for start, width in starts_widths:
        values[(time >= start) & (time < start + width)] = level
    return time, values


def probe(error, up=(), dn=()):
    item = pfd.Probe(error, False)
    item.up, item.dn = list(up), list(dn)
    return item


# cycle split

def test_pulses_are_given_to_their_own_cycle():
    first = pfd.FIRST + 0.3e-9
    third = pfd.FIRST + 2 * pfd.PERIOD - 0.5e-9
    time, up = pulse_train([(first, 200e-12)], pfd.FIRST + 3 * pfd.PERIOD)
    _, dn = pulse_train([(third, 100e-12)], pfd.FIRST + 3 * pfd.PERIOD)
    found = pfd.cycle_pulses(time, up, dn, 0.6, 3)
    assert [len(up) for up, _ in found] == [1, 0, 0]
    assert [len(dn) for _, dn in found] == [0, 0, 1]
    assert found[0][0][0] == pytest.approx(200e-12, abs=2e-12)
    assert found[2][1][0] == pytest.approx(100e-12, abs=2e-12)


def test_an_output_stuck_high_is_not_silence():
    stop = pfd.FIRST + 4 * pfd.PERIOD
    time, up = pulse_train([(pfd.FIRST + pfd.PERIOD + 0.2e-9, 2 * pfd.PERIOD)], stop)
    dn = np.zeros_like(up)
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, dn, 0.6, 4)


def test_a_run_that_ends_early_fails():
    time, up = pulse_train([], pfd.FIRST + 1.2 * pfd.PERIOD)
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, np.zeros_like(up), 0.6, 3)


def test_garbled_waves_fail():
    time, up = pulse_train([], pfd.FIRST + 3 * pfd.PERIOD)
    up[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, np.zeros_like(up), 0.6, 3)


# dead zone from probes

def test_dead_zone_is_the_first_error_that_fires():
    probes = [probe(e * 1e-12, up=[50e-12] if e >= 160 else []) for e in (60, 120, 150, 160, 180, 240)]
    assert pfd.dead_zone(probes) == pytest.approx((150e-12, 160e-12))


def test_dead_zone_of_the_lag_side_uses_magnitudes():
    probes = [probe(-e * 1e-12, dn=[80e-12] if e >= 300 else []) for e in (100, 200, 290, 300, 400)]
    assert pfd.dead_zone(probes) == pytest.approx((290e-12, 300e-12))


def test_a_late_silent_probe_does_not_move_the_first_pulse():
    probes = [probe(100e-12), probe(150e-12, up=[40e-12]), probe(170e-12), probe(200e-12, up=[90e-12])]
    assert pfd.dead_zone(probes) == pytest.approx((100e-12, 150e-12))


def test_a_pulse_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(100e-12), probe(200e-12, dn=[60e-12])])
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(-200e-12, up=[60e-12])])


def test_no_pulse_in_the_range_fails():
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(100e-12), probe(200e-12)])
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([])


# stimulus

def test_stimulus_puts_fdiv_after_ref_for_a_lead():
    probes = [pfd.Probe(200e-12, False), pfd.Probe(-300e-12, False)]
    ref, div, stop = pfd.stimulus(probes, 1.2)
    ref_points = np.array(ref.split(), dtype=float).reshape(-1, 2)
    div_points = np.array(div.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(ref_points[:, 0]) > 0) and np.all(np.diff(div_points[:, 0]) > 0)
    falls = measure.crossings(ref_points[:, 0], ref_points[:, 1], 0.6, "fall")
    rises = measure.crossings(div_points[:, 0], div_points[:, 1], 0.6, "rise")
    errors = rises - falls
    assert errors[pfd.WARMUP:] == pytest.approx([200e-12, -300e-12], abs=1e-15)
    assert errors[:pfd.WARMUP] == pytest.approx([0.0] * pfd.WARMUP, abs=1e-15)
    assert stop == pytest.approx(pfd.FIRST + (pfd.WARMUP + 2) * pfd.PERIOD)


def test_both_zones_in_one_run_are_refused():
    with pytest.raises(ValueError):
        pfd.circuit([pfd.Probe(1e-10, False), pfd.Probe(1e-10, True)], 1.2)


# figures

def test_each_zone_takes_its_smaller_sign_in_either_order():
    first = pfd.zone_figures(160e-12, 180e-12, 500e-12, 470e-12)
    second = pfd.zone_figures(180e-12, 160e-12, 470e-12, 500e-12)
    for figures in (first, second):
        assert figures["dz_narrow_ps"] == pytest.approx(160.0)
        assert figures["dz_wide_ps"] == pytest.approx(470.0)
    assert first["dz_narrow_lead_ps"] == pytest.approx(160.0) and first["dz_wide_lag_ps"] == pytest.approx(470.0)


def test_gap_is_the_smaller_of_the_two_signs():
    # lead gap 340, lag gap 290: the smaller sign's zones alone would give 310
    assert pfd.zone_figures(160e-12, 180e-12, 500e-12, 470e-12)["dz_gap_ps"] == pytest.approx(290.0)
    assert pfd.zone_figures(180e-12, 160e-12, 470e-12, 500e-12)["dz_gap_ps"] == pytest.approx(290.0)
