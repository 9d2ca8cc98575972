import json

import pytest

from drive_couple.cells import report
from drive_couple.report import main
from drive_couple.reporting import ReportError

A21OI = "sky130_fd_sc_hd__a21oi_2"
FA2 = "sky130_fd_sc_hd__fa_2"
ROOM = "tt_025C_1v80"
HOT = "tt_100C_1v80"
EXTRAPOLATED = "tt_150C_1v80"


def arc(table, simulated, corner=ROOM, cell=A21OI, label="A1_A20B10"):
    return {"name": f"{cell}/{corner}/delay/{label}/fall/between", "status": "pass",
            "table_ps": table, "ngspice_ps": simulated}


def signoff(items, verdict="PASS", figures=None):
    if figures is None:
        figures = {f"kit_median_error_{ROOM}_extracted_pct": 7.5, f"kit_median_error_{HOT}_extracted_pct": 7.11}
    return {"verdict": verdict,
            "checks": {"logic": {"status": "pass", "items": []}, "arcs": {"status": "pass", "items": items},
                       "faults": {"status": "pass", "seconds": 120.0, "items": [
                           {"name": "nmos_length", "status": "pass", "text": "caught by arcs"}]}},
            "figures": figures}


def group(pin, output, label, slews=3, loads=4, misses=()):
    return {"label": label, "related_pin": pin, "output": output, "misses": list(misses),
            "slews": [0.01 * (i + 1) for i in range(slews)], "loads": [0.001 * (i + 1) for i in range(loads)]}


def result(groups, decks=10, seconds=30.0, simulated=20):
    return {"groups": groups, "cost": {"runs": decks, "sessions": decks, "ngspice_cpu_seconds": seconds}, "simulated_points": simulated}


def run_record(cells, corners, points=48, seconds=120.0):
    return {"cells": cells, "corners": corners, "runs": 40, "sessions": 36, "ngspice_cpu_seconds": seconds, "wall_seconds": 70.0,
            "workers": 2, "retries": [], "date": "2026-12-19 21:39 UTC", "source": "4f24e4b",
            "points": points, "indexes": "config/indexes.json"}


def ledger(characterize=1140.0, liberty=60.0):
    return [{"step": "characterize", "exit": 0, "wall_seconds": 600.0, "cpu_seconds": characterize, "cores": 2},
            {"step": "liberty", "exit": 0, "wall_seconds": 1.0, "cpu_seconds": liberty, "cores": 2}]


def dump(path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(value))
    return path


def build(tmp_path, run, results, checks, steps):
    cells = tmp_path / "cells"
    dump(cells / "run.json", run)
    for (corner, cell), value in results.items():
        dump(cells / corner / f"{cell}.json", value)
    dump(tmp_path / "signoff" / "report.json", checks)
    for item in checks["checks"].get("faults", {}).get("items", []):
        dump(tmp_path / "signoff" / "faults" / item["name"] / "run" / "report.json",
             {"checks": {"arcs": {"seconds": 90.0}}})
    dump(tmp_path / "steps.json", steps)
    return {"cells_dir": cells, "signoff_dir": tmp_path / "signoff", "steps": tmp_path / "steps.json"}


@pytest.fixture(autouse=True)
def revision(monkeypatch):
    monkeypatch.setattr(report, "source_revision", lambda: "abc1234")


# WORST ARCS

@pytest.mark.parametrize("simulated, error, share", [
    (30.0, 1.9, 0.95),  # 5% is 1.5 ps, so the 2 ps floor holds
    (40.0, 2.0, 1.0),  # 5% and the floor meet
    (41.0, 2.0, 2.0 / 2.05),  # 5% just past the floor
    (30.0, 2.01, 1.005),  # just past the 2 ps limit
    (100.0, 5.0, 1.0),
    (100.0, 5.01, 1.002),  # just past the 5% limit
    (100.0, -5.01, 1.002),
])
def test_worst_arcs_share_of_5_percent_or_2_ps(simulated, error, share):
    worst = report.worst_arcs(signoff([arc(simulated + error, simulated)]))
    assert worst[ROOM][0] == pytest.approx(share)
    assert worst[ROOM][4] == pytest.approx(error)


