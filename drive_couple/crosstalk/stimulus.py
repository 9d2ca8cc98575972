from drive_couple.crosstalk.paths import EDGES, other

SWITCHINGS = ("same", "opposite")
HELD = {"high": 1, "low": 0}


class StimulusError(ValueError):
    pass


def aggressor_edge(victim_edge, switching):
    """The edge that the aggressor line makes while the victim makes victim_edge."""
    if victim_edge not in EDGES:
        raise StimulusError(f"victim edge must be rise or fall, not {victim_edge!r}")
    if switching == "same":
        return victim_edge
    if switching == "opposite":
        return other(victim_edge)
    raise StimulusError(f"switching must be same or opposite, not {switching!r}")


def glitch_edge(held):
    """The aggressor line's edge that pulls a held victim away from its level: down from high, up from low."""
    if held not in HELD:
        raise StimulusError(f"a victim is held high or low, not {held!r}")
    return "fall" if held == "high" else "rise"


def ramp(edge, start_s, duration_s, vdd):
    """A straight ramp source's points, held at the first level until start_s."""
    if edge not in EDGES:
        raise StimulusError(f"a ramp rises or falls, not {edge!r}")
    if not (start_s > 0 and duration_s > 0):
        raise StimulusError(f"a ramp needs a positive start and duration, not {start_s!r} and {duration_s!r}")
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    points = [(0.0, first), (start_s, first), (start_s + duration_s, last)]
    return "pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in points) + ")"


def level(value, vdd):
    return f"{vdd:.6g}" if value else "0"
