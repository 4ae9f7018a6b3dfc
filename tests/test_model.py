import control
import numpy as np
import pytest
from scipy import signal

from model import detector, filter as loop_filter, handover, loop, spread
from model.parameters import GmCurve, ParameterError, Parameters

HELD = np.linspace(-0.5, 0.5, 41)


def linear_curve(gm=18e-6, limit=0.25):
    return GmCurve(tuple(HELD), tuple(-gm * np.clip(HELD, -limit, limit)))


def plan(**changes):
    values = dict(kvco=190e6, amplitude=0.35, gm_curve=linear_curve(), d_ratio=0.48, r=9e3, c1=16e-12, c2=0.8e-12,
                  pump_up=80e-6, pump_down=80e-6, dz_narrow_lead=170e-12, dz_narrow_lag=160e-12,
                  dz_wide_lead=500e-12, dz_wide_lag=490e-12,
                  spread={"amplitude": (0.97, 1.03), "gm": (0.98, 1.02), "d_ratio": (0.97, 1.03), "kvco": (0.92, 1.10)})
    values.update(changes)
    return Parameters(**values)


def type_two_answer(params, delay=None):
    """Unity-gain frequency and margin of K (1 + s/wz) / (s^2 (1 + s/wp)) e^(-s delay), worked out apart from the model."""
    delay = params.period / 2 if delay is None else delay
    gain = params.kpd * 2 * np.pi * params.kvco / (params.c1 + params.c2)
    zero = 1 / (params.r * params.c1)
    pole = 1 / (params.r * params.c1 * params.c2 / (params.c1 + params.c2))
    # |G| = 1 as a cubic in x = w^2: x^3 / wp^2 + x^2 - K^2 x / wz^2 - K^2 = 0
    roots = np.roots([1 / pole ** 2, 1.0, -gain ** 2 / zero ** 2, -gain ** 2])
    omega = np.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0))
    margin = np.degrees(np.arctan(omega / zero) - np.arctan(omega / pole) - omega * delay)
    return omega / (2 * np.pi), margin


# parameters

def test_kpd_is_the_product_of_its_factors():
    assert plan().kpd == pytest.approx(0.35 * 18e-6 * 0.48, rel=1e-9)


def test_gm_curve_zero_and_slope():
    curve = GmCurve(tuple(HELD), tuple(-20e-6 * (HELD - 0.05)))
    assert curve.zero() == pytest.approx(0.05, abs=1e-9)
    assert curve.transconductance() == pytest.approx(20e-6, rel=1e-6)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-15)
    assert curve(0.1) == pytest.approx(-2e-6, rel=1e-6)


def test_gm_curve_saturates_as_measured():
    curve = linear_curve(limit=0.1)
    assert curve(0.3) == pytest.approx(-1.8e-6, rel=1e-6)
    assert curve(-0.3) == pytest.approx(1.8e-6, rel=1e-6)


def test_gm_curve_refuses_garbled_points():
    with pytest.raises(ParameterError):
        GmCurve((0.0, 0.1), (1e-6, -1e-6))
    with pytest.raises(ParameterError):
        GmCurve((0.0, 0.2, 0.1), (1e-6, 0.0, -1e-6))
    with pytest.raises(ParameterError):
        GmCurve((-0.1, 0.0, 0.1), (1e-6, np.nan, -1e-6))
    with pytest.raises(ParameterError):
        GmCurve((-0.1, 0.0, 0.1), (-1e-6, 0.0, 1e-6))


def test_parameters_refuse_missing_values():
    with pytest.raises(ParameterError):
        plan(kvco=float("nan"))
    with pytest.raises(ParameterError):
        plan(c1=0.0)
    with pytest.raises(ParameterError):
        plan(d_ratio=1.2)


# linear loop

def test_plan_loop_in_z():
    # the sampled loop with the window from the edge gives 2 deg more than a half-period delay
    params = plan()
    assert loop.unity_gain_frequency(params) == pytest.approx(4.937e6, rel=0.002)
    assert loop.phase_margin(params) == pytest.approx(63.65, abs=0.05)
    assert loop.phase_margin(params) > type_two_answer(params)[1] + 1.5


