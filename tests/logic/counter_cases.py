"""Self-checking cocotb bench of freq_counter alone, with div4 edges placed to the picosecond."""

import bisect
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

CLOCK_PS = 16_000
STATE_PS = 1_000
GRAY = (0b00, 0b01, 0b11, 0b10)
WRAP = 2
SHORT, LONG = 32, 64
SPACING = 8

CASES = []


def case(function):
    CASES.append(function)
    return function


class Oscillator:
    """div4 states of an oscillator at exactly 8 GHz whose phase the bench steps.

    The phase is held as a delay in states that only grows, so no state is shorter than
    1 ns. Logic edges fall at 16 n + 8 ns, so an edge sees state floor(-delay) mod 4, at
    -delay mod 1 ns into it.
    """

    def __init__(self, lag_ps=0, skew_ps=(0, 0)):
        self.delay = 0.5
        self.segments = [(0, self.delay)]
        self.lag_ps = lag_ps
        self.skew_ps = skew_ps
        self.seen_at = []

    def step_to(self, time_ps, target):
        """From time_ps on, delay the transitions so that the delay equals target modulo 4 states."""
        self.delay += (target - self.delay) % 4
        self.segments.append((time_ps, self.delay))

    def bit_skew(self, index):
        # into states 1 and 3 q[0] changes, into 2 and 0 q[1]
        return self.skew_ps[index % 2 == 0]

    def events(self, stop_ps):
        """Signal changes in time order: q with each bit at its own skew, and fdiv at its lag."""
        found = []
        segment = 0
        index = 1
        while True:
            time = (index + self.segments[segment][1]) * STATE_PS
            if segment + 1 < len(self.segments) and time >= self.segments[segment + 1][0]:
                segment += 1
                continue
            if time >= stop_ps:
                break
            state = index % 4
            found.append((time + self.bit_skew(index), "q", GRAY[state]))
            if state in (0, WRAP):
                found.append((time + self.lag_ps, "fdiv", GRAY[state] >> 1))
            self.seen_at.append(time + self.bit_skew(index))
            index += 1
        return sorted(found)

    def seen(self, time_ps):
        """Transitions that a sample at time_ps finds done."""
        return bisect.bisect_left(self.seen_at, time_ps)


class Run:
    """The counter from reset, with its clock, and the oscillator's edges driven from a list."""

    def __init__(self, dut):
        self.dut = dut
        self.base = 0
        self.tasks = []
        self.clock = None

    async def start(self):
        dut = self.dut
        dut.reset.value = 1
        dut.start.value = 0
        dut.long_window.value = 0
        dut.q.value = 0
        dut.fdiv.value = 0
        self.base = get_sim_time("ps")
        self.clock = Clock(dut.clk, CLOCK_PS, unit="ps")
        self.clock.start(start_high=False)
        await self.until(3 * CLOCK_PS)
        dut.reset.value = 0

    def stop(self):
        for task in self.tasks:
            task.cancel()
        if self.clock:
            self.clock.stop()

    async def until(self, time_ps):
        wait = self.base + round(time_ps) - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, unit="ps")

    async def drive(self, events):
        bits = {"q": 0, "fdiv": 0}
        for time, name, value in events:
            await self.until(time)
            bits[name] = value
            self.dut.q.value = bits["q"]
            self.dut.fdiv.value = bits["fdiv"]

    async def count(self, windows, oscillator):
        """Each window is (edge, long): start is taken at rising edge number edge. Returns
        (fine, coarse, expected) of each."""
        dut = self.dut
        stop = (windows[-1][0] + LONG + SPACING) * CLOCK_PS
        self.tasks.append(cocotb.start_soon(self.drive(oscillator.events(stop))))
        found = []
        for edge, long_window in windows:
            # rising edge n is at (n + 1/2) clock periods
            await self.until(edge * CLOCK_PS + 100)
            dut.start.value = 1
            dut.long_window.value = int(long_window)
            await self.until((edge + 1) * CLOCK_PS + 100)
            dut.start.value = 0
            while not int(dut.done.value):
                await FallingEdge(dut.clk)
            length = LONG if long_window else SHORT
            first = (edge + 0.5) * CLOCK_PS
            expected = oscillator.seen(first + length * CLOCK_PS) - oscillator.seen(first)
            found.append((int(dut.fine.value), int(dut.coarse.value), expected))
        return found


