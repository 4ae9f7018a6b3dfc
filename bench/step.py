"""The phase-domain model against the transistor loop over the 10 degree reference step of the restart."""

import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar

from model import loop as model_loop
from model.detector import response_from_shares
from model.parameters import Parameters

from . import blocks, lock, oscillator
from . import model as model_bench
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


def block_parameters(session, band, tail, vtune, points=blocks.DETECTOR_PHASES, guess=None, start=None):
    """Model parameters from the blocks at this corner, measured at the loop's band, tail and lock vtune.

    The model's oscillator is referenced to the loop's tuning fit. The fit puts 8 GHz exactly at
    the restart vtune, so that vtune is the model's lock vtune and the model's frequency there is
    the fit's. Kvco is the local slope about vtune with the sspd sampling, as the loop sees it.
    guess is the tuning deck's operating point at band and tail, and start the tank's kick.
    """
    if guess is None:
        guess = oscillator.nodeset(session, band, tail, "step_nodeset")
    if start is None:
        start = oscillator.kick(oscillator.SWING_TARGET, F_TARGET)
    kvco, swing = blocks.local_gain(session, band, tail, vtune, start, guess, sampling=True)

    # A, Gm, D and the response per period come from the step about the lock point, because the
    # whole turn's fit reads A and D low at the large currents of its outer points. The model
    # bench's own decks and memory check serve here, so that both benches hold each phase for as
    # many periods.
    detector, local = model_bench.detector_figures(session, swing, vtune, points)
    amplitude, gm_curve = model_bench.step_gain(detector, local)
    pump_up, pump_down = blocks.pump(session, vtune)
    r, c1, c2 = blocks.loop_filter(session, vtune)
    params = Parameters(
        kvco=kvco, amplitude=amplitude, gm_curve=gm_curve, d_ratio=local["d_ratio"],
        r=r, c1=c1, c2=c2, pump_up=pump_up, pump_down=pump_down,
        dz_narrow_lead=ZONE, dz_narrow_lag=ZONE, dz_wide_lead=ZONE, dz_wide_lag=ZONE,
        vtune_lock=vtune, response=response_from_shares(local["shares"]), window_start=detector["window_start"])
    log(f"step: the model's Kpd {params.kpd * 1e6:.3f} uA/rad against the step's {local['kpd'] * 1e6:.3f}, "
        f"Kvco {kvco / 1e6:.1f} MHz/V with the sspd sampling")
    return params, detector["lock_phase"]


def write_trace(folder, edges, transistors, model):
    rows = [f"{edge * 1e9:.4f},{phase:.4f},{other:.4f}" for edge, phase, other in zip(edges, transistors, model)]
    (folder / "step_trace.csv").write_text("time_ns,phase_deg,model_phase_deg\n" + "\n".join(rows) + "\n")


GAIN_RANGE = (0.2, 5.0)


def fitted_gain(params, start, offsets):
    """Factor on the model's detector gain that brings its trajectory nearest the transistors' in least squares.

    offsets are the transistors' tank phases from the lock point, in degrees, at the edges from
    the start on. A factor at either end of GAIN_RANGE means that no gain in it fits.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 3 or not np.all(np.isfinite(offsets)):
        raise ValueError("the gain fit needs at least three finite phases")

    def cost(logarithm):
        model = model_loop.simulate(params.scaled(gm=float(np.exp(logarithm))), start, len(offsets))
        return float(np.sum(lock.wrap(offsets - model) ** 2))

    bounds = np.log(GAIN_RANGE)
    result = minimize_scalar(cost, bounds=tuple(bounds), method="bounded", options={"xatol": 1e-4})
    if not result.success:
        raise ValueError("the gain fit did not converge")
    gain = float(np.exp(result.x))
    if min(abs(result.x - bounds[0]), abs(result.x - bounds[1])) < 1e-3:
        log(f"step: the fitted loop gain sits at the end of its range ({gain:.2f} of the model's)")
    return gain


def agreement(session, params, detector_lock, lock_point, edges, phases, start_vtune, start_c1, vtune_lock):
    """Model against transistors from the step on; writes step_trace.csv with both traces.

    params are the blocks' parameters, detector_lock the detector's own zero, lock_point the
    settling periods' lock point and vtune_lock the vtune at which they put 8 GHz. phases are the
    tank phases at the sampling edges from the first one after the step, in degrees. The model
    starts at the transistors' phase there, with their vtune and C1, so that its frequency is
    theirs on the settling periods' tuning line.
    """
    params = replace(params, vtune_lock=float(vtune_lock))
    offsets = lock.wrap(np.asarray(phases, dtype=float) - lock_point)
    start = model_loop.Start(float(offsets[0]), float(start_vtune), float(start_c1))
    model = model_loop.simulate(params, start, len(offsets))
    gain = fitted_gain(params, start, offsets)

    # the model's trace goes back to the transistors' frame, 0 at a rising tank crossing
    write_trace(session.folder, edges, phases, lock.wrap(model + lock_point))
    result = {
        "step_mismatch_pct": mismatch_pct(offsets, model),
        "gain_ratio": gain,
        "step_model_start_deg": float(model[0]),
        "step_model_final_deg": float(lock.wrap(model[-1])),
        "step_final_deg": float(offsets[-1]),
        "step_start_frequency_mhz": params.kvco * (start_vtune - vtune_lock) / 1e6,
        "step_detector_lock_deg": float(lock.wrap(detector_lock - lock_point)),
        "step_kvco_mhz_per_v": params.kvco / 1e6,
        "step_kpd_ua_per_rad": params.kpd * 1e6,
    }
    log(f"step: model from {result['step_model_start_deg']:.2f} to {result['step_model_final_deg']:.2f} deg, "
        f"transistors to {result['step_final_deg']:.2f} deg, mismatch {result['step_mismatch_pct']:.1f}% of the step, "
        f"fitted loop gain {gain:.3f} of the model's")
    return result
