import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import noise, sim
from bench.measure import MeasureError
from bench.sim import SimulationError, Waves
from model import noise as model
from model.parameters import GmCurve

F_OUT = 8e9
KPD = 3e-6


def flat_source(kind, density, block="block", **extra):
    frequency = np.array([1e3, 1e9])
    return {"block": block, "name": f"{block}_{kind}", "kind": kind, "frequency": frequency,
            "density": np.full(2, float(density)), "unit": "", **extra}


def no_loop(frequency):
    return 0.0


PARAMS = {"f_out_hz": F_OUT, "kpd_a_per_rad": KPD}


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any tiny figure."""
    return pytest.approx(expected, rel=rel, abs=abs)


def write_raw(path, vectors):
    """A real binary raw file in the layout ngspice writes."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: today", "Plotname: test", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


# model: integration and units

def test_white_output_jitter_integrates_over_the_band_in_seconds():
    density = 1e-36                                   # s^2/Hz
    found = model.jitter(PARAMS, [flat_source("output_jitter", density)], no_loop)
    assert found["jitter_fs"] == approx(math.sqrt(density * (1e8 - 1e4)) * 1e15, rel=1e-3)


def test_the_lower_band_edge_sets_a_falling_spectrum():
    # S_phi = k / f^2 integrates to k (1/1e4 - 1/1e8)
    k = 1e-2
    source = {"block": "vco", "name": "vco", "kind": "input_phase", "frequency": np.array([1e3, 1e9]),
              "density": np.array([k / 1e6, k / 1e18])}
    expected = math.sqrt(k * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F_OUT) * 1e15
    found = model.jitter(PARAMS, [source], lambda f: 1e9)
    assert found["jitter_fs"] == approx(expected, rel=2e-3)


def test_dbc_is_half_the_single_sided_phase_density():
    frequency, curves = model.phase_noise(PARAMS, [flat_source("input_phase", 2e-12)], lambda f: 1e9,
                                          np.array([1e6]))
    assert curves["total"][0] == approx(-120.0, abs=0.01)


def test_reference_jitter_becomes_tank_radians():
    density = 1e-36
    _, curves = model.contributions(PARAMS, [flat_source("reference_jitter", density)], lambda f: 1e9, np.array([1e5]))
    assert curves["block"][0] == approx((2 * math.pi * F_OUT) ** 2 * density, rel=1e-6)


def test_vtune_current_is_referred_through_kpd():
    _, curves = model.contributions(PARAMS, [flat_source("vtune_current", 9e-24)], lambda f: 1e9, np.array([1e5]))
    assert curves["block"][0] == approx(9e-24 / KPD ** 2, rel=1e-6)


def test_tank_current_follows_the_isf():
    source = flat_source("tank_current", 1e-22, isf_rms=0.5, q_max=4e-13)
    _, curves = model.contributions(PARAMS, [source], no_loop, np.array([1e6]))
    expected = 0.5 ** 2 * 1e-22 / (4e-13 ** 2 * (2 * math.pi * 1e6) ** 2)
    assert curves["block"][0] == approx(expected, rel=1e-6)


def test_tail_current_noise_turns_into_frequency_noise_by_the_pushing_gain():
    source = flat_source("vco_current", 1e-22, pushing=-7e11)
    _, curves = model.contributions(PARAMS, [source], no_loop, np.array([1e6]))
    assert curves["block"][0] == approx(7e11 ** 2 * 1e-22 / 1e6 ** 2)


def test_the_loop_suppresses_the_vco_and_passes_the_input():
    sources = [flat_source("input_phase", 1e-12, block="sspd"),
               flat_source("tank_current", 1e-22, block="vco", isf_rms=0.5, q_max=4e-13)]
    tracking = model.jitter(PARAMS, sources, lambda f: 1e6)
    assert tracking["share_pct"]["sspd"] > 99
    free = model.jitter(PARAMS, sources, lambda f: 1e-6)
    assert free["share_pct"]["vco"] > 99


def test_output_sources_ignore_the_loop():
    source = [flat_source("output_jitter", 1e-36)]
    assert model.jitter(PARAMS, source, lambda f: 1e6)["jitter_fs"] == approx(
        model.jitter(PARAMS, source, lambda f: 1e-6)["jitter_fs"])


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_shares_follow_the_larger_source_in_either_order(order):
    sources = [flat_source("output_jitter", order[0] * 1e-36, block="first"),
               flat_source("output_jitter", order[1] * 1e-36, block="second")]
    shares = model.jitter(PARAMS, sources, no_loop)["share_pct"]
    assert shares["first"] == approx(100 * order[0] / 5, rel=1e-3)
    assert shares["second"] == approx(100 * order[1] / 5, rel=1e-3)


