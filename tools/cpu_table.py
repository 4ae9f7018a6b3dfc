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


def bench_logs(folder, corners):
    """{(bench, corner): [command logs]} of a run folder laid out as spec/BENCH/WHERE/command.log.

    WHERE is a corner, or a corner with its sweep point after an underscore (tt_temp_-40).
    """
    logs = {}
    for path in sorted(Path(folder).glob("spec/*/*/command.log")):
        where = path.parent.name
        corner = next((name for name in corners if where == name or where.startswith(name + "_")), None)
        if corner is None:
            raise RunError(f"{path}: {where} is none of the corners {', '.join(corners)}")
        logs.setdefault((path.parent.parent.name, corner), []).append(path)
    if not logs:
        raise RunError(f"{folder}: no spec/BENCH/CORNER/command.log")
    return logs


def table(folder, corners, uncounted=(), faults=False):
    """Markdown table of CPU minutes, a row a bench and a column a corner, with each row's total.

    A bench listed in uncounted runs no ngspice and is shown as not counted. Any other log that
    names no run fails, because a bench that ran nothing cannot have printed its figures. With
    faults, the reruns of every planted fault (faults/NAME/run) follow as rows of their own.
    """
    logs = {(bench, corner): paths for (bench, corner), paths in bench_logs(folder, corners).items()}
    if faults:
        found = sorted(Path(folder).glob("faults/*/run"))
        if not found:
            raise RunError(f"{folder}: no faults/NAME/run")
        for run in found:
            for (bench, corner), paths in bench_logs(run, corners).items():
                logs[(f"{bench}, fault {run.parent.name}", corner)] = paths
    benches = list(dict.fromkeys(bench for bench, _ in logs))
    lines = ["| Bench | " + " | ".join(corners) + " | all corners |", "|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for bench in benches:
        cells, row = [], 0.0
        for corner in corners:
            paths = logs.get((bench, corner))
            if paths is None:
                cells.append("")
                continue
            if bench.split(",")[0] in uncounted:
                cells.append("not counted")
                continue
            minutes = 0.0
            for path in paths:
                more, runs = log_minutes(path)
                if runs == 0:
                    raise RunError(f"{path}: no ngspice run logged its CPU time")
                minutes += more
            cells.append(f"{minutes:.1f}")
            row += minutes
        total += row
        counted = bench.split(",")[0] not in uncounted
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {f'{row:.1f}' if counted else 'not counted'} |")
    lines.append("| all benches | " + " | ".join("" for _ in corners) + f" | {total:.1f} |")
    return "\n".join(lines) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes by bench and corner from one sign-off run")
    parser.add_argument("run", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--uncounted", default="logic", help="benches that run no ngspice, with commas")
    parser.add_argument("--faults", action="store_true", help="add the planted faults' reruns")
    arguments = parser.parse_args(argv)
    try:
        text, _ = table(arguments.run, arguments.corners.split(","),
                        [name for name in arguments.uncounted.split(",") if name], arguments.faults)
    except (OSError, RunError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
