import json
import re
from pathlib import Path

import numpy as np
import pytest

from bench import oscillator, trim
from bench.measure import MeasureError
from bench.sim import SimulationError
from bench.tuning import rtl_tail_max
from model import coldstart
from tests.ngspice_stub import write_raw

HERE = Path(__file__).resolve().parent
VDD = 1.2
TAIL_MAX = 25

# the clamp that sspll_ctrl gives the sequencer, for the runs that read the RTL
RTL_TAIL_MAX = trim.rtl_constants().tail_max
CODES = 32


def threshold(limit):
    return lambda code: code >= limit


def trials(path):
    return [step.trial for step in path.steps]


def codes(path):
    return [step.code for step in path.steps]


# the search

@pytest.mark.parametrize("limit", range(1, TAIL_MAX + 1))
def test_a_threshold_is_found_and_verified(limit):
    path = trim.successive_approximation(threshold(limit), TAIL_MAX, 16)
    assert (path.final, path.amp_fail) == (limit, False)
    assert len(path.steps) == 6 and path.steps[-1] == trim.Step(limit, limit, True)


@pytest.mark.parametrize("limit, expected", [(21, [16, 24, 20, 22, 21, 21]), (13, [16, 8, 12, 14, 13, 13]),
                                             (17, [16, 24, 20, 18, 17, 17]), (1, [16, 8, 4, 2, 1, 1])])
def test_the_trials_are_those_of_the_rtl(limit, expected):
    assert trials(trim.successive_approximation(threshold(limit), TAIL_MAX, 16)) == expected


def test_all_low_ends_in_amp_fail_at_the_clamp():
    path = trim.successive_approximation(lambda code: False, TAIL_MAX, 16)
    assert path.amp_fail and path.final == 25
    assert trials(path) == [16, 24, 28, 26, 25]
    assert codes(path) == [16, 24, 25, 25, 25]


def test_all_high_ends_at_code_1():
    path = trim.successive_approximation(lambda code: True, TAIL_MAX, 16)
    assert (path.final, path.amp_fail) == (1, False)
    assert trials(path) == [16, 8, 4, 2, 1, 1]


def test_trials_above_the_clamp_read_the_clamp_and_are_dropped():
    # 28 and 26 put 25 on the oscillator, and the search keeps neither, whatever amp_high says
    for high_at_clamp in (False, True):
        path = trim.successive_approximation(lambda code: code == 25 and high_at_clamp, TAIL_MAX, 16)
        assert trials(path)[:4] == [16, 24, 28, 26]
        assert codes(path)[2:4] == [25, 25]
    path = trim.successive_approximation(threshold(25), TAIL_MAX, 16)
    assert trials(path) == [16, 24, 28, 26, 25, 25] and path.final == 25 and not path.amp_fail


def test_a_lower_clamp_moves_the_failure():
    path = trim.successive_approximation(lambda code: False, 21, 16)
    assert trials(path) == [16, 24, 20, 22, 21] and codes(path) == [16, 21, 20, 21, 21]
    assert path.amp_fail and path.final == 21


def test_a_verify_that_reads_low_ends_in_amp_fail():
    decisions = iter([False, False, True, True, True, False])
    path = trim.successive_approximation(lambda code: next(decisions), TAIL_MAX, 16)
    assert trials(path) == [16, 24, 28, 26, 25, 25]
    assert path.amp_fail and path.final == 25


# constants of the RTL

def test_the_delivered_rtl_is_read():
    constants = trim.rtl_constants()
    assert (constants.first, constants.middle) == (16, 16)
    assert constants.tail_max == rtl_tail_max() and constants.settle >= trim.SYNC_STAGES


def sequencer_copy(folder, change):
    text = change(trim.SEQUENCER.read_text())
    path = folder / "sequencer.sv"
    path.write_text(text)
    return path


def test_trim_settle_is_read_from_the_file(tmp_path):
    path = sequencer_copy(tmp_path, lambda text: re.sub(r"TRIM_SETTLE = \d+;", "TRIM_SETTLE = 7;", text))
    assert trim.rtl_constants(path).settle == 7


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"TRIM_SETTLE = \d+;", "TRIM_SETTLE = 8 * 2;", text),
    lambda text: re.sub(r"\n\s*localparam int TRIM_SETTLE = \d+;", "", text),
    lambda text: re.sub(r"(\n\s*localparam int TRIM_SETTLE = \d+;)", r"\1\1", text),
    lambda text: re.sub(r"TAIL_MID = 5'd\d+;", "TAIL_MID = 5'b10000;", text),
    lambda text: re.sub(r"(state\s*<= TRIM;\n)", r"\1                // first trial\n", text),
    lambda text: re.sub(r"(state\s*<= TRIM;(?:\n.*?)*?tail_trial <= )6'd16;", r"\g<1>6'(TAIL_MID);", text),
    lambda text: text.replace("TRIM", "TRIM_STATE"),
    lambda text: "",
])
def test_a_garbled_sequencer_fails(tmp_path, change):
    path = sequencer_copy(tmp_path, change)
    assert path.read_text() != trim.SEQUENCER.read_text() or not path.read_text()
    with pytest.raises(MeasureError):
        trim.rtl_constants(path)


