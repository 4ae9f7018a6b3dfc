"""Pulling bench: the loaded oscillator's frequency against the sampling phase, with the sspd clocked."""

import re
import sys

import numpy as np

from . import deck, oscillator, raw
from .lock import circular_mean
from .measure import MeasureError, average, crossings, sine_fit
from .sim import SimulationError

CYCLES = 32
VTUNE = 0.6

# ref_clk comes from ref_slicer, fed as in the loop by a 0.8 Vpp sine through 50 ohm. The sine's
# phase moves from one point's to the next over the middle half of the period before the new point's
# falling zero crossing, well away from both sampling edges. The slicer's duty loop is settled in a
# run of its own first, at the same reference frequency and start phase.
REFERENCE_AMPLITUDE = 0.4
RAMP = 0.5
SLICER_NODES = ("n1", "avg", "half", "ctl")
SLICER_SETTLE_PERIODS = 75
SLICER_STEP = 10e-12

# The tank starts from its .ic kick with ref_clk high, so the samplers track through the operating point.
FIRST_FALL = 1.5e-9

# Each sampling phase is held for REPEATS reference periods and read over the last one, from a
# point after its first edge to the same point after its second. The first swap of samplers and
# dummies at a new phase finds their capacitors at the previous phase's voltages, and its kick is
# left out of the read.
REPEATS = 2
# The first phase is held for WARMUP more periods, while the sspd's bias and the tank settle from the start.
WARMUP = 2

# The coarse run places the lock point, and the fine run reads the slope around it. After a step of
# the sampling phase the tank can take several periods to settle (it did with the earlier samplers,
# whose attenuator bias took 11 to 13 ns), so a read may carry part of the step before it. The fine points
# run up and back down in equal 20 degree steps. The remainder of a step has opposite signs on the
# way up and down, so the two reads of a phase lie either side of the settled value, and the fit
# keeps only what the turns leave, about a sixth of what the earlier order of 40 and 60 degree steps
# kept. The tank's slow creep (about 0.02 MHz/ns while its amplitude and bias settle) drops out,
# because the phases do not correlate with time.
COARSE_PHASES = (0.0, 90.0, 180.0, 270.0)
FINE_OFFSETS = (-30.0, -10.0, 10.0, 30.0, 30.0, 10.0, -10.0, -30.0)
# The fine points are moved onto the lock point while it lies further than RECENTRE from their middle.
# The vtune current of one run carries an offset of up to 1.5 uA that differs from run to run, so a
# fit to one run's four points can put the lock 40 degrees off. The lock point is fitted to every
# read of the coarse and fine runs together instead.
RECENTRE = 12.0
FINE_RUNS = 2

# ngspice's transient operating point is switched off in every run, because it has no count limit
# of its own. Dynamic gmin and source stepping stay, and each ends when its step factor runs out.
OP_LIMITS = ("optran 1 1 1 0 1n 0",)
SOURCE_STEPS = ".options srcsteps=100 itl1=500\n"

# The frequency of a period is read between rising tank crossings this long after its two falling
# edges. A crossing within the first few hundred picoseconds after an edge is moved by the swap of
# samplers and dummies while the tank settles from it, by up to half a picosecond here, which reads
# as several tenths of a megahertz on one period. Midway between the edges the tank runs freely.
QUIET = 1.0e-9

# A run ends this long after its last asked fall, which leaves a few rising tank crossings after the
# last quiet point. ref_clk falls after the sine by the slicer's delay, so the margin holds that
# too: at slow 0.5 ns was not enough.
CLOSE = QUIET + 1.5e-9

SAVE = ["v(ref_clk)", "v(tank_p)", "v(tank_n)", "i(vvtune)"]


def log(text):
    print(text, file=sys.stderr)


# measurements

