"""ptat_bias under the preset switch: v_amp and v_preset at the TRIM state, the vco's tail range, power."""

import sys

import numpy as np

from . import deck
from .measure import MeasureError
from .sim import SimulationError

# sequencer timing, from the start of the BIAS state
BIAS_TIME = 64 / 62.5e6
BAND_TIME = 3.5e-6
TRIM_TIME = 1.5e-6

# A cold start ramps both supplies from 0 V with C1 empty. A relock closes the switch onto a C1
# left at either end of the tune window by the loop, with the bias long settled.
RAMP = 0.2e-6
RELOCK_RISE = 20e-9
CASES = {"cold": None, "relock_high": 0.9, "relock_low": 0.3}

EDGE = 100e-12
STEP = 1e-9
MAX_STEP = 5e-9

BAND_CODE = 16
TAIL_MID = 16
TAIL_TOP = 31
DIODE_LOADED = ("i_div0", "i_div1", "i_div2", "i_gm", "i_slc", "i_buf")

SAVE = ["v(v_amp)", "v(v_preset)", "v(vtune)", "v(preset)"]

# Aids for the operating point, tried in turn when one fails: none, starting guesses for the bias
# core, then longer iteration limits. Where more than one converges they give the same point.
OP_AIDS = ("", deck.bias_guess(), ".options itl1=1000 gminsteps=200 srcsteps=200\n")


def log(text):
    print(text, file=sys.stderr)


# measurements

def reference_error_pct(time, values, settled, start, stop):
    """Largest distance of values from settled over [start, stop], in percent of settled."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.isfinite(settled)):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    if settled <= 0:
        raise MeasureError(f"settled level {settled:g} V is not positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(100 * np.max(np.abs(samples - settled)) / settled)


def switch_time(time, preset, level):
    """The first rising edge of preset through level."""
    time = np.asarray(time, dtype=float)
    preset = np.asarray(preset, dtype=float)
    above = np.nonzero(preset >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("preset never rises from low")
    index = above[0]
    fraction = (level - preset[index - 1]) / (preset[index] - preset[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def trim_window(rise):
    """The TRIM state after the preset switch closes at rise."""
    start = rise + BAND_TIME
    return start, start + TRIM_TIME


# circuit

def supplies(ramp):
    """vdd12, vdd15 and ptat_bias's own copy of vdd15, ramped from 0 V or on from the start."""
    text = ""
    for name, level in (("vdd12", "{vdd}"), ("vdd15", "{vdd_osc}"), ("vdd15_bias", "{vdd_osc}")):
        source = f"pwl(0 0 {ramp:g} {level})" if ramp else level
        text += f"v{name} {name} 0 {source}\n"
    return text + "vvss vss 0 0\n"


def preset_source(rise):
    """The sequencer's preset through a kit buffer: low until rise, or high throughout when rise is None."""
    if rise is None:
        text = "vpreset_source preset_source 0 {vdd}\n"
    else:
        text = f"vpreset_source preset_source 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {{vdd}})\n"
    return text + "rpreset preset_source preset_drive 100\nxpreset_drive preset preset_drive vdd12 vss sg13g2_buf_1\n"


def circuit(ramp, rise, tail, vtune=None):
    text = supplies(ramp)
    text += ("xbias vdd15_bias vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp "
             "v_amp v_preset v_varbias ptat_bias\n")
    for net in DIODE_LOADED:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"

    # filter and the pump on vtune
    # The sspd is left out: with it this deck found no operating point at ss and -40 C.
    text += "xfilter vdd12 vss vtune v_preset preset loop_filter\n"
    text += preset_source(rise)
    text += "xpump vdd12 vss up dn fll_en i_cp vtune charge_pump\n"
    text += deck.ties(fll_en=0, up=0, dn=0, clk_logic=0)

    # The coil is left out and the tank held at vdd15 by 5 ohm a side, so that the vco draws its
    # tail current without starting.
    text += ("xvco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 "
             "i_vco v_varbias vco\n")
    text += "vtank_p vdd15 tank_p_hold 0\nrtank_p tank_p_hold tank_p 5\n"
    text += "vtank_n vdd15 tank_n_hold 0\nrtank_n tank_n_hold tank_n 5\n"
    text += deck.code("band", BAND_CODE, 5) + deck.code("tail", tail, 5)

    text += "xamp vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect\n"
    text += "xload_amp amp_high_bar amp_high vdd12 vss sg13g2_inv_1\n"

    if vtune is not None:
        text += f".ic v(vtune)={vtune:g} v(xfilter.c1top)={vtune:g}\n"
    return text


