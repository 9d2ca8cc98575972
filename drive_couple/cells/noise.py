import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from drive_couple.cells.characterize import CharacterizationError, instance_nodes, key, midpoints
from drive_couple.spice import measure
from drive_couple.spice.runner import Job, Part, Session, part_marks

DECKS = Path(__file__).resolve().parents[2] / "decks"
HELD = ("high", "low")
START = 0.1e-9  # s, glitch start
MAX_STEP = 10e-12  # s
STEPS_PER_WIDTH = 10
MOST_STEPS_PER_WIDTH = 200
# s after the glitch, plus half its width: the output of buf_8 A was back within 1% of the supply
# 390 ps after the glitch at most, in 3000 runs drawn from a refinement at 25 C (exploratory run of
# 2026-12-21, doc/receivers.rst)
RECOVERY = 0.6e-9
SETTLE_BAND = 0.01  # share of the supply
HELD_BAND = 0.1  # share of the supply within which the held output must sit
INPUT_TOLERANCE = 1e-3  # share of the supply, triangle read back against its parameters
HALF = 0.5  # output peak, as a share of the supply, that counts as a noise failure
# The retry takes a five times smaller step and three times the recovery.
ATTEMPTS = ({"divide": 1.0, "stretch": 1.0}, {"divide": 5.0, "stretch": 3.0})


class NoiseError(CharacterizationError):
    pass


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    output: str
    sides: tuple  # ((pin, level), ...)
    inverting: bool
    paths: tuple  # the paths whose victim line ends on this pin

    @property
    def name(self):
        return f"{self.cell}/{self.pin}"

    def output_level(self, held):
        """The output's held level (1 high, 0 low) with the input held at held."""
        level = 1 if held == "high" else 0
        return 1 - level if self.inverting else level


def check_held(held):
    if held not in HELD:
        raise NoiseError(f"held must be one of {', '.join(HELD)}, not {held!r}")


def group_when(spec, receiver):
    """The when of the timing group whose side state is the receiver's."""
    sides = dict(receiver.sides)
    for state in spec.states():
        if state.pin == receiver.pin and spec.measured(state) == receiver.output and dict(state.sides) == sides:
            return state.when
    raise NoiseError(f"{receiver.name}: {spec.name} has no arc from {receiver.pin} to {receiver.output} "
                     f"with sides {sides}")


# STIMULUS

def triangle(held, height, width, vdd, start=START):
    """(time s, level V) corners of a triangle from the held level with peak height (V) and
    width (s) at half its height: it rises for one width and falls for one width."""
    check_held(held)
    for name, value in (("height", height), ("width", width), ("vdd", vdd)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"glitch {name} must be a positive number, not {value}")
    if height > vdd * (1 + 1e-9):
        raise NoiseError(f"glitch height {height:g} V is deeper than the supply {vdd:g} V")
    level = vdd if held == "high" else 0.0
    peak = level - height if held == "high" else level + height
    return [(0.0, level), (start, level), (start + width, peak), (start + 2 * width, level)]


def wave_text(points):
    return " ".join(f"{time:.12g} {level:.9g}" for time, level in points)


def time_step(width, divide=1.0):
    """The largest step: a tenth of the width up to 10 ps, and never more than 200 steps a width."""
    return max(min(MAX_STEP, width / STEPS_PER_WIDTH), width / MOST_STEPS_PER_WIDTH) / divide


def stop_time(width, stretch=1.0):
    return START + 2 * width + stretch * (RECOVERY + width / 2)


# MEASUREMENT

