import math

import numpy as np
import pytest

from drive_couple.crosstalk.direction import DirectionError, aggressor_edge, check_run, edge

VDD = 1.8
PS = 1e-12
TIME = np.linspace(0.0, 400 * PS, 41)


def wave(direction, begin=100 * PS, end=200 * PS):
    fraction = np.clip((TIME - begin) / (end - begin), 0.0, 1.0)
    return VDD * fraction if direction == "rise" else VDD * (1.0 - fraction)


def other(direction):
    return "fall" if direction == "rise" else "rise"


LABELS = [(victim, switching) for victim in ("rise", "fall") for switching in ("same", "opposite")]
GOOD_DELTA = {"same": -20 * PS, "opposite": 20 * PS}


# EDGES


def test_edge_reads_half_swing():
    assert edge(wave("rise"), VDD) == "rise"
    assert edge(wave("fall"), VDD) == "fall"
    assert edge([0.0, 0.91], VDD) == "rise"
    assert edge([0.0, 0.9], VDD) is None
    assert edge([1.8, 0.89], VDD) == "fall"
    assert edge([1.8, 0.9], VDD) is None
    assert edge([0.0, 1.8, 0.0], VDD) is None


def test_aggressor_edge_follows_switching():
    assert aggressor_edge("rise", "same") == "rise"
    assert aggressor_edge("fall", "same") == "fall"
    assert aggressor_edge("rise", "opposite") == "fall"
    assert aggressor_edge("fall", "opposite") == "rise"


# LABEL CHECKS


@pytest.mark.parametrize("victim, switching", LABELS)
def test_correct_waves_pass(victim, switching):
    aggressor = aggressor_edge(victim, switching)
    assert check_run(victim, switching, wave(victim), wave(aggressor), GOOD_DELTA[switching], VDD) == []
    assert check_run(victim, switching, wave(victim), wave(aggressor), 0.0, VDD) == []


@pytest.mark.parametrize("victim, switching", LABELS)
def test_swapped_aggressor_is_reported(victim, switching):
    swapped = other(aggressor_edge(victim, switching))
    messages = check_run(victim, switching, wave(victim), wave(swapped), GOOD_DELTA[switching], VDD)
    assert len(messages) == 1 and "aggressor" in messages[0]


@pytest.mark.parametrize("victim, switching", LABELS)
def test_victim_without_edge_is_reported(victim, switching):
    flat = np.full(len(TIME), VDD if victim == "fall" else 0.0)
    aggressor = wave(aggressor_edge(victim, switching))
    messages = check_run(victim, switching, flat, aggressor, GOOD_DELTA[switching], VDD)
    assert len(messages) == 1 and "victim" in messages[0] and "no full edge" in messages[0]

    # the aggressor is checked against the label, not against the victim's wave
    wrong = check_run(victim, switching, wave(other(victim)), aggressor, GOOD_DELTA[switching], VDD)
    assert len(wrong) == 1 and "victim" in wrong[0]


# DELTA SIGN


@pytest.mark.parametrize("victim, switching", LABELS)
def test_delta_sign_beyond_resolution(victim, switching):
    victim_wave = wave(victim)
    aggressor_wave = wave(aggressor_edge(victim, switching))
    wrong_sign = 1.0 if switching == "same" else -1.0

    assert check_run(victim, switching, victim_wave, aggressor_wave, wrong_sign * 1.0 * PS, VDD) == []
    messages = check_run(victim, switching, victim_wave, aggressor_wave, wrong_sign * 1.001 * PS, VDD)
    assert len(messages) == 1 and "delta" in messages[0]
    assert check_run(victim, switching, victim_wave, aggressor_wave, -wrong_sign * 1.001 * PS, VDD) == []
    assert check_run(victim, switching, victim_wave, aggressor_wave, -wrong_sign * 300 * PS, VDD) == []
    assert check_run(victim, switching, victim_wave, aggressor_wave, wrong_sign * 30 * PS, VDD, 50 * PS) == []


# GARBLED INPUT


def test_garbled_input_fails():
    good = wave("rise")
    garbled = good.copy()
    garbled[7] = math.nan
    for bad_wave in (garbled, [], np.zeros((2, 3)), ["low", "high"]):
        with pytest.raises(DirectionError):
            edge(bad_wave, VDD)
        with pytest.raises(DirectionError):
            check_run("rise", "same", bad_wave, good, -20 * PS, VDD)
        with pytest.raises(DirectionError):
            check_run("rise", "same", good, bad_wave, -20 * PS, VDD)
    for vdd in (0.0, -1.8, math.nan):
        with pytest.raises(DirectionError):
            edge(good, vdd)

    for victim, switching in (("up", "same"), ("rise", "both"), ("Rise", "opposite"), (None, "same")):
        with pytest.raises(DirectionError):
            aggressor_edge(victim, switching)
        with pytest.raises(DirectionError):
            check_run(victim, switching, good, good, -20 * PS, VDD)
    with pytest.raises(DirectionError):
        check_run("rise", "same", good, good, math.nan, VDD)
    with pytest.raises(DirectionError):
        check_run("rise", "same", good, good, -20 * PS, VDD, resolution_s=0.0)
