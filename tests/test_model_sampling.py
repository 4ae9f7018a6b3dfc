import numpy as np
import pytest

from bench import blocks, oscillator
from bench.measure import MeasureError

STEP = 2.5e-12
SLOPE = 210e6
CENTRE = 0.6


def sampling_waves(frequency, vtune, stop=blocks.SAMPLING_STOP, kick=0.0, first_fall=oscillator.SAMPLING_FIRST_FALL,
                   period=blocks.SAMPLING_PERIOD):
    """Tank, ref_clk and vtune of a sampling point, with a phase kick of the tank 200 ps after every falling edge."""
    time = np.arange(0.0, stop, STEP)
    falls = first_fall + period * np.arange(int(stop / period) + 1)
    phase = 2 * np.pi * frequency * time + kick * np.searchsorted(falls + 200e-12, time)
    reference = np.where(((time - first_fall) % period < period / 2) & (time >= first_fall), 0.0, 1.2)
    ripple = 2e-3 * np.sin(2 * np.pi * 8e9 * time)
    return time, 0.9 * np.sin(phase), reference, vtune + ripple


def test_sampled_point_known_answer():
    frequency, held, swing = blocks.sampled_point(*sampling_waves(8.0123e9, 0.61), 0.6)
    assert frequency == pytest.approx(8.0123e9, rel=2e-6)
    assert held == pytest.approx(0.61, abs=1e-4)
    assert swing == pytest.approx(0.9, rel=1e-3)


def test_sampled_point_reads_the_period_after_the_settling_one():
    time, tank, reference, vtune = sampling_waves(8e9, 0.6)
    vtune = np.where(time < oscillator.SAMPLING_FIRST_FALL + blocks.SAMPLING_PERIOD, 0.5, vtune)
    _, held, _ = blocks.sampled_point(time, tank, reference, vtune, 0.6)
    assert held == pytest.approx(0.6, abs=1e-4)


def test_sampled_gain_takes_the_vtune_each_point_really_had():
    # the sspd's current moves the two points' vtune unequally, by +4 and -3 mV
    points = []
    for vtune, shift in ((CENTRE - blocks.KVCO_HALF_STEP, 4e-3), (CENTRE + blocks.KVCO_HALF_STEP, -3e-3)):
        actual = vtune + shift
        points.append(blocks.sampled_point(*sampling_waves(8e9 + SLOPE * (actual - CENTRE), actual), 0.6))
    assert blocks.sampled_gain(*points) == pytest.approx(SLOPE, rel=0.005)
    naive = (points[1][0] - points[0][0]) / (2 * blocks.KVCO_HALF_STEP)
    assert abs(naive / SLOPE - 1) > 0.1


def test_sampling_kicks_alike_in_both_points_leave_kvco():
    # a phase kick at every sampling edge moves both points' frequency the same way
    points = [blocks.sampled_point(*sampling_waves(8e9 + SLOPE * (vtune - CENTRE), vtune, kick=0.05), 0.6)
              for vtune in (CENTRE - blocks.KVCO_HALF_STEP, CENTRE + blocks.KVCO_HALF_STEP)]
    assert points[0][0] == pytest.approx(8e9 - SLOPE * blocks.KVCO_HALF_STEP + 0.05 / (2 * np.pi * 4e-9), rel=2e-6)
    assert blocks.sampled_gain(*points) == pytest.approx(SLOPE, rel=0.005)


def test_sampled_gain_refuses_points_in_the_wrong_order():
    low = blocks.sampled_point(*sampling_waves(7.995e9, 0.575), 0.6)
    high = blocks.sampled_point(*sampling_waves(8.005e9, 0.625), 0.6)
    with pytest.raises(MeasureError):
        blocks.sampled_gain(high, low)
    with pytest.raises(MeasureError):
        blocks.sampled_gain(low, low)
    with pytest.raises(MeasureError):
        blocks.sampled_gain(low, (7.99e9, 0.625, 0.9))