def test_a_noiseless_set_gives_no_jitter():
    with pytest.raises(model.NoiseError):
        model.jitter(PARAMS, [flat_source("output_jitter", 0.0)], no_loop)
    with pytest.raises(model.NoiseError):
        model.jitter(PARAMS, [], no_loop)


def test_a_curve_short_of_the_band_is_refused():
    with pytest.raises(model.NoiseError):
        model.integrate(np.logspace(4, 7, 50), np.ones(50))


def test_unknown_kind_and_bad_density_are_refused():
    with pytest.raises(model.NoiseError):
        model.jitter(PARAMS, [flat_source("tank_voltage", 1e-20)], no_loop)
    with pytest.raises(model.NoiseError):
        model.jitter(PARAMS, [flat_source("output_jitter", -1e-36)], no_loop)


def test_csv_round_trip(tmp_path):
    frequency = np.logspace(4, 8, 5)
    curves = {"vco": np.linspace(-100, -140, 5), "total": np.linspace(-99, -139, 5)}
    path = tmp_path / "phase_noise.csv"
    model.write_csv(path, frequency, curves)
    assert path.read_text().splitlines()[0] == "frequency_hz,vco,total"
    read_frequency, read_curves = model.read_csv(path)
    assert read_frequency == approx(frequency, rel=1e-5)
    assert read_curves["vco"] == approx(curves["vco"], abs=1e-3)


@pytest.mark.parametrize("text", ["", "hz,vco\n1,2\n3,4\n", "frequency_hz,vco\n1e4,-100\n1e5\n",
                                  "frequency_hz,vco\n1e4,-100\n1e5,abc\n", "frequency_hz,vco\n1e5,-100\n1e4,-110\n"])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(model.NoiseError):
        model.read_csv(path)


# bench: ISF from kicks

def kicked_sine(frequency, amplitude, kicks, steps, stop, points_per_cycle=200):
    """A tank voltage whose phase jumps by steps[k] at kicks[k]."""
    time = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    phase = 2 * np.pi * frequency * time
    for kick, step in zip(kicks, steps):
        phase = phase + np.where(time >= kick, step, 0.0)
    return time, amplitude * np.sin(phase)


def kick_steps(frequency, kicks, sensitivity, scale):
    """Phase of each kick on the already kicked tank, and the step it leaves."""
    phases, steps = [], []
    for kick in kicks:
        phase = (2 * np.pi * frequency * kick + sum(steps)) % (2 * np.pi)
        phases.append(phase)
        steps.append(sensitivity(phase) * scale)
    return np.array(phases), np.array(steps)


def test_phase_shift_of_a_delayed_crossing_is_negative():
    period = 125e-12
    rises = np.arange(30) * period
    rises[15:] += 0.01 * period                        # every crossing after the kick is late
    phases, steps = noise.phase_shifts(rises, [14.25 * period])
    assert phases[0] == approx(np.pi / 2, rel=1e-6)
    assert steps[0] == approx(-2 * np.pi * 0.01, rel=1e-6)


def test_a_kick_inside_another_kicks_fit_fails():
    period = 125e-12
    rises = np.arange(60) * period
    with pytest.raises(MeasureError):
        noise.phase_shifts(rises, [20.25 * period, (20 + noise.KICK_SPACING - 0.5) * period])
    phases, _ = noise.phase_shifts(rises, [20.25 * period, (20 + noise.KICK_SPACING + 0.5) * period])
    assert phases == approx([np.pi / 2, np.pi], rel=1e-6)


def test_too_few_crossings_around_a_kick_fail():
    with pytest.raises(MeasureError):
        noise.phase_shifts(np.arange(6) * 1e-10, [2.5e-10])


def test_isf_of_a_cosine_sensitivity_is_read_from_the_rising_edge():
    frequency, amplitude, charge = 8e9, 0.9, 5e-15
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * noise.COIL_INDUCTANCE)
    q_max = capacitance * amplitude
    kicks = noise.kick_plan(frequency, kicks=24)
    # a kick at phase x after the rising crossing leaves cos(x) charge / q_max, with an offset of 0.1
    sensitivity = lambda x: np.cos(x) + 0.1
    phases, steps = kick_steps(frequency, kicks, sensitivity, charge / q_max)
    time, wave = kicked_sine(frequency, amplitude, kicks, steps, kicks[-1] + 12 / frequency)
    found = noise.isf_from_waves(time, wave, kicks, charge)
    assert found["phase"] == approx(phases, abs=2e-3)
    assert found["isf"] == approx(sensitivity(found["phase"]), abs=0.02)
    assert found["isf_rms"] == approx(math.sqrt(0.5 + 0.01), rel=0.02)
    assert found["isf_dc"] == approx(0.1, abs=0.01)
    assert found["amplitude"] == approx(amplitude, rel=1e-3)


