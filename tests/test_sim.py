import os
import stat
import sys

import numpy as np
import pytest

from bench import raw, sim

# Stands in for ngspice on PATH. It reads the deck's tran and write lines and writes a binary raw
# file of known ramps, spoilt in the way FAKE_NGSPICE names.
FAKE = r'''#!{python}
import os
import re
import struct
import sys

mode = os.environ.get("FAKE_NGSPICE", "good")
arguments = sys.argv[1:]
log = arguments[arguments.index("-o") + 1]
deck = open(arguments[-1]).read()

if mode == "nothing":
    sys.exit(0)

stop = 1.0
match = re.search(r"^tran (\S+) (\S+)", deck, re.M)
if match:
    stop = float(match[2])
if mode == "short":
    stop /= 2
write = re.search(r"^write (\S+)(.*)$", deck, re.M)
names = write[2].split()
if mode == "missing":
    names = names[:-1]

points = 11 if match else 1
columns = (["time"] if match else []) + [re.sub(r"^i\((\S+)\)$", r"\1#branch", name) for name in names]
rows = []
for index in range(points):
    time = stop * index / (points - 1) if points > 1 else 0.0
    rows.append([time] + [0.5 + column + time for column in range(len(names))] if match
                else [0.5 + column for column in range(len(names))])
header = ["Title: fake", "Plotname: Transient Analysis" if match else "Plotname: Operating Point", "Flags: real",
          f"No. Variables: {{len(columns)}}", f"No. Points: {{points}}", "Variables:"]
header += [f"\t{{index}}\t{{name}}\tvoltage" for index, name in enumerate(columns)]
body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
if mode == "truncated":
    body = body[: len(body) // 2]
if mode == "nan":
    body = body[:-8] + struct.pack("<d", float("nan"))
with open(write[1], "wb") as out:
    out.write(("\n".join(header) + "\nBinary:\n").encode() + body)

with open(log, "w") as out:
    out.write("Circuit: fake\n")
    if mode == "error":
        out.write("Error: unknown subckt: xdut vdd12 vss ref_in nokit_cell\n")
if mode == "error_stdout":
    print("Error on line 12 : xdut vdd12 vss ref_in nokit_cell")
sys.exit(1 if mode == "exit" else 0)
'''

SAVE = ["v(out)", "i(vvdd12)"]


@pytest.fixture
def session(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environ = {"SIGNOFF_DIR": str(run_folder), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_VDD_OSC": "1.5", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(tmp_path / "kit")}
    return sim.Session(environ)


# the fake itself

def test_good_run_gives_the_vectors(session, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    waves = session.tran("case", "r1 a 0 1k\n", 2e-9, 1e-12, SAVE)
    assert waves.time[-1] == pytest.approx(2e-9)
    assert waves["v(out)"] == pytest.approx(0.5 + waves.time)
    assert waves["i(vvdd12)"] == pytest.approx(1.5 + waves.time)
    assert session.op("case_op", "r1 a 0 1k\n", SAVE) == pytest.approx({"v(out)": 0.5, "i(vvdd12)": 1.5})
    assert [name for name, _ in session.runs] == ["case", "case_op"]


# each spoilt run raises and gives no figure

@pytest.mark.parametrize("mode", ["error", "error_stdout", "truncated", "missing", "short", "nothing", "nan", "exit"])
def test_spoilt_transient_raises(session, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(sim.SimulationError):
        session.tran("case", "r1 a 0 1k\n", 2e-9, 1e-12, SAVE)


@pytest.mark.parametrize("mode", ["error", "error_stdout", "truncated", "missing", "nothing", "nan", "exit"])
def test_spoilt_operating_point_raises(session, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(sim.SimulationError):
        session.op("case", "r1 a 0 1k\n", SAVE)


@pytest.mark.parametrize("mode", ["error", "error_stdout", "nothing", "exit"])
def test_spoilt_plain_run_raises(session, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(sim.SimulationError):
        session.run("case", "r1 a 0 1k\n", ["tran 1p 2n", "write case.raw v(out)"])


def test_old_raw_file_does_not_stand_in(session, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    session.tran("case", "r1 a 0 1k\n", 2e-9, 1e-12, SAVE)
    monkeypatch.setenv("FAKE_NGSPICE", "nothing")
    with pytest.raises(sim.SimulationError):
        session.tran("case", "r1 a 0 1k\n", 2e-9, 1e-12, SAVE)


def test_missing_ngspice_raises(session, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(sim.SimulationError):
        session.tran("case", "r1 a 0 1k\n", 2e-9, 1e-12, SAVE)


def test_session_needs_every_signoff_variable(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.Session({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path)})


def test_deck_names_the_kit_through_pdk_root(session, tmp_path):
    text = session.deck("case", "r1 a 0 1k\n", ["op"])
    assert str(tmp_path / "kit" / sim.KIT_CELLS) in text
    assert "set num_threads=1" in text
    assert text.rstrip().endswith(".end")


# raw reader

def raw_file(path, names, rows, points=None, cut=0):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_reads_columns_by_name(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "V(Out)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, 4.0]])
    vectors = raw.read(path)
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert vectors["v(out)"] == pytest.approx([1.0, 2.0, 4.0])


@pytest.mark.parametrize("names, rows, points, cut", [
    (["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0]], None, 8),
    (["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0]], 3, 0),
    (["time", "v(out)"], [], 0, 0),
    (["time", "v(out)"], [[0.0, 1.0], [1e-9, np.inf]], None, 0),
])
def test_broken_raw_file_fails(tmp_path, names, rows, points, cut):
    path = raw_file(tmp_path / "a.raw", names, rows, points, cut)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_without_binary_section_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: case\nNo. Variables: 2\nNo. Points: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
