import json
import os
import sys
import time
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.benches import check_header, corner_header, corner_parser, cpu_seconds, figure_line, serve
from drive_couple.cells.characterize import CharacterizationError
from drive_couple.integrator import circuit, formula
from drive_couple.integrator.circuit import IntegratorError
from drive_couple.kit import KitError
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Pool, SimulationError
from drive_couple.wires import resistance
from drive_couple.wires.extraction import read_table
from drive_couple.wires.ladder import pi_ladder, spice_subckt
from drive_couple.wires.sweep import WireError, load_sweep

ERRORS = (IntegratorError, WireError, SimulationError, MeasurementError, KitError, CharacterizationError, OSError)
SAMPLES = ("ci", "release")


def release_structures(settings, sweep, caps):
    """Every line pair of the sweep whose Magic coupling lies in the usable range, then the release's
    pairs outside it, each of which must lie outside by Magic's coupling."""
    structures = sweep.by_name()
    unknown = [name for name in settings.release_outside if name not in structures]
    if unknown:
        raise IntegratorError(f"release outside structures not in the wire sweep: {', '.join(unknown)}")
    inside = [structure.name for structure in sweep.structures
              if formula.in_range(caps[structure.name].coupling_ff, settings.usable_ff)]
    if not inside:
        raise IntegratorError("no line pair of the wire sweep lies in the usable range by Magic's coupling")
    wrong = [name for name in settings.release_outside if name in inside]
    if wrong:
        raise IntegratorError(f"release outside structures in the usable range by Magic's coupling: "
                              f"{', '.join(wrong)}")
    return inside + list(settings.release_outside)


def sample_structures(settings, sample, sweep, caps):
    if sample not in SAMPLES:
        raise IntegratorError(f"sample {sample!r} is not one of {', '.join(SAMPLES)}")
    return release_structures(settings, sweep, caps) if sample == "release" else list(settings.sample)


def sweep_structures(sweep, names):
    structures = sweep.by_name()
    unknown = [name for name in names if name not in structures]
    if unknown:
        raise IntegratorError(f"sample structures not in the wire sweep: {', '.join(unknown)}")
    return [structures[name] for name in names]


def line_points(settings, sweep, caps, names, corner, header, pool):
    """The sample's line pairs as the wires stage writes them at this corner."""
    chosen = sweep_structures(sweep, names)
    ohms = resistance.measure_lines(chosen, corner, header, kitlib.kit_paths("sky130hd").models, pool)
    points = []
    for structure in chosen:
        pair = pi_ladder(structure.name, caps[structure.name], ohms[structure.name], sweep.ladder.sections)
        points.append(circuit.line_point(structure.name, spice_subckt(pair), caps[structure.name].coupling_ff,
                                         pair.coupling_ff()))
    return points


def evaluate(settings, point, measure, calibrate, charge_ff):
    """One point's counter Ccp, its errors and whether it gates."""
    usable = formula.in_range(point.nominal_ff if point.ideal else charge_ff, settings.usable_ff)
    row = {
        "point": point.name,
        "ideal": point.ideal,
        "nominal_ff": point.nominal_ff,
        "magic_ff": point.magic_ff,
        "charge_ff": charge_ff,
        "in_range": usable,
        "count": measure.count,
        "sign": measure.sign,
        "calibration_count": calibrate.count,
        "calibration_sign": calibrate.sign,
        "measure_mean_sum_v": measure.mean_sum_v,
        "calibrate_mean_sum_v": calibrate.mean_sum_v,
        "measure_excursion_mv": measure.excursion_v * 1e3,
        "calibrate_excursion_mv": calibrate.excursion_v * 1e3,
        "counter_ff": None,
    }
    if not (measure.tripped and calibrate.tripped):
        return row
    scale = settings.scale_ff
    counter = formula.ccp_ff(scale, measure.count, measure.sign, calibrate.count, calibrate.sign)
    reference = point.nominal_ff if point.ideal else charge_ff
    row.update({
        "counter_ff": counter,
        "error_ff": counter - reference,
        "error_pct": (counter - reference) / reference * 100,
        "limit_share": formula.limit_share(counter, reference),
        "quantization_ff": formula.quantization_error_ff(scale, measure.count, measure.sign, calibrate.count,
                                                         calibrate.sign),
        "predicted_ff": formula.predicted_error_ff(scale, settings.supply_v, counter, measure.count, measure.sign,
                                                   calibrate.count, calibrate.sign) if counter > 0 else None,
    })
    return row


def summarize(rows):
    """The bench's figures. An in-range point without a trip in either pass is a failed run."""
    lines = [row for row in rows if not row["ideal"]]
    gated = [row for row in lines if row["in_range"]]
    ideal = [row for row in rows if row["ideal"]]
    failed = [row["point"] for row in gated + ideal if row["counter_ff"] is None]
    summary = {
        "in_range_points": len(gated),
        "failed_trips": len(failed),
        "failed_points": failed,
        "out_of_range": [row["point"] for row in lines if not row["in_range"]],
    }
    shares = {row["point"]: row["limit_share"] for row in gated if row["counter_ff"] is not None}
    if shares:
        summary["ccp_worst_point"], summary["ccp_error_share"] = formula.worst_share(shares)
    ideal_errors = {row["point"]: abs(row["error_ff"]) for row in ideal if row["counter_ff"] is not None}
    if ideal and len(ideal_errors) == len(ideal):
        summary["ideal_worst_point"], summary["ideal_error_ff"] = formula.worst_share(ideal_errors)
    excursions = {row["point"]: max(row["measure_excursion_mv"], row["calibrate_excursion_mv"])
                  for row in gated + ideal}
    if excursions:
        summary["excursion_worst_point"], summary["sum_node_excursion_mv"] = formula.worst_share(excursions)
    return summary


