"""Dead zones of pfd_dz, narrowed in a few runs of many reference cycles, and the pump's up/down mismatch."""

import os
import sys
from pathlib import Path

import numpy as np

from . import catcher, deck, measure
from .sim import SimulationError

PERIOD = 4e-9
EDGE = 50e-12          # 0 to 100 %, so 40 ps from 10 to 90 %
SOURCE_OHMS = 100
WARMUP = 2             # zero-error cycles that open each run, not judged
FIRST = 2e-9           # first falling edge of ref_clk
WINDOW = 1e-9          # a cycle's pulses start from this long before its ref_clk edge

# starting probes of each zone, phase error in seconds
GRID = {False: [60e-12, 120e-12, 180e-12, 240e-12, 300e-12, 360e-12],
        True: [300e-12, 420e-12, 540e-12, 660e-12, 780e-12, 900e-12]}
RESOLUTION = 4e-12
PROBES = 3             # new probes inside each bracket per round

# Pump mismatch, one up and one dn pulse at each held vtune. The run starts from its operating point,
# so the up pulse needs no idle time before it. The current into vtune is back at its idle level
# within 1 ns of each pulse's end. The up pulse's charge is read over 1.5 ns of its tail, the dn
# pulse's over 2 ns.
PUMP_VTUNE = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
PUMP_PULSE = 2e-9
PUMP_UP = 1e-9
PUMP_DN = 6e-9
PUMP_STOP = 10e-9
PUMP_STEP = 2.5e-12
PUMP_SETTLE = 1.1e-9   # the source node is charged to vtune within about 1 ns of a pulse start
PUMP_EDGE_GUARD = 0.1e-9
# Without a guess the operating point loses the bias core's start-up at some corners.
BIAS_GUESS = deck.bias_guess()
UNUSED_BIAS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_slc", "i_buf", "i_amp")


class Probe:
    def __init__(self, error, wide):
        self.error = error
        self.wide = wide
        self.up = []
        self.dn = []


def stimulus(probes, vdd):
    """PWL text for ref_clk and fdiv, one probe a cycle after the warm-up cycles."""
    ref = [(0.0, vdd)]
    div = [(0.0, 0.0)]
    cycles = [Probe(0.0, probes[0].wide)] * WARMUP + list(probes)

    def step(points, time, level):
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, level))

    for index, probe in enumerate(cycles):
        edge = FIRST + index * PERIOD
        step(ref, edge, 0.0)
        step(ref, edge + PERIOD / 2, vdd)
        step(div, edge + probe.error, vdd)
        step(div, edge + probe.error + PERIOD / 2, 0.0)

    def text(points):
        return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)

    return text(ref), text(div), FIRST + len(cycles) * PERIOD


OUTPUT_PINS = ("Y", "X")


def pulse_latch(design, ports):
    """The set-reset latch that a pump pulse reaches first in the mapped catcher, as subcircuit pulse_latch.

    The pulse must drive one sg13g2_inv_1, whose output sets a pair of cross-coupled sg13g2_nand2_1.
    The clear input of the pair is tied low by a kit tie cell, as in reset, so that every pulse
    finds the latch clear. The flops behind the latch are left out: they load caught, not the pulse.
    """
    module = design.get("modules", {}).get(catcher.TOP)
    if module is None or "pulse" not in module.get("ports", {}) or "caught" not in module.get("ports", {}):
        raise catcher.CatcherError(f"the mapped netlist holds no {catcher.TOP} with pulse and caught ports")
    pulse, = module["ports"]["pulse"]["bits"]
    caught, = module["ports"]["caught"]["bits"]
    cells = [cell for cell in module["cells"].values() if not cell["type"].startswith("$")]

    def output(cell):
        nets = [bits[0] for pin, bits in cell["connections"].items() if pin in OUTPUT_PINS]
        if len(nets) != 1:
            raise catcher.CatcherError(f"{cell['type']} has {len(nets)} output pins")
        return nets[0]

    def inputs(cell):
        return [bits[0] for pin, bits in cell["connections"].items() if pin not in OUTPUT_PINS]

    def only(found, what):
        if len(found) != 1:
            raise catcher.CatcherError(f"the mapped catcher has {len(found)} {what}, expected one")
        return found[0]

    first = only([cell for cell in cells if pulse in inputs(cell)], "cells on the pulse")
    if first["type"] != "sg13g2_inv_1":
        raise catcher.CatcherError(f"the pulse drives {first['type']}, not the latch's sg13g2_inv_1")
    set_n = output(first)
    setting = only([cell for cell in cells if set_n in inputs(cell) and cell["type"] == "sg13g2_nand2_1"],
                   "NAND gates on the inverted pulse")
    if output(setting) != caught:
        raise catcher.CatcherError("the NAND gate set by the pulse does not drive caught")
    caught_n = only([net for net in inputs(setting) if net != set_n], "other inputs of the setting NAND gate")
    clearing = only([cell for cell in cells if cell["type"] == "sg13g2_nand2_1" and output(cell) == caught_n],
                    "NAND gates driving the setting gate")
    if caught not in inputs(clearing):
        raise catcher.CatcherError("the two NAND gates of the latch are not cross-coupled")
    clear_n = only([net for net in inputs(clearing) if net != caught], "clear inputs of the latch")

    names = {pulse: "pulse", set_n: "set_n", caught: "caught", caught_n: "caught_n", clear_n: "clear_n"}
    lines = [".subckt pulse_latch pulse vdd12 vss"]
    for number, cell in enumerate((first, setting, clearing)):
        pins = []
        for pin in ports[cell["type"]]:
            if pin in catcher.POWER:
                pins.append(catcher.POWER[pin])
            elif pin in cell["connections"]:
                pins.append(names[cell["connections"][pin][0]])
            else:
                raise catcher.CatcherError(f"{cell['type']} pin {pin} is not connected")
        lines.append(f"x{number} {' '.join(pins)} {cell['type']}")
    lines += ["xclear clear_n vdd12 vss sg13g2_tielo", ".ends pulse_latch"]
    return "\n".join(lines) + "\n"


