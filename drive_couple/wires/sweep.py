import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from drive_couple.spef import ROLES

DRIVER = "sky130_fd_sc_hd__inv_2"  # drives and receives each line in the ladder check and the read-back


class WireError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str  # met1
    magic: str  # metal1
    width_um: float
    resistor: str  # kit model of the line's resistance


@dataclass(frozen=True)
class Structure:
    layer: Layer
    length_um: float
    spacing_um: float

    @property
    def name(self):
        return f"{self.layer.name}_l{self.length_um:g}_s{self.spacing_um:g}".replace(".", "p")

    def edges(self):
        """Left and right x of the victim and of the aggressor, in um."""
        width, spacing = self.layer.width_um, self.spacing_um
        return {
            "victim": (0.0, width),
            "aggressor": (width + spacing, 2 * width + spacing),
        }


@dataclass(frozen=True)
class Line:
    """A line with no neighbour, labelled victim at both ends."""

    layer: Layer
    length_um: float

    @property
    def name(self):
        return f"{self.layer.name}_l{self.length_um:g}_isolated".replace(".", "p")


@dataclass(frozen=True)
class Ladder:
    sections: int
    input_slew_ns: float


@dataclass(frozen=True)
class Sweep:
    structures: tuple
    ladder: Ladder
    lines: tuple  # isolated lines, outside the structures
    path_pairs: tuple  # line pairs of the release paths, outside the structures

    def by_name(self, path_pairs=False):
        """The sweep's structures by name, and the path pairs as well when path_pairs is set."""
        chosen = self.structures + self.path_pairs if path_pairs else self.structures
        return {structure.name: structure for structure in chosen}

    def longest(self):
        length = max(structure.length_um for structure in self.structures)
        return [structure for structure in self.structures if structure.length_um == length]


def positive(path, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WireError(f"{path}: {what} must be a positive number, not {value!r}")
    return float(value)


def read_toml(path, what, error_type=WireError):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise error_type(f"{path}: cannot read the {what} ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{path}: {error}") from error


def read_layer(path, config, name):
    if not isinstance(name, str) or name not in config["layer"]:
        raise WireError(f"{path}: layer {name!r} has no [layer.{name}] table")
    entry = config["layer"][name]
    return Layer(name, entry["magic"], positive(path, f"{name} width_um", entry["width_um"]), entry["resistor"])


def read_lines(path, config):
    lines = []
    for number, entry in enumerate(config["line"], start=1):
        if not isinstance(entry, dict) or set(entry) != {"layer", "length_um"}:
            raise WireError(f"{path}: [[line]] entry {number} must hold exactly layer and length_um")
        lines.append(Line(read_layer(path, config, entry["layer"]),
                          positive(path, f"[[line]] entry {number} length_um", entry["length_um"])))
    return tuple(lines)


def read_path_pairs(path, config):
    if not isinstance(config["pair"], list):
        raise WireError(f"{path}: pair must be a list of [[pair]] entries")
    pairs = []
    for number, entry in enumerate(config["pair"], start=1):
        if not isinstance(entry, dict) or set(entry) != {"layer", "length_um", "spacing_um"}:
            raise WireError(f"{path}: [[pair]] entry {number} must hold exactly layer, length_um and spacing_um")
        pairs.append(Structure(read_layer(path, config, entry["layer"]),
                               positive(path, f"[[pair]] entry {number} length_um", entry["length_um"]),
                               positive(path, f"[[pair]] entry {number} spacing_um", entry["spacing_um"])))
    return tuple(pairs)


def load_sweep(path="config/wires.toml"):
    path = Path(path)
    config = read_toml(path, "sweep")

    try:
        layers = [read_layer(path, config, name) for name in config["layers"]]
        lines = read_lines(path, config)
        path_pairs = read_path_pairs(path, config)
        lengths = [positive(path, "a length", value) for value in config["lengths_um"]]
        spacings = [positive(path, "a spacing", value) for value in config["spacings_um"]]
        ladder = config["ladder"]
        sections = ladder["sections"]
        if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
            raise WireError(f"{path}: ladder sections must be a whole number of at least 1, not {sections!r}")
        settings = Ladder(sections, positive(path, "input_slew_ns", ladder["input_slew_ns"]))
    except KeyError as error:
        raise WireError(f"{path}: missing key {error}") from None

    structures = tuple(Structure(layer, length, spacing)
                       for layer in layers for length in lengths for spacing in spacings)
    names = [item.name for item in structures + path_pairs + lines]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WireError(f"{path}: structure names repeat: {', '.join(repeated)}")
    if not structures:
        raise WireError(f"{path}: the sweep holds no structure")
    if not lines:
        raise WireError(f"{path}: the sweep holds no [[line]] entry")
    if not path_pairs:
        raise WireError(f"{path}: the sweep holds no [[pair]] entry")
    return Sweep(structures, settings, lines, path_pairs)
