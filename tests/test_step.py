from dataclasses import replace

import numpy as np
import pytest

from bench import blocks, oscillator, step
from bench.sim import SimulationError
from model import loop as model_loop
from model.parameters import GmCurve, Parameters

LOCK = 175.0
EDGES = 0.95e-9 + 4e-9 * np.arange(32)


def settling(count=32, size=10.0):
    """A 10 degree step that rings down, in degrees from the lock point."""
    index = np.arange(count)
    return size * np.exp(-index / 6) * np.cos(index / 4)


# the comparison

def test_identical_traces_agree():
    trace = settling()
    assert step.mismatch_pct(trace, trace) == 0.0


def test_a_two_degree_shift_is_a_fifth_of_the_step():
    trace = settling()
    assert step.mismatch_pct(trace, trace + 2.0) == pytest.approx(20.0)
    assert step.mismatch_pct(trace + 2.0, trace) == pytest.approx(20.0)


def test_the_largest_difference_counts_not_the_last():
    trace = settling()
    model = trace.copy()
    model[3] += 1.5
    model[-1] -= 0.5
    assert step.mismatch_pct(trace, model) == pytest.approx(15.0)


def test_a_model_of_the_opposite_sign_misses():
    trace = settling()
    assert step.mismatch_pct(trace, -trace) == pytest.approx(200.0)


def test_a_model_in_radians_misses():
    trace = settling()
    assert step.mismatch_pct(trace, np.radians(trace)) > 90.0


def test_the_difference_is_wrapped_across_180_degrees():
    transistors = step.lock.wrap(LOCK + settling())
    model = step.lock.wrap(LOCK + settling() + 1.0)
    assert np.any(np.abs(np.diff(transistors)) > 180)
    assert step.mismatch_pct(transistors, model) == pytest.approx(10.0)


def test_traces_of_different_length_or_garbled_are_refused():
    with pytest.raises(ValueError):
        step.mismatch_pct(settling(32), settling(31))
    with pytest.raises(ValueError):
        step.mismatch_pct(np.append(settling(31), np.nan), settling(32))


# the comparison on stubbed block measurements

HELD = tuple(np.linspace(-0.35, 0.35, 9))
CURVE = (HELD, tuple(-18e-6 * np.asarray(HELD)))
DETECTOR = {"lock_phase": 185.0, "amplitude": 0.34, "kpd": 3.0e-6, "d_ratio": 0.44, "curve": CURVE,
            "edge_offset": 4.0, "window_start": 0.36e-9}
# the step about the lock point reads A and Gm above the whole turn's 0.34 V/rad and 18 uS
STEP = {"d_ratio": 0.49, "shares": np.array([1.0078125, 1.0, 1.0, 1.0, 1.0]), "amplitude": 0.37, "gm": 21e-6,
        "kpd": 0.37 * 21e-6 * 0.49}
LOCK_VTUNE = 0.6708

# the same detector read with two periods a phase, after its first step showed memory
HELD_CURVE = (HELD, tuple(-15e-6 * np.asarray(HELD)))
HELD_DETECTOR = {"lock_phase": 191.0, "amplitude": 0.30, "kpd": 2.6e-6, "d_ratio": 0.43, "curve": HELD_CURVE,
                 "edge_offset": 3.0, "window_start": 0.41e-9}
HELD_STEP = {"d_ratio": 0.46, "shares": np.array([0.8, 0.97, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0]), "amplitude": 0.32,
             "gm": 16e-6, "kpd": 0.32 * 16e-6 * 0.46}
MEMORY = np.array([0.5, 0.98, 1.0, 1.0, 1.0])


def scaled_curve(curve, gm):
    held, current = curve
    return GmCurve(held, tuple(np.asarray(current) * gm / GmCurve(*curve).transconductance()))


def same_curve(curve, other):
    return curve.held == other.held and np.allclose(curve.current, other.current, rtol=1e-12, atol=0)


def same(params, other):
    """Equal parameters, with the Gm curves' currents equal to rounding."""
    return same_curve(params.gm_curve, other.gm_curve) and replace(params, gm_curve=other.gm_curve) == other


