from pathlib import Path

import numpy as np

from drive_couple import kit as kitlib
from drive_couple.reporting import ReportError, load, source_revision
from drive_couple.wires.extraction import PATH_TABLE, read_path_table, read_table
from drive_couple.wires.sweep import load_sweep

BENCH_DIR = "build/signoff/drive_couple/spec/wires"


def per_um(sweep, caps):
    """Coupling and ground capacitance per um of each layer and spacing, as the slope of a
    straight line through the lengths of the sweep, and the line's intercept (the ends)."""
    groups = {}
    for structure in sweep.structures:
        groups.setdefault((structure.layer.name, structure.spacing_um), []).append(structure)
    rows = []
    for (layer, spacing), structures in groups.items():
        lengths = np.array([structure.length_um for structure in structures])
        coupling = np.array([caps[structure.name].coupling_ff for structure in structures])
        ground = np.array([caps[structure.name].victim_ground_ff for structure in structures])
        coupling_slope, coupling_end = np.polyfit(lengths, coupling, 1)
        ground_slope, ground_end = np.polyfit(lengths, ground, 1)
        # the coupling intercepts are below 0.1 aF, so they are rounded to avoid printing -0.0000
        rows.append((layer, spacing, coupling_slope, round(coupling_end, 4) + 0.0, ground_slope,
                     round(ground_end, 4) + 0.0))
    return rows


def write(out, table="build/wires/table.csv", sweep_path="config/wires.toml", bench_dir=BENCH_DIR,
          extraction="build/wires/extraction.json", steps="build/steps.json"):
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)
    path_caps = read_path_table(Path(table).with_name(PATH_TABLE), sweep)
    magic = load(extraction, "Magic cost")
    ledger = {row["step"]: row for row in load(steps, "step times")}
    if "wires" not in ledger:
        raise ReportError(f"{steps}: no wires step, so the report has no extraction time")
    corners = {corner: load(Path(bench_dir) / corner / "wires.json", f"wires bench at {corner}")
               for corner in kitlib.CORNERS}
    layers = sorted({structure.layer.name for structure in sweep.structures})
    widths = sorted({structure.layer for structure in sweep.structures}, key=lambda layer: layer.name)
    lengths = sorted({structure.length_um for structure in sweep.structures})

    lines = [
        "# Wires report",
        "",
        "Written by `python3 -m drive_couple report` at the end of `make`, from the Magic extraction in "
        "`build/wires` and the wires bench that `signoff run` ran at each corner.",
        "",
        f"Run: source {source_revision()}, {len(sweep.structures)} structures on {magic['workers']} cores.",
        "",
        "## Capacitance per micrometre",
        "",
        f"Slope and intercept of a straight line through the {len(lengths)} lengths, from Magic "
        "(`ext2spice cthresh 0`). "
        "Ground is each line's capacitance to substrate.",
        "",
        "| layer | spacing (um) | coupling (fF/um) | coupling at the ends (fF) | ground (fF/um) | ground at the ends (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for layer, spacing, coupling, coupling_end, ground, ground_end in per_um(sweep, caps):
        lines.append(f"| {layer} | {spacing:g} | {coupling:.5f} | {coupling_end:+.4f} | {ground:.5f} | "
                     f"{ground_end:+.4f} |")

    lines += ["", "## Path pairs", "",
              "Line pairs of the release paths that the sweep does not hold, drawn and extracted like the sweep "
              f"into `{PATH_TABLE}` and read back with it.", "",
              "| structure | victim ground (fF) | aggressor ground (fF) | coupling (fF) |", "|---|---|---|---|"]
    for structure in sweep.path_pairs:
        pair = path_caps[structure.name]
        lines.append(f"| {structure.name} | {pair.victim_ground_ff:.4f} | {pair.aggressor_ground_ff:.4f} | "
                     f"{pair.coupling_ff:.4f} |")

    lines += ["", "## Resistance per micrometre", "",
              "Measured in ngspice on the kit's metal resistor models at the drawn width ("
              + ", ".join(f"{layer.name} {layer.width_um:g} um" for layer in widths)
              + "), with the corner header that signoff gave the bench.", "",
              "| corner | " + " | ".join(f"{layer} (ohm/um)" for layer in layers) + " |",
              "|---|" + "---|" * len(layers)]
    for corner, result in corners.items():
        values = " | ".join(f"{result['resistance_ohm_per_um'][layer]:.5f}" for layer in layers)
        lines.append(f"| {corner} | {values} |")

    lines += ["", "## Ladder and read-back", "",
              "| corner | sections | worst ladder change (%) | at | worst read-back error (%) | net | "
              "worst Elmore error (%) | at | structures read | path pairs read |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in corners.items():
        lines.append(f"| {corner} | {result['sections']} | {result['ladder_change_pct']:.4f} | "
                     f"{result['ladder_change_worst']} | {result['readback_error_pct']:.2e} | "
                     f"{result['readback_worst_net']} | {result['readback_elmore_pct']:.2e} | "
                     f"{result['readback_elmore_worst']} | {result['structures_read']} | "
                     f"{result['path_pairs_read']} |")

    lines += ["", "## Wire delay", "",
              "OpenSTA's wire delay (`report_edges`, `dmp_ceff_elmore`) from the inv_2 driver pin to the receiver "
              "pin of each checked line, and its gap to the Elmore constant of the ladder. The gap is printed "
              "for information and is not gated.", "",
              "| corner | line | receiver input | OpenSTA (ps) | Elmore (ps) | gap (%) |", "|---|---|---|---|---|---|"]
    for corner, result in corners.items():
        for name, row in result["wire_delays"].items():
            line, edge = name.split("/")
            lines.append(f"| {corner} | {line} | {edge} | {row['opensta_ps']:.3f} | {row['elmore_ps']:.3f} | "
                         f"{row['error_pct']:.2f} |")

    bench_cpu = sum(result["cpu_seconds"] for result in corners.values())
    lines += ["", "## Cost", "",
              "| part | wall (min) | CPU (core-min) |", "|---|---|---|",
              f"| Magic extraction, {len(sweep.structures)} line pairs, {len(sweep.path_pairs)} path pairs and "
              f"{len(sweep.lines)} isolated "
              f"line{'s' if len(sweep.lines) != 1 else ''} (make wires) | "
              f"{ledger['wires']['wall_seconds'] / 60:.2f} | {ledger['wires']['cpu_seconds'] / 60:.2f} |",
              f"| wires bench, {len(corners)} corners (inside signoff run) | "
              f"{sum(result['wall_seconds'] for result in corners.values()) / 60:.2f} | {bench_cpu / 60:.2f} |",
              "",
              f"The plan's target for this step is 1 core-minute. Magic used {magic['magic_cpu_seconds'] / 60:.2f} "
              "core-minutes of its own CPU time.",
              ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)

