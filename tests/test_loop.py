import re

import numpy as np
import pytest

from bench import lock, loop
from bench.measure import MeasureError
from bench.sim import SimulationError
from model.parameters import GmCurve, Parameters

F_TANK = 8e9
T_TANK = 1 / F_TANK
T_REF = 4e-9
VDD = 1.2
VDD_OSC = 1.5
LATENCY = 60e-12
RAMP = 10e-12


class Waves(dict):
    def __init__(self, time, vectors):
        super().__init__(vectors)
        self.time = time

    def __getitem__(self, name):
        return super().__getitem__(name.lower())


def grid(stop, step=1e-12):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def square(time, falls, high=VDD):
    """Half-duty clock that falls at falls[0] + k T_REF, with linear edges RAMP wide."""
    position = ((time - falls) / T_REF) % 1.0
    distance = np.where(position < 0.5, -np.minimum(position, 0.5 - position), np.minimum(position - 0.5, 1 - position))
    return high / 2 + high / 2 * np.clip(distance * T_REF / RAMP, -1, 1)


def tank(cycles, swing=0.9):
    """Tank nodes and coil inner nodes for a tank that has run cycles (rising zero crossing at whole numbers)."""
    angle = 2 * np.pi * cycles
    difference = swing * np.sin(angle)
    quadrature = 0.05 * np.cos(angle)
    return {
        "v(tank_p)": VDD_OSC + difference / 2,
        "v(tank_n)": VDD_OSC - difference / 2,
        "v(xcore.xcoil.mid_p)": VDD_OSC + difference / 2 + quadrature + 0.01,
        "v(xcore.xcoil.mid_n)": VDD_OSC - difference / 2 - quadrature + 0.01,
    }


def closed_leg(stop, first_edge, phase_at_edge, step=1e-12):
    """A restarted leg at exactly 8 GHz whose tank phase at the sampling edges is phase_at_edge(edge time)."""
    time = grid(stop, step)
    settling = phase_at_edge(time)
    cycles = F_TANK * (time - first_edge) + settling / 360 + 1000
    vectors = {name: values for name, values in tank(cycles).items() if "coil" not in name}
    vectors.update({
        "v(ref_clk)": square(time, first_edge),
        "v(ref_source)": 0.4 * np.sin(2 * np.pi * (time - first_edge + LATENCY) / T_REF + np.pi),
        "v(fdiv)": square(time, first_edge + T_REF / 2),
        "v(up)": np.zeros_like(time),
        "v(dn)": np.zeros_like(time),
        "v(vtune)": np.full_like(time, 0.62),
        "i(vvdd12)": np.full_like(time, -10e-3),
        "i(vvdd15)": np.full_like(time, -8e-3),
    })
    return Waves(time, vectors)


LOCK = -176.0
STEP_SHIFT = loop.STEP_DEG / 360 / F_TANK


def reference_phase(first_edge):
    """Start phase of the restart's reference that puts its first sampling edge at first_edge."""
    return 180.0 - 360.0 * (first_edge - LATENCY) / T_REF


def restart_run(first, after_step=lambda elapsed: 10.0 * np.exp(-elapsed / 12e-9), settle=lambda time: LOCK + 0 * time,
                across=lambda time: 0 * time, vtune=0.62, step=1e-12, ripple=0.0, kvco=None):
    """A restart at exactly 8 GHz whose reference edges move STEP_SHIFT later at the step.

    Before the step the tank phase at the edges is settle(time). After it the tank phase
    against the moved edges is LOCK + after_step(time since the step), and across(time) is the
    voltage across R, vtune less C1. vtune and C1 carry ripple volts of the tank's rate, at their
    trough near the edges. With kvco, vtune moves after the step with the tank's frequency on a
    line of that slope through vtune at 8 GHz.
    """
    moment = loop.step_moment(reference_phase(first), first)
    stop = first + (loop.SETTLE_PERIODS + loop.STEP_PERIODS) * T_REF + loop.MARGIN
    time = grid(stop, step)
    stepped = time > moment
    moved = time - STEP_SHIFT * stepped
    phase = np.where(stepped, LOCK - 10.0 + after_step(time - moment), settle(time))
    cycles = F_TANK * (time - first) + phase / 360 + 1000
    level = vtune + (0 if kvco is None else np.gradient(phase, time) * stepped / 360 / kvco)
    vectors = {name: values for name, values in tank(cycles).items() if "coil" not in name}
    vectors.update({
        "time": time,
        "v(ref_clk)": square(moved, first),
        "v(ref_source)": 0.4 * np.sin(2 * np.pi * (moved - first + LATENCY) / T_REF + np.pi),
        "v(fdiv)": square(time, first + T_REF / 2),
        "v(up)": np.zeros_like(time),
        "v(dn)": np.zeros_like(time),
        "v(vtune)": level + ripple * np.cos(2 * np.pi * cycles),
        "v(xcore.xfilter.c1top)": level - across(time) + ripple * np.cos(2 * np.pi * cycles),
        "i(vvdd12)": np.full_like(time, -10e-3),
        "i(vvdd15)": np.full_like(time, -8e-3),
    })
    return Waves(time, vectors), moment


# 1 mV across R of 10 kohm, and no C2, is 0.1 uA: ten degrees at this Kpd
DETECTOR = (1e-7 / np.radians(10.0), 1e4, 0.0)
SLOPE = 190e6
TARGET_VTUNE = 0.62
FIRST = 1.06e-9


@pytest.fixture(scope="module")
def restarted():
    waves, moment = restart_run(FIRST)
    rises, before, after = loop.restart_edges(waves, VDD, moment)
    return waves, moment, rises, before, after


# the reference step

def test_the_step_lies_at_the_sources_peak_between_the_fourth_and_fifth_edge():
    for first in (0.3e-9, 1.06e-9, 3.9e-9):
        moment = loop.step_moment(reference_phase(first), first)
        assert first + 4 * T_REF < moment < first + 5 * T_REF
        # the source peaks a quarter period before it falls through zero, LATENCY before the edge
        assert moment == pytest.approx(first + 5 * T_REF - LATENCY - T_REF / 4, abs=1e-15)


def test_the_stepped_reference_moves_its_edges_by_ten_degrees_of_tank_phase():
    phase = 123.0
    moment = loop.step_moment(phase, (180.0 - phase) / 360.0 * T_REF + LATENCY)
    line = loop.stepped_reference(phase, moment, STEP_SHIFT).splitlines()
    assert line[1] == "rref ref_source ref_in 50"
    omega, shift, at, radians = (float(value) for value in re.fullmatch(
        r"bref ref_source 0 v=0\.4\*sin\((\S+)\*\(time-(\S+)\*u\(time-(\S+)\)\)\+(\S+)\)", line[0]).groups())
    time = np.arange(0.0, 40e-9, 0.1e-12)
    source = 0.4 * np.sin(omega * (time - shift * (time > at)) + radians)
    falls = measure_falls(time, source)
    plain = measure_falls(time, 0.4 * np.sin(2 * np.pi * loop.F_REF * time + np.radians(phase)))
    assert falls[falls < moment] == pytest.approx(plain[plain < moment], abs=1e-16)
    assert falls[falls > moment] - plain[plain > moment] == pytest.approx(np.full(np.sum(plain > moment), 3.4722e-12),
                                                                         abs=1e-15)
    # no jump at the step, where the source peaks
    assert np.max(np.abs(np.diff(source))) < 0.4 * omega * 0.1e-12 * 1.01


