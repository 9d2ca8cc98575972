import math
import re
from dataclasses import dataclass

EDGES = ("rise", "fall")
PIN = re.compile(r"^[A-Za-z_]\w*(?:/[A-Za-z_]\w*)*$")
DESIGN = re.compile(r"^[A-Za-z_]\w*$")
TIMESCALES = {1: "1ps", 10: "10ps", 100: "100ps", 1000: "1ns", 10000: "10ns", 100000: "100ns"}
PLACES_PS = 6  # decimals written at a 1 ps timescale


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class Increment:
    driver: str  # hierarchical pin, stage0/Y
    load: str  # hierarchical pin, stage1/A
    rise: tuple  # (min, max) in ps for a rising edge at the load pin
    fall: tuple  # (min, max) in ps for a falling edge at the load pin


def checked_pair(increment, edge):
    name = f"{increment.driver} to {increment.load} {edge}"
    pair = getattr(increment, edge)
    try:
        low, high = (float(value) for value in pair)
    except (TypeError, ValueError):
        raise SdfError(f"{name}: {pair!r} is not a (min, max) pair of numbers") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SdfError(f"{name}: {pair!r} holds a value that is not finite")
    if low > high:
        raise SdfError(f"{name}: min {low:g} ps is above max {high:g} ps")
    return low, high


def number_text(value_ps, timescale_ps):
    places = PLACES_PS + round(math.log10(timescale_ps))
    text = f"{value_ps / timescale_ps:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def triple(pair, timescale_ps):
    # The typ field stays empty, because typ stands for a quiet neighbour, which adds nothing.
    # OpenSTA 3.1 reads (min::max) with no warning, takes min in min analysis and max in max
    # analysis, and ignores a typ value when one is given.
    low, high = (number_text(value, timescale_ps) for value in pair)
    return f"({low}::{high})"


def sdf_text(design, increments, timescale_ps=1):
    """SDF 3.0 of interconnect increments on the top cell of design, values in ps."""
    if not DESIGN.match(str(design)):
        raise SdfError(f"design name {design!r} is not a plain identifier")
    if timescale_ps not in TIMESCALES:
        raise SdfError(f"timescale {timescale_ps!r} ps is none of {', '.join(TIMESCALES.values())}")
    increments = list(increments)
    if not increments:
        raise SdfError("no increment to write")

    # INTERCONNECT lines
    lines, seen = [], set()
    for increment in increments:
        for pin in (increment.driver, increment.load):
            if not PIN.match(str(pin)):
                raise SdfError(f"pin {pin!r} is not a hierarchical pin such as stage0/Y")
        key = (increment.driver, increment.load)
        if key in seen:
            raise SdfError(f"{increment.driver} to {increment.load} is given twice")
        seen.add(key)
        rise, fall = (triple(checked_pair(increment, edge), timescale_ps) for edge in EDGES)
        lines.append(f"        (INTERCONNECT {increment.driver} {increment.load} {rise} {fall})")

    return "\n".join([
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{design}")',
        "  (DIVIDER /)",
        f"  (TIMESCALE {TIMESCALES[timescale_ps]})",
        "  (CELL",
        f'    (CELLTYPE "{design}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (INCREMENT",
        *lines,
        "      )",
        "    )",
        "  )",
        ")",
        "",
    ])
