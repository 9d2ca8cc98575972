import math
from dataclasses import dataclass
from pathlib import Path

from drive_couple.cells.logic import LogicError, Parser, evaluate, pins_of
from drive_couple.wires.sweep import read_toml

RUNS = ("ci", "release")
EDGES = ("rise", "fall")


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    arc: str  # the switching input
    output: str
    sides: tuple  # ((pin, level), ...) in the order written
    inverting: bool

    def out_edge(self, in_edge):
        return other(in_edge) if self.inverting else in_edge

    def in_edge(self, out_edge):
        return other(out_edge) if self.inverting else out_edge

    def held_input(self, out_level):
        """The input level that holds the output at out_level (0 or 1)."""
        return 1 - out_level if self.inverting else out_level


@dataclass(frozen=True)
class Coupled:
    stage: int  # index into the chain, 0 for the first stage
    layer: str
    length_um: float
    spacing_um: float
    input_transition_ns: float
    driver: Stage
    receiver: Stage

    @property
    def structure(self):
        """The line pair's name as the wire sweep and the path structures give it."""
        return f"{self.layer}_l{self.length_um:g}_s{self.spacing_um:g}".replace(".", "p")


@dataclass(frozen=True)
class VictimPath:
    name: str
    runs: str
    input_transition_ns: float
    last_load_ff: float
    net_layer: str
    net_length_um: float
    chain: tuple  # the stages, then the receivers
    coupled: Coupled

    def cells(self):
        names = [stage.cell for stage in self.chain] + [self.coupled.driver.cell, self.coupled.receiver.cell]
        return sorted(set(names))

    def edge_at(self, index, path_edge):
        """The output edge of chain stage index when the path's input makes path_edge."""
        edge = path_edge
        for stage in self.chain[:index + 1]:
            edge = stage.out_edge(edge)
        return edge

    def input_edge_for(self, index, out_edge):
        """The input edge of chain stage index that gives out_edge at its output."""
        return self.chain[index].in_edge(out_edge)


def other(edge):
    return "fall" if edge == "rise" else "rise"


def positive(where, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{where}: {what} must be a positive number, not {value!r}")
    return float(value)


def cell_inputs(cells, where, name):
    if name not in cells:
        raise PathError(f"{where}: cell {name} is not in the cell table")
    outputs = cells[name].get("outputs")
    if not isinstance(outputs, dict) or not outputs:
        raise PathError(f"{where}: cell {name} names no outputs in the cell table")
    return outputs


def read_stage(entry, cells, where):
    if not isinstance(entry, dict):
        raise PathError(f"{where}: a stage must be a table, not {entry!r}")
    unknown = set(entry) - {"cell", "arc", "output", "sides"}
    if unknown:
        raise PathError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        name, arc, output = entry["cell"], entry["arc"], entry["output"]
    except KeyError as error:
        raise PathError(f"{where}: missing key {error}") from None
    outputs = cell_inputs(cells, where, name)
    if output not in outputs:
        raise PathError(f"{where}: {output} is not an output of {name}")
    try:
        tree = Parser(outputs[output]).parse()
    except LogicError as error:
        raise PathError(f"{where}: {error}") from None
    inputs = set().union(*(pins_of(Parser(function).parse()) for function in outputs.values()))
    sides = entry.get("sides", {})
    if not isinstance(sides, dict):
        raise PathError(f"{where}: sides must be a table of pin levels")
    if arc not in inputs:
        raise PathError(f"{where}: {arc} is not an input of {name}")
    if set(sides) != inputs - {arc}:
        raise PathError(f"{where}: sides {sorted(sides)} must tie exactly the other inputs {sorted(inputs - {arc})}")
    for pin, level in sides.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise PathError(f"{where}: side {pin} must be 0 or 1, not {level!r}")
    low = evaluate(tree, {**sides, arc: 0})
    high = evaluate(tree, {**sides, arc: 1})
    if low == high:
        raise PathError(f"{where}: with sides {sides}, {arc} does not move {output} of {name}")
    return Stage(name, arc, output, tuple(sides.items()), inverting=low)


def read_chain(name, entry, cells, where):
    try:
        stages = [read_stage(stage, cells, f"{where} stage {number}")
                  for number, stage in enumerate(entry["stages"], start=1)]
        receivers = [read_stage(stage, cells, f"{where} receiver {number}")
                     for number, stage in enumerate(entry.get("receivers", []), start=1)]
        nets = entry["nets"]
        values = (positive(where, "input_transition_ns", entry["input_transition_ns"]),
                  positive(where, "last_load_ff", entry["last_load_ff"]),
                  nets["layer"], positive(where, "nets length_um", nets["length_um"]))
    except KeyError as error:
        raise PathError(f"{where}: missing key {error}") from None
    except TypeError:
        raise PathError(f"{where}: stages, receivers and nets must be lists and tables") from None
    if not stages:
        raise PathError(f"{where}: a chain needs at least one stage")
    return stages, receivers, values


def load_paths(path="config/paths.toml", cells_path="config/cells.toml"):
    """Every victim path of the configuration, checked against the cell table, by name."""
    path = Path(path)
    config = read_toml(path, "paths", PathError)
    cells = read_toml(cells_path, "cell table", PathError).get("cell", {})
    chains = {}
    for name, entry in config.get("chain", {}).items():
        chains[name] = read_chain(name, entry, cells, f"{path}: chain {name}")

    paths = {}
    for name, entry in config.get("path", {}).items():
        where = f"{path}: path {name}"
        try:
            runs, chain_name, coupled = entry["runs"], entry["chain"], entry["coupled"]
            if runs not in RUNS:
                raise PathError(f"{where}: runs must be one of {', '.join(RUNS)}, not {runs!r}")
            if chain_name not in chains:
                raise PathError(f"{where}: no chain {chain_name!r}")
            stages, receivers, (transition, load, layer, length) = chains[chain_name]
            stage = coupled["stage"]
            if isinstance(stage, bool) or not isinstance(stage, int) or not 1 <= stage <= len(stages):
                raise PathError(f"{where}: coupled stage must be a stage number from 1 to {len(stages)}, "
                                f"not {stage!r}")
            chain = tuple(stages + receivers)
            if stage + 2 > len(chain):
                raise PathError(f"{where}: the coupled net needs a receiver and a stage after it")
            paths[name] = VictimPath(
                name, runs, transition, load, layer, length, chain,
                Coupled(stage - 1, coupled["layer"], positive(where, "coupled length_um", coupled["length_um"]),
                        positive(where, "coupled spacing_um", coupled["spacing_um"]),
                        positive(where, "coupled input_transition_ns", coupled["input_transition_ns"]),
                        read_stage(coupled["driver"], cells, f"{where} aggressor driver"),
                        read_stage(coupled["receiver"], cells, f"{where} aggressor receiver")))
        except KeyError as error:
            raise PathError(f"{where}: missing key {error}") from None
    if not paths:
        raise PathError(f"{path}: no path defined")
    return paths
