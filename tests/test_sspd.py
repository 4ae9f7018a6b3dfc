import numpy as np
import pytest

from bench.measure import MeasureError
from bench.sspd import (EDGE, reference, sine_fit, sine_slope, sine_zero, slope, tank_phase, transconductance,
                        wrap)

F_TANK = 8e9


def tank(phase_at_zero=0.0, sign=1.0):
    """A 0.9 V differential 8 GHz tank whose rising zero crossings sit at phase_at_zero degrees after k / F_TANK."""
    time = np.arange(0, 2e-9, 1e-13)
    difference = sign * 0.9 * np.sin(2 * np.pi * F_TANK * time - np.radians(phase_at_zero))
    return time, difference


# wrap

def test_wrap_folds_into_half_open_range():
    assert np.allclose(wrap([190.0, -190.0, 540.0, -180.0, 0.0]), [-170.0, 170.0, 180.0, 180.0, 0.0])


# tank_phase

def test_tank_phase_known_edges():
    time, difference = tank()
    edges = [1e-9 + 30 / 360 / F_TANK, 1e-9 - 45 / 360 / F_TANK]
    assert np.allclose(tank_phase(time, difference, edges), [30.0, -45.0], atol=0.05)


def test_tank_phase_follows_tank_delay():
    time, difference = tank(phase_at_zero=60.0)
    assert tank_phase(time, difference, [1e-9])[0] == pytest.approx(-60.0, abs=0.05)


def test_tank_phase_swapped_sides_moves_half_a_turn():
    time, difference = tank(sign=-1.0)
    assert abs(tank_phase(time, difference, [1e-9 + 30 / 360 / F_TANK])[0]) == pytest.approx(150.0, abs=0.05)


def test_tank_phase_needs_a_whole_cycle_around_the_edge():
    time, difference = tank()
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [1e-12])
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [time[-1]])


def test_tank_phase_refuses_garbled_input():
    time, difference = tank()
    difference[100] = np.nan
    with pytest.raises(MeasureError):
        tank_phase(time, difference, [1e-9])


# sine fits

PHASES = np.array([-24.0, -8.0, 8.0, 24.0, 100.0])


def test_sine_fit_recovers_terms():
    values = 0.3 * np.sin(np.radians(PHASES)) - 0.1 * np.cos(np.radians(PHASES)) + 0.02
    assert np.allclose(sine_fit(PHASES, values), (0.3, -0.1, 0.02))


def test_sine_zero_rising_and_falling():
    phases = np.arange(0.0, 360.0, 45.0)
    values = 0.3 * np.sin(np.radians(phases - 40.0)) + 0.05
    shift = np.degrees(np.arcsin(0.05 / 0.3))
    assert sine_zero(phases, values, "rise") == pytest.approx(40.0 - shift)
    assert sine_zero(phases, values, "fall") == pytest.approx(float(wrap(220.0 + shift)))
    # a sign error swaps the two crossings, a factor of 2 in amplitude moves them only through the offset
    assert sine_zero(phases, -values, "rise") == pytest.approx(float(wrap(220.0 + shift)))
    assert sine_zero(phases, 2 * values, "rise") == pytest.approx(40.0 - shift)


def test_sine_zero_without_crossing():
    phases = np.arange(0.0, 360.0, 90.0)
    with pytest.raises(MeasureError):
        sine_zero(phases, 0.1 * np.sin(np.radians(phases)) + 0.2)


