import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from drive_couple.matrix.system import ENTRIES, LINES, PAIRS, MatrixError
from drive_couple.wires.extraction import MAGIC_SECONDS, SUBSTRATE, magic_rcfile, read_capacitors, run_magic
from drive_couple.wires.sweep import Layer, WireError, read_layer, read_toml

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "magic" / "three_lines.tcl"
NODES = {*(f"line{line}" for line in LINES), SUBSTRATE}
# Magic couples a line only to its nearest neighbour on the layer, so C13 may be absent
REQUIRED = ("c11", "c12", "c22", "c23", "c33")


# CONFIGURATION

@dataclass(frozen=True)
class Layout:
    """Three parallel lines of one layer, labelled line1, line2 and line3 from the left."""

    layer: Layer
    length_um: float
    spacing_um: float

    @property
    def name(self):
        return f"{self.layer.name}_l{self.length_um:g}_s{self.spacing_um:g}_three".replace(".", "p")

    def edges(self):
        """Left and right x of each line, in um."""
        pitch = self.layer.width_um + self.spacing_um
        return {line: ((line - 1) * pitch, (line - 1) * pitch + self.layer.width_um) for line in LINES}


@dataclass(frozen=True)
class Settings:
    layouts: tuple
    swing_v: float
    ramp_ns: float


def positive(path, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MatrixError(f"{path}: {what} must be a positive number, not {value!r}")
    return float(value)


def load_settings(path="config/matrix.toml", sweep_path="config/wires.toml"):
    path, sweep_path = Path(path), Path(sweep_path)
    config = read_toml(path, "matrix settings", MatrixError)
    tables = read_toml(sweep_path, "layer tables", MatrixError)
    try:
        names = config["layers"]
        if not isinstance(names, list) or not names or len(set(map(str, names))) != len(names):
            raise MatrixError(f"{path}: layers must be a list of distinct layer names, not {names!r}")
        if "layer" not in tables:
            raise MatrixError(f"{sweep_path}: holds no [layer] tables")
        length = positive(path, "length_um", config["length_um"])
        spacing = positive(path, "spacing_um", config["spacing_um"])
        layouts = tuple(Layout(read_layer(sweep_path, tables, name), length, spacing) for name in names)
        settings = Settings(layouts, positive(path, "charge swing_v", config["charge"]["swing_v"]),
                            positive(path, "charge ramp_ns", config["charge"]["ramp_ns"]))
    except KeyError as error:
        raise MatrixError(f"{path}: missing key {error}") from None
    except WireError as error:
        raise MatrixError(str(error)) from None
    return settings


# EXT2SPICE READER

@dataclass(frozen=True)
class Extraction:
    layout: str
    path: Path
    magic_ff: dict  # {entry: fF}, 0 where Magic gives no capacitor
    capacitors: tuple  # Magic's own capacitor lines


def read_three_lines(path, name):
    """Magic's entries of the three lines in fF, and its capacitor lines, from the ext2spice output."""
    path = Path(path)
    totals = read_capacitors(path, name, NODES)
    magic = {}
    for entry in ENTRIES:
        first, second = PAIRS[entry]
        other = SUBSTRATE if first == second else f"line{second}"
        magic[entry] = totals.get(frozenset((f"line{first}", other)), 0.0)
    missing = [entry for entry in REQUIRED if not magic[entry]]
    if missing:
        raise WireError(f"{name}: {path} holds no {', '.join(entry.upper() for entry in missing)}")
    capacitors = []
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if text and not text.startswith("*") and text.split()[0].lower() not in (".subckt", ".ends", ".end"):
            capacitors.append(text)
    return Extraction(name, path, magic, tuple(capacitors))


# MAGIC

def prelude(layout):
    edges = layout.edges()
    return "\n".join([
        f"set cell {layout.name}",
        f"set layer {layout.layer.magic}",
        f"set length {layout.length_um:.3f}",
        *(f"set line{line} {{{left:.3f} {right:.3f}}}" for line, (left, right) in edges.items()),
        f"source {TEMPLATE}",
        "",
    ])


def extract(layout, folder, rcfile, seconds=MAGIC_SECONDS):
    spice, cpu, wall = run_magic(layout.name, prelude(layout), folder, rcfile, seconds)
    return read_three_lines(spice, layout.name), cpu, wall


def extract_all(layouts, out, workers=None):
    """Draws and extracts the three lines on every layer, one run folder each; returns the extractions
    by layer and Magic's CPU seconds."""
    rcfile = magic_rcfile()
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(extract, layout, Path(out) / "magic" / layout.name, rcfile) for layout in layouts]
        results = [future.result() for future in futures]
    extractions = {layout.layer.name: extraction for layout, (extraction, _, _) in zip(layouts, results)}
    return extractions, sum(cpu for _, cpu, _ in results)
