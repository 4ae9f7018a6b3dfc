"""Logic bench: the reset test and the cocotb benches of sspll_ctrl and of its counter, all in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_TEST = "tests/logic/reset_tb.sv"
BENCH_RUNNER = "tests/logic/run.py"
TOOLS = ("iverilog", "vvp")

FIGURE = re.compile(r"logic\.(\w+) = (\d+)")
MISS = re.compile(r"miss: (\w+): ")


class LogicBenchError(Exception):
    pass


def check_tools(which=None):
    which = which or shutil.which
    missing = [tool for tool in TOOLS if which(tool) is None]
    if missing:
        raise LogicBenchError(f"missing tool: {', '.join(missing)}")


def execute(command, folder):
    """Exit code and output of one run, stdout and stderr together."""
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise LogicBenchError(f"missing tool: {error.filename}") from None
    return done.returncode, done.stdout


def parse(text, names):
    """Figures printed as logic.NAME = count. Each name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("logic."):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise LogicBenchError(f"unparsed line: {line!r}")
        name, value = match[1], int(match[2])
        if name not in names:
            raise LogicBenchError(f"unexpected figure: {line!r}")
        if name in found:
            raise LogicBenchError(f"figure printed twice: {name}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicBenchError(f"no figure {', '.join(missing)} in the output")
    return found


def reset_figures(code, text):
    """The reset test stops with an error exactly when it has counted unknown outputs."""
    figures = parse(text, ["reset_unknown_outputs"])
    if (code != 0) != (figures["reset_unknown_outputs"] > 0):
        raise LogicBenchError(f"reset test exited with {code} and counted {figures['reset_unknown_outputs']}")
    return figures


def bench_figures(code, text):
    if code != 0:
        raise LogicBenchError(f"cocotb bench exited with {code}")
    figures = parse(text, ["cases", "failures"])
    misses = MISS.findall(text)
    if figures["cases"] == 0 or figures["failures"] > figures["cases"] or len(misses) != figures["failures"]:
        raise LogicBenchError(f"{figures['failures']} failures of {figures['cases']} cases with "
                              f"{len(misses)} listed misses")
    return figures, misses


def assemble(reset, bench):
    return {"failures": bench["failures"], "cases": bench["cases"],
            "reset_unknown_outputs": reset["reset_unknown_outputs"]}


def run(session):
    check_tools()
    folder = Path(session.folder) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicBenchError("no RTL in rtl/")

    code, text = execute(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(folder / "reset.vvp"),
                          *sources, str(ROOT / RESET_TEST)], folder)
    if code != 0:
        raise LogicBenchError(f"iverilog failed on the reset test:\n{text}")
    code, text = execute(["vvp", "-n", str(folder / "reset.vvp")], folder)
    (folder / "reset.log").write_text(text)
    reset = reset_figures(code, text)

    code, text = execute([sys.executable, str(ROOT / BENCH_RUNNER), str(folder / "cocotb")], folder)
    (folder / "cocotb.log").write_text(text)
    bench, misses = bench_figures(code, text)
    for name in misses:
        print(f"logic bench miss: {name}", file=sys.stderr)
    return assemble(reset, bench)