def glitch_of(time, wave, held_level, vdd, smooth=True):
    """Peak deviation (V) of a wave from its first sample towards the other rail, with its time, and
    the wave's width (s) at half that peak. The wave must be back within the settle band by its end.
    A smooth wave's peak lies on the parabola through its three highest samples; a source's corner is
    a sample of its own."""
    time, wave = measure.check_waves(time, wave)
    start = float(wave[0])
    sign = 1.0 if held_level == 0 else -1.0
    deviation = sign * (wave - start)
    if smooth:
        at, peak = measure.peak(time, deviation)
    else:
        index = int(np.argmax(deviation))
        at, peak = float(time[index]), float(deviation[index])
    if peak <= 0:
        raise measure.MeasurementError(f"the wave never moves from its held level {start:.6g} V")
    if deviation[-1] > SETTLE_BAND * vdd or deviation[-1] >= peak / 2:
        raise measure.MeasurementError(f"the wave is not back at its held level by {time[-1]:.4g} s "
                                       f"({wave[-1]:.6g} V against {start:.6g} V)")
    rising = measure.crossings(time, deviation, peak / 2, "rise", stop=at)
    falling = measure.crossings(time, deviation, peak / 2, "fall", start=at)
    if len(rising) == 0 or len(falling) == 0:
        raise measure.MeasurementError(f"no crossing of half the peak {peak:.6g} V on either side of it")
    return peak, at, float(falling[0] - rising[-1])


def measure_point(plot, receiver, held, height, width, vdd):
    """Output peak (V) and width (ns) of one glitch, after the input is read back against the
    triangle's parameters."""
    check_held(held)
    time = plot.vector("time")
    level = 1 if held == "high" else 0
    wave_in = plot.vector("v(in)")
    if abs(float(wave_in[0]) - level * vdd) > INPUT_TOLERANCE * vdd:
        raise measure.MeasurementError(f"input starts at {float(wave_in[0]):.6g} V, not held {held}")
    in_peak, _, in_width = glitch_of(time, wave_in, level, vdd, smooth=False)
    if abs(in_peak - height) > INPUT_TOLERANCE * vdd:
        raise measure.MeasurementError(f"input glitch peaks at {in_peak:.6g} V, not {height:.6g} V")
    if abs(in_width - width) > max(0.01 * width, 1e-13):
        raise measure.MeasurementError(f"input glitch is {in_width:.6g} s wide at half height, not {width:.6g} s")
    out_level = receiver.output_level(held)
    wave_out = plot.vector("v(out)")
    if abs(float(wave_out[0]) - out_level * vdd) > HELD_BAND * vdd:
        raise measure.MeasurementError(f"output held at {float(wave_out[0]):.6g} V, not near "
                                       f"{'the supply' if out_level else 'ground'}")
    peak, _, out_width = glitch_of(time, wave_out, out_level, vdd)
    return {"height": peak, "width": out_width * 1e9}


# DECKS

def instance(spec, receiver):
    pins = {name: "side_high" if level else "side_low" for name, level in receiver.sides}
    pins.update({output: f"open_{output}" for output in spec.outputs})
    pins.update({receiver.pin: "in", receiver.output: "out"})
    return " ".join(instance_nodes(spec, pins, "supply"))


def point_name(receiver, held, width, load):
    return f"{receiver.cell} {receiver.pin} held {held} width {width:g} ns load {load * 1e3:g} fF"


def heights_text(heights):
    return ", ".join(f"{height:.6g}" for height in heights)


def single_job(spec, receiver, held, width, load, height, header, netlist, vdd, stage):
    """One height in a deck of its own, as a session's retry."""
    template = Template((DECKS / "noise.sp").read_text())
    name = f"{receiver.cell}_{receiver.pin}_{held}_w{width:g}_c{load * 1e3:g}_h{height:.6g}_{stage}".replace(".", "p")

    def deck(attempt):
        settings = ATTEMPTS[attempt]
        return template.substitute(
            cell=spec.name, pin=receiver.pin, held=held, width_ns=f"{width:g}", load_ff=f"{load * 1e3:.9g}",
            height_v=f"{height:.6g}", header=header, netlist=netlist, vdd=vdd, nodes=instance(spec, receiver),
            wave=wave_text(triangle(held, height, width * 1e-9, vdd)),
            step=f"{time_step(width * 1e-9, settings['divide']):.4g}",
            stop=f"{stop_time(width * 1e-9, settings['stretch']):.12g}")

    def read(plot):
        return measure_point(plot, receiver, held, height, width * 1e-9, vdd)

    return Job(name=name, point=f"{point_name(receiver, held, width, load)} height {height:.6g} V", deck=deck,
               measure=read, attempts=len(ATTEMPTS))


