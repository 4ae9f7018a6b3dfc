import os

import numpy as np
import pytest

from bench import oscillator, tuning
from bench.measure import MeasureError
from bench.sim import Session, SimulationError


def linear_table(top=8.7e9, step=45e6, reach=60e6, bands=32):
    """Evenly stepped bands, each tuning reach either side of its 0.6 V point: 0.3 V, then 0.9 V."""
    middle = top - step * np.arange(bands)
    return np.column_stack([middle - reach, middle + reach])


def middles(top=8.7e9, step=45e6, bands=32):
    return {band: top - step * band for band in range(bands)}


def test_swing_of_a_sine_with_offset():
    time = np.linspace(0, 2e-9, 4001)
    values = 0.2 + 0.9 * np.sin(2 * np.pi * 8e9 * time)
    assert oscillator.swing(time, values, 0.5e-9, 2e-9) == pytest.approx(0.9, rel=1e-3)


def test_swing_reads_only_its_window():
    time = np.linspace(0, 2e-9, 4001)
    values = np.where(time < 1e-9, 2.0, 0.45) * np.sin(2 * np.pi * 8e9 * time)
    assert oscillator.swing(time, values, 1.1e-9, 2e-9) == pytest.approx(0.45, rel=1e-3)


def test_swing_refuses_garbled_input():
    time = np.linspace(0, 2e-9, 101)
    values = np.sin(2 * np.pi * 8e9 * time)
    with pytest.raises(MeasureError):
        oscillator.swing(time, np.where(time > 1e-9, np.nan, values), 0, 2e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time[::-1], values, 0, 2e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time, values, 0, 3e-9)
    with pytest.raises(MeasureError):
        oscillator.swing(time, np.full_like(time, 1.0), 0, 2e-9)


def test_overlap_of_even_bands():
    # reach 60 MHz each way and 45 MHz steps: (60 + 60 - 45) / 45
    assert tuning.overlap_min_pct(linear_table()) == pytest.approx(100 * 75 / 45)


def test_overlap_picks_the_worst_pair_in_either_order():
    table = linear_table()
    wide = table.copy()
    wide[20:] -= 30e6
    # the pair 19, 20 steps 75 MHz: (120 - 75) / 75
    assert tuning.overlap_min_pct(wide) == pytest.approx(100 * 45 / 75)
    narrow = table.copy()
    narrow[:5] += 30e6
    assert tuning.overlap_min_pct(narrow) == pytest.approx(100 * 45 / 75)


def test_overlap_of_a_band_out_of_order_fails():
    table = linear_table()
    table[[1, 2]] = table[[2, 1]]
    assert tuning.overlap_min_pct(table) == -100.0


def test_overlap_step_is_the_mean_of_both_ends():
    # band 6 tunes 5 MHz less each way, so its steps are 40 and 50 MHz at the two ends
    table = linear_table()
    table[6, 0] += 5e6
    table[6, 1] -= 5e6
    assert tuning.band_steps(table)[5] == pytest.approx(45e6)
    assert tuning.band_steps(table)[6] == pytest.approx(45e6)
    # (60 + 55 - 45) / 45 on both of its pairs
    assert tuning.overlap_min_pct(table) == pytest.approx(100 * 70 / 45)


def test_band_steps_are_positive_downward():
    steps = tuning.band_steps(linear_table())
    assert steps == pytest.approx(np.full(31, 45e6))
    assert tuning.band_steps(linear_table()[::-1]) == pytest.approx(np.full(31, -45e6))


TOP = 8.0e9 + 10 * 45e6


def test_reach_candidates_hold_every_band_search_may_accept():
    # tolerance 45 / 2 + 8 = 30.5 MHz; band 10 sits on the target, bands 9 and 11 reach within 60 MHz
    assert tuning.reach_candidates(linear_table(top=TOP)) == [8, 9, 10, 11, 12]
    assert tuning.reach_candidates(linear_table(top=TOP, reach=20e6)) == [9, 10, 11]
    assert tuning.reach_candidates(linear_table(top=7.5e9)) == []


