import json
import os
import sys
import time
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.benches import check_header, corner_header, corner_parser, cpu_seconds, figure_line, serve
from drive_couple.cells.characterize import CharacterizationError, subckt_ports
from drive_couple.cells.flow import REFERENCE_CORNER, thresholds_from, timing_inputs, timing_library
from drive_couple.kit import KitError
from drive_couple.spef import spef_text
from drive_couple.spice.measure import MeasurementError, worst
from drive_couple.spice.runner import Pool, SimulationError
from drive_couple.wires import readback, resistance, sections
from drive_couple.wires.extraction import read_pair_tables
from drive_couple.wires.ladder import pi_ladder, spice_subckt
from drive_couple.wires.sweep import DRIVER, ROLES, WireError, load_sweep

ERRORS = (WireError, SimulationError, MeasurementError, KitError, CharacterizationError, OSError)
EXTRACTED = Path("build/extracted")


def driver_netlist(netlist):
    """The inv_2 netlist that signoff hands the bench, else the one that signoff extract wrote."""
    if netlist:
        return commands.present(netlist, f"{DRIVER} netlist", "; signoff run writes it for the bench")
    return commands.present(EXTRACTED / f"{DRIVER}.spice", f"{DRIVER} netlist",
                            commands.step_hint("extracted", EXTRACTED))


def corner_inputs(corner, out, header, netlist):
    """The corner header and the inv_2 netlist."""
    header = corner_header(corner, out, header, WireError)
    return header, driver_netlist(netlist).resolve(), kitlib.CORNERS[corner][1]


def counts_read(sweep, annotated):
    """Structures and path pairs whose two nets OpenSTA both annotated. They are counted apart, so
    that structures_read and its limit keep to the sweep."""
    return (readback.structures_read([structure.name for structure in sweep.structures], annotated),
            readback.structures_read([structure.name for structure in sweep.path_pairs], annotated))


