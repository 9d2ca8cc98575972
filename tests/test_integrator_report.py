import pytest

from drive_couple.integrator import report
from drive_couple.reporting import ReportError

ROOM = "tt_025C_1v80"
HOT = "tt_150C_1v80"


def config(tmp_path, rows):
    path = tmp_path / "signoff.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\n' + (f"corners = {corners!r}\n".replace("'", '"')
                                                               if corners is not None else "")
                            for name, corners in rows))
    return path


def case(name, counter, share, count=54, calibration=450):
    return {"case": name, "width_um": 2.25, "count": count, "sign": 1, "calibration_count": calibration,
            "calibration_sign": -1, "counter_ff": counter, "charge_ff": 3.9487,
            "error_ff": None if counter is None else counter - 3.9487, "limit_share": share}


def mismatch_result(cases, worst=None, share=None, failed=0, cycles=2000, cpu=48.0):
    result = {"structure": "met1_l35_s0p14", "cases": cases, "mismatch_failed_trips": failed, "cycles": cycles,
              "ngspice_cpu_seconds": cpu, "wall_seconds": 15.0}
    if share is not None:
        result.update(mismatch_worst_case=worst, mismatch_error_share=share)
    return result


# CORNERS OF THE MISMATCH ROW

def test_mismatch_corners_in_kit_order(tmp_path):
    path = config(tmp_path, [(report.MISMATCH_ROW, [HOT, ROOM])])
    assert report.mismatch_corners(path) == [ROOM, HOT]


def test_mismatch_corners_without_corners_are_all_five(tmp_path):
    assert len(report.mismatch_corners(config(tmp_path, [(report.MISMATCH_ROW, None)]))) == 5


@pytest.mark.parametrize("rows", [
    [("ccp_error_share", None)],
    [(report.MISMATCH_ROW, [ROOM]), (report.MISMATCH_ROW, [HOT])],
    [(report.MISMATCH_ROW, ["nokit"])],
    [(report.MISMATCH_ROW, [])],
], ids=["missing", "twice", "unknown corner", "no corner"])
def test_mismatch_corners_broken_row_fails(tmp_path, rows):
    with pytest.raises(ReportError, match=report.MISMATCH_ROW):
        report.mismatch_corners(config(tmp_path, rows))


def test_committed_configuration_names_25_and_150_c():
    assert report.mismatch_corners(report.CONFIG) == [ROOM, HOT]


# MISMATCH TABLES AND COST

def test_mismatch_lines_flag_extrapolated_corner_and_list_cases():
    cases = [case("victim_nfet", 3.996, 0.395), case("dummy_pfet", 3.962, 0.108)]
    text = "\n".join(report.mismatch_lines({ROOM: mismatch_result(cases, "victim_nfet", 0.395),
                                            HOT: mismatch_result(cases, "victim_nfet", 0.395)}))
    assert f"### {ROOM}\n" in text
    assert f"### {HOT} (extrapolates the device models)" in text
    assert "| victim_nfet | 2.25 | 54 (+) | 450 (-) | 3.996 | 3.949 | 0.0473 | 0.40 |" in text
    assert text.count("Worst share 0.395 (victim_nfet). Every case tripped in both passes.") == 2


def test_mismatch_lines_case_without_trip():
    text = "\n".join(report.mismatch_lines({ROOM: mismatch_result([case("victim_pfet", None, None, count=None)],
                                                                  failed=1)}))
    assert "| victim_pfet | 2.25 | no trip at 4095 | 450 (-) | no trip |" in text
    assert "1 of 1 cases did not trip in both passes, so no worst share is given." in text


def test_cost_row_sums_corners():
    results = {ROOM: mismatch_result([], cycles=2000, cpu=48.0), HOT: mismatch_result([], cycles=2040, cpu=47.0)}
    assert report.cost_row("integrator_mismatch", results) == "| integrator_mismatch | 2 | 4040 | 1.58 | 23.5 | 0.50 |"


def test_cost_row_without_cycles_fails():
    with pytest.raises(ReportError, match="ran no cycle"):
        report.cost_row("integrator_mismatch", {ROOM: mismatch_result([], cycles=0)})
