import math
import re

import numpy as np
import pytest

from drive_couple.receivers.tables import NoiseTableError, interpolate, parse_liberty, read_noise
from test_liberty import (  # writer fixtures
    CELL, HEIGHTS, LOW_HEIGHTS, LOW_WIDTHS, NOISE_LOADS, SUPPLY, WIDTHS, group, noise_entry, write_noise,
)

LEVELS = ("high", "low")
OWN_INDEXES = {"high": (WIDTHS, HEIGHTS), "low": (LOW_WIDTHS, LOW_HEIGHTS)}


def seven_digits(values):
    return np.vectorize(lambda value: float(f"{value:.7g}"))(np.array(values, dtype=float))


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "noise.lib"
    return path, write_noise(path, noise_entry())


def garbled(tmp_path, text, old, new, count=1):
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


def table_text(text, name):
    start = text.index(f"{name} (")
    return start, text.index("}", start)


# ROUND TRIP

def test_written_noise_tables_read_back(tmp_path):
    path = tmp_path / "own.lib"
    entry = noise_entry(low_index=OWN_INDEXES["low"])
    write_noise(path, entry)
    tables = read_noise(path, CELL, "A", "Y")
    assert tables.loads == NOISE_LOADS
    for level, shape in zip(LEVELS, ((3, 4, 2), (4, 3, 2))):
        read = getattr(tables, level)
        assert (read.widths, read.heights) == OWN_INDEXES[level]
        assert read.height.shape == read.width.shape == shape and read.immunity.shape == shape[::2]
        np.testing.assert_array_equal(read.height, seven_digits(entry[level]["height"]))
        np.testing.assert_array_equal(read.width, seven_digits(entry[level]["width"]))
        np.testing.assert_array_equal(read.immunity, seven_digits(entry[level]["immunity"]))
    assert tables.high.immunity[0][1] == SUPPLY
    assert not np.array_equal(tables.high.height[:3, :3], tables.low.height[:3, :3])
    assert not np.array_equal(tables.high.immunity[:3], tables.low.immunity[:3])


def test_swapped_levels_read_back_swapped(tmp_path):
    entry, original = (noise_entry(low_index=OWN_INDEXES["low"]) for _ in range(2))
    entry["high"], entry["low"] = entry["low"], entry["high"]
    write_noise(tmp_path / "swapped.lib", entry)
    swapped = read_noise(tmp_path / "swapped.lib", CELL, "A", "Y")
    for level, other in (("high", "low"), ("low", "high")):
        assert (getattr(swapped, level).widths, getattr(swapped, level).heights) == OWN_INDEXES[other]
        for key in ("height", "width", "immunity"):
            np.testing.assert_array_equal(getattr(getattr(swapped, level), key), seven_digits(original[other][key]))


def test_noise_is_read_from_the_timing_group_of_its_when(tmp_path):
    path = tmp_path / "when.lib"
    write_noise(path, noise_entry(when="B"), [group(label="A0", when="!B"), group(label="A1", when="B")])
    assert read_noise(path, CELL, "A", "Y", when="B").high.widths == WIDTHS
    with pytest.raises(NoiseTableError, match="table noise_immunity_high .* missing"):
        read_noise(path, CELL, "A", "Y", when="!B")
    with pytest.raises(NoiseTableError, match="timing group .* missing"):
        read_noise(path, CELL, "A", "Y")


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("cell, pin, output, when, complaint", [
    ("sky130_fd_sc_hd__buf_8", "A", "Y", "", "cell sky130_fd_sc_hd__buf_8 is missing"),
    (CELL, "B", "Y", "", "pin B of cell .* is missing"),
    (CELL, "A", "X", "", "pin X of cell .* is missing"),
    (CELL, "A", "Y", "A", 'timing group from A to Y .* when "A" is missing'),
])
def test_a_missing_cell_pin_or_timing_group_fails(written, cell, pin, output, when, complaint):
    path, _ = written
    with pytest.raises(NoiseTableError, match=f"{re.escape(str(path))}: {complaint}"):
        read_noise(path, cell, pin, output, when)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NoiseTableError, match="absent.lib: cannot read"):
        read_noise(tmp_path / "absent.lib", CELL, "A", "Y")


@pytest.mark.parametrize("name", ["noise_immunity_low", "propagated_noise_height_high", "propagated_noise_width_low"])
def test_a_missing_table_fails(written, tmp_path, name):
    path, text = written
    start, end = table_text(text, name)
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:start] + text[end + 1:])
    with pytest.raises(NoiseTableError, match=f"table {name} .* missing"):
        read_noise(cut, CELL, "A", "Y")


