import math
import re
from dataclasses import dataclass
from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.cells.characterize import EDGES
from drive_couple.spef import Pin, Placement
from drive_couple.spice.measure import worst
from drive_couple import tools
from drive_couple.tools import tcl_word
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
COMPLAINT = tools.COMPLAINT

SECTIONS = ("annotation", "nets", "wire delays", "elmore")  # as sta/readback.tcl heads its reports
FOUND_LINE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER_LINE = re.compile(r"^ (\S+)$")
LOAD_LINE = re.compile(r"^  (\S+)$")
EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) wire$")
EDGE_LINE = re.compile(rf"^  ([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})$")
EDGE_SIGNS = {"^": "rise", "v": "fall"}
ELMORE_LINE = re.compile(r"^(\S+) -> (\S+) (rise|fall)(?: (\S*))?$")


@dataclass
class Readback:
    wires: dict  # net: (least, greatest) wire capacitance in fF
    annotated: set  # nets whose driver OpenSTA annotated in full
    delays: dict  # (structure, edge at the receiver input): (least, greatest) victim wire delay in ps
    elmore: dict  # (structure, edge at the receiver input): OpenSTA's victim Elmore constant in ps


def pin_path(pin):
    return f"{pin.instance}/{pin.pin}"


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


def split_sections(text):
    """The text of each report that sta/readback.tcl heads with a section line."""
    return tools.split_sections(text, SECTIONS, WireError)


def parse_annotation(text):
    """Driver pins that report_parasitic_annotation lists as unannotated and as partially
    unannotated; each count must match the pins listed under it."""
    lists = {}
    kind = None
    for number, line in enumerate(text.splitlines(), start=1):
        found = FOUND_LINE.match(line)
        if found:
            kind = found.group(2)
            if kind in lists or (kind == "partially unannotated") != ("unannotated" in lists):
                raise WireError(f"annotation line {number} out of order: {line!r}")
            lists[kind] = (int(found.group(1)), [])
            continue
        driver, load = DRIVER_LINE.match(line), LOAD_LINE.match(line)
        if driver and kind is not None:
            lists[kind][1].append(driver.group(1))
        elif load and kind == "partially unannotated" and lists[kind][1]:
            continue
        elif line.strip():
            raise WireError(f"annotation line {number} not understood: {line!r}")
    if len(lists) != 2:
        raise WireError("the annotation report lacks its unannotated or partially unannotated count")
    for kind, (count, pins) in lists.items():
        if count != len(pins) or len(set(pins)) != count:
            raise WireError(f"the annotation report counts {count} {kind} drivers and lists {len(pins)}")
    return set(lists["unannotated"][1]), set(lists["partially unannotated"][1])


def annotated_nets(structures, unannotated, partial):
    """Coupled nets whose driver OpenSTA annotated in full. The input ports and the receiver outputs
    carry no parasitics, so the report must list each of them, else it fails."""
    nets = [placements(structure)[role] for structure in structures for role in ROLES]
    bare = {f"in_{placement.net}" for placement in nets} | {f"{placement.load.instance}/Y" for placement in nets}
    drivers = {pin_path(placement.driver): placement.net for placement in nets}
    unknown = sorted((unannotated | partial) - bare - set(drivers))
    if unknown:
        raise WireError(f"the annotation report names a driver outside the design: {', '.join(unknown[:3])}")
    unlisted = sorted(bare - unannotated)
    if unlisted:
        raise WireError(f"the annotation report does not list {', '.join(unlisted[:3])}, which has no parasitics")
    return {net for pin, net in drivers.items() if pin not in unannotated | partial}


def parse_edges(text):
    """Wire delay in ps of each rising and falling edge in OpenSTA's report_edges output, as the
    min and the max value that it prints, by (driver pin, load pin)."""
    delays = {}
    pins = None
    for number, line in enumerate(text.splitlines(), start=1):
        head, edge = EDGE_HEAD.match(line), EDGE_LINE.match(line)
        if head:
            pins = head.groups()
            if pins in delays:
                raise WireError(f"edge line {number}: {pins[0]} to {pins[1]} is reported twice")
            delays[pins] = {}
        elif edge and pins is not None and edge.group(1) == edge.group(2):
            name = EDGE_SIGNS[edge.group(1)]
            if name in delays[pins]:
                raise WireError(f"edge line {number}: the {name} edge is reported twice")
            delays[pins][name] = (float(edge.group(3)), float(edge.group(4)))
        elif line.strip():
            raise WireError(f"edge line {number} not understood: {line!r}")
    for (driver, load), edges in delays.items():
        if set(edges) != set(EDGES):
            raise WireError(f"no wire delay of both edges from {driver} to {load}")
    return delays


