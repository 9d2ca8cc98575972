import dataclasses
from pathlib import Path

import pytest

from drive_couple.crosstalk.paths import load_paths
from drive_couple.paths import bench

ROOT = Path(__file__).resolve().parent.parent


def coupled_first(path):
    """The path with its coupled net moved to the output of its first stage, where the comparison
    cases below put it (an input falling makes the coupled net rise)."""
    return dataclasses.replace(path, coupled=dataclasses.replace(path.coupled, stage=0))


def ci_path():
    return load_paths(ROOT / "config" / "paths.toml", ROOT / "config" / "cells.toml")["s1"]


@pytest.fixture(scope="module")
def s1():
    return coupled_first(ci_path())


def test_s1_couples_behind_two_stages():
    path = ci_path()
    assert path.coupled.stage == 2
    # a21oi_2, buf_8 and a21oi_2 invert twice up to the coupled net
    assert bench.victim_edge(path, "rise") == "rise" and bench.victim_edge(path, "fall") == "fall"
    increment = bench.increments(path, net_result())
    assert increment.driver == "stage2/Y" and increment.load == "stage3/A"


# LIMITS

@pytest.mark.parametrize("sta, spice, expected", [(110.0, 100.0, 10.0), (89.9, 100.0, -10.1), (500.0, 454.0, 10.1322)])
def test_percent_error_of_the_spice_delay(sta, spice, expected):
    assert bench.percent_error(sta, spice) == pytest.approx(expected, abs=1e-4)


def test_percent_error_needs_a_positive_spice_delay():
    with pytest.raises(bench.PathBenchError):
        bench.percent_error(100.0, 0.0)


@pytest.mark.parametrize("sdf, spice, inside", [
    (104.9, 100.0, True), (105.1, 100.0, False),  # 5% of a 100 ps delta
    (22.9, 20.0, True), (23.1, 20.0, False),  # 3 ps floor of a 20 ps delta
    (-97.0, -100.0, True), (-94.8, -100.0, False),  # a same-switching delta
    (63.0, 60.0, True), (63.01, 60.0, False),  # the crossover, where both give 3 ps
])
def test_delta_share_on_both_sides_of_each_limit(sdf, spice, inside):
    assert (bench.delta_share(sdf, spice) <= 1.0) is inside


def test_effective_miller_against_a_hand_interpolation():
    # STA gives 600 ps at Miller 1 and 640 ps at Miller 2, SPICE 700 ps: 1 + (700 - 600) / (640 - 600) = 3.5
    assert bench.effective_miller(700.0, (1, 600.0), (2, 640.0)) == pytest.approx(3.5)
    # inside a same-switching bracket: 0 + (580 - 560) / (600 - 560) = 0.5
    assert bench.effective_miller(580.0, (0, 560.0), (1, 600.0)) == pytest.approx(0.5)
    with pytest.raises(bench.PathBenchError):
        bench.effective_miller(580.0, (0, 600.0), (1, 600.0))


