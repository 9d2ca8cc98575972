from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.reporting import ReportError, corner_name, load, source_revision

ARC_PERCENT = 5.0
ARC_PS = 2.0


def worst_arcs(report):
    """The arc item of each corner that comes nearest its limit of 5% or 2 ps."""
    items = report["checks"]["arcs"].get("items") or []
    worst = {}
    for item in items:
        if "table_ps" not in item or "ngspice_ps" not in item:
            continue
        name = item["name"]
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportError(f"arc item {name!r} does not name a cell and a corner")
        corner = parts[1]
        simulated = item["ngspice_ps"]
        if isinstance(simulated, list):
            if not simulated:
                raise ReportError(f"arc item {name!r} has an empty list of ngspice values")
            simulated = max(simulated, key=abs)
        error = item["table_ps"] - simulated
        allowed = max(abs(simulated) * ARC_PERCENT / 100, ARC_PS)
        share = abs(error) / allowed
        if corner not in worst or share > worst[corner][0]:
            worst[corner] = (share, name, item["table_ps"], simulated, error)
    if not worst:
        raise ReportError("signoff's arcs check lists no compared delay or slew")
    return worst


ONE_POINT_SECONDS = 0.34  # one a21oi_2 transient alone in a deck, the plan's measurement
LIBERTY_TARGET_CORE_MINUTES = 12.0  # the plan's target for the sample's Liberty step on 2 cores
# The Liberty step of the last .ci/run that ran one deck a slew (source 6fc5ace, 2 cores), against
# which the sessions are measured
DECK_A_SLEW = {"source": "6fc5ace", "core_minutes": 14.25, "seconds_per_point": 0.199}


def medians(report):
    figures = {key: value for key, value in report["figures"].items() if key.startswith("kit_median_error")}
    lines = []
    for corner in ("tt_025C_1v80", "tt_100C_1v80"):
        key = f"kit_median_error_{corner}_extracted_pct"
        if key not in figures:
            raise ReportError(f"the sign-off report has no kit median for {corner}")
        lines.append(f"| kit median error at {corner} | {figures[key]:.2f}% (limit 10%) |")
    return lines


def signoff_lines(report, command):
    lines = ["## Sign-off", "", f"`{command}` verdict: SIGNOFF {report['verdict']}.", "",
             "| check | status |", "|---|---|"]
    lines += [f"| {name} | {check['status']} |" for name, check in report["checks"].items()]
    return lines + ["", "| figure | value |", "|---|---|"] + medians(report)


def worst_lines(report):
    lines = ["| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |", "|---|---|---|---|---|---|"]
    for corner, (share, name, table, simulated, error) in sorted(worst_arcs(report).items()):
        lines.append(f"| {corner_name(corner)} | {name} | {table:.2f} | {simulated:.2f} | {error:+.2f} | {share:.2f} |")
    return lines


def ledger_lines(ledger):
    lines = ["| step | wall (min) | CPU (core-min) |", "|---|---|---|"]
    for row in ledger:
        lines.append(f"| {row['step']} | {row['wall_seconds'] / 60:.2f} | {row['cpu_seconds'] / 60:.2f} |")
    return lines


def step(ledger, name, steps):
    for row in ledger:
        if row["step"] == name:
            return row
    raise ReportError(f"{steps}: no {name} step")


def per_point(run):
    if not run.get("points") or run["points"] <= 0:
        raise ReportError("the characterization run records no written table points")
    return run["ngspice_cpu_seconds"] / run["points"]


def run_lines(run):
    if run["ngspice_cpu_seconds"] <= 0:
        raise ReportError("the characterization run records no ngspice CPU time")
    spread = run["wall_seconds"] / (run["ngspice_cpu_seconds"] / run["workers"])
    return [
        f"Characterization ran ngspice {run['runs']} times, {run['sessions']} of them sessions that each run every "
        "slew of one arc state at one corner, and the rest leakage decks and slews run again alone. "
        f"It took {run['ngspice_cpu_seconds'] / 60:.1f} core-minutes "
        f"of ngspice CPU time in {run['wall_seconds'] / 60:.2f} minutes of wall time. "
        f"The ratio of wall time to the summed ngspice CPU time over {run['workers']} cores is {spread:.2f}.",
        f"It wrote {run['points']} table points: {per_point(run):.3f} s of ngspice CPU time per written point, "
        f"against {ONE_POINT_SECONDS} s for one a21oi_2 transient alone in a deck in the plan's measurement "
        "(a written point is one slew and load, with both input edges).",
        f"Retried runs: {sum(len(entry['retries']) for entry in run['retries'])}.",
    ]


