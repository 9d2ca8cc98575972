import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from drive_couple.cells.logic import arc_states, state_condition, truth_states
from drive_couple.spice import measure
from drive_couple.spice.runner import Job, Part, Session, part_marks

DECKS = Path(__file__).resolve().parents[2] / "decks"
POWER_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
EDGES = ("rise", "fall")
KINDS = ("delay", "transition")
KEY_DIGITS = 9


class CharacterizationError(RuntimeError):
    pass


def key(value):
    return round(float(value), KEY_DIGITS)


def subckt_ports(netlist_path, cell):
    text = Path(netlist_path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterizationError(f"{netlist_path}: no subcircuit {cell}")
    return match.group(1).split()


@dataclass
class Thresholds:
    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def input_pct(self, edge):
        return self.delay_in_rise if edge == "rise" else self.delay_in_fall

    def output_pct(self, edge):
        return self.delay_out_rise if edge == "rise" else self.delay_out_fall

    def ramp(self, slew):
        """Full 0 to 100% time of the straight ramp whose threshold-to-threshold time is the index value."""
        share = (self.slew_upper_rise - self.slew_lower_rise) / 100.0
        return slew / self.slew_derate / share


@dataclass
class CellSpec:
    name: str
    outputs: dict  # output pin -> Liberty function, in port order
    inputs: list
    ports: list
    max_load: float  # pF

    def measured(self, state):
        """The output that an arc state drives: its own, or the cell's only one."""
        if state.output:
            if state.output not in self.outputs:
                raise CharacterizationError(f"{self.name}: arc {state.label} names {state.output}, "
                                            f"which is not an output of {sorted(self.outputs)}")
            return state.output
        if len(self.outputs) != 1:
            raise CharacterizationError(f"{self.name}: arc {state.label} names no output of {sorted(self.outputs)}")
        return next(iter(self.outputs))

    def states(self):
        """Arc states of every output; a cell with more than one output names it in each state."""
        named = len(self.outputs) > 1
        return [state for output, function in self.outputs.items()
                for state in arc_states(function, self.inputs, output if named else "")]


@dataclass
class ArcData:
    state: object
    points: dict = field(default_factory=dict)  # (slew, load) -> {edge: {figure: value}}
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    misses: list = field(default_factory=list)  # between-point probes past the arc limit
    worst: dict = None  # the probe nearest its limit


def geometric(low, high, count):
    return [key(value) for value in np.geomspace(low, high, count)]


def midpoints(values):
    return [key((a + b) / 2) for a, b in zip(values[:-1], values[1:])]


# DECKS

def instance_nodes(spec, pins, supply):
    """Nodes of one instance in port order, from a node for every signal pin and the supply node."""
    nodes = []
    for port in spec.ports:
        if port in pins:
            nodes.append(pins[port])
        elif POWER_PINS.get(port) == "supply":
            nodes.append(supply)
        elif POWER_PINS.get(port) == "ground":
            nodes.append("0")
        else:
            raise CharacterizationError(f"{spec.name}: port {port} is neither a pin nor a supply")
    return nodes


def instance_lines(spec, state, loads, timeline, vdd):
    """Two instances a load, one for each input edge, so that each edge starts from the DC state.
    An output that the arc does not drive is left open."""
    lines = []
    sides = dict(state.sides)
    measured = spec.measured(state)
    for number, load in enumerate(loads):
        for input_edge in EDGES:
            tag = f"{number}{input_edge[0]}"
            pins = {name: "side_high" if level else "side_low" for name, level in sides.items()}
            pins.update({output: f"open{tag}_{output}" for output in spec.outputs})
            pins.update({state.pin: f"in{tag}", measured: f"out{tag}"})
            nodes = instance_nodes(spec, pins, f"supply{tag}")
            lines.append(f"vin{tag} in{tag} 0 pwl({timeline.edge(input_edge, vdd)})")
            lines.append(f"vdd{tag} supply{tag} 0 {vdd}")
            lines.append(f"x{tag} {' '.join(nodes)} {spec.name}")
            lines.append(f"cload{tag} out{tag} 0 {load:.9g}p")
    return lines


def probes(loads):
    names = []
    for number in range(len(loads)):
        for input_edge in EDGES:
            tag = f"{number}{input_edge[0]}"
            names += [f"v(in{tag})", f"v(out{tag})", f"i(vdd{tag})", f"i(vin{tag})"]
    return names


STOP_PAST_END = 20e-12  # s, so that the window's end lies inside the data
SETTLE_BAND = 0.01  # share of the supply around the final rail that counts as settled


@dataclass
class Timeline:
    start: float  # s
    ramp: float
    hold: float

    @property
    def end(self):
        return self.start + self.ramp + self.hold

    @property
    def stop(self):
        return self.end + STOP_PAST_END

    def edge(self, input_edge, vdd):
        first, last = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        points = [(0.0, first), (self.start, first), (self.start + self.ramp, last)]
        return " ".join(f"{time:.12g} {level:.6g}" for time, level in points)


# The retry takes a five times smaller step and three times the settling time.
ATTEMPTS = ({"step": 50e-12, "stretch": 1.0}, {"step": 10e-12, "stretch": 3.0})


def hold_time(ramp, loads, max_load, stretch):
    # settling allowance: a fixed part plus one that grows with the heaviest load, since
    # every cell's largest table load is chosen to give about the same output transition
    return stretch * (1.5e-9 + 2.0 * ramp + 5e-9 * max(loads) / max_load)


# A stop after the first slew of a session: the settle time of the slew before, counted from
# the end of its ramp, with a margin. A slower ramp leaves its output less to do after the
# ramp ends, and the settle check catches a slew for which that does not hold.
SETTLE_MARGIN = 1.25
SETTLE_FLOOR = 100e-12  # s
START = 50e-12  # s, input ramp start


def arc_point(spec, state, slews, loads):
    slew_text = f"slew {slews[0]:g} ns" if len(slews) == 1 else f"slews {', '.join(f'{s:g}' for s in slews)} ns"
    return f"{spec.name} {state.label} {slew_text} loads {', '.join(f'{load:g}' for load in loads)} pF"


def arc_job(spec, state, slew, loads, header, netlist, vdd, thresholds, leakage, stage, attempts=ATTEMPTS,
            hold=None):
    """One slew in a deck of its own. A given hold (s) replaces the first attempt's."""
    ramp = thresholds.ramp(slew * 1e-9)
    timelines = [Timeline(START, ramp, hold_time(ramp, loads, spec.max_load, attempt["stretch"]))
                 for attempt in attempts]
    if hold is not None:
        timelines[0] = Timeline(START, ramp, hold)
    template = Template((DECKS / "arc.sp").read_text())
    name = f"{spec.name}_{state.label}_s{slew:g}_{stage}".replace(".", "p")
    used = {}

    def deck(attempt):
        timeline = used["timeline"] = timelines[attempt]
        return template.substitute(
            cell=spec.name, arc=state.label, slew_ns=f"{slew:g}", header=header, netlist=netlist,
            vdd=vdd, instances="\n".join(instance_lines(spec, state, loads, timeline, vdd)),
            step=f"{attempts[attempt]['step']:.3g}", stop=f"{timeline.stop:.12g}", saves=" ".join(probes(loads)),
        )

    def read(plot):
        return measure_arc(plot, spec, state, slew, loads, vdd, thresholds, used["timeline"], leakage)

    return Job(name=name, point=arc_point(spec, state, [slew], loads), deck=deck, measure=read,
               attempts=len(attempts))


def settle_lines(state, loads, vdd):
    """ngspice lines that leave in `late` the last sample at which any output lies outside the
    settle band around its final rail."""
    lines = []
    for number in range(len(loads)):
        for input_edge in EDGES:
            rail = vdd if output_edge(state, input_edge) == "rise" else 0.0
            term = f"(abs(v(out{number}{input_edge[0]}) - {rail:g}) gt {SETTLE_BAND * vdd:.6g})"
            lines.append(f"let band = band + {term}" if lines else f"let band = {term}")
    lines.append("let late = vecmax(time * (band gt 0))")
    return lines


def session_job(spec, state, slews, loads, header, netlist, vdd, thresholds, leakage, stage, holds=None):
    """Every slew of one arc state in one ngspice session, in rising order of slew. Without holds
    (s, one a slew), the first slew takes the settling allowance of a deck of its own and every
    later stop comes from the settle time of the slew before."""
    slews = list(slews)
    if slews != sorted(slews) or len(set(slews)) != len(slews):
        raise CharacterizationError(f"{spec.name} arc {state.label}: session slews must rise: {slews}")
    if holds is not None and len(holds) != len(slews):
        raise CharacterizationError(f"{spec.name} arc {state.label}: {len(holds)} holds for {len(slews)} slews")
    ramps = [thresholds.ramp(slew * 1e-9) for slew in slews]
    first = Timeline(START, ramps[0], hold_time(ramps[0], loads, spec.max_load, 1.0))
    name = f"{spec.name}_{state.label}_{stage}".replace(".", "p")
    parts = [Part(arc_point(spec, state, [slew], loads), f"{name}_s{slew:g}".replace(".", "p") + ".raw")
             for slew in slews]
    saves = " ".join(probes(loads))
    settle = settle_lines(state, loads, vdd)

    def transients():
        lines = []
        for number, (slew, ramp) in enumerate(zip(slews, ramps)):
            begin, end = part_marks(number, stop="stop")
            lines.append(begin)
            timeline = Timeline(START, ramp, 0.0)
            if number:
                for line in instance_lines(spec, state, loads, timeline, vdd):
                    if line.startswith("vin"):
                        source, _, _, wave = line.split(" ", 3)
                        lines.append(f"alter @{source}[pwl] = [ {wave[len('pwl('):-1]} ]")
            if holds is not None:
                lines.append(f"let stop = {Timeline(START, ramp, holds[number]).stop:.12g}")
            elif number == 0:
                lines.append(f"let stop = {first.stop:.12g}")
            else:
                lines += [
                    f"let hold = {SETTLE_MARGIN:g} * (late - {START + ramps[number - 1]:.12g})",
                    "if hold le 0",
                    f"let hold = {hold_time(ramp, loads, spec.max_load, 1.0):.12g}",
                    "end",
                    f"if hold lt {SETTLE_FLOOR:.6g}",
                    f"let hold = {SETTLE_FLOOR:.6g}",
                    "end",
                    f"let stop = {timeline.stop:.12g} + hold",
                ]
            lines.append(f"tran {ATTEMPTS[0]['step']:.3g} $&stop")
            lines += settle
            lines.append(f"write {parts[number].raw} {saves}")
            lines.append(end)
        return "\n".join(lines)

    def deck():
        template = Template((DECKS / "arc_session.sp").read_text())
        return template.substitute(
            cell=spec.name, arc=state.label, slews_ns=", ".join(f"{slew:g}" for slew in slews), header=header,
            netlist=netlist, vdd=vdd, instances="\n".join(instance_lines(spec, state, loads, first, vdd)),
            transients=transients(),
        )

    def read(number, plot):
        # the stop that ngspice took, which for a later slew it worked out itself
        hold = float(plot.vector("time")[-1]) - STOP_PAST_END - START - ramps[number]
        timeline = Timeline(START, ramps[number], hold)
        return measure_arc(plot, spec, state, slews[number], loads, vdd, thresholds, timeline, leakage)

    def retry(number):
        return arc_job(spec, state, slews[number], loads, header, netlist, vdd, thresholds, leakage,
                       f"{stage}_retry")

    return Session(name=name, point=arc_point(spec, state, slews, loads), deck=deck, parts=parts,
                   measure=read, retry=retry)


def output_edge(state, input_edge):
    if state.sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def settled_state(spec, state, input_edge):
    values = dict(state.sides)
    values[state.pin] = 1 if input_edge == "rise" else 0
    return state_condition({name: values[name] for name in spec.inputs})


def measure_arc(plot, spec, state, slew, loads, vdd, thresholds, timeline, leakage):
    time = plot.vector("time")
    results = {}
    begin, end = timeline.start, timeline.end
    for number, load in enumerate(loads):
        figures = {}
        for input_edge in EDGES:
            tag = f"{number}{input_edge[0]}"
            wave_in = plot.vector(f"v(in{tag})")
            wave_out = plot.vector(f"v(out{tag})")
            supply = plot.vector(f"i(vdd{tag})")
            source = plot.vector(f"i(vin{tag})")
            edge = output_edge(state, input_edge)
            inside = (time >= begin) & (time <= end)
            final = np.interp(end, time, wave_out)
            rail = vdd if edge == "rise" else 0.0
            if abs(final - rail) > SETTLE_BAND * vdd:
                raise measure.MeasurementError(
                    f"load {load:g} pF: output {edge} not settled at {end:.4g} s ({final:.4g} V)")
            in_level = thresholds.input_pct(input_edge) / 100 * vdd
            out_level = thresholds.output_pct(edge) / 100 * vdd
            t_in = measure.crossing(time, wave_in, in_level, input_edge, start=begin, stop=end)
            # a slow input can move the output past its threshold first, so the delay may be negative
            t_out = measure.crossing(time, wave_out, out_level, edge, start=begin, stop=end)
            if edge == "rise":
                lower, upper = thresholds.slew_lower_rise, thresholds.slew_upper_rise
            else:
                lower, upper = thresholds.slew_lower_fall, thresholds.slew_upper_fall
            transition = measure.transition(time[inside], wave_out[inside], vdd, edge, lower, upper) \
                / thresholds.slew_derate
            supplied = -measure.charge(time, supply, begin, end) * vdd
            # leakage comes from the DC run, because trapezoidal ringing on the supply
            # current makes any single sample of the quiet tail useless
            energy = supplied - leakage[settled_state(spec, state, input_edge)] * 1e-9 * (end - begin)
            if edge == "rise":
                # the load's share is the charge it took in the window, so that an output that has
                # not quite reached the rail at the stop does not leave its last charge in the cell
                energy -= load * 1e-12 * vdd * (final - np.interp(begin, time, wave_out))
            input_charge = -measure.charge(time, source, begin, end)
            if (input_charge > 0) != (input_edge == "rise"):
                raise measure.MeasurementError(
                    f"load {load:g} pF: input charge {input_charge:.3g} C has the wrong sign for a {input_edge}")
            figures[edge] = {
                "delay": (t_out - t_in) * 1e9,
                "transition": transition * 1e9,
                "energy": energy * 1e12,  # pJ
                "input_charge": abs(input_charge),
                "input_edge": input_edge,
            }
        results[key(load)] = figures
    return results


def leakage_job(spec, header, netlist, vdd, stage):
    states = truth_states(spec.inputs)
    lines = []
    for number, values in enumerate(states):
        pins = {name: "side_high" if level else "0" for name, level in values.items()}
        pins.update({output: f"out{number}_{output}" for output in spec.outputs})
        nodes = instance_nodes(spec, pins, f"supply{number}")
        lines.append(f"vdd{number} supply{number} 0 {vdd}")
        lines.append(f"x{number} {' '.join(nodes)} {spec.name}")
    lines.append(f"vhigh side_high 0 {vdd}")
    template = Template((DECKS / "leakage.sp").read_text())
    saves = " ".join(f"i(vdd{number})" for number in range(len(states)))

    def deck(attempt):
        return template.substitute(cell=spec.name, header=header, netlist=netlist,
                                   instances="\n".join(lines), saves=saves)

    def read(plot):
        values = []
        for number, state in enumerate(states):
            current = plot.vector(f"i(vdd{number})")
            power = -float(np.real(current[0])) * vdd * 1e9  # nW
            if not math.isfinite(power) or power <= 0:
                raise measure.MeasurementError(f"state {state_condition(state)}: leakage {power} nW is not positive")
            values.append((state_condition(state), power))
        return values

    return Job(name=f"{spec.name}_leakage_{stage}", point=f"{spec.name} leakage over {len(states)} states",
               deck=deck, measure=read, attempts=1)


# TABLE ACCURACY

def allowed_error(value, percent, floor_ns):
    return max(abs(value) * percent / 100.0, floor_ns)


def interpolate(slews, loads, table, slew, load):
    """Bilinear interpolation, as OpenSTA does inside a table."""
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j]
            + (1 - x) * y * table[i][j + 1] + x * y * table[i + 1][j + 1])