@pytest.mark.parametrize("changes", [{}, {"kvco": 25e6}, {"r": 20e3}, {"amplitude": 0.2}, {"window_start": 0.3e-9}])
def test_memoryless_loop_at_low_bandwidth_is_the_continuous_one(changes):
    # Filter capacitors 50 times larger and a tenth of the gain put the unity gain near 200 kHz,
    # where sampling adds only the delay to the window's centre.
    params = plan(**{"c1": 800e-12, "c2": 40e-12, "kvco": 19e6, **changes})
    delay = params.window_start + params.d_ratio * params.period / 2
    frequency, margin = type_two_answer(params, delay)
    assert frequency < 0.5e6
    assert loop.unity_gain_frequency(params) == pytest.approx(frequency, rel=1e-4)
    assert loop.phase_margin(params) == pytest.approx(margin, abs=0.01)


def integrating_plan(share_later):
    """A loop whose filter is R alone (C1 huge, C2 tiny): each window moves the phase by k radians per radian."""
    params = plan(c1=1e-6, c2=1e-17, response=(1 - share_later, share_later))
    k = params.kpd * 2 * np.pi * params.kvco * params.r * params.period
    return params, k


def test_memoryless_integrating_loop_by_hand():
    # L(z) = k / (z - 1): |e^jt - 1| = k at t = 2 asin(k / 2), and the margin is 90 deg - t / 2
    params, k = integrating_plan(0.0)
    turn = 2 * np.arcsin(k / 2)
    assert loop.unity_gain_frequency(params) == pytest.approx(turn / (2 * np.pi * params.period), rel=1e-5)
    assert loop.phase_margin(params) == pytest.approx(90 - np.degrees(turn) / 2, abs=0.01)


def test_one_period_memory_by_hand():
    # L(z) = k (1 + 1/z) / (2 (z - 1)): at z = e^jt, |L| = k cos(t/2) / (2 sin(t/2)), so t = 2 atan(k / 2)
    # and the phase is -90 deg - t, a margin of 90 deg - t
    params, k = integrating_plan(0.5)
    turn = 2 * np.arctan(k / 2)
    assert loop.unity_gain_frequency(params) == pytest.approx(turn / (2 * np.pi * params.period), rel=1e-5)
    assert loop.phase_margin(params) == pytest.approx(90 - np.degrees(turn), abs=0.01)


def test_memory_costs_margin():
    lingering = plan(response=(0.55, 0.3, 0.15))
    assert loop.phase_margin(lingering) < loop.phase_margin(plan()) - 3.0


def test_gain_factors_of_two_move_the_bandwidth():
    base = loop.unity_gain_frequency(plan())
    assert loop.unity_gain_frequency(plan().scaled(kvco=2)) > 1.5 * base
    assert loop.unity_gain_frequency(plan().scaled(gm=2)) > 1.5 * base
    assert loop.unity_gain_frequency(plan().scaled(amplitude=0.5)) < 0.7 * base


def test_delay_costs_margin():
    slow_reference = plan(f_ref=125e6)
    assert loop.phase_margin(slow_reference) < loop.phase_margin(plan()) - 1.0


def test_open_loop_gain_against_control_at_a_fast_reference():
    params = plan(f_ref=1e12)
    gain = params.kpd * 2 * np.pi * params.kvco
    r, c1, c2 = params.r, params.c1, params.c2
    system = control.tf([gain * r * c1, gain], [r * c1 * c2, c1 + c2, 0, 0])
    _, margin, _, crossing = control.margin(system)
    assert loop.unity_gain_frequency(params) == pytest.approx(crossing / (2 * np.pi), rel=1e-5)
    assert loop.phase_margin(params) == pytest.approx(margin, abs=0.01)

    closed = control.feedback(system, 1)
    assert loop.closed_loop_bandwidth(params) == pytest.approx(control.bandwidth(closed, dbdrop=20 * np.log10(1 / np.sqrt(2))) / (2 * np.pi), rel=1e-4)


def test_closed_loop_bandwidth_is_the_first_fall_below_3_db():
    params = plan()
    corner = loop.closed_loop_bandwidth(params)
    assert abs(loop.closed_loop_gain(params, corner)) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    below = np.logspace(3, np.log10(corner) - 1e-4, 500)
    assert np.all(np.abs(loop.closed_loop_gain(params, below)) > 1 / np.sqrt(2))
    assert corner > loop.unity_gain_frequency(params)


