from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.crosstalk import report as crosstalk_report
from drive_couple.paths import histograms
from drive_couple.reporting import ReportError, corner_name, load, source_revision

BENCH_DIR = "build/signoff/drive_couple/spec/paths"
TARGET_CORE_MINUTES = 11  # the plan's CI budget for the path bench at five corners
SWITCHINGS = ("same", "opposite")


def case_text(row, switching):
    """SPICE delay, STA with the SDF and the error of one switching direction, or its search's limit."""
    found = row[switching]
    if "limit_error" in found:
        return "at its limit | |"
    return f"{found['spice_ps']:.1f} | {found['sta_sdf_ps']:.1f} | {found['error_pct']:+.2f}%"


def delay_lines(results):
    lines = ["## Path delays", "",
             "Delays from the path input to its output in ps. STA runs at Miller 0, 1 and 2 without the SDF, and "
             "at Miller 1 with the SDF, whose min times same switching and whose max times opposite switching. "
             "Errors are of the SPICE delay.", "",
             "| corner | path | victim | SPICE quiet | STA M0 | STA M1 | STA M2 | quiet error | SPICE same | "
             "STA M1 + SDF min | same error | SPICE opposite | STA M1 + SDF max | opposite error |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            for edge, row in path["rows"].items():
                sta = row["sta_miller_ps"]
                lines.append(
                    f"| {corner_name(corner)} | {name} | {edge} | {row['spice_quiet_ps']:.1f} | {sta['0']:.1f} | "
                    f"{sta['1']:.1f} | {sta['2']:.1f} | {row['quiet_error_pct']:+.2f}% | {case_text(row, 'same')} | "
                    f"{case_text(row, 'opposite')} |")
    return lines + [""]


def delta_lines(results):
    lines = ["## Deltas per victim arc class", "",
             "The SDF delta is the net bench's worst delta, and the path delta is the SPICE path delay at the "
             "skew that the search on the whole path chose, less the quiet path delay. The share is of 5% of "
             "the path delta or 3 ps, whichever is larger.", "",
             "| corner | path | class (cell, arc, victim edge, switching) | SDF delta (ps) | path delta (ps) | "
             "share |", "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            stage = path["coupled_stage"]
            for edge, row in path["rows"].items():
                for switching in SWITCHINGS:
                    found = row[switching]
                    if "limit_error" in found:
                        lines.append(f"| {corner_name(corner)} | {name} | {stage['cell']} {stage['arc']}, {edge}, "
                                     f"{switching} | search at its limit | | |")
                        continue
                    lines.append(f"| {corner_name(corner)} | {name} | {stage['cell']} {stage['arc']}, {edge}, "
                                 f"{switching} | {found['sdf_delta_ps']:+.2f} | {found['path_delta_ps']:+.2f} | "
                                 f"{found['delta_share']:.3f} |")
    return lines + [""]


def check_lines(results):
    lines = ["## Glitches, read-back and the SDF", "",
             "| corner | path | net glitch high / low (mV) | path glitch high / low (mV) | worst SPEF read-back "
             "error | SDF increment error (ps) | timed from characterized tables |", "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            net, whole = path["net"]["glitch"], path["whole"]["glitch"]
            readback = path["readback"]
            lines.append(f"| {corner_name(corner)} | {name} | {net['high']['glitch_mv']:+.1f} / "
                         f"{net['low']['glitch_mv']:+.1f} | {whole['high']['glitch_mv']:+.1f} / "
                         f"{whole['low']['glitch_mv']:+.1f} | {readback['worst_pct']:.2g}% ({readback['worst_net']}, "
                         f"{readback['worst_form']}) | {path['sdf_increment_error_ps']:.2g} | "
                         f"{', '.join(path['liberty_misses']) or 'none'} |")
    return lines + [""]


def alignment_lines(results):
    """The crosstalk report's alignment table for the searches on the whole path."""
    whole = {corner: {"paths": {name: {"searches": path["whole"]["searches"]} for name, path in result["paths"].items()}}
             for corner, result in results.items()}
    lines = crosstalk_report.alignment_lines(whole)
    return ["## Alignment and the receiver input on the whole path"] + lines[1:]


def bracket_lines(results):
    lines = ["## Miller bracket", "",
             "Same switching is set against STA at Miller 0 to 1 and opposite switching against Miller 1 to 2. "
             "Each path and direction outside its bracket is listed with the effective Miller factor, the factor "
             "on the straight line through the bracket's two STA delays at which STA would give the SPICE delay. "
             "The misses are a result of grounded coupling and are not gated.", ""]
    misses = [(corner, name, miss) for corner, result in results.items() for name, path in result["paths"].items()
              for miss in path["bracket_misses"]]
    evaluated = sum(len(path["rows"]) * len(SWITCHINGS) - path["bracket_unevaluated"] for result in results.values()
                    for path in result["paths"].values())
    unevaluated = sum(path["bracket_unevaluated"] for result in results.values() for path in result["paths"].values())
    lines.append(f"{len(misses)} of {evaluated} evaluated path directions lie outside their bracket, and "
                 f"{unevaluated} could not be evaluated.")
    lines.append("")
    if misses:
        lines += ["| corner | path | victim | switching | SPICE (ps) | STA bracket (ps) | effective Miller factor |",
                  "|---|---|---|---|---|---|---|"]
        for corner, name, miss in misses:
            low, high = miss["bracket_ps"]
            lines.append(f"| {corner_name(corner)} | {name} | {miss['victim']} | {miss['switching']} | "
                         f"{miss['spice_ps']:.1f} | {low:.1f} to {high:.1f} | {miss['effective_miller']:.2f} |")
        lines.append("")
    return lines


def cost_lines(results):
    cpu = sum(result["cpu_seconds"] for result in results.values()) / 60
    runs = sum(result["runs"] for result in results.values())
    sources = [path["net_bench_source"] for result in results.values() for path in result["paths"].values()]
    own = sum(source == "the path bench's own runs" for source in sources)
    return ["## Cost", "",
            f"The bench took {cpu:.2f} core-minutes over {len(results)} corners ({runs} ngspice runs), against "
            f"the plan's {TARGET_CORE_MINUTES}. The net bench that gives the SDF increments was taken from the "
            f"crosstalk bench of the same signoff run for {len(sources) - own} of {len(sources)} paths at their "
            f"corners and run by the path bench itself, at its own cost, for {own}.", ""]


def write(out, bench_dir=BENCH_DIR, png_dir="build/reports"):
    results = {corner: load(Path(bench_dir) / corner / "paths.json", f"path bench at {corner}")
               for corner in kitlib.CORNERS}
    try:
        lines = ["# Path report", "",
                 "Written by `python3 -m drive_couple report` at the end of `make`, from the path bench that "
                 "`signoff run` ran at each corner.", "",
                 f"Run: source {source_revision()}.", ""]
        lines += delay_lines(results) + delta_lines(results) + histograms.text_lines(results, png_dir)
        lines += check_lines(results) + alignment_lines(results) + bracket_lines(results) + cost_lines(results)
        figures = histograms.write_pngs(results, png_dir)
    except KeyError as error:
        raise ReportError(f"a path bench result lacks {error}") from None
    Path(out).write_text("\n".join(lines))
    return "\n".join(bracket_lines(results)) + f"wrote {out}\ndrew the histograms of {len(figures)} corners in {png_dir}"