def test_circle_stats_weight_the_whole_cycle_evenly():
    phases = np.concatenate([np.linspace(0, 1, 20), np.linspace(1.1, 2 * np.pi - 0.1, 40)])
    rms, mean = noise.circle_stats(phases, np.sin(phases) + 0.2)
    assert rms == approx(math.sqrt(0.5 + 0.04), rel=0.02)
    assert mean == approx(0.2, abs=0.01)


# bench: stub session

class FakeSession:
    """Stands in for sim.Session: synthetic waves and raw files, no ngspice."""

    corner = "tt"
    vdd = 1.2
    vdd_osc = 1.5

    def __init__(self, folder, frequency=8e9, amplitude=0.9, spectra=None, drop=()):
        self.folder = Path(folder)
        self.frequency = frequency
        self.amplitude = amplitude
        self.spectra = spectra or {}
        self.drop = drop
        self.decks = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\n"

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False):
        self.decks.append(circuit)
        match = re.search(r"^ikick tank_n tank_p pwl\((.*)\)$", circuit, re.M)
        values = np.array(match[1].split(), dtype=float).reshape(-1, 2)
        centres = values[2::3, 0]
        charge = values[2, 1] * noise.KICK_WIDTH / 2
        capacitance = 1 / ((2 * np.pi * self.frequency) ** 2 * noise.COIL_INDUCTANCE)
        _, steps = kick_steps(self.frequency, centres, np.cos, charge / (capacitance * self.amplitude))
        time, wave = kicked_sine(self.frequency, self.amplitude, centres, steps, stop)
        return Waves({"time": time, "v(tank_p)": 1.5 + wave / 2, "v(tank_n)": 1.5 - wave / 2}, save)

    def run(self, name, circuit, control):
        self.decks.append(circuit)
        for line in control:
            written = re.match(r"write (\S+)", line)
            if written and written[1] not in self.drop:
                write_raw(self.folder / written[1], self.spectra[written[1]])
        return "Using SPARSE 1.3 as Direct Linear Solver\n"


def test_impulse_sensitivity_through_a_stub_session(tmp_path):
    session = FakeSession(tmp_path, frequency=7.9e9, amplitude=0.85)
    found = noise.impulse_sensitivity(session, 16, 16, 0.6, frequency=7.9e9)
    assert found["isf_rms"] == approx(math.sqrt(0.5), rel=0.02)
    assert abs(found["isf_dc"]) < 0.02
    assert found["frequency"] == approx(7.9e9, rel=1e-4)
    deck = session.decks[0]
    assert "vref ref_source 0 {vdd}\n" in deck and "vvtune vtune_source 0 0.6\n" in deck
    assert ".param band0=0 tail0=0 band1=0 tail1=0 band2=0 tail2=0 band3=0 tail3=0 band4=1 tail4=1 " in deck


NO_OP_LINES = ("Error: Transient op failed, timestep too small\n"
               "Error: The operating point could not be simulated successfully.\n"
               "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xbias.xq1\n"
               "tran simulation(s) aborted\n"
               "Error during 'write': no writable vector found.\n")


class ColdStartSession(FakeSession):
    """The kicked tank finds no operating point unless gmin stepping starts at once, as at slow_cold."""

    def __init__(self, folder, log=NO_OP_LINES, **options):
        super().__init__(folder, **options)
        self.log = log
        self.names = []

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False):
        self.names.append(name)
        if ".options noopiter" not in circuit:
            self.decks.append(circuit)
            (self.folder / f"{name}.log").write_text(self.log)
            raise SimulationError(f"{name}: ngspice exit 0: Error: Transient op failed, timestep too small")
        return super().tran(name, circuit, stop, step, save, maxstep, start, uic)


def test_impulse_sensitivity_runs_again_when_the_tank_start_has_no_operating_point(tmp_path):
    session = ColdStartSession(tmp_path, frequency=7.9e9, amplitude=0.85)
    found = noise.impulse_sensitivity(session, 16, 16, 0.6, frequency=7.9e9)
    assert session.names == ["isf", "isf_gmin"]
    assert session.decks[1] == session.decks[0] + ".options noopiter\n"
    assert found["isf_rms"] == approx(math.sqrt(0.5), rel=0.02)


def test_impulse_sensitivity_stops_on_any_other_error(tmp_path):
    session = ColdStartSession(tmp_path, log=NO_OP_LINES + "Error: unknown subckt: vco\n")
    with pytest.raises(SimulationError):
        noise.impulse_sensitivity(session, 16, 16, 0.6)
    assert session.names == ["isf"]