# each case: two items, the one that must win, and the figure (share or error) that it must show
PICKS = {
    "larger share": ((103.0, 100.0), (104.0, 100.0), 1, 0, 0.8),
    "negative error by magnitude": ((103.0, 100.0), (96.0, 100.0), 1, 4, -4.0),
    "2 ps floor keeps a 30 ps item below a 100 ps item": ((31.9, 30.0), (104.9, 100.0), 1, 0, 0.98),
    "30 ps item just past 2 ps beats a 100 ps item": ((32.01, 30.0), (104.9, 100.0), 0, 0, 1.005),
}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", list(PICKS))
def test_worst_arcs_picks_the_nearest_its_limit_in_either_order(case, reverse):
    first, second, winner, field, figure = PICKS[case]
    items = [arc(*first, label="A1_A20B10"), arc(*second, label="A2_A10B10")]
    worst = report.worst_arcs(signoff(items[::-1] if reverse else items))
    assert worst[ROOM][1] == items[winner]["name"]
    assert worst[ROOM][field] == pytest.approx(figure)


def test_worst_arcs_one_row_per_corner():
    items = [arc(104.0, 100.0, corner=ROOM), arc(101.0, 100.0, corner=HOT), arc(102.0, 100.0, corner=ROOM)]
    worst = report.worst_arcs(signoff(items))
    assert sorted(worst) == [ROOM, HOT]
    assert worst[ROOM][0] == pytest.approx(0.8)
    assert worst[HOT][0] == pytest.approx(0.2)


@pytest.mark.parametrize("simulated", [[61.0, -62.0], [-62.0, 61.0]])
def test_worst_arcs_list_takes_entry_of_largest_magnitude(simulated):
    worst = report.worst_arcs(signoff([arc(60.0, simulated)]))
    assert worst[ROOM][3] == -62.0
    assert worst[ROOM][4] == pytest.approx(122.0)


def test_worst_arcs_empty_list_fails():
    with pytest.raises(report.ReportError, match="empty list of ngspice values"):
        report.worst_arcs(signoff([arc(60.0, [])]))


def test_worst_arcs_ignores_items_without_table():
    leakage = {"name": f"{A21OI}/{ROOM}/leakage/mean", "status": "pass", "text": "9.2 pW"}
    no_table = {"name": f"{A21OI}/{HOT}/delay/A1_A20B10/fall/between", "status": "pass", "ngspice_ps": 900.0}
    worst = report.worst_arcs(signoff([leakage, no_table, arc(61.0, 60.0)]))
    assert list(worst) == [ROOM]
    assert worst[ROOM][0] == pytest.approx(1 / 3)


@pytest.mark.parametrize("name", ["A1_A20B10", f"{A21OI}/{ROOM}"])
def test_worst_arcs_name_without_cell_and_corner_fails(name):
    item = dict(arc(61.0, 60.0), name=name)
    with pytest.raises(ReportError, match="does not name a cell and a corner"):
        report.worst_arcs(signoff([item]))


@pytest.mark.parametrize("items", [[], [{"name": f"{A21OI}/{ROOM}/leakage/mean", "status": "pass"}]])
def test_worst_arcs_without_compared_item_fails(items):
    with pytest.raises(ReportError, match="lists no compared delay or slew"):
        report.worst_arcs(signoff(items))


def test_worst_arcs_check_without_items_fails():
    checks = signoff([])
    del checks["checks"]["arcs"]["items"]
    with pytest.raises(ReportError, match="lists no compared delay or slew"):
        report.worst_arcs(checks)


# MEDIANS

def test_medians_give_both_corners():
    lines = report.medians(signoff([]))
    assert lines == [f"| kit median error at {ROOM} | 7.50% (limit 10%) |",
                     f"| kit median error at {HOT} | 7.11% (limit 10%) |"]


@pytest.mark.parametrize("missing", [ROOM, HOT])
def test_medians_missing_corner_fails(missing):
    figures = signoff([])["figures"]
    del figures[f"kit_median_error_{missing}_extracted_pct"]
    with pytest.raises(ReportError, match=f"no kit median for {missing}"):
        report.medians(signoff([], figures=figures))


# PER POINT AND STEPS

def test_per_point_is_cpu_seconds_over_points():
    assert report.per_point(run_record([A21OI], [ROOM], points=48, seconds=120.0)) == pytest.approx(2.5)


@pytest.mark.parametrize("points", [None, 0, -48])
def test_per_point_without_points_fails(points):
    run = run_record([A21OI], [ROOM])
    if points is None:
        del run["points"]
    else:
        run["points"] = points
    with pytest.raises(ReportError, match="records no written table points"):
        report.per_point(run)


def test_step_finds_named_row():
    assert report.step(ledger(), "liberty", "steps.json")["cpu_seconds"] == 60.0


def test_step_missing_fails_naming_it():
    with pytest.raises(ReportError, match="steps.json: no liberty step"):
        report.step(ledger()[:1], "liberty", "steps.json")


# CORNER COUNTS AND CELL COSTS

