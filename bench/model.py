"""Model bench: the block figures at the corner of the run, then the phase-domain loop built from them."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from model import acquisition, coldstart, handover, loop, spread
from model.detector import response_from_shares
from model.parameters import GmCurve, Parameters

from . import amp, blocks, oscillator, trim
from .measure import MeasureError

# amp_detect's threshold, found by halving the middle range of swings down to a bracket of 12.5 mV.
# Its ends are run only when every decision falls to one side, and beyond them the amp bench's whole
# range is searched in the same way.
THRESHOLD_RANGE = (0.85, 0.95)
THRESHOLD_RESOLUTION = 12.5e-3

# The sspd's held common mode leaves its operating point over some periods, so the step waits
STEP_SETTLE = 2
STEP_PERIODS = 5

# A detector that keeps more than this share of a step past its first period is measured again with
# every phase held for two periods and a longer step
MEMORY_TOLERANCE = 0.01
HELD_STEP_PERIODS = 8

RPPD_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"


def amp_threshold(session):
    """(threshold, bracket width) of amp_detect, in V of tank swing peak differential."""
    done = []

    def high_at(source):
        (point,) = amp.simulate(session, f"threshold{len(done)}", [source])
        done.append(point)
        return point[2]

    def search(low, high):
        while high - low > THRESHOLD_RESOLUTION * (1 + 1e-6):
            middle = round((low + high) / 2, 6)
            if high_at(middle):
                high = middle
            else:
                low = middle
        return low, high

    low, high = search(*THRESHOLD_RANGE)
    run = [point[0] for point in done]
    if low not in run and high_at(low) and not high_at(amp.FIRST_LOW):
        search(amp.FIRST_LOW, low)
    elif high not in run and not high_at(high) and high_at(amp.FIRST_HIGH):
        search(high, amp.FIRST_HIGH)
    measured_low, measured_high = amp.bracket([(point[1], point[2]) for point in done])
    threshold = (measured_low + measured_high) / 2
    log(f"model: amp_detect asserts between {measured_low:.4f} and {measured_high:.4f} V")
    return threshold, measured_high - measured_low


def detector_figures(session, swing, vtune, points=blocks.DETECTOR_PHASES):
    """The detector over a turn of phases and its step about the lock point, each phase held for one period.

    The step tells how much of a sample the detector keeps. If that is more than MEMORY_TOLERANCE,
    one period per phase would read the points with part of their neighbours, so both decks are run
    again with every phase held for two periods.
    """
    detector = blocks.detector(session, swing, vtune, points, repeats=1)
    step = blocks.detector_step(session, swing, vtune, detector["lock_phase"] - detector["edge_offset"],
                                periods=STEP_PERIODS, settle=STEP_SETTLE)
    if np.max(np.abs(np.asarray(step["shares"]) - 1)) <= MEMORY_TOLERANCE:
        return detector, step
    log("model: the detector keeps part of a step past its first period, so its decks run again "
        "with two periods a phase")
    detector = blocks.detector(session, swing, vtune, points, repeats=blocks.REPEATS, name="detector_held")
    step = blocks.detector_step(session, swing, vtune, detector["lock_phase"] - detector["edge_offset"],
                                periods=HELD_STEP_PERIODS, settle=STEP_SETTLE, name="detector_step_held")
    return detector, step


def amplitude_spread(swings, tail, threshold, bracket, target=oscillator.SWING_TARGET):
    """A's spread after trim: one tail code step plus the detector's offset from the target and half its bracket."""
    table = blocks.swing_table(swings)
    above = min(tail + 1, len(table) - 1)
    below = above - 1
    code_step = (table[above] - table[below]) / table[tail]
    width = code_step + (abs(threshold - target) + bracket / 2) / target
    return 1 - width, 1 + width


def rppd_ratio_spread(pdk_root=None):
    """Gm R spread as a ratio of two like rppd resistors: the kit's mismatch of one, times the root of two.

    The corner's own sheet resistance (rsh_rppd of res_typ, res_wcs or res_bcs) moves both
    resistors together and is already in the run.
    """
    root = Path(pdk_root or os.environ["PDK_ROOT"])
    text = (root / RPPD_MISMATCH).read_text()
    block = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S)
    if not block:
        raise MeasureError("the kit's mismatch library has no rppd")
    found = re.search(r"^\+\s*smm_rsh\s*=\s*([0-9.eE+-]+)", block[0], re.M)
    if not found:
        raise MeasureError("the kit's rppd has no smm_rsh")
    width = np.sqrt(2) * float(found[1]) / 100
    return 1 - width, 1 + width


def log(text):
    print(text, file=sys.stderr)


def step_gain(detector, step):
    """(A, Gm curve) for the model, both from the detector's step about the lock point.

    A whole-turn sine reads the held slope low wherever the held curve is flat-topped, so A is
    the step's. The turn's large-signal curve keeps its shape and is scaled so that its slope at
    the zero is the step's Gm, which makes the model's A Gm D the step's Kpd.
    """
    amplitude, gm = step["amplitude"], step["gm"]
    if not (np.isfinite(amplitude) and amplitude > 0 and np.isfinite(gm) and gm > 0):
        raise MeasureError(f"the step gives A {amplitude!r} V/rad and Gm {gm!r} S")
    held, current = detector["curve"]
    curve = GmCurve(held, current)
    scale = gm / curve.transconductance()
    if not scale > 0:
        raise MeasureError("the detector's curve and its step disagree in sign")
    return float(amplitude), GmCurve(tuple(held), tuple(np.asarray(current, dtype=float) * scale))


def parameters(oscillator_figures, detector, step, pump, zones, filter_values, amplitude_spread_pair, gm_r_spread):
    r, c1, c2 = filter_values
    amplitude, gm_curve = step_gain(detector, step)
    return Parameters(
        kvco=oscillator_figures["kvco"],
        amplitude=amplitude,
        gm_curve=gm_curve,
        d_ratio=step["d_ratio"],
        r=r, c1=c1, c2=c2,
        pump_up=pump[0], pump_down=pump[1],
        dz_narrow_lead=zones[(False, "lead")], dz_narrow_lag=zones[(False, "lag")],
        dz_wide_lead=zones[(True, "lead")], dz_wide_lag=zones[(True, "lag")],
        vtune_lock=oscillator_figures["vtune_lock"],
        spread={"kvco": oscillator_figures["kvco_spread"],
                "amplitude": amplitude_spread_pair,
                "d_ratio": detector["d_spread"],
                "gm": gm_r_spread},
        response=response_from_shares(step["shares"]),
        window_start=detector["window_start"],
    )


def figures(params):
    low, high = spread.bandwidth_extremes(params)
    return {
        "bw_mhz": loop.unity_gain_frequency(params) / 1e6,
        "bw_3db_mhz": loop.closed_loop_bandwidth(params) / 1e6,
        "pm_deg": loop.phase_margin(params),
        "bw_stack_min_mhz": low / 1e6,
        "bw_stack_max_mhz": high / 1e6,
        "handover_exits": float(handover.exits(params)),
        "handover_margin_ps": handover.margin(params) * 1e12,
    }


def window_figures(params):
    """Bandwidth and margin with Kvco at each end of its spread over the lock window, the rest as measured."""
    ends = [params.scaled(kvco=factor) for factor in params.spread["kvco"]]
    bandwidths = [loop.unity_gain_frequency(end) / 1e6 for end in ends]
    return {"bw_window_min_mhz": min(bandwidths), "bw_window_max_mhz": max(bandwidths),
            "pm_window_min_deg": min(loop.phase_margin(end) for end in ends)}


def block_figures(params, oscillator):
    return {
        "kvco_mhz_per_v": params.kvco / 1e6,
        "kvco_plain_mhz_per_v": oscillator["kvco_plain"] / 1e6,
        "kvco_spread_low": oscillator["kvco_spread"][0],
        "kvco_spread_high": oscillator["kvco_spread"][1],
        "vtune_lock_v": params.vtune_lock,
        "vtune_plain_v": oscillator["vtune_plain"],
        "step_residual_mhz": oscillator["step_residual"] / 1e6,
        "sampling_shift_mhz": oscillator["sampling_shift"] / 1e6,
        "window_low_v": oscillator["window"][0],
        "window_high_v": oscillator["window"][1],
        "band": float(oscillator["band"]),
        "tail_code": float(oscillator["tail"]),
        "swing_vpk": oscillator["swing"],
        "swing_plain_vpk": oscillator["swing_plain"],
        "held_swing_v": params.amplitude,
        "gm_us": params.gm * 1e6,
        "d_ratio": params.d_ratio,
        "kpd_ua_per_rad": params.kpd * 1e6,
        "pump_up_ua": params.pump_up * 1e6,
        "pump_down_ua": params.pump_down * 1e6,
        "dz_narrow_ps": min(params.dz_narrow_lead, params.dz_narrow_lag) * 1e12,
        "dz_wide_ps": min(params.dz_wide_lead, params.dz_wide_lag) * 1e12,
        "window_start_ps": params.window_start * 1e12,
        "first_share": params.response[0],
        "amplitude_spread_pct": 100 * (params.spread["amplitude"][1] - 1),
        "d_spread_low_pct": 100 * (params.spread["d_ratio"][0] - 1),
        "d_spread_high_pct": 100 * (params.spread["d_ratio"][1] - 1),
        "gm_r_spread_pct": 100 * (params.spread["gm"][1] - 1),
        "r_kohm": params.r / 1e3,
        "c1_pf": params.c1 * 1e12,
        "c2_pf": params.c2 * 1e12,
    }


def amp_high_table(decisions, codes=2 ** oscillator.TAIL_BITS):
    """amp_high by tail code for the plant, 1 or 0 where TRIM read it and None elsewhere."""
    unknown = [code for code in decisions if not 0 <= code < codes]
    if unknown:
        raise MeasureError(f"TRIM read amp_high at codes {unknown}, outside the tail codes")
    return tuple(int(decisions[code]) if code in decisions else None for code in range(codes))


def plant(params, oscillator_figures, threshold):
    """The logic's plant at this corner, from the measured bands, swings, gains and zones, and TRIM's decisions."""
    return {
        "band_hz": oscillator_figures["bands"],
        "kvco_hz_per_v": params.kvco,
        "tail_push_hz_per_code": oscillator_figures["tail_push"],
        "swing_v_by_code": blocks.swing_table(oscillator_figures["swings"]),
        "amp_threshold_v": threshold,
        "amp_high_by_code": amp_high_table(oscillator_figures["trim"]["decisions"]),
        "helper_tau_s": acquisition.helper_time_constant(params),
        "ss_tau_s": acquisition.subsampler_time_constant(params),
        "ss_lock_range_hz": acquisition.lock_range(params),
        "dz_narrow_s": min(params.dz_narrow_lead, params.dz_narrow_lag),
        "dz_wide_s": min(params.dz_wide_lead, params.dz_wide_lag),
    }


def trim_figures(trimmed):
    """TRIM's outcome, the settled swings that bracket amp_detect's trip, and the swing left above it."""
    final, swings = trimmed["final"], trimmed["swings"]
    result = {
        "trim_code": float(final),
        "trim_amp_fail": float(trimmed["amp_fail"]),
        "trim_swing_v": trimmed["swing"],
        "trim_swing_error_pct": 100 * (trimmed["swing"] / oscillator.SWING_TARGET - 1),
        "trim_ns": trimmed["ns"],
    }

    # The trip lies between the highest code that read low and the code TRIM keeps. A search that
    # never read low below its code has no lower bracket, and that figure is left out.
    low = [code for code, high in trimmed["decisions"].items() if not high and code < final]
    if low:
        result["trim_below_error_pct"] = 100 * (swings[max(low)] / oscillator.SWING_TARGET - 1)
    top = blocks.swing_table(swings)[trimmed["tail_max"]]
    result["trim_headroom_pct"] = 100 * (top / trimmed["swing"] - 1)
    return result


def check_trim(start, trimmed, name):
    """The logic's TRIM, fed the transistors' decisions, must leave their code and fail where they failed."""
    failed = start.state == "AMP_FAIL"
    if start.tail != trimmed["final"] or failed != trimmed["amp_fail"]:
        raise MeasureError(f"{name}: the logic left tail {start.tail} in {start.state}, but TRIM on transistors "
                           f"reached {trimmed['final']}{' in AMP_FAIL' if trimmed['amp_fail'] else ''}")


def follows_trim(table, trimmed):
    """Whether TRIM's search, reading amp_high from the table, ends where it ended on transistors."""
    def high_at(code):
        if table[code] is None:
            raise KeyError(code)
        return table[code]

    try:
        found = trim.successive_approximation(high_at, trimmed["tail_max"], trimmed["first"])
    except KeyError:
        return False
    return (found.final, found.amp_fail) == (trimmed["final"], trimmed["amp_fail"])


