import numpy as np
import pytest

from bench import catcher, measure, pfd
from tests import stub

LATCH = """.subckt pulse_latch pulse vdd12 vss
x0 set_n pulse vdd12 vss sg13g2_inv_1
.ends pulse_latch
"""

# the catcher as Yosys maps it: pulse is bit 2 and caught bit 5, the latch's clear comes from a flop
MAPPED = {
    "a": {"type": "sg13g2_inv_1", "connections": {"A": [7], "Y": [8]}},
    "b": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [9]}},
    "c": {"type": "sg13g2_nand2_1", "connections": {"A": [7], "B": [5], "Y": [14]}},
    "d": {"type": "sg13g2_nand2_1", "connections": {"A": [9], "B": [14], "Y": [5]}},
    "e": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [3], "D": [13], "Q": [7], "RESET_B": [18]}},
    "f": {"type": "$scopeinfo", "connections": {}},
}
KIT = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def mapped(cells=MAPPED):
    ports = {name: {"bits": [number + 2]} for number, name in enumerate(catcher.PORTS)}
    return {"modules": {catcher.TOP: {"ports": ports, "cells": cells}}}


REAL_LOAD = pfd.catcher_load


@pytest.fixture(autouse=True)
def mapped_catcher(monkeypatch):
    monkeypatch.setattr(pfd, "catcher_load", lambda session: LATCH)


def pulse_train(starts_widths, stop, points=40001, level=1.2):
    time = np.linspace(0, stop, points)
    values = np.zeros_like(time)
    for start, width in starts_widths:
        values[(time >= start) & (time < start + width)] = level
    return time, values


def probe(error, up=(), dn=()):
    item = pfd.Probe(error, False)
    item.up, item.dn = list(up), list(dn)
    return item


# cycle split

def test_pulses_are_given_to_their_own_cycle():
    first = pfd.FIRST + 0.3e-9
    third = pfd.FIRST + 2 * pfd.PERIOD - 0.5e-9
    time, up = pulse_train([(first, 200e-12)], pfd.FIRST + 3 * pfd.PERIOD)
    _, dn = pulse_train([(third, 100e-12)], pfd.FIRST + 3 * pfd.PERIOD)
    found = pfd.cycle_pulses(time, up, dn, 0.6, 3)
    assert [len(up) for up, _ in found] == [1, 0, 0]
    assert [len(dn) for _, dn in found] == [0, 0, 1]
    assert found[0][0][0] == pytest.approx(200e-12, abs=2e-12)
    assert found[2][1][0] == pytest.approx(100e-12, abs=2e-12)


def test_an_output_stuck_high_is_not_silence():
    stop = pfd.FIRST + 4 * pfd.PERIOD
    time, up = pulse_train([(pfd.FIRST + pfd.PERIOD + 0.2e-9, 2 * pfd.PERIOD)], stop)
    dn = np.zeros_like(up)
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, dn, 0.6, 4)


def test_a_run_that_ends_early_fails():
    time, up = pulse_train([], pfd.FIRST + 1.2 * pfd.PERIOD)
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, np.zeros_like(up), 0.6, 3)


def test_garbled_waves_fail():
    time, up = pulse_train([], pfd.FIRST + 3 * pfd.PERIOD)
    up[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pfd.cycle_pulses(time, up, np.zeros_like(up), 0.6, 3)


# dead zone from probes

def test_dead_zone_is_the_first_error_that_fires():
    probes = [probe(e * 1e-12, up=[50e-12] if e >= 160 else []) for e in (60, 120, 150, 160, 180, 240)]
    assert pfd.dead_zone(probes) == pytest.approx((150e-12, 160e-12))


def test_dead_zone_of_the_lag_side_uses_magnitudes():
    probes = [probe(-e * 1e-12, dn=[80e-12] if e >= 300 else []) for e in (100, 200, 290, 300, 400)]
    assert pfd.dead_zone(probes) == pytest.approx((290e-12, 300e-12))


def test_a_late_silent_probe_does_not_move_the_first_pulse():
    probes = [probe(100e-12), probe(150e-12, up=[40e-12]), probe(170e-12), probe(200e-12, up=[90e-12])]
    assert pfd.dead_zone(probes) == pytest.approx((100e-12, 150e-12))


def test_a_pulse_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(100e-12), probe(200e-12, dn=[60e-12])])
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(-200e-12, up=[60e-12])])


