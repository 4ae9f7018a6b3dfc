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


def settling_step(first_edge, tau=12e-9):
    return lambda time: LOCK + 10.0 * np.exp(-np.maximum(time - first_edge, 0) / tau)


# lock figures of the restarted leg

@pytest.fixture(scope="module")
def settled():
    first = 1.06e-9
    stop = first + 31 * T_REF + loop.MARGIN
    waves = closed_leg(stop, first, settling_step(first))
    figures, edges, phases = loop.lock_figures(waves, VDD, VDD_OSC, LOCK)
    return waves, figures, edges, phases, first


def test_lock_figures_of_a_settling_step(settled):
    _, figures, edges, _, first = settled
    assert len(edges) == 32
    assert figures["vco_cycles_last20"] == 640
    assert figures["helper_pulses_last20"] == 0
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 1.5 * 8, rel=1e-6)
    assert figures["start_phase_deg"] == pytest.approx(10.0, abs=0.05)
    expected = 10.0 * (np.exp(-11 * T_REF / 12e-9) - np.exp(-31 * T_REF / 12e-9))
    assert figures["phase_wander_deg"] == pytest.approx(expected, abs=0.02)
    assert figures["ref_drift_ps"] == pytest.approx(0.0, abs=0.01)
    assert abs(lock.wrap(figures["lock_phase_deg"] - LOCK)) < 1.0


def test_start_phase_is_taken_against_the_first_legs_lock_point(settled):
    waves, _, _, _, _ = settled
    figures, _, _ = loop.lock_figures(waves, VDD, VDD_OSC, LOCK + 3.0)
    assert figures["start_phase_deg"] == pytest.approx(7.0, abs=0.05)


def test_a_pump_pulse_and_a_slip_are_counted(settled):
    waves, _, edges, _, _ = settled
    pulsed = Waves(waves.time, dict(waves))
    up = np.zeros_like(waves.time)
    up[(waves.time > edges[-5]) & (waves.time < edges[-5] + 100e-12)] = VDD
    pulsed["v(up)"] = up
    figures, _, _ = loop.lock_figures(pulsed, VDD, VDD_OSC, LOCK)
    assert figures["helper_pulses_last20"] == 1

    # one tank cycle slipped in the judged window
    first = 1.06e-9
    stop = first + 31 * T_REF + loop.MARGIN
    slip = lambda time: settling_step(first)(time) + 360.0 * np.clip((time - first - 20.2 * T_REF) / (0.6 * T_REF), 0, 1)
    figures, _, _ = loop.lock_figures(closed_leg(stop, first, slip), VDD, VDD_OSC, LOCK)
    assert figures["vco_cycles_last20"] == 641


def test_count_window_with_the_lock_across_a_crossing():
    # the crossings move from just after the sampling edges to just before them over the window
    first = 1.06e-9
    stop = first + 31 * T_REF + loop.MARGIN
    start = first + 11 * T_REF
    across = lambda time: -0.2 + 0.4 * np.clip((time - start) / (20 * T_REF), 0, 1)
    figures, _, phases = loop.lock_figures(closed_leg(stop, first, across), VDD, VDD_OSC, 0.0)
    assert phases[-21] < 0 < phases[-1]
    assert figures["vco_cycles_last20"] == 640


def test_reference_drift_inside_the_window(settled):
    waves, _, edges, _, first = settled
    drifting = Waves(waves.time, dict(waves))
    # the sampling edge comes 2 ps later by the end of the run
    late = square(waves.time, first + 2e-12 * waves.time / waves.time[-1])
    drifting["v(ref_clk)"] = late
    figures, _, _ = loop.lock_figures(drifting, VDD, VDD_OSC, LOCK)
    assert figures["ref_drift_ps"] == pytest.approx(2.0 * 20 * T_REF / waves.time[-1], abs=0.05)


def test_sampling_edges_are_the_falling_ones():
    time = np.arange(0, 10e-9, 1e-12)
    edges = loop.sampling_edges(time, square(time, 1e-9), VDD)
    assert edges[:2] == pytest.approx([1e-9, 5e-9], abs=1e-15)