def cold_start_figures(plant_parameters, trimmed):
    """Cold start with the logic in Icarus, and the case where every band is out of reach."""

    # A verify that reads low at a code that read high earlier in TRIM, below the clamp, has no
    # table by code that ends there. The logic would then search on into codes never read, so we
    # run neither start and both rows read as not measured.
    if not follows_trim(plant_parameters["amp_high_by_code"], trimmed):
        print("model: TRIM's decisions by code do not lead the logic's search to where it ended on transistors, "
              "so the cold starts with the logic are not run", file=sys.stderr)
        return {}
    normal = coldstart.run(plant_parameters)
    blocked = coldstart.run(plant_parameters, no_band=True)
    print(f"model: cold start ends in {normal.state} after {normal.cold_start_us} us on band {normal.band}, "
          f"tail {normal.tail}; with every band out of reach it ends in {blocked.state}", file=sys.stderr)
    check_trim(normal, trimmed, "cold start")
    check_trim(blocked, trimmed, "start with every band out of reach")
    result = {"noband_flagged": float(blocked.no_band_flagged and blocked.cold_start_us is None)}

    # A start that never locks has no time to print, so its row reads as not measured
    if normal.cold_start_us is not None:
        result["cold_start_us"] = normal.cold_start_us
    return result


def run(session):
    oscillator_figures = blocks.oscillator_gain(session)
    swing, vtune = oscillator_figures["swing"], oscillator_figures["vtune_lock"]
    detector, step = detector_figures(session, swing, vtune)
    threshold, bracket = amp_threshold(session)
    pump = blocks.pump(session, vtune)
    zones = blocks.dead_zones(session, vtune)
    filter_values = blocks.loop_filter(session, vtune)

    params = parameters(oscillator_figures, detector, step, pump, zones, filter_values,
                        amplitude_spread(oscillator_figures["swings"], oscillator_figures["tail"], threshold, bracket),
                        rppd_ratio_spread())
    result = block_figures(params, oscillator_figures)
    result.update(trim_figures(oscillator_figures["trim"]))

    # the detector's figures over the whole turn and about the lock point, side by side
    result["d_turn_ratio"] = detector["d_ratio"]
    result["held_swing_turn_v"] = detector["amplitude"]
    result["gm_turn_us"] = GmCurve(*detector["curve"]).transconductance() * 1e6
    result["kpd_mean_ua_per_rad"] = detector["kpd"] * 1e6
    result["kpd_step_ua_per_rad"] = step["kpd"] * 1e6
    result["held_swing_step_v"] = step["amplitude"]
    result["gm_step_us"] = step["gm"] * 1e6
    result["amp_threshold_v"] = threshold
    result.update(figures(params))
    result.update(window_figures(params))
    print(f"model: bandwidth {result['bw_mhz']:.3f} MHz, margin {result['pm_deg']:.1f} deg, over the lock window "
          f"{result['bw_window_min_mhz']:.3f} to {result['bw_window_max_mhz']:.3f} MHz and "
          f"{result['pm_window_min_deg']:.1f} deg, stack {result['bw_stack_min_mhz']:.3f} to "
          f"{result['bw_stack_max_mhz']:.3f} MHz", file=sys.stderr)
    result.update(cold_start_figures(plant(params, oscillator_figures, threshold), oscillator_figures["trim"]))
    result["cpu_min"] = session.cpu_minutes()
    return result
