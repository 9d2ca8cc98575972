import json
import re

import pytest

from drive_couple.cells import flow
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.liberty import Corner, LibertyError, write_library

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
