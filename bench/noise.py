"""Noise inputs of the phase noise estimate: the oscillator's impulse sensitivity and the blocks' device noise."""

import math
import re
import sys

import numpy as np

from model import loop, noise as model_noise
from model.detector import response_from_shares
from model.parameters import Parameters

from . import blocks, deck, oscillator, raw
from . import model as model_bench
from .deck import F_REF, F_TARGET
from .measure import MeasureError, crossings
from .sim import SimulationError

# The coil model's differential inductance. It only scales q_max and the kick together, so the
# phase noise does not depend on it.
COIL_INDUCTANCE = 1.0e-9

# impulse sensitivity run
KICKS = 20
KICK_SHARE = 0.02          # kick charge as a share of q_max
KICK_WIDTH = 4e-12
STEPS_PER_CYCLE = 200
FIT_BEFORE = 3             # crossings before the kick that fix the unkicked phase
FIT_SKIP = 1               # crossing after the kick left out while the amplitude recovers
FIT_AFTER = 3

# The crossings after one kick's skip serve as the next kick's crossings before it, so a kick
# needs FIT_SKIP + FIT_AFTER cycles of its own. The tank's period is steady within 0.01 ps
# from 0.4 ns after its start at every corner, so the first kick comes at 1 ns. One crossing
# skipped instead of two, with the kicks 4 cycles apart instead of 5, reads the rms of the ISF
# 0.1 to 0.7% lower, inside the 0.9% by which 20 samples leave it open.
KICK_SPACING = FIT_SKIP + FIT_AFTER
ISF_SETTLE = 1.0e-9

# .noise sweeps
NOISE_START = 1e4
NOISE_STOP = 1e11
SAMPLER_STOP = 1e12
OFFSET_STOP = 1e8
POINTS_PER_DECADE = 10

# The unused bias outputs of the slicer deck sink into diodes, as in the slicer bench
UNUSED_BIAS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_buf", "i_amp")
BIAS_GUESS = deck.bias_guess()

# instance names of the decks below, and the block each one belongs to
BLOCKS = {"xvco": "vco", "xcoil": "vco", "xbias": "ptat_bias", "xsspd": "sspd", "xfilter": "loop_filter",
          "xslicer": "ref_slicer", "xbuffer": "out_buffer", "xdiv1": "tank_loads", "xdiv2": "tank_loads",
          "xamp": "tank_loads"}


def log(text):
    print(text, file=sys.stderr)


# impulse sensitivity

def kick_plan(frequency, kicks=KICKS, spacing=KICK_SPACING, settle=ISF_SETTLE):
    """Kick centres, one every spacing cycles, each a further 1/kicks of a cycle along."""
    period = 1 / frequency
    return np.array([settle + (index * spacing + (index + 0.5) / kicks) * period for index in range(kicks)])


