import shutil

import numpy as np
import pytest

from bench import catcher
from bench.measure import MeasureError

PERIOD = catcher.PERIOD


def design(cells, ports=None):
    ports = ports or {name: {"bits": [number + 2]} for number, name in enumerate(catcher.PORTS)}
    return {"modules": {catcher.TOP: {"ports": ports, "cells": cells}}}


LATCH = {
    "a": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [9], "Y": [5]}},
    "b": {"type": "sg13g2_nand2_1", "connections": {"A": [8], "B": [5], "Y": [9]}},
    "c": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [3], "D": [5], "RESET_B": [4], "Q": [6]}},
    "d": {"type": "$scopeinfo", "connections": {}},
}
KIT = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


# netlist

def test_cells_are_written_in_the_kit_port_order():
    text, cells = catcher.spice_netlist(design(LATCH), KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt catcher pulse clk reset caught event_seen vdd12 vss"
    assert "x0 caught pulse n9 vdd12 vss sg13g2_nand2_1" in lines
    assert "x1 n9 n8 caught vdd12 vss sg13g2_nand2_1" in lines
    assert "x2 event_seen clk caught reset vdd12 vss sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends catcher"
    assert cells == ["sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1"]


def test_a_pin_left_open_fails():
    cells = dict(LATCH, c={"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [3], "D": [5], "Q": [6]}})
    with pytest.raises(catcher.CatcherError, match="RESET_B"):
        catcher.spice_netlist(design(cells), KIT)


def test_an_unmapped_cell_fails():
    cells = dict(LATCH, e={"type": "$_DFF_P_", "connections": {"C": [3], "D": [5], "Q": [6]}})
    with pytest.raises(catcher.CatcherError, match="unmapped"):
        catcher.spice_netlist(design(cells), KIT)


def test_a_constant_pin_fails():
    cells = dict(LATCH, a={"type": "sg13g2_nand2_1", "connections": {"A": ["1"], "B": [9], "Y": [5]}})
    with pytest.raises(catcher.CatcherError, match="constant"):
        catcher.spice_netlist(design(cells), KIT)


def test_a_missing_port_or_module_fails():
    ports = {name: {"bits": [number + 2]} for number, name in enumerate(catcher.PORTS[:-1])}
    with pytest.raises(catcher.CatcherError, match="event_seen"):
        catcher.spice_netlist(design(LATCH, ports), KIT)
    with pytest.raises(catcher.CatcherError):
        catcher.spice_netlist({"modules": {}}, KIT)


def test_an_undriven_output_fails():
    cells = {name: cell for name, cell in LATCH.items() if name != "c"}
    with pytest.raises(catcher.CatcherError, match="event_seen"):
        catcher.spice_netlist(design(cells), KIT)


def test_kit_ports_come_from_the_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.SUBCKT sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    assert catcher.kit_ports(library, ["sg13g2_inv_1", "sg13g2_nand2_1"]) == {
        "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
    with pytest.raises(catcher.CatcherError, match="sg13g2_nor2_1"):
        catcher.kit_ports(library, ["sg13g2_nor2_1"])


def test_yosys_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(catcher.shutil, "which", lambda tool: None)
    with pytest.raises(catcher.CatcherError, match="yosys"):
        catcher.synthesise(tmp_path, tmp_path)


@pytest.mark.skipif(shutil.which("yosys") is None, reason="needs yosys")
def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(catcher.CatcherError, match="Liberty"):
        catcher.synthesise(tmp_path, tmp_path / "nokit")


# stimulus

def test_schedule_is_fixed_and_spans_the_widths():
    pulses, stop = catcher.schedule()
    assert (pulses, stop) == catcher.schedule()
    widths = [width for _, width in pulses]
    assert min(widths) == pytest.approx(20e-12) and max(widths) <= 300e-12
    assert len(pulses) == catcher.SINGLES + 2 * catcher.PAIRS
    starts = [start for start, _ in pulses]
    assert starts == sorted(starts) and starts[0] > (catcher.RESET_CYCLES + 1) * PERIOD and stop > starts[-1]


def test_every_pair_has_a_pulse_in_the_clear():
    pulses, _ = catcher.schedule()
    pairs = pulses[catcher.SINGLES:]
    for first, second in zip(pairs[::2], pairs[1::2]):
        interval = [int((start - PERIOD / 2) // PERIOD) for start in (first[0], second[0])]
        assert interval[1] - interval[0] == catcher.CLEAR_CYCLE


def test_stimulus_edges():
    clock, reset, pulse = catcher.stimulus([(100e-9 + 3e-12, 20e-12)], 200e-9, 1.2)
    points = [float(value) for value in pulse.split()]
    times, levels = points[::2], points[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert times[3] - times[1] == pytest.approx(20e-12, rel=1e-3)
    assert times[2] - times[1] == pytest.approx(catcher.PULSE_EDGE, rel=1e-3)
    assert clock.count(" 1.2") >= 2 * int(200e-9 / PERIOD) - 1


def test_the_deck_holds_supplies_sources_and_loads():
    text = catcher.circuit("vvdd12 vdd12 0 {vdd}\n", ".subckt catcher\n.ends catcher\n",
                           [(100e-9, 20e-12)], 200e-9, 1.2)
    assert text.startswith("vvdd12 vdd12 0 {vdd}")
    for line in ("rclk clk_src clk", "rpulse pulse_src pulse", "rreset reset_src reset",
                 "xdut pulse clk reset caught event_seen vdd12 vss catcher"):
        assert line in text
    assert "sg13g2_nand2_1" in text and "sg13g2_dfrbpq_1" in text


def test_overlapping_pulses_fail():
    with pytest.raises(catcher.CatcherError):
        catcher.stimulus([(100e-9, 300e-12), (100.2e-9, 20e-12)], 200e-9, 1.2)


# judging

def edges(count):
    return (np.arange(count) + 0.5) * PERIOD


def test_an_interval_is_seen_by_an_event_within_reach():
    seen = [False] * 20
    seen[8] = True
    assert catcher.judge([(5.3 * PERIOD, 20e-12)], edges(20), seen) == (1, [], [])


def test_a_pulse_with_no_event_is_a_missed_interval():
    seen = [False] * 20
    seen[11] = True
    intervals, missed, spurious = catcher.judge([(5.3 * PERIOD, 20e-12)], edges(20), seen)
    assert (intervals, missed) == (1, [4]) and spurious == [11]


def test_a_pulse_lost_in_the_clear_counts_as_seen():
    # the first pulse's event is sampled at the edge that opens the second pulse's interval
    seen = [False] * 20
    seen[7] = True
    pulses = [(5.3 * PERIOD, 50e-12), (7.8 * PERIOD, 50e-12)]
    assert catcher.judge(pulses, edges(20), seen) == (2, [], [])


def test_two_pulses_in_one_interval_are_one_interval():
    seen = [False] * 20
    seen[8] = True
    pulses = [(5.6 * PERIOD, 50e-12), (5.9 * PERIOD, 50e-12)]
    assert catcher.judge(pulses, edges(20), seen)[:2] == (1, [])


def test_a_pulse_too_late_to_judge_fails():
    with pytest.raises(MeasureError):
        catcher.judge([(17.3 * PERIOD, 20e-12)], edges(20), [False] * 20)


def test_clock_edges_are_read_at_half_the_rail():
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time % PERIOD) >= PERIOD / 2, 1.2, 0.0)
    found = catcher.rising_edges(time, clock, 1.2)
    assert len(found) == 2 and found[0] == pytest.approx(8e-9, abs=20e-12)


# the whole bench on a stub session

class StubSession:
    """Answers the bench's runs with a latch that holds pulses of at least 50 ps."""

    def __init__(self, folder, holds_from=50e-12, dead=False):
        self.folder = folder
        self.vdd = 1.2
        self.kit_cells = folder / "cells.spice"
        self.holds_from = holds_from
        self.dead = dead
        self.names = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\n"

    def cpu_minutes(self):
        return 0.5

    def tran(self, name, circuit, stop, step, save, maxstep=None):
        from bench.sim import Waves

        self.names.append(name)
        source = next(line for line in circuit.splitlines() if line.startswith("vpulse_src"))
        points = [float(value) for value in source[source.index("(") + 1:-1].split()]
        pulses = [(points[index], points[index + 4] - points[index]) for index in range(2, len(points), 8)]
        time = np.arange(0, stop + 5e-12, 5e-12)
        level = np.zeros_like(time)
        for start, width in pulses:
            level[(time >= start) & (time <= start + width)] = self.vdd
        caught = np.zeros_like(time)
        if name.startswith("width"):
            if pulses[0][1] >= self.holds_from:
                caught[time > pulses[0][0] + pulses[0][1]] = self.vdd
            return Waves({"time": time, "v(caught)": caught}, ["v(caught)"])
        clock = np.where((time % PERIOD) >= PERIOD / 2, self.vdd, 0.0)
        event = np.zeros_like(time)
        # the second pulse of each pair falls in the clear of the first, if the first was held
        scheduled = catcher.schedule()[0]
        held = [pulse for pulse in scheduled[:catcher.SINGLES] if pulse[1] >= self.holds_from]
        for first, second in zip(scheduled[catcher.SINGLES::2], scheduled[catcher.SINGLES + 1::2]):
            held += [pulse for pulse in (first, second) if pulse[1] >= self.holds_from][:1]
        for start, _ in held:
            interval = int((start - PERIOD / 2) // PERIOD)
            if not self.dead:
                window = (time >= (interval + 2.6) * PERIOD) & (time < (interval + 3.49) * PERIOD)
                event[window] = self.vdd
        vectors = {"time": time, "v(clk)": clock, "v(event_seen)": event, "v(pulse)": level, "v(caught)": caught}
        return Waves(vectors, save)


def stub_bench(tmp_path, monkeypatch, **options):
    monkeypatch.setattr(catcher, "synthesise", lambda folder, kit_root: design(LATCH))
    monkeypatch.setattr(catcher, "kit_ports", lambda library, names: KIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    session = StubSession(tmp_path, **options)
    return catcher.run(session), session


def expected_misses(holds_from):
    pulses, _ = catcher.schedule()
    singles = sum(1 for _, width in pulses[:catcher.SINGLES] if width < holds_from)
    pairs = pulses[catcher.SINGLES:]
    return singles + sum(2 if max(first[1], second[1]) < holds_from else 1 if first[1] < holds_from else 0
                         for first, second in zip(pairs[::2], pairs[1::2]))


def test_stub_run_counts_the_intervals_that_saw_nothing(tmp_path, monkeypatch):
    figures, session = stub_bench(tmp_path, monkeypatch)
    assert figures["intervals_missed"] == expected_misses(50e-12) > 0
    assert figures["pulses"] == figures["intervals"] == catcher.SINGLES + 2 * catcher.PAIRS
    assert 0 < figures["events"] < catcher.SINGLES + catcher.PAIRS
    assert figures["spurious_events"] == 0
    assert abs(figures["set_width_min_ps"] - 50) <= catcher.WIDTH_RESOLUTION * 1e12
    assert session.names[0] == "catcher" and session.names[1] == "width0"


def test_stub_run_with_every_pulse_held(tmp_path, monkeypatch):
    figures, _ = stub_bench(tmp_path, monkeypatch, holds_from=10e-12)
    assert figures["intervals_missed"] == 0


def test_stub_run_with_no_event_misses_every_interval(tmp_path, monkeypatch):
    figures, _ = stub_bench(tmp_path, monkeypatch, dead=True)
    assert figures["intervals_missed"] == catcher.SINGLES + 2 * catcher.PAIRS
    assert figures["events"] == 0


def test_a_latch_that_holds_nothing_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        stub_bench(tmp_path, monkeypatch, holds_from=1e-9)
