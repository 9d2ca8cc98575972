import math
import re
from pathlib import Path
from string import Template

import numpy as np

from drive_couple.cells.characterize import DECKS
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Job
from drive_couple.wires.sweep import ROLES, WireError

MODEL_FILE = "continuous/models_resistors.spice"
MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+r\b(.*)$", re.IGNORECASE)
REFERENCE = re.compile(r"\b(?:tref|tnom)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def reference_temperature(models, model):
    """The reference temperature that the kit states on a resistor model."""
    path = Path(models) / MODEL_FILE
    if not path.is_file():
        raise WireError(f"{path}: the kit's resistor models are missing")
    for line in path.read_text().splitlines():
        match = MODEL_LINE.match(line.strip())
        if match and match.group(1) == model:
            found = REFERENCE.findall(match.group(2))
            if len(found) != 1:
                raise WireError(f"{path}: model {model} states no single reference temperature")
            return float(found[0])
    raise WireError(f"{path}: no resistor model {model}")


def tag_of(key):
    return key if isinstance(key, str) else "_".join(key)


def source_name(key):
    return f"v_{tag_of(key)}"


def resistor_job(items, corner, header, tnom, name, point):
    """One .op deck with a kit resistor for each (key, layer, length_um) of items, each at its layer's drawn
    width (the kit's models scale width and length by 1 um), measured as {key: ohm}."""
    lines, saves = [], []
    for key, layer, length_um in items:
        node, source = f"n_{tag_of(key)}", source_name(key)
        lines.append(f"{source} {node} 0 1")
        lines.append(f"r_{tag_of(key)} {node} 0 {layer.resistor} w={layer.width_um:g} l={length_um:g}")
        saves.append(f"i({source})")
    template = Template((DECKS / "wire_resistance.sp").read_text())

    def deck(attempt):
        return template.substitute(corner=corner, header=header, tnom=f"{tnom:g}", lines="\n".join(lines),
                                   saves=" ".join(saves))

    def read(plot):
        values = {}
        for key, _, _ in items:
            current = float(np.real(plot.vector(f"i({source_name(key)})")[0]))
            # the source current flows into its positive node, so a resistor load draws it negative
            ohms = -1.0 / current if current else math.inf
            if not math.isfinite(ohms) or ohms <= 0:
                raise MeasurementError(f"{tag_of(key)}: resistance {ohms} ohm is not positive")
            values[key] = ohms
        return values

    return Job(name=name, point=point, deck=deck, measure=read, attempts=1)


def resistance_job(structures, corner, header, tnom):
    """Both lines of every structure, measured as {(structure, role): ohm}."""
    items = [((structure.name, role), structure.layer, structure.length_um)
             for structure in structures for role in ROLES]
    return resistor_job(items, corner, header, tnom, f"wire_resistance_{corner}",
                        f"wire resistance of {len(structures)} structures at {corner}")


def common_reference(models, layers):
    if not layers:
        raise WireError("no line to measure")
    references = {reference_temperature(models, layer.resistor) for layer in layers}
    if len(references) != 1:
        raise WireError(f"the layers' resistor models state different reference temperatures: {sorted(references)}")
    return references.pop()


def measure_lines(structures, corner, header, models, pool):
    """Resistance of both lines of every structure at the corner, as {structure: {role: ohm}}."""
    tnom = common_reference(models, {structure.layer for structure in structures})
    measured = pool.run([resistance_job(structures, corner, header, tnom)])[0].value
    return {structure.name: {role: measured[(structure.name, role)] for role in ROLES} for structure in structures}


def measure_isolated(lines, corner, header, models, pool):
    """Resistance of every isolated line at the corner, as {line: ohm}."""
    tnom = common_reference(models, {line.layer for line in lines})
    items = [(line.name, line.layer, line.length_um) for line in lines]
    job = resistor_job(items, corner, header, tnom, f"line_resistance_{corner}",
                       f"resistance of {len(lines)} isolated lines at {corner}")
    return pool.run([job])[0].value