def table(data, edge, figure):
    return [[data.points[(slew, load)][edge][figure] for load in data.loads] for slew in data.slews]


def between_checks(data, percent, floor_ns):
    """Errors of the table at the midpoints of every interval, along each axis and at the centres."""
    slew_mids, load_mids = midpoints(data.slews), midpoints(data.loads)
    results = []
    for edge in EDGES:
        for figure in KINDS:
            grid = table(data, edge, figure)
            probes = [(s, l, None, j) for s in data.slews for j, l in enumerate(load_mids)]
            probes += [(s, l, i, None) for i, s in enumerate(slew_mids) for l in data.loads]
            probes += [(s, l, i, j) for i, s in enumerate(slew_mids) for j, l in enumerate(load_mids)]
            for slew, load, slew_interval, load_interval in probes:
                measured = data.points[(slew, load)][edge][figure]
                predicted = interpolate(data.slews, data.loads, grid, slew, load)
                limit = allowed_error(measured, percent, floor_ns)
                results.append({
                    "edge": edge, "figure": figure, "slew": slew, "load": load,
                    "slew_interval": slew_interval, "load_interval": load_interval,
                    "table": predicted, "ngspice": measured, "error": predicted - measured, "allowed": limit,
                })
    return results


# CELL

@dataclass
class Grid:
    slews: list  # ns
    loads: int
    min_load: float  # pF
    most_points: int
    rounds: int
    target_percent: float = 4.0  # refinement aims inside the arc limit, with a margin
    target_floor: float = 0.0015  # ns
    limit_percent: float = 5.0
    limit_floor: float = 0.002  # ns