def session_job(spec, receiver, held, width, runs, header, netlist, vdd, stage):
    """Every (load pF, height V) run of one width (ns) and held level in one ngspice session, the
    load altered between runs of rising height. The arc sessions likewise hold every load."""
    runs = list(runs)
    if not runs or len(set(runs)) != len(runs):
        raise NoiseError(f"{receiver.name} held {held} width {width:g} ns: a session needs distinct runs: {runs}")
    name = f"{receiver.cell}_{receiver.pin}_{held}_w{width:g}_{stage}".replace(".", "p")
    point = f"{receiver.cell} {receiver.pin} held {held} width {width:g} ns: {len(runs)} runs"
    parts = [Part(f"{point_name(receiver, held, width, load)} height {height:.6g} V", f"{name}_r{number}.raw")
             for number, (load, height) in enumerate(runs)]
    step = time_step(width * 1e-9)
    stop = stop_time(width * 1e-9)

    def transients():
        lines = [f"let stop = {stop:.12g}"]
        load_now = runs[0][0]
        for number, (load, height) in enumerate(runs):
            begin, end = part_marks(number, stop="stop")
            lines.append(begin)
            if load != load_now:
                lines.append(f"alter cload = {load * 1e-12:.9g}")
                load_now = load
            if number:
                lines.append(f"alter @vin[pwl] = [ {wave_text(triangle(held, height, width * 1e-9, vdd))} ]")
            lines.append(f"tran {step:.4g} $&stop")
            lines.append(f"write {parts[number].raw} v(in) v(out)")
            lines.append(end)
        return "\n".join(lines)

    def deck():
        template = Template((DECKS / "noise_session.sp").read_text())
        return template.substitute(
            cell=spec.name, pin=receiver.pin, held=held, width_ns=f"{width:g}", load_ff=f"{runs[0][0] * 1e3:.9g}",
            header=header, netlist=netlist, vdd=vdd, nodes=instance(spec, receiver),
            wave=wave_text(triangle(held, runs[0][1], width * 1e-9, vdd)), transients=transients())

    def read(number, plot):
        return measure_point(plot, receiver, held, runs[number][1], width * 1e-9, vdd)

    def retry(number):
        load, height = runs[number]
        return single_job(spec, receiver, held, width, load, height, header, netlist, vdd, f"{stage}_retry{number}")

    return Session(name=name, point=point, deck=deck, parts=parts, measure=read, retry=retry)


# TABLES

def immunity(heights, peaks, vdd):
    """The input height (V) at which the output peak first reaches half the supply along a column
    of rising heights, by linear interpolation from a glitch of no height, and whether the column
    never gets there (immune, written as the supply)."""
    heights = [0.0] + [float(value) for value in heights]
    peaks = [0.0] + [float(value) for value in peaks]
    if not all(math.isfinite(value) for value in heights) or any(b <= a for a, b in zip(heights[:-1], heights[1:])):
        raise NoiseError(f"immunity: heights must rise: {heights[1:]}")
    if len(heights) != len(peaks) or not all(math.isfinite(value) for value in peaks):
        raise NoiseError(f"immunity: {len(peaks) - 1} finite peaks needed for {len(heights) - 1} heights")
    level = HALF * vdd
    for number in range(1, len(heights)):
        if peaks[number] >= level:
            low, high = peaks[number - 1], peaks[number]
            share = (level - low) / (high - low)
            found = heights[number - 1] + share * (heights[number] - heights[number - 1])
            # a column that gets there only with a glitch as deep as the supply is written as immune
            return (found, False) if found < vdd * (1 - 1e-9) else (vdd, True)
    return vdd, True


