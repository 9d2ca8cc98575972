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

from drive_couple import kit as kitlib
from drive_couple.wires.sweep import ROLES, WireError

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "magic" / "pair.tcl"
MAGIC_SECONDS = 120
SUBSTRATE = "VSUBS"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
FIELDS = ("structure", "layer", "length_um", "spacing_um", "victim_ground_ff", "aggressor_ground_ff", "coupling_ff")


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

def read_ext2spice(path, structure):
    """Capacitances of one line pair, in fF, from the ext2spice output of its structure."""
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
        nodes = frozenset((match.group(1), match.group(2)))
        if len(nodes) != 2 or not nodes <= {*ROLES, SUBSTRATE}:
            raise WireError(f"{structure}: {path}:{number}: capacitor between unexpected nodes: {text!r}")
        totals[nodes] = totals.get(nodes, 0.0) + value * 1e15

    def need(pair, what):
        value = totals.get(frozenset(pair))
        if not value:
            raise WireError(f"{structure}: {path} holds no {what}")
        return value

    return WireCaps(structure, need(("victim", SUBSTRATE), "victim capacitance to substrate"),
                    need(("aggressor", SUBSTRATE), "aggressor capacitance to substrate"),
                    need(ROLES, "coupling capacitance"))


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


def extract_structure(structure, folder, rcfile, seconds=MAGIC_SECONDS):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "run.tcl"
    script.write_text(magic_prelude(structure))
    log = folder / "magic.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                       cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise WireError(f"{structure.name}: cannot start magic ({error})") from error
        try:
            _, status, usage = wait_child(process, seconds)
        except TimeoutError:
            os.killpg(process.pid, 9)
            process.wait()
            raise WireError(f"{structure.name}: magic did not finish within {seconds} s, see {log}") from None
    code = os.waitstatus_to_exitcode(status)
    failure = magic_failure(log.read_text(errors="replace"))
    if code != 0 or failure:
        raise WireError(f"{structure.name}: magic failed ({failure or f'exit code {code}'}), see {log}")
    caps = read_ext2spice(folder / f"{structure.name}.spice", structure.name)
    return caps, usage.ru_utime + usage.ru_stime, time.monotonic() - started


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


def extract_sweep(sweep, out, workers=None):
    """Draws and extracts every structure of the sweep, one run folder each, and writes the wire table."""
    if shutil.which("magic") is None:
        raise WireError("magic is not on PATH")
    rcfile = kitlib.kit_paths("sky130hd").pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise WireError(f"{rcfile}: the kit's Magic start-up file is missing")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(
            lambda structure: extract_structure(structure, out / "magic" / structure.name, rcfile),
            sweep.structures))
    rows = {structure.name: caps for structure, (caps, _, _) in zip(sweep.structures, results)}
    write_table(out / "table.csv", sweep, rows)
    summary = {"structures": len(rows), "magic_cpu_seconds": sum(cpu for _, cpu, _ in results),
               "wall_seconds": time.monotonic() - started, "workers": workers}
    (out / "extraction.json").write_text(json.dumps(summary, indent=1))
    return rows, summary


# WIRE TABLE

def write_table(path, sweep, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for structure in sweep.structures:
            caps = rows[structure.name]
            writer.writerow([structure.name, structure.layer.name, f"{structure.length_um:g}",
                             f"{structure.spacing_um:g}", f"{caps.victim_ground_ff:.6g}",
                             f"{caps.aggressor_ground_ff:.6g}", f"{caps.coupling_ff:.6g}"])


def read_table(path, sweep):
    """The wire table, checked against the sweep: every structure once, every value a positive number."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: the wire table is missing; run the wires extraction first")
    expected = sweep.by_name()
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != FIELDS:
            raise WireError(f"{path}: header {header} is not {', '.join(FIELDS)}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(FIELDS):
                raise WireError(f"{path}:{number}: {len(row)} fields where {len(FIELDS)} are needed")
            name = row[0]
            if name not in expected:
                raise WireError(f"{path}:{number}: structure {name} is not in the sweep")
            if name in rows:
                raise WireError(f"{path}:{number}: structure {name} is listed twice")
            structure = expected[name]
            try:
                values = [float(text) for text in row[2:]]
            except ValueError:
                raise WireError(f"{path}:{number}: {name}: a value is not a number: {row}") from None
            if row[1] != structure.layer.name or values[0] != structure.length_um or values[1] != structure.spacing_um:
                raise WireError(f"{path}:{number}: {name}: layer, length or spacing disagree with the sweep")
            if not all(math.isfinite(value) and value > 0 for value in values[2:]):
                raise WireError(f"{path}:{number}: {name}: a capacitance is not positive: {row}")
            rows[name] = WireCaps(name, *values[2:])
    missing = sorted(set(expected) - set(rows))
    if missing:
        raise WireError(f"{path}: structures missing from the wire table: {', '.join(missing)}")
    return rows