def test_traces_mark_the_judged_edges(settled, tmp_path):
    waves, _, edges, phases, _ = settled
    loop.write_traces(tmp_path, edges, phases, waves)
    rows = (tmp_path / "lock_trace.csv").read_text().splitlines()
    assert rows[0] == "time_ns,phase_deg,vtune_v,judged"
    assert len(rows) == 33
    assert [row.split(",")[3] for row in rows[1:]] == ["0"] * 11 + ["1"] * 21
    assert float(rows[1].split(",")[1]) == pytest.approx(lock.wrap(LOCK + 10.0), abs=0.05)


# first leg and restart

def test_first_alignment_places_the_edge_on_fdiv_at_the_guessed_phase():
    time = grid(loop.OPEN_STOP)
    cycles = F_TANK * time + 0.3
    fdiv_rise = 0.77e-9
    vectors = {name: values for name, values in tank(cycles).items()}
    vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
    vectors["v(fdiv)"] = square(time, fdiv_rise + T_REF / 2)
    alignment = loop.first_alignment(Waves(time, vectors), VDD)
    assert alignment["latency"] == pytest.approx(LATENCY, abs=1e-15)
    assert alignment["delay"] == 0.0
    # the source falls through zero where its phase reaches 180 degrees
    falling = (180.0 - alignment["phase"]) / 360.0 * T_REF
    assert alignment["edge"] == pytest.approx(falling + LATENCY)
    assert alignment["edge"] - fdiv_rise == pytest.approx(-alignment["fdiv_offset"])
    assert abs(alignment["fdiv_offset"]) <= T_TANK / 2
    phase = 360 * ((F_TANK * alignment["edge"] + 0.3) % 1.0)
    assert lock.wrap(phase - loop.LOCK_GUESS_DEG - loop.START_ERROR_DEG) == pytest.approx(0.0, abs=0.05)


def test_first_alignment_refuses_an_early_fdiv():
    time = grid(loop.OPEN_STOP)
    vectors = dict(tank(F_TANK * time))
    vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
    vectors["v(fdiv)"] = square(time, 0.1e-9 + T_REF / 2)
    with pytest.raises(MeasureError):
        loop.first_alignment(Waves(time, vectors), VDD)


def test_first_alignment_needs_fdiv():
    time = grid(loop.OPEN_STOP)
    vectors = dict(tank(F_TANK * time))
    vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
    vectors["v(fdiv)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        loop.first_alignment(Waves(time, vectors), VDD)


SLOPE = 190e6
TARGET_VTUNE = 0.62


def first_leg_vectors(phase=120.0, stop=None, step=1e-12):
    """A first leg whose vtune decays onto 0.62 V + 4 mV and whose tank follows it with 190 MHz/V."""
    first_edge = (180.0 - phase) / 360.0 * T_REF + LATENCY
    stop = stop or first_edge + loop.FIRST_PERIODS * T_REF + loop.MARGIN
    time = grid(stop, step)
    vtune = TARGET_VTUNE + 0.004 + 0.01 * np.exp(-time / 8e-9)
    frequency = F_TANK + SLOPE * (vtune - TARGET_VTUNE)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time)))) + 0.2
    vectors = tank(cycles)
    vectors.update({
        "time": time,
        "v(vtune)": vtune,
        "v(xcore.xfilter.c1top)": vtune - 0.001,
        "v(xcore.xfilter.xc1a.1)": vtune - 0.001,
        "v(xcore.xfilter.xc2.1)": vtune,
        "v(ref_clk)": square(time, first_edge),
        "v(vdd15)": np.full_like(time, VDD_OSC),
        "v(ref_source)": np.zeros_like(time),
        "v(xcore.xdiv1.mst_p)": np.full_like(time, 1.09),
        "xcore.xvco.xm1#dbody": np.zeros_like(time),
    })
    return vectors, cycles, {"delay": 0.0, "phase": phase}


