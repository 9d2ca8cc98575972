"""The refined table indexes of the release, written to a committed file on which CI
characterizes the sample at the grid points alone."""

import json
import math
import tomllib
from pathlib import Path

from drive_couple.cells.characterize import CharacterizationError, key

GENERATOR = "python3 -m drive_couple indexes"
# a probe of the release past its arc limit, as the characterizer records it
MISS_FIELDS = {"edge", "figure", "slew", "load", "table", "ngspice", "allowed"}


def read(path):
    """Corner -> cell -> arc label -> {"slews_ns": [...], "loads_pf": [...]} from a committed file."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizationError(f"{path}: missing; run make release and commit the indexes it writes")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacterizationError(f"{path}: not readable as TOML: {error}") from error
    for corner, cells in table.items():
        if not isinstance(cells, dict):
            raise CharacterizationError(f"{path}: corner {corner} is not a table of cells")
        for cell, arcs in cells.items():
            if not isinstance(arcs, dict):
                raise CharacterizationError(f"{path}: {corner} {cell} is not a table of arcs")
            for label, entry in arcs.items():
                where = f"{path}: {corner} {cell} {label}"
                if not isinstance(entry, dict) or \
                        not {"loads_pf", "slews_ns"} <= set(entry) <= {"loads_pf", "slews_ns", "release_misses"}:
                    raise CharacterizationError(f"{where} must give slews_ns and loads_pf, and gives {entry!r}")
                for axis in ("slews_ns", "loads_pf"):
                    if not isinstance(entry[axis], list) or not all(finite(value) for value in entry[axis]):
                        raise CharacterizationError(f"{where}: {axis} is not a list of numbers: {entry[axis]!r}")
                for miss in entry.get("release_misses", []):
                    if not isinstance(miss, dict) or set(miss) != MISS_FIELDS:
                        raise CharacterizationError(f"{where}: a release miss gives {miss!r}")
    return table


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def corner_index(table, corner, path="the committed indexes"):
    if corner not in table:
        raise CharacterizationError(f"{path}: no index for corner {corner}")
    return table[corner]


def from_run(cells_dir, cells, corners):
    """The indexes of every arc state of a refined run, from its per-cell results."""
    table = {}
    for corner in corners:
        for cell in cells:
            path = Path(cells_dir) / corner / f"{cell}.json"
            if not path.is_file():
                raise CharacterizationError(f"{path}: missing; characterize {cell} at {corner} first")
            result = json.loads(path.read_text())
            if not result.get("probed"):
                raise CharacterizationError(f"{path}: was characterized on committed indexes, not refined")
            arcs = table.setdefault(corner, {}).setdefault(cell, {})
            for group in result["groups"]:
                arcs[group["label"]] = {"slews_ns": group["slews"], "loads_pf": group["loads"]}
                if group["misses"]:
                    # CI leaves this arc out as the release did, and lists it by the release's numbers
                    arcs[group["label"]]["release_misses"] = [
                        {name: miss[name] for name in sorted(MISS_FIELDS)} for miss in group["misses"]]
    return table


def added(committed, released):
    """Each (corner, cell, arc) of the release that the committed file does not hold at all. CI
    characterizes no such arc, since it fails on an arc that the committed file lacks."""
    return [(corner, cell, label) for corner, cells in released.items() for cell, arcs in cells.items()
            for label in arcs if label not in committed.get(corner, {}).get(cell, {})]


def lacking(committed, released):
    """Each (corner, cell, arc, axis, points) where a committed index misses points that the
    release needs. An arc whose release misses differ from the committed ones is listed under the
    axis release_misses, because CI leaves out what the committed file says. Arcs that the
    committed file does not hold are added(), not lacking."""
    found = []
    for corner, cells in released.items():
        for cell, arcs in cells.items():
            for label, entry in arcs.items():
                if label not in committed.get(corner, {}).get(cell, {}):
                    continue
                held = committed[corner][cell][label]
                for axis in ("slews_ns", "loads_pf"):
                    have = {key(value) for value in held.get(axis, [])}
                    missing = [value for value in entry[axis] if key(value) not in have]
                    if missing:
                        found.append((corner, cell, label, axis, missing))
                if miss_keys(held.get("release_misses", [])) != miss_keys(entry.get("release_misses", [])):
                    found.append((corner, cell, label, "release_misses",
                                  [len(held.get("release_misses", [])), len(entry.get("release_misses", []))]))
    return found


def miss_keys(misses):
    return sorted((miss["edge"], miss["figure"], key(miss["slew"]), key(miss["load"])) for miss in misses)


def number_list(values):
    # key() keeps nine decimals, so twelve significant digits hold every key below 1000
    return "[" + ", ".join(f"{value:.12g}" for value in values) + "]"


def text(table, run):
    lines = [
        f"# Generated by `{GENERATOR}` from a refined run (`make release` runs it last); do not edit.",
        f"# Refined run: characterized {run['date']} from source {run['source']}, probing between grid points,",
        f"# on the cells {', '.join(run['cells'])}.",
        "# The refined index of every arc state of each cell and corner: input slews in ns and",
        "# output loads in pF. CI characterizes the sample at these grid points alone.",
    ]
    for corner in sorted(table):
        for cell in sorted(table[corner]):
            for label in sorted(table[corner][cell]):
                entry = table[corner][cell][label]
                lines += ["", f'["{corner}"."{cell}"."{label}"]',
                          f"slews_ns = {number_list(entry['slews_ns'])}",
                          f"loads_pf = {number_list(entry['loads_pf'])}"]
                if entry.get("release_misses"):
                    lines.append("release_misses = [")
                    for miss in entry["release_misses"]:
                        fields = ", ".join(f'{name} = "{miss[name]}"' if isinstance(miss[name], str)
                                           else f"{name} = {miss[name]:.12g}" for name in sorted(miss))
                        lines.append(f"  {{ {fields} }},")
                    lines.append("]")
    return "\n".join(lines) + "\n"


def write(cells_dir, release, out):
    """Writes the release's indexes over the committed file, and returns the arcs that it did not
    hold and those whose committed index lacked points or other release misses."""
    run = json.loads((Path(cells_dir) / "run.json").read_text())
    released = from_run(cells_dir, release["cells"], release["corners"])
    out = Path(out)
    committed = read(out) if out.exists() else {}
    missing, new = lacking(committed, released), added(committed, released)
    out.write_text(text(released, run))
    return new, missing