def test_a_missing_sequencer_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.rtl_constants(tmp_path / "sequencer.sv")


# schedule and control script

def stops(lines):
    return [float(match[1]) for line in lines if (match := re.fullmatch(r"stop when time > (\S+)", line))]


def tran_stop(lines):
    found = [line.split() for line in lines if line.startswith("tran ")]
    assert len(found) == 1
    return float(found[0][2])


def test_the_stops_follow_trim_settle():
    # edge k of TRIM at (2 + k) 16 ns: each code 0.5 ns after edges 0, 17, 34 and on, amp_high
    # 0.2 ns before edges 15, 32 and on
    lines = trim.control(trim.Constants(16, TAIL_MAX, 16, 16), VDD)
    found = stops(lines)
    assert len(found) == 12
    assert found[:6] == pytest.approx([32.5e-9, 271.8e-9, 304.5e-9, 543.8e-9, 576.5e-9, 815.8e-9], abs=1e-15)
    assert found[-1] == pytest.approx(1631.8e-9, abs=1e-15)
    assert tran_stop(lines) == pytest.approx(1664.5e-9, abs=1e-15)


def test_the_stops_of_a_short_settle():
    lines = trim.control(trim.Constants(3, TAIL_MAX, 16, 16), VDD)
    assert stops(lines)[:5] == pytest.approx([32.5e-9, 63.8e-9, 96.5e-9, 127.8e-9, 160.5e-9], abs=1e-15)
    assert tran_stop(lines) == pytest.approx(416.5e-9, abs=1e-15)


def test_a_settle_shorter_than_the_synchroniser_fails():
    with pytest.raises(MeasureError):
        trim.schedule(1)


class Script:
    """The control lines of trim.control run in Python, with amp_high from a table of the code held."""

    COMPARISONS = ((" gt ", " > "), (" ge ", " >= "), (" lt ", " < "), (" le ", " <= "), (" eq ", " == "))

    def __init__(self, lines, high_at, vdd=VDD, middle=16, late=0.25e-12, level=None):
        self.values, self.output, self.applied = {}, [], []
        self.bits = {bit: vdd * ((middle >> bit) & 1) for bit in range(oscillator.TAIL_BITS)}
        self.high_at, self.vdd, self.late = high_at, vdd, late
        self.level = level
        self.now, self.stop, self.end, self.written = 0.0, None, None, None
        stack = []
        for line in lines:
            words = line.split()
            active = stack[-1][1] if stack else True
            if words[0] == "if":
                stack.append([active, active and bool(self.evaluate(line[3:]))])
            elif words[0] == "else":
                stack[-1][1] = stack[-1][0] and not stack[-1][1]
            elif words[0] == "end":
                stack.pop()
            elif active:
                self.command(line, words)
        assert not stack

    def code(self):
        return sum(int(level > self.vdd / 2) << bit for bit, level in self.bits.items())

    def amp_high(self):
        if self.level is not None:
            return self.level(self.code())
        return self.vdd if self.high_at(self.code()) else 0.0

    def evaluate(self, expression):
        expression = expression.replace("v(amp_high)[length(time)-1]", "level").replace("time[length(time)-1]", "now")
        for word, symbol in self.COMPARISONS:
            expression = expression.replace(word, symbol)
        return float(eval(expression, {}, {**self.values, "now": self.now, "level": self.amp_high()}))

    def command(self, line, words):
        if words[0] == "let":
            name, _, expression = line[4:].partition(" = ")
            self.values[name] = self.evaluate(expression)
        elif words[0] == "alter":
            self.bits[int(words[1][len("vtail"):])] = float(words[2].split("=")[1])
            self.applied.append((self.now, self.code()))
        elif words[0] == "echo":
            text = line[len("echo "):].strip('"')
            self.output.append(re.sub(r"\$&(\w+)", lambda match: f"{self.values[match[1]]:g}", text))
        elif words[0] == "stop":
            assert self.stop is None, "a stop was set over another"
            self.stop = float(words[-1])
        elif words[0] == "delete":
            self.stop = None
        elif words[0] in ("tran", "resume"):
            if words[0] == "tran":
                self.end = float(words[2])
            self.now = self.end if self.stop is None else self.stop + self.late
        elif words[0] == "write":
            self.written = words[1:]
        else:
            assert words[0] == "save", line

    def text(self):
        return "\n".join(self.output) + "\n"


