import math

import numpy as np
import pytest

from drive_couple.spice.measure import (
    MeasurementError,
    charge,
    crossing,
    crossings,
    delay,
    elementwise_worst,
    peak,
    transition,
    worst,
)

VDD = 1.8
HALF = 0.9
PS = 1e-12


def triangle(peak_level, points=101, width=1e-9):
    time = np.linspace(0.0, width, points)
    wave = peak_level * (1.0 - np.abs(2.0 * time / width - 1.0))
    return time, wave


def ramp(time, begin, end, direction):
    fraction = np.clip((time - begin) / (end - begin), 0.0, 1.0)
    return VDD * fraction if direction == "rise" else VDD * (1.0 - fraction)


# CROSSING THRESHOLD


def test_rising_pulse_just_below_half_does_not_cross():
    time, wave = triangle(0.499 * VDD)
    with pytest.raises(MeasurementError) as caught:
        crossing(time, wave, HALF, "rise")
    message = str(caught.value)
    assert "rise" in message and "0.9" in message and "first" in message
    with pytest.raises(MeasurementError):
        crossing(time, wave, HALF, "fall", which="last")


def test_rising_pulse_just_above_half_crosses():
    peak_level = 0.501 * VDD
    time, wave = triangle(peak_level)
    expected_rise = 0.5e-9 * HALF / peak_level
    expected_fall = 1e-9 - expected_rise
    assert crossing(time, wave, HALF, "rise") == pytest.approx(expected_rise, rel=1e-12, abs=0)
    assert crossing(time, wave, HALF, "fall") == pytest.approx(expected_fall, rel=1e-12, abs=0)


def test_falling_pulse_just_above_half_does_not_cross():
    time, dip = triangle(0.499 * VDD)
    with pytest.raises(MeasurementError) as caught:
        crossing(time, VDD - dip, HALF, "fall")
    assert "fall" in str(caught.value)


def test_falling_pulse_just_below_half_crosses():
    depth = 0.501 * VDD
    time, dip = triangle(depth)
    expected_fall = 0.5e-9 * HALF / depth
    assert crossing(time, VDD - dip, HALF, "fall") == pytest.approx(expected_fall, rel=1e-12, abs=0)
    assert crossing(time, VDD - dip, HALF, "rise") == pytest.approx(1e-9 - expected_fall, rel=1e-12, abs=0)


def test_interpolation_between_uneven_samples():
    time = np.array([0.0, 10.0, 35.0, 36.0, 80.0]) * PS
    wave = np.array([0.0, 0.2, 1.45, 1.5, 1.8])
    result = crossing(time, wave, HALF, "rise")
    # segment from 10 ps to 35 ps rises 0.05 V per ps
    assert result == pytest.approx(24.0 * PS, rel=1e-12, abs=0)
    assert time[1] < result < time[2]


def test_crossing_in_last_interval():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PS
    assert crossing(time, [0.0, 0.0, 0.0, VDD], HALF, "rise") == pytest.approx(2.5 * PS, rel=1e-9, abs=0)
    assert crossing(time, [VDD, VDD, VDD, 0.3], HALF, "fall") == pytest.approx(2.6 * PS, rel=1e-9, abs=0)
    assert crossing([0.0, 1.0], [0.0, VDD], HALF, "rise") == pytest.approx(0.5, rel=1e-9, abs=0)