def parse_elmore(text):
    """OpenSTA's Elmore constant in seconds at the load pin, by (driver pin, load pin, edge), from the
    lines that sta/readback.tcl prints with sta::find_elmore. A garbled or doubled line, an empty
    result and a value that is not a positive number fail."""
    constants = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = ELMORE_LINE.match(line)
        if not found:
            if line.strip():
                raise WireError(f"Elmore line {number} not understood: {line!r}")
            continue
        driver, load, edge, value = found.groups()
        where = f"Elmore line {number}: the {edge} constant from {driver} to {load}"
        if (driver, load, edge) in constants:
            raise WireError(f"{where} is reported twice")
        if not value:
            raise WireError(f"{where} is empty")
        if not re.fullmatch(NUMBER, value):
            raise WireError(f"{where} is not a number: {value!r}")
        # OpenSTA returns 0 where the net has no parasitics
        if not float(value) > 0:
            raise WireError(f"{where} is {value}, not a positive number")
        constants[(driver, load, edge)] = float(value)
    return constants


def victim_elmore(constants, victims):
    """The Elmore constant in ps of each victim and edge; a victim or edge that OpenSTA did not
    report and a constant that no victim asked for fail."""
    left = dict(constants)
    elmore = {}
    for structure, placement in victims.items():
        for edge in EDGES:
            found = left.pop((pin_path(placement.driver), pin_path(placement.load), edge), None)
            if found is None:
                raise WireError(f"OpenSTA reported no {edge} Elmore constant on the victim of {structure}")
            elmore[(structure, edge)] = found * 1e12
    if left:
        driver, load, edge = sorted(left)[0]
        raise WireError(f"OpenSTA reported a {edge} Elmore constant from {driver} to {load}, which is no checked victim")
    return elmore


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


def structures_read(structures, annotated):
    """Structures whose two nets OpenSTA both annotated."""
    return sum(all(placements(structure)[role].net in annotated for role in ROLES) for structure in structures)


def worst_error(errors):
    net = worst(errors, "max")
    return net, errors[net]


def read_back(liberty, spef_files, structures, folder, lines, input_slew_ns, seconds=STA_SECONDS):
    """Runs OpenSTA on the read-back design with every SPEF file and reads back the wire
    capacitance of each net, the nets annotated, and the victim wire delay and Elmore constant of the
    structures named in lines."""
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
    victims = {structure: placements(structure)["victim"] for structure in lines}
    pins = [pin_path(pin) for placement in victims.values() for pin in (placement.driver, placement.load)]
    output = tools.run_sta([
        ("liberty", tcl_word(str(liberty.resolve()))),
        ("netlist", tcl_word(netlist.name)),
        ("top", TOP),
        ("spef_files", tools.tcl_list(spef_files)),
        ("nets", "[list " + " ".join(nets) + "]"),
        ("victim_pins", "[list " + " ".join(pins) + "]"),
        ("input_transition_ps", f"{input_slew_ns * 1e3:.9g}"),
    ], SCRIPT, folder, "readback", seconds, liberty, WireError)
    reports = split_sections(output)
    edges = parse_edges(reports["wire delays"])
    delays = {}
    for structure, placement in victims.items():
        found = edges.get((pin_path(placement.driver), pin_path(placement.load)))
        if found is None:
            raise WireError(f"OpenSTA reported no wire delay on the victim of {structure}")
        delays.update({(structure, edge): found[edge] for edge in EDGES})
    return Readback(parse_report(reports["nets"]), annotated_nets(structures, *parse_annotation(reports["annotation"])),
                    delays, victim_elmore(parse_elmore(reports["elmore"]), victims))


# ELMORE DELAY

def elmore_ps(ohms, wire_ff, pin_ff):
    """Elmore delay in ps from the near end of a uniform RC line to a load pin at its far end,
    R C / 2 + R Cpin, which a uniform pi ladder gives at any number of sections."""
    return ohms * (wire_ff / 2 + pin_ff) * 1e-3


