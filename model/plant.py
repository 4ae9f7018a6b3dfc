"""Behavioural plant that closes the logic's loops in cocotb: oscillator, dividers, amplitude detector, helper pump and subsampler."""

import math
import random
from dataclasses import dataclass, field, replace

from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

F_TARGET = 8.0e9
REF_PERIOD = 4e-9
DIVIDE = 32
BANDS = 32
TAIL_MID = 16
VTUNE_PRESET = 0.6
VTUNE_LOW = 0.3
VTUNE_HIGH = 0.9
TRIM_STATE = 3


def nominal_bands(top=8.75e9, bottom=7.25e9, offset=10e6):
    """Band frequencies at 0.6 V from the top band down, with the whole tank moved by offset."""
    step = (top - bottom) / (BANDS - 1)
    return tuple(top - code * step + offset for code in range(BANDS))


@dataclass(frozen=True)
class Parameters:
    # tank, with band 0 the highest
    band_hz: tuple = field(default_factory=nominal_bands)
    kvco_hz_per_v: float = 190e6
    tail_push_hz_per_code: float = -0.5e6

    # amplitude, from the tail DAC or from a table of swings
    tail_ma_low: float = 1.5
    tail_ma_step: float = 0.125
    swing_v_per_ma: float = 0.28
    swing_v_by_code: tuple = ()
    amp_threshold_v: float = 0.9

    # amp_high at each tail code as TRIM read it on transistors, 1 or 0, and None where it read none
    amp_high_by_code: tuple = ()

    # The helper pulls the frequency with this time constant, which gives its 2 to 4 us
    # from a band edge. Each pump pulse also takes this share off the phase error.
    helper_tau_s: float = 0.8e-6
    helper_phase_gain: float = 0.7

    # subsampler and dead zones
    ss_tau_s: float = 50e-9
    ss_lock_range_hz: float = 5e6
    dz_narrow_s: float = 160e-12
    dz_wide_s: float = 450e-12
    pulse_min_s: float = 20e-12

    def frequency(self, band, tail, vtune, shift_hz=0.0):
        return (self.band_hz[band] + shift_hz + self.tail_push_hz_per_code * (tail - TAIL_MID)
                + self.kvco_hz_per_v * (vtune - VTUNE_PRESET))

    def swing(self, tail):
        if self.swing_v_by_code:
            return self.swing_v_by_code[tail]
        return self.swing_v_per_ma * (self.tail_ma_low + self.tail_ma_step * tail)

    def amp_high(self, tail):
        if not self.amp_high_by_code:
            return int(self.swing(tail) >= self.amp_threshold_v)
        level = self.amp_high_by_code[tail] if 0 <= tail < len(self.amp_high_by_code) else None
        if level is None or level not in (0, 1):
            raise ValueError(f"amp_high was not measured at tail code {tail}")
        return int(level)

    def trimmed_tail(self, tail_max=31):
        """Smallest code whose swing reaches the detector's threshold, or None."""
        for code in range(tail_max + 1):
            if self.swing(code) >= self.amp_threshold_v:
                return code
        return None

    def best_band(self, tail, shift_hz=0.0):
        return min(range(BANDS), key=lambda code: abs(self.frequency(code, tail, VTUNE_PRESET, shift_hz) - F_TARGET))

    def with_changes(self, **changes):
        return replace(self, **changes)


def _level(signal):
    value = signal.value
    if not value.is_resolvable:
        raise ValueError(f"{signal._name} is unknown ({value})")
    return int(value)


