#!/usr/bin/env python3
"""README table of CPU minutes by bench and corner, from the command logs of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

# every ngspice run of a bench logs its own line, "NAME: 12.3 s of CPU"
CPU_LINE = re.compile(r"^(\S+): (\d+(?:\.\d+)?) s of CPU$")


class RunError(Exception):
    pass


def log_minutes(path):
    """CPU minutes of the ngspice runs that one command log names, and how many runs it names."""
    seconds = [float(found[2]) for found in map(CPU_LINE.match, Path(path).read_text(errors="replace").splitlines())
               if found]
    return sum(seconds) / 60, len(seconds)


def bench_logs(folder):
    """{(bench, corner): command log} of a run folder laid out as spec/BENCH/CORNER/command.log."""
    logs = {}
    for path in sorted(Path(folder).glob("spec/*/*/command.log")):
        logs[(path.parent.parent.name, path.parent.name)] = path
    if not logs:
        raise RunError(f"{folder}: no spec/BENCH/CORNER/command.log")
    return logs


def table(folder, corners, uncounted=()):
    """Markdown table of CPU minutes, a row a bench and a column a corner, with each row's total.

    A bench listed in uncounted runs no ngspice and is shown as not counted. Any other log that
    names no run fails, because a bench that ran nothing cannot have printed its figures.
    """
    logs = bench_logs(folder)
    benches = list(dict.fromkeys(bench for bench, _ in logs))
    lines = ["| Bench | " + " | ".join(corners) + " | all corners |", "|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for bench in benches:
        cells, row = [], 0.0
        for corner in corners:
            path = logs.get((bench, corner))
            if path is None:
                cells.append("")
                continue
            minutes, runs = log_minutes(path)
            if bench in uncounted:
                cells.append("not counted")
                continue
            if runs == 0:
                raise RunError(f"{path}: no ngspice run logged its CPU time")
            cells.append(f"{minutes:.1f}")
            row += minutes
        total += row
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {'not counted' if bench in uncounted else f'{row:.1f}'} |")
    lines.append("| all benches | " + " | ".join("" for _ in corners) + f" | {total:.1f} |")
    return "\n".join(lines) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes by bench and corner from one sign-off run")
    parser.add_argument("run", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--uncounted", default="logic", help="benches that run no ngspice, with commas")
    arguments = parser.parse_args(argv)
    try:
        text, _ = table(arguments.run, arguments.corners.split(","),
                        [name for name in arguments.uncounted.split(",") if name])
    except (OSError, RunError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