def test_sampled_point_refuses_garbled_runs():
    time, tank, reference, vtune = sampling_waves(8e9, 0.6)
    with pytest.raises(MeasureError):
        blocks.sampled_point(time, tank, reference, vtune[:-5], 0.6)
    broken = tank.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        blocks.sampled_point(time, broken, reference, vtune, 0.6)
    short = time < oscillator.SAMPLING_FIRST_FALL + 1.5 * blocks.SAMPLING_PERIOD
    with pytest.raises(MeasureError):
        blocks.sampled_point(time[short], tank[short], reference[short], vtune[short], 0.6)
    with pytest.raises(MeasureError):
        blocks.sampled_point(time, tank, np.full_like(time, 1.2), vtune, 0.6)

    # a reference at twice the rate is not the deck's
    doubled = sampling_waves(8e9, 0.6, period=blocks.SAMPLING_PERIOD / 2)
    with pytest.raises(MeasureError):
        blocks.sampled_point(*doubled, 0.6)


def test_local_gain_with_sampling_runs_the_sampling_deck():
    calls = []

    class Session:
        vdd = 1.2

    def transients(session, name, points, stop, guess="", probes=(), sampling=False, step=blocks.oscillator.STEP):
        calls.append((name, stop, probes, sampling, guess, step))
        found = []
        for _, _, vtune, _ in points:
            time, tank, reference, held = sampling_waves(8e9 + SLOPE * (vtune - CENTRE), vtune)
            found.append({"time": time, "v(tank_p)": 0.75 + tank / 2, "v(tank_n)": 0.75 - tank / 2,
                          "v(ref_clk)": reference, "v(vtune)": held})
        return found

    monkeypatch = pytest.MonkeyPatch()
    monkeypatch.setattr(blocks.oscillator, "transients", transients)
    try:
        kvco, swing = blocks.local_gain(Session(), 13, 17, 0.6, 0.045, "* guess\n", sampling=True)
    finally:
        monkeypatch.undo()
    assert kvco == pytest.approx(SLOPE, rel=0.005) and swing == pytest.approx(0.9, rel=1e-3)
    assert calls == [("kvco_sampling", blocks.SAMPLING_STOP, ("ref_clk", "vtune"), True, "* guess\n",
                      blocks.oscillator.STEP)]


class DeckSession:
    vdd = 1.2

    def supplies(self):
        return "vvdd12 vdd12 0 {vdd}\nvvdd15 vdd15 0 {vdd_osc}\nvvss vss 0 0\n"


def test_sampling_deck_differs_only_in_ss_en_and_the_reference():
    plain = oscillator.circuit(DeckSession(), 13, 17)
    assert oscillator.circuit(DeckSession(), 13, 17, sampling=False) == plain
    assert "xtie_ss_en ss_en vdd12 vss sg13g2_tielo" in plain
    assert f"pulse(0 {{vdd}} {oscillator.REF_DELAY:g} " in plain

    sampling = oscillator.circuit(DeckSession(), 13, 17, sampling=True)
    removed = set(plain.splitlines()) - set(sampling.splitlines())
    added = set(sampling.splitlines()) - set(plain.splitlines())
    assert len(removed) == len(added) == 2
    assert "xtie_ss_en ss_en vdd12 vss sg13g2_tiehi" in added
    assert f"vref ref_source 0 pulse({{vdd}} 0 {oscillator.SAMPLING_FIRST_FALL:g} 30p 30p 1.97n 4n)" in added
    assert "rref ref_source ref_clk 100" in sampling


@pytest.mark.parametrize("mode", ["error", "truncated", "missing"])
def test_sampling_gain_fails_on_a_broken_simulation(tmp_path, monkeypatch, mode):
    from bench.sim import Session, SimulationError
    from stub import fake_ngspice

    session = Session(fake_ngspice(tmp_path, monkeypatch, mode))
    with pytest.raises(SimulationError):
        blocks.local_gain(session, 13, 17, 0.6, 0.045, "", sampling=True)


def test_sampling_gain_fails_on_a_run_without_edges(tmp_path, monkeypatch):
    from bench.sim import Session
    from stub import fake_ngspice

    # the fake writes every vector flat at zero, so there is no edge of ref_clk to read
    session = Session(fake_ngspice(tmp_path, monkeypatch, "flat"))
    with pytest.raises(MeasureError):
        blocks.local_gain(session, 13, 17, 0.6, 0.045, "", sampling=True)