def test_open_loop_gain_takes_an_array():
    gain = loop.open_loop_gain(plan(), np.array([1e5, 1e6, 1e7]))
    assert gain.shape == (3,) and np.iscomplexobj(gain)
    assert np.all(np.diff(np.abs(gain)) < 0)


def test_response_and_window_are_checked():
    with pytest.raises(ParameterError):
        plan(response=(0.6, 0.3))
    with pytest.raises(ParameterError):
        plan(response=(np.nan, 1.0))
    with pytest.raises(ParameterError):
        plan(window_start=2.5e-9)
    with pytest.raises(ParameterError):
        plan(window_start=-1e-12)


def test_response_from_shares_sums_to_one():
    response = detector.response_from_shares([0.6, 0.85, 0.95, 0.99, 1.01, 0.98, 1.01, 1.01])
    assert sum(response) == pytest.approx(1.0, abs=1e-12)
    assert response[:3] == pytest.approx((0.6, 0.25, 0.1))
    assert len(response) == 6
    with pytest.raises(ValueError):
        detector.response_from_shares([0.6, 1.0, 1.0])


def test_detector_of_the_wrong_polarity_is_refused():
    with pytest.raises(ParameterError):
        plan(amplitude=-0.35)


# exact discretisation

def test_segments_against_lsim():
    params = plan()
    a, b = loop_filter.matrices(params.r, params.c1, params.c2, params.kvco)
    system = signal.StateSpace(a, b.reshape(3, 1), np.eye(3), np.zeros((3, 1)))
    segments = [(1.9e-9, 2e-6), (2.1e-9, 0.0), (0.4e-9, -3e-6), (3.6e-9, 1e-6)]
    state = np.array([0.01, -0.02, 0.3])
    reference = state.copy()
    for duration, current in segments:
        time = np.linspace(0, duration, 201)
        _, _, states = signal.lsim(system, np.full_like(time, current), time, X0=reference)
        reference = states[-1]
    exact = loop_filter.advance(params, state, segments)
    assert np.allclose(exact, reference, rtol=1e-6, atol=1e-12)


def test_charge_on_the_filter_is_kept():
    params = plan()
    state = loop_filter.advance(params, np.zeros(3), [(2e-9, 1e-6), (50e-6, 0.0)])
    settled = 2e-9 * 1e-6 / (params.c1 + params.c2)
    assert state[0] == pytest.approx(settled, rel=1e-6)
    assert state[1] == pytest.approx(settled, rel=1e-6)


# detector and pump

def test_gm_window_is_d_of_the_period():
    params = plan()
    segments = detector.period_segments(params, np.radians(10), helper=False)
    assert sum(duration for duration, _ in segments) == pytest.approx(params.period)
    charge = sum(duration * current for duration, current in segments)
    expected = -18e-6 * 0.35 * np.sin(np.radians(10)) * 0.48 * params.period
    assert charge == pytest.approx(expected, rel=1e-6)


def test_gm_window_opens_at_its_start():
    params = plan(window_start=0.2e-9)
    segments = detector.period_segments(params, np.radians(10), helper=False)
    assert segments[0] == (pytest.approx(0.2e-9), 0.0)
    assert segments[1][0] == pytest.approx(0.48 * params.period)
    assert segments[2][1] == 0.0
    assert sum(duration for duration, _ in segments) == pytest.approx(params.period)


def test_held_voltage_sets_the_window_current():
    params = plan()
    segments = detector.period_segments(params, np.radians(10), helper=False, held=0.0)
    assert all(current == 0.0 for _, current in segments)


def test_lagging_tank_gets_up_pulses_outside_the_zone():
    params = plan()
    lag = -2 * np.pi * params.f_out * 200e-12
    assert detector.timing_error(params, lag) == pytest.approx(200e-12)
    assert detector.pump_pulse(params, lag, wide=False) == (80e-6, pytest.approx(200e-12))
    assert detector.pump_pulse(params, lag, wide=True) == (0.0, 0.0)
    assert detector.pump_pulse(params, -lag, wide=False) == (-80e-6, pytest.approx(200e-12))


def test_zone_signs_are_kept_apart():
    params = plan(dz_narrow_lead=100e-12, dz_narrow_lag=300e-12)
    phase = 2 * np.pi * params.f_out * 200e-12
    assert detector.pump_pulse(params, -phase, wide=False)[1] > 0
    assert detector.pump_pulse(params, phase, wide=False)[1] == 0


