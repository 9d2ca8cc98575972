import math

import pytest
from scipy.optimize import brentq

from drive_couple import kit
from drive_couple.cells.characterize import CellSpec, Thresholds, arc_job, leakage_job
from drive_couple.cells.logic import arc_states
from drive_couple.spice.runner import Pool
from pathlib import Path

CASES = Path(__file__).parent / "cases"
RESISTANCE = 10e3
CAPACITANCE = 10e-15
VDD = 1.8


def ramp_response(time, ramp, tau):
    """Share of the swing at the far end of an RC driven by a 0-to-100% ramp of the given length."""
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)


def hand_delay(ramp, tau, share):
    crossing = brentq(lambda time: ramp_response(time, ramp, tau) - share, 1e-15, ramp + 20 * tau)
    return crossing - ramp / 2


# Output thresholds of 30% on both edges make the rising and falling delays differ
# (the falling output must travel 70% of the swing), so a swapped edge shows.
SHARE = {"rise": 0.3, "fall": 0.7}


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    header = folder / "header.spice"
    header.write_text(kit.corner_header("tt_025C_1v80", 25.0, VDD))
    spec = CellSpec("drive_couple_rc", {"Y": "A"}, ["A"],
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], max_load=0.01)
    state = arc_states("A", ["A"])[0]
    thresholds = Thresholds(50, 50, 30, 30, 20, 80, 20, 80, 1.0)
    leakage = {"A": 0.0, "!A": 0.0}
    loads = [0.0005, 0.01]  # pF
    job = arc_job(spec, state, 0.1, loads, header, (CASES / "rc_cell.spice").resolve(), VDD,
                  thresholds, leakage, "hand")
    pool = Pool(folder / "runs", workers=1)
    try:
        return pool.run([job])[0].value, loads, thresholds
    finally:
        pool.close()


def test_delay_of_a_ramp_into_an_rc(outcome):
    figures, loads, thresholds = outcome
    ramp = thresholds.ramp(0.1e-9)
    for load in loads:
        tau = RESISTANCE * (CAPACITANCE + load * 1e-12)
        for edge in ("rise", "fall"):
            expected = hand_delay(ramp, tau, SHARE[edge]) * 1e9
            measured = figures[load][edge]["delay"]
            assert measured == pytest.approx(expected, rel=0.01, abs=0), (load, edge)


def test_pin_capacitance_by_charge(outcome):
    figures, loads, _ = outcome
    for load in loads:
        expected = CAPACITANCE + load * 1e-12
        for edge in ("rise", "fall"):
            measured = figures[load][edge]["input_charge"] / VDD
            assert measured == pytest.approx(expected, rel=0.01, abs=0), (load, edge)


def test_hand_calculation_tells_a_factor_of_two_and_a_swapped_edge(outcome):
    figures, loads, thresholds = outcome
    ramp = thresholds.ramp(0.1e-9)
    tau = RESISTANCE * (CAPACITANCE + loads[-1] * 1e-12)
    rise = figures[loads[-1]]["rise"]["delay"]
    fall = figures[loads[-1]]["fall"]["delay"]
    assert rise != pytest.approx(hand_delay(ramp, 2 * tau, SHARE["rise"]) * 1e9, rel=0.01, abs=0)
    assert rise != pytest.approx(hand_delay(ramp, tau / 2, SHARE["rise"]) * 1e9, rel=0.01, abs=0)
    assert rise != pytest.approx(hand_delay(ramp, tau, SHARE["fall"]) * 1e9, rel=0.01, abs=0)
    assert fall != pytest.approx(hand_delay(ramp, tau, SHARE["rise"]) * 1e9, rel=0.01, abs=0)
    capacitance = figures[loads[-1]]["rise"]["input_charge"] / VDD
    assert capacitance != pytest.approx(2 * (CAPACITANCE + loads[-1] * 1e-12), rel=0.01, abs=0)


SWITCH_INTERNAL = 5e-15  # F, the stand-in's own output capacitance
SWITCH_OFF = 1e9  # ohm


@pytest.fixture(scope="module")
def switch_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    header = folder / "header.spice"
    header.write_text(kit.corner_header("tt_025C_1v80", 25.0, VDD))
    netlist = (CASES / "switch_cell.spice").resolve()
    spec = CellSpec("drive_couple_switch", {"Y": "!A"}, ["A"],
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], max_load=0.01)
    pool = Pool(folder / "runs", workers=2)
    try:
        leakage = pool.run([leakage_job(spec, header, netlist, VDD, "hand")])[0].value
        state = arc_states("!A", ["A"])[0]
        thresholds = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
        job = arc_job(spec, state, 0.1, [0.002, 0.01], header, netlist, VDD, thresholds, dict(leakage), "hand")
        return leakage, pool.run([job])[0].value
    finally:
        pool.close()


def test_leakage_of_each_state(switch_cell):
    leakage, _ = switch_cell
    expected = VDD ** 2 / SWITCH_OFF * 1e9  # nW
    assert dict(leakage) == {"!A": pytest.approx(expected, rel=0.01, abs=0), "A": pytest.approx(expected, rel=0.01, abs=0)}


def test_internal_energy_of_each_edge(switch_cell):
    _, figures = switch_cell
    for load, edges in figures.items():
        # the rising output draws (load + cint) VDD^2, and the load's share is taken off
        assert edges["rise"]["energy"] == pytest.approx(SWITCH_INTERNAL * VDD ** 2 * 1e12, rel=0.01, abs=0), load
        # the falling output draws nothing from the supply beyond leakage
        assert abs(edges["fall"]["energy"]) < 0.01 * SWITCH_INTERNAL * VDD ** 2 * 1e12, load
        assert edges["rise"]["energy"] != pytest.approx((SWITCH_INTERNAL + load * 1e-12) * VDD ** 2 * 1e12,
                                                        rel=0.01, abs=0)