def measure_falls(time, values):
    return loop.measure.crossings(time, values, 0.0, "fall")


def test_the_restart_edges_split_at_the_step(restarted):
    _, moment, _, (before, before_phases), (after, phases) = restarted
    assert len(before) == loop.SETTLE_PERIODS + 1 and len(after) == loop.STEP_PERIODS
    assert before[-1] < moment < after[0]
    assert before_phases == pytest.approx(np.full(5, LOCK), abs=0.05)
    assert phases[0] == pytest.approx(lock.wrap(LOCK + 10.0 * np.exp(-(after[0] - moment) / 12e-9)), abs=0.05)


def test_a_restart_that_stops_short_or_loses_its_step_fails():
    waves, moment = restart_run(FIRST)
    cut = waves.time < FIRST + 40 * T_REF
    short = Waves(waves.time[cut], {name: values[cut] for name, values in waves.items()})
    with pytest.raises(MeasureError):
        loop.restart_edges(short, VDD, moment)
    with pytest.raises(MeasureError):
        loop.restart_edges(waves, VDD, moment + T_REF)


# settling periods

def test_settling_gives_the_lock_point_from_the_detectors_current(restarted):
    waves, moment = restart_run(FIRST, across=lambda time: 1e-3 + 0 * time)
    rises, (edges, phases), _ = loop.restart_edges(waves, VDD, moment)
    figures = loop.settling(waves, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE)
    # 1 mV across R sources 0.1 uA, which the detector gives ten degrees above its zero
    assert figures["lock_point_deg"] == pytest.approx(LOCK + 10.0, abs=0.05)
    assert figures["settle_spread_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["settle_vtune_lock_v"] == pytest.approx(TARGET_VTUNE, abs=1e-6)

    plain = loop.settling(waves, rises, edges, phases, (DETECTOR[0], DETECTOR[1], 1e-12), SLOPE, TARGET_VTUNE)
    assert plain["lock_point_deg"] == pytest.approx(figures["lock_point_deg"], abs=1e-6)
    inverted = loop.settling(waves, rises, edges, phases, (-DETECTOR[0], DETECTOR[1], 0.0), SLOPE, TARGET_VTUNE)
    assert inverted["lock_point_deg"] == pytest.approx(lock.wrap(LOCK - 10.0), abs=0.05)


def test_settling_spread_is_that_of_the_estimates():
    # the voltage across R climbs 0.5 mV a period, so the estimates climb 5 degrees a period
    climb = lambda time: 0.5e-3 * (time - FIRST) / T_REF
    waves, moment = restart_run(FIRST, across=climb)
    rises, (edges, phases), _ = loop.restart_edges(waves, VDD, moment)
    figures = loop.settling(waves, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE)
    assert figures["settle_spread_deg"] == pytest.approx(15.0, abs=0.1)
    assert figures["lock_point_deg"] == pytest.approx(LOCK + 10.0, abs=0.1)


def test_settling_on_a_garbled_run_fails():
    waves, moment = restart_run(FIRST)
    rises, (edges, phases), _ = loop.restart_edges(waves, VDD, moment)
    garbled = Waves(waves.time, dict(waves))
    vtune = garbled["v(vtune)"].copy()
    vtune[len(vtune) // 20] = np.nan
    garbled["v(vtune)"] = vtune
    with pytest.raises(MeasureError):
        loop.settling(garbled, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE)
    with pytest.raises(MeasureError):
        loop.settling(waves, rises, edges[:2], phases[:2], DETECTOR, SLOPE, TARGET_VTUNE)


def test_start_error_is_the_settling_frequency_at_the_restart_vtune():
    # the tank runs 0.2 MHz fast through the settling periods
    drift = lambda time: LOCK + 360 * 0.2e6 * (time - FIRST)
    waves, moment = restart_run(FIRST, settle=drift)
    rises, (edges, phases), _ = loop.restart_edges(waves, VDD, moment)
    figures = loop.settling(waves, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE)
    assert figures["start_offset_mhz"] == pytest.approx(0.2, abs=0.002)
    assert figures["start_error_mhz"] == pytest.approx(0.2, abs=0.002)
    assert figures["settle_vtune_lock_v"] == pytest.approx(TARGET_VTUNE - 0.2e6 / SLOPE, abs=1e-6)
    # a restart 1 mV lower would have sat 0.19 MHz slower
    lower = loop.settling(waves, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE - 1e-3)
    assert lower["start_offset_mhz"] == pytest.approx(0.2 - 0.19, abs=0.002)

    slow = lambda time: LOCK - 360 * 0.2e6 * (time - FIRST)
    waves, moment = restart_run(FIRST, settle=slow)
    rises, (edges, phases), _ = loop.restart_edges(waves, VDD, moment)
    figures = loop.settling(waves, rises, edges, phases, DETECTOR, SLOPE, TARGET_VTUNE)
    assert figures["start_offset_mhz"] == pytest.approx(-0.2, abs=0.002)
    assert figures["start_error_mhz"] == pytest.approx(0.2, abs=0.002)


# lock figures after the step

def test_lock_figures_after_the_step(restarted):
    waves, moment, rises, _, (edges, phases) = restarted
    figures = loop.lock_figures(waves, rises, edges, phases, VDD, VDD_OSC, LOCK)
    assert figures["vco_cycles_last20"] == 640
    assert figures["helper_pulses_last20"] == 0
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 1.5 * 8, rel=1e-6)
    first = 10.0 * np.exp(-(edges[0] - moment) / 12e-9)
    assert figures["start_phase_deg"] == pytest.approx(first, abs=0.05)
    expected = 10.0 * (np.exp(-(edges[-21] - moment) / 12e-9) - np.exp(-(edges[-1] - moment) / 12e-9))
    assert figures["phase_wander_deg"] == pytest.approx(expected, abs=0.02)
    assert figures["ref_drift_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["lock_point_difference_deg"] == pytest.approx(lock.wrap(figures["lock_phase_deg"] - LOCK))
    assert 0 < figures["lock_point_difference_deg"] < 1.0


def test_start_phase_is_taken_against_the_settling_lock_point(restarted):
    waves, moment, rises, _, (edges, phases) = restarted
    figures = loop.lock_figures(waves, rises, edges, phases, VDD, VDD_OSC, LOCK + 3.0)
    first = 10.0 * np.exp(-(edges[0] - moment) / 12e-9)
    assert figures["start_phase_deg"] == pytest.approx(first - 3.0, abs=0.05)
    assert figures["lock_point_difference_deg"] < -2.0


def test_a_pump_pulse_and_a_slip_are_counted(restarted):
    waves, moment, rises, _, (edges, phases) = restarted
    pulsed = Waves(waves.time, dict(waves))
    up = np.zeros_like(waves.time)
    up[(waves.time > edges[-5]) & (waves.time < edges[-5] + 100e-12)] = VDD
    pulsed["v(up)"] = up
    assert loop.lock_figures(pulsed, rises, edges, phases, VDD, VDD_OSC, LOCK)["helper_pulses_last20"] == 1

    # one tank cycle slipped in the judged window
    slip = lambda elapsed: 10.0 * np.exp(-elapsed / 12e-9) + 360.0 * np.clip((elapsed - 25.2 * T_REF) / (0.6 * T_REF), 0, 1)
    slipped, moment = restart_run(FIRST, after_step=slip)
    rises, _, (edges, phases) = loop.restart_edges(slipped, VDD, moment)
    assert loop.lock_figures(slipped, rises, edges, phases, VDD, VDD_OSC, LOCK)["vco_cycles_last20"] == 641


def test_count_window_with_the_lock_across_a_crossing():
    # the crossings move from just after the sampling edges to just before them over the window
    across = lambda elapsed: -LOCK + 0.2 - 0.4 * np.clip((elapsed - 20 * T_REF) / (20 * T_REF), 0, 1)
    waves, moment = restart_run(FIRST, after_step=across)
    rises, _, (edges, phases) = loop.restart_edges(waves, VDD, moment)
    figures = loop.lock_figures(waves, rises, edges, phases, VDD, VDD_OSC, 0.0)
    assert phases[-21] > 0 > phases[-1]
    assert figures["vco_cycles_last20"] == 640


def test_reference_drift_inside_the_window(restarted):
    waves, moment, rises, _, (edges, phases) = restarted
    drifting = Waves(waves.time, dict(waves))
    # the sampling edge comes 2 ps later by the end of the run
    late = waves.time - STEP_SHIFT * (waves.time > moment)
    drifting["v(ref_clk)"] = square(late, FIRST + 2e-12 * waves.time / waves.time[-1])
    rises, _, (edges, phases) = loop.restart_edges(drifting, VDD, moment)
    figures = loop.lock_figures(drifting, rises, edges, phases, VDD, VDD_OSC, LOCK)
    assert figures["ref_drift_ps"] == pytest.approx(2.0 * 20 * T_REF / waves.time[-1], abs=0.05)


def test_sampling_edges_are_the_falling_ones():
    time = np.arange(0, 10e-9, 1e-12)
    edges = loop.sampling_edges(time, square(time, 1e-9), VDD)
    assert edges[:2] == pytest.approx([1e-9, 5e-9], abs=1e-15)


def test_traces_mark_the_judged_edges(restarted, tmp_path):
    waves, _, _, (before, before_phases), (edges, phases) = restarted
    loop.write_traces(tmp_path, np.concatenate([before, edges]), np.concatenate([before_phases, phases]), waves)
    rows = (tmp_path / "lock_trace.csv").read_text().splitlines()
    assert rows[0] == "time_ns,phase_deg,vtune_v,judged"
    assert len(rows) == 46
    assert [row.split(",")[3] for row in rows[1:]] == ["0"] * 24 + ["1"] * 21
    assert float(rows[1].split(",")[1]) == pytest.approx(LOCK, abs=0.05)


# tie cells

def test_every_code_comes_from_one_pair_of_tie_cells():
    session = RawSession(None, None)
    text = loop.circuit(session, 13, 16, True, "")
    instance = next(line for line in text.splitlines() if line.startswith("xcore "))
    ports = dict(zip(loop.deck.CORE_PORTS.split(), instance.split()[1:-1]))
    assert [ports[f"band{bit}"] for bit in range(5)] == ["tie_high", "tie_low", "tie_high", "tie_high", "tie_low"]
    assert [ports[f"tail{bit}"] for bit in range(5)] == ["tie_low"] * 4 + ["tie_high"]
    assert [ports[f"duty_trim{bit}"] for bit in range(4)] == ["tie_low"] * 3 + ["tie_high"]
    assert (ports["ss_en"], ports["fll_en"], ports["dz_wide"], ports["preset"], ports["clk_logic"]) == \
        ("tie_high", "tie_high", "tie_high", "tie_low", "tie_low")
    assert ports["vtune"] == "vtune" and ports["ref_clk"] == "ref_clk"
    ties = [line for line in text.splitlines() if " vdd12 vss sg13g2_tie" in line]
    assert sorted(ties) == ["xtie_high tie_high vdd12 vss sg13g2_tiehi", "xtie_low tie_low vdd12 vss sg13g2_tielo"]

    opened = loop.circuit(session, 13, 16, False, "")
    instance = next(line for line in opened.splitlines() if line.startswith("xcore "))
    ports = dict(zip(loop.deck.CORE_PORTS.split(), instance.split()[1:-1]))
    assert (ports["ss_en"], ports["fll_en"]) == ("tie_low", "tie_low")
    with pytest.raises(ValueError):
        loop.code_levels(32, 16, True)


# first leg and restart

def open_waves(fdiv_rise, cycles=lambda time: F_TANK * time + 0.3):
    time = grid(loop.OPEN_STOP)
    vectors = dict(tank(cycles(time)))
    vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
    vectors["v(fdiv)"] = square(time, fdiv_rise + T_REF / 2) if fdiv_rise else np.zeros_like(time)
    return Waves(time, vectors)


def reference_path():
    time = grid(loop.OPEN_STOP)
    return time, {"ref_in": 0.4 * np.sin(2 * np.pi * time / T_REF + np.pi / 2), "xcore.xslicer.n1": 0.7 + 1e7 * time}


def test_open_timing_reads_the_latency_and_fdiv_phase():
    timing = loop.open_timing(open_waves(0.77e-9), VDD)
    assert timing["latency"] == pytest.approx(LATENCY, abs=1e-15)
    assert timing["period"] == pytest.approx(T_TANK, rel=1e-6)
    assert timing["fdiv"] == pytest.approx(0.77e-9, abs=1e-14)
    # 0.77 ns holds 6.16 cycles, and the tank started 0.3 of a cycle in
    assert timing["fdiv_phase"] == pytest.approx(lock.wrap(360 * (6.16 + 0.3)), abs=0.05)


def converter_waves(time, offset_p, offset_n, settle=1.5e-9):
    """The last CML stage at 1 GHz, and converter sense nodes that reach their offsets from it within settle."""
    middle = 0.6 + 0.3 * np.sin(2 * np.pi * 1.0e9 * time)
    other = 1.2 - middle
    reached = np.clip(time / settle, 0.0, 1.0)
    return {"v(xcore.div3_p)": middle, "v(xcore.div3_n)": other,
            "v(xcore.xcmos.sense_p)": middle + offset_p * reached + 0.02 * np.sin(2 * np.pi * 2.0e9 * time),
            "v(xcore.xcmos.sense_n)": other + offset_n * reached}


def test_converter_offsets_over_the_last_divider_period():
    time = grid(loop.OPEN_STOP)
    offsets = loop.converter_offsets(Waves(time, converter_waves(time, -0.110, 0.045)))
    assert offsets == {"xcore.xcmos.sense_p": pytest.approx(-0.110, abs=1e-4),
                       "xcore.xcmos.sense_n": pytest.approx(0.045, abs=1e-4)}


def test_converter_offsets_need_a_whole_period():
    time = grid(1.2e-9)
    with pytest.raises(MeasureError):
        loop.converter_offsets(Waves(time, converter_waves(time, -0.110, -0.113)))


def test_open_timing_needs_fdiv():
    with pytest.raises(MeasureError):
        loop.open_timing(open_waves(None), VDD)


@pytest.mark.parametrize("lock_point", [-129.6, -15.0, 100.0])
def test_first_alignment_puts_the_edge_on_the_lock_point(lock_point):
    timing = loop.open_timing(open_waves(0.77e-9), VDD)
    alignment = loop.first_alignment(timing, lock_point, reference_path())
    assert alignment["delay"] == 0.0
    # the source falls through zero where its phase reaches 180 degrees
    falling = (180.0 - alignment["phase"]) / 360.0 * T_REF
    assert alignment["edge"] == pytest.approx(falling + LATENCY)
    assert alignment["edge"] - 0.77e-9 == pytest.approx(-alignment["fdiv_offset"], abs=1e-14)
    assert abs(alignment["fdiv_offset"]) <= T_TANK / 2
    phase = 360 * ((F_TANK * alignment["edge"] + 0.3) % 1.0)
    assert lock.wrap(phase - lock_point) == pytest.approx(0.0, abs=0.05)
    # the slicer's state one reference period into the open run, at the same source phase
    moment = T_REF * (1 + (alignment["phase"] - loop.REFERENCE_PHASE) / 360)
    assert alignment["slicer"]["xcore.xslicer.n1"] == pytest.approx(0.7 + 1e7 * moment, abs=1e-9)
    assert alignment["slicer"]["ref_in"] == pytest.approx(0.4 * np.sin(np.radians(alignment["phase"])), abs=1e-4)


def test_first_alignment_takes_the_first_leg_ahead_of_the_open_run():
    timing = loop.open_timing(open_waves(0.77e-9), VDD)
    plain = loop.first_alignment(timing, -15.0, reference_path())
    ahead = loop.first_alignment(timing, -15.0, reference_path(), ahead=20.0)
    # a tank 20 degrees ahead at the edge needs the edge 20 degrees of tank phase earlier
    assert plain["edge"] - ahead["edge"] == pytest.approx(20.0 / 360 * T_TANK, abs=1e-14)


def test_first_alignment_refuses_an_early_fdiv():
    timing = loop.open_timing(open_waves(0.1e-9), VDD)
    with pytest.raises(MeasureError):
        loop.first_alignment(timing, -15.0, reference_path())


VARBIAS = 1.07
SETTLED = {"xcore.v_varbias": VARBIAS, "xcore.xbias.xcv.1": VARBIAS, "xcore.xbias.preset_ref": 0.599,
           "xcore.v_preset": 0.608, "xcore.xbias.xcp.1": 0.608}


def first_leg_vectors(phase=120.0, stop=None, step=1e-12, gate_dip=0.005):
    """A first leg whose vtune decays onto 0.62 V + 4 mV and whose tank follows it with 190 MHz/V.

    The varactor's gates start gate_dip below v_varbias and settle onto it, and the tank follows
    vtune against their mean.
    """
    first_edge = (180.0 - phase) / 360.0 * T_REF + LATENCY
    stop = stop or first_edge + loop.FIRST_PERIODS * T_REF + loop.FIRST_MARGIN
    time = grid(stop, step)
    vtune = TARGET_VTUNE + 0.004 + 0.01 * np.exp(-time / 8e-9)
    gates = VARBIAS - gate_dip * np.exp(-time / 20e-9)
    frequency = F_TANK + SLOPE * (vtune - (gates - VARBIAS) - TARGET_VTUNE)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time)))) + 0.2
    vectors = tank(cycles)
    vectors.update({
        "time": time,
        "v(vtune)": vtune,
        "v(xcore.xfilter.c1top)": vtune - 0.001,
        "v(xcore.xfilter.xc1a.1)": vtune - 0.001,
        "v(xcore.xfilter.xc1e.1)": vtune - 0.001,
        "v(xcore.xfilter.xc2.1)": vtune,
        "v(xcore.xfilter.preset_b)": np.full_like(time, 1.2),
        "v(ref_clk)": square(time, first_edge),
        "v(vdd15)": np.full_like(time, VDD_OSC),
        "v(ref_source)": np.zeros_like(time),
        "v(ref_in)": 0.4 * np.sin(2 * np.pi * time / T_REF + np.radians(phase)),
        "v(xcore.xslicer.n1)": 0.7 + 1e7 * time,
        "v(xcore.xslicer.ctl)": np.full_like(time, 0.6),
        "v(xcore.xdiv1.mst_p)": np.full_like(time, 1.09),
        "v(xcore.xsspd.gate_p)": np.full_like(time, 0.45),
        "v(xcore.xsspd.gate_n)": np.full_like(time, 0.37),
        "v(xcore.xsspd.hold_p)": np.full_like(time, 0.41),
        "v(xcore.xsspd.xch_p.1)": np.full_like(time, 0.41),
        "v(xcore.xsspd.src_p)": np.full_like(time, 0.93),
        "xcore.xvco.xm1#dbody": np.zeros_like(time),
        "v(xcore.xvco.vgate_p)": gates + 0.002 + 0.05 * np.sin(2 * np.pi * cycles),
        "v(xcore.xvco.vgate_n)": gates - 0.002 - 0.05 * np.sin(2 * np.pi * cycles),
        "v(xcore.v_varbias)": VARBIAS - 0.004 + 0 * time,
        "v(xcore.xbias.xcv.1)": VARBIAS - 0.004 + 0 * time,
        "v(xcore.xbias.preset_ref)": np.full_like(time, 0.595),
        "v(xcore.v_preset)": np.full_like(time, 0.604),
        "v(xcore.xbias.xcp.1)": np.full_like(time, 0.604),
    })
    return vectors, cycles, {"delay": 0.0, "phase": phase}


