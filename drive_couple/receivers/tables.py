import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class NoiseTableError(ValueError):
    pass


HELD_LEVELS = ("high", "low")
TEMPLATES = {
    "noise_lut_template": ("input_noise_width", "total_output_net_capacitance"),
    "propagation_lut_template": ("input_noise_width", "input_noise_height", "total_output_net_capacitance"),
}
UNITS = {"time_unit": "1ns", "voltage_unit": "1V"}
LOAD_UNIT = (1.0, "pf")


@dataclass
class HeldLevel:
    widths: list  # ns
    heights: list  # V
    height: np.ndarray  # V, [width][height][load]
    width: np.ndarray  # ns, [width][height][load]
    immunity: np.ndarray  # V, [width][load]


@dataclass
class NoiseTables:
    loads: list  # pF
    high: HeldLevel  # input held high, glitch toward ground
    low: HeldLevel  # input held low, glitch toward the supply


# LIBERTY TEXT

TOKEN = re.compile(r'''
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"/\\]|/(?!\*)|\\(?![ \t]*\r?\n))+)
''', re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Token:
    kind: str
    value: str
    line: int


@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    simple: dict = field(default_factory=dict)  # name: [value, ...]
    complex: dict = field(default_factory=dict)  # name: [(arguments, line), ...]
    groups: list = field(default_factory=list)


def tokens(text, source):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            opening = "comment" if text.startswith("/*", position) else "string"
            raise NoiseTableError(f"{source} line {line}: {opening} is not closed")
        kind, piece = match.lastgroup, match.group()
        if kind == "string":
            found.append(Token(kind, CONTINUATION.sub("", piece[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append(Token(kind, piece, line))
        line += piece.count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.index = 0

    def fail(self, line, message):
        raise NoiseTableError(f"{self.source} line {line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, line):
        token = self.peek()
        if token is None:
            self.fail(line, "the file ends inside a statement")
        self.index += 1
        return token

    def is_mark(self, token, text):
        return token is not None and token.kind == "mark" and token.value == text

    def body(self, group, closed):
        while True:
            token = self.peek()
            if token is None:
                if closed:
                    self.fail(group.line, f"group {group.kind} is not closed")
                return group
            self.index += 1
            if self.is_mark(token, "}"):
                if not closed:
                    self.fail(token.line, "a closing brace matches no group")
                return group
            if self.is_mark(token, ";"):
                continue
            if token.kind != "word":
                self.fail(token.line, f"expected a name, found {token.value!r}")
            self.statement(group, token)

    def statement(self, group, name):
        mark = self.take(name.line)
        if self.is_mark(mark, ":"):
            words = []
            while not self.is_mark(token := self.take(name.line), ";"):
                if token.kind == "mark":
                    self.fail(token.line, f"attribute {name.value} holds {token.value!r}")
                words.append(token.value)
            if not words:
                self.fail(name.line, f"attribute {name.value} has no value")
            group.simple.setdefault(name.value, []).append(" ".join(words))
        elif self.is_mark(mark, "("):
            arguments = self.arguments(name)
            if self.is_mark(self.peek(), "{"):
                self.index += 1
                group.groups.append(self.body(Group(name.value, arguments, name.line), closed=True))
            else:
                if self.is_mark(self.peek(), ";"):
                    self.index += 1
                group.complex.setdefault(name.value, []).append((arguments, name.line))
        else:
            self.fail(mark.line, f"expected ':' or '(' after {name.value}, found {mark.value!r}")

    def arguments(self, name):
        items, words = [], []
        while not self.is_mark(token := self.take(name.line), ")"):
            if self.is_mark(token, ","):
                items.append(" ".join(words))
                words = []
            elif token.kind == "mark":
                self.fail(token.line, f"{name.value} arguments hold {token.value!r}")
            else:
                words.append(token.value)
        if words or items:
            items.append(" ".join(words))
        return items


def parse_liberty(text, source):
    return Parser(text, source).body(Group("file", [], 1), closed=False)


# LOOK-UP

def only(items, what, source):
    if len(items) != 1:
        raise NoiseTableError(f"{source}: {what} is {'missing' if not items else f'given {len(items)} times'}")
    return items[0]


def simple_value(group, name, source, default=None):
    values = group.simple.get(name, [])
    if not values and default is not None:
        return default
    return only(values, f"attribute {name} of {group.kind} at line {group.line}", source)


def numbers(arguments, what, source, line):
    values = []
    for argument in arguments:
        for piece in argument.split(","):
            try:
                value = float(piece)
            except ValueError:
                raise NoiseTableError(f"{source} line {line}: {what} holds {piece.strip()!r}, not a number") from None
            if not math.isfinite(value):
                raise NoiseTableError(f"{source} line {line}: {what} holds {piece.strip()!r}, not a finite number")
            values.append(value)
    return values


def checked_units(library, source):
    for name, unit in UNITS.items():
        value = simple_value(library, name, source)
        if value != unit:
            raise NoiseTableError(f"{source}: {name} is {value!r}, not {unit!r}")
    arguments, line = only(library.complex.get("capacitive_load_unit", []), "attribute capacitive_load_unit", source)
    try:
        unit = (float(arguments[0]), arguments[1].lower()) if len(arguments) == 2 else None
    except ValueError:
        unit = None
    if unit != LOAD_UNIT:
        raise NoiseTableError(f"{source} line {line}: capacitive_load_unit is {arguments!r}, not 1 pf")


def checked_template(library, kind, table, axes, source):
    name = only(table.arguments, f"template of {table.kind} at line {table.line}", source)
    template = only([group for group in library.groups if group.kind == kind and group.arguments == [name]],
                    f"{kind} {name}", source)
    variables = tuple(simple_value(template, f"variable_{number}", source, "") for number in range(1, axes + 1))
    if variables != TEMPLATES[kind]:
        raise NoiseTableError(f"{source} line {template.line}: {kind} {name} has variables {variables}, "
                              f"not {TEMPLATES[kind]}")


def read_table(library, timing, name, kind, source):
    """The table's own indexes and its values as an array over them."""
    table = only([group for group in timing.groups if group.kind == name],
                 f"table {name} in the timing group at line {timing.line}", source)
    axes = len(TEMPLATES[kind])
    checked_template(library, kind, table, axes, source)
    where = f"{name} at line {table.line}"

    indexes = []
    for number in range(1, axes + 1):
        arguments, line = only(table.complex.get(f"index_{number}", []), f"index_{number} of {where}", source)
        index = numbers(arguments, f"index_{number} of {name}", source, line)
        if len(index) < 2 or any(after <= before for before, after in zip(index, index[1:])):
            raise NoiseTableError(f"{source} line {line}: index_{number} of {name} does not rise over 2 or more "
                                  f"points: {index}")
        indexes.append(index)
    extra = sorted(key for key in table.complex if key.startswith("index_") and key not in
                   {f"index_{number}" for number in range(1, axes + 1)})
    if extra:
        raise NoiseTableError(f"{source}: {where} has {', '.join(extra)} beyond its {axes} axes")

    arguments, line = only(table.complex.get("values", []), f"values of {where}", source)
    rows = [numbers([argument], f"values of {name}", source, line) for argument in arguments]
    count = math.prod(len(index) for index in indexes[:-1])
    if len(rows) != count:
        raise NoiseTableError(f"{source} line {line}: values of {name} hold {len(rows)} rows, not {count}")
    for number, values in enumerate(rows, start=1):
        if len(values) != len(indexes[-1]):
            raise NoiseTableError(f"{source} line {line}: row {number} of {name} holds {len(values)} values, "
                                  f"not {len(indexes[-1])}")
    return indexes, np.array(rows).reshape([len(index) for index in indexes])


def read_noise(liberty_path, cell, pin, output, when=""):
    """The receiver noise tables of one timing group of a written library."""
    source = str(liberty_path)
    try:
        text = Path(liberty_path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseTableError(f"{source}: cannot read the Liberty file ({error})") from error
    library = only([group for group in parse_liberty(text, source).groups if group.kind == "library"],
                   "library group", source)
    checked_units(library, source)

    # timing group
    found = only([group for group in library.groups if group.kind == "cell" and group.arguments == [cell]],
                 f"cell {cell}", source)
    pins = [group for group in found.groups if group.kind == "pin"]
    only([group for group in pins if pin in group.arguments], f"pin {pin} of cell {cell}", source)
    driven = only([group for group in pins if output in group.arguments], f"pin {output} of cell {cell}", source)
    timing = only([group for group in driven.groups if group.kind == "timing"
                   and pin in simple_value(group, "related_pin", source, "").split()
                   and simple_value(group, "when", source, "") == when],
                  f"timing group from {pin} to {output} of cell {cell}" + (f' when "{when}"' if when else ""),
                  source)

    # tables
    # each held level has its own width and height index, and all six tables share the loads
    tables, indexes = {}, {}
    for level in HELD_LEVELS:
        for axis in ("widths", "heights"):
            indexes.pop(axis, None)
        for name, kind, axes in ((f"noise_immunity_{level}", "noise_lut_template", ("widths", "loads")),
                                 (f"propagated_noise_height_{level}", "propagation_lut_template",
                                  ("widths", "heights", "loads")),
                                 (f"propagated_noise_width_{level}", "propagation_lut_template",
                                  ("widths", "heights", "loads"))):
            own, tables[name] = read_table(library, timing, name, kind, source)
            for axis, index in zip(axes, own):
                first = indexes.setdefault(axis, (name, index))
                if first[1] != index:
                    raise NoiseTableError(f"{source}: {axis} index of {name} is {index}, but {first[0]} has "
                                          f"{first[1]}")

        tables[level] = (indexes["widths"][1], indexes["heights"][1])

    levels = {level: HeldLevel(widths=tables[level][0], heights=tables[level][1],
                               height=tables[f"propagated_noise_height_{level}"],
                               width=tables[f"propagated_noise_width_{level}"],
                               immunity=tables[f"noise_immunity_{level}"]) for level in HELD_LEVELS}
    return NoiseTables(loads=indexes["loads"][1], **levels)


# INTERPOLATION

def interpolate(axes, values, point):
    """n-linear interpolation of a table on its axes, within the interval that holds the point on each axis
    and beyond the first or last interval by extending it."""
    table = np.asarray(values, dtype=float)
    if len(axes) == 0 or len(point) != len(axes):
        raise NoiseTableError(f"a point of {len(point)} coordinates on a table of {len(axes)} axes")
    if table.shape != tuple(len(axis) for axis in axes):
        raise NoiseTableError(f"table shape {table.shape} does not match its axes of "
                              f"{tuple(len(axis) for axis in axes)} points")

    spans = []
    for number, (axis, coordinate) in enumerate(zip(axes, point), start=1):
        axis = np.asarray(axis, dtype=float)
        if len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise NoiseTableError(f"axis {number} does not rise over 2 or more finite points: {list(axis)}")
        if not math.isfinite(coordinate):
            raise NoiseTableError(f"coordinate {number} of the point is {coordinate!r}, not finite")
        lower = min(max(int(np.searchsorted(axis, coordinate, side="right")) - 1, 0), len(axis) - 2)
        spans.append((lower, (coordinate - axis[lower]) / (axis[lower + 1] - axis[lower])))

    total = 0.0
    for corner in itertools.product((0, 1), repeat=len(spans)):
        weight = math.prod(fraction if upper else 1.0 - fraction for upper, (_, fraction) in zip(corner, spans))
        total += weight * table[tuple(lower + upper for upper, (lower, _) in zip(corner, spans))]
    return float(total)
