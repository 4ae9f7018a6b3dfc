"""The divide-by-32 chain as sspll_core wires it, biased from ptat_bias and loaded by pfd_dz."""

import sys

import numpy as np

from . import deck, measure, raw
from .sim import SimulationError

RATIO = 32
FREQUENCIES = (7.25e9, 8.0e9, 8.75e9)
DELAY_FREQUENCY = 8.0e9
SWING = 0.45           # tank amplitude on each side, as the amplitude trim leaves it
# At slow_cold the converter's self-bias takes close to two fdiv periods to settle from the divider
# start state, so counting starts after two.
SETTLE_PERIODS = 2     # fdiv periods before the counting window
# The first fdiv edge comes 0.14 to 0.27 of a period after the settle ends at the three corners, so
# half a period after the counted ones holds the last edge. The delay at 8 GHz is averaged over one
# edge fewer than with the 1.5 periods run before, which moved it by at most 0.14 ps.
SPARE_PERIODS = 0.5
# fdiv periods counted, three at 8 GHz where the current and the delay are averaged over them and
# two at the ends of the range, which give only the count. Six periods in place of three moved the
# delay by at most 0.21 ps and the current by 0.01 % in the run of 6e9499e.
WINDOW_PERIODS = 3
COUNT_PERIODS = 2
STEPS_PER_CYCLE = 50

# ngspice's transient operating point is switched off in every run, because it has no count limit
# of its own. Dynamic gmin and source stepping stay, and each ends when its step factor runs out.
OP_LIMITS = ("optran 1 1 1 0 1n 0",)

# Aids to the first time point, tried in turn only when ngspice reports a failed one: none, the
# bias and pfd_dz node voltages solved alone at the corner, then those with source stepping in a
# fixed number of steps.
SOURCE_STEPS = ".options srcsteps=100 itl1=500\n"
AID_COUNT = 3

# Each hop from the tank to fdiv, as (output, the input edge it follows). A CML stage's slave
# tracks while its clock is low, so both of its output edges follow a falling clock crossing.
# cml2cmos is two inverters from in_p, and div4 clocks on the rising edge.
HOPS = (("div1", "fall"), ("div2", "fall"), ("div3", "fall"), ("div3_cmos", "rise"), ("fdiv", "rise"))


def circuit(frequency):
    return f"""* tank from a stiff differential source, about 25 ohm of rppd on each side, rising crossing at t = 0
* The source resistors are 4 um long because a 1 um rppd gave NaN in the kit's model at slow.
vtank_p tank_src_p vss sin({{vdd_osc}} {SWING} {frequency:.6g} 0 0 0)
vtank_n tank_src_n vss sin({{vdd_osc}} {-SWING} {frequency:.6g} 0 0 0)
xrtank_p tank_src_p tank_p vss rppd w=40e-6 l=4e-6
xrtank_n tank_src_n tank_n vss rppd w=40e-6 l=4e-6
ccw_tank_p tank_p vss 20f
ccw_tank_n tank_n vss 20f

* chain as in sspll_core
xdiv1 vdd12 vss tank_p tank_n i_div0 div1_p div1_n div_cml2 scale=8 cside=2.4e-6 rlen=14e-6 wlat=0.75e-6
xdiv2 vdd12 vss div1_p div1_n i_div1 div2_p div2_n div_cml2 scale=3 cside=4.5e-6 rlen=18e-6 wlat=1e-6
xdiv3 vdd12 vss div2_p div2_n i_div2 div3_p div3_n div_cml2 scale=2 cside=4.5e-6 rlen=30e-6 wlat=1e-6
xcmos vdd12 vss div3_p div3_n div3_cmos cml2cmos
xdiv4 vdd12 vss div3_cmos fdiv q1 q0 div4

* bias on vdd15, unused outputs into mirror loads
xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
xl_vco i_vco i_vco vss vss sg13_lv_nmos w=2u l=0.5u
xl_gm i_gm i_gm vss vss sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp vss vss sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc vss vss sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp vss vss sg13_lv_nmos w=2u l=0.5u

* loads on their own supply, so that vdd12 carries the chain alone
vvdd_load vdd_load 0 {{vdd}}
xpfd vdd_load vss ref_clk fdiv dz_wide up dn pfd_dz
xref ref_clk vdd_load vss sg13g2_tielo
xwide dz_wide vdd_load vss sg13g2_tielo
xload_fdiv fdiv_bar fdiv vdd_load vss sg13g2_inv_1
xload_q1 q1_bar q1 vdd_load vss sg13g2_inv_1
xload_q0 q0_bar q0 vdd_load vss sg13g2_inv_1

{deck.divider_ic()}"""


