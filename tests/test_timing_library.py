import re
import shutil
from pathlib import Path

import pytest

from drive_couple.cells.characterize import CharacterizationError
from drive_couple.cells.flow import library_cells, timing_library
from drive_couple.paths import timing

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "drive_couple__tt_025C_1v80.lib"
CASE = ROOT / "tests" / "cases" / "liberty" / "sky130_fd_sc_hd__inv_2.tt_025C_1v80.json"
CORNER = "tt_025C_1v80"
INV2 = "sky130_fd_sc_hd__inv_2"


def without_cell(text, cell):
    """The library text with one cell group taken out."""
    start = re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)\s*\{{', text, re.MULTILINE).start()
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            return text[:start] + text[index:]


@pytest.fixture
def corner_without_inv2(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    liberty = folder / f"drive_couple__{CORNER}.lib"
    liberty.write_text(without_cell(LIBERTY.read_text(), INV2))
    (folder / "misses.txt").write_text("")
    cells = tmp_path / "cells" / CORNER
    cells.mkdir(parents=True)
    shutil.copy(CASE, cells / f"{INV2}.json")
    return liberty, tmp_path / "cells"


def test_a_full_library_times_its_own_cells(tmp_path):
    shutil.copy(LIBERTY, tmp_path / LIBERTY.name)
    (tmp_path / "misses.txt").write_text("")
    assert timing_library(tmp_path / LIBERTY.name, CORNER, [INV2], tmp_path / "cells", tmp_path / "t.lib") == (
        tmp_path / LIBERTY.name, [])


def test_a_corner_whose_library_lacks_inv2_times_it_from_its_table(corner_without_inv2, tmp_path):
    liberty, cells = corner_without_inv2
    assert INV2 not in library_cells(liberty)
    target, withdrawn = timing_library(liberty, CORNER, [INV2], cells, tmp_path / "timing.lib")
    assert withdrawn == [f"cell:{INV2}/{CORNER}"]
    assert library_cells(target) == {INV2}

    # the stand-in times inv_2 exactly as the written library of the same run does
    netlist = tmp_path / "one.v"
    netlist.write_text(f"module one (vin, vout);\n  input vin;\n  output vout;\n  {INV2} stage0 (.A(vin), .Y(vout));\n"
                       "endmodule\n")
    written = timing.path_timing(LIBERTY, netlist, "one", tmp_path / "written", 100.0, 5.0)
    stand_in = timing.path_timing(target, netlist, "one", tmp_path / "stand_in", 100.0, 5.0)
    for key in written:
        assert stand_in[key].arrival_ps == pytest.approx(written[key].arrival_ps, abs=1e-3)


def test_a_left_out_arc_is_stood_in_for_too(corner_without_inv2, tmp_path):
    liberty, cells = corner_without_inv2
    shutil.copy(LIBERTY, liberty)
    key = f"arc:{INV2}/{CORNER}/A/cell_fall"
    (liberty.parent / "misses.txt").write_text(f"{key} table 30.00 ps against ngspice 28.00 ps\n"
                                               f"arc:{INV2}/tt_100C_1v80/A/cell_fall table 1 ps\n")
    target, withdrawn = timing_library(liberty, CORNER, [INV2], cells, tmp_path / "timing.lib")
    assert withdrawn == [key] and target == tmp_path / "timing.lib"


def test_missing_or_garbled_inputs_fail(corner_without_inv2, tmp_path):
    liberty, cells = corner_without_inv2
    with pytest.raises(CharacterizationError, match="missing, so sky130_fd_sc_hd__inv_2 cannot be timed"):
        timing_library(liberty, CORNER, [INV2], tmp_path / "nothing", tmp_path / "t.lib")
    (liberty.parent / "misses.txt").write_text("left out: something\n")
    with pytest.raises(CharacterizationError, match="not understood"):
        timing_library(liberty, CORNER, [INV2], cells, tmp_path / "t.lib")
    (liberty.parent / "misses.txt").unlink()
    with pytest.raises(CharacterizationError, match="misses.txt: the list of arcs and noise tables left out"):
        timing_library(liberty, CORNER, [INV2], cells, tmp_path / "t.lib")
    with pytest.raises(CharacterizationError, match="Liberty library is missing"):
        timing_library(tmp_path / "nokit.lib", CORNER, [INV2], cells, tmp_path / "t.lib")


def test_the_check_reads_every_table_where_the_library_holds_every_cell(tmp_path):
    from drive_couple.cells.flow import timing_inputs
    shutil.copy(LIBERTY, tmp_path / LIBERTY.name)
    (tmp_path / "misses.txt").write_text("")
    with pytest.raises(CharacterizationError, match=f"{INV2}.json: missing, so {INV2} cannot be timed"):
        timing_inputs(tmp_path / LIBERTY.name, CORNER, [INV2], tmp_path / "cells")
    (tmp_path / "cells" / CORNER).mkdir(parents=True)
    shutil.copy(CASE, tmp_path / "cells" / CORNER / f"{INV2}.json")
    timing_inputs(tmp_path / LIBERTY.name, CORNER, [INV2], tmp_path / "cells")
    (tmp_path / "cells" / "tt_100C_1v80").mkdir()
    shutil.copy(CASE, tmp_path / "cells" / "tt_100C_1v80" / f"{INV2}.json")
    with pytest.raises(CharacterizationError, match=f"holds no result of {INV2} at tt_100C_1v80"):
        timing_inputs(tmp_path / LIBERTY.name, "tt_100C_1v80", [INV2], tmp_path / "cells")
    (tmp_path / "cells" / CORNER / f"{INV2}.json").write_text('{"groups": [')
    with pytest.raises(CharacterizationError, match="not readable as JSON"):
        timing_inputs(tmp_path / LIBERTY.name, CORNER, [INV2], tmp_path / "cells")


def test_a_table_outside_the_make_sample_says_so(bench_inputs):
    from drive_couple.cells.flow import table_hint
    assert table_hint("build/cells", INV2) == "; run make characterize first"
    assert table_hint("build/cells", "sky130_fd_sc_hd__buf_4") == (
        "; make characterize does not characterize it, as config/sample.toml does not name it")
    assert table_hint("build/release/cells", "sky130_fd_sc_hd__buf_4") == "; run make release-characterize first"
    assert table_hint(bench_inputs.root / "build" / "cells", "sky130_fd_sc_hd__buf_4").endswith(
        f"as {bench_inputs.root}/config/sample.toml does not name it")
    (bench_inputs.config / "sample.toml").write_text("cells = [\n")
    assert table_hint("build/cells", INV2).startswith(
        "; make characterize characterizes the cells of config/sample.toml, which cannot be read")


def test_noise_lines_of_misses_are_read_apart_from_arcs(tmp_path):
    from drive_couple.cells.flow import left_out_arcs, left_out_noise
    misses = tmp_path / "misses.txt"
    misses.write_text(f"noise:{INV2}/A/{CORNER} 2 probes past the limit\n"
                      f"arc:{INV2}/{CORNER}/A/cell_rise table 1 ps against ngspice 2 ps\n")
    assert left_out_arcs(misses, CORNER, [INV2]) == [f"arc:{INV2}/{CORNER}/A/cell_rise"]
    assert left_out_noise(misses, CORNER, INV2, "A")
    assert not left_out_noise(misses, "tt_100C_1v80", INV2, "A")
    misses.write_text(f"noise:{INV2}/{CORNER} short of a pin\n")
    with pytest.raises(CharacterizationError, match="not understood"):
        left_out_noise(misses, CORNER, INV2, "A")