SSPD_NETLIST = """* cells
.subckt sspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune
xca_p tank_p att_p cap_cmim w=4.75e-6 l=4.75e-6   ; attenuator
.ends sspd
"""


def test_restart_from_the_first_leg():
    vectors, cycles, alignment = first_leg_vectors()
    leg = loop.leg_periods(vectors, VDD, SLOPE, VARBIAS)
    values, phase, figures = loop.restart(vectors, VDD, VDD_OSC, alignment, leg, DETECTOR, SETTLED)
    time = vectors["time"]
    assert figures["restart_vtune_v"] == pytest.approx(TARGET_VTUNE, abs=2e-5)
    assert figures["first_fit_error_mhz"] < 0.01

    edges = loop.sampling_edges(time, vectors["v(ref_clk)"], VDD)
    rises = loop.tank_rises(time, vectors["v(tank_p)"], vectors["v(tank_n)"])
    phases = lock.tank_phase(rises, edges[edges < rises[-2]])
    middles = phases[:-1] + lock.wrap(phases[1:] - phases[:-1]) / 2
    assert figures["first_lock_point_deg"] == pytest.approx(lock.circular_mean(middles[loop.FIT_FROM:] + 10.0),
                                                            abs=1e-6)
    assert figures["leg_phase_deg"] == pytest.approx(lock.circular_mean(phases[-loop.LOCK_EDGES:]), abs=1e-9)

    # the snapshot lies where the coil's inner nodes cross, a quarter period before the last edge
    at = figures["snapshot_ns"] * 1e-9
    assert edges[-1] - at == pytest.approx(T_REF / 4, abs=0.6 * T_TANK)
    inner = np.interp(at, time, vectors["v(xcore.xcoil.mid_p)"] - vectors["v(xcore.xcoil.mid_n)"])
    assert inner == pytest.approx(0.0, abs=1e-4)
    mean_last = np.mean(vectors["v(vtune)"][(time >= edges[-2]) & (time <= edges[-1])])
    assert figures["vtune_correction_mv"] * 1e-3 == pytest.approx(TARGET_VTUNE - mean_last, abs=2e-6)
    # C1 and C2 both restart at the fitted vtune, not with the leg's 1 mV across R
    for node in ("vtune", "xcore.xfilter.c1top", "xcore.xfilter.xc1a.1", "xcore.xfilter.xc1e.1", "xcore.xfilter.xc2.1"):
        assert values[node] == pytest.approx(figures["restart_vtune_v"], abs=1e-9)
    assert values["xcore.xfilter.preset_b"] == pytest.approx(1.2)

    # the bias string restarts at its operating point, and each varactor gate's mean on v_varbias
    for node, volts in SETTLED.items():
        assert values[node] == volts
    assert figures["varbias_moved_mv"] == pytest.approx(4.0)
    last = (time >= at - T_REF) & (time <= at)
    for node, side in (("xcore.xvco.vgate_p", 1), ("xcore.xvco.vgate_n", -1)):
        snapshot = np.interp(at, time, vectors[f"v({node})"])
        moved = VARBIAS - np.mean(vectors[f"v({node})"][last])
        assert values[node] - snapshot == pytest.approx(moved, abs=1e-5)
        assert values[node] - snapshot == pytest.approx(0.005 * np.exp(-(at - T_REF / 2) / 20e-9) - side * 0.002,
                                                        abs=2e-4)
    assert figures["gate_offset_mv"] < -1.0

    # every node of the sspd keeps the snapshot, the gates included
    for node in ("xcore.xsspd.gate_p", "xcore.xsspd.gate_n", "xcore.xsspd.hold_p", "xcore.xsspd.xch_p.1",
                 "xcore.xsspd.src_p"):
        assert values[node] == pytest.approx(vectors[f"v({node})"][0])
    assert ".nodeset" not in loop.lock.initial_conditions(values)

    # the coil's inner nodes are left out, and their common-mode voltage moves onto the tank nodes
    assert "xcore.xcoil.mid_p" not in values and "ref_source" not in values and "vdd15" not in values
    assert not any("#" in node for node in values)
    assert values["tank_p"] + values["tank_n"] == pytest.approx(2 * VDD_OSC - 0.02, abs=1e-4)
    assert values["xcore.xdiv1.mst_p"] == pytest.approx(1.09)

    # the moved reference puts the first edge of the restart on the lock point
    first_edge = figures["first_edge_ps"] * 1e-12
    falling = ((180.0 - phase) / 360.0 % 1.0) * T_REF
    assert (first_edge - LATENCY - falling + T_REF / 2) % T_REF - T_REF / 2 == pytest.approx(0.0, abs=0.05e-12)
    tank_at_start = np.interp(at, time, cycles) % 1.0
    reached = 360 * ((tank_at_start + F_TANK * first_edge) % 1.0)
    assert lock.wrap(reached - figures["first_lock_point_deg"]) == pytest.approx(0.0, abs=0.3)

    # the reference path comes from the moment that matches the moved reference
    shift = figures["reference_shift_ps"] * 1e-12
    path = loop.reference_path(vectors)
    moved = loop.slicer_restart(values, path, at - shift)
    assert moved["xcore.xslicer.n1"] == pytest.approx(0.7 + 1e7 * (at - shift), abs=1e-9)
    source_phase = 360 * F_REF_TEST * (at - shift) + alignment["phase"]
    assert moved["ref_in"] == pytest.approx(0.4 * np.sin(np.radians(source_phase)), abs=2e-4)
    assert np.sin(np.radians(phase)) == pytest.approx(np.sin(np.radians(source_phase)), abs=1e-6)
    assert moved["xcore.xsspd.gate_p"] == values["xcore.xsspd.gate_p"]


