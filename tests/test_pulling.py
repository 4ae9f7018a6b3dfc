import re

import numpy as np
import pytest

from bench import oscillator, pulling
from bench.measure import MeasureError, crossings
from tests.stub import StubSession, pwl

F_TANK = 7.99e9


def reference_clock(circuit, time, vdd=1.2):
    """ref_clk as the slicer makes it from the deck's reference: high while the sine is positive."""
    times, phases = pwl(circuit, "vref_phase")
    match = re.search(r"^bref ref_source 0 v=0\.4\*sin\((\S+)\*time\+v\(ref_phase\)\)$", circuit, re.M)
    assert match, "no reference sine in the deck"
    sine = np.sin(float(match[1]) * time + np.interp(time, times, phases))
    return vdd / 2 * (1 + np.tanh(10 * sine))


def slicer_waves(time):
    return {f"v(xslicer.{node})": np.full_like(time, 0.6) for node in pulling.SLICER_NODES}


def tank_with_kicks(kicks, step=1e-13, bumps=None):
    """A tank at F_TANK whose phase jumps by kicks[k] radians 0.2 ns after the k-th edge, and its falling edges.

    bumps[k], if given, adds a differential disturbance after the k-th edge that decays within about
    0.5 ns and leaves the phase alone, as the swap of samplers and dummies does to the crossings.
    """
    period = pulling.CYCLES / F_TANK
    edges = 8 / F_TANK + period * np.arange(len(kicks) + 1) + 30 / 360 / F_TANK
    time = np.arange(0.0, edges[-1] + pulling.CLOSE, step)
    phase = 2 * np.pi * F_TANK * time
    for edge, kick in zip(edges, kicks):
        phase = phase + np.where(time > edge + 0.2e-9, kick, 0.0)
    difference = np.sin(phase)
    for edge, bump in zip(edges, bumps or []):
        after = np.clip(time - edge - 0.05e-9, 0.0, None)
        difference = difference + np.where(time > edge + 0.05e-9, bump * np.exp(-after / 0.1e-9), 0.0)
    return time, difference, edges


def test_period_reads_known_frequency_and_phase():
    time, difference, edges = tank_with_kicks([0.0, 0.0, 0.0])
    current = np.full_like(time, 2e-6)
    reads = pulling.period_reads(time, difference, current, edges, [0, 1, 2])
    for phase, frequency, mean in reads:
        assert phase == pytest.approx(30.0, abs=0.05)
        assert frequency == pytest.approx(F_TANK, rel=1e-6)
        assert mean == pytest.approx(2e-6)


def test_period_reads_sees_a_kick_inside_its_period():
    # A phase advance of 0.01 rad in one 4 ns period is 0.4 MHz on that period alone. The kick that
    # follows the second edge falls in the period that edge closes, the first one read.
    time, difference, edges = tank_with_kicks([0.0, 0.01, 0.0])
    reads = pulling.period_reads(time, difference, np.zeros_like(time), edges, [0, 1, 2])
    shifts = [frequency - F_TANK for _, frequency, _ in reads]
    period = pulling.CYCLES / F_TANK
    assert shifts[0] == pytest.approx(0.01 / (2 * np.pi) / period, rel=0.02)
    assert shifts[1] == pytest.approx(0.0, abs=2e3)
    assert shifts[2] == pytest.approx(0.0, abs=2e3)


def test_period_reads_skip_the_disturbance_after_each_edge():
    # Bumps of different size after each edge move the first crossings after the edges but not the
    # tank's phase. Read at the edges, they would show as frequency.
    bumps = [0.3, -0.2, 0.4, 0.0]
    time, difference, edges = tank_with_kicks([0.0, 0.0, 0.0], bumps=bumps)
    quiet = pulling.period_reads(time, difference, np.zeros_like(time), edges, [0, 1, 2])
    assert [frequency for _, frequency, _ in quiet] == pytest.approx([F_TANK] * 3, rel=1e-6)
    at_edges = pulling.period_reads(time, difference, np.zeros_like(time), edges, [0, 1, 2], quiet=0.0)
    assert max(abs(frequency - F_TANK) for _, frequency, _ in at_edges) > 1e5
    # the phase is still read at the edge itself
    assert [phase for phase, _, _ in quiet] == pytest.approx([phase for phase, _, _ in at_edges], abs=1e-9)


