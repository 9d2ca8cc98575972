import math

VACUUM_PERMITTIVITY_FF_PER_UM = 8.8541878128e-3  # CODATA 2018, 8.8541878128e-12 F/m

# FORMULAS AS PRINTED
# Section II of "Characterization of On-chip Interconnections and Capacitive Coupling Effect on
# CMOS Operational Amplifier". Lengths in um and the permittivity in fF/um give fF. The paper's d,
# the distance to the wide metal below the line, is the line's height h above the ground plane.


def formula1(permittivity, width, height, length):
    """C_s = eps W L / d, face to face between the line and the ground plane."""
    return permittivity * width * length / height


def formula2(permittivity, thickness, spacing, length):
    """C_i = eps t L / s, face to face between two lines."""
    return permittivity * thickness * length / spacing


def formula3_printed(permittivity, thickness, height, spacing, length):
    """C_fs = eps L / pi ln((d + t + sqrt(t^2 + d t)) / s), fringe to the ground plane, with the
    spacing in the denominator as printed."""
    return permittivity * length / math.pi * math.log(fringe_reach(thickness, height) / spacing)


def formula4(permittivity, width, spacing, length):
    """C_fi = eps L / pi ln((s + 2 W) / s), fringe between two lines."""
    return permittivity * length / math.pi * math.log((spacing + 2 * width) / spacing)


def formula5(permittivity, width, thickness, height):
    """C_fc = eps W / pi ln((h + t + sqrt(t^2 + h t)) / h), edge-to-edge fringe. It is printed
    with the width W where (3) has the length, so it does not grow with the line."""
    return permittivity * width / math.pi * math.log(fringe_reach(thickness, height) / height)


# FORMULA (3) WITH THE HEIGHT

def formula3_height(permittivity, thickness, height, length):
    """C_fs with the height in the logarithm's denominator, as in the conformal-mapping paper
    that Section II cites for it."""
    return permittivity * length / math.pi * math.log(fringe_reach(thickness, height) / height)


def fringe_reach(thickness, height):
    return height + thickness + math.sqrt(thickness ** 2 + height * thickness)


# GROUND AND COUPLING

# Section II draws C_s with C_fs between a line and the wide metal below it (Figure 2(a)) and C_fc
# at its edges (Figure 2(c)), and obtains the coupling between two lines from (2) and (4). The paper
# gives no count of fringes, so the victim's ground takes C_fs at both sidewalls and C_fc at both
# ends, and the coupling takes C_i and C_fi once each.
SIDEWALLS = 2
ENDS = 2

ESTIMATES = {
    "ground_formula1": "(1)",
    "ground_formulas_1_3_printed_5": "(1) + 2 (3) as printed + 2 (5)",
    "ground_formulas_1_3_height_5": "(1) + 2 (3) with h + 2 (5)",
    "coupling_formula2": "(2)",
    "coupling_formulas_2_4": "(2) + (4)",
}


def terms(permittivity, width, thickness, height, spacing, length):
    """Each formula's capacitance in fF for one line of a pair."""
    return {
        "formula1": formula1(permittivity, width, height, length),
        "formula2": formula2(permittivity, thickness, spacing, length),
        "formula3_printed": formula3_printed(permittivity, thickness, height, spacing, length),
        "formula3_height": formula3_height(permittivity, thickness, height, length),
        "formula4": formula4(permittivity, width, spacing, length),
        "formula5": formula5(permittivity, width, thickness, height),
    }


def estimates(parts):
    """The victim's ground and coupling in fF, from the terms of one line, as ESTIMATES names them."""
    ends = ENDS * parts["formula5"]
    return {
        "ground_formula1": parts["formula1"],
        "ground_formulas_1_3_printed_5": parts["formula1"] + SIDEWALLS * parts["formula3_printed"] + ends,
        "ground_formulas_1_3_height_5": parts["formula1"] + SIDEWALLS * parts["formula3_height"] + ends,
        "coupling_formula2": parts["formula2"],
        "coupling_formulas_2_4": parts["formula2"] + parts["formula4"],
    }
