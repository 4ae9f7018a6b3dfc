import numpy as np
import pytest

from bench import amp, sim
from bench.measure import MeasureError
from bench.sim import SimulationError
from ngspice_stub import FakeNgspice, environment, write_raw

VDD = 1.2
VDD_OSC = 1.5


# decision

def decision_wave(before, after):
    time = np.linspace(0, amp.DECISION, 1401)
    level = np.where(time < amp.FIRST_EDGE + 0.3e-9, before, after)
    return time, level


def test_decision_is_read_after_the_first_edge():
    # the latch holds whatever the operating point gave it until the first edge
    assert amp.decided_high(*decision_wave(VDD, 0.0), VDD) is False
    assert amp.decided_high(*decision_wave(0.0, VDD), VDD) is True


def test_decision_between_the_rails_is_an_error():
    with pytest.raises(MeasureError):
        amp.decided_high(*decision_wave(0.0, VDD / 2), VDD)


# bracket and figure

def test_bracket_of_ordered_points_in_any_order():
    points = [(0.95, True), (0.85, False), (0.91, True), (0.89, False)]
    assert amp.bracket(points) == (0.89, 0.91)


def test_bracket_refuses_an_out_of_order_decision():
    with pytest.raises(MeasureError):
        amp.bracket([(0.85, False), (0.88, True), (0.9, False), (0.95, True)])


def test_bracket_needs_both_decisions():
    with pytest.raises(MeasureError):
        amp.bracket([(0.85, False), (0.9, False)])
    with pytest.raises(MeasureError):
        amp.bracket([(0.85, True), (0.9, True)])
    with pytest.raises(MeasureError):
        amp.bracket([])


def test_trimmed_error_against_peak_differential_target():
    assert amp.trimmed_error_pct(0.899, 0.901) == pytest.approx(0.0, abs=1e-9)
    assert amp.trimmed_error_pct(0.918, 0.936) == pytest.approx(100 * (0.927 / 0.9 - 1))
    assert amp.trimmed_error_pct(0.864, 0.882) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        amp.trimmed_error_pct(0.91, 0.9)


# circuit

class Plain:
    vdd = VDD
    vdd_osc = VDD_OSC

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def cpu_minutes(self):
        return 0.0


def test_tank_sides_are_opposite_halves_of_the_swing():
    text = amp.circuit(Plain())
    assert "vtank_p tank_p_source 0 sin({vdd_osc} {swing/2} 8e+09)" in text
    assert "vtank_n tank_n_source 0 sin({vdd_osc} {-swing/2} 8e+09)" in text
    assert "rtank_p tank_p_source tank_p 25" in text


def test_clock_rises_at_the_first_edge_through_a_kit_cell():
    text = amp.circuit(Plain())
    assert "vclk clk_source 0 pulse(0 {vdd} 1.2e-08 1e-10 1e-10 7.9e-09 1.6e-08)" in text
    assert "xclk clk_logic clk_drive vdd12 vss sg13g2_buf_1" in text


def test_detector_is_biased_from_ptat_bias_on_its_own_supplies():
    text = amp.circuit(Plain())
    assert "xbias vdd15 vss i_vco" in text and "i_amp v_amp v_preset v_varbias ptat_bias" in text
    assert "xdut vdd12_amp vdd15_amp vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect" in text


# run() on a stand-in session

TRIP = 0.9123      # tank swing at which the stand-in detector asserts
LOSS = 0.99        # tank swing over source swing
POWER_MW = 0.12
GAIN = 2.0         # preamplifier output difference per volt of tank swing


def point_waves(source, names, stop=amp.DECISION, trip=TRIP, offset=0.0):
    time = np.linspace(0, stop, 4001)
    half = LOSS * source / 2 * np.sin(2 * np.pi * amp.F_TANK * time)
    high = LOSS * source >= trip
    amp_high = np.where(time < amp.FIRST_EDGE + 0.3e-9, VDD, VDD if high else 0.0)
    values = {"v(tank_p)": VDD_OSC + half, "v(tank_n)": VDD_OSC - half, "v(amp_high)": amp_high,
              "v(v_amp)": np.full_like(time, 0.45),
              "i(vvdd12_amp)": np.full_like(time, -0.5 * POWER_MW * 1e-3 / VDD),
              "i(vvdd15_amp)": np.full_like(time, -0.5 * POWER_MW * 1e-3 / VDD_OSC),
              "v(xdut.pre_det)": np.full_like(time, 0.75 + GAIN * (LOSS * source - trip + offset) / 2),
              "v(xdut.pre_rep)": np.full_like(time, 0.75 - GAIN * (LOSS * source - trip + offset) / 2)}
    return {"time": time, **{name: values[name] for name in names}}


class FakeSession(Plain):
    def __init__(self, folder, trip=TRIP, offset=0.0):
        self.folder = folder
        self.trip = trip
        self.offset = offset
        self.rounds = []
        self.points = 0
        self.sources = []

    def run(self, name, circuit, control):
        self.rounds.append(name)
        swing = None
        for line in control:
            if line.startswith("alterparam swing="):
                swing = float(line.split("=")[1])
                self.points += 1
                self.sources.append(swing)
            if line.startswith("write "):
                words = line.split()
                write_raw(self.folder / words[1], point_waves(swing, words[2:], trip=self.trip, offset=self.offset))
        return ""