TABLES = [threshold(21), threshold(13), threshold(25), threshold(1), lambda code: True, lambda code: False]


@pytest.mark.parametrize("high_at", TABLES)
@pytest.mark.parametrize("settle", [16, 3])
def test_the_script_runs_the_search_of_the_rtl(high_at, settle):
    constants = trim.Constants(settle, TAIL_MAX, 16, 16)
    script = Script(trim.control(constants, VDD), high_at)
    expected = trim.successive_approximation(high_at, TAIL_MAX, 16)
    applied, reads, end = trim.read_log(script.text(), VDD)
    assert trim.rederive(reads, end, constants, VDD) == expected

    # each code reaches the oscillator at its step's time, and the run ends a logic cycle after its last decision
    times = trim.schedule(settle)
    held = [code for _, code in script.applied]
    assert held[4::5] == codes(expected)
    assert [time for time, _ in script.applied[4::5]] == pytest.approx(
        [step.apply + script.late for step in times[:len(expected.steps)]], abs=1e-15)
    assert script.now == pytest.approx(times[len(expected.steps)].apply + script.late if len(expected.steps) < 6
                                       else trim.stop_time(times), abs=1e-15)
    assert script.written[0] == trim.RAW and set(trim.SAVE) <= set(script.written[1:])


def test_a_script_with_a_wrong_bit_is_caught():
    constants = trim.Constants(16, TAIL_MAX, 16, 16)
    lines = [line.replace("sar_after + 4", "sar_after + 8") for line in trim.control(constants, VDD)]
    script = Script(lines, threshold(13))
    _, reads, end = trim.read_log(script.text(), VDD)
    with pytest.raises(MeasureError):
        trim.rederive(reads, end, constants, VDD)


def test_a_script_that_ends_elsewhere_is_caught():
    constants = trim.Constants(16, TAIL_MAX, 16, 16)
    script = Script(trim.control(constants, VDD), threshold(21))
    text = script.text().replace("trim_end 21 0", "trim_end 21 1")
    _, reads, end = trim.read_log(text, VDD)
    with pytest.raises(MeasureError):
        trim.rederive(reads, end, constants, VDD)


# reading the decisions

def test_a_mid_rail_level_is_rejected():
    assert trim.decided(0.23, VDD) is False and trim.decided(0.97, VDD) is True
    for level in (0.25, 0.6, 0.95, float("nan")):
        with pytest.raises(MeasureError):
            trim.decided(level, VDD)


def test_the_log_reader_rejects_a_mid_rail_read():
    constants = trim.Constants(16, TAIL_MAX, 16, 16)
    script = Script(trim.control(constants, VDD), None, level=lambda code: 0.6 if code == 24 else 0.0)
    # the script stops the run at the level between the rails
    assert script.output[-1].startswith("trim_end") and len([line for line in script.output if "read" in line]) == 2
    with pytest.raises(MeasureError):
        trim.read_log(script.text(), VDD)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trim_end", "trim_done"),
    lambda text: text + "trim_end 16 0\n",
    lambda text: re.sub(r"^trim_read 1 .*\n", "", text, flags=re.M),
    lambda text: text.replace("trim_read 1 24 24", "trim_read 1 24 25"),
    lambda text: text.replace("trim_apply 1 24 24", "trim_apply 1 24.5 24"),
    lambda text: "",
])
def test_a_garbled_log_fails(change):
    script = Script(trim.control(trim.Constants(16, TAIL_MAX, 16, 16), VDD), threshold(21))
    with pytest.raises(MeasureError):
        trim.read_log(change(script.text()), VDD)


# the whole replay, with the run made in Python

def swing_of(code):
    return 0.8 + 0.01 * code


