import math

import numpy as np

EDGES = ("rise", "fall")
SWITCHINGS = ("same", "opposite")


class DirectionError(ValueError):
    pass


def check_choice(name, value, choices):
    if value not in choices:
        raise DirectionError(f"{name} must be one of {', '.join(choices)}, not {value!r}")


def check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise DirectionError(f"{name} must be a positive number, not {value}")


def edge(wave, vdd) -> str | None:
    check_positive("vdd", vdd)
    try:
        wave = np.asarray(wave, dtype=float)
    except (TypeError, ValueError):
        raise DirectionError("wave must be a list of numbers") from None
    if wave.ndim != 1 or len(wave) == 0:
        raise DirectionError(f"wave must be a non-empty 1-D list of samples, has shape {wave.shape}")
    if not np.all(np.isfinite(wave)):
        raise DirectionError("wave has NaN or infinite samples")

    swing = wave[-1] - wave[0]
    if swing > vdd / 2.0:
        return "rise"
    if swing < -vdd / 2.0:
        return "fall"
    return None


def aggressor_edge(victim_edge, switching) -> str:
    check_choice("victim edge", victim_edge, EDGES)
    check_choice("switching", switching, SWITCHINGS)
    if switching == "same":
        return victim_edge
    return "fall" if victim_edge == "rise" else "rise"


def check_run(victim_label, switching, victim_wave, aggressor_wave, delta_s, vdd, resolution_s=1e-12) -> list[str]:
    wanted = aggressor_edge(victim_label, switching)
    check_positive("resolution", resolution_s)
    if not math.isfinite(delta_s):
        raise DirectionError(f"delta must be finite, not {delta_s}")
    victim = edge(victim_wave, vdd)
    aggressor = edge(aggressor_wave, vdd)

    messages = []
    if victim != victim_label:
        messages.append(f"victim wave shows {victim or 'no full edge'}, label is {victim_label}")
    if aggressor != wanted:
        messages.append(f"aggressor wave shows {aggressor or 'no full edge'}, {switching} switching needs {wanted}")
    if abs(delta_s) > resolution_s:
        if switching == "same" and delta_s > 0:
            messages.append(f"delta {delta_s:.6g} s is positive, same switching needs it negative")
        if switching == "opposite" and delta_s < 0:
            messages.append(f"delta {delta_s:.6g} s is negative, opposite switching needs it positive")
    return messages