def input_height(heights, peaks, target):
    """The input height (V) at which a column of rising heights first gives an output peak of target,
    by linear interpolation from a glitch of no height; None where the column never gets there."""
    heights = [0.0] + [float(value) for value in heights]
    peaks = [0.0] + [float(value) for value in peaks]
    for number in range(1, len(heights)):
        if peaks[number] >= target:
            low, high = peaks[number - 1], peaks[number]
            share = 1.0 if high == low else (target - low) / (high - low)
            return heights[number - 1] + share * (heights[number] - heights[number - 1])
    return None


def between(values, point):
    """The interval of a rising list that holds point, and the share of the way along it."""
    number = int(np.clip(np.searchsorted(values, point) - 1, 0, len(values) - 2))
    return number, (point - values[number]) / (values[number + 1] - values[number])


@dataclass
class NoiseData:
    receiver: Receiver
    vdd: float
    loads: list  # pF
    widths: dict = field(default_factory=dict)  # held -> ns
    heights: dict = field(default_factory=dict)  # held -> V
    points: dict = field(default_factory=dict)  # (held, width, height, load) -> {"height": V, "width": ns}
    probes: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def peak(self, held, width, height, load):
        return self.points[(held, width, height, load)]["height"]

    def column(self, held, width, load, heights=None):
        heights = self.heights[held] if heights is None else heights
        return [self.peak(held, width, height, load) for height in heights]

    def immunity_at(self, held, width, load, heights=None):
        heights = self.heights[held] if heights is None else heights
        return immunity(heights, self.column(held, width, load, heights), self.vdd)

    def table(self, held, figure):
        return [[[self.points[(held, w, h, c)][figure] for c in self.loads] for h in self.heights[held]]
                for w in self.widths[held]]

    def immunities(self, held):
        values = [[self.immunity_at(held, w, c) for c in self.loads] for w in self.widths[held]]
        return [[value for value, _ in line] for line in values], [[flag for _, flag in line] for line in values]


def plane_value(data, held, width, height, load):
    """The grid table's bilinear value over width and height at a grid load."""
    widths, heights = data.widths[held], data.heights[held]
    i, x = between(widths, width)
    j, y = between(heights, height)
    corners = [[data.peak(held, widths[i + a], heights[j + b], load) for b in (0, 1)] for a in (0, 1)]
    return ((1 - x) * (1 - y) * corners[0][0] + x * (1 - y) * corners[1][0]
            + (1 - x) * y * corners[0][1] + x * y * corners[1][1])