def test_reach_margin_of_even_bands():
    # tolerance 45 / 2 + 8 = 30.5 MHz, reach 60 MHz
    assert tuning.reach_margin(linear_table(top=TOP), middles(top=TOP)) == pytest.approx(60e6 - 30.5e6)


def test_reach_margin_takes_the_shorter_side_of_each_band():
    # the shorter end also widens the step beside it: 55 MHz below, so 35.5 MHz of tolerance
    table = linear_table(top=TOP)
    table[10, 0] = 8.0e9 - 40e6
    assert tuning.search_tolerance(table) == pytest.approx(35.5e6)
    assert tuning.reach_margin(table, middles(top=TOP)) == pytest.approx(40e6 - 35.5e6)
    # 57.5 MHz above, so 36.75 MHz
    table = linear_table(top=TOP)
    table[10, 1] = 8.0e9 + 35e6
    assert tuning.search_tolerance(table) == pytest.approx(36.75e6)
    assert tuning.reach_margin(table, middles(top=TOP)) == pytest.approx(35e6 - 36.75e6)


def test_reach_margin_reads_only_bands_within_the_tolerance():
    # band 9 sits 0.5 MHz below its top end, 104.5 MHz above the target, so its short reach does not count
    middle = {band: value for band, value in middles(top=TOP).items() if band in (8, 9, 10, 11, 12)}
    middle[9] = 8.105e9 - 0.5e6
    assert tuning.reach_margin(linear_table(top=TOP), middle) == pytest.approx(60e6 - 30.5e6)
    # moved to 30 MHz above the target it counts, with 45 MHz down to its 0.3 V end
    middle[9] = 8.0e9 + 30e6
    assert tuning.reach_margin(linear_table(top=TOP), middle) == pytest.approx(45e6 - 30.5e6)


def test_reach_margin_needs_every_candidate_at_0_6_volts():
    middle = middles(top=TOP)
    del middle[11]
    with pytest.raises(MeasureError, match="11"):
        tuning.reach_margin(linear_table(top=TOP), middle)


def test_reach_margin_needs_a_band_near_the_target():
    with pytest.raises(MeasureError):
        tuning.reach_margin(linear_table(top=7.5e9), middles(top=7.5e9))


def test_kvco_uses_the_neighbour_toward_the_target():
    top = TOP - 5e6
    table = linear_table(top=top)
    middle = middles(top=top)
    table[10] = [middle[10] - 54e6, middle[10] + 60e6]
    assert tuning.kvco(table, middle) == pytest.approx(200e6)
    top = TOP + 5e6
    table = linear_table(top=top)
    middle = middles(top=top)
    table[10] = [middle[10] - 54e6, middle[10] + 60e6]
    assert tuning.kvco(table, middle) == pytest.approx(180e6)


def test_kvco_sign_follows_the_table():
    table = linear_table(top=TOP)[:, ::-1]
    assert tuning.kvco(table, middles(top=TOP)) < 0


def test_tables_with_gaps_are_refused():
    table = linear_table()
    table[3, 1] = np.nan
    for function in (tuning.overlap_min_pct, tuning.band_steps, tuning.reach_candidates):
        with pytest.raises(MeasureError):
            function(table)
    for function in (tuning.reach_margin, tuning.kvco):
        with pytest.raises(MeasureError):
            function(table, middles())
        with pytest.raises(MeasureError):
            function(linear_table(top=TOP), {10: np.nan})
        with pytest.raises(MeasureError):
            function(linear_table(top=TOP), {})
    with pytest.raises(MeasureError):
        tuning.overlap_min_pct(linear_table()[:, :1])
    with pytest.raises(MeasureError):
        tuning.overlap_min_pct(np.column_stack([linear_table(), linear_table()[:, 0]]))


def test_kick_scales_with_amplitude_and_coil_quality():
    assert oscillator.kick(0.9, 8e9) == pytest.approx(0.045)
    assert oscillator.kick(0.9, 4e9) == pytest.approx(0.09)


class DeckSession:
    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\n"


def test_the_deck_holds_vtune_with_the_loop_filter_as_the_core_does():
    text = oscillator.circuit(DeckSession())
    assert text.count("xfilter vdd12 vss vtune v_preset preset loop_filter\n") == 1
    assert text.count("xtie_preset preset vdd12 vss sg13g2_tielo\n") == 1
    assert "rvtune vtune_source vtune 1k\n" in text


