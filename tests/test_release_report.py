import json

import pytest

from drive_couple import kit
from drive_couple import report
from drive_couple.reporting import ReportError
from drive_couple.wires.extraction import WireCaps, write_table
from drive_couple.wires.sweep import load_sweep
from test_crosstalk import bench_result
from test_integrator_report import case, mismatch_result
from test_path_bench import path_result

HOT = "tt_150C_1v80"


def point(name, counter, charge, in_range=True, ideal=False):
    return {"point": name, "count": 180, "sign": 1, "calibration_count": 500, "calibration_sign": -1,
            "counter_ff": counter, "charge_ff": charge, "magic_ff": None if ideal else charge + 0.01,
            "error_ff": counter - charge, "predicted_ff": 0.002, "limit_share": abs(counter - charge) / 0.1,
            "ideal": ideal, "in_range": in_range, "measure_mean_sum_v": 1.65, "calibrate_mean_sum_v": 1.651,
            "measure_excursion_mv": 2.4, "calibrate_excursion_mv": 1.6}


def integrator_result():
    rows = [point("ideal_2p0", 2.01, 2.0, ideal=True), point("met1_l35_s0p14", 3.96, 3.949),
            point("met1_l50_s0p14", 5.71, 5.64, in_range=False)]
    return {"points": rows, "ccp_worst_point": "met1_l35_s0p14", "ccp_error_share": 0.11, "in_range_points": 1,
            "failed_trips": 0, "ideal_error_ff": 0.01, "sum_node_excursion_mv": 2.4,
            "excursion_worst_point": "met1_l35_s0p14", "out_of_range": ["met1_l50_s0p14"], "cycles": 3000,
            "ngspice_cpu_seconds": 90.0, "wall_seconds": 30.0}


def dump(path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(value))


@pytest.fixture()
def release(tmp_path):
    spec = tmp_path / "signoff" / "spec"
    crosstalk = bench_result()
    crosstalk["paths"]["p5"] = crosstalk["paths"].pop("s1")
    paths = path_result()
    paths["paths"]["p5"] = paths["paths"].pop("s1")
    for corner in kit.CORNERS:
        dump(spec / "crosstalk" / corner / "crosstalk.json", crosstalk)
        dump(spec / "paths" / corner / "paths.json", paths)
        dump(spec / "integrator" / corner / "integrator.json", integrator_result())
        dump(spec / "integrator_mismatch" / corner / "mismatch.json",
             mismatch_result([case("victim_nfet", 3.996, 0.395)], "victim_nfet", 0.395))
    config = tmp_path / "release.toml"
    config.write_text('[[spec]]\nname = "mismatch_error_share"\n')
    sweep = load_sweep()
    table = tmp_path / "table.csv"
    write_table(table, sweep, {structure.name: WireCaps(structure.name, structure.length_um * 0.05,
                                                        structure.length_um * 0.05,
                                                        structure.length_um * 0.11 / structure.spacing_um ** 0.5)
                               for structure in sweep.structures})
    return {"signoff_dir": tmp_path / "signoff", "png_dir": tmp_path / "png", "config": config, "table": table}


def test_release_bench_lines_give_every_corner_and_flag_150_c(release):
    text = "\n".join(report.release_bench_lines(**release))
    for heading in ("## Release paths", "### Delta delay", "### Glitch", "### Path delays",
                    "### Deltas per victim arc class", "### Error histograms", "### Miller bracket",
                    "## Integrator sweep", "### Line pairs and ideal capacitors", "### Mismatch cases"):
        assert f"\n{heading}\n" in f"\n{text}\n", heading
    assert f"| {HOT} (extrapolates the device models) | p5 | rise |" in text
    assert f"#### {HOT} (extrapolates the device models)" in text
    assert text.count("| met1_l50_s0p14 |") == 5 and "outside the range" in text
    assert text.count("Worst share 0.395 (victim_nfet).") == 5
    assert sorted(path.name for path in release["png_dir"].iterdir()) == sorted(
        f"paths_{corner}.png" for corner in kit.CORNERS)


@pytest.mark.parametrize("bench, name", [("crosstalk", "crosstalk.json"), ("paths", "paths.json"),
                                         ("integrator", "integrator.json"),
                                         ("integrator_mismatch", "mismatch.json")])
def test_release_bench_lines_fail_without_a_bench_result(release, bench, name):
    (release["signoff_dir"] / "spec" / bench / HOT / name).unlink()
    with pytest.raises(ReportError, match=f"{bench}/{HOT}/{name}"):
        report.release_bench_lines(**release)


def test_release_bench_lines_fail_on_a_garbled_result(release):
    dump(release["signoff_dir"] / "spec" / "paths" / HOT / "paths.json", {"paths": {"p5": {}}})
    with pytest.raises(ReportError, match="lacks"):
        report.release_bench_lines(**release)
