"""TRIM of the start-up sequencer replayed on the running, loaded oscillator in one transient."""

import re
import sys
from dataclasses import dataclass, replace

import numpy as np

from . import oscillator, raw
from .amp import CLOCK_EDGE, CLOCK_PERIOD
from .deck import F_TARGET
from .measure import MeasureError, crossings
from .oscillator import STEP, SWING_TARGET, TAIL_BITS
from .sim import ROOT, SimulationError
from .tuning import rtl_tail_max

SEQUENCER = ROOT / "rtl" / "sequencer.sv"

# logic clock and the logic's output drivers
CLOCK_SOURCE_OHMS = 100
CODE_SOURCE_OHMS = 1e3

# The chip sits at TAIL_MID through BAND, so the tank runs there for these cycles before the
# edge that enters TRIM. The tail mirror settles from the kick within about 25 ns.
LEAD_CYCLES = 2

# A new tail code reaches the oscillator a flop's clock-to-output after its edge
CODE_DELAY = 0.5e-9

# amp_high passes two flops of sync2 on clk_logic, so the sequencer decides on the level that
# stood just before the edge two ahead of its own. We read it this long before that edge.
SYNC_STAGES = 2
READ_LEAD = 0.2e-9

# the script's stops fire on the first time point past their time
STOP_SLACK = 2 * STEP

# clk_logic's buffered edge must follow the source's edge this closely
CLOCK_DELAY_LIMIT = 1e-9

RAW = "trim.raw"
SAVE = ["v(tank_p)", "v(tank_n)", "v(amp_high)", "v(clk_logic)", "v(xamp.det)", "v(xamp.rep)", "v(vtune)"] + [
    f"v(tail{bit})" for bit in range(TAIL_BITS)]


def log(text):
    print(text, file=sys.stderr)


# the RTL's constants

@dataclass(frozen=True)
class Constants:
    settle: int
    tail_max: int
    first: int
    middle: int


SETTLE_LINE = re.compile(r"^\s*localparam\s+int\s+TRIM_SETTLE\s*=\s*(\d+)\s*;\s*$", re.M)
MIDDLE_LINE = re.compile(r"^\s*localparam\s+logic\s*\[4:0\]\s*TAIL_MID\s*=\s*5'd(\d+)\s*;\s*$", re.M)

# the assignments that follow the move into TRIM, up to its first trial code
FIRST_TRIAL = re.compile(r"^\s*state\s*<=\s*TRIM\s*;\s*\n(?:\s*\w+\s*<=\s*[^;\n]*;\s*\n)*?"
                         r"\s*tail_trial\s*<=\s*6'd(\d+)\s*;\s*$", re.M)


def rtl_constants(sequencer=None, top=None):
    """TRIM_SETTLE, the first trial code and TAIL_MID of sequencer.sv, and the clamp that sspll_ctrl gives it."""
    sequencer = sequencer or SEQUENCER
    try:
        text = sequencer.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read TRIM's constants from {sequencer.name}: {error}") from None

    def one(pattern, name):
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasureError(f"{sequencer.name} holds {len(found)} readable {name}, expected one")
        return int(found[0])

    tail_max = rtl_tail_max(top)
    constants = Constants(one(SETTLE_LINE, "TRIM_SETTLE"), tail_max, one(FIRST_TRIAL, "first trial codes of TRIM"),
                          one(MIDDLE_LINE, "TAIL_MID"))
    for name in ("first", "middle"):
        if not 0 <= getattr(constants, name) < 2 ** TAIL_BITS:
            raise MeasureError(f"{name} tail code {getattr(constants, name)} in {sequencer.name} is no tail code")
    return constants


# the search

@dataclass(frozen=True)
class Step:
    trial: int
    code: int
    high: bool


@dataclass(frozen=True)
class Trim:
    steps: tuple
    final: int
    amp_fail: bool


def successive_approximation(high_at, tail_max, first, bits=TAIL_BITS):
    """TRIM's search as sequencer.sv runs it; high_at(code) gives amp_high with code on the oscillator."""
    steps = []

    def read(trial):
        code = min(trial, tail_max)
        steps.append(Step(trial, code, bool(high_at(code))))
        return steps[-1].high

    search, trial = 0, first
    for bit_index in reversed(range(bits)):
        high = read(trial)
        after = trial if trial <= tail_max and not high else search
        if bit_index:
            search, trial = after, after | 1 << (bit_index - 1)
        elif after + 1 > tail_max:
            return Trim(tuple(steps), min(trial, tail_max), True)
        else:
            trial = after + 1
    high = read(trial)
    return Trim(tuple(steps), trial, not high)