def run_bench(corner, out, table="build/wires/table.csv", sweep_path="config/wires.toml", liberty=None,
              header=None, netlist=None, workers=None, cells_dir="build/cells"):
    started, cpu = time.monotonic(), cpu_seconds()
    if corner not in kitlib.CORNERS:
        raise WireError(f"corner {corner} is not one of the project's")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sweep = load_sweep(sweep_path)
    caps = read_pair_tables(table, sweep)
    drawn = sweep.structures + sweep.path_pairs
    header, netlist, vdd = corner_inputs(corner, out, header, netlist)
    liberty = Path(liberty or f"build/lib/drive_couple__{corner}.lib")
    paths = kitlib.kit_paths("sky130hd")
    thresholds = thresholds_from(kitlib.read_liberty_header(paths.liberty(REFERENCE_CORNER)))

    # RESISTANCE
    pool = Pool(out / "runs", workers)
    try:
        ohms = resistance.measure_lines(drawn, corner, header, paths.models, pool)

        # LADDER CHECK
        checked = sections.checked_lines(sweep, caps)
        ladder = sweep.ladder
        job = sections.ladder_job(checked, caps, ohms, ladder.sections, corner, header, netlist, vdd,
                                  ladder.input_slew_ns, thresholds)
        delays = pool.run([job])[0].value
    finally:
        pool.close()
    changes = sections.ladder_changes(delays, checked, ladder.sections)
    worst_change = worst(changes, "max")

    # SPICE AND SPEF VIEWS
    (out / "spice").mkdir(exist_ok=True)
    (out / "spef").mkdir(exist_ok=True)
    spef_files = []
    for structure in drawn:
        pair = pi_ladder(structure.name, caps[structure.name], ohms[structure.name], ladder.sections)
        (out / "spice" / f"{structure.name}.spice").write_text(spice_subckt(pair))
        path = out / "spef" / f"{structure.name}.spef"
        path.write_text(spef_text(f"{structure.name}_{corner}", [(pair, readback.placements(structure.name))]))
        spef_files.append(path)

    # READ BACK
    # a library that leaves the receiver out is stood in for by its characterized table
    liberty, withdrawn = timing_library(liberty, corner, [DRIVER], cells_dir, out / "timing.lib")
    names = [structure.name for structure in drawn]
    back = readback.read_back(liberty, spef_files, names, out, [structure.name for structure in checked],
                              ladder.input_slew_ns)
    read, path_read = counts_read(sweep, back.annotated)
    expected = {readback.placements(structure.name)[role].net: caps[structure.name].total_ff(role)
                for structure in drawn for role in ROLES}
    errors = readback.readback_errors(expected, back.wires)
    worst_net, worst_error = readback.worst_error(errors)
    pin_ff = readback.pin_capacitance_ff(liberty, DRIVER, "A")
    elmore = readback.elmore_errors(checked, caps, ohms, pin_ff, back.elmore)
    worst_elmore, worst_elmore_error = readback.worst_row(elmore)
    wire_delays = readback.delay_errors(checked, caps, ohms, pin_ff, back.delays)
    worst_delay, worst_delay_gap = readback.worst_row(wire_delays)

    per_um = {}
    for structure in checked:
        per_um.setdefault(structure.layer.name, ohms[structure.name]["victim"] / structure.length_um)
    result = {
        "corner": corner,
        "sections": ladder.sections,
        "ladder_change_pct": changes[worst_change],
        "ladder_change_worst": worst_change,
        "ladder_changes_pct": changes,
        "far_end_delays_ps": {f"{name}/k{count}/{edge}": value * 1e12 for (name, count, edge), value in delays.items()},
        "readback_error_pct": worst_error,
        "readback_worst_net": worst_net,
        "readback_errors_pct": errors,
        "reported_ff": back.wires,
        "readback_elmore_pct": worst_elmore_error,
        "readback_elmore_worst": worst_elmore,
        "readback_elmores": elmore,
        "wire_delay_gap_pct": worst_delay_gap,
        "wire_delay_gap_worst": worst_delay,
        "wire_delays": wire_delays,
        "receiver_pin_ff": pin_ff,
        "structures_read": read,
        "path_pairs_read": path_read,
        "path_pairs": len(sweep.path_pairs),
        "liberty_misses": withdrawn,
        "resistance_ohm": ohms,
        "resistance_ohm_per_um": per_um,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    (out / "wires.json").write_text(json.dumps(result, indent=1))
    return result


def figures(result):
    lines = [figure_line("ladder_sections", result["sections"])]
    lines += [figure_line(key, result[key])
              for key in ("ladder_change_pct", "readback_error_pct", "readback_elmore_pct", "wire_delay_gap_pct",
                          "structures_read", "path_pairs_read")]
    lines.append(figure_line("liberty_misses", len(result["liberty_misses"])))
    for layer, value in sorted(result["resistance_ohm_per_um"].items()):
        lines.append(figure_line(f"{layer}_resistance_ohm_per_um", value))
    return lines


def notes(result):
    return [f"read back through the characterized table in place of the library's, for {miss}"
            for miss in result["liberty_misses"]]


def check_inputs(corner, table, sweep_path, liberty, header, netlist, cells_dir):
    """The wire tables, the header, the driver's netlist, and the library with its misses.txt and the
    driver's characterized tables, read before any run."""
    read_pair_tables(table, load_sweep(sweep_path))
    check_header(corner, header)
    subckt_ports(driver_netlist(netlist), DRIVER)
    timing_inputs(liberty or f"build/lib/drive_couple__{corner}.lib", corner, [DRIVER], cells_dir)


def main(argv=None):
    parser = corner_parser("python3 -m drive_couple.wires.bench", "wires",
                           "wire resistance, ladders, SPEF and OpenSTA read-back at one corner", "wires")
    parser.add_argument("--table", default="build/wires/table.csv")
    parser.add_argument("--sweep", default="config/wires.toml")
    parser.add_argument("--liberty", help="default: build/lib/drive_couple__CORNER.lib")
    parser.add_argument("--cells-dir", default="build/cells", help="the characterized tables that stand in for "
                        "the driver where the library leaves it out")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)
    return serve("wires", arguments, "wires", lambda corner, out: run_bench(
        corner, out, arguments.table, arguments.sweep, arguments.liberty, os.environ.get("SIGNOFF_HEADER"),
        os.environ.get("SIGNOFF_NETLIST"), arguments.workers, arguments.cells_dir), figures,
        lambda corner: check_inputs(corner, arguments.table, arguments.sweep, arguments.liberty,
                                    os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                                    arguments.cells_dir), ERRORS, notes)


if __name__ == "__main__":
    sys.exit(main())
