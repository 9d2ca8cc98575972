import json
import math
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

from drive_couple import commands
from drive_couple.benches import corner_header, cpu_seconds
from drive_couple.cells.characterize import DECKS
from drive_couple.cells.flow import timing_inputs, timing_library
from drive_couple.crosstalk import bench, glitch, netlist, search, stimulus
from drive_couple.crosstalk.paths import EDGES, load_paths
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Job, Pool
from drive_couple.wires.readback import pin_capacitance_ff

CORNER = "tt_025C_1v80"
SWEEP_EDGE = "fall"  # s1 falling has the narrower window, about 280 skews
SWEEP_SWITCHING = "opposite"
SWEEP_STEP = 1e-12
SWEEP_LIMIT_PS = 0.5  # worst delta of the sweep against the search's
EDGE_SWEEPS = (("rise", "same"), ("rise", "opposite"), ("fall", "same"))
EDGE_SWEEP_STEP = 5e-12
GLITCH_LIMIT = 0.30  # signed glitch against the single-pole ramp response
TEST_CURRENT = 1e-6


class ReferenceError(RuntimeError):
    pass


# EXHAUSTIVE SWEEP

def sweep_skews(window, step=SWEEP_STEP):
    """Every skew of the window at the step, both ends included."""
    start, stop = window
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ReferenceError(f"skew window [{start:.6g}, {stop:.6g}] s is empty")
    count = int(math.floor((stop - start) / step + 1e-9))
    return [start + number * step for number in range(count + 1)]


def worst(values, sense):
    """The worst (skew, value) of a list, the earlier on a tie."""
    if not values:
        raise ReferenceError("no values to pick the worst from")
    chosen = values[0]
    for skew, value in values[1:]:
        if (value > chosen[1]) if sense == "max" else (value < chosen[1]):
            chosen = (skew, value)
    return chosen


def swept_deltas(setup, quiet, aggressor, pool, switching, skews):
    """The delta at each skew, and the runs' outcomes."""
    alignment = bench.Alignment(setup, quiet, aggressor, switching)
    tag = f"{setup.path.name}_{quiet.edge}_{switching}_sweep"
    outcomes = pool.run([alignment.job(f"{tag}_{number}", skew) for number, skew in enumerate(skews)])
    return [(skew, outcome.value.delay_s - quiet.delay_s) for skew, outcome in zip(skews, outcomes)], outcomes


def search_and_sweep(setup, quiet, aggressor, pool, switching, step):
    """The bench's search of one victim edge and switching, and a sweep at the step over the window
    that the search finally used, with the worst of each."""
    cpu = pool.cpu
    found = bench.skew_search(setup, quiet, aggressor, switching, pool)
    search_cpu = pool.cpu - cpu
    window, extensions = search_window(found)
    skews = sweep_skews(window, step)
    swept, outcomes = swept_deltas(setup, quiet, aggressor, pool, switching, skews)
    sweep_skew, sweep_delta = worst(swept, bench.SENSE[switching])
    return {
        "victim": quiet.edge,
        "switching": switching,
        "first_window_ps": [bound * 1e12 for bound in quiet.window_s],
        "window_ps": [bound * 1e12 for bound in window],
        "extensions": extensions,
        "at_window_edge": found["at_window_edge"],
        "step_ps": step * 1e12,
        "sweep_runs": len(skews),
        "sweep_cpu_seconds": sum(outcome.seconds for outcome in outcomes),
        "sweep_delta_ps": sweep_delta * 1e12,
        "sweep_skew_ps": sweep_skew * 1e12,
        "search_delta_ps": found["delta_ps"],
        "search_skew_ps": found["skew_ps"],
        "search_runs": found["runs"],
        "search_cpu_seconds": search_cpu,
        "limit_ps": SWEEP_LIMIT_PS,
        "swept_ps": [[skew * 1e12, delta * 1e12] for skew, delta in swept],
    }


