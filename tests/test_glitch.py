import math

import numpy as np
import pytest

from drive_couple.crosstalk.glitch import (
    GlitchError,
    glitch_v,
    reference_error,
    signed_reference_v,
    single_pole_glitch_v,
)
from drive_couple.spice.measure import MeasurementError

VDD = 1.8
CC, CG, RH = 10e-15, 15e-15, 2e3
TAU = RH * (CC + CG)
PS = 1e-12


# FORMULA


def test_formula_by_hand():
    # tau = 2 kohm x 25 fF = 50 ps, so tau/tr = 1 at tr = 50 ps
    # 1.8 V x 10/25 x 1 x (1 - e^-1) = 0.72 x 0.6321206 = 0.4551268 V
    assert single_pole_glitch_v(VDD, CC, CG, RH, 50 * PS) == pytest.approx(0.4551268, abs=1e-7)


def test_short_ramp_tends_to_charge_sharing():
    sharing = VDD * CC / (CC + CG)
    assert single_pole_glitch_v(VDD, CC, CG, RH, 1e-6 * TAU) == pytest.approx(sharing, rel=1e-6)
    assert single_pole_glitch_v(VDD, CC, CG, RH, 1e-3 * TAU) < sharing


def test_long_ramp_tends_to_resistive_hold():
    for ramp in (1e3 * TAU, 1e4 * TAU):
        assert single_pole_glitch_v(VDD, CC, CG, RH, ramp) == pytest.approx(VDD * RH * CC / ramp, rel=1e-9)


def test_glitch_shrinks_with_ramp():
    ramps = [10 * PS, 50 * PS, 200 * PS, 1000 * PS]
    sizes = [single_pole_glitch_v(VDD, CC, CG, RH, ramp) for ramp in ramps]
    assert all(first > second for first, second in zip(sizes, sizes[1:]))


def test_bad_formula_inputs_fail():
    good = [VDD, CC, CG, RH, 50 * PS]
    for index in range(len(good)):
        for bad in (0.0, -1.0, math.nan, math.inf):
            values = list(good)
            values[index] = bad
            with pytest.raises(ValueError):
                single_pole_glitch_v(*values)


# SIGNS


def test_reference_signs():
    size = single_pole_glitch_v(VDD, CC, CG, RH, 50 * PS)
    assert signed_reference_v("high", VDD, CC, CG, RH, 50 * PS) == -size
    assert signed_reference_v("low", VDD, CC, CG, RH, 50 * PS) == size
    for held in ("HIGH", "floating", None):
        with pytest.raises(GlitchError):
            signed_reference_v(held, VDD, CC, CG, RH, 50 * PS)


def test_measured_glitch_signs():
    time = np.linspace(0.0, 1e-9, 101)
    pulse = 0.3 * np.exp(-(((time - 0.4e-9) / 0.1e-9) ** 2))
    assert glitch_v(time, 0.1 + pulse, "low") == pytest.approx(0.3, rel=1e-3)
    assert glitch_v(time, VDD - pulse, "high") == pytest.approx(-0.3, rel=1e-3)
    assert glitch_v(time, np.full(len(time), VDD), "high") == 0.0
    with pytest.raises(GlitchError):
        glitch_v(time, pulse, "middle")
    garbled = np.where(time > 0.5e-9, np.nan, pulse)
    for bad_time, bad_wave in ((time, pulse[:50]), (time[:1], pulse[:1]), (time, garbled)):
        with pytest.raises(MeasurementError):
            glitch_v(bad_time, bad_wave, "low")


# COMPARISON


def test_reference_error():
    error, agree = reference_error(-0.44, -0.40)
    assert error == pytest.approx(0.1, rel=1e-12) and agree
    error, agree = reference_error(0.36, -0.40)
    assert error == pytest.approx(-1.9, rel=1e-12) and not agree
    assert reference_error(0.0, 0.40) == (-1.0, False)
    for measured, reference in ((0.4, 0.0), (0.4, -0.0), (math.nan, 0.4), (0.4, math.inf)):
        with pytest.raises(GlitchError):
            reference_error(measured, reference)