# lock point, local slope and collector-emitter voltage

def test_lock_vtune_of_a_straight_band():
    row = [8e9 - 0.35 * 190e6, 8e9 - 0.05 * 190e6, 8e9 + 0.25 * 190e6]
    assert tuning.lock_vtune(row) == pytest.approx(0.65)


def test_lock_vtune_follows_the_curve():
    def curve(vtune):
        return 7.99e9 + 170e6 * (vtune - 0.6) + 100e6 * (vtune - 0.6) ** 2
    row = [curve(vtune) for vtune in tuning.VTUNE]
    vtune = tuning.lock_vtune(row)
    assert curve(vtune) == pytest.approx(8e9, abs=1e3)


def test_lock_vtune_outside_the_window_fails():
    with pytest.raises(MeasureError):
        tuning.lock_vtune([7.90e9, 7.92e9, 7.95e9])
    with pytest.raises(MeasureError):
        tuning.lock_vtune([7.90e9, np.nan, 8.05e9])


NETLIST = """* cells
.subckt vco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias
xq_p tank_p base_p tail vss npn13G2 nx=4
xq_n tank_n base_n tail vss npn13G2
+ nx=4
xm1 tail i_vco vss vss sg13_lv_nmos w=4u l=1u ; not an HBT
.ends vco
.subckt ptat_bias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias
xq1 na na vss vss npn13G2 nx=1
xinner vdd15 na stage
.ends ptat_bias
.subckt stage vdd out
xq9 vdd out 0 0 npn13G2
.ends stage
"""


def test_hbt_terminals_follow_the_hierarchy():
    top = ".subckt unused a b\nxq0 a b c 0 npn13G2\n.ends\n" + oscillator.circuit(StubSession.__new__(StubSession))
    found = oscillator.hbt_terminals(top, [NETLIST])
    assert sorted(found) == sorted([
        ("xvco.xq_p", "tank_p", "xvco.tail"),
        ("xvco.xq_n", "tank_n", "xvco.tail"),
        ("xbias.xq1", "xbias.na", "vss"),
        ("xbias.xinner.xq9", "vdd15", "0"),
    ])


def test_collector_emitter_peak_reads_the_window_and_the_worst_device():
    time = np.linspace(0, 2e-9, 801)
    wave = 0.5 * np.sin(2 * np.pi * 8e9 * time)
    vectors = {
        "time": time,
        "v(tank_p)": 1.5 + wave + np.where(time < 0.5e-9, 1.0, 0.0),
        "v(tank_n)": 1.5 - wave,
        "v(xvco.tail)": np.full_like(time, 0.3),
        "v(xbias.na)": np.full_like(time, 0.7),
    }
    terminals = [("xvco.xq_p", "tank_p", "xvco.tail"), ("xvco.xq_n", "tank_n", "xvco.tail"),
                 ("xbias.xq1", "xbias.na", "0")]
    peak, device = oscillator.collector_emitter_peak(vectors, terminals, 1e-9, 2e-9)
    assert peak == pytest.approx(1.7, abs=1e-3)
    assert device in ("xvco.xq_p", "xvco.xq_n")
    vectors["v(xbias.na)"] = np.full_like(time, 1.9)
    assert oscillator.collector_emitter_peak(vectors, terminals, 1e-9, 2e-9) == (pytest.approx(1.9), "xbias.xq1")


def test_collector_emitter_peak_refuses_gaps():
    time = np.linspace(0, 1e-9, 101)
    vectors = {"time": time, "v(tank_p)": np.ones(101)}
    with pytest.raises(MeasureError):
        oscillator.collector_emitter_peak(vectors, [("xq", "tank_p", "tail")], 0, 1e-9)
    with pytest.raises(MeasureError):
        oscillator.collector_emitter_peak(vectors, [("xq", "tank_p", "0")], 0, 2e-9)
    with pytest.raises(MeasureError):
        oscillator.collector_emitter_peak(vectors, [], 0, 1e-9)


