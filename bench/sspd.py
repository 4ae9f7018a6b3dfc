"""Subsampling phase detector bench: detector gain, Gm, hold share, lock offset and power, across the tune window."""

import sys

import numpy as np

from . import blocks, deck
from .measure import MeasureError, average, crossings, sine_fit

F_TANK = 8e9
T_REF = 4e-9
EDGE = 40e-12
TANK_CM = 1.5
TANK_PEAK = 0.45
VTUNE = 0.6
# Output compliance: Kpd and the lock point at the ends of the tune window against 0.6 V
VTUNES = (0.3, 0.6, 0.9)
STEP = 2.5e-12

# Falling edges of ref_clk sit at FIRST_FALL + k T_REF, moved by the tank phase wanted at that edge.
# ref_clk starts high, so the samplers track through the operating point and no hold node floats.
FIRST_FALL = 2e-9

# The coarse run only finds the sign change of the held voltage, so it runs the reference at half
# its period to save time. The sampling edge and the window are edge-timed and do not change.
COARSE_PHASES = (0.0, 90.0, 180.0, 270.0)
COARSE_PERIOD = 2e-9
# The coarse run can miss the zero by about 10 degrees, because the held voltage is not a clean
# sine over a whole turn. The fine points reach 24 degrees either side, a sine fitted to them gives
# the gain and the zero, and the outer two hold about 0.1 V of opposite signs for the Gm.
FINE_OFFSETS = (-24.0, -8.0, 8.0, 24.0)
# how far beyond the fine points the lock point may be extrapolated
LOCK_MARGIN = 10.0
# The fine points are moved onto the lock point while it lies further than RECENTRE from their middle,
# by at most MAX_RECENTRE a run.
RECENTRE = 12.0
MAX_RECENTRE = 90.0
RECENTRE_RUNS = 3

# Every point is held for two periods and read on the second, so whatever part of the step from the
# point before is left in the first period stays out of the read. Equal steps make any remainder the
# same at every fine point, where it drops out of the slopes.
REPEATS = 2

# Held voltage and static current are read late in the window, where the Gm has settled.
HELD_START = 0.5e-9
HELD_STOP = 0.9e-9
STATIC_START = 1.0e-9
STATIC_STOP = 1.8e-9

UNUSED_BIAS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_cp", "i_slc", "i_buf", "i_amp")

# Step of the sampling phase about the lock point at 0.6 V, for the share of it in the first period
STEP_DEG = 10.0
STEP_PERIODS = 8

# Common-mode and differential steps of the held gates in the hold phase, about their held level
GATE_STEP = 20e-3

# Tracking gains of the attenuator, followers and samplers at the tank frequency, fitted over the
# last nanosecond before each sampling edge
TRACK_FIT = 1.0e-9


def log(text):
    print(text, file=sys.stderr)


# measurements

def wrap(degrees):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def tank_phase(time, difference, edges):
    """Phase of the tank at each edge, in degrees after the last rising zero crossing of difference."""
    zeros = crossings(time, difference, 0.0, "rise")
    phases = []
    for edge in np.atleast_1d(np.asarray(edges, dtype=float)):
        before = np.nonzero(zeros <= edge)[0]
        if len(before) == 0 or before[-1] + 1 >= len(zeros):
            raise MeasureError(f"no whole tank cycle around the edge at {edge:g} s")
        first, second = zeros[before[-1]], zeros[before[-1] + 1]
        phases.append(360.0 * (edge - first) / (second - first))
    return wrap(phases)