def refine(data, checks, grid):
    """Add the midpoints of the intervals where a probe misses the refinement target, worst first,
    up to the point count that an axis may have."""
    slew_mids, load_mids = midpoints(data.slews), midpoints(data.loads)
    slew_worst, load_worst = {}, {}
    for check in checks:
        ratio = abs(check["error"]) / allowed_error(check["ngspice"], grid.target_percent, grid.target_floor)
        if ratio <= 1:
            continue
        if check["slew_interval"] is not None:
            point = slew_mids[check["slew_interval"]]
            slew_worst[point] = max(ratio, slew_worst.get(point, 0))
        if check["load_interval"] is not None:
            point = load_mids[check["load_interval"]]
            load_worst[point] = max(ratio, load_worst.get(point, 0))

    def grow(values, worst):
        room = grid.most_points - len(values)
        chosen = sorted(worst, key=lambda point: -worst[point])[:max(room, 0)]
        return sorted(set(values) | set(chosen))

    new_slews, new_loads = grow(data.slews, slew_worst), grow(data.loads, load_worst)
    changed = new_slews != data.slews or new_loads != data.loads
    data.slews, data.loads = new_slews, new_loads
    return changed


def committed_index(index, spec, state):
    """Slews and loads of one arc state from the committed indexes of a corner."""
    entry = index.get(spec.name, {}).get(state.label)
    if entry is None:
        raise CharacterizationError(f"the committed indexes have no entry for {spec.name} arc {state.label}")
    slews, loads = [key(value) for value in entry["slews_ns"]], [key(value) for value in entry["loads_pf"]]
    for axis, values in (("slews_ns", slews), ("loads_pf", loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values[:-1], values[1:])) or values[0] <= 0:
            raise CharacterizationError(
                f"the committed index {axis} of {spec.name} arc {state.label} is not rising and positive: {values}")
    return slews, loads


