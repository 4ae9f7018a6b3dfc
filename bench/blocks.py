"""Block figures that the phase-domain model takes, each measured at the corner of the run."""

import sys

import numpy as np

from . import lock, oscillator, raw, trim
from .deck import F_TARGET
from .measure import MeasureError, average, crossings, pulses
from .sim import SimulationError

BIAS = "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
BIAS_OUTPUTS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_slc", "i_buf", "i_amp")


def log(text):
    print(text, file=sys.stderr)


def bias(session, used):
    """ptat_bias with every output it does not feed here loaded by a diode of the kit."""
    text = session.supplies() + BIAS
    for net in BIAS_OUTPUTS:
        if net not in used:
            text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    return text


# oscillator gain

KVCO_HALF_STEP = 25e-3
KVCO_GRID = tuple(0.425 + 0.05 * index for index in range(8))
TUNE_WINDOW = (0.3, 0.9)
PUSH_CODES = 4

# Coarser dynamic gmin stepping for the tuning points. At slow every operating point away from the
# nodesets' 0.6 V steps through gmin, and a factor of 100 in place of 10 takes about 8% off the grid
# while moving its frequencies by under 4 Hz. Band search and trim keep the plain guess.
GMIN_STEPS = ".options gminfactor=100\n"


def grid_slopes(vtunes, frequencies):
    """Slope in Hz/V between neighbouring points, and the vtune halfway between them."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.shape != frequencies.shape or len(vtunes) < 2:
        raise MeasureError("the slopes need at least two points of vtune and frequency")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("non-finite tuning point")
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError("vtune must rise strictly")
    return (vtunes[:-1] + vtunes[1:]) / 2, np.diff(frequencies) / np.diff(vtunes)


def lock_vtune(vtunes, frequencies, target=F_TARGET):
    """vtune at which the tuning curve passes the target, by linear interpolation between measured points."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.shape != frequencies.shape or len(vtunes) < 2:
        raise MeasureError("the tuning curve needs at least two points")
    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tuning curve does not rise with vtune")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"the band spans {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
                           f"not {target / 1e9:g} GHz")
    return float(np.interp(target, frequencies, vtunes))


def lock_window(band_step, kvco, centre=0.6):
    """vtune range in which band search can leave the lock: half a band step either side of centre.

    FINE keeps the band whose frequency at 0.6 V with ss_en low lies nearest 8 GHz, so that
    frequency lies within half a band step of it. centre is the lock vtune of a band that runs at
    exactly 8 GHz there, which the sspd's sampling moves away from 0.6 V.
    """
    if not band_step > 0 or not kvco > 0:
        raise MeasureError("band step and Kvco must be positive")
    half = band_step / 2 / kvco
    return centre - half, centre + half


# Lock vtune and Kvco free of the integration step's error. Every tank frequency of the lock search
# is read at oscillator.STEP and taken back with oscillator.corrected(). The first sampling point is
# run again at CHECK_STEP, and what the correction leaves between the two, taken to zero step as
# the square of the step, moves every reading. A residual above STEP_RESIDUAL_MAX means that the
# correction no longer describes the step's error, and the bench stops.
CHECK_STEP = oscillator.STEP / 2
STEP_RESIDUAL_MAX = 3e6

# The sampling pair is run again about its own lock vtune where that lies further than
# LOCK_CENTRED from the pair's centre, at most LOCK_PAIRS pairs in all.
LOCK_CENTRED = 5e-3
LOCK_PAIRS = 3


def step_residual(coarse, fine, step=oscillator.STEP, check=CHECK_STEP):
    """What the step correction leaves at step, from one point's corrected frequencies at step and at check.

    What is left falls as the square of the step, so its value at zero step lies
    (step / check)^2 / ((step / check)^2 - 1) of the difference beyond the coarse reading.
    """
    ratio = (step / check) ** 2
    if not ratio > 1:
        raise MeasureError("the check step must be finer than the step")
    return float((fine - coarse) * ratio / (ratio - 1))


def sampling_readings(session, name, band, tail, vtunes, start, guess, step=oscillator.STEP):
    """(frequency as read at the step, mean vtune, swing) with the sspd sampling at each vtune."""
    points = [(band, tail, vtune, start) for vtune in vtunes]
    vectors = oscillator.transients(session, name, points, SAMPLING_STOP, guess, probes=("ref_clk", "vtune"),
                                    sampling=True, step=step)
    return [sampled_point(found["time"], found["v(tank_p)"] - found["v(tank_n)"], found["v(ref_clk)"],
                          found["v(vtune)"], session.vdd / 2) for found in vectors]