def ladder_elmore(lines, caps, ohms, pin_ff):
    """Elmore constant in ps of each line's victim ladder into the receiver's pin capacitance of
    each edge, from the wire table and the measured resistance, by (line, edge)."""
    constants = {}
    for structure in lines:
        for edge in EDGES:
            name = f"{structure.name}/{edge}"
            if edge not in pin_ff:
                raise WireError(f"{name}: no receiver pin capacitance")
            elmore = elmore_ps(ohms[structure.name]["victim"], caps[structure.name].total_ff("victim"), pin_ff[edge])
            if not (math.isfinite(elmore) and elmore > 0):
                raise WireError(f"{name}: Elmore delay {elmore} ps is not a positive number")
            constants[(structure.name, edge)] = elmore
    return constants


def elmore_errors(lines, caps, ohms, pin_ff, reported):
    """OpenSTA's Elmore constant at the receiver pin of each line and edge against that of the
    ladder, with the error in percent of the ladder's."""
    rows = {}
    for (structure, edge), elmore in ladder_elmore(lines, caps, ohms, pin_ff).items():
        name = f"{structure}/{edge}"
        if (structure, edge) not in reported:
            raise WireError(f"{name}: OpenSTA reported no Elmore constant")
        value = reported[(structure, edge)]
        if not (math.isfinite(value) and value > 0):
            raise WireError(f"{name}: OpenSTA Elmore constant {value} ps is not a positive number")
        rows[name] = {"opensta_ps": value, "elmore_ps": elmore, "error_pct": abs(value - elmore) / elmore * 100.0}
    return rows


def delay_errors(lines, caps, ohms, pin_ff, delays):
    """OpenSTA's victim wire delay of each line and edge against the Elmore delay of its ladder
    into the receiver's pin capacitance of that edge, with the gap in percent of the Elmore delay,
    taking whichever end of the reported range lies farther off."""
    rows = {}
    for (structure, edge), elmore in ladder_elmore(lines, caps, ohms, pin_ff).items():
        name = f"{structure}/{edge}"
        if (structure, edge) not in delays:
            raise WireError(f"{name}: OpenSTA reported no wire delay")
        ends = delays[(structure, edge)]
        if not all(math.isfinite(end) and end > 0 for end in ends):
            raise WireError(f"{name}: OpenSTA wire delay {ends} ps is not a positive number")
        farther = max(ends, key=lambda end: abs(end - elmore))
        rows[name] = {"opensta_ps": farther, "elmore_ps": elmore,
                      "error_pct": abs(farther - elmore) / elmore * 100.0}
    return rows


def worst_row(rows):
    name = worst({name: row["error_pct"] for name, row in rows.items()}, "max")
    return name, rows[name]["error_pct"]


# RECEIVER PIN CAPACITANCE

def group_body(text, kind, name, where):
    """The text inside the one group kind (name) of text, without its braces."""
    opening = re.compile(rf'(?<![\w.]){kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{')
    found = list(opening.finditer(text))
    if len(found) != 1:
        raise WireError(f"{where} holds {len(found)} {kind} groups named {name}")
    depth = 1
    for token in re.finditer(r'"[^"]*"|[{}]', text[found[0].end():]):
        depth += {"{": 1, "}": -1}.get(token.group(0), 0)
        if depth == 0:
            return text[found[0].end():found[0].end() + token.start()]
    raise WireError(f"{where}: {kind} {name} is not closed")


def pin_capacitance_ff(liberty, cell, pin):
    """Capacitance of an input pin in fF for a rising and for a falling input: rise_capacitance
    and fall_capacitance where the Liberty gives them, else capacitance."""
    scale = kitlib.read_liberty_header(liberty).capacitance_farads * 1e15
    text = re.sub(r"/\*.*?\*/", " ", Path(liberty).read_text(), flags=re.DOTALL)
    body = group_body(group_body(text, "cell", cell, liberty), "pin", pin, f"{liberty} cell {cell}")
    while re.search(r"\{[^{}]*\}", body):
        body = re.sub(r"\{[^{}]*\}", ";", body)
    values = {}
    for attribute, value in re.findall(r"(?m)^\s*(capacitance|rise_capacitance|fall_capacitance)\s*:\s*([^;]*);",
                                       body):
        number = kitlib.parse_number(value.strip())
        if attribute in values:
            raise WireError(f"{liberty}: {cell} pin {pin} gives {attribute} twice")
        if number is None or number <= 0:
            raise WireError(f"{liberty}: {cell} pin {pin} gives {attribute} as {value.strip()!r}")
        values[attribute] = number * scale
    capacitance = {}
    for edge in EDGES:
        found = values.get(f"{edge}_capacitance", values.get("capacitance"))
        if found is None:
            raise WireError(f"{liberty}: {cell} pin {pin} gives no capacitance for a {edge} input")
        capacitance[edge] = found
    return capacitance
