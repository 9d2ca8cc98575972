import argparse
import json
import sys
from pathlib import Path

from drive_couple.cells.flow import source_revision

ARC_PERCENT = 5.0
ARC_PS = 2.0


class ReportError(RuntimeError):
    pass


def load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing, so the report has no {what}")
    return json.loads(path.read_text())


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
        simulated = max(simulated, key=abs) if isinstance(simulated, list) else simulated
        error = item["table_ps"] - simulated
        allowed = max(abs(simulated) * ARC_PERCENT / 100, ARC_PS)
        share = abs(error) / allowed
        if corner not in worst or share > worst[corner][0]:
            worst[corner] = (share, name, item["table_ps"], simulated, error)
    if not worst:
        raise ReportError("signoff's arcs check lists no compared delay or slew")
    return worst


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
        "Corners: " + ", ".join(run["corners"]) + ". The tt_150C_1v80 corner extrapolates the device models.",
        "",
        "## Sign-off",
        "",
        f"`signoff run` verdict: SIGNOFF {report['verdict']}.",
        "",
        "| check | status |",
        "|---|---|",
    ]
    for name, check in report["checks"].items():
        lines.append(f"| {name} | {check['status']} |")
    lines += ["", "| figure | value |", "|---|---|"]
    medians = {key: value for key, value in report["figures"].items() if key.startswith("kit_median_error")}
    for corner in ("tt_025C_1v80", "tt_100C_1v80"):
        key = f"kit_median_error_{corner}_extracted_pct"
        if key not in medians:
            raise ReportError(f"the sign-off report has no kit median for {corner}")
        lines.append(f"| kit median error at {corner} | {medians[key]:.2f}% (limit 10%) |")

    lines += ["", "## Worst arc per corner", "",
              "Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.", "",
              "| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |", "|---|---|---|---|---|---|"]
    for corner, (share, name, table, simulated, error) in sorted(worst_arcs(report).items()):
        lines.append(f"| {corner} | {name} | {table:.2f} | {simulated:.2f} | {error:+.2f} | {share:.2f} |")

    lines += ["", "## Cost", "",
              "| step | wall (min) | CPU (core-min) |", "|---|---|---|"]
    for row in ledger:
        lines.append(f"| {row['step']} | {row['wall_seconds'] / 60:.2f} | {row['cpu_seconds'] / 60:.2f} |")
    spread = run["wall_seconds"] / (run["ngspice_cpu_seconds"] / run["workers"])
    lines += [
        "",
        f"Characterization ran {run['runs']} ngspice decks, {run['ngspice_cpu_seconds'] / 60:.1f} core-minutes "
        f"of ngspice CPU time in {run['wall_seconds'] / 60:.2f} minutes of wall time. "
        f"The ratio of wall time to the summed ngspice CPU time over {run['workers']} cores is {spread:.2f}.",
        f"Retried decks: {len(run['retries'])}.",
        "",
    ]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drive-couple report")
    parser.add_argument("--out", default="reports/ci_sample.md")
    parser.add_argument("--wires-out", default="reports/wires.md")
    arguments = parser.parse_args(argv)
    from drive_couple.wires import report as wires_report
    from drive_couple.wires.sweep import WireError
    try:
        print(write(arguments.out))
        print(wires_report.write(arguments.wires_out))
    except (ReportError, WireError, KeyError) as error:
        print(f"report: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
