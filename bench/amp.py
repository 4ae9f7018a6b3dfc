"""Trimmed swing of amp_detect: the tank swing at which amp_high first asserts, biased from ptat_bias."""

import sys

import numpy as np

from . import raw
from .measure import MeasureError, average
from .oscillator import swing as peak_swing
from .sim import SimulationError

F_TANK = 8e9
SWING_TARGET = 0.9
SOURCE_OHMS = 25
CLOCK_PERIOD = 16e-9
CLOCK_EDGE = 100e-12

# The detector settles for 12 ns before the first rising edge of clk_logic and the decision is
# read 2 ns after it. The swing is read over the last 4 ns before the edge.
FIRST_EDGE = 12e-9
DECISION = 14e-9
SWING_START = 8e-9
STEP = 1e-12
MAX_STEP = 2.5e-12

# Source swings, peak differential. The trip is searched on a grid of GRID_STEPS steps between
# FIRST_LOW and FIRST_HIGH, the points that seven halvings of the range reach. An end of the range is
# run only once the bracket reaches it, to show that the trip lies inside.
FIRST_LOW = 0.72
FIRST_HIGH = 1.08
GRID_STEPS = 128

# The preamplifier's output difference just before the first clock edge is nearly linear in the
# swing, so after two halvings its zero places the next probe on the grid point beside the trip.
# Only the latch's decisions enter the bracket, which closes on the same two points as bisection.
MARGIN_WINDOW = 0.5e-9
# at most this many probes placed by the line, after which the bracket is halved again
GUIDED_PROBES = 4

UNUSED_BIAS = ("i_vco", "i_div0", "i_div1", "i_div2", "i_gm", "i_cp", "i_slc", "i_buf")
SAVE = ["v(tank_p)", "v(tank_n)", "v(amp_high)", "v(v_amp)", "i(vvdd12_amp)", "i(vvdd15_amp)",
        "v(xdut.pre_det)", "v(xdut.pre_rep)"]


def log(text):
    print(text, file=sys.stderr)


# measurements

def decided_high(time, amp_high, vdd):
    """amp_high after the first decision, as a bool; a level between the rails is an error."""
    level = float(np.interp(DECISION, time, amp_high))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"amp_high sits at {level:.3f} V at the decision")
    return level > vdd / 2


def bracket(points):
    """(largest swing that left amp_high low, smallest that set it) from (swing, high) pairs."""
    if not points:
        raise MeasureError("no points")
    low = [swing for swing, high in points if not high]
    high = [swing for swing, high in points if high]
    if not high:
        raise MeasureError(f"amp_high stays low up to {max(low):.4f} V")
    if not low:
        raise MeasureError(f"amp_high is set already at {min(high):.4f} V")
    if max(low) >= min(high):
        raise MeasureError(f"amp_high is low at {max(low):.4f} V but high at {min(high):.4f} V")
    return max(low), min(high)


def grid_source(index):
    """Source swing of a grid point, computed by the same halvings as a bisection reaches it."""
    if not 0 <= index <= GRID_STEPS:
        raise MeasureError(f"grid point {index} outside 0 to {GRID_STEPS}")
    low_index, high_index, low, high = 0, GRID_STEPS, FIRST_LOW, FIRST_HIGH
    while True:
        if index == low_index:
            return low
        if index == high_index:
            return high
        middle_index, middle = (low_index + high_index) // 2, (low + high) / 2
        if index < middle_index:
            high_index, high = middle_index, middle
        else:
            low_index, low = middle_index, middle


def next_index(probes, low_index, high_index):
    """Grid point to run next inside the open bracket, from (index, margin) of the probes run.

    From the third probe on, a line through the two probes nearest the bracket places the next one
    on the grid point just below its zero, or on the nearest one inside the bracket. The first two
    probes, those after GUIDED_PROBES placed by the line, and any where the line gives no zero
    halve the bracket.
    """
    if high_index - low_index < 2:
        raise MeasureError(f"bracket {low_index} to {high_index} holds no grid point")
    middle = (low_index + high_index) // 2
    if not 2 <= len(probes) < 2 + GUIDED_PROBES:
        return middle
    centre = (low_index + high_index) / 2
    (first, first_margin), (second, second_margin) = sorted(probes, key=lambda probe: abs(probe[0] - centre))[:2]
    if first == second or first_margin == second_margin:
        return middle
    zero = first - first_margin * (second - first) / (second_margin - first_margin)
    if not np.isfinite(zero):
        return middle
    return int(np.clip(np.floor(zero), low_index + 1, high_index - 1))


def trimmed_error_pct(low, high):
    """Trimmed swing as the middle of its bracket, against SWING_TARGET, in percent."""
    if not 0 < low < high:
        raise MeasureError(f"bracket {low:g} to {high:g} V is not ordered")
    return 100 * ((low + high) / 2 / SWING_TARGET - 1)


# circuit