SLICER_WHITE = 1e-16                                   # V^2/Hz at n2
SLICER_GAIN = 8.0


def slicer_spectra(frequency):
    amplitude = math.sqrt(SLICER_WHITE)
    return {
        "noise_slicer_op.raw": {"v(xslicer.n3)": [0.61], "v(xslicer.ctl)": [0.62], "v(xslicer.avg)": [0.6],
                                "v(tank_p)": [1.5], "v(tank_n)": [1.5]},
        "noise_slicer_first.raw": {
            "frequency": frequency,
            "inoise_spectrum": np.full_like(frequency, amplitude * math.sqrt(1.1) / SLICER_GAIN),
            "onoise_spectrum": np.full_like(frequency, amplitude * math.sqrt(1.1)),
            "onoise_n.xslicer.xm1n.nsg13_lv_nmos": np.full_like(frequency, amplitude),
            "onoise_n.xslicer.xm1n.nsg13_lv_nmos_flicker": np.full_like(frequency, amplitude / 2),
            "onoise_n.xbias.xo7.nsg13_lv_pmos": np.full_like(frequency, amplitude * math.sqrt(0.1)),
        },
    }


def test_slicer_jitter_assembly_through_a_stub_session(tmp_path):
    frequency = np.logspace(4, 11, 71)
    session = FakeSession(tmp_path, spectra=slicer_spectra(frequency))
    found = {item["block"]: item for item in noise.slicer_sources(session)}
    assert set(found) == {"ref_slicer", "ptat_bias"}
    slope = SLICER_GAIN * 0.4 * 2 * np.pi * noise.F_REF
    span = frequency[-1] - frequency[0]
    assert found["ref_slicer"]["jitter_per_edge"] == approx(math.sqrt(SLICER_WHITE * span) / slope, rel=1e-3)
    assert found["ptat_bias"]["jitter_per_edge"] == approx(math.sqrt(0.1 * SLICER_WHITE * span) / slope, rel=1e-3)
    folded = 2 * SLICER_WHITE * (frequency[-1] - noise.F_REF / 2) / noise.F_REF
    assert found["ref_slicer"]["density"] == approx((SLICER_WHITE + folded) / slope ** 2, rel=2e-2)
    assert found["ref_slicer"]["kind"] == "reference_jitter"
    assert "vhold_n3 xslicer.n3 0 0.610000" in session.decks[-1]


@pytest.mark.parametrize("drop", ["noise_slicer_first.raw", "noise_slicer_op.raw"])
def test_a_missing_raw_file_fails(tmp_path, drop):
    session = FakeSession(tmp_path, spectra=slicer_spectra(np.logspace(4, 11, 71)), drop=(drop,))
    with pytest.raises(SimulationError):
        noise.slicer_sources(session)


def test_a_missing_vector_fails(tmp_path):
    spectra = slicer_spectra(np.logspace(4, 11, 71))
    del spectra["noise_slicer_op.raw"]["v(xslicer.ctl)"]
    with pytest.raises(SimulationError):
        noise.slicer_sources(FakeSession(tmp_path, spectra=spectra))
    spectra = slicer_spectra(np.logspace(4, 11, 71))
    del spectra["noise_slicer_first.raw"]["onoise_spectrum"]
    with pytest.raises(SimulationError):
        noise.slicer_sources(FakeSession(tmp_path, spectra=spectra))


def test_a_truncated_raw_file_fails(tmp_path):
    session = FakeSession(tmp_path, spectra=slicer_spectra(np.logspace(4, 11, 71)))
    original = session.run

    def truncating(name, circuit, control):
        text = original(name, circuit, control)
        path = tmp_path / "noise_slicer_first.raw"
        if path.exists():
            path.write_bytes(path.read_bytes()[:-100])
        return text

    session.run = truncating
    with pytest.raises(SimulationError):
        noise.slicer_sources(session)


def test_parts_of_a_device_are_not_counted_twice():
    frequency = np.array([1e4, 1e5])
    vectors = {"frequency": frequency, "onoise_spectrum": np.array([2.0, 2.0]),
               "onoise_n.xvco.xmref.nsg13_lv_nmos": np.array([2.0, 2.0]),
               "onoise_n.xvco.xmref.nsg13_lv_nmos_flicker": np.array([1.5, 1.5]),
               "onoise_n.xvco.xmref.nsg13_lv_nmos_idid": np.array([1.3, 1.3])}
    _, groups, _ = noise.group_spectra(vectors)
    assert groups["vco"] == approx([4.0, 4.0])


def test_blocks_adding_up_to_more_than_the_total_fail():
    vectors = {"frequency": np.array([1e4, 1e5]), "onoise_spectrum": np.array([1.0, 1.0]),
               "onoise_r.xfilter.xr1.rsil": np.array([2.0, 2.0])}
    with pytest.raises(SimulationError):
        noise.group_spectra(vectors)