@pytest.mark.parametrize("values, expected", [({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b"),
                                              ({"a": 2.0, "b": 2.0}, "a")])
def test_worst_in_both_orders(values, expected):
    assert bench.worst(values, "values") == expected


def test_worst_of_nothing_fails():
    with pytest.raises(bench.PathBenchError):
        bench.worst({}, "values")


# SDF INCREMENT AND COMPARISON

def search(delta, delay=None):
    return {"delta_ps": delta, "delay_ps": delay, "skew_ps": 10.0, "runs": 22, "receiver_delta_ps": delta,
            "aggressor_offset_ps": 12.5}


def net_result():
    return {"searches": {"rise_same": search(-150.0), "rise_opposite": search(180.0),
                         "fall_same": search(-55.0), "fall_opposite": search(56.0)},
            "glitch": {"high": {"glitch_mv": -530.0}, "low": {"glitch_mv": 180.0}}}


def test_increment_takes_same_as_min_and_opposite_as_max(s1):
    increment = bench.increments(s1, net_result())
    assert increment.driver == "stage0/Y" and increment.load == "stage1/A"
    assert increment.rise == (-150.0, 180.0)
    assert increment.fall == (-55.0, 56.0)


def test_increment_of_a_search_at_its_limit_fails(s1):
    net = net_result()
    net["searches"]["fall_same"] = {"limit_error": "s1 victim fall same: at its limit"}
    with pytest.raises(bench.PathBenchError, match="at its limit"):
        bench.increments(s1, net)


class FakePath:
    def __init__(self, arrival_ps):
        self.arrival_ps = arrival_ps


def sta(miller, sdf_max, sdf_min):
    """STA arrivals by run, analysis and input edge; s1 inverts three times, so a falling input
    makes the coupled net rise."""
    runs = {f"miller{factor}": {} for factor in miller}
    runs["miller1_sdf"] = {}
    for factor, (rise_input, fall_input) in miller.items():
        for analysis in ("max", "min"):
            runs[f"miller{factor}"][(analysis, "rise")] = FakePath(rise_input)
            runs[f"miller{factor}"][(analysis, "fall")] = FakePath(fall_input)
    runs["miller1_sdf"][("max", "rise")], runs["miller1_sdf"][("max", "fall")] = map(FakePath, sdf_max)
    runs["miller1_sdf"][("min", "rise")], runs["miller1_sdf"][("min", "fall")] = map(FakePath, sdf_min)
    return runs


def whole_result(limit=False):
    whole = {"quiet": {"rise": {"delay_ps": 700.0}, "fall": {"delay_ps": 620.0}},
             "searches": {"rise_same": search(-148.0, 552.0), "rise_opposite": search(182.0, 882.0),
                          "fall_same": search(-54.0, 566.0), "fall_opposite": search(57.0, 677.0)},
             "glitch": {"high": {"glitch_mv": -520.0}, "low": {"glitch_mv": 181.0}},
             "direction_errors": 0, "searches_at_limit": int(limit), "searches_at_window_edge": 0}
    if limit:
        whole["searches"]["fall_same"] = {"limit_error": "at its limit"}
    return whole


def test_compare_and_summarize_a_path(s1):
    # input falling: coupled net rising; input rising: coupled net falling
    runs = sta({0: (600.0, 660.0), 1: (620.0, 690.0), 2: (640.0, 720.0)}, sdf_max=(676.0, 870.0),
               sdf_min=(565.0, 540.0))
    increment = bench.increments(s1, net_result())
    rows = bench.compare(s1, net_result(), whole_result(), runs, increment)
    rise, fall = rows["rise"], rows["fall"]
    assert rise["input_edge"] == "fall" and fall["input_edge"] == "rise"
    assert rise["quiet_error_pct"] == pytest.approx((690.0 - 700.0) / 700.0 * 100)
    assert rise["opposite"]["error_pct"] == pytest.approx((870.0 - 882.0) / 882.0 * 100)
    assert rise["same"]["error_pct"] == pytest.approx((540.0 - 552.0) / 552.0 * 100)
    assert rise["opposite"]["sdf_delta_ps"] == 180.0 and rise["opposite"]["path_delta_ps"] == 182.0
    assert not rise["opposite"]["inside_bracket"]  # 882 ps against 690 to 720 ps
    assert rise["opposite"]["effective_miller"] == pytest.approx(1 + (882.0 - 690.0) / 30.0)
    assert fall["same"]["inside_bracket"] is False  # 566 ps against 600 to 620 ps

    summary = bench.summarize(s1, rows, net_result(), whole_result(), {"worst_pct": 0.2})
    assert summary["quiet_error_pct"] == pytest.approx(10.0 / 700.0 * 100)
    assert summary["glitch_difference_mv"] == pytest.approx(10.0)
    assert summary["bracket_unevaluated"] == 0
    # falling: 1 ps against the 3 ps floor, same before opposite; rising: 2 ps against 7.4 and 9.1 ps
    assert summary["delta_worst_class"] == ["sky130_fd_sc_hd__a21oi_2", "A1", "fall", "same"]
    assert summary["delta_class_share"] == pytest.approx(1.0 / 3.0)
    assert {(miss["victim"], miss["switching"]) for miss in summary["bracket_misses"]} == {
        ("rise", "same"), ("rise", "opposite"), ("fall", "same"), ("fall", "opposite")}


def test_a_search_at_its_limit_leaves_its_bracket_unevaluated(s1):
    runs = sta({0: (600.0, 660.0), 1: (620.0, 690.0), 2: (640.0, 720.0)}, sdf_max=(676.0, 870.0),
               sdf_min=(565.0, 540.0))
    rows = bench.compare(s1, net_result(), whole_result(limit=True), runs, bench.increments(s1, net_result()))
    summary = bench.summarize(s1, rows, net_result(), whole_result(limit=True), {"worst_pct": 0.2})
    assert summary["bracket_unevaluated"] == 1
    assert summary["searches_at_limit"] == 1


# REPORT

@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    # report.write draws its histograms in build/reports, which would otherwise be the checkout's
    monkeypatch.chdir(tmp_path)


def path_result(limit=False):
    path = coupled_first(ci_path())
    rows = bench.compare(path, net_result(), whole_result(limit),
                         sta({0: (600.0, 660.0), 1: (620.0, 690.0), 2: (640.0, 720.0)}, sdf_max=(676.0, 870.0),
                             sdf_min=(565.0, 540.0)),
                         bench.increments(path, net_result()))
    for row in rows.values():
        row["sta_miller_ps"] = {str(key): value for key, value in row["sta_miller_ps"].items()}
    misses = [{"victim": edge, "switching": switching, **row[switching]} for edge, row in rows.items()
              for switching in ("same", "opposite") if "limit_error" not in row[switching]]
    return {"paths": {"s1": {"rows": rows, "net": net_result(), "whole": whole_result(limit),
                             "coupled_stage": {"cell": "sky130_fd_sc_hd__a21oi_2", "arc": "A1"},
                             "readback": {"worst_pct": 3.5e-05, "worst_net": "n1", "worst_form": "coupling"},
                             "sdf_increment_error_ps": 0.0001, "bracket_misses": misses, "liberty_misses": [],
                             "net_bench_source": "the path bench's own runs",
                             "bracket_unevaluated": int(limit)}},
            "cpu_seconds": 120.0, "runs": 174}


def write_path_results(folder, limit=False, corners=None):
    import json
    from drive_couple import kit
    for corner in corners or kit.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "paths.json").write_text(json.dumps(path_result(limit)))


def test_report_lists_every_bracket_miss_and_flags_150_c(tmp_path):
    from drive_couple.paths import report
    write_path_results(tmp_path)
    printed = report.write(tmp_path / "paths.md", tmp_path)
    text = (tmp_path / "paths.md").read_text()
    assert "20 of 20 evaluated path directions lie outside their bracket, and 0 could not be evaluated." in printed
    assert "| tt_150C_1v80 (extrapolates the device models) | s1 | rise | 700.0 | 660.0 | 690.0 | 720.0 |" in text
    assert "| tt_025C_1v80 | s1 | rise | opposite | 882.0 | 690.0 to 720.0 | 7.40 |" in text
    assert "## Alignment and the receiver input on the whole path" in text
    assert "| tt_025C_1v80 | s1 | rise | opposite | +10.0 | +12.5 | +182.0 | +182.0 |" in text
    assert "10.00 core-minutes over 5 corners (870 ngspice runs" in text


def test_report_marks_a_search_at_its_limit(tmp_path):
    from drive_couple.paths import report
    write_path_results(tmp_path, limit=True)
    printed = report.write(tmp_path / "paths.md", tmp_path)
    assert "15 of 15 evaluated path directions" in printed and "5 could not be evaluated" in printed
    text = (tmp_path / "paths.md").read_text()
    assert "| sky130_fd_sc_hd__a21oi_2 A1, fall, same | search at its limit | | |" in text
    assert "| +0.00% | at its limit | | | 677.0 | 676.0 | -0.15% |" in text


def test_report_fails_on_a_missing_corner_or_a_garbled_result(tmp_path):
    from drive_couple.paths import report
    from drive_couple.reporting import ReportError
    write_path_results(tmp_path, corners=["tt_025C_1v80"])
    with pytest.raises(ReportError, match="missing"):
        report.write(tmp_path / "paths.md", tmp_path)
    garbled = tmp_path / "garbled"
    write_path_results(garbled)
    (garbled / "tt_125C_1v80" / "paths.json").write_text('{"paths": {"s1": {"rows": {}}}}')
    with pytest.raises(ReportError, match="lacks"):
        report.write(tmp_path / "paths.md", garbled)


# COMMAND

def run_command(*arguments, cwd):
    import os
    import subprocess
    import sys
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "drive_couple.paths.bench", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_refuses_an_unknown_corner_and_a_missing_library(tmp_path):
    result = run_command("--corner", "nokit_corner", cwd=tmp_path)
    assert result.returncode == 2 and result.stderr.splitlines() == [
        "paths: error: corner nokit_corner is not one of the project's"]
    result = run_command("--corner", "tt_025C_1v80", cwd=tmp_path)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert "build/lib/drive_couple__tt_025C_1v80.lib" in result.stderr
    assert not (tmp_path / "build").exists()


# THE NET BENCH OF THE SAME SIGNOFF RUN

def test_net_bench_from_the_crosstalk_bench_of_the_same_signoff_run(tmp_path, monkeypatch):
    import json
    spec = tmp_path / "spec"
    (spec / "paths" / "tt_025C_1v80").mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "paths" / "tt_025C_1v80"))
    assert bench.finished_net_bench("tt_025C_1v80", "s1") is None
    (spec / "crosstalk" / "tt_025C_1v80").mkdir(parents=True)
    found = spec / "crosstalk" / "tt_025C_1v80" / "crosstalk.json"
    found.write_text(json.dumps({"corner": "tt_025C_1v80", "paths": {"s1": net_result()}}))
    net, source = bench.finished_net_bench("tt_025C_1v80", "s1")
    assert net == net_result() and source == str(found)
    with pytest.raises(bench.PathBenchError, match="no net bench of p1"):
        bench.finished_net_bench("tt_025C_1v80", "p1")
    found.write_text('{"corner": ')
    with pytest.raises(bench.PathBenchError, match="not readable"):
        bench.finished_net_bench("tt_025C_1v80", "s1")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.finished_net_bench("tt_025C_1v80", "s1") is None


