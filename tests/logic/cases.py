"""Self-checking cocotb bench of sspll_ctrl around the behavioural plant."""

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.plant import F_TARGET, Parameters, Plant, nominal_bands

CTRL, BAND, TAIL, DUTY, STATUS, COUNT_LOW, COUNT_HIGH = range(7)
RESET, BIAS, BAND_STATE, TRIM, FINE, FLL, SS, LOCKED, NO_BAND, AMP_FAIL = range(10)
ENABLE, MANUAL, RELOCK = 1, 2, 4
COLD_START_LIMIT_US = 20

CASES = []


def case(function):
    function.build = "main"
    CASES.append(function)
    return function


def clamp_case(function):
    function.build = "clamp"
    CASES.append(function)
    return function


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.plant = None

    async def start(self, parameters=Parameters(), **plant_options):
        dut = self.dut
        dut.reset.value = 1
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        self.clock = Clock(dut.ref_clk, 4, unit="ns")
        self.clock.start()
        await Timer(10, unit="ns")
        self.plant = Plant(dut, parameters, **plant_options)
        self.plant.start(cocotb)
        await Timer(40, unit="ns")
        dut.reset.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk_logic)

    def stop(self):
        if self.plant:
            self.plant.stop()
        if self.clock:
            self.clock.stop()

    async def write(self, address, data):
        await FallingEdge(self.dut.clk_logic)
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = data
        self.dut.reg_write.value = 1
        await FallingEdge(self.dut.clk_logic)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk_logic)
        self.dut.reg_address.value = address
        await FallingEdge(self.dut.clk_logic)
        return int(self.dut.reg_read_data.value)

    def state(self):
        return int(self.dut.status.value) >> 4

    async def wait_for(self, condition, limit_us, step_ns=20):
        """Time in microseconds until condition holds, or None at the limit."""
        start = get_sim_time("ns")
        while get_sim_time("ns") - start < limit_us * 1000:
            if condition():
                return (get_sim_time("ns") - start) / 1000
            await Timer(step_ns, unit="ns")
        return None

    async def cold_start(self, limit_us=COLD_START_LIMIT_US):
        await self.write(CTRL, ENABLE | RELOCK)
        return await self.wait_for(lambda: int(self.dut.lock.value) == 1, limit_us)

    async def hold_lock(self, microseconds):
        """Lock must stay high for this long."""
        dropped = await self.wait_for(lambda: int(self.dut.lock.value) == 0, microseconds)
        assert dropped is None, f"lock fell {dropped:.2f} us after it rose"


def codes(dut):
    return int(dut.band.value), int(dut.tail.value)


# normal operation

@case
async def normal_lock(bench):
    parameters = Parameters()
    await bench.start(parameters)
    took = await bench.cold_start()
    assert took is not None, f"no lock within {COLD_START_LIMIT_US} us (state {bench.state()})"
    band, tail = codes(bench.dut)
    expected_tail = parameters.trimmed_tail()
    assert tail == expected_tail, f"tail {tail}, expected {expected_tail}"
    expected_band = parameters.best_band(tail)
    assert band == expected_band, f"band {band}, expected {expected_band}"
    await bench.hold_lock(4)
    status = await bench.read(STATUS)
    assert status == (LOCKED << 4) | 1, f"STATUS reads {status:#04x}"
    count = await bench.read(COUNT_LOW) | (await bench.read(COUNT_HIGH)) << 8
    error_mhz = parameters.frequency(band, tail, 0.6) / 1e6 - F_TARGET / 1e6
    expected = 1024 * (1 + error_mhz * 1e6 / F_TARGET)
    assert abs(count - expected) <= 1.5, f"COUNT reads {count}, expected {expected:.1f}"
    assert (await bench.read(BAND)) == band and (await bench.read(TAIL)) == tail
    cocotb.log.info("normal lock after %.2f us on band %d, tail %d", took, band, tail)


@case
async def registers(bench):
    await bench.start()
    dut = bench.dut
    assert int(dut.duty_trim.value) == 8, "duty_trim does not reset to mid code"
    await bench.write(DUTY, 0x5)
    assert (await bench.read(DUTY)) == 0x5 and int(dut.duty_trim.value) == 5
    await bench.write(BAND, 21)
    await bench.write(TAIL, 19)
    assert (await bench.read(CTRL)) == RELOCK
    assert codes(dut) == (0, 0), "codes not at reset values while disabled"
    await bench.write(CTRL, ENABLE | MANUAL | RELOCK)
    reached = await bench.wait_for(lambda: bench.state() == FLL, 3)
    assert reached is not None, f"manual start stays in state {bench.state()}"
    assert codes(dut) == (21, 19), f"manual codes not applied: {codes(dut)}"
    await bench.write(CTRL, 0)
    await Timer(100, unit="ns")
    assert bench.state() == RESET and codes(dut) == (0, 0) and int(dut.preset.value) == 0


