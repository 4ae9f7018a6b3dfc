import numpy as np
import pytest

from bench import bias, sim
from bench.measure import MeasureError
from bench.sim import SimulationError, Waves
from ngspice_stub import FakeNgspice, environment

VAMP = 0.45
VPRESET = 0.6


# reference_error_pct

def ramp_time(stop=8e-6, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def test_error_of_a_settled_reference_is_zero():
    time = ramp_time()
    assert bias.reference_error_pct(time, np.full_like(time, VAMP), VAMP, 4e-6, 5e-6) == 0.0


def test_error_is_a_magnitude_in_percent():
    time = ramp_time()
    low = np.where((time > 4.2e-6) & (time < 4.4e-6), VAMP * 0.99, VAMP)
    high = np.where((time > 4.2e-6) & (time < 4.4e-6), VAMP * 1.0075, VAMP)
    assert bias.reference_error_pct(time, low, VAMP, 4e-6, 5e-6) == pytest.approx(1.0, rel=1e-6)
    assert bias.reference_error_pct(time, high, VAMP, 4e-6, 5e-6) == pytest.approx(0.75, rel=1e-6)


def test_error_reads_only_its_window():
    time = ramp_time()
    # 19% low until 3.9 us, settled from there on
    values = np.where(time < 3.9e-6, VAMP * 0.81, VAMP)
    assert bias.reference_error_pct(time, values, VAMP, 4e-6, 5e-6) == 0.0
    assert bias.reference_error_pct(time, values, VAMP, 3e-6, 5e-6) == pytest.approx(19.0, rel=1e-6)


def test_error_includes_the_window_ends():
    time = ramp_time(step=0.5e-6)
    values = np.where(time < 4.1e-6, VAMP * 0.98, VAMP)
    # the sample at 4 us is 2% low, the next one at 4.5 us is settled
    assert bias.reference_error_pct(time, values, VAMP, 4e-6, 5e-6) == pytest.approx(2.0, rel=1e-6)


def test_error_refuses_garbled_input():
    time = ramp_time()
    values = np.full_like(time, VAMP)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time, values, VAMP, 4e-6, 9e-6)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time, values, VAMP, 5e-6, 4e-6)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time, values, 0.0, 4e-6, 5e-6)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time, np.where(time > 4.5e-6, np.nan, values), VAMP, 4e-6, 5e-6)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time[::-1], values, VAMP, 4e-6, 5e-6)
    with pytest.raises(MeasureError):
        bias.reference_error_pct(time, values[:-1], VAMP, 4e-6, 5e-6)


# preset edge and TRIM state

def preset_wave(time, rise, vdd=1.2):
    return np.clip((time - rise) / 100e-12, 0, 1) * vdd


def test_switch_time_is_the_rising_edge():
    time = ramp_time(stop=2e-6, step=20e-12)
    assert bias.switch_time(time, preset_wave(time, 1e-6), 0.6) == pytest.approx(1e-6 + 50e-12, abs=1e-13)


def test_switch_time_refuses_a_falling_or_missing_edge():
    time = ramp_time(stop=2e-6, step=20e-12)
    with pytest.raises(MeasureError):
        bias.switch_time(time, 1.2 - preset_wave(time, 1e-6), 0.6)
    with pytest.raises(MeasureError):
        bias.switch_time(time, np.zeros_like(time), 0.6)


def test_trim_state_follows_band_search():
    start, stop = bias.trim_window(1e-6)
    assert start == pytest.approx(4.5e-6)
    assert stop == pytest.approx(6.0e-6)


# circuit

def test_preset_source_is_low_until_band():
    text = bias.preset_source(1.024e-6)
    assert "pwl(0 0 1.024e-06 0 1.0241e-06 {vdd})" in text
    assert "sg13g2_buf_1" in text
    assert "vpreset_source preset_source 0 {vdd}" in bias.preset_source(None)