def test_a_repeated_table_fails(written, tmp_path):
    path, text = written
    start, end = table_text(text, "noise_immunity_low")
    twice = tmp_path / "twice.lib"
    twice.write_text(text[:end + 1] + "\n" + text[start:end + 1] + text[end + 1:])
    with pytest.raises(NoiseTableError, match="noise_immunity_low .* given 2 times"):
        read_noise(twice, CELL, "A", "Y")


def values_row(text, name, number):
    start, end = table_text(text, name)
    return re.findall(r'"[^"]*"', text[start:end].split("values")[1])[number]


@pytest.mark.parametrize("name, row, change, complaint", [
    ("propagated_noise_height_low", 4, lambda row: row.replace(",", ", zz,", 1), "'zz', not a number"),
    ("noise_immunity_high", 1, lambda row: row.replace(",", ", nan,", 1), "'nan', not a finite number"),
    ("propagated_noise_width_high", 0, lambda row: row[:-1] + ', 0.5"', "row 1 of .* holds 3 values, not 2"),
    ("noise_immunity_low", 2, lambda row: row[:row.index(",")] + '"', "row 3 of .* holds 1 values, not 2"),
    ("propagated_noise_height_high", 11, lambda row: row + ", " + row, "hold 13 rows, not 12"),
])
def test_a_garbled_values_row_fails(written, tmp_path, name, row, change, complaint):
    path, text = written
    old = values_row(text, name, row)
    start, end = table_text(text, name)
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + text[start:end].replace(old, change(old)) + text[end:])
    with pytest.raises(NoiseTableError, match=f"{re.escape(str(path))} line \\d+: .*{complaint}"):
        read_noise(path, CELL, "A", "Y")


def test_a_missing_values_attribute_fails(written, tmp_path):
    path, text = written
    start, end = table_text(text, "propagated_noise_width_low")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:start] + text[start:end].replace("values (", "numbers (") + text[end:])
    with pytest.raises(NoiseTableError, match="values of propagated_noise_width_low .* missing"):
        read_noise(cut, CELL, "A", "Y")


@pytest.mark.parametrize("name, old, new, complaint", [
    ("noise_immunity_low", 'index_1 ("0.05, 0.2, 0.6")', 'index_1 ("0.05, 0.6, 0.2")', "index_1 .* does not rise"),
    ("propagated_noise_height_high", 'index_2 ("0.3, 0.9, 1.4, 1.8")', 'index_2 ("0.3, 0.9, 0.9, 1.8")',
     "index_2 .* does not rise"),
    ("propagated_noise_width_high", 'index_3 ("0.002, 0.02")', 'index_3 ("0.002, 0.03")',
     "loads index of propagated_noise_width_high is .* but noise_immunity_high has"),
    ("propagated_noise_width_low", 'index_2 ("0.3, 0.9, 1.4, 1.8")', 'index_2 ("0.3, 0.9, 1.4, 1.7")',
     "heights index of propagated_noise_width_low"),
    ("propagated_noise_height_low", 'index_1 ("0.05, 0.2, 0.6")', 'index_1 ("0.05, 0.2, 0.7")',
     "widths index of propagated_noise_height_low is .* but noise_immunity_low has"),
    ("noise_immunity_high", '  index_2 ("0.002, 0.02");\n', "", "index_2 of noise_immunity_high .* missing"),
    ("propagated_noise_height_low", 'index_3 ("0.002, 0.02");', 'index_3 ("0.002, 0.02"); index_4 ("1, 2");',
     "has index_4 beyond its 3 axes"),
    ("noise_immunity_low", "noise_immunity_low (noise_3x2)", "noise_immunity_low (propagation_3x4x2)",
     "noise_lut_template propagation_3x4x2 is missing"),
])
def test_a_garbled_index_fails(written, tmp_path, name, old, new, complaint):
    path, text = written
    start, end = table_text(text, name)
    assert old in text[start:end]
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    with pytest.raises(NoiseTableError, match=complaint):
        read_noise(path, CELL, "A", "Y")