class Ledger:
    """ngspice runs, sessions among them, and CPU seconds of one cell, from the outcomes of its jobs."""

    def __init__(self, pool):
        self.pool, self.runs, self.sessions, self.seconds = pool, 0, 0, 0.0

    def run(self, jobs):
        outcomes = self.pool.run(jobs)
        self.runs += sum(outcome.processes for outcome in outcomes)
        self.sessions += sum(isinstance(job, Session) for job in jobs)
        self.seconds += sum(outcome.seconds for outcome in outcomes)
        return outcomes


def store(arcs, jobs, outcomes):
    for (state, slews, _), outcome in zip(jobs, outcomes):
        for slew, values in zip(slews, outcome.value):
            for load, figures in values.items():
                arcs[state].points[(slew, load)] = figures


def characterize_cell(spec, grid, corner, header, netlist, vdd, thresholds, pool, index=None):
    """Tables of every arc state. With the release's committed index of the corner, the cell is
    simulated at its grid points alone; without it the grid is refined by probing between points."""
    pool = Ledger(pool)
    result = tables_of_cell(spec, grid, corner, header, netlist, vdd, thresholds, pool, index)
    result["cost"] = {"runs": pool.runs, "sessions": pool.sessions, "ngspice_cpu_seconds": pool.seconds}
    return result