def write(out, cells_dir="build/cells", signoff_dir="build/signoff/drive_couple", steps="build/steps.json"):
    run = load(Path(cells_dir) / "run.json", "characterization run")
    report = load(Path(signoff_dir) / "report.json", "sign-off verdict")
    ledger = load(steps, "step times")
    lines = [
        "# CI sample report",
        "",
        "Written by `python3 -m drive_couple report` at the end of `make`, from the build of the run named below.",
        "",
        f"Run: characterized {run['date']} from source {run['source']}; "
        f"sign-off and this report from source {source_revision()}, on {run['workers']} cores.",
        "",
        "## Sample",
        "",
        "Cells: " + ", ".join(run["cells"]) + ".",
        "",
        "Corners: " + ", ".join(run["corners"]) + f". The {', '.join(sorted(kitlib.EXTRAPOLATED))} corner "
        "extrapolates the device models.",
        "",
    ] + signoff_lines(report, "signoff run")

    lines += ["", "## Worst arc per corner", "",
              "Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.", ""]
    lines += worst_lines(report)

    # the comparison is made on the figure as printed, so that the sentence never contradicts itself
    liberty = round(sum(step(ledger, name, steps)["cpu_seconds"] for name in ("characterize", "liberty")) / 60, 2)
    verdict = "meets" if liberty <= LIBERTY_TARGET_CORE_MINUTES else "misses"
    lines += ["", "## Cost", ""] + ledger_lines(ledger) + [""] + run_lines(run) + [
        "",
        f"The Liberty step (characterize and liberty) took {liberty:.2f} core-minutes on "
        f"{step(ledger, 'characterize', steps)['cores']} cores, against the plan's target of "
        f"{LIBERTY_TARGET_CORE_MINUTES:.0f}: it {verdict} the target. The sample was characterized on "
        f"{run.get('indexes', 'an unnamed index')}.",
        f"The last `.ci/run` that ran one deck a slew, of source {DECK_A_SLEW['source']} on 2 cores, took "
        f"{DECK_A_SLEW['core_minutes']:.2f} core-minutes for the Liberty step and "
        f"{DECK_A_SLEW['seconds_per_point']:.3f} s of ngspice CPU time per written point, against "
        f"{liberty:.2f} and {per_point(run):.3f} here with one session an arc state.",
        "",
    ]
    lines += fault_lines(report, Path(signoff_dir) / "faults")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)


FAULT_TARGETS = {"aggressor_polarity": 8, "spef_pf_as_ff": 1, "ccp_nc_added": 8, "nmos_length": 4}  # core-minutes


def fault_lines(report, folder):
    """Each planted fault's result and wall time in signoff's faults check: its build, where it has one,
    and the run of the check it must fail."""
    checks = report["checks"]
    if "faults" not in checks:
        raise ReportError("the sign-off report has no faults check")
    lines = ["## Planted faults", "",
             "Wall time of each fault's build and of its run of the check it must fail, from signoff's logs. "
             "The faults run side by side on the run's cores, so their wall times overlap and are not "
             f"core-minutes. The whole faults check took {checks['faults']['seconds'] / 60:.2f} minutes of wall "
             "time.", "",
             "| fault | result | build (min) | run (min) | plan (core-min) |", "|---|---|---|---|---|"]
    for item in checks["faults"]["items"]:
        name = item["name"]
        run = load(Path(folder) / name / "run" / "report.json", f"run of fault {name}")
        seconds = sum(check["seconds"] for check in run["checks"].values())
        build = Path(folder) / name / "build.log"
        built = "none"
        if build.is_file():
            built = f"{(build.stat().st_mtime - Path(f'{build}.cmd').stat().st_mtime) / 60:.2f}"
        lines.append(f"| {name} | {item['status']}: {item['text']} | {built} | {seconds / 60:.2f} | "
                     f"{FAULT_TARGETS.get(name, 'none')} |")
    return lines + [""]


