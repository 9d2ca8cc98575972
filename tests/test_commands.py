import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drive_couple import commands
from drive_couple.cells import flow
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.commands import UnknownName
from drive_couple.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
SAMPLE = CONFIG / "sample.toml"
CELLS = CONFIG / "cells.toml"
SWEEP = CONFIG / "wires.toml"
SETTINGS = CONFIG / "integrator.toml"
PATHS = CONFIG / "paths.toml"
INV2 = "sky130_fd_sc_hd__inv_2"
SUBCOMMANDS = ("cells", "characterize", "indexes", "wires", "liberty", "report")


def run(module, *arguments, cwd):
    # the tree under test goes first on the path, whichever checkout is installed
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def error_line(result, status, command, *inputs):
    assert result.returncode == status, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{command}: error: "), lines[0]
    for text in inputs:
        assert str(text) in lines[0], lines[0]
    return lines[0]


# STEP HINTS

@pytest.mark.parametrize("kind, folder, hint", [
    ("extracted", "build/extracted", "; run make extract first"),
    ("extracted", "build/release/extracted", "; run make release-extract first"),
    ("cells", "/work/project/build/cells", "; run make characterize first"),
    ("cells", "build/release/cells", "; run make release-characterize first"),
    ("lib", "build/lib", "; run make liberty first"),
    ("lib", "../project/build/release/lib", "; run make release-liberty first"),
    ("wires", "build/wires", "; run make wires first"),
    ("cells", "release/cells", "; run python3 -m drive_couple characterize --out release/cells first"),
    ("lib", "lib", "; run python3 -m drive_couple liberty --out lib first"),
    ("wires", "build/wires/old", "; run python3 -m drive_couple wires --out build/wires/old first"),
    ("extracted", "cells", "; run signoff extract CONFIG CELL --to cells first"),
])
def test_step_hint_fits_the_folder(kind, folder, hint):
    assert commands.step_hint(kind, folder) == hint


def test_made_by_gives_the_root_that_make_runs_in():
    assert commands.made_by("cells", "/work/project/build/release/cells") == ("release-characterize",
                                                                              Path("/work/project"))
    assert commands.made_by("cells", "build/cells") == ("characterize", Path("."))
    assert commands.made_by("cells", "build/lib") is None


# PYTHON3 -M DRIVE_COUPLE

def test_characterize_unknown_corner(tmp_path):
    result = run("drive_couple", "characterize", "--only-corner", "nokit_corner", "--sample", SAMPLE,
                 "--cells", CELLS, cwd=tmp_path)
    error_line(result, 2, "characterize", "nokit_corner")
    assert list(tmp_path.iterdir()) == []


def test_characterize_unknown_cell(tmp_path):
    result = run("drive_couple", "characterize", "--only-cell", "nokit", "--sample", SAMPLE, "--cells", CELLS,
                 cwd=tmp_path)
    error_line(result, 2, "characterize", "nokit")


def test_characterize_before_extraction(tmp_path):
    result = run("drive_couple", "characterize", "--sample", SAMPLE, "--cells", CELLS, cwd=tmp_path)
    error_line(result, 1, "characterize", "build/extracted", "signoff extract")
    assert list(tmp_path.iterdir()) == []


def test_characterize_missing_sample(tmp_path):
    result = run("drive_couple", "characterize", "--sample", "missing.toml", cwd=tmp_path)
    error_line(result, 1, "characterize", "missing.toml")


def test_characterize_garbled_sample(tmp_path):
    (tmp_path / "sample.toml").write_text("cells = [\n")
    result = run("drive_couple", "characterize", "--sample", "sample.toml", cwd=tmp_path)
    error_line(result, 1, "characterize", "sample.toml")


def test_characterize_bad_workers(tmp_path):
    result = run("drive_couple", "characterize", "--workers", "0", cwd=tmp_path)
    error_line(result, 2, "characterize", "--workers")


def test_cells_missing_sample(tmp_path):
    result = run("drive_couple", "cells", "--sample", "missing.toml", cwd=tmp_path)
    error_line(result, 1, "cells", "missing.toml")


def test_liberty_missing_run(tmp_path):
    result = run("drive_couple", "liberty", "--cells-dir", "missing", "--sample", SAMPLE, "--out", "lib",
                 cwd=tmp_path)
    error_line(result, 1, "liberty", "missing")
    assert list(tmp_path.iterdir()) == []