F_REF_TEST = 1 / T_REF


def test_the_fit_counts_vtune_against_the_varactor_gates():
    # without the gates' offset the fit would put the target where the dip leaves the tank
    for dip in (0.0, 0.005, -0.01):
        vectors, _, _ = first_leg_vectors(gate_dip=dip)
        leg = loop.leg_periods(vectors, VDD, SLOPE, VARBIAS)
        assert leg["target"] == pytest.approx(TARGET_VTUNE, abs=2e-5)
    vectors, _, _ = first_leg_vectors()
    shifted = loop.leg_periods(vectors, VDD, SLOPE, VARBIAS + 0.002)
    assert shifted["target"] - TARGET_VTUNE == pytest.approx(0.002, abs=2e-5)
    with pytest.raises(KeyError):
        del vectors["v(xcore.xvco.vgate_n)"]
        loop.leg_periods(vectors, VDD, SLOPE, VARBIAS)


def test_bias_string_comes_from_the_operating_point():
    operating = dict(SETTLED, vtune=0.6)
    assert loop.bias_string(operating) == SETTLED
    del operating["xcore.v_preset"]
    with pytest.raises(SimulationError):
        loop.bias_string(operating)


def test_restart_with_a_wrong_slope_misses_the_target():
    vectors, _, alignment = first_leg_vectors()
    leg = loop.leg_periods(vectors, VDD, SLOPE / 2, VARBIAS)
    _, _, figures = loop.restart(vectors, VDD, VDD_OSC, alignment, leg, DETECTOR, SETTLED)
    assert abs(figures["restart_vtune_v"] - TARGET_VTUNE) > 2e-4