# runs

def aided(analysis, name, text, *args, **kwargs):
    """analysis(name, text, ...) of the session, retried with each aid while no operating point is found."""
    for attempt, aid in enumerate(OP_AIDS):
        try:
            return analysis(name if attempt == 0 else f"{name}_aid{attempt}", text + aid, *args, **kwargs)
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == len(OP_AIDS) - 1:
                raise
            log(f"{name}: no operating point, trying the next aid")


def settled(session):
    """v_amp, v_preset and power with the preset switch closed and every capacitor charged."""
    values = aided(session.op, "bias_settled", circuit(0.0, None, TAIL_MID),
                        ["v(v_amp)", "v(v_preset)", "v(vtune)", "i(vvdd15_bias)"])
    power = -values["i(vvdd15_bias)"] * session.vdd_osc
    if power <= 0:
        raise MeasureError(f"ptat_bias draws {power * 1e3:g} mW")
    return values["v(v_amp)"], values["v(v_preset)"], values["v(vtune)"], power


def tail_current(session, code):
    """Collector current of the vco pair at a tail code, from the tank's DC feed."""
    values = aided(session.op, f"bias_tail{code}", circuit(0.0, None, code), ["i(vtank_p)", "i(vtank_n)"])
    current = values["i(vtank_p)"] + values["i(vtank_n)"]
    if current <= 0:
        raise MeasureError(f"tail code {code} draws {current:g} A from the tank")
    return current


def preset_case(session, name, vtune, vamp, vpreset):
    """Errors of v_amp and v_preset in the TRIM state of one case, in percent."""
    if vtune is None:
        ramp, rise = RAMP, BIAS_TIME
    else:
        ramp, rise = 0.0, RELOCK_RISE
    stop = trim_window(rise + EDGE)[1] + 50e-9
    waves = aided(session.tran, f"bias_{name}", circuit(ramp, rise, TAIL_MID, vtune), stop, STEP, SAVE,
                  maxstep=MAX_STEP)
    closed = switch_time(waves.time, waves["v(preset)"], session.vdd / 2)
    start, end = trim_window(closed)
    errors = (reference_error_pct(waves.time, waves["v(v_amp)"], vamp, start, end),
              reference_error_pct(waves.time, waves["v(v_preset)"], vpreset, start, end))
    log(f"bias {name}: switch closed at {closed * 1e6:.3f} us, vtune {np.interp(start, waves.time, waves['v(vtune)']):.4f} V "
        f"at TRIM, v_amp {errors[0]:.3f}% and v_preset {errors[1]:.3f}% off at worst in TRIM")
    return errors


def run(session):
    vamp, vpreset, vtune, power = settled(session)
    log(f"bias: settled v_amp {vamp:.4f} V, v_preset {vpreset:.4f} V, vtune {vtune:.4f} V, {power * 1e3:.3f} mW")

    errors = {name: preset_case(session, name, start, vamp, vpreset) for name, start in CASES.items()}

    figures = {
        "vamp_error_pct": max(amp for amp, _ in errors.values()),
        "vamp_error_cold_pct": errors["cold"][0],
        "vamp_error_relock_pct": max(errors["relock_high"][0], errors["relock_low"][0]),
        "vpreset_error_pct": max(preset for _, preset in errors.values()),
        "vamp_v": vamp,
        "vpreset_v": vpreset,
        "power_mw": power * 1e3,
        "tail_min_ma": tail_current(session, 0) * 1e3,
        "tail_full_ma": tail_current(session, TAIL_TOP) * 1e3,
    }
    return figures