def test_no_pulse_in_the_range_fails():
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([probe(100e-12), probe(200e-12)])
    with pytest.raises(measure.MeasureError):
        pfd.dead_zone([])


# stimulus

def test_stimulus_puts_fdiv_after_ref_for_a_lead():
    probes = [pfd.Probe(200e-12, False), pfd.Probe(-300e-12, False)]
    ref, div, stop = pfd.stimulus(probes, 1.2)
    ref_points = np.array(ref.split(), dtype=float).reshape(-1, 2)
    div_points = np.array(div.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(ref_points[:, 0]) > 0) and np.all(np.diff(div_points[:, 0]) > 0)
    falls = measure.crossings(ref_points[:, 0], ref_points[:, 1], 0.6, "fall")
    rises = measure.crossings(div_points[:, 0], div_points[:, 1], 0.6, "rise")
    errors = rises - falls
    assert errors[pfd.WARMUP:] == pytest.approx([200e-12, -300e-12], abs=1e-15)
    assert errors[:pfd.WARMUP] == pytest.approx([0.0] * pfd.WARMUP, abs=1e-15)
    assert stop == pytest.approx(pfd.FIRST + (pfd.WARMUP + 2) * pfd.PERIOD)


def test_both_zones_in_one_run_are_refused():
    with pytest.raises(ValueError):
        pfd.circuit([pfd.Probe(1e-10, False), pfd.Probe(1e-10, True)], 1.2, LATCH)


def test_up_and_dn_each_drive_a_pulse_latch():
    text, _ = pfd.circuit([pfd.Probe(1e-10, False)], 1.2, LATCH)
    assert LATCH.strip() in text
    assert "xcatch_up up vdd_logic vss pulse_latch" in text
    assert "xcatch_dn dn vdd_logic vss pulse_latch" in text
    assert "sg13g2_dfrbp_1" not in text


def test_pulse_latch_is_cut_from_the_mapped_catcher():
    lines = pfd.pulse_latch(mapped(), KIT).splitlines()
    assert lines == [".subckt pulse_latch pulse vdd12 vss",
                     "x0 set_n pulse vdd12 vss sg13g2_inv_1",
                     "x1 caught set_n caught_n vdd12 vss sg13g2_nand2_1",
                     "x2 caught_n clear_n caught vdd12 vss sg13g2_nand2_1",
                     "xclear clear_n vdd12 vss sg13g2_tielo",
                     ".ends pulse_latch"]