def kick_source(times, charge, width=KICK_WIDTH):
    """Triangular current pulses from tank_n into tank_p, each carrying charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return f"ikick tank_n tank_p pwl({' '.join(points)})\n"


def phase_shifts(rises, kicks, before=FIT_BEFORE, skip=FIT_SKIP, after=FIT_AFTER):
    """Phase of each kick after the last rising crossing, and the phase step it leaves, both in radians.

    Crossing times around a kick are fitted with one period and a step. A later crossing is a
    lag, so the step is negative for a kick that delays the tank.
    """
    rises = np.asarray(rises, dtype=float)
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    phases, steps = [], []
    for kick in kicks:
        last = np.searchsorted(rises, kick, side="right") - 1
        first = last - before + 1
        stop = last + 1 + skip + after
        if first < 0 or stop > len(rises):
            raise MeasureError(f"too few tank crossings around the kick at {kick:g} s")
        if np.any((kicks != kick) & (kicks > rises[first]) & (kicks < rises[stop - 1])):
            raise MeasureError(f"another kick falls among the crossings fitted around the kick at {kick:g} s")
        index = np.r_[first:last + 1, last + 1 + skip:stop]
        after_kick = (index > last).astype(float)
        basis = np.column_stack([np.ones(len(index)), index - last, after_kick])
        (origin, period, shift), *_ = np.linalg.lstsq(basis, rises[index], rcond=None)
        if not period > 0:
            raise MeasureError(f"no period found around the kick at {kick:g} s")
        phases.append(2 * np.pi * ((kick - rises[last]) / period % 1.0))
        steps.append(-2 * np.pi * shift / period)
    return np.array(phases), np.array(steps)


def circle_stats(phases, values, points=720):
    """rms and mean of a periodic function sampled at scattered phases (radians)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 8:
        raise MeasureError("an ISF needs at least eight samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite ISF samples")
    order = np.argsort(phases)
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    curve = np.interp(grid, phases[order], values[order], period=2 * np.pi)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def isf_from_waves(time, difference, kicks, charge):
    """ISF samples, rms and mean, and the tank scale, from the differential tank voltage of a kicked run."""
    rises = crossings(time, difference, 0.0, "rise")
    if len(rises) < FIT_BEFORE + FIT_SKIP + FIT_AFTER + 2:
        raise MeasureError(f"{len(rises)} rising tank crossings, too few for an ISF")
    start = rises[0]
    frequency = (len(rises) - 1) / (rises[-1] - start)
    amplitude = oscillator.swing(time, difference, start, min(time[-1], kicks[0] - 1 / frequency))
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * COIL_INDUCTANCE)
    q_max = capacitance * amplitude
    phases, steps = phase_shifts(rises, kicks)
    isf = steps * q_max / charge
    rms, mean = circle_stats(phases, isf)
    return {"phase": phases, "isf": isf, "isf_rms": rms, "isf_dc": mean, "frequency": float(frequency),
            "amplitude": amplitude, "tank_capacitance": float(capacitance), "q_max": float(q_max),
            "kick_charge": float(charge)}


def _set_codes(text, band, tail):
    old = " ".join(f"band{bit}=0 tail{bit}=0" for bit in range(oscillator.TAIL_BITS))
    new = " ".join(f"band{bit}={(band >> bit) & 1} tail{bit}={(tail >> bit) & 1}" for bit in range(oscillator.TAIL_BITS))
    return _replace(text, f".param {old} ", f".param {new} ")


def _replace(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"the oscillator deck no longer holds exactly one {old.strip()!r}")
    return text.replace(old, new)


def _line(text, prefix, new):
    """Swap the one line of text that starts with prefix."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise SimulationError(f"the oscillator deck holds {len(found)} lines starting {prefix!r}")
    lines[found[0]] = new
    return "".join(lines)


def loaded_oscillator(session, band, tail, vtune, reference_high=True, amplitude=oscillator.SWING_TARGET,
                      frequency=8e9):
    """The loaded oscillator deck at the given codes and tune voltage, with ref_clk held at one level.

    A held ref_clk keeps every sampler in one state, so no sampling edge moves the tank phase
    between kicks. The dummy samplers make the tank load the same in either state.
    """
    text = _set_codes(oscillator.circuit(session), band, tail)
    text = _replace(text, "kick=0.045", f"kick={oscillator.kick(amplitude, frequency):.6g}")
    level = "{vdd}" if reference_high else "0"
    text = _line(text, "vref ref_source", f"vref ref_source 0 {level}\n")
    return _line(text, "vvtune vtune_source", f"vvtune vtune_source 0 {vtune:.6g}\n")


def impulse_sensitivity(session, band, tail, vtune, frequency=8e9, kicks=KICKS, spacing=KICK_SPACING):
    """The oscillator's ISF from small charge kicks in one transient of the loaded deck."""
    period = 1 / frequency
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * COIL_INDUCTANCE)
    charge = KICK_SHARE * capacitance * oscillator.SWING_TARGET
    times = kick_plan(frequency, kicks, spacing)
    stop = times[-1] + (FIT_SKIP + FIT_AFTER + 2) * period
    step = period / STEPS_PER_CYCLE
    text = loaded_oscillator(session, band, tail, vtune, frequency=frequency) + kick_source(times, charge)
    save = ["v(tank_p)", "v(tank_n)"]
    try:
        waves = session.tran("isf", text, stop, step, save, maxstep=step)
    except SimulationError:
        # the kicked tank's operating point, as in the oscillator's own runs
        if oscillator.failed_operating_points(session, "isf") != 1:
            raise
        log("isf: no operating point from the tank's start, run again with gmin stepping at once")
        waves = session.tran("isf_gmin", text + oscillator.STRAIGHT_TO_GMIN, stop, step, save, maxstep=step)
    for name in ("v(tank_p)", "v(tank_n)"):
        if name not in waves:
            raise SimulationError(f"isf: {name} is missing")
    found = isf_from_waves(waves.time, waves["v(tank_p)"] - waves["v(tank_n)"], times, charge)
    log(f"ISF at band {band}, tail {tail}, {vtune} V: rms {found['isf_rms']:.3f}, mean {found['isf_dc']:.3f}, "
        f"{found['frequency'] / 1e9:.4f} GHz, {found['amplitude']:.3f} V peak")
    return found