def catcher_load(session):
    """The pulse latch of the logic's catcher, as Yosys maps the catcher onto kit cells."""
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise catcher.CatcherError("PDK_ROOT is not set")
    design = catcher.synthesise(Path(session.folder), kit_root)
    text = pulse_latch(design, catcher.kit_ports(session.kit_cells, ("sg13g2_inv_1", "sg13g2_nand2_1")))
    print("pfd: up and dn each load the catcher's pulse latch, " + ", ".join(
        line.split()[-1] for line in text.splitlines()[1:-1]), file=sys.stderr)
    return text


def circuit(probes, vdd, load):
    """One zone at a time, because dz_wide is held for the whole run. load defines pulse_latch."""
    if len({probe.wide for probe in probes}) != 1:
        raise ValueError("probes of both zones in one run")
    ref, div, stop = stimulus(probes, vdd)
    wide = vdd if probes[0].wide else 0.0
    return f"""* phase detector with the pump and the logic's pulse latches on up and dn
vref_src ref_src 0 pwl({ref})
rref ref_src ref_clk {SOURCE_OHMS}
vdiv_src div_src 0 pwl({div})
rdiv div_src fdiv {SOURCE_OHMS}
vwide_src wide_src 0 {wide}
rwide wide_src dz_wide {SOURCE_OHMS}
xdut vdd12 vss ref_clk fdiv dz_wide up dn pfd_dz

xpump vdd12 vss up dn fll_en i_cp vtune charge_pump
xfll fll_en vdd12 vss sg13g2_tiehi
icp vdd15 i_cp 20u
xfilter vtune vss cap_cmim w=30e-6 l=30e-6
.ic v(vtune)=0.6

vvdd_logic vdd_logic 0 {{vdd}}
{load.rstrip()}
xcatch_up up vdd_logic vss pulse_latch
xcatch_dn dn vdd_logic vss pulse_latch
xload_ref ref_clk_bar ref_clk vdd_logic vss sg13g2_inv_1
xload_div fdiv_bar fdiv vdd_logic vss sg13g2_inv_1
""", stop


def cycle_pulses(time, up, dn, level, count):
    """Widths of the up and dn pulses that start within each cycle, warm-up cycles included."""
    found = []
    up_pulses = measure.pulses(time, up, level)
    dn_pulses = measure.pulses(time, dn, level)
    if time[-1] < FIRST + (count - 1) * PERIOD + PERIOD / 2:
        raise measure.MeasureError("the run ends before its last cycle")
    for index in range(count):
        start = FIRST + index * PERIOD - WINDOW
        stop = start + PERIOD
        # an output stuck high has no falling edge and would pass for silence
        if index >= WARMUP and (np.interp(start, time, up) > level or np.interp(start, time, dn) > level):
            raise measure.MeasureError(f"up or dn is high between cycles at {start * 1e9:.2f} ns")
        found.append(([width for begin, width in up_pulses if start <= begin < stop],
                      [width for begin, width in dn_pulses if start <= begin < stop]))
    return found