def test_pulse_latch_refuses_another_structure():
    # the pulse into a NAND gate directly
    direct = dict(MAPPED, b={"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [7], "Y": [9]}})
    # the second gate not fed back from caught
    open_loop = dict(MAPPED, c={"type": "sg13g2_nand2_1", "connections": {"A": [7], "B": [8], "Y": [14]}})
    # a second cell on the pulse
    doubled = dict(MAPPED, g={"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [20]}})
    for cells in (direct, open_loop, doubled):
        with pytest.raises(catcher.CatcherError):
            pfd.pulse_latch(mapped(cells), KIT)
    with pytest.raises(catcher.CatcherError):
        pfd.pulse_latch({"modules": {}}, KIT)


def test_catcher_load_maps_the_catcher(tmp_path, monkeypatch):
    monkeypatch.setattr(catcher, "synthesise", lambda folder, kit_root: mapped())
    monkeypatch.setattr(catcher, "kit_ports", lambda library, names: KIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    session = type("Session", (), {"folder": tmp_path, "kit_cells": tmp_path / "cells.spice"})()
    assert REAL_LOAD(session) == pfd.pulse_latch(mapped(), KIT)


def test_catcher_load_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    session = type("Session", (), {"folder": tmp_path, "kit_cells": tmp_path / "cells.spice"})()
    with pytest.raises(catcher.CatcherError):
        REAL_LOAD(session)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(catcher.CatcherError):
        REAL_LOAD(session)


# figures

def test_each_zone_takes_its_smaller_sign_in_either_order():
    first = pfd.zone_figures(160e-12, 180e-12, 500e-12, 470e-12)
    second = pfd.zone_figures(180e-12, 160e-12, 470e-12, 500e-12)
    for figures in (first, second):
        assert figures["dz_narrow_ps"] == pytest.approx(160.0)
        assert figures["dz_wide_ps"] == pytest.approx(470.0)
    assert first["dz_narrow_lead_ps"] == pytest.approx(160.0) and first["dz_wide_lag_ps"] == pytest.approx(470.0)


def test_gap_is_the_smaller_of_the_two_signs():
    # lead gap 340, lag gap 290: the smaller sign's zones alone would give 310
    assert pfd.zone_figures(160e-12, 180e-12, 500e-12, 470e-12)["dz_gap_ps"] == pytest.approx(290.0)
    assert pfd.zone_figures(180e-12, 160e-12, 470e-12, 500e-12)["dz_gap_ps"] == pytest.approx(290.0)


def test_wide_zone_gap_needs_the_wide_search():
    # the narrow zone put in place of the wide one leaves no gap at all
    assert pfd.zone_figures(160e-12, 180e-12, 160e-12, 180e-12)["dz_gap_ps"] == pytest.approx(0.0)


# pump mismatch

def pump_current(up, dn, step=2.5e-12, spike=0.0):
    """A held-vtune current with an up pulse of up amperes and a dn pulse of dn amperes."""
    time = np.arange(0.0, pfd.PUMP_STOP + step / 2, step)
    current = np.zeros_like(time)
    current[(time >= pfd.PUMP_UP) & (time < pfd.PUMP_UP + pfd.PUMP_PULSE)] = up
    current[(time >= pfd.PUMP_DN) & (time < pfd.PUMP_DN + pfd.PUMP_PULSE)] = -dn
    # a charge spike at each pulse start, as the source node is charged to vtune
    current[(time >= pfd.PUMP_UP) & (time < pfd.PUMP_UP + 0.1e-9)] -= spike
    return time, current


def test_pulse_currents_and_charges_known_answer():
    time, current = pump_current(80e-6, 72e-6, spike=100e-6)
    up, dn = pfd.pulse_currents(time, current)
    assert up == pytest.approx(80e-6, rel=1e-3)
    assert dn == pytest.approx(-72e-6, rel=1e-3)
    up_charge, dn_charge = pfd.pulse_charges(time, current)
    assert up_charge == pytest.approx(80e-6 * pfd.PUMP_PULSE - 100e-6 * 0.1e-9, rel=1e-2)
    assert dn_charge == pytest.approx(-72e-6 * pfd.PUMP_PULSE, rel=1e-2)


def test_pump_windows_hold_each_pulse_and_its_tail():
    # the kept runs are back at idle within 1 ns of a pulse's end
    middle = (pfd.PUMP_UP + pfd.PUMP_PULSE + pfd.PUMP_DN) / 2
    assert pfd.PUMP_UP - 0.5e-9 >= 0
    assert middle - (pfd.PUMP_UP + pfd.PUMP_PULSE) > 1.5e-9 - 1e-15
    assert pfd.PUMP_STOP - (pfd.PUMP_DN + pfd.PUMP_PULSE) > 2e-9 - 1e-15
    assert pfd.PUMP_SETTLE + pfd.PUMP_EDGE_GUARD < pfd.PUMP_PULSE


def test_mismatch_of_unequal_up_and_down_in_both_orders():
    assert pfd.mismatch_pct(80e-6, -72e-6) == pytest.approx(100 * 8 / 76)
    assert pfd.mismatch_pct(72e-6, -80e-6) == pytest.approx(100 * 8 / 76)
    assert pfd.mismatch_pct(80e-6, -80e-6) == pytest.approx(0.0)


def test_mismatch_refuses_wrong_signs_and_garbage():
    for up, dn in ((-80e-6, -80e-6), (80e-6, 80e-6), (0.0, -80e-6), (np.nan, -80e-6)):
        with pytest.raises(measure.MeasureError):
            pfd.mismatch_pct(up, dn)


# run() on synthetic waves

NARROW = 150e-12
WIDE = 460e-12


def pfd_waves(up_at, dn_at, narrow=NARROW, wide=WIDE):
    """An ideal dead-zone PFD and pump: a pulse as long as the error beyond the zone, currents up_at(vtune)."""
    def waves(name, circuit, stop, step):
        if name.startswith("pump_"):
            vtune = stub.value(circuit, r"^vvtune vtune 0 (\S+)")
            time, current = pump_current(up_at(vtune), dn_at(vtune), step=step)
            return {"time": time, "i(vvtune)": current}
        time = np.arange(0.0, stop + 5e-12, 5e-12)
        ref_times, ref_levels = stub.pwl(circuit, "vref_src")
        div_times, div_levels = stub.pwl(circuit, "vdiv_src")
        zone = wide if stub.value(circuit, r"^vwide_src wide_src 0 (\S+)") > 0 else narrow
        falls = [(ref_times[i] + ref_times[i + 1]) / 2 for i in range(len(ref_times) - 1)
                 if ref_levels[i] > ref_levels[i + 1]]
        rises = [(div_times[i] + div_times[i + 1]) / 2 for i in range(len(div_times) - 1)
                 if div_levels[i] < div_levels[i + 1]]
        up = np.zeros_like(time)
        dn = np.zeros_like(time)
        for fall, rise in zip(falls, rises):
            error = rise - fall
            if abs(error) > zone:
                start = min(fall, rise)
                target = up if error > 0 else dn
                target[(time >= start) & (time < start + abs(error))] = 1.2
        return {"time": time, "v(up)": up, "v(dn)": dn}
    return waves


def test_run_on_a_known_detector_and_pump():
    session = stub.StubSession(pfd_waves(lambda vtune: 80e-6 * (1.1 - 0.2 * vtune), lambda vtune: 80e-6))
    figures = pfd.run(session)
    assert figures["dz_narrow_ps"] == pytest.approx(NARROW * 1e12, abs=pfd.RESOLUTION * 1e12)
    assert figures["dz_wide_ps"] == pytest.approx(WIDE * 1e12, abs=pfd.RESOLUTION * 1e12)
    assert figures["dz_gap_ps"] == pytest.approx((WIDE - NARROW) * 1e12, abs=2 * pfd.RESOLUTION * 1e12)
    assert figures["zero_error_pulses"] == 0
    # up is 83.2 uA at 0.3 V and 73.6 uA at 0.9 V against 80 uA down
    assert figures["pump_mismatch_pct"] == pytest.approx(100 * 6.4 / 76.8, rel=1e-3)
    assert figures["pump_up_ua"] == pytest.approx(80e-6 * 0.98 * 1e6, rel=1e-3)
    assert figures["pump_dn_ua"] == pytest.approx(80.0, rel=1e-3)
    assert any(name.startswith("pfd_wide") for name in session.names)


def test_run_with_the_pump_reversed_fails():
    session = stub.StubSession(pfd_waves(lambda vtune: -80e-6, lambda vtune: -80e-6))
    with pytest.raises(measure.MeasureError):
        pfd.run(session)


@pytest.mark.parametrize("mode", ["error", "truncated", "missing"])
def test_run_fails_on_a_broken_simulation(tmp_path, monkeypatch, mode):
    from bench.sim import Session, SimulationError
    environ = stub.fake_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(SimulationError):
        pfd.run(Session(environ))