# .noise

def block_of(vector):
    """Block of a per-device noise vector such as onoise_m.xvco.xmref.msg13_lv_nmos."""
    match = re.match(r"^onoise_[a-z]\.(x[^.]+)\.", vector)
    if not match:
        return None
    return BLOCKS.get(match[1], "bench")


def is_part(name, vectors):
    """True for a part of a device's noise (thermal, flicker, ...), which ngspice lists beside the device."""
    return any(name[:index] in vectors for index, letter in enumerate(name) if letter == "_" and index > 7)


def group_spectra(vectors):
    """Output noise power density (V^2/Hz) of each block from one noise1 plot."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise SimulationError("a noise plot lacks its frequency or onoise_spectrum")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    groups = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or is_part(name, vectors):
            continue
        block = block_of(name)
        if block is None:
            continue
        groups[block] = groups.get(block, 0.0) + np.asarray(values, dtype=float) ** 2
    # Devices of the bench itself, such as diode loads on unused bias outputs, are not the IP's
    bench = groups.pop("bench", None)
    if not groups:
        raise SimulationError("a noise plot lists no device of a known block")
    if bench is not None:
        log(f"bench devices left out, {100 * integrated(frequency, bench) / integrated(frequency, sum(groups.values())):.2g}% "
            "of the blocks' integrated output noise")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    listed = sum(groups.values())
    if np.any(listed > total * 1.01 + 1e-40):
        raise SimulationError("the blocks' noise adds up to more than the total")
    return frequency, groups, total


def gain_at(vectors, frequency):
    """|output / input| at frequency, from the output and input-referred noise spectra."""
    scale = np.asarray(vectors["frequency"], dtype=float)
    ratio = np.asarray(vectors["onoise_spectrum"], dtype=float) / np.asarray(vectors["inoise_spectrum"], dtype=float)
    if not scale[0] <= frequency <= scale[-1]:
        raise SimulationError(f"the noise sweep does not reach {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(scale), np.log(ratio))))


def density_at(frequency, density, at):
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-60)))))


def integrated(frequency, density):
    """Integral of a power density over the sweep, trapezoids in linear frequency."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def edge_jitter(frequency, density, slope, edge_rate, offsets):
    """Timing noise density (s^2/Hz) at offsets of a node sampled by its own edges.

    Noise below half the edge rate moves the edges at its own frequency. Noise above it folds into
    the band, and is spread evenly because it is close to white there.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[-1] < edge_rate:
        raise MeasureError(f"the noise sweep stops below the edge rate {edge_rate:g} Hz")
    above = frequency >= edge_rate / 2
    folded = 2 * integrated(frequency[above], density[above]) / edge_rate
    inside = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return (inside + folded) / slope ** 2


def noise_runs(session, name, circuit, analyses, setup=()):
    """Run .noise analyses in one ngspice process; return the noise1 plot of each, keyed as given."""
    control = list(setup)
    files = {}
    plot = 1
    for key, (output, source, stop) in analyses.items():
        files[key] = session.folder / f"{name}_{key}.raw"
        files[key].unlink(missing_ok=True)
        control += [f"noise {output} {source} dec {POINTS_PER_DECADE} {NOISE_START:g} {stop:g} 1",
                    f"setplot noise{plot}", f"write {files[key].name}"]
        plot += 2
    text = session.run(name, circuit, control)

    # KLU breaks .noise, so a run that used it is refused
    if re.search(r"using klu", text, re.I):
        raise SimulationError(f"{name}: ngspice used KLU, which breaks .noise")
    plots = {}
    for key, path in files.items():
        if not path.exists():
            raise SimulationError(f"{name}: the {key} noise run wrote no raw file")
        try:
            plots[key] = raw.read(path)
        except raw.RawError as error:
            raise SimulationError(str(error)) from None
        if "onoise_spectrum" not in plots[key]:
            raise SimulationError(f"{name}: the {key} raw file holds no noise spectrum")
    return plots


def operating_point(session, name, text, required=("v(tank_p)", "v(tank_n)")):
    """Every node voltage of the deck's operating point, by name."""
    path = session.folder / f"{name}.raw"
    path.unlink(missing_ok=True)
    session.run(name, text, ["op", f"write {path.name}"])
    try:
        vectors = raw.read(path)
    except (OSError, raw.RawError) as error:
        raise SimulationError(f"{name}: {error}") from None
    found = {key: float(values[0]) for key, values in vectors.items() if key.startswith("v(") and "#" not in key}
    for node in required:
        if node not in found:
            raise SimulationError(f"{name}: the operating point has no {node}")
    return found