class ReplaySession:
    """Enough of bench.sim.Session for trim.replay: the script runs in Python and its raw file is drawn from it."""

    CLOCK_DELAY = 0.1e-9
    DECISION_DELAY = 0.3e-9

    def __init__(self, folder, high_at, fault=None, vdd=VDD):
        self.folder, self.high_at, self.fault = folder, high_at, fault
        self.vdd, self.vdd_osc = vdd, 1.5
        self.decks = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def run(self, name, circuit, control):
        self.decks.append(circuit)
        script = Script(control, self.high_at, self.vdd)
        if self.fault != "no raw":
            self.draw(script)
        return script.text()

    def draw(self, script):
        time = np.arange(0.0, script.now, 5e-12)
        changes = [(0.0, 16)] + script.applied
        held = np.array([code for _, code in changes])[np.searchsorted([at for at, _ in changes], time, "right") - 1]
        if self.fault == "stuck code":
            held[:] = 16
        amplitude = np.array([swing_of(code) for code in held])
        tank = amplitude / 2 * np.sin(2 * np.pi * 8e9 * time)
        phase = (time - self.CLOCK_DELAY) % trim.CLOCK_PERIOD
        clock = np.where((time >= self.CLOCK_DELAY) & (phase < trim.CLOCK_PERIOD / 2), self.vdd, 0.0)

        # amp_detect decides on the code held at each rising edge of clk_logic, and holds it for the cycle
        edges = np.arange(self.CLOCK_DELAY, script.now, trim.CLOCK_PERIOD)
        decided_at = np.searchsorted(edges + self.DECISION_DELAY, time, "right") - 1
        decisions = [self.high_at(code) for code in held[np.minimum(np.searchsorted(time, edges), len(time) - 1)]]
        amp_high = np.array([self.vdd if index >= 0 and decisions[index] else 0.0 for index in decided_at])
        if self.fault == "glitch at the edge":
            around = (time - self.CLOCK_DELAY + 0.15e-9) % trim.CLOCK_PERIOD < 0.3e-9
            amp_high[around] = self.vdd - amp_high[around]
        vectors = {"time": time, "v(tank_p)": 1.5 + tank, "v(tank_n)": 1.5 - tank, "v(amp_high)": amp_high,
                   "v(clk_logic)": clock, "v(xamp.det)": np.full_like(time, 1.1), "v(xamp.rep)": np.full_like(time, 1.1),
                   "v(vtune)": np.full_like(time, 0.6)}
        for bit in range(oscillator.TAIL_BITS):
            vectors[f"v(tail{bit})"] = self.vdd * ((held >> bit) & 1)
        if self.fault == "missing vector":
            del vectors["v(xamp.rep)"]
        write_raw(self.folder / script.written[0], vectors)


@pytest.mark.parametrize("limit", [21, 40])
def test_replay_reads_its_run(tmp_path, limit):
    session = ReplaySession(tmp_path, threshold(limit))
    found = trim.replay(session, 5, ".nodeset v(tank_p)=1.5\n", settle=3)
    expected = trim.successive_approximation(threshold(limit), RTL_TAIL_MAX, 16)
    assert found["visited"] == codes(expected) and found["trials"] == trials(expected)
    assert (found["final"], found["amp_fail"]) == (expected.final, expected.amp_fail)
    assert found["decisions"] == {step.code: step.high for step in expected.steps}
    assert set(found["swings"]) == set(codes(expected))
    for code, swing in found["swings"].items():
        assert swing == pytest.approx(swing_of(code), rel=0.01)
    assert found["swing"] == pytest.approx(swing_of(expected.final), rel=0.01)
    times, steps = trim.schedule(3), len(expected.steps)
    end = times[steps].apply if steps < len(times) else trim.stop_time(times)
    assert found["ns"] == pytest.approx(end * 1e9, abs=0.01)
    assert (found["settle"], found["tail_max"], found["first"]) == (3, RTL_TAIL_MAX, 16)

    deck = session.decks[0]
    assert ".nodeset v(tank_p)=1.5" in deck and "band0=1 " in deck and "band2=1 " in deck


def test_replay_takes_trim_settle_from_the_rtl(tmp_path, monkeypatch):
    sequencer = sequencer_copy(tmp_path, lambda text: re.sub(r"TRIM_SETTLE = \d+;", "TRIM_SETTLE = 4;", text))
    monkeypatch.setattr(trim, "SEQUENCER", sequencer)
    (tmp_path / "run").mkdir()
    found = trim.replay(ReplaySession(tmp_path / "run", threshold(13)), 5)
    assert found["settle"] == 4 and found["final"] == 13
    assert found["ns"] == pytest.approx(trim.stop_time(trim.schedule(4)) * 1e9, abs=0.01)


def test_the_latest_read_of_a_code_is_kept(tmp_path):
    seen = []

    def high_at(code):
        seen.append(code)
        return code >= RTL_TAIL_MAX

    found = trim.replay(ReplaySession(tmp_path, high_at), 5, settle=3)
    expected = trim.successive_approximation(high_at, RTL_TAIL_MAX, 16)
    assert found["visited"] == codes(expected) and codes(expected).count(RTL_TAIL_MAX) > 1
    assert found["decisions"] == {step.code: step.high for step in expected.steps}
    assert found["decisions"][RTL_TAIL_MAX]