@pytest.mark.parametrize("path_high, inside", [(-530.0 + 24.9, True), (-530.0 - 25.1, False)])
def test_glitch_difference_just_inside_and_just_past_25_mv(s1, path_high, inside):
    whole = whole_result()
    whole["glitch"]["high"]["glitch_mv"] = path_high
    whole["glitch"]["low"]["glitch_mv"] = 180.0
    runs = sta({0: (600.0, 660.0), 1: (620.0, 690.0), 2: (640.0, 720.0)}, sdf_max=(676.0, 870.0),
               sdf_min=(565.0, 540.0))
    rows = bench.compare(s1, net_result(), whole, runs, bench.increments(s1, net_result()))
    summary = bench.summarize(s1, rows, net_result(), whole, {"worst_pct": 0.2})
    assert (summary["glitch_difference_mv"] <= 25.0) is inside


# INPUTS BEFORE ANY RUN

def one_error(capsys, *texts):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("paths: error: "), lines
    for text in texts:
        assert str(text) in lines[0], lines[0]


def test_complete_inputs_pass_the_check_and_reach_the_first_run(bench_inputs, no_runs):
    bench.check_inputs("tt_025C_1v80", None, "config/paths.toml", "config/cells.toml", "build/extracted",
                       "build/wires/table.csv", "config/wires.toml")
    with pytest.raises(AssertionError, match="a run started"):
        bench.main(["--corner", "tt_025C_1v80"])


