import json
import statistics
import sys
from pathlib import Path

from drive_couple import commands
from drive_couple.analytic import formulas
from drive_couple.analytic.stack import CONFIG, StackError, load_settings, read_stack, technology_file
from drive_couple.benches import figure_line, setting
from drive_couple.kit import KitError
from drive_couple.wires.extraction import read_table
from drive_couple.wires.sweep import WireError, load_sweep

ERRORS = (StackError, WireError, KitError, OSError)


def compared(estimate):
    """Which of Magic's capacitances an estimate stands for: ground or coupling."""
    return estimate.split("_", 1)[0]


def structure_rows(sweep, caps, stack):
    """Each structure's formula terms, estimates and percent errors against Magic's victim line."""
    rows = {}
    for structure in sweep.structures:
        layer = stack[structure.layer.name]
        parts = formulas.terms(layer.permittivity_ff_per_um, structure.layer.width_um, layer.thickness_um.value,
                               layer.height_um.value, structure.spacing_um, structure.length_um)
        estimates = formulas.estimates(parts)
        magic = {"ground": caps[structure.name].victim_ground_ff, "coupling": caps[structure.name].coupling_ff}
        rows[structure.name] = {
            "layer": structure.layer.name,
            "width_um": structure.layer.width_um,
            "length_um": structure.length_um,
            "spacing_um": structure.spacing_um,
            "magic_ff": magic,
            "terms_ff": parts,
            "estimates_ff": estimates,
            "errors_pct": {name: 100 * (value - magic[compared(name)]) / magic[compared(name)]
                           for name, value in estimates.items()},
        }
    return rows


def summary(rows):
    """Median of the signed errors over the structures, and the worst (largest in size, with its sign)."""
    result = {}
    for name in formulas.ESTIMATES:
        errors = {structure: row["errors_pct"][name] for structure, row in rows.items()}
        worst = max(errors, key=lambda structure: abs(errors[structure]))
        result[name] = {"median_error_pct": statistics.median(errors.values()), "worst_error_pct": errors[worst],
                        "worst_structure": worst}
    return result


def error_table(rows):
    """The lowest and highest error of each estimate over the lengths, per layer and spacing."""
    table = {}
    for row in rows.values():
        cell = table.setdefault((row["layer"], row["spacing_um"]), {})
        for name, error in row["errors_pct"].items():
            low, high = cell.get(name, (error, error))
            cell[name] = (min(low, error), max(high, error))
    return dict(sorted(table.items()))


def stack_record(layer):
    return {
        "magic_type": layer.magic_type,
        "plane": layer.plane,
        "height_um": layer.height_um.value,
        "thickness_um": layer.thickness_um.value,
        "area_af_per_um2": layer.area_af_per_um2.value,
        "relative_permittivity": layer.relative_permittivity,
        "sources": {"height_um": layer.height_um.source, "thickness_um": layer.thickness_um.source,
                    "area_af_per_um2": layer.area_af_per_um2.source},
    }


def inputs(table, sweep_path, config_path):
    """The sweep, Magic's table and the stack, every one read and checked before anything is written."""
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)
    settings = load_settings(config_path)
    technology = technology_file(settings)
    stack = read_stack(settings, technology, sorted({structure.layer.name for structure in sweep.structures}))
    return sweep, caps, settings, technology, stack


def run_bench(out, table="build/wires/table.csv", sweep_path="config/wires.toml", config_path=CONFIG):
    sweep, caps, settings, technology, stack = inputs(table, sweep_path, config_path)
    rows = structure_rows(sweep, caps, stack)
    result = {
        "table": str(table),
        "sweep": str(sweep_path),
        "technology": str(technology),
        "style": settings.style,
        "variant": settings.variant,
        "vacuum_permittivity_ff_per_um": formulas.VACUUM_PERMITTIVITY_FF_PER_UM,
        "sidewalls": formulas.SIDEWALLS,
        "ends": formulas.ENDS,
        "estimates": formulas.ESTIMATES,
        "stack": {name: stack_record(layer) for name, layer in stack.items()},
        "structures": rows,
        "summary": summary(rows),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "analytic.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    lines = [figure_line("structures", len(result["structures"]))]
    for layer, record in result["stack"].items():
        lines.append(figure_line(f"{layer}_relative_permittivity", record["relative_permittivity"]))
    for name, row in result["summary"].items():
        lines.append(figure_line(f"{name}_median_error_pct", row["median_error_pct"]))
        lines.append(figure_line(f"{name}_worst_error_pct", row["worst_error_pct"]))
    return lines


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.analytic.bench", command="analytic",
                             description="formulas (1) to (5) on the kit's stack against Magic over the wire sweep")
    parser.add_argument("--out", help="work folder, default: $SIGNOFF_DIR, else build/analytic")
    parser.add_argument("--table", default="build/wires/table.csv")
    parser.add_argument("--sweep", default="config/wires.toml")
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)

    out = setting(arguments.out, "SIGNOFF_DIR", "build/analytic")
    try:
        result = run_bench(out, arguments.table, arguments.sweep, arguments.config)
    except ERRORS as error:
        return commands.fail("analytic", error)
    print("\n".join(figures(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
