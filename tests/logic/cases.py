"""Self-checking cocotb bench of sspll_ctrl around the behavioural plant."""

import random
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.plant import F_TARGET, TAIL_MID, Parameters, Plant, nominal_bands

CTRL, BAND, TAIL, DUTY, STATUS, COUNT_LOW, COUNT_HIGH = range(7)
RESET, BIAS, BAND_STATE, TRIM, FINE, FLL, SS, LOCKED, NO_BAND, AMP_FAIL = range(10)
ENABLE, MANUAL, RELOCK = 1, 2, 4
COLD_START_LIMIT_US = 20
TAIL_LIMIT = 26
LOGIC_CYCLE_NS = 16
FINE_COUNT_HZ = F_TARGET / 1024
LOCK_COUNT_HZ = F_TARGET / 256

CASES = []


def case(function):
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


def watch_states(bench):
    """Every change of the sequencer's state as (time in ns, state), from now on."""
    changes = [(get_sim_time("ns"), bench.state())]

    async def watch():
        while True:
            await FallingEdge(bench.dut.clk_logic)
            if bench.state() != changes[-1][1]:
                changes.append((get_sim_time("ns"), bench.state()))

    return changes, cocotb.start_soon(watch())


def watch_pulses(dut):
    """Start time in ns of every up and dn pulse from now on."""
    starts = []

    async def watch(signal):
        while True:
            await RisingEdge(signal)
            starts.append(get_sim_time("ns"))

    return starts, [cocotb.start_soon(watch(dut.up)), cocotb.start_soon(watch(dut.dn))]


@dataclass(frozen=True)
class DroopingSwing(Parameters):
    """Plant whose tank swing falls by a fifth once the bench sets droop["on"]."""

    droop: dict = field(default_factory=lambda: {"on": False})

    def swing(self, tail):
        return super().swing(tail) * (0.8 if self.droop["on"] else 1.0)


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


# loss of lock that only the count sees, with the pump silent

SILENT_PUMP = Parameters(dz_wide_s=2.5e-9)

# The lock vtune is near 0.67 V, so 120 MHz down is about 76 MHz beyond the tune window's
# reach, 2.4 counts of 256.
SMALL_OFFSET_HZ = -120e6


async def offset_beyond_reach(bench):
    """Moves the tank and returns the time lock took to fall, and the frequency error then."""
    bench.plant.shift_hz = SMALL_OFFSET_HZ
    fell = await bench.wait_for(lambda: int(bench.dut.lock.value) == 0, 4, step_ns=4)
    return fell, bench.plant.frequency_hz - F_TARGET


@case
async def lol_silent_pump(bench):
    # the wide zone is wider than half a reference period, so the pump never fires in lock
    await bench.start(SILENT_PUMP)
    dut = bench.dut
    assert await bench.cold_start() is not None, f"no first lock (state {bench.state()})"
    first_band, tail = codes(dut)
    pulses, pulse_watchers = watch_pulses(dut)
    states, state_watcher = watch_states(bench)
    fell, error_hz = await offset_beyond_reach(bench)
    assert fell is not None, "lock stayed high with the count off"
    assert abs(error_hz) >= 2 * LOCK_COUNT_HZ, f"the tank is only {error_hz / 1e6:.1f} MHz off when lock falls"
    assert not pulses, f"the pump fired {len(pulses)} times before lock fell"
    left = await bench.wait_for(lambda: len(states) > 1, 1, step_ns=4)
    assert left is not None, "the sequencer stayed in LOCKED with relock_on_lol set"
    assert states[1][1] == BAND_STATE, f"loss of lock went to state {states[1][1]}, expected BAND"
    assert (await bench.read(STATUS)) & 0b10, "lol not set"
    relocked = await bench.wait_for(lambda: int(dut.lock.value) == 1, 30)
    assert relocked is not None, f"no relock (state {bench.state()})"
    band, _ = codes(dut)
    assert band == SILENT_PUMP.best_band(tail, SMALL_OFFSET_HZ) and band != first_band, f"relocked on band {band}"
    state_watcher.cancel()
    for watcher in pulse_watchers:
        watcher.cancel()


@case
async def lol_hold(bench):
    await bench.start(SILENT_PUMP)
    dut = bench.dut
    await bench.write(CTRL, ENABLE)
    locked = await bench.wait_for(lambda: int(dut.lock.value) == 1, COLD_START_LIMIT_US, step_ns=4)
    assert locked is not None, f"no lock with relock_on_lol low (state {bench.state()})"
    states, state_watcher = watch_states(bench)

    # a pump pulse halfway through the count window that follows the first good count
    await Timer(500, unit="ns")
    pulse_ns = get_sim_time("ns")
    dut.up.value = 1
    await Timer(40, unit="ps")
    dut.up.value = 0
    await Timer(100, unit="ps")
    assert int(dut.lock.value) == 0, "lock high after a pump pulse"
    await Timer(200, unit="ns")
    assert bench.state() == LOCKED, f"with relock_on_lol low a pump pulse led to state {bench.state()}"
    relocked = await bench.wait_for(lambda: int(dut.lock.value) == 1, 3, step_ns=4)
    assert relocked is not None, "lock did not return after the pulse"
    again_us = (get_sim_time("ns") - pulse_ns) / 1000
    assert again_us >= 1.0, f"lock rose {again_us:.2f} us after the pulse, at the end of the window that held it"
    assert (await bench.read(STATUS)) & 0b10, "lol not set by the pulse"
    await bench.write(STATUS, 0b10)

    # then a count off 256 with the pump silent
    fell, error_hz = await offset_beyond_reach(bench)
    assert fell is not None, "lock stayed high with the count off"
    await Timer(3, unit="us")
    assert int(dut.lock.value) == 0, "lock rose again with the count off"
    assert (await bench.read(STATUS)) & 0b10, "lol not set by the count"
    state_watcher.cancel()
    assert len(states) == 1, f"with relock_on_lol low the sequencer left LOCKED for {[s for _, s in states[1:]]}"