# calibration that can't succeed

@case
async def no_band(bench):
    parameters = Parameters(band_hz=tuple(f + 1.2e9 for f in nominal_bands()))
    await bench.start(parameters)
    took = await bench.cold_start(limit_us=25)
    assert took is None, "locked with every band out of reach"
    assert bench.state() == NO_BAND, f"state {bench.state()}, expected NO_BAND"
    status = await bench.read(STATUS)
    assert status & 0b0101 == 0b0100, f"STATUS reads {status:#04x}"
    assert int(bench.dut.fll_en.value) == 0


@case
async def amp_fail(bench):
    parameters = Parameters(swing_v_per_ma=0.1)
    await bench.start(parameters)
    took = await bench.cold_start(limit_us=15)
    assert took is None, "locked with a trim that cannot succeed"
    assert bench.state() == AMP_FAIL, f"state {bench.state()}, expected AMP_FAIL"
    status = await bench.read(STATUS)
    assert status & 0b1001 == 0b1000, f"STATUS reads {status:#04x}"


# band moved by trim, relock after loss of lock

@case
async def pushed_band(bench):
    # bands 15 and 16 at 8.016 and 7.968 GHz at mid tail, then 25 MHz higher with the tail trimmed to code 6
    parameters = Parameters(band_hz=nominal_bands(offset=-8e6), swing_v_per_ma=0.4, tail_push_hz_per_code=-2.5e6)
    tail = parameters.trimmed_tail()
    assert parameters.best_band(16) != parameters.best_band(tail), "the trim does not move the best band"
    await bench.start(parameters)
    took = await bench.cold_start()
    assert took is not None, f"no lock (state {bench.state()})"
    band, found_tail = codes(bench.dut)
    assert (band, found_tail) == (parameters.best_band(tail), tail), \
        f"band {band} tail {found_tail}, expected {parameters.best_band(tail)} and {tail}"


@case
async def lol_relock(bench):
    parameters = Parameters()
    await bench.start(parameters)
    assert await bench.cold_start() is not None, "no first lock"
    first_band, tail = codes(bench.dut)

    # a tank shift of 70 MHz takes the lock point out of the tune window
    bench.plant.shift_hz = -70e6
    fell = await bench.wait_for(lambda: int(bench.dut.lock.value) == 0, 3, step_ns=4)
    assert fell is not None, "lock stayed high after the tank moved"
    relocked = await bench.wait_for(lambda: int(bench.dut.lock.value) == 1, 30)
    assert relocked is not None, f"no relock (state {bench.state()})"
    band, _ = codes(bench.dut)
    assert band == parameters.best_band(tail, -70e6) and band != first_band, f"relocked on band {band}"
    status = await bench.read(STATUS)
    assert status & 0b11 == 0b11, f"lol not sticky, STATUS reads {status:#04x}"
    await bench.write(STATUS, 0b10)
    assert (await bench.read(STATUS)) & 0b11 == 0b01, "lol not cleared by writing 1"


@case
async def fll_timeout(bench):
    # with 60 MHz/V the two bands nearest 8 GHz, each 24 MHz off, are out of the tune window's reach
    parameters = Parameters(band_hz=nominal_bands(offset=-1e6), kvco_hz_per_v=60e6)
    await bench.start(parameters)
    await bench.write(CTRL, ENABLE | RELOCK)
    entered = await bench.wait_for(lambda: bench.state() == FLL, 15)
    assert entered is not None, f"FLL never entered (state {bench.state()})"
    left = await bench.wait_for(lambda: bench.state() != FLL, 6, step_ns=16)
    assert left is not None, "FLL did not time out"
    assert 4.9 <= left <= 5.2, f"FLL left after {left:.2f} us"
    assert bench.state() == BAND_STATE, f"FLL time-out went to state {bench.state()}"
    assert int(bench.dut.lock.value) == 0


# pump pulses between logic edges

@case
async def pump_pulses(bench):
    await bench.start()
    dut = bench.dut
    rng = random.Random(9)
    seen = {"up": 0, "dn": 0}

    async def watch():
        while True:
            await FallingEdge(dut.clk_logic)
            seen["up"] += int(dut.event_up.value)
            seen["dn"] += int(dut.event_dn.value)

    watcher = cocotb.start_soon(watch())
    sent = {"up": 0, "dn": 0}
    for _ in range(200):
        name = rng.choice(("up", "dn"))
        width_fs = rng.randint(20_000, 300_000)
        await Timer(rng.randint(5 * 16_000_000, 9 * 16_000_000), unit="fs")
        getattr(dut, name).value = 1
        await Timer(width_fs, unit="fs")
        getattr(dut, name).value = 0
        sent[name] += 1
    await Timer(200, unit="ns")
    watcher.cancel()
    assert seen == sent, f"sent {sent}, counted {seen}"