@pytest.mark.parametrize("old, new, complaint", [
    ("variable_2 : input_noise_height;", "variable_2 : input_noise_width;", "propagation_3x4x2 has variables"),
    ("variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2, 3\");",
     "variable_2 : input_noise_height;\n    index_1 (\"1, 2, 3\");", "noise_3x2 has variables"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is '1ps'"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', "capacitive_load_unit"),
])
def test_a_garbled_template_or_unit_fails(written, tmp_path, old, new, complaint):
    path, text = written
    with pytest.raises(NoiseTableError, match=complaint):
        read_noise(garbled(tmp_path, text, old, new), CELL, "A", "Y")


@pytest.mark.parametrize("old, new, complaint", [
    ("noise_immunity_low (noise_3x2) {", "noise_immunity_low (noise_3x2) {{", "expected a name, found '{'"),
    ("  }\n}\n", "  }\n", "group library is not closed"),
    ("  }\n}\n", "  }\n}\n}\n", "a closing brace matches no group"),
    ('function : "!A";', 'function : "!A;', "string is not closed"),
    ("/* A noise", "/ * A noise", r"expected ':' or '\(' after"),
    ("area : 4;", "area : 4", "attribute area holds ':'"),
])
def test_broken_liberty_syntax_fails(written, tmp_path, old, new, complaint):
    path, text = written
    path = garbled(tmp_path, text, old, new)
    with pytest.raises(NoiseTableError, match=f"{re.escape(str(path))} line \\d+: {complaint}"):
        read_noise(path, CELL, "A", "Y")


def test_an_unclosed_comment_fails(written, tmp_path):
    path, text = written
    line = text[:text.index("/* A noise")].count("\n") + 1
    with pytest.raises(NoiseTableError, match=f"line {line}: comment is not closed"):
        read_noise(garbled(tmp_path, text, "half the supply. */", "half the supply."), CELL, "A", "Y")


def test_the_parser_reads_comments_strings_and_continuations():
    text = '''library (demo) { /* a comment with } and ; */
      name : "a string; with { braces }" ;
      define (bits, pin, "string");
      long : first \\
        second;
      values ("1, 2", \\
              "3, 4");
      quoted ("0.1, \\
0.2");
      cell ("c") { area : 2; }
    }'''
    library = parse_liberty(text, "demo.lib").groups[0]
    assert (library.kind, library.arguments) == ("library", ["demo"])
    assert library.simple == {"name": ["a string; with { braces }"], "long": ["first second"]}
    assert library.complex["define"] == [(["bits", "pin", "string"], 3)]
    assert library.complex["values"] == [(["1, 2", "3, 4"], 6)]
    assert library.complex["quoted"][0][0] == ["0.1, 0.2"]
    cell = library.groups[0]
    assert (cell.kind, cell.arguments, cell.simple, cell.line) == ("cell", ["c"], {"area": ["2"]}, 10)


# INTERPOLATION

AXES = ([0.1, 0.2, 0.4], [0.5, 1.0, 1.5, 1.8], [0.001, 0.01, 0.05])


def trilinear(w, h, c):
    return 1 + 2 * w + 3 * h + 500 * c + 7 * w * h + 1100 * w * h * c


def curved(w, h, c):
    return trilinear(w, h, c) + w ** 2 + h ** 2 + 400 * c ** 2


def grid(function, axes):
    return np.array([[[function(w, h, c) for c in axes[2]] for h in axes[1]] for w in axes[0]])


def surface(w, c):
    return 1 + 2 * w + 500 * c + 3000 * w * c + w ** 2 + 400 * c ** 2


TABLE = grid(curved, AXES)
PLANE = np.array([[surface(w, c) for c in AXES[2]] for w in AXES[0]])


def test_the_tables_have_no_two_equal_points():
    assert len(set(TABLE.ravel())) == TABLE.size and len(set(PLANE.ravel())) == PLANE.size


# Each squared term interpolates to its chord (a + b) x - a b over the interval [a, b] used, so the
# expected values are the trilinear part plus the three chords.
@pytest.mark.parametrize("point, expected", [
    ((0.3, 1.7, 0.03), 42.1 + 0.10 + 2.91 + 0.52),  # last interval of each axis
    ((0.15, 0.75, 0.005), 7.45625 + 0.025 + 0.625 + 0.018),  # first interval of each axis
    ((0.3, 0.75, 0.03), 1 + 0.6 + 2.25 + 15 + 1.575 + 7.425 + 0.10 + 0.625 + 0.52),  # mixed intervals
    ((0.5, 2.0, 0.06), 111 + 0.22 + 3.9 + 1.24),  # beyond the last point of each axis
    ((0.05, 0.25, 0.0), 1.9375 - 0.005 - 0.125 - 0.004),  # before the first point of each axis
    ((0.2, 1.5, 0.01), 16.3 + 0.04 + 2.25 + 0.04),  # on a grid point
    ((0.4, 1.8, 0.05), 76.84 + 0.16 + 3.24 + 1.0),  # on the last grid point
])
def test_trilinear_interpolation(point, expected):
    assert interpolate(AXES, TABLE, point) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_a_grid_point_gives_its_own_value_and_not_the_curve():
    assert interpolate(AXES, TABLE, (0.2, 1.5, 0.01)) == pytest.approx(curved(0.2, 1.5, 0.01), rel=1e-12)
    assert interpolate(AXES, TABLE, (0.3, 1.7, 0.03)) != pytest.approx(curved(0.3, 1.7, 0.03), rel=1e-3)


@pytest.mark.parametrize("point, expected", [
    ((0.3, 0.03), 1 + 0.6 + 15 + 27 + 0.10 + 0.52),  # last interval of each axis
    ((0.15, 0.005), 1 + 0.3 + 2.5 + 2.25 + 0.025 + 0.018),  # first interval of each axis
    ((0.1, 0.05), surface(0.1, 0.05)),  # on a grid point
    ((0.5, 0.0), 1 + 1 + 0 + 0 + 0.22 + 400 * (0.011 * 0 - 0.00001)),  # beyond the last width, before the first load
])
def test_bilinear_interpolation(point, expected):
    assert interpolate([AXES[0], AXES[2]], PLANE, point) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_linear_interpolation_on_one_axis():
    squares = [w ** 2 for w in AXES[0]]
    assert interpolate([AXES[0]], squares, (0.3,)) == pytest.approx(0.10, rel=1e-12)
    assert interpolate([AXES[0]], squares, (0.2,)) == pytest.approx(0.04, rel=1e-12)
    assert interpolate([[0.1, 0.2]], [1.0, 3.0], (0.0,)) == pytest.approx(-1.0, rel=1e-12)


def test_read_tables_play_back_on_their_own_indexes(tmp_path):
    write_noise(tmp_path / "own.lib", noise_entry(low_index=OWN_INDEXES["low"]))
    tables = read_noise(tmp_path / "own.lib", CELL, "A", "Y")
    high, low = ([level.widths, level.heights, tables.loads] for level in (tables.high, tables.low))
    corner = interpolate(low, tables.low.height, (LOW_WIDTHS[3], LOW_HEIGHTS[1], NOISE_LOADS[0]))
    assert corner == tables.low.height[3][1][0]
    middle = interpolate(high, tables.high.width, ((WIDTHS[0] + WIDTHS[1]) / 2, HEIGHTS[3], NOISE_LOADS[1]))
    assert middle == pytest.approx((tables.high.width[0][3][1] + tables.high.width[1][3][1]) / 2, rel=1e-12)
    last = interpolate(low, tables.low.width, ((LOW_WIDTHS[2] + LOW_WIDTHS[3]) / 2, LOW_HEIGHTS[2], NOISE_LOADS[0]))
    assert last == pytest.approx((tables.low.width[2][2][0] + tables.low.width[3][2][0]) / 2, rel=1e-12)


@pytest.mark.parametrize("axes, values, point, complaint", [
    ([[0.1, 0.2]], [1.0, 2.0], (math.nan,), "coordinate 1 .* not finite"),
    ([[0.1, 0.2], [1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]], (0.1, math.inf), "coordinate 2 .* not finite"),
    ([[0.1, 0.1, 0.3]], [1.0, 2.0, 3.0], (0.2,), "axis 1 does not rise"),
    ([[0.1, 0.2], [2.0, 1.0]], [[1.0, 2.0], [3.0, 4.0]], (0.1, 1.5), "axis 2 does not rise"),
    ([[0.1]], [1.0], (0.1,), "axis 1 does not rise over 2 or more"),
    ([[0.1, math.nan]], [1.0, 2.0], (0.1,), "axis 1 does not rise"),
    ([[0.1, 0.2]], [1.0, 2.0, 3.0], (0.1,), "shape"),
    ([[0.1, 0.2], [1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]], (0.1,), "a point of 1 coordinates on a table of 2 axes"),
    ([], [], (), "a point of 0 coordinates"),
])
def test_bad_interpolation_input_fails(axes, values, point, complaint):
    with pytest.raises(NoiseTableError, match=complaint):
        interpolate(axes, values, point)