def test_restart_refuses_a_short_leg_or_missing_gates():
    vectors, _, alignment = first_leg_vectors()
    cut = vectors["time"] < 20e-9
    short = {name: values[cut] for name, values in vectors.items()}
    with pytest.raises(MeasureError):
        loop.leg_periods(short, VDD, SLOPE, VARBIAS)
    del vectors["v(xcore.xsspd.gate_n)"]
    with pytest.raises(SimulationError):
        loop.restart(vectors, VDD, VDD_OSC, alignment, loop.leg_periods(vectors, VDD, SLOPE, VARBIAS), DETECTOR, SETTLED)


def test_detector_zero_adds_the_current_into_c2():
    vectors, _, _ = first_leg_vectors()
    leg = loop.leg_periods(vectors, VDD, SLOPE, VARBIAS)
    edges, phases = leg["edges"], leg["phases"]
    middles = phases[:-1] + lock.wrap(phases[1:] - phases[:-1]) / 2
    plain = loop.detector_zero(vectors, edges, phases, *DETECTOR)
    assert plain == pytest.approx(lock.wrap(middles + 10.0), abs=1e-6)

    # vtune falls as 10 mV e^(-t / 8 ns), so 1 pF gives the detector's current the charge it loses in each period
    charged = loop.detector_zero(vectors, edges, phases, DETECTOR[0], DETECTOR[1], 1e-12)
    drawn = 1e-12 * 0.01 * np.diff(np.exp(-edges / 8e-9)) / np.diff(edges)
    moved = lock.wrap(charged - plain)
    assert moved == pytest.approx(np.degrees(drawn / DETECTOR[0]), rel=0.01)
    assert moved[0] < -1.0