@pytest.mark.parametrize("role", ["stage", "receiver", "aggressor driver", "aggressor receiver"])
def test_without_the_netlist_of_a_cell_no_run_starts(bench_inputs, no_runs, capsys, role):
    cell = bench_inputs.roles[role]
    (bench_inputs.extracted / f"{cell}.spice").unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, f"build/extracted/{cell}.spice", "run make extract first")


@pytest.mark.parametrize("role, step", [
    ("stage", "run make characterize first"),
    ("receiver", "run make characterize first"),
    ("aggressor driver", "make characterize does not characterize it, as config/sample.toml does not name it"),
    ("aggressor receiver", "run make characterize first"),
])
def test_without_the_characterized_table_of_a_cell_no_run_starts(bench_inputs, no_runs, capsys, role, step):
    cell = bench_inputs.roles[role]
    (bench_inputs.cells / f"{cell}.json").unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, f"build/cells/tt_025C_1v80/{cell}.json: missing, so {cell} cannot be timed", step)


@pytest.mark.parametrize("file, step", [
    ("build/lib/drive_couple__tt_025C_1v80.lib", "run make liberty first"),
    ("build/lib/misses.txt", "run make liberty first"),
    ("build/wires/table.csv", "run make wires first"),
    ("build/wires/path_pairs.csv", "run make wires first"),
    ("build/wires/lines.csv", "run make wires first"),
])
def test_without_an_input_no_run_starts(bench_inputs, no_runs, capsys, file, step):
    (bench_inputs.root / file).unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, file, step)