# FINE over many divider phases, with search ends on either side of the best band

@case
async def fine_phases(bench):
    missed = []
    search_ends = []
    times = []
    for phase in range(16):
        parameters = Parameters(band_hz=nominal_bands(offset=(8e6, 24e6)[phase % 2]))
        expected = parameters.best_band(parameters.trimmed_tail())
        if phase:
            bench.stop()
        await bench.start(parameters, seed=phase, start_state=phase % 4, start_delay_s=0.1e-9 + 0.23e-9 * phase)
        await bench.write(CTRL, ENABLE | RELOCK)
        searched = await bench.wait_for(lambda: bench.state() == TRIM, 8, step_ns=4) or 8
        search_ends.append(int(bench.dut.band.value) - expected)
        took = await bench.wait_for(lambda: int(bench.dut.lock.value) == 1, COLD_START_LIMIT_US - searched)
        times.append(searched + (took or COLD_START_LIMIT_US))
        band, _ = codes(bench.dut)
        if took is None or band != expected:
            missed.append(f"phase {phase}: band {band} against {expected}, state {bench.state()}")
    cocotb.log.info("band search ended %s bands from the best one, lock %.2f to %.2f us after enable",
                    search_ends, min(times), max(times))
    assert not missed, "; ".join(missed)
    assert min(search_ends) < 0 < max(search_ends), "band search never ended on both sides of the best band"


# lock without a reference clock

@case
async def lock_without_clock(bench):
    await bench.start()
    dut = bench.dut
    assert await bench.cold_start() is not None, "no lock"

    # a 20 ps pump pulse between logic edges drops lock at once
    await RisingEdge(dut.clk_logic)
    await Timer(3, unit="ns")
    dut.up.value = 1
    await Timer(20, unit="ps")
    dut.up.value = 0
    await Timer(100, unit="ps")
    assert int(dut.lock.value) == 0, "lock high after a pump pulse"
    relocked = await bench.wait_for(lambda: int(dut.lock.value) == 1, 30)
    assert relocked is not None, "no relock after the pulse"

    # the reference stops, fdiv keeps running and leaves dn set
    bench.clock.stop()
    bench.clock = None
    fell = await bench.wait_for(lambda: int(dut.lock.value) == 0, 1, step_ns=1)
    assert fell is not None, "lock stayed high with the reference stopped"


# the tail clamp, in a build with TAIL_MAX below the top code

@clamp_case
async def tail_clamp(bench):
    dut = bench.dut
    tail_max = int(dut.TAIL_MAX.value)
    assert tail_max < 31, f"built with TAIL_MAX = {tail_max}, so the clamp cannot be seen"

    # the swing reaches the detector's threshold only above the clamp
    parameters = Parameters(swing_v_per_ma=0.9 / (1.5 + 0.125 * (tail_max + 2)))
    await bench.start(parameters)
    highest = 0

    async def watch():
        nonlocal highest
        while True:
            await FallingEdge(dut.clk_logic)
            highest = max(highest, int(dut.tail.value))

    watcher = cocotb.start_soon(watch())
    await bench.write(CTRL, ENABLE | RELOCK)
    stopped = await bench.wait_for(lambda: bench.state() == AMP_FAIL, 10)
    assert stopped is not None, f"no AMP_FAIL (state {bench.state()})"
    assert highest <= tail_max, f"tail reached {highest} above the clamp at {tail_max}"

    # a manual code above the clamp is held at it
    await bench.write(CTRL, 0)
    await bench.write(TAIL, 31)
    await bench.write(CTRL, ENABLE | MANUAL)
    await bench.wait_for(lambda: bench.state() == FLL, 3)
    watcher.cancel()
    assert int(dut.tail.value) == tail_max, f"manual tail {int(dut.tail.value)} with the clamp at {tail_max}"


@cocotb.test()
async def regression(dut):
    build = os.environ.get("LOGIC_BUILD", "main")
    cases = [function for function in CASES if function.build == build]
    misses = []
    for function in cases:
        bench = Bench(dut)
        try:
            await function(bench)
            cocotb.log.info("case %s passed", function.__name__)
        except Exception as error:
            misses.append(function.__name__)
            print(f"miss: {function.__name__}: {error}", flush=True)
        finally:
            bench.stop()
        await Timer(100, unit="ns")
    print(f"logic.cases = {len(cases)}", flush=True)
    print(f"logic.failures = {len(misses)}", flush=True)
