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


def test_counted_periods_follow_the_frequency():
    assert divider.window_periods(8e9) == divider.WINDOW_PERIODS == 3
    assert divider.window_periods(7.25e9) == divider.window_periods(8.75e9) == divider.COUNT_PERIODS == 2
    assert divider.run_length(8e9) == pytest.approx(5.5 * 4e-9)
    assert divider.run_length(8.75e9) == pytest.approx(4.5 * 32 / 8.75e9)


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

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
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
        assert stop * frequency / 32 >= divider.SETTLE_PERIODS + divider.window_periods(frequency) + 0.5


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


NODE_VOLTAGES = divider.node_voltages
START_NODES = {"v(tank_p)": 1.5, "v(tank_n)": 1.5, "v(fdiv)": 0.0, "v(xbias.vg)": 0.92, "v(xpfd.qu)": 0.0,
               "v(div1_p)": 0.97}


class StartPoints:
    """Stands in for the first-point and alone runs: fails the first start points with the given message."""

    def __init__(self, failures=0, message="Error: The operating point could not be simulated successfully."):
        self.failures = failures
        self.message = message
        self.names = []
        self.texts = []
        self.controls = []

    def __call__(self, session, name, text, control):
        self.names.append(name)
        self.texts.append(text)
        self.controls.append(control)
        if name.startswith("divider_start") and sum(n.startswith("divider_start") for n in self.names) <= self.failures:
            raise sim.SimulationError(f"{name}: ngspice exit 0: {self.message}")
        return dict(START_NODES)


@pytest.fixture(autouse=True)
def start_points(monkeypatch):
    points = StartPoints()
    monkeypatch.setattr(divider, "node_voltages", points)
    return points


class GuessSession(StubSession):
    def __init__(self):
        super().__init__()
        self.texts = []
        self.setups = []

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
        self.texts.append(circuit)
        self.setups.append(setup)
        return super().tran(name, circuit, stop, step, save, maxstep, start, uic, setup)


def test_runs_start_from_the_solved_first_point(start_points):
    session = GuessSession()
    divider.run(session)
    assert start_points.names == ["divider_start"]
    assert len(session.texts) == len(divider.FREQUENCIES)
    for text, setup in zip(session.texts, session.setups):
        assert ".nodeset v(div1_p)=0.97" in text and ".nodeset v(xbias.vg)=0.92" in text
        assert setup == divider.OP_LIMITS
    assert all(divider.OP_LIMITS[0] in control for control in start_points.controls)


def test_start_point_aids_are_tried_in_turn(monkeypatch):
    points = StartPoints(failures=2)
    monkeypatch.setattr(divider, "node_voltages", points)
    figures = divider.run(StubSession())
    assert points.names == ["divider_start", "divider_bias", "divider_pfd", "divider_start_aid1", "divider_start_aid2"]
    first, with_neighbours, with_steps = (text for name, text in zip(points.names, points.texts)
                                          if name.startswith("divider_start"))
    assert ".nodeset" not in first
    assert ".nodeset v(xbias.vg)=0.92" in with_neighbours and ".nodeset v(xpfd.qu)=0" in with_neighbours
    assert "srcsteps" not in with_neighbours
    assert with_steps == with_neighbours + divider.SOURCE_STEPS
    assert figures["divides_ok"] == 1


def test_start_point_other_failures_are_not_retried(monkeypatch):
    points = StartPoints(failures=1, message="Error: unknown subckt: xdiv1 nokit_cell")
    monkeypatch.setattr(divider, "node_voltages", points)
    with pytest.raises(sim.SimulationError):
        divider.run(StubSession())
    assert points.names == ["divider_start"]


def test_start_point_last_aid_failing_raises(monkeypatch):
    points = StartPoints(failures=divider.AID_COUNT)
    monkeypatch.setattr(divider, "node_voltages", points)
    session = StubSession()
    with pytest.raises(sim.SimulationError):
        divider.run(session)
    assert sum(name.startswith("divider_start") for name in points.names) == divider.AID_COUNT
    assert session.asked == []


def test_start_point_without_fdiv_raises(monkeypatch):
    monkeypatch.setattr(divider, "node_voltages", lambda session, name, text, control: {"v(tank_p)": 1.5})
    with pytest.raises(sim.SimulationError):
        divider.run(StubSession())


def test_a_failed_chain_run_is_not_retried():
    class Failing(StubSession):
        def tran(self, name, *arguments, **options):
            self.asked.append((name, 0, 0, 0))
            raise sim.SimulationError(f"{name}: ngspice exit 0: Error: The operating point could not be simulated successfully.")

    session = Failing()
    with pytest.raises(sim.SimulationError):
        divider.run(session)
    assert len(session.asked) == 1


def test_neighbour_guesses_keep_only_their_own_nodes(monkeypatch):
    def alone(session, name, text, control):
        assert "op" in control and divider.OP_LIMITS[0] in control
        if name == "divider_bias":
            assert "ptat_bias" in text and "pfd_dz" not in text and "v(xbias.vg)=0.92" in text
        else:
            assert "pfd_dz" in text and "ptat_bias" not in text
        return {"v(xbias.vg)": 0.9, "v(xpfd.qu)": 0.0, "v(i_div0)": 0.7, "v(xbias.xq1.t)": 0.02}

    monkeypatch.setattr(divider, "node_voltages", alone)
    lines = divider.neighbours(StubSession()).splitlines()
    assert ".nodeset v(xbias.vg)=0.9" in lines and ".nodeset v(xpfd.qu)=0" in lines
    assert not any("i_div0" in line for line in lines)


def test_node_voltages_reads_the_first_point(tmp_path):
    names = ["time", "v(tank_p)", "v(fdiv)", "n.xdiv1.xm#gp"]
    rows = [[0.0, 1.5, 0.0, 0.3], [1e-12, 1.6, 0.1, 0.3]]
    path = tmp_path / "divider_start.raw"
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"] + [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]

    class Writer:
        folder = tmp_path

        def run(self, name, text, control):
            assert control[-1] == "write divider_start.raw"
            path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows).tobytes())

    nodes = NODE_VOLTAGES(Writer(), "divider_start", "", ["op"])
    assert nodes == {"v(tank_p)": 1.5, "v(fdiv)": 0.0}


def test_node_voltages_without_a_raw_file_raises(tmp_path):
    class Silent:
        folder = tmp_path

        def run(self, name, text, control):
            pass

    with pytest.raises(sim.SimulationError):
        NODE_VOLTAGES(Silent(), "divider_start", "", ["op"])


def test_divider_state_is_shared():
    from bench import deck
    assert divider.deck.DIVIDER_STATE is deck.DIVIDER_STATE
    assert divider.circuit(8e9).count(deck.divider_ic()) == 1