def wrap(degrees):
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def period_reads(time, difference, current, edges, reads, quiet=QUIET):
    """Tank phase at each read edge, and the tank frequency and mean current over the period it opens.

    The frequency runs from the first rising tank crossing after the read edge plus quiet to the first
    one after the next edge plus quiet, so every read period holds exactly one falling and one rising
    reference edge, and neither end lies where an edge has just disturbed the tank.
    """
    zeros = crossings(time, difference, 0.0, "rise")
    edges = np.asarray(edges, dtype=float)
    results = []
    for index in reads:
        if index + 1 >= len(edges):
            raise MeasureError(f"read edge {index} has no following edge")
        edge, following = edges[index], edges[index + 1]
        if not 0.0 <= quiet < following - edge:
            raise MeasureError(f"the quiet offset {quiet:g} s does not fit the period at {edge:g} s")
        before = np.nonzero(zeros <= edge)[0]
        start = np.searchsorted(zeros, edge + quiet, side="right")
        stop = np.searchsorted(zeros, following + quiet, side="right")
        if len(before) == 0 or stop >= len(zeros) or stop - start < 2:
            raise MeasureError(f"no whole tank cycles around the read period at {edge:g} s")
        last = zeros[before[-1]]
        phase = 360.0 * (edge - last) / (zeros[before[-1] + 1] - last)
        frequency = (stop - start) / (zeros[stop] - zeros[start])
        results.append((float(wrap(phase)), float(frequency), average(time, current, edge, following)))
    return results


def falling_zero(phases, values):
    """Phase in degrees where the sine fitted to values falls through zero."""
    sine, cosine, offset = sine_fit(phases, values)
    amplitude = np.hypot(sine, cosine)
    if amplitude <= abs(offset):
        raise MeasureError("the fitted sine never crosses zero")
    shift = np.arctan2(cosine, sine)
    return float(wrap(np.degrees(np.pi - np.arcsin(-offset / amplitude) - shift)))


def pulling_slope(phases, frequencies, lock):
    """Slope of the tank frequency against the sampling phase at lock (degrees), in Hz per radian.

    The frequency bends over a few tens of degrees, so a parabola is fitted to the points and its
    slope is read at the lock point rather than across them.
    """
    phases = np.degrees(np.unwrap(np.radians(np.asarray(phases, dtype=float))))
    frequencies = np.asarray(frequencies, dtype=float)
    if phases.shape != frequencies.shape or len(phases) < 3:
        raise MeasureError("a pulling slope needs at least three points of equal count")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(frequencies)) and np.isfinite(lock)):
        raise MeasureError("non-finite points in the pulling slope")
    if len(np.unique(np.round(phases, 6))) < 3:
        raise MeasureError("the points hold fewer than three phases")
    middle = phases.mean()
    lock = middle + float(wrap(lock - middle))
    if not phases.min() - RECENTRE <= lock <= phases.max() + RECENTRE:
        raise MeasureError(f"the lock point {lock:.1f} deg lies outside the points")
    curve = np.polyfit(np.radians(phases - middle), frequencies, 2)
    return float(np.polyval(np.polyder(curve), np.radians(lock - middle)))


# circuit

def sine_phases(falls, period):
    """Phase in radians of the reference sine in each period, so that it falls through zero at falls[k]."""
    falls = np.asarray(falls, dtype=float)
    if falls.ndim != 1 or len(falls) == 0 or not np.all(np.isfinite(falls)) or not period > 0:
        raise MeasureError("the reference needs finite falls and a positive period")
    if np.any(np.diff(falls) <= period / 2):
        raise MeasureError("the falls of the reference lie less than half a period apart")
    # sin(2 pi t / period + phase) falls through zero where its argument is pi
    return np.pi - 2 * np.pi * (falls - period * np.arange(len(falls))) / period


def reference(falls, period):
    """The reference sine through 50 ohm into ref_in, falling through zero at each of falls."""
    phases = sine_phases(falls, period)
    points = [(0.0, phases[0])]
    for fall, before, after in zip(falls[1:], phases[:-1], phases[1:]):
        start = fall - period / 2 - RAMP * period / 2
        points += [(start, before), (start + RAMP * period, after)]
    values = " ".join(f"{time:.12g} {phase:.9g}" for time, phase in points)
    return (f"vref_phase ref_phase 0 pwl({values})\n"
            f"bref ref_source 0 v={REFERENCE_AMPLITUDE:g}*sin({2 * np.pi / period:.12g}*time+v(ref_phase))\n"
            "rref ref_source ref_in 50\n"
            "xslicer vdd12 vss ref_in i_slc ref_clk ref_slicer\n")


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"the oscillator deck no longer holds exactly one {old.strip()!r}")
    return text.replace(old, new)


