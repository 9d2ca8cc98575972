import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import TextIO


class KitError(ValueError):
    pass


# KITS AND CORNERS

@dataclass(frozen=True)
class KitSpec:
    pdk: str
    library: str


KITS = {"sky130hd": KitSpec(pdk="sky130A", library="sky130_fd_sc_hd")}

CORNERS = {
    "tt_n40C_1v80": (-40.0, 1.8),
    "tt_025C_1v80": (25.0, 1.8),
    "tt_100C_1v80": (100.0, 1.8),
    "tt_125C_1v80": (125.0, 1.8),
    "tt_150C_1v80": (150.0, 1.8),
}
KIT_TABLE_CORNERS = frozenset({"tt_025C_1v80", "tt_100C_1v80"})
EXTRAPOLATED = frozenset({"tt_150C_1v80"})

ROOT_VARIABLE = "PDK_ROOT"


# KIT PATHS

@dataclass(frozen=True)
class KitPaths:
    kit: str
    library: str
    pdk: Path
    liberty_folder: Path
    lef: Path
    models: Path

    def liberty(self, corner: str) -> Path:
        path = self.liberty_folder / f"{self.library}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"{path}: no kit Liberty for corner {corner}")
        return path


def kit_paths(kit: str = "sky130hd") -> KitPaths:
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, supported: {', '.join(sorted(KITS))}")
    spec = KITS[kit]

    root = os.environ.get(ROOT_VARIABLE)
    if not root:
        raise KitError(f"{ROOT_VARIABLE} is not set, so kit {kit} cannot be found")
    pdk = Path(root) / spec.pdk
    if not pdk.is_dir():
        raise KitError(f"{ROOT_VARIABLE} folder {pdk} does not exist")

    reference = pdk / "libs.ref" / spec.library
    return KitPaths(
        kit=kit,
        library=spec.library,
        pdk=pdk,
        liberty_folder=reference / "lib",
        lef=reference / "lef" / f"{spec.library}.lef",
        models=pdk / "libs.tech" / "combined",
    )


# LIBERTY HEADER

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
NUMBER_ATTRIBUTES = (
    *THRESHOLDS,
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
)
TEXT_ATTRIBUTES = (*UNIT_ATTRIBUTES, "delay_model")
LOAD_ATTRIBUTE = "capacitive_load_unit"
REQUIRED = (*TEXT_ATTRIBUTES, LOAD_ATTRIBUTE, *NUMBER_ATTRIBUTES)

