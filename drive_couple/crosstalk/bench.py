import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from drive_couple import commands
from drive_couple import kit as kitlib
from drive_couple.benches import check_header, corner_header, corner_parser, cpu_seconds, figure_line, serve
from drive_couple.cells.characterize import DECKS, CharacterizationError, subckt_ports
from drive_couple.cells.flow import REFERENCE_CORNER, cell_result, thresholds_from
from drive_couple.crosstalk import direction, glitch, netlist, search, stimulus
from drive_couple.crosstalk.paths import EDGES, RUNS, PathError, load_paths
from drive_couple.kit import KitError
from drive_couple.spice import measure
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.runner import Job, Pool, SimulationError
from drive_couple.wires import resistance
from drive_couple.wires.extraction import read_line_table, read_pair_tables
from drive_couple.wires.ladder import line_ladder, line_subckt, pi_ladder, spice_subckt
from drive_couple.wires.sweep import WireError, load_sweep

START = 100e-12  # the earliest edge of any source
STEP = 10e-12  # 5 ps moved a delay of s1 by 0.02 ps
SETTLE = (0.5e-9, 2.0e-9)  # after the last expected edge, on the first attempt and on the retry
SETTLED_SHARE = 0.1  # a node must end within this share of the supply of its final level
SWITCHINGS = stimulus.SWITCHINGS
HELD = ("high", "low")
SENSE = {"same": "min", "opposite": "max"}  # same switching speeds the victim up, opposite slows it down
WHICH = {"same": "first", "opposite": "last"}  # the crossing counted on a coupled edge
PAIR = "coupled_pair"
LINE = "path_line"

ERRORS = (PathError, WireError, SimulationError, MeasurementError, KitError, CharacterizationError,
          netlist.NetlistError, stimulus.StimulusError, direction.DirectionError, glitch.GlitchError,
          search.SearchError, OSError)


class CrosstalkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    path: object
    views: netlist.Views
    corner: str
    header: Path
    vdd: float
    thresholds: object

    def ramp(self, transition_ns):
        return self.thresholds.ramp(transition_ns * 1e-9)


# VIEWS AT THE CORNER

def path_nets(path, sweep, sweep_path):
    """The line pair of the path's coupled net, a structure of the sweep or one of its path pairs, and
    the isolated line of its other nets."""
    structures = sweep.by_name(path_pairs=True)
    name = path.coupled.structure
    if name not in structures:
        raise CrosstalkError(f"{path.name}: the coupled pair {name} is neither a structure nor a [[pair]] "
                             f"of {sweep_path}")
    lines = [line for line in sweep.lines
             if line.layer.name == path.net_layer and line.length_um == path.net_length_um]
    if not lines:
        raise CrosstalkError(f"{path.name}: no isolated {path.net_layer} line of {path.net_length_um:g} um "
                             f"in {sweep_path}")
    return structures[name], lines[0]


def path_wires(path, corner, header, pool, table, sweep_path):
    """The ladders of the path's coupled pair and of its other nets at this corner, from the wires stage,
    and the figures they were built from."""
    sweep = load_sweep(sweep_path)
    name = path.coupled.structure
    structure, line = path_nets(path, sweep, sweep_path)
    caps = read_pair_tables(table, sweep)
    line_caps = read_line_table(Path(table).with_name("lines.csv"), sweep)

    models = kitlib.kit_paths("sky130hd").models
    pair_ohms = resistance.measure_lines([structure], corner, header, models, pool)[name]
    line_ohms = resistance.measure_isolated([line], corner, header, models, pool)[line.name]
    pair = pi_ladder(name, caps[name], pair_ohms, sweep.ladder.sections)
    single = line_ladder(line.name, line_caps[line.name], line_ohms, sweep.ladder.sections)
    wire = {"structure": name, "line": line.name, "coupling_ff": caps[name].coupling_ff,
            "victim_ground_ff": caps[name].victim_ground_ff, "line_ground_ff": line_caps[line.name],
            "victim_ohm": pair_ohms["victim"], "aggressor_ohm": pair_ohms["aggressor"], "line_ohm": line_ohms}
    return pair, single, wire


