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


def source_name(structure, role):
    return f"v_{structure.name}_{role}"


def resistance_job(structures, corner, header, tnom):
    """One .op deck with both lines of every structure, each at its drawn width and length
    (the kit's models scale both by 1 um)."""
    lines, saves = [], []
    for structure in structures:
        for role in ROLES:
            node = f"n_{structure.name}_{role}"
            source = source_name(structure, role)
            lines.append(f"{source} {node} 0 1")
            lines.append(f"r_{structure.name}_{role} {node} 0 {structure.layer.resistor} "
                         f"w={structure.layer.width_um:g} l={structure.length_um:g}")
            saves.append(f"i({source})")
    template = Template((DECKS / "wire_resistance.sp").read_text())

    def deck(attempt):
        return template.substitute(corner=corner, header=header, tnom=f"{tnom:g}", lines="\n".join(lines),
                                   saves=" ".join(saves))

    def read(plot):
        values = {}
        for structure in structures:
            for role in ROLES:
                current = float(np.real(plot.vector(f"i({source_name(structure, role)})")[0]))
                # the source current flows into its positive node, so a resistor load draws it negative
                ohms = -1.0 / current if current else math.inf
                if not math.isfinite(ohms) or ohms <= 0:
                    raise MeasurementError(f"{structure.name} {role}: resistance {ohms} ohm is not positive")
                values[(structure.name, role)] = ohms
        return values

    return Job(name=f"wire_resistance_{corner}", point=f"wire resistance of {len(structures)} structures at {corner}",
               deck=deck, measure=read, attempts=1)


def measure_lines(structures, corner, header, models, pool):
    """Resistance of both lines of every structure at the corner, as {structure: {role: ohm}}."""
    references = {reference_temperature(models, layer.resistor)
                  for layer in {structure.layer for structure in structures}}
    if len(references) != 1:
        raise WireError(f"the layers' resistor models state different reference temperatures: {sorted(references)}")
    measured = pool.run([resistance_job(structures, corner, header, references.pop())])[0].value
    return {structure.name: {role: measured[(structure.name, role)] for role in ROLES} for structure in structures}
