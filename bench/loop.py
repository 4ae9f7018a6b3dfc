"""Closed loop on transistors at one corner: preset search, start alignment, about 40 reference cycles."""

import sys

import numpy as np

from . import deck, lock, measure
from .deck import F_REF, F_TARGET

STEP = 2.5e-12
SETTLE = 6e-9
MEASURE = 8e-9
PERIODS = 44
LAST = 20
START_ERROR_DEG = 10.0
PRESET_TOLERANCE = 0.3e6
PRESET_RUNS = 6
KVCO_GUESS = 190e6
TANK_KICK = ".ic v(tank_p)={vdd_osc}+0.01 v(tank_n)={vdd_osc}-0.01\n"

# Hooks that the bring-up decks replace with their behavioural blocks' own
hooks = {
    "kick": lambda: TANK_KICK,
    "divider_ic": None,
    "settle_ic": lambda session: "",
    "band_tail": None,
}


def log(text):
    print(text, file=sys.stderr)


def circuit(session, band, tail, vtune, closed, delay=0.0, divider_state=0):
    text = session.supplies() + deck.core() + deck.reference(delay) + deck.logic_loads()
    text += "xconverter clk_out_p clk_out_n vss conv_load\n"
    text += deck.code("band", band, 5) + deck.code("tail", tail, 5) + deck.code("duty_trim", 8, 4)
    text += deck.ties(preset=0, fll_en=int(closed), ss_en=int(closed), dz_wide=1, clk_logic=0)
    text += f".ic v(vtune)={vtune:.6f} v(xcore.xfilter.c1top)={vtune:.6f}\n"
    text += hooks["kick"]()
    if hooks["divider_ic"]:
        text += hooks["divider_ic"](divider_state)
    text += hooks["settle_ic"](session)
    return text


def tank_rises(waves):
    return measure.crossings(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")


def sampling_edges(waves, vdd):
    return measure.crossings(waves.time, waves["v(ref_clk)"], vdd / 2, "fall")


def open_loop(session, band, tail, vtune, index):
    stop = SETTLE + MEASURE
    waves = session.tran(f"preset{index}", circuit(session, band, tail, vtune, closed=False), stop, STEP,
                         ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(fdiv)", "v(vtune)"], maxstep=STEP)
    frequency = measure.frequency(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, SETTLE, stop)
    log(f"open loop at vtune {vtune:.5f} V: {frequency / 1e9:.6f} GHz")
    return frequency, waves


def preset(session, band, tail):
    """Secant search of vtune for 8.000 GHz on the same deck, options and step as the closed loop."""
    points = []
    vtune = 0.6
    for index in range(PRESET_RUNS):
        frequency, waves = open_loop(session, band, tail, vtune, index)
        points.append((vtune, frequency, waves))
        if abs(frequency - F_TARGET) <= PRESET_TOLERANCE:
            break
        if len(points) == 1:
            slope = KVCO_GUESS
        else:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else KVCO_GUESS
            if slope <= 0:
                raise RuntimeError(f"tuning slope {slope / 1e6:.1f} MHz/V is not positive")
        vtune = float(np.clip(vtune + (F_TARGET - frequency) / slope, 0.25, 0.95))
    return min(points, key=lambda point: abs(point[1] - F_TARGET))


def alignment(session, waves, divider_state):
    """Reference delay for the start phase error, and the divider state that centres fdiv on the sampling edge."""
    rises = tank_rises(waves)
    edges = sampling_edges(waves, session.vdd)
    edges = edges[(edges > SETTLE) & (edges < rises[-2])]
    if len(edges) == 0:
        raise measure.MeasureError("no sampling edge after the tank settled")
    period = float(np.median(np.diff(rises[rises > SETTLE])))
    phase = float(lock.tank_phase(rises, edges[:1])[0])
    delay = ((START_ERROR_DEG - phase) % 360.0) / 360.0 * period
    fdiv = measure.crossings(waves.time, waves["v(fdiv)"], session.vdd / 2, "rise")
    if len(fdiv) == 0:
        raise measure.MeasureError("fdiv never rose in the open-loop run")
    reference = edges[0] + delay
    offset = float(fdiv[np.argmin(np.abs(fdiv - reference))] - reference)
    offset = (offset + 2 / F_REF) % (4 / F_REF) - 2 / F_REF
    shift = int(round(-offset / period)) % 32
    return delay, (divider_state + shift) % 32, offset, period


def run(session):
    band, tail = hooks["band_tail"](session)
    log(f"band {band}, tail {tail}")
    vtune, frequency, waves = preset(session, band, tail)
    delay, state, offset, period = alignment(session, waves, 0)
    log(f"preset vtune {vtune:.5f} V, reference delay {delay * 1e12:.2f} ps, fdiv offset {offset * 1e12:.1f} ps, state {state}")

    stop = SETTLE + PERIODS / F_REF
    save = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(fdiv)", "v(up)", "v(dn)", "v(vtune)", "i(vvdd12)", "i(vvdd15)"]
    waves = session.tran("loop", circuit(session, band, tail, vtune, closed=True, delay=delay, divider_state=state),
                         stop, STEP, save, maxstep=STEP)

    rises = tank_rises(waves)
    edges = sampling_edges(waves, session.vdd)
    edges = edges[(edges > SETTLE) & (edges < rises[-2])]
    if len(edges) < LAST + 2:
        raise measure.MeasureError(f"only {len(edges)} sampling edges after settling")
    phases = lock.tank_phase(rises, edges)
    last = edges[-LAST - 1:]
    window = (last[0], last[-1])
    half = period / 2
    figures = {
        "vco_cycles_last20": lock.cycles(rises, window[0] + half, window[1] + half),
        "phase_wander_deg": lock.wander(phases[-LAST:]),
        "helper_pulses_last20": lock.pulse_count(waves.time, waves["v(up)"], session.vdd / 2, *window)
        + lock.pulse_count(waves.time, waves["v(dn)"], session.vdd / 2, *window),
        "power_mw": 1e3 * lock.rail_power(waves.time, [waves["i(vvdd12)"], waves["i(vvdd15)"]],
                                          [session.vdd, session.vdd_osc], *window),
        "start_error_mhz": abs(frequency - F_TARGET) / 1e6,
        "start_phase_deg": float(phases[0] - np.mean(phases[-LAST:])),
        "lock_phase_deg": float(np.mean(phases[-LAST:])),
        "cpu_min": session.cpu_minutes(),
    }
    write_trace(session, edges, phases, waves)
    return figures


def write_trace(session, edges, phases, waves):
    """Phase and vtune at every sampling edge, for the lock plot."""
    vtune = np.interp(edges, waves.time, waves["v(vtune)"])
    rows = "\n".join(f"{edge * 1e9:.4f},{phase:.4f},{volts:.6f}" for edge, phase, volts in zip(edges, phases, vtune))
    (session.folder / "lock_trace.csv").write_text("time_ns,phase_deg,vtune_v\n" + rows + "\n")
