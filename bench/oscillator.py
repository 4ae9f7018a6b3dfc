"""The loaded oscillator: its deck, tank start, operating point, band search and tail trim."""

import re
import sys

import numpy as np

from . import deck, raw
from .deck import F_TARGET
from .measure import MeasureError, crossings
from .sim import ERROR, WARNING, SimulationError

BANDS = 32
TAIL_BITS = 5
TAIL_SEARCH_START = 16
SWING_TARGET = 0.9

# The logic clamps the tail code here. Once i_vco is the flat current, code 26 puts about
# 1.6 V across the off transistor of the pair on band 0 at the fast corner.
TAIL_MAX = 26

# Trapezoidal integration pulls an 8 GHz tank down by (w h)^2 / 12, about 10 MHz at this step.
# The loop bench uses the same fixed step, so both benches see the same tank. The model bench takes
# its frequencies back to the circuit's with corrected() and a check at a finer step.
STEP = 2.5e-12
SETTLE = 0.3e-9
WINDOW = 0.6e-9
TRIM_SETTLE = 1.5e-9
TRIM_WINDOW = 1.0e-9

# A trim point's swing is read over the first TRIM_READ of its window. In the 105 trim runs of the
# sign-off of bef9899 (five benches and two faults at three corners) every swing came out the same
# to the last bit as over the whole window, and both extremes lay at least a tank cycle before the
# shorter stop.
TRIM_READ = 0.5e-9
TRIM_CYCLE = 0.125e-9

# The first reference edge comes after every band search, trim, sweep and local point, so the
# samplers hold one state through them. The tuning bench's stress point runs 4 ns and sees this edge
# in its window.
REF_DELAY = 3e-9

# With the sspd sampling, the reference starts high and falls first here, as in the detector decks
SAMPLING_FIRST_FALL = 0.3e-9

# Tank start. A differential .ic of A / Q across the coil leaves A / (w L) in it at t = 0,
# which is the quadrature state of an oscillation of amplitude A.
COIL_Q = 10.0
COIL_Q_FREQUENCY = 8e9
SWING_EXPONENT = 1.5
START_KICK = 0.045

# Operating point of a kicked tank. With the tank's start .ic the transient's operating point can
# fail where the same deck without it solves at once: at slow_cold Newton, gmin stepping, source
# stepping and the transient operating point all end in NaN at ptat_bias's HBT, from nodesets
# of the point's own solution as well. A run whose only errors are such failures runs each failed
# point once more with ptat_bias and its outputs held by .ic at the operating point of the point's
# deck without the kick, so that only the tank and its loads are solved with the kick. The bias
# barely sees the kick, and a point run that way starts where the same point run alone does.
STRAIGHT_TO_GMIN = ".options noopiter\n"
BIAS_HELD = "* ptat_bias held at the operating point without the start kick\n"
BIAS_NETS = ("v_amp", "v_preset", "v_varbias", "i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_slc", "i_buf",
             "i_amp")
NO_OPERATING_POINT = "the operating point could not be simulated successfully"
OP_FAILURE = re.compile(r"transient op failed, timestep too small|" + NO_OPERATING_POINT + r"|"
                        r"^doanalyses: (tran|op): +timestep too small|"
                        r"^(tran|op) simulation\(s\) aborted|^error during 'write': no writable vector found", re.I)

TIE_LEVEL = """.subckt tie_level out vdd vss level=0
.if (level == 1)
xhigh out vdd vss sg13g2_tiehi
.else
xlow out vdd vss sg13g2_tielo
.endif
.ends tie_level
"""


def log(text):
    print(text, file=sys.stderr)


# measurements

