import json
import os
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.benches import check_header, corner_header, corner_parser, cpu_seconds, figure_line, serve
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.cells.flow import load_cells
from drive_couple.crosstalk.paths import RUNS, PathError, load_paths
from drive_couple.kit import KitError
from drive_couple.cells import noise
from drive_couple.cells import receivers as stage
from drive_couple.receivers import playback
from drive_couple.receivers.tables import NoiseTableError, interpolate, read_noise
from drive_couple.spice import measure
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Job, Pool, SimulationError

DECKS = Path(__file__).resolve().parents[2] / "decks"
REFERENCE_WIDTH = 10.0  # ns, long enough for the receiver to follow its input
REFERENCE_LOAD = 0.008  # pF
DC_STEP = 0.5e-3  # V

ERRORS = (PathError, SimulationError, MeasurementError, KitError, CharacterizationError, NoiseTableError, OSError)


class ReceiverError(RuntimeError):
    pass


def path_receivers(paths, runs):
    """The victim receiver pins of the paths of a run: the stage after each coupled net."""
    found = {}
    for name in sorted(paths):
        path = paths[name]
        if path.runs != runs:
            continue
        stage_after = path.chain[path.coupled.stage + 1]
        entry = (stage_after.cell, stage_after.arc, stage_after.output, stage_after.sides, stage_after.inverting)
        found.setdefault(entry, []).append(name)
    if not found:
        raise ReceiverError(f"no path of the {runs} runs has a receiver")
    return [noise.Receiver(*entry, tuple(names)) for entry, names in found.items()]


def receivers_of(paths_path, cells_path, extracted, runs):
    """The receiver pins of the run's paths with the cell of each, read from its netlist."""
    try:
        found = path_receivers(load_paths(paths_path, cells_path), runs)
    except PathError as error:
        raise ReceiverError(str(error)) from error
    cells = sorted({receiver.cell for receiver in found})
    hint = commands.step_hint("extracted", extracted)
    if not Path(extracted).is_dir():
        raise commands.MissingInput(f"{extracted}: the extracted netlists are missing{hint}")
    for cell in cells:
        commands.present(Path(extracted) / f"{cell}.spice", f"{cell} netlist", hint)
    specs = {spec.name: spec for spec in load_cells(cells_path, cells, extracted)}
    return [(receiver, specs[receiver.cell], noise.group_when(specs[receiver.cell], receiver)) for receiver in found]


def check_inputs(corner, liberty, paths_path, cells_path, extracted, runs, header=None, noise_path="config/noise.toml"):
    """Every receiver's netlist and noise tables in the written library and the noise grid, read before
    any run."""
    stage.load_grid(noise_path)
    liberty = liberty or f"build/lib/drive_couple__{corner}.lib"
    commands.present(liberty, "Liberty library", commands.step_hint("lib", Path(liberty).parent))
    found = receivers_of(paths_path, cells_path, extracted, runs)
    for receiver, _, when in found:
        read_noise(liberty, receiver.cell, receiver.pin, receiver.output, when)
    check_header(corner, header, ReceiverError)
    return found


# POINTS

def height_points(tables, held):
    level = getattr(tables, held)
    points = []
    for width, height, load in playback.height_points(level.widths, level.heights, tables.loads):
        table = interpolate([level.widths, level.heights, tables.loads], level.height, (width, height, load))
        points.append(playback.Point("height", held, width, load, height, table))
    return points


def immunity_points(tables, held, vdd):
    level = getattr(tables, held)
    return [playback.Point("immunity", held, width, load, None, noise.HALF * vdd)
            for width, load in playback.immunity_points(level.widths, tables.loads)]


def dc_job(spec, receiver, header, netlist, vdd):
    """A DC sweep of the receiver's input from ground to the supply."""
    template = Template((DECKS / "noise_dc.sp").read_text())

    def deck(attempt):
        return template.substitute(cell=spec.name, pin=receiver.pin, header=header, netlist=netlist, vdd=vdd,
                                   nodes=noise.instance(spec, receiver), load_ff=f"{REFERENCE_LOAD * 1e3:g}",
                                   step=f"{DC_STEP:g}")

    def read(plot):
        sweep = plot.vector(plot.names[0])
        return dc_level(sweep, plot.vector("v(out)"), vdd, receiver.inverting)

    return Job(name=f"{receiver.cell}_{receiver.pin}_dc", point=f"{receiver.name} DC sweep", deck=deck,
               measure=read, attempts=1)


