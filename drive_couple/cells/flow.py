import json
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from datetime import datetime, timezone
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.commands import UnknownName
from drive_couple.cells.characterize import (
    CellSpec, CharacterizationError, Grid, Thresholds, characterize_cell, subckt_ports,
)
from drive_couple.cells.characterize import POWER_PINS
from drive_couple.cells import indexes
from drive_couple.cells.characterize import Ledger
from drive_couple.cells import receivers as stage
from drive_couple.liberty import Corner, write_library
from drive_couple.reporting import source_revision
from drive_couple.spice.runner import Pool, clean

REFERENCE_CORNER = "tt_025C_1v80"  # the kit header that gives thresholds and units
MAKE_SAMPLES = {"characterize": "config/sample.toml", "release-characterize": "config/release.toml"}


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharacterizationError(f"{path}: the {what} is missing") from None
    except OSError as error:
        raise CharacterizationError(f"{path}: cannot read the {what} ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise CharacterizationError(f"{path}: the {what} is not readable as TOML ({error})") from error


def load_sample(path):
    sample = read_toml(path, "sample")
    for key in ("cells", "corners"):
        names = sample.get(key)
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise CharacterizationError(f"{path}: {key} must be a list of names")
    for name in sample["corners"]:
        if name not in kitlib.CORNERS:
            raise CharacterizationError(f"{path}: corner {name} is not one of the project's")
    return sample


def cell_table(path):
    table = read_toml(path, "cell table").get("cell")
    if not isinstance(table, dict):
        raise CharacterizationError(f"{path}: the cell table has no [cell.NAME] entries")
    return table


def load_cells(path, names, extracted):
    table = cell_table(path)
    if not Path(extracted).is_dir():
        raise CharacterizationError(f"{extracted}: the extracted netlists are missing; run signoff extract first")
    specs = []
    for name in names:
        if name not in table:
            raise CharacterizationError(f"{path}: no entry for cell {name}")
        entry = table[name]
        outputs = entry.get("outputs")
        if not isinstance(outputs, dict) or not outputs:
            raise CharacterizationError(f"{path}: cell {name} names no outputs with their functions")
        if "max_load_pf" not in entry:
            raise CharacterizationError(f"{path}: cell {name} gives no max_load_pf")
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacterizationError(f"{netlist}: missing; run signoff extract first")
        ports = subckt_ports(netlist, name)
        for output in outputs:
            if output not in ports:
                raise CharacterizationError(f"{netlist}: output {output} is not a port of {name}")
        inputs = [port for port in ports if port not in POWER_PINS and port not in outputs]
        ordered = {port: outputs[port] for port in ports if port in outputs}
        specs.append(CellSpec(name, ordered, inputs, ports, entry["max_load_pf"]))
    return specs


def thresholds_from(header):
    # one ramp serves both input edges, so the slew thresholds must be the same for both
    rise = (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    fall = (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    if rise != fall:
        raise CharacterizationError(f"{header.source}: slew thresholds differ between rise {rise} and fall {fall}")
    return Thresholds(
        header.input_threshold_pct_rise, header.input_threshold_pct_fall,
        header.output_threshold_pct_rise, header.output_threshold_pct_fall,
        header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise,
        header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall,
        header.slew_derate_from_library,
    )


def prepare_netlist(spec, extracted, out):
    """The netlist that the characterizer simulates: the cell's extracted subcircuit, copied into the
    run so that the run keeps what it simulated."""
    source = Path(extracted) / f"{spec.name}.spice"
    text = source.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(spec.name)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise CharacterizationError(f"{source}: no subcircuit {spec.name}")
    target = Path(out) / "netlists" / f"{spec.name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target.resolve()


def characterize(sample_path, cells_path, out, extracted, workers=None, only_cells=None, only_corners=None):
    sample = load_sample(sample_path)
    for corner in only_corners or []:
        if corner not in kitlib.CORNERS:
            raise UnknownName(f"corner {corner} is not one of the project's")
    known = cell_table(cells_path)
    for name in only_cells or []:
        if name not in known:
            raise UnknownName(f"cell {name} has no entry in {cells_path}")
    names = only_cells or sample["cells"]
    corners = only_corners or sample["corners"]
    specs = load_cells(cells_path, names, extracted)
    paths = kitlib.kit_paths("sky130hd")
    header = kitlib.read_liberty_header(paths.liberty(REFERENCE_CORNER))
    thresholds = thresholds_from(header)
    grid, table = None, None
    if "indexes" in sample:
        # the release refined these indexes; no point between them is simulated here
        table = indexes.read(sample["indexes"])
        for corner in corners:
            index = indexes.corner_index(table, corner, sample["indexes"])
            for spec in specs:
                if spec.name not in index:
                    raise CharacterizationError(f"{sample['indexes']}: no index for {spec.name} at {corner}")
    elif "grid" in sample:
        settings = sample["grid"]
        try:
            grid = Grid(settings["slews_ns"], settings["loads"], settings["min_load_pf"],
                        settings["most_points"], settings["rounds"])
        except KeyError as error:
            raise CharacterizationError(f"{sample_path}: the grid gives no {error.args[0]}") from None
    else:
        raise CharacterizationError(f"{sample_path}: names neither committed indexes nor a grid to refine")

    # run.json marks a finished run, so it goes before any result is rewritten and comes back last
    out = Path(out)
    (out / "run.json").unlink(missing_ok=True)
    clean(out / "runs")
    netlists = {spec.name: prepare_netlist(spec, extracted, out) for spec in specs}
    pool = Pool(out / "runs", workers, progress="characterize")
    # the source and date of the run are those it started from
    started, source = time.monotonic(), source_revision()
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tasks = []
    for corner in corners:
        temp, vdd = kitlib.CORNERS[corner]
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(kitlib.corner_header(corner, temp, vdd))
        for spec in specs:
            tasks.append((corner, spec, header_path.resolve(), netlists[spec.name], vdd, folder))

    def one(task):
        corner, spec, header_path, netlist, vdd, folder = task
        index = None if table is None else indexes.corner_index(table, corner, sample["indexes"])
        result = characterize_cell(spec, grid, corner, header_path, netlist, vdd, thresholds, pool, index)
        result["corner"] = corner
        (folder / f"{spec.name}.json").write_text(json.dumps(result, indent=1))
        return corner, spec.name

    noise_tasks = receiver_tasks(sample, sample_path, specs, corners, netlists, out, refine=table is None,
                                 cells_path=cells_path)
    try:
        with ThreadPoolExecutor(max_workers=len(tasks) + len(noise_tasks)) as outer:
            noise_results = outer.map(lambda task: noise_one(task, pool), noise_tasks)
            list(outer.map(one, tasks))
            write_noise(noise_results, out)
    finally:
        pool.close()
    summary = {
        "cells": names, "corners": corners, "runs": pool.processes, "sessions": pool.sessions,
        "ngspice_cpu_seconds": pool.cpu, "wall_seconds": time.monotonic() - started,
        "workers": pool.workers, "retries": pool.retries, "points": written_points(out, corners, names),
        "indexes": sample.get("indexes", "refined in this run"),
        "noise_pins": len(noise_tasks), "noise_indexes": sample.get("noise_indexes", "refined in this run"),
        "date": date, "source": source,
    }
    (out / "run.json").write_text(json.dumps(summary, indent=1))
    return summary


def receiver_tasks(sample, sample_path, specs, corners, netlists, out, refine, cells_path="config/cells.toml"):
    """One task for each receiver pin of the sample's cells at each corner: refined on the noise grid,
    or at the committed noise indexes alone."""
    pins = stage.sample_receivers(sample, sample_path, specs, cells_path)
    if not pins:
        return []
    if "noise" not in sample:
        raise CharacterizationError(f"{sample_path}: names receivers but no noise grid")
    grid = stage.load_grid(sample["noise"])
    committed = None
    if not refine:
        if "noise_indexes" not in sample:
            raise CharacterizationError(f"{sample_path}: names receivers and committed indexes but no noise_indexes")
        committed = stage.read_indexes(sample["noise_indexes"])
    tasks = []
    for corner in corners:
        temp, vdd = kitlib.CORNERS[corner]
        folder = Path(out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(kitlib.corner_header(corner, temp, vdd))
        for receiver, spec, when in pins:
            index = None if committed is None else \
                stage.pin_index(committed, corner, receiver.cell, receiver.pin, sample["noise_indexes"])
            tasks.append((corner, receiver, spec, when, grid, header_path.resolve(), netlists[spec.name], vdd,
                          index, folder))
    return tasks


def noise_one(task, pool):
    corner, receiver, spec, when, grid, header_path, netlist, vdd, index, folder = task
    ledger = Ledger(pool)
    entry = stage.characterize_pin(spec, receiver, when, grid, corner, header_path, netlist, vdd, ledger, index)
    entry["cost"] = {"runs": ledger.runs, "sessions": ledger.sessions, "ngspice_cpu_seconds": ledger.seconds}
    return corner, folder, entry


def write_noise(results, out):
    """Each cell's receiver pins at each corner, in one file beside the cell's tables."""
    grouped = {}
    for corner, folder, entry in results:
        grouped.setdefault((corner, folder, entry["cell"]), []).append(entry)
    for (corner, folder, cell), entries in grouped.items():
        stage.write_results(folder, cell, corner, entries,
                            {"ngspice_cpu_seconds": sum(entry["cost"]["ngspice_cpu_seconds"] for entry in entries)})
    return grouped


def noise_indexes(sample_path, cells_path, out, extracted, index_out, workers=None):
    """Refines the noise tables of the sample's receiver pins at its corners on the noise grid, and
    writes their indexes to the committed file."""
    sample = load_sample(sample_path)
    specs = load_cells(cells_path, sample["cells"], extracted)
    out = Path(out)
    (out / "run.json").unlink(missing_ok=True)
    clean(out / "runs")
    netlists = {spec.name: prepare_netlist(spec, extracted, out) for spec in specs}
    tasks = receiver_tasks(sample, sample_path, specs, sample["corners"], netlists, out, refine=True,
                           cells_path=cells_path)
    if not tasks:
        raise CharacterizationError(f"{sample_path}: names no receivers")
    pool = Pool(out / "runs", workers, progress="noise indexes")
    started, source = time.monotonic(), source_revision()
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        with ThreadPoolExecutor(max_workers=len(tasks)) as outer:
            grouped = write_noise(list(outer.map(lambda task: noise_one(task, pool), tasks)), out)
    finally:
        pool.close()
    run = {"date": date, "source": source,
           "runs": pool.processes, "sessions": pool.sessions, "ngspice_cpu_seconds": pool.cpu,
           "wall_seconds": time.monotonic() - started, "workers": pool.workers}
    results = {}
    for (corner, _, cell), entries in grouped.items():
        results.setdefault(corner, {})[cell] = entries
    Path(index_out).write_text(stage.index_text(results, run))
    (out / "run.json").write_text(json.dumps(run, indent=1))
    return results, run


def written_points(out, corners, names):
    """Table points written, over every arc state of every cell and corner."""
    count = 0
    for corner in corners:
        for name in names:
            result = json.loads((Path(out) / corner / f"{name}.json").read_text())
            count += sum(len(group["slews"]) * len(group["loads"]) for group in result["groups"])
    return count


# LIBERTY

def miss_key(cell, corner, group, miss):
    table = ("cell_" if miss["figure"] == "delay" else "") + miss["edge"] + ("_transition" if miss["figure"] == "transition" else "")
    return f"arc:{cell}/{corner}/{group['label']}/{table}"


def pending_keys(path):
    if not Path(path).is_file():
        raise CharacterizationError(f"{path}: the pending list is missing")
    keys = set()
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.add(text.split()[0])
    return keys


def read_result(path, what):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise CharacterizationError(f"{path}: the {what} is not readable as JSON ({error})") from error


def characterized(cells_dir, sample):
    """The run record and every cell's results at every corner of the sample, by corner."""
    cells_dir = Path(cells_dir)
    if not cells_dir.is_dir():
        raise CharacterizationError(f"{cells_dir}: no characterization run there; run characterize first")
    if not (cells_dir / "run.json").is_file():
        raise CharacterizationError(f"{cells_dir / 'run.json'}: missing, so the characterization run did not "
                                    "finish; run characterize again")
    run = read_result(cells_dir / "run.json", "run record")
    for key in ("date", "source"):
        if key not in run:
            raise CharacterizationError(f"{cells_dir / 'run.json'}: the run record gives no {key}")
    results = {}
    for corner in sample["corners"]:
        results[corner] = []
        for name in sample["cells"]:
            path = cells_dir / corner / f"{name}.json"
            if not path.is_file():
                raise CharacterizationError(f"{path}: missing; characterize {name} at {corner} first")
            results[corner].append(read_result(path, f"result of {name} at {corner}"))
    return run, results


def write_liberty(cells_dir, lib_dir, sample_path, pending_path, cells_path="config/cells.toml"):
    sample = load_sample(sample_path)
    run, results = characterized(cells_dir, sample)
    listed = pending_keys(pending_path)
    paths = kitlib.kit_paths("sky130hd")
    header = kitlib.read_liberty_header(paths.liberty(REFERENCE_CORNER))
    areas = {name: kitlib.cell_area(paths.lef, name) for name in sample["cells"]}
    lib_dir = Path(lib_dir)
    lib_dir.mkdir(parents=True, exist_ok=True)
    targets = [lib_dir / f"drive_couple__{corner}.lib" for corner in sample["corners"]] + [lib_dir / "misses.txt"]
    misses, unlisted, written = [], [], []
    pins = receiver_pins(sample, sample_path, cells_path)
    try:
        for corner, cells in results.items():
            temp, vdd = kitlib.CORNERS[corner]
            for name, cell in zip(sample["cells"], cells):
                if name in pins:
                    cell["noise"], left_out = stage.entries_for_library(cells_dir, corner, name, pins[name])
                    misses += left_out
                    unlisted += [text for text in left_out if text.split()[0] not in listed]
            for name, cell in zip(sample["cells"], cells):
                for group in cell["groups"]:
                    for miss in group["misses"]:
                        entry = miss_key(name, corner, group, miss)
                        text = (f"{entry} table {miss['table'] * 1e3:.2f} ps against ngspice "
                                f"{miss['ngspice'] * 1e3:.2f} ps at slew {miss['slew']:g} ns, "
                                f"load {miss['load'] * 1e3:g} fF (allowed {miss['allowed'] * 1e3:.2f} ps)")
                        misses.append(text)
                        group["left_out"] = True
                        if entry not in listed:
                            unlisted.append(text)
            corner_model = Corner(corner, temp, vdd, extrapolated=corner in kitlib.EXTRAPOLATED)
            provenance = [
                "Generated by drive_couple (python3 -m drive_couple liberty) from the project's own ngspice runs.",
                f"Run: characterized {run['date']} from source {run['source']}.",
            ]
            target = lib_dir / f"drive_couple__{corner}.lib"
            write_library(target, f"drive_couple__{corner}", asdict(header), corner_model, cells, areas, provenance)
            written.append(str(target))
        (lib_dir / "misses.txt").write_text("".join(line + "\n" for line in misses))
    except BaseException:
        # a set of libraries that stopped part way must not pass for a finished one
        for target in targets:
            target.unlink(missing_ok=True)
        raise
    missed = {line.split()[0] for line in misses}
    scope = [f"arc:{cell}/{corner}/" for cell in sample["cells"] for corner in sample["corners"]]
    scope += [stage.miss_key(cell, pin, corner) for cell, names in pins.items() for pin in names
              for corner in sample["corners"]]
    stale = sorted(key for key in listed if key.startswith(tuple(scope)) and key not in missed)
    if stale:
        raise CharacterizationError(
            f"rows in {pending_path} name arcs or noise tables that now meet their limit; remove them: "
            + ", ".join(stale))
    if unlisted:
        raise CharacterizationError(
            "arcs or noise tables left out of the library but not listed in " + str(pending_path) + ":\n"
            + "\n".join(unlisted))
    return written, misses


def receiver_pins(sample, sample_path, cells_path="config/cells.toml"):
    """Cell -> the receiver pins that the sample's libraries hold noise tables for."""
    pins = {}
    for receiver in stage.sample_pins(sample, sample_path, cells_path):
        pins.setdefault(receiver.cell, []).append(receiver.pin)
    return pins


# TIMING LIBRARY OF THE BENCHES

LIBRARY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)


def misses_path(liberty):
    """The list of arcs that the libraries beside liberty leave out."""
    return Path(liberty).with_name("misses.txt")


def library_cells(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise CharacterizationError(f"{path}: the Liberty library is missing"
                                    f"{commands.step_hint('lib', path.parent)}")
    return set(LIBRARY_CELL.findall(path.read_text()))


LEFT_OUT_PARTS = {"arc": 4, "noise": 3}  # arc:CELL/CORNER/LABEL/TABLE and noise:CELL/PIN/CORNER


def left_out(misses, kind):
    """Each key of one kind in a misses.txt, with its parts between the slashes."""
    path = Path(misses)
    if not path.is_file():
        raise CharacterizationError(f"{path}: the list of arcs and noise tables left out of the libraries is "
                                    f"missing{commands.step_hint('lib', path.parent)}")
    found = []
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        name = key.split(":", 1)[0]
        if name not in LEFT_OUT_PARTS or len(key.removeprefix(f"{name}:").split("/")) != LEFT_OUT_PARTS[name]:
            raise CharacterizationError(f"{path}: line not understood: {line!r}")
        if name == kind:
            found.append((key, key.removeprefix(f"{name}:").split("/")))
    return found


def left_out_arcs(misses, corner, names):
    """The arcs that the written library of the corner left out, of the cells named, from its misses.txt."""
    return [key for key, parts in left_out(misses, "arc") if parts[1] == corner and parts[0] in names]


def left_out_noise(misses, corner, cell, pin):
    """Whether the written library of the corner left out the noise tables of a receiver pin."""
    return any(parts == [cell, pin, corner] for _, parts in left_out(misses, "noise"))


def table_hint(cells_dir, name):
    """The step that writes the characterized tables of a cell into cells_dir. A make target
    characterizes the cells of its sample alone."""
    made = commands.made_by("cells", cells_dir)
    if made and made[0] in MAKE_SAMPLES:
        target, root = made
        sample = root / MAKE_SAMPLES[target]
        try:
            cells = load_sample(sample)["cells"]
        except CharacterizationError as error:
            return f"; make {target} characterizes the cells of {sample}, which cannot be read ({error})"
        if name not in cells:
            return f"; make {target} does not characterize it, as {sample} does not name it"
    return commands.step_hint("cells", cells_dir)


def cell_result(cells_dir, corner, name):
    """The characterized tables of one cell at one corner, as the characterizer wrote them."""
    path = Path(cells_dir) / corner / f"{name}.json"
    if not path.is_file():
        raise CharacterizationError(f"{path}: missing, so {name} cannot be timed at {corner}"
                                    f"{table_hint(cells_dir, name)}")
    result = read_result(path, f"result of {name} at {corner}")
    if not isinstance(result, dict) or (result.get("cell"), result.get("corner")) != (name, corner):
        raise CharacterizationError(f"{path}: holds no result of {name} at {corner}")
    return result


def timing_inputs(liberty, corner, names, cells_dir):
    """Reads every file that timing_library may read for these cells at the corner: the library, its
    misses.txt and each cell's characterized tables."""
    library_cells(liberty)
    kitlib.read_liberty_header(liberty)
    left_out_arcs(misses_path(liberty), corner, names)
    for name in sorted(set(names)):
        cell_result(cells_dir, corner, name)


def timing_library(liberty, corner, names, cells_dir, target):
    """The library that the benches time these cells with at the corner: the written one, or, where
    it leaves out one of the cells or an arc of one, a library of just these cells with every arc,
    written from their characterized tables in cells_dir. Returns the library and what it stands in for."""
    names = sorted(set(names))
    withdrawn = [f"cell:{name}/{corner}" for name in names if name not in library_cells(liberty)]
    withdrawn += left_out_arcs(misses_path(liberty), corner, names)
    if not withdrawn:
        return Path(liberty), []
    paths = kitlib.kit_paths("sky130hd")
    header = kitlib.read_liberty_header(paths.liberty(REFERENCE_CORNER))
    cells = [cell_result(cells_dir, corner, name) for name in names]
    temp, vdd = kitlib.CORNERS[corner]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    write_library(target, f"drive_couple_timing__{corner}", asdict(header),
                  Corner(corner, temp, vdd, extrapolated=corner in kitlib.EXTRAPOLATED), cells,
                  {name: kitlib.cell_area(paths.lef, name) for name in names},
                  ["Generated by drive_couple for its benches alone, from the characterized tables of the cells "
                   f"that the written library of {corner} leaves out in part or in whole.",
                   f"It stands in for: {', '.join(withdrawn)}."])
    return target, withdrawn
