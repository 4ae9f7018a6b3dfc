"""Closed loop on transistors at one corner: a first leg finds the preset, a restart settles and takes a reference step."""

import re
import sys

import numpy as np

from . import blocks, deck, lock, measure, oscillator, raw, step
from .deck import F_REF, F_TARGET
from .sim import SimulationError

# The loop deck runs at 3 ps, 42 points a tank period, against 2.5 ps in the block decks, to keep
# the bench inside its CPU row. Trapezoidal integration then puts the tank about 5 MHz lower than
# the oscillator decks do. Every frequency the loop bench uses comes from this deck (the open-loop
# run and the first leg), and only the tuning slope from the oscillator deck, which the step scales
# by less than 0.1%.
STEP = 3e-12
PERIOD_REF = 1 / F_REF
SWING = 0.9
KVCO_GUESS = 190e6
VTUNE_RANGE = (0.25, 0.95)

# Short open-loop run for the divider's timing and a first frequency. The sspd runs in it as in
# the closed loop, because enabling the samplers and followers pulls the tank down by 2.7 MHz at tt
# and 9.5 MHz at slow, and a first leg started that far off slips cycles instead of locking.
OPEN_STOP = 5.2e-9
OPEN_SETTLE = 1.5e-9
OPEN_VTUNE = 0.6

FIRST_PERIODS = 7
FIT_FROM = 3
LOCK_EDGES = 4
# The first leg is read up to half a tank period past its last sampling edge, and needs two tank
# crossings after that edge, so it stops 0.3 ns (2.4 tank periods) after it
FIRST_MARGIN = 0.3e-9

# The detector is measured at six phases for the lock point and the step comparison. Its sine
# fit needs the whole turn, and the loop bench has no CPU time for the model bench's sixteen.
DETECTOR_POINTS = tuple(60.0 * index for index in range(6))

# The reference of the first leg starts between its peak and 170 degrees, so that ref_clk is still
# high at the start, about 0.1 ns before the source falls through zero, and its first edge can meet
# fdiv's first edge. An fdiv edge with no reference edge near it would set the helper pump for the
# whole wait.
LATEST_START_PHASE = 170.0

# Restart: settling periods with no step, then the reference's phase step and the periods after it
SETTLE_PERIODS = 4
STEP_PERIODS = 40
STEP_DEG = 10.0
PROBE = 0.2e-9
LAST = 20
# The restart is read no further than the first leg past its last sampling edge
MARGIN = FIRST_MARGIN

# ngspice's transient operating point is switched off (optran step 0), because it runs with no
# count limit of its own. Dynamic gmin and source stepping stay, and each ends when its step factor
# runs out. The spice3 fixed gmin ladder fails on the HBT thermal nodes here.
OP_LIMITS = ("optran 1 1 1 0 1n 0",)

# Slow nodes of the slicer's duty loop, started from a settled run of the slicer alone.
# The reference starts at its positive peak, so the slicer input sits above its threshold, ref_clk
# is high and the samplers track at the operating point; the duty loop balances ref_clk at mid-rail
# in DC, where the flip-flops on it have no defined state.
SLICER_NODES = ("n1", "avg", "half", "ctl")
REFERENCE_PHASE = 90.0
SLICER_SETTLE = 300e-9
SLICER_STEP = 10e-12

# Aids for the open deck's operating point, tried in turn when one fails
BIAS_GUESS = deck.bias_guess("xcore.xbias")
OP_AIDS = ("", BIAS_GUESS, ".options itl1=1000\n")
CORE_PORTS = set(deck.CORE_PORTS.split())

# Nodes never forced: those of ideal sources, and the coil's inner nodes, which the operating point
# must leave to the coil so that its inductors take the current that the tank voltages imply.
SOURCE_NODES = {"vdd12", "vdd15", "vss", "vdd_logic", "ref_source"}
COIL_INNER = re.compile(r"(^|\.)xcoil\.mid_[pn]$")
COIL_MID = ("xcore.xcoil.mid_p", "xcore.xcoil.mid_n")
# vtune, C1 and C2 with the inner plates of the kit's capacitors, which sit behind a 55 mOhm
# series resistor and hold the charge, so the restart sets them all. Every capacitor instance of
# the filter is taken by its prefix, because the count of C1 units follows the filter's design.
FILTER_NODES = re.compile(r"^(vtune|xcore\.xfilter\.(c1top|xc\w+\.1))$")
# The sspd and pump of the core, which the enabled-state deck names without the xcore prefix, and
# the nodes of theirs that follow the tank or hold a device's temperature rather than their own bias
ENABLED_BLOCKS = re.compile(r"^xcore\.(xsspd|xpump)\.")
ENABLED_SSPD = re.compile(r"^xcore\.xsspd\.")
ENABLED_KEEP = re.compile(r"\.xca_[pn]\.1$|\.dt$")
# Nodes of the controls that differ between the open deck and the closed one
CLOSED_CONTROLS = re.compile(r"ss_en|fll_en")
# The reference path, which the restart takes at the moment that matches its moved reference
SLICER_NODES_ALL = re.compile(r"^(ref_in|xcore\.xslicer\..+)$")
# The Gm pair's gates, which the restart needs in its snapshot
GATES = re.compile(r"^xcore\.xsspd\.gate_([pn])$")

# The varactor's gates are AC-coupled to the tank and fed from v_varbias through 20 kohm, and
# v_varbias sits on 0.9 pF behind about 120 kohm. The tank's start moves the gates' mean and draws
# v_varbias about 5 mV down, which then recovers over some hundreds of nanoseconds and pulls the tank
# down by about 1 MHz through the whole restart. Neither node carries a DC current once the tank
# runs steadily, so the restart puts the bias string at its operating point and the gates' mean on
# v_varbias, and the first leg's fit counts vtune against the gates' mean.
VARACTOR_GATES = ("xcore.xvco.vgate_p", "xcore.xvco.vgate_n")
VARACTOR_BIAS = "xcore.v_varbias"
BIAS_STRING = (VARACTOR_BIAS, "xcore.xbias.xcv.1", "xcore.xbias.preset_ref", "xcore.v_preset", "xcore.xbias.xcp.1")

