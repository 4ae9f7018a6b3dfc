"""ngspice runs for the sign-off benches, in the folder and at the corner that sign-off gives."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import raw

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPORT = ["spice/coil.sp", "spice/conv_load.sp"]

# Lines that void a run. A failed measure is caught where its value is read.
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open|could not find|"
    r"^too (few|many) parameters for subcircuit|singular matrix|unknown subckt|unknown model",
    re.I | re.M,
)


# ngspice recovers from these by itself, with gmin or source stepping
WARNING = re.compile(r"^\s*warning\b", re.I)


class SimulationError(Exception):
    pass


class Waves:
    """Vectors of one run, keyed by the names asked for, in lower case."""

    def __init__(self, vectors, names):
        self.vectors = vectors
        self.names = names
        self.time = vectors["time"] if "time" in vectors else None

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def __contains__(self, name):
        return name.lower() in self.vectors


def _raw_name(name):
    """The name ngspice gives a vector in a raw file: i(vsrc) is written as vsrc#branch."""
    name = name.lower()
    match = re.fullmatch(r"i\((\S+)\)", name)
    return f"{match[1]}#branch" if match else name


class Session:
    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vdd_osc = float(environ["SIGNOFF_VDD_OSC"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"sign-off did not set {missing}") from None
        self.seed = environ.get("SIGNOFF_SEED") or None
        if not environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set")
        self.kit_cells = Path(environ["PDK_ROOT"]) / KIT_CELLS
        self.runs = []

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"

    def deck(self, name, circuit, control):
        lines = [f"* {name}, corner {self.corner}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f'.include "{self.kit_cells}"']
        lines += [f'.include "{ROOT / path}"' for path in SUPPORT]
        lines += [circuit.rstrip(), ".options method=trap", ".control", "set num_threads=1", "set filetype=binary"]
        lines += [*control, "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, circuit, control):
        """Run a deck with our own control lines and return its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(name, circuit, control))
        log.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise SimulationError(f"{name}: ngspice did not start: {error}") from None
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.runs.append((name, seconds))
        if not log.exists() or not log.stat().st_size:
            raise SimulationError(f"{name}: ngspice exit {result.returncode} and no log")
        text = log.read_text(errors="replace") + result.stdout
        found = [line.strip() for line in text.splitlines() if ERROR.search(line) and not WARNING.match(line)]
        if result.returncode != 0 or found:
            raise SimulationError(f"{name}: ngspice exit {result.returncode}: " + "; ".join(found[:5]))
        print(f"{name}: {seconds:.1f} s of CPU", file=sys.stderr)
        return text

    def _vectors(self, name, circuit, analysis, save, setup=()):
        raw_file = self.folder / f"{name}.raw"
        raw_file.unlink(missing_ok=True)
        names = [vector.lower() for vector in save]
        self.run(name, circuit, [*setup, analysis, f"write {raw_file.name} " + " ".join(names)])
        if not raw_file.exists():
            raise SimulationError(f"{name}: no raw file was written")
        try:
            vectors = raw.read(raw_file)
        except raw.RawError as error:
            raise SimulationError(str(error)) from None
        found = {}
        for vector in names:
            key = _raw_name(vector)
            if key not in vectors and vector not in vectors:
                raise SimulationError(f"{name}: vector {vector} is missing from the raw file")
            found[vector] = vectors.get(key, vectors.get(vector))
        if "time" in vectors:
            found["time"] = vectors["time"]
        return Waves(found, names)

    def tran(self, name, circuit, stop, step, save, maxstep=None, start=0.0, uic=False, setup=()):
        analysis = f"tran {step:.12g} {stop:.12g} {start:.12g} {maxstep or step:.12g}" + (" uic" if uic else "")
        waves = self._vectors(name, circuit, analysis, save, setup)
        if waves.time is None or len(waves.time) < 2 or waves.time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{name}: the transient stopped short of {stop:g} s")
        return waves

    def op(self, name, circuit, save):
        waves = self._vectors(name, circuit, "op", save)
        return {vector: float(waves[vector][0]) for vector in waves.names}

    def cpu_minutes(self):
        return sum(seconds for _, seconds in self.runs) / 60