SHUNT = ".options rshunt=1e12\n"

# ngspice's transient operating point switched off (step 0), so that a failed operating point ends
# once gmin and source stepping have run out
OP_LIMITS = ("optran 1 1 1 0 1n 0",)


def held_tank(text, point):
    """The deck with both tank nodes held at the operating point and the held current sensed.

    sense carries half the difference of the two holding currents, which is the differential noise
    current that the tank would take, 1 V per A.
    """
    text = _line(text, ".ic v(tank_p)", "")

    # A 1 Tohm shunt on every node lets the operating point converge with the Gm on. It draws
    # 1 pA per volt, far below any device current of these decks.
    return text + SHUNT + (f"vhold_p tank_p 0 dc {point['v(tank_p)']:.6f} ac 1\n"
                   f"vhold_n tank_n 0 {point['v(tank_n)']:.6f}\n"
                   "hsense sense 0 poly(2) vhold_p vhold_n 0 0.5 -0.5\n")


# The samplers hold on their own capacitors where the sspd has them, else on the Gm gates
SAMPLED = (("xsspd.hold_p", "xsspd.hold_n"), ("xsspd.gate_p", "xsspd.gate_n"))

# Noiseless anchors for the .noise at a held phase: every node of the sspd gets 100 Mohm to its
# own voltage of the tracking operating point, so the nodes held by off switches have a DC path.
ANCHOR_OHMS = 100e6


def sampled_nodes(point):
    for pair in SAMPLED:
        if all(f"v({node})" in point for node in pair):
            return pair
    raise SimulationError("the operating point holds neither pair of sampled nodes of the sspd")


def anchors(point, instance="xsspd"):
    """100 Mohm noiseless resistors from every own node of instance to a source at its voltage in point."""
    pattern = re.compile(rf"^v\(({instance}\.[^.()#]+)\)$")
    nodes = [(found[1], value) for name, value in sorted(point.items()) if (found := pattern.match(name))]
    if not nodes:
        raise SimulationError(f"the operating point holds no node of {instance}")
    text = ""
    for index, (node, value) in enumerate(nodes):
        text += (f"vanchor{index} anchor{index} 0 {value:.6f}\n"
                 f"ranchor{index} {node} anchor{index} {ANCHOR_OHMS:g} noisy=0\n")
    return text