def test_trim_never_tries_a_code_above_the_clamp(monkeypatch):
    tried = []

    def fake(session, name, point, guess=""):
        band, tail, vtune, start = point
        tried.append(tail)
        return 0.02 * tail

    monkeypatch.setattr(oscillator, "trim_swing", fake)
    tail, _ = oscillator.trim_tail(None, 13, 8e9, "")
    assert tail == oscillator.TAIL_MAX
    assert max(tried) <= oscillator.TAIL_MAX


# the whole bench on a stub session

def write_raw(path, vectors, keep=1.0):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: stub", "Plotname: stub", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:int(len(body) * keep)])


def stub_frequency(band, vtune):
    return 8.7e9 - 45e6 * band + 190e6 * (vtune - 0.6) + 150e6 * (vtune - 0.6) ** 2


def stub_swing(band, tail):
    return 0.92 * oscillator.tail_current(tail) / oscillator.tail_current(16) * (1 + 0.01 * (16 - band))


TAIL_NODE = 0.25


class StubSession:
    """Writes the raw files that the control lines ask for, from stub_frequency and stub_swing."""

    corner = "tt"

    def __init__(self, folder, fault=None, frequency=stub_frequency, log=""):
        self.folder = folder
        self.frequency = frequency
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(NETLIST)
        self.fault = fault
        self.log = log
        self.points = []
        self.decks = {}

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def cpu_minutes(self):
        return 0.5

    def run(self, name, circuit, control):
        assert "xvco " in circuit
        self.decks[name] = circuit
        (self.folder / f"{name}.log").write_text(self.log)
        # the deck carries the first point's codes, and later points alter them
        bits = {}
        for line in circuit.splitlines():
            if line.startswith(".param band0="):
                bits = {key: float(value) for key, value in (word.split("=") for word in line.split()[1:])}
        vtune = stop = None
        for line in control:
            words = line.split()
            if words[0] == "alterparam":
                key, value = words[1].split("=")
                bits[key] = float(value)
            elif words[0] == "alter":
                vtune = float(words[2].split("=")[1])
            elif words[0] == "tran":
                stop = float(words[2])
            elif words[0] == "write" and stop is None:
                write_raw(self.folder / words[1], {"v(tank_p)": [1.5], "v(tank_n)": [1.5], "v(xvco.tail)": [0.3]})
            elif words[0] == "write":
                band = sum(int(bits[f"band{bit}"]) << bit for bit in range(5))
                tail = sum(int(bits[f"tail{bit}"]) << bit for bit in range(5))
                self.points.append((name, band, tail, vtune))
                self.write_point(self.folder / words[1], words[2:], band, tail, vtune, stop)
        return ""

    def write_point(self, path, names, band, tail, vtune, stop):
        if self.fault == "short":
            stop *= 0.5
        time = np.linspace(0, stop, int(round(stop / 2.5e-12)) + 1)
        wave = stub_swing(band, tail) / 2 * np.sin(2 * np.pi * self.frequency(band, vtune) * time)
        vectors = {"time": time}
        for name in names:
            if name == "v(tank_p)":
                vectors[name] = 1.5 + wave
            elif name == "v(tank_n)":
                vectors[name] = 1.5 - wave
            elif name == "v(xvco.tail)":
                vectors[name] = np.full_like(time, TAIL_NODE)
            else:
                vectors[name] = np.full_like(time, 0.7)
        if self.fault == "missing":
            del vectors["v(tank_n)"]
        write_raw(path, vectors, keep=0.6 if self.fault == "truncated" else 1.0)


def stub_run(tmp_path, fault=None, frequency=stub_frequency, log=""):
    session = StubSession(tmp_path, fault, frequency, log)
    return tuning.run(session), session


