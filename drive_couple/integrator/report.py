import tomllib
from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.integrator import circuit, formula
from drive_couple.reporting import ReportError, corner_name, load, source_revision
from drive_couple.wires.extraction import read_table
from drive_couple.wires.report import per_um
from drive_couple.wires.sweep import load_sweep

BENCH_DIR = "build/signoff/drive_couple/spec/integrator"
MISMATCH_DIR = "build/signoff/drive_couple/spec/integrator_mismatch"
MISMATCH_ROW = "mismatch_error_share"
CONFIG = "signoff/drive_couple.toml"
TARGET_CORE_MINUTES = 9
MISMATCH_TARGET_CORE_MINUTES = 4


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


def corner_title(corner):
    return f"### {corner_name(corner)}"


def mismatch_lines(results):
    """The mismatch cases at each corner that ran them, in the kit's order of corners."""
    lines = ["## Mismatch cases", "",
             "Each case widens one switch onto a summing node and leaves out both offset capacitors, so the "
             "offset comes from the switches alone and differs between the passes. The row is a stretch row "
             "at these corners, and a case that misses is listed in `signoff/pending`.", ""]
    for corner, result in results.items():
        lines += [corner_title(corner), "",
                  f"Line pair {result['structure']}.", "",
                  "| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in result["cases"]:
            lines.append(
                f"| {row['case']} | {row['width_um']:g} | {count(row, 'count', 'sign')} | "
                f"{count(row, 'calibration_count', 'calibration_sign')} | {value(row['counter_ff'])} | "
                f"{row['charge_ff']:.3f} | {value(row.get('error_ff'), 4)} | {value(row.get('limit_share'), 2)} |")
        share = result.get("mismatch_error_share")
        if share is None:
            lines += ["", f"{result['mismatch_failed_trips']} of {len(result['cases'])} cases did not trip in "
                          "both passes, so no worst share is given.", ""]
        else:
            lines += ["", f"Worst share {share:.3f} ({result['mismatch_worst_case']}). Every case tripped in "
                          "both passes.", ""]
    return lines


def cost_row(name, results):
    cycles = sum(result["cycles"] for result in results.values())
    if cycles == 0:
        raise ReportError(f"the {name} bench ran no cycle")
    cpu = sum(result["ngspice_cpu_seconds"] for result in results.values())
    wall = sum(result["wall_seconds"] for result in results.values())
    return (f"| {name} | {len(results)} | {cycles} | {cpu / 60:.2f} | {cpu / cycles * 1e3:.1f} | "
            f"{wall / 60:.2f} |")


def mismatch_corners(config):
    """The corners of the mismatch row in the sign-off configuration, in the kit's order."""
    with open(config, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == MISMATCH_ROW]
    if len(rows) != 1:
        raise ReportError(f"{config}: {len(rows)} rows named {MISMATCH_ROW}, not one")
    corners = rows[0].get("corners", list(kitlib.CORNERS))
    unknown = [corner for corner in corners if corner not in kitlib.CORNERS]
    if unknown or not corners:
        raise ReportError(f"{config}: row {MISMATCH_ROW} names no corner or unknown ones: {', '.join(unknown)}")
    return [corner for corner in kitlib.CORNERS if corner in corners]


def results_at(bench_dir, mismatch_dir, config):
    corners = {corner: load(Path(bench_dir) / corner / "integrator.json", f"integrator bench at {corner}")
               for corner in kitlib.CORNERS}
    mismatch = {corner: load(Path(mismatch_dir) / corner / "mismatch.json", f"mismatch bench at {corner}")
                for corner in mismatch_corners(config)}
    return corners, mismatch


def bench_lines(corners, mismatch, settings, sweep, caps):
    """The usable range, every point of every corner and the mismatch cases."""
    lines = [
        "## Usable range in micrometres",
        "",
        "| layer | spacing (um) | coupling (fF/um) | shortest (um) | longest (um) | sweep lengths inside (um) |",
        "|---|---|---|---|---|---|",
    ]
    for layer, spacing, slope, shortest, longest, inside in usable_lengths(sweep, caps, settings.usable_ff):
        lines.append(f"| {layer} | {spacing:g} | {slope:.5f} | {shortest:.1f} | {longest:.1f} | "
                     f"{', '.join(f'{length:g}' for length in inside) or 'none'} |")
    lines.append("")
    lines += ["## Line pairs and ideal capacitors", ""]
    for corner, result in corners.items():
        lines += [corner_title(corner), "",
                  "| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | "
                  "predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | "
                  "excursion, measure / calibrate (mV) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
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
                f"{row['measure_mean_sum_v']:.4f} / {row['calibrate_mean_sum_v']:.4f} | "
                f"{row['measure_excursion_mv']:.2f} / {row['calibrate_excursion_mv']:.2f} |")
        worst = result.get("ccp_worst_point", "none")
        share = result.get("ccp_error_share")
        lines += ["",
                  f"Worst in-range share {value(share, 3)} ({worst}), {result['in_range_points']} points in range, "
                  f"{result['failed_trips']} failed trips, ideal-capacitor error "
                  f"{value(result.get('ideal_error_ff'), 4)} fF, worst summing-node excursion "
                  f"{value(result.get('sum_node_excursion_mv'), 2)} mV ({result.get('excursion_worst_point', 'none')}) "
                  f"over the gated points. Points outside the range: "
                  f"{', '.join(result['out_of_range']) or 'none'}.", ""]
    return lines + mismatch_lines(mismatch)


def header_lines(settings):
    low, high = settings.usable_ff
    return [
        f"Cf = {settings.feedback_ff:g} fF, Vref = {settings.reference_v:g} V, "
        f"Vdd = {settings.supply_v:g} V, offset capacitor {settings.offset_ff:g} fF, "
        f"{settings.period_ns:g} ns clock. The usable range is {low:g} to {high:g} fF of charge Ccp, and "
        f"the limit there is {formula.LIMIT_PCT:g}% or {formula.LIMIT_FF:g} fF, whichever is larger.",
        "",
        "Counts are given with the sign of their trip. Counter Ccp uses both counts at the centres of their "
        "last interval. The error is counter Ccp less charge Ccp (the capacitor's value for an ideal point), "
        "and the predicted error is (9) of Section V with the count quantization as its noise term. "
        "The excursion is the farthest either summing node lay from the common mode after the reset cycle, "
        "in the measurement and the calibration pass.",
        "",
    ]


def cost_lines(corners, mismatch):
    return ["| bench | corners | cycles | ngspice CPU (core-min) | ms a cycle | wall (min) |",
            "|---|---|---|---|---|---|",
            cost_row("integrator", corners), cost_row("integrator_mismatch", mismatch), ""]


def write(out, bench_dir=BENCH_DIR, settings_path="config/integrator.toml", table="build/wires/table.csv",
          sweep_path="config/wires.toml", mismatch_dir=MISMATCH_DIR, config=CONFIG):
    settings = circuit.load_settings(settings_path)
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)
    corners, mismatch = results_at(bench_dir, mismatch_dir, config)
    lines = [
        "# Integrator report",
        "",
        "Written by `python3 -m drive_couple report` at the end of `make`, from the integrator bench that "
        "`signoff run` ran at each corner.",
        "",
        f"Run: source {source_revision()}. " + header_lines(settings)[0],
    ] + header_lines(settings)[1:]
    lines += bench_lines(corners, mismatch, settings, sweep, caps)
    lines += ["## Cost", ""] + cost_lines(corners, mismatch) + [
              f"The plan's targets are {TARGET_CORE_MINUTES} core-minutes for the integrator bench and "
              f"{MISMATCH_TARGET_CORE_MINUTES} for the mismatch cases. The cost per cycle includes the direct "
              "charge runs and the resistance runs.",
              ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)
