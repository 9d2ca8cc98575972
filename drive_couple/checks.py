import json
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from drive_couple import commands
from drive_couple.tools import CheckError, run_tool, tcl_word

YOSYS_SECONDS = 60
STA_SECONDS = 60

# Yosys runs ABC with a scratch folder under TMPDIR, and ABC hangs when that
# path is long and TERM is unset or dumb, so Yosys gets a short TMPDIR.
SHORT_TMPDIR = "/tmp"

DESIGN_TOP = "comparator"
DESIGN = """\
// Two-bit magnitude comparator.
module comparator (
  input  [1:0] a,
  input  [1:0] b,
  output       greater,
  output       equal
);
  wire high_equal = ~(a[1] ^ b[1]);

  assign greater = (a[1] & ~b[1]) | (high_equal & a[0] & ~b[0]);
  assign equal = high_equal & ~(a[0] ^ b[0]);
endmodule
"""

PAIR_TOP = "pair"
PAIR_NETLIST = """\
module pair (a, b, y);
  input a;
  input b;
  output y;
  wire a_bar;

  sky130_fd_sc_hd__inv_2 inverter (.A(a), .Y(a_bar));
  sky130_fd_sc_hd__nand2_1 gate (.A(a_bar), .B(b), .Y(y));
endmodule
"""
PAIR_CELLS = ("inverter/Y (sky130_fd_sc_hd__inv_2)", "gate/Y (sky130_fd_sc_hd__nand2_1)")
INPUT_TRANSITION_NS = 0.05
OUTPUT_LOAD_PF = 0.005

CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", re.MULTILINE)
ABC_ASSERTION = re.compile(r"assertion|abc failed|segmentation fault|core dumped", re.IGNORECASE)
YOSYS_ERROR = re.compile(r"^\s*ERROR\b")
STA_COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
ARRIVAL_LINE = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$", re.MULTILINE)


@dataclass
class MapResult:
    library: Path
    counts: dict  # mapped cells by kit name
    netlist: Path

    @property
    def total(self):
        return sum(self.counts.values())


@dataclass
class StaResult:
    library: Path
    arrival_ns: float  # inv_2 into nand2_1, worst edge
    report: str


# HELPERS


def existing_library(liberty_path):
    library = Path(liberty_path)
    if not library.is_file():
        raise CheckError(f"{library}: Liberty file not found")
    if '"' in str(library.resolve()):
        raise CheckError(f"{library}: a double quote in the path cannot be passed to the tools")
    return library


def library_cells(library):
    try:
        text = library.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{library}: cannot read ({error})") from error
    names = set(CELL_GROUP.findall(text))
    if not names:
        raise CheckError(f"{library}: no cell group found")
    return names


def unmapped(counts, names):
    return sorted(kind for kind in counts if kind.startswith("$") or kind not in names)


def first_match(pattern, text):
    for line in text.splitlines():
        if pattern.search(line):
            return line.strip()
    return None


# YOSYS MAPPING


def map_design(liberty_path, workdir, timeout=YOSYS_SECONDS):
    library = existing_library(liberty_path)
    names = library_cells(library)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    liberty = library.resolve()

    design = workdir / f"{DESIGN_TOP}.v"
    design.write_text(DESIGN, encoding="utf-8")
    netlist = workdir / f"{DESIGN_TOP}_mapped.v"
    statistics = workdir / f"{DESIGN_TOP}_stat.json"
    log = workdir / "yosys.log"
    for stale in (netlist, statistics, log):
        stale.unlink(missing_ok=True)

    script = workdir / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {design.name}",
        f"synth -top {DESIGN_TOP} -flatten",
        f'abc -liberty "{liberty}"',
        "opt_clean",
        f'tee -q -o {statistics.name} stat -json -liberty "{liberty}"',
        f"write_verilog -noattr {netlist.name}",
        "",
    ]), encoding="utf-8")

    environment = dict(os.environ, TMPDIR=SHORT_TMPDIR)
    status, output = run_tool(["yosys", "-q", "-l", log.name, "-s", script.name], workdir, timeout,
                              library, environment)
    text = output + (log.read_text(errors="replace") if log.exists() else "")

    # verdict
    assertion = first_match(ABC_ASSERTION, text)
    if assertion:
        raise CheckError(f"{library}: ABC failed: {assertion}")
    if status != 0:
        detail = first_match(YOSYS_ERROR, text) or f"exit status {status}"
        raise CheckError(f"{library}: yosys failed: {detail}")
    if not netlist.is_file():
        raise CheckError(f"{library}: yosys wrote no netlist")

    counts = read_counts(statistics, library)
    leftover = unmapped(counts, names)
    if leftover:
        raise CheckError(f"{library}: unmapped cells left in the netlist: {', '.join(leftover)}")
    if not counts:
        raise CheckError(f"{library}: the mapped design has no cell")
    return MapResult(library=library, counts=counts, netlist=netlist)


