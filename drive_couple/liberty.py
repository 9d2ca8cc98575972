import math
from dataclasses import dataclass

HEADER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
SUPPLY_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)
EXTRAPOLATION_NOTE = (
    "This corner lies beyond the temperature range of the device models, "
    "so every table here extrapolates them."
)
IMMUNE_NOTE = (
    "A noise immunity equal to the supply voltage marks a glitch as deep as the supply "
    "that leaves the output short of half the supply."
)
HELD_LEVELS = {"high": "high", "low": "low"}  # held input level: Liberty group suffix
NOISE_TEMPLATES = (
    ("noise_lut_template", "noise", ("input_noise_width", "total_output_net_capacitance")),
    ("propagation_lut_template", "propagation",
     ("input_noise_width", "input_noise_height", "total_output_net_capacitance")),
)


class LibertyError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    temperature: float
    voltage: float
    process: float = 1.0
    extrapolated: bool = False


def number(value):
    return f"{value:.7g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quoted=False):
        text = f'"{value}"' if quoted else value
        self.line(f"{name} : {text};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, indexes, values):
        lines = table_rows(kind, indexes, values)
        self.open(f"{kind} ({template})")
        for number_, index in enumerate(indexes, start=1):
            self.line(f"index_{number_} ({row(index)});")
        self.line("values ( \\")
        for number_, line in enumerate(lines):
            end = ", \\" if number_ + 1 < len(lines) else " \\"
            self.line("  " + row(line) + end)
        self.line(");")
        self.close()


def table_rows(kind, indexes, values):
    """The rows of a table over its last index, index_1 varying slowest."""
    try:
        if len(values) != len(indexes[0]):
            raise LibertyError(f"{kind}: table shape does not match its index")
        if len(indexes) == 1:
            return [list(values)]
        return [line for part in values for line in table_rows(kind, indexes[1:], part)]
    except TypeError:
        raise LibertyError(f"{kind}: table shape does not match its index") from None


def template_names(cells):
    shapes = set()
    for cell in cells:
        for group in cell["groups"]:
            shapes.add((len(group["slews"]), len(group["loads"])))
    return sorted(shapes)


# NOISE TABLES

def rising_index(label, index):
    try:
        values = [float(value) for value in index]
    except (TypeError, ValueError):
        raise LibertyError(f"{label}: index is not a list of numbers") from None
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise LibertyError(f"{label}: index needs at least 2 finite points, not {index!r}")
    if any(after <= before for before, after in zip(values, values[1:])):
        raise LibertyError(f"{label}: index does not rise: {index!r}")
    return values


def table_values(kind, indexes, values, lowest):
    rows = table_rows(kind, indexes, values)
    for line in rows:
        for value in line:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"{kind}: value {value!r} is not a finite number")
            if value < lowest:
                raise LibertyError(f"{kind}: value {value!r} is below {lowest}")
    return values


def immunity_values(kind, indexes, tables, supply):
    immunity = table_values(kind, indexes, tables["immunity"], 0.0)
    immune = table_rows(f"{kind} immune", indexes, tables["immune"])
    for flags, line in zip(immune, table_rows(kind, indexes, immunity)):
        for flag, value in zip(flags, line):
            if not isinstance(flag, bool):
                raise LibertyError(f"{kind}: immune flag {flag!r} is not true or false")
            if flag and number(value) != number(supply):
                raise LibertyError(f"{kind}: immune point has immunity {value!r} V, not the supply {supply} V")
            if not flag and not 0.0 < float(number(value)) < float(number(supply)):
                raise LibertyError(f"{kind}: immunity {value!r} V is not between 0 and the supply {supply} V")
    return immunity


def checked_noise(cell, entry, supply):
    """The six noise tables of one receiver pin, as (group, template, indexes, values). Each held level
    has its own width and height index, and both share the loads."""
    missing = [key for key in ("pin", "output", "when", "loads", *HELD_LEVELS) if key not in entry]
    missing += [f"{level} {key}" for level in HELD_LEVELS if level in entry
                for key in ("widths", "heights", "height", "width", "immunity", "immune") if key not in entry[level]]
    if missing:
        raise LibertyError(f"{cell}: noise entry lacks {', '.join(missing)}")
    label = f'{cell} {entry["pin"]} to {entry["output"]}'
    loads = rising_index(f"{label} loads", entry["loads"])

    tables = []
    for level, suffix in HELD_LEVELS.items():
        widths, heights = (rising_index(f"{label} held {level} {key}", entry[level][key])
                           for key in ("widths", "heights"))
        noise = f"noise_{len(widths)}x{len(loads)}"
        propagation = f"propagation_{len(widths)}x{len(heights)}x{len(loads)}"
        kind = f"noise_immunity_{suffix}"
        tables.append((kind, noise, [widths, loads],
                       immunity_values(f"{label} {kind}", [widths, loads], entry[level], supply)))
        for figure in ("height", "width"):
            kind = f"propagated_noise_{figure}_{suffix}"
            tables.append((kind, propagation, [widths, heights, loads],
                           table_values(f"{label} {kind}", [widths, heights, loads], entry[level][figure], 0.0)))
    return {"pin": entry["pin"], "output": entry["output"], "when": entry["when"], "tables": tables}


