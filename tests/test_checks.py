import subprocess
import sys
from pathlib import Path

import pytest

from drive_couple.checks import CheckError, map_design, sta_read, unmapped

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_NAME = "drive_couple__tt_025C_1v80.lib"
KIT_CELLS = {
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__buf_8",
}


def written_libraries():
    committed = sorted((ROOT / "lib").glob("*.lib"))

    # Keep the expected sample as a case when lib/ is empty, so that its
    # absence fails both checks instead of leaving an empty parameter set.
    if not committed:
        committed = [ROOT / "lib" / SAMPLE_NAME]
    built = sorted((ROOT / "build" / "lib").glob("drive_couple__*.lib"))
    return committed + built


LIBRARIES = written_libraries()
LIBRARY_NAMES = [str(path.relative_to(ROOT)) for path in LIBRARIES]


@pytest.fixture(scope="module")
def source_text():
    for path in (ROOT / "lib" / SAMPLE_NAME, ROOT / "build" / "lib" / SAMPLE_NAME):
        if path.is_file():
            return path.read_text(encoding="utf-8")
    pytest.fail(f"no {SAMPLE_NAME} in lib/ or build/lib/")


def cell_span(text, name):
    start = text.index(f'  cell ("{name}")')
    following = text.find("\n  cell (", start + 1)
    end = following + 1 if following >= 0 else text.rindex("}")
    return start, end


def without_nand(folder, text):
    start, end = cell_span(text, "sky130_fd_sc_hd__nand2_1")
    path = folder / "without_nand2.lib"
    path.write_text(text[:start] + text[end:], encoding="utf-8")
    return path


def garbled(folder, text):
    start, end = cell_span(text, "sky130_fd_sc_hd__nand2_1")
    path = folder / "garbled.lib"
    path.write_text(text[:(start + end) // 2], encoding="utf-8")
    return path


# COMMITTED SAMPLE


def test_sample_library_is_committed():
    assert (ROOT / "lib" / SAMPLE_NAME).is_file(), f"lib/{SAMPLE_NAME} is not committed"


# YOSYS MAPPING


@pytest.mark.parametrize("library", LIBRARIES, ids=LIBRARY_NAMES)
def test_design_maps_onto_library(library, tmp_path):
    result = map_design(library, tmp_path)
    assert result.total > 0
    assert set(result.counts) <= KIT_CELLS
    assert result.counts.get("sky130_fd_sc_hd__nand2_1", 0) > 0
    assert result.netlist.is_file()


def test_library_without_nand2_fails_mapping(source_text, tmp_path):
    library = without_nand(tmp_path, source_text)
    assert "sky130_fd_sc_hd__nand2_1" not in library.read_text(encoding="utf-8")
    with pytest.raises(CheckError) as caught:
        map_design(library, tmp_path / "work")
    assert library.name in str(caught.value)


@pytest.mark.parametrize("check", [map_design, sta_read], ids=["map", "sta"])
def test_garbled_library_fails(check, source_text, tmp_path):
    with pytest.raises(CheckError) as caught:
        check(garbled(tmp_path, source_text), tmp_path / "work")
    assert "garbled.lib" in str(caught.value)


@pytest.mark.parametrize("check", [map_design, sta_read], ids=["map", "sta"])
def test_missing_library_fails(check, tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check(tmp_path / SAMPLE_NAME, tmp_path / "work")


def test_internal_cells_count_as_unmapped():
    counts = {"sky130_fd_sc_hd__inv_2": 2, "$_AND_": 1, "$lut": 1, "sky130_fd_sc_hd__nor2_1": 1}
    assert unmapped(counts, KIT_CELLS) == ["$_AND_", "$lut", "sky130_fd_sc_hd__nor2_1"]
    assert unmapped({"sky130_fd_sc_hd__inv_2": 2}, KIT_CELLS) == []


def test_mapping_time_out_fails(source_text, tmp_path):
    library = tmp_path / SAMPLE_NAME
    library.write_text(source_text, encoding="utf-8")
    with pytest.raises(CheckError, match="timed out"):
        map_design(library, tmp_path / "work", timeout=0.001)


@pytest.mark.parametrize("check, tool", [(map_design, "yosys"), (sta_read, "sta")], ids=["map", "sta"])
def test_missing_tool_fails(check, tool, source_text, tmp_path, monkeypatch):
    library = tmp_path / SAMPLE_NAME
    library.write_text(source_text, encoding="utf-8")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=f"{tool} not found"):
        check(library, tmp_path / "work")


# OPENSTA ARC


@pytest.mark.parametrize("library", LIBRARIES, ids=LIBRARY_NAMES)
def test_sta_reads_library_and_times_arc(library, tmp_path):
    result = sta_read(library, tmp_path)
    assert 0.0 < result.arrival_ns < 1.0


def test_library_without_nand2_fails_sta(source_text, tmp_path):
    with pytest.raises(CheckError, match="nand2_1"):
        sta_read(without_nand(tmp_path, source_text), tmp_path / "work")


# COMMAND LINE


def run_checks(*arguments):
    return subprocess.run([sys.executable, "-m", "drive_couple.checks", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("command", ["map", "sta"])
def test_command_line_without_libraries_exits_2(command):
    assert run_checks(command).returncode == 2


def test_command_line_prints_a_line_a_library(source_text, tmp_path):
    library = tmp_path / SAMPLE_NAME
    library.write_text(source_text, encoding="utf-8")
    mapped = run_checks("map", str(library), str(library))
    assert mapped.returncode == 0, mapped.stderr
    assert len(mapped.stdout.splitlines()) == 2
    assert "sky130_fd_sc_hd__nand2_1=" in mapped.stdout
    timed = run_checks("sta", str(library))
    assert timed.returncode == 0, timed.stderr
    assert "arrival" in timed.stdout


def test_command_line_stops_at_first_failure(source_text, tmp_path):
    library = tmp_path / SAMPLE_NAME
    library.write_text(source_text, encoding="utf-8")
    missing = tmp_path / "missing.lib"
    completed = run_checks("sta", str(missing), str(library))
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "missing.lib" in completed.stderr
