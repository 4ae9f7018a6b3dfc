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