def views_at(path, corner, header, pool, extracted, table, sweep_path):
    """The cells' netlists and the ladders of the path's nets at this corner, from the wires stage."""
    pair, single, wire = path_wires(path, corner, header, pool, table, sweep_path)

    ports, includes = {}, []
    for cell in path.cells():
        file = Path(extracted) / f"{cell}.spice"
        if not file.is_file():
            raise CrosstalkError(f"{file}: the {cell} netlist is missing{commands.step_hint('extracted', extracted)}")
        ports[cell] = subckt_ports(file, cell)
        includes.append(str(file.resolve()))
    views = netlist.Views(ports, tuple(includes), PAIR, LINE, spice_subckt(pair, PAIR) + line_subckt(single, LINE))
    return views, wire, (pair, single)


# RUNS

def run_job(setup, name, point, first, victim_source, aggressor_source, stops, read, also_saved=()):
    """One transient of the chain from stage first, with a longer settling time on the retry."""
    template = Template((DECKS / "crosstalk.sp").read_text())
    instances = netlist.circuit(setup.path, setup.views, first, victim_source, aggressor_source)
    saves = " ".join(f"v({node})" for node in sorted(set(netlist.probes(setup.path).values()) | set(also_saved)))
    used = {}

    def deck(attempt):
        used["stop"] = stops[attempt]
        return template.substitute(
            path=setup.path.name, run=name, corner=setup.corner, header=setup.header,
            includes="\n".join(f".include {file}" for file in setup.views.includes), subckts=setup.views.subckts,
            vdd=f"{setup.vdd:g}", instances="\n".join(instances), step=f"{STEP:.3g}", stop=f"{stops[attempt]:.6g}",
            saves=saves)

    return Job(name=name, point=point, deck=deck, measure=read, attempts=len(stops))


def settled(wave, target, vdd, what):
    if abs(float(wave[-1]) - target) > SETTLED_SHARE * vdd:
        raise MeasurementError(f"{what} ends at {float(wave[-1]):.4g} V, not settled at {target:.4g} V")


def final_level(edge, vdd):
    return vdd if edge == "rise" else 0.0


@dataclass(frozen=True)
class Span:
    """The chain from the input of stage first to the output of stage end, over which a delay runs."""

    first: int
    end: int
    tag: str  # in the names of its runs

    def end_node(self):
        return netlist.near(self.end)


def net_span(path):
    """The coupled net's driver to the output of the stage after its receiver."""
    return Span(path.coupled.stage, path.coupled.stage + 2, "")


def path_span(path):
    return Span(0, len(path.chain) - 1, "path_")


def chain_edges(path, victim_edge, span=None):
    """The edges at the input of the span's first stage and at the output of its last, for a victim edge."""
    span = span or net_span(path)
    coupled = path.coupled.stage
    edge = path.input_edge_for(coupled, victim_edge)
    for stage in reversed(path.chain[span.first:coupled]):
        edge = stage.in_edge(edge)
    out = victim_edge
    for stage in path.chain[coupled + 1:span.end + 1]:
        out = stage.out_edge(out)
    return edge, out


def held_input(path, held, span=None):
    """The level at the span's input that holds the coupled net high or low."""
    span = span or net_span(path)
    level = stimulus.HELD[held]
    for stage in reversed(path.chain[span.first:path.coupled.stage + 1]):
        level = stage.held_input(level)
    return level


@dataclass
class Quiet:
    edge: str
    delay_s: float  # the span's input to its output
    receiver_50_s: float  # the coupled edge at the receiver input, after the victim input crossing
    slew_s: float
    window_s: tuple  # of the aggressor's skew, about receiver_50_s
    input_transition_ns: float


