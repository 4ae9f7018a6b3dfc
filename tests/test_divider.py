import numpy as np
import pytest

from bench import divider, measure, run, sim

F_TANK = 8e9
VDD = 1.2
FDIV_FALL_LATE = 50e-12    # fdiv falls later than a half period, so a delay read on its fall shows


def tank_wave(time, frequency=F_TANK):
    return 0.9 * np.sin(2 * np.pi * frequency * time)


def square(time, period, delay, level=VDD, edge=5e-12, fall_late=0.0):
    """A clock of the given period whose rising mid-level crossings lie at delay + k period, falling
    ones half a period later plus fall_late."""
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2 - fall_late) / edge, 0, 1)
    return level * (rising - falling)


# tank cycles per fdiv period

def test_every_period_holds_32_cycles():
    time = np.arange(0, 40e-9, 0.5e-12)
    fdiv = square(time, 32 / F_TANK, 0.7e-9)
    counts = divider.cycle_counts(time, tank_wave(time), fdiv, VDD / 2, 0.5e-9)
    assert counts == [32] * len(counts)
    assert len(counts) >= 8
    assert divider.divides(counts, periods=8) == 1


def test_a_divide_by_30_or_34_is_caught():
    time = np.arange(0, 40e-9, 0.5e-12)
    for ratio in (30, 31, 33, 34):
        fdiv = square(time, ratio / F_TANK, 0.7e-9)
        counts = divider.cycle_counts(time, tank_wave(time), fdiv, VDD / 2, 0.5e-9)
        assert all(count == ratio for count in counts)
        assert divider.divides(counts, periods=6) == 0


def test_one_missing_cycle_is_caught():
    counts = [32, 32, 31, 32, 32, 32]
    assert divider.divides(counts) == 0
    assert divider.divides([32] * 6) == 1


def test_too_few_periods_do_not_pass():
    assert divider.divides([32] * 5, periods=6) == 0
    assert divider.divides([], periods=6) == 0


def test_a_stopped_fdiv_gives_no_periods():
    time = np.arange(0, 20e-9, 0.5e-12)
    counts = divider.cycle_counts(time, tank_wave(time), np.zeros_like(time), VDD / 2, 0.5e-9)
    assert divider.divides(counts) == 0


# delay traced through the chain

def chain_stages(time, delays, frequency=F_TANK):
    """Ideal chain outputs, each hop late by its delay after the input edge that launches it."""
    period = 1 / frequency
    launch = period / 2                 # the tank's falling zero crossing
    div1 = launch + delays[0]           # falling crossing of div1
    div2 = div1 + delays[1]             # falling crossing of div2
    div3 = div2 + delays[2]             # rising crossing of div3
    clock = div3 + delays[3]            # rising edge of div3_cmos
    fdiv = clock + delays[4]
    # square() sets rising crossings, so an output launched on its falling one starts half a period earlier
    stages = [(square(time, 2 * period, div1 - period, level=0.6) - 0.3, 0.0, divider.HOPS[0][1]),
              (square(time, 4 * period, div2 - 2 * period, level=0.6) - 0.3, 0.0, divider.HOPS[1][1]),
              (square(time, 8 * period, div3, level=0.6) - 0.3, 0.0, divider.HOPS[2][1]),
              (square(time, 8 * period, clock), VDD / 2, divider.HOPS[3][1]),
              (square(time, 32 * period, fdiv, fall_late=FDIV_FALL_LATE), VDD / 2, divider.HOPS[4][1])]
    return stages, fdiv - launch


def test_delay_is_the_sum_of_the_hops():
    time = np.arange(0, 30e-9, 0.25e-12)
    delays = (40e-12, 60e-12, 80e-12, 120e-12, 300e-12)
    stages, expected = chain_stages(time, delays)
    # the tank falls at 62.5 ps, so a tank read on its rising edge would give 62.5 ps more
    assert divider.chain_delay(time, tank_wave(time), stages, 4e-9) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(600e-12)


def test_delay_from_the_wrong_tank_edge_differs():
    time = np.arange(0, 30e-9, 0.25e-12)
    stages, expected = chain_stages(time, (40e-12, 60e-12, 80e-12, 120e-12, 300e-12))
    inverted = -tank_wave(time)
    assert divider.chain_delay(time, inverted, stages, 4e-9) == pytest.approx(expected + 62.5e-12, abs=1e-12)


def test_delay_needs_two_traced_edges():
    time = np.arange(0, 10e-9, 0.25e-12)
    stages, _ = chain_stages(time, (40e-12, 60e-12, 80e-12, 120e-12, 300e-12))
    stages[-1] = (np.zeros_like(time), VDD / 2, "rise")
    with pytest.raises(measure.MeasureError):
        divider.chain_delay(time, tank_wave(time), stages, 4e-9)