def dc_level(sweep, wave, vdd, inverting):
    """The input level (V) at which the output passes half the supply, once, in the sense of the pin."""
    sweep, wave = measure.check_waves(sweep, wave)
    direction = "fall" if inverting else "rise"
    found = measure.crossings(sweep, wave, noise.HALF * vdd, direction)
    if len(found) != 1:
        raise MeasurementError(f"the output passes half the supply {len(found)} times in the DC sweep, not once")
    return float(found[0])


# CASES

def height_cases(points, values, layout, vdd, skip):
    """Each point's error; ngspice bisected for the input height of the table's value only where its
    largest output sample lay more than skip from that value, as the bench reads it here again."""
    cases = []
    for point, (first, last) in zip(points, layout):
        measured = values[first]
        found = None
        if abs(measured["largest"] - point.target) > skip:
            found = playback.bracket(values[first + 1], values[first + 2], point.target, vdd)
        error, counted = playback.height_error(point.target, measured["height"], point.height, found)
        cases.append({
            "held": point.held, "width_ns": point.width, "height_v": point.height, "load_pf": point.load,
            "table_v": point.target, "ngspice_v": measured["height"], "ngspice_width_ns": measured["width"],
            "input_height_v": found, "error": error, "counted_at": counted,
        })
    return cases


def immunity_cases(points, values, layout, tables, vdd):
    cases = []
    for point, (first, last) in zip(points, layout):
        level = getattr(tables, point.held)
        table = interpolate([level.widths, tables.loads], level.immunity, (point.width, point.load))
        found = playback.bracket(values[first], values[first + 1], point.target, vdd)
        cases.append({
            "held": point.held, "width_ns": point.width, "load_pf": point.load, "table_v": table,
            "ngspice_v": found, "immune": found is None, "error": playback.immunity_error(table, found, vdd),
        })
    return cases


def reference_cases(values, layouts, dc, vdd):
    """The immunity of the long glitch against the DC switching level, each as a height from the held
    level."""
    cases = []
    for held in noise.HELD:
        found = playback.bracket(*values[held][layouts[held][0][0]:layouts[held][0][1]], noise.HALF * vdd, vdd)
        if found is None:
            raise ReceiverError(f"held {held}: a {REFERENCE_WIDTH:g} ns glitch as deep as the supply never brings "
                                "the output to half the supply, so the DC reference has nothing to compare")
        dc_height = vdd - dc if held == "high" else dc
        cases.append({"held": held, "width_ns": REFERENCE_WIDTH, "load_pf": REFERENCE_LOAD, "immunity_v": found,
                      "dc_level_v": dc, "dc_height_v": dc_height, "error_pct": 100 * (found / dc_height - 1)})
    return cases