def test_an_ngspice_error_with_exit_zero_fails(tmp_path, monkeypatch):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD_OSC": "1.5", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(tmp_path)}
    session = sim.Session(environ)

    def aborted(command, cwd, **keywords):
        (Path(cwd) / command[3]).write_text("Warning: Noise input source vref has no AC value\n"
                                           "doAnalyses: ac input not found\nnoise simulation(s) aborted\n")
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(sim.subprocess, "run", aborted)
    with pytest.raises(SimulationError):
        noise.noise_runs(session, "noise_slicer", "", {"first": ("v(n2)", "vref", 1e11)})


def tank_spectra(frequency):
    flat = lambda value: np.full_like(frequency, value)
    return {
        "noise_tank_op.raw": {"v(tank_p)": [1.49], "v(tank_n)": [1.49], "v(xsspd.hold_p)": [0.7], "v(xsspd.hold_n)": [0.7]},
        "noise_tank_tank.raw": {"frequency": frequency, "inoise_spectrum": flat(1.0), "onoise_spectrum": flat(3e-11),
                                "onoise_q.xvco.xq_p.qnpn13g2": flat(3e-11)},
        "noise_tank_buffer.raw": {"frequency": frequency, "inoise_spectrum": flat(1e-8 / 1.5), "onoise_spectrum": flat(1e-8),
                                  "onoise_q.xbuffer.xq2p.qnpn13g2": flat(1e-8)},
        "noise_tank_sampler.raw": {"frequency": frequency, "inoise_spectrum": flat(1e-9 / 0.4), "onoise_spectrum": flat(1e-9),
                                   "onoise_n.xsspd.xms_p.nsg13_lv_nmos": flat(1e-9)},
        "noise_tank_tail.raw": {"frequency": frequency, "inoise_spectrum": flat(1.0), "onoise_spectrum": flat(1e-12),
                                "onoise_n.xbias.xo1.nsg13_lv_pmos": flat(1e-12)},
    }


def test_tank_sources_assembly_through_a_stub_session(tmp_path):
    frequency = np.logspace(4, 12, 81)
    session = FakeSession(tmp_path, spectra=tank_spectra(frequency))
    # The ISF run's start-up swing is not the swing in lock, and the held slope is not the tank
    # swing times the tracking gain, so each figure below reads the one it needs.
    isf = {"frequency": 8e9, "amplitude": 0.97, "isf_rms": 0.7, "q_max": 3.6e-13}
    sources, point = noise.tank_sources(session, 16, 16, 0.6, isf, 0.3, 0.9)
    found = {item["name"]: item for item in sources}
    assert point["v(xsspd.hold_p)"] == 0.7
    span = frequency[-1] - frequency[0]

    assert found["vco_tank"]["density"] == approx(9e-22)
    assert found["vco_tank"]["kind"] == "tank_current" and found["vco_tank"]["isf_rms"] == 0.7

    slope = 1.5 * 0.9 * 2 * np.pi * 8e9
    buffer = found["out_buffer_buffer"]
    assert buffer["jitter_per_edge"] == approx(math.sqrt(1e-16 * span) / slope, rel=1e-3)
    folded = 2 * 1e-16 * (frequency[-1] - 4e9) / 8e9
    assert buffer["density"] == approx((1e-16 + folded) / slope ** 2, rel=2e-2)

    sampled = found["sspd_sampled"]
    variance = 1e-18 * span / 0.3 ** 2
    assert sampled["variance"] == approx(variance, rel=1e-3)
    assert sampled["density"] == approx(2 * variance / noise.F_REF, rel=1e-3)

    assert found["ptat_bias_tail"]["kind"] == "vco_current"
    assert found["ptat_bias_tail"]["density"] == approx(1e-24)
    deck = session.decks[-1]
    assert "vhold_p tank_p 0 dc 1.490000 ac 1" in deck and "xbias vdd15 vss i_vco_bias " in deck
    assert "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi\n" in deck
    assert "vref ref_source 0 {vdd}\n" in deck