def test_sine_zero_refuses_garbled_input():
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0], [0.1, 0.2])
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0, 180.0, 270.0], [0.1, np.nan, -0.1, 0.0])
    with pytest.raises(MeasureError):
        sine_zero([10.0, 10.0, 10.0, 10.0], [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        sine_zero([0.0, 90.0, 180.0, 270.0], [0.1, 0.0, -0.1, 0.0], edge="up")


def test_sine_slope_per_radian():
    values = -2.0 * np.sin(np.radians(PHASES))
    assert sine_slope(PHASES, values, 0.0) == pytest.approx(-2.0)
    assert sine_slope(PHASES, values, 90.0) == pytest.approx(0.0, abs=1e-12)
    assert sine_slope(PHASES, values, 180.0) == pytest.approx(2.0)
    assert sine_slope(PHASES, 2 * values, 0.0) == pytest.approx(-4.0)


# slope and Gm

def test_slope_of_a_line():
    assert slope([1.0, 2.0, 4.0], [4.0, 7.0, 13.0]) == pytest.approx(3.0)
    assert slope([4.0, 1.0, 2.0], [13.0, 4.0, 7.0]) == pytest.approx(3.0)


def test_slope_refuses_garbled_input():
    for x, y in (([1.0], [2.0]), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]), ([2.0, 2.0], [1.0, 3.0])):
        with pytest.raises(MeasureError):
            slope(x, y)


def test_transconductance_in_both_orders():
    assert transconductance([0.1, -0.1], [-1.8e-6, 1.8e-6]) == pytest.approx(18e-6)
    assert transconductance([-0.1, 0.1], [1.8e-6, -1.8e-6]) == pytest.approx(18e-6)
    assert transconductance([0.1, -0.12], [-1.7e-6, 2.26e-6]) == pytest.approx(18e-6)
    assert transconductance([-0.12, 0.1], [2.26e-6, -1.7e-6]) == pytest.approx(18e-6)


def test_transconductance_sign_of_a_wrong_polarity():
    assert transconductance([0.1, -0.1], [1.8e-6, -1.8e-6]) == pytest.approx(-18e-6)


def test_transconductance_refuses_garbled_input():
    for held, current in (([0.1, 0.05], [-1e-6, 1e-6]), ([0.1], [1e-6]), ([0.1, -0.1, 0.2], [1e-6, 1e-6, 1e-6]),
                          ([0.1, -0.1], [np.nan, 1e-6]), ([0.0, -0.1], [0.0, 1e-6])):
        with pytest.raises(MeasureError):
            transconductance(held, current)


# clock skew and the common-mode ratio

def clocks(skew_fall, skew_rise):
    """track falls at 2 and 6 ns and rises at 4 ns; track_b rises skew_fall after each fall and falls skew_rise after the rise."""
    time = np.arange(0.0, 8e-9, 0.1e-12)

    def square(falls, rises, start):
        level = np.full_like(time, start)
        for edge in sorted([(t, 0.0) for t in falls] + [(t, 1.2) for t in rises]):
            level = np.where(time >= edge[0], edge[1], level)
        return level

    track = square([2e-9, 6e-9], [4e-9], 1.2)
    track_b = square([4e-9 + skew_rise], [2e-9 + skew_fall, 6e-9 + skew_fall], 0.0)
    return time, track, track_b


def test_clock_skew_takes_the_larger_edge_gap():
    time, track, track_b = clocks(4e-12, -2e-12)
    assert sspd.clock_skew(time, track, track_b, 0.6) == pytest.approx(4e-12, abs=0.3e-12)
    time, track, track_b = clocks(1e-12, -6e-12)
    assert sspd.clock_skew(time, track, track_b, 0.6) == pytest.approx(6e-12, abs=0.3e-12)


def test_clock_skew_needs_both_clocks():
    time, track, _ = clocks(0.0, 0.0)
    with pytest.raises(MeasureError):
        sspd.clock_skew(time, track, np.zeros_like(time), 0.6)


def test_gain_ratio_known_answer():
    # 4 uS of common mode against 20 uS differential, each read over +-20 mV
    assert sspd.gain_ratio((0.08e-6, -0.08e-6), (0.4e-6, -0.4e-6), 0.02) == pytest.approx(0.2)
    # swapping the two tests reads 5, which fails the row
    assert sspd.gain_ratio((0.4e-6, -0.4e-6), (0.08e-6, -0.08e-6), 0.02) == pytest.approx(5.0)


