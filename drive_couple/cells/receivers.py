import json
import math
import tomllib
from pathlib import Path

from drive_couple.cells.indexes import number_list
from drive_couple.cells.logic import LogicError, Parser, evaluate, pins_of
from drive_couple.cells.noise import HELD, NoiseError, NoiseGrid, Receiver, characterize_receiver, group_when, result

GENERATOR = "python3 -m drive_couple noise-indexes"
MISS_FIELDS = {"kind", "held", "width", "height", "load", "table", "ngspice", "error"}
MISS_REQUIRED = MISS_FIELDS - {"height", "ngspice"}  # a miss of immunity has no height, nor a bisection that tripped


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise NoiseError(f"{path}: the {what} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise NoiseError(f"{path}: the {what} is not readable as TOML ({error})") from error


def positive_list(path, name, values):
    if not isinstance(values, list) or len(values) < 2 or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
            for value in values) or any(b <= a for a, b in zip(values[:-1], values[1:])):
        raise NoiseError(f"{path}: {name} must rise over two or more positive numbers, not {values!r}")
    return [float(value) for value in values]


def load_grid(path):
    """The noise grid and refinement settings."""
    config = read_toml(path, "noise grid")
    for name in ("target_mv", "limit_mv"):
        value = config.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{path}: {name} must be a number, not {value!r}")
    try:
        grid = NoiseGrid(
            positive_list(path, "widths_ns", config["widths_ns"]),
            positive_list(path, "heights", config["heights"]),
            [value / 1e3 for value in positive_list(path, "loads_ff", config["loads_ff"])],
            config["most_points"], config["rounds"], config["per_round"], config["target_mv"] / 1e3,
            config["limit_mv"] / 1e3)
    except KeyError as error:
        raise NoiseError(f"{path}: the noise grid gives no {error.args[0]}") from None
    if grid.heights[-1] > 1:
        raise NoiseError(f"{path}: heights are shares of the supply and end above 1: {grid.heights}")
    for name, least in (("most_points", max(len(grid.widths), len(grid.heights))), ("rounds", 0), ("per_round", 1)):
        value = getattr(grid, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise NoiseError(f"{path}: {name} must be a whole number of at least {least}, not {value!r}")
    if not 0 < grid.target <= grid.limit:
        raise NoiseError(f"{path}: target_mv must be positive and at most limit_mv")
    return grid


RECEIVER_KEYS = {"cell", "pin", "output", "sides", "paths"}


def sample_pins(sample, sample_path, cells_path="config/cells.toml"):
    """The receiver pins that the sample names, each a cell's input to one output with the other inputs
    at the levels of the paths that end on it."""
    entries = sample.get("receiver", [])
    if not isinstance(entries, list):
        raise NoiseError(f"{sample_path}: receiver must be a list of [[receiver]] tables")
    table = read_toml(cells_path, "cell table").get("cell", {})
    pins = []
    for number, entry in enumerate(entries, start=1):
        where = f"{sample_path}: receiver {number}"
        if not isinstance(entry, dict) or set(entry) != RECEIVER_KEYS:
            raise NoiseError(f"{where} must give exactly {', '.join(sorted(RECEIVER_KEYS))}")
        cell, pin, output, sides = entry["cell"], entry["pin"], entry["output"], entry["sides"]
        if cell not in sample.get("cells", []):
            raise NoiseError(f"{where}: {cell} is not a cell of the sample")
        function = table.get(cell, {}).get("outputs", {}).get(output)
        if function is None:
            raise NoiseError(f"{where}: {output} is not an output of {cell} in {cells_path}")
        try:
            inputs = pins_of(Parser(function).parse())
            tree = Parser(function).parse()
        except LogicError as error:
            raise NoiseError(f"{where}: {error}") from None
        if not isinstance(sides, dict) or set(sides) != inputs - {pin} or pin not in inputs \
                or any(level not in (0, 1) or isinstance(level, bool) for level in sides.values()):
            raise NoiseError(f"{where}: {pin} must be an input of {cell} and sides must tie the others, "
                             f"{sorted(inputs - {pin})}, to 0 or 1")
        low, high = evaluate(tree, {**sides, pin: 0}), evaluate(tree, {**sides, pin: 1})
        if low == high:
            raise NoiseError(f"{where}: with sides {sides}, {pin} does not move {output} of {cell}")
        names = entry["paths"]
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise NoiseError(f"{where}: paths must name the paths that end on the pin")
        pins.append(Receiver(cell, pin, output, tuple(sides.items()), bool(low), tuple(names)))
    return pins


def sample_receivers(sample, sample_path, specs, cells_path="config/cells.toml"):
    """The sample's receiver pins whose cell is characterized here, each with its cell and the when of
    its timing group."""
    by_name = {spec.name: spec for spec in specs}
    return [(receiver, by_name[receiver.cell], group_when(by_name[receiver.cell], receiver))
            for receiver in sample_pins(sample, sample_path, cells_path) if receiver.cell in by_name]


# COMMITTED INDEXES

def read_indexes(path):
    """Corner -> cell -> pin -> held -> {"widths_ns", "heights", "release_misses"} from the committed file."""
    table = read_toml(path, "committed noise indexes")
    for corner, cells in table.items():
        for cell, pins in (cells.items() if isinstance(cells, dict) else [(None, None)]):
            for pin, levels in (pins.items() if isinstance(pins, dict) else [(None, None)]):
                if not isinstance(levels, dict) or set(levels) != {*HELD, "loads_ff"}:
                    raise NoiseError(f"{path}: {corner} {cell} {pin} must give loads_ff and a table for each held "
                                     f"level, {' and '.join(HELD)}")
                positive_list(f"{path}: {corner} {cell} {pin}", "loads_ff", levels["loads_ff"])
                for held in HELD:
                    entry = levels[held]
                    where = f"{path}: {corner} {cell} {pin} {held}"
                    if not isinstance(entry, dict) or not {"widths_ns", "heights"} <= set(entry) <= \
                            {"widths_ns", "heights", "release_misses"}:
                        raise NoiseError(f"{where} must give widths_ns and heights, and gives {entry!r}")
                    positive_list(where, "widths_ns", entry["widths_ns"])
                    heights = positive_list(where, "heights", entry["heights"])
                    if heights[-1] > 1:
                        raise NoiseError(f"{where}: heights are shares of the supply and end above 1")
                    if not isinstance(entry.get("release_misses", []), list):
                        raise NoiseError(f"{where}: release_misses must be a list")
                    for miss in entry.get("release_misses", []):
                        if not isinstance(miss, dict) or not MISS_REQUIRED <= set(miss) <= MISS_FIELDS:
                            raise NoiseError(f"{where}: a release miss gives {miss!r}")
    return table


def pin_index(table, corner, cell, pin, path):
    entry = table.get(corner, {}).get(cell, {}).get(pin)
    if entry is None:
        raise NoiseError(f"{path}: no noise index for {cell} {pin} at {corner}; run make noise-indexes")
    return entry


def index_text(results, run):
    lines = [
        f"# Generated by `{GENERATOR}` from a refined run; do not edit.",
        f"# Refined run: characterized {run['date']} from source {run['source']}, probing between grid points.",
        "# The refined noise index of each receiver pin and corner: output loads in fF, and for each held",
        "# level glitch widths in ns and glitch heights as shares of the supply. The noise tables are",
        "# characterized at these points alone.",
    ]
    for corner in sorted(results):
        for cell in sorted(results[corner]):
            for entry in sorted(results[corner][cell], key=lambda item: item["pin"]):
                lines += ["", f'["{corner}"."{cell}"."{entry["pin"]}"]',
                          f"loads_ff = {number_list([load * 1e3 for load in entry['loads']])}"]
                for held in HELD:
                    lines += ["", f'["{corner}"."{cell}"."{entry["pin"]}".{held}]',
                              f"widths_ns = {number_list(entry[held]['widths'])}",
                              f"heights = {number_list([height / entry['vdd'] for height in entry[held]['heights']])}"]
                    misses = [miss for miss in entry["misses"] if miss["held"] == held]
                    if misses:
                        lines.append("release_misses = [")
                        for miss in misses:
                            fields = ", ".join(f'{name} = "{miss[name]}"' if isinstance(miss[name], str)
                                               else f"{name} = {miss[name]:.12g}" for name in sorted(MISS_FIELDS)
                                               if miss[name] is not None)
                            lines.append(f"  {{ {fields} }},")
                        lines.append("]")
    return "\n".join(lines) + "\n"


# RUN

def miss_record(check):
    return {name: check.get(name) for name in sorted(MISS_FIELDS)}


def characterize_pin(spec, receiver, when, grid, corner, header, netlist, vdd, pool, index=None):
    data = characterize_receiver(spec, receiver, grid, corner, header, netlist, vdd, pool, index)
    entry = result(data, when, index is None)
    entry["misses"] = [miss_record(miss) if "kind" in miss else miss for miss in data.misses]
    return entry


def write_results(folder, cell, corner, entries, cost):
    path = Path(folder) / f"{cell}.noise.json"
    path.write_text(json.dumps({"cell": cell, "corner": corner, "receivers": entries, "cost": cost}, indent=1))
    return path


def read_results(cells_dir, corner, cell):
    path = Path(cells_dir) / corner / f"{cell}.noise.json"
    if not path.is_file():
        raise NoiseError(f"{path}: missing; characterize {cell} at {corner} with its noise tables first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: not readable as JSON ({error})") from error
    if not isinstance(found, dict) or (found.get("cell"), found.get("corner")) != (cell, corner) \
            or not isinstance(found.get("receivers"), list):
        raise NoiseError(f"{path}: holds no noise tables of {cell} at {corner}")
    for entry in found["receivers"]:
        if not isinstance(entry, dict) or not {"pin", "misses"} <= set(entry):
            raise NoiseError(f"{path}: a receiver entry gives no pin or misses")
    return found


def miss_key(cell, pin, corner):
    return f"noise:{cell}/{pin}/{corner}"


def miss_text(entry, corner):
    worst = max(entry["misses"], key=lambda miss: miss["error"])
    return (f"{miss_key(entry['cell'], entry['pin'], corner)} {len(entry['misses'])} probes past "
            f"the limit, worst {worst['kind']} held {worst['held']} at width {worst['width']:g} ns"
            + (f", height {worst['height']:.4g} V" if worst.get("height") is not None else "")
            + f", load {worst['load'] * 1e3:g} fF: table {worst['table']:.4g} V against ngspice "
            + ("none" if worst.get("ngspice") is None else f"{worst['ngspice']:.4g} V")
            + f" ({worst['error'] * 1e3:.1f} mV)")


def entries_for_library(cells_dir, corner, cell, pins):
    """The noise entries of a cell's receiver pins that go into the library, and the text of each pin
    left out for its misses."""
    found = read_results(cells_dir, corner, cell)
    by_pin = {entry["pin"]: entry for entry in found["receivers"]}
    written, left_out = [], []
    for pin in pins:
        if pin not in by_pin:
            raise NoiseError(f"{cells_dir}/{corner}/{cell}.noise.json: no noise tables of pin {pin}")
        entry = by_pin[pin]
        for held in HELD:
            if held not in entry:
                raise NoiseError(f"{cells_dir}/{corner}/{cell}.noise.json: pin {pin} has no held {held} tables")
        if entry["misses"]:
            left_out.append(miss_text(entry, corner))
        else:
            written.append(entry)
    return written, left_out


