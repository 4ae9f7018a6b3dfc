import numpy as np
import pytest

from bench import oscillator, pulling
from bench.measure import MeasureError
from tests.stub import StubSession, pwl

F_TANK = 7.99e9


def tank_with_kicks(kicks, step=1e-13):
    """A tank at F_TANK whose phase jumps by kicks[k] radians at the k-th 4 ns mark, and its falling edges."""
    period = pulling.CYCLES / F_TANK
    edges = 8 / F_TANK + period * np.arange(len(kicks) + 1) + 30 / 360 / F_TANK
    time = np.arange(0.0, edges[-1] + 1e-9, step)
    phase = 2 * np.pi * F_TANK * time
    for edge, kick in zip(edges, kicks):
        phase = phase + np.where(time > edge + 0.2e-9, kick, 0.0)
    return time, np.sin(phase), edges


def test_period_reads_known_frequency_and_phase():
    time, difference, edges = tank_with_kicks([0.0, 0.0, 0.0])
    current = np.full_like(time, 2e-6)
    reads = pulling.period_reads(time, difference, current, edges, [0, 1, 2])
    for phase, frequency, mean in reads:
        assert phase == pytest.approx(30.0, abs=0.05)
        assert frequency == pytest.approx(F_TANK, rel=1e-6)
        assert mean == pytest.approx(2e-6)


def test_period_reads_sees_a_kick_inside_its_period():
    # a phase advance of 0.01 rad in one 4 ns period is 0.4 MHz on that period alone
    time, difference, edges = tank_with_kicks([0.0, 0.01, 0.0])
    reads = pulling.period_reads(time, difference, np.zeros_like(time), edges, [0, 1, 2])
    shifts = [frequency - F_TANK for _, frequency, _ in reads]
    period = pulling.CYCLES / F_TANK
    assert shifts[0] == pytest.approx(0.0, abs=2e3)
    assert shifts[1] == pytest.approx(0.01 / (2 * np.pi) / period, rel=0.02)
    assert shifts[2] == pytest.approx(0.0, abs=2e3)


def test_period_reads_needs_a_following_edge():
    time, difference, edges = tank_with_kicks([0.0])
    with pytest.raises(MeasureError):
        pulling.period_reads(time, difference, np.zeros_like(time), edges, [1])


def test_pulling_slope_per_radian_in_any_order():
    phases = np.array([-10.0, 30.0, -30.0, 10.0]) + 170.0
    frequencies = 8e9 + 0.4e6 * np.radians(phases - 170.0)
    assert pulling.pulling_slope(phases, frequencies, 170.0) == pytest.approx(0.4e6, rel=1e-6)
    falling = 8e9 - 0.4e6 * np.radians(phases - 170.0)
    assert pulling.pulling_slope(phases, falling, 170.0) == pytest.approx(-0.4e6, rel=1e-6)
    # points across the wrap at 180 degrees
    shifted = 8e9 + 0.4e6 * np.radians(phases - 150.0)
    assert pulling.pulling_slope(pulling.wrap(phases + 20.0), shifted, -170.0) == pytest.approx(0.4e6, rel=1e-6)


def test_pulling_slope_is_read_at_the_lock_point():
    # a parabola with its bottom at 160 degrees: flat there, and a straight fit across the points would read 0.35 MHz/rad
    phases = np.array([-10.0, 30.0, -30.0, 10.0]) + 170.0
    frequencies = 8e9 + 0.5e6 * np.radians(phases - 160.0) ** 2
    assert pulling.pulling_slope(phases, frequencies, 160.0) == pytest.approx(0.0, abs=1.0)
    assert pulling.pulling_slope(phases, frequencies, 180.0) == pytest.approx(1e6 * np.radians(20.0), rel=1e-6)


def test_pulling_slope_refuses_garbage():
    for phases, frequencies in (([10.0, 20.0], [8e9, 8e9]), ([10.0, 10.0, 20.0], [8e9, 8.1e9, 8e9]),
                                ([10.0, 20.0, np.nan], [8e9, 8e9, 8e9])):
        with pytest.raises(MeasureError):
            pulling.pulling_slope(phases, frequencies, 15.0)
    with pytest.raises(MeasureError):
        pulling.pulling_slope([0.0, 10.0, 20.0], [8e9, 8e9, 8e9], 90.0)


def test_fine_order_cancels_a_straight_drift():
    offsets = np.array(pulling.FINE_OFFSETS)
    order = np.arange(len(offsets))
    assert np.dot(offsets - offsets.mean(), order - order.mean()) == pytest.approx(0.0)


def test_falling_zero_and_circular_mean():
    phases = np.array([0.0, 120.0, 240.0])
    assert pulling.falling_zero(phases, -2e-6 * np.sin(np.radians(phases - 150.0))) == pytest.approx(150.0)
    assert pulling.falling_zero(phases, 2e-6 * np.sin(np.radians(phases - 150.0))) == pytest.approx(-30.0)
    assert pulling.circular_mean([170.0, -170.0, 180.0]) == pytest.approx(180.0, abs=1e-9) or \
        pulling.circular_mean([170.0, -170.0, 180.0]) == pytest.approx(-180.0, abs=1e-9)


def test_circuit_holds_vtune_and_enables_the_sspd():
    session = StubSession(None)
    session.vdd = 1.2
    text = pulling.circuit(session, 13, 16, 0.03, [1.5e-9, 5.5e-9], 4e-9)
    assert "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi" in text
    assert "vvtune vtune 0 0.6" in text and "rvtune" not in text
    assert "band0=1 tail0=0" in text and "band4=0 tail4=1" in text
    assert "pulse(" not in text and text.count("vref ref_source 0 pwl(") == 1


def test_circuit_fails_when_the_oscillator_deck_changes(monkeypatch):
    monkeypatch.setattr(oscillator, "circuit", lambda session: "* nothing here\n")
    with pytest.raises(MeasureError):
        pulling.circuit(StubSession(None), 13, 16, 0.03, [1.5e-9], 4e-9)


def test_simulate_reads_every_phase_and_stops_soon_after_the_closing_edge():
    stops = []

    def waves(name, circuit, stop, step):
        stops.append(stop)
        time = np.arange(0.0, stop, 1e-12)
        times, levels = pwl(circuit, "vref")
        difference = np.sin(2 * np.pi * F_TANK * time)
        return {"time": time, "v(ref_clk)": np.interp(time, times, levels), "v(tank_p)": 1.5 + difference / 2,
                "v(tank_n)": 1.5 - difference / 2, "i(vvtune)": np.full_like(time, 1e-6)}

    period = pulling.CYCLES / F_TANK
    phases = [10.0, 100.0, 190.0, 280.0]
    reads = pulling.simulate(StubSession(waves), "pulling_coarse", (13, 16, 0.03), phases, period, F_TANK, "")
    # the tank's own phase at the first edge shifts every read alike
    shifts = pulling.wrap(np.array([phase for phase, _, _ in reads]) - phases)
    assert shifts == pytest.approx([shifts[0]] * 4, abs=0.2)
    assert [frequency for _, frequency, _ in reads] == pytest.approx([F_TANK] * 4, rel=1e-5)
    assert [current for _, _, current in reads] == pytest.approx([1e-6] * 4)
    closing = pulling.FIRST_FALL + (pulling.WARMUP + 1 + len(phases) * pulling.REPEATS) * period
    assert closing < stops[0] <= closing + 1e-9
