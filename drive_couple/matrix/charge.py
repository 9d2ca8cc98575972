from string import Template

import numpy as np

from drive_couple.cells.characterize import DECKS
from drive_couple.matrix.system import LINES, STRUCTURES, describe
from drive_couple.spice.measure import MeasurementError, charge, check_waves
from drive_couple.spice.runner import Job

SETTLED = 1e-6  # share of the ramp current that may remain at the end of the run
SWING_TOLERANCE = 1e-6  # share of the swing by which the raw file's ramp may differ from the deck's


def deck(settings, extraction, structure):
    ramp = settings.ramp_ns * 1e-9
    joined = STRUCTURES[structure]
    template = Template((DECKS / "matrix_charge.sp").read_text())
    return template.substitute(
        structure=structure, layout=extraction.layout, capacitors="\n".join(extraction.capacitors),
        start=f"{ramp:.6g}", end=f"{2 * ramp:.6g}", swing=f"{settings.swing_v:g}",
        nodes=" ".join("drive" if line in joined else "0" for line in LINES),
        step=f"{ramp / 100:.6g}", stop=f"{3 * ramp:.6g}",
    )


def capacitance_ff(time, voltage, current, swing):
    """The structure's capacitance in fF: the ramp source's charge over the swing of the joined lines."""
    time, voltage, current = check_waves(time, voltage, current)
    ramped = float(voltage[-1] - voltage[0])
    if abs(ramped - swing) > SWING_TOLERANCE * swing:
        raise MeasurementError(f"the joined lines ramped {ramped:.6g} V, not {swing:g} V")
    peak = float(np.max(np.abs(current)))
    if peak == 0:
        raise MeasurementError("the ramp source carries no current")
    if abs(current[-1]) > SETTLED * peak:
        raise MeasurementError(f"the ramp source still carries {current[-1]:.6g} A at {time[-1]:.6g} s")

    # the source's current is taken into its positive node, so charging the lines draws a negative one
    value = -charge(time, current, float(time[0]), float(time[-1])) / ramped * 1e15
    if not value > 0:
        raise MeasurementError(f"the charge gives {value:.6g} fF, which is no capacitance")
    return value


def charge_job(settings, extraction, structure):
    text = deck(settings, extraction, structure)

    def measure(plot):
        return capacitance_ff(np.real(plot.vector("time")), np.real(plot.vector("v(drive)")),
                              np.real(plot.vector("i(vdrive)")), settings.swing_v)

    return Job(name=f"matrix_{extraction.layout}_{structure}",
               point=f"structure {structure} ({describe(structure)}) on {extraction.layout}",
               deck=lambda attempt: text, measure=measure, attempts=1)
