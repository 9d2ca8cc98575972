import math

import numpy as np


class MatrixError(RuntimeError):
    pass


LINES = (1, 2, 3)
ENTRIES = ("c11", "c12", "c13", "c22", "c23", "c33")
PAIRS = {"c11": (1, 1), "c12": (1, 2), "c13": (1, 3), "c22": (2, 2), "c23": (2, 3), "c33": (3, 3)}

# lines joined and measured in each structure of Figure 2, the others grounded
STRUCTURES = {
    "A": (1,),
    "B": (2,),
    "C": (3,),
    "D": (1, 2),
    "E": (1, 3),
    "F": (2, 3),
    "G": (1, 2, 3),
}
SOLVED = ("A", "B", "C", "D", "E", "G")
SEVENTH = "F"

# system (5), with the columns in the order of ENTRIES
COEFFICIENTS = np.array([
    [1, 1, 1, 0, 0, 0],  # A: C11 + C12 + C13
    [0, 1, 0, 1, 1, 0],  # B: C12 + C22 + C23
    [0, 0, 1, 0, 1, 1],  # C: C13 + C23 + C33
    [1, 0, 1, 1, 1, 0],  # D: C11 + C13 + C22 + C23
    [1, 1, 0, 0, 1, 1],  # E: C11 + C12 + C23 + C33
    [1, 0, 0, 1, 0, 1],  # G: C11 + C22 + C33
], dtype=float)
SEVENTH_ROW = np.array([0, 1, 1, 1, 0, 1], dtype=float)  # F: C12 + C13 + C22 + C33


def describe(structure):
    joined = STRUCTURES[structure]
    grounded = [line for line in LINES if line not in joined]
    if len(joined) == 1:
        driven = f"line {joined[0]} measured"
    elif len(joined) == len(LINES):
        return "all three lines joined"
    else:
        driven = f"lines {joined[0]} and {joined[1]} joined"
    if len(grounded) == 1:
        return f"{driven}, line {grounded[0]} grounded"
    return f"{driven}, lines {grounded[0]} and {grounded[1]} grounded"


def row(structure):
    """Coefficients of a structure's capacitance in the entries: a line's own entry when the line is
    driven, and a coupling entry when exactly one of its two lines is."""
    joined = STRUCTURES[structure]
    coefficients = []
    for entry in ENTRIES:
        first, second = PAIRS[entry]
        if first == second:
            coefficients.append(float(first in joined))
        else:
            coefficients.append(float((first in joined) != (second in joined)))
    return np.array(coefficients)


def determinant():
    return float(np.linalg.det(COEFFICIENTS))


def condition():
    return float(np.linalg.cond(COEFFICIENTS, 2))


def solve(measured):
    """C11, C12, C13, C22, C23 and C33 in fF from the six structures of (5), as {entry: fF}."""
    values = []
    for structure in SOLVED:
        value = measured.get(structure)
        if value is None or not math.isfinite(value):
            raise MatrixError(f"structure {structure} has no measured capacitance")
        values.append(value)
    return dict(zip(ENTRIES, (float(value) for value in np.linalg.solve(COEFFICIENTS, values))))


def vector(entries):
    return np.array([entries[entry] for entry in ENTRIES], dtype=float)


def predict(entries):
    """The seventh structure from the matrix."""
    return float(SEVENTH_ROW @ vector(entries))


def structures_from(entries):
    """Every structure's capacitance in fF from the entries, as {structure: fF}."""
    return {structure: float(row(structure) @ vector(entries)) for structure in STRUCTURES}


def seventh_error_pct(measured, entries):
    """The seventh structure predicted from the matrix against its own measurement, in percent."""
    value = measured[SEVENTH]
    if not value > 0:
        raise MatrixError(f"structure {SEVENTH} measured {value!r} fF, which is no capacitance")
    return abs(predict(entries) - value) / value * 100


def line_total(entries, line):
    return sum(value for entry, value in entries.items() if line in PAIRS[entry])


def entry_reference(magic, entry):
    """Magic's own value of an entry, or for a pair that Magic gives no capacitor the smaller
    total of its two lines, with the name of the reference."""
    value = magic[entry]
    if value > 0:
        return value, "own"
    first, second = PAIRS[entry]
    return min(line_total(magic, first), line_total(magic, second)), "line total"


def entry_errors(entries, magic):
    """Error of each entry of the matrix against Magic's extraction in percent, and the reference
    of each."""
    errors, references = {}, {}
    for entry in ENTRIES:
        reference, kind = entry_reference(magic, entry)
        if not reference > 0:
            raise MatrixError(f"{entry} has no reference in Magic's extraction")
        errors[entry] = abs(entries[entry] - magic[entry]) / reference * 100
        references[entry] = kind
    return errors, references