def test_stub_run_assembles_every_figure(tmp_path):
    figures, session = stub_run(tmp_path)
    band = 16
    assert abs(stub_frequency(band, 0.6) - 8e9) < abs(stub_frequency(15, 0.6) - 8e9)
    assert figures["tail_code"] == 16
    assert figures["fmin_ghz"] == pytest.approx(stub_frequency(31, 0.3) / 1e9, abs=2e-4)
    assert figures["fmax_ghz"] == pytest.approx(stub_frequency(0, 0.9) / 1e9, abs=2e-4)
    assert figures["band_step_max_mhz"] == pytest.approx(45, abs=0.3)

    # 8 GHz where 190 (v - 0.6) + 150 (v - 0.6)^2 makes up the 20 MHz that band 16 lacks
    lock = 0.6 + (-190 + np.sqrt(190 ** 2 + 4 * 150 * 20)) / 300
    assert figures["lock_vtune_v"] == pytest.approx(lock, abs=2e-3)
    assert "kvco_local_mhz_per_v" not in figures

    # 0.6 V only on the bands within 45 / 2 + 8 MHz of the target at some tune voltage
    middle = [(band, tail, vtune) for name, band, tail, vtune in session.points if name == "middle"]
    assert middle == [(band, 16, 0.6) for band in (14, 15, 16, 17)]
    assert figures["reach_margin_mhz"] == pytest.approx(190 * 0.3 - 150 * 0.09 - 30.5, abs=0.5)

    # chord towards the target: band 16 sits below 8 GHz, so 0.6 to 0.9 V
    assert figures["kvco_mhz_per_v"] == pytest.approx((190 * 0.3 + 150 * 0.09) / 0.3, abs=1.0)

    stress = [(band, tail, vtune) for name, band, tail, vtune in session.points if name == "stress"]
    assert stress == [(0, oscillator.TAIL_MAX, tuning.STRESS_VTUNE)]
    assert figures["vce_max_v"] == pytest.approx(1.5 + stub_swing(0, oscillator.TAIL_MAX) / 2 - TAIL_NODE, abs=2e-3)


def test_sweep_points_stop_soon_after_their_third_crossing(tmp_path):
    _, session = stub_run(tmp_path)
    sweep = [point for point in session.points if point[0] == "sweep"]
    assert [point[1:] for point in sweep] == [(band, 16, vtune) for band in range(oscillator.BANDS) for vtune in (0.3, 0.9)]
    for band in (0, 16, 31):
        stop = tuning.sweep_stop(stub_frequency(band, 0.6))
        assert oscillator.SETTLE + 3 / stub_frequency(band, 0.3) < stop < oscillator.SETTLE + 3.4 / stub_frequency(band, 0.6)
    assert ".options noopiter" not in session.decks["sweep"]


def test_later_runs_skip_newton_where_the_band_search_fell_into_gmin_stepping(tmp_path):
    _, session = stub_run(tmp_path, log="Note: Starting dynamic gmin stepping\n")
    assert ".options noopiter" not in session.decks["band_search0"]
    assert ".options noopiter" in session.decks["sweep"] and ".options noopiter" in session.decks["trim0"]


def test_sweep_frequency_reads_the_first_three_crossings():
    time = np.arange(0, 0.9e-9, 2.5e-12)
    # 8 GHz up to 0.65 ns, then 9 GHz, which the first three crossings after 0.3 ns never see
    phase = 2 * np.pi * np.where(time < 0.65e-9, 8e9 * time, 8e9 * 0.65e-9 + 9e9 * (time - 0.65e-9))
    assert tuning.sweep_frequency(time, np.sin(phase), 0.3e-9) == pytest.approx(8e9, rel=1e-4)
    assert tuning.sweep_frequency(time, np.sin(2 * np.pi * 5e9 * time), 0.3e-9) == pytest.approx(5e9, rel=1e-4)
    with pytest.raises(MeasureError):
        tuning.sweep_frequency(time, np.sin(2 * np.pi * 3e9 * time), 0.3e-9)
    with pytest.raises(MeasureError):
        tuning.sweep_frequency(time[::-1], np.sin(phase), 0.3e-9)


def test_sweep_stop_is_on_the_step_grid():
    assert tuning.sweep_stop(8e9) == pytest.approx(0.7125e-9)
    assert tuning.sweep_stop(7e9) / oscillator.STEP == pytest.approx(round(tuning.sweep_stop(7e9) / oscillator.STEP))
    assert tuning.sweep_stop(7e9) > tuning.sweep_stop(8e9)
    with pytest.raises(MeasureError):
        tuning.sweep_stop(0.0)


