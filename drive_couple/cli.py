import argparse
import json
import sys

from drive_couple.cells import flow


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] == ["report"]:
        from drive_couple import report
        return report.main(arguments[1:])
    parser = argparse.ArgumentParser(prog="drive-couple")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="print the cells of the sample, one a line")
    cells.add_argument("--sample", default="config/sample.toml")

    characterize = commands.add_parser("characterize", help="NLDM tables from ngspice for the sample")
    characterize.add_argument("--sample", default="config/sample.toml")
    characterize.add_argument("--cells", default="config/cells.toml")
    characterize.add_argument("--extracted", default="build/extracted")
    characterize.add_argument("--out", default="build/cells")
    characterize.add_argument("--workers", type=int)
    characterize.add_argument("--only-cell", action="append")
    characterize.add_argument("--only-corner", action="append")

    refined = commands.add_parser("indexes", help="write the refined indexes of a release run to the committed file")
    refined.add_argument("--release", default="config/release.toml")
    refined.add_argument("--cells-dir", default="build/release/cells")
    refined.add_argument("--out", default="config/indexes.toml")

    wires = commands.add_parser("wires", help="draw and extract every line pair of the sweep with Magic")
    wires.add_argument("--sweep", default="config/wires.toml")
    wires.add_argument("--out", default="build/wires")
    wires.add_argument("--workers", type=int)

    liberty = commands.add_parser("liberty", help="write one Liberty library a corner")
    liberty.add_argument("--sample", default="config/sample.toml")
    liberty.add_argument("--cells-dir", default="build/cells")
    liberty.add_argument("--out", default="build/lib")
    liberty.add_argument("--pending", default="signoff/pending")

    arguments = parser.parse_args(arguments)
    if arguments.command == "cells":
        print("\n".join(flow.load_sample(arguments.sample)["cells"]))
    elif arguments.command == "characterize":
        summary = flow.characterize(arguments.sample, arguments.cells, arguments.out, arguments.extracted,
                                    arguments.workers, arguments.only_cell, arguments.only_corner)
        print(json.dumps({k: v for k, v in summary.items() if k != "retries"}, indent=1))
        print(f"retried points: {len(summary['retries'])}")
    elif arguments.command == "indexes":
        from drive_couple.cells import indexes
        try:
            new, missing = indexes.write(arguments.cells_dir, flow.load_sample(arguments.release), arguments.out)
        except (flow.CharacterizationError, OSError, KeyError, ValueError) as error:
            print(f"indexes: error: {error}", file=sys.stderr)
            return 1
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
    elif arguments.command == "wires":
        from drive_couple import kit as kitlib
        from drive_couple.wires import extraction, sweep
        try:
            rows, grounds, summary = extraction.extract_sweep(sweep.load_sweep(arguments.sweep), arguments.out,
                                                              arguments.workers)
        except (sweep.WireError, kitlib.KitError, OSError) as error:
            print(f"wires: error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {arguments.out}/table.csv: {len(rows)} structures, {arguments.out}/lines.csv: "
              f"{len(grounds)} isolated lines, {summary['magic_cpu_seconds']:.1f} s of Magic CPU time")
    elif arguments.command == "liberty":
        written, misses = flow.write_liberty(arguments.cells_dir, arguments.out, arguments.sample, arguments.pending)
        for path in written:
            print(f"wrote {path}")
        print(f"arcs left out: {len(misses)}")
        for line in misses:
            print("  " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
