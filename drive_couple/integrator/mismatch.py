import json
import os
import sys
import time
from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.benches import corner_header, cpu_seconds, figure_line, serve
from drive_couple.integrator import circuit, formula
from drive_couple.integrator import bench as integrator
from drive_couple.integrator.bench import ERRORS, bench_parser, evaluate, line_points, row_lines
from drive_couple.integrator.circuit import IntegratorError
from drive_couple.spice.runner import Pool
from drive_couple.wires.extraction import read_table
from drive_couple.wires.sweep import load_sweep


def summarize(rows):
    """The worst share of the cases. It is given only when every case tripped in both passes."""
    failed = [row["case"] for row in rows if row["counter_ff"] is None]
    summary = {"mismatch_failed_trips": len(failed), "mismatch_failed_cases": failed}
    if rows and not failed:
        shares = {row["case"]: row["limit_share"] for row in rows}
        summary["mismatch_worst_case"], summary["mismatch_error_share"] = formula.worst_share(shares)
    return summary


def run_bench(corner, out, table="build/wires/table.csv", sweep_path="config/wires.toml",
              settings_path="config/integrator.toml", header=None, workers=None):
    started, cpu = time.monotonic(), cpu_seconds()
    if corner not in kitlib.CORNERS:
        raise IntegratorError(f"corner {corner} is not one of the project's")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    settings = circuit.load_settings(settings_path)
    header = corner_header(corner, out, header, IntegratorError)
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)

    pool = Pool(out / "runs", workers, progress=f"integrator_mismatch {corner}")
    try:
        point, = line_points(settings, sweep, caps, [settings.mismatch_structure], corner, header, pool)
        jobs = [circuit.charge_job(settings, point, corner, header)]
        for case in settings.mismatch_cases:
            jobs += [circuit.pass_job(settings, point, mode, corner, header, mismatch=case)
                     for mode in circuit.PASSES]
        outcomes = pool.run(jobs)
    finally:
        pool.close()

    charge = outcomes[0].value
    if not formula.in_range(charge, settings.usable_ff):
        raise IntegratorError(f"mismatch structure {point.name}: charge Ccp {charge:.4g} fF lies outside the "
                              f"usable range")
    rows, cycles = [], 0
    for number, case in enumerate(settings.mismatch_cases):
        measure, calibrate = (outcome.value for outcome in outcomes[1 + 2 * number:3 + 2 * number])
        rows.append({"case": case.name, "width_um": case.width_um,
                     **evaluate(settings, point, measure, calibrate, charge)})
        cycles += sum(count.count or settings.count_limit for count in (measure, calibrate))
    result = {
        "corner": corner,
        "structure": point.name,
        "cases": rows,
        **summarize(rows),
        "cycles": cycles,
        "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    (out / "mismatch.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    lines = []
    if "mismatch_error_share" in result:
        lines.append(figure_line("mismatch_error_share", result["mismatch_error_share"]))
    lines.append(figure_line("mismatch_failed_trips", result["mismatch_failed_trips"]))
    for row in result["cases"]:
        lines += row_lines(row["case"], row, ("counter_ff", "charge_ff", "error_ff", "limit_share"))
    return lines


def check_inputs(corner, arguments, header=None):
    """The integrator's inputs and the mismatch line pair, read before any run."""
    integrator.check_inputs(corner, arguments, header=header)
    settings = circuit.load_settings(arguments.settings)
    integrator.sweep_structures(load_sweep(arguments.sweep), [settings.mismatch_structure])


def main(argv=None):
    arguments = bench_parser("mismatch", "integrator_mismatch", "counter Ccp of the integrator with one switch "
                             "widened and no offset capacitor, against the direct charge at one corner",
                             "integrator_mismatch").parse_args(argv)
    return serve("integrator_mismatch", arguments, "integrator_mismatch", lambda corner, out: run_bench(
        corner, out, arguments.table, arguments.sweep, arguments.settings, os.environ.get("SIGNOFF_HEADER"),
        arguments.workers), figures, lambda corner: check_inputs(corner, arguments, os.environ.get("SIGNOFF_HEADER")),
        ERRORS)


if __name__ == "__main__":
    sys.exit(main())