def test_a_point_slower_than_the_band_model_is_run_again(tmp_path):
    # the model from band search expects band 20 near 7.8 GHz; here it runs at 5 GHz
    def slow_band(band, vtune):
        return 5e9 if band == 20 else stub_frequency(band, vtune)

    figures, session = stub_run(tmp_path, frequency=slow_band)
    again = [point for point in session.points if point[0] == "sweep_again"]
    assert [point[1] for point in again] == [20, 20]
    assert figures["overlap_min_pct"] < 0


def gap_frequency(band, vtune):
    """Bands that skip 8 GHz: band 7 stops 15 MHz short at 0.6 V and tunes only 20 MHz/V, band 8 drops 345 MHz."""
    top = 8.3e9 if band < 8 else 8.0e9
    return top - 45e6 * band + 20e6 * (vtune - 0.6)


def test_stub_run_without_a_band_at_the_target_prints_the_rest(tmp_path, capsys):
    figures, session = stub_run(tmp_path, frequency=gap_frequency)
    assert "lock_vtune_v" not in figures
    assert "lock_vtune_v left out" in capsys.readouterr().err

    # band 8 tops out at 7.646 GHz, below the 7.979 GHz floor of band 7
    assert figures["overlap_min_pct"] == pytest.approx(100 * (7.646 - 7.979) / 0.345, abs=0.5)
    assert figures["band_step_max_mhz"] == pytest.approx(345, abs=0.3)
    assert figures["kvco_mhz_per_v"] == pytest.approx(20, abs=1.0)
    assert figures["fmin_ghz"] == pytest.approx(gap_frequency(31, 0.3) / 1e9, abs=2e-4)
    assert figures["fmax_ghz"] == pytest.approx(gap_frequency(0, 0.9) / 1e9, abs=2e-4)
    for name in ("reach_margin_mhz", "vce_max_v", "tail_code", "swing_vpk", "cpu_min"):
        assert name in figures


@pytest.mark.parametrize("fault", ["short", "missing", "truncated"])
def test_stub_run_stops_on_a_broken_raw_file(tmp_path, fault):
    with pytest.raises(SimulationError):
        stub_run(tmp_path, fault)