def fired(probe):
    """Whether the probe gave a pump pulse. A pulse of the wrong sign is an error."""
    wrong = probe.dn if probe.error > 0 else probe.up if probe.error < 0 else []
    if wrong:
        raise measure.MeasureError(f"pulse of the wrong sign at {probe.error * 1e12:.1f} ps")
    return bool(probe.up or probe.dn)


def dead_zone(probes):
    """Smallest error magnitude that fired and the largest silent one below it, from probes of one sign."""
    if not probes:
        raise measure.MeasureError("no probes")
    firing = [abs(probe.error) for probe in probes if fired(probe)]
    if not firing:
        raise measure.MeasureError(f"no pulse up to {max(abs(p.error) for p in probes) * 1e12:.0f} ps")
    first = min(firing)
    silent = [abs(probe.error) for probe in probes if abs(probe.error) < first]
    return (max(silent) if silent else 0.0), first


def zone_figures(narrow_lead, narrow_lag, wide_lead, wide_lag):
    """Figures in ps. Each zone is its smaller sign, and the gap is the smaller of the two signs' gaps."""
    figures = {
        "dz_narrow_lead_ps": narrow_lead * 1e12,
        "dz_narrow_lag_ps": narrow_lag * 1e12,
        "dz_wide_lead_ps": wide_lead * 1e12,
        "dz_wide_lag_ps": wide_lag * 1e12,
    }
    figures["dz_narrow_ps"] = min(figures["dz_narrow_lead_ps"], figures["dz_narrow_lag_ps"])
    figures["dz_wide_ps"] = min(figures["dz_wide_lead_ps"], figures["dz_wide_lag_ps"])
    figures["dz_gap_ps"] = min(figures["dz_wide_lead_ps"] - figures["dz_narrow_lead_ps"],
                               figures["dz_wide_lag_ps"] - figures["dz_narrow_lag_ps"])
    return figures


def simulate(session, name, probes, load):
    text, stop = circuit(probes, session.vdd, load)
    waves = session.tran(name, session.supplies() + text, stop, 5e-12, ["v(up)", "v(dn)"], maxstep=50e-12)
    widths = cycle_pulses(waves.time, waves["v(up)"], waves["v(dn)"], session.vdd / 2, WARMUP + len(probes))
    for probe, (up, dn) in zip(probes, widths[WARMUP:]):
        probe.up, probe.dn = up, dn


def search(session, wide, results, load):
    """Narrow both signs of one zone down to RESOLUTION, keeping every probe."""
    tag = "wide" if wide else "narrow"
    probes = [Probe(0.0, wide), Probe(0.0, wide)]
    probes += [Probe(sign * error, wide) for error in GRID[wide] for sign in (1, -1)]
    done = []
    round_index = 0
    while True:
        simulate(session, f"pfd_{tag}_{round_index}", probes, load)
        done += probes
        brackets = {}
        for sign in (1, -1):
            side = [probe for probe in done if probe.error * sign > 0]
            brackets[sign] = dead_zone(side)
        if all(high - low <= RESOLUTION for low, high in brackets.values()):
            break
        probes = []
        for sign, (low, high) in brackets.items():
            if high - low > RESOLUTION:
                step = (high - low) / (PROBES + 1)
                probes += [Probe(sign * (low + step * k), wide) for k in range(1, PROBES + 1)]
        round_index += 1
        if round_index > 8:
            raise measure.MeasureError(f"{tag} zone did not narrow to {RESOLUTION * 1e12:.0f} ps")
    zero = [probe for probe in done if probe.error == 0.0]
    results[wide] = {"lead": brackets[1], "lag": brackets[-1],
                     "zero": sum(len(probe.up) + len(probe.dn) for probe in zero),
                     "widths": [width for probe in done for width in probe.up + probe.dn]}


def pump_circuit(vdd, vtune, guess=False):
    """charge_pump biased from ptat_bias, driven through 100 ohm, with vtune held by a source."""
    def pulse(start):
        points = [(0.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, vdd),
                  (start + PUMP_PULSE - EDGE / 2, vdd), (start + PUMP_PULSE + EDGE / 2, 0.0)]
        return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)

    text = "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    text += BIAS_GUESS if guess else ""
    for net in UNUSED_BIAS:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += f"""vup_src up_src 0 pwl({pulse(PUMP_UP)})
rup up_src up {SOURCE_OHMS}
vdn_src dn_src 0 pwl({pulse(PUMP_DN)})
rdn dn_src dn {SOURCE_OHMS}
xpump vdd12 vss up dn fll_en i_cp vtune charge_pump
xfll fll_en vdd12 vss sg13g2_tiehi
vvtune vtune 0 {vtune:.6g}
"""
    return text


