import sys
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.analytic import report as analytic_report
from drive_couple.analytic.stack import StackError
from drive_couple.cells import report as cells_report
from drive_couple.crosstalk import report as crosstalk_report
from drive_couple.integrator import circuit
from drive_couple.integrator import report as integrator_report
from drive_couple.integrator.circuit import IntegratorError
from drive_couple.matrix import report as matrix_report
from drive_couple.matrix.system import MatrixError
from drive_couple.paths import histograms
from drive_couple.paths import report as paths_report
from drive_couple.reporting import ReportError, load
from drive_couple.wires import report as wires_report
from drive_couple.wires.extraction import read_table
from drive_couple.wires.sweep import WireError, load_sweep


RELEASE_SIGNOFF = "build/signoff/drive_couple-release"
RELEASE_CONFIG = "signoff/drive_couple_release.toml"
RELEASE_PNG = "build/release/reports"


def demoted(lines):
    """A report's sections one level down, under a heading of the release report."""
    return [f"#{line}" if line.startswith("#") else line for line in lines]


def corner_results(folder, name, what):
    return {corner: load(Path(folder) / corner / name, f"{what} at {corner}") for corner in kitlib.CORNERS}


def release_bench_lines(signoff_dir=RELEASE_SIGNOFF, png_dir=RELEASE_PNG, config=RELEASE_CONFIG,
                        settings_path="config/integrator.toml", table="build/wires/table.csv",
                        sweep_path="config/wires.toml"):
    """The release's paths and integrator sweep at every corner, from the benches of its signoff run."""
    spec = Path(signoff_dir) / "spec"
    crosstalk = corner_results(spec / "crosstalk", "crosstalk.json", "crosstalk bench")
    paths = corner_results(spec / "paths", "paths.json", "path bench")
    settings = circuit.load_settings(settings_path)
    sweep = load_sweep(sweep_path)
    caps = read_table(table, sweep)
    integrator, mismatch = integrator_report.results_at(spec / "integrator", spec / "integrator_mismatch", config)
    try:
        lines = ["## Release paths", "",
                 f"From the crosstalk and path benches of `signoff run {config}` at each corner, on "
                 f"{', '.join(sorted({name for result in paths.values() for name in result['paths']}))}.", ""]
        lines += demoted(crosstalk_report.delta_lines(crosstalk) + crosstalk_report.alignment_lines(crosstalk)
                         + crosstalk_report.glitch_lines(crosstalk)
                         + crosstalk_report.check_lines(crosstalk))
        lines += demoted(paths_report.delay_lines(paths) + paths_report.delta_lines(paths)
                         + histograms.text_lines(paths, png_dir) + paths_report.check_lines(paths)
                         + paths_report.alignment_lines(paths)
                         + paths_report.bracket_lines(paths))
        histograms.write_pngs(paths, png_dir)
        bench_cpu = {name: sum(result["cpu_seconds"] for result in results.values()) / 60
                     for name, results in (("crosstalk", crosstalk), ("paths", paths))}
        lines += ["### Path bench cost", "",
                  f"The crosstalk bench took {bench_cpu['crosstalk']:.2f} core-minutes and the path bench "
                  f"{bench_cpu['paths']:.2f} over the {len(paths)} corners, measured inside the run.", ""]
    except KeyError as error:
        raise ReportError(f"a release bench result lacks {error}") from None
    lines += ["## Integrator sweep", ""] + demoted(integrator_report.header_lines(settings))
    lines += demoted(integrator_report.bench_lines(integrator, mismatch, settings, sweep, caps))
    lines += ["### Integrator cost", ""] + integrator_report.cost_lines(integrator, mismatch)
    return lines


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple report")
    parser.add_argument("--out", default="reports/ci_sample.md")
    parser.add_argument("--wires-out", default="reports/wires.md")
    parser.add_argument("--integrator-out", default="reports/integrator.md")
    parser.add_argument("--crosstalk-out", default="reports/crosstalk.md")
    parser.add_argument("--paths-out", default="reports/paths.md")
    parser.add_argument("--matrix-out", default="reports/matrix.md")
    parser.add_argument("--analytic-out", default="reports/analytic.md")
    parser.add_argument("--release", action="store_true", help="write the release report to --out instead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.release:
            print(cells_report.write_release(arguments.out, benches=release_bench_lines))
            return 0
        print(cells_report.write(arguments.out))
        print(wires_report.write(arguments.wires_out))
        print(integrator_report.write(arguments.integrator_out))
        print(crosstalk_report.write(arguments.crosstalk_out))
        print(paths_report.write(arguments.paths_out))
        print(matrix_report.write(arguments.matrix_out))
        print(analytic_report.write(arguments.analytic_out))
    except (ReportError, WireError, IntegratorError, MatrixError, StackError, ValueError, OSError) as error:
        return commands.fail("report", error)
    except KeyError as error:
        return commands.fail("report", f"a result the report reads gives no {error.args[0]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