def judge(results, labels):
    """Windows whose fine count is more than one state off, or whose coarse count disagrees with it."""
    wrong = []
    for (fine, coarse, expected), label in zip(results, labels):
        if abs(fine - expected) > 1 or abs(4 * coarse - fine) > 4:
            wrong.append(f"{label}: fine {fine} coarse {coarse}, expected {expected}")
    return wrong


async def windows_of(dut, plan, oscillator):
    run = Run(dut)
    try:
        await run.start()
        return await run.count(plan, oscillator)
    finally:
        run.stop()


# the sampling edge swept through every div4 transition

@case
async def wrap_sweep(dut):
    # fdiv lags q by the count register's delay, or leads it
    wrong = []
    total = 0
    for lag in (200, -200):
        oscillator = Oscillator(lag_ps=lag)
        plan = []
        labels = []
        edge = 6
        for state in range(4):
            for moved in ("first", "last"):
                for offset in range(-101, 102, 20):
                    into = state + offset / STATE_PS
                    middle = state + 2.5
                    first, last = (into, middle) if moved == "first" else (middle, into)
                    oscillator.step_to((edge - 4) * CLOCK_PS, -first)
                    oscillator.step_to((edge + SHORT // 2) * CLOCK_PS, -last)
                    plan.append((edge, False))
                    labels.append(f"lag {lag} ps, {moved} edge {offset} ps from the change into {GRAY[state]:02b}")
                    edge += SHORT + SPACING
        results = await windows_of(dut, plan, oscillator)
        wrong += judge(results, labels)
        total += len(results)
    cocotb.log.info("wrap sweep: %d windows, %d wrong", total, len(wrong))
    assert not wrong, f"{len(wrong)} of {total} windows: " + "; ".join(wrong[:6])


# q bits and fdiv skewed against each other, random phases

@case
async def skewed_edges(dut):
    rng = random.Random(30)
    wrong = []
    total = 0
    for skew in ((30, -30, 30), (-30, 30, -30), (30, 30, -30), (-30, -30, 30)):
        oscillator = Oscillator(lag_ps=skew[2], skew_ps=skew[:2])
        plan = []
        labels = []
        edge = 6
        for number in range(40):
            long_window = number % 4 == 0
            length = LONG if long_window else SHORT
            oscillator.step_to((edge - 4) * CLOCK_PS, -rng.uniform(0, 4))
            oscillator.step_to((edge + length // 2) * CLOCK_PS, -rng.uniform(0, 4))
            plan.append((edge, long_window))
            labels.append(f"skew q0 {skew[0]} q1 {skew[1]} fdiv {skew[2]} ps, window {number}")
            edge += length + SPACING
        results = await windows_of(dut, plan, oscillator)
        wrong += judge(results, labels)
        total += len(results)
    cocotb.log.info("skewed edges: %d windows, %d wrong", total, len(wrong))
    assert not wrong, f"{len(wrong)} of {total} windows: " + "; ".join(wrong[:6])


# a stopped oscillator reads zero

@case
async def dead_oscillator(dut):
    run = Run(dut)
    try:
        await run.start()
        for long_window in (False, True):
            await FallingEdge(dut.clk)
            dut.start.value = 1
            dut.long_window.value = int(long_window)
            await FallingEdge(dut.clk)
            dut.start.value = 0
            while not int(dut.done.value):
                await FallingEdge(dut.clk)
            assert int(dut.fine.value) == 0 and int(dut.coarse.value) == 0, \
                f"a stopped oscillator counts {int(dut.fine.value)}"
    finally:
        run.stop()


@cocotb.test()
async def regression(dut):
    misses = []
    for function in CASES:
        try:
            await function(dut)
            cocotb.log.info("case %s passed", function.__name__)
        except Exception as error:
            misses.append(function.__name__)
            print(f"miss: {function.__name__}: {error}", flush=True)
        await Timer(100, unit="ns")
    print(f"logic.cases = {len(CASES)}", flush=True)
    print(f"logic.failures = {len(misses)}", flush=True)

