import numpy as np
import pytest

from bench import measure, sim, slicer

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


# the bench's figures from known waves, through a session that runs no ngspice

RISE = 100e-12         # 0 to 100 % edge lengths, unequal so that a rise taken for a fall shows
FALL = 50e-12
DELAY = 300e-12        # ref_in falling zero crossing to ref_clk falling mid-rail
CURRENT = -150e-6


def duty_of(index):
    return 0.44 if index < 15 else (0.469 if index < 18 else 0.47)


def slicer_waves(vdd=1.2, step=1e-12):
    time = np.arange(0, slicer.STOP + step / 2, step)
    clock = np.zeros_like(time)
    for index in range(40):
        fall = (index + 0.5) * PERIOD + DELAY
        rise = fall - duty_of(index) * PERIOD
        clock += np.clip((time - rise) / RISE + 0.5, 0, 1) - np.clip((time - fall) / FALL + 0.5, 0, 1)
    return {"time": time,
            "v(ref_in)": 0.4 * np.sin(2 * np.pi * time / PERIOD),
            "v(ref_clk)": vdd * clock,
            "i(vvdd12)": np.full_like(time, CURRENT),
            "v(i_slc)": np.full_like(time, 0.45)}


class StubSession:
    vdd = 1.2

    def __init__(self, vectors):
        self.vectors = vectors
        self.asked = None

    def supplies(self):
        return ""

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False):
        self.asked = (name, stop, list(save))
        missing = [vector for vector in save if vector not in self.vectors]
        if missing:
            raise sim.SimulationError(f"{name}: vector {missing[0]} is missing from the raw file")
        return sim.Waves({vector: self.vectors[vector] for vector in ["time", *save]}, save)


def test_run_gives_known_figures():
    session = StubSession(slicer_waves())
    figures = slicer.run(session)
    assert session.asked[1] == slicer.STOP
    # the last twelve whole periods are all at 47 %, so an inverted duty reads 53
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.01)
    # period 14 is the last outside the band (44 % against the following 46.9 % edge), so settling ends at rise 15
    assert figures["settle_ns"] == pytest.approx(((15.5 - 0.469) * PERIOD + DELAY) * 1e9, abs=1e-3)
    assert figures["delay_ps"] == pytest.approx(DELAY * 1e12, abs=0.5)
    # 10 to 90 % of the 50 ps fall; the rise would give 80
    assert figures["edge_ps"] == pytest.approx(0.8 * FALL * 1e12, abs=0.5)
    assert figures["power_uw"] == pytest.approx(-CURRENT * 1.2 * 1e6, rel=1e-6)
    assert set(figures) == {"duty_pct", "settle_ns", "delay_ps", "edge_ps", "power_uw"}


def test_run_with_a_high_duty_is_not_folded():
    vectors = slicer_waves()
    vectors["v(ref_clk)"] = 1.2 - vectors["v(ref_clk)"]
    figures = slicer.run(StubSession(vectors))
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.01)
    # the fall is now the 100 ps edge
    assert figures["edge_ps"] == pytest.approx(0.8 * RISE * 1e12, abs=0.5)


def test_run_without_a_vector_raises():
    vectors = slicer_waves()
    del vectors["v(ref_in)"]
    with pytest.raises(sim.SimulationError):
        slicer.run(StubSession(vectors))


def test_run_that_never_settles_raises():
    vectors = slicer_waves()
    time = vectors["time"]
    # the last whole period stretched high by 0.1 ns
    late = (time > 38 * PERIOD + 1.0e-9) & (time < 38.5 * PERIOD + DELAY + 0.1e-9)
    vectors["v(ref_clk)"] = np.where(late, 1.2, vectors["v(ref_clk)"])
    with pytest.raises(measure.MeasureError):
        slicer.run(StubSession(vectors))


def test_run_with_a_flat_clock_raises():
    vectors = slicer_waves()
    vectors["v(ref_clk)"] = np.full_like(vectors["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        slicer.run(StubSession(vectors))


class FailingSession(StubSession):
    """Fails its first runs with the given ngspice message."""

    def __init__(self, vectors, failures, message):
        super().__init__(vectors)
        self.failures = failures
        self.message = message
        self.names = []

    def tran(self, name, circuit, *arguments, **options):
        self.names.append(name)
        if len(self.names) <= self.failures:
            raise sim.SimulationError(f"{name}: ngspice exit 0: {self.message}")
        return super().tran(name, circuit, *arguments, **options)


def test_operating_point_aids_are_tried_in_turn():
    session = FailingSession(slicer_waves(), 2, "Error: The operating point could not be simulated successfully.")
    figures = slicer.run(session)
    assert session.names == ["slicer", "slicer_aid1", "slicer_aid2"]
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.01)


def test_other_failures_are_not_retried():
    session = FailingSession(slicer_waves(), 1, "Error: unknown subckt: xdut nokit_cell")
    with pytest.raises(sim.SimulationError):
        slicer.run(session)
    assert session.names == ["slicer"]


def test_last_aid_failing_raises():
    session = FailingSession(slicer_waves(), 3, "Error: The operating point could not be simulated successfully.")
    with pytest.raises(sim.SimulationError):
        slicer.run(session)
    assert len(session.names) == len(slicer.AIDS)
