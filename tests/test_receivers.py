import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from drive_couple.benches import figure_line
from drive_couple.cells import flow, noise
from drive_couple.cells import receivers as stage
from drive_couple.receivers import bench, playback
from drive_couple.receivers.tables import NoiseTableError, read_noise
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.cells.noise import NoiseData, NoiseError, NoiseGrid, Receiver
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.raw import read_single
from test_liberty import LOW_HEIGHTS, LOW_WIDTHS, noise_entry  # writer fixtures

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
HALF = noise.HALF * VDD
BUF8 = "sky130_fd_sc_hd__buf_8"
CORNER = "tt_025C_1v80"
BUFFER = Receiver(BUF8, "A", "X", (), False, ("s1",))


# TRIANGLE

@pytest.mark.parametrize("held, level, peak", [("high", VDD, 1.2), ("low", 0.0, 0.6)])
def test_triangle_corners(held, level, peak):
    times, levels = zip(*noise.triangle(held, 0.6, 0.2e-9, VDD))
    assert times == pytest.approx((0.0, 0.1e-9, 0.3e-9, 0.5e-9), rel=1e-12)
    assert levels == pytest.approx((level, level, peak, level), rel=1e-12)


@pytest.mark.parametrize("held, height, width", [
    ("high", VDD * 1.001, 1e-10), ("low", 0.0, 1e-10), ("low", 0.5, -1e-10), ("low", math.nan, 1e-10),
    ("middle", 0.5, 1e-10),
])
def test_a_bad_triangle_fails(held, height, width):
    with pytest.raises(NoiseError):
        noise.triangle(held, height, width, VDD)