def swing(time, values, start, stop):
    """Peak differential swing, half the peak-to-peak of values in [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time >= start) & (time <= stop)
    part = values[inside]
    middle = (part.max() + part.min()) / 2
    if len(crossings(time[inside], part, middle, "rise")) < 2:
        raise MeasureError("less than one whole cycle in the window")
    return float((part.max() - part.min()) / 2)


# the integration step's error

def corrected(frequency, step=STEP):
    """The frequency of a tank that the trapezoidal rule at this step runs at the given frequency.

    The rule maps a pole pair at +-j w to +-j (2 / h) tan(w h / 2) in the discrete-time response,
    so a tank read at f under the rule is at tan(pi f h) / (pi h).
    """
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(frequency * step < 0.5)):
        raise MeasureError("the step correction needs positive frequencies below half the step's rate")
    value = np.tan(np.pi * frequency * step) / (np.pi * step)
    return float(value) if value.ndim == 0 else value


def under_step(frequency, step=STEP):
    """The frequency that the trapezoidal rule at this step reads for a tank at the given frequency."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError("the step's reading needs a positive frequency")
    return float(np.arctan(np.pi * frequency * step) / (np.pi * step))


# circuit

def tail_current(code):
    return 1.5e-3 + 0.125e-3 * code


def circuit(session, band=0, tail=0, sampling=False):
    bits = [f"band{bit}={(band >> bit) & 1} tail{bit}={(tail >> bit) & 1}" for bit in range(TAIL_BITS)]
    text = session.supplies() + TIE_LEVEL
    text += f".param {' '.join(bits)} kick={START_KICK}\n"

    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    text += ("xvco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 "
             "i_vco v_varbias vco\n")
    text += "xcoil tank_p tank_n vdd15 coil\n"

    # tank loads, each with its own next stage
    text += "xsspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd\n"
    text += "xdiv1 vdd12 vss tank_p tank_n i_div0 div1_p div1_n div_cml2\n"
    text += "xdiv2 vdd12 vss div1_p div1_n i_div1 div2_p div2_n div_cml2\n"
    text += ("xbuffer vdd15 vss tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 "
             "clk_out_p clk_out_n out_buffer\n")
    text += "xconverter clk_out_p clk_out_n vss conv_load\n"
    text += "xamp vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect\n"

    # codes and controls
    for bit in range(TAIL_BITS):
        text += f"xtie_band{bit} band{bit} vdd12 vss tie_level level={{band{bit}}}\n"
        text += f"xtie_tail{bit} tail{bit} vdd12 vss tie_level level={{tail{bit}}}\n"
    text += deck.code("duty_trim", 8, 4) + deck.ties(ss_en=int(sampling), clk_logic=0, preset=0)

    # reference and tune voltage
    if sampling:
        text += f"vref ref_source 0 pulse({{vdd}} 0 {SAMPLING_FIRST_FALL:g} 30p 30p 1.97n 4n)\n"
    else:
        text += f"vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:g} 30p 30p 1.97n 4n)\n"
    text += "rref ref_source ref_clk 100\n"
    text += "vvtune vtune_source 0 0.6\n"
    text += "rvtune vtune_source vtune 1k\n"

    # vtune held as sspll_core holds it, with the loop filter on the node and its preset open. The
    # varactors draw current at the tank's frequency from vtune, and through 1 kOhm alone that
    # ripples it far more than C2 does and moves their large-signal C-V.
    text += "xfilter vdd12 vss vtune v_preset preset loop_filter\n"

    text += ".ic v(tank_p)={vdd_osc+kick} v(tank_n)={vdd_osc-kick}\n"
    return text


def started(session, band, tail, start, sampling=False):
    """The deck at the given codes, with the tank kicked by start."""
    text = circuit(session, band, tail, sampling)
    line = f" kick={START_KICK}\n"
    if text.count(line) != 1:
        raise SimulationError("the oscillator deck no longer holds exactly one kick parameter")
    return text.replace(line, f" kick={start:.6g}\n")


def kick(amplitude, frequency):
    """Per-side .ic offset that starts the tank near the given peak differential amplitude."""
    quality = COIL_Q * frequency / COIL_Q_FREQUENCY
    return amplitude / (2 * quality)


