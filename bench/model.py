"""Model bench: the block figures at the corner of the run, then the phase-domain loop built from them."""

import re
import sys

from model import acquisition, coldstart, handover, loop, noise, spread
from model.parameters import GmCurve, Parameters

from . import blocks, oscillator
from . import noise as noise_inputs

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
        "handover_margin_ps": handover.margin(params) * 1e12,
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


def jitter_figures(session, params, oscillator_figures):
    """Integrated jitter and each block's share, an estimate from the oscillator's ISF and .noise of the blocks."""
    band, tail, vtune = oscillator_figures["band"], oscillator_figures["tail"], params.vtune_lock
    isf = noise_inputs.impulse_sensitivity(session, band, tail, vtune)
    sources = noise_inputs.noise_sources(session, band, tail, vtune, isf, params.d_ratio)
    terms = {"f_out_hz": params.f_out, "kpd_a_per_rad": params.kpd}
    gain = lambda f: loop.open_loop_gain(params, f)
    noise.write_csv(session.folder / "phase_noise.csv", *noise.phase_noise(terms, sources, gain))
    found = noise.jitter(terms, sources, gain)
    result = {"jitter_fs": found["jitter_fs"]}
    for block, share in sorted(found["share_pct"].items()):
        result[f"noise_share_{re.sub(r'[^a-z0-9]+', '_', block.lower())}_pct"] = share
    return result


def plant(params, oscillator_figures):
    """The logic's plant at this corner, from the measured bands, swings, gains and zones."""
    return {
        "band_hz": oscillator_figures["bands"],
        "kvco_hz_per_v": params.kvco,
        "tail_push_hz_per_code": oscillator_figures["tail_push"],
        "swing_v_by_code": blocks.swing_table(oscillator_figures["swings"]),
        "amp_threshold_v": oscillator.SWING_TARGET,
        "helper_tau_s": acquisition.helper_time_constant(params),
        "ss_tau_s": acquisition.subsampler_time_constant(params),
        "ss_lock_range_hz": acquisition.lock_range(params),
        "dz_narrow_s": min(params.dz_narrow_lead, params.dz_narrow_lag),
        "dz_wide_s": min(params.dz_wide_lead, params.dz_wide_lag),
    }


def cold_start_figures(plant_parameters):
    """Cold start with the logic in Icarus, and the case where every band is out of reach."""
    normal = coldstart.run(plant_parameters)
    blocked = coldstart.run(plant_parameters, no_band=True)
    print(f"model: cold start ends in {normal.state} after {normal.cold_start_us} us on band {normal.band}, "
          f"tail {normal.tail}; with every band out of reach it ends in {blocked.state}", file=sys.stderr)
    result = {"noband_flagged": float(blocked.no_band_flagged and blocked.cold_start_us is None)}

    # A start that never locks has no time to print, so its row reads as not measured
    if normal.cold_start_us is not None:
        result["cold_start_us"] = normal.cold_start_us
    return result


def run(session):
    oscillator = blocks.oscillator_gain(session)
    detector = blocks.detector(session, oscillator["swing"], oscillator["vtune_lock"])
    pump = blocks.pump(session, oscillator["vtune_lock"])
    zones = blocks.dead_zones(session, oscillator["vtune_lock"])
    filter_values = blocks.loop_filter(session, oscillator["vtune_lock"])

    params = parameters(oscillator, detector, pump, zones, filter_values)
    result = block_figures(params, oscillator)
    result["kpd_mean_ua_per_rad"] = detector["kpd"] * 1e6
    result.update(figures(params))
    result.update(cold_start_figures(plant(params, oscillator)))
    result.update(jitter_figures(session, params, oscillator))
    result["cpu_min"] = session.cpu_minutes()
    print(f"model: bandwidth {result['bw_mhz']:.3f} MHz, margin {result['pm_deg']:.1f} deg", file=sys.stderr)
    return result