def tables_of_cell(spec, grid, corner, header, netlist, vdd, thresholds, pool, index):
    states = spec.states()
    if index is not None:
        stale = sorted(set(index.get(spec.name, {})) - {state.label for state in states})
        if stale:
            raise CharacterizationError(f"the committed indexes name arcs that {spec.name} does not have: "
                                        + ", ".join(stale))
    arcs = {}
    for state in states:
        if index is None:
            slews, loads = [key(s) for s in grid.slews], geometric(grid.min_load, spec.max_load, grid.loads)
        else:
            slews, loads = committed_index(index, spec, state)
        arcs[state] = ArcData(state, slews=slews, loads=loads)
    leakage = pool.run([leakage_job(spec, header, netlist, vdd, corner)])[0].value
    by_state = dict(leakage)
    if index is not None:
        jobs = [(state, arcs[state].slews,
                 session_job(spec, state, arcs[state].slews, arcs[state].loads, header, netlist, vdd, thresholds,
                             by_state, f"{corner}_index"))
                for state in sorted(states, key=lambda s: s.label)]
        store(arcs, jobs, pool.run([job for _, _, job in jobs]))
        for state in states:
            # an arc that the release left out stays out, under the release's numbers
            arcs[state].misses = list(index[spec.name][state.label].get("release_misses", []))
        return assemble(spec, states, arcs, leakage, vdd)

    open_arcs = set(states)
    for round_number in range(grid.rounds + 1):
        jobs = []
        for state in sorted(open_arcs, key=lambda s: s.label):
            data = arcs[state]
            need_slews = sorted(set(data.slews) | set(midpoints(data.slews)))
            need_loads = sorted(set(data.loads) | set(midpoints(data.loads)))
            # slews that lack the same loads share a session
            groups = {}
            for slew in need_slews:
                missing = tuple(load for load in need_loads if (slew, load) not in data.points)
                if missing:
                    groups.setdefault(missing, []).append(slew)
            for number, (missing, slews) in enumerate(groups.items()):
                jobs.append((state, slews, session_job(spec, state, slews, list(missing), header, netlist, vdd,
                                                       thresholds, by_state, f"{corner}_r{round_number}_g{number}")))
        store(arcs, jobs, pool.run([job for _, _, job in jobs]))
        for state in list(open_arcs):
            data = arcs[state]
            checks = between_checks(data, grid.target_percent, grid.target_floor)
            if round_number == grid.rounds or not refine(data, checks, grid):
                open_arcs.discard(state)
        if not open_arcs:
            break

    for state, data in arcs.items():
        checks = between_checks(data, grid.limit_percent, grid.limit_floor)
        data.misses = [check for check in checks if abs(check["error"]) > check["allowed"]]
        data.worst = max(checks, key=lambda check: abs(check["error"]) / check["allowed"])

    return assemble(spec, states, arcs, leakage, vdd)