def test_period_reads_refuse_a_quiet_offset_beyond_the_period():
    time, difference, edges = tank_with_kicks([0.0, 0.0])
    with pytest.raises(MeasureError):
        pulling.period_reads(time, difference, np.zeros_like(time), edges, [0], quiet=pulling.CYCLES / F_TANK)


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


def test_fine_order_keeps_little_of_each_step():
    # A read that keeps a share of the step before it, 1 MHz per radian of step, on a flat tank. The
    # earlier order of 40 and 60 degree steps turned that into 1.7 MHz/rad of slope.
    def slope(offsets):
        phases = 170.0 + np.array(offsets)
        steps = np.diff(np.r_[phases[0], phases])
        return pulling.pulling_slope(phases, 8e9 + 1e6 * np.radians(steps), 170.0)
    assert abs(slope(pulling.FINE_OFFSETS)) < 0.35e6
    assert abs(slope((-10.0, 30.0, -30.0, 10.0))) > 1.5e6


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
    assert "pulse(" not in text and text.count("vref_phase ref_phase 0 pwl(") == 1
    assert "xslicer vdd12 vss ref_in i_slc ref_clk ref_slicer" in text and "rref ref_source ref_in 50" in text
    assert "rref ref_source ref_clk" not in text


def test_reference_falls_through_zero_at_each_fall():
    period = pulling.CYCLES / F_TANK
    falls = pulling.FIRST_FALL + period * np.arange(6) + np.array([0, 0, 30, 50, -40, 0]) / 360 / F_TANK
    text = pulling.reference(list(falls), period)
    time = np.arange(0.0, falls[-1] + period / 4, 0.1e-12)
    clock = reference_clock(text, time)
    edges = crossings(time, clock, 0.6, "fall")
    assert edges == pytest.approx(falls, abs=0.05e-12)
    # the phase moves only away from the sampling edges, so each point's two edges share its phase
    times, _ = pwl(text, "vref_phase")
    for fall in falls:
        assert np.all(np.abs(times[1:] - fall) >= 0.2 * period)


def test_sine_phases_known_answer_and_garbage():
    period = 4e-9
    assert pulling.sine_phases([1e-9, 5e-9], period) == pytest.approx([np.pi / 2, np.pi / 2])
    assert pulling.sine_phases([1e-9, 5.5e-9], period) == pytest.approx([np.pi / 2, np.pi / 4])
    with pytest.raises(MeasureError):
        pulling.sine_phases([1e-9, 2e-9], period)
    with pytest.raises(MeasureError):
        pulling.sine_phases([1e-9, np.nan], period)


def test_slicer_state_replaces_the_operating_point_of_the_slicer():
    guess = ".ic v(xslicer.n1)=0.6\n.ic v(xsspd.gate_p)=0.3\n.ic v(xslicer.avg)=0.6\n"
    state = ".ic v(xslicer.n1)=0.91234\n"
    assert pulling.with_slicer_state(guess, state) == ".ic v(xsspd.gate_p)=0.3\n.ic v(xslicer.n1)=0.91234\n"


def test_settle_slicer_takes_each_node_at_the_start_phase():
    period = 4e-9
    stop = pulling.SLICER_SETTLE_PERIODS * period

    def waves(name, circuit, stop_time, step):
        assert stop_time == pytest.approx(stop)
        assert "vref_phase ref_phase 0 1.25" in circuit
        time = np.arange(0.0, stop + step / 2, 1e-12)
        # a ripple at the reference rate that is zero at the start phase, on top of each level
        ripple = 0.05 * np.sin(2 * np.pi * time / period)
        return {"time": time, **{f"v(xslicer.{node})": 0.5 + 0.1 * index + ripple
                                  for index, node in enumerate(pulling.SLICER_NODES)}}

    lines = pulling.settle_slicer(StubSession(waves), 1.25, period).splitlines()
    assert lines == [f".ic v(xslicer.{node})={0.5 + 0.1 * index:.5f}" for index, node in enumerate(pulling.SLICER_NODES)]


def test_slicer_run_is_read_at_another_start_phase():
    period = 4e-9
    start = 1.25

    def waves(name, circuit, stop_time, step):
        time = np.arange(0.0, stop_time + step / 2, 1e-12)
        # each node rides on the sine's own argument, so its value names the phase it was read at
        ripple = 0.05 * np.sin(2 * np.pi * time / period + start)
        return {"time": time, **{f"v(xslicer.{node})": 0.5 + 0.1 * index + ripple
                                  for index, node in enumerate(pulling.SLICER_NODES)}}

    session = StubSession(waves)
    run = pulling.SlicerRun(session, start, period)
    for phase in (start, start + 1.0, start - 2.5):
        values = [float(line.split("=")[1]) for line in run.state(phase).splitlines()]
        assert values == pytest.approx([0.5 + 0.1 * index + 0.05 * np.sin(phase) for index in range(4)], abs=1e-4)
    assert session.names == ["pulling_slicer"]