TIME_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_SCALES = {"uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}

LIBRARY_PATTERN = re.compile(r'^library\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
CELL_PATTERN = re.compile(r"^cell\s*\(")
SIMPLE_PATTERN = re.compile(r'^(\w+)\s*:\s*(?:"([^"]*)"|([^";{}]+?))\s*;?$')
LOAD_PATTERN = re.compile(r'^capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)\s*;?$')
NAME_PATTERN = re.compile(r"^(\w+)")
QUOTED_PATTERN = re.compile(r'"[^"]*"')


@dataclass(frozen=True)
class LibertyHeader:
    source: str
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    delay_model: str

    @property
    def time_seconds(self) -> float:
        return time_unit_seconds(self.time_unit)

    @property
    def capacitance_farads(self) -> float:
        return capacitance_unit_farads(self.capacitive_load_unit)


def time_unit_seconds(unit: str) -> float:
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", unit)
    if match is None or match.group(2).lower() not in TIME_SCALES:
        raise KitError(f"unknown time unit {unit!r}")
    count = parse_number(match.group(1) or "1")
    if count is None or count <= 0:
        raise KitError(f"unknown time unit {unit!r}")
    return count * TIME_SCALES[match.group(2).lower()]


def capacitance_unit_farads(load_unit: tuple[float, str]) -> float:
    count, unit = load_unit
    if unit.lower() not in CAPACITANCE_SCALES:
        raise KitError(f"unknown capacitance unit {unit!r}")
    if not math.isfinite(count) or count <= 0:
        raise KitError(f"capacitance unit count {count!r} is not positive")
    return count * CAPACITANCE_SCALES[unit.lower()]


def parse_number(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def header_statements(handle: TextIO, source: str):
    # (depth, statement) pairs up to the first cell group
    depth = 0
    in_comment = False
    pending = ""

    while True:
        raw = handle.readline()
        if not raw:
            return

        # strip block comments
        line = ""
        rest = raw
        while rest:
            if in_comment:
                end = rest.find("*/")
                if end < 0:
                    rest = ""
                else:
                    in_comment = False
                    rest = rest[end + 2:]
            else:
                start = rest.find("/*")
                if start < 0:
                    line += rest
                    rest = ""
                else:
                    line += rest[:start] + " "
                    in_comment = True
                    rest = rest[start + 2:]

        # join continuations
        line = line.rstrip()
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        statement = (pending + line).strip()
        pending = ""
        if not statement:
            continue

        if depth == 1 and CELL_PATTERN.match(statement):
            return
        yield depth, statement

        bare = QUOTED_PATTERN.sub("", statement)
        depth += bare.count("{") - bare.count("}")
        if depth < 0:
            raise KitError(f"{source}: unbalanced braces in the library header")
        if depth == 0 and "}" in bare:
            return


def read_liberty_header(path: str | os.PathLike | TextIO) -> LibertyHeader:
    if hasattr(path, "readline"):
        source = str(getattr(path, "name", "<stream>"))
        return parse_header(path, source)
    source = str(path)
    try:
        with open(path, encoding="utf-8") as handle:
            return parse_header(handle, source)
    except OSError as error:
        raise KitError(f"{source}: cannot read Liberty file ({error.strerror})") from error


def parse_header(handle: TextIO, source: str) -> LibertyHeader:
    library = None
    values = {}

    for depth, statement in header_statements(handle, source):
        if depth == 0:
            match = LIBRARY_PATTERN.match(statement)
            if match is None:
                break
            library = match.group(1)
            continue
        if depth != 1 or library is None:
            continue

        name = NAME_PATTERN.match(statement)
        if name is None or name.group(1) not in REQUIRED:
            continue
        attribute = name.group(1)
        if attribute in values:
            raise KitError(f"{source}: attribute {attribute} is given twice")
        values[attribute] = parse_attribute(attribute, statement, source)

    if library is None:
        raise KitError(f"{source}: no library group")
    missing = [attribute for attribute in REQUIRED if attribute not in values]
    if missing:
        raise KitError(f"{source}: library header lacks attribute {', '.join(missing)}")

    # threshold ranges
    for attribute in THRESHOLDS:
        if not 0.0 <= values[attribute] <= 100.0:
            raise KitError(f"{source}: attribute {attribute} = {values[attribute]} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if values[lower] >= values[upper]:
            raise KitError(f"{source}: attribute {lower} = {values[lower]} is not below {upper} = {values[upper]}")

    return LibertyHeader(source=source, library=library, **values)


def parse_attribute(attribute: str, statement: str, source: str):
    if attribute == LOAD_ATTRIBUTE:
        match = LOAD_PATTERN.match(statement)
        count = parse_number(match.group(1)) if match else None
        if count is None:
            raise KitError(f"{source}: attribute {attribute} does not parse: {statement}")
        load_unit = (count, match.group(2).lower())
        try:
            capacitance_unit_farads(load_unit)
        except KitError as error:
            raise KitError(f"{source}: attribute {attribute}: {error}") from error
        return load_unit

    match = SIMPLE_PATTERN.match(statement)
    if match is None:
        raise KitError(f"{source}: attribute {attribute} does not parse: {statement}")
    text = match.group(2) if match.group(2) is not None else match.group(3).strip()

    if attribute in NUMBER_ATTRIBUTES:
        value = parse_number(text)
        if value is None:
            raise KitError(f"{source}: attribute {attribute} is not a number: {text!r}")
        return value
    if attribute == "time_unit":
        try:
            time_unit_seconds(text)
        except KitError as error:
            raise KitError(f"{source}: attribute {attribute}: {error}") from error
    if not text:
        raise KitError(f"{source}: attribute {attribute} is empty")
    return text


# LEF SIZES

def read_lef_sizes(path: str | os.PathLike, cells) -> dict[str, tuple[float, float]]:
    wanted = set(cells)
    sizes = {}
    macro = None

    try:
        handle = open(path, encoding="utf-8")
    except OSError as error:
        raise KitError(f"{path}: cannot read LEF file ({error.strerror})") from error
    with handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) >= 2:
                macro = words[1]
            elif words[0] == "END" and len(words) >= 2 and words[1] == macro:
                macro = None
            elif words[0] == "SIZE" and macro in wanted:
                sizes[macro] = parse_size(words, macro, path)

    missing = sorted(wanted - set(sizes))
    if missing:
        raise KitError(f"{path}: no MACRO with a SIZE for cell {', '.join(missing)}")
    return sizes


def parse_size(words: list[str], macro: str, path) -> tuple[float, float]:
    # SIZE w BY h ;
    if len(words) < 4 or words[2] != "BY":
        raise KitError(f"{path}: SIZE of cell {macro} does not parse: {' '.join(words)}")
    width = parse_number(words[1])
    height = parse_number(words[3].rstrip(";"))
    if width is None or height is None or width <= 0 or height <= 0:
        raise KitError(f"{path}: SIZE of cell {macro} is not two positive numbers: {' '.join(words)}")
    return width, height


def cell_area(path: str | os.PathLike, name: str) -> float:
    width, height = read_lef_sizes(path, [name])[name]
    return width * height


# CORNER HEADER

MODEL_PARAMETERS = (
    ("MC_MM_SWITCH", 0),
    ("MC_PR_SWITCH", 0),
    ("corner_factor", 1),
    ("process_mc_factor", 1),
    ("mismatch_factor", 1),
)
MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


def spice_number(value: float) -> str:
    return f"{float(value):.12g}"


def corner_header(corner_name: str, temp_c: float, vdd: float, kit: str = "sky130hd", seed: int = 1) -> str:
    if not corner_name or any(character in corner_name for character in "\r\n"):
        raise KitError(f"corner name {corner_name!r} must be one non-empty line")
    if not math.isfinite(temp_c):
        raise KitError(f"corner {corner_name}: temperature {temp_c!r} is not finite")
    if not math.isfinite(vdd) or vdd <= 0:
        raise KitError(f"corner {corner_name}: supply {vdd!r} is not a positive number")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise KitError(f"corner {corner_name}: seed {seed!r} is not a non-negative integer")

    models = kit_paths(kit).models
    lines = [f"* {corner_name}"]
    lines += [f".param {name}={value}" for name, value in MODEL_PARAMETERS]

    for relative in MODEL_FILES:
        path = models / relative
        if not path.is_file():
            raise KitError(f"{path}: model file is missing from kit {kit}")
        lines.append(f'.include "{path.resolve()}"')

    lines += [
        f".option seed={seed}",
        f".temp {spice_number(temp_c)}",
        f".param vdd={spice_number(vdd)}",
    ]
    return "\n".join(lines) + "\n"