def read_counts(statistics, library):
    try:
        design = json.loads(statistics.read_text(encoding="utf-8"))["design"]
        counts = {str(kind): int(number) for kind, number in design["num_cells_by_type"].items()}
        total = int(design["num_cells"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{library}: cannot read the yosys cell statistics ({error!r})") from error
    if total != sum(counts.values()):
        raise CheckError(f"{library}: yosys reports {total} cells but {sum(counts.values())} by type")
    return counts


# OPENSTA ARC


def sta_read(liberty_path, workdir, timeout=STA_SECONDS):
    library = existing_library(liberty_path)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    netlist = workdir / f"{PAIR_TOP}.v"
    netlist.write_text(PAIR_NETLIST, encoding="utf-8")
    script = workdir / "arc.tcl"
    script.write_text("\n".join([
        f"read_liberty {tcl_word(str(library.resolve()))}",
        "set_cmd_units -time ns -capacitance pF",
        f"read_verilog {netlist.name}",
        f"link_design {PAIR_TOP}",
        "create_clock -name virtual -period 10",
        "set_input_delay 0 -clock virtual [all_inputs]",
        "set_output_delay 0 -clock virtual [all_outputs]",
        f"set_input_transition {INPUT_TRANSITION_NS} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        "report_checks -path_delay max -from [get_ports a] -to [get_ports y] -format full -digits 6",
        "",
    ]), encoding="utf-8")

    status, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], workdir, timeout, library)

    # verdict
    complaint = first_match(STA_COMPLAINT, output)
    if complaint:
        raise CheckError(f"{library}: OpenSTA complained: {complaint}")
    if status != 0:
        raise CheckError(f"{library}: OpenSTA exited with status {status}")
    missing = [cell for cell in PAIR_CELLS if cell not in output]
    if missing:
        raise CheckError(f"{library}: the reported path lacks {', '.join(missing)}")
    found = ARRIVAL_LINE.search(output)
    if found is None:
        raise CheckError(f"{library}: no data arrival time in the OpenSTA report")
    return StaResult(library=library, arrival_ns=float(found.group(1)), report=output)


# COMMAND LINE


def describe_map(result):
    return " ".join(f"{kind}={number}" for kind, number in sorted(result.counts.items()))


def describe_sta(result):
    return f"arrival {result.arrival_ns:.6f} ns"


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.checks", command="checks")
    subcommands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    mapping = subcommands.add_parser("map", command="checks", help="map a small design onto each library with "
                                                                   "Yosys and ABC")
    mapping.add_argument("libraries", nargs="+", metavar="LIB")
    timing = subcommands.add_parser("sta", command="checks", help="read each library in OpenSTA and time inv_2 "
                                                                  "into nand2_1")
    timing.add_argument("libraries", nargs="+", metavar="LIB")
    arguments = parser.parse_args(argv)

    check, describe = {"map": (map_design, describe_map), "sta": (sta_read, describe_sta)}[arguments.command]
    for library in arguments.libraries:
        with tempfile.TemporaryDirectory(prefix="checks") as workdir:
            try:
                result = check(library, workdir)
            except CheckError as error:
                return commands.fail("checks", error)
        print(f"{library}: {describe(result)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
