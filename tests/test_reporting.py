import json

import pytest

from drive_couple.reporting import ReportError, single_run


def write(folder, corner, result):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "bench.json").write_text(json.dumps(result))


def result(entry=4.61558, cpu=1.5, netlist="a"):
    return {"entries_ff": {"c11": entry}, "cpu_seconds": cpu, "wall_seconds": 2.0, "netlist": f"build/{netlist}/x.spice"}


def test_runs_in_every_corner_folder_agree_and_their_costs_add(tmp_path):
    write(tmp_path, "tt_025C_1v80", result(cpu=1.5, netlist="a"))
    write(tmp_path, "tt_150C_1v80", result(entry=4.61558 * (1 + 1e-12), cpu=2.0, netlist="b"))
    found, path = single_run(tmp_path, "bench.json", "bench")
    assert path == tmp_path / "tt_025C_1v80" / "bench.json"
    assert found["runs_by_signoff"] == 2 and found["cpu_seconds"] == 3.5 and found["wall_seconds"] == 4.0
    assert found["entries_ff"]["c11"] == 4.61558


@pytest.mark.parametrize("first, second", [(4.61558, 4.61558 * (1 + 2e-9)), (4.61558 * (1 + 2e-9), 4.61558)])
def test_runs_that_disagree_fail_in_either_order(tmp_path, first, second):
    write(tmp_path, "tt_025C_1v80", result(entry=first))
    write(tmp_path, "tt_150C_1v80", result(entry=second))
    with pytest.raises(ReportError, match="/entries_ff/c11 differs"):
        single_run(tmp_path, "bench.json", "bench")


def test_a_result_in_the_folder_itself_and_none_at_all(tmp_path):
    (tmp_path / "bench.json").write_text(json.dumps(result()))
    assert single_run(tmp_path, "bench.json", "bench")[0]["runs_by_signoff"] == 1
    with pytest.raises(ReportError, match="no bench.json"):
        single_run(tmp_path / "nothing", "bench.json", "bench")


def test_a_garbled_run_fails(tmp_path):
    write(tmp_path, "tt_025C_1v80", result())
    (tmp_path / "tt_100C_1v80").mkdir()
    (tmp_path / "tt_100C_1v80" / "bench.json").write_text('{"entries_ff": ')
    with pytest.raises(ReportError, match="not readable"):
        single_run(tmp_path, "bench.json", "bench")


def test_a_figure_near_zero_agrees_within_the_absolute_tolerance(tmp_path):
    write(tmp_path, "tt_025C_1v80", {"seventh_error_pct": 8.087042116e-07})
    write(tmp_path, "tt_150C_1v80", {"seventh_error_pct": 8.087041902e-07})
    assert single_run(tmp_path, "bench.json", "bench")[0]["runs_by_signoff"] == 2
    (tmp_path / "tt_150C_1v80" / "bench.json").write_text(json.dumps({"seventh_error_pct": 3e-9}))
    with pytest.raises(ReportError, match="seventh_error_pct differs"):
        single_run(tmp_path, "bench.json", "bench")
