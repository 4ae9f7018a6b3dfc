"""Subsampling phase detector bench: detector gain, Gm, hold share, lock offset and power."""

import sys

import numpy as np

from . import deck
from .measure import MeasureError, average, crossings

F_TANK = 8e9
T_REF = 4e-9
EDGE = 40e-12
TANK_CM = 1.5
TANK_PEAK = 0.45
VTUNE = 0.6
STEP = 2.5e-12

# Falling edges of ref_clk sit at FIRST_FALL + k T_REF, moved by the tank phase wanted at that edge.
# ref_clk starts high, so the samplers track through the operating point and no hold node floats.
FIRST_FALL = 2e-9

# The coarse run only finds the sign change of the held voltage, so it runs the reference at half
# its period to save time. The sampling edge and the transfer are edge-timed and do not change.
COARSE_PHASES = (0.0, 90.0, 180.0, 270.0)
COARSE_PERIOD = 2e-9
# The coarse run can miss the zero by about 10 degrees, because the held voltage is not a clean
# sine over a whole turn. The fine points reach 24 degrees either side, a sine fitted to them gives
# the gain and the zero, and the outer two hold about 0.1 V of opposite signs for the Gm.
FINE_OFFSETS = (-24.0, -8.0, 8.0, 24.0)

# Every point is held for two periods and read on the second. The pair keeps the previous sample
# between windows, so the first period still carries part of the step from the point before.
# Equal steps make that remainder the same at every fine point, where it drops out of the slopes.
REPEATS = 2

# Held voltage and static current are read late in the window, where the Gm has settled.
HELD_START = 0.5e-9
HELD_STOP = 0.9e-9
STATIC_START = 1.0e-9
STATIC_STOP = 1.8e-9

UNUSED_BIAS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_cp", "i_slc", "i_buf", "i_amp")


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


def sine_fit(phases, values):
    """Least-squares (sine, cosine, offset) of values = sine sin(phase) + cosine cos(phase) + offset, phase in degrees."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or len(phases) < 3:
        raise MeasureError("a sine fit needs at least three points of equal count")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite points in the sine fit")
    radians = np.radians(phases)
    basis = np.column_stack([np.sin(radians), np.cos(radians), np.ones_like(radians)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the phases do not fix a sine")
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(sine), float(cosine), float(offset)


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


def circuit(session, falls, period):
    text = session.supplies()
    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    for net in UNUSED_BIAS:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += "xdut vdd12 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd\n"
    text += deck.ties(ss_en=1)

    # tank stand-in, rising zero crossing of tank_p - tank_n at every whole multiple of 1 / F_TANK
    text += f"vtank_p tank_p_source 0 sin({TANK_CM} {TANK_PEAK} {F_TANK:.6g})\n"
    text += f"vtank_n tank_n_source 0 sin({TANK_CM} {-TANK_PEAK} {F_TANK:.6g})\n"
    text += "rtank_p tank_p_source tank_p 10\nrtank_n tank_n_source tank_n 10\n"

    # vtune is held by a source, so the current into it is read exactly and vtune never moves
    text += f"vvtune vtune 0 {VTUNE}\n"
    text += reference(falls, session.vdd, period)
    return text


SAVE = ["v(ref_clk)", "v(tank_p)", "v(tank_n)", "i(vvtune)", "i(vvdd12)",
        "v(xdut.hold_p)", "v(xdut.hold_n)", "v(xdut.gate_p)", "v(xdut.gate_n)"]


def falls_for(phases, period):
    return [FIRST_FALL + index * period + phase / 360.0 / F_TANK for index, phase in enumerate(phases)]


def simulate(session, name, phases, period):
    falls = falls_for(phases, period)
    # a whole number of 0.1 ns, so that the stop time survives its printing into the deck
    stop = np.ceil((falls[-1] + period) / 1e-10 + 1) * 1e-10
    waves = session.tran(name, circuit(session, falls, period), stop, STEP, SAVE, maxstep=STEP)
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


def run(session):
    centre = coarse(session)
    log(f"sspd: held voltage crosses zero at {centre:.1f} degrees of tank phase")

    offsets = [FINE_OFFSETS[0]] + [offset for offset in FINE_OFFSETS for _ in range(REPEATS)]
    waves, edges, measured = simulate(session, "sspd_fine", [centre + offset for offset in offsets], T_REF)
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
        log(f"sspd: phase {phase[-1]:7.2f} deg, held {held[-1] * 1e3:7.2f} mV, "
            f"static {static[-1] * 1e6:7.3f} uA, mean {mean[-1] * 1e6:7.3f} uA")
    phase = np.degrees(np.unwrap(np.radians(phase)))
    mean, static, held = map(np.array, (mean, static, held))

    # The mean current falls through zero at the lock point. Kpd is its fall per radian of tank phase
    # there, so that a detector of the wrong polarity reads negative.
    offset = sine_zero(phase, mean, "fall")
    kpd = -sine_slope(phase, mean, offset)

    # The sampling instant always lags the edge, so the offset is given in (-360, 0] and does not
    # jump by a turn between corners
    if offset > 0:
        offset -= 360.0
    outer = [0, len(FINE_OFFSETS) - 1]
    gm = transconductance(held[outer], static[outer])

    # D is the charge per period over the static current times the period, taken as the slope over
    # every point, so that a fixed charge at the switch-over does not count as window
    d_ratio = slope(static, mean)

    first, last = edges[1], edges[-1]
    power = -session.vdd * average(time, waves["i(vvdd12)"], first, last)

    return {
        "d_ratio": d_ratio,
        "gm_us": gm * 1e6,
        "kpd_ua_per_rad": kpd * 1e6,
        "offset_deg": offset,
        "power_uw": power * 1e6,
    }