def pulse_charges(time, current):
    """Charge into vtune of the up pulse and of the dn pulse, each over the window that holds it."""
    middle = (PUMP_UP + PUMP_PULSE + PUMP_DN) / 2
    start = PUMP_UP - 0.5e-9
    up = measure.average(time, current, start, middle) * (middle - start)
    dn = measure.average(time, current, middle, PUMP_STOP) * (PUMP_STOP - middle)
    return up, dn


def pulse_currents(time, current):
    """Settled current of the up pulse and of the dn pulse, over the last part of each."""
    up = measure.average(time, current, PUMP_UP + PUMP_SETTLE, PUMP_UP + PUMP_PULSE - PUMP_EDGE_GUARD)
    dn = measure.average(time, current, PUMP_DN + PUMP_SETTLE, PUMP_DN + PUMP_PULSE - PUMP_EDGE_GUARD)
    return up, dn


def mismatch_pct(up, dn):
    """|up + dn| against the mean magnitude, for an up current or charge (positive) and a dn one (negative)."""
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)):
        raise measure.MeasureError("non-finite pump current or charge")
    if up <= 0 or dn >= 0:
        raise measure.MeasureError(f"pump output of the wrong sign: up {up:.3g}, dn {dn:.3g}")
    return 100.0 * abs(up + dn) / ((up - dn) / 2)


def pump_waves(session, vtune):
    name = f"pump_{vtune * 1000:.0f}mv"
    try:
        return session.tran(name, session.supplies() + pump_circuit(session.vdd, vtune),
                            PUMP_STOP, PUMP_STEP, ["i(vvtune)"], maxstep=PUMP_STEP)
    except SimulationError as error:
        if "operating point" not in str(error):
            raise
    print(f"{name}: no operating point, once more with a guess for the bias core", file=sys.stderr)
    return session.tran(f"{name}_guess", session.supplies() + pump_circuit(session.vdd, vtune, True),
                        PUMP_STOP, PUMP_STEP, ["i(vvtune)"], maxstep=PUMP_STEP)


def pump(session):
    """Worst up/dn mismatch over PUMP_VTUNE, of the settled currents and of whole pulse charges."""
    currents, charges = {}, {}
    for vtune in PUMP_VTUNE:
        waves = pump_waves(session, vtune)
        # i(vvtune) is the current the pump drives into vtune
        currents[vtune] = pulse_currents(waves.time, waves["i(vvtune)"])
        charges[vtune] = pulse_charges(waves.time, waves["i(vvtune)"])
        up, dn = currents[vtune]
        print(f"pump at {vtune} V: up {up * 1e6:.2f} uA, dn {-dn * 1e6:.2f} uA, mismatch {mismatch_pct(up, dn):.1f} %, "
              f"charge mismatch {mismatch_pct(*charges[vtune]):.1f} %", file=sys.stderr)
    return {
        "pump_mismatch_pct": max(mismatch_pct(up, dn) for up, dn in currents.values()),
        "pump_charge_mismatch_pct": max(mismatch_pct(up, dn) for up, dn in charges.values()),
        "pump_up_ua": currents[0.6][0] * 1e6,
        "pump_dn_ua": -currents[0.6][1] * 1e6,
    }


def run(session):
    # One ngspice at a time: sign-off gives each command bench one core.
    results = {}
    load = catcher_load(session)
    for wide in (False, True):
        search(session, wide, results, load)

    narrow, wide = results[False], results[True]
    widths = narrow["widths"] + wide["widths"]
    if not widths:
        raise measure.MeasureError("no pump pulse in either zone")
    figures = zone_figures(narrow["lead"][1], narrow["lag"][1], wide["lead"][1], wide["lag"][1])
    figures["zero_error_pulses"] = float(narrow["zero"] + wide["zero"])
    figures["min_pulse_ps"] = min(widths) * 1e12
    print(f"pfd: {len(widths)} pump pulses, narrowest {min(widths) * 1e12:.1f} ps", file=sys.stderr)
    figures.update(pump(session))
    figures["cpu_min"] = session.cpu_minutes()
    return figures
