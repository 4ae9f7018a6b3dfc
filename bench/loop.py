"""Closed loop on transistors at one corner: preset search, start alignment, about 40 reference cycles."""

import re
import sys

import numpy as np

from . import deck, lock, measure, oscillator, raw, sspd
from .deck import F_REF, F_TARGET
from .sim import SimulationError

STEP = 2.5e-12
SETTLE = 4e-9
MEASURE = 6e-9
PERIODS = 40
LAST = 20
START_ERROR_DEG = 10.0
PRESET_TOLERANCE = 0.3e6
PRESET_RUNS = 6
KVCO_GUESS = 190e6
SWING = 0.9
HELPER = True

# Divider state 0, taken from the running chain at a rising tank crossing at typical. The open-loop
# runs start from it; the closed loop starts from the divider's own state in the last of them.
DIVIDER_STATE = {
    "div1_p": 0.97, "div1_n": 0.80, "xdiv1.mst_p": 1.09, "xdiv1.mst_n": 0.71,
    "div2_p": 0.97, "div2_n": 0.62, "xdiv2.mst_p": 1.00, "xdiv2.mst_n": 0.65,
    "div3_p": 0.29, "div3_n": 0.94, "xdiv3.mst_p": 0.64, "xdiv3.mst_n": 0.67,
    "xdiv2.clk_p": 0.77, "xdiv2.clk_n": 0.64, "xdiv3.clk_p": 0.85, "xdiv3.clk_n": 0.56,
    "xcmos.sense_p": 0.30, "xcmos.sense_n": 0.92,
    "xdiv4.xff0.net4": 1.20, "xdiv4.xff0.net6": 0.0, "xdiv4.xff0.net5": 1.20, "xdiv4.xff0.net2": 0.0,
    "xdiv4.xff1.net4": 0.0, "xdiv4.xff1.net6": 1.20, "xdiv4.xff1.net5": 0.0, "xdiv4.xff1.net2": 1.20,
}

# Slow nodes of the slicer's duty loop, started from a settled run of the slicer alone.
# The reference starts at its positive peak, so the slicer input sits above its threshold, ref_clk
# is high and the samplers track at the operating point; the duty loop balances ref_clk at mid-rail
# in DC, where the flip-flops on it have no defined state.
SLICER_NODES = ("n1", "avg", "half", "ctl")
REFERENCE_PHASE = 90.0

# Aids for ngspice's operating point, tried in turn when one fails: none, starting guesses for the
# bias core, then longer iteration limits. The point found is the same where any of them converges.
BIAS_GUESS = ".nodeset " + " ".join(f"v(xcore.xbias.{node})={volts}" for node, volts in (
    ("na", 0.70), ("nb", 0.70), ("ne", 0.64), ("vg", 0.92), ("nd", 0.92), ("np", 0.84), ("nt", 0.34), ("ntail", 0.39))) + "\n"
SLICER_SETTLE = 400e-9
SLICER_STEP = 10e-12


def log(text):
    print(text, file=sys.stderr)


# start conditions

def kick():
    """Tank start just before a rising zero crossing, at the trimmed swing."""
    offset = oscillator.kick(SWING, F_TARGET)
    return f".ic v(tank_p)={{vdd_osc-{offset:.5f}}} v(tank_n)={{vdd_osc+{offset:.5f}}}\n"


def divider_ic():
    return ".ic " + " ".join(f"v(xcore.{name})={volts:.3f}" for name, volts in DIVIDER_STATE.items()) + "\n"


