import math

import numpy as np


class MeasurementError(ValueError):
    pass


DIRECTIONS = ("rise", "fall")
WHICH = ("first", "last")
SENSES = ("max", "min")


def check_choice(name, value, choices):
    if value not in choices:
        raise MeasurementError(f"{name} must be one of {', '.join(choices)}, not {value!r}")


def check_waves(time, *waves):
    time = np.asarray(time)
    if time.ndim != 1:
        raise MeasurementError(f"time must be 1-D, has shape {time.shape}")
    if len(time) < 2:
        raise MeasurementError(f"need at least two samples, have {len(time)}")
    checked = []
    for wave in (time,) + waves:
        wave = np.asarray(wave)
        if wave.ndim != 1 or len(wave) != len(time):
            raise MeasurementError(f"wave of shape {wave.shape} does not match time of length {len(time)}")
        if np.iscomplexobj(wave) or not np.issubdtype(wave.dtype, np.number):
            raise MeasurementError(f"wave must be real numbers, has dtype {wave.dtype}")
        wave = wave.astype(float)
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("wave has NaN or infinite samples")
        checked.append(wave)
    if not np.all(np.diff(checked[0]) > 0):
        raise MeasurementError("time is not strictly increasing")
    return checked


def window_text(start, stop):
    low = "begin" if start is None else f"{start:.6g}"
    high = "end" if stop is None else f"{stop:.6g}"
    return f"[{low}, {high}]"


def all_crossings(time, wave, level, direction):
    # A crossing needs a sample strictly on one side and a later one strictly on the other.
    # Samples exactly at the level between them place the crossing on the first of them;
    # touching the level and turning back is no crossing.
    side = np.sign(wave - level)
    known = np.flatnonzero(side)
    before = known[:-1]
    after = known[1:]
    wanted = 1.0 if direction == "rise" else -1.0
    passes = (side[before] == -wanted) & (side[after] == wanted)
    before = before[passes]
    after = after[passes]

    # interpolate adjacent pairs
    adjacent = after == before + 1
    times = time[before + 1].copy()
    low = before[adjacent]
    high = after[adjacent]
    fraction = (level - wave[low]) / (wave[high] - wave[low])
    times[adjacent] = time[low] + fraction * (time[high] - time[low])
    return times


def crossings(time, wave, level, direction, start=None, stop=None) -> np.ndarray:
    check_choice("direction", direction, DIRECTIONS)
    time, wave = check_waves(time, wave)
    level = float(level)
    if not math.isfinite(level):
        raise MeasurementError(f"level must be finite, not {level}")
    if start is not None and stop is not None and start >= stop:
        raise MeasurementError(f"crossing window {window_text(start, stop)} is empty")

    times = all_crossings(time, wave, level, direction)
    inside = np.ones(len(times), dtype=bool)
    if start is not None:
        inside &= times >= start
    if stop is not None:
        inside &= times <= stop
    return times[inside]


def crossing(time, wave, level, direction, which="first", start=None, stop=None) -> float:
    # A coupled edge can cross 50% more than once. Opposite switching counts the last
    # crossing in the final direction and same switching the first. The crosstalk
    # benches pick which by their label.
    check_choice("which", which, WHICH)
    times = crossings(time, wave, level, direction, start=start, stop=stop)
    if len(times) == 0:
        raise MeasurementError(
            f"no {direction} crossing of level {float(level):.6g} ({which}) in {window_text(start, stop)}"
        )
    return float(times[0] if which == "first" else times[-1])


