from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.cells.flow import source_revision
from drive_couple.integrator import circuit, formula
from drive_couple.report import ReportError, load
from drive_couple.wires.extraction import read_table
from drive_couple.wires.report import per_um
from drive_couple.wires.sweep import load_sweep

BENCH_DIR = "build/signoff/drive_couple/spec/integrator"
TARGET_CORE_MINUTES = 8


def value(number, digits=3):
    return "no trip" if number is None else f"{number:.{digits}f}"


def count(row, key, sign_key):
    if row[key] is None:
        return "no trip at 4095"
    return f"{row[key]} ({'+' if row[sign_key] > 0 else '-'})"


def usable_lengths(sweep, caps, usable_ff):
    """Line lengths whose Magic coupling lies in the usable range, per layer and spacing, from the
    straight line through the sweep's lengths, and the sweep's own lengths that fall inside."""
    low, high = usable_ff
    rows = []
    for layer, spacing, slope, end, _, _ in per_um(sweep, caps):
        inside = sorted(structure.length_um for structure in sweep.structures
                        if structure.layer.name == layer and structure.spacing_um == spacing
                        and formula.in_range(caps[structure.name].coupling_ff, usable_ff))
        rows.append((layer, spacing, slope, (low - end) / slope, (high - end) / slope, inside))
    return rows


def write(out, bench_dir=BENCH_DIR, settings_path="config/integrator.toml", table="build/wires/table.csv",
          sweep_path="config/wires.toml"):
    settings = circuit.load_settings(settings_path)
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)
    corners = {corner: load(Path(bench_dir) / corner / "integrator.json", f"integrator bench at {corner}")
               for corner in kitlib.CORNERS}
    low, high = settings.usable_ff
    lines = [
        "# Integrator report",
        "",
        "Written by `python3 -m drive_couple report` at the end of `make`, from the integrator bench that "
        "`signoff run` ran at each corner.",
        "",
        f"Run: source {source_revision()}. Cf = {settings.feedback_ff:g} fF, Vref = {settings.reference_v:g} V, "
        f"Vdd = {settings.supply_v:g} V, offset capacitor {settings.offset_ff:g} fF, "
        f"{settings.period_ns:g} ns clock. The usable range is {low:g} to {high:g} fF of charge Ccp, and "
        f"the limit there is {formula.LIMIT_PCT:g}% or {formula.LIMIT_FF:g} fF, whichever is larger.",
        "",
        "Counts are given with the sign of their trip. Counter Ccp uses both counts at the centres of their "
        "last interval. The error is counter Ccp less charge Ccp (the capacitor's value for an ideal point), "
        "and the predicted error is (9) of Section V with the count quantization as its noise term.",
        "",
        "## Usable range in micrometres",
        "",
        "| layer | spacing (um) | coupling (fF/um) | shortest (um) | longest (um) | sweep lengths inside (um) |",
        "|---|---|---|---|---|---|",
    ]
    for layer, spacing, slope, shortest, longest, inside in usable_lengths(sweep, caps, settings.usable_ff):
        lines.append(f"| {layer} | {spacing:g} | {slope:.5f} | {shortest:.1f} | {longest:.1f} | "
                     f"{', '.join(f'{length:g}' for length in inside) or 'none'} |")
    lines.append("")
    for corner, result in corners.items():
        title = f"## {corner}"
        if corner in kitlib.EXTRAPOLATED:
            title += " (extrapolates the device models)"
        lines += [title, "",
                  "| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | "
                  "predicted (fF) | share of limit | summing node, measure / calibrate (V) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in result["points"]:
            share = row.get("limit_share")
            gated = row["ideal"] or row["in_range"]
            share_text = "outside the range" if not gated else (
                "ideal" if row["ideal"] else value(share, 2))
            magic = "ideal" if row["magic_ff"] is None else f"{row['magic_ff']:.3f}"
            lines.append(
                f"| {row['point']} | {count(row, 'count', 'sign')} | "
                f"{count(row, 'calibration_count', 'calibration_sign')} | {value(row['counter_ff'])} | "
                f"{row['charge_ff']:.3f} | {magic} | {value(row.get('error_ff'), 4)} | "
                f"{value(row.get('predicted_ff'), 4)} | {share_text} | "
                f"{row['measure_mean_sum_v']:.3f} / {row['calibrate_mean_sum_v']:.3f} |")
        worst = result.get("ccp_worst_point", "none")
        share = result.get("ccp_error_share")
        lines += ["",
                  f"Worst in-range share {value(share, 3)} ({worst}), {result['in_range_points']} points in range, "
                  f"{result['failed_trips']} failed trips, ideal-capacitor error "
                  f"{value(result.get('ideal_error_ff'), 4)} fF. Points outside the range: "
                  f"{', '.join(result['out_of_range']) or 'none'}.", ""]

    cycles = sum(result["cycles"] for result in corners.values())
    if cycles == 0:
        raise ReportError(f"{bench_dir}: the integrator bench ran no cycle")
    cpu = sum(result["ngspice_cpu_seconds"] for result in corners.values())
    wall = sum(result["wall_seconds"] for result in corners.values())
    lines += ["## Cost", "",
              "| corners | cycles | ngspice CPU (core-min) | ms a cycle | wall (min) |", "|---|---|---|---|---|",
              f"| {len(corners)} | {cycles} | {cpu / 60:.2f} | {cpu / cycles * 1e3:.1f} | {wall / 60:.2f} |",
              "",
              f"The plan's target for the bench is {TARGET_CORE_MINUTES} core-minutes. The cost per cycle "
              "includes the direct charge runs and the resistance run.",
              ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)
