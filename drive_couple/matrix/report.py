import math
from pathlib import Path

from drive_couple.matrix.system import ENTRIES, SEVENTH, STRUCTURES
from drive_couple.reporting import ReportError, load, single_run, source_revision

BENCH_DIR = "build/signoff/drive_couple/spec/matrix"
TARGET_CORE_MINUTES = 2  # the plan's CI budget for the matrix and analytic benches together
LAYER_KEYS = ("layout", "width_um", "length_um", "spacing_um", "structures_ff", "entries_ff", "magic_ff",
              "entry_errors_pct", "entry_references", "seventh_predicted_ff", "seventh_measured_ff",
              "seventh_error_pct")
NUMBERS = ("seventh_error_pct", "entry_error_pct", "limit_pct", "determinant", "condition", "runs",
           "magic_cpu_seconds", "ngspice_cpu_seconds", "cpu_seconds", "wall_seconds", "workers")
KEYS = ("structures", "layers", "seventh_worst_layer", "entry_worst") + NUMBERS


def number(path, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {value!r}, not a number")
    return value


def check(path, result):
    """Every key and number that the report prints, so that a garbled file is refused before writing."""
    if not isinstance(result, dict):
        raise ReportError(f"{path}: not a matrix bench result")
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise ReportError(f"{path}: gives no {', '.join(missing)}")
    for key in NUMBERS:
        number(path, key, result[key])
    if not isinstance(result["structures"], dict) or set(result["structures"]) != set(STRUCTURES):
        raise ReportError(f"{path}: does not describe the structures {', '.join(STRUCTURES)}")
    if not isinstance(result["layers"], dict) or not result["layers"]:
        raise ReportError(f"{path}: lists no layer")
    for name, layer in result["layers"].items():
        if not isinstance(layer, dict):
            raise ReportError(f"{path}: layer {name} is not a table")
        missing = [key for key in LAYER_KEYS if key not in layer]
        if missing:
            raise ReportError(f"{path}: layer {name} gives no {', '.join(missing)}")
        for key, names in (("structures_ff", STRUCTURES), ("entries_ff", ENTRIES), ("magic_ff", ENTRIES),
                           ("entry_errors_pct", ENTRIES), ("entry_references", ENTRIES)):
            if not isinstance(layer[key], dict):
                raise ReportError(f"{path}: layer {name} {key} is not a table")
            for item in names:
                if key == "entry_references":
                    if layer[key].get(item) not in ("own", "line total"):
                        raise ReportError(f"{path}: layer {name} names no reference for {item}")
                else:
                    number(path, f"layer {name} {key} {item}", layer[key].get(item))
        for key in ("width_um", "length_um", "spacing_um", "seventh_predicted_ff", "seventh_measured_ff",
                    "seventh_error_pct"):
            number(path, f"layer {name} {key}", layer[key])


def structure_lines(result):
    layers = result["layers"]
    lines = ["## Structures", "",
             "Each structure's capacitance is the charge of the source that ramps its joined lines, over the "
             "swing, with the other lines at 0 V.", "",
             "| structure | lines | " + " | ".join(f"{name} (fF)" for name in layers) + " |",
             "|---|---|" + "---|" * len(layers)]
    for structure, words in result["structures"].items():
        values = " | ".join(f"{layer['structures_ff'][structure]:.4f}" for layer in layers.values())
        lines.append(f"| {structure} | {words} | {values} |")
    return lines + [""]


def fixed(value, digits=5):
    # a value that rounds to zero is printed without its sign
    return f"{round(value, digits) + 0.0:.{digits}f}"


def verdict(value, limit):
    return "pass" if value <= limit else "FAIL"


def entry_lines(result):
    lines = ["## Matrix against Magic", "",
             "The entries come from the six structures A, B, C, D, E and G through system (5). C11, C22 and "
             "C33 are each line's capacitance to the substrate, the others the coupling between two lines. "
             "Magic's entries are its own capacitors between the same nodes."]
    absent = sorted({entry.upper() for layer in result["layers"].values() for entry in ENTRIES
                     if layer["entry_references"][entry] != "own"})
    if absent:
        lines[-1] += (f" Magic gives no {' or '.join(absent)} capacitor, because it couples a line only to its "
                      "nearest neighbour on the layer, so such an entry has its error taken against the smaller "
                      "total capacitance of its two lines.")
    lines += ["", "| layer | entry | matrix (fF) | Magic (fF) | error (%) | error against |",
              "|---|---|---|---|---|---|"]
    for name, layer in result["layers"].items():
        for entry in ENTRIES:
            against = "Magic's entry" if layer["entry_references"][entry] == "own" else "line total"
            lines.append(f"| {name} | {entry.upper()} | {fixed(layer['entries_ff'][entry])} | "
                         f"{fixed(layer['magic_ff'][entry])} | {layer['entry_errors_pct'][entry]:.2e} | {against} |")
    limit = result["limit_pct"]
    return lines + ["", f"The worst entry is {result['entry_worst']} at {result['entry_error_pct']:.2e}% against "
                        f"the limit of {limit:g}%: {verdict(result['entry_error_pct'], limit)}.", ""]


def seventh_lines(result):
    lines = ["## Seventh structure", "",
             f"Structure {SEVENTH} ({result['structures'][SEVENTH]}) is predicted from the matrix as C12 + C13 + "
             "C22 + C33 and set against its own measurement. For a linear network of three conductors it equals "
             "A + B + C - D - E + G exactly, so this row catches an error in one structure's run, and the entry "
             "row catches an error that all seven share.", "",
             "| layer | predicted (fF) | measured (fF) | error (%) |", "|---|---|---|---|"]
    for name, layer in result["layers"].items():
        lines.append(f"| {name} | {fixed(layer['seventh_predicted_ff'])} | {fixed(layer['seventh_measured_ff'])} | "
                     f"{layer['seventh_error_pct']:.2e} |")
    limit = result["limit_pct"]
    return lines + ["", f"The worst layer is {result['seventh_worst_layer']} at {result['seventh_error_pct']:.2e}% "
                        f"against the limit of {limit:g}%: {verdict(result['seventh_error_pct'], limit)}. The "
                        f"coefficient matrix of (5) has determinant {result['determinant']:.3f} and 2-norm "
                        f"condition number {result['condition']:.2f}, so a measurement error grows by at most "
                        "that factor in the entries.", ""]


def cost_lines(result):
    count = result.get("runs_by_signoff", 1)
    return ["## Cost", "",
            f"Over the bench's {count} runs in signoff together.", "",
            "| part | runs | CPU (s) |", "|---|---|---|",
            f"| Magic | {len(result['layers']) * count} | {result['magic_cpu_seconds']:.2f} |",
            f"| ngspice | {result['runs'] * count} | {result['ngspice_cpu_seconds']:.2f} |",
            f"| whole bench | | {result['cpu_seconds']:.2f} |", "",
            f"The bench took {result['wall_seconds']:.1f} s of wall time on {result['workers']} workers and "
            f"{result['cpu_seconds'] / 60:.3f} core-minutes, against the plan's {TARGET_CORE_MINUTES} for the "
            "matrix and analytic benches together.", ""]


def write(out, bench_dir=BENCH_DIR):
    result, path = single_run(bench_dir, "matrix.json", "matrix bench")
    check(path, result)
    first = next(iter(result["layers"].values()))
    lines = ["# Capacitance matrix report", "",
             "Written by `python3 -m drive_couple report` from the matrix bench. No corner bears on it, and "
             f"`signoff run` ran it in the folder of each corner ({result['runs_by_signoff']} runs, whose figures "
             "agree within 1e-9, relative or in their own unit).", "",
             f"Run: source {source_revision()}, bench result {path}.", "",
             f"Three parallel lines of minimum width ({first['width_um']:g} um), {first['length_um']:g} um long "
             f"and {first['spacing_um']:g} um apart, are drawn and extracted in Magic on "
             f"{' and '.join(result['layers'])}. The structures are those of Figure 2 in Section 2 of \"A Method "
             "for On-Chip Interconnect Characterization\", measured by charge in ngspice on Magic's own "
             "capacitor netlist.", ""]
    lines += structure_lines(result) + entry_lines(result) + seventh_lines(result) + cost_lines(result)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return f"wrote {out}"