def probe_checks(data, held):
    """Errors of one held level's grid tables at every width and height midpoint, with the points
    between the grid simulated: propagated height at each probe, counted at the output or, where the
    output is steep, as the input height at which ngspice gives the table's value (whichever is smaller),
    and immunity at each width midpoint and at each grid width against the column with the height
    midpoints."""
    widths, heights = data.widths[held], data.heights[held]
    width_mids, height_mids = midpoints(widths), midpoints(heights)
    dense_heights = sorted(set(heights) | set(height_mids))
    checks = []
    for load in data.loads:
        probes = [(w, h, None, j) for w in widths for j, h in enumerate(height_mids)]
        probes += [(w, h, i, None) for i, w in enumerate(width_mids) for h in heights]
        probes += [(w, h, i, j) for i, w in enumerate(width_mids) for j, h in enumerate(height_mids)]
        for width, height, width_interval, height_interval in probes:
            table = plane_value(data, held, width, height, load)
            measured = data.peak(held, width, height, load)
            found = input_height(dense_heights, data.column(held, width, load, dense_heights), table)
            checks.append({
                "kind": "height", "held": held, "width": width, "height": height, "load": load,
                "width_interval": width_interval, "height_interval": height_interval,
                "table": table, "ngspice": measured, "input_height": found,
                "error": counted_error(table, measured, height, found),
            })
        for number, width in enumerate(width_mids):
            low, _ = data.immunity_at(held, widths[number], load)
            high, _ = data.immunity_at(held, widths[number + 1], load)
            true, immune = data.immunity_at(held, width, load, dense_heights)
            checks.append({
                "kind": "immunity", "held": held, "width": width, "height": None, "load": load,
                "width_interval": number, "height_interval": None,
                "table": (low + high) / 2, "ngspice": true, "immune": immune, "error": abs((low + high) / 2 - true),
            })
        for width in widths:
            table, _ = data.immunity_at(held, width, load)
            true, immune = data.immunity_at(held, width, load, dense_heights)
            interval = None if immune else between(heights, true)[0]
            checks.append({
                "kind": "immunity", "held": held, "width": width, "height": None, "load": load,
                "width_interval": None, "height_interval": interval,
                "table": table, "ngspice": true, "immune": immune, "error": abs(table - true),
            })
    for number, load in enumerate(midpoints(data.loads)):
        low_load, high_load = data.loads[number], data.loads[number + 1]
        share = (load - low_load) / (high_load - low_load)
        for width in widths:
            for height in heights:
                table = (1 - share) * data.peak(held, width, height, low_load) + \
                    share * data.peak(held, width, height, high_load)
                measured = data.peak(held, width, height, load)
                found = input_height(dense_heights, data.column(held, width, load, dense_heights), table)
                checks.append({
                    "kind": "height", "held": held, "width": width, "height": height, "load": load,
                    "width_interval": None, "height_interval": None, "load_interval": number,
                    "table": table, "ngspice": measured, "input_height": found,
                    "error": counted_error(table, measured, height, found),
                })
            low, _ = data.immunity_at(held, width, low_load)
            high, _ = data.immunity_at(held, width, high_load)
            true, immune = data.immunity_at(held, width, load, dense_heights)
            table = (1 - share) * low + share * high
            checks.append({
                "kind": "immunity", "held": held, "width": width, "height": None, "load": load,
                "width_interval": None, "height_interval": None, "load_interval": number,
                "table": table, "ngspice": true, "immune": immune, "error": abs(table - true),
            })
    return checks


def counted_error(table, measured, height, found):
    """The propagated height's error (V): at the output, or at the input where that is smaller."""
    output = abs(table - measured)
    return output if found is None else min(output, abs(found - height))


@dataclass
class NoiseGrid:
    widths: list  # ns
    heights: list  # shares of the supply
    loads: list  # pF
    most_points: int
    rounds: int
    per_round: int  # points that an axis gains at most in a round, worst first
    target: float  # V, refinement aims inside the limit
    limit: float  # V


def grow(values, worst, grid):
    """An index with the midpoints of worst (midpoint -> share of the target) added, worst first, a few a
    round and up to the point count that an axis may have."""
    room = min(grid.most_points - len(values), grid.per_round)
    chosen = sorted(worst, key=lambda point: -worst[point])[:max(room, 0)]
    return sorted(set(values) | set(chosen))


def refine(data, held, checks, grid):
    """Add to one held level's indexes the width and height midpoints of the intervals where a probe
    misses the target, worst first, a few a round and up to the point count that an axis may have."""
    widths, heights = data.widths[held], data.heights[held]
    width_mids, height_mids = midpoints(widths), midpoints(heights)
    width_worst, height_worst = {}, {}
    for check in checks:
        ratio = check["error"] / grid.target
        if ratio <= 1:
            continue
        if check["width_interval"] is not None:
            point = width_mids[check["width_interval"]]
            width_worst[point] = max(ratio, width_worst.get(point, 0))
        if check["height_interval"] is not None:
            point = height_mids[check["height_interval"]]
            height_worst[point] = max(ratio, height_worst.get(point, 0))

    new_widths, new_heights = grow(widths, width_worst, grid), grow(heights, height_worst, grid)
    changed = new_widths != widths or new_heights != heights
    data.widths[held], data.heights[held] = new_widths, new_heights
    return changed