def test_corner_counts_states_written_arcs_and_left_out(tmp_path):
    dump(tmp_path / ROOM / f"{A21OI}.json", result([
        group("A1", "Y", "A1_A20B10"), group("A1", "Y", "A1_A21B10"),  # two states, one arc
        group("B1", "Y", "B1_A10A20", misses=[{"edge": "fall"}]),  # left out, its only state
    ]))
    dump(tmp_path / ROOM / f"{FA2}.json", result([
        group("A", "COUT", "A-COUT_B0CIN1"), group("A", "SUM", "A-SUM_B0CIN0"),  # one pin, two outputs
    ]))
    states, written, arcs, left_out = report.corner_counts(tmp_path, [A21OI, FA2], ROOM)
    assert (states, written, arcs) == (5, 4, 3)
    assert left_out == [f"{A21OI}/B1_A10A20"]


def test_corner_counts_missing_result_fails(tmp_path):
    dump(tmp_path / ROOM / f"{A21OI}.json", result([group("A1", "Y", "A1_A20B10")]))
    with pytest.raises(ReportError, match=f"{FA2}.json: missing, so the report has no results of {FA2} at {ROOM}"):
        report.corner_counts(tmp_path, [A21OI, FA2], ROOM)


def test_cell_costs_sum_over_corners(tmp_path):
    dump(tmp_path / ROOM / f"{A21OI}.json",
         result([group("A1", "Y", "A1_A20B10"), group("B1", "Y", "B1_A10A20", slews=2)], 10, 30.0, 20))
    dump(tmp_path / EXTRAPOLATED / f"{A21OI}.json",
         result([group("A1", "Y", "A1_A20B10", loads=5)], 7, 12.5, 16))
    rows = report.cell_costs(tmp_path, [A21OI], [ROOM, EXTRAPOLATED])
    assert rows == [(A21OI, 3, 17, 36, 12 + 8 + 15, 42.5)]


def test_cell_costs_result_without_cost_fails(tmp_path):
    dump(tmp_path / ROOM / f"{A21OI}.json", result([group("A1", "Y", "A1_A20B10")]))
    bare = result([group("A1", "Y", "A1_A20B10")])
    del bare["cost"]
    dump(tmp_path / EXTRAPOLATED / f"{A21OI}.json", bare)
    with pytest.raises(ReportError, match=f"{EXTRAPOLATED}/{A21OI}.json: records no cost"):
        report.cell_costs(tmp_path, [A21OI], [ROOM, EXTRAPOLATED])


# CI SAMPLE REPORT

def sample(tmp_path, steps):
    results = {(ROOM, A21OI): result([group("A1", "Y", "A1_A20B10")])}
    return build(tmp_path, run_record([A21OI], [ROOM]), results, signoff([arc(61.0, 60.0)]), steps)


def test_write_at_12_core_minutes_meets_target(tmp_path):
    out = tmp_path / "reports" / "ci_sample.md"
    text = report.write(out, **sample(tmp_path, ledger(660.0, 60.0)))
    assert out.read_text() == text
    assert "took 12.00 core-minutes on 2 cores, against the plan's target of 12: it meets the target" in text
    assert "characterized on config/indexes.json." in text
    assert "2.500 s of ngspice CPU time per written point" in text
    assert "SIGNOFF PASS" in text
    assert "from source abc1234" in text


def test_write_at_12_01_core_minutes_misses_target(tmp_path):
    text = report.write(tmp_path / "ci_sample.md", **sample(tmp_path, ledger(660.6, 60.0)))
    assert "it misses the target" in text


def test_write_prints_core_minutes_above_target_when_it_misses(tmp_path):
    # 12.01 core-minutes is printed to one decimal, as 12.0, beside "misses"
    text = report.write(tmp_path / "ci_sample.md", **sample(tmp_path, ledger(660.6, 60.0)))
    assert "took 12.0 core-minutes" not in text


def test_write_without_indexes_says_unnamed(tmp_path):
    paths = sample(tmp_path, ledger())
    run = json.loads((paths["cells_dir"] / "run.json").read_text())
    del run["indexes"]
    dump(paths["cells_dir"] / "run.json", run)
    assert "characterized on an unnamed index." in report.write(tmp_path / "ci_sample.md", **paths)


def test_write_without_liberty_step_fails(tmp_path):
    paths = sample(tmp_path, ledger()[:1])
    with pytest.raises(ReportError, match="steps.json: no liberty step"):
        report.write(tmp_path / "ci_sample.md", **paths)


def test_write_garbled_run_fails(tmp_path):
    paths = sample(tmp_path, ledger())
    (paths["cells_dir"] / "run.json").write_text("{cells")
    with pytest.raises(report.ReportError, match="run.json: not readable as JSON"):
        report.write(tmp_path / "ci_sample.md", **paths)