# timing

def edge(index):
    """Rising edge of clk_logic's source; edge 0 enters TRIM."""
    return (LEAD_CYCLES + index) * CLOCK_PERIOD


@dataclass(frozen=True)
class Times:
    apply: float
    read: float
    read_edge: int
    evaluate_edge: int


def schedule(settle, bits=TAIL_BITS):
    """Times of every step that TRIM can take: the search's bits and the verify."""
    if settle < SYNC_STAGES:
        raise MeasureError(f"TRIM_SETTLE = {settle} leaves amp_high no time to pass sync2")
    steps = []
    for index in range(bits + 1):
        start = index * (settle + 1)
        read_edge = start + settle + 1 - SYNC_STAGES
        steps.append(Times(edge(start) + CODE_DELAY, edge(read_edge) - READ_LEAD, read_edge, start + settle + 1))
    return steps


def stop_time(times):
    """End of the run: the next code's time after the last possible step."""
    return edge(times[-1].evaluate_edge) + CODE_DELAY


# circuit

def swap(text, instance, lines):
    """The deck with the line of one instance replaced."""
    pattern = re.compile(rf"^{re.escape(instance)} .*\n", re.M)
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"the oscillator deck no longer holds exactly one {instance}")
    return pattern.sub(lambda match: lines, text)


def circuit(session, band, code):
    """The oscillator deck with the logic's clock, the tail code from the logic's drivers and the real filter."""
    text = oscillator.started(session, band, code, oscillator.kick(SWING_TARGET, F_TARGET))
    for bit in range(TAIL_BITS):
        level = session.vdd if (code >> bit) & 1 else 0.0
        text = swap(text, f"xtie_tail{bit}",
                    f"vtail{bit} tail{bit}_source 0 dc {level:g}\n"
                    f"rtail{bit} tail{bit}_source tail{bit}_drive {CODE_SOURCE_OHMS:g}\n"
                    f"xdrive_tail{bit} tail{bit} tail{bit}_drive vdd12 vss sg13g2_buf_1\n")

    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    text = swap(text, "xtie_clk_logic",
                f"vclk clk_source 0 pulse(0 {{vdd}} {edge(-LEAD_CYCLES):g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} "
                f"{CLOCK_PERIOD:g})\n"
                f"rclk clk_source clk_drive {CLOCK_SOURCE_OHMS}\nxclk clk_logic clk_drive vdd12 vss sg13g2_buf_1\n")

    text = swap(text, "vvtune", "")
    text = swap(text, "rvtune", "")
    text = swap(text, "xtie_preset", "xtie_preset preset vdd12 vss sg13g2_tiehi\n")
    text += "xload_amp amp_high_bar amp_high vdd12 vss sg13g2_inv_1\n"
    return text


# control script

def control(constants, vdd, bits=TAIL_BITS):
    """ngspice control lines that run TRIM's search on the tank's own amp_high, pausing the one transient."""
    times = schedule(constants.settle, bits)
    tail_max = constants.tail_max
    lines = ["save " + " ".join(SAVE),
             f"stop when time > {times[0].apply:.6e}",
             f"tran {STEP:g} {stop_time(times):.6e} 0 {STEP:g}",
             f"let sar_trial = {constants.first}", "let sar_search = 0", "let sar_done = 0", "let sar_fail = 0"]

    for index, step in enumerate(times):
        body = []

        # code on the oscillator, clamped as the logic's output
        body += ["let sar_code = sar_trial", f"if sar_trial gt {tail_max}", f"let sar_code = {tail_max}", "end",
                 "let sar_rest = sar_code"]
        for bit in reversed(range(TAIL_BITS)):
            body += [f"if sar_rest ge {2 ** bit}", f"alter vtail{bit} dc={vdd:g}", f"let sar_rest = sar_rest - {2 ** bit}",
                     "else", f"alter vtail{bit} dc=0", "end"]
        body += [f"let sar_late = (time[length(time)-1] - {step.apply:.6e}) * 1e15",
                 f'echo "trim_apply {index} $&sar_trial $&sar_code $&sar_late"']

        # amp_high as sync2's first flop takes it
        body += ["delete all", f"stop when time > {step.read:.6e}", "resume",
                 f"let sar_late = (time[length(time)-1] - {step.read:.6e}) * 1e15",
                 "let sar_level = v(amp_high)[length(time)-1]",
                 f'echo "trim_read {index} $&sar_trial $&sar_code $&sar_level $&sar_late"',
                 "let sar_high = 0", f"if sar_level gt {vdd / 2:g}", "let sar_high = 1", "end"]

        # decision
        if index < bits:
            bit_index = bits - 1 - index
            body += ["let sar_after = sar_search", "if sar_high eq 0", f"if sar_trial le {tail_max}",
                     "let sar_after = sar_trial", "end", "end"]
            if bit_index:
                body += ["let sar_search = sar_after", f"let sar_trial = sar_after + {2 ** (bit_index - 1)}"]
            else:
                body += [f"if sar_after ge {tail_max}", "let sar_done = 1", "let sar_fail = 1", "else",
                         "let sar_trial = sar_after + 1", "end"]
        else:
            body += ["let sar_done = 1", "if sar_high eq 0", "let sar_fail = 1", "end"]

        # A level between the rails ends the run here; the log's reader rejects it
        body += [f"if sar_level gt {0.2 * vdd:g}", f"if sar_level lt {0.8 * vdd:g}", "let sar_done = 1", "end", "end"]

        # on to the next code's time, which closes the last logic cycle of this one
        body += ["delete all"]
        if index + 1 < len(times):
            body += [f"stop when time > {times[index + 1].apply:.6e}"]
        body += ["resume"]
        lines += body if index == 0 else ["if sar_done eq 0", *body, "end"]

    lines += ['echo "trim_end $&sar_trial $&sar_fail"',
              f"write {RAW} " + " ".join(SAVE)]
    return lines


