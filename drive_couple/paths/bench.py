import json
import os
import sys
import time
from pathlib import Path

from drive_couple import commands
from drive_couple.benches import corner_header, corner_parser, cpu_seconds, figure_line, serve
from drive_couple.cells.flow import timing_inputs, timing_library
from drive_couple.crosstalk import bench as crosstalk
from drive_couple.crosstalk.paths import EDGES, load_paths
from drive_couple.paths import timing, views
from drive_couple.paths.timing import TimingError
from drive_couple.paths.views import ViewError
from drive_couple.sdf import Increment, SdfError, sdf_text
from drive_couple.spice.runner import Pool

PATH_LIMIT_PCT = 10.0  # STA against SPICE, of the SPICE path delay
DELTA_LIMIT_PCT = 5.0  # SDF delta against the SPICE path delta, or DELTA_FLOOR_PS if larger
DELTA_FLOOR_PS = 3.0
SWITCHINGS = crosstalk.SWITCHINGS
BRACKETS = {"same": (0, 1), "opposite": (1, 2)}  # the Miller factors that a switching direction lies between
ANALYSIS = {"same": "min", "opposite": "max"}  # the end of the SDF triple that times each direction

ERRORS = (*crosstalk.ERRORS, crosstalk.CrosstalkError, ViewError, TimingError, SdfError, commands.MissingInput)


class PathBenchError(RuntimeError):
    pass


# COMPARISONS

def percent_error(sta_ps, spice_ps):
    if not spice_ps > 0:
        raise PathBenchError(f"SPICE path delay {spice_ps!r} ps is not positive")
    return (sta_ps - spice_ps) / spice_ps * 100


def delta_share(sdf_ps, spice_ps):
    """The SDF delta's error against the SPICE path delta as a share of 5% of the latter or 3 ps,
    whichever is larger."""
    limit = max(DELTA_LIMIT_PCT / 100 * abs(spice_ps), DELTA_FLOOR_PS)
    return abs(sdf_ps - spice_ps) / limit


def effective_miller(spice_ps, low, high):
    """The Miller factor at which STA would give the SPICE delay, on the straight line through the
    bracket's two ends, each (factor, STA delay in ps)."""
    (low_factor, low_ps), (high_factor, high_ps) = low, high
    if high_ps == low_ps:
        raise PathBenchError(f"STA gives {low_ps} ps at Miller {low_factor} and {high_factor}, so no factor fits")
    return low_factor + (spice_ps - low_ps) * (high_factor - low_factor) / (high_ps - low_ps)


def worst(values, what):
    """The key of the largest value, the earlier on a tie."""
    if not values:
        raise PathBenchError(f"no {what} to pick the worst from")
    chosen = None
    for key, value in values.items():
        if chosen is None or value > values[chosen]:
            chosen = key
    return chosen


# VIEWS AND STA