def nodeset(session, band=0, tail=0, name="nodeset"):
    """Node voltages of one operating point, as .nodeset lines that spare later points the gmin stepping."""
    path = session.folder / f"{name}.raw"
    path.unlink(missing_ok=True)
    session.run(name, circuit(session, band, tail), ["op", f"write {path.name}"])
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"{name}: {error}") from None
    nodes = [node for node in vectors if node.startswith("v(") and "#" not in node]
    if "v(tank_p)" not in nodes:
        raise SimulationError(f"{name}: the operating point has no tank voltage")
    return "".join(f".nodeset {node}={vectors[node][0]:.6g}\n" for node in nodes)


def transients(session, name, points, stop, guess="", probes=(), sampling=False, step=STEP):
    """Run points (band, tail, vtune, kick) in one ngspice process; return the vectors of each.

    Every point carries time, v(tank_p), v(tank_n) and the voltage of every probe node. With
    sampling, ss_en is high and the reference runs from the start. step is the fixed time step.
    """
    return run_points(session, name, points, [stop] * len(points), guess, probes, sampling, step)


def run_points(session, name, points, stops, guess="", probes=(), sampling=False, step=STEP):
    """As transients, with a stop time of its own for each point."""
    if len(stops) != len(points):
        raise SimulationError(f"{name}: {len(stops)} stop times for {len(points)} points")
    save = ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in probes]
    control = []
    files = []
    first = points[0][:2] + points[0][3:] if points else (0, 0, START_KICK)
    loaded = first
    for index, ((band, tail, vtune, start), stop) in enumerate(zip(points, stops)):
        # A reset reloads the whole deck, so points that share codes and start only alter the tune source.
        # The deck is written with the first point's codes and start, which spares it a reset.
        if (band, tail, start) != loaded:
            for bit in range(TAIL_BITS):
                control.append(f"alterparam band{bit}={(band >> bit) & 1}")
                control.append(f"alterparam tail{bit}={(tail >> bit) & 1}")
            control += [f"alterparam kick={start:.6g}", "reset"]
            loaded = (band, tail, start)
        control += [f"alter vvtune dc={vtune:.6g}", f"tran {step:g} {stop:g} 0 {step:g}"]
        files.append(session.folder / f"{name}_{index}.raw")
        files[-1].unlink(missing_ok=True)
        control.append(f"write {files[-1].name} " + " ".join(save))
    retried = {}
    try:
        session.run(name, started(session, *first, sampling) + guess, control)
    except SimulationError:
        missing = [index for index, path in enumerate(files) if not path.exists()]
        if BIAS_HELD in guess or not missing or failed_operating_points(session, name) != len(missing):
            raise
        log(f"{name}: {len(missing)} of {len(points)} points found no operating point, run again with ptat_bias held")
        for index in missing:
            held = held_bias(session, f"{name}_bias{index}", points[index], guess, sampling)
            retried[index], = run_points(session, f"{name}_held{index}", [points[index]], [stops[index]],
                                         guess + held, probes, sampling, step)

    found = []
    for index, (point, path, stop) in enumerate(zip(points, files, stops)):
        if index in retried:
            found.append(retried[index])
            continue
        if not path.exists():
            raise SimulationError(f"{name}: point {point} wrote no raw file")
        try:
            vectors = raw.read(path)
        except raw.RawError as error:
            raise SimulationError(str(error)) from None
        time = vectors.get("time")
        if time is None:
            raise SimulationError(f"{name}: point {point} has no time vector")
        for vector in save:
            if vector not in vectors:
                raise SimulationError(f"{name}: point {point} lacks {vector}")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{name}: point {point} stopped short of {stop:g} s")
        found.append(vectors)
    return found


