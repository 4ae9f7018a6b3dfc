"""The phase-domain model against the transistor loop over the restarted leg's 10 degree step."""

import sys

import numpy as np

from model import loop as model_loop
from model.parameters import GmCurve, Parameters

from . import blocks, lock, oscillator
from .deck import F_REF, F_TARGET

STEP_DEG = 10.0

# A wrapped tank phase is at most 1 / (2 f_out) = 62.5 ps of timing error at the PFD, far inside
# the wide dead zone (near 500 ps at tt) that the loop deck selects, so the helper pump never
# fires in this comparison. We skip the zone runs to save CPU and set every zone to a whole
# reference period, which the model's helper can never clear either.
ZONE = 1 / F_REF


def log(text):
    print(text, file=sys.stderr)


def mismatch_pct(transistors, model, step=STEP_DEG):
    """Largest |transistors - model| over the edges, in percent of the step; both in degrees of tank phase."""
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.shape != model.shape or transistors.ndim != 1 or len(transistors) < 2:
        raise ValueError(f"traces of {transistors.shape} and {model.shape} edges cannot be compared")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise ValueError("a trace holds a non-finite phase")
    return float(100.0 * np.max(np.abs(lock.wrap(transistors - model))) / step)


def block_parameters(session, band, tail, vtune, points=blocks.DETECTOR_PHASES):
    """Model parameters from the blocks at this corner, measured at the loop's band, tail and lock vtune.

    The model's oscillator is referenced to the loop's tuning fit. The fit puts 8 GHz exactly at
    the restart vtune, so that vtune is the model's lock vtune and the model's frequency there is
    the fit's. Kvco away from it is the tuning deck's local slope, not the fit's.
    """
    guess = oscillator.nodeset(session, band, tail, "step_nodeset")
    kick = oscillator.kick(oscillator.SWING_TARGET, F_TARGET)
    kvco, swing = blocks.local_gain(session, band, tail, vtune, kick, guess)
    detector = blocks.detector(session, swing, vtune, points)
    pump_up, pump_down = blocks.pump(session, vtune)
    r, c1, c2 = blocks.loop_filter(session, vtune)
    held, current = detector["curve"]
    params = Parameters(
        kvco=kvco, amplitude=detector["amplitude"], gm_curve=GmCurve(held, current), d_ratio=detector["d_ratio"],
        r=r, c1=c1, c2=c2, pump_up=pump_up, pump_down=pump_down,
        dz_narrow_lead=ZONE, dz_narrow_lag=ZONE, dz_wide_lead=ZONE, dz_wide_lag=ZONE,
        vtune_lock=vtune)
    return params, detector["lock_phase"]


def write_trace(folder, edges, transistors, model):
    rows = [f"{edge * 1e9:.4f},{phase:.4f},{other:.4f}" for edge, phase, other in zip(edges, transistors, model)]
    (folder / "step_trace.csv").write_text("time_ns,phase_deg,model_phase_deg\n" + "\n".join(rows) + "\n")


def agreement(session, params, detector_lock, lock_point, edges, phases, start_vtune, start_c1):
    """Model against transistors over the restarted leg; writes step_trace.csv with both traces.

    params are the blocks' parameters with the restart vtune as the lock vtune, and detector_lock
    the detector's own zero. phases are the tank phases at the leg's sampling edges, lock_point
    the first leg's, both in degrees. start_vtune is vtune at the first edge and start_c1 the C1
    voltage of the restart.
    """
    offsets = lock.wrap(np.asarray(phases, dtype=float) - lock_point)
    start = model_loop.Start(float(offsets[0]), float(start_vtune), float(start_c1))
    model = model_loop.simulate(params, start, len(offsets))

    # the model's trace goes back to the transistors' frame, 0 at a rising tank crossing
    write_trace(session.folder, edges, phases, lock.wrap(model + lock_point))
    result = {
        "step_mismatch_pct": mismatch_pct(offsets, model),
        "step_model_start_deg": float(model[0]),
        "step_model_final_deg": float(lock.wrap(model[-1])),
        "step_final_deg": float(offsets[-1]),
        "step_detector_lock_deg": float(lock.wrap(detector_lock - lock_point)),
        "step_kvco_mhz_per_v": params.kvco / 1e6,
        "step_kpd_ua_per_rad": params.kpd * 1e6,
    }
    log(f"step: model from {result['step_model_start_deg']:.2f} to {result['step_model_final_deg']:.2f} deg, "
        f"transistors to {result['step_final_deg']:.2f} deg, mismatch {result['step_mismatch_pct']:.1f}% of the step")
    return result