def circuit(session, band, tail, start, falls, period):
    """The tuning deck with the sspd enabled, vtune held by a source and the reference at the given falls."""
    text = oscillator.circuit(session)
    bits = " ".join(f"band{bit}={(band >> bit) & 1} tail{bit}={(tail >> bit) & 1}"
                    for bit in range(oscillator.TAIL_BITS))
    old_bits = " ".join(f"band{bit}=0 tail{bit}=0" for bit in range(oscillator.TAIL_BITS))
    text = replace_once(text, f".param {old_bits} kick=0.045\n", f".param {bits} kick={start:.6g}\n")
    text = replace_once(text, "xtie_ss_en ss_en vdd12 vss sg13g2_tielo\n", "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi\n")
    text = replace_once(text, "vvtune vtune_source 0 0.6\nrvtune vtune_source vtune 1k\n", f"vvtune vtune 0 {VTUNE}\n")
    lines = [line for line in text.splitlines(keepends=True) if line.startswith("vref ref_source 0 pulse(")]
    if len(lines) != 1:
        raise MeasureError("the oscillator deck no longer holds exactly one pulse reference")
    text = replace_once(text, "rref ref_source ref_clk 100\n", "")
    return text.replace(lines[0], reference(falls, period))


class SlicerRun:
    """The slicer alone, settled from a start at one sine phase, and read at any other phase.

    Its duty loop sees the same sine whatever the start phase, so the state at another phase is
    read from the same settled periods, at the moments when the sine passes that phase.
    """

    def __init__(self, session, phase, period):
        self.phase = phase
        self.period = period
        self.stop = SLICER_SETTLE_PERIODS * period
        text = session.supplies()
        text += ("xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias "
                 "ptat_bias\n")
        for port in ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_buf", "i_amp"):
            text += f"xload_{port} {port} {port} vss vss sg13_lv_nmos w=2u l=0.5u\n"
        text += f"vref_phase ref_phase 0 {phase:.9g}\n"
        text += f"bref ref_source 0 v={REFERENCE_AMPLITUDE:g}*sin({2 * np.pi / period:.12g}*time+v(ref_phase))\n"
        text += "rref ref_source ref_in 50\nxslicer vdd12 vss ref_in i_slc ref_clk ref_slicer\n"
        # the sspd's first stage, which is all that ref_clk drives in the pulling deck
        text += "xload_ref ref_b ref_clk vdd12 vss sg13g2_inv_4\n"
        text += deck.bias_guess()
        text += ".ic v(xslicer.n1)={vdd/2+0.3} v(xslicer.ctl)={vdd/2} v(xslicer.avg)={vdd/2}\n"
        save = [f"v(xslicer.{node})" for node in SLICER_NODES]
        self.waves = session.tran("pulling_slicer", text, self.stop, SLICER_STEP, save, maxstep=SLICER_STEP,
                                  setup=OP_LIMITS)

    def state(self, phase):
        """.ic lines for the slicer's slow nodes, each the mean over the last periods at the given sine phase."""
        offset = np.mod((phase - self.phase) / (2 * np.pi), 1.0) * self.period
        moments = self.stop - self.period * np.arange(1, 5) + offset
        values = {node: float(np.mean(np.interp(moments, self.waves.time, self.waves[f"v(xslicer.{node})"])))
                  for node in SLICER_NODES}
        log("pulling: slicer settled, " + ", ".join(f"{node} {volts:.4f} V" for node, volts in values.items()))
        return "".join(f".ic v(xslicer.{node})={volts:.5f}\n" for node, volts in values.items())


def settle_slicer(session, phase, period):
    """Run the slicer alone, from a start at the given sine phase, until its duty loop settles.

    Returns .ic lines for its slow nodes, each taken at the start phase of the last periods.
    """
    return SlicerRun(session, phase, period).state(phase)


def with_slicer_state(guess, state):
    """The .ic lines of guess with the slicer's nodes replaced by its settled state."""
    kept = [line for line in guess.splitlines(keepends=True) if not line.startswith(".ic v(xslicer.")]
    return "".join(kept) + state


