import math

from drive_couple.spice.measure import MeasurementError, worst

LIMIT_PCT = 3.0  # counter Ccp against charge Ccp in the usable range
LIMIT_FF = 0.1


def check_count(name, count, sign):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasurementError(f"{name} must be a whole count of at least 1, not {count!r}")
    if sign not in (1, -1):
        raise MeasurementError(f"the sign of the {name} trip must be +1 or -1, not {sign!r}")


def ccp_ff(scale_ff, count, sign, calibration_count, calibration_sign):
    """Ccp = Cf (Vref / Vdd) (sN / (N - 1/2) - sc / (Nc - 1/2)), with scale_ff = Cf Vref / Vdd.
    Each count is taken at the centre of its last interval, because the comparator samples once a cycle."""
    check_count("N", count, sign)
    check_count("Nc", calibration_count, calibration_sign)
    return scale_ff * (sign / (count - 0.5) - calibration_sign / (calibration_count - 0.5))


def per_cycle_fc(scale_ff, supply_v, count, sign):
    """Charge a cycle puts on the summing node, from the count of a pass: Cf Vref / (N - 1/2)."""
    check_count("count", count, sign)
    return sign * scale_ff * supply_v / (count - 0.5)


# THE PAPER'S FORMS

def paper_ccp_ff(scale_ff, count, calibration_count):
    """(5) and (6) solved for Ccp as the paper uses them: whole counts, both trips at plus the
    reference, the third term of (5) neglected."""
    return scale_ff * (1 / count - 1 / calibration_count)


def printed_equation_7_ff(feedback_ff, reference_v, supply_v, count, calibration_count):
    return feedback_ff * calibration_count * count / (calibration_count + count) * reference_v / supply_v


def expected_code(feedback_ff, reference_v, supply_v, coupling_ff):
    """The count without offset, Vref Cf / (Ccp Vdd)."""
    return reference_v * feedback_ff / (coupling_ff * supply_v)


def slope_mv(coupling_ff, feedback_ff, supply_v):
    """(10): the output step of one cycle."""
    return coupling_ff / feedback_ff * supply_v * 1e3


# QUANTIZATION AND THE ERROR OF (9)

def quantization_error_ff(scale_ff, count, sign, calibration_count, calibration_sign):
    """Worst difference between the formula at the interval centres and at the true crossings,
    which lie anywhere in (N - 1, N] and (Nc - 1, Nc]."""
    centre = ccp_ff(scale_ff, count, sign, calibration_count, calibration_sign)
    errors = []
    for crossing in (count - 1, count):
        for calibration in (calibration_count - 1, calibration_count):
            if crossing <= 0 or calibration <= 0:
                return math.inf
            errors.append(abs(scale_ff * (sign / crossing - calibration_sign / calibration) - centre))
    return max(errors)


def predicted_error_ff(scale_ff, supply_v, coupling_ff, count, sign, calibration_count, calibration_sign):
    """Error of Ccp by (9) of Section V, with Ccp from our form and the noise terms set to the count
    quantization: half a count of each pass, referred to the line's swing, with opposing signs."""
    if not (math.isfinite(coupling_ff) and coupling_ff > 0):
        raise MeasurementError(f"Ccp must be positive to refer the noise to the line, not {coupling_ff!r}")
    measure = abs(per_cycle_fc(scale_ff, supply_v, count, sign)) / coupling_ff / (2 * (count - 0.5))
    calibrate = (abs(per_cycle_fc(scale_ff, supply_v, calibration_count, calibration_sign)) / coupling_ff
                 / (2 * (calibration_count - 0.5)))
    noise = measure + calibrate
    return coupling_ff * noise / (supply_v + noise)


# COMPARISON

def limit_ff(reference_ff):
    return max(LIMIT_PCT / 100 * abs(reference_ff), LIMIT_FF)


def limit_share(counter_ff, reference_ff):
    for name, value in (("counter Ccp", counter_ff), ("charge Ccp", reference_ff)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a number")
    return abs(counter_ff - reference_ff) / limit_ff(reference_ff)


def worst_share(shares):
    """The point whose error uses the most of its limit, and that share."""
    point = worst(shares, "max")
    return point, shares[point]


def in_range(coupling_ff, usable_ff):
    low, high = usable_ff
    return low <= coupling_ff <= high
