import csv
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.wires.sweep import ROLES, WireError

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "magic" / "pair.tcl"
LINE_TEMPLATE = ROOT / "magic" / "line.tcl"
MAGIC_SECONDS = 120
SUBSTRATE = "VSUBS"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
FIELDS = ("structure", "layer", "length_um", "spacing_um", "victim_ground_ff", "aggressor_ground_ff", "coupling_ff")
LINE_FIELDS = ("structure", "layer", "length_um", "ground_ff")
PATH_TABLE = "path_pairs.csv"  # beside the wire table


@dataclass(frozen=True)
class WireCaps:
    structure: str
    victim_ground_ff: float
    aggressor_ground_ff: float
    coupling_ff: float

    def ground_ff(self, role):
        return self.victim_ground_ff if role == "victim" else self.aggressor_ground_ff

    def total_ff(self, role):
        return self.ground_ff(role) + self.coupling_ff


def spice_value(text):
    match = NUMBER.match(text)
    if match is None:
        return None
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# EXT2SPICE READER

def read_capacitors(path, structure, nodes):
    """Capacitance in fF between each pair of nodes of an ext2spice output, every node one of nodes."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{structure}: ext2spice output {path} is missing")
    totals = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        match = CAPACITOR.match(text)
        value = spice_value(match.group(3)) if match else None
        if value is None or value < 0:
            raise WireError(f"{structure}: {path}:{number}: line not understood: {text!r}")
        pair = frozenset((match.group(1), match.group(2)))
        if len(pair) != 2 or not pair <= nodes:
            raise WireError(f"{structure}: {path}:{number}: capacitor between unexpected nodes: {text!r}")
        totals[pair] = totals.get(pair, 0.0) + value * 1e15
    return totals


def need(totals, pair, path, structure, what):
    value = totals.get(frozenset(pair))
    if not value:
        raise WireError(f"{structure}: {path} holds no {what}")
    return value


def read_ext2spice(path, structure):
    """Capacitances of one line pair, in fF, from the ext2spice output of its structure."""
    totals = read_capacitors(path, structure, {*ROLES, SUBSTRATE})
    return WireCaps(structure, need(totals, ("victim", SUBSTRATE), path, structure, "victim capacitance to substrate"),
                    need(totals, ("aggressor", SUBSTRATE), path, structure, "aggressor capacitance to substrate"),
                    need(totals, ROLES, path, structure, "coupling capacitance"))


def read_line_ext2spice(path, line):
    """Ground capacitance of one isolated line, in fF, from the ext2spice output of the line."""
    totals = read_capacitors(path, line, {"victim", SUBSTRATE})
    return need(totals, ("victim", SUBSTRATE), path, line, "victim capacitance to substrate")


# MAGIC

def magic_prelude(structure):
    edges = structure.edges()
    return "\n".join([
        f"set cell {structure.name}",
        f"set layer {structure.layer.magic}",
        f"set length {structure.length_um:.3f}",
        f"set victim {{{edges['victim'][0]:.3f} {edges['victim'][1]:.3f}}}",
        f"set aggressor {{{edges['aggressor'][0]:.3f} {edges['aggressor'][1]:.3f}}}",
        f"source {TEMPLATE}",
        "",
    ])


def line_prelude(line):
    return "\n".join([
        f"set cell {line.name}",
        f"set layer {line.layer.magic}",
        f"set length {line.length_um:.3f}",
        f"set width {line.layer.width_um:.3f}",
        f"source {LINE_TEMPLATE}",
        "",
    ])


def extract_structure(structure, folder, rcfile, seconds=MAGIC_SECONDS):
    spice, cpu, wall = run_magic(structure.name, magic_prelude(structure), folder, rcfile, seconds)
    return read_ext2spice(spice, structure.name), cpu, wall


def extract_line(line, folder, rcfile, seconds=MAGIC_SECONDS):
    spice, cpu, wall = run_magic(line.name, line_prelude(line), folder, rcfile, seconds)
    return read_line_ext2spice(spice, line.name), cpu, wall


def run_magic(name, prelude, folder, rcfile, seconds):
    """Runs one drawing in a fresh folder; returns its ext2spice output, Magic's CPU time and the wall time."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "run.tcl"
    script.write_text(prelude)
    log = folder / "magic.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                       cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise WireError(f"{name}: cannot start magic ({error})") from error
        try:
            _, status, usage = wait_child(process, seconds)
        except TimeoutError:
            os.killpg(process.pid, 9)
            process.wait()
            raise WireError(f"{name}: magic did not finish within {seconds} s, see {log}") from None
    code = os.waitstatus_to_exitcode(status)
    failure = magic_failure(log.read_text(errors="replace"))
    if code != 0 or failure:
        raise WireError(f"{name}: magic failed ({failure or f'exit code {code}'}), see {log}")
    return folder / f"{name}.spice", usage.ru_utime + usage.ru_stime, time.monotonic() - started


def wait_child(process, seconds):
    # wait4 gives this child's own CPU time; polled so that a hung Magic can be killed
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return pid, status, usage
        if time.monotonic() > deadline:
            raise TimeoutError
        time.sleep(0.05)


# Magic lists its layer names on a bad layer, and one of them is "errors"
FAILURE = re.compile(r"^(?:error|couldn't|can't|invalid command|unknown|unrecognized|no such)\b", re.IGNORECASE)


def magic_failure(text):
    for line in text.splitlines():
        if FAILURE.match(line.strip()):
            return line.strip()
    return None


