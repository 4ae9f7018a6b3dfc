import numpy as np
import pytest

from bench import blocks
from bench.measure import MeasureError
from stub import StubSession, pwl

KPD = 3e-6
LOCK = 30.0
HELD_SLOPE = 0.3
WINDOW_OPENS = 0.8e-9


def detector_waves(first_share=0.6, drop=None, blank=None):
    """Tank at 8 GHz, ref_clk from the deck's PWL and a current that follows the edge's tank phase."""

    def waves(name, circuit, stop, step):
        time = np.arange(0.0, stop, step)
        times, levels = pwl(circuit, "vref")
        reference = np.interp(time, times, levels)
        falls = [times[index] + 20e-12 for index in range(1, len(times) - 1, 4)]
        if drop is not None:
            reference[(time > falls[drop] - 1e-10) & (time < falls[drop] + 2.1e-9)] = 1.2
        tank = np.sin(2 * np.pi * blocks.F_TARGET * time)
        current = np.zeros_like(time)
        gate = np.zeros_like(time)
        level = 0.0
        for index, fall in enumerate(falls):
            phase = np.radians((fall * blocks.F_TARGET % 1) * 360 - LOCK)
            target = -KPD * phase
            level = target if index == 0 else level + first_share * (target - level)
            gate[time >= fall] = HELD_SLOPE * phase
            # a window of half the period around the static read, so that D is one half
            current[time >= fall] = 0.0
            current[(time >= fall + WINDOW_OPENS) & (time < fall + WINDOW_OPENS + blocks.PERIOD / 2)] = 2 * level
        if blank is not None:
            current[time > falls[blank]] = np.nan
        return {"time": time, "v(ref_clk)": reference, "v(tank_p)": 0.75 + tank / 2, "v(tank_n)": 0.75 - tank / 2,
                "i(vvtune)": current, "v(xdut.gate_p)": 0.4 + gate / 2, "v(xdut.gate_n)": 0.4 - gate / 2}

    return waves


def test_step_of_a_one_pole_detector():
    figures = blocks.detector_step(StubSession(detector_waves(0.6)), 0.9, 0.6, LOCK)
    shares = figures["shares"]
    assert len(shares) == 8 and len(figures["mean"]) == 16
    # a period's mean current holds the level set at its own edge
    assert shares[0] == pytest.approx(0.6, abs=0.02)
    assert shares[1] == pytest.approx(0.84, abs=0.02)
    assert figures["kpd"] == pytest.approx(KPD, rel=0.03)
    # the factors of Kpd about the lock point
    assert figures["d_ratio"] == pytest.approx(0.5, rel=0.01)
    assert figures["amplitude"] == pytest.approx(HELD_SLOPE, rel=0.01)
    assert figures["gm"] == pytest.approx(2 * KPD / HELD_SLOPE, rel=0.03)


def test_settling_periods_are_not_counted():
    session = StubSession(detector_waves(0.6))
    figures = blocks.detector_step(session, 0.9, 0.6, LOCK, periods=6, settle=4)
    assert len(figures["mean"]) == 12 and len(figures["shares"]) == 6
    assert figures["shares"][0] == pytest.approx(0.6, abs=0.02)


def test_step_figures_known_answer():
    means = [1.0] * 5 + [2.0, 2.5, 3.0, 3.0, 3.0]
    figures = blocks.step_figures(np.array(means) * 1e-6, [-5.0] * 5 + [5.0] * 5, 5)
    assert np.allclose(figures["shares"], [0.5, 0.75, 1.0, 1.0, 1.0])
    assert figures["kpd"] == pytest.approx(-2e-6 / np.radians(10.0))
    assert "d_ratio" not in figures

    statics = np.array([2.0] * 5 + [6.0] * 5) * 1e-6
    helds = np.array([-0.05] * 5 + [0.0] * 5)
    figures = blocks.step_figures(np.array(means) * 1e-6, [-5.0] * 5 + [5.0] * 5, 5, statics, helds)
    assert figures["d_ratio"] == pytest.approx(0.5)
    assert figures["amplitude"] == pytest.approx(0.05 / np.radians(10.0))
    assert figures["gm"] == pytest.approx(-4e-6 / 0.05)
    with pytest.raises(MeasureError):
        blocks.step_figures(np.array(means) * 1e-6, [-5.0] * 5 + [5.0] * 5, 5, np.full(10, 2e-6))


def test_a_step_across_the_wrap_keeps_its_size():
    means = np.array([1.0] * 5 + [3.0] * 5) * 1e-6
    across = blocks.step_figures(means, [175.0] * 5 + [-175.0] * 5, 5)
    inside = blocks.step_figures(means, [-5.0] * 5 + [5.0] * 5, 5)
    assert across["kpd"] == pytest.approx(inside["kpd"])


def test_step_refuses_a_missing_edge_a_gap_or_no_change():
    with pytest.raises(MeasureError):
        blocks.detector_step(StubSession(detector_waves(drop=11)), 0.9, 0.6, LOCK)
    with pytest.raises(MeasureError):
        blocks.detector_step(StubSession(detector_waves(blank=12)), 0.9, 0.6, LOCK)
    with pytest.raises(MeasureError):
        blocks.step_figures([1e-6] * 10, [-5.0] * 5 + [5.0] * 5, 5)


def test_window_edges_of_a_pulse():
    time = np.arange(0.0, 8e-9, 1e-12)
    edge = 2e-9
    current = np.where((time > edge + 0.3e-9) & (time < edge + 2.2e-9), -2e-6, 0.1e-6)
    opening, closing = blocks.window_edges(time, current, edge, -2e-6)
    assert opening == pytest.approx(0.3e-9, abs=2e-12) and closing == pytest.approx(2.2e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        blocks.window_edges(time, np.full_like(time, 0.1e-6), edge, 0.1e-6)


def test_window_figures_give_the_median_opening_and_the_width_spread():
    start, spread = blocks.window_figures([0.30e-9, 0.32e-9, 0.31e-9], [2.2e-9, 2.2e-9, 2.3e-9])
    assert start == pytest.approx(0.31e-9)
    widths = np.array([1.9, 1.88, 1.99])
    assert spread == (pytest.approx(1.88 / widths.mean()), pytest.approx(1.99 / widths.mean()))
    with pytest.raises(MeasureError):
        blocks.window_figures([0.3e-9], [2.2e-9])
