"""ref_slicer with the real bias and its real loads: duty after the duty loop, its settling, delay, fall time and power."""

import sys

import numpy as np

from . import deck, measure
from .sim import SimulationError

PERIOD = 1 / deck.F_REF
STOP = 160e-9
TAIL = 12              # whole periods at the end that give the steady figures
BAND = 0.25            # settled once every later period lies this close to the final duty, in %


def circuit(vdd):
    half = vdd / 2
    return f"""* slicer fed by the 0.8 Vpp sine through 50 ohm
{deck.reference()}
xdut vdd12 vss ref_in i_slc ref_clk ref_slicer
* The duty loop balances ref_clk at mid-rail in DC, where the flops of the loads have no defined
* state and the operating point was not found. The first stage input is held off balance for the
* operating point, so ref_clk starts high, and the loop's own nodes start at their balance.
.ic v(xdut.n1)={half + 0.25:.3f} v(xdut.ctl)={half:.3f} v(xdut.avg)={half:.3f}

xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
xl_vco i_vco i_vco vss vss sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 vss vss sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 vss vss sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 vss vss sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp vss vss sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp vss vss sg13_lv_nmos w=2u l=0.5u

* loads on their own supply so that vdd12 carries the slicer alone
vvdd_load vdd_load 0 {{vdd}}
xcoil tank_p tank_n vdd15 coil
xsspd vdd_load vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd
* The samplers are loaded as in the helper phase, ss_en low and vtune held at v_preset as the filter's
* preset switch holds it. With the Gm on, this deck found no operating point.
xss_en ss_en vdd_load vss sg13g2_tielo
xfilter vtune vss cap_cmim w=30e-6 l=30e-6
xpreset vtune v_preset vss rppd w=0.5e-6 l=192e-6
xpfd vdd_load vss ref_clk fdiv dz_wide up dn pfd_dz
xfdiv fdiv vdd_load vss sg13g2_tielo
xwide dz_wide vdd_load vss sg13g2_tielo
xlogic ref_clk_bar ref_clk vdd_load vss sg13g2_inv_1
* routing from the slicer to the three loads, an estimate that brings the load to about 60 fF
xroute ref_clk vss cap_cmim w=5.2e-6 l=5.2e-6
"""


# Aids to the operating point, tried in turn. The slow corner needs the typical bias voltages as
# starting guesses, and the fast crossings converge only without them. The slow crossings need
# 1 Tohm from every node to ground as well, which draws 1 pA per volt.
BIAS_GUESS = deck.bias_guess()
AIDS = (BIAS_GUESS, "", BIAS_GUESS + ".option rshunt=1e12\n")


def period_duties(time, values, level):
    """Start time and duty in % of every whole period between rising crossings."""
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    if len(rises) < 2:
        raise measure.MeasureError("less than one whole period")
    starts, duties = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling crossings within one period")
        starts.append(first)
        duties.append(100 * (inside[0] - first) / (last - first))
    return np.array(starts), np.array(duties)


def settling(starts, duties, final, band):
    """End of the last period whose duty lies more than band from final, or the first start if none does."""
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if len(starts) < 2 or len(starts) != len(duties) or not np.all(np.isfinite(duties)):
        raise measure.MeasureError("too few or broken period duties")
    outside = np.nonzero(np.abs(duties - final) > band)[0]
    if len(outside) == 0:
        return float(starts[0])
    last = outside[-1]
    if last + 1 >= len(starts):
        raise measure.MeasureError("the duty has not settled by the end of the run")
    return float(starts[last + 1])


def _window(time, start, stop):
    if not (len(time) and time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"window {start:g} to {stop:g} is empty or outside the run")


def edge_delay(time, source, clock, source_level, clock_level, start, stop):
    """Mean time from a falling crossing of source to the next falling crossing of clock, in the window."""
    _window(time, start, stop)
    leads = measure.crossings(time, source, source_level, "fall")
    edges = measure.crossings(time, clock, clock_level, "fall")
    edges = edges[(edges >= start) & (edges <= stop)]
    delays = []
    for edge in edges:
        before = leads[leads < edge]
        if len(before):
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise measure.MeasureError("fewer than two edge pairs in the window")
    return float(np.mean(delays))


def fall_time(time, values, low, high, start, stop):
    """Mean time from the high level down to the low level over the falling edges in the window."""
    _window(time, start, stop)
    if not low < high:
        raise measure.MeasureError("low level is not below the high level")
    tops = measure.crossings(time, values, high, "fall")
    bottoms = measure.crossings(time, values, low, "fall")
    tops = tops[(tops >= start) & (tops <= stop)]
    times = []
    for top in tops:
        after = bottoms[bottoms > top]
        if len(after):
            times.append(after[0] - top)
    if len(times) < 2:
        raise measure.MeasureError("fewer than two falling edges in the window")
    return float(np.mean(times))


def run(session):
    text = session.supplies() + circuit(session.vdd)
    save = ["v(ref_in)", "v(ref_clk)", "i(vvdd12)", "v(i_slc)"]
    for attempt, aid in enumerate(AIDS):
        try:
            waves = session.tran("slicer" if attempt == 0 else f"slicer_aid{attempt}", text + aid, STOP, 5e-12, save,
                                 maxstep=40e-12)
            break
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == len(AIDS) - 1:
                raise
            print(f"slicer: no operating point, trying aid {attempt + 1}", file=sys.stderr)
    time, clock = waves.time, waves["v(ref_clk)"]
    vdd = session.vdd

    starts, duties = period_duties(time, clock, vdd / 2)
    if len(starts) < TAIL + 10:
        raise measure.MeasureError(f"{len(starts)} whole periods in the run")
    begin, end = starts[-TAIL], starts[-1]
    final = 100 * measure.duty(time, clock, vdd / 2, begin, end)
    settle = settling(starts, duties, final, BAND)
    supply = measure.average(time, waves["i(vvdd12)"], begin, end)
    bias_node = measure.average(time, waves["v(i_slc)"], begin, end)
    print(f"slicer: i_slc port at {bias_node:.3f} V, duty {duties[0]:.2f} % in the first period", file=sys.stderr)
    return {
        "duty_pct": final,
        "settle_ns": settle * 1e9,
        "delay_ps": edge_delay(time, waves["v(ref_in)"], clock, 0.0, vdd / 2, begin, end) * 1e12,
        "edge_ps": fall_time(time, clock, 0.1 * vdd, 0.9 * vdd, begin, end) * 1e12,
        "power_uw": -supply * vdd * 1e6,
    }