def simulate(data, spec, wanted, header, netlist, stage, pool):
    """Runs, for each held level and width, one session of every (load, height) that it still lacks.
    wanted: held -> (widths, heights, loads)."""
    jobs = []
    for held, (widths, heights, loads) in wanted.items():
        for width in widths:
            runs = [(load, height) for load in loads for height in heights
                    if (held, width, height, load) not in data.points]
            if runs:
                jobs.append(((held, width, runs),
                             session_job(spec, data.receiver, held, width, runs, header, netlist, data.vdd, stage)))
    outcomes = pool.run([job for _, job in jobs])
    for ((held, width, runs), _), outcome in zip(jobs, outcomes):
        for (load, height), value in zip(runs, outcome.value):
            data.points[(held, width, height, load)] = value


def dense(data, held):
    return (sorted(set(data.widths[held]) | set(midpoints(data.widths[held]))),
            sorted(set(data.heights[held]) | set(midpoints(data.heights[held]))),
            sorted(set(data.loads) | set(midpoints(data.loads))))


def refine_loads(data, checks, grid):
    """Add the load midpoints of the intervals where a probe of either held level misses the target,
    worst first, a few a round and up to the point count that an axis may have."""
    mids, worst = midpoints(data.loads), {}
    for check in checks:
        if check.get("load_interval") is not None and check["error"] > grid.target:
            point = mids[check["load_interval"]]
            worst[point] = max(check["error"] / grid.target, worst.get(point, 0))
    loads = grow(data.loads, worst, grid)
    changed = loads != data.loads
    data.loads = loads
    return changed


def characterize_receiver(spec, receiver, grid, corner, header, netlist, vdd, pool, index=None):
    """Noise tables of one receiver pin. On a committed index the grid points alone are simulated;
    without one each held level's width and height indexes are refined by probing between points."""
    data = NoiseData(receiver, vdd, [key(load) for load in grid.loads])
    stage = f"{corner}_noise"
    if index is not None:
        for held in HELD:
            data.widths[held] = [key(value) for value in index[held]["widths_ns"]]
            data.heights[held] = [key(share * vdd) for share in index[held]["heights"]]
        data.loads = [key(value / 1e3) for value in index["loads_ff"]]
        simulate(data, spec, {held: (data.widths[held], data.heights[held], data.loads) for held in HELD}, header,
                 netlist, f"{stage}_index", pool)
        data.misses = [miss for held in HELD for miss in index[held].get("release_misses", [])]
        return data
    open_levels = set(HELD)
    for held in HELD:
        data.widths[held] = [key(value) for value in grid.widths]
        data.heights[held] = [key(share * vdd) for share in grid.heights]
    checks = {}
    for round_number in range(grid.rounds + 1):
        simulate(data, spec, {held: dense(data, held) for held in sorted(open_levels)}, header, netlist,
                 f"{stage}_r{round_number}", pool)
        for held in sorted(open_levels):
            checks[held] = probe_checks(data, held)
        if round_number == grid.rounds:
            break
        # the loads are one index for both held levels, so a new load opens both again
        loads_changed = refine_loads(data, checks["high"] + checks["low"], grid)
        for held in sorted(open_levels):
            if not refine(data, held, checks[held], grid):
                open_levels.discard(held)
        if loads_changed:
            open_levels = set(HELD)
        if not open_levels:
            break
    data.probes = checks["high"] + checks["low"]
    data.misses = [check for check in data.probes if check["error"] > grid.limit]
    return data


def result(data, when, probed):
    """The receiver pin's tables as the Liberty writer takes them."""
    entry = {
        "cell": data.receiver.cell, "pin": data.receiver.pin, "output": data.receiver.output, "when": when,
        "sides": dict(data.receiver.sides), "paths": list(data.receiver.paths), "vdd": data.vdd,
        "loads": data.loads, "probed": probed, "misses": data.misses, "probes": len(data.probes),
        "worst": max(data.probes, key=lambda check: check["error"]) if data.probes else None,
        "simulated_points": len(data.points),
    }
    for held in HELD:
        values, immune = data.immunities(held)
        entry[held] = {"widths": data.widths[held], "heights": data.heights[held],
                       "height": data.table(held, "height"), "width": data.table(held, "width"),
                       "immunity": values, "immune": immune}
    return entry