def reference_point(data):
    """Pin capacitance is read at the grid slew nearest 0.1 ns and the lightest load."""
    slew = min(data.slews, key=lambda value: abs(value - 0.1))
    return slew, data.loads[0]


def assemble(spec, states, arcs, leakage, vdd):
    pins = {}
    for pin in spec.inputs:
        charges = {"rise": {}, "fall": {}}
        for state in states:
            if state.pin != pin:
                continue
            data = arcs[state]
            figures = data.points[reference_point(data)]
            for edge in EDGES:
                charges[figures[edge]["input_edge"]][state.label] = figures[edge]["input_charge"] / vdd * 1e12
        rise = charges["rise"][measure.worst(charges["rise"])]
        fall = charges["fall"][measure.worst(charges["fall"])]
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}

    groups = []
    for state in states:
        data = arcs[state]
        group = {
            "related_pin": state.pin, "output": spec.measured(state), "label": state.label, "sense": state.sense,
            "when": state.when, "sdf_cond": state.sdf_cond,
            "slews": data.slews, "loads": data.loads,
            "cell_rise": table(data, "rise", "delay"), "cell_fall": table(data, "fall", "delay"),
            "rise_transition": table(data, "rise", "transition"),
            "fall_transition": table(data, "fall", "transition"),
            "rise_power": table(data, "rise", "energy"), "fall_power": table(data, "fall", "energy"),
            "misses": data.misses,
            "worst_between": data.worst,
        }
        groups.append(group)
    return {
        "simulated_points": sum(len(data.points) for data in arcs.values()),
        "cell": spec.name, "outputs": [{"pin": pin, "function": function} for pin, function in spec.outputs.items()],
        "inputs": spec.inputs, "probed": any(data.worst is not None for data in arcs.values()),
        "pins": pins, "groups": groups,
        "leakage": [{"when": when, "value": value} for when, value in leakage],
    }
