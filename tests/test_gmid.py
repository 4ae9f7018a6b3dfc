import importlib.util
import pathlib

import numpy as np
import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", PATH)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def test_gm_over_id_and_transit_frequency():
    # 10 uA at gm = 200 uS in 1 fF: gm/ID = 20 /V and fT = 31.83 GHz
    assert gmid.gm_over_id(200e-6, -10e-6) == pytest.approx(20.0)
    assert gmid.transit_frequency(200e-6, 1e-15) == pytest.approx(31.831e9, rel=1e-4)


def test_resample_in_log_of_the_abscissa():
    current = np.array([1e-6, 1e-5, 1e-4])
    grid = np.array([1e-6, np.sqrt(1e-6 * 1e-5), 1e-4])
    values = gmid.resample(current, {"vgs": np.array([0.2, 0.3, 0.4])}, grid)
    assert values["vgs"] == pytest.approx([0.2, 0.25, 0.4])
    power = gmid.resample(current, {"ft": 2 * current}, grid)
    assert power["ft"] == pytest.approx(2 * grid)


def test_mos_table_of_an_exponential_device():
    # weak-inversion law with n = 1.5, so gm/ID is 1/(n VT) everywhere
    thermal = 0.025852
    vgs = np.arange(0.0, 1.2001, 0.005)
    sweep = {"sweep": vgs}
    for index in range(2):
        prefix = f"@n.xm{index}.nsg13_lv_nmos"
        ids = 1e-9 * np.exp(vgs / (1.5 * thermal))
        sweep[f"{prefix}[ids]"] = ids
        sweep[f"{prefix}[gm]"] = ids / (1.5 * thermal)
        sweep[f"{prefix}[gds]"] = 0.1 * ids
        sweep[f"{prefix}[cgg]"] = np.full_like(vgs, 1e-15)
        sweep[f"{prefix}[cgsol]"] = np.full_like(vgs, 0.5e-15)
        sweep[f"{prefix}[cgdol]"] = np.full_like(vgs, 0.5e-15)
    grid, columns = gmid.mos_table(sweep, "sg13_lv_nmos")
    assert len(grid) == gmid.ROWS
    assert columns["gm_id_l0p13_per_v"] == pytest.approx(1 / (1.5 * thermal), rel=1e-6)
    assert columns["gds_id_l0p5_per_v"] == pytest.approx(0.1, rel=1e-6)
    expected_ft = grid * gmid.WIDTH_UM * 1e-6 / (1.5 * thermal) / (2 * np.pi * 2e-15) / 1e9
    assert columns["ft_l0p13_ghz"] == pytest.approx(expected_ft, rel=1e-9)


GOOD = """ v-sweep  a  b
 0.0  1.0  2.0
 0.1  1.5  2.5
"""


def test_parse_reads_named_columns():
    table = gmid.parse_wrdata(GOOD, ["a", "b"], min_rows=2)
    assert table["b"] == pytest.approx([2.0, 2.5])


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  a  b\n 0.0  1.0\n 0.1  1.5  2.5\n",
    " v-sweep  a  b\n 0.0  1.0  2.0\n 0.1  1.5  nan\n",
    " v-sweep  a  b\n 0.0  1.0  2.0\n 0.1  1.5  2.5e-\n",
    " v-sweep  a\n 0.0  1.0\n 0.1  1.5\n",
    "Error: no such vector\n",
])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata(text, ["a", "b"], min_rows=2)


def test_short_sweep_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata(GOOD, ["a", "b"])


def test_failed_ngspice_run_fails(tmp_path):
    false = tmp_path / "fake-ngspice"
    false.write_text("#!/bin/sh\nexit 1\n")
    false.chmod(0o755)
    with pytest.raises(gmid.TableError):
        gmid.run_ngspice("* empty\n.end\n", "case", str(tmp_path), str(false))


def test_run_without_data_fails(tmp_path):
    silent = tmp_path / "fake-ngspice"
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    with pytest.raises(gmid.TableError):
        gmid.run_ngspice("* empty\n.end\n", "case", str(tmp_path), str(silent))


def test_main_exits_non_zero_when_ngspice_fails(tmp_path):
    false = tmp_path / "fake-ngspice"
    false.write_text("#!/bin/sh\nexit 1\n")
    false.chmod(0o755)
    code = gmid.main(["--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--ngspice", str(false)])
    assert code != 0
    assert not list((tmp_path / "out").glob("*.csv"))