def operating_point(session, codes):
    """.ic lines for every named node but the tank, from the operating point of this deck.

    A guess alone is not enough here: the transient's own operating point then loses the bias core
    in some decks, so every node it would have to find is forced and only device-internal nodes are
    solved. The tank keeps its start kick. Aids are tried in turn when a point fails: none, the
    tuning deck's operating point at the chosen codes, then that with the bias core solved alone
    and with source stepping in a fixed number of steps.
    """
    band, tail, _ = codes
    path = session.folder / "pulling_op.raw"
    text = circuit(session, *codes, [FIRST_FALL], 4e-9)
    guess = ""
    for attempt in range(3):
        if attempt == 1:
            # the tuning deck at the same codes, less the net that this deck does not have
            chosen = nodeset_values(oscillator.nodeset(session, band, tail, "pulling_nodeset"))
            guess = nodeset_lines({node: volts for node, volts in chosen.items() if "vtune_source" not in node})
        elif attempt == 2:
            chosen.update(bias_alone(session))
            guess = nodeset_lines({node: volts for node, volts in chosen.items() if "vtune_source" not in node})
            guess += SOURCE_STEPS
        name = "pulling_op" if attempt == 0 else f"pulling_op_aid{attempt}"
        path.unlink(missing_ok=True)
        try:
            session.run(name, text + guess, [*OP_LIMITS, "op", f"write {path.name}"])
            break
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == 2:
                raise
            log(f"{name}: no operating point, trying aid {attempt + 1}")
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"pulling_op: {error}") from None
    names = [name for name in vectors if name.startswith("v(") and "#" not in name]
    if "v(tank_p)" not in names or "v(xsspd.gate_p)" not in names:
        raise SimulationError("pulling_op: the operating point lacks the tank or the sspd")
    names = [name for name in names if name not in ("v(tank_p)", "v(tank_n)")]
    return "".join(f".ic {name}={vectors[name][0]:.6g}\n" for name in names)


def nodeset_values(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.nodeset (v\(\S+\))=(\S+)", line.strip())
        if not match:
            raise SimulationError(f"unreadable guess line {line!r}")
        values[match[1]] = float(match[2])
    return values


def nodeset_lines(values):
    return "".join(f".nodeset {node}={volts:.6g}\n" for node, volts in values.items())


def bias_alone(session):
    """Node voltages of the bias core, from ptat_bias solved alone with mirror loads at this corner."""
    ports = ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_slc", "i_buf", "i_amp")
    text = session.supplies()
    text += "xbias vdd15 vss " + " ".join(ports) + " v_amp v_preset v_varbias ptat_bias\n"
    text += "".join(f"xl_{port} {port} {port} vss vss sg13_lv_nmos w=2u l=0.5u\n" for port in ports)
    path = session.folder / "pulling_bias.raw"
    path.unlink(missing_ok=True)
    session.run("pulling_bias", text + deck.bias_guess(), [*OP_LIMITS, "op", f"write {path.name}"])
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"pulling_bias: {error}") from None
    nodes = {name: float(vectors[name][0]) for name in vectors if name.startswith("v(xbias.") and "#" not in name}
    if "v(xbias.vg)" not in nodes:
        raise SimulationError("pulling_bias: the operating point lacks the bias core")
    return nodes


def reference_falls(phases, period, frequency):
    return [FIRST_FALL + index * period + phase / 360.0 / frequency
            for index, phase in enumerate([phases[0]] * (1 + WARMUP) + [phase for phase in phases for _ in range(REPEATS)])]


def simulate(session, name, codes, phases, period, frequency, guess, slicer=None):
    """One run with the sampling phase held for REPEATS periods at each phase.

    Returns the tank phase at the first edge and (phase, Hz, A) of each read. A point is read over
    the period between its last two edges, so both edges in the read carry its own phase. The
    slicer's start state comes from slicer, a SlicerRun, or else from a settle run of its own.
    """
    band, tail, start = codes
    falls = reference_falls(phases, period, frequency)
    stop = np.ceil((falls[-1] + CLOSE) / 1e-10) * 1e-10
    phase = sine_phases(falls, period)[0]
    state = slicer.state(phase) if slicer else settle_slicer(session, phase, period)
    waves = session.tran(name, circuit(session, band, tail, start, falls, period) + with_slicer_state(guess, state),
                         stop, oscillator.STEP, SAVE, maxstep=oscillator.STEP, setup=OP_LIMITS)
    edges = crossings(waves.time, waves["v(ref_clk)"], session.vdd / 2, "fall")
    if len(edges) != len(falls):
        raise MeasureError(f"{name}: {len(edges)} falling edges of ref_clk, {len(falls)} expected")
    reads = [0] + [WARMUP + (point + 1) * REPEATS - 1 for point in range(len(phases))]
    difference = waves["v(tank_p)"] - waves["v(tank_n)"]
    # i(vvtune) is the current out of vtune into the source, so the sspd's sink current reads positive
    first, *points = period_reads(waves.time, difference, waves["i(vvtune)"], edges, reads)
    return first[0], points