def test_hops_follow_the_circuit():
    assert [edge for _, edge in divider.HOPS] == ["fall", "fall", "fall", "rise", "rise"]


# the bench's figures from known waves, through a session that runs no ngspice

DELAYS = (40e-12, 60e-12, 80e-12, 120e-12, 300e-12)
CURRENT = -2.3e-3


def chain_waves(frequency, stop, ratio=32, step=0.25e-12):
    time = np.arange(0, stop + step / 2, step)
    period = 1 / frequency
    tank = 0.45 * np.sin(2 * np.pi * frequency * time)
    stages, _ = chain_stages(time, DELAYS, frequency)
    vectors = {"time": time, "v(tank_p)": 1.5 + tank, "v(tank_n)": 1.5 - tank, "i(vvdd12)": np.full_like(time, CURRENT)}
    for name, (values, _, _) in zip(("div1", "div2", "div3"), stages):
        vectors[f"v({name}_p)"] = 0.9 + values / 2
        vectors[f"v({name}_n)"] = 0.9 - values / 2
    vectors["v(div3_cmos)"] = stages[3][0]
    vectors["v(fdiv)"] = square(time, ratio * period, period / 2 + sum(DELAYS), fall_late=FDIV_FALL_LATE)
    return vectors


class StubSession:
    vdd = VDD

    def __init__(self, ratios=None, drop=None):
        self.ratios = ratios or {}
        self.drop = drop
        self.asked = []

    def supplies(self):
        return ""

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False):
        frequency = float(circuit.split("sin(")[1].split()[2])
        self.asked.append((name, frequency, stop, step))
        vectors = chain_waves(frequency, stop, self.ratios.get(frequency, 32))
        if self.drop in save:
            raise sim.SimulationError(f"{name}: vector {self.drop} is missing from the raw file")
        return sim.Waves({vector: vectors[vector] for vector in ["time", *save]}, save)


def test_run_gives_known_figures():
    session = StubSession()
    figures = divider.run(session)
    assert [frequency for _, frequency, _, _ in session.asked] == list(divider.FREQUENCIES)
    assert figures["divides_ok"] == 1
    assert figures["current_ma"] == pytest.approx(2.3, rel=1e-6)
    assert figures["delay_ps"] == pytest.approx(600.0, abs=1.0)
    assert set(figures) == {"divides_ok", "current_ma", "delay_ps"}


def test_run_steps_and_length_follow_the_frequency():
    session = StubSession()
    divider.run(session)
    for _, frequency, stop, step in session.asked:
        assert step == pytest.approx(1 / (50 * frequency))
        assert stop * frequency / 32 >= divider.SETTLE_PERIODS + divider.WINDOW_PERIODS


def test_run_at_the_top_of_the_range_failing_gives_zero():
    figures = divider.run(StubSession(ratios={8.75e9: 30}))
    assert figures["divides_ok"] == 0
    assert figures["delay_ps"] == pytest.approx(600.0, abs=1.0)


def test_run_that_does_not_divide_at_8_ghz_gives_zero_and_no_delay():
    figures = divider.run(StubSession(ratios={8e9: 16}))
    assert figures["divides_ok"] == 0
    assert figures["current_ma"] == pytest.approx(2.3, rel=1e-6)
    assert "delay_ps" not in figures


def test_run_without_a_vector_raises():
    with pytest.raises(sim.SimulationError):
        divider.run(StubSession(drop="v(div2_n)"))


def test_mode_is_listed():
    assert "divider" in run.MODES


class FailingSession(StubSession):
    """Fails its first runs with the given ngspice message."""

    def __init__(self, failures, message):
        super().__init__()
        self.failures = failures
        self.message = message
        self.names = []

    def tran(self, name, circuit, *arguments, **options):
        self.names.append(name)
        if len(self.names) <= self.failures:
            raise sim.SimulationError(f"{name}: ngspice exit 0: {self.message}")
        return super().tran(name, circuit, *arguments, **options)


def test_operating_point_aids_are_tried_in_turn():
    session = FailingSession(2, "Error: The operating point could not be simulated successfully.")
    figures = divider.run(session)
    assert session.names[:3] == ["divider_7p25ghz", "divider_7p25ghz_aid1", "divider_7p25ghz_aid2"]
    assert figures["divides_ok"] == 1


def test_other_failures_are_not_retried():
    session = FailingSession(1, "Error: unknown subckt: xdiv1 nokit_cell")
    with pytest.raises(sim.SimulationError):
        divider.run(session)
    assert session.names == ["divider_7p25ghz"]


def test_last_aid_failing_raises():
    session = FailingSession(len(divider.AIDS), "Error: The operating point could not be simulated successfully.")
    with pytest.raises(sim.SimulationError):
        divider.run(session)