def differential(waves, name):
    return waves[f"v({name}_p)"] - waves[f"v({name}_n)"]


def window_periods(frequency):
    return WINDOW_PERIODS if frequency == DELAY_FREQUENCY else COUNT_PERIODS


def run_length(frequency):
    return (SETTLE_PERIODS + window_periods(frequency) + SPARE_PERIODS) * RATIO / frequency


def cycle_counts(time, tank, fdiv, level, start):
    """Tank rising zero crossings within each whole fdiv period that begins after start."""
    edges = measure.crossings(time, fdiv, level, "rise")
    edges = edges[edges >= start]
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    return [int(np.count_nonzero((tank_edges >= first) & (tank_edges < last)))
            for first, last in zip(edges[:-1], edges[1:])]


def divides(counts, periods=WINDOW_PERIODS):
    """1 when at least the given number of fdiv periods were seen and every one held exactly RATIO tank cycles."""
    return int(len(counts) >= periods and all(count == RATIO for count in counts[:periods]))


def chain_delay(time, tank, stages, start):
    """Mean delay from the tank's falling zero crossing to each fdiv rising edge after start.

    stages is the list of (values, level, edge) from the first divider output to fdiv. Each output
    edge is traced back to the input edge that launched it, the latest one of the given direction
    before it, so no stage may take longer than its input period.
    """
    inputs = [(tank, 0.0)] + [(values, level) for values, level, _ in stages[:-1]]
    fdiv, fdiv_level, _ = stages[-1]
    ends = measure.crossings(time, fdiv, fdiv_level, "rise")
    ends = ends[ends >= start]
    delays = []
    for end in ends:
        edge = end
        for (values, level), (_, _, launch) in zip(reversed(inputs), reversed(stages)):
            before = measure.crossings(time, values, level, launch)
            before = before[before < edge]
            if not len(before):
                break
            edge = before[-1]
        else:
            delays.append(end - edge)
    if len(delays) < 2:
        raise measure.MeasureError(f"{len(delays)} fdiv edges traced back to the tank")
    return float(np.mean(delays))


# ptat_bias and the pfd_dz load, each solved alone at the corner as the chain deck ties and loads it
BIAS_ALONE = """xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
""" + "".join(f"xl_{port} {port} {port} vss vss sg13_lv_nmos w=2u l=0.5u\n"
              for port in ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_slc", "i_buf", "i_amp"))
PFD_ALONE = """vvdd_load vdd_load 0 {vdd}
xpfd vdd_load vss ref_clk fdiv dz_wide up dn pfd_dz
xref ref_clk vdd_load vss sg13g2_tielo
xwide dz_wide vdd_load vss sg13g2_tielo
xfdiv fdiv vdd_load vss sg13g2_tielo
"""


def node_voltages(session, name, text, control):
    """Run a deck whose control lines write every vector to name.raw; node voltages at its first point."""
    path = session.folder / f"{name}.raw"
    path.unlink(missing_ok=True)
    session.run(name, text, [*control, f"write {path.name}"])
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"{name}: {error}") from None
    nodes = {node: float(vectors[node][0]) for node in vectors if node.startswith("v(") and "#" not in node}
    if not nodes:
        raise SimulationError(f"{name}: the raw file holds no node voltages")
    return nodes


def nodesets(nodes, prefixes):
    return "".join(f".nodeset {node}={volts:.6g}\n" for node, volts in nodes.items()
                   if node.startswith(tuple(f"v({prefix}" for prefix in prefixes)))