def test_edge_levels_drop_the_tank_ripple():
    time = grid(20e-9)
    values = 0.62 + 1e5 * time + 0.005 * np.sin(2 * np.pi * F_TANK * time + 0.7)
    levels = loop.edge_levels(time, values, np.array([2e-9, 6.03e-9, 10.01e-9]))
    assert levels == pytest.approx(0.62 + 1e5 * np.array([2e-9, 6.03e-9, 10.01e-9]), abs=2e-5)


# the model's start after the step

def rippled(time, level, slope=0.0, phase=0.0, edge=4e-9):
    """A level that moves at slope through edge, with 5 mV of the tank's ripple on it."""
    return level + slope * (time - edge) + 0.005 * np.cos(2 * np.pi * F_TANK * time + phase)


def ripple_waves(stop=8e-9, vtune=0.6712, c1=0.6705):
    time = grid(stop, 3e-12)
    return Waves(time, {"v(vtune)": rippled(time, vtune, slope=2e7),
                        "v(xcore.xfilter.c1top)": rippled(time, c1, phase=0.3)})


def test_the_step_start_is_the_level_under_the_tank_ripple():
    waves = ripple_waves()
    # the ripple peaks on the edge, so a point read there is 5 mV high
    assert np.interp(4e-9, waves.time, waves["v(vtune)"]) == pytest.approx(0.6762, abs=1e-4)
    vtune, c1 = loop.step_start(waves, 4e-9)
    assert vtune == pytest.approx(0.6712, abs=5e-5)
    assert c1 == pytest.approx(0.6705, abs=5e-5)

    # the other way round, with vtune below C1
    vtune, c1 = loop.step_start(ripple_waves(vtune=0.6705, c1=0.6712), 4e-9)
    assert (vtune, c1) == pytest.approx((0.6705, 0.6712), abs=5e-5)


def test_the_step_start_is_centred_on_the_edge():
    # vtune climbs 20 mV/ns, so a window from the edge on would read 1.25 mV high
    waves = ripple_waves()
    for edge in (3.0e-9, 4.0e-9, 5.017e-9):
        vtune, _ = loop.step_start(waves, edge)
        assert vtune == pytest.approx(0.6712 + 2e7 * (edge - 4e-9), abs=5e-5)


def test_the_step_start_refuses_a_garbled_or_short_run():
    waves = ripple_waves()
    waves["v(vtune)"][1000] = np.nan
    with pytest.raises(MeasureError):
        loop.step_start(waves, 4e-9)
    with pytest.raises(MeasureError):
        loop.step_start(ripple_waves(stop=4.03e-9), 4e-9)


# the loop's own gains after the step

def periods(kpd=3.2e-6, kvco=215e6, count=39):
    phase = np.radians(10.0) * np.exp(-np.arange(count) / 6) * np.cos(np.arange(count) / 5)
    vtune = 0.67 + 0.004 * np.exp(-np.arange(count) / 9)
    current = 0.2e-6 - kpd * phase
    frequency = 8e9 + kvco * (vtune - 0.67)
    return current, frequency, vtune, phase


def test_the_gains_are_the_periods_own():
    assert loop.gains_from_periods(*periods()) == pytest.approx((3.2e-6, 215e6), rel=1e-6)
    assert loop.gains_from_periods(*periods(kpd=2.1e-6, kvco=172e6)) == pytest.approx((2.1e-6, 172e6), rel=1e-6)


def test_the_gains_refuse_short_garbled_or_flat_periods():
    current, frequency, vtune, phase = periods()
    with pytest.raises(MeasureError):
        loop.gains_from_periods(current[:3], frequency[:3], vtune[:3], phase[:3])
    with pytest.raises(MeasureError):
        loop.gains_from_periods(current, frequency[:-1], vtune, phase)
    with pytest.raises(MeasureError):
        loop.gains_from_periods(np.append(current[:-1], np.nan), frequency, vtune, phase)
    with pytest.raises(MeasureError):
        loop.gains_from_periods(current, frequency, np.full_like(vtune, 0.67), phase)


def test_trajectory_gains_from_a_stepped_restart():
    """A restart whose detector current and vtune follow its phase at 3 uA/rad and 190 MHz/V, with no C2."""
    kpd, kvco, resistor = 3e-6, 190e6, 1e4
    decay = 12e-9
    first = FIRST
    moment = loop.step_moment(reference_phase(first), first)
    edges = first + STEP_SHIFT + T_REF * np.arange(loop.SETTLE_PERIODS + 1, loop.SETTLE_PERIODS + 1 + loop.STEP_PERIODS)
    opening = LOCK + 10.0 * np.exp(-(edges - moment) / decay)

    def across(time):
        # in each period, R carries Kpd times the phase at its opening edge, against the lock
        index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 1)
        return -kpd * np.radians(opening[index] - LOCK) * resistor * (time > edges[0])

    waves, moment = restart_run(first, after_step=lambda elapsed: 10.0 * np.exp(-elapsed / decay), across=across,
                                kvco=kvco)
    rises, _, (after, phases) = loop.restart_edges(waves, VDD, moment)
    assert after == pytest.approx(edges, abs=0.1e-12)
    figures = loop.trajectory_gains(waves, rises, after, phases, resistor, 0.0)
    assert figures["step_loop_kpd_ua_per_rad"] == pytest.approx(3.0, rel=0.005)
    assert figures["step_loop_kvco_mhz_per_v"] == pytest.approx(190.0, rel=0.005)


# ngspice failure guards

def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


class RawSession:
    """Stands in for ngspice: each run writes the raw file named in its control lines from a generator."""

    vdd = VDD
    vdd_osc = VDD_OSC

    def __init__(self, folder, generator):
        self.folder = folder
        self.generator = generator
        self.runs = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def run(self, name, circuit, control):
        self.runs.append((name, 60.0))
        self.controls = getattr(self, "controls", []) + [" ".join(control)]
        analysis = next(line for line in control if line.startswith("tran "))
        stop = float(analysis.split()[2])
        target = next(line.split()[1] for line in control if line.startswith("write "))
        self.generator(self.folder / target, name, circuit, stop)
        return ""

    def cpu_minutes(self):
        return sum(seconds for _, seconds in self.runs) / 60


def short_raw(path, name, circuit, stop):
    time = np.linspace(0, stop / 2, 50)
    write_raw(path, {"time": time, "v(tank_p)": time, "v(tank_n)": time, "v(vtune)": time, "v(ref_clk)": time})


def missing_vector_raw(path, name, circuit, stop):
    time = np.linspace(0, stop, 50)
    write_raw(path, {"time": time, "v(tank_p)": time, "v(tank_n)": time, "v(ref_clk)": time})


def truncated_raw(path, name, circuit, stop):
    time = np.linspace(0, stop, 50)
    write_raw(path, {"time": time, "v(tank_p)": time, "v(tank_n)": time, "v(vtune)": time, "v(ref_clk)": time},
              points=80)


def no_raw(path, name, circuit, stop):
    pass


@pytest.mark.parametrize("generator", [short_raw, missing_vector_raw, truncated_raw, no_raw])
def test_a_broken_run_is_an_error(tmp_path, generator):
    with pytest.raises(SimulationError):
        loop.read_all(RawSession(tmp_path, generator), "first_leg", "", 10e-9)


def test_op_limits_switch_off_the_transient_operating_point():
    words = loop.OP_LIMITS[0].split()
    assert words[0] == "optran" and len(words) == 7 and float(words[4]) == 0.0


