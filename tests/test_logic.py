import sys
from types import SimpleNamespace

import pytest

from bench import logic

BENCH_OUTPUT = """     0.00ns INFO     cocotb   Running on Icarus Verilog
miss: pushed_band: band 15 tail 6, expected 16 and 6
miss: fine_phases: phase 3: band 17 against 16
logic.cases = 9
logic.failures = 2
 9000.00ns INFO     cocotb.regression                  cases.regression passed
"""


# parsing

def test_figures_are_read_by_name():
    assert logic.parse("x\nlogic.cases = 9\nlogic.failures = 2\n", ["cases", "failures"]) == {"cases": 9, "failures": 2}


@pytest.mark.parametrize("line", ["logic.failures = two", "logic.failures = -1", "logic.failures 2",
                                  "logic.failures = 2 of 9", "logic.failures ="])
def test_an_unparsed_line_fails(line):
    with pytest.raises(logic.LogicBenchError):
        logic.parse(f"logic.cases = 9\n{line}\n", ["cases", "failures"])


def test_a_missing_figure_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse("logic.cases = 9\n", ["cases", "failures"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse("logic.cases = 9\nlogic.failures = 0\nlogic.failures = 1\n", ["cases", "failures"])


def test_an_unexpected_figure_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse("logic.cases = 9\nlogic.failures = 0\nlogic.passes = 9\n", ["cases", "failures"])


# the cocotb bench

def test_bench_counts_and_misses():
    figures, misses = logic.bench_figures(0, BENCH_OUTPUT)
    assert figures == {"cases": 9, "failures": 2}
    assert misses == ["pushed_band", "fine_phases"]


def test_a_crashed_bench_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.bench_figures(1, BENCH_OUTPUT)


def test_a_bench_that_stops_before_its_summary_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.bench_figures(0, BENCH_OUTPUT.split("logic.cases")[0])


def test_failures_must_match_the_listed_misses():
    with pytest.raises(logic.LogicBenchError):
        logic.bench_figures(0, BENCH_OUTPUT.replace("logic.failures = 2", "logic.failures = 1"))
    with pytest.raises(logic.LogicBenchError):
        logic.bench_figures(0, "logic.cases = 0\nlogic.failures = 0\n")


# the reset test

def test_reset_test_counts():
    assert logic.reset_figures(0, "logic.reset_unknown_outputs = 0\n") == {"reset_unknown_outputs": 0}
    assert logic.reset_figures(1, "logic.reset_unknown_outputs = 4\nFATAL: unknown outputs\n") == \
        {"reset_unknown_outputs": 4}


def test_a_reset_test_that_crashes_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.reset_figures(1, "logic.reset_unknown_outputs = 0\n")
    with pytest.raises(logic.LogicBenchError):
        logic.reset_figures(139, "")
    with pytest.raises(logic.LogicBenchError):
        logic.reset_figures(0, "logic.reset_unknown_outputs = 3\n")


# assembly

def test_figures_are_assembled_from_their_own_runs():
    figures = logic.assemble({"reset_unknown_outputs": 3}, {"cases": 9, "failures": 2})
    assert figures == {"failures": 2, "cases": 9, "reset_unknown_outputs": 3}


# tools

def test_a_missing_tool_fails():
    with pytest.raises(logic.LogicBenchError, match="vvp"):
        logic.check_tools(lambda tool: None if tool == "vvp" else f"/bin/{tool}")
    logic.check_tools(lambda tool: f"/bin/{tool}")


def test_a_command_that_is_not_installed_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError, match="missing tool"):
        logic.execute(["nokit-simulator-that-is-not-there"], tmp_path)


def test_run_stops_when_a_tool_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicBenchError):
        logic.run(SimpleNamespace(folder=tmp_path))


def test_run_stops_when_the_bench_crashes(tmp_path, monkeypatch):
    def fake(command, folder):
        if command[0] == "iverilog":
            return 0, ""
        if command[0] == "vvp":
            return 0, "logic.reset_unknown_outputs = 0\n"
        assert command[0] == sys.executable
        return 1, "Traceback (most recent call last):\nSegmentation fault\n"

    monkeypatch.setattr(logic.shutil, "which", lambda tool: f"/bin/{tool}")
    monkeypatch.setattr(logic, "execute", fake)
    with pytest.raises(logic.LogicBenchError):
        logic.run(SimpleNamespace(folder=tmp_path))


# counts of the two builds of the cocotb bench

def runner():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent / "logic" / "run.py"
    spec = importlib.util.spec_from_file_location("logic_runner", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counts_of_both_builds_add_up():
    main = "case x passed\nlogic.cases = 10\nlogic.failures = 2\n"
    clamp = "logic.cases = 1\nlogic.failures = 1\n"
    assert runner().combine([main, clamp]) == {"cases": 11, "failures": 3}


def test_a_build_without_its_counts_fails():
    with pytest.raises(SystemExit):
        runner().combine(["logic.cases = 10\nlogic.failures = 0\n", "Segmentation fault\n"])
    with pytest.raises(SystemExit):
        runner().combine(["logic.cases = 10\nlogic.failures = 0\nlogic.failures = 0\n"])


# the counter bench's oscillator

def counter_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent / "logic" / "counter_cases.py"
    spec = importlib.util.spec_from_file_location("counter_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_oscillator_changes_state_every_nanosecond():
    bench = counter_bench()
    oscillator = bench.Oscillator()
    events = oscillator.events(10_000)
    q = [(time, value) for time, name, value in events if name == "q"]
    assert [time for time, _ in q] == [1_500 + 1_000 * n for n in range(9)]
    assert [value for _, value in q[:4]] == [0b01, 0b11, 0b10, 0b00]
    fdiv = [(time, value) for time, name, value in events if name == "fdiv"]
    assert fdiv[:2] == [(2_500, 1), (4_500, 0)]
    assert oscillator.seen(10_200) == 9 and oscillator.seen(1_400) == 0


def test_a_phase_step_only_delays_the_oscillator():
    bench = counter_bench()
    oscillator = bench.Oscillator(lag_ps=200, skew_ps=(30, -30))
    oscillator.step_to(3_000, -(2 + 0.25))
    assert oscillator.delay % 4 == pytest.approx(1.75)
    times = [time for time, name, _ in oscillator.events(12_000) if name == "q"]
    assert all(later - earlier >= 1_000 - 60 for earlier, later in zip(times, times[1:]))

    # a logic edge at 16 n + 8 ns sees state floor(-delay) mod 4 at -delay mod 1 into it
    edge = 8_000 + 16_000
    oscillator = bench.Oscillator()
    oscillator.step_to(4_000, -(2 + 0.25))
    oscillator.events(40_000)
    assert oscillator.seen(edge) % 4 == 2
    assert oscillator.seen(edge) - oscillator.seen(edge - 250 - 1) == 1
