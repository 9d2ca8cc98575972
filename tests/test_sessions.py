import dataclasses
import math
import re
from types import SimpleNamespace
from pathlib import Path

import pytest

from drive_couple import kit
from drive_couple.cells import indexes
from drive_couple.cells.characterize import (
    ATTEMPTS, SETTLE_MARGIN, START, STOP_PAST_END, CellSpec, CharacterizationError, Thresholds, arc_job,
    committed_index, hold_time, leakage_job, session_job,
)
from drive_couple.cells.flow import REFERENCE_CORNER, load_cells, thresholds_from
from drive_couple.cells.logic import arc_states
from drive_couple.spice.raw import read_single
from drive_couple.spice.runner import Pool, SimulationError, part_marks, reached, split_parts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
VDD = 1.8
RC_RESISTANCE, RC_CAPACITANCE = 10e3, 10e-15  # the stand-in's own resistor and capacitor
RC_SPEC = CellSpec("drive_couple_rc", {"Y": "A"}, ["A"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], max_load=0.01)
RC_STATE = arc_states("A", ["A"])[0]
RC_THRESHOLDS = Thresholds(50, 50, 30, 30, 20, 80, 20, 80, 1.0)
RC_SLEWS = [0.05, 0.1, 0.3, 0.6]  # ns
RC_LOADS = [0.0005, 0.005]  # pF


def raw_path(folder, name):
    found = list(Path(folder).glob(f"runs/worker*/{name}"))
    assert len(found) == 1, name
    return found[0]


def stop_of(folder, name):
    return float(read_single(raw_path(folder, name)).vector("time")[-1])


def run(folder, jobs, workers=1):
    pool = Pool(Path(folder) / "runs", workers)
    try:
        return pool.run(jobs), pool
    finally:
        pool.close()


@pytest.fixture()
def rc(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.corner_header("tt_025C_1v80", 25.0, VDD))
    netlist = (CASES / "rc_cell.spice").resolve()

    def session(stage="rc", **options):
        return session_job(RC_SPEC, RC_STATE, RC_SLEWS, RC_LOADS, header, netlist, VDD, RC_THRESHOLDS,
                           {"A": 0.0, "!A": 0.0}, stage, **options)

    def single(slew, stage="alone", **options):
        return arc_job(RC_SPEC, RC_STATE, slew, RC_LOADS, header, netlist, VDD, RC_THRESHOLDS,
                       {"A": 0.0, "!A": 0.0}, stage, **options)
    return tmp_path, session, single


# SESSIONS ON THE STAND-IN RC CELL

def rc_settle(ramp, tau):
    """Time after the ramp's start at which the far end of a ramp-driven RC comes within 1% of the rail."""
    return tau * math.log(100 * tau / ramp * (math.exp(ramp / tau) - 1))


def test_each_later_stop_follows_the_settle_time_of_the_slew_before(rc):
    folder, session, _ = rc
    job = session()
    (outcome,), _ = run(folder, [job])
    assert outcome.retries == [] and outcome.processes == 1 and len(outcome.value) == len(RC_SLEWS)
    ramps = [RC_THRESHOLDS.ramp(slew * 1e-9) for slew in RC_SLEWS]
    first = stop_of(folder, job.parts[0].raw)
    assert first == pytest.approx(START + ramps[0] + hold_time(ramps[0], RC_LOADS, 0.01, 1.0) + STOP_PAST_END,
                                  rel=1e-9)
    tau = RC_RESISTANCE * (RC_CAPACITANCE + RC_LOADS[-1] * 1e-12)
    for number in range(1, len(RC_SLEWS)):
        # ngspice finds the last sample outside the band, which lies at most one 50 ps step before the settle
        settle = rc_settle(ramps[number - 1], tau)
        stop = stop_of(folder, job.parts[number].raw)
        high = START + ramps[number] + SETTLE_MARGIN * (settle - ramps[number - 1]) + STOP_PAST_END
        low = high - SETTLE_MARGIN * ATTEMPTS[0]["step"]
        assert low - 1e-12 <= stop <= high + 1e-12, (number, stop, low, high)
        assert stop < START + ramps[number] + hold_time(ramps[number], RC_LOADS, 0.01, 1.0) + STOP_PAST_END