def run_bench(corner, out, liberty=None, paths_path="config/paths.toml", cells_path="config/cells.toml",
              extracted="build/extracted", header=None, workers=None, runs="ci", noise_path="config/noise.toml"):
    started, cpu = time.monotonic(), cpu_seconds()
    if corner not in kitlib.CORNERS:
        raise ReceiverError(f"corner {corner} is not one of the project's")
    _, vdd = kitlib.CORNERS[corner]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    liberty = liberty or f"build/lib/drive_couple__{corner}.lib"
    header = corner_header(corner, out, header, ReceiverError)
    found = receivers_of(paths_path, cells_path, extracted, runs)
    skip = stage.load_grid(noise_path).limit / 2
    pool = Pool(out / "runs", workers, progress=f"receivers {corner}")
    results = {}
    try:
        for receiver, spec, when in found:
            tables = read_noise(liberty, receiver.cell, receiver.pin, receiver.output, when)
            netlist = (Path(extracted) / f"{receiver.cell}.spice").resolve()
            jobs, plans = [], []
            for held in noise.HELD:
                for kind, points in (("height", height_points(tables, held)),
                                     ("immunity", immunity_points(tables, held, vdd)),
                                     ("reference", [playback.Point("immunity", held, REFERENCE_WIDTH, REFERENCE_LOAD,
                                                                   None, noise.HALF * vdd)])):
                    session, layout = playback.search_session(spec, receiver, held, points, header, netlist, vdd,
                                                              f"{corner}_{kind}", skip)
                    jobs.append(session)
                    plans.append((held, kind, points, layout))
            jobs.append(dc_job(spec, receiver, header, netlist, vdd))
            outcomes = pool.run(jobs)
            heights, immunities, reference_values, reference_layouts = [], [], {}, {}
            for (held, kind, points, layout), outcome in zip(plans, outcomes):
                if kind == "height":
                    heights += height_cases(points, outcome.value, layout, vdd, skip)
                elif kind == "immunity":
                    immunities += immunity_cases(points, outcome.value, layout, tables, vdd)
                else:
                    reference_values[held], reference_layouts[held] = outcome.value, layout
            dc = outcomes[-1].value
            immune = sum(int(np.sum(getattr(tables, held).immunity >= vdd * (1 - 1e-6))) for held in noise.HELD)
            results[receiver.name] = {
                "cell": receiver.cell, "pin": receiver.pin, "output": receiver.output, "when": when,
                "paths": list(receiver.paths), "loads_pf": list(tables.loads),
                "widths_ns": {held: list(getattr(tables, held).widths) for held in noise.HELD},
                "heights_v": {held: list(getattr(tables, held).heights) for held in noise.HELD},
                "immune_points": immune,
                "immunity_points_total": sum(len(getattr(tables, held).widths) for held in noise.HELD)
                * len(tables.loads),
                "height_cases": heights, "immunity_cases": immunities,
                "reference": reference_cases(reference_values, reference_layouts, dc, vdd),
            }
    finally:
        pool.close()
    every = [case for value in results.values() for case in value["height_cases"]]
    immunity = [case for value in results.values() for case in value["immunity_cases"]]
    references = [case for value in results.values() for case in value["reference"]]
    result = {
        "corner": corner, "vdd": vdd, "liberty": str(liberty), "receivers": results,
        "propagated_height_error_mv": 1e3 * playback.worst(every)["error"],
        "immunity_error_mv": 1e3 * playback.worst(immunity)["error"],
        "noise_reference_error_pct": max(abs(case["error_pct"]) for case in references),
        "height_points": len(every), "immunity_points": len(immunity),
        "runs": pool.runs, "retries": pool.retries, "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu, "wall_seconds": time.monotonic() - started,
    }
    (out / "receivers.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    return [figure_line(key, result[key]) for key in (
        "propagated_height_error_mv", "immunity_error_mv", "noise_reference_error_pct", "height_points",
        "immunity_points")]


def notes(result):
    lines = []
    for name, value in result["receivers"].items():
        if value["immune_points"]:
            lines.append(f"{name}: {value['immune_points']} of {value['immunity_points_total']} immunity points are "
                         "immune: a glitch as deep as the supply leaves the output short of half the supply, and the "
                         "table holds the supply there")
    return lines


def main(argv=None):
    parser = corner_parser("python3 -m drive_couple.receivers.bench", "receivers",
                           "the noise tables of each victim receiver of a run, as the written library holds them, "
                           "against ngspice at one corner", "receivers")
    parser.add_argument("--runs", choices=RUNS, default="ci", help="the receivers of the CI paths or the release's")
    parser.add_argument("--liberty", help="default: build/lib/drive_couple__CORNER.lib")
    parser.add_argument("--paths", default="config/paths.toml")
    parser.add_argument("--cells", default="config/cells.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--noise", default="config/noise.toml", help="the noise grid, whose limit sets where the "
                        "propagated-height playback bisects")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)
    return serve("receivers", arguments, "receivers", lambda corner, out: run_bench(
        corner, out, arguments.liberty, arguments.paths, arguments.cells, arguments.extracted,
        os.environ.get("SIGNOFF_HEADER"), arguments.workers, arguments.runs, arguments.noise), figures,
        lambda corner: check_inputs(corner, arguments.liberty, arguments.paths, arguments.cells,
                                    arguments.extracted, arguments.runs, os.environ.get("SIGNOFF_HEADER"),
                                    arguments.noise),
        (ReceiverError, noise.NoiseError, *ERRORS), notes)


if __name__ == "__main__":
    sys.exit(main())