# reading the run

NUMBER = r"[-+0-9.eE]+"
APPLY_LINE = re.compile(rf"^trim_apply (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", re.M)
READ_LINE = re.compile(rf"^trim_read (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", re.M)
END_LINE = re.compile(rf"^trim_end ({NUMBER}) ({NUMBER})\s*$", re.M)


def _integer(text):
    value = float(text)
    if value != round(value):
        raise MeasureError(f"the script echoed {text} for a code")
    return int(round(value))


@dataclass(frozen=True)
class Echo:
    step: int
    trial: int
    code: int
    late: float
    level: float = float("nan")


def read_log(text, vdd):
    """(applied codes, reads, (trial, fail) at the end) as the control script echoed them.

    Each stop echoes how late past its planned time it fell, in femtoseconds, because echo prints
    six digits, too few for a time of a microsecond.
    """
    applied = [Echo(int(index), _integer(trial), _integer(code), float(late) * 1e-15)
               for index, trial, code, late in APPLY_LINE.findall(text)]
    reads = [Echo(int(index), _integer(trial), _integer(code), float(late) * 1e-15, float(level))
             for index, trial, code, level, late in READ_LINE.findall(text)]
    ends = END_LINE.findall(text)
    if len(ends) != 1:
        raise MeasureError(f"the run echoed {len(ends)} ends of TRIM, expected one")
    if not reads or len(applied) != len(reads):
        raise MeasureError(f"the run echoed {len(applied)} codes and {len(reads)} reads of amp_high")
    for index, (code, read) in enumerate(zip(applied, reads)):
        if code.step != index or read.step != index or (code.trial, code.code) != (read.trial, read.code):
            raise MeasureError(f"the run's echo of step {index} is out of order or disagrees with itself")
    for read in reads:
        decided(read.level, vdd)
    trial, fail = ends[0]
    return applied, reads, (_integer(trial), bool(_integer(fail)))


def decided(level, vdd):
    """amp_high as a bool; a level between 20 and 80 % of vdd is an error."""
    if not np.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"amp_high sits at {level:.3f} V, between the rails")
    return level > vdd / 2


def rederive(reads, end, constants, vdd, bits=TAIL_BITS):
    """The search again in Python from the run's decisions; any difference from the script is an error."""
    queue = list(reads)

    def high_at(code):
        if not queue:
            raise MeasureError("the search asks for more decisions than the run made")
        read = queue.pop(0)
        if read.code != code:
            raise MeasureError(f"step {read.step}: the run held code {read.code} where the search puts {code}")
        return decided(read.level, vdd)

    path = successive_approximation(high_at, constants.tail_max, constants.first, bits)
    if queue:
        raise MeasureError(f"the run made {len(queue)} decisions past the end of the search")
    for step, read in zip(path.steps, reads):
        if step.trial != read.trial:
            raise MeasureError(f"step {read.step}: the run tried {read.trial}, the search {step.trial}")
    trial, fail = end
    if fail != path.amp_fail or min(trial, constants.tail_max) != path.final:
        raise MeasureError(f"the run ended at code {min(trial, constants.tail_max)}"
                           f"{' in AMP_FAIL' if fail else ''}, the search at {path.final}"
                           f"{' in AMP_FAIL' if path.amp_fail else ''}")
    return path