def source(block, name, kind, frequency, density, unit, bias_point, **extra):
    return {"block": block, "name": name, "kind": kind, "frequency": np.asarray(frequency, dtype=float),
            "density": np.asarray(density, dtype=float), "unit": unit, "bias_point": bias_point, **extra}


# nodes of the tank deck's tail sense, which the other decks do not have
TAIL_SENSE = ("v(i_vco_bias)", "v(sense_bias)")


def tank_sources(session, band, tail, vtune, isf, held_slope, swing):
    """Noise current into the held tank, the i_vco line, the output buffer and the sampled noise.

    ss_en is high and ref_clk high, so the followers run and the samplers track, as in lock between
    two samples. held_slope is the held voltage per radian of tank phase at the lock point (A of
    the detector step), and swing the tank's peak differential swing in lock. Returns the sources
    and the deck's operating point, which is the tracking point of the samplers.
    """
    text = loaded_oscillator(session, band, tail, vtune, reference_high=True)
    text = _line(text, "xtie_ss_en ", "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi\n")
    text = _replace(text, "xbias vdd15 vss i_vco ", "xbias vdd15 vss i_vco_bias ")
    text += "vsense_bias i_vco_bias i_vco 0\nhbias sense_bias 0 vsense_bias 1\n"
    point = operating_point(session, "noise_tank_op", text)
    text = held_tank(text, point)
    held_p, held_n = sampled_nodes(point)
    plots = noise_runs(session, "noise_tank", text, {
        "tank": ("v(sense)", "vhold_p", NOISE_STOP),
        "buffer": ("v(clk_out_p,clk_out_n)", "vhold_p", NOISE_STOP),
        "sampler": (f"v({held_p},{held_n})", "vhold_p", SAMPLER_STOP),
        "tail": ("v(sense_bias)", "vhold_p", OFFSET_STOP),
    })
    f0 = isf["frequency"]
    offsets = np.logspace(math.log10(NOISE_START), math.log10(OFFSET_STOP), 41)
    found = []

    # Taken at one bias point, the balanced tank at its zero crossing, where the ISF peaks and both
    # devices of the pair conduct. It is not a cyclostationary figure: the density at the carrier
    # stands for the whole cycle and for every harmonic, weighted by the ISF's rms.
    frequency, groups, _ = group_spectra(plots["tank"])
    for block, density in groups.items():
        white = density_at(frequency, density, f0)
        found.append(source(block, f"{block}_tank", "tank_current", offsets, np.full_like(offsets, white), "A^2/Hz",
                            "balanced tank, ref_clk high", isf_rms=isf["isf_rms"], q_max=isf["q_max"]))

    # The tail follows i_vco by the mirror ratio. Its low-frequency noise moves the frequency by the
    # pushing gain, which the tail code step gives.
    frequency, groups, _ = group_spectra(plots["tail"])
    for block, density in groups.items():
        found.append(source(block, f"{block}_tail", "vco_current", offsets,
                            np.interp(offsets, frequency, density), "A^2/Hz", "balanced tank, i_vco line"))

    # Added jitter of the buffer's edges, from its output noise and the slope at the crossing
    frequency, groups, _ = group_spectra(plots["buffer"])
    gain = gain_at(plots["buffer"], f0)
    slope = gain * swing * 2 * np.pi * f0
    for block, density in groups.items():
        sigma = math.sqrt(integrated(frequency, density)) / slope
        found.append(source(block, f"{block}_buffer", "output_jitter", offsets,
                            edge_jitter(frequency, density, slope, f0, offsets), "s^2/Hz", "balanced buffer input",
                            jitter_per_edge=sigma, slope=slope))

    # Sampled noise on the held nodes while tracking, one sample per reference period. It is
    # referred to tank phase by the held slope at the lock point, which the detector step measures
    # through the real sampling edge.
    frequency, groups, _ = group_spectra(plots["sampler"])
    attenuation = gain_at(plots["sampler"], f0)
    log(f"noise: tank to held voltage {attenuation:.4f} at the carrier while tracking, held slope "
        f"{held_slope * 1e3:.1f} mV/rad at the lock point")
    for block, density in groups.items():
        variance = integrated(frequency, density) / held_slope ** 2
        found.append(source(block, f"{block}_sampled", "input_phase", offsets,
                            np.full_like(offsets, 2 * variance / F_REF), "rad^2/Hz", "samplers tracking",
                            variance=variance, attenuation=attenuation))
    return found, point


