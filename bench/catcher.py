"""Catcher bench: the pump-pulse catcher of the RTL, mapped onto kit cells by Yosys, on transistors."""

import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import sim
from .measure import MeasureError

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SOURCES = ("rtl/pump_catch.sv", "rtl/sync2.sv")
TOP = "pump_catch"
PORTS = ("pulse", "clk", "reset", "caught", "event_seen")
POWER = {"VDD": "vdd12", "VSS": "vss"}

# stimulus
PERIOD = 16e-9          # the 62.5 MHz logic clock
CLOCK_EDGE = 50e-12     # 0 to 100 %
PULSE_EDGE = 10e-12     # 0 to 100 %, so a 20 ps pulse still reaches the rail
SOURCE_OHMS = 100
RESET_CYCLES = 3
SEED = 28
WIDTHS = (20e-12, 300e-12)
SINGLES = 16
PAIRS = 6
GAP_CYCLES = 6          # between pulses that are judged on their own
CLEAR_CYCLE = 3         # the latch is cleared in the fourth interval after the one that set it

# judging
REACH = 4               # an interval is seen by an event sampled at its own start edge or up to this many edges later
SAMPLE_BEFORE = 1e-9    # event_seen is read this long before each rising clock edge
# The PWL corners and the truncation error set the steps at every edge. Between edges
# nothing moves, and a long maximum step there keeps the run near a minute.
STEP = 10e-12
MAX_STEP = 2e-9


class CatcherError(Exception):
    pass


# mapping onto kit cells

def synthesise(folder, kit_root):
    """Yosys maps the catcher onto the kit's cells. Returns the JSON netlist."""
    if shutil.which("yosys") is None:
        raise CatcherError("missing tool: yosys")
    liberty = Path(kit_root) / LIBERTY
    if not liberty.exists():
        raise CatcherError(f"no Liberty file at {liberty}")
    netlist = folder / "catcher.json"
    sources = " ".join(str(sim.ROOT / source) for source in SOURCES)
    script = folder / "catcher.ys"
    script.write_text(f"""read_verilog -sv {sources}
hierarchy -check -top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check
stat -liberty {liberty}
write_json {netlist}
""")
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not netlist.exists():
        raise CatcherError(f"yosys exit {done.returncode}:\n{done.stdout[-3000:]}")
    return json.loads(netlist.read_text())


def kit_ports(kit_cells, names):
    """Port order of each named kit cell, from the kit's SPICE library."""
    found = {}
    for line in Path(kit_cells).read_text().splitlines():
        parts = line.split()
        if len(parts) > 2 and parts[0].lower() == ".subckt" and parts[1] in names:
            found[parts[1]] = parts[2:]
    missing = sorted(set(names) - set(found))
    if missing:
        raise CatcherError(f"no SPICE subcircuit in the kit for {', '.join(missing)}")
    return found