def test_circuit_fails_when_the_oscillator_deck_changes(monkeypatch):
    monkeypatch.setattr(oscillator, "circuit", lambda session: "* nothing here\n")
    with pytest.raises(MeasureError):
        pulling.circuit(StubSession(None), 13, 16, 0.03, [1.5e-9], 4e-9)


def sspd_run(lock, shift, offsets, slope=2e6, amplitude=2.3e-6):
    """A measure() for fine_reads: vtune current falling through zero at lock, plus a run's own offset."""
    asked_runs = []

    def measure(attempt, phases):
        asked_runs.append(list(phases))
        measured = pulling.wrap(np.asarray(phases) + shift)
        current = -amplitude * np.sin(np.radians(measured - lock)) + offsets[attempt]
        frequency = 8e9 + slope * np.radians(pulling.wrap(measured - lock))
        return float(measured[0]), [(float(p), float(f), float(c)) for p, f, c in zip(measured, frequency, current)]

    return measure, asked_runs


def coarse_reads(lock, shift, offset=0.0, amplitude=2.3e-6):
    phases = pulling.wrap(np.array(pulling.COARSE_PHASES) + shift)
    return [(float(p), 8e9, float(-amplitude * np.sin(np.radians(p - lock)) + offset)) for p in phases]


def test_fine_points_are_placed_about_the_lock_point():
    measure, asked = sspd_run(lock=176.0, shift=24.2, offsets=[0.0, 0.0])
    fine, lock = pulling.fine_reads(measure, coarse_reads(176.0, 24.2), 24.2)
    assert len(asked) == 1
    assert lock == pytest.approx(176.0, abs=0.5)
    middle = pulling.circular_mean([point[0] for point in fine])
    assert abs(pulling.wrap(lock - middle)) < 1.0
    assert pulling.pulling_slope([p[0] for p in fine], [p[1] for p in fine], lock) == pytest.approx(2e6, rel=1e-3)


def test_a_wrong_shift_is_corrected_by_the_second_run():
    # the coarse shift is 15 degrees off, so the first fine run lies off the lock and the second is moved onto it
    measure, asked = sspd_run(lock=176.0, shift=24.2, offsets=[0.0, 0.0])
    fine, lock = pulling.fine_reads(measure, coarse_reads(176.0, 24.2), 9.2)
    assert len(asked) == 2
    assert asked[1][0] - asked[0][0] == pytest.approx(-15.0, abs=0.5)
    middle = pulling.circular_mean([point[0] for point in fine])
    assert abs(pulling.wrap(lock - middle)) < 1.0


def test_run_offsets_do_not_throw_the_lock_outside_the_points():
    # a 1.5 uA offset of opposite sign in each fine run, as the typical corner showed; a fit to one
    # run alone would put the lock about 40 degrees off
    measure, asked = sspd_run(lock=176.0, shift=24.2, offsets=[-1.4e-6, 1.5e-6])
    fine, lock = pulling.fine_reads(measure, coarse_reads(176.0, 24.2), 24.2)
    alone = pulling.falling_zero([p[0] for p in fine], [p[2] for p in fine])
    assert abs(pulling.wrap(alone - 176.0)) > 20.0
    assert abs(pulling.wrap(lock - 176.0)) < pulling.RECENTRE
    pulling.pulling_slope([p[0] for p in fine], [p[1] for p in fine], lock)


def test_fine_runs_are_bounded_by_count():
    measure, asked = sspd_run(lock=176.0, shift=24.2, offsets=[0.0] * (pulling.FINE_RUNS + 1))
    pulling.fine_reads(measure, coarse_reads(176.0, 24.2), 24.2 + 90.0)
    assert len(asked) == pulling.FINE_RUNS


def test_lock_point_uses_every_read():
    points = coarse_reads(120.0, 0.0) + [(130.0, 8e9, 5e-6)]
    assert pulling.lock_point(points) != pytest.approx(pulling.lock_point(points[:4]), abs=0.1)
    assert pulling.lock_point(coarse_reads(120.0, 0.0)) == pytest.approx(120.0, abs=1e-6)