def magic_rcfile():
    """The kit's Magic start-up file, once Magic is known to be on PATH."""
    if shutil.which("magic") is None:
        raise WireError("magic is not on PATH")
    rcfile = kitlib.kit_paths("sky130hd").pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise WireError(f"{rcfile}: the kit's Magic start-up file is missing")
    return rcfile


def extract_sweep(sweep, out, workers=None):
    """Draws and extracts every structure, path pair and isolated line of the sweep, one run folder each,
    and writes the wire table, the path pair table and the line table."""
    rcfile = magic_rcfile()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    drawn = sweep.structures + sweep.path_pairs
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pairs = [pool.submit(extract_structure, structure, out / "magic" / structure.name, rcfile)
                 for structure in drawn]
        isolated = [pool.submit(extract_line, line, out / "magic" / line.name, rcfile) for line in sweep.lines]
        results = [future.result() for future in pairs]
        line_results = [future.result() for future in isolated]
    caps = {structure.name: value for structure, (value, _, _) in zip(drawn, results)}
    rows = {structure.name: caps[structure.name] for structure in sweep.structures}
    path_rows = {structure.name: caps[structure.name] for structure in sweep.path_pairs}
    grounds = {line.name: ground for line, (ground, _, _) in zip(sweep.lines, line_results)}
    write_table(out / "table.csv", sweep, rows)
    write_path_table(out / PATH_TABLE, sweep, path_rows)
    write_line_table(out / "lines.csv", sweep, grounds)
    summary = {"structures": len(rows), "path_pairs": len(path_rows), "lines": len(grounds),
               "magic_cpu_seconds": sum(cpu for _, cpu, _ in results + line_results),
               "wall_seconds": time.monotonic() - started, "workers": workers}
    (out / "extraction.json").write_text(json.dumps(summary, indent=1))
    return rows, path_rows, grounds, summary


# WIRE TABLE

def write_rows(path, structures, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for structure in structures:
            caps = rows[structure.name]
            writer.writerow([structure.name, structure.layer.name, f"{structure.length_um:g}",
                             f"{structure.spacing_um:g}", f"{caps.victim_ground_ff:.6g}",
                             f"{caps.aggressor_ground_ff:.6g}", f"{caps.coupling_ff:.6g}"])


def write_table(path, sweep, rows):
    write_rows(path, sweep.structures, rows)


def checked_rows(path, what, fields, expected):
    """Rows of a table as (line number, item, layer, numbers), every name of expected exactly once."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: the {what} is missing{commands.step_hint('wires', path.parent)}")
    rows, seen = [], set()
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != fields:
            raise WireError(f"{path}: header {header} is not {', '.join(fields)}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(fields):
                raise WireError(f"{path}:{number}: {len(row)} fields where {len(fields)} are needed")
            name = row[0]
            if name not in expected:
                raise WireError(f"{path}:{number}: structure {name} is not in the sweep's {what}")
            if name in seen:
                raise WireError(f"{path}:{number}: structure {name} is listed twice")
            seen.add(name)
            try:
                values = [float(text) for text in row[2:]]
            except ValueError:
                raise WireError(f"{path}:{number}: {name}: a value is not a number: {row}") from None
            rows.append((number, expected[name], row[1], values))
    missing = sorted(set(expected) - seen)
    if missing:
        raise WireError(f"{path}: structures missing from the {what}: {', '.join(missing)}")
    return rows


def read_rows(path, what, structures):
    """Capacitances of every structure of structures, once each, every value a positive number."""
    rows = {}
    expected = {structure.name: structure for structure in structures}
    for number, structure, layer, values in checked_rows(path, what, FIELDS, expected):
        if layer != structure.layer.name or values[0] != structure.length_um or values[1] != structure.spacing_um:
            raise WireError(f"{path}:{number}: {structure.name}: layer, length or spacing disagree with the sweep")
        if not all(math.isfinite(value) and value > 0 for value in values[2:]):
            raise WireError(f"{path}:{number}: {structure.name}: a capacitance is not positive: {values[2:]}")
        rows[structure.name] = WireCaps(structure.name, *values[2:])
    return rows


def read_table(path, sweep):
    """The wire table, checked against the sweep's structures alone."""
    return read_rows(path, "wire table", sweep.structures)


# PATH PAIR TABLE

def write_path_table(path, sweep, rows):
    write_rows(path, sweep.path_pairs, rows)


def read_path_table(path, sweep):
    """The path pair table, checked against the sweep's path pairs."""
    return read_rows(path, "path pair table", sweep.path_pairs)


def read_pair_tables(table, sweep):
    """Capacitances of the sweep's structures from the wire table and of its path pairs from the path
    pair table in the same folder, as {structure: WireCaps}."""
    return {**read_table(table, sweep), **read_path_table(Path(table).with_name(PATH_TABLE), sweep)}


# LINE TABLE

def write_line_table(path, sweep, grounds):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(LINE_FIELDS)
        for line in sweep.lines:
            writer.writerow([line.name, line.layer.name, f"{line.length_um:g}", f"{grounds[line.name]:.6g}"])


def read_line_table(path, sweep):
    """Ground capacitance in fF of every isolated line of the sweep, as {line: fF}, from the line table."""
    expected = {line.name: line for line in sweep.lines}
    grounds = {}
    for number, line, layer, (length, ground) in checked_rows(path, "line table", LINE_FIELDS, expected):
        if layer != line.layer.name or length != line.length_um:
            raise WireError(f"{path}:{number}: {line.name}: layer or length disagree with the sweep")
        if not (math.isfinite(ground) and ground > 0):
            raise WireError(f"{path}:{number}: {line.name}: ground capacitance {ground} is not positive")
        grounds[line.name] = ground
    return grounds
