import pytest

from model import coldstart
from model.plant import Parameters


def test_nominal_cold_start_locks_within_the_limit():
    result = coldstart.run(Parameters())
    assert result.state == "LOCKED"
    assert 5 < result.cold_start_us < 20
    assert not result.no_band_flagged


def test_every_band_out_of_reach_is_flagged():
    result = coldstart.run({"kvco_hz_per_v": 190e6}, no_band=True)
    assert result.no_band_flagged and result.cold_start_us is None


def test_unknown_parameters_fail():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.run({"kvco": 190e6})


# amp_high from TRIM's decisions on transistors

def test_the_plant_raises_on_an_unmeasured_code():
    plant = Parameters(amp_high_by_code=(None,) * 16 + (1,) + (None,) * 15)
    assert plant.amp_high(16) == 1
    for code in (15, 17, 31, 32, -1):
        with pytest.raises(ValueError):
            plant.amp_high(code)


def test_the_plant_keeps_the_swing_table_without_decisions():
    plant = Parameters(swing_v_by_code=tuple(0.61 + 0.02 * code for code in range(32)), amp_threshold_v=0.9)
    assert plant.amp_high(14) == 0 and plant.amp_high(15) == 1


def test_a_cold_start_that_reaches_an_unmeasured_code_fails():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.run(Parameters(amp_high_by_code=(None,) * 16 + (1,) + (None,) * 15))