# time-domain loop

def test_phase_step_settles_towards_the_lock_point():
    phases = loop.simulate(plan(), loop.Start(10.0, 0.6, 0.6), 200)
    assert phases[0] == pytest.approx(10.0)
    assert len(phases) == 200
    assert phases[1] < phases[0]
    assert abs(phases[-1]) < 0.05


def test_phase_step_against_the_linear_loop():
    params = plan()
    phases = loop.simulate(params, loop.Start(1.0, 0.6, 0.6), 100)
    # a loop near 5 MHz takes the error through zero within a few tens of ns
    crossing = np.nonzero(phases < 0)[0][0]
    assert 5 <= crossing <= 25


def test_time_domain_memory_follows_the_response():
    # with half of each sample held over, the first correction is half as large
    start = loop.Start(1.0, 0.6, 0.6, before=0.0)
    plain = loop.trace(plan(), start, 3, helper=False)
    lingering = loop.trace(plan(response=(0.5, 0.5)), start, 3, helper=False)
    assert lingering.vtune[1] - 0.6 == pytest.approx((plain.vtune[1] - 0.6) * 0.5, rel=0.02)


def test_time_domain_agrees_with_the_z_loop():
    # a small start phase decays at the closed-loop poles of the z-domain gain
    params = plan(response=(0.6, 0.3, 0.1), window_start=0.1e-9)
    phases = loop.trace(params, loop.Start(0.1, 0.6, 0.6), 400, helper=False).phase
    frequency = np.fft.rfftfreq(4096, params.period)[1:2048]
    spectrum = np.fft.rfft(np.diff(phases, prepend=0.0), 4096)[1:2048]
    # the closed-loop error transfer 1 / (1 + L) has its peak where the time-domain ringing has its own
    error = np.abs(1 / (1 + loop.open_loop_gain(params, frequency)))
    assert frequency[np.argmax(np.abs(spectrum))] == pytest.approx(frequency[np.argmax(error)], rel=0.15)


def test_frequency_offset_is_pulled_in():
    params = plan()
    offset = 2e6 / params.kvco
    run = loop.trace(params, loop.Start(0.0, 0.6 + offset, 0.6 + offset), 400)
    assert abs(run.vtune[-1] - 0.6) < 1e-4
    assert not run.pump_pulses.any()


# stack and handover

def test_stack_direction():
    params = plan()
    low, high = spread.bandwidth_extremes(params)
    assert low < loop.unity_gain_frequency(params) < high
    upper = spread.stacked(params, 1)
    assert upper.kpd == pytest.approx(params.kpd * 1.03 * 1.02 * 1.03, rel=1e-9)
    assert upper.kvco == pytest.approx(params.kvco * 1.10)
    lower = spread.stacked(params, -1)
    assert lower.kvco == pytest.approx(params.kvco * 0.92)
    assert lower.r == params.r and lower.c1 == params.c1


def test_stack_needs_every_spread():
    with pytest.raises(ValueError):
        spread.stacked(plan(spread={"kvco": (0.9, 1.1)}), 1)


def test_handover_cases_start_at_the_narrow_edges():
    params = plan()
    starts = handover.cases(params)
    assert len(starts) == 4
    errors = sorted(detector.timing_error(params, np.radians(start.phase)) for start in starts)
    assert errors[0] == pytest.approx(-160e-12) and errors[-1] == pytest.approx(170e-12)
    offsets = sorted({round((start.vtune - 0.6) * params.kvco) for start in starts})
    assert offsets == [-4e6, 4e6]


def test_handover_stays_in_a_wide_zone():
    assert handover.exits(plan()) == 0


def test_handover_counts_exits_from_a_tight_zone():
    tight = plan(dz_wide_lead=170e-12, dz_wide_lag=160e-12)
    assert handover.exits(tight) >= 2


def test_handover_margin_is_taken_on_each_side():
    params = plan()
    runs = handover.runs(params)
    late = max(run.timing_error.max() for run in runs)
    early = min(run.timing_error.min() for run in runs)
    assert handover.margin(params) == pytest.approx(min(500e-12 - late, 490e-12 + early))
    assert handover.margin(plan(dz_wide_lead=170e-12, dz_wide_lag=160e-12)) < 0