def test_three_crossings_rise_fall_rise():
    time = np.linspace(0.0, 2.0, 201)
    wave = HALF - 0.5 * np.cos(1.5 * math.pi * time)
    first = crossing(time, wave, HALF, "rise", which="first")
    last = crossing(time, wave, HALF, "rise", which="last")
    fall = crossing(time, wave, HALF, "fall")
    assert first == pytest.approx(1.0 / 3.0, abs=1e-4)
    assert fall == pytest.approx(1.0, abs=1e-4)
    assert last == pytest.approx(5.0 / 3.0, abs=1e-4)
    assert first < fall < last
    assert len(crossings(time, wave, HALF, "rise")) == 2
    assert len(crossings(time, wave, HALF, "fall")) == 1
    assert crossing(time, wave, HALF, "fall", which="last") == pytest.approx(fall, rel=1e-9, abs=0)
    assert crossing(time, wave, HALF, "rise", start=0.5, stop=2.0) == pytest.approx(last, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        crossing(time, wave, HALF, "fall", start=1.1, stop=2.0)


def test_sample_at_level_rule():
    time = np.arange(5.0)

    # passing through the level
    assert crossing(time, [0.0, 0.0, HALF, VDD, VDD], HALF, "rise") == 2.0
    assert crossing(time, [VDD, HALF, 0.0, 0.0, 0.0], HALF, "fall") == 1.0
    assert crossing(time, [0.0, HALF, HALF, HALF, VDD], HALF, "rise") == 1.0
    assert list(crossings(time, [0.0, HALF, VDD, HALF, 0.0], HALF, "rise")) == [1.0]

    # touching and turning back
    for wave in ([0.0, HALF, 0.0, HALF, 0.0], [VDD, HALF, VDD, HALF, VDD], [0.0, HALF, HALF, 0.0, 0.0]):
        assert len(crossings(time, wave, HALF, "rise")) == 0
        assert len(crossings(time, wave, HALF, "fall")) == 0

    # starting or ending at the level
    with pytest.raises(MeasurementError):
        crossing(time, [HALF, VDD, VDD, VDD, VDD], HALF, "rise")
    with pytest.raises(MeasurementError):
        crossing(time, [0.0, 0.0, 0.0, 0.0, HALF], HALF, "rise")


def test_window_limits():
    time = np.linspace(0.0, 2.0, 201)
    wave = HALF - 0.5 * np.cos(1.5 * math.pi * time)
    with pytest.raises(MeasurementError) as caught:
        crossing(time, wave, HALF, "rise", start=0.5, stop=1.5)
    assert "[0.5, 1.5]" in str(caught.value)
    with pytest.raises(MeasurementError):
        crossing(time, wave, HALF, "rise", start=2.0, stop=1.0)


def test_input_checks():
    time = np.linspace(0.0, 1.0, 5)
    wave = np.linspace(0.0, VDD, 5)
    bad_inputs = [
        (time.reshape(1, 5), wave),
        (time, wave[:4]),
        (time[:1], wave[:1]),
        (time[::-1], wave),
        (np.array([0.0, 0.25, 0.25, 0.75, 1.0]), wave),
        (time, np.array([0.0, np.nan, 1.0, 1.5, VDD])),
        (time, wave.astype(complex)),
    ]
    for bad_time, bad_wave in bad_inputs:
        with pytest.raises(MeasurementError):
            crossing(bad_time, bad_wave, HALF, "rise")
    with pytest.raises(MeasurementError):
        crossing(time, wave, HALF, "up")
    with pytest.raises(MeasurementError):
        crossing(time, wave, HALF, "rise", which="middle")
    with pytest.raises(TypeError):
        crossing(time, wave, HALF)


# DELAY AND TRANSITION


def test_transition_of_linear_ramps():
    time = np.linspace(0.0, 400.0, 401) * PS
    rising = ramp(time, 100 * PS, 200 * PS, "rise")
    falling = ramp(time, 100 * PS, 200 * PS, "fall")
    assert transition(time, rising, VDD, "rise") == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert transition(time, falling, VDD, "fall") == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert transition(time, rising, VDD, "rise", 10.0, 90.0) == pytest.approx(80 * PS, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        transition(time, rising, VDD, "fall")
    with pytest.raises(MeasurementError):
        transition(time, falling, VDD, "rise")
    with pytest.raises(MeasurementError):
        transition(time, rising, VDD, "rise", 80.0, 20.0)


def test_transition_on_uneven_grid():
    time = np.array([0.0, 110.0, 125.0, 170.0, 190.0, 300.0]) * PS
    wave = ramp(time, 100 * PS, 200 * PS, "rise")
    assert transition(time, wave, VDD, "rise") == pytest.approx(60 * PS, rel=1e-9, abs=0)


def test_transition_last_edge_after_glitch():
    time = np.linspace(0.0, 600.0, 601) * PS
    glitch = ramp(time, 50 * PS, 100 * PS, "rise") - ramp(time, 100 * PS, 150 * PS, "rise")
    edge = ramp(time, 300 * PS, 400 * PS, "rise")
    wave = 0.5 * glitch + edge
    assert transition(time, wave, VDD, "rise", which="last") == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert transition(time, wave, VDD, "rise", which="first") > 200 * PS


def test_delay_of_linear_ramps():
    time = np.linspace(0.0, 400.0, 401) * PS
    input_wave = ramp(time, 100 * PS, 200 * PS, "rise")
    output_wave = ramp(time, 150 * PS, 250 * PS, "fall")
    assert delay(time, input_wave, output_wave, VDD, "rise", "fall") == pytest.approx(50 * PS, rel=1e-9, abs=0)
    assert delay(time, input_wave, output_wave, VDD, "rise", "fall", output_pct=80.0) == pytest.approx(
        20 * PS, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError) as caught:
        delay(time, input_wave, output_wave, VDD, "rise", "rise")
    assert "output" in str(caught.value)
    with pytest.raises(MeasurementError) as caught:
        delay(time, input_wave, output_wave, VDD, "fall", "fall")
    assert "input" in str(caught.value)


def test_delay_searches_output_after_input():
    time = np.linspace(0.0, 400.0, 401) * PS
    input_wave = ramp(time, 100 * PS, 200 * PS, "rise")
    early_output = ramp(time, 50 * PS, 120 * PS, "fall")
    with pytest.raises(MeasurementError):
        delay(time, input_wave, early_output, VDD, "rise", "fall")


# PEAK


def uneven_time(count, span, seed):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * span / steps.sum()


def test_peak_of_sampled_parabola():
    time = uneven_time(40, 1e-9, 1)
    top = 0.437e-9
    wave = 1.2 - 3e18 * (time - top) ** 2
    peak_time, peak_value = peak(time, wave)
    assert peak_time == pytest.approx(top, rel=1e-9, abs=0)
    assert peak_value == pytest.approx(1.2, rel=1e-9, abs=0)
    assert not np.any(time == top)

    bottom_time, bottom_value = peak(time, -wave, sense="min")
    assert bottom_time == pytest.approx(top, rel=1e-9, abs=0)
    assert bottom_value == pytest.approx(-1.2, rel=1e-9, abs=0)


def test_peak_of_sampled_cosine():
    time = uneven_time(200, 1.0, 2)
    for center in (0.3141, 0.6713):
        wave = 0.25 * np.cos(2 * math.pi * 2.0 * (time - center))
        peak_time, peak_value = peak(time, wave, start=center - 0.2, stop=center + 0.2)
        assert peak_time == pytest.approx(center, abs=2e-5)
        assert peak_value == pytest.approx(0.25, rel=1e-6, abs=0)
        index = np.argmin(np.abs(time - center))
        assert abs(peak_time - center) < abs(time[index] - center)

        dip_time, dip_value = peak(time, -wave, sense="min", start=center - 0.2, stop=center + 0.2)
        assert dip_time == pytest.approx(peak_time, abs=1e-15)
        assert dip_value == pytest.approx(-peak_value, abs=1e-15)


def test_peak_at_window_edge_returns_sample():
    time = np.linspace(0.0, 1.0, 11)
    wave = np.sin(math.pi * time)
    assert peak(time, wave, stop=0.35) == (time[3], wave[3])
    assert peak(time, wave, sense="min", start=0.15, stop=0.65) == (time[2], wave[2])
    assert peak(time, time) == (1.0, 1.0)
    with pytest.raises(MeasurementError):
        peak(time, wave, start=0.42, stop=0.48)
    with pytest.raises(MeasurementError):
        peak(time, wave, sense="largest")


# CHARGE


def test_charge_of_piecewise_linear_current():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([0.0, 2.0, 2.0, -1.0, 0.0]) * 1e-3
    assert charge(time, current, 0.5e-9, 3.5e-9) == pytest.approx(2.875e-12, rel=1e-12, abs=0)
    assert charge(time, current, 0.0, 4.0e-9) == pytest.approx(3.0e-12, rel=1e-12, abs=0)
    assert charge(time, current, 1.25e-9, 1.75e-9) == pytest.approx(1.0e-12, rel=1e-12, abs=0)


def test_charge_window_errors():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, 1.0, 1.0])
    for start, stop in ((-0.1, 1.0), (0.5, 2.1), (1.0, 1.0), (1.5, 0.5)):
        with pytest.raises(MeasurementError):
            charge(time, current, start, stop)