def test_simulate_reads_the_first_edge_and_the_held_phases():
    from tests.stub import pwl

    shift = 24.2

    def waves(name, circuit, stop, step):
        time = np.arange(0.0, stop, 0.5e-12)
        if name == "pulling_slicer":
            return {"time": time, **slicer_waves(time)}
        tank = np.sin(2 * np.pi * F_TANK * time + np.radians(shift) - 2 * np.pi * F_TANK * pulling.FIRST_FALL)
        return {"time": time, "v(ref_clk)": reference_clock(circuit, time), "v(tank_p)": 0.5 * tank,
                "v(tank_n)": -0.5 * tank, "i(vvtune)": np.full_like(time, 1e-6)}

    session = StubSession(waves)
    session.vdd = 1.2
    phases = [150.0, 190.0, 130.0, 170.0]
    first, points = pulling.simulate(session, "pulling_fine0", (13, 16, 0.03), phases, pulling.CYCLES / F_TANK,
                                     F_TANK, "")
    # the tank phase read at an edge is the time since its last rising zero crossing
    assert first == pytest.approx(pulling.wrap(phases[0] + shift), abs=0.2)
    assert [point[0] for point in points] == pytest.approx(list(pulling.wrap(np.array(phases) + shift)), abs=0.2)
    assert session.names == ["pulling_slicer", "pulling_fine0"]


class OperatingPointSession(StubSession):
    """Fails the first operating points of the pulling deck with the given message; records every deck."""

    def __init__(self, tmp_path, failures, message="Error: The operating point could not be simulated successfully."):
        super().__init__(None)
        self.vdd = 1.2
        self.folder = tmp_path
        self.failures = failures
        self.message = message
        self.decks = {}

    def run(self, name, circuit, control):
        self.names.append(name)
        self.decks[name] = (circuit, control)
        tries = [n for n in self.names if n.startswith("pulling_op")]
        if name.startswith("pulling_op") and len(tries) <= self.failures:
            raise pulling.SimulationError(f"{name}: ngspice exit 0: {self.message}")
        return ""


@pytest.fixture
def operating_points(monkeypatch):
    monkeypatch.setattr(oscillator, "nodeset", lambda session, band, tail, name:
                        ".nodeset v(xbias.vg)=0.9\n.nodeset v(vtune_source)=0.6\n.nodeset v(xsspd.gate_p)=0.5\n")

    def read(path):
        if path.name == "pulling_bias.raw":
            return {"v(xbias.vg)": np.array([0.95]), "v(xbias.na)": np.array([0.7]), "v(i_vco)": np.array([0.6])}
        return {"v(tank_p)": np.array([1.5]), "v(tank_n)": np.array([1.5]), "v(xsspd.gate_p)": np.array([0.5]),
                "v(xbias.vg)": np.array([0.9]), "n.x#gp": np.array([0.1])}

    monkeypatch.setattr(pulling.raw, "read", read)


def test_operating_point_forces_every_named_node_but_the_tank(tmp_path, operating_points):
    session = OperatingPointSession(tmp_path, 0)
    lines = pulling.operating_point(session, (13, 16, 0.03)).splitlines()
    assert lines == [".ic v(xsspd.gate_p)=0.5", ".ic v(xbias.vg)=0.9"]
    assert session.names == ["pulling_op"]
    assert pulling.OP_LIMITS[0] in session.decks["pulling_op"][1]


def test_operating_point_aids_are_tried_in_turn(tmp_path, operating_points):
    session = OperatingPointSession(tmp_path, 2)
    pulling.operating_point(session, (13, 16, 0.03))
    assert session.names == ["pulling_op", "pulling_op_aid1", "pulling_bias", "pulling_op_aid2"]
    first, with_tuning, with_bias = (session.decks[name][0] for name in ("pulling_op", "pulling_op_aid1", "pulling_op_aid2"))
    assert ".nodeset" not in first
    assert ".nodeset v(xbias.vg)=0.9\n" in with_tuning and "vtune_source" not in with_tuning
    assert "srcsteps" not in with_tuning
    # the bias core solved alone takes the place of the tuning deck's bias nodes
    assert ".nodeset v(xbias.vg)=0.95\n" in with_bias and ".nodeset v(xbias.vg)=0.9\n" not in with_bias
    assert ".nodeset v(xbias.na)=0.7\n" in with_bias and pulling.SOURCE_STEPS in with_bias
    assert all(pulling.OP_LIMITS[0] in control for _, control in session.decks.values())


