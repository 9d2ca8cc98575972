import re
import shutil
import subprocess
from pathlib import Path

import pytest

from drive_couple.kit import (
    CORNERS,
    EXTRAPOLATED,
    KIT_TABLE_CORNERS,
    MODEL_FILES,
    KitError,
    capacitance_unit_farads,
    cell_area,
    corner_header,
    kit_paths,
    read_lef_sizes,
    read_liberty_header,
    time_unit_seconds,
)

SAMPLE_CELLS = [
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__buf_8",
]
ROW_HEIGHT = 2.72


@pytest.fixture(scope="module")
def paths():
    return kit_paths()


@pytest.fixture(scope="module")
def kit_liberty(paths):
    return paths.liberty("tt_025C_1v80")


@pytest.fixture(scope="module")
def header_lines(kit_liberty):
    lines = []
    with open(kit_liberty, encoding="utf-8") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return lines


def write_header(folder: Path, lines) -> Path:
    path = folder / "garbled.lib"
    path.write_text("".join(lines), encoding="utf-8")
    return path


# CORNERS

def test_corner_table():
    assert CORNERS == {
        "tt_n40C_1v80": (-40, 1.8),
        "tt_025C_1v80": (25, 1.8),
        "tt_100C_1v80": (100, 1.8),
        "tt_125C_1v80": (125, 1.8),
        "tt_150C_1v80": (150, 1.8),
    }
    assert KIT_TABLE_CORNERS == {"tt_025C_1v80", "tt_100C_1v80"}
    assert EXTRAPOLATED == {"tt_150C_1v80"}


# KIT PATHS

def test_kit_paths(paths):
    assert paths.pdk.name == "sky130A"
    assert paths.library == "sky130_fd_sc_hd"
    assert paths.lef.is_file()
    assert paths.models.is_dir()
    assert paths.models.name == "combined"


def test_kit_liberty_only_at_table_corners(paths):
    for corner in CORNERS:
        if corner in KIT_TABLE_CORNERS:
            assert paths.liberty(corner).is_file()
        else:
            with pytest.raises(KitError, match=corner):
                paths.liberty(corner)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_paths("nokit")


def test_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_paths()


def test_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_paths()


# LIBERTY HEADER

def test_kit_header(kit_liberty):
    header = read_liberty_header(kit_liberty)

    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.time_unit == "1ns"
    assert header.time_seconds == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.capacitance_farads == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.nom_temperature == 25.0
    assert header.nom_voltage == 1.8
    assert header.delay_model == "table_lookup"
    assert header.slew_derate_from_library == 1.0


def test_header_stops_at_first_cell(kit_liberty):
    size = kit_liberty.stat().st_size
    assert size > 10_000_000

    with open(kit_liberty, encoding="utf-8") as handle:
        read_liberty_header(handle)
        position = handle.tell()
    assert position < 100_000


def test_truncated_header(kit_liberty, header_lines, tmp_path):
    truncated = read_liberty_header(write_header(tmp_path, header_lines))
    full = read_liberty_header(kit_liberty)
    assert truncated.source != full.source
    assert vars(truncated) | {"source": None} == vars(full) | {"source": None}


def replace_attribute(lines, attribute, text):
    pattern = re.compile(rf"^\s*{attribute}\s*[:(]")
    hits = [index for index, line in enumerate(lines) if pattern.match(line)]
    assert len(hits) == 1, attribute
    changed = list(lines)
    changed[hits[0]] = text
    return changed


def swap_slew(lines):
    changed = replace_attribute(lines, "slew_lower_threshold_pct_rise", "    slew_lower_threshold_pct_rise : 80.0;\n")
    return replace_attribute(changed, "slew_upper_threshold_pct_rise", "    slew_upper_threshold_pct_rise : 20.0;\n")