# The cml2cmos converter's coupling capacitors hold the offset of the last CML stage's common mode
# from its inverters' trip point, and the divider's typical start state puts them near zero. At ss
# and -40 C they hold about 110 mV, and started at zero the converter dropped its second clock,
# so fdiv came half a reference period late and the helper pump ran the first leg off. The first
# leg therefore starts each sense node at its offset from its input over the last divider period
# of the open-loop run.
CONVERTER = {"xcore.xcmos.sense_p": "xcore.div3_p", "xcore.xcmos.sense_n": "xcore.div3_n"}

RESTART_SAVE = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(ref_source)", "v(fdiv)", "v(up)", "v(dn)", "v(vtune)",
                "v(xcore.xfilter.c1top)", "v(xcore.xsspd.gate_p)", "v(xcore.xsspd.gate_n)", f"v({VARACTOR_BIAS})",
                *(f"v({node})" for node in VARACTOR_GATES), "i(vvdd12)", "i(vvdd15)"]

# Every code and control of the logic comes from one pair of tie cells
TIE_NETS = ("tie_low", "tie_high")


def log(text):
    print(text, file=sys.stderr)


# start conditions

def kick():
    """Tank start just before a rising zero crossing, at the trimmed swing."""
    offset = oscillator.kick(SWING, F_TARGET)
    return f".ic v(tank_p)={{vdd_osc-{offset:.5f}}} v(tank_n)={{vdd_osc+{offset:.5f}}}\n"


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
    waves = session.tran("slicer_settle", text, SLICER_SETTLE, SLICER_STEP, save, maxstep=SLICER_STEP, setup=OP_LIMITS)
    values = slicer_state(waves.time, {node: waves[f"v(xslicer.{node})"] for node in SLICER_NODES}, SLICER_SETTLE)
    log("slicer settled: " + ", ".join(f"{node} {volts:.4f} V" for node, volts in values.items()))
    return ".ic " + " ".join(f"v(xcore.xslicer.{node})={volts:.5f}" for node, volts in values.items()) + "\n"


def slicer_state(time, nodes, stop, periods=4):
    """Each node at the reference phase at which every run starts, averaged over the last periods.

    avg carries a ripple of some tens of millivolts at the reference rate. Its period mean, set at
    the start of a run, is off by that ripple at the start phase, and the duty loop integrates the
    error for about 100 ns, so the delay to the sampling edge drifts through the whole loop run.
    """
    moments = stop - np.arange(periods) / F_REF
    return {node: float(np.mean(np.interp(moments, time, values))) for node, values in nodes.items()}


def band_and_tail(session):
    """The band nearest 8 GHz and the trimmed tail, searched as the tuning bench does.

    The tuning deck's operating point at the chosen codes comes back too, as a guess for that deck
    and renamed into the core for the loop deck's own. A guess at other codes leaves the bank's
    switched nodes a rail away, and at tt Newton's method then found no point for the loop deck.
    """
    guess = oscillator.nodeset(session)
    measured = {}
    band = oscillator.find_band(session, measured, guess)
    tail, swings = oscillator.trim_tail(session, band, measured[band], guess)
    chosen = oscillator.nodeset(session, band, tail, "nodeset_chosen")
    return band, tail, chosen, swings[tail]


def tuning_slopes(session, band, tail, vtune, guess, swing):
    """Slopes of the oscillator deck, the chord from 0.6 V to vtune and the local one within 25 mV of vtune."""
    start = oscillator.kick(swing, F_TARGET)
    points = [(band, tail, 0.6, start), (band, tail, vtune - blocks.KVCO_HALF_STEP, start),
              (band, tail, vtune + blocks.KVCO_HALF_STEP, start)]
    (middle, _), (low, _), (high, _) = oscillator.simulate(session, "kvco", points, oscillator.SETTLE, oscillator.WINDOW,
                                                           guess)
    local = (high - low) / (2 * blocks.KVCO_HALF_STEP)
    chord = ((high + low) / 2 - middle) / (vtune - 0.6) if abs(vtune - 0.6) > blocks.KVCO_HALF_STEP else local
    if not (local > 0 and chord > 0):
        raise measure.MeasureError(f"the tuning slopes about {vtune:.3f} V are {local / 1e6:.1f} and "
                                   f"{chord / 1e6:.1f} MHz/V")
    log(f"Kvco {local / 1e6:.1f} MHz/V about {vtune:.4f} V, {chord / 1e6:.1f} MHz/V from 0.6 V")
    return float(chord), float(local)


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

def code_levels(band, tail, closed, sampler=None):
    """Level of every code bit and control port of sspll_core while the logic is static.

    closed sets fll_en and, unless sampler says otherwise, ss_en.
    """
    levels = {}
    for prefix, value, bits in (("band", band, 5), ("tail", tail, 5), ("duty_trim", 8, 4)):
        if not 0 <= value < 2 ** bits:
            raise ValueError(f"{prefix} code {value} does not fit {bits} bits")
        levels.update({f"{prefix}{bit}": (value >> bit) & 1 for bit in range(bits)})
    levels.update(preset=0, fll_en=int(closed), ss_en=int(closed if sampler is None else sampler), dz_wide=1,
                  clk_logic=0)
    return levels