def corner_counts(cells_dir, cells, corner):
    """Cells, arc states, states written and timing arcs written at one corner, and the states
    left out, from the characterizer's results (a state with a miss is left out of the library)."""
    states = written = 0
    arcs, left_out = set(), []
    for cell in cells:
        result = load(Path(cells_dir) / corner / f"{cell}.json", f"results of {cell} at {corner}")
        for group in result["groups"]:
            states += 1
            if group["misses"]:
                left_out.append(f"{cell}/{group['label']}")
                continue
            written += 1
            arcs.add((cell, group["related_pin"], group["output"]))
    return states, written, len(arcs), left_out


def cell_costs(cells_dir, cells, corners):
    rows = []
    for cell in cells:
        seconds = runs = simulated = points = states = 0
        for corner in corners:
            result = load(Path(cells_dir) / corner / f"{cell}.json", f"results of {cell} at {corner}")
            if "cost" not in result:
                raise ReportError(f"{cells_dir}/{corner}/{cell}.json: records no cost")
            seconds += result["cost"]["ngspice_cpu_seconds"]
            runs += result["cost"]["runs"]
            simulated += result["simulated_points"]
            points += sum(len(group["slews"]) * len(group["loads"]) for group in result["groups"])
            states += len(result["groups"])
        rows.append((cell, states, runs, simulated, points, seconds))
    return rows


def write_release(out, cells_dir="build/release/cells", signoff_dir="build/signoff/drive_couple-release",
                  steps="build/release/steps.json", benches=list):
    """The release report: the cells, then the lines that benches() gives for the release's benches."""
    run = load(Path(cells_dir) / "run.json", "characterization run")
    report = load(Path(signoff_dir) / "report.json", "sign-off verdict")
    ledger = load(steps, "step times")
    lines = [
        "# Release report",
        "",
        "Written by `python3 -m drive_couple report --release` at the end of `make release`, "
        "from the build of the run named below.",
        "",
        f"Run: characterized {run['date']} from source {run['source']}, refined between grid points; "
        f"sign-off and this report from source {source_revision()}, on {run['workers']} cores.",
        "",
        "Cells: " + ", ".join(run["cells"]) + ".",
        "",
        f"Corners: {', '.join(run['corners'])}. The {', '.join(sorted(kitlib.EXTRAPOLATED))} corner lies beyond "
        "the temperature range of the device models, so its tables extrapolate them.",
        "",
    ] + signoff_lines(report, "signoff run signoff/drive_couple_release.toml")

    lines += ["", "## States and arcs per corner", "",
              "An arc state is one related pin, output and side state, written as one timing group with "
              "`when` and `sdf_cond`. A timing arc is one related pin and output of a cell.", "",
              "| corner | cells | arc states | states written | timing arcs written | states left out |",
              "|---|---|---|---|---|---|"]
    left = []
    for corner in run["corners"]:
        states, written, arcs, left_out = corner_counts(cells_dir, run["cells"], corner)
        lines.append(f"| {corner_name(corner)} | {len(run['cells'])} | {states} | {written} | {arcs} | "
                     f"{len(left_out)} |")
        left += [f"{corner}: {name}" for name in left_out]
    lines += [""] + ([f"Left out and listed in `signoff/pending`: {', '.join(left)}."] if left
                     else ["No arc state was left out."])

    lines += ["", "## Worst arc per corner", "",
              "Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.", ""]
    lines += worst_lines(report)

    lines += ["", "## Cost per cell", "",
              f"Over the {len(run['corners'])} corners. A simulated point is one slew and load, grid points and probes between "
              "them alike; a written point is one of the tables' grid points.", "",
              "| cell | arc states | ngspice runs | simulated points | written points | ngspice CPU (core-min) "
              "| s per written point |", "|---|---|---|---|---|---|---|"]
    for cell, states, runs, simulated, points, seconds in cell_costs(cells_dir, run["cells"], run["corners"]):
        if points <= 0:
            raise ReportError(f"{cells_dir}: {cell} has no written table point")
        lines.append(f"| {cell} | {states} | {runs} | {simulated} | {points} | {seconds / 60:.1f} "
                     f"| {seconds / points:.3f} |")
    lines += [""] + list(benches())
    lines += ["", "## Steps", ""] + ledger_lines(ledger) + [""] + run_lines(run) + [""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)
