import math
import re
from dataclasses import dataclass
from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple import tools
from drive_couple.tools import tcl_word

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "path.tcl"
STA_SECONDS = 60
SOURCE = "vin"
SINK = "vout"
EDGES = ("rise", "fall")
PATH_DELAYS = ("max", "min")  # in the order sta/path.tcl reports them
SECTIONS = ("paths",)  # as sta/path.tcl heads its reports
SLEW_THRESHOLDS = (20.0, 80.0)  # percent, for the input transition as given

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
EDGE_SIGNS = {"^": "rise", "v": "fall"}
START_LINE = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
END_LINE = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
GROUP_LINE = re.compile(r"^Path Group: unconstrained$")
TYPE_LINE = re.compile(r"^Path Type: (max|min)$")
COLUMNS_LINE = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE_LINE = re.compile(r"^-+$")
EXTERNAL_LINE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER} [\^v] input external delay$")
POINT_LINE = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \([^()]+\)$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
UNCONSTRAINED_LINE = re.compile(r"^\(Path is unconstrained\)$")
NONE_LINE = re.compile(r"^No paths found\.$")


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str  # hierarchical pin, or the port name
    edge: str  # rise or fall at the pin
    delay_ps: float  # incremental, from the point before
    arrival_ps: float
    slew_ps: float


@dataclass(frozen=True)
class PathTiming:
    edge: str  # at the input port
    path_delay: str  # max or min
    points: tuple  # Point from the input port to the output port
    arrival_ps: float  # at the output port

    def at(self, pin):
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise TimingError(f"the {self.path_delay} path from a {self.edge} input passes {pin} {len(found)} times")
        return found[0]


def path_name(path_delay, edge, source=SOURCE, sink=SINK):
    return f"{path_delay} path from {source} {'rising' if edge == 'rise' else 'falling'} to {sink}"


# REPORT PARSING

def split_sections(text):
    """The text of each report that sta/path.tcl heads with a section line."""
    return tools.split_sections(text, SECTIONS, TimingError)


class PathReader:
    """Reads one report_checks path at a time, line by line, in the order OpenSTA prints it."""

    def __init__(self, source, sink):
        self.source, self.sink = source, sink
        self.paths = {}
        self.current = None

    def fail(self, number, message):
        raise TimingError(f"paths line {number}: {message}")

    def start(self, number, name):
        if self.current is not None:
            self.finish(number)
        if name != self.source:
            self.fail(number, f"the path starts at {name}, not at {self.source}")
        self.current = {"type": None, "end": None, "stage": "head", "points": [], "arrival": None}

    def finish(self, number):
        path = self.current
        if path["arrival"] is None:
            self.fail(number, "the path before this line has no data arrival time")
        if path["type"] is None or path["end"] is None:
            self.fail(number, "the path before this line lacks its endpoint or path type")
        points = path["points"]
        if points[0].pin != self.source or points[-1].pin != self.sink:
            self.fail(number, f"the path before this line runs from {points[0].pin} to {points[-1].pin}")
        if not math.isclose(points[-1].arrival_ps, path["arrival"], rel_tol=0, abs_tol=1e-9):
            self.fail(number, "the data arrival time of the path before this line is not that of its last pin")
        key = (path["type"], points[0].edge)
        if key in self.paths:
            self.fail(number, f"the {path_name(*key, self.source, self.sink)} is reported twice")
        self.paths[key] = PathTiming(points[0].edge, path["type"], tuple(points), path["arrival"])
        self.current = None

    def line(self, number, line):
        path = self.current
        start, end, kind = START_LINE.match(line), END_LINE.match(line), TYPE_LINE.match(line)
        point, arrival = POINT_LINE.match(line), ARRIVAL_LINE.match(line)
        if start:
            self.start(number, start.group(1))
        elif not line.strip() or (NONE_LINE.match(line) and (path is None or path["stage"] == "tail")):
            return
        elif path is None:
            self.fail(number, f"not understood outside a path: {line!r}")
        elif end and path["stage"] == "head" and path["end"] is None:
            if end.group(1) != self.sink:
                self.fail(number, f"the path ends at {end.group(1)}, not at {self.sink}")
            path["end"] = end.group(1)
        elif kind and path["stage"] == "head" and path["type"] is None:
            path["type"] = kind.group(1)
        elif GROUP_LINE.match(line) and path["stage"] == "head":
            return
        elif COLUMNS_LINE.match(line) and path["stage"] == "head":
            path["stage"] = "columns"
        elif RULE_LINE.match(line) and path["stage"] in ("columns", "arrival"):
            path["stage"] = {"columns": "points", "arrival": "tail"}[path["stage"]]
        elif EXTERNAL_LINE.match(line) and path["stage"] == "points" and not path["points"]:
            return
        elif point and path["stage"] == "points":
            _, slew, delay, time, sign, pin = point.groups()
            path["points"].append(Point(pin, EDGE_SIGNS[sign], float(delay), float(time), float(slew)))
        elif arrival and path["stage"] == "points" and path["points"]:
            path["arrival"] = float(arrival.group(1))
            path["stage"] = "arrival"
        elif UNCONSTRAINED_LINE.match(line) and path["stage"] == "tail":
            return
        else:
            self.fail(number, f"not understood: {line!r}")