# 1 mV across R of 10 kohm, and no C2, is 0.1 uA: ten degrees at this Kpd
DETECTOR = (1e-7 / np.radians(10.0), 1e4, 0.0)


def test_restart_from_the_first_leg():
    vectors, cycles, alignment = first_leg_vectors()
    leg = loop.leg_periods(vectors, VDD, SLOPE)
    values, phase, figures = loop.restart(vectors, VDD, VDD_OSC, alignment, leg, DETECTOR)
    time = vectors["time"]
    assert figures["restart_vtune_v"] == pytest.approx(TARGET_VTUNE, abs=2e-5)
    assert figures["start_error_mhz"] < 0.01

    edges = loop.sampling_edges(time, vectors["v(ref_clk)"], VDD)
    rises = loop.tank_rises(time, vectors["v(tank_p)"], vectors["v(tank_n)"])
    phases = lock.tank_phase(rises, edges[edges < rises[-2]])
    middles = phases[:-1] + lock.wrap(phases[1:] - phases[:-1]) / 2
    assert figures["lock_point_deg"] == pytest.approx(lock.circular_mean(middles[loop.FIT_FROM:] + 10.0), abs=1e-6)
    assert figures["leg_phase_deg"] == pytest.approx(lock.circular_mean(phases[-loop.LOCK_EDGES:]), abs=1e-9)

    # the snapshot lies where the coil's inner nodes cross, a quarter period before the last edge
    at = figures["snapshot_ns"] * 1e-9
    assert edges[-1] - at == pytest.approx(T_REF / 4, abs=0.6 * T_TANK)
    inner = np.interp(at, time, vectors["v(xcore.xcoil.mid_p)"] - vectors["v(xcore.xcoil.mid_n)"])
    assert inner == pytest.approx(0.0, abs=1e-4)
    mean_last = np.mean(vectors["v(vtune)"][(time >= edges[-2]) & (time <= edges[-1])])
    assert figures["vtune_correction_mv"] * 1e-3 == pytest.approx(TARGET_VTUNE - mean_last, abs=2e-6)
    # C1 and C2 both restart at the fitted vtune, not with the leg's 1 mV across R
    for node in ("vtune", "xcore.xfilter.c1top", "xcore.xfilter.xc1a.1", "xcore.xfilter.xc2.1"):
        assert values[node] == pytest.approx(figures["restart_vtune_v"], abs=1e-9)

    # the coil's inner nodes are left out, and their common-mode voltage moves onto the tank nodes
    assert "xcore.xcoil.mid_p" not in values and "ref_source" not in values and "vdd15" not in values
    assert not any("#" in node for node in values)
    assert values["tank_p"] + values["tank_n"] == pytest.approx(2 * VDD_OSC - 0.02, abs=1e-4)
    assert values["xcore.xdiv1.mst_p"] == pytest.approx(1.09)

    # the moved reference puts the first edge of the restart 10 degrees after the lock point
    first_edge = figures["first_edge_ps"] * 1e-12
    falling = ((180.0 - phase) / 360.0 % 1.0) * T_REF
    assert (first_edge - LATENCY - falling + T_REF / 2) % T_REF - T_REF / 2 == pytest.approx(0.0, abs=0.05e-12)
    tank_at_start = np.interp(at, time, cycles) % 1.0
    reached = 360 * ((tank_at_start + F_TANK * first_edge) % 1.0)
    assert lock.wrap(reached - figures["lock_point_deg"]) == pytest.approx(loop.START_ERROR_DEG, abs=0.3)


def test_restart_with_a_wrong_slope_misses_the_target():
    vectors, _, alignment = first_leg_vectors()
    _, _, figures = loop.restart(vectors, VDD, VDD_OSC, alignment, loop.leg_periods(vectors, VDD, SLOPE / 2), DETECTOR)
    assert abs(figures["restart_vtune_v"] - TARGET_VTUNE) > 2e-4


