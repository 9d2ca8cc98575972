import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from drive_couple.cells.noise import (
    HALF, HELD, NoiseError, check_held, instance, measure_point, stop_time, time_step, triangle, wave_text,
)
from drive_couple.spice import measure
from drive_couple.spice.runner import Part, Session, SimulationError, part_marks

DECKS = Path(__file__).resolve().parents[2] / "decks"
STEPS = 14  # bisection steps, by count
LEVEL_DIGITS = 1e-5  # share of the supply


@dataclass(frozen=True)
class Point:
    kind: str  # "height" or "immunity"
    held: str
    width: float  # ns
    load: float  # pF
    height: float = None  # V, the point's own height for a propagated-height point
    target: float = None  # V, the output peak that the bisection looks for


def interval_midpoints(values):
    return [(a + b) / 2 for a, b in zip(values[:-1], values[1:])]


def height_points(widths, heights, loads):
    """Points between grid points on all three axes, at interval midpoints, stepping through the
    intervals of each axis together so that every interval of every axis, the last included, holds
    at least one point."""
    axes = [interval_midpoints(values) for values in (widths, heights, loads)]
    if any(not axis for axis in axes):
        raise NoiseError("a noise table needs at least two points on each axis")
    count = max(len(axis) for axis in axes)
    return [tuple(axis[number % len(axis)] for axis in axes) for number in range(count)]


def immunity_points(widths, loads):
    """Points between grid points on both axes, at interval midpoints, stepping through the intervals
    of each axis together so that every interval of both axes, the last included, holds a point."""
    axes = [interval_midpoints(values) for values in (widths, loads)]
    if any(not axis for axis in axes):
        raise NoiseError("a noise table needs at least two points on each axis")
    count = max(len(axis) for axis in axes)
    return [tuple(axis[number % len(axis)] for axis in axes) for number in range(count)]


def bracket_lines(point, receiver, vdd, parts, name, first_part):
    """ngspice lines of one point's bisection, which runs where the vector need is true, and its two
    bracket runs. Vectors that outlive a transient live in the const plot, and a decision reaches it
    as the text 0 or 1, so that no value is rounded on the way."""
    level = vdd if point.held == "high" else 0.0
    toward = "-" if point.held == "high" else "+"
    sign = "1" if receiver.output_level(point.held) == 0 else "-1"
    width = point.width * 1e-9
    start, peak_time, end = triangle(point.held, vdd, width, vdd)[1:]
    wave = f"0 {level:g} {start[0]:.12g} {level:g} {peak_time[0]:.12g} $&level {end[0]:.12g} {level:g}"
    lines = [
        "setplot const",
        "let lo = 0", f"let hi = {vdd:.9g}", f"let target = {point.target:.12g}", "let count = 0",
        "if need",
        f"while count lt {STEPS}",
        "let mid = (lo + hi) / 2",
        f"let level = {level:g} {toward} mid",
        f"alter @vin[pwl] = [ {wave} ]",
        "tran $&step $&stop",
        f"let trip = vecmax({sign} * (v(out) - v(out)[0])) ge const.target",
        'set trip = "$&trip"',
        "setplot const",
        "destroy all",
        "if $trip",
        "let hi = mid",
        "else",
        "let lo = mid",
        "end",
        "let count = count + 1",
        "end",
        "end",
    ]
    for number, end_name in enumerate(("lo", "hi")):
        begin, finish = part_marks(first_part + number, stop="stop")
        lines += [begin, "setplot const", f"let level = {level:g} {toward} {end_name}", f"alter @vin[pwl] = [ {wave} ]",
                  "tran $&step $&stop", f"write {name}_p{first_part + number}.raw v(in) v(out)", finish]
        parts.append(Part(f"{describe(point)}: bisection {end_name}", f"{name}_p{first_part + number}.raw"))
    return lines


def describe(point):
    text = f"{point.kind} held {point.held} width {point.width:.6g} ns load {point.load * 1e3:.6g} fF"
    return text + (f" height {point.height:.6g} V" if point.height is not None else "")


