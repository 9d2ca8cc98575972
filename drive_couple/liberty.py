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

    def table(self, kind, template, slews, loads, values):
        if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
            raise LibertyError(f"{kind}: table shape does not match its index")
        self.open(f"{kind} ({template})")
        self.line(f"index_1 ({row(slews)});")
        self.line(f"index_2 ({row(loads)});")
        self.line("values ( \\")
        for number_, line in enumerate(values):
            end = ", \\" if number_ + 1 < len(values) else " \\"
            self.line("  " + row(line) + end)
        self.line(");")
        self.close()


def template_names(cells):
    shapes = set()
    for cell in cells:
        for group in cell["groups"]:
            shapes.add((len(group["slews"]), len(group["loads"])))
    return sorted(shapes)


def write_library(path, name, header, corner, cells, areas, provenance):
    """Writes one Liberty library for one corner from characterized cells."""
    if not cells:
        raise LibertyError(f"{name}: no cell to write")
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

    for cell in cells:
        write_cell(out, cell, areas[cell["cell"]])
    out.close()
    text = "\n".join(out.lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def write_cell(out, cell, area):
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
        write_output(out, output, [group for group in cell["groups"] if group["output"] == output["pin"]])
    out.close()


def write_output(out, output, characterized):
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
        out.table("rise_power", f"energy_{shape}", group["slews"], group["loads"], group["rise_power"])
        out.table("fall_power", f"energy_{shape}", group["slews"], group["loads"], group["fall_power"])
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
            out.table(kind, f"delay_{shape}", group["slews"], group["loads"], group[kind])
        out.close()
    out.close()
