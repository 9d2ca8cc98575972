import json

import pytest

from drive_couple import kit
from drive_couple.paths import histograms, report
from drive_couple.paths.histograms import DELTA_SHARE, PATH_ERROR
from drive_couple.reporting import ReportError
from test_path_bench import path_result, write_path_results

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
EXTRAPOLATED = "tt_150C_1v80 (extrapolates the device models)"


# BINS

@pytest.mark.parametrize("value, label", [
    (-10.5, "below -10%"), (-10.0, "-10% to -9%"), (-1.0, "-1% to 0%"), (-1e-9, "-1% to 0%"),
    (0.0, "0% to +1%"), (1.0, "0% to +1%"), (1.0 + 1e-9, "+1% to +2%"), (10.0, "+9% to +10%"),
    (10.0 + 1e-9, "above +10%"),
])
def test_path_error_on_and_beside_its_edges(value, label):
    assert PATH_ERROR.labels()[PATH_ERROR.index(value)] == label


@pytest.mark.parametrize("value, label", [
    (0.0, "0 to 0.1"), (0.1, "0 to 0.1"), (0.3, "0.2 to 0.3"), (1.0, "0.9 to 1"), (1.0 + 1e-9, "above 1"),
])
def test_delta_share_on_and_beside_its_edges(value, label):
    assert DELTA_SHARE.labels()[DELTA_SHARE.index(value)] == label


def test_counts_of_a_small_set():
    tally = histograms.counts([-10.0, -10.0, 0.0, 10.0, 12.0], PATH_ERROR)
    assert len(tally) == 22 and sum(tally) == 5
    assert (tally[1], tally[11], tally[20], tally[21]) == (2, 1, 1, 1)
    with pytest.raises(ReportError, match="below"):
        histograms.counts([-0.1], DELTA_SHARE)


# REPORT

def withdraw(folder, corner):
    result = path_result()
    result["paths"] = {}
    (folder / corner / "paths.json").write_text(json.dumps(result))


def test_a_corner_without_a_timed_path_is_printed(tmp_path):
    write_path_results(tmp_path)
    withdraw(tmp_path, "tt_150C_1v80")
    report.write(tmp_path / "paths.md", tmp_path, png_dir=tmp_path / "png")
    text = (tmp_path / "paths.md").read_text()
    assert f"### {EXTRAPOLATED}\n\n{EXTRAPOLATED} has no timed path.\n" in text
    # the falling quiet error is exactly 0%
    assert "| tt_025C_1v80 | -1% to 0% | 2 |" in text and "| tt_025C_1v80 | 0% to +1% | 1 |" in text
    assert "| tt_025C_1v80 | 0.2 to 0.3 | 2 |" in text and "| tt_025C_1v80 | 0.3 to 0.4 | 2 |" in text
    assert text.count("| STA error of the SPICE path delay | count |") == 4


def test_a_garbled_result_fails_the_report(tmp_path):
    write_path_results(tmp_path)
    result = path_result()
    del result["paths"]["s1"]["rows"]["rise"]["same"]["delta_share"]
    (tmp_path / "tt_100C_1v80" / "paths.json").write_text(json.dumps(result))
    with pytest.raises(ReportError, match="lacks 'delta_share'"):
        report.write(tmp_path / "paths.md", tmp_path, png_dir=tmp_path / "png")
    assert not (tmp_path / "paths.md").exists()

    result = path_result()
    result["paths"]["s1"]["rows"]["fall"]["quiet_error_pct"] = None
    with pytest.raises(ReportError, match="fall quiet error is None"):
        histograms.tallies({"tt_100C_1v80": result})


# FIGURES

def test_write_pngs_draws_a_figure_per_corner(tmp_path):
    results = {corner: path_result() for corner in kit.CORNERS}
    results["tt_150C_1v80"]["paths"] = {}
    written = histograms.write_pngs(results, tmp_path / "png")
    assert written == [tmp_path / "png" / f"paths_{corner}.png" for corner in kit.CORNERS]
    for target in written:
        assert target.read_bytes().startswith(PNG_SIGNATURE)
