import math
import re
from dataclasses import dataclass
from pathlib import Path

from drive_couple import kit as kitlib
from drive_couple.analytic.formulas import VACUUM_PERMITTIVITY_FF_PER_UM
from drive_couple.wires.sweep import read_toml

CONFIG = "config/analytic.toml"
VARIANT = re.compile(r"^\(([^()]*)\)$")


class StackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Number:
    value: float
    source: str  # file:line


@dataclass(frozen=True)
class LayerStack:
    """One metal of the kit's Magic technology file. Magic measures heights from the substrate
    surface (z = 0, where its wells begin), and we take that surface as the ground plane of the
    formulas, so the line's height h is the height of the layer's bottom."""

    name: str  # met1
    magic_type: str  # allm1
    plane: str  # metal1
    height_um: Number
    thickness_um: Number
    area_af_per_um2: Number  # plate capacitance to the substrate

    @property
    def relative_permittivity(self):
        # The kit states no permittivity for the dielectric around its metals, so we take the one at
        # which the parallel plate of formula (1) at this height equals Magic's plate capacitance.
        return self.area_af_per_um2.value * 1e-3 * self.height_um.value / VACUUM_PERMITTIVITY_FF_PER_UM

    @property
    def permittivity_ff_per_um(self):
        return self.relative_permittivity * VACUUM_PERMITTIVITY_FF_PER_UM


@dataclass(frozen=True)
class Settings:
    technology: str  # under the kit's folder
    style: str
    variant: str
    layers: dict  # name: (Magic type, Magic plane)


# CONFIGURATION

def load_settings(path=CONFIG):
    path = Path(path)
    config = read_toml(path, "analytic stack settings", StackError)
    try:
        technology, style, variant = config["technology"], config["style"], config["variant"]
        layers = {name: (entry["type"], entry["plane"]) for name, entry in config["layer"].items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise StackError(f"{path}: missing or malformed key {error}") from None
    texts = [technology, style, variant] + [text for pair in layers.values() for text in pair]
    if not all(isinstance(text, str) for text in texts) or not all(texts[:2]) or not all(texts[3:]):
        raise StackError(f"{path}: technology, style, each layer's type and plane must be non-empty text")
    if not layers:
        raise StackError(f"{path}: no [layer.NAME] table")
    return Settings(technology, style, variant, layers)


def technology_file(settings):
    path = kitlib.kit_paths("sky130hd").pdk / settings.technology
    if not path.is_file():
        raise StackError(f"{path}: the kit's Magic technology file is missing")
    return path


# MAGIC TECHNOLOGY FILE

def extract_lines(path):
    """(line number, words) of the extract section, comments dropped and continued lines joined."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise StackError(f"{path}: cannot read the Magic technology file ({error.strerror})") from error
    inside, pending, start = False, "", 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].rstrip()
        if line.endswith("\\"):
            start = start or number
            pending += line[:-1] + " "
            continue
        words = (pending + line).split()
        at = start or number
        pending, start = "", 0
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return
        yield at, words
    raise StackError(f"{path}: the extract section has no end" if inside else f"{path}: no extract section")


def parse_variants(words, path, number):
    if words == ["*"]:
        return None
    names = set()
    for item in ",".join(words).split(","):
        match = VARIANT.match(item)
        if match is None:
            raise StackError(f"{path}:{number}: variant list not understood: {' '.join(words)}")
        names.add(match.group(1))
    return names


def style_lines(path, style, variant):
    """(line number, words) of the extract section that apply to one style and variant."""
    current, active, seen = None, None, False
    for number, words in extract_lines(path):
        if words[0] == "style":
            current, active = words[1] if len(words) > 1 else None, None
            if current == style:
                seen = True
                if len(words) > 3 and words[2] == "variants":
                    declared = parse_variants(words[3:], path, number)
                    if declared is not None and variant not in declared:
                        raise StackError(f"{path}:{number}: style {style} has no variant ({variant})")
            continue
        if current != style:
            continue
        if words[0] == "variants":
            active = parse_variants(words[1:], path, number)
            continue
        if active is None or variant in active:
            yield number, words
    if not seen:
        raise StackError(f"{path}: no extract style {style}")


def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise StackError(f"{path}:{line}: {what} is not a positive number: {text!r}")
    return Number(value, f"{path}:{line}")


def one(found, path, what, settings):
    if len(found) != 1:
        raise StackError(f"{path}: extract style {settings.style} variant ({settings.variant}) needs exactly one "
                         f"{what} line, and has {len(found)}")
    return found[0]


def read_stack(settings, path=None, names=None):
    """The height, thickness and plate capacitance of each named layer, from the Magic technology
    file's extract section in the settings' style and variant."""
    path = Path(path) if path is not None else technology_file(settings)
    names = list(names if names is not None else settings.layers)
    unknown = [name for name in names if name not in settings.layers]
    if unknown:
        raise StackError(f"layer {', '.join(unknown)} has no [layer.NAME] table in the analytic settings")
    heights = {name: [] for name in names}
    areas = {name: [] for name in names}
    for line, words in style_lines(path, settings.style, settings.variant):
        if len(words) < 2:
            continue
        for name in names:
            magic_type, plane = settings.layers[name]
            if magic_type not in words[1].split(","):
                continue

            # height TYPES Z T
            if words[0] == "height":
                if len(words) != 4:
                    raise StackError(f"{path}:{line}: height line not understood: {' '.join(words)}")
                heights[name].append((number(words[2], path, line, f"{magic_type} height"),
                                      number(words[3], path, line, f"{magic_type} thickness")))

            # defaultareacap TYPES PLANE C, the plate to the substrate (longer forms name a plane below)
            if words[0] == "defaultareacap" and len(words) <= 4:
                if len(words) != 4 or words[2] != plane:
                    raise StackError(f"{path}:{line}: area capacitance line not understood: {' '.join(words)}")
                areas[name].append(number(words[3], path, line, f"{magic_type} area capacitance"))
    stack = {}
    for name in names:
        magic_type, plane = settings.layers[name]
        height, thickness = one(heights[name], path, f"height {magic_type}", settings)
        area = one(areas[name], path, f"defaultareacap {magic_type} {plane}", settings)
        stack[name] = LayerStack(name, magic_type, plane, height, thickness, area)
    return stack
