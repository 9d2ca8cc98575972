from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.reporting import ReportError, corner_name, load, source_revision

BENCH_DIR = "build/signoff/drive_couple/spec/crosstalk"
REFERENCES = "build/crosstalk/references/references.json"
TARGET_CORE_MINUTES = 8  # the plan's CI budget for the bench at five corners
REFERENCES_TARGET_CORE_MINUTES = 4  # the plan's CI budget for the second references
SEARCHES = ("rise_same", "rise_opposite", "fall_same", "fall_opposite")
EDGE_SWEEPS = ("rise_same", "rise_opposite", "fall_same")


def search_cell(found):
    if "limit_error" in found:
        return "at its limit"
    text = f"{found['delta_ps']:+.1f} / {found['skew_ps']:+.1f} / {found['base_runs']} of {found['limit']}"
    if found["extensions"]:
        text += f" + {found['extension_runs']} in {found['extensions']} extensions"
    return text


def crossing_text(skews):
    if not skews:
        return "none"
    return f"{len(skews)}, from {skews[0]:+.1f} to {skews[-1]:+.1f} ps"


def delta_lines(results):
    lines = ["## Delta delay", "",
             "Each cell gives the delta (ps), the skew of the aggressor edge at its line's near end from the "
             "quiet victim edge at the receiver input (ps), and the runs of the coarse scan and golden section "
             "against their limit, with the runs of any window extension after them.", "",
             "| corner | path | victim | quiet delay (ps) | window (ps) | same switching | opposite switching |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            for edge, quiet in path["quiet"].items():
                low, high = quiet["window_ps"]
                lines.append(f"| {corner_name(corner)} | {name} | {edge} | {quiet['delay_ps']:.1f} | "
                             f"{low:+.1f} to {high:+.1f} | {search_cell(path['searches'][f'{edge}_same'])} | "
                             f"{search_cell(path['searches'][f'{edge}_opposite'])} |")
    return lines + [""]


def alignment_lines(results):
    lines = ["## Alignment and the receiver input", "",
             "The nominal skew places the aggressor's near-end edge as it would fall beside a quiet victim. The "
             "measured offset is the aggressor's first 50% crossing at its line's near end less the quiet victim "
             "edge at the receiver input, in the run at the chosen skew. The direction check reads the sign of the "
             "change of the victim's 50% crossing at the receiver input against the quiet run, and the delta of "
             "the span is the reported figure and the SDF's source.", "",
             "| corner | path | victim | switching | nominal skew (ps) | measured offset (ps) | "
             "receiver input change (ps) | span delta (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            for key in SEARCHES:
                found = path["searches"][key]
                edge, switching = key.split("_")
                if "limit_error" in found:
                    lines.append(f"| {corner_name(corner)} | {name} | {edge} | {switching} | at its limit | | | |")
                    continue
                lines.append(f"| {corner_name(corner)} | {name} | {edge} | {switching} | {found['skew_ps']:+.1f} | "
                             f"{found['aggressor_offset_ps']:+.1f} | {found['receiver_delta_ps']:+.1f} | "
                             f"{found['delta_ps']:+.1f} |")
    return lines + [""]


def glitch_lines(results):
    lines = ["## Glitch", "",
             "The signed peak at the receiver input, from the held level, with the aggressor's edge at its "
             "line's near end.", "",
             "| corner | path | held high (mV) | aggressor fall (ps) | held low (mV) | aggressor rise (ps) |",
             "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            high, low = path["glitch"]["high"], path["glitch"]["low"]
            lines.append(f"| {corner_name(corner)} | {name} | {high['glitch_mv']:+.1f} | "
                         f"{high['aggressor_slew_ps']:.1f} | {low['glitch_mv']:+.1f} | {low['aggressor_slew_ps']:.1f} |")
    return lines + [""]


def check_lines(results):
    lines = ["## Directions, limits and crossings", "",
             "Runs of each search whose coupled edge crossed 50% at the receiver input more than once. The "
             "opposite-switching delay takes the last crossing in the final direction and same switching the "
             "first.", "",
             "| corner | path | direction errors | searches at their limit | searches at a window edge | "
             "several crossings, rise opposite | several crossings, fall opposite |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for name, path in result["paths"].items():
            crossings = [crossing_text(path["searches"][key].get("several_crossings_ps", []))
                         for key in ("rise_opposite", "fall_opposite")]
            lines.append(f"| {corner_name(corner)} | {name} | {path['direction_errors']} | "
                         f"{path['searches_at_limit']} | {path['searches_at_window_edge']} | {crossings[0]} | "
                         f"{crossings[1]} |")
    messages = [f"- {corner} {name}: {message}" for corner, result in results.items()
                for name, path in result["paths"].items()
                for message in path["direction_messages"] + path["limit_messages"] + path["window_edge_messages"]]
    return lines + [""] + (messages + [""] if messages else [])


def reference_lines(references):
    swept = references["sweep"]
    lines = ["## Second references", "",
             f"All run at {references['corner']} on {references['path']}.", "",
             f"The exhaustive sweep ran {swept['sweep_runs']} skews 1 ps apart over the window of victim "
             f"{swept['victim']}, {swept['switching']} switching.", "",
             "| | delta (ps) | skew (ps) | runs |", "|---|---|---|---|",
             f"| exhaustive sweep | {swept['sweep_delta_ps']:+.3f} | {swept['sweep_skew_ps']:+.1f} | "
             f"{swept['sweep_runs']} |",
             f"| adaptive search | {swept['search_delta_ps']:+.3f} | {swept['search_skew_ps']:+.1f} | "
             f"{swept['search_runs']} |", "",
             f"The search differs from the sweep by {swept['difference_ps']:+.3f} ps against the limit of "
             f"{swept['limit_ps']:g} ps: {'pass' if swept['passed'] else 'FAIL'}.", ""]
    lines += edge_sweep_lines(references["edge_sweeps"])
    lines += ["The glitch is set against the single-pole ramp response Vdd Cc/(Cc+Cg) (tau/tr)(1 - exp(-tr/tau)), "
              "tau = Rh (Cc + Cg). Rh comes from a DC run of the holding driver with 1 uA drawn from its output, "
              "tr from the aggressor's 20% to 80% time at its line's near end as a full ramp, Cc from Magic, and "
              "Cg from Magic's ground capacitance of the victim line and the receiver's pin capacitance in the "
              "corner's library. The driver's own output capacitance is not in Cg.", "",
              "| held | glitch (mV) | single pole (mV) | error | Rh (ohm) | tr (ps) | Cc (fF) | Cg (fF) | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for held, row in references["glitch"].items():
        result = "pass" if row["passed"] else ("FAIL, wrong sign" if not row["same_sign"] else "FAIL")
        lines.append(f"| {held} | {row['glitch_mv']:+.1f} | {row['reference_mv']:+.1f} | {row['error'] * 100:+.1f}% | "
                     f"{row['holding_ohm']:.0f} | {row['ramp_ps']:.1f} | {row['coupling_ff']:.3f} | "
                     f"{row['ground_ff']:.3f} | {result} |")
    return lines + ["", f"The limit is {references['glitch']['high']['limit'] * 100:.0f}% with the right sign.", ""]


def edge_sweep_lines(edge_sweeps):
    rows = [edge_sweeps[key] for key in EDGE_SWEEPS]
    lines = [f"The other three searches are set against sweeps {rows[0]['step_ps']:g} ps apart over the window "
             "each search finally used, its extensions included. A search may go past its sweep's worst delta, "
             f"but it must not fall short of it by more than {rows[0]['limit_ps']:g} ps.", "",
             "| victim | switching | window (ps) | extensions | sweep (ps) | sweep skew (ps) | sweep runs | "
             "search (ps) | search skew (ps) | search runs | CPU, sweep and search (s) | short by (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, high = row["window_ps"]
        edge = ", still at its edge" if row["at_window_edge"] else ""
        lines.append(f"| {row['victim']} | {row['switching']} | {low:+.1f} to {high:+.1f} | "
                     f"{row['extensions']}{edge} | {row['sweep_delta_ps']:+.3f} | {row['sweep_skew_ps']:+.1f} | "
                     f"{row['sweep_runs']} | {row['search_delta_ps']:+.3f} | {row['search_skew_ps']:+.1f} | "
                     f"{row['search_runs']} | {row['sweep_cpu_seconds']:.0f} and {row['search_cpu_seconds']:.0f} | "
                     f"{row['shortfall_ps']:.3f} | {'pass' if row['passed'] else 'FAIL'} |")
    return lines + [""]


def cost_lines(results, references):
    bench_cpu = sum(result["cpu_seconds"] for result in results.values()) / 60
    bench_runs = sum(result["runs"] for result in results.values())
    swept = references["sweep"]
    edge_sweeps = [references["edge_sweeps"][key] for key in EDGE_SWEEPS]
    edge_runs = sum(row["sweep_runs"] for row in edge_sweeps)
    edge_cpu = sum(row["sweep_cpu_seconds"] for row in edge_sweeps)
    other_runs = references["runs"] - swept["sweep_runs"] - edge_runs
    return ["## Cost", "",
            "| part | runs | CPU (core-min) | plan (core-min) |", "|---|---|---|---|",
            f"| crosstalk bench, {len(results)} corners (inside signoff run) | {bench_runs} | {bench_cpu:.2f} | "
            f"{TARGET_CORE_MINUTES} |",
            f"| exhaustive sweep at {references['corner']} (ngspice) | {swept['sweep_runs']} | "
            f"{swept['sweep_cpu_seconds'] / 60:.2f} | |",
            f"| sweeps over the other three search windows (ngspice) | {edge_runs} | {edge_cpu / 60:.2f} | |",
            f"| all of make references, the sweeps included | {references['runs']} | "
            f"{references['cpu_seconds'] / 60:.2f} | {REFERENCES_TARGET_CORE_MINUTES} |", "",
            f"The references' {other_runs} other runs are the quiet, glitch, holding and search runs that the sweeps "
            "and the glitch are set against. CPU time is the bench's own and its ngspice runs', measured in the run "
            "named above.", ""]


def write(out, bench_dir=BENCH_DIR, references_path=REFERENCES):
    results = {corner: load(Path(bench_dir) / corner / "crosstalk.json", f"crosstalk bench at {corner}")
               for corner in kitlib.CORNERS}
    references = load(references_path, "crosstalk references")
    missing = [key for key in EDGE_SWEEPS if key not in references.get("edge_sweeps", {})]
    if missing:
        raise ReportError(f"{references_path}: no sweep over the search window of {', '.join(missing)}")
    for corner, result in results.items():
        for name, path in result["paths"].items():
            missing = [key for key in SEARCHES if key not in path["searches"]]
            if missing:
                raise ReportError(f"crosstalk bench at {corner}: {name} has no search {', '.join(missing)}")
    lines = ["# Crosstalk report", "",
             "Written by `python3 -m drive_couple report` at the end of `make`, from the crosstalk bench that "
             "`signoff run` ran at each corner and from `make references`.", "",
             f"Run: source {source_revision()}.", ""]
    lines += delta_lines(results) + alignment_lines(results) + glitch_lines(results) + check_lines(results)
    lines += reference_lines(references) + cost_lines(results, references)
    Path(out).write_text("\n".join(lines))
    return f"wrote {out}"