def test_a_session_gives_what_decks_of_their_own_give_at_its_stops(rc):
    folder, session, single = rc
    job = session()
    (outcome,), _ = run(folder, [job])
    holds = [stop_of(folder, part.raw) - STOP_PAST_END - START - RC_THRESHOLDS.ramp(slew * 1e-9)
             for slew, part in zip(RC_SLEWS, job.parts)]
    alone, _ = run(folder / "alone", [single(slew, hold=hold) for slew, hold in zip(RC_SLEWS, holds)])
    assert outcome.value == [each.value for each in alone]


def test_a_stop_that_ends_before_the_settle_runs_that_slew_again_alone(rc):
    folder, session, single = rc
    holds = [hold_time(RC_THRESHOLDS.ramp(slew * 1e-9), RC_LOADS, 0.01, 1.0) for slew in RC_SLEWS]
    holds[1] = 1e-12
    (outcome,), pool = run(folder, [session(holds=holds)])
    assert [retry["part"] for retry in outcome.retries] == [1]
    assert "not settled" in outcome.retries[0]["error"] and "slew 0.1 ns" in outcome.retries[0]["error"]
    assert outcome.processes == 2 and pool.processes == 2 and pool.sessions == 1
    (again,), _ = run(folder / "alone", [single(RC_SLEWS[1], stage="rc_retry")])
    assert outcome.value[1] == again.value


def test_a_session_whose_third_slew_fails_names_that_slew(rc):
    folder, session, _ = rc
    job = session()
    # a start time past the stop makes ngspice refuse that transient at once
    marker = "tran 5e-11 $&stop"
    pieces = job.deck().split(marker)
    assert len(pieces) == len(RC_SLEWS) + 1
    broken_text = marker.join(pieces[:3]) + marker + " 1" + marker.join(pieces[3:])

    def broken_retry(number):
        retry = job.retry(number)
        return dataclasses.replace(retry, deck=lambda attempt: re.sub(
            r"^(\.tran \S+ \S+)$", r"\1 1", retry.deck(attempt), flags=re.MULTILINE))

    broken = dataclasses.replace(job, deck=lambda: broken_text, retry=broken_retry)
    with pytest.raises(SimulationError) as caught:
        run(folder, [broken])
    message = str(caught.value)
    assert "slew 0.3 ns" in message and "drive_couple_rc A" in message and "loads 0.0005, 0.005 pF" in message
    assert "slews" not in message


def test_a_session_that_cannot_read_its_circuit_fails_whole(rc):
    folder, session, _ = rc
    job = session()
    broken = dataclasses.replace(job, deck=lambda: job.deck().replace("drive_couple_rc\n", "nocell\n"))
    with pytest.raises(SimulationError, match="slews 0.05, 0.1, 0.3, 0.6 ns"):
        run(folder, [broken])


def test_session_slews_must_rise_and_match_their_holds(rc):
    folder, session, _ = rc
    header = folder / "header.spice"
    with pytest.raises(CharacterizationError, match="must rise"):
        session_job(RC_SPEC, RC_STATE, [0.1, 0.05], RC_LOADS, header, "rc.spice", VDD, RC_THRESHOLDS, {}, "x")
    with pytest.raises(CharacterizationError, match="must rise"):
        session_job(RC_SPEC, RC_STATE, [0.1, 0.1], RC_LOADS, header, "rc.spice", VDD, RC_THRESHOLDS, {}, "x")
    with pytest.raises(CharacterizationError, match="3 holds for 4 slews"):
        session(holds=[1e-9] * 3)


# THE LOG OF A SESSION

def log_of(*sections, tail=""):
    text = "Circuit: drive_couple arc session\n"
    for number, body in enumerate(sections):
        begin, end = (mark.removeprefix("echo ") for mark in part_marks(number))
        text += f"{begin}\n{body}\n{end}\n" if body is not None else f"{begin}\n"
    return text + tail


def test_split_parts_keeps_each_section_and_the_text_outside():
    sections, outside = split_parts(log_of("No. of Data Rows : 10", "Error: RHS invalid",
                                           tail="Note: Simulation executed from .control section\n"), 2)
    assert sections[0][0].strip() == "No. of Data Rows : 10" and sections[1][0].strip() == "Error: RHS invalid"
    assert "Error" not in outside and "Note: Simulation" in outside