def test_unknown_subcommand(tmp_path):
    error_line(run("drive_couple", "nokit", cwd=tmp_path), 2, "drive_couple", "nokit")


def test_unknown_option_names_the_subcommand(tmp_path):
    error_line(run("drive_couple", "liberty", "--nokit", cwd=tmp_path), 2, "liberty", "--nokit")


def test_help_lists_every_subcommand(tmp_path):
    result = run("drive_couple", "--help", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for name in SUBCOMMANDS:
        assert re.search(rf"^\s+{name}\b", result.stdout, re.MULTILINE), name


def test_report_takes_the_makefile_options(tmp_path):
    result = run("drive_couple", "report", "--out", "reports/ci_sample.md", "--wires-out", "reports/wires.md",
                 "--integrator-out", "reports/integrator.md", "--crosstalk-out", "reports/crosstalk.md",
                 cwd=tmp_path)
    error_line(result, 1, "report", "build/cells/run.json")
    assert list(tmp_path.iterdir()) == []


def test_report_unknown_option(tmp_path):
    error_line(run("drive_couple", "report", "--nokit", cwd=tmp_path), 2, "report", "--nokit")


# BENCHES

def test_wires_bench_unknown_corner(tmp_path):
    error_line(run("drive_couple.wires.bench", "--corner", "nokit", cwd=tmp_path), 2, "wires", "nokit")
    assert list(tmp_path.iterdir()) == []


def test_wires_bench_missing_table(tmp_path):
    result = run("drive_couple.wires.bench", "--corner", "tt_025C_1v80", "--sweep", SWEEP, cwd=tmp_path)
    error_line(result, 1, "wires", "build/wires/table.csv")
    assert list(tmp_path.iterdir()) == []


def test_wires_bench_missing_sweep(tmp_path):
    result = run("drive_couple.wires.bench", "--corner", "tt_025C_1v80", cwd=tmp_path)
    error_line(result, 1, "wires", "config/wires.toml")


def test_integrator_bench_unknown_corner(tmp_path):
    error_line(run("drive_couple.integrator.bench", "--corner", "nokit", cwd=tmp_path), 2, "integrator", "nokit")
    assert list(tmp_path.iterdir()) == []


def test_integrator_bench_unknown_point(tmp_path):
    result = run("drive_couple.integrator.bench", "--corner", "tt_025C_1v80", "--settings", SETTINGS,
                 "--sweep", SWEEP, "--point", "nokit", cwd=tmp_path)
    error_line(result, 2, "integrator", "nokit")
    assert list(tmp_path.iterdir()) == []


def test_integrator_bench_missing_settings(tmp_path):
    result = run("drive_couple.integrator.bench", "--corner", "tt_025C_1v80", "--settings", "missing.toml",
                 cwd=tmp_path)
    error_line(result, 1, "integrator", "missing.toml")


def test_integrator_bench_missing_table(tmp_path):
    result = run("drive_couple.integrator.bench", "--corner", "tt_025C_1v80", "--settings", SETTINGS,
                 "--sweep", SWEEP, cwd=tmp_path)
    error_line(result, 1, "integrator", "build/wires/table.csv")
    assert list(tmp_path.iterdir()) == []


def test_integrator_bench_unknown_sample(tmp_path):
    result = run("drive_couple.integrator.bench", "--corner", "tt_025C_1v80", "--sample", "nokit", cwd=tmp_path)
    error_line(result, 2, "integrator", "--sample", "nokit")
    assert list(tmp_path.iterdir()) == []


def test_integrator_release_sample_missing_table(tmp_path):
    result = run("drive_couple.integrator.bench", "--corner", "tt_025C_1v80", "--settings", SETTINGS,
                 "--sweep", SWEEP, "--sample", "release", "--point", "ideal_2p00", cwd=tmp_path)
    error_line(result, 1, "integrator", "build/wires/table.csv")
    assert list(tmp_path.iterdir()) == []


def test_mismatch_bench_unknown_corner(tmp_path):
    result = run("drive_couple.integrator.mismatch", "--corner", "nokit", cwd=tmp_path)
    error_line(result, 2, "integrator_mismatch", "nokit")


def test_mismatch_bench_missing_table(tmp_path):
    result = run("drive_couple.integrator.mismatch", "--corner", "tt_025C_1v80", "--settings", SETTINGS,
                 "--sweep", SWEEP, cwd=tmp_path)
    error_line(result, 1, "integrator_mismatch", "build/wires/table.csv")
    assert list(tmp_path.iterdir()) == []


def test_crosstalk_bench_unknown_corner(tmp_path):
    error_line(run("drive_couple.crosstalk.bench", "--corner", "nokit", cwd=tmp_path), 2, "crosstalk", "nokit")
    assert list(tmp_path.iterdir()) == []


def test_crosstalk_bench_missing_paths(tmp_path):
    result = run("drive_couple.crosstalk.bench", "--corner", "tt_025C_1v80", "--paths", "missing.toml",
                 "--cells", CELLS, cwd=tmp_path)
    error_line(result, 1, "crosstalk", "missing.toml")


def test_crosstalk_bench_before_extraction(tmp_path):
    result = run("drive_couple.crosstalk.bench", "--corner", "tt_025C_1v80", "--paths", PATHS, "--cells", CELLS,
                 "--sweep", SWEEP, cwd=tmp_path)
    error_line(result, 1, "crosstalk", "build/extracted", "run make extract first")
    assert list(tmp_path.iterdir()) == []


def test_crosstalk_bench_missing_netlist(tmp_path):
    (tmp_path / "extracted").mkdir()
    result = run("drive_couple.crosstalk.bench", "--corner", "tt_025C_1v80", "--paths", PATHS, "--cells", CELLS,
                 "--sweep", SWEEP, "--extracted", "extracted", cwd=tmp_path)
    error_line(result, 1, "crosstalk", "extracted/sky130_fd_sc_hd__", ".spice")


@pytest.mark.parametrize("module, command", [("drive_couple.crosstalk.bench", "crosstalk"),
                                             ("drive_couple.paths.bench", "paths")])
def test_path_benches_unknown_runs(tmp_path, module, command):
    result = run(module, "--corner", "tt_025C_1v80", "--runs", "nokit", cwd=tmp_path)
    error_line(result, 2, command, "--runs", "nokit")
    assert list(tmp_path.iterdir()) == []


def ci_netlists(tmp_path):
    """Stand-ins for the four cells of the CI sample, which the release paths do not stop at."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell, ports in (("inv_2", "A VGND VNB VPB VPWR Y"), ("nand2_1", "A B VGND VNB VPB VPWR Y"),
                        ("a21oi_2", "A1 A2 B1 VGND VNB VPB VPWR Y"), ("buf_8", "A VGND VNB VPB VPWR X")):
        (extracted / f"sky130_fd_sc_hd__{cell}.spice").write_text(f".subckt sky130_fd_sc_hd__{cell} {ports}\n.ends\n")
    return extracted


RELEASE_ONLY = re.compile(r"extracted/sky130_fd_sc_hd__(mux2i_1|xnor3_1|fa_2|o2bb2ai_4|buf_4)\.spice")


@pytest.mark.parametrize("runs", ["ci", "release"])
def test_crosstalk_bench_runs_choose_the_paths(tmp_path, runs):
    ci_netlists(tmp_path)
    result = run("drive_couple.crosstalk.bench", "--corner", "tt_025C_1v80", "--paths", PATHS, "--cells", CELLS,
                 "--sweep", SWEEP, "--extracted", "extracted", "--runs", runs, cwd=tmp_path)
    line = error_line(result, 1, "crosstalk")
    if runs == "ci":
        assert "build/wires/table.csv" in line
    else:
        assert RELEASE_ONLY.search(line), line


def test_path_bench_release_inputs(tmp_path):
    ci_netlists(tmp_path)
    arguments = ["--corner", "tt_025C_1v80", "--paths", PATHS, "--cells", CELLS, "--sweep", SWEEP,
                 "--extracted", "extracted", "--runs", "release"]
    result = run("drive_couple.paths.bench", *arguments, "--liberty", "release/lib.lib", cwd=tmp_path)
    error_line(result, 1, "paths", "release/lib.lib")
    (tmp_path / "release").mkdir()
    (tmp_path / "release" / "lib.lib").write_text("")
    result = run("drive_couple.paths.bench", *arguments, "--liberty", "release/lib.lib", cwd=tmp_path)
    assert RELEASE_ONLY.search(error_line(result, 1, "paths"))


def test_references_missing_paths(tmp_path):
    result = run("drive_couple.crosstalk.references", "--paths", tmp_path / "missing.toml",
                 "--out", tmp_path / "out", cwd=ROOT)
    error_line(result, 1, "references", "missing.toml")
    assert list(tmp_path.iterdir()) == []


def test_references_before_extraction(tmp_path):
    result = run("drive_couple.crosstalk.references", "--extracted", tmp_path / "nokit", "--out", tmp_path / "out",
                 cwd=ROOT)
    error_line(result, 1, "references", tmp_path / "nokit")
    assert list(tmp_path.iterdir()) == []


def test_references_bad_workers(tmp_path):
    error_line(run("drive_couple.crosstalk.references", "--workers", "nokit", cwd=tmp_path), 2, "references",
               "nokit")


def test_pending_missing_list(tmp_path):
    error_line(run("drive_couple.pending", "missing", cwd=tmp_path), 1, "pending", "missing")


def test_checks_missing_library(tmp_path):
    error_line(run("drive_couple.checks", "map", "missing.lib", cwd=tmp_path), 1, "checks", "missing.lib")


def test_checks_without_library(tmp_path):
    error_line(run("drive_couple.checks", "sta", cwd=tmp_path), 2, "checks", "LIB")


# PARTIAL OUTPUT

def characterize_inputs(tmp_path):
    sample = tmp_path / "sample.toml"
    sample.write_text(f'cells = ["{INV2}"]\ncorners = ["tt_025C_1v80"]\n\n[grid]\nslews_ns = [0.01, 0.1]\n'
                      "loads = 2\nmin_load_pf = 0.0005\nmost_points = 3\nrounds = 0\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / f"{INV2}.spice").write_text(f".subckt {INV2} A VGND VNB VPB VPWR Y\n.ends\n")
    out = tmp_path / "cells"
    out.mkdir()
    (out / "run.json").write_text(json.dumps({"date": "earlier", "source": "earlier"}))
    return sample, extracted, out


def test_characterize_that_stops_leaves_no_run_record(tmp_path, monkeypatch):
    sample, extracted, out = characterize_inputs(tmp_path)

    def stop(*arguments):
        raise CharacterizationError("stopped")

    monkeypatch.setattr(flow, "characterize_cell", stop)
    with pytest.raises(CharacterizationError, match="stopped"):
        flow.characterize(sample, CELLS, out, extracted, workers=1)
    assert not (out / "run.json").exists()


def test_refused_characterize_keeps_the_last_run(tmp_path):
    sample, extracted, out = characterize_inputs(tmp_path)
    with pytest.raises(UnknownName, match="nokit_corner"):
        flow.characterize(sample, CELLS, out, extracted, workers=1, only_corners=["nokit_corner"])
    assert (out / "run.json").is_file()


def liberty_inputs(tmp_path):
    corners = ["tt_025C_1v80", "tt_100C_1v80"]
    cells_dir = tmp_path / "cells"
    for corner in corners:
        (cells_dir / corner).mkdir(parents=True)
        (cells_dir / corner / f"{INV2}.json").write_text(json.dumps({"groups": []}))
    (cells_dir / "run.json").write_text(json.dumps({"date": "test", "source": "test"}))
    sample = tmp_path / "sample.toml"
    sample.write_text(f'cells = ["{INV2}"]\ncorners = {json.dumps(corners)}\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    lib = tmp_path / "lib"
    lib.mkdir()
    for name in [f"drive_couple__{corner}.lib" for corner in corners] + ["misses.txt"]:
        (lib / name).write_text("earlier run\n")
    return cells_dir, sample, pending, lib


def test_liberty_that_stops_removes_its_libraries(tmp_path, monkeypatch):
    cells_dir, sample, pending, lib = liberty_inputs(tmp_path)

    def first_only(target, *arguments):
        if Path(target).name != "drive_couple__tt_025C_1v80.lib":
            raise LibertyError("stopped")
        Path(target).write_text("library\n")

    monkeypatch.setattr(flow, "write_library", first_only)
    with pytest.raises(LibertyError, match="stopped"):
        flow.write_liberty(cells_dir, lib, sample, pending)
    assert list(lib.iterdir()) == []


def test_refused_liberty_keeps_the_last_libraries(tmp_path):
    cells_dir, sample, pending, lib = liberty_inputs(tmp_path)
    (cells_dir / "tt_100C_1v80" / f"{INV2}.json").unlink()
    with pytest.raises(CharacterizationError, match=f"tt_100C_1v80/{INV2}.json: missing"):
        flow.write_liberty(cells_dir, lib, sample, pending)
    assert sorted(path.read_text() for path in lib.iterdir()) == ["earlier run\n"] * 3
