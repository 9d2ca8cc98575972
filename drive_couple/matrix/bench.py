import json
import sys
import time
from pathlib import Path

from drive_couple import commands
from drive_couple.benches import cpu_seconds, figure_line, setting
from drive_couple.kit import KitError
from drive_couple.matrix import charge, lines, system
from drive_couple.matrix.system import ENTRIES, SEVENTH, STRUCTURES, MatrixError
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Pool, SimulationError
from drive_couple.wires.sweep import WireError

ERRORS = (MatrixError, WireError, SimulationError, MeasurementError, KitError, OSError)
LIMIT_PCT = 1.0  # both spec rows


def evaluate(measured, magic):
    """The matrix of one layer from its seven measured structures, against the seventh structure and
    against Magic's entries."""
    entries = system.solve(measured)
    errors, references = system.entry_errors(entries, magic)
    return {
        "structures_ff": measured,
        "magic_structures_ff": system.structures_from(magic),
        "entries_ff": entries,
        "magic_ff": magic,
        "entry_errors_pct": errors,
        "entry_references": references,
        "seventh_predicted_ff": system.predict(entries),
        "seventh_measured_ff": measured[SEVENTH],
        "seventh_error_pct": system.seventh_error_pct(measured, entries),
    }


def summarize(layers):
    seventh = {name: layer["seventh_error_pct"] for name, layer in layers.items()}
    entries = {f"{name} {entry.upper()}": layer["entry_errors_pct"][entry]
               for name, layer in layers.items() for entry in ENTRIES}
    seventh_worst = max(seventh, key=seventh.get)
    entry_worst = max(entries, key=entries.get)
    return {
        "seventh_error_pct": seventh[seventh_worst],
        "seventh_worst_layer": seventh_worst,
        "entry_error_pct": entries[entry_worst],
        "entry_worst": entry_worst,
        "limit_pct": LIMIT_PCT,
    }


def run_bench(out, config_path="config/matrix.toml", sweep_path="config/wires.toml", workers=None, layers=None):
    started, cpu = time.monotonic(), cpu_seconds()
    settings = lines.load_settings(config_path, sweep_path)
    layouts = settings.layouts
    if layers is not None:
        layouts = tuple(layout for layout in layouts if layout.layer.name in layers)
        if not layouts:
            raise MatrixError(f"no layer named {', '.join(layers)} in {config_path}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # MAGIC
    extractions, magic_cpu = lines.extract_all(layouts, out, workers)

    # CHARGE RUNS
    pool = Pool(out / "runs", workers)
    try:
        jobs = [charge.charge_job(settings, extractions[layout.layer.name], structure)
                for layout in layouts for structure in STRUCTURES]
        outcomes = pool.run(jobs)
    finally:
        pool.close()
    values = iter(outcome.value for outcome in outcomes)

    # MATRIX
    results = {}
    for layout in layouts:
        measured = {structure: next(values) for structure in STRUCTURES}
        extraction = extractions[layout.layer.name]
        results[layout.layer.name] = {
            "layout": layout.name,
            "width_um": layout.layer.width_um,
            "length_um": layout.length_um,
            "spacing_um": layout.spacing_um,
            "netlist": str(extraction.path),
            **evaluate(measured, extraction.magic_ff),
        }
    result = {
        "structures": {name: system.describe(name) for name in STRUCTURES},
        "layers": results,
        **summarize(results),
        "determinant": system.determinant(),
        "condition": system.condition(),
        "swing_v": settings.swing_v,
        "ramp_ns": settings.ramp_ns,
        "runs": pool.runs,
        "workers": pool.workers,
        "magic_cpu_seconds": magic_cpu,
        "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    (out / "matrix.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    printed = [figure_line(key, result[key]) for key in ("seventh_error_pct", "entry_error_pct")]
    for name, layer in result["layers"].items():
        printed += [figure_line(f"{name}_{entry}_ff", layer["entries_ff"][entry]) for entry in ENTRIES]
    return printed


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.matrix.bench", command="matrix",
                             description="capacitance matrix of three Magic lines from the charge of seven "
                                         "structures, against the seventh and against Magic's entries")
    parser.add_argument("--out", help="work folder, default: $SIGNOFF_DIR, else build/matrix")
    parser.add_argument("--config", default="config/matrix.toml")
    parser.add_argument("--sweep", default="config/wires.toml", help="the layer tables")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)

    out = setting(arguments.out, "SIGNOFF_DIR", "build/matrix")
    try:
        result = run_bench(out, arguments.config, arguments.sweep, arguments.workers)
    except ERRORS as error:
        return commands.fail("matrix", error)
    print("\n".join(figures(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