def test_restart_refuses_a_short_leg():
    vectors, _, alignment = first_leg_vectors()
    cut = vectors["time"] < 20e-9
    short = {name: values[cut] for name, values in vectors.items()}
    with pytest.raises(MeasureError):
        loop.leg_periods(short, VDD, SLOPE)


def test_detector_zero_adds_the_current_into_c2():
    vectors, _, _ = first_leg_vectors()
    leg = loop.leg_periods(vectors, VDD, SLOPE)
    edges, phases = leg["edges"], leg["phases"]
    middles = phases[:-1] + lock.wrap(phases[1:] - phases[:-1]) / 2
    plain = loop.detector_zero(vectors, edges, phases, *DETECTOR)
    assert plain == pytest.approx(lock.wrap(middles + 10.0), abs=1e-6)

    # vtune falls as 10 mV e^(-t / 8 ns), so 1 pF takes 1.25 uA e^(-t / 8 ns) from the detector's current
    charged = loop.detector_zero(vectors, edges, phases, DETECTOR[0], DETECTOR[1], 1e-12)
    centres = (edges[:-1] + edges[1:]) / 2
    drawn = -1e-12 * 0.01 / 8e-9 * np.exp(-centres / 8e-9)
    moved = lock.wrap(charged - plain)
    assert moved[1:-1] == pytest.approx(np.degrees(drawn / DETECTOR[0])[1:-1], rel=0.15)
    assert moved[3] < -1.0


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

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
        self.runs.append((name, 60.0))
        assert list(setup) == list(loop.OP_LIMITS)
        if name == "open_loop":
            time = grid(stop)
            vectors = dict(tank(7.9937e9 * time + 0.1))
            vectors["v(ref_clk)"] = square(time, T_REF / 4 + LATENCY)
            vectors["v(fdiv)"] = square(time, 0.8e-9 + T_REF / 2)
            vectors["v(ref_in)"] = 0.4 * np.sin(2 * np.pi * time / T_REF + np.pi / 2)
            vectors["v(xcore.xslicer.xcin.1)"] = vectors["v(ref_in)"]
            vectors["v(xcore.xslicer.n1)"] = 0.7 + 1e7 * time
            assert set(save) >= {"v(ref_in)", "v(xcore.xslicer.n1)", "v(xcore.xslicer.xcin.1)"}
            return Waves(time, vectors)
        if name == "restart_probe":
            assert stop == loop.PROBE and ".ic v(tank_p)=" in circuit
            time = grid(stop)
            # the tank steps 1.5 ps ahead of the first leg's continuation
            return Waves(time, dict(tank(F_TANK * (time + 1.5e-12) + 0.5)))
        if name == "restarted_leg":
            phase = float(re.search(r"sin\(0 0\.4 \S+ 0 0 (\S+)\)", circuit)[1])
            first = ((180.0 - phase) / 360.0 % 1.0) * T_REF + LATENCY
            assert ".save v(tank_p)" in circuit and ".ic v(xcore.xfilter.c1top)=" in circuit
            return closed_leg(stop, first, settling_step(first, tau=6e-9))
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
                             "v(ref_clk)": np.full(2, VDD), "v(ss_en)": np.zeros(2), "v(vdd15)": np.full(2, VDD_OSC),
                             "v(xcore.xsspd.tail)": np.full(2, 0.77), "v(xcore.xsspd.xca_p.1)": np.full(2, 1.45)})
        elif name == "first_leg":
            delay, phase = re.search(r"sin\(0 0\.4 \S+ (\S+) 0 (\S+)\)", circuit).groups()
            assert float(delay) == 0.0
            assert ".ic v(ss_en)" not in circuit and ".ic v(vdd15)" not in circuit
            assert ".ic v(xcore.xfilter.xc1a.1)=0.63" in circuit
            # the sspd starts enabled, its attenuator's tank plate as the open deck left it
            assert ".ic v(xcore.xsspd.tail)=1.18" in circuit and ".ic v(xcore.xsspd.xca_p.1)=1.45" in circuit
            # the slicer's state one reference period into the open-loop run, at the same phase
            moment = T_REF * (1 + (float(phase) - 90.0) / 360)
            inner = float(re.search(r"\.ic v\(xcore\.xslicer\.xcin\.1\)=(\S+)", circuit)[1])
            coupled = float(re.search(r"\.ic v\(xcore\.xslicer\.n1\)=(\S+)", circuit)[1])
            assert inner == pytest.approx(0.4 * np.sin(np.radians(float(phase))), abs=1e-5)
            assert coupled == pytest.approx(0.7 + 1e7 * moment, abs=1e-6)
            vectors, _, _ = first_leg_vectors(float(phase), stop)
            write_raw(path, vectors)
        else:
            raise AssertionError(f"unexpected run {name}")


