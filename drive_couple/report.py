import sys

from drive_couple import commands
from drive_couple.analytic import report as analytic_report
from drive_couple.analytic.stack import StackError
from drive_couple.cells import report as cells_report
from drive_couple.crosstalk import report as crosstalk_report
from drive_couple.integrator import report as integrator_report
from drive_couple.integrator.circuit import IntegratorError
from drive_couple.matrix import report as matrix_report
from drive_couple.matrix.system import MatrixError
from drive_couple.paths import report as paths_report
from drive_couple.reporting import ReportError
from drive_couple.wires import report as wires_report
from drive_couple.wires.sweep import WireError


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
            print(cells_report.write_release(arguments.out))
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
