import numpy as np
import pytest

from bench import oscillator, tuning
from bench.measure import MeasureError


def linear_table(top=8.7e9, step=45e6, reach=60e6, bands=32):
    """Evenly stepped bands, each tuning reach either side of its 0.6 V point."""
    middle = top - step * np.arange(bands)
    return np.column_stack([middle - reach, middle, middle + reach])


def test_swing_of_a_sine_with_offset():
    time = np.linspace(0, 2e-9, 4001)
    values = 0.2 + 0.9 * np.sin(2 * np.pi * 8e9 * time)
    assert oscillator.swing(time, values, 0.5e-9, 2e-9) == pytest.approx(0.9, rel=1e-3)


def test_swing_reads_only_its_window():
    time = np.linspace(0, 2e-9, 4001)
    values = np.where(time < 1e-9, 2.0, 0.45) * np.sin(2 * np.pi * 8e9 * time)
    assert oscillator.swing(time, values, 1.1e-9, 2e-9) == pytest.approx(0.45, rel=1e-3)


def test_swing_refuses_garbled_input():
    time = np.linspace(0, 2e-9, 101)
    values = np.sin(2 * np.pi * 8e9 * time)
    with pytest.raises(MeasureError):
        oscillator.swing(time, np.where(time > 1e-9, np.nan, values), 0, 2e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time[::-1], values, 0, 2e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time, values, 0, 3e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time, np.full_like(time, 1.0), 0, 2e-9)


def test_overlap_of_even_bands():
    # reach 60 MHz each way and 45 MHz steps: (60 + 60 - 45) / 45
    assert tuning.overlap_min_pct(linear_table()) == pytest.approx(100 * 75 / 45)


def test_overlap_picks_the_worst_pair_in_either_order():
    table = linear_table()
    wide = table.copy()
    wide[20:] -= 30e6
    # the pair 19, 20 steps 75 MHz: (120 - 75) / 75
    assert tuning.overlap_min_pct(wide) == pytest.approx(100 * 45 / 75)
    narrow = table.copy()
    narrow[:5] += 30e6
    assert tuning.overlap_min_pct(narrow) == pytest.approx(100 * 45 / 75)


def test_overlap_of_a_band_out_of_order_fails():
    table = linear_table()
    table[[1, 2]] = table[[2, 1]]
    assert tuning.overlap_min_pct(table) == -100.0


def test_band_steps_are_positive_downward():
    steps = tuning.band_steps(linear_table())
    assert steps == pytest.approx(np.full(31, 45e6))


def test_reach_margin_of_even_bands():
    # tolerance 45 / 2 + 8 = 30.5 MHz, reach 60 MHz
    assert tuning.reach_margin(linear_table(top=8.0e9 + 10 * 45e6)) == pytest.approx(60e6 - 30.5e6)


def test_reach_margin_takes_the_shorter_side_of_each_band():
    table = linear_table(top=8.0e9 + 10 * 45e6)
    table[10, 0] = table[10, 1] - 40e6
    assert tuning.reach_margin(table) == pytest.approx(40e6 - 30.5e6)
    table = linear_table(top=8.0e9 + 10 * 45e6)
    table[10, 2] = table[10, 1] + 35e6
    assert tuning.reach_margin(table) == pytest.approx(35e6 - 30.5e6)


def test_reach_margin_needs_a_band_near_the_target():
    with pytest.raises(MeasureError):
        tuning.reach_margin(linear_table(top=7.5e9))


def test_kvco_uses_the_neighbour_toward_the_target():
    table = linear_table(top=8.0e9 + 10 * 45e6 - 5e6)
    table[10] = [table[10, 1] - 54e6, table[10, 1], table[10, 1] + 60e6]
    assert tuning.kvco(table) == pytest.approx(200e6)
    table = linear_table(top=8.0e9 + 10 * 45e6 + 5e6)
    table[10] = [table[10, 1] - 54e6, table[10, 1], table[10, 1] + 60e6]
    assert tuning.kvco(table) == pytest.approx(180e6)


def test_kvco_sign_follows_the_table():
    table = linear_table(top=8.0e9 + 10 * 45e6)[:, ::-1]
    assert tuning.kvco(table) < 0


def test_tables_with_gaps_are_refused():
    table = linear_table()
    table[3, 1] = np.nan
    for function in (tuning.overlap_min_pct, tuning.reach_margin, tuning.kvco, tuning.band_steps):
        with pytest.raises(MeasureError):
            function(table)
    with pytest.raises(MeasureError):
        tuning.overlap_min_pct(linear_table()[:, :2])


def test_kick_scales_with_amplitude_and_coil_quality():
    assert oscillator.kick(0.9, 8e9) == pytest.approx(0.045)
    assert oscillator.kick(0.9, 4e9) == pytest.approx(0.09)