def held_bias(session, name, point, guess="", sampling=False):
    """.ic lines that hold ptat_bias and its outputs at the operating point of the point's deck, which ignores the kick."""
    band, tail, vtune, start = point
    path = session.folder / f"{name}.raw"
    path.unlink(missing_ok=True)
    control = [f"alter vvtune dc={vtune:.6g}", "op", f"write {path.name}"]

    # At slow_cold band 25 at 0.3 V finds this point only with gmin stepping started at once, and
    # band 21 at 0.3 V only without.
    try:
        session.run(name, started(session, band, tail, start, sampling) + guess, control)
    except SimulationError:
        if STRAIGHT_TO_GMIN in guess or failed_operating_points(session, name) != 1:
            raise
        log(f"{name}: no operating point, run again with gmin stepping at once")
        name += "_gmin"
        session.run(name, started(session, band, tail, start, sampling) + guess + STRAIGHT_TO_GMIN, control)
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"{name}: {error}") from None
    nodes = [node for node in vectors if "#" not in node and (node.startswith("v(xbias.") or node[2:-1] in BIAS_NETS)]
    if "v(v_varbias)" not in nodes:
        raise SimulationError(f"{name}: the operating point has no v_varbias")
    return BIAS_HELD + "".join(f".ic {node}={vectors[node][0]:.7g}\n" for node in nodes)


def failed_operating_points(session, name):
    """How many analyses of the named run found no operating point, or None where its log holds any other error."""
    try:
        text = (session.folder / f"{name}.log").read_text(errors="replace")
    except OSError:
        return None
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not WARNING.match(line)]
    if not errors or not all(OP_FAILURE.search(line) for line in errors):
        return None
    return sum(NO_OPERATING_POINT in line.lower() for line in errors)


def tank_frequency(time, difference, start, stop):
    """Mean frequency over the rising zero crossings of the tank in [start, stop]."""
    edges = crossings(time, difference, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising tank crossings in the window")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def simulate(session, name, points, settle, window, guess=""):
    """Run points (band, tail, vtune, kick) in one ngspice process; return (frequency, swing) of each."""
    stop = settle + window
    results = []
    for point, vectors in zip(points, transients(session, name, points, stop, guess)):
        time = vectors["time"]
        difference = vectors["v(tank_p)"] - vectors["v(tank_n)"]
        try:
            frequency = tank_frequency(time, difference, settle, stop)
        except MeasureError as error:
            raise MeasureError(f"point {point}: {error}") from None
        results.append((frequency, swing(time, difference, settle, stop)))
    return results


# collector-emitter voltage

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def hbt_terminals(top, definitions):
    """(instance, collector node, emitter node) of every npn13G2 reached from the top-level text.

    Subcircuits that the texts do not define (kit cells) are not entered; they hold no HBT.
    """
    subcircuits = {}
    current = None
    for line in _logical_lines("\n".join(definitions)):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)

    found = []

    def visit(lines, path, nets):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                continue
            model, nodes = fields[-1], [nets(node) for node in fields[:-1]]
            name = path + words[0]
            if re.fullmatch(r"npn13g2\w*", model):
                found.append((name, nodes[0], nodes[2]))
            elif model in subcircuits:
                _, ports, inner = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                mapping = dict(zip(ports, nodes))
                visit(inner, name + ".", lambda node, mapping=mapping, name=name:
                      mapping.get(node, node if node in ("0", "gnd") else f"{name}.{node}"))

    top_lines = [line.lower().split() for line in _logical_lines(top)]
    depth = 0
    outside = []
    for words in top_lines:
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0:
            outside.append(words)
    visit(outside, "", lambda node: node)
    return found


