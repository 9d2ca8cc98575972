import re
from dataclasses import dataclass
from pathlib import Path

from drive_couple.crosstalk.netlist import AGGRESSOR_INPUT, AGGRESSOR_NEAR, VICTIM_INPUT, near
from drive_couple.spef import Pin, Placement, d_net, header, line_net
from drive_couple.spice.measure import MeasurementError, worst
from drive_couple import tools
from drive_couple.tools import tcl_word
from drive_couple.wires import readback
from drive_couple.wires.ladder import CoupledPair
from drive_couple.wires.sweep import ROLES, WireError, read_toml

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "config" / "cells.toml"
SCRIPT = ROOT / "sta" / "path_readback.tcl"
VICTIM_OUTPUT = "vout"
AGGRESSOR_OUTPUT = "aout"
AGGRESSOR_DRIVER = "aggressor_driver"
AGGRESSOR_RECEIVER = "aggressor_receiver"
FACTORS = (0, 1, 2)
COUPLING = "coupling"  # the form that keeps every coupling capacitance
FORMS = (COUPLING, *FACTORS)
SECTIONS = ("annotation", "nets")  # as sta/path_readback.tcl heads its reports
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DRIVER_PIN = re.compile(r"^ (\S+) output \(\S+\)")


class ViewError(RuntimeError):
    pass


def stage_name(index):
    return f"stage{index}"


# VERILOG

def cell_outputs(cells, name):
    outputs = cells.get(name, {}).get("outputs")
    if not isinstance(outputs, dict) or not outputs:
        raise ViewError(f"cell {name} names no outputs in the cell table")
    return list(outputs)


def connections(stage, outputs, input_net, output_net):
    """Named pin connections of one cell: the arc's input, the tied sides, the outputs that the arc
    does not use left open, then the output."""
    pins = [(stage.arc, input_net)]
    pins += [(pin, "1'b1" if level else "1'b0") for pin, level in stage.sides]
    pins += [(pin, "") for pin in outputs if pin != stage.output]
    pins.append((stage.output, output_net))
    return ", ".join(f".{pin}({net})" for pin, net in pins)


def chain_output(path, index):
    return VICTIM_OUTPUT if index == len(path.chain) - 1 else near(index)


