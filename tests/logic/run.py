"""Runs the cocotb bench of sspll_ctrl in Icarus: python3 tests/logic/run.py FOLDER."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.coldstart import simulate  # noqa: E402

# The tail clamp is only seen in a build with TAIL_MAX below the top code
CLAMP_TAIL_MAX = 20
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


def main(folder):
    runs = [("main", {}, {"LOGIC_BUILD": "main"}),
            ("clamp", {"TAIL_MAX": CLAMP_TAIL_MAX}, {"LOGIC_BUILD": "clamp"})]
    logs = []
    for name, parameters, environment in runs:
        log = folder / f"{name}.log"
        simulate(folder / name, "cases", Path(__file__).resolve().parent, environment, parameters, log_file=log)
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
