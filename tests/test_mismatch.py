import re

import pytest

from drive_couple.integrator import bench, circuit, formula, mismatch

from test_integrator import CONFIG, NO_TRIP, ROOT, SCALE_FF, tripped

COUNTER_FF = formula.ccp_ff(SCALE_FF, 97, 1, 500, -1)  # about 3 fF, so the limit is 0.1 fF


@pytest.fixture(scope="module")
def settings():
    return circuit.load_settings(CONFIG)


def case_row(settings, name, share, measure=tripped(97, 1)):
    """A case whose counter Ccp uses this share of its 0.1 fF limit, or one without a trip."""
    point = circuit.line_point("met1_l35_s0p14", ".subckt met1_l35_s0p14 a b c d\n.ends\n", 3.1, COUNTER_FF)
    return {"case": name, "width_um": 2.25,
            **bench.evaluate(settings, point, measure, tripped(500, -1), COUNTER_FF - 0.1 * share)}


# SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_worst_case(settings, order):
    rows = [case_row(settings, "victim_nfet", 0.3), case_row(settings, "dummy_pfet", 0.8),
            case_row(settings, "victim_pfet", 0.5)][::order]
    summary = mismatch.summarize(rows)
    assert (summary["mismatch_worst_case"], summary["mismatch_failed_trips"]) == ("dummy_pfet", 0)
    assert summary["mismatch_error_share"] == pytest.approx(0.8)


def test_case_without_a_trip(settings):
    rows = [case_row(settings, "victim_nfet", 0.3), case_row(settings, "dummy_pfet", 0.8, NO_TRIP)]
    summary = mismatch.summarize(rows)
    assert (summary["mismatch_failed_trips"], summary["mismatch_failed_cases"]) == (1, ["dummy_pfet"])
    assert "mismatch_error_share" not in summary


@pytest.mark.parametrize("share", [1.001, 0.999])
def test_share_at_the_limit(settings, share):
    figure = mismatch.summarize([case_row(settings, "victim_pfet", share)])["mismatch_error_share"]
    assert figure == pytest.approx(share, rel=1e-6)
    assert (figure > 1) == (share > 1)


# FIGURES

def test_figures_lines(settings):
    rows = [case_row(settings, "victim_nfet", 0.3), case_row(settings, "dummy_pfet", 0.8)]
    lines = mismatch.figures({"cases": rows, **mismatch.summarize(rows)})
    assert all(re.fullmatch(r"\w+ = \S+", text) for text in lines)
    assert lines[:2] == ["mismatch_error_share = 0.8", "mismatch_failed_trips = 0"]
    assert {"victim_nfet_count = 97", "victim_nfet_calibration_count = 500", "dummy_pfet_measure_trip = 1",
            "dummy_pfet_calibrate_trip = -1", f"dummy_pfet_counter_ff = {COUNTER_FF:.6g}"} <= set(lines)

    rows[1] = case_row(settings, "dummy_pfet", 0.8, NO_TRIP)
    lines = mismatch.figures({"cases": rows, **mismatch.summarize(rows)})
    assert lines[0] == "mismatch_failed_trips = 1"
    assert "dummy_pfet_measure_trip = 0" in lines
    assert not any(text.startswith(("dummy_pfet_count ", "dummy_pfet_counter_ff ")) for text in lines)


# COMMAND LINE

@pytest.fixture
def bare_environment(monkeypatch):
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    monkeypatch.chdir(ROOT)


def test_main_without_corner(bare_environment, capsys):
    assert mismatch.main([]) == 2
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_main_with_an_unknown_corner(bare_environment, capsys, tmp_path):
    assert mismatch.main(["--corner", "nokit", "--out", str(tmp_path / "bench")]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert "integrator_mismatch: error:" in error[0] and "nokit" in error[0]
    assert not (tmp_path / "bench").exists()


# INPUTS BEFORE ANY RUN

def one_error(capsys, *texts):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("integrator_mismatch: error: "), lines
    for text in texts:
        assert str(text) in lines[0], lines[0]


def test_complete_inputs_reach_the_first_run(bench_inputs, no_runs):
    with pytest.raises(AssertionError, match="a run started"):
        mismatch.main(["--corner", "tt_025C_1v80"])


def test_without_the_wire_table_no_run_starts(bench_inputs, no_runs, capsys):
    bench_inputs.table.unlink()
    assert mismatch.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "build/wires/table.csv", "run make wires first")


def test_without_the_header_no_run_starts(bench_inputs, no_runs, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "absent_header.spice")
    assert mismatch.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "absent_header.spice", "signoff run writes it")


def test_a_mismatch_pair_outside_the_sweep_stops_the_bench_before_any_run(bench_inputs, no_runs, capsys):
    settings = bench_inputs.config / "integrator.toml"
    settings.write_text(settings.read_text().replace('structure = "met1_l35_s0p14"', 'structure = "met9_l35_s0p14"'))
    assert mismatch.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "met9_l35_s0p14")