def settle_slicer(session):
    """Run the slicer alone until its duty loop settles; return .ic lines for its slow nodes."""
    text = session.supplies()
    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    for port in ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_buf", "i_amp"):
        text += f"xload_{port} {port} {port} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += "xslicer vdd12 vss ref_in i_slc ref_clk ref_slicer\n" + deck.reference(phase=REFERENCE_PHASE)
    text += "cload_ref ref_clk vss 60f\n"
    text += BIAS_GUESS.replace("xcore.", "")
    text += ".ic v(xslicer.n1)={vdd/2+0.3} v(xslicer.ctl)={vdd/2} v(xslicer.avg)={vdd/2}\n"
    save = [f"v(xslicer.{node})" for node in SLICER_NODES]
    waves = session.tran("slicer_settle", text, SLICER_SETTLE, SLICER_STEP, save, maxstep=SLICER_STEP)
    start = SLICER_SETTLE - 4 / F_REF
    values = {node: measure.average(waves.time, waves[f"v(xslicer.{node})"], start, SLICER_SETTLE)
              for node in SLICER_NODES}
    # the input at the reference's peak, where every run starts
    inside = waves.time >= start
    values["n1"] = float(waves["v(xslicer.n1)"][inside].max())
    log("slicer settled: " + ", ".join(f"{node} {volts:.4f} V" for node, volts in values.items()))
    return ".ic " + " ".join(f"v(xcore.xslicer.{node})={volts:.5f}" for node, volts in values.items()) + "\n"


def lock_point(session):
    """Tank phase at which the sspd's mean current is zero, from the sspd bench at this corner.

    The sampling instant lags ref_clk by tens of ps, so the start phase is set from this.
    """
    return sspd.run(session)["offset_deg"]


def band_and_tail(session):
    """The band nearest 8 GHz and the trimmed tail, searched as the tuning bench does.

    The tuning deck's operating point comes back too, renamed into the core, as a starting guess
    for the loop deck's own.
    """
    guess = oscillator.nodeset(session)
    measured = {}
    band = oscillator.find_band(session, measured, guess)
    tail, _ = oscillator.trim_tail(session, band, measured[band], guess)
    return band, tail, core_guess(guess)


def core_guess(nodeset):
    """.nodeset lines of the tuning deck with its nets renamed to the same nets inside sspll_core."""
    lines = []
    for name, value in re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", nodeset, re.M):
        if name.startswith(("xtie", "vvtune")) or name in ("vtune_source", "ref_source"):
            continue
        lines.append(f".nodeset v({name if name in CORE_PORTS else 'xcore.' + name})={value}")
    if not lines:
        raise SimulationError("the tuning deck's operating point gave no node voltages")
    return "\n".join(lines) + "\n"


# deck

def circuit(session, start, vtune, closed, delay=0.0, guess="", divider=None):
    band, tail, slicer_ic = start
    text = session.supplies() + deck.core() + deck.reference(delay, phase=REFERENCE_PHASE) + deck.logic_loads()
    text += "xconverter clk_out_p clk_out_n vss conv_load\n"
    text += deck.code("band", band, 5) + deck.code("tail", tail, 5) + deck.code("duty_trim", 8, 4)
    text += deck.ties(preset=0, fll_en=int(closed and HELPER), ss_en=int(closed), dz_wide=1, clk_logic=0)
    text += f".ic v(vtune)={vtune:.6f} v(xcore.xfilter.c1top)={vtune:.6f}\n"
    return text + kick() + (divider or divider_ic()) + slicer_ic + guess


OP_AIDS = ("", BIAS_GUESS, ".options itl1=1000 gminsteps=200 srcsteps=200\n")
CORE_PORTS = set(deck.CORE_PORTS.split())
RETRY = ("", ".options itl1=1000 gminsteps=200 srcsteps=200\n")


def transient(session, name, text, stop, save):
    """A transient on the loop deck at the loop's fixed step, retried once with longer iteration limits."""
    for attempt, aid in enumerate(RETRY):
        try:
            return session.tran(name if attempt == 0 else f"{name}_retry", text + aid, stop, STEP, save, maxstep=STEP)
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == len(RETRY) - 1:
                raise
            log(f"{name}: no operating point, retrying with longer iteration limits")


def operating_point(session, start, closed, aids=OP_AIDS):
    """Every node of the deck at t = 0, as .nodeset lines for the later runs.

    Newton's method from ngspice's own start fails on this deck for some tune voltages and not
    others; from a solved neighbour it converges at once. Each aid is tried in turn.
    """
    text = circuit(session, start, 0.6, closed)
    name = "operating_point_" + ("closed" if closed else "open")
    path = session.folder / f"{name}.raw"
    for attempt, aid in enumerate(aids):
        path.unlink(missing_ok=True)
        try:
            session.run(f"{name}{attempt}", text + aid, [f"tran {STEP:g} {STEP:g} 0 {STEP:g}", f"write {path.name}"])
            break
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == len(aids) - 1:
                raise
            log(f"{name}: none found, trying the next aid")
    vectors = raw.read(path)
    names = [name for name in vectors if name.startswith("v(") and "#" not in name]
    if "v(tank_p)" not in names or "v(vtune)" not in names:
        raise SimulationError("the operating point run wrote no node voltages")
    return "".join(f".nodeset {name}={vectors[name][0]:.6g}\n" for name in names)