def quiet_job(setup, edge, transition_ns, span=None):
    path, thresholds, vdd = setup.path, setup.thresholds, setup.vdd
    span = span or net_span(path)
    probes = {**netlist.probes(path), "end": span.end_node()}
    in_edge, after_edge = chain_edges(path, edge, span)
    ramp = setup.ramp(transition_ns)
    stops = [START + ramp + settle + 1e-9 for settle in SETTLE]

    def read(plot):
        time = plot.vector("time")
        wave = {key: plot.vector(f"v({node})") for key, node in probes.items()}
        t_in = measure.crossing(time, wave["input"], vdd * thresholds.input_pct(in_edge) / 100, in_edge)
        after = measure.crossing(time, wave["end"], vdd * thresholds.output_pct(after_edge) / 100,
                                 after_edge, "first", start=t_in)
        settled(wave["end"], final_level(after_edge, vdd), vdd, f"the output of stage {span.end + 1}")
        receiver = wave["receiver_input"]
        t50 = measure.crossing(time, receiver, vdd * thresholds.output_pct(edge) / 100, edge, "first", start=t_in)
        lower = vdd * thresholds.slew_lower_rise / 100
        upper = vdd * thresholds.slew_upper_rise / 100
        first_level, second_level = (lower, upper) if edge == "rise" else (upper, lower)
        t_first = measure.crossing(time, receiver, first_level, edge, "first", start=t_in)
        t_second = measure.crossing(time, receiver, second_level, edge, "first", start=t_first)
        slew = (t_second - t_first) / thresholds.slew_derate
        window = (t_first - t50 - slew, t_second - t50 + slew)
        return Quiet(edge, after - t_in, t50 - t_in, slew, window, transition_ns)

    victim = stimulus.ramp(in_edge, START, ramp, vdd)
    return run_job(setup, f"{path.name}_{span.tag}quiet_{edge}", f"{path.name} {span.tag}quiet victim {edge} at "
                   f"{setup.corner}", span.first, victim, "0", stops, read, also_saved=[span.end_node()])


@dataclass
class Held:
    held: str
    glitch_v: float
    aggressor_edge: str
    aggressor_delay_s: float  # aggressor input to the aggressor line's near end
    aggressor_slew_s: float
    receiver_ground_v: float  # the held level before the aggressor moves


def glitch_job(setup, held, span=None):
    path, thresholds, vdd = setup.path, setup.thresholds, setup.vdd
    span = span or net_span(path)
    probes = netlist.probes(path)
    line_edge = stimulus.glitch_edge(held)
    driver = path.coupled.driver
    in_edge = driver.in_edge(line_edge)
    ramp = setup.ramp(path.coupled.input_transition_ns)
    stops = [START + ramp + settle for settle in SETTLE]

    def read(plot):
        time = plot.vector("time")
        wave = {key: plot.vector(f"v({node})") for key, node in probes.items()}
        receiver = wave["receiver_input"]
        settled(receiver, float(receiver[0]), vdd, f"the victim held {held}")
        t_in = measure.crossing(time, wave["aggressor_input"], vdd * thresholds.input_pct(in_edge) / 100, in_edge)
        t_near = measure.crossing(time, wave["aggressor_near"], vdd * thresholds.output_pct(line_edge) / 100,
                                  line_edge, "first", start=t_in)
        slew = measure.transition(time, wave["aggressor_near"], vdd, line_edge, thresholds.slew_lower_rise,
                                  thresholds.slew_upper_rise) / thresholds.slew_derate
        return Held(held, glitch.glitch_v(time, receiver, held), line_edge, t_near - t_in, slew, float(receiver[0]))

    victim = stimulus.level(held_input(path, held, span), vdd)
    aggressor = stimulus.ramp(in_edge, START, ramp, vdd)
    return run_job(setup, f"{path.name}_{span.tag}held_{held}", f"{path.name} {span.tag}victim held {held} at "
                   f"{setup.corner}", span.first, victim, aggressor, stops, read)


@dataclass
class SkewRun:
    skew_s: float
    delay_s: float
    receiver_crossings: int  # 50% crossings of the coupled edge at the receiver input
    victim_wave: np.ndarray  # the receiver input
    aggressor_wave: np.ndarray  # the aggressor line's near end
    receiver_50_s: float  # the counted crossing at the receiver input, after the victim input crossing
    aggressor_offset_s: float  # the aggressor's first 50% crossing at its near end less the quiet victim edge


def receiver_delta(quiet, run):
    """The change of the victim's 50% crossing at the receiver input against the quiet run."""
    return run.receiver_50_s - quiet.receiver_50_s


def direction_messages(quiet, switching, run, vdd):
    """The direction check of a run: its edges against the label, and the sign of the change at the
    receiver input. The span's delta may take the other sign two stages later, so it is not checked."""
    return direction.check_run(quiet.edge, switching, run.victim_wave, run.aggressor_wave,
                               receiver_delta(quiet, run), vdd)