def neighbours(session):
    """.nodeset lines for the bias core and the pfd_dz load, from their operating points solved alone."""
    control = [*OP_LIMITS, "op"]
    bias = node_voltages(session, "divider_bias", session.supplies() + BIAS_ALONE + deck.bias_guess(), control)
    pfd = node_voltages(session, "divider_pfd", session.supplies() + PFD_ALONE, control)
    if "v(xbias.vg)" not in bias or "v(xpfd.qu)" not in pfd:
        raise SimulationError("divider: the bias core or the pfd is missing from its own operating point")
    return nodesets(bias, ("xbias.",)) + nodesets(pfd, ("xpfd.",))


def start_point(session, text, step):
    """.nodeset lines for every named node of the chain deck, from its own first time point.

    The point does not depend on the frequency, because every tank source starts at its offset, so
    one solution serves the three runs. Each aid is tried once, and the last failure is raised.
    """
    control = [*OP_LIMITS, f"tran {step:.12g} {2 * step:.12g} 0 {step:.12g}"]
    guess = ""
    for attempt in range(AID_COUNT):
        if attempt == 1:
            guess = neighbours(session)
        elif attempt == 2:
            guess += SOURCE_STEPS
        name = "divider_start" if attempt == 0 else f"divider_start_aid{attempt}"
        try:
            nodes = node_voltages(session, name, text + guess, control)
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == AID_COUNT - 1:
                raise
            print(f"{name}: no operating point, trying aid {attempt + 1}", file=sys.stderr)
            continue
        if "v(tank_p)" not in nodes or "v(fdiv)" not in nodes:
            raise SimulationError(f"{name}: the first point lacks the tank or fdiv")
        return "".join(f".nodeset {node}={volts:.6g}\n" for node, volts in nodes.items())
    raise SimulationError("divider_start: no aid left")


def run(session):
    figures = {"divides_ok": 1}
    guess = start_point(session, session.supplies() + circuit(FREQUENCIES[0]), 1 / (STEPS_PER_CYCLE * FREQUENCIES[0]))
    for frequency in FREQUENCIES:
        stop = run_length(frequency)
        step = 1 / (STEPS_PER_CYCLE * frequency)
        save = ["v(tank_p)", "v(tank_n)", "v(div1_p)", "v(div1_n)", "v(div2_p)", "v(div2_n)",
                "v(div3_p)", "v(div3_n)", "v(div3_cmos)", "v(fdiv)", "i(vvdd12)"]
        name = f"divider_{frequency / 1e9:.2f}ghz".replace(".", "p")
        waves = session.tran(name, session.supplies() + circuit(frequency) + guess, stop, step, save, maxstep=step,
                             setup=OP_LIMITS)
        time, tank, half = waves.time, differential(waves, "tank"), session.vdd / 2
        start = SETTLE_PERIODS * RATIO / frequency
        counts = cycle_counts(time, tank, waves["v(fdiv)"], half, start)
        ok = divides(counts, window_periods(frequency))
        print(f"divider: {frequency / 1e9:.2f} GHz, tank cycles per fdiv period {counts}", file=sys.stderr)
        figures["divides_ok"] = min(figures["divides_ok"], ok)
        if frequency != DELAY_FREQUENCY:
            continue
        stop_window = start + WINDOW_PERIODS * RATIO / frequency
        figures["current_ma"] = -measure.average(time, waves["i(vvdd12)"], start, stop_window) * 1e3
        if not ok:
            print("divider: no delay, because the chain does not divide at 8 GHz", file=sys.stderr)
            continue
        stages = [(differential(waves, "div1"), 0.0, HOPS[0][1]), (differential(waves, "div2"), 0.0, HOPS[1][1]),
                  (differential(waves, "div3"), 0.0, HOPS[2][1]), (waves["v(div3_cmos)"], half, HOPS[3][1]),
                  (waves["v(fdiv)"], half, HOPS[4][1])]
        figures["delay_ps"] = chain_delay(time, tank, stages, start) * 1e12
    return figures
