import importlib.util
import json
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


results_table = load("results_table")
plot_lock = load("plot_lock")


# results table

@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "results_run", tmp_path / "case")
    return tmp_path / "case"


def table(run):
    text = results_table.results(run / "run", "abc1234", "8 cores", "config.toml", root=run)
    return text, {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
                  for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")}


def test_table_names_the_run_and_its_verdict(run):
    text, _ = table(run)
    assert text.splitlines()[0] == ("Figures from the sign-off run case of commit abc1234, run on 8 cores. "
                                    "Its verdict was SIGNOFF OPEN.")
    assert "| Row | Figure | Limit | Unit | tt | slow | From | Status |" in text


def test_table_copies_each_figure_to_its_corner(run):
    _, rows = table(run)
    assert rows["tank_low_edge"] == ["tank_low_edge", "tuning.fmin_ghz", "at most 7.8", "GHz", "7.272", "6.963",
                                     "schematic", "met on the schematic"]
    assert rows["dz_gap"][4:6] == ["333.75", "240.5"]
    assert rows["loop_cpu"][4:6] == ["42.69", ""]


def test_status_is_signoffs_own(run):
    _, rows = table(run)
    assert rows["dz_gap"][-1] == "failed"
    assert rows["loop_cpu"][-1] == "open (pending)"
    # a status that the figures would contradict is still copied, since the tool judges nothing
    path = run / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 7.272 | met on the schematic |", "| 7.272 | failed |"))
    _, rows = table(run)
    assert rows["tank_low_edge"][-1] == "failed"


def test_model_rows_are_marked_as_model(run):
    _, rows = table(run)
    assert rows["jitter"][4:] == ["319.1", "322.5", "model, schematic blocks", "met on the schematic"]
    assert rows["dz_gap"][6] == "schematic"


def test_row_without_about_is_found_by_name(run):
    _, rows = table(run)
    assert rows["slicer_duty_max"][1:3] == ["slicer.duty_pct", "at most 51"]


def test_verdict_comes_from_the_report(run):
    path = run / "run" / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "FAIL"
    path.write_text(json.dumps(report))
    text, _ = table(run)
    assert "Its verdict was SIGNOFF FAIL." in text


def test_escaped_pipe_stays_inside_its_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| worst \\|a - b\\| of two | at most 10 | met |\n")
    header, rows = results_table.markdown_table(path)
    assert header == ["Row", "Limit", "Status"]
    assert rows == [{"Row": "worst |a - b| of two", "Limit": "at most 10", "Status": "met"}]


@pytest.mark.parametrize("spoil", ["no report", "no verdict", "stray value", "unknown row", "broken line",
                                   "twice", "columns"])
def test_broken_run_fails(run, spoil):
    spec = run / "run" / "spec"
    if spoil == "no report":
        (run / "run" / "report.json").unlink()
    elif spoil == "no verdict":
        (run / "run" / "report.json").write_text('{"name": "case"}')
    elif spoil == "stray value":
        with open(spec / "values.csv", "a") as stream:
            stream.write("band_reach,tt,9.383,MHz,schematic\n")
    elif spoil == "unknown row":
        with open(spec / "table.md", "a") as stream:
            stream.write("| band_reach | at least 10 | 9.383 | MHz | tt | 9.383 | 9.383 | failed |\n")
    elif spoil == "broken line":
        with open(spec / "table.md", "a") as stream:
            stream.write("| band_reach | at least 10 |\n")
    elif spoil == "twice":
        with open(spec / "values.csv", "a") as stream:
            stream.write("dz_gap,tt,300,ps,schematic\n")
    elif spoil == "columns":
        (spec / "values.csv").write_text("row,value\ndz_gap,300\n")
    with pytest.raises(results_table.RunError):
        table(run)
    assert results_table.main([str(run / "run"), "--config", "config.toml", "--root", str(run),
                               "--commit", "abc1234", "--machine", "8 cores"]) == 1


# lock plot

TRACE = CASES / "lock" / "lock_trace.csv"


def test_trace_is_read_by_column():
    data = plot_lock.read(TRACE)
    assert len(data["time_ns"]) == 40
    assert data["judged"].sum() == 20
    assert data["time_ns"][0] == pytest.approx(1.0)
    assert data["vtune_v"][0] == pytest.approx(0.62)


def test_phase_is_shown_near_the_lock_point():
    assert plot_lock.near([179.0, -179.0, -170.0], -178.0) == pytest.approx([-181.0, -179.0, -170.0])
    assert plot_lock.near([10.0, 370.0, -350.0], 0.0) == pytest.approx([10.0, 10.0, 10.0])


def test_plot_is_written(tmp_path):
    picture = tmp_path / "lock.png"
    code = plot_lock.main([str(TRACE), str(picture), "--lock-point", "-178", "--commit", "abc1234",
                           "--corner", "tt", "--figures", "phase_wander_deg = 1.2"])
    assert code == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("spoil", ["columns", "swapped", "judged early", "text", "judged value", "short"])
def test_broken_trace_fails(tmp_path, spoil):
    lines = TRACE.read_text().splitlines()
    if spoil == "columns":
        lines[0] = "time_ns,phase_deg,vtune_v"
        lines[1:] = [line.rsplit(",", 1)[0] for line in lines[1:]]
    elif spoil == "swapped":
        lines[0] = "time_ns,vtune_v,phase_deg,judged"
    elif spoil == "judged early":
        lines[-1] = lines[-1][:-1] + "0"
    elif spoil == "text":
        lines[5] = "21.000,nan,0.6,0"
    elif spoil == "judged value":
        lines[-1] = lines[-1][:-1] + "2"
    elif spoil == "short":
        lines = lines[:2]
    path = tmp_path / "lock_trace.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_lock.TraceError):
        plot_lock.read(path)
    assert plot_lock.main([str(path), str(tmp_path / "lock.png"), "--lock-point", "0", "--commit", "abc1234",
                           "--corner", "tt"]) == 1
    assert not (tmp_path / "lock.png").exists()


# CPU table

cpu_table = load("cpu_table")


def cpu_run(tmp_path, logs):
    for (bench, corner), text in logs.items():
        folder = tmp_path / "run" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path / "run"


def test_cpu_table_sums_each_bench_by_corner(tmp_path):
    run = cpu_run(tmp_path, {
        ("loop", "tt"): "band_search0: 60.0 s of CPU\nrestarted_leg: 1200.0 s of CPU\ncpu_min = 21\n",
        ("loop", "slow"): "restarted_leg: 1320.0 s of CPU\n",
        ("pfd", "tt"): "zones: 30.0 s of CPU\nnot a CPU line: 99 s\n",
        ("logic", "tt"): "12 cases passed\n",
    })
    text, total = cpu_table.table(run, ["tt", "slow"], uncounted=["logic"])
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines()[2:]}
    assert rows["loop"] == ["loop", "21.0", "22.0", "43.0"]
    assert rows["pfd"] == ["pfd", "0.5", "", "0.5"]
    assert rows["logic"] == ["logic", "not counted", "", "not counted"]
    assert total == pytest.approx(43.5)
    assert rows["all benches"][-1] == "43.5"