def sine_zero(phases, values, edge="rise"):
    """Phase in degrees where the sine fitted to values crosses zero in the given direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    sine, cosine, offset = sine_fit(phases, values)
    amplitude = np.hypot(sine, cosine)
    if amplitude <= abs(offset):
        raise MeasureError("the fitted sine never crosses zero")
    # values = amplitude sin(phase + shift) + offset
    shift = np.arctan2(cosine, sine)
    angle = np.arcsin(-offset / amplitude)
    if edge == "fall":
        angle = np.pi - angle
    return float(wrap(np.degrees(angle - shift)))


def sine_slope(phases, values, phase):
    """Slope per radian of the sine fitted to values, at phase in degrees."""
    sine, cosine, _ = sine_fit(phases, values)
    radians = np.radians(phase)
    return float(sine * np.cos(radians) - cosine * np.sin(radians))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise MeasureError("a slope needs at least two points of equal count")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite points in the slope")
    if np.ptp(x) == 0:
        raise MeasureError("every point has the same abscissa")
    return float(np.polyfit(x, y, 1)[0])


def transconductance(held, current):
    """Gm from two held voltages of opposite sign, positive when a positive held voltage sinks current."""
    held = np.asarray(held, dtype=float)
    current = np.asarray(current, dtype=float)
    if held.shape != (2,) or current.shape != (2,):
        raise MeasureError("Gm takes exactly two held voltages and two currents")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite held voltage or current")
    if held[0] * held[1] >= 0:
        raise MeasureError("the two held voltages must have opposite signs")
    return float(-(current[1] - current[0]) / (held[1] - held[0]))


# benches

def reference(falls, vdd, period):
    """ref_clk through 100 ohm, a PWL with EDGE ramps that is low for the first half period after each fall."""
    points = [(0.0, vdd)]
    for fall in falls:
        rise = fall + period / 2
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    values = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"vref ref_source 0 pwl({values})\nrref ref_source ref_clk 100\ncref ref_clk vss 30f\n"


def circuit(session, falls, period, vtune=VTUNE):
    text = session.supplies()
    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    for net in UNUSED_BIAS:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += sspd_rails()
    text += deck.ties(ss_en=1)

    # tank stand-in, rising zero crossing of tank_p - tank_n at every whole multiple of 1 / F_TANK
    text += f"vtank_p tank_p_source 0 sin({TANK_CM} {TANK_PEAK} {F_TANK:.6g})\n"
    text += f"vtank_n tank_n_source 0 sin({TANK_CM} {-TANK_PEAK} {F_TANK:.6g})\n"
    text += "rtank_p tank_p_source tank_p 10\nrtank_n tank_n_source tank_n 10\n"

    # vtune is held by a source, so the current into it is read exactly and vtune never moves
    text += f"vvtune vtune 0 {vtune}\n"
    text += reference(falls, session.vdd, period)
    return text


def sspd_rails():
    """The sspd on rails of its own, so that its power is read apart from the bias and the tie cells."""
    return ("vvdd12_sspd vdd12_sspd 0 {vdd}\nvvdd15_sspd vdd15_sspd 0 {vdd_osc}\n"
            "xdut vdd12_sspd vdd15_sspd vss tank_p tank_n ref_clk ss_en i_gm vtune sspd\n")


SAVE = ["v(ref_clk)", "v(tank_p)", "v(tank_n)", "i(vvtune)", "i(vvdd12_sspd)", "i(vvdd15_sspd)",
        "v(xdut.gate_p)", "v(xdut.gate_n)", "v(xdut.track)", "v(xdut.track_b)",
        "v(xdut.att_p)", "v(xdut.att_n)", "v(xdut.fol_p)", "v(xdut.fol_n)"]
STAGES = (("attenuator", "att"), ("follower", "fol"), ("sampler", "gate"))


def falls_for(phases, period):
    return [FIRST_FALL + index * period + phase / 360.0 / F_TANK for index, phase in enumerate(phases)]


def simulate(session, name, phases, period, vtune=VTUNE):
    falls = falls_for(phases, period)
    # a whole number of 0.1 ns, so that the stop time survives its printing into the deck
    stop = np.ceil((falls[-1] + period) / 1e-10 + 1) * 1e-10
    waves = session.tran(name, circuit(session, falls, period, vtune), stop, STEP, SAVE, maxstep=STEP)
    edges = crossings(waves.time, waves["v(ref_clk)"], session.vdd / 2, "fall")
    if len(edges) != len(falls):
        raise MeasureError(f"{name}: {len(edges)} falling edges of ref_clk, {len(falls)} expected")
    difference = waves["v(tank_p)"] - waves["v(tank_n)"]
    return waves, edges, tank_phase(waves.time, difference, edges)


def coarse(session):
    """Tank phase at which the held voltage crosses zero rising, from the coarse phases."""
    phases = [COARSE_PHASES[0]] + [phase for phase in COARSE_PHASES for _ in range(REPEATS)]
    waves, edges, measured = simulate(session, "sspd_coarse", phases, COARSE_PERIOD)
    held = waves["v(xdut.gate_p)"] - waves["v(xdut.gate_n)"]
    last = [(point + 1) * REPEATS for point in range(len(COARSE_PHASES))]
    samples = [average(waves.time, held, edges[index] + HELD_START, edges[index] + HELD_STOP) for index in last]
    return sine_zero(measured[last], samples, "rise")


def detector(phase, mean, static, held):
    """Kpd, lock point, Gm and D from the last period of each fine point.

    The mean current falls through zero at the lock point, and Kpd is its fall per radian of tank
    phase there. A detector of the wrong polarity has its falling zero half a turn away from the
    points, so a zero outside them is an error. D is the charge per period over the static current
    times the period, taken as the slope over every point, so that a fixed charge at the switch-over
    does not count as window.
    """
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase, dtype=float))))
    mean, static, held = (np.asarray(values, dtype=float) for values in (mean, static, held))
    offset = sine_zero(phase, mean, "fall")
    centre = (phase.max() + phase.min()) / 2
    if abs(float(wrap(offset - centre))) > (phase.max() - phase.min()) / 2 + LOCK_MARGIN:
        raise MeasureError(f"the mean current falls through zero at {offset:.1f} deg, outside the points "
                           f"{phase.min():.1f} to {phase.max():.1f} deg")
    kpd = -sine_slope(phase, mean, offset)
    swing = sine_slope(phase, held, offset)

    # The sampling instant always lags the edge, so the offset is given in (-360, 0] and does not
    # jump by a turn between corners
    if offset > 0:
        offset -= 360.0
    # Gm needs held voltages of both signs, which the points away from 0.6 V may not span
    outer = [0, len(phase) - 1]
    gm = transconductance(held[outer], static[outer]) if held[outer[0]] * held[outer[1]] < 0 else None
    return {"kpd": kpd, "offset": offset, "gm": gm, "d_ratio": slope(static, mean), "swing": swing}


def compliance(low, middle, high):
    """Kpd ratios and the largest lock point move at the ends of the tune window, from detector() results.

    An end with no lock point (None) has no detector gain and a lock point that is lost, so it reads a
    Kpd ratio of 0 and a move of half a turn, which fail their rows.
    """
    for result in (low, middle, high):
        if result is not None and not result["kpd"] > 0:
            raise MeasureError(f"Kpd of {result['kpd'] * 1e6:.3f} uA/rad has the wrong sign")
    if middle is None:
        raise MeasureError("no lock point at 0.6 V")

    def ratio(result):
        return 0.0 if result is None else result["kpd"] / middle["kpd"]

    def shift(result):
        return 180.0 if result is None else abs(float(wrap(result["offset"] - middle["offset"])))

    return {"kpd_ratio_low": ratio(low), "kpd_ratio_high": ratio(high),
            "lock_shift_deg": max(shift(low), shift(high))}


def clock_skew(time, track, track_b, level):
    """Largest gap in seconds between an edge of track and the opposite edge of track_b nearest to it."""
    gaps = []
    for edge, opposite in (("fall", "rise"), ("rise", "fall")):
        own = crossings(time, track, level, edge)
        other = crossings(time, track_b, level, opposite)
        if len(own) == 0 or len(other) == 0:
            raise MeasureError(f"the sampler clocks have no {edge} of track or {opposite} of track_b")
        for instant in own:
            gaps.append(abs(other[np.argmin(np.abs(other - instant))] - instant))
    return float(max(gaps))


def phasor(time, values, start, stop, frequency=F_TANK):
    """Complex amplitude p of values over the window, so that values = Re(p exp(j 2 pi f t)) + offset."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a phasor needs finite time and values of equal count")
    inside = (time >= start) & (time <= stop)
    # at least a few points in each tank cycle of the window
    if inside.sum() < 8 * max(1.0, (stop - start) * frequency):
        raise MeasureError(f"too few points for a phasor from {start:g} to {stop:g} s")
    angle = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
    return complex(cosine, -sine)