def hold_circuit(session, band, tail, vtune, track, anchored=True):
    """The loaded oscillator in the hold phase with the Gm on and the filter on vtune, started from the tracking point.

    track is the operating point of the tank deck, with ref_clk high and the samplers tracking.
    The reference is low here, so ref_clk and its source take no nodeset from it.
    """
    text = loaded_oscillator(session, band, tail, vtune, reference_high=False)
    text = _line(text, "xtie_ss_en ", "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi\n")
    text = _line(text, "rvtune vtune_source", "vsense_tune vtune_source vtune 0\n")
    text += "htune sense_tune 0 vsense_tune 1\n"
    skipped = ("v(vtune)", "v(ref_clk)", "v(ref_source)") + TAIL_SENSE
    text += "".join(f".nodeset {node}={value:.6g}\n" for node, value in track.items()
                    if node not in skipped and not node.startswith("v(xsspd."))
    if anchored:
        text += anchors(track)
    return held_tank(text, track).replace(SHUNT, "")


def vtune_sources(session, band, tail, vtune, hold_share, track):
    """Noise current into vtune with the Gm driving it in the hold phase and the filter attached."""
    text = hold_circuit(session, band, tail, vtune, track)
    analyses = {"vtune": ("v(sense_tune)", "vhold_p", OFFSET_STOP)}
    plots = noise_runs(session, "noise_hold", text, analyses, setup=OP_LIMITS)
    frequency, groups, _ = group_spectra(plots["vtune"])
    offsets = np.logspace(math.log10(NOISE_START), math.log10(OFFSET_STOP), 41)
    found = []

    # One bias point, the hold phase at the lock point (zero held voltage), not a cyclostationary
    # figure. The Gm and its bias reach vtune only in the hold phase, so their density is scaled by
    # the hold share. The filter's resistor and the varactor are on the node all the time.
    for block, density in groups.items():
        share = hold_share if block in ("sspd", "ptat_bias") else 1.0
        found.append(source(block, f"{block}_vtune", "vtune_current", offsets,
                            share * np.interp(offsets, frequency, density), "A^2/Hz", "hold phase, vtune held",
                            share=share))
    return found


def slicer_circuit(session):
    text = session.supplies() + "vref ref_source 0 dc 0 ac 1\nrref ref_source ref_in 50\n"
    text += "xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias\n"
    text += BIAS_GUESS
    text += "".join(f"xl_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n" for net in UNUSED_BIAS)
    text += "xslicer vdd12 vss ref_in i_slc ref_clk ref_slicer\n"
    # ref_clk loads: the sspd's clock inverter, the pfd's clock and the logic
    text += ("xload_sspd ref_b ref_clk vdd12 vss sg13g2_inv_2\n"
             "xload_pfd pfd_b ref_clk vdd12 vss sg13g2_inv_1\n"
             "xload_logic logic_b ref_clk vdd12 vss sg13g2_inv_1\n"
             "cw_ref_route ref_clk vss 30f\n")
    return text