def test_the_mode_assembles_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "band_and_tail", lambda session: (13, 16, ".nodeset v(xbias.na)=0.7\n", 0.9))
    monkeypatch.setattr(loop, "tuning_slopes", lambda session, band, tail, vtune, guess, swing: (SLOPE, SLOPE))
    monkeypatch.setattr(loop, "settle_slicer", lambda session: ".ic v(xcore.xslicer.ctl)=0.6\n")
    held = tuple(np.linspace(-0.35, 0.35, 9))
    seen = {}

    def block_parameters(session, band, tail, vtune, points):
        seen["blocks"] = (band, tail, vtune)
        assert points == loop.DETECTOR_POINTS
        return Parameters(kvco=190e6, amplitude=0.34, gm_curve=GmCurve(held, tuple(-18e-6 * np.asarray(held))),
                          d_ratio=0.49, r=9e3, c1=16e-12, c2=0.84e-12, pump_up=80e-6, pump_down=83e-6,
                          dz_narrow_lead=4e-9, dz_narrow_lag=4e-9, dz_wide_lead=4e-9, dz_wide_lag=4e-9,
                          vtune_lock=vtune), -170.0

    monkeypatch.setattr(loop.step, "block_parameters", block_parameters)
    session = StubSession(tmp_path)
    figures = loop.run(session)
    for name in ("vco_cycles_last20", "phase_wander_deg", "helper_pulses_last20", "power_mw", "cpu_min",
                 "start_error_mhz", "start_phase_deg", "ref_drift_ps", "lock_point_deg"):
        assert np.isfinite(figures[name]), name
    assert figures["vco_cycles_last20"] == 640
    assert figures["helper_pulses_last20"] == 0
    assert figures["power_mw"] == pytest.approx(24.0, rel=1e-6)
    assert figures["start_phase_deg"] == pytest.approx(lock.wrap(LOCK + 10.0 - figures["lock_point_deg"]), abs=0.1)
    assert figures["restart_vtune_v"] == pytest.approx(TARGET_VTUNE, abs=1e-4)
    assert figures["restart_jump_ps"] == pytest.approx(figures["tank_rise_ps"] - (T_TANK / 2 - 1.5e-12) * 1e12, abs=0.01)
    assert figures["cpu_min"] == pytest.approx(len(session.runs))
    assert (tmp_path / "lock_trace.csv").exists() and (tmp_path / "step_trace.csv").exists()
    assert seen["blocks"] == (13, 16, figures["restart_vtune_v"])
    assert figures["step_model_start_deg"] == pytest.approx(figures["start_phase_deg"], abs=1e-9)
    assert 0 <= figures["step_mismatch_pct"] < 1e3
    assert (tmp_path / "step_trace.csv").read_text().startswith("time_ns,phase_deg,model_phase_deg\n")


def test_tuning_slopes_give_the_chord_from_0v6_and_the_local_slope(monkeypatch):
    def curve(vtune):
        return 7.9e9 + 150e6 * (vtune - 0.6) + 200e6 * (vtune - 0.6) ** 2

    def simulate(session, name, points, settle, window, guess):
        assert [round(point[2], 4) for point in points] == [0.6, 0.645, 0.695]
        return [(curve(point[2]), 0.9) for point in points]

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