def run_bench(corner, out, table="build/wires/table.csv", sweep_path="config/wires.toml",
              settings_path="config/integrator.toml", header=None, workers=None, dummy=True, only=None,
              sample="ci"):
    started, cpu = time.monotonic(), cpu_seconds()
    if corner not in kitlib.CORNERS:
        raise IntegratorError(f"corner {corner} is not one of the project's")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    settings = circuit.load_settings(settings_path)
    header = corner_header(corner, out, header, IntegratorError)

    pool = Pool(out / "runs", workers, progress=f"integrator {corner}")
    try:
        points = [circuit.ideal_point(settings, value) for value in settings.ideal_ff]
        sweep = load_sweep(sweep_path)
        caps = read_table(table, sweep)
        names = sample_structures(settings, sample, sweep, caps)
        points += line_points(settings, sweep, caps, names, corner, header, pool)
        if only is not None:
            points = [point for point in points if point.name in only]
            if not points:
                raise IntegratorError(f"no point named {', '.join(only)}")
        jobs = []
        for point in points:
            jobs += [circuit.pass_job(settings, point, mode, corner, header, dummy=dummy) for mode in circuit.PASSES]
            jobs.append(circuit.charge_job(settings, point, corner, header))
        outcomes = pool.run(jobs)
    finally:
        pool.close()

    rows, cycles = [], 0
    for number, point in enumerate(points):
        measure, calibrate, charge = (outcome.value for outcome in outcomes[3 * number:3 * number + 3])
        rows.append(evaluate(settings, point, measure, calibrate, charge))
        cycles += sum(count.count or settings.count_limit for count in (measure, calibrate))
    pass_seconds = sum(outcome.seconds for outcome in outcomes
                       if outcome.job.startswith("integrator_"))
    result = {
        "corner": corner,
        "sample": sample,
        "dummy": dummy,
        "points": rows,
        **summarize(rows),
        "cycles": cycles,
        "seconds_per_cycle": pass_seconds / cycles if cycles else None,
        "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    (out / "integrator.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    keys = ("ccp_error_share", "in_range_points", "failed_trips", "ideal_error_ff", "sum_node_excursion_mv")
    lines = [figure_line(key, result[key]) for key in keys if key in result]
    for row in result["points"]:
        lines += row_lines(row["point"], row, ("counter_ff", "charge_ff", "magic_ff", "error_ff", "predicted_ff",
                                                "measure_mean_sum_v", "calibrate_mean_sum_v", "measure_excursion_mv",
                                                "calibrate_excursion_mv"))
    return lines


def row_lines(name, row, keys):
    """The trips and counts of one point or case, and those of its figures that it has."""
    # a trip sign of 0 is no trip within the counter's limit
    lines = [figure_line(f"{name}_measure_trip", row["sign"]),
             figure_line(f"{name}_calibrate_trip", row["calibration_sign"])]
    lines += [figure_line(f"{name}_{key}", row[key]) for key in ("count", "calibration_count") if row[key] is not None]
    lines += [figure_line(f"{name}_{key}", row[key]) for key in keys if row.get(key) is not None]
    return lines


def bench_parser(module, command, description, folder):
    parser = corner_parser(f"python3 -m drive_couple.integrator.{module}", command, description, folder)
    parser.add_argument("--table", default="build/wires/table.csv")
    parser.add_argument("--sweep", default="config/wires.toml")
    parser.add_argument("--settings", default="config/integrator.toml")
    parser.add_argument("--workers", type=commands.workers)
    return parser


def check_inputs(corner, arguments, points=None, sample="ci", header=None):
    """The settings, the points asked for, the wire table and the header, read before any run. The
    release's line pairs follow from the table, so it is read first there."""
    settings = circuit.load_settings(arguments.settings)
    sweep = load_sweep(arguments.sweep)
    caps = read_table(arguments.table, sweep) if sample == "release" else None
    names = sample_structures(settings, sample, sweep, caps)
    sweep_structures(sweep, names)
    if points:
        known = [circuit.ideal_point(settings, value).name for value in settings.ideal_ff] + names
        unknown = [name for name in points if name not in known]
        if unknown:
            raise commands.UnknownName(f"no point named {', '.join(unknown)}; the points are {', '.join(known)}")
    if caps is None:
        read_table(arguments.table, sweep)
    check_header(corner, header)


def main(argv=None):
    parser = bench_parser("bench", "integrator", "counter Ccp of the switched-capacitor integrator against the "
                                                 "direct charge at one corner", "integrator")
    parser.add_argument("--sample", choices=SAMPLES, default="ci",
                        help="the CI sample's line pairs, or the release's: every pair in the usable range by "
                             "Magic's coupling and the outside pairs of [release]")
    parser.add_argument("--point", action="append", help="run only this point")
    parser.add_argument("--without-dummy", action="store_true",
                        help="leave out the dummy line pair, to record the common-mode failure it prevents")
    arguments = parser.parse_args(argv)
    return serve("integrator", arguments, "integrator", lambda corner, out: run_bench(
        corner, out, arguments.table, arguments.sweep, arguments.settings, os.environ.get("SIGNOFF_HEADER"),
        arguments.workers, not arguments.without_dummy, arguments.point, arguments.sample), figures,
        lambda corner: check_inputs(corner, arguments, arguments.point, arguments.sample,
                                    os.environ.get("SIGNOFF_HEADER")), ERRORS)


if __name__ == "__main__":
    sys.exit(main())