def tank_rises(waves):
    return measure.crossings(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")


def sampling_edges(waves, vdd):
    return measure.crossings(waves.time, waves["v(ref_clk)"], vdd / 2, "fall")


# preset search

def open_loop(session, start, vtune, index, guess):
    stop = SETTLE + MEASURE
    save = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(vtune)"] + [f"v({node})" for node in divider_nodes(guess)]
    waves = transient(session, f"preset{index}", circuit(session, start, vtune, closed=False, guess=guess), stop, save)
    frequency = measure.frequency(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, SETTLE, stop)
    log(f"open loop at vtune {vtune:.5f} V: {frequency / 1e9:.6f} GHz")
    return frequency, waves


def preset(session, start, guess):
    """Secant search of vtune for 8.000 GHz on the same deck, options and step as the closed loop."""
    points = []
    vtune = 0.6
    for index in range(PRESET_RUNS):
        frequency, waves = open_loop(session, start, vtune, index, guess)
        points.append((vtune, frequency, waves))
        if abs(frequency - F_TARGET) <= PRESET_TOLERANCE:
            break
        slope = KVCO_GUESS
        if len(points) > 1:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else KVCO_GUESS
            if slope <= 0:
                raise RuntimeError(f"tuning slope {slope / 1e6:.1f} MHz/V is not positive")
        vtune = float(np.clip(vtune + (F_TARGET - frequency) / slope, 0.25, 0.95))
    return min(points, key=lambda point: abs(point[1] - F_TARGET))


def alignment(session, waves, lock_estimate):
    """Reference delay for the start phase error, and the time of the open-loop run whose divider
    state centres fdiv on the sampling edge.

    The reference moves by less than a tank period. The divider then starts from its own state at
    a later rising tank crossing of the open-loop run, which shifts fdiv by whole tank periods, as
    choosing another of its 32 start states does.
    """
    rises = tank_rises(waves)
    edges = sampling_edges(waves, session.vdd)
    edges = edges[(edges > SETTLE) & (edges < rises[-2])]
    if len(edges) == 0:
        raise measure.MeasureError("no sampling edge after the tank settled")
    period = float(np.median(np.diff(rises[rises > SETTLE])))
    phase = float(lock.tank_phase(rises, edges[:1])[0])
    delay = ((lock_estimate + START_ERROR_DEG - phase) % 360.0) / 360.0 * period
    fdiv = measure.crossings(waves.time, waves["v(fdiv)"], session.vdd / 2, "rise")
    fdiv = fdiv[fdiv > SETTLE]
    if len(fdiv) == 0:
        raise measure.MeasureError("fdiv never rose after the tank settled")
    reference = edges[0] + delay
    offset = float(fdiv[np.argmin(np.abs(fdiv - reference))] - reference)
    whole = int(round((offset % (1 / F_REF)) / period))
    # One divider cycle later than that, so that the divider has settled from its own start
    snapshot = rises[0] + (whole + 32) * period
    crossing = rises[np.argmin(np.abs(rises - snapshot))]
    if crossing - rises[0] > waves.time[-1] - rises[0] - period:
        raise measure.MeasureError("the open-loop run is too short for the divider's start state")
    moved = offset - (crossing - rises[0])
    moved = (moved + 0.5 / F_REF) % (1 / F_REF) - 0.5 / F_REF
    return delay, float(crossing - rises[0]), moved, period


def divider_snapshot(waves, nodes, time):
    """.ic lines that restart the divider in the state it had at time in the open-loop run."""
    return ".ic " + " ".join(f"v({node})={float(np.interp(time, waves.time, waves[f'v({node})'])):.5f}"
                             for node in nodes) + "\n"


def divider_nodes(guess):
    """Every node of the divider chain, from the operating point's node list."""
    names = re.findall(r"^\.nodeset v\((\S+)\)=", guess, re.M)
    nodes = [name for name in names if name.startswith(("xcore.xdiv", "xcore.xcmos", "xcore.div"))]
    return nodes + ["fdiv", "q1", "q0"]


# the mode

def run(session):
    band, tail, tuning_guess = band_and_tail(session)
    start = (band, tail, settle_slicer(session))
    log(f"band {band}, tail {tail}")
    lock_estimate = lock_point(session)
    log(f"sspd lock point estimate {lock_estimate:.1f} degrees")
    guess = operating_point(session, start, closed=False, aids=(tuning_guess,) + OP_AIDS)
    vtune, frequency, waves = preset(session, start, guess)
    delay, snapshot, offset, period = alignment(session, waves, lock_estimate)
    divider = divider_snapshot(waves, divider_nodes(guess), snapshot)
    log(f"preset vtune {vtune:.5f} V, reference delay {delay * 1e12:.2f} ps, divider state of {snapshot * 1e9:.4f} ns, "
        f"fdiv {offset * 1e12:.1f} ps from the sampling edge")

    stop = SETTLE + delay + PERIODS / F_REF
    save = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(fdiv)", "v(up)", "v(dn)", "v(vtune)", "i(vvdd12)", "i(vvdd15)"]
    closed_guess = operating_point(session, start, closed=True, aids=(guess,) + OP_AIDS)
    waves = transient(session, "loop", circuit(session, start, vtune, closed=True, delay=delay, guess=closed_guess,
                                               divider=divider), stop, save)

    figures, edges, phases = lock_figures(waves, session.vdd, session.vdd_osc, period)
    figures.update({
        "start_error_mhz": abs(frequency - F_TARGET) / 1e6,
        "lock_estimate_deg": lock_estimate,
        "fdiv_offset_ps": offset * 1e12,
        "band_code": band,
        "tail_code": tail,
        "preset_vtune_v": vtune,
        "cpu_min": session.cpu_minutes(),
    })
    write_trace(session, edges, phases, waves)
    return figures


def lock_figures(waves, vdd, vdd_osc, period):
    """Cycle count, phase wander, pump pulses and power over the last 20 reference periods of a closed-loop run."""
    rises = tank_rises(waves)
    edges = sampling_edges(waves, vdd)
    edges = edges[(edges > SETTLE) & (edges < rises[-2])]
    if len(edges) < LAST + 2:
        raise measure.MeasureError(f"only {len(edges)} sampling edges after settling")
    phases = lock.tank_phase(rises, edges)
    last = edges[-LAST - 1:]
    window = (last[0], last[-1])
    # The count window is moved off the sampling edges to halfway between crossings, so that a
    # crossing near an edge is never counted twice or missed.
    count_from = lock.count_offset(phases[-LAST - 1:], period)
    pulses = sum(lock.pulse_count(waves.time, waves[name], vdd / 2, *window) for name in ("v(up)", "v(dn)"))
    power = lock.rail_power(waves.time, [waves["i(vvdd12)"], waves["i(vvdd15)"]], [vdd, vdd_osc], *window)
    settled = float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases[-LAST - 1:]))))))
    figures = {
        "vco_cycles_last20": lock.cycles(rises, window[0] + count_from, window[1] + count_from),
        "phase_wander_deg": lock.wander(phases[-LAST - 1:]),
        "helper_pulses_last20": pulses,
        "power_mw": 1e3 * power,
        "start_phase_deg": float((phases[0] - settled + 180) % 360 - 180),
        "lock_phase_deg": settled,
    }
    return figures, edges, phases


def write_trace(session, edges, phases, waves):
    """Phase and vtune at every sampling edge, for the lock plot."""
    vtune = np.interp(edges, waves.time, waves["v(vtune)"])
    rows = "\n".join(f"{edge * 1e9:.4f},{phase:.4f},{volts:.6f}" for edge, phase, volts in zip(edges, phases, vtune))
    (session.folder / "lock_trace.csv").write_text("time_ns,phase_deg,vtune_v\n" + rows + "\n")