class Alignment:
    """Places the aggressor edge at a skew from the quiet victim edge at the receiver input, for one
    victim edge and switching direction."""

    def __init__(self, setup, quiet, aggressor, switching, span=None):
        self.setup, self.quiet, self.switching = setup, quiet, switching
        self.span = span or net_span(setup.path)
        self.line_edge = stimulus.aggressor_edge(quiet.edge, switching)
        self.aggressor = aggressor[self.line_edge]
        self.in_edge, self.after_edge = chain_edges(setup.path, quiet.edge, self.span)
        self.victim_ramp = setup.ramp(quiet.input_transition_ns)
        self.aggressor_ramp = setup.ramp(setup.path.coupled.input_transition_ns)
        self.aggressor_in_edge = setup.path.coupled.driver.in_edge(self.line_edge)
        in_pct = setup.thresholds.input_pct(self.in_edge) / 100
        aggressor_pct = setup.thresholds.input_pct(self.aggressor_in_edge) / 100
        self.victim_crossing = self.victim_ramp * in_pct  # after the victim ramp starts
        self.aggressor_lead = self.aggressor.aggressor_delay_s + self.aggressor_ramp * aggressor_pct
        # room for the search's extensions below the window, so that every aggressor ramp starts after 0
        low, high = quiet.window_s
        lowest = low - search.EXTENSIONS * (high - low) / 2
        earliest = self.victim_crossing + quiet.receiver_50_s + lowest - self.aggressor_lead
        self.victim_start = START + max(0.0, -earliest)

    def aggressor_start(self, skew):
        return self.victim_start + self.victim_crossing + self.quiet.receiver_50_s + skew - self.aggressor_lead

    def job(self, name, skew):
        setup, quiet = self.setup, self.quiet
        thresholds, vdd = setup.thresholds, setup.vdd
        probes = {**netlist.probes(setup.path), "end": self.span.end_node()}
        which = WHICH[self.switching]
        start = self.aggressor_start(skew)
        last_edge = max(self.victim_start + self.victim_crossing + quiet.delay_s, start + self.aggressor_ramp)
        stops = [last_edge + settle for settle in SETTLE]

        def read(plot):
            time = plot.vector("time")
            wave = {key: plot.vector(f"v({node})") for key, node in probes.items()}
            t_in = measure.crossing(time, wave["input"], vdd * thresholds.input_pct(self.in_edge) / 100, self.in_edge)
            after = measure.crossing(time, wave["end"], vdd * thresholds.output_pct(self.after_edge) / 100,
                                     self.after_edge, which, start=t_in)
            settled(wave["end"], final_level(self.after_edge, vdd), vdd, f"the output of stage {self.span.end + 1}")
            receiver = wave["receiver_input"]
            level = vdd * thresholds.output_pct(quiet.edge) / 100
            count = len(measure.crossings(time, receiver, level, quiet.edge))
            # A same-switching aggressor can pull the receiver input across 50% before the victim's input
            # crosses, so its crossing is taken over the whole run.
            t_receiver = measure.crossing(time, receiver, level, quiet.edge, which)
            t_aggressor = measure.crossing(time, wave["aggressor_near"],
                                           vdd * thresholds.output_pct(self.line_edge) / 100, self.line_edge)
            return SkewRun(skew, after - t_in, count, receiver, wave["aggressor_near"], t_receiver - t_in,
                           t_aggressor - t_in - quiet.receiver_50_s)

        victim = stimulus.ramp(self.in_edge, self.victim_start, self.victim_ramp, vdd)
        aggressor = stimulus.ramp(self.aggressor_in_edge, start, self.aggressor_ramp, vdd)
        point = (f"{setup.path.name} {self.span.tag}victim {quiet.edge} {self.switching} at skew "
                 f"{skew * 1e12:.3f} ps at {setup.corner}")
        return run_job(setup, name, point, self.span.first, victim, aggressor, stops, read,
                       also_saved=[self.span.end_node()])