def tracking_gains(time, differences, edges):
    """Gain of each stage at the tank frequency while the samplers track, before every edge but the first.

    differences maps "tank" and the node prefix of each stage in STAGES to its p - n difference.
    The first edge is left out, because its tracking phase starts from the operating point.
    """
    if len(edges) < 2:
        raise MeasureError("tracking gains need at least two sampling edges")
    order = ["tank"] + [prefix for _, prefix in STAGES]
    ratios = {name: [] for name, _ in STAGES}
    for edge in edges[1:]:
        found = [phasor(time, differences[prefix], edge - TRACK_FIT, edge) for prefix in order]
        for (name, _), before, after in zip(STAGES, found, found[1:]):
            if before == 0:
                raise MeasureError(f"no swing at the input of the {name}")
            ratios[name].append(after / before)
    return {name: float(abs(np.mean(values))) for name, values in ratios.items()}


def gain_ratio(common, differential, step):
    """Common-mode over differential transconductance from output currents at two gate levels each.

    common holds the currents with both gates at the held level less and plus step, differential
    those with gate_p - gate_n at -step and +step, so both are per volt of their own input.
    """
    values = np.asarray([*common, *differential], dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise MeasureError("the gate steps need two finite currents each")
    if not step > 0:
        raise MeasureError("the gate step must be positive")
    if differential[1] == differential[0]:
        raise MeasureError("the differential step does not move the output")
    return float(abs((common[1] - common[0]) / (differential[1] - differential[0])))


def gate_circuit(session, common, difference, vtune=VTUNE):
    """The sspd in its hold phase, with both gates forced about the given levels."""
    text = session.supplies()
    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    for net in UNUSED_BIAS:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += sspd_rails()
    text += deck.ties(ss_en=1)
    text += f"vtank_p tank_p 0 {TANK_CM}\nvtank_n tank_n 0 {TANK_CM}\n"
    text += f"vvtune vtune 0 {vtune}\n"
    text += "vref ref_source 0 0\nrref ref_source ref_clk 100\n"
    text += f"vgate_p xdut.gate_p 0 {common + difference / 2:.6g}\nvgate_n xdut.gate_n 0 {common - difference / 2:.6g}\n"
    return text + deck.bias_guess()


def common_mode_ratio(session, common):
    """Common-mode over differential transconductance of the Gm in the hold phase, about the held level."""
    currents = {}
    for name, shift, difference in (("cm_low", -GATE_STEP, 0.0), ("cm_high", GATE_STEP, 0.0),
                                    ("dm_low", 0.0, -GATE_STEP), ("dm_high", 0.0, GATE_STEP)):
        found = session.op(f"sspd_{name}", gate_circuit(session, common + shift, difference), ["i(vvtune)"])
        currents[name] = found["i(vvtune)"]
    return gain_ratio((currents["cm_low"], currents["cm_high"]), (currents["dm_low"], currents["dm_high"]),
                      GATE_STEP)


def next_centre(phase, mean):
    """Where a straight line through the fine points puts the falling zero of the mean current."""
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase, dtype=float))))
    fall = slope(phase, mean)
    if fall >= 0:
        raise MeasureError("the mean current rises with the tank phase at the fine points")
    middle = float(np.mean(phase))
    step = float(np.clip(-np.mean(mean) / fall + np.mean(phase) - middle, -MAX_RECENTRE, MAX_RECENTRE))
    return middle + step