def test_cpu_table_follows_the_corner_order(tmp_path):
    run = cpu_run(tmp_path, {("pfd", "tt"): "a: 60 s of CPU\n", ("pfd", "slow"): "a: 120 s of CPU\n"})
    text, _ = cpu_table.table(run, ["slow", "tt"])
    assert "| pfd | 2.0 | 1.0 | 3.0 |" in text


@pytest.mark.parametrize("logs", [{}, {("pfd", "tt"): "zones finished\n"}])
def test_cpu_table_fails_without_runs(tmp_path, logs):
    run = cpu_run(tmp_path, logs)
    with pytest.raises(cpu_table.RunError):
        cpu_table.table(run, ["tt"])


def test_cpu_table_adds_the_sweep_points_of_a_corner(tmp_path):
    run = cpu_run(tmp_path, {("amp", "tt_temp_-40"): "a: 30 s of CPU\n", ("amp", "tt_temp_125"): "a: 90 s of CPU\n",
                             ("amp", "slow_temp_27"): "a: 60 s of CPU\n"})
    text, total = cpu_table.table(run, ["tt", "slow"])
    assert "| amp | 2.0 | 1.0 | 3.0 |" in text and total == pytest.approx(3.0)


def test_cpu_table_refuses_an_unknown_corner(tmp_path):
    run = cpu_run(tmp_path, {("pfd", "typical"): "a: 60 s of CPU\n"})
    with pytest.raises(cpu_table.RunError):
        cpu_table.table(run, ["tt"])