def skew_search(setup, quiet, aggressor, switching, pool, limit=None, span=None):
    """The adaptive search over the skew window for one victim edge and switching direction."""
    alignment = Alignment(setup, quiet, aggressor, switching, span)
    tag = f"{setup.path.name}_{alignment.span.tag}{quiet.edge}_{switching}"
    runs = {}

    def evaluate(skews):
        jobs = [alignment.job(f"{tag}_{len(runs) + number}", skew) for number, skew in enumerate(skews)]
        outcomes = pool.run(jobs)
        for skew, outcome in zip(skews, outcomes):
            runs[skew] = outcome.value
        return [outcome.value.delay_s for outcome in outcomes]

    point = f"{setup.path.name} {setup.corner} {alignment.span.tag.replace('_', ' ')}victim {quiet.edge} {switching}"
    found = search.search(evaluate, quiet.window_s[0], quiet.window_s[1], SENSE[switching], point, limit)
    chosen = runs[found.best_skew_s]
    delta = chosen.delay_s - quiet.delay_s
    errors = direction_messages(quiet, switching, chosen, setup.vdd)
    return {
        "victim": quiet.edge,
        "switching": switching,
        "delta_ps": delta * 1e12,
        "delay_ps": chosen.delay_s * 1e12,
        "receiver_delta_ps": receiver_delta(quiet, chosen) * 1e12,
        "skew_ps": found.best_skew_s * 1e12,
        "aggressor_offset_ps": chosen.aggressor_offset_s * 1e12,
        "aggressor_offsets_ps": [[skew * 1e12, run.aggressor_offset_s * 1e12] for skew, run in sorted(runs.items())],
        "runs": found.runs,
        "limit": found.limit,
        "base_runs": found.base_runs,
        "extension_runs": found.extension_runs,
        "extensions": found.extensions,
        "window_ps": [bound * 1e12 for bound in found.window],
        "at_window_edge": found.at_window_edge,
        "receiver_crossings": chosen.receiver_crossings,
        "direction_errors": errors,
        "evaluations_ps": [[skew * 1e12, value * 1e12] for skew, value in found.evaluations],
        "several_crossings_ps": sorted(skew * 1e12 for skew, run in runs.items() if run.receiver_crossings > 1),
    }


# THE NET BENCH

def input_transitions(setup, pool):
    """The transition at the coupled stage's input for each victim edge: the path's own input ramp
    when the coupled net is the first stage's, else what the quiet path run gives there."""
    path = setup.path
    coupled = path.coupled.stage
    if coupled == 0:
        return {edge: path.input_transition_ns for edge in EDGES}
    thresholds, vdd = setup.thresholds, setup.vdd
    node = netlist.far(coupled - 1)
    ramp = setup.ramp(path.input_transition_ns)
    jobs = []
    for edge in EDGES:
        at_input = path.input_edge_for(coupled, edge)
        first_edge = at_input
        for stage in reversed(path.chain[:coupled]):
            first_edge = stage.in_edge(first_edge)

        def read(plot, at_input=at_input):
            slew = measure.transition(plot.vector("time"), plot.vector(f"v({node})"), vdd, at_input,
                                      thresholds.slew_lower_rise, thresholds.slew_upper_rise)
            return slew / thresholds.slew_derate * 1e9

        jobs.append(run_job(setup, f"{path.name}_input_quiet_{edge}", f"{path.name} quiet path, {edge} at the "
                            f"coupled net, at {setup.corner}", 0, stimulus.ramp(first_edge, START, ramp, vdd), "0",
                            [START + ramp + settle + 2e-9 for settle in SETTLE], read, also_saved=[node]))
    return {edge: outcome.value for edge, outcome in zip(EDGES, pool.run(jobs))}


def net_bench(setup, pool, limit=None):
    return coupled_runs(setup, pool, net_span(setup.path), input_transitions(setup, pool), limit)