# the whole mode on a stub session

class StubSession(RawSession):
    """Answers every run of the loop mode with synthetic waves: an oscillator that tunes at 190 MHz/V."""

    def __init__(self, folder):
        super().__init__(folder, self.generate)
        self.stops = []
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(SSPD_NETLIST)

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
        self.runs.append((name, 60.0))
        assert list(setup) == list(loop.OP_LIMITS)
        if name == "open_loop":
            assert "xtie_high" in circuit and ".ic v(xcore.xsspd.tail)=1.18" in circuit
            assert ".ic v(xcore.xfilter.xc1a.1)=0.6\n" in circuit
            time = grid(stop)
            vectors = dict(tank(7.9937e9 * time + 0.1))
            vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
            vectors["v(fdiv)"] = square(time, 0.8e-9 + T_REF / 2)
            vectors["v(vtune)"] = np.full_like(time, 0.605)
            vectors["v(ref_in)"] = 0.4 * np.sin(2 * np.pi * time / T_REF + np.pi / 2)
            vectors["v(xcore.xslicer.xcin.1)"] = vectors["v(ref_in)"]
            vectors["v(xcore.xslicer.n1)"] = 0.7 + 1e7 * time
            vectors.update(converter_waves(time, -0.110, -0.113))
            assert set(save) >= {"v(ref_in)", "v(xcore.xslicer.n1)", "v(xcore.xslicer.xcin.1)", "v(vtune)"}
            assert set(save) >= set(converter_waves(time, 0.0, 0.0))
            self.open = circuit
            return Waves(time, vectors)
        if name == "restart_probe":
            assert stop == loop.PROBE and ".ic v(tank_p)=" in circuit and "bref" not in circuit
            time = grid(stop)
            # the tank steps 1.5 ps ahead of the first leg's continuation
            return Waves(time, dict(tank(F_TANK * (time + 1.5e-12) + 0.5)))
        if name == "restarted_leg":
            radians = float(re.search(r"^bref ref_source 0 v=.*\+(\S+)\)$", circuit, re.M)[1])
            first = ((180.0 - np.degrees(radians)) / 360.0 % 1.0) * T_REF + LATENCY
            assert stop == pytest.approx(first + 44 * T_REF + loop.MARGIN, abs=1e-13)
            assert ".save v(tank_p)" in circuit and ".ic v(xcore.xfilter.c1top)=" in circuit
            assert ".ic v(xcore.xsspd.gate_p)=" in circuit and ".ic v(xcore.xsspd.src_p)=" in circuit
            waves, _ = restart_run(first, across=lambda time: 1e-3 + 0 * time, ripple=0.005, kvco=SLOPE)
            self.stops.append(waves.time[-1])
            return waves
        raise AssertionError(f"unexpected run {name}")

    def op(self, name, circuit, save):
        self.runs.append((name, 60.0))
        assert name == "enabled"
        assert "xtie_ss ss_en vdd12 vss sg13g2_tiehi" in circuit and "xtie_fll fll_en vdd12 vss sg13g2_tiehi" in circuit
        assert "v(xsspd.tail)" in save and "v(xsspd.xca_p.1)" not in save
        return {vector: 1.18 for vector in save}

    def generate(self, path, name, circuit, stop):
        if name.startswith("operating_point"):
            write_raw(path, {"time": np.array([0.0, stop]), "v(tank_p)": np.full(2, 1.45), "v(tank_n)": np.full(2, 1.55),
                             "v(vtune)": np.full(2, 0.6), "v(xcore.xfilter.c1top)": np.full(2, 0.6),
                             "v(xcore.xfilter.xc1a.1)": np.full(2, 0.6), "v(ref_in)": np.full(2, 0.4),
                             "v(xcore.xslicer.xcin.1)": np.full(2, 0.4),
                             "v(xcore.xslicer.n1)": np.full(2, 0.7),
                             "v(xcore.div3_p)": np.full(2, 0.29), "v(xcore.div3_n)": np.full(2, 0.94),
                             "v(xcore.xcmos.sense_p)": np.full(2, 0.30), "v(xcore.xcmos.sense_n)": np.full(2, 0.92),
                             "v(ref_clk)": np.full(2, VDD), "v(tie_high)": np.full(2, VDD), "v(vdd15)": np.full(2, VDD_OSC),
                             "v(xcore.xsspd.tail)": np.full(2, 0.77), "v(xcore.xsspd.xca_p.1)": np.full(2, 1.45),
                             "v(xcore.xsspd.hold_p)": np.full(2, 0.4), "v(xcore.xsspd.hold_n)": np.full(2, 0.4),
                             **{f"v({node})": np.full(2, volts) for node, volts in SETTLED.items()}})
        elif name == "first_leg":
            delay, phase = re.search(r"sin\(0 0\.4 \S+ (\S+) 0 (\S+)\)", circuit).groups()
            assert float(delay) == 0.0
            first = (180.0 - float(phase)) / 360.0 * T_REF + LATENCY
            assert stop == pytest.approx(first + loop.FIRST_PERIODS * T_REF + loop.FIRST_MARGIN, abs=1e-13)
            assert ".ic v(ss_en)" not in circuit and ".ic v(vdd15)" not in circuit
            assert ".ic v(xcore.xfilter.xc1a.1)=0.63" in circuit
            # the converter's coupling capacitors start charged as the open run left them
            assert ".ic v(xcore.xcmos.sense_p)=0.18\n" in circuit and ".ic v(xcore.xcmos.sense_n)=0.827\n" in circuit
            # the sspd starts enabled, its attenuator's tank plate as the open deck left it
            assert ".ic v(xcore.xsspd.tail)=1.18" in circuit and ".ic v(xcore.xsspd.xca_p.1)=1.45" in circuit
            # the slicer's state one reference period into the open-loop run, at the same phase
            moment = T_REF * (1 + (float(phase) - 90.0) / 360)
            inner = float(re.search(r"\.ic v\(xcore\.xslicer\.xcin\.1\)=(\S+)", circuit)[1])
            coupled = float(re.search(r"\.ic v\(xcore\.xslicer\.n1\)=(\S+)", circuit)[1])
            assert inner == pytest.approx(0.4 * np.sin(np.radians(float(phase))), abs=1e-5)
            assert coupled == pytest.approx(0.7 + 1e7 * moment, abs=1e-6)
            vectors, _, _ = first_leg_vectors(float(phase), stop)
            self.stops.append(vectors["time"][-1])
            write_raw(path, vectors)
        else:
            raise AssertionError(f"unexpected run {name}")


