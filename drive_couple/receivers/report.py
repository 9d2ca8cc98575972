import sys
import tomllib
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.reporting import ReportError, corner_name, load, source_revision

BENCH_DIR = "build/receivers/bench"
CELLS_DIR = "build/receivers/cells"
# the playback limit of the plan's section "Receiver noise", and the DC reference's
SPEC_LIMITS = {"propagated_height_error_mv": 25, "immunity_error_mv": 25, "noise_reference_error_pct": 5}
KEYS = ("receivers", "source", "propagated_height_error_mv", "immunity_error_mv", "noise_reference_error_pct",
        "height_points", "immunity_points", "ngspice_cpu_seconds", "cpu_seconds", "wall_seconds")


def results(bench_dir=BENCH_DIR, corners=None):
    found = {}
    for corner in corners or kitlib.CORNERS:
        path = Path(bench_dir) / corner / "receivers.json"
        result = load(path, f"receivers bench at {corner}")
        missing = [key for key in KEYS if key not in result]
        if missing:
            raise ReportError(f"{path}: gives no {', '.join(missing)}")
        found[corner] = result
    return found


def noise_costs(cells_dir, corners, cells):
    """ngspice CPU seconds of the noise tables of each receiver cell at each corner, from the
    characterization's results."""
    costs = {}
    for corner in corners:
        for cell in cells:
            result = load(Path(cells_dir) / corner / f"{cell}.noise.json", f"noise tables of {cell} at {corner}")
            costs[(corner, cell)] = result["cost"]["ngspice_cpu_seconds"]
    return costs


def sizes(value):
    return ", ".join(f"{held} {len(value['widths_ns'][held])} x {len(value['heights_v'][held])}"
                     for held in ("high", "low"))


