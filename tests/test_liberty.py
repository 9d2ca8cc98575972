import json
import math
import re

import pytest

from drive_couple.cells import flow
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.liberty import Corner, LibertyError, write_library
from drive_couple.tools import run_tool, tcl_word

CELL = "sky130_fd_sc_hd__inv_2"
SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]
HEADER = {
    "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "pf"),
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1.0,
}


def group(label="A", when="", misses=()):
    tables = {kind: [[0.01, 0.02], [0.03, 0.05]] for kind in (
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    return {"related_pin": "A", "output": "Y", "label": label, "sense": "negative_unate", "when": when,
            "sdf_cond": "", "slews": SLEWS, "loads": LOADS, "misses": list(misses), **tables}


def cell(groups):
    return {"cell": CELL, "outputs": [{"pin": "Y", "function": "!A"}], "inputs": ["A"],
            "pins": {"A": {"capacitance": 0.0046, "rise_capacitance": 0.0046, "fall_capacitance": 0.0045}},
            "groups": groups, "leakage": [{"when": "!A", "value": 0.01}, {"when": "A", "value": 0.02}]}


def test_library_text(tmp_path):
    corner = Corner("tt_150C_1v80", 150, 1.8, extrapolated=True)
    text = write_library(tmp_path / "x.lib", "drive_couple__tt_150C_1v80", HEADER, corner,
                         [cell([group()])], {CELL: 4.0}, ["generated for a test"])
    assert 'library ("drive_couple__tt_150C_1v80")' in text
    assert "extrapolates" in text and "comment :" in text
    assert "temperature : 150;" in text and "nom_temperature : 150;" in text
    assert 'function : "!A";' in text
    assert text.count("timing ()") == 1
    assert "slew_lower_threshold_pct_rise : 20;" in text
    assert re.search(r"index_1 \(\"0.01, 0.1\"\);", text)


def test_cool_corner_has_no_extrapolation_note(tmp_path):
    text = write_library(tmp_path / "x.lib", "drive_couple__tt_025C_1v80", HEADER, Corner("tt_025C_1v80", 25, 1.8),
                         [cell([group()])], {CELL: 4.0}, [])
    assert "extrapolat" not in text


def test_bad_table_shape_fails(tmp_path):
    bad = group()
    bad["cell_rise"] = [[0.01, 0.02]]
    with pytest.raises(LibertyError, match="cell_rise"):
        write_library(tmp_path / "x.lib", "lib", HEADER, Corner("c", 25, 1.8), [cell([bad])], {CELL: 4.0}, [])


def test_no_cell_fails(tmp_path):
    with pytest.raises(LibertyError):
        write_library(tmp_path / "x.lib", "lib", HEADER, Corner("c", 25, 1.8), [], {}, [])


def characterized(tmp_path, misses):
    cells_dir = tmp_path / "cells"
    (cells_dir / "tt_025C_1v80").mkdir(parents=True)
    (cells_dir / "run.json").write_text(json.dumps({"date": "test", "source": "test"}))
    (cells_dir / "tt_025C_1v80" / f"{CELL}.json").write_text(json.dumps(cell([group(misses=misses)])))
    sample = tmp_path / "sample.toml"
    sample.write_text(f'cells = ["{CELL}"]\ncorners = ["tt_025C_1v80"]\n')
    return cells_dir, sample


MISS = {"edge": "fall", "figure": "delay", "slew": 0.055, "load": 0.0055,
        "table": 0.0300, "ngspice": 0.0270, "allowed": 0.002, "error": 0.003}
KEY = f"arc:{CELL}/tt_025C_1v80/A/cell_fall"


def test_missed_arc_is_left_out_and_must_be_listed(tmp_path):
    cells_dir, sample = characterized(tmp_path, [MISS])
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:paths:p1  not built\n")
    with pytest.raises(CharacterizationError, match=KEY):
        flow.write_liberty(cells_dir, tmp_path / "lib", sample, pending)
    pending.write_text(f"{KEY}  30.00 ps against 27.00 ps\n")
    written, misses = flow.write_liberty(cells_dir, tmp_path / "lib", sample, pending)
    text = open(written[0]).read()
    assert "timing ()" not in text and len(misses) == 1


def test_listed_arc_that_now_passes_must_go(tmp_path):
    cells_dir, sample = characterized(tmp_path, [])
    pending = tmp_path / "pending"
    pending.write_text(f"{KEY}  an old miss\n")
    with pytest.raises(CharacterizationError, match="remove"):
        flow.write_liberty(cells_dir, tmp_path / "lib", sample, pending)


def test_missing_characterization_fails(tmp_path):
    cells_dir, sample = characterized(tmp_path, [])
    (cells_dir / "tt_025C_1v80" / f"{CELL}.json").unlink()
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(CharacterizationError, match="missing"):
        flow.write_liberty(cells_dir, tmp_path / "lib", sample, pending)


# NOISE TABLES

WIDTHS = [0.05, 0.2, 0.6]
HEIGHTS = [0.3, 0.9, 1.4, 1.8]
LOW_WIDTHS = [0.04, 0.1, 0.3, 0.8]  # a held low index of its own
LOW_HEIGHTS = [0.2, 0.7, 1.5]
NOISE_LOADS = [0.002, 0.02]
SUPPLY = 1.8


def noise_level(offset, widths=WIDTHS, heights=HEIGHTS):
    """Tables whose every point differs, in more digits than the library keeps."""
    spread = [[[math.sqrt(offset + 100 * i + 10 * j + k) / 7 for k in range(len(NOISE_LOADS))]
               for j in range(len(heights))] for i in range(len(widths))]
    immune = [[i == 0 and k == 1 for k in range(len(NOISE_LOADS))] for i in range(len(widths))]
    immunity = [[SUPPLY if immune[i][k] else 0.4 + math.sqrt(offset + 10 * i + k) / 30
                 for k in range(len(NOISE_LOADS))] for i in range(len(widths))]
    return {"widths": list(widths), "heights": list(heights), "height": spread,
            "width": [[[value / 3 for value in line] for line in plane] for plane in spread],
            "immunity": immunity, "immune": immune}


def noise_entry(when="", low_index=(WIDTHS, HEIGHTS)):
    return {"pin": "A", "output": "Y", "when": when, "loads": list(NOISE_LOADS), "high": noise_level(2),
            "low": noise_level(3, *low_index)}


def noisy_cell(entry, groups=None):
    receiver = cell(groups or [group()])
    receiver["noise"] = [entry]
    return receiver


def write_noise(path, entry, groups=None):
    return write_library(path, "lib", HEADER, Corner("tt_025C_1v80", 25, SUPPLY), [noisy_cell(entry, groups)],
                         {CELL: 4.0}, [])


def test_noise_tables_follow_the_delay_tables(tmp_path):
    text = write_noise(tmp_path / "x.lib", noise_entry())
    timing = text[text.index("timing ()"):]
    order = ["fall_transition (", "noise_immunity_high (noise_3x2)", "propagated_noise_height_high (propagation_3x4x2)",
             "propagated_noise_width_high (", "noise_immunity_low (noise_3x2)", "propagated_noise_height_low (",
             "propagated_noise_width_low ("]
    assert [timing.index(name) for name in order] == sorted(timing.index(name) for name in order)
    assert "noise_lut_template (noise_3x2)" in text and "propagation_lut_template (propagation_3x4x2)" in text
    assert "variable_2 : input_noise_height;" in text
    assert text.count(" */") == 1 and text.index("equal to the supply voltage") < text.index("cell (")
    assert 'index_3 ("0.002, 0.02");' in text


def test_a_library_without_noise_has_no_noise_templates(tmp_path):
    text = write_library(tmp_path / "x.lib", "lib", HEADER, Corner("c", 25, 1.8), [cell([group()])], {CELL: 4.0}, [])
    assert "noise" not in text


def test_noise_rows_run_over_the_loads(tmp_path):
    entry = noise_entry()
    text = write_noise(tmp_path / "x.lib", entry)
    table = text[text.index("propagated_noise_height_high"):text.index("propagated_noise_width_high")]
    rows = re.findall(r'"([^"]*)"', table.split("values")[1])
    assert len(rows) == len(WIDTHS) * len(HEIGHTS)
    assert rows[1] == ", ".join(f"{value:.7g}" for value in entry["high"]["height"][0][1])
    assert rows[len(HEIGHTS)] == ", ".join(f"{value:.7g}" for value in entry["high"]["height"][1][0])


@pytest.mark.parametrize("level, key, change", [
    ("high", "height", lambda table: table[0].pop()),
    ("low", "width", lambda table: table[2][3].append(0.1)),
    ("high", "immunity", lambda table: table.pop()),
    ("low", "immune", lambda table: table[1].pop()),
    ("low", "height", lambda table: table.append(table[0])),
])
def test_a_noise_table_of_the_wrong_shape_fails(tmp_path, level, key, change):
    entry = noise_entry()
    change(entry[level][key])
    with pytest.raises(LibertyError, match="shape"):
        write_noise(tmp_path / "x.lib", entry)


@pytest.mark.parametrize("level, index, values, complaint", [
    ("high", "widths", [0.05, 0.05, 0.6], "held high widths"),
    ("low", "heights", [0.3, 0.9, 1.8, 1.4], "held low heights"),
    (None, "loads", [0.02], "loads"),
])
def test_a_noise_index_that_does_not_rise_fails(tmp_path, level, index, values, complaint):
    entry = noise_entry()
    (entry if level is None else entry[level])[index] = values
    with pytest.raises(LibertyError, match=complaint):
        write_noise(tmp_path / "x.lib", entry)


def test_a_two_point_noise_index_is_written(tmp_path):
    entry = noise_entry()
    entry["high"]["widths"] = WIDTHS[:2]
    for key in ("height", "width", "immunity", "immune"):
        entry["high"][key] = entry["high"][key][:2]
    text = write_noise(tmp_path / "x.lib", entry)
    assert "noise_immunity_high (noise_2x2)" in text and "noise_immunity_low (noise_3x2)" in text


def test_each_held_level_is_written_on_its_own_index(tmp_path):
    text = write_noise(tmp_path / "x.lib", noise_entry(low_index=(LOW_WIDTHS, LOW_HEIGHTS)))
    for template in ("noise_3x2", "noise_4x2", "propagation_3x4x2", "propagation_4x3x2"):
        assert f"lut_template ({template})" in text
    for name, index in (("noise_immunity_high (noise_3x2)", '("0.05, 0.2, 0.6");\n'),
                        ("propagated_noise_width_high (propagation_3x4x2)", '("0.3, 0.9, 1.4, 1.8");\n'),
                        ("noise_immunity_low (noise_4x2)", '("0.04, 0.1, 0.3, 0.8");\n'),
                        ("propagated_noise_height_low (propagation_4x3x2)", '("0.2, 0.7, 1.5");\n')):
        start = text.index(name)
        assert index in text[start:text.index("}", start)]


@pytest.mark.parametrize("immunity, immune, passes", [
    (SUPPLY - 1e-6, False, True), (SUPPLY, False, False), (1e-6, False, True), (0.0, False, False),
    (SUPPLY, True, True), (SUPPLY - 1e-6, True, False), (math.nan, False, False),
])
def test_immunity_lies_between_zero_and_the_supply(tmp_path, immunity, immune, passes):
    entry = noise_entry()
    entry["low"]["immunity"][2][0] = immunity
    entry["low"]["immune"][2][0] = immune
    if passes:
        write_noise(tmp_path / "x.lib", entry)
    else:
        with pytest.raises(LibertyError, match="noise_immunity_low"):
            write_noise(tmp_path / "x.lib", entry)


@pytest.mark.parametrize("value, passes", [(0.0, True), (-1e-9, False), (math.inf, False), ("0.1", False)])
def test_a_propagated_noise_value_is_a_finite_magnitude(tmp_path, value, passes):
    entry = noise_entry()
    entry["high"]["width"][1][2][0] = value
    if passes:
        write_noise(tmp_path / "x.lib", entry)
    else:
        with pytest.raises(LibertyError, match="propagated_noise_width_high"):
            write_noise(tmp_path / "x.lib", entry)


def test_an_immune_flag_that_is_not_a_bool_fails(tmp_path):
    entry = noise_entry()
    entry["high"]["immune"][1][1] = 1
    with pytest.raises(LibertyError, match="immune flag"):
        write_noise(tmp_path / "x.lib", entry)


@pytest.mark.parametrize("level, key", [("low", "immune"), ("high", "widths"), ("low", "heights")])
def test_a_noise_entry_without_a_table_or_index_fails(tmp_path, level, key):
    entry = noise_entry()
    del entry[level][key]
    with pytest.raises(LibertyError, match=f"lacks {level} {key}"):
        write_noise(tmp_path / "x.lib", entry)


@pytest.mark.parametrize("field, value", [("pin", "B"), ("output", "X"), ("when", "A")])
def test_noise_that_matches_no_timing_group_fails(tmp_path, field, value):
    entry = noise_entry()
    entry[field] = value
    with pytest.raises(LibertyError, match="0 timing groups"):
        write_noise(tmp_path / "x.lib", entry)


def test_noise_picks_its_timing_group_by_when(tmp_path):
    groups = [group(label="A0", when="!B"), group(label="A1", when="B")]
    text = write_noise(tmp_path / "x.lib", noise_entry(when="B"), groups)
    assert text.index('when : "B";') < text.index("noise_immunity_high")
    assert text.index("noise_immunity_high") > text.rindex("timing ()")
    with pytest.raises(LibertyError, match="2 timing groups"):
        write_noise(tmp_path / "y.lib", noise_entry(), [group(label="A0"), group(label="A1")])


def test_noise_on_a_left_out_arc_fails(tmp_path):
    left_out = group()
    left_out["left_out"] = True
    with pytest.raises(LibertyError, match="left out"):
        write_noise(tmp_path / "x.lib", noise_entry(), [left_out])


def test_two_noise_entries_on_one_timing_group_fail(tmp_path):
    receiver = noisy_cell(noise_entry())
    receiver["noise"].append(noise_entry())
    with pytest.raises(LibertyError, match="already"):
        write_library(tmp_path / "x.lib", "lib", HEADER, Corner("c", 25, SUPPLY), [receiver], {CELL: 4.0}, [])


# TOOLS

COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)


def tool_complaints(command, folder):
    status, output = run_tool(command, folder, 60, "noise library")
    return [line for line in output.splitlines() if COMPLAINT.search(line)] + (
        [f"exit status {status}"] if status else [])


def read_by_tools(library):
    script = library.parent / "read.tcl"
    script.write_text(f"read_liberty {tcl_word(str(library))}\n")
    return (tool_complaints(["sta", "-no_init", "-no_splash", "-exit", str(script)], library.parent),
            tool_complaints(["yosys", "-p", f'read_liberty -lib "{library}"'], library.parent))


def test_opensta_and_yosys_read_noise_tables_without_a_warning(tmp_path):
    library = tmp_path / "noise.lib"
    write_noise(library, noise_entry())
    assert read_by_tools(library) == ([], [])


def test_the_tool_check_sees_a_warning_and_an_error(tmp_path):
    text = write_noise(tmp_path / "noise.lib", noise_entry())
    short_row = tmp_path / "short_row.lib"
    cell_rise = text.index("cell_rise (")
    short_row.write_text(text[:cell_rise] + text[cell_rise:].replace('"0.01, 0.02"', '"0.01"', 1))
    sta, _ = read_by_tools(short_row)
    assert any("cell_rise row has 1 columns" in line for line in sta)
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("noise_immunity_low (noise_3x2) {", "noise_immunity_low (noise_3x2) {{"))
    sta, yosys = read_by_tools(broken)
    assert "exit status 1" in sta and any("exit status" in line for line in yosys)
