import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from drive_couple.cells.characterize import DECKS
from drive_couple.spice.measure import MeasurementError, charge, check_waves
from drive_couple.spice.runner import Job
from drive_couple.wires.sweep import read_toml

BITS = 12
PASSES = ("measure", "calibrate")
SWITCHES = {"victim": "s1", "dummy": "s3"}  # the switch of each side onto its summing node
DEVICES = ("nfet", "pfet")
SIGNS = {"trip_high": 1, "trip_low": -1}
LEVEL_TOLERANCE = 0.05  # a saved logic level further than this from 0 or 1 is garbled


class IntegratorError(RuntimeError):
    pass


# CONFIGURATION

@dataclass(frozen=True)
class Settings:
    supply_v: float
    common_mode_v: float
    reference_v: float
    feedback_ff: float
    offset_ff: float
    period_ns: float
    steps_per_phase: int
    count_limit: int
    usable_ff: tuple
    reltol: float
    gain: float
    pole_hz: float
    input_offset_mv: float
    input_cm_ms: float
    nfet_w_um: float
    pfet_w_um: float
    switch_l_um: float
    ideal_ff: tuple
    ideal_victim_ground_ff: float
    ideal_aggressor_ground_ff: float
    ramp_ns: float
    settle_fraction: float
    sample: tuple
    release_outside: tuple  # the release's line pairs outside the usable range, by Magic's coupling
    mismatch_structure: str
    mismatch_cases: tuple

    @property
    def scale_ff(self):
        """Cf Vref / Vdd, the capacitance of one count at the trip."""
        return self.feedback_ff * self.reference_v / self.supply_v