def expected(kvco=205e6):
    return Parameters(kvco=kvco, amplitude=0.37, gm_curve=scaled_curve(CURVE, 21e-6), d_ratio=0.49, r=9e3, c1=16e-12,
                      c2=0.84e-12,
                      pump_up=80e-6, pump_down=83e-6, dz_narrow_lead=4e-9, dz_narrow_lag=4e-9, dz_wide_lead=4e-9,
                      dz_wide_lag=4e-9, vtune_lock=LOCK_VTUNE, response=(1.0078125, -0.0078125, 0.0), window_start=0.36e-9)


class StubSession:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = 20.0

    def cpu_minutes(self):
        self.cpu += 1.25
        return self.cpu


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    seen = {"folder": tmp_path, "detector": [], "step": [], "shares": STEP["shares"]}

    def local_gain(session, band, tail, vtune, start, guess="", sampling=False):
        seen["gain"] = (band, tail, vtune, start, guess, sampling)
        return (205e6, 0.91) if sampling else (188e6, 0.93)

    def detector(session, swing, vtune, points=blocks.DETECTOR_PHASES, repeats=blocks.REPEATS, name="detector"):
        seen["detector"].append((name, swing, vtune, points, repeats))
        return HELD_DETECTOR if repeats > 1 else DETECTOR

    def detector_step(session, swing, vtune, lock_phase, periods=8, settle=0, name="detector_step"):
        seen["step"].append((name, swing, vtune, lock_phase, periods, settle))
        return HELD_STEP if name == "detector_step_held" else dict(STEP, shares=seen["shares"])

    monkeypatch.setattr(oscillator, "nodeset", lambda session, band, tail, name: f"* nodeset {band} {tail}\n")
    monkeypatch.setattr(blocks, "local_gain", local_gain)
    monkeypatch.setattr(blocks, "detector", detector)
    monkeypatch.setattr(blocks, "detector_step", detector_step)
    monkeypatch.setattr(blocks, "pump", lambda session, vtune: (80e-6, 83e-6))
    monkeypatch.setattr(blocks, "loop_filter", lambda session, vtune: (9e3, 16e-12, 0.84e-12))
    return seen


def transistor_leg(params, start, count=32):
    """Tank phases at the edges, as the loop bench measures them, from the model itself."""
    return step.lock.wrap(model_loop.simulate(params, start, count) + LOCK)


def compare(stubbed, phases, start_c1, vtune=LOCK_VTUNE, points=(0.0, 45.0, 90.0), settled=LOCK_VTUNE):
    params, detector_lock = step.block_parameters(StubSession(stubbed["folder"]), 12, 18, vtune, points)
    return step.agreement(StubSession(stubbed["folder"]), params, detector_lock, LOCK, EDGES, phases, 0.6718, start_c1,
                          settled)


def test_block_parameters_at_the_loop_codes_and_vtune(stubbed):
    params, detector_lock = step.block_parameters(StubSession(stubbed["folder"]), 12, 18, LOCK_VTUNE, (0.0, 45.0))
    # Kvco and the swing with the sspd sampling
    kick = oscillator.kick(oscillator.SWING_TARGET, 8e9)
    assert stubbed["gain"] == (12, 18, LOCK_VTUNE, kick, "* nodeset 12 18\n", True)
    # one period a phase, and the step centred on the measured lock point with the model bench's periods
    assert stubbed["detector"] == [("detector", 0.91, LOCK_VTUNE, (0.0, 45.0), 1)]
    assert stubbed["step"] == [("detector_step", 0.91, LOCK_VTUNE, 181.0, 5, 2)]
    # the step's A, Gm and D, not the whole turn's, reach the model, with the turn's curve scaled to the step's Gm
    assert same(params, expected()) and detector_lock == 185.0
    assert params.kpd == pytest.approx(STEP["kpd"], rel=1e-9)
    assert params.gm_curve.zero() == pytest.approx(GmCurve(*CURVE).zero(), abs=1e-12)