class Plant:
    """Drives fdiv, q, amp_high, up and dn of the logic from its codes and mode bits.

    The oscillator runs on its own timers, so fdiv and q keep running when the reference
    stops. The loop state (vtune and the phase of fdiv against the reference) is stepped
    once a reference cycle.
    """

    def __init__(self, dut, parameters=Parameters(), seed=1, start_state=0, start_delay_s=0.3e-9):
        self.dut = dut
        self.p = parameters
        self.random = random.Random(seed)
        self.state = start_state
        self.start_delay_s = start_delay_s
        self.shift_hz = 0.0
        self.vtune = VTUNE_PRESET
        self.phase_s = 0.0
        self.frequency_hz = parameters.band_hz[0]
        self.last_ref_fs = None
        self.pulses = {"up": 0, "dn": 0}
        self.tasks = []
        self.stuck_dn = False

    def start(self, cocotb):
        self.dut.up.value = 0
        self.dut.dn.value = 0
        self._write_q()
        self.dut.amp_high.value = 0
        self.tasks = [cocotb.start_soon(self._oscillator()), cocotb.start_soon(self._loop(cocotb))]

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # div4 states q1 q0 run 00, 01, 11, 10, and fdiv is q1
    def _write_q(self):
        gray = (0b00, 0b01, 0b11, 0b10)[self.state]
        self.dut.q.value = gray
        self.dut.fdiv.value = gray >> 1

    async def _oscillator(self):
        edge_fs = get_sim_time("fs") + self.start_delay_s * 1e15
        while True:
            edge_fs += DIVIDE / 4 / self.frequency_hz * 1e15
            wait = round(edge_fs - get_sim_time("fs"))
            await Timer(max(wait, 1), unit="fs")
            self.state = (self.state + 1) % 4
            self._write_q()

            # with no reference edge the tri-state PFD is left with dn set by fdiv
            if self.state == 2 and self.last_ref_fs is not None:
                if get_sim_time("fs") - self.last_ref_fs > 2.5 * REF_PERIOD * 1e15 and not self.stuck_dn:
                    self.stuck_dn = True
                    self.dut.dn.value = 1

    async def _pulse(self, name, delay_s, width_s):
        await Timer(max(round(delay_s * 1e15), 1), unit="fs")
        getattr(self.dut, name).value = 1
        self.pulses[name] += 1
        await Timer(max(round(width_s * 1e15), 1), unit="fs")
        getattr(self.dut, name).value = 0

    async def _loop(self, cocotb):
        p = self.p
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.last_ref_fs = get_sim_time("fs")
            band = _level(self.dut.band)
            tail = _level(self.dut.tail)
            preset = _level(self.dut.preset)
            fll_en = _level(self.dut.fll_en)
            ss_en = _level(self.dut.ss_en)
            dz_wide = _level(self.dut.dz_wide)

            # A table holds only the codes that TRIM read, and the logic reads amp_high in TRIM alone,
            # so outside TRIM amp_high keeps its level
            if not p.amp_high_by_code or _level(self.dut.status) >> 4 == TRIM_STATE:
                self.dut.amp_high.value = p.amp_high(tail)

            base = p.frequency(band, tail, VTUNE_PRESET, self.shift_hz)
            target = VTUNE_PRESET + (F_TARGET - base) / p.kvco_hz_per_v
            error_hz = self.frequency_hz - F_TARGET
            if preset:
                self.vtune = VTUNE_PRESET
            elif ss_en and abs(error_hz) < p.ss_lock_range_hz:
                pull = 1 - math.exp(-REF_PERIOD / p.ss_tau_s)
                self.vtune += (target - self.vtune) * pull
                self.phase_s *= 1 - pull
            elif fll_en:
                self.vtune += (target - self.vtune) * (1 - math.exp(-REF_PERIOD / p.helper_tau_s))
            self.vtune = min(max(self.vtune, VTUNE_LOW), VTUNE_HIGH)
            self.frequency_hz = p.frequency(band, tail, self.vtune, self.shift_hz)

            # fdiv against the reference, wrapped to one reference period
            self.phase_s += REF_PERIOD * (self.frequency_hz - F_TARGET) / F_TARGET
            self.phase_s = (self.phase_s + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2

            zone = p.dz_wide_s if dz_wide else p.dz_narrow_s
            if fll_en and not preset and abs(self.phase_s) > zone:
                width = min(abs(self.phase_s) - zone + p.pulse_min_s, REF_PERIOD / 2)
                name = "dn" if self.phase_s > 0 else "up"
                cocotb.start_soon(self._pulse(name, 0.5e-9, width))
                self.phase_s *= 1 - p.helper_phase_gain