def spice_netlist(design, ports):
    """The mapped catcher as a SPICE subcircuit of kit cells. ports maps a cell type to its pins."""
    module = design.get("modules", {}).get(TOP)
    if module is None:
        raise CatcherError(f"the netlist holds no module {TOP}")
    names = {}
    for port in PORTS:
        if port not in module["ports"]:
            raise CatcherError(f"the mapped catcher has no port {port}")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise CatcherError(f"port {port} is {len(bits)} bits wide")
        names[bits[0]] = port

    def net(bit):
        if isinstance(bit, str):
            raise CatcherError(f"a cell pin is tied to constant {bit}")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt catcher {' '.join(PORTS)} vdd12 vss"]
    cells = []
    for number, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind.startswith("$"):
            if kind == "$scopeinfo":
                continue
            raise CatcherError(f"unmapped cell {kind} in the netlist")
        pins = []
        for pin in ports[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                raise CatcherError(f"{kind} pin {pin} is not connected")
        cells.append(kind)
        lines.append(f"x{number} {' '.join(pins)} {kind}")
    lines.append(".ends catcher")
    for port in ("caught", "event_seen"):
        if not any(f" {port} " in line for line in lines[1:-1]):
            raise CatcherError(f"no cell drives the catcher's output {port}")
    return "\n".join(lines) + "\n", cells


# stimulus

def schedule(seed=SEED):
    """Pulses as (start, width): single pulses at random phase, then pairs whose second pulse
    falls in the interval in which the latch is cleared for the first. Interval n runs from
    rising clock edge n, at (n + 1/2) periods, to the next."""
    rng = random.Random(seed)
    pulses = []
    cycle = RESET_CYCLES + 3
    for number in range(SINGLES):
        width = WIDTHS[0] if number < 4 else rng.uniform(*WIDTHS)
        pulses.append(((cycle + 0.5 + rng.random()) * PERIOD, width))
        cycle += GAP_CYCLES
    for _ in range(PAIRS):
        first = (cycle + 0.5 + rng.random()) * PERIOD
        second = (cycle + CLEAR_CYCLE + 0.5 + rng.random()) * PERIOD
        pulses += [(first, rng.uniform(*WIDTHS)), (second, rng.uniform(*WIDTHS))]
        cycle += GAP_CYCLES + CLEAR_CYCLE
    return pulses, (cycle + REACH + 2) * PERIOD


def pwl(points):
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def stimulus(pulses, stop, vdd):
    """PWL text of the logic clock (rising edges at (n + 1/2) periods), reset and the pump pulse."""
    clock = [(0.0, 0.0)]
    for cycle in range(int(stop / PERIOD) + 1):
        for time, level in (((cycle + 0.5) * PERIOD, vdd), ((cycle + 1) * PERIOD, 0.0)):
            clock += [(time - CLOCK_EDGE / 2, clock[-1][1]), (time + CLOCK_EDGE / 2, level)]
    release = RESET_CYCLES * PERIOD
    reset = [(0.0, vdd), (release - CLOCK_EDGE / 2, vdd), (release + CLOCK_EDGE / 2, 0.0)]
    pulse = [(0.0, 0.0)]
    for start, width in pulses:
        if start - PULSE_EDGE / 2 <= pulse[-1][0]:
            raise CatcherError("pulses overlap in the schedule")
        pulse += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd),
                  (start + width - PULSE_EDGE / 2, vdd), (start + width + PULSE_EDGE / 2, 0.0)]
    return pwl(clock), pwl(reset), pwl(pulse)


def fixture(supplies, catcher, clock, reset, pulse):
    """The catcher with its sources through their own impedance, and the pump's and lock's gates as loads."""
    return f"""{supplies}
{catcher}
* sources through their own impedance
vclk_src clk_src 0 pwl({clock})
rclk clk_src clk {SOURCE_OHMS}
vreset_src reset_src 0 pwl({reset})
rreset reset_src reset {SOURCE_OHMS}
vpulse_src pulse_src 0 pwl({pulse})
rpulse pulse_src pulse {SOURCE_OHMS}

xdut pulse clk reset caught event_seen vdd12 vss catcher

* next stages: the pump's switch gate and the lock gate
xpump_gate pump_on_b pulse fll_en vdd12 vss sg13g2_nand2_1
xfll fll_en vdd12 vss sg13g2_tiehi
xlock_gate lock_b caught vdd12 vss sg13g2_inv_1
"""


def circuit(supplies, catcher, pulses, stop, vdd):
    text = fixture(supplies, catcher, *stimulus(pulses, stop, vdd))

    # the sequencer flop that reads the synchronised event
    return text + """xsequencer event_q event_seen clk reset_b vdd12 vss sg13g2_dfrbpq_1
xreset_b reset_b reset vdd12 vss sg13g2_inv_1
"""


# narrowest pulse that sets the latch

WIDTH_RESOLUTION = 5e-12
WIDTH_START = 1e-9      # one clock edge at 1 ns releases the clear, the pulse comes at 2 ns
WIDTH_STOP = 3.5e-9


def width_circuit(supplies, catcher, width, vdd):
    """One pulse after the clear is released, with the clock then held low."""
    edge = WIDTH_START
    clock = pwl([(0.0, 0.0), (edge - CLOCK_EDGE / 2, 0.0), (edge + CLOCK_EDGE / 2, vdd)])
    reset = pwl([(0.0, vdd), (edge / 2 - CLOCK_EDGE / 2, vdd), (edge / 2 + CLOCK_EDGE / 2, 0.0)])
    start = 2 * edge
    pulse = pwl([(0.0, 0.0), (start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd),
                 (start + width - PULSE_EDGE / 2, vdd), (start + width + PULSE_EDGE / 2, 0.0)])
    return fixture(supplies, catcher, clock, reset, pulse)


def holds(session, catcher, width, number):
    vdd = session.vdd
    waves = session.tran(f"width{number}", width_circuit(session.supplies(), catcher, width, vdd), WIDTH_STOP,
                         1e-12, ["v(caught)"], maxstep=20e-12)
    before = np.interp(2 * WIDTH_START - 0.1e-9, waves.time, waves["v(caught)"])
    if before > 0.1 * vdd:
        raise MeasureError(f"caught is at {before:.3f} V before the width probe's pulse")
    return waves["v(caught)"][-1] > vdd / 2