def test_block_parameters_pass_the_callers_guess_and_kick(stubbed):
    step.block_parameters(StubSession(stubbed["folder"]), 12, 18, LOCK_VTUNE, (0.0, 45.0), ".nodeset v(a)=1\n", 0.02)
    assert stubbed["gain"] == (12, 18, LOCK_VTUNE, 0.02, ".nodeset v(a)=1\n", True)


def test_a_detector_with_memory_is_read_again_with_two_periods_a_phase(stubbed):
    stubbed["shares"] = MEMORY
    params, detector_lock = step.block_parameters(StubSession(stubbed["folder"]), 12, 18, LOCK_VTUNE, (0.0, 45.0))
    assert stubbed["detector"] == [("detector", 0.91, LOCK_VTUNE, (0.0, 45.0), 1),
                                   ("detector_held", 0.91, LOCK_VTUNE, (0.0, 45.0), 2)]
    # the second step is centred on the held run's lock point, less its own edge offset
    assert stubbed["step"] == [("detector_step", 0.91, LOCK_VTUNE, 181.0, 5, 2),
                               ("detector_step_held", 0.91, LOCK_VTUNE, 188.0, 8, 2)]

    # every detector figure of the model then comes from the held runs
    assert detector_lock == 191.0
    assert params.d_ratio == 0.46 and params.amplitude == 0.32 and params.window_start == 0.41e-9
    assert same_curve(params.gm_curve, scaled_curve(HELD_CURVE, 16e-6))
    assert params.response == pytest.approx((0.8, 0.17, 0.04, -0.01, 0.0, 0.0), abs=1e-12)
    assert params.kpd == pytest.approx(HELD_STEP["kpd"], rel=1e-9)


@pytest.mark.parametrize("first, again", [(1.009, False), (0.991, False), (1.011, True), (0.989, True)])
def test_the_memory_check_reads_either_side_of_a_full_share(stubbed, first, again):
    stubbed["shares"] = np.array([first, 1.0, 1.0, 1.0, 1.0])
    params, detector_lock = step.block_parameters(StubSession(stubbed["folder"]), 12, 18, LOCK_VTUNE, (0.0, 45.0))
    assert len(stubbed["detector"]) == len(stubbed["step"]) == (2 if again else 1)
    assert detector_lock == (191.0 if again else 185.0)
    assert params.d_ratio == (0.46 if again else 0.49)


def test_memory_in_a_later_period_counts_as_in_the_first(stubbed):
    stubbed["shares"] = np.array([1.0, 1.0, 0.985, 1.0, 1.0])
    params, _ = step.block_parameters(StubSession(stubbed["folder"]), 12, 18, LOCK_VTUNE, (0.0, 45.0))
    assert [call[0] for call in stubbed["step"]] == ["detector_step", "detector_step_held"]
    assert params.d_ratio == 0.46


