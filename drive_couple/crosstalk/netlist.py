from dataclasses import dataclass

from drive_couple.cells.characterize import POWER_PINS

SUPPLY = "supply"
VICTIM_INPUT = "vin"
AGGRESSOR_INPUT = "ain"
AGGRESSOR_NEAR = "an"
AGGRESSOR_FAR = "af"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Views:
    """A path's cells and nets at one corner, as SPICE."""

    ports: dict  # cell -> its subcircuit's ports in order
    includes: tuple  # the cells' netlist files
    pair: str  # subcircuit of the coupled line pair: victim_near victim_far aggressor_near aggressor_far
    line: str  # subcircuit of the isolated line of the other nets: near far
    subckts: str  # text of both


def near(index):
    return f"n{index}"


def far(index):
    return f"n{index}f"


def instance(name, cell, ports, pins):
    """One cell instance with its signal pins on the nodes given and its power pins on the rails."""
    nodes = []
    for port in ports:
        if port in pins:
            nodes.append(pins[port])
        elif POWER_PINS.get(port) == "supply":
            nodes.append(SUPPLY)
        elif POWER_PINS.get(port) == "ground":
            nodes.append("0")
        else:
            raise NetlistError(f"{cell}: port {port} is neither a pin of the arc nor a supply")
    unknown = set(pins) - set(ports)
    if unknown:
        raise NetlistError(f"{cell}: pins {sorted(unknown)} are not ports of its subcircuit")
    return f"x{name} {' '.join(nodes)} {cell}"


def stage_pins(stage, ports, input_node, output_node, tag):
    pins = {pin: SUPPLY if level else "0" for pin, level in stage.sides}
    pins[stage.arc] = input_node
    for port in ports:
        if port not in pins and port != stage.output and port not in POWER_PINS:
            pins[port] = f"open_{tag}_{port}"  # an output that the arc does not use
    pins[stage.output] = output_node
    return pins


def cell_ports(views, cell):
    if cell not in views.ports:
        raise NetlistError(f"no netlist for {cell}")
    return views.ports[cell]


def circuit(path, views, first, victim_source, aggressor_source):
    """The path's chain from stage first to its last load, with the coupled net beside the aggressor
    line. The victim source drives the input of stage first and the aggressor source the input of
    the aggressor driver, each a SPICE source value (a pwl ramp or a level)."""
    coupled = path.coupled.stage
    if not 0 <= first <= coupled:
        raise NetlistError(f"{path.name}: the chain must start at or before the coupled stage {coupled + 1}")
    last = len(path.chain) - 1
    lines = [f"v{VICTIM_INPUT} {VICTIM_INPUT} 0 {victim_source}",
             f"v{AGGRESSOR_INPUT} {AGGRESSOR_INPUT} 0 {aggressor_source}"]

    # VICTIM CHAIN
    for index in range(first, last + 1):
        stage = path.chain[index]
        ports = cell_ports(views, stage.cell)
        input_node = VICTIM_INPUT if index == first else far(index - 1)
        lines.append(instance(f"stage{index}", stage.cell, ports,
                              stage_pins(stage, ports, input_node, near(index), f"stage{index}")))
        if index == last:
            lines.append(f"cload {near(index)} 0 {path.last_load_ff:.9g}f")
        elif index == coupled:
            lines.append(f"xpair {near(index)} {far(index)} {AGGRESSOR_NEAR} {AGGRESSOR_FAR} {views.pair}")
        else:
            lines.append(f"xnet{index} {near(index)} {far(index)} {views.line}")

    # AGGRESSOR
    for name, stage, input_node, output_node in (
            ("aggressor_driver", path.coupled.driver, AGGRESSOR_INPUT, AGGRESSOR_NEAR),
            ("aggressor_receiver", path.coupled.receiver, AGGRESSOR_FAR, "ar")):
        ports = cell_ports(views, stage.cell)
        lines.append(instance(name, stage.cell, ports, stage_pins(stage, ports, input_node, output_node, name)))
    return lines


def probes(path):
    """The nodes that the crosstalk measurements read: the victim input, the coupled net at both
    ends, the output of the stage after its receiver and the aggressor line's ends."""
    coupled = path.coupled.stage
    return {
        "input": VICTIM_INPUT,
        "driver_output": near(coupled),
        "receiver_input": far(coupled),
        "after_receiver": near(coupled + 2),
        "aggressor_input": AGGRESSOR_INPUT,
        "aggressor_near": AGGRESSOR_NEAR,
        "aggressor_far": AGGRESSOR_FAR,
    }
