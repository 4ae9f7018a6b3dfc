"""Runs the cocotb benches of sspll_ctrl and of its frequency counter in Icarus: python3 tests/logic/run.py FOLDER."""

import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model.coldstart import rtl_sources, simulate  # noqa: E402

SUMMARY = re.compile(r"^logic\.(cases|failures) = (\d+)$", re.M)


def summary(log):
    """Counts that one simulation printed, each exactly once."""
    found = SUMMARY.findall(log)
    names = [name for name, _ in found]
    if sorted(names) != ["cases", "failures"]:
        raise SystemExit(f"a bench run printed {names or 'no counts'}")
    return {name: int(value) for name, value in found}


def combine(logs):
    totals = {"cases": 0, "failures": 0}
    for text in logs:
        counts = summary(text)
        for key in totals:
            totals[key] += counts[key]
    return totals


def simulate_counter(folder, log):
    """freq_counter alone, with the bench in counter_cases.py."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"missing tool: {tool}")
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    runner = get_runner("icarus")
    build = folder / "build"
    runner.build(sources=rtl_sources(), hdl_toplevel="freq_counter", build_dir=build,
                 timescale=("1ns", "1fs"), always=True, log_file=log)
    runner.test(test_module="counter_cases", hdl_toplevel="freq_counter", build_dir=build, test_dir=folder,
                timescale=("1ns", "1fs"), log_file=log)


def main(folder):
    logs = []
    for name in ("main", "counter"):
        log = folder / f"{name}.log"
        (folder / name).mkdir(parents=True, exist_ok=True)
        if name == "main":
            simulate(folder / name, "cases", HERE, {}, log_file=log)
        else:
            simulate_counter(folder / name, log)
        text = log.read_text() if log.exists() else ""
        sys.stdout.write(SUMMARY.sub(lambda match: f"{name} run: {match[0][6:]}", text))
        logs.append(text)
    totals = combine(logs)
    print(f"logic.cases = {totals['cases']}")
    print(f"logic.failures = {totals['failures']}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/logic/run.py FOLDER")
    main(Path(sys.argv[1]).resolve())