@pytest.mark.parametrize("held, level", [("high", 1), ("low", 0)])
def test_ngspice_plays_the_triangle_with_its_height_and_width(tmp_path, held, level):
    height, width = 0.7, 0.05e-9
    deck = tmp_path / "triangle.sp"
    deck.write_text(f"triangle held {held}\n"
                    f"vin in 0 pwl({noise.wave_text(noise.triangle(held, height, width, VDD))})\n"
                    "rload in 0 1k\n"
                    f".tran {noise.time_step(width):.4g} {noise.stop_time(width):.12g}\n"
                    ".end\n")
    run = subprocess.run(["ngspice", "-b", "-r", "triangle.raw", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    plot = read_single(tmp_path / "triangle.raw")
    peak, _, measured = noise.glitch_of(plot.vector("time"), plot.vector("v(in)"), level, VDD, smooth=False)
    assert abs(peak - height) <= 1e-3 * VDD
    assert abs(measured - width) <= 0.01 * width


# MEASUREMENT

class Plot:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


TIME = np.linspace(0.0, 1.2e-9, 241)
WIDTH = 0.2e-9
SIGMA = 0.1e-9


def glitch_plot(held, height=0.6, offset=0.0, tail=0.0):
    """A triangle on the input and a smooth 0.4 V bump on the buffer's output, which ends tail V off its
    held level."""
    times, levels = zip(*noise.triangle(held, height, WIDTH, VDD))
    sign = -1.0 if held == "high" else 1.0
    bump = 0.4 * np.exp(-((TIME - 0.45e-9) / SIGMA) ** 2 / 2) + tail * (TIME > 0.9e-9)
    rail = VDD if held == "high" else 0.0
    return Plot({"time": TIME, "v(in)": np.interp(TIME, times, levels), "v(out)": rail + sign * (offset + bump)})


@pytest.mark.parametrize("held", ["high", "low"])
def test_a_glitch_is_measured_at_the_output(held):
    found = noise.measure_point(glitch_plot(held), BUFFER, held, 0.6, WIDTH, VDD)
    assert found["height"] == pytest.approx(0.4, abs=1e-3)
    assert found["width"] == pytest.approx(2 * math.sqrt(2 * math.log(2)) * SIGMA * 1e9, rel=0.01)


@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("height, width, passes", [
    (0.6 + 0.9e-3 * VDD, WIDTH, True), (0.6 + 1.1e-3 * VDD, WIDTH, False), (0.6 - 1.1e-3 * VDD, WIDTH, False),
    (0.6, 1.009 * WIDTH, True), (0.6, 1.011 * WIDTH, False), (0.6, 0.989 * WIDTH, False),
])
def test_an_input_off_its_parameters_fails(held, height, width, passes):
    plot = glitch_plot(held)
    if passes:
        noise.measure_point(plot, BUFFER, held, height, width, VDD)
    else:
        with pytest.raises(MeasurementError, match="input glitch"):
            noise.measure_point(plot, BUFFER, held, height, width, VDD)


@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("offset, passes", [(0.09 * VDD, True), (0.11 * VDD, False)])
def test_an_output_off_its_rail_fails(held, offset, passes):
    plot = glitch_plot(held, offset=offset)
    if passes:
        noise.measure_point(plot, BUFFER, held, 0.6, WIDTH, VDD)
    else:
        with pytest.raises(MeasurementError, match="output held at"):
            noise.measure_point(plot, BUFFER, held, 0.6, WIDTH, VDD)


@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("tail, passes", [(0.009 * VDD, True), (0.011 * VDD, False)])
def test_an_output_not_back_by_the_end_fails(held, tail, passes):
    plot = glitch_plot(held, tail=tail)
    if passes:
        noise.measure_point(plot, BUFFER, held, 0.6, WIDTH, VDD)
    else:
        with pytest.raises(MeasurementError, match="not back at its held level"):
            noise.measure_point(plot, BUFFER, held, 0.6, WIDTH, VDD)


# IMMUNITY

@pytest.mark.parametrize("heights, peaks, expected", [
    ([0.4, 0.8], [0.5, 1.3], (0.6, False)),  # between two heights
    ([0.4, 0.8], [1.2, 1.7], (0.3, False)),  # below the first height, from a glitch of no height
    ([0.4, 0.8], [0.5, HALF - 1e-9], (VDD, True)),  # never half the supply
    ([0.4, 0.8], [0.5, HALF], (0.8, False)),  # exactly half at the last point
    ([0.9, VDD - 1e-3], [0.2, HALF], (VDD - 1e-3, False)),  # trips just below the supply
    ([0.9, VDD], [0.2, HALF], (VDD, True)),  # half the supply only at a glitch as deep as it
])
def test_immunity_of_a_column(heights, peaks, expected):
    value, immune = noise.immunity(heights, peaks, VDD)
    assert (value, immune) == (pytest.approx(expected[0], rel=1e-12), expected[1])


def test_a_nan_height_fails_the_immunity():
    with pytest.raises(NoiseError, match="heights must rise"):
        noise.immunity([0.4, math.nan], [0.5, 0.6], VDD)


@pytest.mark.parametrize("heights, peaks, complaint", [
    ([0.8, 0.4], [0.5, 1.3], "heights must rise"),
    ([0.4, 0.4], [0.5, 1.3], "heights must rise"),
    ([0.4, 0.8], [math.nan, 1.3], "finite peaks"),
    ([0.4, 0.8], [0.5], "finite peaks"),
])
def test_a_bad_immunity_column_fails(heights, peaks, complaint):
    with pytest.raises(NoiseError, match=complaint):
        noise.immunity(heights, peaks, VDD)


# Height 0.6 V: a shallow output gives 0.2 V, a steep one 0.9 V.
SHALLOW = [0.1, 0.2, 0.3]
STEEP = [0.05, 0.9, 1.7]
COLUMN = [0.3, 0.6, 0.9]


def test_input_height_interpolates_the_column():
    assert noise.input_height(COLUMN, SHALLOW, 0.21) == pytest.approx(0.63, rel=1e-12)
    assert noise.input_height(COLUMN, STEEP, 0.98) == pytest.approx(0.63, rel=1e-12)
    assert noise.input_height(COLUMN, STEEP, 0.025) == pytest.approx(0.15, rel=1e-12)
    assert noise.input_height(COLUMN, STEEP, 1.75) is None


@pytest.mark.parametrize("peaks, table, expected", [
    (SHALLOW, 0.21, 0.01),  # at the output, 0.03 V at the input
    (STEEP, 0.98, 0.03),  # at the input, 0.08 V at the output
    (STEEP, 1.75, 0.85),  # never reached, at the output
])
def test_counted_error(peaks, table, expected):
    found = noise.input_height(COLUMN, peaks, table)
    assert noise.counted_error(table, peaks[1], 0.6, found) == pytest.approx(expected, rel=1e-9)


# BISECTION

STEP = VDD / 2 ** playback.STEPS + playback.LEVEL_DIGITS * VDD


def end(height, peak):
    return {"input_height": height, "peak": peak}


def test_a_good_bracket_gives_its_middle():
    assert playback.bracket(end(0.6, 0.89), end(0.6001, 0.91), HALF, VDD) == pytest.approx(0.60005, rel=1e-12)


@pytest.mark.parametrize("high, found", [(VDD, None), (VDD * (1 - 0.9e-6), None), (VDD * (1 - 1.1e-6), "fails"),
                                         (1.7, "fails")])
def test_a_high_end_below_target(high, found):
    if found is None:
        assert playback.bracket(end(VDD - 1e-4, 0.5), end(high, 0.6), HALF, VDD) is None
    else:
        with pytest.raises(NoiseError, match="short of the supply"):
            playback.bracket(end(high - 1e-4, 0.5), end(high, 0.6), HALF, VDD)


@pytest.mark.parametrize("peak", [HALF, HALF + 0.1])
def test_a_low_end_at_or_above_target_fails(peak):
    with pytest.raises(NoiseError, match="lower end"):
        playback.bracket(end(0.6, peak), end(0.6001, 1.0), HALF, VDD)


@pytest.mark.parametrize("span, passes", [(0.999 * STEP, True), (1.001 * STEP, False),
                                          (0.0, False), (-1e-5, False)])
def test_a_bracket_wider_than_the_steps_fails(span, passes):
    low, high = end(0.6, 0.89), end(0.6 + span, 0.91)
    if passes:
        assert playback.bracket(low, high, HALF, VDD) == pytest.approx(0.6 + span / 2, rel=1e-12)
    else:
        with pytest.raises(NoiseError, match="last bracket"):
            playback.bracket(low, high, HALF, VDD)


# PLAYBACK ERRORS

LIMIT_MV = tomllib.loads((ROOT / "config" / "noise.toml").read_text())["limit_mv"]


def meets(row, error):
    """The figure as the bench prints it, against the playback limit."""
    printed = figure_line(row, 1e3 * error).split(" = ")[1]
    return float(printed) <= LIMIT_MV


@pytest.mark.parametrize("millivolts, passes", [(24.9, True), (25.1, False)])
def test_height_error_at_the_output_against_the_spec(millivolts, passes):
    error, counted = playback.height_error(0.5, 0.5 + millivolts / 1e3, 0.6, 0.9)
    assert counted == "output"
    assert meets("propagated_height_error_mv", error) is passes


@pytest.mark.parametrize("millivolts, passes", [(24.9, True), (25.1, False)])
def test_height_error_at_the_input_against_the_spec(millivolts, passes):
    error, counted = playback.height_error(0.9, 1.2, 0.6, 0.6 + millivolts / 1e3)
    assert counted == "input"
    assert meets("propagated_height_error_mv", error) is passes


def test_height_error_without_an_input_height_is_at_the_output():
    assert playback.height_error(0.9, 1.2, 0.6, None) == (pytest.approx(0.3), "output")


@pytest.mark.parametrize("millivolts, passes", [(24.9, True), (25.1, False)])
def test_immunity_error_against_the_spec(millivolts, passes):
    assert meets("immunity_error_mv", playback.immunity_error(0.7, 0.7 + millivolts / 1e3, VDD)) is passes
    assert meets("immunity_error_mv", playback.immunity_error(0.7 + millivolts / 1e3, 0.7, VDD)) is passes


@pytest.mark.parametrize("table, found, expected", [
    (VDD, None, 0.0),  # immune in both
    (1.7, None, 0.1),  # the table's shortfall
    (VDD, VDD - 0.01, 0.01),  # trips just below the supply
])
def test_immunity_error_at_the_supply(table, found, expected):
    assert playback.immunity_error(table, found, VDD) == pytest.approx(expected, abs=1e-12)


def test_worst_picks_the_larger_error_in_both_orders():
    small, large = {"error": 0.01}, {"error": 0.02}
    assert playback.worst([small, large]) is large
    assert playback.worst([large, small]) is large


@pytest.mark.parametrize("cases, complaint", [([], "no playback case"),
                                              ([{"error": 0.01}, {"error": math.nan}], "no finite error")])
def test_worst_without_a_finite_error_fails(cases, complaint):
    with pytest.raises(NoiseError, match=complaint):
        playback.worst(cases)


# PLAYBACK POINTS

def inside(value, axis):
    """The interval of the axis that holds the value strictly inside it."""
    found = [number for number in range(len(axis) - 1) if axis[number] < value < axis[number + 1]]
    assert len(found) == 1, f"{value} lies on or outside {axis}"
    return found[0]


@pytest.mark.parametrize("axes", [
    ([0.05, 0.1, 0.2, 0.4, 0.8], [0.18, 0.54, 1.8], [0.002, 0.008, 0.032, 0.128]),
    ([0.05, 0.1], [0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.8], [0.002, 0.008]),
])
def test_height_points_cover_every_interval_off_the_grid(axes):
    points = playback.height_points(*axes)
    for number, axis in enumerate(axes):
        assert {inside(point[number], axis) for point in points} == set(range(len(axis) - 1))


def test_immunity_points_cover_every_interval_off_the_grid():
    widths, loads = [0.05, 0.1, 0.2, 0.4], [0.002, 0.008, 0.032]
    points = playback.immunity_points(widths, loads)
    assert len(points) == 3  # the longer axis sets the count
    assert {inside(width, widths) for width, _ in points} == {0, 1, 2}
    assert {inside(load, loads) for _, load in points} == {0, 1}


def test_a_one_point_axis_has_no_playback_point():
    with pytest.raises(NoiseError, match="two points"):
        playback.height_points([0.05, 0.1], [0.9], [0.002, 0.008])


# DC REFERENCE

SWEEP = np.linspace(0.0, VDD, 181)
RISING = np.interp(SWEEP, [0.0, 0.8, 0.9, VDD], [0.0, 0.0, VDD, VDD])  # half the supply at 0.85 V


@pytest.mark.parametrize("wave, inverting", [(RISING, False), (VDD - RISING, True)])
def test_dc_level_of_a_rising_and_a_falling_output(wave, inverting):
    assert bench.dc_level(SWEEP, wave, VDD, inverting) == pytest.approx(0.85, rel=1e-9)


@pytest.mark.parametrize("wave, inverting", [
    (np.zeros_like(SWEEP), False),  # no crossing
    (RISING, True),  # a rising output of an inverting pin
    (np.interp(SWEEP, [0.0, 0.4, 0.5, 1.0, 1.1, 1.3, 1.4], [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD]), False),  # twice
])
def test_dc_level_needs_exactly_one_crossing(wave, inverting):
    with pytest.raises(MeasurementError, match="half the supply"):
        bench.dc_level(SWEEP, wave, VDD, inverting)


# REFINEMENT

WIDTHS = [0.1, 0.2, 0.4, 0.8]  # midpoints 0.15, 0.3, 0.6
HEIGHTS = [0.18, 0.36, 0.72, 1.44]  # midpoints 0.27, 0.54, 1.08


def probe(error, width_interval=None, height_interval=None):
    return {"error": error, "width_interval": width_interval, "height_interval": height_interval}


def refined(checks, per_round=3, most_points=24):
    data = NoiseData(BUFFER, VDD, [0.002, 0.008], {"high": list(WIDTHS)}, {"high": list(HEIGHTS)})
    grid = NoiseGrid([], [], [], most_points, 12, per_round, 0.020, 0.025)
    changed = noise.refine(data, "high", checks, grid)
    return changed, data.widths["high"], data.heights["high"]


def test_refine_adds_only_the_intervals_past_the_target():
    changed, widths, heights = refined([probe(0.020, 0), probe(0.019, 1, 1), probe(0.0201, None, 2),
                                        probe(0.03, 2, 0)])
    assert changed
    assert widths == [0.1, 0.2, 0.4, 0.6, 0.8]
    assert heights == [0.18, 0.27, 0.36, 0.72, 1.08, 1.44]


def test_refine_leaves_a_grid_inside_the_target():
    assert refined([probe(0.020, 0, 0), probe(0.001, 2, None)]) == (False, WIDTHS, HEIGHTS)


@pytest.mark.parametrize("order", [1, -1])
def test_refine_takes_the_worst_first_in_both_orders(order):
    checks = [probe(0.025, 0, 2), probe(0.03, 2, 0), probe(0.021, 1, 1)]
    _, widths, heights = refined(checks[::order], per_round=1)
    assert widths == [0.1, 0.2, 0.4, 0.6, 0.8]
    assert heights == [0.18, 0.27, 0.36, 0.72, 1.44]


@pytest.mark.parametrize("order", [1, -1])
def test_refine_ranks_an_interval_by_its_worst_probe(order):
    checks = [probe(0.022, 0), probe(0.05, 0), probe(0.04, 2)]
    _, widths, _ = refined(checks[::order], per_round=1)
    assert widths == [0.1, 0.15, 0.2, 0.4, 0.8]


@pytest.mark.parametrize("most_points, widths", [
    (6, [0.1, 0.15, 0.2, 0.4, 0.6, 0.8]), (5, [0.1, 0.2, 0.4, 0.6, 0.8]), (4, WIDTHS), (3, WIDTHS),
])
def test_refine_stops_at_the_most_points(most_points, widths):
    _, found, _ = refined([probe(0.03, 0), probe(0.021, 1), probe(0.05, 2)], most_points=most_points)
    assert found == widths


# LOAD REFINEMENT

LOADS = [0.002, 0.008, 0.032, 0.128]  # midpoints 0.005, 0.02, 0.08


def load_probe(error, interval):
    return {"error": error, "width_interval": None, "height_interval": None, "load_interval": interval}


def loads_refined(checks, per_round=3, most_points=24):
    data = NoiseData(BUFFER, VDD, list(LOADS))
    grid = NoiseGrid([], [], [], most_points, 12, per_round, 0.020, 0.025)
    changed = noise.refine_loads(data, checks, grid)
    return changed, data.loads


def test_refine_loads_adds_only_the_intervals_past_the_target():
    checks = [load_probe(0.020, 0), load_probe(0.0201, 1), load_probe(0.019, 2), load_probe(0.05, None),
              probe(0.05, 0, 2)]
    assert loads_refined(checks) == (True, [0.002, 0.008, 0.02, 0.032, 0.128])


def test_refine_loads_leaves_loads_inside_the_target():
    assert loads_refined([load_probe(0.020, 0), load_probe(0.001, 2), probe(0.05, 1, 1)]) == (False, LOADS)


@pytest.mark.parametrize("order", [1, -1])
def test_refine_loads_takes_the_worst_first_in_both_orders(order):
    checks = [load_probe(0.025, 0), load_probe(0.03, 2), load_probe(0.021, 1)]
    assert loads_refined(checks[::order], per_round=1) == (True, [0.002, 0.008, 0.032, 0.08, 0.128])


@pytest.mark.parametrize("order", [1, -1])
def test_refine_loads_ranks_an_interval_by_its_worst_probe(order):
    checks = [load_probe(0.022, 0), load_probe(0.05, 0), load_probe(0.04, 2)]
    assert loads_refined(checks[::order], per_round=1) == (True, [0.002, 0.005, 0.008, 0.032, 0.128])


@pytest.mark.parametrize("most_points, loads", [
    (7, [0.002, 0.005, 0.008, 0.02, 0.032, 0.08, 0.128]), (6, [0.002, 0.005, 0.008, 0.032, 0.08, 0.128]),
    (5, [0.002, 0.008, 0.032, 0.08, 0.128]), (4, LOADS), (3, LOADS),
])
def test_refine_loads_stops_at_the_most_points(most_points, loads):
    checks = [load_probe(0.03, 0), load_probe(0.021, 1), load_probe(0.05, 2)]
    assert loads_refined(checks, most_points=most_points)[1] == loads


# LOAD PROBES

def slope(load):
    """Output peak per volt of input height: the midpoint load gives 0.45, not the 0.5 halfway."""
    return {0.002: 0.6, 0.005: 0.45, 0.008: 0.4}[load]


def load_probed():
    """Probes of a grid of loads [2, 8] fF, simulated at every midpoint, whose output is shallow."""
    data = NoiseData(BUFFER, VDD, [0.002, 0.008], {"high": [0.1, 0.2]}, {"high": [0.6, 1.8]})
    widths, heights, loads = noise.dense(data, "high")
    assert (widths, heights, loads) == ([0.1, 0.15, 0.2], [0.6, 1.2, 1.8], [0.002, 0.005, 0.008])
    for width in widths:
        for height in heights:
            for load in loads:
                data.points[("high", width, height, load)] = {"height": slope(load) * height + 0.1 * width,
                                                              "width": 0.3}
    return [check for check in noise.probe_checks(data, "high") if check.get("load_interval") is not None]


def test_a_load_probe_is_the_linear_value_between_the_loads():
    checks = load_probed()
    heights = [check for check in checks if check["kind"] == "height"]
    assert sorted((check["width"], check["height"]) for check in heights) == [(0.1, 0.6), (0.1, 1.8), (0.2, 0.6),
                                                                               (0.2, 1.8)]
    assert {(check["load"], check["load_interval"]) for check in checks} == {(0.005, 0)}
    assert all(check["width_interval"] is None and check["height_interval"] is None for check in checks)

    # width 0.2 ns, height 0.6 V: 0.38 V at 2 fF and 0.26 V at 8 fF, and ngspice 0.29 V at 5 fF
    found = [check for check in heights if (check["width"], check["height"]) == (0.2, 0.6)][0]
    assert found["table"] == pytest.approx(0.32, rel=1e-12)
    assert found["ngspice"] == pytest.approx(0.29, rel=1e-12)
    assert found["input_height"] == pytest.approx(0.6 + 0.6 * 0.03 / 0.27, rel=1e-9)
    assert found["error"] == pytest.approx(0.03, rel=1e-9)  # at the output, 67 mV at the input


@pytest.mark.parametrize("width, tripped", [(0.1, 0.6 + 1.2 * 0.53 / 0.72), (0.2, 0.6 + 1.2 * 0.52 / 0.72)])
def test_a_load_probe_of_immunity_is_the_linear_value_between_the_loads(width, tripped):
    # 2 fF trips at the height given, 8 fF and 5 fF never do
    found = [check for check in load_probed() if check["kind"] == "immunity" and check["width"] == width]
    assert len(found) == 1
    assert found[0]["table"] == pytest.approx((tripped + VDD) / 2, rel=1e-9)
    assert (found[0]["ngspice"], found[0]["immune"]) == (VDD, True)
    assert found[0]["error"] == pytest.approx((VDD - tripped) / 2, rel=1e-9)


# COMMITTED INDEXES

INDEXES = f"""
["{CORNER}"."{BUF8}".A]
loads_ff = [2, 8, 32]

["{CORNER}"."{BUF8}".A.high]
widths_ns = [0.05, 0.1, 0.4]
heights = [0.2, 0.5, 1.0]

["{CORNER}"."{BUF8}".A.low]
widths_ns = [0.05, 0.8]
heights = [0.1, 0.3, 0.6, 1.0]
release_misses = [
{{ kind = "height", held = "low", width = 0.1, height = 0.5, load = 0.008, table = 0.4, ngspice = 0.43, error = 0.03 }},
{{ kind = "immunity", held = "low", width = 0.3, load = 0.002, table = 1.8, error = 0.04 }},
]
"""


def written(tmp_path, text, name="noise_indexes.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_committed_indexes_are_read(tmp_path):
    table = stage.read_indexes(written(tmp_path, INDEXES))
    pin = table[CORNER][BUF8]["A"]
    assert pin["high"] == {"widths_ns": [0.05, 0.1, 0.4], "heights": [0.2, 0.5, 1.0]}
    assert [miss["error"] for miss in pin["low"]["release_misses"]] == [0.03, 0.04]


@pytest.mark.parametrize("old, new, complaint", [
    ("widths_ns = [0.05, 0.8]", "widths_ns = [0.05, 0.8", "not readable as TOML"),
    (f'["{CORNER}"."{BUF8}".A.low]', "[other]", "must give loads_ff and a table for each held level"),
    ("loads_ff = [2, 8, 32]", "loads = [2, 8, 32]", "must give loads_ff and a table for each held level"),
    ("loads_ff = [2, 8, 32]", "loads_ff = [2, 32, 8]", "loads_ff must rise"),
    ("widths_ns = [0.05, 0.1, 0.4]", "widths_ns = [0.05, 0.4, 0.1]", "widths_ns must rise"),
    ("heights = [0.2, 0.5, 1.0]", "heights = [0.2]", "heights must rise over two or more"),
    ("heights = [0.1, 0.3, 0.6, 1.0]", "heights = [0.1, 0.3, 0.6, 1.001]", "end above 1"),
    ("widths_ns = [0.05, 0.1, 0.4]", "widths = [0.05, 0.1, 0.4]", "must give widths_ns and heights"),
    (", error = 0.04", "", "a release miss gives"),
    ("error = 0.03", "error = 0.03, slew = 0.1", "a release miss gives"),
    ("release_misses = [", "release_misses = [ 0.1,", "a release miss gives"),
])
def test_bad_committed_indexes_fail(tmp_path, old, new, complaint):
    assert old in INDEXES
    with pytest.raises(NoiseError, match=complaint):
        stage.read_indexes(written(tmp_path, INDEXES.replace(old, new)))


def test_release_misses_that_are_no_list_fail(tmp_path):
    text = re.sub(r"release_misses = \[.*?\n\]", "release_misses = 3", INDEXES, flags=re.DOTALL)
    assert "release_misses = 3" in text
    with pytest.raises(NoiseError, match="release_misses must be a list"):
        stage.read_indexes(written(tmp_path, text))


def test_missing_committed_indexes_fail(tmp_path):
    with pytest.raises(NoiseError, match="committed noise indexes is missing"):
        stage.read_indexes(tmp_path / "noise_indexes.toml")


def test_a_written_index_reads_back(tmp_path):
    miss = {"kind": "immunity", "held": "low", "width": 0.3, "height": None, "load": 0.002, "table": 1.7,
            "ngspice": None, "error": 0.1}
    entry = {"pin": "A", "vdd": VDD, "misses": [miss], "loads": [0.002, 0.008],
             "high": {"widths": [0.05, 0.1], "heights": [0.36, 0.9, 1.8]},
             "low": {"widths": [0.05, 0.2, 0.8], "heights": [0.18, 1.8]}}
    text = stage.index_text({CORNER: {BUF8: [entry]}}, {"date": "2026-12-20", "source": "cc19ee2"})
    pin = stage.read_indexes(written(tmp_path, text))[CORNER][BUF8]["A"]
    assert pin["loads_ff"] == pytest.approx([2, 8], rel=1e-12)
    assert pin["high"] == {"widths_ns": [0.05, 0.1], "heights": pytest.approx([0.2, 0.5, 1.0], rel=1e-12)}
    assert pin["low"]["release_misses"] == [{key: value for key, value in miss.items() if value is not None}]


class Sessions:
    """A pool whose every run gives a small glitch."""
    def run(self, jobs):
        return [SimpleNamespace(value=[{"height": 0.1, "width": 0.3}] * len(job.parts)) for job in jobs]


def test_a_committed_index_sets_the_loads_of_the_characterization(tmp_path):
    loads = [0.002, 0.005, 0.008, 0.0125]  # refined midpoints, off the grid's loads
    entry = {"pin": "A", "vdd": VDD, "misses": [], "loads": loads,
             "high": {"widths": [0.05, 0.1], "heights": [0.36, 1.8]},
             "low": {"widths": [0.05, 0.2, 0.8], "heights": [0.18, 0.9, 1.8]}}
    text = stage.index_text({CORNER: {BUF8: [entry]}}, {"date": "2026-12-20", "source": "cc19ee2"})
    assert "loads_ff = [2, 5, 8, 12.5]" in text
    path = written(tmp_path, text)
    index = stage.pin_index(stage.read_indexes(path), CORNER, BUF8, "A", path)
    grid = NoiseGrid([0.05, 0.8], [0.5, 1.0], LOADS, 24, 12, 3, 0.020, 0.025)
    data = noise.characterize_receiver(None, BUFFER, grid, CORNER, "header", "netlist", VDD, Sessions(), index)
    assert data.loads == loads
    for held, count in (("high", 2 * 2), ("low", 3 * 3)):
        assert (data.widths[held], data.heights[held]) == (entry[held]["widths"], entry[held]["heights"])
        assert sorted(key[3] for key in data.points if key[0] == held) == sorted(loads * count)


# NOISE GRID

GRID = (ROOT / "config" / "noise.toml").read_text()


def test_the_noise_grid_is_read(tmp_path):
    grid = stage.load_grid(written(tmp_path, GRID, "noise.toml"))
    assert grid.loads == pytest.approx([0.002, 0.008, 0.032, 0.128], rel=1e-12)
    assert (grid.target, grid.limit) == (0.025, 0.025)
    inside = stage.load_grid(written(tmp_path, GRID.replace("target_mv = 25", "target_mv = 20"), "inside.toml"))
    assert inside.target == 0.020


@pytest.mark.parametrize("old, new, complaint", [
    ("rounds = 16", "# rounds = 16", "gives no rounds"),
    ("loads_ff = [2, 8, 32, 128]", "# loads_ff", "gives no loads_ff"),
    ("loads_ff = [2, 8, 32, 128]", "loads_ff = [2, 8, 8, 128]", "loads_ff must rise"),
    ("widths_ns = [0.05, 0.1, 0.2, 0.4, 0.8]", 'widths_ns = "0.05"', "widths_ns must rise"),
    ("widths_ns = [0.05, 0.1, 0.2, 0.4, 0.8]", "widths_ns = [0.0, 0.1]", "widths_ns must rise"),
    ("0.8, 1.0]", "0.8, 1.01]", "end above 1"),
    ("target_mv = 25", "target_mv = 25.001", "at most limit_mv"),
    ("target_mv = 25", "target_mv = 0", "target_mv must be positive"),
    ("most_points = 24", "most_points = [24", "not readable as TOML"),
    ("most_points = 24", 'most_points = "x"', "most_points must be a whole number"),
    ("most_points = 24", "most_points = 7", "most_points must be a whole number of at least 8"),
    ("rounds = 16", "rounds = -1", "rounds must be a whole number"),
    ("per_round = 2", "per_round = 0", "per_round must be a whole number of at least 1"),
    ("target_mv = 25", 'target_mv = "25"', "target_mv must be a number"),
])
def test_a_bad_noise_grid_fails(tmp_path, old, new, complaint):
    assert old in GRID
    with pytest.raises(NoiseError, match=complaint):
        stage.load_grid(written(tmp_path, GRID.replace(old, new), "noise.toml"))


def test_a_missing_noise_grid_fails(tmp_path):
    with pytest.raises(NoiseError, match="noise grid is missing"):
        stage.load_grid(tmp_path / "noise.toml")


# RESULTS FOR THE LIBRARY

NAND = "sky130_fd_sc_hd__nand2_1"
HEIGHT_MISS = {"kind": "height", "held": "high", "width": 0.15, "height": 0.9, "load": 0.008, "table": 0.5,
               "ngspice": 0.53, "error": 0.03}
IMMUNITY_MISS = {"kind": "immunity", "held": "low", "width": 0.3, "height": None, "load": 0.002, "table": 1.7,
                 "ngspice": None, "error": 0.1}


def pin_entry(pin, misses=()):
    level = {"widths": [0.05, 0.1], "heights": [0.9, 1.8]}
    return {"cell": NAND, "pin": pin, "high": dict(level), "low": dict(level), "misses": list(misses)}


def results_folder(tmp_path, entries, cell=NAND, corner=CORNER, text=None):
    folder = tmp_path / "cells"
    (folder / CORNER).mkdir(parents=True, exist_ok=True)
    found = {"cell": cell, "corner": corner, "receivers": entries, "cost": {}}
    (folder / CORNER / f"{NAND}.noise.json").write_text(text if text is not None else json.dumps(found))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_a_pin_with_misses_is_left_out(tmp_path, order):
    folder = results_folder(tmp_path, [pin_entry("A"), pin_entry("B", [HEIGHT_MISS, IMMUNITY_MISS][::order])])
    entries, left_out = stage.entries_for_library(folder, CORNER, NAND, ["A", "B"])
    assert [entry["pin"] for entry in entries] == ["A"]
    assert len(left_out) == 1 and left_out[0].split()[0] == f"noise:{NAND}/B/{CORNER}"
    assert left_out[0].startswith(f"noise:{NAND}/B/{CORNER} 2 probes past the limit, worst immunity held low")
    assert left_out[0].endswith("ngspice none (100.0 mV)")


@pytest.mark.parametrize("entries, pins, text, complaint", [
    ([pin_entry("A")], ["A", "B"], None, "no noise tables of pin B"),
    ([{key: value for key, value in pin_entry("A").items() if key != "low"}], ["A"], None, "no held low tables"),
    ([pin_entry("A")], ["A"], '{"cell": "', "not readable as JSON"),
    ([pin_entry("A")], ["A"], json.dumps({"cell": NAND, "corner": "tt_100C_1v80", "receivers": []}),
     "holds no noise tables"),
    ([pin_entry("A")], ["A"], json.dumps({"cell": NAND, "corner": CORNER}), "holds no noise tables"),
    ([{key: value for key, value in pin_entry("A").items() if key != "misses"}], ["A"], None, "gives no pin or misses"),
])
def test_bad_results_for_the_library_fail(tmp_path, entries, pins, text, complaint):
    folder = results_folder(tmp_path, entries, text=text)
    with pytest.raises(NoiseError, match=complaint):
        stage.entries_for_library(folder, CORNER, NAND, pins)


def test_missing_results_for_the_library_fail(tmp_path):
    with pytest.raises(NoiseError, match="missing; characterize"):
        stage.entries_for_library(tmp_path / "cells", CORNER, NAND, ["A"])


# PLANTED FAULT

def test_noise_held_fault_writes_each_level_under_the_other_name(tmp_path):
    patch = ROOT / "tests" / "faults" / "noise_held_swapped.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "drive_couple", copy / "drive_couple")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    probe = ("import json, sys; sys.path.insert(1, sys.argv[1]);"
             "from test_liberty import CELL, LOW_HEIGHTS, LOW_WIDTHS, noise_entry, write_noise;"
             "from drive_couple.receivers.tables import read_noise;"
             "write_noise(sys.argv[2], noise_entry(low_index=(LOW_WIDTHS, LOW_HEIGHTS)));"
             "tables = read_noise(sys.argv[2], CELL, 'A', 'Y');"
             "print(json.dumps({level: {key: [float(value) for value in getattr(getattr(tables, level), key).ravel()]"
             " if key in ('height', 'immunity') else getattr(getattr(tables, level), key)"
             " for key in ('widths', 'heights', 'height', 'immunity')} for level in ('high', 'low')}))")
    result = subprocess.run([sys.executable, "-c", probe, str(ROOT / "tests"), str(tmp_path / "swapped.lib")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    read = json.loads(result.stdout)

    entry = noise_entry(low_index=(LOW_WIDTHS, LOW_HEIGHTS))
    for level, other in (("low", "high"), ("high", "low")):
        assert (read[level]["widths"], read[level]["heights"]) == (entry[other]["widths"], entry[other]["heights"])
        for key in ("height", "immunity"):
            expected = [float(f"{value:.7g}") for value in np.ravel(entry[other][key])]
            assert read[level][key] == expected


# SAMPLE RECEIVERS

def test_the_receivers_sample_names_the_receivers_that_the_ci_paths_end_on():
    from drive_couple.cells.flow import load_sample
    from drive_couple.crosstalk.paths import load_paths
    sample = load_sample(ROOT / "config" / "receivers.toml")
    named = stage.sample_pins(sample, "config/receivers.toml", ROOT / "config" / "cells.toml")
    paths = load_paths(ROOT / "config" / "paths.toml", ROOT / "config" / "cells.toml")
    assert named == bench.path_receivers(paths, "ci")


RECEIVER = {"cell": BUF8, "pin": "A", "output": "X", "sides": {}, "paths": ["s1"]}


@pytest.mark.parametrize("change, complaint", [
    ({"pin": "B"}, "must be an input of"),
    ({"output": "Y"}, "is not an output of"),
    ({"sides": {"B": 1}}, "sides must tie the others"),
    ({"paths": []}, "paths must name"),
    ({"cell": NAND}, "is not a cell of the sample"),
    ({"extra": 1}, "must give exactly"),
])
def test_a_bad_sample_receiver_fails(change, complaint):
    sample = {"cells": [BUF8], "receiver": [{**RECEIVER, **change}]}
    with pytest.raises(NoiseError, match=complaint):
        stage.sample_pins(sample, "sample.toml", ROOT / "config" / "cells.toml")


def test_a_receiver_whose_pin_does_not_move_its_output_fails():
    sample = {"cells": [NAND], "receiver": [{"cell": NAND, "pin": "A", "output": "Y", "sides": {"B": 0},
                                             "paths": ["p"]}]}
    with pytest.raises(NoiseError, match="does not move"):
        stage.sample_pins(sample, "sample.toml", ROOT / "config" / "cells.toml")


# WRITTEN LIBRARIES

INV2 = "sky130_fd_sc_hd__inv_2"
HOT = "tt_100C_1v80"
INVERTER = Receiver(INV2, "A", "Y", (), True, ("x",))
INV2_CASE = ROOT / "tests" / "cases" / "liberty" / f"{INV2}.tt_025C_1v80.json"
RECEIVER_SAMPLE = f"""cells = ["{INV2}"]
corners = ["{CORNER}", "{HOT}"]

[[receiver]]
cell = "{INV2}"
pin = "A"
output = "Y"
sides = {{}}
paths = ["x"]
"""


def inverter_noise(scale, misses=()):
    """Noise tables of inv_2 A as the cells stage writes them, some points immune and some not."""
    data = NoiseData(INVERTER, VDD, [0.002, 0.02], {"high": [0.1, 0.2], "low": [0.05, 0.3]},
                     {"high": [0.9, 1.8], "low": [0.6, 1.8]})
    for held, offset in (("high", 0.45), ("low", 0.57)):
        for width in data.widths[held]:
            for height in data.heights[held]:
                for load in data.loads:
                    data.points[(held, width, height, load)] = {
                        "height": scale * height * (offset + width) / (1 + 10 * load),
                        "width": 0.1 + width + 0.01 * height}
    entry = noise.result(data, "", False)
    entry["misses"] = list(misses)
    return entry


def receiver_run(tmp_path, monkeypatch, missing_at=(), pending=""):
    """A finished characterization of inv_2 at two corners with the noise tables of its pin A, missing
    at the corners named, and a sample that names the pin."""
    monkeypatch.chdir(ROOT)  # the sample's receivers are checked against config/cells.toml
    cells_dir = tmp_path / "cells"
    case = json.loads(INV2_CASE.read_text())
    entries = {}
    for scale, corner in ((1.0, CORNER), (1.05, HOT)):
        (cells_dir / corner).mkdir(parents=True)
        (cells_dir / corner / f"{INV2}.json").write_text(json.dumps({**case, "corner": corner}))
        entries[corner] = inverter_noise(scale, [HEIGHT_MISS, IMMUNITY_MISS] if corner in missing_at else [])
        stage.write_results(cells_dir / corner, INV2, corner, [entries[corner]], {})
    (cells_dir / "run.json").write_text(json.dumps({"date": "test", "source": "test"}))
    sample = written(tmp_path, RECEIVER_SAMPLE, "sample.toml")
    return SimpleNamespace(cells=cells_dir, sample=sample, pending=written(tmp_path, pending, "pending"),
                           lib=tmp_path / "lib", entries=entries)


def library(run, corner):
    return run.lib / f"drive_couple__{corner}.lib"


def same_tables(tables, entry):
    assert tables.loads == pytest.approx(entry["loads"], rel=1e-6)
    for held in noise.HELD:
        level = getattr(tables, held)
        assert (level.widths, level.heights) == (pytest.approx(entry[held]["widths"], rel=1e-6),
                                                 pytest.approx(entry[held]["heights"], rel=1e-6))
        for name in ("height", "width", "immunity"):
            assert list(getattr(level, name).ravel()) == pytest.approx(list(np.ravel(entry[held][name])), rel=1e-6)
    assert any(flag for held in noise.HELD for line in entry[held]["immune"] for flag in line)
    assert not all(flag for held in noise.HELD for line in entry[held]["immune"] for flag in line)


def test_a_receiver_pin_without_misses_is_written_into_each_library(tmp_path, monkeypatch):
    run = receiver_run(tmp_path, monkeypatch)
    written_libraries, misses = flow.write_liberty(run.cells, run.lib, run.sample, run.pending)
    assert misses == [] and (run.lib / "misses.txt").read_text() == ""
    for corner in (CORNER, HOT):
        assert str(library(run, corner)) in written_libraries
        same_tables(read_noise(library(run, corner), INV2, "A", "Y"), run.entries[corner])


def test_a_receiver_pin_with_misses_is_left_out_and_must_be_listed(tmp_path, monkeypatch):
    key = f"noise:{INV2}/A/{HOT}"
    run = receiver_run(tmp_path, monkeypatch, missing_at=[HOT], pending="unbuilt:paths:p1  not built\n")
    with pytest.raises(CharacterizationError, match=re.escape(f"not listed in {run.pending}:\n{key} 2 probes past")):
        flow.write_liberty(run.cells, run.lib, run.sample, run.pending)

    run.pending.write_text(f"{key}  worst immunity 100 mV\n")
    _, misses = flow.write_liberty(run.cells, run.lib, run.sample, run.pending)
    line = stage.miss_text(run.entries[HOT], HOT)
    assert misses == [line] and (run.lib / "misses.txt").read_text() == line + "\n"
    assert "noise_immunity" not in library(run, HOT).read_text()
    with pytest.raises(NoiseTableError, match="table noise_immunity_high"):
        read_noise(library(run, HOT), INV2, "A", "Y")
    same_tables(read_noise(library(run, CORNER), INV2, "A", "Y"), run.entries[CORNER])
    assert flow.left_out_noise(run.lib / "misses.txt", HOT, INV2, "A")
    assert not flow.left_out_noise(run.lib / "misses.txt", CORNER, INV2, "A")


def test_a_listed_receiver_pin_that_now_meets_its_limit_must_go(tmp_path, monkeypatch):
    key = f"noise:{INV2}/A/{CORNER}"
    run = receiver_run(tmp_path, monkeypatch, missing_at=[HOT],
                       pending=f"{key}  an old miss\nnoise:{INV2}/A/{HOT}  a miss\n")
    with pytest.raises(CharacterizationError, match=re.escape(f"remove them: {key}") + "$"):
        flow.write_liberty(run.cells, run.lib, run.sample, run.pending)


@pytest.mark.parametrize("corner", [CORNER, HOT])
def test_missing_noise_results_fail_the_libraries(tmp_path, monkeypatch, corner):
    run = receiver_run(tmp_path, monkeypatch)
    (run.cells / corner / f"{INV2}.noise.json").unlink()
    with pytest.raises(NoiseError, match=f"{corner}/{INV2}.noise.json: missing"):
        flow.write_liberty(run.cells, run.lib, run.sample, run.pending)
    assert not (run.lib / "misses.txt").exists()
    assert not library(run, CORNER).exists() and not library(run, HOT).exists()


# TABLES OF THE BENCH

def test_the_bench_reads_the_written_tables_or_stands_in_for_left_out_ones(tmp_path, monkeypatch):
    run = receiver_run(tmp_path, monkeypatch, missing_at=[HOT], pending=f"noise:{INV2}/A/{HOT}  a miss\n")
    flow.write_liberty(run.cells, run.lib, run.sample, run.pending)

    # the written library alone: its characterized tables are gone
    (run.cells / CORNER / f"{INV2}.noise.json").unlink()
    target = tmp_path / "stand_in" / "noise.lib"
    tables, stands_in = bench.noise_tables(library(run, CORNER), CORNER, INVERTER, "", run.cells, target)
    assert stands_in is False and not target.exists()
    same_tables(tables, run.entries[CORNER])

    tables, stands_in = bench.noise_tables(library(run, HOT), HOT, INVERTER, "", run.cells, target)
    assert stands_in is True and target.is_file()
    same_tables(tables, run.entries[HOT])
    same_tables(read_noise(target, INV2, "A", "Y"), run.entries[HOT])
    with pytest.raises(NoiseTableError):
        read_noise(library(run, HOT), INV2, "A", "Y")


@pytest.mark.parametrize("remove, complaint", [
    ("noise", "noise.json: missing"), ("cell", f"{INV2}.json: missing"), ("pin", "no characterized noise tables"),
])
def test_a_left_out_pin_without_its_characterized_tables_fails_the_bench(tmp_path, monkeypatch, remove, complaint):
    run = receiver_run(tmp_path, monkeypatch, missing_at=[HOT], pending=f"noise:{INV2}/A/{HOT}  a miss\n")
    flow.write_liberty(run.cells, run.lib, run.sample, run.pending)
    if remove == "noise":
        (run.cells / HOT / f"{INV2}.noise.json").unlink()
    elif remove == "cell":
        (run.cells / HOT / f"{INV2}.json").unlink()
    else:
        stage.write_results(run.cells / HOT, INV2, HOT, [{**run.entries[HOT], "pin": "B"}], {})
    with pytest.raises((CharacterizationError, bench.ReceiverError), match=complaint):
        bench.noise_tables(library(run, HOT), HOT, INVERTER, "", run.cells, tmp_path / "noise.lib")


# REPORT

def bench_result(corner, left_out=False):
    case = {"held": "high", "width_ns": 0.15, "height_v": 1.2, "load_pf": 0.005, "table_v": 0.4, "ngspice_v": 0.41,
            "ngspice_width_ns": 0.1, "input_height_v": None, "error": 0.01, "counted_at": "output"}
    immunity = {"held": "low", "width_ns": 0.3, "load_pf": 0.005, "table_v": 1.2, "ngspice_v": None, "immune": True,
                "error": 0.6}
    reference = [{"held": held, "width_ns": 10.0, "load_pf": 0.008, "immunity_v": 1.0, "dc_level_v": 0.8,
                  "dc_height_v": 0.95, "error_pct": pct} for held, pct in (("high", 5.26), ("low", -6.0))]
    receiver = {"cell": BUF8, "pin": "A", "output": "X", "when": "", "left_out_of_library": left_out,
                "paths": ["s1"], "loads_pf": [0.002, 0.008], "widths_ns": {"high": [0.1, 0.2], "low": [0.1, 0.2, 0.4]},
                "heights_v": {"high": [0.9, 1.8], "low": [0.9, 1.8]}, "immune_points": 3, "immunity_points_total": 10,
                "height_cases": [case], "immunity_cases": [immunity], "reference": reference}
    return {"corner": corner, "source": "abc1234", "receivers": {f"{BUF8}/A": receiver}, "propagated_height_error_mv": 10.0,
            "immunity_error_mv": 600.0, "noise_reference_error_pct": 6.0, "height_points": 1, "immunity_points": 1,
            "ngspice_cpu_seconds": 60.0, "cpu_seconds": 66.0, "wall_seconds": 40.0}


def report_inputs(tmp_path, corners):
    from drive_couple.receivers import report
    bench_dir, cells_dir = tmp_path / "bench", tmp_path / "cells"
    for corner in corners:
        (bench_dir / corner).mkdir(parents=True)
        (bench_dir / corner / "receivers.json").write_text(json.dumps(bench_result(corner, corner == CORNER)))
        (cells_dir / corner).mkdir(parents=True)
        (cells_dir / corner / f"{BUF8}.noise.json").write_text(json.dumps(
            {"cell": BUF8, "corner": corner, "receivers": [], "cost": {"ngspice_cpu_seconds": 120.0}}))
    (cells_dir / "run.json").write_text(json.dumps({"date": "2026-12-21 01:00 UTC", "source": "abc1234",
                                                    "ngspice_cpu_seconds": 300.0, "workers": 6,
                                                    "noise_indexes": "config/noise_indexes.toml"}))
    return report, bench_dir, cells_dir


def test_the_report_gives_each_corner_its_worst_points(tmp_path):
    report, bench_dir, cells_dir = report_inputs(tmp_path, [CORNER])
    text_path = tmp_path / "receivers.md"
    report.write(text_path, bench_dir, cells_dir, corners=[CORNER])
    text = text_path.read_text()
    assert "| 10.00 | output |" in text and "| 600.00 |" in text and "immune" in text
    assert "+5.26 (high)" not in text and "-6.00 (low)" in text  # the larger share of either sign
    assert f"{BUF8}/A at {CORNER}" in text and "2.00 core-minutes of ngspice" in text


def test_a_report_without_a_corner_or_with_a_garbled_result_fails(tmp_path):
    from drive_couple.reporting import ReportError
    report, bench_dir, cells_dir = report_inputs(tmp_path, [CORNER])
    with pytest.raises(ReportError, match="missing"):
        report.write(tmp_path / "r.md", bench_dir, cells_dir, corners=[CORNER, "tt_100C_1v80"])
    result = json.loads((bench_dir / CORNER / "receivers.json").read_text())
    del result["immunity_error_mv"]
    (bench_dir / CORNER / "receivers.json").write_text(json.dumps(result))
    with pytest.raises(ReportError, match="gives no immunity_error_mv"):
        report.write(tmp_path / "r.md", bench_dir, cells_dir, corners=[CORNER])