def test_gain_ratio_refuses_garbled_input():
    with pytest.raises(MeasureError):
        sspd.gain_ratio((0.1e-6, np.nan), (0.4e-6, -0.4e-6), 0.02)
    with pytest.raises(MeasureError):
        sspd.gain_ratio((0.1e-6,), (0.4e-6, -0.4e-6), 0.02)
    with pytest.raises(MeasureError):
        sspd.gain_ratio((0.1e-6, 0.0), (0.4e-6, 0.4e-6), 0.02)


def test_gate_circuit_forces_both_gates_in_the_hold_phase():
    text = sspd.gate_circuit(StubSession(None), 0.3, 0.04)
    assert "vgate_p xdut.gate_p 0 0.32\n" in text and "vgate_n xdut.gate_n 0 0.28\n" in text
    assert "vref ref_source 0 0\n" in text and "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi" in text


# tracking gains

def test_phasor_known_answer():
    time = np.arange(0, 2e-9, 2.5e-12)
    values = 0.3 * np.cos(2 * np.pi * F_TANK * time - np.radians(40.0)) + 0.5
    found = sspd.phasor(time, values, 0.5e-9, 1.5e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-6)
    assert np.degrees(np.angle(found)) == pytest.approx(-40.0, abs=1e-4)


def test_phasor_refuses_garbled_input():
    time = np.arange(0, 2e-9, 2.5e-12)
    values = np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(MeasureError):
        sspd.phasor(time, np.where(time > 1e-9, np.nan, values), 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        sspd.phasor(time[::20], values[::20], 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        sspd.phasor(time, values[:-1], 0.5e-9, 1.5e-9)


def stage_differences(gains, lags, time):
    """Differences of the tank and of each stage, each the one before scaled by its gain and delayed by its lag."""
    angle = 2 * np.pi * F_TANK * time
    differences = {"tank": 0.9 * np.sin(angle)}
    amplitude, delay = 0.9, 0.0
    for (_, prefix), gain, lag in zip(sspd.STAGES, gains, lags):
        amplitude *= gain
        delay += np.radians(lag)
        differences[prefix] = amplitude * np.sin(angle - delay)
    return differences


def test_tracking_gains_known_answer():
    time = np.arange(0, 7e-9, 2.5e-12)
    differences = stage_differences((0.41, 0.8, 0.93), (1.0, 15.0, 20.0), time)
    # the hold after the edges does not reach the fit before them
    differences["gate"] = np.where((time > 2.05e-9) & (time < 4e-9), 0.1, differences["gate"])
    gains = sspd.tracking_gains(time, differences, [2e-9, 6e-9])
    assert list(gains) == ["attenuator", "follower", "sampler"]
    assert [gains[name] for name in gains] == pytest.approx([0.41, 0.8, 0.93], rel=1e-6)


def test_tracking_gains_refuse_a_dead_stage_and_too_few_edges():
    time = np.arange(0, 7e-9, 2.5e-12)
    differences = stage_differences((0.41, 0.8, 0.93), (1.0, 15.0, 20.0), time)
    with pytest.raises(MeasureError):
        sspd.tracking_gains(time, differences, [6e-9])
    differences["fol"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        sspd.tracking_gains(time, differences, [2e-9, 6e-9])


# reference

def test_reference_edges():
    text = reference([2e-9, 6.01e-9], 1.2, 4e-9)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert levels[0] == 1.2 and np.all(np.diff(times) > 0)
    falls = times[1:][(levels[:-1] == 1.2) & (levels[1:] == 0.0)]
    rises = times[1:][(levels[:-1] == 0.0) & (levels[1:] == 1.2)]
    assert np.allclose(falls - EDGE / 2, [2e-9, 6.01e-9])
    assert np.allclose(rises - EDGE / 2, [4e-9, 8.01e-9])
    assert "rref ref_source ref_clk 100" in text


# detector and compliance

from bench import sspd  # noqa: E402
from bench.sim import SimulationError  # noqa: E402
from tests.stub import StubSession, fake_ngspice, pwl, value  # noqa: E402

GM = 18e-6
D = 0.48
HELD = 0.35


def points(lock, gm=GM, duty=D, held=HELD, offsets=(-24.0, -8.0, 8.0, 24.0)):
    """Fine points of an ideal detector: held voltage rising through zero at lock, static = -Gm held."""
    phase = lock + np.array(offsets)
    held_values = held * np.sin(np.radians(phase - lock))
    static = -gm * held_values
    return phase, duty * static, static, held_values


def test_detector_known_answer():
    result = sspd.detector(*points(-150.0))
    assert result["kpd"] == pytest.approx(D * GM * HELD, rel=1e-6)
    assert result["offset"] == pytest.approx(-150.0, abs=1e-6)
    assert result["gm"] == pytest.approx(GM, rel=1e-6)
    assert result["d_ratio"] == pytest.approx(D, rel=1e-6)


def test_detector_offset_stays_in_the_lagging_turn():
    assert sspd.detector(*points(170.0))["offset"] == pytest.approx(-190.0, abs=1e-6)
    assert sspd.detector(*points(-5.0))["offset"] == pytest.approx(-5.0, abs=1e-6)


def test_detector_of_the_wrong_polarity_fails():
    phase, mean, static, held = points(-150.0)
    with pytest.raises(MeasureError):
        sspd.detector(phase, -mean, -static, held)


def test_detector_lock_point_beyond_the_points_fails():
    phase, mean, static, _ = points(-150.0, offsets=(20.0, 28.0, 36.0, 44.0))
    held = np.array([-0.1, -0.05, 0.05, 0.1])
    with pytest.raises(MeasureError, match="outside the points"):
        sspd.detector(phase, mean, static, held)
    near, mean, static, _ = points(-150.0, offsets=(4.0, 12.0, 20.0, 28.0))
    assert sspd.detector(near, mean, static, held)["offset"] == pytest.approx(-150.0, abs=1e-6)


def test_d_ratio_is_mean_over_static_in_either_point_order():
    # swapped arguments would give 1 / D, and a charge fixed per period must not count as window
    phase, mean, static, held = points(-150.0, duty=0.47)
    mean = mean + 0.2e-6
    forward = sspd.detector(phase, mean, static, held)
    backward = sspd.detector(phase[::-1], mean[::-1], static[::-1], held[::-1])
    assert forward["d_ratio"] == pytest.approx(0.47, rel=1e-6)
    assert backward["d_ratio"] == pytest.approx(0.47, rel=1e-6)


def test_compliance_ratios_and_shift():
    low, middle, high = (sspd.detector(*points(lock, gm=gm)) for lock, gm in
                         ((-158.0, 0.95 * GM), (-150.0, GM), (-143.0, 1.08 * GM)))
    figures = sspd.compliance(low, middle, high)
    assert figures["kpd_ratio_low"] == pytest.approx(0.95, rel=1e-6)
    assert figures["kpd_ratio_high"] == pytest.approx(1.08, rel=1e-6)
    assert figures["lock_shift_deg"] == pytest.approx(8.0, abs=1e-6)


def test_compliance_shift_across_the_turn():
    low, middle, high = (sspd.detector(*points(lock)) for lock in (-355.0, -3.0, -8.0))
    assert sspd.compliance(low, middle, high)["lock_shift_deg"] == pytest.approx(8.0, abs=1e-6)


def test_detector_swing_is_the_held_slope():
    result = sspd.detector(*points(-150.0, held=0.3))
    assert result["swing"] == pytest.approx(0.3, rel=1e-6)
    phase, mean, static, held = points(-150.0, held=0.3)
    assert sspd.detector(phase, mean, static, 2 * held)["swing"] == pytest.approx(0.6, rel=1e-6)


def test_compliance_refuses_a_wrong_sign():
    good = sspd.detector(*points(-150.0))
    bad = dict(good, kpd=-good["kpd"])
    with pytest.raises(MeasureError):
        sspd.compliance(bad, good, good)


# run() on synthetic waves

TRUE_LOCK = -140.0      # tank phase at the falling ref_clk edge where the mean current is zero
WINDOW_START = 0.05e-9
SKEW = 3e-12
COMMON_GM = 4e-6
POWER_12, POWER_15 = 240e-6, 1.2e-3
ATTENUATION, FOLLOWER = 0.41, 0.8


def detector_waves(gm_at, lock_at, memory=0.0):
    """Waves of an ideal detector: held voltage set at each fall, current -Gm held for D T after it.

    With memory, each period's current carries that share of the held voltage before it.
    """
    def waves(name, circuit, stop, step):
        times, levels = pwl(circuit, "vref")
        vtune = value(circuit, r"^vvtune vtune 0 (\S+)")
        time = np.arange(0.0, stop + step / 2, step)
        ref = np.interp(time, times, levels)
        falls = [(times[i] + times[i + 1]) / 2 for i in range(len(times) - 1) if levels[i] > levels[i + 1]]
        period = sspd.COARSE_PERIOD if "coarse" in name else sspd.T_REF
        difference = 0.9 * np.sin(2 * np.pi * sspd.F_TANK * time)
        gate = np.zeros_like(time)
        current = np.zeros_like(time)
        previous = 0.0
        for fall in falls:
            phase = 360.0 * sspd.F_TANK * fall
            held = HELD * np.sin(np.radians(phase - lock_at(vtune)))
            after = time >= fall + WINDOW_START
            gate[after] = held
            inside = after & (time < fall + WINDOW_START + D * period)
            current[after] = 0.0
            current[inside] = -gm_at(vtune) * ((1 - memory) * held + memory * previous)
            previous = held
        track = np.where(ref > 0.6, 1.2, 0.0)
        track_b = np.interp(time - SKEW, time, 1.2 - track)
        return {"time": time, "v(ref_clk)": ref, "v(tank_p)": 1.5 + difference / 2, "v(tank_n)": 1.5 - difference / 2,
                "i(vvtune)": current, "i(vvdd12_sspd)": np.full_like(time, -POWER_12 / 1.2),
                "i(vvdd15_sspd)": np.full_like(time, -POWER_15 / 1.5),
                "v(xdut.gate_p)": 0.4 + gate / 2, "v(xdut.gate_n)": 0.4 - gate / 2,
                "v(xdut.track)": track, "v(xdut.track_b)": track_b,
                "v(xdut.att_p)": 1.2 + ATTENUATION * difference / 2, "v(xdut.att_n)": 1.2 - ATTENUATION * difference / 2,
                "v(xdut.fol_p)": 0.4 + ATTENUATION * FOLLOWER * difference / 2,
                "v(xdut.fol_n)": 0.4 - ATTENUATION * FOLLOWER * difference / 2}
    return waves


class DetectorSession(StubSession):
    """The stub with operating points of a Gm whose output is -GM vd - COMMON_GM (cm - 0.4)."""

    def op(self, name, circuit, save):
        self.names.append(name)
        high = value(circuit, r"^vgate_p xdut.gate_p 0 (\S+)")
        low = value(circuit, r"^vgate_n xdut.gate_n 0 (\S+)")
        return {"i(vvtune)": -GM * (high - low) - COMMON_GM * ((high + low) / 2 - 0.4)}


def test_run_on_a_known_detector(capsys):
    session = DetectorSession(detector_waves(lambda vtune: GM * (1 + 0.2 * (vtune - 0.6)),
                                             lambda vtune: TRUE_LOCK + 20.0 * (vtune - 0.6)))
    figures = sspd.run(session)
    assert figures["kpd_ua_per_rad"] == pytest.approx(D * GM * HELD * 1e6, rel=0.02)
    assert figures["offset_deg"] == pytest.approx(TRUE_LOCK, abs=1.0)
    assert figures["gm_us"] == pytest.approx(GM * 1e6, rel=0.02)
    assert figures["d_ratio"] == pytest.approx(D, rel=0.01)
    assert figures["swing_v_per_rad"] == pytest.approx(HELD, rel=0.02)
    assert figures["power_uw"] == pytest.approx((POWER_12 + POWER_15) * 1e6, rel=1e-3)
    assert figures["kpd_ratio_low"] == pytest.approx(0.94, rel=0.01)
    assert figures["kpd_ratio_high"] == pytest.approx(1.06, rel=0.01)
    assert figures["lock_shift_deg"] == pytest.approx(6.0, abs=0.5)
    assert figures["first_period_share"] == pytest.approx(1.0, abs=0.01)
    assert figures["cm_gain_ratio"] == pytest.approx(COMMON_GM / GM, rel=1e-6)
    assert figures["clock_skew_ps"] == pytest.approx(SKEW * 1e12, abs=0.2)
    assert sorted(name for name in session.names if "fine" in name) == ["sspd_fine_300mv", "sspd_fine_600mv",
                                                                        "sspd_fine_900mv"]
    assert "detector_step" in session.names
    assert "sspd at 0.6 V: tracking gains at 8 GHz, attenuator 0.410, follower 0.800, sampler" in capsys.readouterr().err


def test_run_reads_the_memory_of_a_detector():
    # 0.3 of each period's current belongs to the sample before, so the first period passes 0.7 of a step
    session = DetectorSession(detector_waves(lambda vtune: GM, lambda vtune: TRUE_LOCK, memory=0.3))
    figures = sspd.run(session)
    assert figures["first_period_share"] == pytest.approx(0.7, abs=0.02)


def test_run_of_a_reversed_detector_reads_negative():
    session = DetectorSession(detector_waves(lambda vtune: -GM, lambda vtune: TRUE_LOCK))
    with pytest.raises(MeasureError):
        sspd.run(session)


# ngspice failure guards

@pytest.mark.parametrize("mode", ["error", "truncated", "missing"])
def test_run_fails_on_a_broken_simulation(tmp_path, monkeypatch, mode):
    from bench.sim import Session
    environ = fake_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(SimulationError):
        sspd.run(Session(environ))


def test_next_centre_of_a_straight_line_and_its_limits():
    phase = np.array([100.0, 116.0, 132.0, 148.0])
    mean = -0.05e-6 * (phase - 160.0)
    assert sspd.next_centre(phase, mean) == pytest.approx(160.0)
    assert sspd.next_centre(phase, -0.05e-6 * (phase - 400.0)) == pytest.approx(124.0 + sspd.MAX_RECENTRE)
    with pytest.raises(MeasureError):
        sspd.next_centre(phase, -mean)


def test_run_moves_the_points_onto_a_far_lock_point():
    session = DetectorSession(detector_waves(lambda vtune: GM, lambda vtune: TRUE_LOCK + 100.0 * (vtune - 0.6)))
    figures = sspd.run(session)
    assert figures["lock_shift_deg"] == pytest.approx(30.0, abs=1.0)
    assert "sspd_fine_900mv_1" in session.names


def test_compliance_without_a_lock_point_at_an_end_fails_its_rows():
    middle = sspd.detector(*points(-150.0))
    figures = sspd.compliance(middle, middle, None)
    assert figures["kpd_ratio_low"] == pytest.approx(1.0)
    assert figures["kpd_ratio_high"] == 0.0
    assert figures["lock_shift_deg"] == 180.0
    with pytest.raises(MeasureError):
        sspd.compliance(middle, None, middle)


def test_run_with_no_lock_point_at_the_top_of_the_window():
    # a current offset that grows with vtune until the mean never crosses zero at 0.9 V
    def waves(name, circuit, stop, step):
        vectors = detector_waves(lambda vtune: GM, lambda vtune: TRUE_LOCK)(name, circuit, stop, step)
        if "vvtune vtune 0 0.9" in circuit:
            vectors["i(vvtune)"] = vectors["i(vvtune)"] - 20e-6
        return vectors
    figures = sspd.run(DetectorSession(waves))
    assert figures["kpd_ratio_high"] == 0.0 and figures["lock_shift_deg"] == 180.0
    assert figures["d_ratio"] == pytest.approx(D, rel=0.01)