def fine(session, centre, vtune):
    """The fine points around the lock point at one vtune; detector() results and the run's waves and edges.

    The lock point moves with vtune, so the points are moved onto it and run again while it lies
    more than RECENTRE from their middle, at most RECENTRE_RUNS times in all.
    """
    tag = f"{vtune * 1000:.0f}mv"
    for attempt in range(RECENTRE_RUNS):
        offsets = [FINE_OFFSETS[0]] + [offset for offset in FINE_OFFSETS for _ in range(REPEATS)]
        name = f"sspd_fine_{tag}" + (f"_{attempt}" if attempt else "")
        waves, edges, measured = simulate(session, name, [centre + offset for offset in offsets], T_REF, vtune)
        time = waves.time
        current = waves["i(vvtune)"]
        gate = waves["v(xdut.gate_p)"] - waves["v(xdut.gate_n)"]

        # last period of each point
        phase, mean, static, held = [], [], [], []
        for point in range(len(FINE_OFFSETS)):
            index = (point + 1) * REPEATS
            edge = edges[index]
            following = edges[index + 1] if index + 1 < len(edges) else edge + T_REF
            phase.append(measured[index])
            mean.append(average(time, current, edge, following))
            static.append(average(time, current, edge + STATIC_START, edge + STATIC_STOP))
            held.append(average(time, gate, edge + STATIC_START, edge + STATIC_STOP))
            log(f"sspd at {vtune} V: phase {phase[-1]:7.2f} deg, held {held[-1] * 1e3:7.2f} mV, "
                f"static {static[-1] * 1e6:7.3f} uA, mean {mean[-1] * 1e6:7.3f} uA")
        estimate = next_centre(phase, mean)
        middle = float(np.mean(np.degrees(np.unwrap(np.radians(phase)))))
        if abs(float(wrap(estimate - middle))) <= RECENTRE:
            return detector(phase, mean, static, held), waves, edges
        # the requested phases and the measured ones differ by the sampling delay, which stays put
        centre += float(wrap(estimate - middle))
        log(f"sspd at {vtune} V: lock point near {estimate:.1f} deg, points moved")
    raise MeasureError(f"the lock point at {vtune} V did not settle within {RECENTRE_RUNS} runs")