def test_the_mode_assembles_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "band_and_tail", lambda session: (13, 16, ".nodeset v(xbias.na)=0.7\n", 0.9))
    monkeypatch.setattr(loop, "tuning_slopes", lambda session, band, tail, vtune, guess, swing: (SLOPE, SLOPE))
    monkeypatch.setattr(loop, "settle_slicer", lambda session: ".ic v(xcore.xslicer.ctl)=0.6\n")
    held = tuple(np.linspace(-0.35, 0.35, 9))
    seen = {}

    def block_parameters(session, band, tail, vtune, points, guess, start):
        seen["blocks"] = (band, tail, vtune)
        # the tank starts at the trimmed swing, as in the tuning slopes' deck
        assert points == loop.DETECTOR_POINTS and guess.startswith(".nodeset")
        assert start == pytest.approx(loop.oscillator.kick(0.9, F_TANK))
        return Parameters(kvco=190e6, amplitude=0.34, gm_curve=GmCurve(held, tuple(-18e-6 * np.asarray(held))),
                          d_ratio=0.49, r=9e3, c1=16e-12, c2=0.84e-12, pump_up=80e-6, pump_down=83e-6,
                          dz_narrow_lead=4e-9, dz_narrow_lag=4e-9, dz_wide_lead=4e-9, dz_wide_lag=4e-9,
                          vtune_lock=vtune), -170.0

    monkeypatch.setattr(loop.step, "block_parameters", block_parameters)
    session = StubSession(tmp_path)
    figures = loop.run(session)
    for name in ("vco_cycles_last20", "phase_wander_deg", "helper_pulses_last20", "power_mw", "cpu_min",
                 "start_error_mhz", "start_phase_deg", "ref_drift_ps", "lock_point_deg", "settle_spread_deg",
                 "gain_ratio", "lock_point_difference_deg", "transistor_ns"):
        assert np.isfinite(figures[name]), name
    assert figures["vco_cycles_last20"] == 640
    assert figures["helper_pulses_last20"] == 0
    assert figures["power_mw"] == pytest.approx(24.0, rel=1e-6)
    # 1 mV across R of 9 kohm at this Kpd is the lock point's offset from the settling phases
    kpd = 0.34 * 18e-6 * 0.49
    assert figures["lock_point_deg"] == pytest.approx(LOCK + np.degrees(1e-3 / 9e3 / kpd), abs=0.05)
    assert figures["settle_spread_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["start_phase_deg"] == pytest.approx(lock.wrap(LOCK + 10.0 * np.exp(-(T_REF / 4 + LATENCY) / 12e-9)
                                                                 - figures["lock_point_deg"]), abs=0.1)
    assert figures["restart_vtune_v"] == pytest.approx(TARGET_VTUNE, abs=1e-4)
    assert figures["restart_jump_ps"] == pytest.approx(figures["tank_rise_ps"] - (T_TANK / 2 - 1.5e-12) * 1e12, abs=0.01)
    assert figures["cpu_min"] == pytest.approx(len(session.runs))
    simulated = loop.STEP + loop.OPEN_STOP + loop.PROBE + sum(session.stops)
    assert figures["transistor_ns"] == pytest.approx(1e9 * simulated, rel=1e-6)
    assert (tmp_path / "lock_trace.csv").exists() and (tmp_path / "step_trace.csv").exists()
    assert len((tmp_path / "lock_trace.csv").read_text().splitlines()) == 46
    # the blocks are measured at the preset, which the open run's 7.9937 GHz at 0.605 V gives
    assert seen["blocks"] == (13, 16, pytest.approx(0.605 + (F_TANK - 7.9937e9) / SLOPE))
    assert figures["preset_vtune_v"] == pytest.approx(0.605 + (F_TANK - 7.9937e9) / SLOPE)
    assert figures["first_placed_deg"] == pytest.approx(-170.0)
    # the open deck runs the sspd enabled and the helper pump off
    instance = next(line for line in session.open.splitlines() if line.startswith("xcore "))
    ports = dict(zip(loop.deck.CORE_PORTS.split(), instance.split()[1:-1]))
    assert (ports["ss_en"], ports["fll_en"]) == ("tie_high", "tie_low")
    assert figures["step_model_start_deg"] == pytest.approx(figures["start_phase_deg"], abs=1e-9)
    assert 0 <= figures["step_mismatch_pct"] < 1e3
    assert (tmp_path / "step_trace.csv").read_text().startswith("time_ns,phase_deg,model_phase_deg\n")
    assert figures["step_time_ns"] > figures["first_edge_ps"] * 1e-3 + 16
    # the model starts from vtune and C1 under the tank's ripple, which is 5 mV at its trough on the edge
    edge = float((tmp_path / "step_trace.csv").read_text().splitlines()[1].split(",")[0]) * 1e-9
    elapsed = edge - figures["step_time_ns"] * 1e-9
    level = 0.62 - 10.0 / 12e-9 * np.exp(-elapsed / 12e-9) / 360 / SLOPE
    assert level < 0.61
    assert figures["step_start_vtune_v"] == pytest.approx(level, abs=5e-5)
    assert figures["step_start_c1_v"] == pytest.approx(level - 1e-3, abs=5e-5)
    assert figures["step_loop_kvco_mhz_per_v"] == pytest.approx(SLOPE / 1e6, rel=0.005)
    assert figures["step_start_frequency_mhz"] == pytest.approx(SLOPE / 1e6 * (level - figures["settle_vtune_lock_v"]),
                                                                abs=0.02)

def test_tuning_slopes_give_the_chord_from_0v6_and_the_local_slope(monkeypatch):
    def curve(vtune):
        return 7.9e9 + 150e6 * (vtune - 0.6) + 200e6 * (vtune - 0.6) ** 2

    def simulate(session, name, points, settle, window, guess):
        assert [round(point[2], 4) for point in points] == [0.6, 0.645, 0.695]
        return [(curve(point[2]), 0.8 + point[2] / 10) for point in points]

    monkeypatch.setattr(loop.oscillator, "simulate", simulate)
    chord, local = loop.tuning_slopes(None, 12, 18, 0.67, "", 0.9)
    assert local == pytest.approx(150e6 + 400e6 * 0.07, rel=1e-9)
    assert chord == pytest.approx((curve(0.695) + curve(0.645) - 2 * curve(0.6)) / 2 / 0.07, rel=1e-9)


def test_slicer_state_at_the_start_phase():
    time = np.linspace(0.0, loop.SLICER_SETTLE, 300001)
    ripple = 0.6 + 0.03 * np.cos(2 * np.pi * loop.F_REF * time + 0.4)
    ramp = 0.63 + 1e4 * time
    values = loop.slicer_state(time, {"avg": ripple, "ctl": ramp}, loop.SLICER_SETTLE)
    assert values["avg"] == pytest.approx(0.6 + 0.03 * np.cos(0.4), abs=1e-5)
    assert values["ctl"] == pytest.approx(0.63 + 1e4 * (loop.SLICER_SETTLE - 1.5 / loop.F_REF), abs=1e-7)


# lock plot with the reference step

def plot_tool():
    import importlib.util

    spec = importlib.util.spec_from_file_location("plot_lock", loop.deck.ROOT / "tools" / "plot_lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_lock_plot_marks_the_step_inside_the_trace(restarted, tmp_path):
    waves, moment, _, (before, before_phases), (edges, phases) = restarted
    loop.write_traces(tmp_path, np.concatenate([before, edges]), np.concatenate([before_phases, phases]), waves)
    tool = plot_tool()
    arguments = [str(tmp_path / "lock_trace.csv"), str(tmp_path / "lock.png"), "--lock-point", str(LOCK),
                 "--commit", "abc1234", "--corner", "tt"]
    assert tool.main(arguments + ["--step-ns", f"{moment * 1e9:.4f}"]) == 0
    assert (tmp_path / "lock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    (tmp_path / "lock.png").unlink()
    assert tool.main(arguments + ["--step-ns", "500"]) == 1
    assert not (tmp_path / "lock.png").exists()