def collector_emitter_peak(vectors, terminals, start, stop):
    """Largest v(collector) - v(emitter) of any listed HBT in [start, stop], with the instance."""
    time = np.asarray(vectors["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if not start < stop or start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    if not terminals:
        raise MeasureError("the deck holds no HBT")

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(np.count_nonzero(inside))
        name = f"v({node})"
        if name not in vectors:
            raise MeasureError(f"vector {name} is missing")
        return np.asarray(vectors[name], dtype=float)[inside]

    peak, worst = -np.inf, None
    for name, collector, emitter in terminals:
        value = float(np.max(voltage(collector) - voltage(emitter)))
        if not np.isfinite(value):
            raise MeasureError(f"{name}: non-finite collector-emitter voltage")
        if value > peak:
            peak, worst = value, name
    return peak, worst


# steps

def find_band(session, measured, guess, target=F_TARGET):
    """Binary search of the band nearest the target at 0.6 V and the starting tail code.

    target is the frequency read at this step that stands for 8 GHz: F_TARGET where the bench
    runs at the step's own frequencies, under_step(F_TARGET) where it takes the circuit's.
    """
    def frequency(band):
        if band not in measured:
            (measured[band], _), = simulate(session, f"band_search{len(measured)}",
                                            [(band, TAIL_SEARCH_START, 0.6, kick(SWING_TARGET, F_TARGET))],
                                            SETTLE, WINDOW, guess)
            log(f"band {band} at tail {TAIL_SEARCH_START}, 0.6 V: {measured[band] / 1e9:.4f} GHz")
        return measured[band]

    band = 0
    for bit in reversed(range(TAIL_BITS)):
        if frequency(band | (1 << bit)) >= target:
            band |= 1 << bit
    if band < BANDS - 1 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def trim_swing(session, name, point, guess):
    """Swing of one trim point over the trim window, from a run cut short where that gives the same value.

    The run stops TRIM_READ after the settle. The tank's envelope still decays there, so the window's
    extremes fall early and the rest of the window adds nothing. Where an extreme lies in the last
    tank cycle before the stop the envelope may still be rising, and the point is run again over
    the whole window.
    """
    stop = TRIM_SETTLE + TRIM_READ
    vectors, = transients(session, name, [point], stop, guess)
    time = vectors["time"]
    difference = vectors["v(tank_p)"] - vectors["v(tank_n)"]
    inside = (time >= TRIM_SETTLE) & (time <= stop)
    try:
        value = swing(time, difference, TRIM_SETTLE, stop)
    except MeasureError as error:
        raise MeasureError(f"point {point}: {error}") from None
    late = stop - TRIM_CYCLE
    if time[inside][np.argmax(difference[inside])] < late and time[inside][np.argmin(difference[inside])] < late:
        return value
    log(f"{name}: the swing peaks in the last cycle before {stop * 1e9:g} ns, run again to "
        f"{(TRIM_SETTLE + TRIM_WINDOW) * 1e9:g} ns")
    (_, value), = simulate(session, f"{name}_whole", [point], TRIM_SETTLE, TRIM_WINDOW, guess)
    return value


def trim_tail(session, band, frequency, guess):
    """Successive approximation of the tail code: the lowest code whose swing reaches the target."""
    found = {}

    def amplitude(tail):
        if tail not in found:
            if found:
                reference = max(found)
                expected = found[reference] * tail_current(tail) / tail_current(reference)
            else:
                expected = SWING_TARGET
            found[tail] = trim_swing(session, f"trim{len(found)}", (band, tail, 0.6, kick(expected, frequency)), guess)
            log(f"tail {tail} on band {band}: {found[tail]:.3f} V peak differential")
        return found[tail]

    # codes above the clamp are never tried, as in the logic
    tail = 0
    for bit in reversed(range(TAIL_BITS)):
        trial = tail | (1 << bit)
        if trial <= TAIL_MAX and amplitude(trial) < SWING_TARGET:
            tail = trial
    if tail == 0 and amplitude(0) >= SWING_TARGET:
        return 0, found
    return min(tail + 1, TAIL_MAX), found


def band_model(measured):
    """Frequency of every band from the searched ones, with 1/f^2 straight in the code."""
    bands = np.array(sorted(measured))
    inverse = 1 / np.array([measured[band] for band in bands]) ** 2
    slope, offset = np.polyfit(bands, inverse, 1) if len(bands) > 1 else (0.0, inverse[0])
    return 1 / np.sqrt(offset + slope * np.arange(BANDS))




# cost

TRAN_LINE = re.compile(r"^tran\s+\S+\s+(\S+)", re.M)


def simulated_ns(session):
    """Transient nanoseconds asked of the oscillator in every deck of the session's folder."""
    total = 0.0
    for path in sorted(session.folder.glob("*.sp")):
        text = path.read_text(errors="replace")
        if "\nxvco " not in text:
            continue
        for stop in TRAN_LINE.findall(text.split(".control", 1)[-1]):
            try:
                total += float(stop)
            except ValueError:
                raise MeasureError(f"{path.name}: unreadable transient stop {stop!r}") from None
    return total * 1e9