def test_vtune_sources_scale_the_gm_by_its_hold_share(tmp_path):
    frequency = np.logspace(4, 8, 41)
    flat = lambda value: np.full_like(frequency, value)
    track = {"v(tank_p)": 1.49, "v(tank_n)": 1.49, "v(vtune)": 0.6, "v(xsspd.gate_p)": 0.33,
             "v(i_vco_bias)": 1.1, "v(sense_bias)": 0.0, "v(i_vco)": 1.1}
    spectra = {
        "noise_hold_vtune.raw": {"frequency": frequency, "inoise_spectrum": flat(1.0), "onoise_spectrum": flat(5e-12),
                                 "onoise_n.xsspd.xmo_n.nsg13_lv_nmos": flat(4e-12),
                                 "onoise_r.xfilter.xr1.rppd": flat(3e-12)},
    }
    session = FakeSession(tmp_path, spectra=spectra)
    found = {item["block"]: item for item in noise.vtune_sources(session, 16, 16, 0.6, 0.48, track)}
    assert found["sspd"]["density"] == approx(0.48 * 16e-24)
    assert found["loop_filter"]["density"] == approx(9e-24)
    assert {item["kind"] for item in found.values()} == {"vtune_current"}
    deck = session.decks[-1]
    assert ".nodeset v(tank_p)=1.49" in deck
    assert ".nodeset v(xsspd.gate_p)" not in deck and ".nodeset v(vtune)" not in deck
    assert ".nodeset v(i_vco)=1.1" in deck
    assert "i_vco_bias" not in deck and "sense_bias" not in deck
    assert "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi" in deck and "vref ref_source 0 0\n" in deck


def hold_spectra():
    frequency = np.logspace(4, 8, 41)
    flat = lambda value: np.full_like(frequency, value)
    spectrum = {"frequency": frequency, "inoise_spectrum": flat(1.0), "onoise_spectrum": flat(5e-12),
                "onoise_r.xfilter.xr1.rppd": flat(3e-12)}
    return {"noise_hold_vtune.raw": spectrum}


HOLD_TRACK = {"v(tank_p)": 1.49, "v(tank_n)": 1.49, "v(vtune)": 0.6, "v(ref_clk)": 1.2,
              "v(xsspd.gate_p)": 0.71, "v(xsspd.gate_n)": 0.69, "v(xsspd.xm1.int)": 0.1}


def test_a_hold_deck_anchors_every_sspd_node_and_runs_once(tmp_path):
    session = FakeSession(tmp_path, spectra=hold_spectra())
    run = session.run
    controls = {}

    def recorded(name, circuit, control):
        controls[name] = control
        return run(name, circuit, control)

    session.run = recorded
    found = {item["block"]: item for item in noise.vtune_sources(session, 16, 16, 0.6, 0.48, HOLD_TRACK)}
    assert found["loop_filter"]["density"] == approx(9e-24)
    assert set(controls) == {"noise_hold"}
    deck = session.decks[-1]
    assert noise.SHUNT not in deck
    anchored = re.findall(r"^ranchor\d+ (\S+) (anchor\d+) 1e\+08 noisy=0$", deck, re.M)
    assert sorted(node for node, _ in anchored) == ["xsspd.gate_n", "xsspd.gate_p"]
    levels = dict(re.findall(r"^vanchor\d+ (anchor\d+) 0 (\S+)$", deck, re.M))
    assert {node: float(levels[anchor]) for node, anchor in anchored} == {"xsspd.gate_n": 0.69, "xsspd.gate_p": 0.71}
    assert ".nodeset v(ref_clk)" not in deck
    assert controls["noise_hold"][0] == "optran 1 1 1 0 1n 0"
    assert controls["noise_hold"][1].startswith("noise v(sense_tune) vhold_p")


def test_a_hold_deck_without_anchors_names_no_sspd_node(tmp_path):
    session = FakeSession(tmp_path, spectra=hold_spectra())
    text = noise.hold_circuit(session, 16, 16, 0.6, HOLD_TRACK, anchored=False)
    assert "ranchor" not in text and "xsspd." not in text
    assert text.count("xfilter ") == 1 and text.count("xtie_preset ") == 1
    assert ".nodeset v(tank_p)=1.49" in text


def test_a_hold_deck_that_fails_is_an_error(tmp_path):
    session = FakeSession(tmp_path, spectra=hold_spectra())
    run = session.run

    def broken(name, circuit, control):
        if name == "noise_hold":
            raise SimulationError(f"{name}: ngspice exit 0: Error: The operating point could not be simulated")
        return run(name, circuit, control)

    session.run = broken
    with pytest.raises(SimulationError):
        noise.vtune_sources(session, 16, 16, 0.6, 0.48, HOLD_TRACK)


def test_the_sampled_pair_is_the_hold_caps_where_they_exist():
    assert noise.sampled_nodes({"v(xsspd.hold_p)": 0, "v(xsspd.hold_n)": 0, "v(xsspd.gate_p)": 0,
                                "v(xsspd.gate_n)": 0}) == ("xsspd.hold_p", "xsspd.hold_n")
    assert noise.sampled_nodes({"v(xsspd.gate_p)": 0, "v(xsspd.gate_n)": 0}) == ("xsspd.gate_p", "xsspd.gate_n")
    with pytest.raises(SimulationError):
        noise.sampled_nodes({"v(tank_p)": 1.5})