# RELEASE REPORT

def release(tmp_path):
    results = {
        (ROOM, A21OI): result([group("A1", "Y", "A1_A20B10"), group("B1", "Y", "B1_A10A20")], 10, 30.0, 30),
        (EXTRAPOLATED, A21OI): result([group("A1", "Y", "A1_A20B10"),
                                       group("B1", "Y", "B1_A10A20", misses=[{"edge": "rise"}])], 12, 42.0, 34),
    }
    items = [arc(61.0, 60.0, corner=ROOM), arc(63.0, [60.0, -59.0], corner=EXTRAPOLATED)]
    checks = signoff(items, verdict="FAIL")
    return build(tmp_path, run_record([A21OI], [ROOM, EXTRAPOLATED], points=48, seconds=72.0), results, checks,
                 ledger())


def test_write_release_on_two_corners(tmp_path):
    out = tmp_path / "reports" / "release.md"
    text = report.write_release(out, **release(tmp_path))
    assert out.read_text() == text
    assert "SIGNOFF FAIL" in text
    assert f"| kit median error at {ROOM} | 7.50% (limit 10%) |" in text
    assert f"| kit median error at {HOT} | 7.11% (limit 10%) |" in text

    # corner table
    assert f"| {ROOM} | 1 | 2 | 2 | 2 | 0 |" in text
    assert f"| {EXTRAPOLATED} (extrapolates the device models) | 1 | 2 | 1 | 1 | 1 |" in text
    assert f"Left out and listed in `signoff/pending`: {EXTRAPOLATED}: {A21OI}/B1_A10A20." in text

    # worst arcs
    assert f"| {EXTRAPOLATED} (extrapolates the device models) | {A21OI}/{EXTRAPOLATED}/delay" in text
    assert f"| {ROOM} | {A21OI}/{ROOM}/delay" in text

    # cost per cell, 72 s over 48 written points
    assert f"| {A21OI} | 4 | 22 | 64 | 48 | 1.2 | 1.500 |" in text
    assert "1.500 s of ngspice CPU time per written point" in text


def test_write_release_without_left_out_state(tmp_path):
    paths = release(tmp_path)
    dump(paths["cells_dir"] / EXTRAPOLATED / f"{A21OI}.json",
         result([group("A1", "Y", "A1_A20B10"), group("B1", "Y", "B1_A10A20")], 12, 42.0, 34))
    assert "No arc state was left out." in report.write_release(tmp_path / "release.md", **paths)


def test_write_release_without_signoff_report_fails(tmp_path):
    paths = release(tmp_path)
    (paths["signoff_dir"] / "report.json").unlink()
    with pytest.raises(ReportError, match=r"signoff/report\.json: missing, so the report has no sign-off verdict"):
        report.write_release(tmp_path / "release.md", **paths)


def test_main_release_without_run_prints_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["--release", "--out", str(tmp_path / "release.md")]) == 1
    assert "build/release/cells/run.json: missing, so the report has no characterization run" in capsys.readouterr().err


def test_run_lines_without_cpu_time_fail():
    run = run_record([A21OI], [ROOM])
    run["ngspice_cpu_seconds"] = 0.0
    with pytest.raises(ReportError, match="records no ngspice CPU time"):
        report.run_lines(run)


# PLANTED FAULTS

def test_fault_lines_give_each_faults_build_and_run(tmp_path):
    import os
    paths = sample(tmp_path, ledger())
    folder = paths["signoff_dir"] / "faults" / "nmos_length"
    (folder / "build.log.cmd").write_text("make fault-nmos-length")
    (folder / "build.log").write_text("done")
    os.utime(folder / "build.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "build.log", (1090.0, 1090.0))
    text = report.write(tmp_path / "ci_sample.md", **paths)
    assert "| nmos_length | pass: caught by arcs | 1.50 | 1.50 | 4 |" in text
    assert "The whole faults check took 2.00 minutes of wall time." in text


def test_fault_lines_fail_without_the_faults_check_or_a_faults_run(tmp_path):
    paths = sample(tmp_path, ledger())
    (paths["signoff_dir"] / "faults" / "nmos_length" / "run" / "report.json").unlink()
    with pytest.raises(report.ReportError, match="run of fault nmos_length"):
        report.write(tmp_path / "ci_sample.md", **paths)
    checks = json.loads((paths["signoff_dir"] / "report.json").read_text())
    del checks["checks"]["faults"]
    (paths["signoff_dir"] / "report.json").write_text(json.dumps(checks))
    with pytest.raises(report.ReportError, match="no faults check"):
        report.write(tmp_path / "ci_sample.md", **paths)