def run(session):
    centre = coarse(session)
    log(f"sspd: held voltage crosses zero at {centre:.1f} degrees of tank phase")

    results = {}
    for vtune in VTUNES:
        try:
            results[vtune], waves, edges = fine(session, centre, vtune)
        except MeasureError as error:
            # The ends of the window may have no lock point at all. The points at 0.6 V must have one.
            if vtune == VTUNE:
                raise
            log(f"sspd at {vtune} V: no lock point found ({error})")
            results[vtune] = None
            continue
        log(f"sspd at {vtune} V: Kpd {results[vtune]['kpd'] * 1e6:.3f} uA/rad, "
            f"lock point {results[vtune]['offset']:.1f} deg")
        if vtune == VTUNE:
            first, last = edges[1], edges[-1]
            power = -(session.vdd * average(waves.time, waves["i(vvdd12_sspd)"], first, last)
                      + session.vdd_osc * average(waves.time, waves["i(vvdd15_sspd)"], first, last))
            skew = clock_skew(waves.time, waves["v(xdut.track)"], waves["v(xdut.track_b)"], session.vdd / 2)
            held = (waves["v(xdut.gate_p)"] + waves["v(xdut.gate_n)"]) / 2
            common = float(np.mean([average(waves.time, held, edge + STATIC_START, edge + STATIC_STOP)
                                    for edge in edges[1:]]))
            differences = {"tank": waves["v(tank_p)"] - waves["v(tank_n)"]}
            for _, prefix in STAGES:
                differences[prefix] = waves[f"v(xdut.{prefix}_p)"] - waves[f"v(xdut.{prefix}_n)"]
            gains = tracking_gains(waves.time, differences, edges)
            log(f"sspd at {vtune} V: tracking gains at {F_TANK / 1e9:g} GHz, "
                + ", ".join(f"{name} {gain:.3f}" for name, gain in gains.items()))

    middle = results[VTUNE]
    if middle["gm"] is None:
        raise MeasureError("the outer fine points at 0.6 V hold voltages of one sign")

    step = blocks.detector_step(session, 2 * TANK_PEAK, VTUNE, middle["offset"], STEP_DEG, STEP_PERIODS)
    ratio = common_mode_ratio(session, common)
    log(f"sspd: held common mode {common * 1e3:.1f} mV, common-mode to differential Gm {ratio:.3f}, "
        f"clock skew {skew * 1e12:.1f} ps")
    figures = {
        "d_ratio": middle["d_ratio"],
        "gm_us": middle["gm"] * 1e6,
        "kpd_ua_per_rad": middle["kpd"] * 1e6,
        "offset_deg": middle["offset"],
        "power_uw": power * 1e6,
        "swing_v_per_rad": middle["swing"],
        "first_period_share": float(step["shares"][0]),
        "cm_gain_ratio": ratio,
        "clock_skew_ps": skew * 1e12,
    }
    figures.update(compliance(*(results[vtune] for vtune in VTUNES)))
    return figures