def lock_point(points):
    """Falling zero of the vtune current against the phase, fitted to every (phase, Hz, A) given."""
    return falling_zero([point[0] for point in points], [point[2] for point in points])


def fine_reads(measure, coarse, shift):
    """Fine runs about the lock point; the last run's (phase, Hz, A) reads and the lock point.

    measure(attempt, phases) runs the asked phases and returns the run's first-edge phase and its
    reads. The asked phases differ from the measured ones by shift. After each run the lock point is
    fitted to every read so far, and the next run is moved onto it while it lies further than
    RECENTRE from the middle of the last run's points. Runs are bounded by FINE_RUNS.
    """
    points = list(coarse)
    lock = lock_point(points)
    centre = lock - shift
    for attempt in range(FINE_RUNS):
        first, fine = measure(attempt, [centre + offset for offset in FINE_OFFSETS])
        points += fine
        lock = lock_point(points)
        middle = circular_mean([point[0] for point in fine])
        if abs(float(wrap(lock - middle))) <= RECENTRE:
            break
        log(f"pulling: lock point at {lock:.1f} deg, {float(wrap(lock - middle)):.1f} deg from the points, moved")
        shift = float(wrap(first - centre - FINE_OFFSETS[0]))
        centre = lock - shift
    return fine, lock


def run(session):
    guess = oscillator.nodeset(session)
    measured = {}
    band = oscillator.find_band(session, measured, guess)
    tail, swings = oscillator.trim_tail(session, band, measured[band], guess)
    start = oscillator.kick(swings.get(tail, oscillator.SWING_TARGET), measured[band])
    codes = (band, tail, start)
    log(f"pulling: band {band}, tail {tail}")
    guess = operating_point(session, codes)

    # One settle run of the slicer serves the coarse and fine runs, read at each one's start phase.
    # The fine runs' period differs from the coarse one by the band search's frequency error, a few
    # hundredths of a percent, which the slicer's duty loop does not see.
    period = CYCLES / measured[band]
    slicer = SlicerRun(session, sine_phases(reference_falls(COARSE_PHASES, period, measured[band]), period)[0], period)
    first, coarse = simulate(session, "pulling_coarse", codes, COARSE_PHASES, period, measured[band], guess, slicer)
    frequency = float(np.mean([point[1] for point in coarse]))

    # The tank's phase at the first edge is whatever its start gives, so the phases asked for and
    # those measured differ by a fixed shift. It is read at the first edge, because the coarse
    # period follows the band search's frequency and the phase walks from there on.
    shift = float(wrap(first - COARSE_PHASES[0]))
    log(f"pulling: tank at {frequency / 1e9:.5f} GHz, lock point near {lock_point(coarse):.1f} deg, shift {shift:.1f} deg")

    def measure(attempt, phases):
        first, fine = simulate(session, f"pulling_fine{attempt}", codes, phases, CYCLES / frequency, frequency, guess,
                               slicer)
        for phase, hertz, current in fine:
            log(f"pulling: phase {phase:7.2f} deg, tank {hertz / 1e9:.6f} GHz, vtune current {current * 1e6:7.3f} uA")
        return first, fine

    fine, lock = fine_reads(measure, coarse, shift)
    slope = pulling_slope([point[0] for point in fine], [point[1] for point in fine], lock)

    return {
        "pulling_mhz_per_rad": abs(slope) / 1e6,
        "pulling_signed_mhz_per_rad": slope / 1e6,
        "lock_deg": lock,
        "tank_ghz": frequency / 1e9,
        "band": float(band),
        "tail_code": float(tail),
        "simulated_ns": oscillator.simulated_ns(session),
        "cpu_min": session.cpu_minutes(),
    }
