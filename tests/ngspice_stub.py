"""Raw files and a stand-in for the ngspice process, so that benches run their Python without a simulator."""

import subprocess
from pathlib import Path

import numpy as np


def write_raw(path, vectors, points=None):
    """An ngspice binary raw file of real vectors, time first when there is one. points can cut the data short."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    count = len(data) if points is None else points
    header = ["Title: stub", "Date: stub", "Plotname: stub", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = data[:count].astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def environment(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDD_OSC": "1.5", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(folder)}


class FakeNgspice:
    """Replaces subprocess.run in bench.sim. waves(deck, analysis, names, params) gives the vectors of each write.

    fault is one of None, "error" (an error line in the log with exit 0), "truncated" (raw data cut
    short), "missing" (the first asked vector left out) or "exit" (exit 1).
    """

    def __init__(self, waves, fault=None):
        self.waves = waves
        self.fault = fault
        self.decks = []

    def __call__(self, command, cwd, **kwargs):
        folder = Path(cwd)
        log, deck = command[3], command[4]
        text = (folder / deck).read_text()
        self.decks.append(text)
        control = text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
        analysis = None
        params = {}
        for line in control:
            words = line.split()
            if words and words[0] == "alterparam":
                name, _, value = words[1].partition("=")
                params[name] = float(value)
            elif words and words[0] in ("tran", "op"):
                analysis = words
            elif words and words[0] == "write":
                names = [name.lower() for name in words[2:]]
                vectors = self.waves(deck, analysis, names, dict(params))
                points = None
                if self.fault == "missing":
                    vectors.pop(names[0])
                if self.fault == "truncated":
                    points = len(next(iter(vectors.values()))) // 2
                write_raw(folder / words[1], vectors, points)
        message = "Error: no such vector\n" if self.fault == "error" else "ngspice done\n"
        (folder / log).write_text(message)
        return subprocess.CompletedProcess(command, 1 if self.fault == "exit" else 0, stdout="", stderr=None)