def test_agreement_with_a_stub_session(stubbed):
    start = model_loop.Start(9.0, 0.6718, 0.6777)
    phases = transistor_leg(expected(), start)
    figures = compare(stubbed, phases, 0.6777)
    assert figures["step_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_model_start_deg"] == pytest.approx(9.0, abs=1e-9)
    assert figures["step_model_final_deg"] == pytest.approx(figures["step_final_deg"], abs=1e-6)
    assert figures["step_detector_lock_deg"] == pytest.approx(10.0)
    assert figures["step_kvco_mhz_per_v"] == pytest.approx(205.0)
    assert figures["gain_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["step_start_frequency_mhz"] == pytest.approx(205.0 * (0.6718 - LOCK_VTUNE), rel=1e-9)

    rows = (stubbed["folder"] / "step_trace.csv").read_text().splitlines()
    assert rows[0] == "time_ns,phase_deg,model_phase_deg"
    assert len(rows) == 33
    time, transistors, model = (float(value) for value in rows[1].split(","))
    assert time == pytest.approx(0.95) and transistors == pytest.approx(LOCK + 9.0 - 360.0, abs=1e-3)
    assert model == pytest.approx(transistors, abs=1e-3)


def test_a_shifted_leg_reads_a_fifth_of_the_step(stubbed):
    start = model_loop.Start(9.0, 0.6718, 0.6777)
    phases = transistor_leg(expected(), start)
    phases[5:] += 2.0
    figures = compare(stubbed, phases, 0.6777)
    assert figures["step_mismatch_pct"] == pytest.approx(20.0, abs=1e-6)


def test_the_model_oscillator_is_referenced_at_the_settled_vtune(stubbed):
    # a leg that started 7 mV off C1's lock voltage drifts; the model must drift the same way
    start = model_loop.Start(9.0, 0.6718, 0.6848)
    phases = transistor_leg(expected(), start)
    figures = compare(stubbed, phases, 0.6848)
    assert figures["step_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)

    # the settling periods' vtune sets the model's frequency, not the vtune of the block runs
    moved = compare(stubbed, phases, 0.6848, vtune=LOCK_VTUNE - 5e-3)
    assert moved["step_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)
    off = compare(stubbed, phases, 0.6848, settled=LOCK_VTUNE - 5e-3)
    assert off["step_mismatch_pct"] > 20.0


# loop gain fitted to the transistors' trajectory

@pytest.mark.parametrize("gain", [0.5, 0.8, 1.0, 1.25, 2.0])
def test_the_fitted_gain_is_the_trajectorys_own(gain):
    start = model_loop.Start(10.0, 0.6712, 0.6705)
    trajectory = model_loop.simulate(expected().scaled(gm=gain), start, 40)
    assert step.fitted_gain(expected(), start, trajectory) == pytest.approx(gain, rel=2e-3)


def test_the_gain_fit_reads_the_gain_in_the_stubbed_comparison(stubbed):
    start = model_loop.Start(10.0, 0.6718, 0.6777)
    phases = step.lock.wrap(model_loop.simulate(expected().scaled(gm=1.5), start, 32) + LOCK)
    figures = compare(stubbed, phases, 0.6777)
    assert figures["gain_ratio"] == pytest.approx(1.5, rel=2e-3)
    assert figures["step_mismatch_pct"] > 5.0


def test_a_trajectory_of_the_wrong_sign_fits_no_gain():
    start = model_loop.Start(10.0, 0.6712, 0.6712)
    trajectory = model_loop.simulate(expected(), start, 40)
    gain = step.fitted_gain(expected(), start, -trajectory)
    assert not 0.5 < gain < 2.0


def test_the_gain_fit_refuses_garbled_phases():
    start = model_loop.Start(10.0, 0.6712, 0.6712)
    trajectory = model_loop.simulate(expected(), start, 40)
    with pytest.raises(ValueError):
        step.fitted_gain(expected(), start, np.append(trajectory[:-1], np.nan))
    with pytest.raises(ValueError):
        step.fitted_gain(expected(), start, trajectory[:2])


def test_a_failed_block_measurement_stops_the_comparison(stubbed, monkeypatch):
    def broken(session, vtune):
        raise SimulationError("loop_filter_ac: ngspice exit 0: error on line 3")

    monkeypatch.setattr(blocks, "loop_filter", broken)
    phases = transistor_leg(expected(), model_loop.Start(9.0, 0.6718, 0.6777))
    with pytest.raises(SimulationError):
        compare(stubbed, phases, 0.6777)


# the tuning deck's local gain at the restart vtune

def test_local_gain_from_two_points(monkeypatch):
    seen = {}

    def simulate(session, name, points, settle, window, guess=""):
        seen["points"] = points
        return [(7.9949e9, 0.90), (8.0051e9, 0.92)]

    monkeypatch.setattr(oscillator, "simulate", simulate)
    kvco, swing = blocks.local_gain(None, 12, 18, 0.67, 0.005)
    assert kvco == pytest.approx(204e6) and swing == pytest.approx(0.91)
    assert [point[2] for point in seen["points"]] == pytest.approx([0.645, 0.695])


def test_local_gain_refuses_a_falling_slope(monkeypatch):
    monkeypatch.setattr(oscillator, "simulate", lambda *args, **kwargs: [(8.01e9, 0.9), (8.0e9, 0.9)])
    with pytest.raises(step.blocks.MeasureError):
        blocks.local_gain(None, 12, 18, 0.67, 0.005)