def search_session(spec, receiver, held, points, header, netlist, vdd, stage, skip=None):
    """Every playback point of one held level in one ngspice session. A propagated-height point runs its
    own glitch first, and bisects for the input height of the table's value only where ngspice's largest
    output sample lies more than skip (V) from it; an immunity point always bisects."""
    check_held(held)
    if not points or any(point.held != held for point in points):
        raise NoiseError(f"{receiver.name} held {held}: a search session needs points of its held level")
    if any(point.height is not None for point in points) and not (skip is not None and skip > 0):
        raise NoiseError(f"{receiver.name} held {held}: propagated-height points need a positive skip")
    name = f"{receiver.cell}_{receiver.pin}_{held}_search_{stage}".replace(".", "p")
    sign = "1" if receiver.output_level(held) == 0 else "-1"
    parts, lines, layout = [], [], []
    for point in points:
        width = point.width * 1e-9
        lines += ["setplot const", f"alter cload = {point.load * 1e-12:.9g}",
                  f"let step = {time_step(width):.4g}", f"let stop = {stop_time(width):.12g}"]
        first = len(parts)
        if point.height is not None:
            begin, finish = part_marks(first, stop="stop")
            lines += [begin, f"alter @vin[pwl] = [ {wave_text(triangle(held, point.height, width, vdd))} ]",
                      "tran $&step $&stop", f"write {name}_p{first}.raw v(in) v(out)", finish,
                      f"let need = abs(vecmax({sign} * (v(out) - v(out)[0])) - {point.target:.12g}) gt {skip:.12g}",
                      'set need = "$&need"', "setplot const", "destroy all", "let need = $need"]
            parts.append(Part(describe(point), f"{name}_p{first}.raw"))
        else:
            lines.append("let need = 1")
        lines += bracket_lines(point, receiver, vdd, parts, name, len(parts))
        layout.append((first, len(parts)))

    def deck():
        template = Template((DECKS / "noise_search.sp").read_text())
        return template.substitute(
            cell=spec.name, pin=receiver.pin, held=held, header=header, netlist=netlist, vdd=vdd,
            nodes=instance(spec, receiver), load_ff=f"{points[0].load * 1e3:.9g}",
            wave=wave_text(triangle(held, vdd, points[0].width * 1e-9, vdd)), points="\n".join(lines))

    owner = {number: (point, number - first) for point, (first, last) in zip(points, layout)
             for number in range(first, last)}

    def read(number, plot):
        point, place = owner[number]
        if point.height is not None and place == 0:
            value = measure_point(plot, receiver, held, point.height, point.width * 1e-9, vdd)
            value["largest"] = bracket_end(plot, receiver, held, vdd)["peak"]
            return value
        return bracket_end(plot, receiver, held, vdd)

    def retry(number):
        raise SimulationError(f"{parts[number].point}: a part of a playback session is not run again alone, "
                              "since a bisection's height comes from the steps before it")

    session = Session(name=name, point=f"{receiver.name} held {held}: {len(points)} playback points", deck=deck,
                      parts=parts, measure=read, retry=retry)
    return session, layout


def bracket_end(plot, receiver, held, vdd):
    """The input height (V) of a bracket run, read from its input, and its output's largest sample
    away from the held level (V), as the bisection judged it."""
    time = plot.vector("time")
    wave_in, wave_out = plot.vector("v(in)"), plot.vector("v(out)")
    time, wave_in, wave_out = measure.check_waves(time, wave_in, wave_out)
    level = vdd if held == "high" else 0.0
    if abs(float(wave_in[0]) - level) > 1e-3 * vdd:
        raise measure.MeasurementError(f"input starts at {float(wave_in[0]):.6g} V, not held {held}")
    sign_in = -1.0 if held == "high" else 1.0
    sign_out = 1.0 if receiver.output_level(held) == 0 else -1.0
    height = float(np.max(sign_in * (wave_in - wave_in[0])))
    peak = float(np.max(sign_out * (wave_out - wave_out[0])))
    return {"input_height": max(height, 0.0), "peak": peak}


def bracket(low, high, target, vdd, steps=STEPS):
    """The input height (V) at which the output peak reaches target, from the two runs of the last
    bracket, or None where a glitch as deep as the supply stays short of it. A bracket that does not
    hold, or is wider than the steps leave, cannot decide and fails."""
    # ngspice writes each level into the source to six significant digits
    width = vdd / 2 ** steps + LEVEL_DIGITS * vdd
    if high["peak"] < target:
        if abs(high["input_height"] - vdd) > 1e-6 * vdd:
            raise NoiseError(f"the bisection stays below its target {target:.6g} V at {high['input_height']:.6g} V, "
                             "short of the supply")
        return None
    if low["peak"] >= target and low["input_height"] > 0:
        raise NoiseError(f"the bisection's lower end at {low['input_height']:.6g} V already reaches "
                         f"{low['peak']:.6g} V, above its target {target:.6g} V")
    span = high["input_height"] - low["input_height"]
    if not 0 < span <= width:
        raise NoiseError(f"the bisection's last bracket [{low['input_height']:.6g}, {high['input_height']:.6g}] V "
                         f"is not one of {vdd / 2 ** steps:.3g} V")
    return (low["input_height"] + high["input_height"]) / 2


# ERRORS

def height_error(table, measured, height, found):
    """Propagated height's error (V): at the output, or at the input where the output is steep, that is
    where the input height at which ngspice gives the table's value lies nearer than the output."""
    output = abs(table - measured)
    if found is None:
        return output, "output"
    at_input = abs(found - height)
    return (at_input, "input") if at_input < output else (output, "output")


def immunity_error(table, found, vdd):
    """Immunity's error (V) against the bisection: where ngspice does not reach half the supply with a
    glitch as deep as it, the table must say so too, and any shortfall of the table is its error."""
    if found is None:
        return abs(vdd - table)
    return abs(table - found)


def worst(cases):
    """The case with the largest error, or an error where there is none."""
    if not cases:
        raise NoiseError("no playback case to pick the worst from")
    for case in cases:
        if not math.isfinite(case["error"]):
            raise NoiseError(f"playback case {case} has no finite error")
    return max(cases, key=lambda case: case["error"])


def target_half(vdd):
    return HALF * vdd


__all__ = ["HELD", "Point", "STEPS", "bracket", "height_error", "height_points", "immunity_error",
           "immunity_points", "search_session", "worst"]