def parse_paths(text, source=SOURCE, sink=SINK):
    """Every path of report_checks in text by (path_delay, edge at the source); each of the four
    must be there exactly once."""
    reader = PathReader(source, sink)
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        reader.line(number, line)
    if reader.current is not None:
        reader.finish(len(lines) + 1)
    missing = [path_name(path_delay, edge, source, sink) for path_delay in PATH_DELAYS for edge in EDGES
               if (path_delay, edge) not in reader.paths]
    if missing:
        raise TimingError(f"OpenSTA reported no {', no '.join(missing)}")
    return reader.paths


def parse_output(text, source=SOURCE, sink=SINK):
    return parse_paths(split_sections(text)["paths"], source, sink)


# OPENSTA RUN

def check_thresholds(liberty):
    """The library must measure slews from 20% to 80% with no derating, the terms in which the
    input transition is given."""
    try:
        header = kitlib.read_liberty_header(liberty)
    except kitlib.KitError as error:
        raise TimingError(str(error)) from error
    for edge in EDGES:
        thresholds = (getattr(header, f"slew_lower_threshold_pct_{edge}"),
                      getattr(header, f"slew_upper_threshold_pct_{edge}"))
        if thresholds != SLEW_THRESHOLDS:
            raise TimingError(f"{liberty}: {edge} slews are measured from {thresholds[0]:g}% to {thresholds[1]:g}%,"
                              " not from 20% to 80%")
    if header.slew_derate_from_library != 1:
        raise TimingError(f"{liberty}: slew_derate_from_library is {header.slew_derate_from_library:g}, not 1")


def path_timing(liberty, netlist, top, folder, input_transition_ps, output_load_ff, spef=None, sdf=None,
                source=SOURCE, sink=SINK, seconds=STA_SECONDS):
    """Runs OpenSTA on one path and returns the max and min path from a rising and a falling
    source to the sink, by (path_delay, edge)."""
    folder = Path(folder)
    inputs = {"Liberty": liberty, "Verilog": netlist, "SPEF": spef, "SDF": sdf}
    for kind, path in inputs.items():
        if path is not None and not Path(path).is_file():
            raise TimingError(f"{path}: {kind} file is missing")
    for name, value in (("input transition", input_transition_ps), ("output load", output_load_ff)):
        if not (math.isfinite(value) and value >= 0):
            raise TimingError(f"{name} {value!r} is not a finite value of zero or more")
    check_thresholds(liberty)

    output = tools.run_sta([
        ("liberty", tcl_word(str(Path(liberty).resolve()))),
        ("netlist", tcl_word(str(Path(netlist).resolve()))),
        ("top", tcl_word(top)),
        ("spef_files", tools.tcl_list([] if spef is None else [spef])),
        ("sdf_files", tools.tcl_list([] if sdf is None else [sdf])),
        ("input_transition_ps", f"{input_transition_ps:.9g}"),
        ("output_load_ff", f"{output_load_ff:.9g}"),
        ("source", tcl_word(source)),
        ("sink", tcl_word(sink)),
    ], SCRIPT, folder, "path", seconds, liberty, TimingError)
    log = folder / "path.log"
    try:
        return parse_output(output, source, sink)
    except TimingError as error:
        raise TimingError(f"{error} (see {log})") from error