# the noise bench's run, with its measurements stubbed

def test_noise_run_shapes_the_sources_by_the_loop(tmp_path, monkeypatch):
    from model import loop
    from model.parameters import GmCurve, Parameters

    held = tuple(np.linspace(-0.35, 0.35, 9))
    params = Parameters(kvco=190e6, amplitude=0.35, gm_curve=GmCurve(held, tuple(-18e-6 * np.asarray(held))),
                        d_ratio=0.48, r=9e3, c1=16e-12, c2=0.8e-12, pump_up=80e-6, pump_down=80e-6,
                        dz_narrow_lead=4e-9, dz_narrow_lag=4e-9, dz_wide_lead=4e-9, dz_wide_lag=4e-9,
                        vtune_lock=0.58, response=(0.9, 0.1), window_start=60e-12)
    sources = [flat_source("output_jitter", 1e-34, "out_buffer"), flat_source("vtune_current", 1e-24, "sspd")]
    seen = {}

    def noise_sources(session, band, tail, vtune, isf, hold_share, held_slope, swing, guess=None):
        seen["sources"] = (band, tail, vtune, isf["isf_rms"], hold_share, held_slope, swing, guess)
        return sources

    monkeypatch.setattr(noise, "loop_parameters",
                        lambda session: (params, {"band": 13, "tail": 16, "swing": 0.91, "guess": "* nodesets\n"}))
    monkeypatch.setattr(noise, "impulse_sensitivity", lambda session, band, tail, vtune: {"isf_rms": 0.5})
    monkeypatch.setattr(noise, "noise_sources", noise_sources)

    class Session:
        folder = tmp_path

        def cpu_minutes(self):
            return 2.0

    figures = noise.run(Session())
    assert seen["sources"] == (13, 16, 0.58, 0.5, 0.48, 0.35, 0.91, "* nodesets\n")
    terms = {"f_out_hz": 8e9, "kpd_a_per_rad": params.kpd}
    expected = model.jitter(terms, sources, lambda f: loop.open_loop_gain(params, f))
    assert figures["jitter_fs"] == approx(expected["jitter_fs"])
    assert figures["noise_share_out_buffer_pct"] + figures["noise_share_sspd_pct"] == approx(100.0)
    assert figures["noise_share_sspd_pct"] > 0
    assert figures["bw_mhz"] == approx(loop.unity_gain_frequency(params) / 1e6)
    assert figures["held_swing_v"] == 0.35 and figures["d_ratio"] == 0.48 and figures["swing_vpk"] == 0.91
    assert figures["gm_us"] == approx(18.0) and figures["vtune_lock_v"] == 0.58 and figures["isf_rms"] == 0.5
    assert figures["cpu_min"] == 2.0
    assert (tmp_path / "phase_noise.csv").exists()


def test_a_noise_run_on_klu_is_refused(tmp_path):
    session = FakeSession(tmp_path, spectra=slicer_spectra(np.logspace(4, 11, 71)))
    session.run = lambda name, circuit, control: "Using KLU as Direct Linear Solver\n"
    with pytest.raises(SimulationError):
        noise.noise_runs(session, "noise_slicer", "", {"first": ("v(n2)", "vref", 1e11)})


