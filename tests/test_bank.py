import numpy as np
import pytest

from bench import bank
from bench.measure import MeasureError
from bench.sim import SimulationError
from tests.test_tuning import StubSession

# a tank of 1 nH whose bank adds 8.8 fF a unit to 330 fF
INDUCTANCE = 1e-9
FIXED = 330e-15
UNIT = 8.8e-15


def frequency_of(capacitance):
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def bank_frequencies(weights=(1, 2, 4, 8, 16), wiring=None):
    """Frequency of every code for the given bit weights; wiring maps a bit to the code bit that drives it."""
    wiring = wiring or {bit: bit for bit in range(5)}
    result = {}
    for code in range(32):
        units = sum(weight for bit, weight in enumerate(weights) if (code >> wiring[bit]) & 1)
        result[code] = frequency_of(FIXED + UNIT * units)
    return result


def test_a_binary_bank_steps_one_mean_step_everywhere():
    steps = bank.code_steps(bank_frequencies())
    assert list(steps) == [0, 1, 3, 7, 15]
    assert list(steps.values()) == pytest.approx([1.0] * 5, abs=1e-9)
    assert bank.step_error_max(steps)[0] == pytest.approx(0.0, abs=1e-9)


def test_steps_are_read_in_capacitance_not_frequency():
    # the frequency steps of a binary bank grow by about a third from code 31 to code 0
    frequencies = bank_frequencies()
    assert (frequencies[0] - frequencies[1]) / (frequencies[30] - frequencies[31]) > 1.3
    assert bank.step_error_max(bank.code_steps(frequencies))[0] < 1e-9


def test_a_heavy_bit_shows_at_both_of_its_carries():
    # bit 3 at 8.5 units: the mean step is 31.5 / 31 units, the carry into bit 3 steps 1.5 units
    # and the carry into bit 4 steps 0.5 units
    steps = bank.code_steps(bank_frequencies(weights=(1, 2, 4, 8.5, 16)))
    mean = 31.5 / 31
    assert steps[7] == pytest.approx(1.5 / mean)
    assert steps[15] == pytest.approx(0.5 / mean)
    assert steps[0] == pytest.approx(1 / mean)
    assert steps[3] == pytest.approx(1 / mean)
    assert bank.step_error_max(steps) == pytest.approx((1 - 0.5 / mean, 15))


def test_the_worst_step_is_found_in_either_order():
    low = {0: 1.0, 1: 0.9, 3: 1.3, 7: 1.0, 15: 1.0}
    assert bank.step_error_max(low) == pytest.approx((0.3, 3))
    high = {0: 1.0, 1: 1.3, 3: 0.6, 7: 1.0, 15: 1.0}
    assert bank.step_error_max(high) == pytest.approx((0.4, 3))
    assert bank.step_error_max({0: 0.6, 1: 1.3}) == pytest.approx((0.4, 0))
    assert bank.step_error_max({0: 1.3, 1: 0.6}) == pytest.approx((0.4, 1))


def test_a_step_the_wrong_way_is_negative():
    # bit 2 driven by band3, as in the planted fault: code 4 lands on code 0
    steps = bank.code_steps(bank_frequencies(wiring={0: 0, 1: 1, 2: 3, 3: 3, 4: 4}))
    assert steps[3] == pytest.approx(-3.0)
    assert steps[7] == pytest.approx(9.0)
    assert bank.step_error_max(steps) == pytest.approx((8.0, 7))


def test_garbled_inputs_are_refused():
    frequencies = bank_frequencies()
    for code in (0, 4, 16, 31):
        missing = dict(frequencies)
        del missing[code]
        with pytest.raises(MeasureError, match=str(code)):
            bank.code_steps(missing)
    for value in (np.nan, 0.0, -8e9):
        with pytest.raises(MeasureError):
            bank.code_steps({**frequencies, 8: value})
    with pytest.raises(MeasureError):
        bank.code_steps({code: frequencies[31 - code] for code in frequencies})
    with pytest.raises(MeasureError):
        bank.step_error_max({})


# the bench on a stub session

def stub_bank(wiring=None):
    frequencies = bank_frequencies(wiring=wiring)
    return lambda band, vtune: frequencies[band]


def test_stub_run_reads_every_carry_at_the_search_point(tmp_path):
    session = StubSession(tmp_path, frequency=stub_bank())
    figures = bank.run(session)
    assert [point[1:] for point in session.points] == [(code, 16, 0.6) for code in bank.CODES]
    assert bank.CODES == (0, 1, 2, 3, 4, 7, 8, 15, 16, 31)
    assert figures["step_error_max"] < 0.01
    assert figures["step_min"] == pytest.approx(1.0, abs=0.01)
    assert figures["step_max"] == pytest.approx(1.0, abs=0.01)
    frequencies = bank_frequencies()
    assert figures["mean_step_mhz"] == pytest.approx((frequencies[0] - frequencies[31]) / 31e6, rel=1e-3)
    assert figures["cpu_min"] == 0.5


def test_stub_run_catches_a_bit_on_the_wrong_capacitor(tmp_path):
    figures = bank.run(StubSession(tmp_path, frequency=stub_bank(wiring={0: 0, 1: 1, 2: 3, 3: 3, 4: 4})))
    assert figures["step_error_max"] == pytest.approx(8.0, abs=0.05)
    assert figures["step_min"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("fault", ["short", "missing", "truncated"])
def test_stub_run_stops_on_a_broken_raw_file(tmp_path, fault):
    with pytest.raises(SimulationError):
        bank.run(StubSession(tmp_path, fault, frequency=stub_bank()))
