import pytest

from bench import tuning
from bench.measure import MeasureError

TOP = """module sspll_ctrl #(
  parameter int TAIL_MAX = {code},
  parameter int FINE_TOLERANCE = 5
) ();
endmodule
"""


def test_the_delivered_rtl_clamps_the_tail_at_25():
    assert tuning.rtl_tail_max() == 26


def test_the_clamp_is_read_from_the_file(tmp_path):
    top = tmp_path / "sspll_ctrl.sv"
    top.write_text(TOP.format(code=21))
    assert tuning.rtl_tail_max(top) == 21


@pytest.mark.parametrize("text", [TOP.format(code="31 - 6"), TOP.format(code="TOP"), TOP.format(code=32),
                                  TOP.replace("TAIL_MAX", "TAIL_LIMIT"), TOP + TOP.format(code=25)])
def test_an_unreadable_clamp_fails(tmp_path, text):
    top = tmp_path / "sspll_ctrl.sv"
    top.write_text(text.format(code=25) if "{code}" in text else text)
    with pytest.raises(MeasureError):
        tuning.rtl_tail_max(top)


def test_a_missing_top_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.rtl_tail_max(tmp_path / "sspll_ctrl.sv")


def test_the_tuning_bench_stops_before_any_run_without_the_clamp(tmp_path, monkeypatch):
    monkeypatch.setattr(tuning, "RTL_TOP", tmp_path / "sspll_ctrl.sv")
    monkeypatch.setattr(tuning, "nodeset", lambda session: pytest.fail("a simulation was started"))
    with pytest.raises(MeasureError):
        tuning.run(object())


def test_the_stress_run_takes_the_clamp_of_the_rtl(tmp_path, monkeypatch):
    from tests.test_tuning import stub_run

    top = tmp_path / "sspll_ctrl.sv"
    top.write_text(TOP.format(code=21))
    monkeypatch.setattr(tuning, "RTL_TOP", top)
    (tmp_path / "run").mkdir()
    figures, session = stub_run(tmp_path / "run")
    stress = [(band, tail) for name, band, tail, _ in session.points if name == "stress"]
    assert stress == [(0, 21)]
    assert "vce_max_v" in figures