def coupled_runs(setup, pool, span, transitions, limit=None):
    """Quiet runs, glitch runs and the four skew searches over a span of the path."""
    jobs = [quiet_job(setup, edge, transitions[edge], span) for edge in EDGES]
    jobs += [glitch_job(setup, held, span) for held in HELD]
    outcomes = [outcome.value for outcome in pool.run(jobs)]
    quiet = dict(zip(EDGES, outcomes[:2]))
    holds = dict(zip(HELD, outcomes[2:]))
    aggressor = {hold.aggressor_edge: hold for hold in holds.values()}

    cases = [(edge, switching) for edge in EDGES for switching in SWITCHINGS]
    searches, at_limit = {}, []

    def one(case):
        edge, switching = case
        try:
            return skew_search(setup, quiet[edge], aggressor, switching, pool, limit, span)
        except search.SearchLimitError as error:
            return {"victim": edge, "switching": switching, "limit_error": str(error)}

    with ThreadPoolExecutor(max_workers=len(cases)) as threads:
        for case, found in zip(cases, threads.map(one, cases)):
            searches["_".join(case)] = found
            if "limit_error" in found:
                at_limit.append(found["limit_error"])

    errors = [f"{key}: {message}" for key, found in searches.items() for message in found.get("direction_errors", [])]
    at_edge = [f"{key}: best skew {found['skew_ps']:+.1f} ps still on an edge of the window "
               f"{found['window_ps'][0]:+.1f} to {found['window_ps'][1]:+.1f} ps after {found['extensions']} extensions"
               for key, found in searches.items() if found.get("at_window_edge")]
    return {
        "quiet": {edge: {"delay_ps": value.delay_s * 1e12, "receiver_50_ps": value.receiver_50_s * 1e12,
                         "slew_ps": value.slew_s * 1e12, "window_ps": [bound * 1e12 for bound in value.window_s],
                         "input_transition_ns": value.input_transition_ns} for edge, value in quiet.items()},
        "glitch": {held: {"glitch_mv": value.glitch_v * 1e3, "aggressor_edge": value.aggressor_edge,
                          "aggressor_delay_ps": value.aggressor_delay_s * 1e12,
                          "aggressor_slew_ps": value.aggressor_slew_s * 1e12,
                          "held_v": value.receiver_ground_v} for held, value in holds.items()},
        "searches": searches,
        "direction_errors": len(errors),
        "direction_messages": errors,
        "searches_at_limit": len(at_limit),
        "limit_messages": at_limit,
        "searches_at_window_edge": len(at_edge),
        "window_edge_messages": at_edge,
    }


def thresholds():
    paths = kitlib.kit_paths("sky130hd")
    return thresholds_from(kitlib.read_liberty_header(paths.liberty(REFERENCE_CORNER)))


def prepare(path, corner, out, header, pool, extracted, table, sweep_path):
    """The path's setup at the corner, the wire figures of its coupled pair, and the ladders of its nets."""
    views, wire, ladders = views_at(path, corner, header, pool, extracted, table, sweep_path)
    return Setup(path, views, corner, header, kitlib.CORNERS[corner][1], thresholds()), wire, ladders


def run_bench(corner, out, paths_path="config/paths.toml", cells_path="config/cells.toml",
              extracted="build/extracted", table="build/wires/table.csv", sweep_path="config/wires.toml",
              header=None, workers=None, runs="ci"):
    started, cpu = time.monotonic(), cpu_seconds()
    if corner not in kitlib.CORNERS:
        raise CrosstalkError(f"corner {corner} is not one of the project's")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = corner_header(corner, out, header, CrosstalkError)
    chosen = [path for path in load_paths(paths_path, cells_path).values() if path.runs == runs]
    if not chosen:
        raise CrosstalkError(f"{paths_path}: no path runs in {runs}")

    pool = Pool(out / "runs", workers, progress=f"crosstalk {corner}")
    results = {}
    try:
        for path in chosen:
            setup, wire, _ = prepare(path, corner, out, header, pool, extracted, table, sweep_path)
            results[path.name] = {"wire": wire, **net_bench(setup, pool)}
    finally:
        pool.close()
    result = {
        "corner": corner,
        "paths": results,
        "direction_errors": sum(value["direction_errors"] for value in results.values()),
        "searches_at_limit": sum(value["searches_at_limit"] for value in results.values()),
        "searches_at_window_edge": sum(value["searches_at_window_edge"] for value in results.values()),
        "runs": pool.runs,
        "retries": pool.retries,
        "ngspice_cpu_seconds": pool.cpu,
        "cpu_seconds": cpu_seconds() - cpu,
        "wall_seconds": time.monotonic() - started,
    }
    # written whole and then renamed, because the path bench may read it while signoff runs both
    partial = out / "crosstalk.json.partial"
    partial.write_text(json.dumps(result, indent=1))
    os.replace(partial, out / "crosstalk.json")
    return result


def figures(result):
    lines = [figure_line(key, result[key]) for key in ("direction_errors", "searches_at_limit",
                                                         "searches_at_window_edge")]
    for name, value in result["paths"].items():
        for edge, quiet in value["quiet"].items():
            lines.append(figure_line(f"{name}_quiet_delay_{edge}_ps", quiet["delay_ps"]))
            lines.append(figure_line(f"{name}_window_{edge}_ps", quiet["window_ps"][1] - quiet["window_ps"][0]))
        for key, found in value["searches"].items():
            if "limit_error" in found:
                continue
            lines.append(figure_line(f"{name}_delta_{key}_ps", found["delta_ps"]))
            lines.append(figure_line(f"{name}_skew_{key}_ps", found["skew_ps"]))
            lines.append(figure_line(f"{name}_runs_{key}", found["runs"]))
        for held, hold in value["glitch"].items():
            lines.append(figure_line(f"{name}_glitch_{held}_mv", hold["glitch_mv"]))
    return lines