def test_ngspice_error_with_exit_zero_stops_the_bench(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\necho "Error: unknown subckt: vco" > "$3"\nexit 0\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_VDD_OSC": "1.5", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(tmp_path)}
    with pytest.raises(SimulationError, match="unknown subckt"):
        tuning.run(Session(environ))


# run shapes

def test_a_deck_carries_its_first_point_and_resets_only_for_new_codes(tmp_path, monkeypatch):
    controls = []
    run = StubSession.run

    def keep(self, name, circuit, control):
        controls.append(control)
        return run(self, name, circuit, control)

    monkeypatch.setattr(StubSession, "run", keep)
    session = StubSession(tmp_path)
    points = [(5, 17, 0.3, 0.05), (5, 17, 0.6, 0.05), (6, 17, 0.3, 0.05)]
    oscillator.run_points(session, "shape", points, [0.7e-9] * 3)
    deck = session.decks["shape"]
    assert ".param band0=1 tail0=1 band1=0 tail1=0 band2=1 tail2=0 band3=0 tail3=0 band4=0 tail4=1 kick=0.05\n" in deck
    control = controls[0]
    assert control.count("reset") == 1
    assert control.index("reset") > [index for index, line in enumerate(control) if line.startswith("tran")][1]
    assert [point[1:] for point in session.points] == [(5, 17, 0.3), (5, 17, 0.6), (6, 17, 0.3)]


def test_the_deck_replaces_the_start_kick():
    text = oscillator.started(StubSession.__new__(StubSession), 5, 17, 0.0461824)
    assert ".param band0=1 tail0=1 band1=0 tail1=0 band2=1 tail2=0 band3=0 tail3=0 band4=0 tail4=1 kick=0.0461824\n" in text
    assert "kick=0.045\n" not in text


# the tank's start without an operating point

NO_OP_LINES = ("Error: Transient op failed, timestep too small\n"
               "Error: The operating point could not be simulated successfully.\n"
               "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xbias.xq1:npn13g2_nx_vbic-instance\n"
               "tran simulation(s) aborted\n"
               "Error during 'write': no writable vector found.\n")


class ColdStartSession(StubSession):
    """Points at 0.3 V find no operating point unless gmin stepping starts at once, as at slow_cold."""

    def __init__(self, folder, other_error="", op_fails=False):
        super().__init__(folder)
        self.other_error = other_error
        self.op_fails = op_fails

    def run(self, name, circuit, control):
        self.decks[name] = circuit
        if "op" in control:
            if self.op_fails and ".options noopiter" not in circuit:
                (self.folder / f"{name}.log").write_text(NO_OP_LINES.replace("TRAN", "OP"))
                raise SimulationError(f"{name}: ngspice exit 0: Error: Transient op failed, timestep too small")
            write_raw(self.folder / control[-1].split()[1], {"v(tank_p)": [1.42], "v(v_varbias)": [0.6],
                                                               "v(xbias.vg)": [0.9], "v(xbias.xq1.t)": [0.0]})
            return ""
        self.straight = oscillator.BIAS_HELD in circuit
        self.failed = 0
        super().run(name, circuit, control)
        if self.failed or self.other_error:
            (self.folder / f"{name}.log").write_text(NO_OP_LINES * self.failed + self.other_error)
            raise SimulationError(f"{name}: ngspice exit 0: Error: Transient op failed, timestep too small")
        return ""

    def write_point(self, path, names, band, tail, vtune, stop):
        if vtune == 0.3 and not self.straight:
            self.failed += 1
            self.points.pop()
            return
        super().write_point(path, names, band, tail, vtune, stop)


def test_points_without_an_operating_point_run_again_with_the_bias_held(tmp_path):
    session = ColdStartSession(tmp_path)
    points = [(5, 17, 0.3, 0.05), (5, 17, 0.6, 0.05), (6, 17, 0.3, 0.05)]
    found = oscillator.run_points(session, "shape", points, [0.7e-9] * 3)
    assert [point[:2] for point in session.points] == [("shape", 5), ("shape_held0", 5), ("shape_held2", 6)]
    held = session.decks["shape_held2"]
    assert ".ic v(v_varbias)=0.6\n" in held and ".ic v(xbias.vg)=0.9\n" in held and ".ic v(xbias.xq1.t)=0\n" in held
    assert ".ic v(tank_p)={vdd_osc+kick} v(tank_n)={vdd_osc-kick}\n" in held
    assert ".ic v(tank_p)=1.42" not in held
    assert oscillator.BIAS_HELD not in session.decks["shape"]
    assert ".options noopiter\n" not in session.decks["shape_bias2"]

    for (band, _, vtune, _), vectors in zip(points, found):
        difference = vectors["v(tank_p)"] - vectors["v(tank_n)"]
        frequency = oscillator.tank_frequency(vectors["time"], difference, 0.1e-9, 0.7e-9)
        assert frequency == pytest.approx(stub_frequency(band, vtune), rel=2e-3)


def test_a_bias_hold_without_an_operating_point_goes_to_gmin_stepping_at_once(tmp_path):
    session = ColdStartSession(tmp_path, op_fails=True)
    found = oscillator.run_points(session, "shape", [(5, 17, 0.3, 0.05), (5, 17, 0.6, 0.05)], [0.7e-9] * 2)
    assert len(found) == 2
    assert ".options noopiter\n" in session.decks["shape_bias0_gmin"]
    assert ".ic v(v_varbias)=0.6\n" in session.decks["shape_held0"]


def test_another_error_beside_the_failed_operating_point_stops_the_run(tmp_path):
    session = ColdStartSession(tmp_path, other_error="Error: unknown subckt: vco\n")
    with pytest.raises(SimulationError):
        oscillator.run_points(session, "shape", [(5, 17, 0.3, 0.05), (5, 17, 0.6, 0.05)], [0.7e-9] * 2)
    assert "shape_held0" not in session.decks


def test_a_run_with_the_bias_already_held_is_not_run_again(tmp_path):
    class Stubborn(ColdStartSession):
        def write_point(self, path, names, band, tail, vtune, stop):
            self.straight = False
            super().write_point(path, names, band, tail, vtune, stop)

    session = Stubborn(tmp_path)
    with pytest.raises(SimulationError):
        oscillator.run_points(session, "shape", [(5, 17, 0.3, 0.05)], [0.7e-9], oscillator.BIAS_HELD)
    assert "shape_held0" not in session.decks


def test_the_failure_count_reads_only_operating_point_failures(tmp_path):
    session = StubSession(tmp_path)
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + NO_OP_LINES * 2)
    assert oscillator.failed_operating_points(session, "run") == 2
    (tmp_path / "run.log").write_text(NO_OP_LINES + "Error: singular matrix\n")
    assert oscillator.failed_operating_points(session, "run") is None
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\n")
    assert oscillator.failed_operating_points(session, "run") is None
    assert oscillator.failed_operating_points(session, "absent") is None