@pytest.mark.parametrize("fault, error", [("no raw", SimulationError), ("missing vector", SimulationError),
                                          ("stuck code", MeasureError), ("glitch at the edge", MeasureError)])
def test_replay_fails_on_a_broken_run(tmp_path, fault, error):
    with pytest.raises(error):
        trim.replay(ReplaySession(tmp_path, threshold(21), fault), 5, settle=3)


def test_the_deck_drives_the_codes_clock_and_tune_as_the_logic_does():
    session = ReplaySession(None, None)
    deck = trim.circuit(session, 5, 16)
    for bit in range(oscillator.TAIL_BITS):
        level = f"{VDD:g}" if bit == 4 else "0"
        assert f"vtail{bit} tail{bit}_source 0 dc {level}\n" in deck
        assert f"rtail{bit} tail{bit}_source tail{bit}_drive 1000\n" in deck
        assert f"xdrive_tail{bit} tail{bit} tail{bit}_drive vdd12 vss sg13g2_buf_1\n" in deck
        assert f"xtie_tail{bit} " not in deck
    assert "vclk clk_source 0 pulse(0 {vdd} 0 1e-10 1e-10 7.9e-09 1.6e-08)\n" in deck
    assert "rclk clk_source clk_drive 100\nxclk clk_logic clk_drive vdd12 vss sg13g2_buf_1\n" in deck
    assert deck.count("xfilter vdd12 vss vtune v_preset preset loop_filter\n") == 1
    assert "xtie_preset preset vdd12 vss sg13g2_tiehi\n" in deck and deck.count("xtie_preset ") == 1
    assert "vvtune" not in deck and "rvtune" not in deck and "xtie_clk_logic" not in deck
    assert "xload_amp amp_high_bar amp_high vdd12 vss sg13g2_inv_1\n" in deck
    assert f" kick={oscillator.kick(oscillator.SWING_TARGET, 8e9):.6g}\n" in deck


def test_a_changed_oscillator_deck_stops_the_replay(monkeypatch):
    original = oscillator.started
    monkeypatch.setattr(oscillator, "started",
                        lambda *args: original(*args).replace("xtie_clk_logic clk_logic", "xclock clk_logic"))
    with pytest.raises(SimulationError):
        trim.circuit(ReplaySession(None, None), 5, 16)


# the RTL's own search

def table(high_at):
    return [int(high_at(code)) for code in range(CODES)]


def run_rtl(folder, decisions, plant):
    constants = trim.rtl_constants()
    times = trim.schedule(constants.settle)
    request, result = folder / "request.json", folder / "result.json"
    request.write_text(json.dumps({"table": decisions, "plant": plant,
                                   "read_edges": [step.read_edge for step in times]}))
    log = folder / "trim.log"
    coldstart.simulate(folder, "trim_rtl", HERE, {"TRIM_RTL_REQUEST": str(request), "TRIM_RTL_RESULT": str(result)},
                       log_file=log)
    if not result.exists():
        raise AssertionError("the TRIM run wrote no result:\n" + (log.read_text()[-3000:] if log.exists() else ""))
    return json.loads(result.read_text()), times, constants


@pytest.mark.parametrize("high_at", [threshold(21), threshold(13), threshold(25), lambda code: False])
def test_the_rtl_reads_amp_high_where_the_replay_does(tmp_path, high_at):
    found, times, constants = run_rtl(tmp_path, table(high_at), plant=False)
    expected = trim.successive_approximation(high_at, constants.tail_max, constants.first)
    assert found["steps"] == [[step.trial, step.code] for step in expected.steps]
    assert found["evaluations"] == [step.evaluate_edge for step in times[:len(expected.steps)]]
    assert found["tail"] == expected.final
    assert (found["state"] == "AMP_FAIL") == expected.amp_fail


@pytest.mark.parametrize("high_at", [threshold(21), threshold(1), lambda code: False])
def test_the_rtl_with_the_plant_visits_the_codes_of_the_search(tmp_path, high_at):
    expected = trim.successive_approximation(high_at, RTL_TAIL_MAX, 16)
    decisions = [int(high_at(code)) if code in codes(expected) else None for code in range(CODES)]
    found, _, _ = run_rtl(tmp_path, decisions, plant=True)
    assert found["steps"] == [[step.trial, step.code] for step in expected.steps]
    assert found["tail"] == expected.final and (found["state"] == "AMP_FAIL") == expected.amp_fail