def test_relock_starts_from_a_charged_filter():
    text = bias.circuit(0.0, 20e-9, 16, vtune=0.9)
    assert ".ic v(vtune)=0.9 v(xfilter.c1top)=0.9" in text
    assert ".ic" not in bias.circuit(0.2e-6, 1e-6, 16)


def test_cold_start_ramps_every_supply():
    text = bias.supplies(0.2e-6)
    for name, level in (("vdd12", "{vdd}"), ("vdd15", "{vdd_osc}"), ("vdd15_bias", "{vdd_osc}")):
        assert f"v{name} {name} 0 pwl(0 0 2e-07 {level})" in text
    assert "vvdd15_bias vdd15_bias 0 {vdd_osc}" in bias.supplies(0.0)


def test_tail_code_reaches_the_vco():
    text = bias.circuit(0.0, None, 31)
    assert all(f"xtie_tail{bit} tail{bit} vdd12 vss sg13g2_tiehi" in text for bit in range(5))
    text = bias.circuit(0.0, None, 16)
    assert "xtie_tail4 tail4 vdd12 vss sg13g2_tiehi" in text
    assert "xtie_tail0 tail0 vdd12 vss sg13g2_tielo" in text


# run() on a stand-in session

class FakeSession:
    """Waveforms of a bias whose v_amp dips by dip_pct after the switch closes and recovers by recover."""

    vdd = 1.2
    vdd_osc = 1.5

    def __init__(self, dip_pct=5.0, recover=1e-6, trim_pct=0.0):
        self.dip_pct = dip_pct
        self.recover = recover
        self.trim_pct = trim_pct
        self.names = []
        self.circuits = {}

    def op(self, name, circuit, save):
        self.names.append(name)
        if name == "bias_settled":
            return {"v(v_amp)": VAMP, "v(v_preset)": VPRESET, "v(vtune)": VPRESET, "i(vvdd15_bias)": -0.4e-3}
        code = int(name.removeprefix("bias_tail"))
        current = 1.5e-3 + 0.125e-3 * code
        return {"i(vtank_p)": current / 2, "i(vtank_n)": current / 2}

    def tran(self, name, circuit, stop, step, save, maxstep=None):
        self.names.append(name)
        self.circuits[name] = circuit
        time = np.arange(0, stop + step / 2, step)
        rise = bias.BIAS_TIME if name == "bias_cold" else bias.RELOCK_RISE
        closed = rise + 50e-12
        after = time - closed
        dip = np.where((after > 0) & (after < self.recover), self.dip_pct / 100, 0.0)
        start, end = bias.trim_window(closed)
        share = {"bias_cold": 0.25, "bias_relock_high": 0.5, "bias_relock_low": 1.0}[name]
        trim = np.where((time > start + 0.2e-6) & (time < end - 0.2e-6), share * self.trim_pct / 100, 0.0)
        amp = VAMP * (1 - dip + trim)
        return Waves({"time": time, "v(v_amp)": amp, "v(v_preset)": VPRESET * (1 - dip),
                      "v(vtune)": np.full_like(time, VPRESET), "v(preset)": preset_wave(time, rise)},
                     [vector.lower() for vector in save])


def test_run_of_a_bias_that_recovers_before_trim():
    session = FakeSession(dip_pct=19.0, recover=3.0e-6)
    figures = bias.run(session)
    assert figures["vamp_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vamp_v"] == VAMP
    assert figures["vpreset_v"] == VPRESET
    assert figures["power_mw"] == pytest.approx(0.6)
    assert figures["tail_min_ma"] == pytest.approx(1.5)
    assert figures["tail_full_ma"] == pytest.approx(5.375)
    assert session.names == ["bias_settled", "bias_cold", "bias_relock_high", "bias_relock_low",
                             "bias_tail0", "bias_tail31"]


def test_run_of_a_bias_still_low_at_trim():
    figures = bias.run(FakeSession(dip_pct=12.0, recover=4.0e-6))
    assert figures["vamp_error_pct"] == pytest.approx(12.0)
    assert figures["vamp_error_cold_pct"] == pytest.approx(12.0)
    assert figures["vpreset_error_pct"] == pytest.approx(12.0)