def sweep_against_search(setup, quiet, aggressor, pool, switching=SWEEP_SWITCHING):
    row = search_and_sweep(setup, quiet, aggressor, pool, switching, SWEEP_STEP)
    row["difference_ps"] = row["search_delta_ps"] - row["sweep_delta_ps"]
    row["passed"] = abs(row["difference_ps"]) <= SWEEP_LIMIT_PS
    return row


# SEARCH WINDOW SWEEPS

def shortfall_ps(search_ps, sweep_ps, sense):
    """How far the search's delta falls short of the sweep's worst, zero where it is as bad or worse."""
    if sense not in ("max", "min"):
        raise ReferenceError(f"sense must be max or min, not {sense!r}")
    for name, value in (("search", search_ps), ("sweep", sweep_ps)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReferenceError(f"the {name} delta {value!r} is not a finite number")
    short = sweep_ps - search_ps if sense == "max" else search_ps - sweep_ps
    return max(short, 0.0)


def search_window(found):
    """The skew window in seconds that a bench search finally used, and its count of extensions."""
    window, extensions = found.get("window_ps"), found.get("extensions")
    case = f"the search of victim {found.get('victim')} {found.get('switching')}"
    if not (isinstance(window, list) and len(window) == 2
            and all(isinstance(bound, (int, float)) and math.isfinite(bound) for bound in window)
            and window[1] > window[0]):
        raise ReferenceError(f"{case} gives its window as {window!r}, not two rising skews in ps")
    if isinstance(extensions, bool) or extensions not in range(search.EXTENSIONS + 1):
        raise ReferenceError(f"{case} gives its extensions as {extensions!r}, not 0 to {search.EXTENSIONS}")
    return [bound * 1e-12 for bound in window], extensions


def sweep_over_search_window(setup, quiet, aggressor, pool, switching):
    row = search_and_sweep(setup, quiet, aggressor, pool, switching, EDGE_SWEEP_STEP)
    row["shortfall_ps"] = shortfall_ps(row["search_delta_ps"], row["sweep_delta_ps"], bench.SENSE[switching])
    row["passed"] = row["shortfall_ps"] <= SWEEP_LIMIT_PS
    return row


# GLITCH AGAINST A SINGLE POLE

def holding_job(setup, held):
    """The coupled net's driver alone, input held, with a small current drawn away from its level."""
    path, vdd = setup.path, setup.vdd
    stage = path.chain[path.coupled.stage]
    level = stimulus.HELD[held]
    ports = setup.views.ports[stage.cell]
    pins = netlist.stage_pins(stage, ports, "hold", "out", "driver")
    current = TEST_CURRENT if held == "high" else -TEST_CURRENT  # a positive current leaves the node
    netlist_file = next(file for file in setup.views.includes if Path(file).name == f"{stage.cell}.spice")
    template = Template((DECKS / "holding.sp").read_text())

    def deck(attempt):
        return template.substitute(cell=stage.cell, held=held, corner=setup.corner, header=setup.header,
                                   netlist=netlist_file, vdd=f"{vdd:g}",
                                   hold=stimulus.level(stage.held_input(level), vdd),
                                   instance=netlist.instance("driver", stage.cell, ports, pins),
                                   current=f"{current:.6g}")

    def read(plot):
        out = np.real(plot.vector("v(out)"))
        if len(out) != 2:
            raise MeasurementError(f"holding run gave {len(out)} points, not 2")
        if abs(out[0] - level * vdd) > 0.05 * vdd:
            raise MeasurementError(f"the driver held {held} sits at {out[0]:.4g} V")
        ohms = float(abs(out[1] - out[0]) / TEST_CURRENT)
        if not ohms > 0:
            raise MeasurementError(f"holding resistance {ohms} ohm is not positive")
        return ohms

    return Job(name=f"{path.name}_holding_{held}", point=f"{path.name} driver held {held} at {setup.corner}",
               deck=deck, measure=read, attempts=1)


def glitch_against_pole(setup, wire, holds, pool, liberty, folder, cells_dir="build/cells"):
    path = setup.path
    receiver = path.chain[path.coupled.stage + 1]
    liberty, _ = timing_library(liberty, setup.corner, [receiver.cell], cells_dir, Path(folder) / "timing.lib")
    pins_ff = pin_capacitance_ff(liberty, receiver.cell, receiver.arc)
    ohms = dict(zip(bench.HELD, (outcome.value for outcome in pool.run(
        [holding_job(setup, held) for held in bench.HELD]))))
    share = (setup.thresholds.slew_upper_rise - setup.thresholds.slew_lower_rise) / 100
    rows = {}
    for held in bench.HELD:
        hold = holds[held]
        pin_ff = pins_ff[stimulus.glitch_edge(held)]  # the victim moves the way the aggressor pulls it
        ground_ff = wire["victim_ground_ff"] + pin_ff
        ramp = hold.aggressor_slew_s / share
        reference = glitch.signed_reference_v(held, setup.vdd, wire["coupling_ff"] * 1e-15, ground_ff * 1e-15,
                                              ohms[held], ramp)
        error, same_sign = glitch.reference_error(hold.glitch_v, reference)
        error, same_sign, reference = float(error), bool(same_sign), float(reference)
        rows[held] = {
            "glitch_mv": hold.glitch_v * 1e3,
            "reference_mv": reference * 1e3,
            "error": error,
            "same_sign": same_sign,
            "holding_ohm": ohms[held],
            "ramp_ps": ramp * 1e12,
            "coupling_ff": wire["coupling_ff"],
            "ground_ff": ground_ff,
            "receiver_pin_ff": pin_ff,
            "tau_ps": ohms[held] * (wire["coupling_ff"] + ground_ff) * 1e-3,
            "limit": GLITCH_LIMIT,
            "passed": same_sign and abs(error) <= GLITCH_LIMIT,
        }
    return rows


# RUN

def reference_path(paths_path, cells_path):
    """The first CI path, which the references run on."""
    chosen = [path for path in load_paths(paths_path, cells_path).values() if path.runs == "ci"]
    if not chosen:
        raise ReferenceError(f"{paths_path}: no CI path")
    return chosen[0]


def check_inputs(paths_path, cells_path, extracted, table, sweep_path, liberty=None, cells_dir="build/cells"):
    """The path's netlists and wire tables, the library with its misses.txt and the characterized
    tables of every cell of the path, read before any run."""
    path = reference_path(paths_path, cells_path)
    bench.check_paths(CORNER, [path], extracted, table, sweep_path)
    timing_inputs(liberty or f"build/lib/drive_couple__{CORNER}.lib", CORNER, path.cells(), cells_dir)


def run(out, paths_path="config/paths.toml", cells_path="config/cells.toml", extracted="build/extracted",
        table="build/wires/table.csv", sweep_path="config/wires.toml", liberty=None, workers=None,
        cells_dir="build/cells"):
    started, cpu = time.monotonic(), cpu_seconds()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = corner_header(CORNER, out, None, ReferenceError)
    liberty = Path(liberty or f"build/lib/drive_couple__{CORNER}.lib")
    path = reference_path(paths_path, cells_path)

    pool = Pool(out / "runs", workers)
    try:
        setup, wire, _ = bench.prepare(path, CORNER, out, header, pool, extracted, table, sweep_path)
        transitions = bench.input_transitions(setup, pool)
        jobs = [bench.quiet_job(setup, edge, transitions[edge]) for edge in EDGES]
        jobs += [bench.glitch_job(setup, held) for held in bench.HELD]
        outcomes = [outcome.value for outcome in pool.run(jobs)]
        quiet = dict(zip(EDGES, outcomes[:len(EDGES)]))
        holds = dict(zip(bench.HELD, outcomes[len(EDGES):]))
        aggressor = {hold.aggressor_edge: hold for hold in holds.values()}
        glitches = glitch_against_pole(setup, wire, holds, pool, liberty, out, cells_dir)
        swept = sweep_against_search(setup, quiet[SWEEP_EDGE], aggressor, pool)
        edge_sweeps = {f"{edge}_{switching}": sweep_over_search_window(setup, quiet[edge], aggressor, pool,
                                                                       switching)
                       for edge, switching in EDGE_SWEEPS}
    finally:
        pool.close()
    result = {
        "corner": CORNER,
        "path": path.name,
        "sweep": swept,
        "edge_sweeps": edge_sweeps,
        "glitch": glitches,
        "passed": (swept["passed"] and all(row["passed"] for row in edge_sweeps.values())
                   and all(row["passed"] for row in glitches.values())),
        "runs": pool.runs,
        "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    (out / "references.json").write_text(json.dumps(result, indent=1))
    return result


def lines(result):
    swept = result["sweep"]
    text = [f"{result['path']} {result['corner']} victim {swept['victim']} {swept['switching']}: sweep of "
            f"{swept['sweep_runs']} skews {swept['sweep_delta_ps']:.3f} ps at {swept['sweep_skew_ps']:.1f} ps, "
            f"search {swept['search_delta_ps']:.3f} ps at {swept['search_skew_ps']:.1f} ps in "
            f"{swept['search_runs']} runs, difference {swept['difference_ps']:+.3f} ps against "
            f"{swept['limit_ps']} ps: {'pass' if swept['passed'] else 'FAIL'}"]
    for row in result["edge_sweeps"].values():
        low, high = row["window_ps"]
        text.append(f"{result['path']} {result['corner']} victim {row['victim']} {row['switching']}: sweep of "
                    f"{row['sweep_runs']} skews {row['step_ps']:g} ps apart from {low:+.1f} to {high:+.1f} ps "
                    f"(after {row['extensions']} of {search.EXTENSIONS} extensions) {row['sweep_delta_ps']:.3f} ps at "
                    f"{row['sweep_skew_ps']:.1f} ps, search {row['search_delta_ps']:.3f} ps at "
                    f"{row['search_skew_ps']:.1f} ps in {row['search_runs']} runs, short by "
                    f"{row['shortfall_ps']:.3f} ps against {row['limit_ps']} ps: "
                    f"{'pass' if row['passed'] else 'FAIL'}")
    for held, row in result["glitch"].items():
        text.append(f"{result['path']} {result['corner']} held {held}: glitch {row['glitch_mv']:+.1f} mV, "
                    f"single pole {row['reference_mv']:+.1f} mV (Rh {row['holding_ohm']:.0f} ohm, tr "
                    f"{row['ramp_ps']:.1f} ps, Cc {row['coupling_ff']:.3f} fF, Cg {row['ground_ff']:.3f} fF), "
                    f"error {row['error'] * 100:+.1f}% against {row['limit'] * 100:.0f}%"
                    f"{'' if row['same_sign'] else ', wrong sign'}: {'pass' if row['passed'] else 'FAIL'}")
    return text


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.crosstalk.references", command="references",
                             description="the crosstalk bench's second references at 25 C: the exhaustive "
                                         "1 ps skew sweep against the search, 5 ps sweeps over the other "
                                         "searches' windows, and the glitch against a single pole")
    parser.add_argument("--out", default="build/crosstalk/references")
    parser.add_argument("--paths", default="config/paths.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--table", default="build/wires/table.csv")
    parser.add_argument("--liberty")
    parser.add_argument("--cells-dir", default="build/cells", help="the characterized tables that stand in for "
                                                                   "the receiver where the library leaves it out")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)
    try:
        check_inputs(arguments.paths, "config/cells.toml", arguments.extracted, arguments.table, "config/wires.toml",
                     arguments.liberty, arguments.cells_dir)
        result = run(arguments.out, arguments.paths, extracted=arguments.extracted, table=arguments.table,
                     liberty=arguments.liberty, workers=arguments.workers, cells_dir=arguments.cells_dir)
    except (ReferenceError, bench.CrosstalkError, commands.MissingInput, *bench.ERRORS) as error:
        return commands.fail("references", error)
    print("\n".join(lines(result)))
    if not result["passed"]:
        print("references: a second reference of the crosstalk bench missed its limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
