import sys

import numpy as np
import pytest

from bench import blocks
from bench import model as model_bench
from bench.measure import MeasureError
from bench.run import MODES
from bench.sim import SimulationError
from model import loop, noise
from model.coldstart import ColdStart


# oscillator gain

def test_grid_slopes_known_answer():
    centres, slopes = blocks.grid_slopes([0.4, 0.5, 0.7], [7.9e9, 7.92e9, 7.98e9])
    assert np.allclose(centres, [0.45, 0.6])
    assert np.allclose(slopes, [200e6, 300e6])


def test_grid_slopes_refuse_garbled_points():
    with pytest.raises(MeasureError):
        blocks.grid_slopes([0.5, 0.4], [7.9e9, 7.92e9])
    with pytest.raises(MeasureError):
        blocks.grid_slopes([0.4, 0.5], [7.9e9, np.nan])
    with pytest.raises(MeasureError):
        blocks.grid_slopes([0.4], [7.9e9])


def test_lock_vtune_interpolates():
    assert blocks.lock_vtune([0.5, 0.6, 0.7], [7.98e9, 7.99e9, 8.03e9]) == pytest.approx(0.625, abs=1e-9)


def test_lock_vtune_refuses_a_band_without_the_target():
    with pytest.raises(MeasureError):
        blocks.lock_vtune([0.5, 0.6], [8.01e9, 8.03e9])
    with pytest.raises(MeasureError):
        blocks.lock_vtune([0.5, 0.6, 0.7], [7.99e9, 7.98e9, 8.02e9])


def test_lock_window_is_half_a_band_step_each_side():
    assert blocks.lock_window(40e6, 200e6) == pytest.approx((0.5, 0.7))
    with pytest.raises(MeasureError):
        blocks.lock_window(-40e6, 200e6)


# detector

def synthetic_detector(amplitude=0.3, lock=40.0, gm=18e-6, d_ratio=0.48, offset=0.02):
    phases = np.arange(16) * 22.5 - 170.0
    held = offset + amplitude * np.sin(np.radians(phases - lock))
    static = -gm * (held - offset)
    mean = d_ratio * static
    return phases, held, static, mean


def test_detector_figures_known_answer():
    figures = blocks.detector_figures(*synthetic_detector())
    assert figures["lock_phase"] % 360 == pytest.approx(40.0, abs=1e-6)
    assert figures["amplitude"] == pytest.approx(0.3, rel=1e-6)
    assert figures["d_ratio"] == pytest.approx(0.48, rel=1e-6)
    assert figures["kpd"] == pytest.approx(0.3 * 18e-6 * 0.48, rel=1e-6)
    held, current = figures["curve"]
    assert np.all(np.diff(held) > 0)
    assert np.polyfit(held, current, 1)[0] == pytest.approx(-18e-6, rel=1e-6)


def test_detector_figures_follow_a_fixed_charge_out_of_d():
    phases, held, static, mean = synthetic_detector()
    figures = blocks.detector_figures(phases, held, static, mean + 0.05e-6)
    assert figures["d_ratio"] == pytest.approx(0.48, rel=1e-6)


def test_detector_of_the_wrong_polarity_reads_negative():
    phases, held, static, mean = synthetic_detector()
    figures = blocks.detector_figures(phases, 2 * 0.02 - held, static, mean)
    assert figures["amplitude"] < 0


def test_detector_figures_from_six_phases_with_the_lock_between_them():
    # the lock point at -135 deg leaves only two of six phases within 85 deg of it
    phases = np.arange(6) * 60.0 + 15.0
    held = 0.3 * np.sin(np.radians(phases + 135.0))
    static = -20e-6 * held
    figures = blocks.detector_figures(phases, held, static, 0.47 * static)
    assert (figures["lock_phase"] + 180.0) % 360.0 - 180.0 == pytest.approx(-135.0, abs=1e-6)
    held, current = figures["curve"]
    assert len(held) >= 3


def test_detector_figures_refuse_garbled_points():
    phases, held, static, mean = synthetic_detector()
    with pytest.raises(MeasureError):
        blocks.detector_figures(phases, held, static, mean[:-1])
    held[3] = np.nan
    with pytest.raises(MeasureError):
        blocks.detector_figures(phases, held, static, mean)


# pump

def test_pump_currents_are_changes_from_idle():
    assert blocks.pump_currents(81e-6, -79e-6, 0.5e-6) == pytest.approx((80.5e-6, 79.5e-6))


def test_pump_currents_of_the_wrong_sign_fail():
    with pytest.raises(MeasureError):
        blocks.pump_currents(-80e-6, 80e-6, 0.0)
    with pytest.raises(MeasureError):
        blocks.pump_currents(80e-6, np.nan, 0.0)


class OpSession:
    def __init__(self, currents):
        self.currents = currents
        self.names = []

    def supplies(self):
        return ""

    def op(self, name, circuit, save):
        self.names.append(name)
        assert "charge_pump" in circuit
        return {"i(vvtune)": self.currents[name]}


def test_pump_reads_each_operating_point():
    session = OpSession({"pump_up": 82e-6, "pump_down": -78e-6, "pump_idle": 1e-6})
    assert blocks.pump(session, 0.6) == pytest.approx((81e-6, 79e-6))
    assert sorted(session.names) == ["pump_down", "pump_idle", "pump_up"]


# dead zones

def test_zone_edge_brackets_the_first_pulse():
    silent, first = blocks.zone_edge([100e-12, 200e-12, 150e-12, 300e-12], [False, True, False, True])
    assert (silent, first) == pytest.approx((150e-12, 200e-12))
    silent, first = blocks.zone_edge([-100e-12, -200e-12], [False, True])
    assert (silent, first) == pytest.approx((100e-12, 200e-12))
    with pytest.raises(MeasureError):
        blocks.zone_edge([100e-12, 200e-12], [False, False])