def sampled_lock(session, band, tail, estimate, start, guess):
    """Lock vtune, Kvco and swing with the sspd sampling, from frequencies free of the step's error.

    A pair of points KVCO_HALF_STEP either side of the estimate gives the straight line to 8 GHz,
    and is run again about the vtune that it finds until that lies within LOCK_CENTRED of its centre.
    """
    centre, residual = estimate, None
    for pair in range(LOCK_PAIRS):
        readings = sampling_readings(session, f"lock_sampling{pair}", band, tail,
                                     (centre - KVCO_HALF_STEP, centre + KVCO_HALF_STEP), start, guess)
        raw_gain = sampled_gain(*readings)
        if residual is None:
            (finer,) = sampling_readings(session, "step_check", band, tail, (centre - KVCO_HALF_STEP,), start, guess,
                                         step=CHECK_STEP)
            # the two runs may hold vtune a little apart, which the pair's slope takes out
            moved = raw_gain * (finer[1] - readings[0][1])
            residual = step_residual(oscillator.corrected(readings[0][0]),
                                     oscillator.corrected(finer[0], CHECK_STEP) - moved)
            log(f"model: the first sampling point reads {readings[0][0] / 1e9:.5f} GHz at {oscillator.STEP * 1e12:g} ps "
                f"and {finer[0] / 1e9:.5f} GHz at {CHECK_STEP * 1e12:g} ps, {residual / 1e6:+.3f} MHz left "
                f"after the correction")
            if not abs(residual) <= STEP_RESIDUAL_MAX:
                raise MeasureError(f"the step correction leaves {residual / 1e6:.2f} MHz, more than "
                                   f"{STEP_RESIDUAL_MAX / 1e6:g} MHz")
        frequencies = [oscillator.corrected(frequency) + residual for frequency, _, _ in readings]
        low, high = ((frequency, held, swing) for frequency, (_, held, swing) in zip(frequencies, readings))
        kvco = sampled_gain(low, high)
        lock = low[1] + (F_TARGET - low[0]) / kvco
        log(f"model: sampling pair about {centre:.4f} V, " + ", ".join(
            f"{frequency / 1e9:.5f} GHz at {held:.4f} V" for frequency, held, _ in (low, high))
            + f" without the step's error, lock at {lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
        if abs(lock - centre) <= LOCK_CENTRED:
            return {"vtune": float(lock), "kvco": kvco, "swing": (low[2] + high[2]) / 2, "residual": residual}
        centre = lock
        if not TUNE_WINDOW[0] + KVCO_HALF_STEP <= centre <= TUNE_WINDOW[1] - KVCO_HALF_STEP:
            raise MeasureError(f"lock vtune {centre:.3f} V lies outside the tune window")
    raise MeasureError(f"the sampling pairs did not centre on the lock vtune within {LOCK_PAIRS} pairs")


def oscillator_gain(session):
    """Band and tail as the loop gets them, the lock vtune, the local Kvco there and its spread.

    The tail code is the one that TRIM reaches on transistors, also where it ends in AMP_FAIL, and
    the swings are the settled ones of the codes it visited. Band search, lock vtune and Kvco take
    the circuit's frequencies, free of the integration step's error, and the lock vtune and Kvco are
    those with the sspd sampling.
    """
    guess = oscillator.nodeset(session)
    measured = {}
    band = oscillator.find_band(session, measured, guess, oscillator.under_step(F_TARGET))
    trimmed = trim.replay(session, band, guess)
    tail, swings, swing = trimmed["final"], trimmed["swings"], trimmed["swing"]
    start = oscillator.kick(swing, F_TARGET)
    log(f"model: band {band}, tail {tail}{' after AMP_FAIL' if trimmed['amp_fail'] else ''}, {swing:.3f} V settled")
    guess += GMIN_STEPS

    # The inner grid first, with one point at another tail code for the frequency's push per code.
    # The outer points are run only where the lock or a slope inside the lock window needs them.
    other = tail - PUSH_CODES if tail >= PUSH_CODES else tail + PUSH_CODES
    inner = KVCO_GRID[1:-1]
    points = [(band, tail, vtune, start) for vtune in inner] + [(band, other, 0.6, start)]
    results = oscillator.simulate(session, "kvco_grid", points, oscillator.SETTLE, oscillator.WINDOW, guess)
    grid = dict(zip(inner, (frequency for frequency, _ in results[:-1])))
    push = tail_push(np.interp(0.6, inner, [grid[vtune] for vtune in inner]), results[-1][0], tail, other)

    def run_outer(vtunes):
        vtunes = [vtune for vtune in vtunes if vtune not in grid]
        if vtunes:
            found = oscillator.simulate(session, "kvco_grid_outer", [(band, tail, vtune, start) for vtune in vtunes],
                                        oscillator.SETTLE, oscillator.WINDOW, guess)
            grid.update(zip(vtunes, (frequency for frequency, _ in found)))

    def curve():
        vtunes = sorted(grid)
        return vtunes, [oscillator.corrected(grid[vtune]) for vtune in vtunes]

    if not min(curve()[1]) <= F_TARGET <= max(curve()[1]):
        run_outer(KVCO_GRID)
    estimate = lock_vtune(*curve())
    if not TUNE_WINDOW[0] + KVCO_HALF_STEP <= estimate <= TUNE_WINDOW[1] - KVCO_HALF_STEP:
        raise MeasureError(f"lock vtune {estimate:.3f} V with ss_en low lies outside the tune window")
    sampled = sampled_lock(session, band, tail, estimate, start, guess)
    lock, kvco, lock_swing, residual = sampled["vtune"], sampled["kvco"], sampled["swing"], sampled["residual"]
    if not min(grid) <= lock <= max(grid):
        run_outer(KVCO_GRID)

    # Kvco without sampling gives the spread of the grid's slopes. The sampling moves the tank by
    # shift at the lock, so a band that runs at 8 GHz at 0.6 V with ss_en low locks shift / Kvco away.
    plain, plain_swing = local_gain(session, band, tail, lock, start, guess)
    shift = F_TARGET - (oscillator.corrected(float(np.interp(lock, *zip(*sorted(grid.items()))))) + residual)
    centre = 0.6 - shift / plain

    # neighbour for the band step, at the search's own tail code
    neighbour = band + 1 if band + 1 < oscillator.BANDS else band - 1
    if neighbour not in measured:
        (measured[neighbour], _), = oscillator.simulate(
            session, "kvco_neighbour", [(neighbour, oscillator.TAIL_SEARCH_START, 0.6, start)],
            oscillator.SETTLE, oscillator.WINDOW, guess)
    step = abs(measured[band] - measured[neighbour])
    first, last = lock_window(step, plain, centre)
    run_outer([vtune for low, high in zip(KVCO_GRID[:-1], KVCO_GRID[1:]) if first <= (low + high) / 2 <= last
               for vtune in (low, high)])
    vtunes = sorted(grid)
    centres, slopes = grid_slopes(vtunes, [grid[vtune] for vtune in vtunes])
    inside = [slope for centre, slope in zip(centres, slopes) if first <= centre <= last] + [plain]
    log("model: " + ", ".join(f"{grid[vtune] / 1e9:.4f} GHz at {vtune:.3f} V" for vtune in vtunes)
        + f" at the {oscillator.STEP * 1e12:g} ps step")
    log(f"model: lock at {lock:.4f} V ({estimate:.4f} V with ss_en low), Kvco {kvco / 1e6:.1f} MHz/V sampling and "
        f"{plain / 1e6:.1f} without, swing {lock_swing:.4f} and {plain_swing:.4f} V, sampling shift "
        f"{shift / 1e6:+.2f} MHz, band step {step / 1e6:.1f} MHz, window {first:.3f} to {last:.3f} V, slopes "
        + ", ".join(f"{slope / 1e6:.0f}" for slope in slopes))
    return {"band": band, "tail": tail, "vtune_lock": lock, "kvco": kvco, "kvco_plain": plain,
            "kvco_spread": (min(inside) / plain, max(inside) / plain),
            "swing": lock_swing, "swing_plain": plain_swing,
            "vtune_plain": estimate, "step_residual": residual, "sampling_shift": shift, "window": (first, last),
            "bands": tuple(float(f) + residual for f in oscillator.corrected(oscillator.band_model(measured))),
            "swings": dict(swings), "tail_push": push, "trim": trimmed}


def local_gain(session, band, tail, vtune, start, guess="", sampling=False):
    """Kvco at vtune from two points half a step either side, and the mean swing of the two.

    With sampling, ss_en is high and the sspd samples the tank on the deck's reference, whose load
    moves the tank. Each point is then read over one whole reference period after SAMPLING_SETTLE
    periods, against the vtune it really had there.
    """
    points = [(band, tail, vtune - KVCO_HALF_STEP, start), (band, tail, vtune + KVCO_HALF_STEP, start)]
    if sampling:
        readings = sampling_readings(session, "kvco_sampling", band, tail, [point[2] for point in points], start, guess)
        kvco = sampled_gain(*readings)
        log("model: with the sspd sampling, " + ", ".join(
            f"{frequency / 1e9:.5f} GHz at {held * 1e3:.2f} mV" for frequency, held, _ in readings)
            + f", Kvco {kvco / 1e6:.1f} MHz/V")
        return kvco, (readings[0][2] + readings[1][2]) / 2

    (low, low_swing), (high, high_swing) = oscillator.simulate(session, "kvco_lock", points, oscillator.SETTLE,
                                                               oscillator.WINDOW, guess)
    kvco = float((high - low) / (2 * KVCO_HALF_STEP))
    if not kvco > 0:
        raise MeasureError(f"the local Kvco at {vtune:.3f} V is {kvco / 1e6:.1f} MHz/V")
    return kvco, (low_swing + high_swing) / 2


# Kvco with the sspd sampling: one reference period for the samplers' held nodes and the tank to
# settle, then one period read from falling edge to falling edge of ref_clk. The run goes on for two
# tank cycles past the last edge, so that a rising crossing follows it after ref_clk's own delay.
SAMPLING_SETTLE = 1
SAMPLING_PERIOD = 4e-9
SAMPLING_STOP = oscillator.SAMPLING_FIRST_FALL + (SAMPLING_SETTLE + 1) * SAMPLING_PERIOD + 0.25e-9


def sampled_point(time, difference, reference, vtune, level, settle=SAMPLING_SETTLE, period=SAMPLING_PERIOD):
    """(frequency, mean vtune, swing) over the reference period that starts at falling edge settle of reference.

    The frequency is the tank's whole phase advance from edge to edge, its cycles interpolated
    between rising zero crossings, so that both ends of the window sit on a sampling edge.
    """
    time, difference, reference, vtune = (np.asarray(values, dtype=float)
                                          for values in (time, difference, reference, vtune))
    if not time.shape == difference.shape == reference.shape == vtune.shape or len(time) < 2:
        raise MeasureError("the sampling point's vectors differ in length")
    if not all(np.all(np.isfinite(values)) for values in (time, difference, reference, vtune)):
        raise MeasureError("non-finite sample in the sampling point")
    falls = crossings(time, reference, level, "fall")
    if len(falls) < settle + 2:
        raise MeasureError(f"{len(falls)} falling edges of ref_clk, {settle + 2} needed")
    start, stop = falls[settle], falls[settle + 1]
    if abs(stop - start - period) > 0.01 * period:
        raise MeasureError(f"the reference period reads {(stop - start) * 1e9:.3f} ns")
    rises = crossings(time, difference, 0.0, "rise")
    if len(rises) < 2 or rises[0] > start or rises[-1] < stop:
        raise MeasureError("the tank's crossings do not span the reference period")
    cycles = np.interp([start, stop], rises, np.arange(len(rises)))
    frequency = float((cycles[1] - cycles[0]) / (stop - start))
    return frequency, average(time, vtune, start, stop), oscillator.swing(time, difference, start, stop)


def sampled_gain(low, high):
    """Kvco from two sampling points (frequency, mean vtune, swing), over the vtune that each really had."""
    moved = high[1] - low[1]
    if not moved > 0.5 * KVCO_HALF_STEP:
        raise MeasureError(f"the sampling points lie {moved * 1e3:.2f} mV apart in vtune")
    kvco = float((high[0] - low[0]) / moved)
    if not kvco > 0:
        raise MeasureError(f"the local Kvco with the sspd sampling is {kvco / 1e6:.1f} MHz/V")
    return kvco


def tail_push(frequency, other_frequency, tail, other):
    """Frequency change per tail code at 0.6 V."""
    if tail == other or not (np.isfinite(frequency) and np.isfinite(other_frequency)):
        raise MeasureError("the tail push needs two codes and two finite frequencies")
    return float((other_frequency - frequency) / (other - tail))


def swing_table(swings, codes=2 ** oscillator.TAIL_BITS):
    """Swing at every tail code from a straight line through the codes that the trim measured."""
    measured = sorted(swings)
    if len(measured) < 2:
        raise MeasureError("the swing table needs at least two measured codes")
    slope, offset = np.polyfit(measured, [swings[code] for code in measured], 1)
    if not slope > 0:
        raise MeasureError("the swing does not rise with the tail code")
    return tuple(float(offset + slope * code) for code in range(codes))


# detector: held swing, Gm curve, window share

EDGE = 40e-12
PERIOD = 4e-9
FIRST_FALL = 2e-9
DETECTOR_STEP = 2.5e-12
DETECTOR_PHASES = tuple(22.5 * index for index in range(16))
REPEATS = 2
STATIC_START = 1.0e-9
STATIC_STOP = 1.8e-9
CURVE_REACH = 85.0


def reference_pwl(falls, vdd, period=PERIOD):
    points = [(0.0, vdd)]
    for fall in falls:
        rise = fall + period / 2
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def detector_circuit(session, falls, swing, vtune):
    text = bias(session, ("i_gm",))
    text += "xdut vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd\n"
    text += "xtie_ss ss_en vdd12 vss sg13g2_tiehi\n"

    # tank at 8 GHz with the trimmed swing, rising zero crossings at whole multiples of its period
    text += f"vtank_p tank_p_source 0 sin({{vdd_osc}} {swing / 2:.6g} {F_TARGET:.6g})\n"
    text += f"vtank_n tank_n_source 0 sin({{vdd_osc}} {-swing / 2:.6g} {F_TARGET:.6g})\n"
    text += "rtank_p tank_p_source tank_p 10\nrtank_n tank_n_source tank_n 10\n"

    text += f"vvtune vtune 0 {vtune:.6g}\n"
    text += f"vref ref_source 0 pwl({reference_pwl(falls, session.vdd)})\nrref ref_source ref_clk 100\n"
    text += "cw_ref ref_clk vss 30f\n"
    return text


def phase_slope(phases, values, at):
    """Slope per radian at phase at (degrees) of the sine fitted to values against phases (degrees)."""
    radians = np.radians(np.asarray(phases, dtype=float))
    values = np.asarray(values, dtype=float)
    if radians.shape != values.shape or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a sine fit needs at least three finite points")
    basis = np.column_stack([np.sin(radians), np.cos(radians), np.ones_like(radians)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(sine * np.cos(np.radians(at)) - cosine * np.sin(np.radians(at)))


def falling_zero(phases, values):
    """Phase (degrees) at which the sine fitted to values falls through zero."""
    radians = np.radians(np.asarray(phases, dtype=float))
    values = np.asarray(values, dtype=float)
    basis = np.column_stack([np.sin(radians), np.cos(radians), np.ones_like(radians)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = np.hypot(sine, cosine)
    if amplitude <= abs(offset):
        raise MeasureError("the fitted sine never crosses zero")
    shift = np.arctan2(cosine, sine)
    return float(np.degrees(np.pi - np.arcsin(-offset / amplitude) - shift))


def detector_figures(phases, held, static, mean):
    """Lock phase, held swing A, Gm curve and window share D from one point per phase.

    held is the differential voltage on the Gm pair, static its output current late in the window,
    and mean the current averaged over the whole period. The lock point is where mean falls
    through zero, and A is the slope of the held voltage there per radian, so that a detector of
    the wrong polarity gives a negative A.
    """
    phases, held, static, mean = (np.asarray(values, dtype=float) for values in (phases, held, static, mean))
    if not (phases.shape == held.shape == static.shape == mean.shape) or len(phases) < 6:
        raise MeasureError("the detector needs at least six points of each quantity")
    if not all(np.all(np.isfinite(values)) for values in (phases, held, static, mean)):
        raise MeasureError("non-finite detector point")
    lock_phase = falling_zero(phases, mean)
    amplitude = phase_slope(phases, held, lock_phase)
    kpd = -phase_slope(phases, mean, lock_phase)
    if np.ptp(static) == 0:
        raise MeasureError("the static current does not move")
    d_ratio = float(np.polyfit(static, mean, 1)[0])

    # With few phases the reach widens to a point and a half, so that the curve always has three
    distance = (phases - lock_phase + 180.0) % 360.0 - 180.0
    near = np.abs(distance) <= max(CURVE_REACH, 1.5 * 360.0 / len(phases) + 5.0)
    order = np.argsort(held[near])
    curve_held, curve_current = held[near][order], static[near][order]
    if len(curve_held) < 3 or np.any(np.diff(curve_held) <= 0):
        raise MeasureError("the held voltages near the lock point do not rise strictly")
    return {"lock_phase": lock_phase, "amplitude": amplitude, "kpd": kpd, "d_ratio": d_ratio,
            "curve": (tuple(curve_held), tuple(curve_current))}


WINDOW_BASE = (-0.3e-9, -0.05e-9)
WINDOW_POINTS = 4


def window_edges(time, current, edge, static):
    """(opening, closing) of the Gm window from the sampling edge, where the current passes half way
    between its level before the edge and static."""
    before = average(time, current, edge + WINDOW_BASE[0], edge + WINDOW_BASE[1])
    if abs(static - before) == 0:
        raise MeasureError("the window's current does not move")
    level = before + 0.5 * (static - before)
    rising = static > before
    found = []
    for start, stop, kind in ((edge, edge + STATIC_STOP, "rise" if rising else "fall"),
                              (edge + STATIC_STOP, edge + PERIOD + WINDOW_BASE[1], "fall" if rising else "rise")):
        inside = (time >= start) & (time <= stop)
        passes = crossings(time[inside], current[inside], level, kind)
        if len(passes) == 0:
            raise MeasureError(f"the window's current does not pass half way between {start:g} and {stop:g} s")
        found.append(float(passes[0] - edge))
    return found[0], found[1]


def window_figures(openings, closings):
    """Window opening (the median) and D's spread as the lowest and highest width over the mean width."""
    openings = np.asarray(openings, dtype=float)
    widths = np.asarray(closings, dtype=float) - openings
    if len(widths) < 2 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise MeasureError("the window needs at least two positive widths")
    ratios = widths / widths.mean()
    return float(np.median(openings)), (min(float(ratios.min()), 1.0), max(float(ratios.max()), 1.0))


def detector(session, swing, vtune, points=DETECTOR_PHASES, repeats=REPEATS, name="detector"):
    """The sspd against an 8 GHz tank of the trimmed swing, one point at each tank phase of points.

    Each point is held for repeats periods and read on the last. One period is enough for a detector
    whose step response is complete within its first period, which detector_step measures.
    """
    if repeats < 1:
        raise MeasureError("each detector point needs at least one period")
    sequence = [points[0]] + [phase for phase in points for _ in range(repeats)]
    falls = [FIRST_FALL + index * PERIOD + phase / 360.0 / F_TARGET for index, phase in enumerate(sequence)]
    stop = np.ceil((falls[-1] + PERIOD) / 1e-10 + 1) * 1e-10
    save = ["v(ref_clk)", "v(tank_p)", "v(tank_n)", "i(vvtune)", "v(xdut.gate_p)", "v(xdut.gate_n)"]
    waves = session.tran(name, detector_circuit(session, falls, swing, vtune), stop, DETECTOR_STEP, save,
                         maxstep=DETECTOR_STEP)
    time = waves.time
    edges = crossings(time, waves["v(ref_clk)"], session.vdd / 2, "fall")
    if len(edges) != len(falls):
        raise MeasureError(f"detector: {len(edges)} falling edges of ref_clk, {len(falls)} expected")
    rises = crossings(time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
    measured = lock.tank_phase(rises, edges)
    gate = waves["v(xdut.gate_p)"] - waves["v(xdut.gate_n)"]
    current = waves["i(vvtune)"]

    phases, held, static, mean = [], [], [], []
    for point in range(len(points)):
        index = (point + 1) * repeats
        edge = edges[index]
        following = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        phases.append(measured[index])
        held.append(average(time, gate, edge + STATIC_START, edge + STATIC_STOP))
        static.append(average(time, current, edge + STATIC_START, edge + STATIC_STOP))
        mean.append(average(time, current, edge, following))
    figures = detector_figures(phases, held, static, mean)

    # ref_clk lags its source, so the tank phase at an edge runs ahead of the placed one
    placed = [sequence[(point + 1) * repeats] for point in range(len(points))]
    figures["edge_offset"] = float(lock.circular_mean(lock.wrap(np.asarray(phases) - np.asarray(placed))))

    # the window's edges at the phases with the largest static current
    largest = np.argsort(np.abs(static))[-WINDOW_POINTS:]
    openings, closings = zip(*(window_edges(time, current, edges[(point + 1) * repeats], static[point])
                               for point in largest))
    figures["window_start"], figures["d_spread"] = window_figures(openings, closings)
    log(f"model: detector lock at {figures['lock_phase']:.1f} deg, A {figures['amplitude'] * 1e3:.1f} mV/rad, "
        f"D {figures['d_ratio']:.4f} ({figures['d_spread'][0]:.4f} to {figures['d_spread'][1]:.4f} of it), "
        f"Kpd {figures['kpd'] * 1e6:.3f} uA/rad from the mean current, window from {figures['window_start'] * 1e12:.0f} ps, "
        f"edges {figures['edge_offset']:.1f} deg after their placing")
    return figures


STEP_FLOOR = 1e-3
STEP_TAIL = 3


def step_figures(means, phases, periods, statics=None, helds=None):
    """Shares of a sampling-phase step per period after it, Kpd from its final change, and the factors of Kpd.

    means holds the mean current of each period, the first half before the step. The level before
    and the final level are each the mean of the last STEP_TAIL periods on their side. Kpd keeps the
    sign of the detector bench, positive when the current falls as the phase rises. With the static
    current of each period, D is the change of the mean over the change of the static current, the
    window share of a small phase error at the lock point. With the held voltage as well, A and Gm
    are the local ones about the lock point.
    """
    means = np.asarray(means, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if periods < STEP_TAIL or means.shape != (2 * periods,) or phases.shape != (2 * periods,):
        raise MeasureError(f"the step needs {2 * periods} periods of current and phase, at least {STEP_TAIL} a side")
    if not (np.all(np.isfinite(means)) and np.all(np.isfinite(phases))):
        raise MeasureError("non-finite current or phase in the step")

    def change(values):
        return values[-STEP_TAIL:].mean() - values[periods - STEP_TAIL:periods].mean()

    before = means[periods - STEP_TAIL:periods].mean()
    moved = change(means)
    if abs(moved) <= STEP_FLOOR * np.abs(means).max():
        raise MeasureError(f"the step moves the mean current by {moved * 1e9:.3f} nA only")
    # circular means, because a lock near 180 deg puts the two sides either side of the wrap
    step = np.radians(float(lock.wrap(lock.circular_mean(phases[periods:]) - lock.circular_mean(phases[:periods]))))
    if not abs(step) > 0:
        raise MeasureError("the measured sampling phase does not move")
    figures = {"mean": means, "shares": (means[periods:] - before) / moved, "kpd": float(-moved / step)}

    for key, values in (("static", statics), ("held", helds)):
        if values is None:
            continue
        values = np.asarray(values, dtype=float)
        if values.shape != means.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"the step needs a finite {key} value for each of its {2 * periods} periods")
        if change(values) == 0:
            raise MeasureError(f"the step does not move the {key} value")
        figures[key] = values
    if statics is not None:
        figures["d_ratio"] = float(moved / change(figures["static"]))
    if statics is not None and helds is not None:
        figures["amplitude"] = float(change(figures["held"]) / step)
        figures["gm"] = float(-change(figures["static"]) / change(figures["held"]))
    return figures


def detector_step(session, swing, vtune, lock_phase, step_deg=10.0, periods=8, settle=0, name="detector_step"):
    """The sspd's mean current per period while its sampling edge steps by step_deg about lock_phase.

    The reference's falling edges move and the tank stays, and the tank phase at each edge is
    measured, as in detector(). lock_phase places the source's edges, so a step centred on the
    measured lock takes detector()'s lock_phase less its edge_offset. settle more periods before
    the step let the deck leave its operating point and are not counted. The held voltage and the
    static current are read in each period as in detector(), for the local D, A and Gm.
    """
    offsets = [lock_phase - step_deg / 2] * (settle + periods) + [lock_phase + step_deg / 2] * periods
    falls = [FIRST_FALL + index * PERIOD + phase / 360.0 / F_TARGET for index, phase in enumerate(offsets)]
    stop = np.ceil((falls[-1] + PERIOD) / 1e-10 + 1) * 1e-10
    save = ["v(ref_clk)", "v(tank_p)", "v(tank_n)", "i(vvtune)", "v(xdut.gate_p)", "v(xdut.gate_n)"]
    waves = session.tran(name, detector_circuit(session, falls, swing, vtune), stop, DETECTOR_STEP, save,
                         maxstep=DETECTOR_STEP)
    time = waves.time
    edges = crossings(time, waves["v(ref_clk)"], session.vdd / 2, "fall")
    if len(edges) != len(falls):
        raise MeasureError(f"detector step: {len(edges)} falling edges of ref_clk, {len(falls)} expected")
    rises = crossings(time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
    phases = lock.tank_phase(rises, edges)[settle:]
    current = waves["i(vvtune)"]
    gate = waves["v(xdut.gate_p)"] - waves["v(xdut.gate_n)"]
    ends = list(edges[1:]) + [edges[-1] + PERIOD]
    if ends[-1] > time[-1]:
        raise MeasureError("the detector step ends before its last period")
    counted = list(zip(edges[settle:], ends[settle:]))
    means = [average(time, current, start, end) for start, end in counted]
    statics = [average(time, current, start + STATIC_START, start + STATIC_STOP) for start, _ in counted]
    helds = [average(time, gate, start + STATIC_START, start + STATIC_STOP) for start, _ in counted]
    figures = step_figures(means, phases, periods, statics, helds)
    log(f"model: detector step {step_deg:g} deg about {lock_phase:.1f} deg, Kpd {figures['kpd'] * 1e6:.3f} uA/rad, "
        f"D {figures['d_ratio']:.4f}, A {figures['amplitude'] * 1e3:.1f} mV/rad, Gm {figures['gm'] * 1e6:.2f} uS, "
        "shares " + ", ".join(f"{share:.3f}" for share in figures["shares"]))
    return figures


# helper pump

def pump_currents(up_on, down_on, idle):
    """(up, down) currents, each the change from idle; up sources into vtune, down sinks from it."""
    values = np.array([up_on, down_on, idle], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite pump current")
    up, down = up_on - idle, idle - down_on
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    return float(up), float(down)


def pump(session, vtune):
    found = {}
    for name, up, down in (("pump_up", 1, 0), ("pump_down", 0, 1), ("pump_idle", 0, 0)):
        text = bias(session, ("i_cp",))
        text += "xdut vdd12 vss up dn fll_en i_cp vtune charge_pump\n"
        text += f"xtie_up up vdd12 vss {'sg13g2_tiehi' if up else 'sg13g2_tielo'}\n"
        text += f"xtie_dn dn vdd12 vss {'sg13g2_tiehi' if down else 'sg13g2_tielo'}\n"
        text += "xtie_fll fll_en vdd12 vss sg13g2_tiehi\n"
        text += f"vvtune vtune 0 {vtune:.6g}\n"
        # ngspice reports the current into the source's positive node, which the pump sources
        found[name] = session.op(name, text, ["i(vvtune)"])["i(vvtune)"]
    up, down = pump_currents(found["pump_up"], found["pump_down"], found["pump_idle"])
    log(f"model: pump up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA at {vtune:.3f} V")
    return up, down


# dead zones of the helper PFD

ZONE_GRID = {False: np.arange(40e-12, 420e-12, 30e-12), True: np.arange(250e-12, 900e-12, 40e-12)}
ZONE_RESOLUTION = 5e-12
ZONE_WARMUP = 1
ZONE_EDGE = 50e-12
ZONE_WINDOW = 1e-9

# dz_wide changes this long after a probe's sampling edge, when that probe's pulses and reset are over
# and the RC nodes sit discharged, so the next probe sees the new width settled
ZONE_SELECT_DELAY = 2.5e-9


def zone_stimulus(errors, vdd):
    """PWL of ref_clk and fdiv, one phase error a cycle after the zero-error warm-up cycles."""
    reference, divided = [(0.0, vdd)], [(0.0, 0.0)]

    def step(points, time, level):
        points.append((time - ZONE_EDGE / 2, points[-1][1]))
        points.append((time + ZONE_EDGE / 2, level))

    for index, error in enumerate([0.0] * ZONE_WARMUP + list(errors)):
        edge = FIRST_FALL + index * PERIOD
        step(reference, edge, 0.0)
        step(reference, edge + PERIOD / 2, vdd)
        step(divided, edge + error, vdd)
        step(divided, edge + error + PERIOD / 2, 0.0)
    text = [" ".join(f"{time:.6e} {level:.4g}" for time, level in points) for points in (reference, divided)]
    return text[0], text[1], FIRST_FALL + (ZONE_WARMUP + len(errors)) * PERIOD


def zone_select(widths, vdd):
    """PWL of dz_wide for one width a probe cycle; the warm-up cycles take the first probe's width."""
    levels = [vdd if wide else 0.0 for wide in widths]
    points = [(0.0, levels[0])]
    for index, (before, after) in enumerate(zip(levels[:-1], levels[1:])):
        if after != before:
            change = FIRST_FALL + (ZONE_WARMUP + index) * PERIOD + ZONE_SELECT_DELAY
            points += [(change - ZONE_EDGE / 2, before), (change + ZONE_EDGE / 2, after)]
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def bias_state(session, vtune):
    """.ic lines for the nodes of ptat_bias and the pump, from an operating point of the two alone."""
    path = session.folder / "zone_bias.raw"
    path.unlink(missing_ok=True)
    text = bias(session, ("i_cp",)) + "xpump vdd12 vss up dn fll_en i_cp vtune charge_pump\n"
    text += "xtie_up up vdd12 vss sg13g2_tielo\nxtie_dn dn vdd12 vss sg13g2_tielo\nxtie_fll fll_en vdd12 vss sg13g2_tiehi\n"
    text += f"vvtune vtune 0 {vtune:.6g}\n"
    session.run("zone_bias", text, ["op", f"write {path.name}"])
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"zone_bias: {error}") from None
    names = [name for name in vectors if name.startswith(("v(xbias.", "v(xpump.", "v(i_")) and "#" not in name]
    if "v(i_cp)" not in names:
        raise SimulationError("zone_bias: the operating point has no i_cp")
    return ".ic " + " ".join(f"{name}={vectors[name][0]:.6g}" for name in names) + "\n"


def zone_circuit(session, errors, wide, vtune, state=""):
    """The zone deck for errors, with one width for every probe (wide a bool) or one width a probe (a list)."""
    reference, divided, stop = zone_stimulus(errors, session.vdd)
    text = bias(session, ("i_cp",)) + state
    text += f"vref_source ref_source 0 pwl({reference})\nrref ref_source ref_clk 100\n"
    text += f"vdiv_source div_source 0 pwl({divided})\nrdiv div_source fdiv 100\n"
    if isinstance(wide, (bool, np.bool_)):
        text += f"xtie_wide dz_wide vdd12 vss {'sg13g2_tiehi' if wide else 'sg13g2_tielo'}\n"
    else:
        if len(wide) != len(errors):
            raise MeasureError(f"{len(wide)} zone widths for {len(errors)} probes")
        text += f"vwide_source wide_source 0 pwl({zone_select(wide, session.vdd)})\nrwide wide_source dz_wide 100\n"
    text += "xdut vdd12 vss ref_clk fdiv dz_wide up dn pfd_dz\n"
    text += "xpump vdd12 vss up dn fll_en i_cp vtune charge_pump\nxtie_fll fll_en vdd12 vss sg13g2_tiehi\n"

    # The pump works into a held vtune. With the filter there instead, its node floats in DC, and
    # an .ic on it leaves ptat_bias without an operating point at the slow corner.
    text += f"vvtune vtune 0 {vtune:.6g}\n"
    text += ("xcatch_up caught_up caught_up_bar up vdd12 catch_reset vdd12 vss sg13g2_dfrbp_1\n"
             "xcatch_dn caught_dn caught_dn_bar dn vdd12 catch_reset vdd12 vss sg13g2_dfrbp_1\n"
             "xcatch_reset catch_reset vdd12 vss sg13g2_tiehi\n"
             "xload_ref ref_clk_bar ref_clk vdd12 vss sg13g2_inv_1\n"
             "xload_div fdiv_bar fdiv vdd12 vss sg13g2_inv_1\n")
    return text, stop


def fired(time, up, dn, level, errors):
    """For each probe cycle, whether a pump pulse of the right sign started in it. A wrong sign is an error."""
    up_starts = [start for start, _ in pulses(time, up, level)]
    dn_starts = [start for start, _ in pulses(time, dn, level)]
    if time[-1] < FIRST_FALL + (ZONE_WARMUP + len(errors) - 0.5) * PERIOD:
        raise MeasureError("the run ends before its last cycle")
    result = []
    for index, error in enumerate(errors):
        begin = FIRST_FALL + (ZONE_WARMUP + index) * PERIOD - ZONE_WINDOW
        end = begin + PERIOD
        ups = any(begin <= start < end for start in up_starts)
        downs = any(begin <= start < end for start in dn_starts)
        if (error > 0 and downs) or (error < 0 and ups):
            raise MeasureError(f"pump pulse of the wrong sign at {error * 1e12:.0f} ps")
        result.append(ups or downs)
    return result


def zone_edge(errors, firing):
    """(largest silent, smallest firing) error magnitude, from probes of one sign."""
    magnitudes = np.abs(np.asarray(errors, dtype=float))
    firing = np.asarray(firing, dtype=bool)
    if not firing.any():
        raise MeasureError(f"no pump pulse up to {magnitudes.max() * 1e12:.0f} ps")
    first = magnitudes[firing].min()
    silent = magnitudes[~firing & (magnitudes < first)]
    return (float(silent.max()) if len(silent) else 0.0), float(first)


def zone_fifths(low, high, resolution=ZONE_RESOLUTION):
    """Points inside (low, high) where cutting it into fifths, and those into fifths, first gives steps within resolution."""
    parts = 1
    while (high - low) / parts > resolution * (1 + 1e-9):
        parts *= 5
    return [low + (high - low) * index / parts for index in range(1, parts)]


def zone_magnitudes(grid, resolution=ZONE_RESOLUTION):
    """(above, below): the error magnitudes on which a zone's search can end, from the grid's first point up and below it.

    A coarse pass over the grid, then rounds that cut the bracket into fifths until it is within
    resolution, end on one of these points whenever a larger error never fires less, so a
    bisection over them ends on the same point with far fewer probes.
    """
    grid = sorted(float(value) for value in grid)
    above = list(grid)
    for low, high in zip(grid[:-1], grid[1:]):
        above += zone_fifths(low, high, resolution)
    return sorted(above), zone_fifths(0.0, grid[0], resolution)


class ZoneSearch:
    """Bisection for the smallest firing error of one width and sign, over zone_magnitudes of its grid."""

    def __init__(self, wide, sign):
        self.wide, self.sign = wide, sign
        self.above, self.below = zone_magnitudes(ZONE_GRID[wide])
        self.points = self.above
        self.silent, self.firing = -1, len(self.points)
        self.probes = []
        self.entered_below = False

    def next(self):
        """The signed error to probe next, or None once the bracket is closed."""
        if self.firing - self.silent > 1:
            return self.sign * self.points[(self.silent + self.firing) // 2]
        if self.firing == len(self.points):
            raise MeasureError(f"no pump pulse up to {self.points[-1] * 1e12:.0f} ps")

        # The grid's first point fires, so the zone lies below the grid
        if self.firing == 0 and not self.entered_below and self.below:
            self.entered_below = True
            self.points = self.below + [self.points[0]]
            self.silent, self.firing = -1, len(self.below)
            return self.next()
        return None

    def record(self, error, fire):
        index = self.points.index(abs(error))
        if fire:
            self.firing = index
        else:
            self.silent = index
        self.probes.append((error, fire))

    def edge(self):
        return zone_edge(*zip(*self.probes))


def dead_zones(session, vtune):
    """Dead zone of each width and sign, as the smallest error that fires the pump, to ZONE_RESOLUTION."""
    # ptat_bias and the PFD's flip-flops together have no operating point by Newton's method at the
    # slow corner, so each run starts from the bias found alone and skips the operating point.
    state = bias_state(session, vtune)

    # Every run probes each unfinished search once, the narrow zone's first, and switches dz_wide
    # between them.
    searches = [ZoneSearch(wide, sign) for wide in (False, True) for sign in (1, -1)]
    for round_index in range(24):
        probes = [(search, error) for search in searches if (error := search.next()) is not None]
        if not probes:
            break
        errors = [error for _, error in probes]
        widths = [search.wide for search, _ in probes]
        text, stop = zone_circuit(session, errors, widths if len(set(widths)) > 1 else widths[0], vtune, state)
        waves = session.tran(f"zone_{round_index}", text, stop, 5e-12, ["v(up)", "v(dn)"], maxstep=50e-12, uic=True)
        for (search, error), fire in zip(probes, fired(waves.time, waves["v(up)"], waves["v(dn)"], session.vdd / 2,
                                                       errors)):
            search.record(error, fire)
    else:
        raise MeasureError(f"the dead zones did not narrow to {ZONE_RESOLUTION * 1e12:.0f} ps")

    zones = {}
    for search in searches:
        zones[(search.wide, "lead" if search.sign > 0 else "lag")] = search.edge()[1]
    for wide, tag in ((False, "narrow"), (True, "wide")):
        log(f"model: {tag} dead zone {zones[(wide, 'lead')] * 1e12:.0f} ps late, "
            f"{zones[(wide, 'lag')] * 1e12:.0f} ps early")
    return zones


# loop filter

FILTER_START = 1e4
FILTER_STOP = 1e9


def filter_values(frequencies, admittance):
    """R, C1 and C2 from the admittance Y = s C2 + s C1 / (1 + s R C1), fitted by least squares.

    Multiplying out gives Y = s (C1 + C2) + s^2 R C1 C2 - s R C1 Y, which is linear in the three
    products, so the fit needs no starting guess.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.shape != admittance.shape or len(frequencies) < 4:
        raise MeasureError("the filter fit needs at least four frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise MeasureError("non-finite filter admittance")
    s = 2j * np.pi * frequencies
    # each row weighted by 1 / |Y|, so that the decades below the zero count as much as those above
    weight = 1 / np.abs(admittance)
    columns = np.column_stack([s, s ** 2, -s * admittance]) * weight[:, None]
    scale = np.abs(columns).max(axis=0)
    matrix = np.vstack([(columns / scale).real, (columns / scale).imag])
    target = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    total, product, time_constant = solution / scale
    c2 = product / time_constant
    c1 = total - c2
    r = time_constant / c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the filter fit gives no passive network (R {r:g}, C1 {c1:g}, C2 {c2:g})")
    model = s * c2 + s * c1 / (1 + s * r * c1)
    misfit = np.max(np.abs(model - admittance) / np.abs(admittance))
    if misfit > 0.05:
        raise MeasureError(f"the filter departs {misfit * 100:.1f}% from R, C1 and C2")
    return float(r), float(c1), float(c2)


def read_admittance(path):
    """(frequency, admittance into the filter) from wrdata of the AC source's current."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"loop filter AC: {error}") from None
    if table.shape[1] != 3 or len(table) < 4:
        raise SimulationError(f"loop filter AC: {table.shape} table, three columns expected")
    # the source's current flows out of the filter, so the admittance is its negative
    return table[:, 0], -(table[:, 1] + 1j * table[:, 2])


def loop_filter(session, vtune):
    text = bias(session, ())
    text += "xdut vdd12 vss vtune v_preset preset loop_filter\nxtie_preset preset vdd12 vss sg13g2_tielo\n"
    text += f"vac vtune 0 dc {vtune:.6g} ac 1\n"
    path = session.folder / "loop_filter_ac.txt"
    path.unlink(missing_ok=True)
    session.run("loop_filter_ac", text, [f"ac dec 10 {FILTER_START:g} {FILTER_STOP:g}", f"wrdata {path.name} i(vac)"])
    if not path.exists():
        raise SimulationError("loop filter AC: no table was written")
    r, c1, c2 = filter_values(*read_admittance(path))
    log(f"model: filter R {r / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    return r, c1, c2