# WORST CASE


def test_worst_follows_value():
    assert worst({"a": 1.0, "b": 3.0, "c": 2.0}) == "b"
    assert worst({"c": 2.0, "b": 3.0, "a": 1.0}) == "b"
    assert worst({"a": 1.0, "b": 3.0, "c": 2.0}, sense="min") == "a"
    assert worst({"c": 2.0, "b": 3.0, "a": 1.0}, sense="min") == "a"
    assert worst({"x": 2.0, "y": 2.0}) == "x"
    assert worst({"y": 2.0, "x": 2.0}, sense="min") == "y"


def test_worst_errors():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(MeasurementError):
        worst({"a": 1.0}, sense="peak")


def test_elementwise_worst_follows_value():
    first = np.array([[1.0, 5.0], [3.0, -2.0]])
    second = np.array([[4.0, 2.0], [3.0, -1.0]])
    for tables in ({"a": first, "b": second}, {"b": second, "a": first}):
        assert np.array_equal(elementwise_worst(tables), [[4.0, 5.0], [3.0, -1.0]])
        assert np.array_equal(elementwise_worst(tables, sense="min"), [[1.0, 2.0], [3.0, -2.0]])


def test_elementwise_worst_errors():
    with pytest.raises(MeasurementError):
        elementwise_worst({})
    with pytest.raises(MeasurementError):
        elementwise_worst({"a": np.zeros(3), "b": np.zeros(4)})
    with pytest.raises(MeasurementError):
        elementwise_worst({"a": np.zeros(3), "b": np.array([0.0, np.nan, 1.0])})