def matched_noise(cell, entries):
    """Each written timing group's noise entry, by the group's id."""
    matched = {}
    for entry in entries:
        label = f'{cell["cell"]}: noise of {entry["pin"]} to {entry["output"]}' + (
            f' when "{entry["when"]}"' if entry["when"] else "")
        groups = [group for group in cell["groups"] if (group["related_pin"], group["output"], group["when"]) == (
            entry["pin"], entry["output"], entry["when"])]
        written = [group for group in groups if not group.get("left_out")]
        if len(written) != 1:
            reason = "its arc is left out of the library" if groups and not written else (
                f"{len(written)} timing groups match it, not exactly one")
            raise LibertyError(f"{label}: {reason}")
        if id(written[0]) in matched:
            raise LibertyError(f"{label}: the timing group has noise tables already")
        matched[id(written[0])] = entry
    return matched


def write_library(path, name, header, corner, cells, areas, provenance):
    """Writes one Liberty library for one corner from characterized cells."""
    if not cells:
        raise LibertyError(f"{name}: no cell to write")
    noise = [[checked_noise(cell["cell"], entry, corner.voltage) for entry in cell.get("noise", [])]
             for cell in cells]
    out = Writer()
    for text in provenance:
        out.line(f"/* {text} */")
    if corner.extrapolated:
        out.line(f"/* {corner.name}: {EXTRAPOLATION_NOTE} */")
    out.open(f'library ("{name}")')
    if corner.extrapolated:
        out.attribute("comment", f"{corner.name}: {EXTRAPOLATION_NOTE}", quoted=True)
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", header["time_unit"], quoted=True)
    out.attribute("voltage_unit", header["voltage_unit"], quoted=True)
    out.attribute("current_unit", header["current_unit"], quoted=True)
    out.attribute("leakage_power_unit", header["leakage_power_unit"], quoted=True)
    out.attribute("pulling_resistance_unit", header["pulling_resistance_unit"], quoted=True)
    value, unit = header["capacitive_load_unit"]
    out.line(f'capacitive_load_unit ({number(value)}, "{unit}");')
    for attribute in HEADER_ATTRIBUTES:
        out.attribute(attribute, number(header[attribute]))
    out.attribute("nom_process", number(corner.process))
    out.attribute("nom_temperature", number(corner.temperature))
    out.attribute("nom_voltage", number(corner.voltage))
    out.attribute("default_operating_conditions", corner.name, quoted=True)
    out.attribute("default_max_transition", number(max(max(g["slews"]) for c in cells for g in c["groups"])))
    out.attribute("default_input_pin_cap", "0")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("default_inout_pin_cap", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_leakage_power_density", "0")
    out.line(f"voltage_map (VPWR, {number(corner.voltage)});")
    out.line(f"voltage_map (VPB, {number(corner.voltage)});")
    out.line("voltage_map (VGND, 0);")
    out.line("voltage_map (VNB, 0);")

    out.open(f'operating_conditions ("{corner.name}")')
    out.attribute("process", number(corner.process))
    out.attribute("temperature", number(corner.temperature))
    out.attribute("voltage", number(corner.voltage))
    out.attribute("tree_type", "balanced_tree", quoted=True)
    out.close()

    # TEMPLATES
    for slews, loads in template_names(cells):
        for group, prefix, variable in (("lu_table_template", "delay", "input_net_transition"),
                                        ("power_lut_template", "energy", "input_transition_time")):
            out.open(f"{group} ({prefix}_{slews}x{loads})")
            out.attribute("variable_1", variable)
            out.attribute("variable_2", "total_output_net_capacitance")
            out.line(f"index_1 ({row(range(1, slews + 1))});")
            out.line(f"index_2 ({row(range(1, loads + 1))});")
            out.close()
    shapes = {template: [len(index) for index in indexes]
              for entries in noise for entry in entries for _, template, indexes, _ in entry["tables"]}
    for group, prefix, variables in NOISE_TEMPLATES:
        for template in sorted(template for template in shapes if template.startswith(f"{prefix}_")):
            out.open(f"{group} ({template})")
            for number_, variable in enumerate(variables, start=1):
                out.attribute(f"variable_{number_}", variable)
            for number_, count in enumerate(shapes[template], start=1):
                out.line(f"index_{number_} ({row(range(1, count + 1))});")
            out.close()

    noted = False
    for cell, entries in zip(cells, noise):
        if entries and not noted:
            out.line(f"/* {IMMUNE_NOTE} */")
            noted = True
        write_cell(out, cell, areas[cell["cell"]], entries)
    out.close()
    text = "\n".join(out.lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def write_cell(out, cell, area, noise=()):
    matched = matched_noise(cell, noise)
    out.open(f'cell ("{cell["cell"]}")')
    out.attribute("area", number(area))
    leakages = [entry["value"] for entry in cell["leakage"]]
    out.attribute("cell_leakage_power", number(sum(leakages) / len(leakages)))
    for entry in cell["leakage"]:
        out.open("leakage_power ()")
        out.attribute("value", number(entry["value"]))
        out.attribute("when", entry["when"], quoted=True)
        out.close()
    for pin, kind, bias in SUPPLY_PINS:
        out.open(f'pg_pin ("{pin}")')
        out.attribute("pg_type", kind)
        out.attribute("voltage_name", pin, quoted=True)
        if bias:
            out.attribute("related_bias_pin", bias, quoted=True)
        else:
            out.attribute("physical_connection", "device_layer", quoted=True)
        out.close()
    for pin in cell["inputs"]:
        figures = cell["pins"][pin]
        out.open(f'pin ("{pin}")')
        out.attribute("direction", "input")
        out.attribute("related_power_pin", "VPWR", quoted=True)
        out.attribute("related_ground_pin", "VGND", quoted=True)
        out.attribute("capacitance", number(figures["capacitance"]))
        out.attribute("rise_capacitance", number(figures["rise_capacitance"]))
        out.attribute("fall_capacitance", number(figures["fall_capacitance"]))
        out.attribute("max_transition", number(max(g["slews"][-1] for g in cell["groups"] if g["related_pin"] == pin)))
        out.close()

    for output in cell["outputs"]:
        write_output(out, output, [group for group in cell["groups"] if group["output"] == output["pin"]], matched)
    out.close()


def write_output(out, output, characterized, noise):
    if not characterized:
        raise LibertyError(f'output {output["pin"]} has no characterized arc')
    groups = [group for group in characterized if not group.get("left_out")]
    out.open(f'pin ("{output["pin"]}")')
    out.attribute("direction", "output")
    out.attribute("function", output["function"], quoted=True)
    out.attribute("related_power_pin", "VPWR", quoted=True)
    out.attribute("related_ground_pin", "VGND", quoted=True)
    out.attribute("power_down_function", "(!VPWR + VGND)", quoted=True)
    out.attribute("max_capacitance", number(min(g["loads"][-1] for g in characterized)))
    for group in groups:
        shape = f'{len(group["slews"])}x{len(group["loads"])}'
        out.open("internal_power ()")
        out.attribute("related_pin", group["related_pin"], quoted=True)
        if group["when"]:
            out.attribute("when", group["when"], quoted=True)
        out.table("rise_power", f"energy_{shape}", [group["slews"], group["loads"]], group["rise_power"])
        out.table("fall_power", f"energy_{shape}", [group["slews"], group["loads"]], group["fall_power"])
        out.close()
    for group in groups:
        shape = f'{len(group["slews"])}x{len(group["loads"])}'
        out.open("timing ()")
        out.attribute("related_pin", group["related_pin"], quoted=True)
        out.attribute("timing_sense", group["sense"])
        out.attribute("timing_type", "combinational")
        if group["when"]:
            out.attribute("when", group["when"], quoted=True)
            out.attribute("sdf_cond", group["sdf_cond"], quoted=True)
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            out.table(kind, f"delay_{shape}", [group["slews"], group["loads"]], group[kind])
        if id(group) in noise:
            for kind, template, indexes, values in noise[id(group)]["tables"]:
                out.table(kind, template, indexes, values)
        out.close()
    out.close()
