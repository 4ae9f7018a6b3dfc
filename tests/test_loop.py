import numpy as np
import pytest

from bench import loop
from bench.measure import MeasureError

PERIOD = 1 / 8e9
REFERENCE = 4e-9


class Waves(dict):
    def __init__(self, time, **vectors):
        super().__init__({f"v({name})": values for name, values in vectors.items()})
        self.time = time


class Session:
    vdd = 1.2


def open_loop_waves(edge_phase_deg, fdiv_offset):
    """Tank at 8 GHz, ref_clk falling where the tank is at edge_phase_deg, fdiv rising fdiv_offset after it."""
    time = np.arange(0, 14e-9, 0.5e-12)
    tank = 0.45 * np.sin(2 * np.pi * (time - 5e-12) / PERIOD)
    first_fall = 5e-9 + 5e-12 + edge_phase_deg / 360 * PERIOD
    ref = np.where(((time - first_fall) % REFERENCE) < 2e-9, 0.0, 1.2)
    fdiv = np.where(((time - first_fall - fdiv_offset) % REFERENCE) < 2e-9, 1.2, 0.0)
    return Waves(time, tank_p=1.5 + tank, tank_n=1.5 - tank, ref_clk=ref, fdiv=fdiv)


def test_delay_puts_the_edge_ten_degrees_after_the_lock_point():
    waves = open_loop_waves(30.0, 0.0)
    delay, _, _, period = loop.alignment(Session(), waves, lock_estimate=-176.0)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert 0 <= delay < PERIOD
    assert (30.0 + 360 * delay / PERIOD) % 360 == pytest.approx((-176.0 + 10.0) % 360, abs=0.5)


@pytest.mark.parametrize("offset", [0.7e-9, -1.3e-9, 2 * PERIOD])
def test_divider_state_centres_fdiv_on_the_moved_edge(offset):
    waves = open_loop_waves(0.0, offset)
    delay, snapshot, moved, _ = loop.alignment(Session(), waves, lock_estimate=-10.0)
    # fdiv of the restarted divider comes snapshot earlier, the reference delay later
    shifted = offset - snapshot - delay
    folded = (shifted + REFERENCE / 2) % REFERENCE - REFERENCE / 2
    assert abs(folded) <= PERIOD / 2 + 2e-12
    assert moved == pytest.approx(folded, abs=2e-12)
    assert snapshot >= REFERENCE
    assert snapshot / PERIOD == pytest.approx(round(snapshot / PERIOD), abs=0.01)


def test_snapshot_reads_the_state_at_its_time():
    time = np.array([0.0, 1e-9, 2e-9])
    waves = Waves(time, fdiv=np.array([0.0, 1.2, 0.0]))
    assert loop.divider_snapshot(waves, ["fdiv"], 0.5e-9) == ".ic v(fdiv)=0.60000\n"


def test_divider_nodes_from_the_operating_point():
    guess = ".nodeset v(xcore.xdiv1.mst_p)=1\n.nodeset v(xcore.xbias.na)=0.7\n.nodeset v(xcore.div1_p)=0.9\n"
    assert loop.divider_nodes(guess) == ["xcore.xdiv1.mst_p", "xcore.div1_p", "fdiv", "q1", "q0"]


def test_no_fdiv_edge_fails():
    waves = open_loop_waves(0.0, 0.0)
    waves["v(fdiv)"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError):
        loop.alignment(Session(), waves, lock_estimate=0.0)