def test_run_finds_the_trip_from_the_tank_swing(tmp_path):
    session = FakeSession(tmp_path)
    figures = amp.run(session)
    resolution = figures["trim_resolution_pct"]
    assert 0 < resolution < 0.5
    assert figures["trimmed_swing_v"] == pytest.approx(TRIP, abs=resolution * 0.9 / 100)
    assert figures["trimmed_swing_error_pct"] == pytest.approx(100 * (TRIP / 0.9 - 1), abs=resolution)
    assert figures["vamp_v"] == pytest.approx(0.45)
    assert figures["power_mw"] == pytest.approx(POWER_MW)
    assert session.rounds == [f"amp_probe{index}" for index in range(session.points)]
    assert session.points == 4


def bisection(trip):
    """Bracket of source swings that seven plain halvings find."""
    low, high = amp.FIRST_LOW, amp.FIRST_HIGH
    for _ in range(7):
        middle = (low + high) / 2
        if LOSS * middle >= trip:
            high = middle
        else:
            low = middle
    return low, high


def test_grid_points_are_the_halvings_of_the_range():
    assert amp.grid_source(0) == amp.FIRST_LOW and amp.grid_source(amp.GRID_STEPS) == amp.FIRST_HIGH
    assert amp.grid_source(64) == (amp.FIRST_LOW + amp.FIRST_HIGH) / 2
    # the same floats as a bisection that reaches them, so each deck prints the same swing
    low, high = bisection(TRIP)
    lower = [index for index in range(129) if amp.grid_source(index) == low]
    assert lower and amp.grid_source(lower[0] + 1) == high
    step = (amp.FIRST_HIGH - amp.FIRST_LOW) / amp.GRID_STEPS
    assert all(abs(amp.grid_source(index) - amp.FIRST_LOW - index * step) < 1e-12 for index in range(129))
    with pytest.raises(MeasureError):
        amp.grid_source(129)


@pytest.mark.parametrize("trip", [TRIP, 0.8, 0.9, 1.03])
@pytest.mark.parametrize("offset", [0.0, 0.004, -0.006, 0.03])
def test_search_finds_the_bracket_of_bisection(tmp_path, trip, offset):
    # the preamplifier's zero may sit away from the latch's trip, by an offset of the latch
    session = FakeSession(tmp_path, trip=trip, offset=offset)
    amp.run(session)
    # the decks print the swing to six digits
    grid = [float(f"{amp.grid_source(index):.6g}") for index in range(129)]
    assert all(source in grid for source in session.sources)
    assert session.sources[:2] == [pytest.approx(0.9), pytest.approx(0.99 if LOSS * 0.9 < trip else 0.81)]
    low, high = (float(f"{end:.6g}") for end in bisection(trip))
    assert max(source for source in session.sources if LOSS * source < trip) == low
    assert min(source for source in session.sources if LOSS * source >= trip) == high
    assert session.points <= 7 if abs(offset) < 0.01 else session.points <= 11


def test_next_index_halves_without_a_line():
    assert amp.next_index([], 0, 128) == 64
    assert amp.next_index([(64, -0.01)], 64, 128) == 96
    # a flat preamplifier gives no zero
    assert amp.next_index([(64, 0.01), (32, 0.01)], 32, 64) == 48
    with pytest.raises(MeasureError):
        amp.next_index([(64, 0.01), (65, -0.01)], 64, 65)


def test_next_index_takes_the_grid_points_beside_the_zero():
    probes = [(64, -0.04), (96, 0.12)]
    assert amp.next_index(probes, 64, 96) == 72
    assert amp.next_index(probes + [(72, -0.001)], 72, 96) == 73


def test_trip_next_to_the_low_end_runs_the_end(tmp_path):
    session = FakeSession(tmp_path, trip=LOSS * 0.7215)
    figures = amp.run(session)
    assert session.sources[-1] == pytest.approx(amp.FIRST_LOW)
    assert figures["trimmed_swing_v"] == pytest.approx(LOSS * 0.7214, abs=0.002)


def test_trip_below_the_search_fails(tmp_path):
    with pytest.raises(MeasureError):
        amp.run(FakeSession(tmp_path, trip=0.5))


def test_run_reports_a_trip_outside_the_search(tmp_path, monkeypatch):
    monkeypatch.setattr(amp, "FIRST_HIGH", 0.9)
    with pytest.raises(MeasureError):
        amp.run(FakeSession(tmp_path))


# ngspice failure guards, through the real session and a stand-in process

def session_waves(deck, analysis, names, params):
    return point_waves(params["swing"], names, float(analysis[2]))


@pytest.fixture
def session(tmp_path, monkeypatch):
    def start(fault=None):
        monkeypatch.setattr(sim.subprocess, "run", FakeNgspice(session_waves, fault))
        return sim.Session(environment(tmp_path))
    return start


def test_run_through_the_session(session):
    figures = amp.run(session())
    assert figures["trimmed_swing_v"] == pytest.approx(TRIP, abs=0.003)


@pytest.mark.parametrize("fault", ["error", "truncated", "missing", "exit"])
def test_run_fails_on_a_broken_simulation(session, fault):
    with pytest.raises(SimulationError):
        amp.run(session(fault))


def test_point_that_stops_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, point_waves(0.9, ["v(tank_p)"] + amp.SAVE[1:], stop=amp.DECISION / 2))
    with pytest.raises(SimulationError):
        amp.read_point(path, amp.DECISION)
    with pytest.raises(SimulationError):
        amp.read_point(tmp_path / "absent.raw", amp.DECISION)
