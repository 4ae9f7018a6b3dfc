"""Model bench: the block figures at the corner of the run, then the phase-domain loop built from them."""

import sys

from model import handover, loop, spread
from model.parameters import GmCurve, Parameters

from . import blocks

# Spreads of the trimmed and ratioed factors. One corner run cannot show them, so they are the
# tolerances that the trims and resistor ratios are designed to (amplitude trim, duty-corrected
# hold window, Gm R as a ratio of like rppd resistors). Kvco's spread is measured in the run.
AMPLITUDE_SPREAD = 0.03
WINDOW_SPREAD = 0.03
GM_R_SPREAD = 0.02


def parameters(oscillator, detector, pump, zones, filter_values):
    r, c1, c2 = filter_values
    held, current = detector["curve"]
    return Parameters(
        kvco=oscillator["kvco"],
        amplitude=detector["amplitude"],
        gm_curve=GmCurve(held, current),
        d_ratio=detector["d_ratio"],
        r=r, c1=c1, c2=c2,
        pump_up=pump[0], pump_down=pump[1],
        dz_narrow_lead=zones[(False, "lead")], dz_narrow_lag=zones[(False, "lag")],
        dz_wide_lead=zones[(True, "lead")], dz_wide_lag=zones[(True, "lag")],
        vtune_lock=oscillator["vtune_lock"],
        spread={"kvco": oscillator["kvco_spread"],
                "amplitude": (1 - AMPLITUDE_SPREAD, 1 + AMPLITUDE_SPREAD),
                "d_ratio": (1 - WINDOW_SPREAD, 1 + WINDOW_SPREAD),
                "gm": (1 - GM_R_SPREAD, 1 + GM_R_SPREAD)},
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
    }


def block_figures(params, oscillator):
    return {
        "kvco_mhz_per_v": params.kvco / 1e6,
        "kvco_spread_low": oscillator["kvco_spread"][0],
        "kvco_spread_high": oscillator["kvco_spread"][1],
        "vtune_lock_v": params.vtune_lock,
        "band": float(oscillator["band"]),
        "tail_code": float(oscillator["tail"]),
        "swing_vpk": oscillator["swing"],
        "held_swing_v": params.amplitude,
        "gm_us": params.gm * 1e6,
        "d_ratio": params.d_ratio,
        "kpd_ua_per_rad": params.kpd * 1e6,
        "pump_up_ua": params.pump_up * 1e6,
        "pump_down_ua": params.pump_down * 1e6,
        "dz_narrow_ps": min(params.dz_narrow_lead, params.dz_narrow_lag) * 1e12,
        "dz_wide_ps": min(params.dz_wide_lead, params.dz_wide_lag) * 1e12,
        "r_kohm": params.r / 1e3,
        "c1_pf": params.c1 * 1e12,
        "c2_pf": params.c2 * 1e12,
    }


def run(session):
    oscillator = blocks.oscillator_gain(session)
    detector = blocks.detector(session, oscillator["swing"], oscillator["vtune_lock"])
    pump = blocks.pump(session, oscillator["vtune_lock"])
    zones = blocks.dead_zones(session)
    filter_values = blocks.loop_filter(session, oscillator["vtune_lock"])

    params = parameters(oscillator, detector, pump, zones, filter_values)
    result = block_figures(params, oscillator)
    result["kpd_mean_ua_per_rad"] = detector["kpd"] * 1e6
    result.update(figures(params))
    result["cpu_min"] = session.cpu_minutes()
    print(f"model: bandwidth {result['bw_mhz']:.3f} MHz, margin {result['pm_deg']:.1f} deg", file=sys.stderr)
    return result