def narrowest(session, catcher):
    """Narrowest pulse that leaves the latch set, by bisection between 0 and the widest pulse."""
    low, high = 0.0, WIDTHS[1]
    if not holds(session, catcher, high, 0):
        raise MeasureError(f"a pulse of {high * 1e12:.0f} ps does not set the latch")
    number = 1
    while high - low > WIDTH_RESOLUTION:
        middle = (low + high) / 2
        if holds(session, catcher, middle, number):
            high = middle
        else:
            low = middle
        number += 1
    return high


# judging

def rising_edges(time, clock, vdd):
    above = clock >= vdd / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (vdd / 2 - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])


def judge(pulses, edges, seen):
    """Logic intervals that held a pulse and saw no event, and events with no pulse before them.

    Interval i runs from rising edge i to edge i + 1. seen[i] is the event as the logic samples
    it at edge i. A pulse that lands while the latch is cleared is lost, and its interval
    starts at the edge that sampled the event of the pulse before, so the reach starts there.
    """
    edges = np.asarray(edges)
    held = {}
    for start, _ in pulses:
        index = int(np.searchsorted(edges, start, side="right")) - 1
        if index < 0 or index + REACH >= len(edges):
            raise MeasureError(f"pulse at {start * 1e9:.3f} ns lies outside the judged clock edges")
        held[index] = held.get(index, 0) + 1
    missed = sorted(index for index in held if not any(seen[index:index + REACH + 1]))
    spurious = [index for index, event in enumerate(seen)
                if event and not any(start in held for start in range(index - REACH, index + 1))]
    return len(held), missed, spurious


def run(session):
    folder = Path(session.folder)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise CatcherError("PDK_ROOT is not set")
    design = synthesise(folder, kit_root)
    module = design.get("modules", {}).get(TOP, {})
    types = sorted({cell["type"] for cell in module.get("cells", {}).values() if not cell["type"].startswith("$")})
    catcher, cells = spice_netlist(design, kit_ports(session.kit_cells, types))
    (folder / "catcher.sp").write_text(catcher)
    print(f"catcher mapped onto {len(cells)} kit cells: " + ", ".join(sorted(set(cells))), file=sys.stderr)
    if cells.count("sg13g2_nand2_1") < 2:
        raise CatcherError(f"the mapped catcher holds {cells.count('sg13g2_nand2_1')} sg13g2_nand2_1, not the two of the latch")

    pulses, stop = schedule()
    vdd = session.vdd
    waves = session.tran("catcher", circuit(session.supplies(), catcher, pulses, stop, vdd), stop, STEP, ["v(clk)", "v(event_seen)",
                         "v(pulse)", "v(caught)"], maxstep=MAX_STEP)
    time = waves.time
    edges = rising_edges(time, waves["v(clk)"], vdd)
    expected = int(stop / PERIOD)
    if len(edges) < expected - 1:
        raise MeasureError(f"{len(edges)} rising clock edges in the run, {expected} expected")
    seen = [np.interp(edge - SAMPLE_BEFORE, time, waves["v(event_seen)"]) > vdd / 2 for edge in edges]

    # the latch starts cleared, and every pulse reaches its input as a pulse
    settled = (pulses[0][0] + RESET_CYCLES * PERIOD) / 2
    if np.interp(settled, time, waves["v(caught)"]) > 0.1 * vdd:
        raise MeasureError(f"caught is at {np.interp(settled, time, waves['v(caught)']):.3f} V before the first pulse")
    peaks = [float(np.max(waves["v(pulse)"][(time >= start) & (time <= start + width)], initial=0.0))
             for start, width in pulses]
    if min(peaks) < vdd / 2:
        raise MeasureError(f"a pulse peaks at {min(peaks):.3f} V at the catcher's input")

    intervals, missed, spurious = judge(pulses, edges, seen)
    width = narrowest(session, catcher)
    for index in missed:
        print(f"interval {index} ({edges[index] * 1e9:.2f} ns) held a pulse and saw no event", file=sys.stderr)
    for index in spurious:
        print(f"event at edge {index} ({edges[index] * 1e9:.2f} ns) with no pulse before it", file=sys.stderr)
    return {
        "intervals_missed": len(missed),
        "intervals": intervals,
        "pulses": len(pulses),
        "events": int(sum(seen)),
        "spurious_events": len(spurious),
        "set_width_min_ps": width * 1e12,
        "cpu_min": session.cpu_minutes(),
    }

