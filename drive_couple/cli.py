import json
import sys

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.cells import flow
from drive_couple.commands import UnknownName, fail
from drive_couple.liberty import LibertyError
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import SimulationError

CELL_ERRORS = (flow.CharacterizationError, kitlib.KitError, LibertyError, SimulationError, MeasurementError, OSError)


def parser():
    """The command parser and its subcommands by name."""
    main_parser = commands.Parser(prog="python3 -m drive_couple", command="drive_couple")
    subcommands = main_parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    chosen = {}

    cells = chosen["cells"] = subcommands.add_parser("cells", help="print the cells of the sample, one a line")
    cells.add_argument("--sample", default="config/sample.toml")

    characterize = chosen["characterize"] = subcommands.add_parser(
        "characterize", help="NLDM tables from ngspice for the sample")
    characterize.add_argument("--sample", default="config/sample.toml")
    characterize.add_argument("--cells", default="config/cells.toml")
    characterize.add_argument("--extracted", default="build/extracted")
    characterize.add_argument("--out", default="build/cells")
    characterize.add_argument("--workers", type=commands.workers)
    characterize.add_argument("--only-cell", action="append")
    characterize.add_argument("--only-corner", action="append")

    refined = chosen["indexes"] = subcommands.add_parser(
        "indexes", help="write the refined indexes of a release run to the committed file")
    refined.add_argument("--release", default="config/release.toml")
    refined.add_argument("--cells-dir", default="build/release/cells")
    refined.add_argument("--out", default="config/indexes.toml")

    noise = chosen["noise-indexes"] = subcommands.add_parser(
        "noise-indexes", help="refine the noise tables of the sample's receiver pins and write their indexes "
                              "to the committed file")
    noise.add_argument("--sample", default="config/sample.toml")
    noise.add_argument("--cells", default="config/cells.toml")
    noise.add_argument("--extracted", default="build/extracted")
    noise.add_argument("--out", default="build/noise")
    noise.add_argument("--indexes", default="config/noise_indexes.toml")
    noise.add_argument("--workers", type=commands.workers)

    wires = chosen["wires"] = subcommands.add_parser(
        "wires", help="draw and extract every line pair of the sweep with Magic")
    wires.add_argument("--sweep", default="config/wires.toml")
    wires.add_argument("--out", default="build/wires")
    wires.add_argument("--workers", type=commands.workers)

    liberty = chosen["liberty"] = subcommands.add_parser("liberty", help="write one Liberty library a corner")
    liberty.add_argument("--sample", default="config/sample.toml")
    liberty.add_argument("--cells-dir", default="build/cells")
    liberty.add_argument("--out", default="build/lib")
    liberty.add_argument("--pending", default="signoff/pending")
    liberty.add_argument("--cells", default="config/cells.toml")

    # report parses its own options, which pass through unread here
    chosen["report"] = subcommands.add_parser(
        "report", add_help=False, help="write the CI sample, wires, integrator and crosstalk reports, or with "
                                       "--release the release report (report --help lists its options)")
    return main_parser, chosen


def main(argv=None):
    main_parser, chosen = parser()
    arguments, extra = main_parser.parse_known_args(sys.argv[1:] if argv is None else argv)
    if arguments.command == "report":
        from drive_couple import report
        return report.main(extra)
    if extra:
        chosen[arguments.command].error(f"unrecognized arguments: {' '.join(extra)}")

    if arguments.command == "cells":
        try:
            print("\n".join(flow.load_sample(arguments.sample)["cells"]))
        except flow.CharacterizationError as error:
            return fail("cells", error)
    elif arguments.command == "characterize":
        try:
            summary = flow.characterize(arguments.sample, arguments.cells, arguments.out, arguments.extracted,
                                        arguments.workers, arguments.only_cell, arguments.only_corner)
        except UnknownName as error:
            return fail("characterize", error, commands.WRONG_ARGUMENT)
        except CELL_ERRORS as error:
            return fail("characterize", error)
        print(json.dumps({k: v for k, v in summary.items() if k != "retries"}, indent=1))
        print(f"retried points: {len(summary['retries'])}")
    elif arguments.command == "indexes":
        from drive_couple.cells import indexes
        try:
            new, missing = indexes.write(arguments.cells_dir, flow.load_sample(arguments.release), arguments.out)
        except (flow.CharacterizationError, OSError, KeyError, ValueError) as error:
            return fail("indexes", error)
        print(f"wrote {arguments.out}; arcs it did not hold before: {len(new)}")
        for corner, cell, label, axis, points in missing:
            if axis == "release_misses":
                print(f"  {corner} {cell} {label}: the committed file gave {points[0]} release misses, "
                      f"the release {points[1]}")
            else:
                print(f"  {corner} {cell} {label} {axis}: lacked {', '.join(f'{value:g}' for value in points)}")
        if missing:
            print(f"indexes: the committed {arguments.out} lacked {len(missing)} index axes or misses that the "
                  "release needs, so CI characterized on tables other than the release's; commit the new file",
                  file=sys.stderr)
            return 1
    elif arguments.command == "noise-indexes":
        try:
            results, run = flow.noise_indexes(arguments.sample, arguments.cells, arguments.out, arguments.extracted,
                                              arguments.indexes, arguments.workers)
        except CELL_ERRORS as error:
            return fail("noise-indexes", error)
        print(f"wrote {arguments.indexes}: {run['runs']} ngspice runs, "
              f"{run['ngspice_cpu_seconds'] / 60:.1f} core-minutes of ngspice")
        for corner, cells in sorted(results.items()):
            for cell, entries in sorted(cells.items()):
                for entry in entries:
                    sizes = ", ".join(f"held {held} {len(entry[held]['widths'])} widths by {len(entry[held]['heights'])} "
                                      "heights" for held in ("high", "low"))
                    print(f"  {corner} {cell} {entry['pin']}: {len(entry['loads'])} loads, {sizes}, "
                          f"{len(entry['misses'])} probes past the limit")
    elif arguments.command == "wires":
        from drive_couple.wires import extraction, sweep
        try:
            rows, path_rows, grounds, summary = extraction.extract_sweep(sweep.load_sweep(arguments.sweep),
                                                                         arguments.out, arguments.workers)
        except (sweep.WireError, kitlib.KitError, OSError) as error:
            return fail("wires", error)
        print(f"wrote {arguments.out}/table.csv: {len(rows)} structures, {arguments.out}/{extraction.PATH_TABLE}: "
              f"{len(path_rows)} path pairs, {arguments.out}/lines.csv: {len(grounds)} isolated lines, "
              f"{summary['magic_cpu_seconds']:.1f} s of Magic CPU time")
    elif arguments.command == "liberty":
        try:
            written, misses = flow.write_liberty(arguments.cells_dir, arguments.out, arguments.sample,
                                                 arguments.pending, arguments.cells)
        except CELL_ERRORS as error:
            return fail("liberty", error)
        for path in written:
            print(f"wrote {path}")
        print(f"arcs and noise tables left out: {len(misses)}")
        for line in misses:
            print("  " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