def test_run_of_a_bias_high_within_trim():
    figures = bias.run(FakeSession(dip_pct=0.0, trim_pct=0.8))
    # the worst case is the relock onto an empty C1
    assert figures["vamp_error_pct"] == pytest.approx(0.8)
    assert figures["vamp_error_cold_pct"] == pytest.approx(0.2)
    assert figures["vamp_error_relock_pct"] == pytest.approx(0.8)
    assert figures["vpreset_error_pct"] == pytest.approx(0.0)


def test_run_starts_each_case_from_its_own_state():
    session = FakeSession()
    bias.run(session)
    assert ".ic" not in session.circuits["bias_cold"]
    assert "pwl(0 0 2e-07 {vdd_osc})" in session.circuits["bias_cold"]
    assert ".ic v(vtune)=0.9 v(xfilter.c1top)=0.9" in session.circuits["bias_relock_high"]
    assert ".ic v(vtune)=0.3 v(xfilter.c1top)=0.3" in session.circuits["bias_relock_low"]


# ngspice failure guards, through the real session and a stand-in process

def bias_waves(deck, analysis, names, params):
    if analysis[0] == "op":
        values = {"v(v_amp)": VAMP, "v(v_preset)": VPRESET, "v(vtune)": VPRESET, "i(vvdd15_bias)": -0.4e-3,
                  "i(vtank_p)": 2e-3, "i(vtank_n)": 2e-3}
        return {name: [values[name]] for name in names}
    stop = float(analysis[2])
    time = np.linspace(0, stop, 2001)
    values = {"v(v_amp)": np.full_like(time, VAMP), "v(v_preset)": np.full_like(time, VPRESET),
              "v(vtune)": np.full_like(time, VPRESET)}
    values["v(preset)"] = preset_wave(time, bias.BIAS_TIME if deck.startswith("bias_cold") else bias.RELOCK_RISE)
    return {"time": time, **{name: values[name] for name in names}}


@pytest.fixture
def session(tmp_path, monkeypatch):
    def start(fault=None):
        monkeypatch.setattr(sim.subprocess, "run", FakeNgspice(bias_waves, fault))
        return sim.Session(environment(tmp_path))
    return start


def test_run_through_the_session(session):
    figures = bias.run(session())
    assert figures["vamp_error_pct"] == 0.0
    assert figures["tail_full_ma"] == pytest.approx(4.0)


@pytest.mark.parametrize("fault", ["error", "truncated", "missing", "exit"])
def test_run_fails_on_a_broken_simulation(session, fault):
    with pytest.raises(SimulationError):
        bias.run(session(fault))


# operating point aids

def test_aids_are_tried_in_turn_only_for_a_missing_operating_point():
    calls = []

    def analysis(name, text):
        calls.append((name, text))
        if len(calls) < 3:
            raise SimulationError(f"{name}: ngspice exit 0: Error: The operating point could not be simulated")
        return "solved"

    assert bias.aided(analysis, "bias_settled", "deck\n") == "solved"
    assert [name for name, _ in calls] == ["bias_settled", "bias_settled_aid1", "bias_settled_aid2"]
    assert ".nodeset v(xbias.na)=0.64" in calls[1][1]
    assert "gminsteps=200" in calls[2][1]

    def broken(name, text):
        calls.append((name, text))
        raise SimulationError(f"{name}: ngspice exit 1: unknown subckt")

    calls.clear()
    with pytest.raises(SimulationError):
        bias.aided(broken, "bias_settled", "deck\n")
    assert len(calls) == 1


def test_aids_give_up_after_the_last():
    def analysis(name, text):
        raise SimulationError(f"{name}: the operating point could not be simulated")

    with pytest.raises(SimulationError):
        bias.aided(analysis, "bias_settled", "deck\n")