def test_operating_point_last_aid_failing_raises(tmp_path, operating_points):
    session = OperatingPointSession(tmp_path, 3)
    with pytest.raises(pulling.SimulationError):
        pulling.operating_point(session, (13, 16, 0.03))
    assert [name for name in session.names if name.startswith("pulling_op")] == \
        ["pulling_op", "pulling_op_aid1", "pulling_op_aid2"]


def test_operating_point_other_failures_are_not_retried(tmp_path, operating_points):
    session = OperatingPointSession(tmp_path, 1, "Error: unknown subckt: xsspd nokit_cell")
    with pytest.raises(pulling.SimulationError):
        pulling.operating_point(session, (13, 16, 0.03))
    assert session.names == ["pulling_op"]


def test_nodeset_values_refuse_an_unread_line():
    assert pulling.nodeset_values(".nodeset v(a)=0.5\n.nodeset v(x.b)=-1e-3\n") == {"v(a)": 0.5, "v(x.b)": -1e-3}
    with pytest.raises(pulling.SimulationError):
        pulling.nodeset_values(".nodeset v(a)=0.5\n.ic v(b)=1\n")


def test_simulate_reads_every_phase_and_stops_soon_after_the_closing_edge():
    stops = []

    def waves(name, circuit, stop, step):
        time = np.arange(0.0, stop, 1e-12)
        if name == "pulling_slicer":
            return {"time": time, **slicer_waves(time)}
        stops.append(stop)
        difference = np.sin(2 * np.pi * F_TANK * time)
        return {"time": time, "v(ref_clk)": reference_clock(circuit, time), "v(tank_p)": 1.5 + difference / 2,
                "v(tank_n)": 1.5 - difference / 2, "i(vvtune)": np.full_like(time, 1e-6)}

    period = pulling.CYCLES / F_TANK
    phases = [10.0, 100.0, 190.0, 280.0]
    _, reads = pulling.simulate(StubSession(waves), "pulling_coarse", (13, 16, 0.03), phases, period, F_TANK, "")
    # the tank's own phase at the first edge shifts every read alike
    shifts = pulling.wrap(np.array([phase for phase, _, _ in reads]) - phases)
    assert shifts == pytest.approx([shifts[0]] * 4, abs=0.2)
    assert [frequency for _, frequency, _ in reads] == pytest.approx([F_TANK] * 4, rel=1e-5)
    assert [current for _, _, current in reads] == pytest.approx([1e-6] * 4)
    last = pulling.FIRST_FALL + (pulling.WARMUP + len(phases) * pulling.REPEATS) * period + phases[-1] / 360 / F_TANK
    assert last + pulling.CLOSE <= stops[0] <= last + pulling.CLOSE + 0.1e-9


def test_simulate_reads_each_point_between_its_own_last_two_edges():
    # The tank's phase steps after every edge by an amount set by that edge's sampling phase, and by
    # 0.05 rad more after the first edge of each point, as the first swap at a new phase does. Each
    # read must hold only the steady step of its own point.
    period = pulling.CYCLES / F_TANK
    phases = [150.0, 190.0, 130.0, 170.0]
    steady = {150.0: 0.002, 190.0: -0.003, 130.0: 0.004, 170.0: 0.0}
    asked = [phases[0]] * (1 + pulling.WARMUP) + [phase for phase in phases for _ in range(pulling.REPEATS)]

    def waves(name, circuit, stop, step):
        time = np.arange(0.0, stop, 0.5e-12)
        if name == "pulling_slicer":
            return {"time": time, **slicer_waves(time)}
        falls = [pulling.FIRST_FALL + index * period + phase / 360 / F_TANK for index, phase in enumerate(asked)]
        phase = 2 * np.pi * F_TANK * time
        for index, (fall, point) in enumerate(zip(falls, asked)):
            first = index > 0 and asked[index - 1] != point
            phase = phase + np.where(time > fall + 0.3e-9, steady[point] + (0.05 if first else 0.0), 0.0)
        return {"time": time, "v(ref_clk)": reference_clock(circuit, time), "v(tank_p)": 1.5 + np.sin(phase) / 2,
                "v(tank_n)": 1.5 - np.sin(phase) / 2, "i(vvtune)": np.full_like(time, 1e-6)}

    _, reads = pulling.simulate(StubSession(waves), "pulling_fine0", (13, 16, 0.03), phases, period, F_TANK, "")
    expected = [F_TANK + steady[phase] / (2 * np.pi * period) for phase in phases]
    assert [frequency for _, frequency, _ in reads] == pytest.approx(expected, rel=2e-7)
