from string import Template

from drive_couple.cells.characterize import DECKS, EDGES, CellSpec, Timeline, instance_nodes, subckt_ports
from drive_couple.spice import measure
from drive_couple.spice.runner import Job
from drive_couple.wires.ladder import pi_ladder, spice_subckt
from drive_couple.wires.sweep import DRIVER, WireError

START = 50e-12
STEP = 10e-12  # 5 and 20 ps moved the worst change at 150 C by under 0.001 points against 1 ps
STOP = 1.5e-9


def inverter(name, cell, pins):
    return f"x{name} {' '.join(instance_nodes(cell, pins, 'supply'))} {DRIVER}"


def tag(structure, sections, edge):
    return f"{structure.name}_k{sections}_{edge[0]}"


def ladder_job(structures, caps, resistances, sections, corner, header, netlist, vdd, input_slew_ns, thresholds):
    """Far-end delay of each structure's victim line at sections and at twice as many, with the
    delay and slew thresholds of the kit's Liberty."""
    cell = CellSpec(DRIVER, {"Y": "!A"}, ["A"], subckt_ports(netlist, DRIVER), None)
    doubled = 2 * sections
    timeline = Timeline(START, thresholds.ramp(input_slew_ns * 1e-9), 0.0)
    subckts, instances, saves = [], [], []
    for structure in structures:
        for count in (sections, doubled):
            pair = pi_ladder(structure.name, caps[structure.name], resistances[structure.name], count)
            subckts.append(spice_subckt(pair, f"{structure.name}_k{count}"))
            for edge in EDGES:
                name = tag(structure, count, edge)
                nodes = {role: (f"{role}_near_{name}", f"{role}_far_{name}") for role in ("victim", "aggressor")}
                instances += [
                    f"vin_{name} in_{name} 0 pwl({timeline.edge(edge, vdd)})",
                    inverter(f"drive_victim_{name}", cell, {"A": f"in_{name}", "Y": nodes["victim"][0]}),
                    inverter(f"hold_aggressor_{name}", cell, {"A": "supply", "Y": nodes["aggressor"][0]}),
                    f"xline_{name} {nodes['victim'][0]} {nodes['victim'][1]} "
                    f"{nodes['aggressor'][0]} {nodes['aggressor'][1]} {structure.name}_k{count}",
                    inverter(f"receive_victim_{name}", cell, {"A": nodes["victim"][1], "Y": f"out_{name}"}),
                    inverter(f"receive_aggressor_{name}", cell, {"A": nodes["aggressor"][1], "Y": f"quiet_{name}"}),
                ]
                saves += [f"v(in_{name})", f"v({nodes['victim'][1]})"]
    template = Template((DECKS / "wire_ladder.sp").read_text())

    def deck(attempt):
        return template.substitute(corner=corner, sections=sections, doubled=doubled, header=header,
                                   netlist=netlist, subckts="".join(subckts), vdd=f"{vdd:g}",
                                   instances="\n".join(instances), step=f"{STEP:.3g}", stop=f"{STOP:.3g}",
                                   saves=" ".join(saves))

    def read(plot):
        time = plot.vector("time")
        delays = {}
        for structure in structures:
            for count in (sections, doubled):
                for edge in EDGES:
                    name = tag(structure, count, edge)
                    out_edge = "fall" if edge == "rise" else "rise"
                    far = plot.vector(f"v(victim_far_{name})")
                    start = plot.vector(f"v(in_{name})")
                    delays[(structure.name, count, edge)] = measure.delay(
                        time, start, far, vdd, edge, out_edge, input_pct=thresholds.input_pct(edge),
                        output_pct=thresholds.output_pct(out_edge))
        return delays

    return Job(name=f"wire_ladder_{corner}", point=f"ladder of {len(structures)} structures at {sections} and "
               f"{doubled} sections at {corner}", deck=deck, measure=read, attempts=1)


def checked_lines(sweep, caps):
    """The longest line pair of each layer with the most capacitance on its victim line. The
    resistance is the same for a layer and length, so it has that layer's largest RC."""
    chosen = {}
    for structure in sweep.longest():
        best = chosen.get(structure.layer.name)
        if best is None or caps[structure.name].total_ff("victim") > caps[best.name].total_ff("victim"):
            chosen[structure.layer.name] = structure
    return [chosen[name] for name in sorted(chosen)]


def ladder_changes(delays, structures, sections):
    """Change of each far-end delay when the sections double, in percent of the finer ladder's delay."""
    changes = {}
    for structure in structures:
        for edge in EDGES:
            coarse = delays[(structure.name, sections, edge)]
            fine = delays[(structure.name, 2 * sections, edge)]
            if not fine > 0:
                raise WireError(f"{structure.name} {edge}: far-end delay {fine} s is not positive")
            changes[f"{structure.name}/{edge}"] = abs(coarse - fine) / fine * 100.0
    return changes