def number(path, what, value, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise IntegratorError(f"{path}: {what} must be a number above {low:g}, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Mismatch:
    """One switch onto a summing node widened, with both offset capacitors left out."""

    side: str  # victim or dummy
    device: str  # nfet or pfet
    width_um: float

    @property
    def name(self):
        return f"{self.side}_{self.device}"

    @property
    def switch(self):
        return SWITCHES[self.side]


def mismatch_structure(path, name):
    if not isinstance(name, str) or not name:
        raise IntegratorError(f"{path}: the mismatch structure must be a name, not {name!r}")
    return name


def mismatch_cases(path, table):
    if not isinstance(table, dict) or not table:
        raise IntegratorError(f"{path}: mismatch cases must be a table of SIDE_DEVICE = width in um")
    cases = []
    for name, width in table.items():
        side, _, device = name.partition("_")
        if side not in SWITCHES or device not in DEVICES:
            raise IntegratorError(f"{path}: mismatch case {name} must be one of "
                                  f"{', '.join(f'{s}_{d}' for s in SWITCHES for d in DEVICES)}")
        cases.append(Mismatch(side, device, number(path, f"mismatch {name} width", width)))
    return tuple(cases)


def structure_names(path, what, names):
    if (not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names)
            or len(set(names)) != len(names)):
        raise IntegratorError(f"{path}: {what} must be distinct names")
    return tuple(names)


def load_settings(path="config/integrator.toml"):
    path = Path(path)
    config = read_toml(path, "integrator settings", IntegratorError)
    try:
        limit = config["count_limit"]
        if limit != 2 ** BITS - 1:
            raise IntegratorError(f"{path}: count_limit must be {2 ** BITS - 1}, the {BITS}-bit counter's, "
                                  f"not {limit!r}")
        steps = config["steps_per_phase"]
        if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
            raise IntegratorError(f"{path}: steps_per_phase must be a whole number of at least 1, not {steps!r}")
        usable = tuple(number(path, "a usable_ff bound", value) for value in config["usable_ff"])
        if len(usable) != 2 or usable[0] >= usable[1]:
            raise IntegratorError(f"{path}: usable_ff must be a low and a higher bound, not {usable!r}")
        ideal = tuple(number(path, "an ideal coupling_ff", value) for value in config["ideal"]["coupling_ff"])
        sample = structure_names(path, "sample structures", config["sample"]["structures"])
        release_outside = structure_names(path, "release outside structures", config["release"]["outside"])
        common = number(path, "common_mode_v", config["common_mode_v"])
        supply = number(path, "supply_v", config["supply_v"])
        if not common < supply:
            raise IntegratorError(f"{path}: the common mode must lie below the supply")
        settings = Settings(
            supply_v=supply,
            common_mode_v=common,
            reference_v=number(path, "reference_v", config["reference_v"]),
            feedback_ff=number(path, "feedback_ff", config["feedback_ff"]),
            offset_ff=number(path, "offset_ff", config["offset_ff"]),
            period_ns=number(path, "period_ns", config["period_ns"]),
            steps_per_phase=steps,
            count_limit=limit,
            usable_ff=usable,
            reltol=number(path, "reltol", config["reltol"]),
            gain=number(path, "opamp gain", config["opamp"]["gain"]),
            pole_hz=number(path, "opamp pole_hz", config["opamp"]["pole_hz"]),
            input_offset_mv=number(path, "opamp input_offset_mv", config["opamp"]["input_offset_mv"], -math.inf),
            input_cm_ms=number(path, "opamp input_cm_ms", config["opamp"]["input_cm_ms"]),
            nfet_w_um=number(path, "switch nfet_w_um", config["switch"]["nfet_w_um"]),
            pfet_w_um=number(path, "switch pfet_w_um", config["switch"]["pfet_w_um"]),
            switch_l_um=number(path, "switch l_um", config["switch"]["l_um"]),
            ideal_ff=ideal,
            ideal_victim_ground_ff=number(path, "ideal victim_ground_ff", config["ideal"]["victim_ground_ff"]),
            ideal_aggressor_ground_ff=number(path, "ideal aggressor_ground_ff",
                                             config["ideal"]["aggressor_ground_ff"]),
            ramp_ns=number(path, "charge ramp_ns", config["charge"]["ramp_ns"]),
            settle_fraction=number(path, "charge settle_fraction", config["charge"]["settle_fraction"]),
            sample=sample,
            release_outside=release_outside,
            mismatch_structure=mismatch_structure(path, config["mismatch"]["structure"]),
            mismatch_cases=mismatch_cases(path, config["mismatch"]["cases"]),
        )
    except KeyError as error:
        raise IntegratorError(f"{path}: missing key {error}") from None
    except TypeError as error:
        raise IntegratorError(f"{path}: {error}") from None
    return settings


# POINTS

@dataclass(frozen=True)
class Point:
    """A line pair or a pair of ideal capacitors, as a subcircuit with the ports
    victim_near victim_far aggressor_near aggressor_far."""

    name: str
    subckt: str  # its name in the deck
    text: str  # its definition
    magic_ff: float | None  # Magic's coupling, None for an ideal capacitor
    nominal_ff: float  # the coupling that the netlist holds

    @property
    def ideal(self):
        return self.magic_ff is None


def ideal_point(settings, coupling_ff):
    name = f"ideal_{coupling_ff:.2f}".replace(".", "p")
    text = "\n".join([
        f".subckt {name} victim_near victim_far aggressor_near aggressor_far",
        f"cc victim_near aggressor_near {coupling_ff:.9g}f",
        f"cgv victim_near 0 {settings.ideal_victim_ground_ff:.9g}f",
        f"cga aggressor_near 0 {settings.ideal_aggressor_ground_ff:.9g}f",
        "rv victim_near victim_far 1",
        "ra aggressor_near aggressor_far 1",
        f".ends {name}",
    ]) + "\n"
    return Point(name, name, text, None, coupling_ff)


def line_point(name, subckt_text, magic_ff, nominal_ff):
    return Point(name, name, subckt_text, magic_ff, nominal_ff)


# TIMING

@dataclass(frozen=True)
class Timing:
    """Cycle 0 resets the feedback capacitors, and cycle k samples at its integrate phase's end."""

    period: float  # s
    max_step: float

    @property
    def edge(self):
        return 0.01 * self.period

    @property
    def phi1_on(self):
        return 0.025 * self.period

    @property
    def phase_width(self):
        return 0.44 * self.period

    @property
    def phi2_off(self):
        return 0.975 * self.period

    @property
    def phi2_low(self):
        return 0.54 * self.period

    @property
    def drive_at(self):
        return self.period + 0.1 * self.period

    @property
    def drive_edge(self):
        return 0.025 * self.period

    @property
    def drive_width(self):
        return 0.475 * self.period

    @property
    def first_sample(self):
        return self.period + 0.45 * self.period

    def stop_time(self, limit):
        return self.period * (limit + 2)


def timing(settings, halving=0):
    period = settings.period_ns * 1e-9
    return Timing(period, period / 2 / settings.steps_per_phase / 2 ** halving)


# DECKS

def saved_vectors():
    digital = [f"q{bit}" for bit in range(BITS)] + list(SIGNS) + ["done"]
    return digital, [f"v(a_{name})" for name in digital] + ["v(sum_p)", "v(sum_n)", "v(aggressor)"]


def counter_lines():
    lines = []
    for bit in range(BITS):
        clock = "clock" if bit == 0 else f"q{bit - 1}_n"
        lines.append(f"acount{bit} one {clock} zero zero q{bit} q{bit}_n tff")
    lines.append(f"afull [{' '.join(f'q{bit}' for bit in range(BITS))}] full and")
    return "\n".join(lines)


def switch_widths(settings, mismatch, switch):
    widths = {"nfet": settings.nfet_w_um, "pfet": settings.pfet_w_um}
    if mismatch is not None and mismatch.switch == switch:
        widths[mismatch.device] = mismatch.width_um
    return f"nfet_w={widths['nfet']:g} pfet_w={widths['pfet']:g}"


def pass_deck(settings, point, mode, corner, header, raw, halving=0, dummy=True, mismatch=None):
    if mode not in PASSES:
        raise IntegratorError(f"pass must be one of {', '.join(PASSES)}, not {mode!r}")
    clock = timing(settings, halving)
    supply = settings.supply_v
    if mode == "measure":
        aggressor = (f"vaggressor aggressor 0 pulse(0 {supply:g} {clock.drive_at:.6g} {clock.drive_edge:.6g} "
                     f"{clock.drive_edge:.6g} {clock.drive_width:.6g} {clock.period:.6g})")
    else:
        aggressor = "vaggressor aggressor 0 0"
    offset = mismatch is None
    if offset:
        offset_line = f"coffset victim_line offset_drive {settings.offset_ff:.9g}f"
    else:
        offset_line = "* no offset capacitor"
    if dummy:
        dummy_lines = f"xdummy dummy_line dummy_far 0 dummy_aggressor_far {point.subckt}"
        if offset:
            dummy_lines += f"\ncdummy_offset dummy_line 0 {settings.offset_ff:.9g}f"
    else:
        dummy_lines = "* no dummy line pair"
    digital, saves = saved_vectors()
    template = Template((DECKS / "integrator.sp").read_text())
    return template.substitute(
        point=point.name, mode=mode, corner=corner, header=header, pairs=point.text.rstrip("\n"),
        supply=f"{supply:g}", common_mode=f"{settings.common_mode_v:g}", reference=f"{settings.reference_v:g}",
        phi1_on=f"{clock.phi1_on:.6g}", phi2_off=f"{clock.phi2_off:.6g}", phi2_low=f"{clock.phi2_low:.6g}",
        edge=f"{clock.edge:.6g}",
        phase_width=f"{clock.phase_width:.6g}", period=f"{clock.period:.6g}",
        reset_off=f"{clock.period:.6g}", reset_done=f"{clock.period + clock.edge:.6g}",
        sample_at=f"{clock.first_sample:.6g}", aggressor=aggressor, drive_at=f"{clock.drive_at:.6g}",
        drive_edge=f"{clock.drive_edge:.6g}", drive_width=f"{clock.drive_width:.6g}",
        pair=point.subckt, offset=offset_line, dummy=dummy_lines, switch_l=f"{settings.switch_l_um:g}",
        **{f"s{number}_widths": switch_widths(settings, mismatch, f"s{number}") for number in range(1, 5)},
        gain=f"{settings.gain:g}", input_offset=f"{settings.input_offset_mv * 1e-3:.6g}",
        input_cm_s=f"{settings.input_cm_ms * 1e-3:.6g}",
        pole_c=f"{1 / (2 * math.pi * settings.pole_hz * 1e3):.6g}", feedback_ff=f"{settings.feedback_ff:g}",
        counter=counter_lines(), digital=" ".join(digital), analog=" ".join(f"a_{name}" for name in digital),
        reltol=f"{settings.reltol:g}", saves=" ".join(saves), max_step=f"{clock.max_step:.6g}",
        stop_time=f"{clock.stop_time(settings.count_limit):.6g}", raw=raw,
    )


# READING A PASS

@dataclass(frozen=True)
class Count:
    count: int | None  # None when the pass did not trip within the limit
    sign: int  # +1 at plus the reference, -1 at minus it, 0 without a trip
    trip_time: float | None  # s
    mean_sum_v: float  # time average of the victim's summing node after the reset
    aggressor_swing_v: float
    excursion_v: float  # farthest either summing node lies from the common mode after the reset

    @property
    def tripped(self):
        return self.sign != 0


def logic_level(plot, name, index=-1):
    value = float(np.real(plot.vector(f"v(a_{name})")[index]))
    if not math.isfinite(value) or min(abs(value), abs(value - 1)) > LEVEL_TOLERANCE:
        raise MeasurementError(f"{name} ends at {value!r}, which is no logic level")
    return int(round(value))


def read_count(plot, clock, limit, common_mode):
    """The count, the sign of the trip and the summing-node mean and excursion of one pass, from
    the raw file. The counter is checked against the trip time, and a run must end at its trip or
    at the limit."""
    time = np.real(plot.vector("time"))
    sum_p = np.real(plot.vector("v(sum_p)"))
    sum_n = np.real(plot.vector("v(sum_n)"))
    aggressor = np.real(plot.vector("v(aggressor)"))
    time, sum_p, sum_n, aggressor = check_waves(time, sum_p, sum_n, aggressor)
    count = sum(logic_level(plot, f"q{bit}") << bit for bit in range(BITS))
    trips = {name: logic_level(plot, name) for name in SIGNS}
    # the run stops as done passes half way, 1 ns after the counter and the latches settled
    done = float(np.real(plot.vector("v(a_done)"))[-1]) > 0.5
    if all(trips.values()):
        raise MeasurementError("both comparator polarities tripped")
    if not done:
        raise MeasurementError(f"the run ended at {time[-1]:.6g} s before the counter stopped")

    sign, trip_time = 0, None
    for name, value in trips.items():
        if value:
            sign = SIGNS[name]
            wave = np.real(plot.vector(f"v(a_{name})"))
            trip_time = float(time[np.argmax(wave > 0.5)])
    if sign:
        samples = math.floor((trip_time - clock.first_sample) / clock.period) + 1
        if samples != count:
            raise MeasurementError(f"the counter reads {count} but the trip came at sample {samples}")
    elif count != limit:
        raise MeasurementError(f"the counter stopped at {count} without a trip, short of its limit {limit}")

    after = time >= clock.period
    mean = float(np.trapezoid(sum_p[after], time[after]) / (time[after][-1] - time[after][0]))
    swing = float(aggressor[after].max() - aggressor[after].min())
    excursion = float(max(np.abs(sum_p[after] - common_mode).max(), np.abs(sum_n[after] - common_mode).max()))
    return Count(count if sign else None, sign, trip_time, mean, swing, excursion)


def pass_job(settings, point, mode, corner, header, halving=0, dummy=True, mismatch=None):
    clock = timing(settings, halving)
    name = f"integrator_{point.name}_{mode}_{corner}" + (f"_h{halving}" if halving else "") + \
        ("" if dummy else "_no_dummy") + (f"_{mismatch.name}" if mismatch else "")
    raw = f"{name}.raw"
    case = f" with the {mismatch.name} switch widened" if mismatch else ""

    def deck(attempt):
        return pass_deck(settings, point, mode, corner, header, raw, halving, dummy, mismatch)

    def measure(plot):
        result = read_count(plot, clock, settings.count_limit, settings.common_mode_v)
        quiet = mode == "calibrate"
        swing = result.aggressor_swing_v
        if (quiet and swing > 1e-3) or (not quiet and swing < 0.99 * settings.supply_v):
            raise MeasurementError(f"the aggressor swung {swing:.6g} V in the {mode} pass")
        return result

    return Job(name=name, point=f"{point.name} {mode} pass at {corner}{case}", deck=deck, measure=measure,
               attempts=1, writes_raw=True)


# DIRECT CHARGE

def charge_deck(settings, point, corner, header):
    ramp = settings.ramp_ns * 1e-9
    start = ramp
    stop = start + ramp + 40 * ramp
    template = Template((DECKS / "coupling_charge.sp").read_text())
    return template.substitute(
        point=point.name, corner=corner, header=header, pairs=point.text.rstrip("\n"), pair=point.subckt,
        common_mode=f"{settings.common_mode_v:g}", supply=f"{settings.supply_v:g}", start=f"{start:.6g}",
        end=f"{start + ramp:.6g}", step=f"{ramp / 100:.6g}", stop=f"{stop:.6g}",
    ), start


def coupling_from_charge(time, current, start, swing, settle_fraction):
    """Ccp in fF from the victim source's current over an aggressor edge of the given swing:
    the charge from the edge's start until the current last exceeds the settle fraction of its peak."""
    time, current = check_waves(time, current)
    drawn = current  # into the source's positive node, where the coupling pushes charge onto the line
    peak = float(np.max(np.abs(drawn)))
    if peak == 0:
        raise MeasurementError("the victim source carries no current")
    above = np.flatnonzero(np.abs(drawn) > settle_fraction * peak)
    settled = above[-1] + 1
    if settled >= len(time):
        raise MeasurementError(f"the current did not settle to {settle_fraction:g} of its peak by {time[-1]:.6g} s")
    return charge(time, drawn, start, float(time[settled])) / swing * 1e15


def charge_job(settings, point, corner, header):
    text, start = charge_deck(settings, point, corner, header)

    def measure(plot):
        time = np.real(plot.vector("time"))
        current = np.real(plot.vector("i(vvictim)"))
        return coupling_from_charge(time, current, start, settings.supply_v, settings.settle_fraction)

    return Job(name=f"charge_{point.name}_{corner}", point=f"{point.name} charge reference at {corner}",
               deck=lambda attempt: text, measure=measure, attempts=1)