def slicer_sources(session):
    """Added jitter of the reference edges from the first stage's output noise and slope.

    The self-biased first stage sits at its trip point in DC, which is the crossing of the cycle.
    The later stages see its gain on every edge and are left out.
    """
    # The second stage's output and the duty integrator's input and output are held at their
    # operating point. In the cycle the later stages switch a stage delay after the first one, but
    # at one DC point every stage has gain, and the chain's gain of about 10^4 closes loops back to
    # n1 through the duty loop and its bias, which hide the first stage. The duty loop's own noise
    # is left out, because it lies below the loop's bandwidth and moves the duty rather than edges.
    text = slicer_circuit(session)
    held = ("n3", "ctl", "avg")
    point = operating_point(session, "noise_slicer_op", text, tuple(f"v(xslicer.{node})" for node in held))
    text += "".join(f"vhold_{node} xslicer.{node} 0 {point[f'v(xslicer.{node})']:.6f}\n" for node in held)
    plots = noise_runs(session, "noise_slicer", text, {"first": ("v(xslicer.n2)", "vref", NOISE_STOP)})
    frequency, groups, _ = group_spectra(plots["first"])
    slope = gain_at(plots["first"], F_REF) * 0.4 * 2 * np.pi * F_REF
    offsets = np.logspace(math.log10(NOISE_START), math.log10(OFFSET_STOP), 41)
    found = []
    for block, density in groups.items():
        sigma = math.sqrt(integrated(frequency, density)) / slope
        found.append(source(block, f"{block}_slicer", "reference_jitter", offsets,
                            edge_jitter(frequency, density, slope, F_REF, offsets), "s^2/Hz",
                            "first stage at its trip point", jitter_per_edge=sigma, slope=slope))
    return found


def pushing(session, band, tail, vtune, guess=None):
    """Frequency change per ampere of i_vco, from one tail code step; guess is the oscillator deck's nodesets."""
    if tail >= 2 ** oscillator.TAIL_BITS - 1:
        tail -= 1
    if guess is None:
        guess = oscillator.nodeset(session)
    start = oscillator.kick(oscillator.SWING_TARGET, 8e9)
    (low, _), (high, _) = oscillator.simulate(session, "pushing", [(band, tail, vtune, start), (band, tail + 1, vtune, start)],
                                              oscillator.TRIM_SETTLE, oscillator.TRIM_WINDOW, guess)
    step = oscillator.tail_current(tail + 1) - oscillator.tail_current(tail)
    return (high - low) / step * oscillator.tail_current(tail) / I_VCO


# The tail mirrors i_vco, nominally 200 uA, by tail_current(code) / I_VCO
I_VCO = 200e-6


def noise_sources(session, band, tail, vtune, isf, hold_share, held_slope, swing, guess=None):
    """Every block's noise as a density with its unit and the kind of transfer to output phase it needs."""
    found, track = tank_sources(session, band, tail, vtune, isf, held_slope, swing)
    found += vtune_sources(session, band, tail, vtune, hold_share, track)
    found += slicer_sources(session)
    gain = pushing(session, band, tail, vtune, guess)
    for item in found:
        if item["kind"] == "vco_current":
            item["pushing"] = gain
    return found


# the noise bench

# Six phases a turn are enough here, because the turn only places the step about the lock point
# and gives the window's opening. A and Gm come from the step.
LOOP_PHASES = tuple(60.0 * index for index in range(6))

# The loop gain takes no dead zone, so every zone is a whole reference period, which the helper
# could never clear.
ZONE = 1 / F_REF