def pulse_waves(errors, firing, vdd=1.2):
    """up and dn waveforms with a 100 ps pulse just after each firing probe's edge."""
    time = np.arange(0, blocks.FIRST_FALL + (blocks.ZONE_WARMUP + len(errors) + 1) * blocks.PERIOD, 5e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for index, (error, fire) in enumerate(zip(errors, firing)):
        if fire:
            start = blocks.FIRST_FALL + (blocks.ZONE_WARMUP + index) * blocks.PERIOD
            target = up if error > 0 else dn
            target[(time > start) & (time < start + 100e-12)] = vdd
    return time, up, dn


def test_fired_reads_each_cycle():
    errors = [100e-12, -100e-12, 300e-12, -300e-12]
    firing = [False, False, True, True]
    assert blocks.fired(*pulse_waves(errors, firing), 0.6, errors) == firing


def test_fired_refuses_a_pulse_of_the_wrong_sign():
    errors = [300e-12, -300e-12]
    time, up, dn = pulse_waves(errors, [True, True])
    with pytest.raises(MeasureError):
        blocks.fired(time, dn, up, 0.6, errors)


def test_fired_refuses_a_short_run():
    errors = [300e-12, -300e-12]
    time, up, dn = pulse_waves(errors, [True, True])
    cut = time < blocks.FIRST_FALL + (blocks.ZONE_WARMUP + 1) * blocks.PERIOD
    with pytest.raises(MeasureError):
        blocks.fired(time[cut], up[cut], dn[cut], 0.6, errors)


def grid_and_fifths(wide, threshold):
    """The zone's first value from a pass over the whole grid and rounds of fifths, for a sharp threshold."""
    errors = list(blocks.ZONE_GRID[wide])
    probes = []
    while errors:
        probes += [(error, error >= threshold) for error in errors]
        silent, first = blocks.zone_edge(*zip(*probes))
        errors = list(np.linspace(silent, first, 6)[1:-1]) if first - silent > blocks.ZONE_RESOLUTION else []
    return first


@pytest.mark.parametrize("wide, threshold", [(False, 166.3e-12), (False, 41e-12), (False, 21e-12), (False, 399e-12),
                                             (True, 501.7e-12), (True, 252e-12), (True, 101e-12), (True, 888e-12)])
def test_zone_search_ends_where_the_grid_and_its_fifths_end(wide, threshold):
    search = blocks.ZoneSearch(wide, -1)
    count = 0
    while (error := search.next()) is not None:
        assert error < 0
        search.record(error, abs(error) >= threshold)
        count += 1
    assert search.edge()[1] == pytest.approx(grid_and_fifths(wide, threshold), abs=1e-15)
    assert search.edge()[1] - search.edge()[0] <= blocks.ZONE_RESOLUTION * (1 + 1e-9)
    assert count <= 16


def test_zone_search_fails_when_the_grid_never_fires():
    search = blocks.ZoneSearch(False, 1)
    with pytest.raises(MeasureError):
        while (error := search.next()) is not None:
            search.record(error, False)


class ZoneSession:
    vdd = 1.2

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.runs = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\n"

    def tran(self, name, text, stop, step, save, maxstep=None, uic=False):
        import re
        reference = np.array(re.search(r"vref_source ref_source 0 pwl\(([^)]*)\)", text)[1].split(), dtype=float)
        divided = np.array(re.search(r"vdiv_source div_source 0 pwl\(([^)]*)\)", text)[1].split(), dtype=float)
        falls = [time for (time, level), (_, before) in zip(reference.reshape(-1, 2)[1:], reference.reshape(-1, 2)[:-1])
                 if level < before]
        rises = [time for (time, level), (_, before) in zip(divided.reshape(-1, 2)[1:], divided.reshape(-1, 2)[:-1])
                 if level > before]
        errors = [rise - fall for fall, rise in zip(falls, rises)][blocks.ZONE_WARMUP:]
        wide = re.search(r"vwide_source wide_source 0 pwl\(([^)]*)\)", text)
        if wide:
            levels = np.array(wide[1].split(), dtype=float).reshape(-1, 2)
            edges = [blocks.FIRST_FALL + (blocks.ZONE_WARMUP + index) * blocks.PERIOD for index in range(len(errors))]
            widths = [np.interp(edge, levels[:, 0], levels[:, 1]) > 0.6 for edge in edges]
        else:
            widths = ["tiehi" in text.split("xtie_wide")[1].splitlines()[0]] * len(errors)
        self.runs.append(list(zip(widths, np.round(np.asarray(errors) * 1e12, 3))))
        firing = [abs(error) >= self.thresholds[(bool(wide), "lead" if error > 0 else "lag")]
                  for wide, error in zip(widths, errors)]
        time, up, dn = pulse_waves(errors, firing)
        from bench.sim import Waves
        return Waves({"time": time, "v(up)": up, "v(dn)": dn}, ["v(up)", "v(dn)"])


def test_dead_zones_probe_both_widths_in_each_run(monkeypatch):
    thresholds = {(False, "lead"): 166.3e-12, (False, "lag"): 175.1e-12, (True, "lead"): 501.7e-12,
                  (True, "lag"): 510.2e-12}
    monkeypatch.setattr(blocks, "bias_state", lambda session, vtune: "")
    session = ZoneSession(thresholds)
    zones = blocks.dead_zones(session, 0.7)
    for key, threshold in thresholds.items():
        assert zones[key] == pytest.approx(grid_and_fifths(key[0], threshold), abs=1e-15)
    assert len(session.runs) <= 9
    first = session.runs[0]
    assert [wide for wide, _ in first] == [False, False, True, True]
    assert [error > 0 for _, error in first] == [True, False, True, False]


def test_zone_select_switches_after_the_probe_is_over():
    text = blocks.zone_select([False, False, True, True], 1.2)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert values[0, 1] == 0.0 and values[-1, 1] == pytest.approx(1.2)
    change = values[1:, 0].mean()
    edge = blocks.FIRST_FALL + (blocks.ZONE_WARMUP + 1) * blocks.PERIOD
    assert change == pytest.approx(edge + blocks.ZONE_SELECT_DELAY)
    assert edge + 1e-9 < change < edge + blocks.PERIOD - 1e-9


# loop filter

def admittance(frequencies, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies)
    return s * c2 + s * c1 / (1 + s * r * c1)


FREQUENCIES = np.logspace(4, 9, 51)


def test_filter_values_known_answer():
    r, c1, c2 = blocks.filter_values(FREQUENCIES, admittance(FREQUENCIES, 9e3, 16e-12, 0.8e-12))
    assert r == pytest.approx(9e3, rel=1e-6)
    assert c1 == pytest.approx(16e-12, rel=1e-6)
    assert c2 == pytest.approx(0.8e-12, rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    r, c1, c2 = blocks.filter_values(FREQUENCIES, admittance(FREQUENCIES, 9e3, 0.8e-12, 16e-12))
    assert c1 == pytest.approx(0.8e-12, rel=1e-6)
    assert c2 == pytest.approx(16e-12, rel=1e-6)


def test_filter_values_refuse_what_is_not_the_filter():
    s = 2j * np.pi * FREQUENCIES
    with pytest.raises(MeasureError):
        blocks.filter_values(FREQUENCIES, 1 / (9e3 + 1 / (s * 16e-12)) + 1 / 2e3)
    with pytest.raises(MeasureError):
        blocks.filter_values(FREQUENCIES[:3], admittance(FREQUENCIES[:3], 9e3, 16e-12, 0.8e-12))


def write_table(path, frequencies, values):
    current = -values
    np.savetxt(path, np.column_stack([frequencies, current.real, current.imag]))


class AcSession:
    """Stands in for ngspice: writes the AC table that wrdata would, or none."""

    def __init__(self, folder, table=None):
        self.folder = folder
        self.table = table
        self.decks = []

    def supplies(self):
        return ""

    def run(self, name, circuit, control):
        self.decks.append(circuit)
        if self.table is not None:
            (self.folder / "loop_filter_ac.txt").write_text(self.table)
        return ""


def test_loop_filter_reads_the_ac_table(tmp_path):
    write_table(tmp_path / "table.txt", FREQUENCIES, admittance(FREQUENCIES, 9e3, 16e-12, 0.8e-12))
    session = AcSession(tmp_path, (tmp_path / "table.txt").read_text())
    assert blocks.loop_filter(session, 0.6) == pytest.approx((9e3, 16e-12, 0.8e-12), rel=1e-6)
    assert "loop_filter" in session.decks[0]


def test_loop_filter_fails_without_a_table(tmp_path):
    with pytest.raises(SimulationError):
        blocks.loop_filter(AcSession(tmp_path), 0.6)


def test_loop_filter_fails_on_a_truncated_table(tmp_path):
    write_table(tmp_path / "table.txt", FREQUENCIES, admittance(FREQUENCIES, 9e3, 16e-12, 0.8e-12))
    text = (tmp_path / "table.txt").read_text()
    with pytest.raises(SimulationError):
        blocks.loop_filter(AcSession(tmp_path, text[: len(text) // 2 - 7]), 0.6)
    with pytest.raises(SimulationError):
        blocks.loop_filter(AcSession(tmp_path, "1e4 -1e-9\n1e5 -1e-8\n"), 0.6)


# the bench's run, with the block measurements stubbed

TRIMMED = {"final": 16, "amp_fail": False, "swing": 0.9135, "ns": 1696.5, "visited": [16, 8, 12, 14, 15, 16],
           "decisions": {16: True, 8: False, 12: False, 14: False, 15: False},
           "swings": {16: 0.9135, 8: 0.63, 12: 0.77, 14: 0.84, 15: 0.875}, "tail_max": 25, "first": 16}
OSCILLATOR = {"band": 13, "tail": 16, "vtune_lock": 0.58, "kvco": 190e6, "kvco_plain": 200e6, "kvco_spread": (0.95, 1.06),
              "swing": 0.9, "swing_plain": 0.91,
              "bands": tuple(8.55e9 - 42e6 * code for code in range(32)), "swings": {16: 0.9, 8: 0.63, 12: 0.77},
              "tail_push": -0.4e6, "trim": TRIMMED, "vtune_plain": 0.63, "step_residual": -1.2e6,
              "sampling_shift": 9.5e6, "window": (0.49, 0.71)}
FAILED_TRIM = dict(TRIMMED, final=25, amp_fail=True, swing=0.874, ns=1424.5, visited=[16, 24, 25, 25, 25],
                   decisions={16: False, 24: False, 25: False}, swings={16: 0.71, 24: 0.86, 25: 0.874})
HELD = tuple(np.linspace(-0.35, 0.35, 9))
DETECTOR = {"lock_phase": -170.0, "amplitude": 0.35, "kpd": 3.0e-6, "d_ratio": 0.48, "d_spread": (0.99, 1.01),
            "window_start": 60e-12, "edge_offset": 12.0, "curve": (HELD, tuple(-18e-6 * np.asarray(HELD)))}
STEP = {"mean": np.zeros(10), "shares": np.array([1.004, 0.998, 1.0, 1.001, 0.999]), "kpd": 3.3e-6,
        "d_ratio": 0.5, "amplitude": 0.37, "gm": 17.8e-6}
LINGERING = dict(STEP, mean=np.zeros(16), shares=np.array([0.9, 0.98, 1.0, 1.0, 1.01, 0.99, 1.0, 1.0]))
ZONES = {(False, "lead"): 170e-12, (False, "lag"): 160e-12, (True, "lead"): 500e-12, (True, "lag"): 490e-12}


class StubSession:
    def __init__(self, folder):
        self.folder = folder

    def cpu_minutes(self):
        return 1.5


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    seen = {"folder": tmp_path}

    def detector(session, swing, vtune, points=blocks.DETECTOR_PHASES, repeats=blocks.REPEATS, name="detector"):
        seen.setdefault("detector", []).append((swing, vtune, len(points), repeats, name))
        return DETECTOR

    def detector_step(session, swing, vtune, lock_phase, step_deg=10.0, periods=8, settle=0, name="detector_step"):
        seen.setdefault("step", []).append((swing, vtune, lock_phase, periods, settle, name))
        return seen.get("step_figures", STEP)

    def cold_start(plant, no_band=False):
        seen.setdefault("plants", []).append((plant, no_band))
        if no_band:
            return ColdStart(None, True, "NO_BAND", 0, 16)
        return ColdStart(13.4, False, "LOCKED", 13, 16)

    monkeypatch.setattr(blocks, "oscillator_gain", lambda session: OSCILLATOR)
    monkeypatch.setattr(blocks, "detector", detector)
    monkeypatch.setattr(blocks, "detector_step", detector_step)
    monkeypatch.setattr(blocks, "pump", lambda session, vtune: (80e-6, 78e-6))
    monkeypatch.setattr(blocks, "dead_zones", lambda session, vtune: ZONES)
    monkeypatch.setattr(blocks, "loop_filter", lambda session, vtune: (9e3, 16e-12, 0.8e-12))
    monkeypatch.setattr(model_bench, "amp_threshold", lambda session: (0.909, 0.004))
    monkeypatch.setattr(model_bench, "rppd_ratio_spread", lambda: (0.98, 1.02))
    monkeypatch.setattr(model_bench.coldstart, "run", cold_start)
    return seen


def test_model_mode_is_listed():
    assert "model" in MODES and "noise" in MODES


def test_run_with_a_stub_session(stubbed):
    figures = model_bench.run(StubSession(stubbed["folder"]))
    # a detector without memory is read once, each phase held for one period
    assert stubbed["detector"] == [(0.9, 0.58, 16, 1, "detector")]
    # the step is placed so that its edges straddle the measured lock
    assert stubbed["step"] == [(0.9, 0.58, -182.0, model_bench.STEP_PERIODS, model_bench.STEP_SETTLE,
                                "detector_step")]
    params = model_bench.parameters(OSCILLATOR, DETECTOR, STEP, (80e-6, 78e-6), ZONES, (9e3, 16e-12, 0.8e-12),
                                    (0.95, 1.05), (0.98, 1.02))
    assert params.response == pytest.approx((1.004, -0.006, 0.002))
    assert params.window_start == 60e-12
    # D is the step's, about the lock point, and the whole turn's is printed beside it
    assert params.d_ratio == 0.5
    assert figures["d_ratio"] == 0.5 and figures["d_turn_ratio"] == 0.48
    assert figures["held_swing_step_v"] == 0.37 and figures["gm_step_us"] == pytest.approx(17.8)
    assert figures["bw_mhz"] == pytest.approx(loop.unity_gain_frequency(params) / 1e6, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(loop.phase_margin(params), abs=1e-9)
    assert figures["first_share"] == pytest.approx(1.004)
    assert figures["bw_3db_mhz"] > figures["bw_mhz"]
    assert figures["bw_stack_min_mhz"] < figures["bw_mhz"] < figures["bw_stack_max_mhz"]
    # over the lock window only Kvco moves, to each end of its spread there
    low, high = (loop.unity_gain_frequency(params.scaled(kvco=factor)) / 1e6 for factor in (0.95, 1.06))
    assert figures["bw_window_min_mhz"] == pytest.approx(low, rel=1e-9)
    assert figures["bw_window_max_mhz"] == pytest.approx(high, rel=1e-9)
    assert figures["bw_stack_min_mhz"] < low < figures["bw_mhz"] < high < figures["bw_stack_max_mhz"]
    assert figures["pm_window_min_deg"] == pytest.approx(
        min(loop.phase_margin(params.scaled(kvco=factor)) for factor in (0.95, 1.06)), abs=1e-9)
    assert figures["vtune_plain_v"] == 0.63 and figures["step_residual_mhz"] == pytest.approx(-1.2)
    assert figures["sampling_shift_mhz"] == pytest.approx(9.5)
    assert (figures["window_low_v"], figures["window_high_v"]) == (0.49, 0.71)
    assert figures["handover_exits"] == 0
    assert 0 < figures["handover_margin_ps"] < 490 - 160
    # A and Gm are the step's, so the model's Kpd is the step's factors' product
    assert figures["held_swing_v"] == 0.37 and figures["held_swing_turn_v"] == 0.35
    assert figures["gm_us"] == pytest.approx(17.8) and figures["gm_turn_us"] == pytest.approx(18.0)
    assert figures["kpd_ua_per_rad"] == pytest.approx(0.37 * 17.8 * 0.5, rel=1e-6)
    assert figures["kvco_mhz_per_v"] == 190 and figures["kvco_plain_mhz_per_v"] == 200
    assert figures["kpd_step_ua_per_rad"] == pytest.approx(3.3)
    assert figures["pump_down_ua"] == pytest.approx(78.0)
    assert figures["dz_narrow_ps"] == pytest.approx(160.0)
    assert figures["c1_pf"] == pytest.approx(16.0) and figures["c2_pf"] == pytest.approx(0.8)
    assert figures["cpu_min"] == 1.5
    assert "jitter_fs" not in figures

    # one code step of the swing table at code 16, plus the detector's offset and half its bracket
    table = blocks.swing_table(OSCILLATOR["swings"])
    width = (table[17] - table[16]) / table[16] + (0.009 + 0.002) / 0.9
    assert figures["amplitude_spread_pct"] == pytest.approx(100 * width, rel=1e-6)
    assert figures["d_spread_low_pct"] == pytest.approx(-1.0) and figures["gm_r_spread_pct"] == pytest.approx(2.0)

    assert figures["cold_start_us"] == 13.4 and figures["noband_flagged"] == 1
    plant, no_band = stubbed["plants"][0]
    assert not no_band and stubbed["plants"][1][1]
    assert plant["amp_threshold_v"] == 0.909

    # TRIM's figures and decisions are those of the replay on transistors
    assert figures["trim_code"] == 16 and figures["trim_amp_fail"] == 0 and figures["trim_ns"] == 1696.5
    assert figures["trim_swing_v"] == 0.9135 and figures["trim_swing_error_pct"] == pytest.approx(1.5)
    assert plant["amp_high_by_code"] == tuple({16: 1, 8: 0, 12: 0, 14: 0, 15: 0}.get(code) for code in range(32))
    assert plant["kvco_hz_per_v"] == 190e6 and plant["dz_narrow_s"] == 160e-12 and plant["dz_wide_s"] == 490e-12
    assert plant["swing_v_by_code"][16] == pytest.approx(0.9, abs=0.01)
    assert plant["helper_tau_s"] == pytest.approx(2 * 32 * 16.8e-12 / (79e-6 * 190e6 * 9e3 * 16e-12), rel=1e-6)
    assert plant["ss_tau_s"] == pytest.approx(1 / (2 * np.pi * figures["bw_mhz"] * 1e6), rel=1e-6)
    # the curve keeps its ends, scaled to the step's Gm
    assert plant["ss_lock_range_hz"] == pytest.approx(17.8e-6 * 0.35 * 0.5 * 9e3 * 190e6, rel=1e-6)


def test_lingering_detector_costs_margin(stubbed):
    base = model_bench.run(StubSession(stubbed["folder"]))["pm_deg"]
    stubbed["step_figures"] = dict(LINGERING, shares=np.array([0.55, 0.8, 0.92, 0.97, 1.0, 1.0, 1.0, 1.0]))
    assert model_bench.run(StubSession(stubbed["folder"]))["pm_deg"] < base - 3


def test_a_detector_with_memory_is_read_again_with_two_periods_a_phase(stubbed):
    stubbed["step_figures"] = LINGERING
    figures = model_bench.run(StubSession(stubbed["folder"]))
    assert [entry[3:] for entry in stubbed["detector"]] == [(1, "detector"), (blocks.REPEATS, "detector_held")]
    assert [entry[3:] for entry in stubbed["step"]] == [
        (model_bench.STEP_PERIODS, model_bench.STEP_SETTLE, "detector_step"),
        (model_bench.HELD_STEP_PERIODS, model_bench.STEP_SETTLE, "detector_step_held")]
    assert figures["first_share"] == pytest.approx(0.9)


def test_run_prints_no_cold_start_time_without_lock(stubbed, monkeypatch):
    monkeypatch.setattr(model_bench.coldstart, "run",
                        lambda plant, no_band=False: ColdStart(None, no_band, "NO_BAND" if no_band else "FLL", 12, 16))
    figures = model_bench.run(StubSession(stubbed["folder"]))
    assert "cold_start_us" not in figures and figures["noband_flagged"] == 1


def test_run_does_not_count_a_locked_no_band_case(stubbed, monkeypatch):
    monkeypatch.setattr(model_bench.coldstart, "run", lambda plant, no_band=False: ColdStart(12.0, False, "LOCKED", 1, 16))
    assert model_bench.run(StubSession(stubbed["folder"]))["noband_flagged"] == 0


def test_a_failed_trim_prints_every_figure_but_the_cold_start(stubbed, monkeypatch):
    monkeypatch.setattr(blocks, "oscillator_gain", lambda session: dict(OSCILLATOR, tail=25, trim=FAILED_TRIM))
    monkeypatch.setattr(model_bench.coldstart, "run",
                        lambda plant, no_band=False: ColdStart(None, False, "AMP_FAIL", 0 if no_band else 13, 25))
    figures = model_bench.run(StubSession(stubbed["folder"]))
    assert "cold_start_us" not in figures and figures["noband_flagged"] == 0
    assert figures["trim_amp_fail"] == 1 and figures["trim_code"] == 25 and figures["tail_code"] == 25
    assert figures["trim_swing_error_pct"] == pytest.approx(100 * (0.874 / 0.9 - 1))
    assert {"bw_mhz", "pm_deg", "amplitude_spread_pct", "handover_exits"} <= set(figures)


@pytest.mark.parametrize("start", [ColdStart(13.4, False, "LOCKED", 13, 17), ColdStart(None, False, "AMP_FAIL", 13, 16)])
def test_a_logic_that_leaves_another_tail_code_fails(stubbed, monkeypatch, start):
    monkeypatch.setattr(model_bench.coldstart, "run", lambda plant, no_band=False: start)
    with pytest.raises(MeasureError):
        model_bench.run(StubSession(stubbed["folder"]))


def test_a_logic_that_does_not_fail_where_the_transistors_failed_fails(stubbed, monkeypatch):
    monkeypatch.setattr(blocks, "oscillator_gain", lambda session: dict(OSCILLATOR, tail=25, trim=FAILED_TRIM))
    monkeypatch.setattr(model_bench.coldstart, "run", lambda plant, no_band=False: ColdStart(12.0, False, "LOCKED", 13, 25))
    with pytest.raises(MeasureError):
        model_bench.run(StubSession(stubbed["folder"]))


def test_a_verify_below_the_clamp_that_reads_low_runs_no_cold_start(stubbed, monkeypatch):
    # code 16 read high first and low at the verify, which no table by code can carry
    verify_low = dict(TRIMMED, amp_fail=True, decisions={16: False, 8: False, 12: False, 14: False, 15: False})
    monkeypatch.setattr(blocks, "oscillator_gain", lambda session: dict(OSCILLATOR, trim=verify_low))
    figures = model_bench.run(StubSession(stubbed["folder"]))
    assert "plants" not in stubbed
    assert "cold_start_us" not in figures and "noband_flagged" not in figures
    assert figures["trim_amp_fail"] == 1 and {"bw_mhz", "pm_deg", "trim_swing_error_pct"} <= set(figures)


def test_follows_trim_runs_the_search_on_the_table():
    table = model_bench.amp_high_table({16: True, 8: False, 12: False, 14: False, 15: False})
    assert model_bench.follows_trim(table, TRIMMED)
    assert not model_bench.follows_trim(table, dict(TRIMMED, final=15))
    assert not model_bench.follows_trim(table, dict(TRIMMED, amp_fail=True))
    assert not model_bench.follows_trim(model_bench.amp_high_table({16: True}), TRIMMED)


def test_amp_high_table_holds_only_the_codes_read():
    assert model_bench.amp_high_table({3: True, 31: False}) == (None,) * 3 + (1,) + (None,) * 27 + (0,)
    with pytest.raises(MeasureError):
        model_bench.amp_high_table({32: True})


def test_run_with_the_filter_swapped_loses_margin(stubbed, monkeypatch):
    monkeypatch.setattr(blocks, "loop_filter", lambda session, vtune: (9e3, 0.8e-12, 16e-12))
    assert model_bench.run(StubSession(stubbed["folder"]))["pm_deg"] < 55


def test_run_fails_when_a_block_measurement_fails(stubbed, monkeypatch):
    def broken(session, vtune):
        raise SimulationError("ngspice exit 0: error on line 3")

    monkeypatch.setattr(blocks, "dead_zones", broken)
    with pytest.raises(SimulationError):
        model_bench.run(StubSession(stubbed["folder"]))


# spreads of the stack

def test_amplitude_spread_adds_the_code_step_and_the_offset():
    low, high = model_bench.amplitude_spread({8: 0.6, 16: 0.92}, 16, 0.88, 0.01)
    width = 0.04 / 0.92 + (0.02 + 0.005) / 0.9
    assert (low, high) == (pytest.approx(1 - width), pytest.approx(1 + width))


def test_rppd_ratio_spread_from_the_kit_mismatch(tmp_path):
    library = tmp_path / model_bench.RPPD_MISMATCH
    library.parent.mkdir(parents=True)
    library.write_text(".subckt rsil 1 2 bn\n+smm_rsh=1.2\n.ends rsil\n"
                       ".subckt rppd 1 2 bn\n.model res_rppd r3_cmc\n+smm_rsh=1.5 ; relative\n.ends rppd\n")
    low, high = model_bench.rppd_ratio_spread(tmp_path)
    assert high == pytest.approx(1 + np.sqrt(2) * 0.015) and low == pytest.approx(1 - np.sqrt(2) * 0.015)
    library.write_text(".subckt rppd 1 2 bn\n.ends rppd\n")
    with pytest.raises(MeasureError):
        model_bench.rppd_ratio_spread(tmp_path)


# plant terms for the cold start

def test_tail_push_per_code():
    assert blocks.tail_push(8.000e9, 7.998e9, 16, 12) == pytest.approx(0.5e6)
    with pytest.raises(MeasureError):
        blocks.tail_push(8.0e9, 8.0e9, 16, 16)


def test_swing_table_runs_through_the_trimmed_codes():
    table = blocks.swing_table({8: 0.6, 16: 0.9, 12: 0.75})
    assert len(table) == 32
    assert table[8] == pytest.approx(0.6) and table[16] == pytest.approx(0.9) and table[0] == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        blocks.swing_table({16: 0.9})
    with pytest.raises(MeasureError):
        blocks.swing_table({8: 0.9, 16: 0.6})


class DeckSession:
    vdd = 1.2

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\n"


def test_zone_deck_selects_its_width_and_holds_vtune():
    narrow, stop = blocks.zone_circuit(DeckSession(), [100e-12, -100e-12], False, 0.61)
    wide, _ = blocks.zone_circuit(DeckSession(), [100e-12, -100e-12], True, 0.61)
    assert "xtie_wide dz_wide vdd12 vss sg13g2_tielo" in narrow
    assert "xtie_wide dz_wide vdd12 vss sg13g2_tiehi" in wide
    assert "vvtune vtune 0 0.61" in narrow and ".ic" not in narrow
    assert stop == pytest.approx(blocks.FIRST_FALL + (blocks.ZONE_WARMUP + 2) * blocks.PERIOD)


def test_zone_stimulus_puts_fdiv_late_for_a_positive_error():
    reference, divided, _ = blocks.zone_stimulus([200e-12], 1.2)

    def first_rise_after(text, start):
        values = np.array(text.split(), dtype=float).reshape(-1, 2)
        rising = [time for (time, level), (_, before) in zip(values[1:], values[:-1]) if level > before]
        return min(time for time in rising if time > start)

    def first_fall_after(text, start):
        values = np.array(text.split(), dtype=float).reshape(-1, 2)
        falling = [time for (time, level), (_, before) in zip(values[1:], values[:-1]) if level < before]
        return min(time for time in falling if time > start)

    edge = blocks.FIRST_FALL + blocks.ZONE_WARMUP * blocks.PERIOD
    reference_edge = first_fall_after(reference, edge - 0.1e-9)
    divided_edge = first_rise_after(divided, edge - 0.1e-9)
    assert divided_edge - reference_edge == pytest.approx(200e-12, abs=1e-15)


# the tank of the grid stub: 8 GHz at centre with ss_en low and SAMPLING_MOVE lower with the sspd
# sampling, and a step error beyond the trapezoidal rule's of LEFT_OVER at the bench's step, falling as h^2
SAMPLING_MOVE = 0.03
LEFT_OVER = 1.5e6


def grid_stub(monkeypatch, centre, slope=200e6, band_step=45e6, sampling_slope=220e6):
    runs = []

    def read(frequency, step=blocks.oscillator.STEP):
        return blocks.oscillator.under_step(frequency + LEFT_OVER * (step / blocks.oscillator.STEP) ** 2, step)

    def simulate(session, name, points, settle, window, guess):
        runs.append((name, [round(vtune, 3) for _, _, vtune, _ in points], guess))
        return [(read(8e9 + slope * (vtune - centre) + band_step * (band - 13)), 0.93) for band, _, vtune, _ in points]

    def sampling_readings(session, name, band, tail, vtunes, start, guess, step=blocks.oscillator.STEP):
        runs.append((name, [round(vtune, 4) for vtune in vtunes], guess, step))
        # the deck holds vtune 0.2 mV below its source
        return [(read(8e9 + sampling_slope * (vtune - 2e-4 - centre + SAMPLING_MOVE), step), vtune - 2e-4, 0.92)
                for vtune in vtunes]

    monkeypatch.setattr(blocks, "sampling_readings", sampling_readings)
    monkeypatch.setattr(blocks.oscillator, "nodeset", lambda session: ".nodeset v(tank_p)=1.5\n")

    def find_band(session, measured, guess, target):
        runs.append(("band_search", [target], guess))
        measured.update({13: read(7.99e9), 14: read(7.99e9 + band_step)})
        return 13

    monkeypatch.setattr(blocks.oscillator, "find_band", find_band)
    monkeypatch.setattr(blocks.trim, "replay", lambda session, band, guess: runs.append(("trim", [band], guess)) or {
        "final": 17, "amp_fail": False, "swings": {16: 0.9, 17: 0.93}, "swing": 0.93})
    monkeypatch.setattr(blocks.oscillator, "simulate", simulate)
    return runs


def test_oscillator_gain_runs_the_outer_grid_only_where_it_is_used(monkeypatch):
    runs = grid_stub(monkeypatch, 0.71)
    found = blocks.oscillator_gain(None)
    names = [run[0] for run in runs]
    assert names == ["band_search", "trim", "kvco_grid", "lock_sampling0", "step_check", "lock_sampling1", "kvco_lock"]
    # band search looks for the frequency that 8 GHz reads at the step
    assert runs[0][1] == [pytest.approx(blocks.oscillator.under_step(8e9))]
    assert runs[1][1:] == ([13], ".nodeset v(tank_p)=1.5\n")
    assert runs[2][1] == [0.475, 0.525, 0.575, 0.625, 0.675, 0.725, 0.6]
    # the first pair sits about the lock with ss_en low, the check repeats its first point at half the step
    assert runs[3][1] == [pytest.approx(0.71 - 0.025 - LEFT_OVER / 200e6, abs=1e-4),
                          pytest.approx(0.71 + 0.025 - LEFT_OVER / 200e6, abs=1e-4)]
    assert runs[4][1] == runs[3][1][:1] and runs[4][3] == blocks.oscillator.STEP / 2
    assert runs[5][3] == blocks.oscillator.STEP
    # the rest of the bench runs at the code that TRIM reached on transistors
    assert found["tail"] == 17 and found["swings"] == {16: 0.9, 17: 0.93} and found["trim"]["final"] == 17
    # the lock with the sspd sampling, free of the step's error
    assert found["step_residual"] == pytest.approx(-LEFT_OVER, rel=1e-3)
    assert found["vtune_lock"] == pytest.approx(0.71 - SAMPLING_MOVE, abs=2e-5)
    assert found["vtune_plain"] == pytest.approx(0.71 - LEFT_OVER / 200e6, abs=1e-5)
    assert found["sampling_shift"] == pytest.approx(200e6 * SAMPLING_MOVE, rel=2e-3)
    # the loop takes Kvco with the sspd sampling, and the grid's spread is read against the one without
    assert found["kvco"] == pytest.approx(220e6, rel=5e-3) and found["kvco_plain"] == pytest.approx(200e6, rel=5e-3)
    assert found["swing"] == 0.92 and found["swing_plain"] == 0.93
    assert found["kvco_spread"] == pytest.approx((1.0, 1.0), abs=5e-3)
    # the window is centred where a band at 8 GHz at 0.6 V with ss_en low locks with the sampling
    assert found["window"] == pytest.approx((0.6 - SAMPLING_MOVE - 45e6 / 2 / 200e6,
                                             0.6 - SAMPLING_MOVE + 45e6 / 2 / 200e6), abs=2e-3)
    # the plant's bands are the circuit's
    assert found["bands"][13] == pytest.approx(7.99e9, abs=1e3)
    assert all(blocks.GMIN_STEPS in run[2] for run in runs[2:])


def test_oscillator_gain_runs_the_outer_grid_for_a_lock_beyond_the_inner_points(monkeypatch):
    runs = grid_stub(monkeypatch, 0.76)
    found = blocks.oscillator_gain(None)
    names = [run[0] for run in runs]
    assert names[:4] == ["band_search", "trim", "kvco_grid", "kvco_grid_outer"]
    assert runs[3][1] == [0.425, 0.775]
    assert found["vtune_lock"] == pytest.approx(0.76 - SAMPLING_MOVE, abs=2e-5)


def test_oscillator_gain_runs_an_outer_point_whose_slope_lies_in_the_window(monkeypatch):
    # a band step of 120 MHz at 200 MHz/V puts the window at 0.27 to 0.87 V
    runs = grid_stub(monkeypatch, 0.6, band_step=120e6)
    found = blocks.oscillator_gain(None)
    assert [run[0] for run in runs][-2:] == ["kvco_lock", "kvco_grid_outer"]
    assert runs[-1][1] == [0.425, 0.775]
    assert found["window"] == pytest.approx((0.27, 0.87), abs=2e-3)


def test_step_correction_known_answer():
    # a tank read at 7.98743 GHz at 2.5 ps runs at 7.99792 GHz
    assert blocks.oscillator.corrected(7.98743e9, 2.5e-12) == pytest.approx(7.99792e9, abs=0.02e6)
    assert blocks.oscillator.under_step(blocks.oscillator.corrected(7.98743e9)) == pytest.approx(7.98743e9, abs=1.0)
    with pytest.raises(MeasureError):
        blocks.oscillator.corrected(250e9, 2.5e-12)


def test_step_residual_goes_to_zero_step():
    # what is left falls as h^2: 1.6 MHz at 2.5 ps leaves 0.4 MHz at 1.25 ps
    assert blocks.step_residual(8e9 + 1.6e6, 8e9 + 0.4e6) == pytest.approx(-1.6e6)


def test_a_step_error_the_correction_does_not_describe_stops_the_bench(monkeypatch):
    grid_stub(monkeypatch, 0.71)
    monkeypatch.setattr(sys.modules[__name__], "LEFT_OVER", 4e6)
    with pytest.raises(MeasureError, match="step correction leaves"):
        blocks.oscillator_gain(None)


# amp_detect's threshold

def threshold_stub(monkeypatch, threshold):
    runs = []

    def simulate(session, name, swings):
        runs.append((name, tuple(swings)))
        # amp.simulate's own shape: source, measured swing, decision, vectors, preamplifier margin
        return [(source, 0.999 * source, 0.999 * source >= threshold, {}, 0.999 * source - threshold)
                for source in swings]

    monkeypatch.setattr(model_bench.amp, "simulate", simulate)
    return runs


def test_threshold_halves_the_middle_range(monkeypatch):
    runs = threshold_stub(monkeypatch, 0.907)
    threshold, bracket = model_bench.amp_threshold(None)
    assert runs == [("threshold0", (0.9,)), ("threshold1", (0.925,)), ("threshold2", (0.9125,))]
    assert threshold == pytest.approx(0.999 * (0.9 + 0.9125) / 2)
    assert bracket == pytest.approx(0.999 * 0.0125)


def test_threshold_below_the_middle_range_is_searched_in_the_whole_range(monkeypatch):
    runs = threshold_stub(monkeypatch, 0.8)
    threshold, bracket = model_bench.amp_threshold(None)
    sources = [swings[0] for _, swings in runs]
    assert sources[:5] == pytest.approx([0.9, 0.875, 0.8625, 0.85, 0.72])
    assert bracket <= 0.0125 and abs(threshold - 0.8) < bracket


def test_threshold_without_a_low_decision_fails(monkeypatch):
    threshold_stub(monkeypatch, 0.5)
    with pytest.raises(MeasureError):
        model_bench.amp_threshold(None)


def trimmed(decisions, swings, final, tail_max=26):
    return {"final": final, "amp_fail": False, "swing": swings[final], "ns": 500.0, "decisions": decisions,
            "swings": swings, "tail_max": tail_max}


def test_trim_figures_bracket_the_trip_and_give_the_headroom():
    swings = {16: 0.73, 24: 0.93, 20: 0.83, 22: 0.88, 23: 0.905}
    decisions = {16: False, 24: True, 20: False, 22: False, 23: True}
    figures = model_bench.trim_figures(trimmed(decisions, swings, 23))
    assert figures["trim_code"] == 23 and figures["trim_swing_v"] == 0.905
    assert figures["trim_swing_error_pct"] == pytest.approx(100 * (0.905 / 0.9 - 1))
    assert figures["trim_below_error_pct"] == pytest.approx(100 * (0.88 / 0.9 - 1))
    table = blocks.swing_table(swings)
    assert figures["trim_headroom_pct"] == pytest.approx(100 * (table[26] / 0.905 - 1))
    assert 7 < figures["trim_headroom_pct"] < 9


def test_trim_figures_take_the_clamp_of_the_run():
    swings = {16: 0.73, 24: 0.93, 20: 0.83, 22: 0.88, 23: 0.905}
    decisions = {16: False, 24: True, 20: False, 22: False, 23: True}
    high = model_bench.trim_figures(trimmed(decisions, swings, 23, tail_max=26))["trim_headroom_pct"]
    low = model_bench.trim_figures(trimmed(decisions, swings, 23, tail_max=24))["trim_headroom_pct"]
    assert high > low > 0


def test_a_trim_that_never_read_low_has_no_lower_bracket():
    swings = {16: 1.2, 8: 1.0, 4: 0.95, 2: 0.92, 1: 0.91}
    decisions = {16: True, 8: True, 4: True, 2: True, 1: True}
    figures = model_bench.trim_figures(trimmed(decisions, swings, 1))
    assert "trim_below_error_pct" not in figures and figures["trim_code"] == 1