def check_supply(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd must be a positive voltage, not {vdd}")


def check_percent(name, value):
    if not 0.0 < value < 100.0:
        raise MeasurementError(f"{name} must lie between 0 and 100, not {value}")


def delay(
    time,
    input_wave,
    output_wave,
    vdd,
    input_direction,
    output_direction,
    input_pct=50.0,
    output_pct=50.0,
    which="first",
) -> float:
    check_supply(vdd)
    check_percent("input_pct", input_pct)
    check_percent("output_pct", output_pct)
    time, input_wave, output_wave = check_waves(time, input_wave, output_wave)

    try:
        input_time = crossing(time, input_wave, vdd * input_pct / 100.0, input_direction, which)
    except MeasurementError as error:
        raise MeasurementError(f"delay input: {error}") from None
    try:
        output_time = crossing(time, output_wave, vdd * output_pct / 100.0, output_direction, which, start=input_time)
    except MeasurementError as error:
        raise MeasurementError(f"delay output after input crossing at {input_time:.6g}: {error}") from None
    return output_time - input_time


def transition(time, wave, vdd, direction, lower_pct=20.0, upper_pct=80.0, which="first") -> float:
    check_choice("direction", direction, DIRECTIONS)
    check_supply(vdd)
    check_percent("lower_pct", lower_pct)
    check_percent("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasurementError(f"lower_pct {lower_pct} must be below upper_pct {upper_pct}")

    lower = vdd * lower_pct / 100.0
    upper = vdd * upper_pct / 100.0
    first_level, second_level = (lower, upper) if direction == "rise" else (upper, lower)

    try:
        first_time = crossing(time, wave, first_level, direction, which)
        second_time = crossing(time, wave, second_level, direction, "first", start=first_time)
    except MeasurementError as error:
        raise MeasurementError(f"transition: {error}") from None
    slew = second_time - first_time
    if not slew > 0:
        raise MeasurementError(f"transition: {direction} slew {slew:.6g} is not positive")
    return slew


def parabola_vertex(times, values):
    # fit around the middle sample
    left = times[0] - times[1]
    right = times[2] - times[1]
    left_rise = values[0] - values[1]
    right_rise = values[2] - values[1]
    curvature = (right_rise / right - left_rise / left) / (right - left)
    slope = left_rise / left - curvature * left
    if curvature == 0.0:
        return float(times[1]), float(values[1])
    offset = min(max(-slope / (2.0 * curvature), left), right)
    return float(times[1] + offset), float(values[1] + slope * offset + curvature * offset * offset)


def peak(time, wave, sense="max", start=None, stop=None) -> tuple[float, float]:
    check_choice("sense", sense, SENSES)
    time, wave = check_waves(time, wave)

    inside = np.ones(len(time), dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    indices = np.flatnonzero(inside)
    if len(indices) == 0:
        raise MeasurementError(f"no samples for the {sense} peak in {window_text(start, stop)}")

    times = time[indices]
    values = wave[indices]
    index = int(np.argmax(values) if sense == "max" else np.argmin(values))
    if index == 0 or index == len(values) - 1:
        return float(times[index]), float(values[index])
    return parabola_vertex(times[index - 1 : index + 2], values[index - 1 : index + 2])


def charge(time, current, start, stop) -> float:
    time, current = check_waves(time, current)
    if not start < stop:
        raise MeasurementError(f"charge window {window_text(start, stop)} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"charge window {window_text(start, stop)} lies outside the data [{time[0]:.6g}, {time[-1]:.6g}]"
        )

    inner = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inner], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def worst(values: dict, sense="max"):
    check_choice("sense", sense, SENSES)
    if not values:
        raise MeasurementError(f"no values to pick the {sense} from")

    chosen = None
    for key, value in values.items():
        value = float(value)
        if math.isnan(value):
            raise MeasurementError(f"value for {key!r} is NaN")
        if chosen is None or (value > best if sense == "max" else value < best):
            chosen, best = key, value
    return chosen


def elementwise_worst(tables: dict, sense="max") -> np.ndarray:
    check_choice("sense", sense, SENSES)
    if not tables:
        raise MeasurementError(f"no tables to pick the {sense} from")

    arrays = {key: np.asarray(table, dtype=float) for key, table in tables.items()}
    shapes = {array.shape for array in arrays.values()}
    if len(shapes) != 1:
        raise MeasurementError(f"tables differ in shape: {sorted(shapes)}")
    for key, array in arrays.items():
        if np.isnan(array).any():
            raise MeasurementError(f"table {key!r} has NaN entries")

    stack = np.stack(list(arrays.values()))
    return stack.max(axis=0) if sense == "max" else stack.min(axis=0)