# the helper's exit, timed from its last pump pulse

@case
async def fll_exit_timing(bench):
    await bench.start()
    dut = bench.dut
    pulses, pulse_watchers = watch_pulses(dut)
    states, state_watcher = watch_states(bench)
    await bench.write(CTRL, ENABLE | RELOCK)
    reached = await bench.wait_for(lambda: bench.state() == SS, COLD_START_LIMIT_US)
    assert reached is not None, f"SS never reached (state {bench.state()})"
    await FallingEdge(dut.clk_logic)
    state_watcher.cancel()
    for watcher in pulse_watchers:
        watcher.cancel()
    entered = [time for time, state in states if state == FLL][-1]
    left = [time for time, state in states if state == SS][0]

    # The watcher sees a state half a cycle after it begins. A pulse in the last three
    # cycles before the exit is still in the synchroniser and cannot hold FLL.
    in_flight = 3.5 * LOGIC_CYCLE_NS
    fired = [time for time in pulses if entered <= time < left - in_flight]
    assert fired, "no pump pulse in FLL, so its exit cannot be timed"

    # 64 quiet cycles after the event, which comes 2 to 3 cycles after the pulse
    quiet_us = (left - fired[-1]) / 1000
    cocotb.log.info("FLL left %.3f us after the last of %d pulses that it could see", quiet_us, len(fired))
    assert 66 * LOGIC_CYCLE_NS / 1000 <= quiet_us <= 69 * LOGIC_CYCLE_NS / 1000, \
        f"FLL left {quiet_us:.3f} us after its last pump pulse"


# a band within the fine tolerance and one outside it

def gapped_bands(parameters, counts, gap_hz=80e6):
    """Bands with band 15 this many fine counts above 8 GHz at the trimmed tail, and the
    bands below it moved down by gap_hz, so that band 15 is the nearest."""
    tail = parameters.trimmed_tail()
    push = parameters.tail_push_hz_per_code * (tail - TAIL_MID)
    nominal = nominal_bands(offset=0)
    shift = F_TARGET + counts * FINE_COUNT_HZ - push - nominal[15]
    return tuple(f + shift - (gap_hz if code > 15 else 0) for code, f in enumerate(nominal))


@case
async def fine_tolerance(bench):
    near = Parameters().with_changes(band_hz=gapped_bands(Parameters(), 4.3))
    assert near.best_band(near.trimmed_tail()) == 15
    await bench.start(near)
    took = await bench.cold_start()
    assert took is not None, f"no lock on a band 4.3 counts off (state {bench.state()})"
    assert codes(bench.dut)[0] == 15, f"locked on band {codes(bench.dut)[0]}"
    count = await bench.read(COUNT_LOW) | (await bench.read(COUNT_HIGH)) << 8
    assert count in (1028, 1029), f"COUNT reads {count} for a band 4.3 counts above 1024"
    bench.stop()

    far = Parameters().with_changes(band_hz=gapped_bands(Parameters(), 6.3))
    await bench.start(far)
    took = await bench.cold_start()
    assert took is None, "locked on a band 6.3 counts off"
    assert bench.state() == NO_BAND, f"state {bench.state()}, expected NO_BAND"


# amp_high falls while TRIM verifies its code

@case
async def trim_verify_droop(bench):
    parameters = DroopingSwing()
    await bench.start(parameters)
    dut = bench.dut

    # the bench watches the sequencer's own verify flag
    async def droop_at_verify():
        while True:
            await FallingEdge(dut.clk_logic)
            if bench.state() == TRIM and int(dut.control.verify.value):
                parameters.droop["on"] = True
                return

    watcher = cocotb.start_soon(droop_at_verify())
    await bench.write(CTRL, ENABLE | RELOCK)
    ended = await bench.wait_for(lambda: bench.state() not in (RESET, BIAS, BAND_STATE, TRIM), 12)
    watcher.cancel()
    assert parameters.droop["on"], f"TRIM never verified its code (state {bench.state()})"
    assert ended is not None, f"TRIM did not end (state {bench.state()})"
    assert bench.state() == AMP_FAIL, f"state {bench.state()} after amp_high fell in the verify, expected AMP_FAIL"
    assert int(dut.lock.value) == 0


# the tail clamp of the delivered RTL

@case
async def tail_clamp(bench):
    dut = bench.dut
    tail_max = int(dut.TAIL_MAX.value)
    assert tail_max == TAIL_LIMIT, f"built with TAIL_MAX = {tail_max}, expected {TAIL_LIMIT}"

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

    # a manual code of 31 is held at the clamp
    await bench.write(CTRL, 0)
    await bench.write(TAIL, 31)
    await bench.write(CTRL, ENABLE | MANUAL)
    await bench.wait_for(lambda: bench.state() == FLL, 3)
    watcher.cancel()
    assert int(dut.tail.value) == TAIL_LIMIT, f"manual tail 31 gives {int(dut.tail.value)}, expected {TAIL_LIMIT}"
    assert (await bench.read(TAIL)) == TAIL_LIMIT, "TAIL does not read back the clamped code"


@cocotb.test()
async def regression(dut):
    misses = []
    for function in CASES:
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
    print(f"logic.cases = {len(CASES)}", flush=True)
    print(f"logic.failures = {len(misses)}", flush=True)
