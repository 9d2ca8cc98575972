import math

import numpy as np

from drive_couple.spice.measure import peak

HELD = ("high", "low")


class GlitchError(ValueError):
    pass


def check_held(held):
    if held not in HELD:
        raise GlitchError(f"held must be one of {', '.join(HELD)}, not {held!r}")


def single_pole_glitch_v(vdd, coupling_f, ground_f, holding_ohm, ramp_s) -> float:
    for name, value in (("vdd", vdd), ("Cc", coupling_f), ("Cg", ground_f), ("Rh", holding_ohm), ("tr", ramp_s)):
        if not (math.isfinite(value) and value > 0):
            raise GlitchError(f"{name} must be a positive number, not {value}")

    tau = holding_ohm * (coupling_f + ground_f)
    # expm1 keeps the short-ramp limit exact where 1 - exp would cancel
    return vdd * coupling_f / (coupling_f + ground_f) * (tau / ramp_s) * -math.expm1(-ramp_s / tau)


def signed_reference_v(held, vdd, coupling_f, ground_f, holding_ohm, ramp_s) -> float:
    check_held(held)
    size = single_pole_glitch_v(vdd, coupling_f, ground_f, holding_ohm, ramp_s)
    return -size if held == "high" else size


def glitch_v(time, wave, held) -> float:
    check_held(held)
    _, extreme = peak(time, wave, sense="min" if held == "high" else "max")
    return extreme - float(np.asarray(wave, dtype=float)[0])


def reference_error(measured_v, reference_v) -> tuple[float, bool]:
    for name, value in (("measured", measured_v), ("reference", reference_v)):
        if not math.isfinite(value):
            raise GlitchError(f"{name} glitch must be finite, not {value}")
    if reference_v == 0:
        raise GlitchError("reference glitch is zero, so no relative error exists")
    return measured_v / reference_v - 1.0, measured_v * reference_v > 0