def test_split_parts_reads_the_stop_at_the_end_mark():
    sections, _ = split_parts("drive_couple part 0 begin\nrows\ndrive_couple part 0 end 2.12356E-09\n", 1)
    assert sections[0] == ("\nrows\n", "2.12356E-09")


def plot_ending(last):
    return SimpleNamespace(vector=lambda name: [0.0, 1e-9, last])


def test_a_transient_that_ends_before_its_stop_fails():
    reached(plot_ending(2.12356e-09), "2.12356E-09")
    reached(plot_ending(2.12356e-09), None)
    with pytest.raises(SimulationError, match="ends at 2.1e-09 s, not at its stop 2.12356E-09"):
        reached(plot_ending(2.1e-09), "2.12356E-09")
    with pytest.raises(SimulationError, match="not a number"):
        reached(plot_ending(2.1e-09), "$&stop")


def test_split_parts_drops_a_part_that_never_ends():
    sections, outside = split_parts(log_of("rows", None, tail="Error: no memory\n"), 2)
    assert list(sections) == [0]
    assert "Error: no memory" in outside


def test_split_parts_keeps_the_text_around_an_end_mark_without_its_beginning():
    text = "drive_couple part 0 begin\nrows\ndrive_couple part 0 end\nError: lost\ndrive_couple part 3 end\n"
    sections, outside = split_parts(text, 1)
    assert list(sections) == [0] and "Error: lost" in outside


def test_split_parts_finds_a_mark_behind_progress_text():
    text = "Reference value :  1.0e-10drive_couple part 0 begin\nrows\ndrive_couple part 0 end\n"
    sections, _ = split_parts(text, 1)
    assert sections[0] == ("\nrows\n", None)


# A21OI_2 AT 25 C ON THE COMMITTED INDEXES

def test_sessions_of_a21oi_2_equal_decks_of_their_own(tmp_path):
    """Every arc state of a21oi_2 at 25 C in sessions, and each slew again in a deck of its own at the
    stop that the session took: the tables must agree within 1e-9 relative."""
    cell, corner = "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80"
    spec = load_cells(ROOT / "config" / "cells.toml", [cell], FIXTURES)[0]
    netlist = (FIXTURES / f"{cell}.spice").resolve()
    header = tmp_path / "header.spice"
    header.write_text(kit.corner_header(corner, 25.0, VDD))
    thresholds = thresholds_from(kit.read_liberty_header(kit.kit_paths("sky130hd").liberty(REFERENCE_CORNER)))
    index = indexes.corner_index(indexes.read(ROOT / "config" / "indexes.toml"), corner)

    pool = Pool(tmp_path / "runs")
    try:
        leakage = dict(pool.run([leakage_job(spec, header, netlist, VDD, "equal")])[0].value)
        sessions = []
        for state in spec.states():
            slews, loads = committed_index(index, spec, state)
            sessions.append((state, slews, loads, session_job(spec, state, slews, loads, header, netlist, VDD,
                                                              thresholds, leakage, "equal")))
        outcomes = pool.run([job for *_, job in sessions])
        alone = []
        for state, slews, loads, job in sessions:
            for slew, part in zip(slews, job.parts):
                hold = stop_of(tmp_path, part.raw) - STOP_PAST_END - START - thresholds.ramp(slew * 1e-9)
                alone.append(arc_job(spec, state, slew, loads, header, netlist, VDD, thresholds, leakage, "alone",
                                     hold=hold))
        alone_values = iter(outcome.value for outcome in pool.run(alone))
    finally:
        pool.close()

    compared = 0
    for (state, slews, loads, _), outcome in zip(sessions, outcomes):
        assert outcome.retries == []
        for slew, value in zip(slews, outcome.value):
            expected = next(alone_values)
            assert set(value) == set(expected) == set(loads)
            for load, edges in value.items():
                for edge, figures in edges.items():
                    for figure, number in figures.items():
                        if figure == "input_edge":
                            assert number == expected[load][edge][figure]
                            continue
                        assert number == pytest.approx(expected[load][edge][figure], rel=1e-9, abs=0), \
                            (state.label, slew, load, edge, figure)
                        compared += 1
    assert compared == 8 * sum(len(slews) * len(loads) for _, slews, loads, _ in sessions)