def verilog(path, cells_path=CELLS):
    """Structural Verilog of the path: the chain from vin to vout and the aggressor from ain to aout."""
    if not IDENTIFIER.match(path.name):
        raise ViewError(f"{path.name!r} is not a Verilog module name")
    cells = read_toml(cells_path, "cell table", ViewError).get("cell", {})
    ports = (VICTIM_INPUT, AGGRESSOR_INPUT, VICTIM_OUTPUT, AGGRESSOR_OUTPUT)
    lines = [f"module {path.name} ({', '.join(ports)});",
             f"  input {VICTIM_INPUT};", f"  input {AGGRESSOR_INPUT};",
             f"  output {VICTIM_OUTPUT};", f"  output {AGGRESSOR_OUTPUT};"]
    lines += [f"  wire {near(index)};" for index in range(len(path.chain) - 1)]
    lines += [f"  wire {AGGRESSOR_NEAR};", ""]

    for index, stage in enumerate(path.chain):
        input_net = VICTIM_INPUT if index == 0 else near(index - 1)
        pins = connections(stage, cell_outputs(cells, stage.cell), input_net, chain_output(path, index))
        lines.append(f"  {stage.cell} {stage_name(index)} ({pins});")
    for name, stage, input_net, output_net in (
            (AGGRESSOR_DRIVER, path.coupled.driver, AGGRESSOR_INPUT, AGGRESSOR_NEAR),
            (AGGRESSOR_RECEIVER, path.coupled.receiver, AGGRESSOR_NEAR, AGGRESSOR_OUTPUT)):
        pins = connections(stage, cell_outputs(cells, stage.cell), input_net, output_net)
        lines.append(f"  {stage.cell} {name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# NETS AT ONE CORNER

@dataclass(frozen=True)
class PathNets:
    """The parasitics of a path at one corner: the coupled pair and the isolated line of every
    other net between two chain elements. The path's ports carry none."""

    names: tuple  # every net, in chain order, then the aggressor's
    pair: CoupledPair
    placements: dict  # role: Placement of the pair's lines
    lines: tuple  # (Placement, LineLadder) of every other net


def placement(net, driver_name, driver, load_name, load):
    return Placement(net, Pin(driver_name, driver.output, "O", driver.cell), Pin(load_name, load.arc, "I", load.cell))


def miller_factor(miller):
    if isinstance(miller, bool) or not isinstance(miller, int) or miller not in FACTORS:
        raise ViewError(f"the Miller factor must be one of {', '.join(map(str, FACTORS))}, not {miller!r}")
    return miller


def miller_pair(pair, miller):
    """The pair with every coupling capacitance moved to ground on both of its nodes, times miller."""
    miller = miller_factor(miller)
    moved = {}
    for a, b, value in pair.coupling:
        for node in (a, b):
            moved[node] = moved.get(node, 0.0) + miller * value
    ground = [(node, value + moved.pop(node, 0.0)) for node, value in pair.ground]
    if moved:
        raise ViewError(f"{pair.structure}: coupling on nodes without a ground capacitance")
    return CoupledPair(pair.structure, pair.sections, list(pair.resistors), ground, [])


def chain_placement(path, index):
    """The output net of chain element index, into the next element's arc."""
    return placement(near(index), stage_name(index), path.chain[index], stage_name(index + 1), path.chain[index + 1])


def path_nets(path, pair, line, miller=None):
    """The nets of the path with pair as the coupled net and line as every other net; with a Miller
    factor, the pair's coupling is moved to ground."""
    coupled = path.coupled.stage
    inner = range(len(path.chain) - 1)
    placements = {
        "victim": chain_placement(path, coupled),
        "aggressor": placement(AGGRESSOR_NEAR, AGGRESSOR_DRIVER, path.coupled.driver, AGGRESSOR_RECEIVER,
                               path.coupled.receiver),
    }
    lines = tuple((chain_placement(path, index), line) for index in inner if index != coupled)
    names = tuple(near(index) for index in inner) + (AGGRESSOR_NEAR,)
    return PathNets(names, pair if miller is None else miller_pair(pair, miller), placements, lines)


# SPEF

def path_spef(path, pair, line, design, miller=None, date=None):
    """SPEF of every net of the path, in fF, ohm and ps. Without a Miller factor each coupling
    capacitance is listed under both of its nets."""
    nets = path_nets(path, pair, line, miller)
    written = {placed.net: line_net(ladder, placed) for placed, ladder in nets.lines}
    written.update({nets.placements[role].net: d_net(nets.pair, role, nets.placements) for role in ROLES})
    lines = header(design, date)
    for net in nets.names:
        lines += written[net]
    return "\n".join(lines)


# OPENSTA READ BACK

@dataclass
class PathReadback:
    wires: dict  # net: (least, greatest) wire capacitance in fF
    annotated: set  # nets whose drivers OpenSTA annotated in full


def split_reports(text):
    """The text of each report that sta/path_readback.tcl heads with a section line."""
    return tools.split_sections(text, SECTIONS, ViewError)


def net_drivers(text):
    """Driver pins of each net in a report_net output that readback.parse_report has accepted."""
    drivers, net, listing = {}, None, False
    for line in text.splitlines():
        head = readback.NET_LINE.match(line)
        if head:
            net, listing = head.group(1), False
            drivers[net] = set()
        elif line in ("Driver pins", "Load pins"):
            listing = line == "Driver pins"
        elif listing and (pin := DRIVER_PIN.match(line)):
            drivers[net].add(pin.group(1))
    return drivers


def read_back(liberty, verilog_file, spef_file, top, nets, folder, seconds=readback.STA_SECONDS):
    """Runs OpenSTA on the Verilog with the SPEF file (none links the design alone) and reads back the
    wire capacitance of each net named and the nets annotated."""
    folder = Path(folder)
    liberty, verilog_file = Path(liberty), Path(verilog_file)
    for file, what in ((liberty, "the corner's Liberty"), (verilog_file, "Verilog file"),
                       (spef_file, "SPEF file")):
        if file is not None and not Path(file).is_file():
            raise ViewError(f"{file}: {what} is missing")
    if not IDENTIFIER.match(top) or not all(IDENTIFIER.match(net) for net in nets):
        raise ViewError(f"the top {top!r} and the nets {list(nets)} must be plain names")

    stem = f"{Path(spef_file).stem if spef_file is not None else top}_readback"
    output = tools.run_sta([
        ("liberty", tcl_word(str(liberty.resolve()))),
        ("netlist", tcl_word(str(verilog_file.resolve()))),
        ("top", top),
        ("spef", tcl_word(str(Path(spef_file).resolve())) if spef_file is not None else '""'),
        ("nets", "[list " + " ".join(nets) + "]"),
    ], SCRIPT, folder, stem, seconds, liberty, ViewError)
    log = Path(folder) / f"{stem}.log"

    try:
        reports = split_reports(output)
        wires = readback.parse_report(reports["nets"])
        unannotated, partial = readback.parse_annotation(reports["annotation"])
    except WireError as error:
        raise ViewError(f"{log}: {error}") from error
    if set(wires) != set(nets):
        raise ViewError(f"{log}: OpenSTA reported nets {sorted(wires)}, not {sorted(nets)}")
    drivers = net_drivers(reports["nets"])
    undriven = sorted(net for net in nets if not drivers[net])
    if undriven:
        raise ViewError(f"{log}: no driver pin reported for net {', '.join(undriven)}")
    return PathReadback(wires, {net for net in nets if not drivers[net] & (unannotated | partial)})


# MILLER READ BACK

def expected_wires(path, pair, line, form):
    """Wire capacitance in fF that each net of the path must read back with in the form given."""
    factor = 1 if form == COUPLING else miller_factor(form)
    coupling = pair.coupling_ff()
    nets = path_nets(path, pair, line)
    expected = {placed.net: ladder.ground_ff() for placed, ladder in nets.lines}
    for role in ROLES:
        expected[nets.placements[role].net] = pair.ground_ff(role) + factor * coupling
    return expected


def miller_errors(path, pair, line, reported_by_factor):
    """Error in percent (a magnitude) of OpenSTA's wire capacitance of every net against its expectation,
    by form (coupling, 0, 1 and 2) and net, taking whichever end of the reported range lies farther off."""
    if set(reported_by_factor) != set(FORMS):
        raise ViewError(f"read-backs given for {sorted(map(str, reported_by_factor))}, "
                        f"not for {', '.join(map(str, FORMS))}")
    errors = {}
    for form in FORMS:
        expected = expected_wires(path, pair, line, form)
        reported = reported_by_factor[form]
        extra = sorted(set(reported) - set(expected))
        if extra:
            raise ViewError(f"form {form}: OpenSTA reported nets outside the path: {', '.join(extra)}")
        try:
            errors[form] = readback.readback_errors(expected, reported)
        except WireError as error:
            raise ViewError(f"form {form}: {error}") from error
    return errors


def worst_miller_error(errors):
    """The largest error of all forms and nets, as (form, net, percent)."""
    flat = {(form, net): abs(value) for form, nets in errors.items() for net, value in nets.items()}
    try:
        form, net = worst(flat, "max")
    except MeasurementError as error:
        raise ViewError(str(error)) from error
    return form, net, errors[form][net]