def held_code(vectors, time, vdd):
    """The tail code on the oscillator's inputs at time."""
    code = 0
    for bit in range(TAIL_BITS):
        level = float(np.interp(time, vectors["time"], vectors[f"v(tail{bit})"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"tail{bit} sits at {level:.3f} V at {time * 1e9:.2f} ns")
        code |= int(level > vdd / 2) << bit
    return code


def check_run(vectors, applied, reads, times, vdd):
    """The stops fell where the schedule puts them, and the deck held the codes and levels that the script saw."""
    time = vectors["time"]
    clock = crossings(time, vectors["v(clk_logic)"], vdd / 2, "rise")
    for code, read, step in zip(applied, reads, times):
        for name, late, planned in (("code", code.late, step.apply), ("read", read.late, step.read)):
            if not 0 < late <= STOP_SLACK:
                raise MeasureError(f"step {read.step}: the {name} fell {late * 1e12:.4f} ps after "
                                   f"{planned * 1e9:.4f} ns")
        if held_code(vectors, step.read + read.late, vdd) != read.code:
            raise MeasureError(f"step {read.step}: the tail inputs do not hold code {read.code}")

        # the flop takes amp_high on clk_logic's own edge, after the buffer
        source = edge(step.read_edge)
        taken = clock[(clock > source) & (clock < source + CLOCK_DELAY_LIMIT)]
        if len(taken) != 1:
            raise MeasureError(f"step {read.step}: no edge of clk_logic within {CLOCK_DELAY_LIMIT * 1e9:g} ns "
                               f"of its source's at {source * 1e9:.1f} ns")
        at_edge = float(np.interp(taken[0], time, vectors["v(amp_high)"]))
        if decided(at_edge, vdd) != decided(read.level, vdd):
            raise MeasureError(f"step {read.step}: amp_high changes between its read and clk_logic's edge")


def settled_swing(vectors, step):
    """Peak differential swing over the last logic cycle before the step's decision."""
    stop = edge(step.evaluate_edge)
    difference = vectors["v(tank_p)"] - vectors["v(tank_n)"]
    return oscillator.swing(vectors["time"], difference, stop - CLOCK_PERIOD, stop)


# the replay

def replay(session, band, guess="", settle=None):
    """TRIM on transistors at band, one continuous transient; settle overrides TRIM_SETTLE for short checks."""
    constants = rtl_constants()
    if settle is not None:
        constants = replace(constants, settle=settle)
    times = schedule(constants.settle)
    path = session.folder / RAW
    path.unlink(missing_ok=True)
    log(f"trim: band {band}, TRIM_SETTLE {constants.settle}, first code {constants.first}, "
        f"TAIL_MID {constants.middle}, TAIL_MAX {constants.tail_max}")
    text = session.run("trim", circuit(session, band, constants.middle) + guess, control(constants, session.vdd))

    applied, reads, end = read_log(text, session.vdd)
    found = rederive(reads, end, constants, session.vdd)
    if not path.exists():
        raise SimulationError(f"trim: {RAW} was not written")
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise SimulationError(f"trim: {error}") from None
    for vector in ["time"] + SAVE:
        if vector not in vectors:
            raise SimulationError(f"trim: {RAW} lacks {vector}")
    last = times[len(reads) - 1]
    if vectors["time"][-1] < edge(last.evaluate_edge):
        raise SimulationError(f"trim: the run stops at {vectors['time'][-1] * 1e9:.2f} ns, before its last decision")
    check_run(vectors, applied, reads, times, session.vdd)

    # A code read more than once keeps its latest reading, the most settled one
    swings, decisions = {}, {}
    for read, step in zip(reads, times):
        swings[read.code] = settled_swing(vectors, step)
        decisions[read.code] = decided(read.level, session.vdd)
        log(f"trim: step {read.step}, trial {read.trial} puts code {read.code} on the tank, amp_high "
            f"{'high' if decisions[read.code] else 'low'} ({read.level:.3f} V) at {step.read * 1e9:.1f} ns, "
            f"{swings[read.code]:.4f} V over the last cycle")
    log(f"trim: ends at code {found.final}{' in AMP_FAIL' if found.amp_fail else ''}, "
        f"{vectors['time'][-1] * 1e9:.1f} ns")
    return {"decisions": decisions, "visited": [step.code for step in found.steps],
            "trials": [step.trial for step in found.steps], "final": found.final, "amp_fail": found.amp_fail,
            "swings": swings, "swing": settled_swing(vectors, last), "ns": float(vectors["time"][-1] * 1e9),
            "settle": constants.settle, "tail_max": constants.tail_max, "first": constants.first}