def test_the_plot_names_its_run_and_needs_a_total(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_phase_noise", Path(__file__).parent.parent / "tools" / "plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    folder = tmp_path / "build" / "signoff" / "sspll.sim.model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    assert plot.run_name(folder / "phase_noise.csv") == "sspll.sim.model / spec / model / tt"
    frequency = np.logspace(4, 8, 5)
    model.write_csv(folder / "phase_noise.csv", frequency, {"vco": -100 - frequency / 1e7})
    with pytest.raises(SystemExit):
        plot.main(folder / "phase_noise.csv", tmp_path / "plot.png")
    model.write_csv(folder / "phase_noise.csv", frequency, {"vco": -100 - frequency / 1e7, "total": -99 - frequency / 1e7})
    plot.main(folder / "phase_noise.csv", tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000

    import matplotlib.pyplot as pyplot
    titles = []
    monkeypatch.setattr(pyplot.Axes, "set_title", lambda axes, text, **options: titles.append(text))
    plot.main(folder / "phase_noise.csv", tmp_path / "named.png", run="noise bench at tt, commit 0123abc")
    assert "(model, run noise bench at tt, commit 0123abc)" in titles[-1]


def flat_topped_figures():
    """The detector's turn at the noise bench's phases and its step about the lock point, for a held
    curve that is flatter over the turn than at the lock point."""
    from bench import blocks

    lock, d_ratio = 40.0, 0.48

    def held_at(phases):
        radians = np.radians(np.asarray(phases, dtype=float) - lock)
        return 0.275 * (np.sin(radians) + 0.04 * np.sin(3 * radians))

    def static_at(held):
        return -9e-6 * np.tanh(np.asarray(held) / 0.25)

    phases = np.asarray(noise.LOOP_PHASES) + 7.0
    held = held_at(phases)
    detector = blocks.detector_figures(phases, held, static_at(held), d_ratio * static_at(held))
    detector.update(edge_offset=10.0, window_start=0.3e-9)
    step_phases = np.array([lock - 5.0] * 5 + [lock + 5.0] * 5)
    step_held = held_at(step_phases)
    step = blocks.step_figures(d_ratio * static_at(step_held), step_phases, 5, static_at(step_held), step_held)
    return detector, step


def test_loop_parameters_take_kpd_from_the_step(monkeypatch):
    from bench import blocks
    from bench import model as model_bench

    detector, step = flat_topped_figures()
    seen = {}

    def detector_figures(session, swing, vtune, points):
        seen["detector"] = (swing, vtune, tuple(points))
        return detector, step

    monkeypatch.setattr(noise, "lock_point", lambda session: {"band": 13, "tail": 17, "vtune_lock": 0.71,
                                                              "kvco": 207e6, "swing": 0.94})
    monkeypatch.setattr(model_bench, "detector_figures", detector_figures)
    monkeypatch.setattr(blocks, "pump", lambda session, vtune: (79e-6, 83e-6))
    monkeypatch.setattr(blocks, "loop_filter", lambda session, vtune: (10.4e3, 15.9e-12, 0.64e-12))
    params, found = noise.loop_parameters(None)

    assert seen["detector"] == (0.94, 0.71, noise.LOOP_PHASES)
    assert params.kpd == approx(step["kpd"], rel=1e-3)
    turn = detector["amplitude"] * GmCurve(*detector["curve"]).transconductance() * detector["d_ratio"]
    assert params.kpd / turn > 1.05
    assert params.amplitude == approx(step["amplitude"]) and params.gm == approx(step["gm"], rel=1e-9)
    assert params.d_ratio == step["d_ratio"] and params.kvco == 207e6 and params.vtune_lock == 0.71
    assert params.window_start == 0.3e-9 and found["band"] == 13


def test_six_phases_place_the_step_within_half_a_degree():
    detector, _ = flat_topped_figures()
    assert len(noise.LOOP_PHASES) == 6
    assert abs(detector["lock_phase"] - 40.0) < 0.5


class LockSession:
    vdd = 1.2


def lock_point_with(monkeypatch, low, high):
    from bench import blocks, oscillator

    calls = []
    monkeypatch.setattr(oscillator, "nodeset", lambda session: "* nodesets\n")
    monkeypatch.setattr(oscillator, "find_band", lambda session, measured, guess: measured.update({13: 7.98e9}) or 13)
    monkeypatch.setattr(oscillator, "trim_tail", lambda session, band, frequency, guess: (17, {16: 0.88, 17: 0.91}))

    def simulate(session, name, points, settle, window, guess=""):
        calls.append(("simulate", name, tuple(point[2] for point in points), guess))
        return [(low, 0.9), (high, 0.9)]

    def local_gain(session, band, tail, vtune, start, guess="", sampling=False):
        calls.append(("local_gain", band, tail, round(vtune, 6), sampling))
        return 215e6, 0.93

    monkeypatch.setattr(oscillator, "simulate", simulate)
    monkeypatch.setattr(blocks, "local_gain", local_gain)
    return calls, lambda: noise.lock_point(LockSession())


def test_lock_point_takes_kvco_with_the_sspd_sampling(monkeypatch):
    # 7.99 and 8.00 GHz at 0.575 and 0.625 V: 200 MHz/V, so 8 GHz lies at 0.625 V
    calls, run = lock_point_with(monkeypatch, 7.99e9, 8.00e9)
    found = run()
    assert calls[0][:3] == ("simulate", "kvco_centre", (0.575, 0.625))
    assert calls[0][3].endswith(".options gminfactor=100\n")
    assert calls[1:] == [("local_gain", 13, 17, 0.625, True)]
    assert found["vtune_lock"] == approx(0.625) and found["kvco"] == 215e6 and found["swing"] == 0.93
    assert (found["band"], found["tail"]) == (13, 17)


def test_lock_point_refuses_a_falling_curve_or_a_lock_outside_the_window(monkeypatch):
    _, run = lock_point_with(monkeypatch, 8.00e9, 7.99e9)
    with pytest.raises(MeasureError):
        run()
    _, run = lock_point_with(monkeypatch, 7.90e9, 7.91e9)
    with pytest.raises(MeasureError):
        run()