def test_cpu_table_adds_each_faults_reruns(tmp_path):
    run = cpu_run(tmp_path, {("model", "tt"): "a: 60 s of CPU\n"})
    for fault, bench in (("filter_swap", "model"), ("band_search", "logic")):
        folder = run / "faults" / fault / "run" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("a: 120 s of CPU\n" if bench == "model" else "passed\n")
    text, total = cpu_table.table(run, ["tt"], uncounted=["logic"], faults=True)
    assert "| model, fault filter_swap | 2.0 | 2.0 |" in text
    assert "| logic, fault band_search | not counted | not counted |" in text
    assert total == pytest.approx(3.0)
    with pytest.raises(cpu_table.RunError):
        cpu_table.table(cpu_run(tmp_path / "other", {("model", "tt"): "a: 6 s of CPU\n"}), ["tt"], faults=True)


# loop filter scan

filter_scan = load("filter_scan")

SCAN_FIGURES = {"kvco_mhz_per_v": 210.0, "held_swing_v": 0.3, "gm_us": 22.0, "d_ratio": 0.49, "r_kohm": 8.77,
                "c1_pf": 19.8, "c2_pf": 0.64, "window_start_ps": 358.0, "kvco_spread_low": 0.84,
                "kvco_spread_high": 1.0, "amplitude_spread_pct": 4.3, "d_spread_low_pct": -1.1,
                "d_spread_high_pct": 2.5, "gm_r_spread_pct": 2.1}
SCAN_SHARES = [1.002, 1.0, 1.0, 1.0, 1.0]


def scan_log(tmp_path, name="tt", spoil=None, drop=None, window=False):
    figures = dict(SCAN_FIGURES)
    params = filter_scan.parameters(figures, SCAN_SHARES)
    bandwidth, margin, low, high = filter_scan.loop_figures(params)
    figures.update(bw_mhz=bandwidth, pm_deg=margin, bw_stack_min_mhz=low, bw_stack_max_mhz=high)
    if window or spoil in filter_scan.WINDOW:
        figures.update(zip(filter_scan.WINDOW, filter_scan.window_figures(params)))
    if spoil:
        figures[spoil] *= 2
    lines = [f"{key} = {value:.6g}" for key, value in figures.items() if key != drop]
    lines.insert(3, "model: detector step 10 deg about 331.7 deg, Kpd 3.2 uA/rad, shares "
                 + ", ".join(f"{share:.3f}" for share in SCAN_SHARES))
    path = tmp_path / f"{name}.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_filter_scan_scales_each_part_of_the_filter(tmp_path):
    path = scan_log(tmp_path)
    text = filter_scan.scan({"tt": path}, [1.0, 0.84], [1.0], [1.0])
    rows = text.splitlines()[2:]
    assert len(rows) == 2
    bandwidths = [float(row.split("|")[2].split(" MHz")[0]) for row in rows]
    expected = filter_scan.loop_figures(filter_scan.parameters(SCAN_FIGURES, SCAN_SHARES, r_scale=0.84))[0]
    assert bandwidths[1] == pytest.approx(expected, abs=0.006)
    assert bandwidths[1] < bandwidths[0]


def test_filter_scan_sets_d_and_a_at_every_corner_and_reads_the_window(tmp_path):
    path = scan_log(tmp_path, window=True)
    text = filter_scan.scan({"tt": path}, [1.0], [1.0], [1.0], d_ratio=0.49 * 1.1, held_swing=0.3 * 1.2)
    cell = text.splitlines()[2].split("|")[2]
    params = filter_scan.parameters(SCAN_FIGURES, SCAN_SHARES, d_ratio=0.539, held_swing=0.36)
    assert params.kpd == pytest.approx(0.36 * 22e-6 * 0.539)
    assert float(cell.split(" MHz")[0]) == pytest.approx(filter_scan.loop_figures(params)[0], abs=0.006)
    # Kvco alone moves to the ends of its spread over the lock window, the low end at 0.84
    low, high = filter_scan.window_figures(params)
    assert low == pytest.approx(filter_scan.loop_figures(params.scaled(kvco=0.84))[0], rel=1e-9)
    assert high == pytest.approx(filter_scan.loop_figures(params)[0], rel=1e-9)
    assert f"window {low:.2f} to {high:.2f} MHz" in cell


@pytest.mark.parametrize("spoil, drop", [("bw_mhz", None), ("pm_deg", None), ("bw_stack_max_mhz", None),
                                         ("bw_window_min_mhz", None), (None, "gm_us")])
def test_filter_scan_refuses_a_run_it_cannot_rebuild(tmp_path, spoil, drop):
    path = scan_log(tmp_path, spoil=spoil, drop=drop)
    with pytest.raises(filter_scan.ScanError):
        filter_scan.scan({"tt": path}, [1.0], [1.0], [1.0])
