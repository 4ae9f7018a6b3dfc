"""Fake sessions for the bench tests: synthetic waves in place of ngspice, and a fake ngspice on PATH."""

import os
import re
import stat
import sys
from pathlib import Path

import numpy as np

from bench.sim import Waves

HERE = Path(__file__).resolve().parent


def pwl(circuit, source):
    """(times, levels) of the PWL of the named source in a deck."""
    match = re.search(rf"^{source} \S+ \S+ pwl\(([^)]*)\)", circuit, re.M)
    if not match:
        raise AssertionError(f"no PWL source {source} in the deck")
    values = np.array(match[1].split(), dtype=float)
    return values[0::2], values[1::2]


def value(circuit, pattern):
    match = re.search(pattern, circuit, re.M)
    if not match:
        raise AssertionError(f"{pattern!r} is not in the deck")
    return float(match[1])


class StubSession:
    """Enough of bench.sim.Session for a mode's run(): tran() returns what waves() makes of the deck."""

    def __init__(self, waves, vdd=1.2, folder=None):
        self.waves = waves
        self.vdd = vdd
        self.vdd_osc = 1.5
        self.corner = "tt"
        self.folder = folder
        self.names = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
        self.names.append(name)
        vectors = self.waves(name, circuit, stop, step)
        for vector in save:
            if vector.lower() not in vectors:
                raise AssertionError(f"the stub has no {vector}")
        return Waves({key.lower(): values for key, values in vectors.items()}, [vector.lower() for vector in save])

    def cpu_minutes(self):
        return 0.0


FAKE_NGSPICE = r'''#!{python}
"""Fake ngspice for failure tests. FAKE_NGSPICE_MODE picks the fault."""
import os, re, struct, sys
log, deck = sys.argv[3], sys.argv[4]
text = open(deck).read()
mode = os.environ["FAKE_NGSPICE_MODE"]
with open(log, "w") as out:
    out.write("Circuit: fake\n")
    if mode == "error":
        out.write("Error: unknown subckt: xdut\n")
        sys.exit(0)
for raw, names in re.findall(r"^write (\S+) (.*)$", text, re.M):
    names = ["time"] + [n.lower() for n in names.split()]
    if mode == "missing":
        names = names[:2]
    names = [re.sub(r"^i\((\S+)\)$", r"\1#branch", n) for n in names]
    points = 10
    header = ["Title: fake", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {{len(names)}}", f"No. Points: {{points}}", "Variables:"]
    header += [f"\t{{i}}\t{{n}}\tvoltage" for i, n in enumerate(names)]
    body = b"".join(struct.pack("<d", i * 1e-9 if k == 0 else 0.0) for i in range(points) for k in range(len(names)))
    if mode == "truncated":
        body = body[: len(body) // 2]
    with open(raw, "wb") as out:
        out.write(("\n".join(header) + "\nBinary:\n").encode() + body)
'''


def fake_ngspice(folder, monkeypatch, mode):
    """Put a fake ngspice first on PATH and return a Session environment for folder."""
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDD_OSC": "1.5", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(folder / "nokit")}