def check_netlists(paths, extracted):
    """The netlist of every cell of the paths, and each path's circuit on the ports of their subcircuits."""
    hint = commands.step_hint("extracted", extracted)
    if not Path(extracted).is_dir():
        raise commands.MissingInput(f"{extracted}: the extracted netlists are missing{hint}")
    cells = sorted({cell for path in paths for cell in path.cells()})
    files = {cell: commands.present(Path(extracted) / f"{cell}.spice", f"{cell} netlist", hint) for cell in cells}
    ports = {cell: subckt_ports(file, cell) for cell, file in files.items()}
    for path in paths:
        try:
            netlist.circuit(path, netlist.Views(ports, (), PAIR, LINE, ""), 0, "0", "0")
        except netlist.NetlistError as error:
            raise CrosstalkError(f"{path.name} on the netlists in {extracted}: {error}") from None


def check_paths(corner, paths, extracted, table, sweep_path, header=None):
    """The netlists and wire tables of the paths, the corner header and the kit's thresholds, read
    before any run."""
    check_netlists(paths, extracted)
    sweep = load_sweep(sweep_path)
    for path in paths:
        path_nets(path, sweep, sweep_path)
    read_pair_tables(table, sweep)
    read_line_table(Path(table).with_name("lines.csv"), sweep)
    check_header(corner, header)
    thresholds()


def check_inputs(corner, paths_path, cells_path, extracted, table, sweep_path, runs="ci", header=None,
                 cells_dir=None):
    """The paths of the run and their inputs, read before any run, and with cells_dir the characterized
    tables of every cell of the paths at the corner, which the path bench times them from. Returns the paths."""
    chosen = [path for path in load_paths(paths_path, cells_path).values() if path.runs == runs]
    if not chosen:
        raise CrosstalkError(f"{paths_path}: no path runs in {runs}")
    check_paths(corner, chosen, extracted, table, sweep_path, header)
    if cells_dir is not None:
        for name in sorted({cell for path in chosen for cell in path.cells()}):
            cell_result(cells_dir, corner, name)
    return chosen


def notes(result):
    return [f"{name}: {message}" for name, value in result["paths"].items()
            for message in value["limit_messages"] + value["direction_messages"] + value["window_edge_messages"]]


def path_inputs(parser):
    """The options that name the paths that run and their inputs: the configuration, cells, netlists and
    wire tables."""
    parser.add_argument("--runs", choices=RUNS, default="ci", help="the CI paths or the release's")
    parser.add_argument("--paths", default="config/paths.toml")
    parser.add_argument("--cells", default="config/cells.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--table", default="build/wires/table.csv")
    parser.add_argument("--sweep", default="config/wires.toml")


def main(argv=None):
    parser = corner_parser("python3 -m drive_couple.crosstalk.bench", "crosstalk",
                           "delta delay and glitch of the coupled net of each path of a run at one corner, with the "
                           "adaptive skew search", "crosstalk")
    path_inputs(parser)
    parser.add_argument("--cells-dir", default="build/cells", help="the characterized tables of the paths' cells, "
                        "which the path bench times them from")
    parser.add_argument("--workers", type=commands.workers)
    arguments = parser.parse_args(argv)
    return serve("crosstalk", arguments, "crosstalk", lambda corner, out: run_bench(
        corner, out, arguments.paths, arguments.cells, arguments.extracted, arguments.table, arguments.sweep,
        os.environ.get("SIGNOFF_HEADER"), arguments.workers, arguments.runs), figures,
        lambda corner: check_inputs(corner, arguments.paths, arguments.cells, arguments.extracted, arguments.table,
                                    arguments.sweep, arguments.runs, os.environ.get("SIGNOFF_HEADER"),
                                    arguments.cells_dir),
        (CrosstalkError, commands.MissingInput, *ERRORS), notes)


if __name__ == "__main__":
    sys.exit(main())
