import math
from dataclasses import dataclass, field

from drive_couple.wires.sweep import ROLES, WireError


@dataclass(frozen=True)
class Node:
    role: str  # victim or aggressor
    index: int  # 0 is the near (driver) end, sections the far end


@dataclass
class CoupledPair:
    """The RC network of one line pair at one corner, from which every view is written."""

    structure: str
    sections: int
    resistors: list = field(default_factory=list)  # (Node, Node, ohm)
    ground: list = field(default_factory=list)  # (Node, fF)
    coupling: list = field(default_factory=list)  # (victim Node, aggressor Node, fF)

    def ends(self, role):
        return Node(role, 0), Node(role, self.sections)

    def ground_ff(self, role):
        return sum(value for node, value in self.ground if node.role == role)

    def coupling_ff(self):
        return sum(value for _, _, value in self.coupling)

    def resistance_ohm(self, role):
        return sum(value for a, _, value in self.resistors if a.role == role)


def pi_ladder(structure, caps, resistances, sections):
    """Uniform pi ladder of each line: the line's resistance in equal series parts, and its
    ground and coupling capacitance split evenly with half a share at each end."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise WireError(f"{structure}: a ladder needs at least one section, not {sections!r}")
    pair = CoupledPair(structure, sections)
    share = [0.5 if index in (0, sections) else 1.0 for index in range(sections + 1)]
    for name, value in (("victim ground", caps.victim_ground_ff), ("aggressor ground", caps.aggressor_ground_ff),
                        ("coupling", caps.coupling_ff)):
        if not (math.isfinite(value) and value > 0):
            raise WireError(f"{structure}: {name} capacitance {value!r} fF is not a positive number")
    for role in ROLES:
        ohms = resistances[role]
        if not (math.isfinite(ohms) and ohms > 0):
            raise WireError(f"{structure}: {role} resistance {ohms!r} is not a positive number")
        for index in range(sections):
            pair.resistors.append((Node(role, index), Node(role, index + 1), ohms / sections))
        for index in range(sections + 1):
            pair.ground.append((Node(role, index), caps.ground_ff(role) * share[index] / sections))
    for index in range(sections + 1):
        pair.coupling.append((Node("victim", index), Node("aggressor", index),
                              caps.coupling_ff * share[index] / sections))
    return pair


# SPICE VIEW

def spice_node(pair, node):
    if node.index == 0:
        return f"{node.role}_near"
    if node.index == pair.sections:
        return f"{node.role}_far"
    return f"{node.role}_{node.index}"


def spice_subckt(pair, name=None):
    """A subcircuit with the ports victim_near victim_far aggressor_near aggressor_far."""
    name = name or pair.structure
    ports = " ".join(spice_node(pair, node) for role in ROLES for node in pair.ends(role))
    lines = [f".subckt {name} {ports}"]
    for number, (a, b, ohms) in enumerate(pair.resistors):
        lines.append(f"r{number} {spice_node(pair, a)} {spice_node(pair, b)} {ohms:.9g}")
    for number, (node, value) in enumerate(pair.ground):
        lines.append(f"cg{number} {spice_node(pair, node)} 0 {value:.9g}f")
    for number, (a, b, value) in enumerate(pair.coupling):
        lines.append(f"cc{number} {spice_node(pair, a)} {spice_node(pair, b)} {value:.9g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ISOLATED LINE

@dataclass
class LineLadder:
    """The RC network of one isolated line at one corner; node 0 is the near end, sections the far end."""

    name: str
    sections: int
    resistors: list = field(default_factory=list)  # (index, index, ohm)
    ground: list = field(default_factory=list)  # (index, fF)

    def ground_ff(self):
        return sum(value for _, value in self.ground)

    def resistance_ohm(self):
        return sum(value for _, _, value in self.resistors)


def line_ladder(name, ground_ff, ohms, sections):
    """Uniform pi ladder of an isolated line, split like the pairs' ladders."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise WireError(f"{name}: a ladder needs at least one section, not {sections!r}")
    if not (math.isfinite(ground_ff) and ground_ff > 0):
        raise WireError(f"{name}: ground capacitance {ground_ff!r} fF is not a positive number")
    if not (math.isfinite(ohms) and ohms > 0):
        raise WireError(f"{name}: resistance {ohms!r} is not a positive number")
    line = LineLadder(name, sections)
    for index in range(sections):
        line.resistors.append((index, index + 1, ohms / sections))
    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0
        line.ground.append((index, ground_ff * share / sections))
    return line


def line_node(line, index):
    if index == 0:
        return "near"
    if index == line.sections:
        return "far"
    return f"n{index}"


def line_subckt(line, name=None):
    """A subcircuit with the ports near far."""
    name = name or line.name
    lines = [f".subckt {name} near far"]
    for number, (a, b, ohms) in enumerate(line.resistors):
        lines.append(f"r{number} {line_node(line, a)} {line_node(line, b)} {ohms:.9g}")
    for number, (index, value) in enumerate(line.ground):
        lines.append(f"cg{number} {line_node(line, index)} 0 {value:.9g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