def summary_lines(found):
    lines = ["## Playback", "",
             "Each row is one corner. Heights and immunities are from the noise tables that the bench read, the "
             "written library's or, where the library leaves them out, the characterized ones, against ngspice "
             "with the same triangle. The propagated height's error is counted at the output, or, "
             "where the output is steep, as the input height at which ngspice gives the table's value. "
             f"The limits are {SPEC_LIMITS['propagated_height_error_mv']} mV, "
             f"{SPEC_LIMITS['immunity_error_mv']} mV and {SPEC_LIMITS['noise_reference_error_pct']}% (the "
             "reference: the immunity of a 10 ns triangle into 8 fF against the DC switching level).", "",
             "| corner | receiver | widths x heights | height points | worst height error (mV) | counted at "
             "| immunity points | worst immunity error (mV) | immune table points | DC reference (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in found.items():
        for name, value in result["receivers"].items():
            height = max(value["height_cases"], key=lambda case: case["error"])
            immunity = max(value["immunity_cases"], key=lambda case: case["error"])
            reference = max(value["reference"], key=lambda case: abs(case["error_pct"]))
            lines.append(
                f"| {corner_name(corner)} | {name} | {sizes(value)} | {len(value['height_cases'])} "
                f"| {height['error'] * 1e3:.2f} | {height['counted_at']} | {len(value['immunity_cases'])} "
                f"| {immunity['error'] * 1e3:.2f} | {value['immune_points']} of {value['immunity_points_total']} "
                f"| {reference['error_pct']:+.2f} ({reference['held']}) |")
    return lines + [""]


def worst_lines(found):
    lines = ["## Worst points", "",
             "The point nearest its limit at each corner, for each kind.", "",
             "| corner | kind | held | width (ns) | height (V) | load (fF) | table (V) | ngspice (V) | error (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in found.items():
        for value in result["receivers"].values():
            height = max(value["height_cases"], key=lambda case: case["error"])
            lines.append(f"| {corner} | propagated height | {height['held']} | {height['width_ns']:.4g} "
                         f"| {height['height_v']:.4g} | {height['load_pf'] * 1e3:.4g} | {height['table_v']:.4g} "
                         f"| {height['ngspice_v']:.4g} | {height['error'] * 1e3:.2f} |")
            immunity = max(value["immunity_cases"], key=lambda case: case["error"])
            found_v = "immune" if immunity["ngspice_v"] is None else f"{immunity['ngspice_v']:.4g}"
            lines.append(f"| {corner} | immunity | {immunity['held']} | {immunity['width_ns']:.4g} | | "
                         f"{immunity['load_pf'] * 1e3:.4g} | {immunity['table_v']:.4g} | {found_v} "
                         f"| {immunity['error'] * 1e3:.2f} |")
    return lines + [""]


def reference_lines(found):
    lines = ["## DC reference", "",
             "The immunity of a 10 ns triangle into 8 fF, by bisection, against the input level at which a DC "
             "sweep puts the output at half the supply, both as a height from the held level.", "",
             "| corner | held | 10 ns immunity (V) | DC level (V) | DC height (V) | difference (%) |",
             "|---|---|---|---|---|---|"]
    for corner, result in found.items():
        for value in result["receivers"].values():
            for case in value["reference"]:
                lines.append(f"| {corner} | {case['held']} | {case['immunity_v']:.4f} | {case['dc_level_v']:.4f} "
                             f"| {case['dc_height_v']:.4f} | {case['error_pct']:+.2f} |")
    return lines + [""]


def cost_lines(found, costs, run):
    bench = sum(result["cpu_seconds"] for result in found.values()) / 60
    tables = sum(costs.values()) / 60
    return ["## Cost", "",
            f"The noise tables took {tables:.2f} core-minutes of ngspice over {len(found)} "
            f"corner{'s' if len(found) != 1 else ''}, in a "
            f"characterize run of {run['ngspice_cpu_seconds'] / 60:.2f} core-minutes on {run['workers']} workers "
            f"that also wrote the cells' delay tables. The receivers bench took {bench:.2f} core-minutes.", ""]


def write(out, bench_dir=BENCH_DIR, cells_dir=CELLS_DIR, corners=None):
    found = results(bench_dir, corners)
    cells = sorted({value["cell"] for result in found.values() for value in result["receivers"].values()})
    costs = noise_costs(cells_dir, found, cells)
    run = load(Path(cells_dir) / "run.json", "characterization run")
    lines = ["# Receiver noise report", "",
             "Written by `python3 -m drive_couple.receivers.report` at the end of `make receivers`, from the build of "
             "the run named below. CI does not run it yet; doc/receivers.rst gives the reason.",
             "", f"Run: characterized {run['date']} from source {run['source']} on the noise indexes "
             f"{run.get('noise_indexes', 'named in its sample')}; the bench from source "
             f"{', '.join(sorted({result['source'] for result in found.values()}))}; this report from source "
             f"{source_revision()}.", ""]
    left_out = [f"{name} at {corner}" for corner, result in found.items()
                for name, value in result["receivers"].items() if value["left_out_of_library"]]
    if left_out:
        lines += ["The written libraries leave out the noise tables of " + ", ".join(left_out) + " for their "
                  "misses, which signoff/pending lists; the bench played back their characterized tables.", ""]
    try:
        lines += summary_lines(found) + worst_lines(found) + reference_lines(found) + cost_lines(found, costs, run)
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"a receivers bench result cannot be read: {error}") from None
    Path(out).write_text("\n".join(lines))
    return f"wrote {out}"


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.receivers.report", command="receivers report")
    parser.add_argument("--out", default="reports/receivers.md")
    parser.add_argument("--bench-dir", default=BENCH_DIR)
    parser.add_argument("--cells-dir", default=CELLS_DIR)
    parser.add_argument("--sample", default="config/receivers.toml", help="the receiver sample, whose corners the "
                        "report covers")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.sample, "rb") as handle:
            corners = tomllib.load(handle)["corners"]
        print(write(arguments.out, arguments.bench_dir, arguments.cells_dir, corners))
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        return commands.fail("receivers report", error)
    except KeyError as error:
        return commands.fail("receivers report", f"a result the report reads gives no {error.args[0]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
