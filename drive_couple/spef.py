from dataclasses import dataclass
from datetime import datetime, timezone

VERSION = "0.1.0"
ROLES = ("victim", "aggressor")  # the lines of a coupled pair, in the order their nets are written


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    direction: str  # I or O
    cell: str

    @property
    def name(self):
        return f"{self.instance}:{self.pin}"


@dataclass(frozen=True)
class Placement:
    """Where a line of a pair sits in a design: the net's name, its driver pin and its load pin."""

    net: str
    driver: Pin
    load: Pin


def cap_text(ff):
    return f"{ff:.9g}"


def res_text(ohm):
    return f"{ohm:.9g}"


def header(design, date=None):
    date = date or datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S %Y")
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{date}"',
        '*VENDOR "drive_couple"',
        '*PROGRAM "drive_couple"',
        f'*VERSION "{VERSION}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]


def node_name(pair, node, placements):
    placement = placements[node.role]
    if node.index == 0:
        return placement.driver.name
    if node.index == pair.sections:
        return placement.load.name
    return f"{placement.net}:{node.index}"


def d_net(pair, role, placements):
    """One *D_NET. A coupling capacitance is listed under both of its nets, because
    OpenSTA counts it only on the nets that list it."""
    placement = placements[role]
    ground = [(node, value) for node, value in pair.ground if node.role == role]
    coupling = []
    for a, b, value in pair.coupling:
        if a.role == role:
            coupling.append((a, b, value))
        elif b.role == role:
            coupling.append((b, a, value))
    total = sum(value for _, value in ground) + sum(value for _, _, value in coupling)

    lines = [f"*D_NET {placement.net} {cap_text(total)}", "*CONN"]
    for pin in (placement.driver, placement.load):
        lines.append(f"*I {pin.name} {pin.direction} *D {pin.cell}")
    lines.append("*CAP")
    number = 0
    for node, value in ground:
        number += 1
        lines.append(f"{number} {node_name(pair, node, placements)} {cap_text(value)}")
    for own, other, value in coupling:
        number += 1
        lines.append(f"{number} {node_name(pair, own, placements)} {node_name(pair, other, placements)} "
                     f"{cap_text(value)}")
    lines.append("*RES")
    number = 0
    for a, b, ohm in pair.resistors:
        if a.role == role:
            number += 1
            lines.append(f"{number} {node_name(pair, a, placements)} {node_name(pair, b, placements)} "
                         f"{res_text(ohm)}")
    lines += ["*END", ""]
    return lines


def spef_text(design, placed, date=None):
    """SPEF of one or more coupled pairs; placed is a list of (CoupledPair, {role: Placement})."""
    lines = header(design, date)
    nets = set()
    for pair, placements in placed:
        if set(placements) != set(ROLES):
            raise SpefError(f"{pair.structure}: placements must name exactly {', '.join(ROLES)}")
        for role in ROLES:
            net = placements[role].net
            if net in nets:
                raise SpefError(f"{pair.structure}: net {net} is written twice")
            nets.add(net)
            lines += d_net(pair, role, placements)
    return "\n".join(lines)


def line_net(line, placement):
    """One *D_NET of an isolated line's ladder (a LineLadder), its ends on the placement's pins."""

    def name(index):
        if index == 0:
            return placement.driver.name
        if index == line.sections:
            return placement.load.name
        return f"{placement.net}:{index}"

    lines = [f"*D_NET {placement.net} {cap_text(line.ground_ff())}", "*CONN"]
    for pin in (placement.driver, placement.load):
        lines.append(f"*I {pin.name} {pin.direction} *D {pin.cell}")
    lines.append("*CAP")
    for number, (index, value) in enumerate(line.ground, start=1):
        lines.append(f"{number} {name(index)} {cap_text(value)}")
    lines.append("*RES")
    for number, (a, b, ohm) in enumerate(line.resistors, start=1):
        lines.append(f"{number} {name(a)} {name(b)} {res_text(ohm)}")
    lines += ["*END", ""]
    return lines
