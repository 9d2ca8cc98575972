import math
import os
from pathlib import Path

from drive_couple.analytic import formulas
from drive_couple.analytic.bench import error_table
from drive_couple.reporting import ReportError, load, single_run, source_revision

BENCH_DIR = "build/signoff/drive_couple/spec/analytic"
PAPER = "Characterization of On-chip Interconnections and Capacitive Coupling Effect on CMOS Operational Amplifier"
STACK_KEYS = ("height_um", "thickness_um", "area_af_per_um2", "relative_permittivity", "sources")
ROW_KEYS = ("layer", "width_um", "length_um", "spacing_um", "magic_ff", "terms_ff", "estimates_ff", "errors_pct")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked(result, path):
    """The bench's result, refused unless it holds the stack, every estimate of every structure and
    the summary as numbers."""
    def garbled(what):
        return ReportError(f"{path}: {what}, so the report has no analytic estimate")

    if not isinstance(result, dict):
        raise garbled("not a JSON object")
    for key in ("technology", "style", "variant", "sidewalls", "ends", "stack", "structures", "summary"):
        if key not in result:
            raise garbled(f"no {key}")
    if not isinstance(result["stack"], dict) or not result["stack"]:
        raise garbled("the stack is empty")
    for layer, record in result["stack"].items():
        if not isinstance(record, dict) or any(key not in record for key in STACK_KEYS):
            raise garbled(f"the stack of {layer} lacks a value or its source")
        if not all(finite(record[key]) and record[key] > 0 for key in STACK_KEYS[:4]):
            raise garbled(f"a stack value of {layer} is not a positive number")
    if not isinstance(result["structures"], dict) or not result["structures"]:
        raise garbled("no structure")
    for name, row in result["structures"].items():
        if not isinstance(row, dict) or any(key not in row for key in ROW_KEYS):
            raise garbled(f"structure {name} lacks a field")
        if row["layer"] not in result["stack"]:
            raise garbled(f"structure {name} is on layer {row['layer']}, which the stack does not hold")
        errors = row["errors_pct"]
        if not isinstance(errors, dict) or any(not finite(errors.get(estimate)) for estimate in formulas.ESTIMATES):
            raise garbled(f"structure {name} lacks an error")
    for estimate in formulas.ESTIMATES:
        row = result["summary"].get(estimate) if isinstance(result["summary"], dict) else None
        if not isinstance(row, dict) or not all(finite(row.get(key)) for key in ("median_error_pct",
                                                                                 "worst_error_pct")):
            raise garbled(f"the summary lacks {estimate}")
    return result


def kit_relative(text):
    """A path of the kit as $PDK_ROOT/..., so that the report names no folder of one machine."""
    root = os.environ.get("PDK_ROOT")
    if root and text.startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT/" + text[len(root.rstrip("/")) + 1:]
    return text


def stack_lines(result):
    lines = ["## Stack", "",
             f"The stack is read at run time from the extract section of `{kit_relative(result['technology'])}`, "
             "style "
             f"{result['style']} and variant ({result['variant']}), the one the wires extraction "
             "uses. Heights are those of each layer's bottom above the substrate surface, which is the ground "
             "plane of the formulas.", "",
             "| layer | height h (um) | thickness t (um) | plate to substrate (aF/um2) | relative permittivity "
             "| height and thickness from | plate from |",
             "|---|---|---|---|---|---|---|"]
    for layer, record in result["stack"].items():
        lines.append(f"| {layer} | {record['height_um']:g} | {record['thickness_um']:g} | "
                     f"{record['area_af_per_um2']:g} | {record['relative_permittivity']:.4f} | "
                     f"{kit_relative(record['sources']['height_um'])} | "
                     f"{kit_relative(record['sources']['area_af_per_um2'])} |")
    return lines + [
        "",
        "The kit states no permittivity for the dielectric around its metals. The only one it prints is the gate "
        "oxide's, in the device models. We take the permittivity that Magic's plate capacitance implies at each "
        "layer's height (eps = C h), so formula (1) equals Magic's area term by construction and the ground "
        "errors below are those of the fringe terms.", ""]


def formula_lines(result):
    return ["## Formulas", "",
            f"Section II of \"{PAPER}\" gives, per line of length L, width W, thickness t, spacing s and height "
            "d = h above the ground plane:", "",
            "- (1) C_s = eps W L / d, face to face to the ground plane",
            "- (2) C_i = eps t L / s, face to face between the lines",
            "- (3) C_fs = eps L / pi ln((d + t + sqrt(t^2 + d t)) / s), fringe to the ground plane",
            "- (4) C_fi = eps L / pi ln((s + 2 W) / s), fringe between the lines",
            "- (5) C_fc = eps W / pi ln((h + t + sqrt(t^2 + h t)) / h), edge-to-edge fringe",
            "",
            "Formula (3) is printed with the spacing in the logarithm's denominator, while the conformal-mapping "
            "paper it cites has the height there, so both are evaluated. Formula (5) is printed with W where (3) "
            "has L, so it is taken as it stands and does not grow with the line.", "",
            "Section II pairs C_s with C_fs for a line over wide metal and obtains the coupling from (2) and (4). "
            f"The victim's ground takes C_fs at its {result['sidewalls']} sidewalls and C_fc at its {result['ends']} "
            "ends.", "",
            "| estimate | terms | compared with Magic's |", "|---|---|---|"] + [
        f"| {name} | {terms} | {'coupling' if name.startswith('coupling') else 'victim ground'} |"
        for name, terms in formulas.ESTIMATES.items()] + [""]


def summary_lines(result):
    lines = ["## Error against Magic", "",
             f"Over the {len(result['structures'])} structures of the wire sweep. The median is that of the signed "
             "errors, the worst is the largest in size with its sign. These figures are reported and not gated.", "",
             "| estimate | median (%) | worst (%) | worst structure |", "|---|---|---|---|"]
    for name, row in result["summary"].items():
        lines.append(f"| {name} | {row['median_error_pct']:+.1f} | {row['worst_error_pct']:+.1f} | "
                     f"{row.get('worst_structure', '')} |")
    lengths = sorted({row["length_um"] for row in result["structures"].values()})
    lines += ["", "Each cell gives the lowest and highest error (%) over the lengths "
                  f"({', '.join(f'{length:g}' for length in lengths)} um).", "",
              "| layer | spacing (um) | " + " | ".join(formulas.ESTIMATES) + " |",
              "|---|---|" + "---|" * len(formulas.ESTIMATES)]
    for (layer, spacing), cell in error_table(result["structures"]).items():
        lines.append(f"| {layer} | {spacing:g} | " + " | ".join(
            f"{cell[name][0]:+.1f} to {cell[name][1]:+.1f}" for name in formulas.ESTIMATES) + " |")
    return lines + [""]


def write(out, bench_dir=BENCH_DIR):
    result, path = single_run(bench_dir, "analytic.json", "analytic estimate")
    result = checked(result, path)
    lines = ["# Analytic report", "",
             "Written by `python3 -m drive_couple report` from the analytic bench. No corner bears on it, and "
             f"`signoff run` ran it in the folder of each corner ({result['runs_by_signoff']} runs, whose "
             "figures agree within 1e-9, relative or in their own unit).", "",
             f"Run: source {source_revision()}.", ""]
    lines += stack_lines(result) + formula_lines(result) + summary_lines(result)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return f"wrote {out}"