def core(levels):
    """sspll_core with each tied port on the high or the low tie net, the others on nets of their own names."""
    ports = [TIE_NETS[levels[port]] if port in levels else port for port in deck.CORE_PORTS.split()]
    return (f'.include "{deck.ROOT / "spice" / "sspll_core.sp"}"\n'
            f"xcore {' '.join(ports)} sspll_core\n"
            f"xtie_high {TIE_NETS[1]} vdd12 vss sg13g2_tiehi\nxtie_low {TIE_NETS[0]} vdd12 vss sg13g2_tielo\n")


def circuit(session, band, tail, closed, reference, sampler=None):
    text = session.supplies() + core(code_levels(band, tail, closed, sampler)) + reference + deck.logic_loads()
    return text + "xconverter clk_out_p clk_out_n vss conv_load\n"


def stepped_reference(phase, moment, shift):
    """The reference of deck.reference, whose edges move shift later from moment on.

    The step is taken at the source's peak, where moving the sine by a few picoseconds changes it
    by microvolts, so that the 50 ohm source impedance sees no jump.
    """
    omega = 2 * np.pi * F_REF
    return (f"bref ref_source 0 v=0.4*sin({omega:.9g}*(time-{shift:.6g}*u(time-{moment:.12g}))"
            f"+{np.radians(phase):.9g})\nrref ref_source ref_in 50\n")


def start_state(vtune, slicer):
    return f".ic v(vtune)={vtune:.6f} v(xcore.xfilter.c1top)={vtune:.6f}\n" + kick() + deck.divider_ic("xcore.") + slicer


def node_names(vectors):
    """Named nodes of a raw file, without the device-internal ones."""
    names = []
    for vector in vectors:
        match = re.fullmatch(r"v\((.+)\)", vector)
        if match and "#" not in vector:
            names.append(match[1])
    return names


def forced(values, skip=CLOSED_CONTROLS):
    """The node voltages that a restart forces with .ic."""
    return {node: volts for node, volts in values.items()
            if node not in SOURCE_NODES and not COIL_INNER.search(node) and not (skip and skip.search(node))}


def read_all(session, name, text, stop):
    """A transient at the loop's fixed step that writes every vector; returns them with time."""
    path = session.folder / f"{name}.raw"
    path.unlink(missing_ok=True)
    session.run(name, text, [*OP_LIMITS, f"tran {STEP:g} {stop:.12g} 0 {STEP:g}", f"write {path.name}"])
    if not path.exists():
        raise SimulationError(f"{name}: no raw file was written")
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise SimulationError(str(error)) from None
    time = vectors.get("time")
    if time is None or len(time) < 2 or time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{name}: the transient stopped short of {stop:g} s")
    for vector in ("v(tank_p)", "v(tank_n)", "v(vtune)", "v(ref_clk)"):
        if vector not in vectors:
            raise SimulationError(f"{name}: vector {vector} is missing from the raw file")
    return vectors


def operating_point(session, text, aids, simulated):
    """Every named node of the open deck at t = 0, each aid tried in turn when one fails."""
    for attempt, aid in enumerate(aids):
        simulated.append(STEP)
        try:
            vectors = read_all(session, f"operating_point{attempt}", text + aid, STEP)
            break
        except SimulationError as error:
            if attempt == len(aids) - 1:
                raise
            log(f"open deck: {error}; trying the next aid")
    return {node: float(vectors[f"v({node})"][0]) for node in node_names(vectors)}


def coil_snapshot(vectors, moment, vdd_osc):
    """Every named node at a moment, with the voltage across the coil's inductors moved onto the tank nodes.

    The coil's current is set by the operating point from the forced tank voltages, so the tank
    nodes take the voltages of the coil's inner nodes.
    """
    nodes = {node: vectors[f"v({node})"] for node in node_names(vectors)}
    values = lock.snapshot(vectors["time"], nodes, moment)
    for side, inner in zip(("tank_p", "tank_n"), COIL_MID):
        values[side] -= values[inner] - vdd_osc
    return values


def coil_crossings(vectors):
    """Rising zero crossings of the coil's inner differential voltage."""
    mid = vectors[f"v({COIL_MID[0]})"] - vectors[f"v({COIL_MID[1]})"]
    return measure.crossings(vectors["time"], mid, 0.0, "rise")


def tank_rises(time, tank_p, tank_n):
    return measure.crossings(time, tank_p - tank_n, 0.0, "rise")


def sampling_edges(time, ref_clk, vdd):
    return measure.crossings(time, ref_clk, vdd / 2, "fall")


# first leg

def enabled_start(session, operating, vtune, enabled=ENABLED_BLOCKS):
    """Every node of the open deck's operating point, with the enabled blocks' nodes and the filter at vtune."""
    start = forced(operating)
    start.update(enabled_state(session, vtune, start, enabled))
    for node in start:
        if FILTER_NODES.match(node):
            start[node] = vtune
    return start


def open_loop(session, band, tail, operating):
    """Open deck from its operating point at 0.6 V with the sspd enabled and the helper off.

    Returns the tank's frequency and mean vtune over the run's later part, the divider's timing
    for the first leg's alignment, and the waves of the reference path for its slicer state.
    The Gm pair drives vtune through R while the tank slips against the reference, so the
    frequency goes with the mean vtune of the same window.
    """
    start = enabled_start(session, operating, OPEN_VTUNE, ENABLED_SSPD)
    text = circuit(session, band, tail, False, deck.reference(phase=REFERENCE_PHASE), sampler=True)
    reference_path = ["ref_in"] + [node for node in operating if node.startswith("xcore.xslicer.")]
    converter = [f"v({node})" for pair in CONVERTER.items() for node in pair]
    save = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(fdiv)", "v(vtune)"] + [f"v({node})" for node in reference_path]
    waves = session.tran("open_loop", text + lock.initial_conditions(start), OPEN_STOP, STEP, save + converter,
                         maxstep=STEP, setup=OP_LIMITS)
    frequency = measure.frequency(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, OPEN_SETTLE, OPEN_STOP)
    vtune = measure.average(waves.time, waves["v(vtune)"], OPEN_SETTLE, OPEN_STOP)
    log(f"open loop with the sspd enabled: {frequency / 1e9:.6f} GHz at a mean vtune of {vtune:.5f} V")
    path = waves.time, {node: waves[f"v({node})"] for node in reference_path}
    return frequency, vtune, open_timing(waves, session.vdd), path, converter_offsets(waves)