def write_views(path, corner, pair, line, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{path.name}.v"
    netlist.write_text(views.verilog(path))
    spef = {}
    for form in views.FORMS:
        name = "coupling" if form == views.COUPLING else f"miller{form}"
        spef[form] = folder / f"{path.name}_{name}.spef"
        spef[form].write_text(views.path_spef(path, pair, line, f"{path.name}_{corner}",
                                              None if form == views.COUPLING else form))
    return netlist, spef


def increments(path, net):
    """The SDF increment of the coupled net from the net bench: the same-switching delta as the min
    and the opposite-switching delta as the max, by the edge at the receiver's pin."""
    coupled = path.coupled.stage
    driver, receiver = path.chain[coupled], path.chain[coupled + 1]
    values = {}
    for edge in EDGES:
        same, opposite = (net["searches"][f"{edge}_{switching}"] for switching in SWITCHINGS)
        for found in (same, opposite):
            if "limit_error" in found:
                raise PathBenchError(f"no SDF increment for the {edge} edge: {found['limit_error']}")
        values[edge] = (same["delta_ps"], opposite["delta_ps"])
    return Increment(f"{views.stage_name(coupled)}/{driver.output}", f"{views.stage_name(coupled + 1)}/{receiver.arc}",
                     values["rise"], values["fall"])


def victim_edge(path, input_edge):
    """The coupled net's edge when the path's input makes input_edge."""
    return path.edge_at(path.coupled.stage, input_edge)


def sta_runs(path, liberty, netlist, spef, sdf, folder):
    """OpenSTA on the path at Miller 0, 1 and 2, and at Miller 1 with the SDF, by run name."""
    transition = path.input_transition_ns * 1e3
    runs = {}
    for name, form, with_sdf in (("miller0", 0, False), ("miller1", 1, False), ("miller2", 2, False),
                                 ("miller1_sdf", 1, True)):
        runs[name] = timing.path_timing(liberty, netlist, path.name, folder / name, transition, path.last_load_ff,
                                        spef=spef[form], sdf=sdf if with_sdf else None)
    return runs


def arrival(runs, name, analysis, input_edge):
    return runs[name][(analysis, input_edge)].arrival_ps


# ONE PATH

def sdf_reference(path, runs, increment):
    """The STA arrival at the receiver's pin with the SDF less the arrival without it, against the
    annotated increment, for each edge there and each end of the triple, worst in ps."""
    errors = {}
    for input_edge in EDGES:
        edge = victim_edge(path, input_edge)
        low, high = increment.rise if edge == "rise" else increment.fall
        for analysis, annotated in (("min", low), ("max", high)):
            shift = (runs["miller1_sdf"][(analysis, input_edge)].at(increment.load).arrival_ps
                     - runs["miller1"][(analysis, input_edge)].at(increment.load).arrival_ps)
            errors[f"{edge}_{analysis}"] = abs(shift - annotated)
    key = worst(errors, "SDF increments")
    return errors[key], key


def compare(path, net, whole, runs, increment):
    """Every comparison of STA with SPICE on one path, by victim edge."""
    rows = {}
    for input_edge in EDGES:
        edge = victim_edge(path, input_edge)
        quiet_ps = whole["quiet"][edge]["delay_ps"]
        row = {"input_edge": input_edge, "spice_quiet_ps": quiet_ps,
               "sta_miller_ps": {factor: arrival(runs, f"miller{factor}", "max", input_edge) for factor in (0, 1, 2)}}
        row["quiet_error_pct"] = percent_error(row["sta_miller_ps"][1], quiet_ps)
        sdf = dict(zip(("same", "opposite"), increment.rise if edge == "rise" else increment.fall))
        for switching in SWITCHINGS:
            found = whole["searches"][f"{edge}_{switching}"]
            if "limit_error" in found:
                row[switching] = {"limit_error": found["limit_error"]}
                continue
            spice_ps = found["delay_ps"]
            sta_ps = arrival(runs, "miller1_sdf", ANALYSIS[switching], input_edge)
            low, high = BRACKETS[switching]
            bracket = (row["sta_miller_ps"][low], row["sta_miller_ps"][high])
            path_delta = spice_ps - quiet_ps
            row[switching] = {
                "spice_ps": spice_ps,
                "sta_sdf_ps": sta_ps,
                "error_pct": percent_error(sta_ps, spice_ps),
                "sdf_delta_ps": sdf[switching],
                "path_delta_ps": path_delta,
                "delta_share": delta_share(sdf[switching], path_delta),
                "net_delta_ps": net["searches"][f"{edge}_{switching}"]["delta_ps"],
                "bracket_ps": bracket,
                "inside_bracket": min(bracket) <= spice_ps <= max(bracket),
                "effective_miller": effective_miller(spice_ps, (low, bracket[0]), (high, bracket[1])),
                "skew_ps": found["skew_ps"],
                "runs": found["runs"],
            }
        rows[edge] = row
    return rows


def summarize(path, rows, net, whole, readback):
    """The bench's figures over one path."""
    quiet = {edge: abs(row["quiet_error_pct"]) for edge, row in rows.items()}
    cases = {(edge, switching): row[switching] for edge, row in rows.items() for switching in SWITCHINGS}
    timed = {key: case for key, case in cases.items() if "limit_error" not in case}
    errors = {switching: {key: abs(case["error_pct"]) for key, case in timed.items() if key[1] == switching}
              for switching in SWITCHINGS}
    coupled = path.chain[path.coupled.stage]
    shares = {(coupled.cell, coupled.arc, edge, switching): case["delta_share"]
              for (edge, switching), case in timed.items()}
    glitches = {held: abs(net["glitch"][held]["glitch_mv"] - whole["glitch"][held]["glitch_mv"])
                for held in crosstalk.HELD}
    summary = {
        "quiet_error_pct": quiet[worst(quiet, "quiet edges")],
        "glitch_difference_mv": glitches[worst(glitches, "glitches")],
        "miller_readback_pct": readback["worst_pct"],
        "bracket_unevaluated": len(cases) - len(timed),
        "bracket_misses": [{"victim": edge, "switching": switching, **case} for (edge, switching), case in timed.items()
                           if not case["inside_bracket"]],
        "direction_errors": whole["direction_errors"],
        "searches_at_limit": whole["searches_at_limit"],
        "searches_at_window_edge": whole["searches_at_window_edge"],
    }
    for switching in SWITCHINGS:
        if errors[switching]:
            summary[f"{switching}_error_pct"] = errors[switching][worst(errors[switching], f"{switching} cases")]
    if shares:
        key = worst(shares, "victim arc classes")
        summary["delta_class_share"] = shares[key]
        summary["delta_worst_class"] = list(key)
    return summary


def finished_net_bench(corner, name):
    """The net bench of a path at this corner as the crosstalk bench of the same signoff run left it,
    or None where there is none yet. signoff runs each bench at each corner in a folder of its own
    under one spec folder, which it empties at the start of a run, so a result found there is this
    run's."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    found = Path(folder).resolve().parent.parent / "crosstalk" / corner / "crosstalk.json"
    if not found.is_file():
        return None
    try:
        result = json.loads(found.read_text())
    except json.JSONDecodeError as error:
        raise PathBenchError(f"{found}: not readable as JSON ({error})") from error
    if result.get("corner") != corner or name not in result.get("paths", {}):
        raise PathBenchError(f"{found}: holds no net bench of {name} at {corner}")
    return result["paths"][name], str(found)


def path_bench(setup, ladders, liberty, folder, pool, cells_dir="build/cells"):
    path = setup.path
    pair, line = ladders
    # a library that leaves out a cell or an arc of the path is stood in for by their characterized tables
    liberty, withdrawn = timing_library(liberty, setup.corner, path.cells(), cells_dir, folder / "timing.lib")

    # SPICE
    # the SDF comes from the net bench, which the crosstalk bench of this signoff run may have run already
    finished = finished_net_bench(setup.corner, path.name)
    net, net_source = finished if finished else (crosstalk.net_bench(setup, pool), "the path bench's own runs")
    whole = crosstalk.coupled_runs(setup, pool, crosstalk.path_span(path),
                                   {edge: path.input_transition_ns for edge in EDGES})

    # VIEWS
    netlist, spef = write_views(path, setup.corner, pair, line, folder)
    names = views.path_nets(path, pair, line).names
    reported = {form: views.read_back(liberty, netlist, spef[form], path.name, names,
                                      folder / f"readback_{form}").wires for form in views.FORMS}
    errors = views.miller_errors(path, pair, line, reported)
    form, worst_net, worst_pct = views.worst_miller_error(errors)
    readback = {"worst_pct": worst_pct, "worst_form": str(form), "worst_net": worst_net,
                "errors_pct": {str(key): value for key, value in errors.items()}}

    # SDF AND STA
    increment = increments(path, net)
    sdf = folder / f"{path.name}.sdf"
    sdf.write_text(sdf_text(path.name, [increment]))
    runs = sta_runs(path, liberty, netlist, spef, sdf, folder / "sta")
    rows = compare(path, net, whole, runs, increment)
    sdf_error, sdf_worst = sdf_reference(path, runs, increment)
    coupled = path.chain[path.coupled.stage]
    return {"liberty_misses": withdrawn, "net_bench_source": net_source, "sdf_increment_error_ps": sdf_error, "sdf_increment_worst": sdf_worst,
            "coupled_stage": {"cell": coupled.cell, "arc": coupled.arc},"net": net, "whole": whole, "readback": readback, "rows": rows,
            "increment": {"driver": increment.driver, "load": increment.load, "rise": increment.rise,
                          "fall": increment.fall},
            **summarize(path, rows, net, whole, readback)}


# THE BENCH

FIGURES = ("quiet_error_pct", "opposite_error_pct", "same_error_pct", "delta_class_share", "glitch_difference_mv",
           "miller_readback_pct", "bracket_unevaluated", "direction_errors", "searches_at_limit",
           "searches_at_window_edge", "sdf_increment_error_ps")


def run_bench(corner, out, paths_path="config/paths.toml", cells_path="config/cells.toml",
              extracted="build/extracted", table="build/wires/table.csv", sweep_path="config/wires.toml",
              liberty=None, header=None, workers=None, runs="ci", cells_dir="build/cells"):
    started, cpu = time.monotonic(), cpu_seconds()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = corner_header(corner, out, header, PathBenchError)
    liberty = Path(liberty or f"build/lib/drive_couple__{corner}.lib")
    chosen = [path for path in load_paths(paths_path, cells_path).values() if path.runs == runs]
    if not chosen:
        raise PathBenchError(f"{paths_path}: no path runs in {runs}")

    pool = Pool(out / "runs", workers, progress=f"paths {corner}")
    results = {}
    try:
        for path in chosen:
            setup, wire, ladders = crosstalk.prepare(path, corner, out, header, pool, extracted, table, sweep_path)
            results[path.name] = {"wire": wire, **path_bench(setup, ladders, liberty, out / path.name, pool,
                                                             cells_dir)}
    finally:
        pool.close()
    result = {"corner": corner, "paths": results,
              "liberty_misses": sorted({miss for value in results.values() for miss in value["liberty_misses"]})}
    for figure in FIGURES:
        values = [value[figure] for value in results.values() if figure in value]
        if len(values) != len(results):
            result.setdefault("missing", []).append(figure)
        elif values:
            result[figure] = max(values)
    result.update({"runs": pool.runs, "retries": pool.retries, "ngspice_cpu_seconds": pool.cpu,
                   "cpu_seconds": cpu_seconds() - cpu, "wall_seconds": time.monotonic() - started})
    (out / "paths.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    lines = [figure_line("liberty_misses", len(result["liberty_misses"]))]
    lines += [figure_line(figure, result[figure]) for figure in FIGURES if figure in result]
    for name, value in result["paths"].items():
        for edge, row in value["rows"].items():
            lines.append(figure_line(f"{name}_spice_quiet_{edge}_ps", row["spice_quiet_ps"]))
            for factor, sta_ps in row["sta_miller_ps"].items():
                lines.append(figure_line(f"{name}_sta_miller{factor}_{edge}_ps", sta_ps))
            for switching in SWITCHINGS:
                case = row[switching]
                if "limit_error" in case:
                    continue
                for key in ("spice_ps", "sta_sdf_ps", "path_delta_ps", "sdf_delta_ps", "effective_miller"):
                    lines.append(figure_line(f"{name}_{key.removesuffix('_ps')}_{edge}_{switching}"
                                             f"{'_ps' if key.endswith('_ps') else ''}", case[key]))
        for miss in value["bracket_misses"]:
            lines.append(figure_line(f"{name}_bracket_miss_{miss['victim']}_{miss['switching']}_effective_miller",
                                     miss["effective_miller"]))
    return lines


def check_inputs(corner, liberty, paths_path, cells_path, extracted, table, sweep_path, runs="ci",
                 cells_dir="build/cells", header=None):
    """The inputs of the crosstalk bench, the library with its misses.txt and the characterized tables
    of every cell of the paths, and the net bench of this signoff run where there is one, read before
    any run."""
    liberty = Path(liberty or f"build/lib/drive_couple__{corner}.lib")
    commands.present(liberty, "Liberty library", commands.step_hint("lib", liberty.parent))
    chosen = crosstalk.check_inputs(corner, paths_path, cells_path, extracted, table, sweep_path, runs, header)
    timing_inputs(liberty, corner, [cell for path in chosen for cell in path.cells()], cells_dir)
    for path in chosen:
        finished_net_bench(corner, path.name)


def notes(result):
    lines = [f"{name}: {message}" for name, value in result["paths"].items() for part in ("net", "whole")
             for message in value[part]["limit_messages"] + value[part]["direction_messages"]
             + value[part]["window_edge_messages"]]
    lines += [f"timed from the characterized table in place of the library's, for {miss}"
              for miss in result["liberty_misses"]]
    if result.get("missing"):
        lines.append(f"figures that a path could not give: {', '.join(result['missing'])}")
    return lines


def main(argv=None):
    parser = corner_parser("python3 -m drive_couple.paths.bench", "paths",
                           "each path of a run in OpenSTA at Miller 0, 1 and 2 and with its SDF, against ngspice "
                           "quiet and with its aggressor at the worst skew, at one corner", "paths")
    crosstalk.path_inputs(parser)
    parser.add_argument("--liberty", help="default: build/lib/drive_couple__CORNER.lib")
    parser.add_argument("--cells-dir", default="build/cells", help="the characterized tables that stand in for a cell "
                                                                   "or arc that the library leaves out")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)
    return serve("paths", arguments, "paths", lambda corner, out: run_bench(
        corner, out, arguments.paths, arguments.cells, arguments.extracted, arguments.table, arguments.sweep,
        arguments.liberty, os.environ.get("SIGNOFF_HEADER"), arguments.workers, arguments.runs, arguments.cells_dir),
        figures, lambda corner: check_inputs(corner, arguments.liberty, arguments.paths, arguments.cells,
                                             arguments.extracted, arguments.table, arguments.sweep, arguments.runs,
                                             arguments.cells_dir, os.environ.get("SIGNOFF_HEADER")),
        (PathBenchError, *ERRORS), notes)


if __name__ == "__main__":
    sys.exit(main())