class EnvelopeSession(StubSession):
    """A tank whose swing relaxes from start to final with the given time constant."""

    def __init__(self, folder, start, final, constant=0.4e-9):
        super().__init__(folder)
        self.envelope = (start, final, constant)
        self.stops = []

    def write_point(self, path, names, band, tail, vtune, stop):
        self.stops.append(stop)
        start, final, constant = self.envelope
        time = np.linspace(0, stop, int(round(stop / 2.5e-12)) + 1)
        amplitude = final + (start - final) * np.exp(-time / constant)
        wave = amplitude / 2 * np.sin(2 * np.pi * 8e9 * time + 0.3)
        write_raw(path, {"time": time, "v(tank_p)": 1.5 + wave, "v(tank_n)": 1.5 - wave})


def test_a_decaying_trim_point_stops_early_with_the_whole_window_swing(tmp_path):
    session = EnvelopeSession(tmp_path, 1.1, 0.9)
    value = oscillator.trim_swing(session, "trim0", (13, 17, 0.6, 0.045), "")
    assert session.stops == [pytest.approx(oscillator.TRIM_SETTLE + oscillator.TRIM_READ)]

    (tmp_path / "whole").mkdir()
    whole = EnvelopeSession(tmp_path / "whole", 1.1, 0.9)
    (_, expected), = oscillator.simulate(whole, "whole", [(13, 17, 0.6, 0.045)], oscillator.TRIM_SETTLE,
                                         oscillator.TRIM_WINDOW)
    assert value == expected


def test_a_rising_trim_point_is_run_over_the_whole_window(tmp_path):
    session = EnvelopeSession(tmp_path, 0.7, 0.9)
    value = oscillator.trim_swing(session, "trim0", (13, 17, 0.6, 0.045), "")
    assert session.stops == [pytest.approx(oscillator.TRIM_SETTLE + oscillator.TRIM_READ),
                             pytest.approx(oscillator.TRIM_SETTLE + oscillator.TRIM_WINDOW)]
    assert "trim0_whole" in session.decks
    (tmp_path / "whole").mkdir()
    whole = EnvelopeSession(tmp_path / "whole", 0.7, 0.9)
    (_, expected), = oscillator.simulate(whole, "whole", [(13, 17, 0.6, 0.045)], oscillator.TRIM_SETTLE,
                                         oscillator.TRIM_WINDOW)
    assert value == expected


# simulated time

def test_simulated_ns_sums_the_oscillator_decks_only(tmp_path):
    session = StubSession(tmp_path)
    (tmp_path / "sweep.sp").write_text("* sweep\nxvco a b vco\n.control\ntran 2.5e-12 7.125e-10 0 2.5e-12\n"
                                       "alter vvtune dc=0.9\ntran 2.5e-12 9e-10 0 2.5e-12\nquit\n.endc\n")
    (tmp_path / "pulling_slicer.sp").write_text("* slicer\nxslicer a b ref_slicer\n.control\ntran 1e-11 3e-7\n.endc\n")
    assert oscillator.simulated_ns(session) == pytest.approx(1.6125)
    (tmp_path / "stress.sp").write_text("* stress\nxvco a b vco\n.control\ntran 2.5e-12 4e-9x 0 2.5e-12\n.endc\n")
    with pytest.raises(MeasureError):
        oscillator.simulated_ns(session)