def circuit(session):
    text = "vvdd12_amp vdd12_amp 0 {vdd}\nvvdd15_amp vdd15_amp 0 {vdd_osc}\n"
    text += session.supplies()
    text += ("xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp "
             "v_amp v_preset v_varbias ptat_bias\n")
    for net in UNUSED_BIAS:
        text += f"xload_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=0.5u\n"
    text += "xfilter vdd12 vss vtune v_preset preset loop_filter\nxtie_preset preset vdd12 vss sg13g2_tiehi\n"
    text += "xdut vdd12_amp vdd15_amp vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect\n"
    text += "xload_amp amp_high_bar amp_high vdd12 vss sg13g2_inv_1\n"

    # tank, centred on vdd15 as the coil's centre tap holds it
    text += ".param swing=0.9\n"
    text += f"vtank_p tank_p_source 0 sin({{vdd_osc}} {{swing/2}} {F_TANK:g})\n"
    text += f"vtank_n tank_n_source 0 sin({{vdd_osc}} {{-swing/2}} {F_TANK:g})\n"
    text += f"rtank_p tank_p_source tank_p {SOURCE_OHMS}\nrtank_n tank_n_source tank_n {SOURCE_OHMS}\n"
    text += "ccw_tank_p tank_p vss 20f\nccw_tank_n tank_n vss 20f\n"

    # logic clock through a kit buffer, low until the first edge
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    text += (f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{high:g} {CLOCK_PERIOD:g})\n")
    text += "rclk clk_source clk_drive 100\nxclk clk_logic clk_drive vdd12 vss sg13g2_buf_1\n"
    return text


def read_point(path, stop):
    """Vectors of one point under the names of SAVE; a branch current may be written as vsrc#branch."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise SimulationError(str(error)) from None
    found = {}
    for vector in ["time"] + SAVE:
        branch = vector[2:-1] + "#branch" if vector.startswith("i(") else vector
        if vector not in vectors and branch not in vectors:
            raise SimulationError(f"{path.name} lacks {vector}")
        found[vector] = vectors.get(vector, vectors.get(branch))
    if found["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{path.name} stops short of {stop:g} s")
    return found


def simulate(session, name, swings):
    """One ngspice process for a round. Returns (source, measured swing, high, vectors, margin) of each swing."""
    control = []
    files = []
    for index, source in enumerate(swings):
        files.append(session.folder / f"{name}_{index}.raw")
        files[-1].unlink(missing_ok=True)
        control += [f"alterparam swing={source:.6g}", "reset", f"tran {STEP:g} {DECISION:g} 0 {MAX_STEP:g}",
                    f"write {files[-1].name} " + " ".join(SAVE)]
    session.run(name, circuit(session), control)

    points = []
    for source, path in zip(swings, files):
        vectors = read_point(path, DECISION)
        time = vectors["time"]
        measured = peak_swing(time, vectors["v(tank_p)"] - vectors["v(tank_n)"], SWING_START, FIRST_EDGE)
        high = decided_high(time, vectors["v(amp_high)"], session.vdd)
        margin = average(time, vectors["v(xdut.pre_det)"] - vectors["v(xdut.pre_rep)"],
                         FIRST_EDGE - MARGIN_WINDOW, FIRST_EDGE)
        points.append((source, measured, high, vectors, margin))
        log(f"{name}: source {source:.5f} V, tank {measured:.5f} V peak differential, "
            f"preamplifier {margin * 1e3:+.2f} mV, amp_high {'high' if high else 'low'}")
    return points


def search(session):
    """Grid search of the source swing; every (source, measured swing, high, vectors, margin) point run."""
    low_index, high_index = 0, GRID_STEPS
    done, probes = [], []

    def probe(index):
        done.extend(simulate(session, f"amp_probe{len(done)}", [grid_source(index)]))
        probes.append((index, done[-1][4]))
        return done[-1][2]

    while high_index - low_index > 1:
        index = next_index(probes, low_index, high_index)
        if probe(index):
            high_index = index
        else:
            low_index = index
    if low_index == 0 and probe(0):
        raise MeasureError(f"amp_high is set already at {FIRST_LOW:.4f} V")
    if high_index == GRID_STEPS and not probe(GRID_STEPS):
        raise MeasureError(f"amp_high stays low up to {FIRST_HIGH:.4f} V")
    return done


def run(session):
    done = search(session)

    # the figure comes from the tank's own swing, not the source's
    measured_low, measured_high = bracket([(point[1], point[2]) for point in done])
    closest = min(done, key=lambda point: abs(point[1] - (measured_low + measured_high) / 2))
    vectors = closest[3]
    time = vectors["time"]
    power = -(session.vdd * average(time, vectors["i(vvdd12_amp)"], SWING_START, DECISION)
              + session.vdd_osc * average(time, vectors["i(vvdd15_amp)"], SWING_START, DECISION))
    return {
        "trimmed_swing_error_pct": trimmed_error_pct(measured_low, measured_high),
        "trimmed_swing_v": (measured_low + measured_high) / 2,
        "trim_resolution_pct": 100 * (measured_high - measured_low) / SWING_TARGET,
        "vamp_v": float(np.interp(FIRST_EDGE, time, vectors["v(v_amp)"])),
        "power_mw": power * 1e3,
        "cpu_min": session.cpu_minutes(),
    }
