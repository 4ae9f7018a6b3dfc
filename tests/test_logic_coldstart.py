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
