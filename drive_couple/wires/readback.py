import math
import re
from pathlib import Path

from drive_couple.checks import CheckError, run_tool, tcl_word
from drive_couple.spef import Pin, Placement
from drive_couple.spice.measure import worst
from drive_couple.wires.sweep import DRIVER, ROLES, WireError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "readback.tcl"
TOP = "wires_readback"
STA_SECONDS = 120

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RANGE = rf"{NUMBER}(?:-{NUMBER})?"
NET_LINE = re.compile(r"^Net (\S+)$")
WIRE_LINE = re.compile(rf"^ Wire capacitance: ({NUMBER})(?:-({NUMBER}))?$")
KNOWN_LINES = [re.compile(pattern) for pattern in (
    r"^$",
    rf"^ Pin capacitance: {RANGE}$",
    rf"^ Total capacitance: {RANGE}$",
    r"^ Number of (?:drivers|loads|pins): \d+$",
    r"^(?:Driver|Load) pins$",
    rf"^ \S+ (?:input|output) \(\S+\)(?: {RANGE})?$",
)]
COMPLAINT = re.compile(r"^\s*(?:warning|error)\b", re.IGNORECASE)


def placements(structure):
    """The nets of one structure in the read-back design: inv_2 drives each line into an inv_2."""
    placed = {}
    for role in ROLES:
        net = f"{structure}_{role}"
        placed[role] = Placement(net, Pin(f"{net}_driver", "Y", "O", DRIVER),
                                 Pin(f"{net}_receiver", "A", "I", DRIVER))
    return placed


def verilog(structures):
    nets = [placements(structure)[role] for structure in structures for role in ROLES]
    ports = [f"in_{placement.net}" for placement in nets] + [f"out_{placement.net}" for placement in nets]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input in_{placement.net};" for placement in nets]
    lines += [f"  output out_{placement.net};" for placement in nets]
    lines += [f"  wire {placement.net};" for placement in nets]
    for placement in nets:
        lines.append(f"  {DRIVER} {placement.driver.instance} (.A(in_{placement.net}), .Y({placement.net}));")
        lines.append(f"  {DRIVER} {placement.load.instance} (.A({placement.net}), .Y(out_{placement.net}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def parse_report(text):
    """Wire capacitance in fF of each net in OpenSTA's report_net output, as the least and the
    greatest value that it prints (they differ in the last digits on some nets); any other line shape fails."""
    wires = {}
    net = None
    for number, line in enumerate(text.splitlines(), start=1):
        if COMPLAINT.match(line):
            raise WireError(f"OpenSTA complained on line {number}: {line.strip()}")
        found = NET_LINE.match(line)
        if found:
            net = found.group(1)
            if net in wires:
                raise WireError(f"report line {number}: net {net} is reported twice")
            wires[net] = None
            continue
        found = WIRE_LINE.match(line)
        if found and net is not None and wires[net] is None:
            low = float(found.group(1))
            wires[net] = (low, float(found.group(2)) if found.group(2) else low)
            continue
        if net is None and line.strip():
            raise WireError(f"report line {number} comes before any net: {line!r}")
        if not any(pattern.match(line) for pattern in KNOWN_LINES):
            raise WireError(f"report line {number} not understood: {line!r}")
    lacking = sorted(name for name, value in wires.items() if value is None)
    if lacking:
        raise WireError(f"no wire capacitance reported for net {', '.join(lacking)}")
    return wires


def readback_errors(expected, reported):
    """Error of each net's reported wire capacitance against the expected one, in percent,
    taking whichever end of the reported range lies farther off."""
    missing = sorted(set(expected) - set(reported))
    if missing:
        raise WireError(f"OpenSTA reported no capacitance for net {', '.join(missing)}")
    errors = {}
    for net, value in expected.items():
        if not value > 0:
            raise WireError(f"net {net}: expected capacitance {value} fF is not positive")
        if not all(math.isfinite(end) for end in reported[net]):
            raise WireError(f"net {net}: reported capacitance {reported[net]} fF is not a number")
        errors[net] = max(abs(end - value) for end in reported[net]) / value * 100.0
    return errors


def structures_read(structures, reported):
    """Structures whose two nets both came back from OpenSTA."""
    return sum(all(placements(structure)[role].net in reported for role in ROLES) for structure in structures)


def worst_error(errors):
    net = worst(errors, "max")
    return net, errors[net]


def read_back(liberty, spef_files, structures, folder, seconds=STA_SECONDS):
    """Runs OpenSTA on the read-back design with every SPEF file and returns the wire
    capacitance of each net in fF."""
    folder = Path(folder)
    liberty = Path(liberty)
    if not liberty.is_file():
        raise WireError(f"{liberty}: the corner's Liberty is missing")
    for path in spef_files:
        if not Path(path).is_file():
            raise WireError(f"{path}: SPEF file is missing")
    netlist = folder / f"{TOP}.v"
    netlist.write_text(verilog(structures))
    nets = [placements(structure)[role].net for structure in structures for role in ROLES]
    script = folder / "readback.tcl"
    script.write_text("\n".join([
        f"set liberty {tcl_word(str(liberty.resolve()))}",
        f"set netlist {tcl_word(netlist.name)}",
        f"set top {TOP}",
        "set spef_files [list " + " ".join(tcl_word(str(Path(path).resolve())) for path in spef_files) + "]",
        "set nets [list " + " ".join(nets) + "]",
        f"source {tcl_word(str(SCRIPT))}",
        "",
    ]))
    try:
        status, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], folder, seconds, liberty)
    except CheckError as error:
        raise WireError(str(error)) from error
    (folder / "readback.log").write_text(output)
    if status != 0:
        raise WireError(f"OpenSTA exited with status {status}, see {folder / 'readback.log'}")
    return parse_report(output)