def converter_offsets(waves):
    """Mean of each converter sense node less its input over the last whole period of the divider's last stage."""
    time = waves.time
    first, second = CONVERTER.values()
    rises = measure.crossings(time, waves[f"v({first})"] - waves[f"v({second})"], 0.0, "rise")
    if len(rises) < 2:
        raise measure.MeasureError("the divider's last stage did not run through a whole period in the open-loop run")
    start, stop = rises[-2], rises[-1]
    offsets = {sense: measure.average(time, waves[f"v({sense})"] - waves[f"v({source})"], start, stop)
               for sense, source in CONVERTER.items()}
    log("converter sense nodes " + ", ".join(f"{1e3 * volts:.1f} mV" for volts in offsets.values()) + " from their inputs")
    return offsets


def open_timing(waves, vdd):
    """Tank period, the slicer's latency to the sampling edge, and fdiv's first rise with the tank phase there."""
    rises = tank_rises(waves.time, waves["v(tank_p)"], waves["v(tank_n)"])
    period = float(np.median(np.diff(rises[rises > OPEN_SETTLE])))
    edges = sampling_edges(waves.time, waves["v(ref_clk)"], vdd)
    if len(edges) == 0:
        raise measure.MeasureError("ref_clk never fell in the open-loop run")
    # the source starts at its peak, so it falls through zero a quarter period after each whole period
    latency = float(edges[-1] - (np.floor((edges[-1] - PERIOD_REF / 4) / PERIOD_REF) * PERIOD_REF + PERIOD_REF / 4))
    fdiv = measure.crossings(waves.time, waves["v(fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv < rises[-2]]
    if len(fdiv) == 0:
        raise measure.MeasureError("fdiv never rose in the open-loop run")
    return {"period": period, "latency": latency, "fdiv": float(fdiv[0]),
            "fdiv_phase": float(lock.tank_phase(rises, fdiv[:1])[0])}


def first_alignment(timing, lock_point, path, ahead=0.0):
    """Start phase of the first leg's reference, and the slicer's state for it.

    The first sampling edge is put on fdiv's first edge, moved by less than half a tank period so
    that the tank sits at lock_point there. ahead is how far the first leg's tank runs ahead of the
    open-loop run's at that edge, in degrees, from their difference in frequency.
    """
    shift = float(lock.wrap(lock_point - ahead - timing["fdiv_phase"])) / 360 * timing["period"]
    edge = timing["fdiv"] + shift
    phase = 180.0 - 360.0 * (edge - timing["latency"]) / PERIOD_REF
    if not 90.0 <= phase <= LATEST_START_PHASE:
        raise measure.MeasureError(f"fdiv's first edge at {timing['fdiv'] * 1e12:.1f} ps needs a reference start "
                                   f"phase of {phase:.1f} degrees")

    # The slicer starts the first leg in the state it had one reference period into the open-loop
    # run at the same reference phase, since an operating point at that phase leaves its coupling
    # capacitor charged as at the peak.
    moment = PERIOD_REF * (1 + (phase - REFERENCE_PHASE) / 360)
    time, waves = path
    return {"delay": 0.0, "phase": phase, "edge": edge, "latency": timing["latency"], "fdiv_offset": -shift,
            "slicer": lock.snapshot(time, waves, moment)}


def enabled_state(session, vtune, operating, enabled=ENABLED_BLOCKS):
    """The sspd's and the pump's nodes as they sit with ss_en and fll_en high, from an operating point of the two.

    The open deck holds both blocks off. Started from that point, the first leg switched the sspd's
    tails on at t = 0, the step kicked its mirror gates, and vb_in, which biases the samplers and so
    the load on the tank, took longer than the leg to come back, so the tank's frequency drifted
    through both legs. The nodes that follow the tank keep the open deck's values.
    """
    text = blocks.bias(session, ("i_gm", "i_cp"))
    text += "xsspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd\n"
    text += "xpump vdd12 vss up dn fll_en i_cp vtune charge_pump\n"
    text += "xtie_ss ss_en vdd12 vss sg13g2_tiehi\nxtie_fll fll_en vdd12 vss sg13g2_tiehi\n"
    text += "xtie_up up vdd12 vss sg13g2_tielo\nxtie_dn dn vdd12 vss sg13g2_tielo\n"
    text += "vtank_p tank_p_source 0 {vdd_osc}\nvtank_n tank_n_source 0 {vdd_osc}\n"
    text += "rtank_p tank_p_source tank_p 10\nrtank_n tank_n_source tank_n 10\n"
    text += f"vvtune vtune 0 {vtune:.6g}\nvref ref_source 0 {session.vdd:.6g}\nrref ref_source ref_clk 100\n"
    wanted = {node: f"v({node.removeprefix('xcore.')})" for node in operating
              if enabled.match(node) and not ENABLED_KEEP.search(node)}
    values = session.op("enabled", text, sorted(set(wanted.values())))
    missing = [vector for vector in wanted.values() if vector not in values]
    if missing:
        raise SimulationError(f"enabled: {len(missing)} nodes missing from the operating point, first {missing[0]}")
    return {node: values[vector] for node, vector in wanted.items()}


def first_leg(session, band, tail, operating, vtune, alignment, converter):
    """Seven periods closed from the open deck's operating point, every vector written.

    The sspd and pump start as they sit when enabled, the slicer and ref_in from the open-loop run
    at the reference phase of this start, and the converter's sense nodes at the offsets from
    their inputs that the open-loop run ended with.
    """
    start = enabled_start(session, operating, vtune)
    start.update(alignment["slicer"])
    for sense, source in CONVERTER.items():
        if source not in start:
            raise SimulationError(f"the operating point has no node {source}")
        start[sense] = start[source] + converter[sense]
    reference = deck.reference(alignment["delay"], phase=alignment["phase"])
    text = circuit(session, band, tail, True, reference) + lock.initial_conditions(start)
    stop = alignment["edge"] + FIRST_PERIODS * PERIOD_REF + FIRST_MARGIN
    return read_all(session, "first_leg", text, stop)


def leg_periods(vectors, vdd, slope, varbias):
    """Sampling edges, tank phases, period frequencies and mean vtune of the first leg, with its tuning fit.

    The tuning slope comes from the oscillator deck, and the leg's periods give only the offset,
    because vtune can move by no more than a millivolt or two over them. The varactor sees vtune
    against its gates, whose mean still settles onto varbias during the leg, so the fit takes each
    period's vtune less the gates' offset from varbias, which is the vtune the restart needs once
    the gates sit on varbias.
    """
    time = vectors["time"]
    rises = tank_rises(time, vectors["v(tank_p)"], vectors["v(tank_n)"])
    edges = sampling_edges(time, vectors["v(ref_clk)"], vdd)
    edges = edges[edges < rises[-2]]
    if len(edges) < FIRST_PERIODS + 1:
        raise measure.MeasureError(f"the first leg has {len(edges)} sampling edges, {FIRST_PERIODS + 1} needed")
    phases = lock.tank_phase(rises, edges)
    frequencies = lock.period_frequencies(rises, edges)
    periods = list(zip(edges[:-1], edges[1:]))
    vtune = np.array([measure.average(time, vectors["v(vtune)"], first, second) for first, second in periods])
    gates = np.array([np.mean([measure.average(time, vectors[f"v({node})"], first, second) for node in VARACTOR_GATES])
                      for first, second in periods])
    effective = vtune - (gates - varbias)
    fit = lock.OffsetFit(effective[FIT_FROM:], frequencies[FIT_FROM:], slope)
    target = fit.vtune_for(F_TARGET)
    if not VTUNE_RANGE[0] <= target <= VTUNE_RANGE[1]:
        raise measure.MeasureError(f"the fitted vtune {target:.4f} V lies outside the tuning range")
    return {"rises": rises, "edges": edges, "phases": phases, "frequencies": frequencies, "vtune": vtune,
            "effective": effective, "gate_offset": gates - varbias, "fit": fit, "target": target}


def detector_zero(vectors, edges, phases, kpd, r, c2):
    """Tank phase at which the detector's current would vanish, one estimate from each period of the leg.

    The detector's mean current in a period is the current through R into C1 plus the charge that
    C2 gains between the period's edges. Each period's mid phase, moved by that current over Kpd,
    gives the zero, so a leg that is still pulling in still measures the lock point. vtune carries
    a ripple of several millivolts at the tank's rate, so its level at each edge is its mean over
    the tank period about the edge.
    """
    current = detector_current(vectors, edges, r, c2)
    centres = phases[:-1] + lock.wrap(phases[1:] - phases[:-1]) / 2
    return lock.wrap(centres + np.degrees(current / kpd))


def detector_current(vectors, edges, r, c2):
    """The detector's mean current into the filter in each period between edges: through R into C1, and into C2."""
    time = vectors["time"]
    vtune = vectors["v(vtune)"]
    across = vtune - vectors["v(xcore.xfilter.c1top)"]
    through = np.array([measure.average(time, across, first, second) for first, second in zip(edges[:-1], edges[1:])])
    levels = edge_levels(time, vtune, edges)
    return through / r + c2 * np.diff(levels) / np.diff(edges)


def gains_from_periods(current, frequency, vtune, phase):
    """(Kpd, Kvco) in A/rad and Hz/V from the loop's own periods.

    Each period's detector current is a line in the tank phase at its opening edge, in radians,
    whose falling slope is Kpd, and its frequency a line in its mean vtune. The samplers' pulling
    (under 0.14 MHz/rad on the pulling bench) moves Kvco by about 1 % here, and it cannot be
    fitted beside vtune, because over a step response vtune follows the phase's own rate.
    """
    arrays = [np.asarray(values, dtype=float) for values in (current, frequency, vtune, phase)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 4:
        raise measure.MeasureError("the loop's gains need at least four periods, each with all four figures")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise measure.MeasureError("non-finite figures in the loop's periods")
    current, frequency, vtune, phase = arrays
    if np.ptp(phase) < 1e-3 or np.ptp(vtune) < 1e-5:
        raise measure.MeasureError("the phase or vtune barely moves over the periods, so no gain can be fitted")
    kpd, _ = np.polyfit(phase, current, 1)
    kvco, _ = np.polyfit(vtune, frequency, 1)
    return float(-kpd), float(kvco)


def trajectory_gains(waves, rises, edges, phases, r, c2):
    """The Kpd and Kvco that the transistors' periods after the step imply, beside the gain ratio."""
    current = detector_current(waves, edges, r, c2)
    frequency = lock.period_frequencies(rises, edges)
    vtune = np.array([measure.average(waves.time, waves["v(vtune)"], first, second)
                      for first, second in zip(edges[:-1], edges[1:])])
    phase = np.radians(lock.wrap(np.asarray(phases[:-1], dtype=float) - lock.circular_mean(phases)))
    kpd, kvco = gains_from_periods(current, frequency, vtune, phase)
    log(f"step: the transistors' periods give Kpd {kpd * 1e6:.3f} uA/rad and Kvco {kvco / 1e6:.1f} MHz/V")
    return {"step_loop_kpd_ua_per_rad": kpd * 1e6, "step_loop_kvco_mhz_per_v": kvco / 1e6}


def edge_levels(time, values, edges, span=1 / F_TARGET):
    """Mean of values over span centred on each edge."""
    return np.array([measure.average(time, values, edge - span / 2, edge + span / 2) for edge in edges])


def step_start(waves, edge):
    """vtune and C1 at the first edge after the step, each the mean over the tank period about the edge.

    vtune carries 12 to 13 mV p-p of the tank's ripple, so a point read there started the model
    up to 6 mV (about 1 MHz) off the tank's own frequency.
    """
    return tuple(float(edge_levels(waves.time, waves[name], [edge])[0])
                 for name in ("v(vtune)", "v(xcore.xfilter.c1top)"))


def restart(vectors, vdd, vdd_osc, alignment, leg, detector, settled):
    """Lock point and snapshot of the first leg; returns the restart's .ic values, reference phase and figures.

    detector holds Kpd, R and C2 of the blocks at this corner, for the lock point, and settled holds
    the bias string's nodes at the open deck's operating point.
    """
    rises, edges, phases, vtune = leg["rises"], leg["edges"], leg["phases"], leg["vtune"]
    fit, target = leg["fit"], leg["target"]
    zeros = detector_zero(vectors, edges, phases, *detector)
    lock_point = lock.circular_mean(zeros[FIT_FROM:])
    log("first leg: " + ", ".join(f"{f / 1e9:.6f} GHz at {v:.5f} V" for f, v in zip(leg["frequencies"], vtune)))
    log("detector zero from each period: " + ", ".join(f"{zero:.1f}" for zero in zeros) + " deg")

    # snapshot where the coil's differential voltage crosses zero, a quarter reference period
    # before the last sampling edge, where the reference is near its peak and barely moves when shifted
    candidates = coil_crossings(vectors)
    wanted = edges[-1] - PERIOD_REF / 4
    moment = float(candidates[np.argmin(np.abs(candidates - wanted))])
    values = coil_snapshot(vectors, moment, vdd_osc)
    # In lock the detector's mean current is zero, so no mean current flows through R and the mean
    # vtune over a period equals the voltage on C1. C1 (and vtune with C2) therefore restart at the
    # fitted vtune. Moving them by the same correction would keep the leg's voltage across R, and
    # vtune would settle onto C1 off the fitted vtune within R C2, a few nanoseconds.
    correction = target - vtune[-1]
    for node in values:
        if FILTER_NODES.match(node):
            values[node] = target

    # bias string at its operating point, and each varactor gate moved so that its mean over the
    # last period sits on v_varbias
    varbias = settled[VARACTOR_BIAS]
    varbias_before = values[VARACTOR_BIAS]
    values.update(settled)
    time = vectors["time"]
    for node in VARACTOR_GATES:
        values[node] += varbias - measure.average(time, vectors[f"v({node})"], moment - PERIOD_REF, moment)

    # The snapshot falls in the tracking half, so the Gm gates follow the samplers and every node
    # of the sspd keeps the snapshot, periodic as the leg left it. Solving the pair's other nodes
    # at DC instead, with the gates set to the pair's zero, made the first sample after the
    # restart about 14 mV low at tt and at slow (near 3 degrees of the first settling estimate).
    gates = sorted(node for node in values if GATES.match(node))
    if len(gates) != 2:
        raise SimulationError("the snapshot has no pair of Gm gates")

    # reference moved so that the first sampling edge falls on the lock point
    tank_period = float(np.median(np.diff(rises[-40:])))
    ahead = 360 * (fit.at(target) - fit.at(leg["effective"][-1])) * (edges[-1] - moment)
    shift = float(lock.wrap(lock_point - phases[-1] - ahead)) / 360 * tank_period
    phase = alignment["phase"] + 360 * F_REF * (moment - alignment["delay"] - shift)
    following = rises[rises > moment]
    figures = {
        "first_lock_point_deg": lock_point,
        "first_spread_deg": lock.spread(zeros[FIT_FROM:]),
        "leg_phase_deg": lock.circular_mean(phases[-LOCK_EDGES:]),
        "first_fit_error_mhz": fit.error(target, F_TARGET) / 1e6,
        "restart_vtune_v": target,
        "vtune_correction_mv": 1e3 * correction,
        "gate_offset_mv": 1e3 * float(np.mean(leg["gate_offset"][FIT_FROM:])),
        "varbias_moved_mv": 1e3 * (varbias - varbias_before),
        "first_edge_ps": 1e12 * (edges[-1] - moment + shift),
        "snapshot_ns": 1e9 * moment,
        "reference_shift_ps": 1e12 * shift,
        "tank_rise_ps": 1e12 * (following[0] - moment),
    }
    log(f"first leg's lock point {lock_point:.2f} deg, vtune {vtune[-1]:.5f} V corrected to {target:.5f} V, "
        f"snapshot at {moment * 1e9:.4f} ns, reference moved {shift * 1e12:.2f} ps")
    return forced(values, skip=None), phase % 360, figures


def bias_string(operating):
    """The bias string's nodes at the open deck's operating point."""
    missing = [node for node in BIAS_STRING if node not in operating]
    if missing:
        raise SimulationError(f"the operating point has no node {missing[0]}")
    return {node: operating[node] for node in BIAS_STRING}


def reference_path(vectors):
    """The waves of ref_in and the slicer's nodes, kept for the restart after the leg's vectors go."""
    names = [node for node in node_names(vectors) if SLICER_NODES_ALL.match(node)]
    if "ref_in" not in names or len(names) < 3:
        raise SimulationError("the first leg has no slicer nodes")
    return vectors["time"], {node: vectors[f"v({node})"] for node in names}


def slicer_restart(values, path, moment):
    """The restart's values with the reference path taken at the first leg's moment that matches the moved reference."""
    time, waves = path
    values = dict(values)
    values.update(lock.snapshot(time, waves, moment))
    return values


# restarted leg

def restart_jump(session, band, tail, values, phase, expected):
    """How much earlier the tank crosses zero after the restart than it did in the first leg.

    The operating point moves the tank nodes off their capacitors' plates by the coil's common-mode
    voltage, so that the coil keeps its current, and the tank steps when they are released. A short
    run of the same deck measures the step, and the reference moves with it.
    """
    text = circuit(session, band, tail, True, deck.reference(0.0, phase=phase)) + lock.initial_conditions(values)
    waves = session.tran("restart_probe", text, PROBE, STEP, ["v(tank_p)", "v(tank_n)"], maxstep=STEP, setup=OP_LIMITS)
    rises = tank_rises(waves.time, waves["v(tank_p)"], waves["v(tank_n)"])
    if len(rises) == 0:
        raise measure.MeasureError("the tank did not cross zero after the restart")
    return float(expected - rises[0]), float(waves.time[-1])


def step_moment(phase, first_edge):
    """The source's peak inside the last settling period, after which the reference's edges move."""
    period = PERIOD_REF
    first_peak = ((90.0 - phase) / 360.0 % 1.0) * period
    after = first_edge + (SETTLE_PERIODS + 0.125) * period
    return float(first_peak + np.ceil((after - first_peak) / period) * period)


def restarted_leg(session, band, tail, values, phase, first_edge):
    """Settling periods, the reference step at their end and the periods after it, in one run."""
    moment = step_moment(phase, first_edge)
    shift = STEP_DEG / 360 / F_TARGET
    text = circuit(session, band, tail, True, stepped_reference(phase, moment, shift)) + lock.initial_conditions(values)
    text += ".save " + " ".join(RESTART_SAVE) + "\n"
    stop = first_edge + (SETTLE_PERIODS + STEP_PERIODS) * PERIOD_REF + MARGIN
    waves = session.tran("restarted_leg", text, stop, STEP, RESTART_SAVE, maxstep=STEP, setup=OP_LIMITS)
    return waves, moment


def restart_edges(waves, vdd, moment):
    """Tank crossings, and the sampling edges with their tank phases before and after the step at moment."""
    rises = tank_rises(waves.time, waves["v(tank_p)"], waves["v(tank_n)"])
    edges = sampling_edges(waves.time, waves["v(ref_clk)"], vdd)
    edges = edges[edges < rises[-2]]
    before = edges[edges < moment]
    after = edges[edges > moment]
    if len(before) != SETTLE_PERIODS + 1:
        raise measure.MeasureError(f"{len(before)} sampling edges before the step, {SETTLE_PERIODS + 1} expected")
    if len(after) < STEP_PERIODS:
        raise measure.MeasureError(f"only {len(after)} sampling edges after the step, {STEP_PERIODS} needed")
    after = after[:STEP_PERIODS]
    return rises, (before, lock.tank_phase(rises, before)), (after, lock.tank_phase(rises, after))


def settling(waves, rises, edges, phases, detector, slope, restart_vtune):
    """Lock point, its spread and the start error from the settling periods before the step.

    The start error is the frequency that the settling periods put at the restart vtune, with the
    fit's standard error, and the model's lock vtune is where the same fit gives 8 GHz.
    """
    if len(edges) != SETTLE_PERIODS + 1 or len(phases) != len(edges):
        raise measure.MeasureError(f"{len(edges)} settling edges, {SETTLE_PERIODS + 1} expected")
    zeros = detector_zero(waves, edges, phases, *detector)
    lock_point = lock.circular_mean(zeros)
    time = waves.time
    frequencies = lock.period_frequencies(rises, edges)
    vtune = np.array([measure.average(time, waves["v(vtune)"], first, second)
                      for first, second in zip(edges[:-1], edges[1:])])
    fit = lock.OffsetFit(vtune, frequencies, slope)
    log("settling: " + ", ".join(f"{f / 1e9:.6f} GHz at {v:.5f} V" for f, v in zip(frequencies, vtune)))
    log("settling lock point from each period: " + ", ".join(f"{zero:.2f}" for zero in zeros) + " deg")
    return {
        "lock_point_deg": lock_point,
        "settle_spread_deg": lock.spread(zeros),
        "start_error_mhz": fit.error(restart_vtune, F_TARGET) / 1e6,
        "start_offset_mhz": (fit.at(restart_vtune) - F_TARGET) / 1e6,
        "settle_vtune_lock_v": fit.vtune_for(F_TARGET),
    }


def lock_figures(waves, rises, edges, phases, vdd, vdd_osc, lock_point):
    """Cycle count, phase wander, pump pulses, power, start phase and reference drift after the step."""
    judged = phases[-LAST - 1:]
    last = edges[-LAST - 1:]
    period = float(np.median(np.diff(rises[rises > last[0]])))
    # The count window is moved off the sampling edges to halfway between crossings, so that a
    # crossing near an edge is never counted twice or missed.
    count_from = lock.count_offset(judged, period)
    window = (last[0], last[-1])
    pulses = sum(lock.pulse_count(waves.time, waves[name], vdd / 2, *window) for name in ("v(up)", "v(dn)"))
    power = lock.rail_power(waves.time, [waves["i(vvdd12)"], waves["i(vvdd15)"]], [vdd, vdd_osc], *window)
    reference = measure.crossings(waves.time, waves["v(ref_source)"], 0.0, "fall")
    settled = lock.circular_mean(judged)
    return {
        "vco_cycles_last20": lock.cycles(rises, window[0] + count_from, window[1] + count_from),
        "phase_wander_deg": lock.wander(judged),
        "helper_pulses_last20": pulses,
        "power_mw": 1e3 * power,
        "start_phase_deg": float(lock.wrap(phases[0] - lock_point)),
        "ref_drift_ps": 1e12 * lock.delay_drift(reference, last),
        "lock_phase_deg": settled,
        "lock_point_difference_deg": float(lock.wrap(settled - lock_point)),
    }


def write_traces(folder, edges, phases, waves):
    """Tank phase and vtune at every sampling edge of the restart, for the lock plot."""
    vtune = np.interp(edges, waves.time, waves["v(vtune)"])
    judged = np.arange(len(edges)) >= len(edges) - LAST - 1
    rows = [f"{edge * 1e9:.4f},{phase:.4f},{volts:.6f},{int(flag)}"
            for edge, phase, volts, flag in zip(edges, phases, vtune, judged)]
    (folder / "lock_trace.csv").write_text("time_ns,phase_deg,vtune_v,judged\n" + "\n".join(rows) + "\n")


# the mode

def run(session):
    simulated = []
    band, tail, chosen, swing = band_and_tail(session)
    slicer = settle_slicer(session)
    log(f"band {band}, tail {tail}")

    open_deck = circuit(session, band, tail, False, deck.reference(phase=REFERENCE_PHASE)) + start_state(0.6, slicer)
    operating = operating_point(session, open_deck, (core_guess(chosen),) + OP_AIDS, simulated)
    frequency, open_vtune, timing, open_path, converter = open_loop(session, band, tail, operating)
    simulated.append(OPEN_STOP)
    rough = float(np.clip(open_vtune + (F_TARGET - frequency) / KVCO_GUESS, *VTUNE_RANGE))
    chord, slope = tuning_slopes(session, band, tail, rough, chosen, swing)
    preset = float(np.clip(open_vtune + (F_TARGET - frequency) / chord, *VTUNE_RANGE))

    # The first edge goes on the detector's zero from the detector deck at this corner. An estimate
    # from the leg itself cannot reach a far lock point, because the Gm pair saturates there.
    params, detector_lock = step.block_parameters(session, band, tail, preset, DETECTOR_POINTS, chosen,
                                                  oscillator.kick(swing, F_TARGET))
    ahead = 360 * (F_TARGET - frequency) * timing["fdiv"]
    alignment = first_alignment(timing, detector_lock, open_path, ahead)
    log(f"first leg from vtune {preset:.5f} V with its first edge on {detector_lock:.1f} deg, reference delay "
        f"{alignment['delay'] * 1e12:.1f} ps, fdiv {alignment['fdiv_offset'] * 1e12:.1f} ps from the sampling edge")

    vectors = first_leg(session, band, tail, operating, preset, alignment, converter)
    simulated.append(float(vectors["time"][-1]))
    settled = bias_string(operating)
    leg = leg_periods(vectors, session.vdd, slope, settled[VARACTOR_BIAS])
    detector = (params.kpd, params.r, params.c2)
    values, phase, restart_figures = restart(vectors, session.vdd, session.vdd_osc, alignment, leg, detector, settled)
    path = reference_path(vectors)
    moment = restart_figures["snapshot_ns"] * 1e-9 - restart_figures["reference_shift_ps"] * 1e-12
    del vectors

    jump, probed = restart_jump(session, band, tail, slicer_restart(values, path, moment), phase,
                                restart_figures["tank_rise_ps"] * 1e-12)
    simulated.append(probed)
    phase = (phase + 360 * F_REF * jump) % 360
    values = slicer_restart(values, path, moment + jump)
    restart_figures["first_edge_ps"] -= jump * 1e12
    restart_figures["restart_jump_ps"] = jump * 1e12
    log(f"tank stepped {jump * 1e12:.2f} ps at the restart; reference moved with it")

    waves, step_at = restarted_leg(session, band, tail, values, phase, restart_figures["first_edge_ps"] * 1e-12)
    simulated.append(float(waves.time[-1]))
    rises, (settle_edges, settle_phases), (edges, phases) = restart_edges(waves, session.vdd, step_at)
    figures = settling(waves, rises, settle_edges, settle_phases, detector, slope, restart_figures["restart_vtune_v"])
    figures.update(lock_figures(waves, rises, edges, phases, session.vdd, session.vdd_osc, figures["lock_point_deg"]))
    write_traces(session.folder, np.concatenate([settle_edges, edges]), np.concatenate([settle_phases, phases]), waves)
    figures["step_time_ns"] = 1e9 * step_at
    figures.update(trajectory_gains(waves, rises, edges, phases, params.r, params.c2))

    start_vtune, start_c1 = step_start(waves, edges[0])
    figures.update(step.agreement(session, params, detector_lock, figures["lock_point_deg"], edges, phases,
                                  start_vtune, start_c1, figures["settle_vtune_lock_v"]))
    figures.update({"step_start_vtune_v": start_vtune, "step_start_c1_v": start_c1})
    figures.update(restart_figures)
    figures.update({
        "first_placed_deg": float(lock.wrap(detector_lock)),
        "open_frequency_mhz": (frequency - F_TARGET) / 1e6,
        "open_vtune_v": open_vtune,
        "fdiv_offset_ps": alignment["fdiv_offset"] * 1e12,
        "band_code": band,
        "tail_code": tail,
        "preset_vtune_v": preset,
        "kvco_mhz_per_v": slope / 1e6,
        "transistor_ns": 1e9 * sum(simulated),
        "cpu_min": session.cpu_minutes(),
    })
    return figures