def lock_point(session):
    """Band, tail, lock vtune, and Kvco and the tank swing there with the sspd sampling.

    The lock vtune is the straight line through two points 25 mV either side of 0.6 V, taken to
    the target.
    """
    guess = oscillator.nodeset(session)
    measured = {}
    band = oscillator.find_band(session, measured, guess)
    tail, swings = oscillator.trim_tail(session, band, measured[band], guess)
    start = oscillator.kick(swings[tail], F_TARGET)
    guess += blocks.GMIN_STEPS

    vtunes = (0.6 - blocks.KVCO_HALF_STEP, 0.6 + blocks.KVCO_HALF_STEP)
    (low, _), (high, _) = oscillator.simulate(session, "kvco_centre", [(band, tail, vtune, start) for vtune in vtunes],
                                              oscillator.SETTLE, oscillator.WINDOW, guess)
    slope = (high - low) / (2 * blocks.KVCO_HALF_STEP)
    if not slope > 0:
        raise MeasureError(f"the tuning curve falls about 0.6 V ({slope / 1e6:.1f} MHz/V)")
    lock = 0.6 + (F_TARGET - (low + high) / 2) / slope
    if not blocks.TUNE_WINDOW[0] + blocks.KVCO_HALF_STEP <= lock <= blocks.TUNE_WINDOW[1] - blocks.KVCO_HALF_STEP:
        raise MeasureError(f"lock vtune {lock:.3f} V lies outside the tune window")

    kvco, swing = blocks.local_gain(session, band, tail, lock, start, guess, sampling=True)
    log(f"noise: band {band}, tail {tail}, lock at {lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V with the sspd sampling, "
        f"{swing:.3f} V")
    return {"band": band, "tail": tail, "vtune_lock": lock, "kvco": kvco, "swing": swing, "guess": guess}


def loop_parameters(session):
    """The loop's linear parameters at this corner and the oscillator's codes, from the block decks.

    Kvco, A, Gm and D are taken as the model bench takes them, so that the loop's Kpd is the
    detector step's own.
    """
    found = lock_point(session)
    swing, vtune = found["swing"], found["vtune_lock"]
    detector, step = model_bench.detector_figures(session, swing, vtune, LOOP_PHASES)
    amplitude, gm_curve = model_bench.step_gain(detector, step)
    pump_up, pump_down = blocks.pump(session, vtune)
    r, c1, c2 = blocks.loop_filter(session, vtune)
    params = Parameters(
        kvco=found["kvco"], amplitude=amplitude, gm_curve=gm_curve,
        d_ratio=step["d_ratio"], r=r, c1=c1, c2=c2, pump_up=pump_up, pump_down=pump_down,
        dz_narrow_lead=ZONE, dz_narrow_lag=ZONE, dz_wide_lead=ZONE, dz_wide_lag=ZONE,
        vtune_lock=vtune, response=response_from_shares(step["shares"]), window_start=detector["window_start"])
    return params, found


def jitter_figures(session, params, lock):
    """Integrated jitter and each block's share, an estimate from the oscillator's ISF and .noise of the blocks.

    lock holds the band, tail, tank swing and nodesets of the lock point.
    """
    band, tail, vtune = lock["band"], lock["tail"], params.vtune_lock
    isf = impulse_sensitivity(session, band, tail, vtune)
    sources = noise_sources(session, band, tail, vtune, isf, params.d_ratio, params.amplitude, lock["swing"],
                            lock.get("guess"))
    terms = {"f_out_hz": params.f_out, "kpd_a_per_rad": params.kpd}
    gain = lambda f: loop.open_loop_gain(params, f)
    model_noise.write_csv(session.folder / "phase_noise.csv", *model_noise.phase_noise(terms, sources, gain))
    found = model_noise.jitter(terms, sources, gain)
    result = {"jitter_fs": found["jitter_fs"], "isf_rms": isf["isf_rms"]}
    for block, share in sorted(found["share_pct"].items()):
        result[f"noise_share_{re.sub(r'[^a-z0-9]+', '_', block.lower())}_pct"] = share
    return result


def run(session):
    params, found = loop_parameters(session)
    result = {"bw_mhz": loop.unity_gain_frequency(params) / 1e6, "kpd_ua_per_rad": params.kpd * 1e6,
              "kvco_mhz_per_v": params.kvco / 1e6, "held_swing_v": params.amplitude, "gm_us": params.gm * 1e6,
              "d_ratio": params.d_ratio, "swing_vpk": found["swing"], "vtune_lock_v": params.vtune_lock}
    result.update(jitter_figures(session, params, found))
    result["cpu_min"] = session.cpu_minutes()
    log(f"noise: jitter {result['jitter_fs']:.1f} fs with the loop at {result['bw_mhz']:.3f} MHz")
    return result