GARBLES = {
    "dropped threshold": ("input_threshold_pct_fall", lambda lines: replace_attribute(lines, "input_threshold_pct_fall", "")),
    "word percentage": ("output_threshold_pct_rise", lambda lines: replace_attribute(lines, "output_threshold_pct_rise", "    output_threshold_pct_rise : fifty;\n")),
    "percentage over range": ("slew_upper_threshold_pct_fall", lambda lines: replace_attribute(lines, "slew_upper_threshold_pct_fall", "    slew_upper_threshold_pct_fall : 180.0;\n")),
    "negative percentage": ("slew_lower_threshold_pct_fall", lambda lines: replace_attribute(lines, "slew_lower_threshold_pct_fall", "    slew_lower_threshold_pct_fall : -20.0;\n")),
    "swapped slew": ("slew_lower_threshold_pct_rise", swap_slew),
    "missing colon": ("nom_voltage", lambda lines: replace_attribute(lines, "nom_voltage", "    nom_voltage 1.8;\n")),
    "unknown time unit": ("time_unit", lambda lines: replace_attribute(lines, "time_unit", '    time_unit : "1fortnight";\n')),
    "unknown load unit": ("capacitive_load_unit", lambda lines: replace_attribute(lines, "capacitive_load_unit", '    capacitive_load_unit(1.0, "xf");\n')),
    "dropped delay model": ("delay_model", lambda lines: replace_attribute(lines, "delay_model", "")),
    "dropped temperature": ("nom_temperature", lambda lines: replace_attribute(lines, "nom_temperature", "")),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_header(garble, header_lines, tmp_path):
    attribute, change = GARBLES[garble]
    path = write_header(tmp_path, change(header_lines))
    with pytest.raises(KitError) as caught:
        read_liberty_header(path)
    assert str(path) in str(caught.value)
    assert attribute in str(caught.value)


def test_nested_attribute_is_not_the_library_one(header_lines, tmp_path):
    # nom_temperature inside a group does not stand in for the library one
    lines = replace_attribute(header_lines, "nom_temperature", "")
    lines.insert(1, "    operating_conditions (spare) {\n        nom_temperature : 25.0;\n    }\n")
    path = write_header(tmp_path, lines)
    with pytest.raises(KitError, match="nom_temperature"):
        read_liberty_header(path)


def test_no_library_group(header_lines, tmp_path):
    path = write_header(tmp_path, header_lines[1:])
    with pytest.raises(KitError, match="no library group") as caught:
        read_liberty_header(path)
    assert str(path) in str(caught.value)

    empty = tmp_path / "empty.lib"
    empty.write_text("", encoding="utf-8")
    with pytest.raises(KitError, match="empty.lib"):
        read_liberty_header(empty)


def test_missing_liberty(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        read_liberty_header(tmp_path / "absent.lib")


def test_unit_helpers():
    assert time_unit_seconds("1ns") == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert time_unit_seconds("10ps") == pytest.approx(1e-11, rel=1e-9, abs=0)
    assert time_unit_seconds("100ps") == pytest.approx(1e-10, rel=1e-9, abs=0)
    assert capacitance_unit_farads((1.0, "pf")) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert capacitance_unit_farads((1.0, "ff")) == pytest.approx(1e-15, rel=1e-9, abs=0)

    for unit in ("1lightyear", "ns1", "", "0ns"):
        with pytest.raises(KitError):
            time_unit_seconds(unit)
    with pytest.raises(KitError, match="xf"):
        capacitance_unit_farads((1.0, "xf"))


# LEF SIZES

def test_lef_sizes(paths):
    sizes = read_lef_sizes(paths.lef, SAMPLE_CELLS)
    assert sorted(sizes) == sorted(SAMPLE_CELLS)
    for name, (width, height) in sizes.items():
        assert width > 0, name
        assert height == pytest.approx(ROW_HEIGHT, rel=1e-9, abs=0), name
        assert cell_area(paths.lef, name) == pytest.approx(width * height, rel=1e-9, abs=0)

    assert sizes["sky130_fd_sc_hd__buf_8"][0] > sizes["sky130_fd_sc_hd__inv_2"][0]


def test_lef_missing_cell(paths):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        read_lef_sizes(paths.lef, ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nocell_1"])
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        cell_area(paths.lef, "sky130_fd_sc_hd__nocell_1")


# CORNER HEADER

def header_includes(text):
    return [Path(line.split(None, 1)[1].strip('"')) for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_corner_header(corner, paths):
    temperature, vdd = CORNERS[corner]
    text = corner_header(corner, temperature, vdd)
    lines = text.splitlines()

    assert lines[0] == f"* {corner}"
    assert lines[1:6] == [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    assert lines[-3:] == [".option seed=1", f".temp {temperature:g}", ".param vdd=1.8"]

    includes = header_includes(text)
    assert len(lines) == 6 + len(includes) + 3
    assert includes == [(paths.models / relative).resolve() for relative in MODEL_FILES]
    for path in includes:
        assert path.is_absolute()
        assert path.is_file()


def test_corner_header_temperatures():
    assert ".temp 150\n" in corner_header("tt_150C_1v80", 150, 1.8)
    assert ".temp -40\n" in corner_header("tt_n40C_1v80", -40, 1.8)
    assert ".option seed=7\n" in corner_header("tt_025C_1v80", 25, 1.8, seed=7)


def test_corner_header_missing_model(monkeypatch, tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined"
    for relative in MODEL_FILES:
        (models / relative).parent.mkdir(parents=True, exist_ok=True)
        (models / relative).write_text("* stand-in\n", encoding="utf-8")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert len(header_includes(corner_header("tt_025C_1v80", 25, 1.8))) == len(MODEL_FILES)

    (models / "corners" / "tt" / "specialized_cells.spice").unlink()
    with pytest.raises(KitError, match="specialized_cells.spice"):
        corner_header("tt_025C_1v80", 25, 1.8)


def test_corner_header_bad_input():
    with pytest.raises(KitError, match="nokit"):
        corner_header("tt_025C_1v80", 25, 1.8, kit="nokit")
    with pytest.raises(KitError):
        corner_header("tt_025C_1v80", float("nan"), 1.8)
    with pytest.raises(KitError):
        corner_header("tt_025C_1v80", 25, -1.8)
    with pytest.raises(KitError):
        corner_header("two\nlines", 25, 1.8)


# NGSPICE LOAD

DECK = """nfet operating point
.include "{header}"
vd drain 0 1.8
vg gate 0 1.8
xn drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.op
.control
run
let drain_current = -i(vd)
print drain_current
quit
.endc
.end
"""


def drain_current(folder: Path, corner: str) -> float:
    folder.mkdir()
    temperature, vdd = CORNERS[corner]
    header = folder / "corner.spice"
    header.write_text(corner_header(corner, temperature, vdd), encoding="utf-8")
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    (folder / "deck.spice").write_text(DECK.format(header=header), encoding="utf-8")

    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    result = subprocess.run(
        [ngspice, "-b", "deck.spice"],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output

    match = re.search(r"^drain_current\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match is not None, output
    return float(match.group(1))


def test_ngspice_loads_header(tmp_path):
    cold = drain_current(tmp_path / "cold", "tt_n40C_1v80")
    hot = drain_current(tmp_path / "hot", "tt_150C_1v80")
    assert cold > 0
    assert hot > 0
    assert cold > hot