def test_without_the_header_no_run_starts(bench_inputs, no_runs, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "absent_header.spice")
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "absent_header.spice", "signoff run writes it")


def test_the_release_folders_name_the_release_steps(bench_inputs, no_runs, capsys):
    import shutil
    release = bench_inputs.build / "release"
    shutil.copytree(bench_inputs.build / "cells", release / "cells")
    shutil.copytree(bench_inputs.build / "lib", release / "lib")
    arguments = ["--corner", "tt_025C_1v80", "--liberty", "build/release/lib/drive_couple__tt_025C_1v80.lib",
                 "--cells-dir", "build/release/cells"]
    (release / "cells" / "tt_025C_1v80" / "sky130_fd_sc_hd__buf_4.json").unlink()
    assert bench.main(arguments) == 1
    one_error(capsys, "build/release/cells/tt_025C_1v80/sky130_fd_sc_hd__buf_4.json",
              "run make release-characterize first")
    (release / "lib" / "misses.txt").unlink()
    assert bench.main(arguments) == 1
    one_error(capsys, "build/release/lib/misses.txt", "run make release-liberty first")


def test_a_folder_that_make_does_not_write_names_the_command(bench_inputs, no_runs, capsys):
    assert bench.main(["--corner", "tt_025C_1v80", "--cells-dir", "elsewhere"]) == 1
    one_error(capsys, "elsewhere/tt_025C_1v80/sky130_fd_sc_hd__a21oi_2.json",
              "run python3 -m drive_couple characterize --out elsewhere first")


@pytest.mark.parametrize("file, text, message", [
    ("build/cells/tt_025C_1v80/sky130_fd_sc_hd__buf_4.json", '{"cell": ', "not readable as JSON"),
    ("build/cells/tt_025C_1v80/sky130_fd_sc_hd__buf_4.json",
     '{"cell": "sky130_fd_sc_hd__buf_8", "corner": "tt_025C_1v80"}', "holds no result of sky130_fd_sc_hd__buf_4"),
    ("build/lib/misses.txt", "left out: something\n", "not understood"),
    ("build/lib/drive_couple__tt_025C_1v80.lib", "", "no library group"),
])
def test_a_garbled_input_stops_the_bench_before_any_run(bench_inputs, no_runs, capsys, file, text, message):
    (bench_inputs.root / file).write_text(text)
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, file, message)


def test_a_garbled_net_bench_of_this_signoff_run_stops_the_bench_before_any_run(bench_inputs, no_runs, capsys,
                                                                                monkeypatch):
    found = bench_inputs.root / "spec" / "crosstalk" / "tt_025C_1v80" / "crosstalk.json"
    found.parent.mkdir(parents=True)
    found.write_text('{"corner": ')
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_inputs.root / "spec" / "paths" / "tt_025C_1v80"))
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, found, "not readable")
