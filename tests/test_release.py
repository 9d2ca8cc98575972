import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from drive_couple import cli, steps
from drive_couple.cells import flow, indexes
from drive_couple.cells.characterize import (
    CellSpec, CharacterizationError, Ledger, Thresholds, Timeline, characterize_cell, committed_index, key,
    instance_lines, leakage_job, output_edge,
)
from drive_couple.cells.logic import ArcState, arc_states
from drive_couple.checks import STA_COMPLAINT, run_tool, tcl_word
from drive_couple.liberty import Corner, LibertyError, write_library

from test_liberty import HEADER  # the kit header fields of the Liberty tests

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
FA2 = "sky130_fd_sc_hd__fa_2"
FA2_PORTS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
FA2_OUTPUTS = {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}
NAND2 = "sky130_fd_sc_hd__nand2_1"
SHARED_NODES = {"0", "side_high", "side_low"}
MISS = {"edge": "fall", "figure": "delay", "slew": 0.055, "load": 0.0055,
        "table": 0.0300, "ngspice": 0.0270, "allowed": 0.002}


def fa2_spec():
    return CellSpec(FA2, dict(FA2_OUTPUTS), ["A", "B", "CIN"], list(FA2_PORTS), 0.16)


def nand2_spec():
    return CellSpec(NAND2, {"Y": "!(A&B)"}, ["A", "B"], ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], 0.08)


def instances(lines):
    """Instance name -> its nodes, from the x lines of a deck."""
    found = {}
    for line in lines:
        if line.startswith("x"):
            words = line.split()
            found[words[0]] = words[1:-1]
    return found


# ARC STATES

def test_fa2_states_carry_their_output_in_each_label():
    states = fa2_spec().states()
    labels = [state.label for state in states]
    assert len(states) == 18 and len(set(labels)) == 18
    assert sum(state.output == "COUT" for state in states) == 6
    assert sum(state.output == "SUM" for state in states) == 12
    assert "A-COUT_B0CIN1" in labels and "CIN-SUM_A1B1" in labels
    assert all(re.match(r"^(A|B|CIN)-(COUT|SUM)_", label) for label in labels)


def test_single_output_labels_name_no_output():
    labels = [state.label for state in nand2_spec().states()]
    assert labels == ["A_B1", "B_A1"]


def test_measured_output_of_a_state():
    spec = fa2_spec()
    assert [spec.measured(state) for state in spec.states()[:1]] == ["COUT"]
    assert nand2_spec().measured(arc_states("!(A&B)", ["A", "B"])[0]) == "Y"
    with pytest.raises(CharacterizationError, match=r"fa_2: arc A_B0CIN1 names no output of \['COUT', 'SUM'\]"):
        spec.measured(ArcState("A", (("B", 0), ("CIN", 1)), "positive_unate"))


def test_measured_refuses_an_output_that_the_cell_lacks():
    # a state naming SUMX gets a load on a node that no port of the cell reaches
    with pytest.raises(CharacterizationError, match="SUMX"):
        fa2_spec().measured(ArcState("A", (("B", 0), ("CIN", 0)), "positive_unate", "SUMX"))


# DECKS

@pytest.mark.parametrize("measured, other", [("COUT", "SUM"), ("SUM", "COUT")])
def test_arc_instances_leave_the_other_output_open(measured, other):
    spec = fa2_spec()
    state = next(state for state in spec.states() if state.output == measured)
    lines = instance_lines(spec, state, [0.001, 0.01], Timeline(50e-12, 1e-10, 1e-9), 1.8)
    found = instances(lines)
    assert sorted(found) == ["x0f", "x0r", "x1f", "x1r"]
    for name, nodes in found.items():
        tag = name[1:]
        assert nodes[FA2_PORTS.index(measured)] == f"out{tag}"
        assert nodes[FA2_PORTS.index(other)] == f"open{tag}_{other}"
        assert nodes[FA2_PORTS.index(state.pin)] == f"in{tag}"
        assert f"cload{tag} out{tag} 0 " in "\n".join(lines)
    assert not [line for line in lines if line.startswith("cload") and "open" in line]

    owners = {}
    for name, nodes in found.items():
        for node in set(nodes) - SHARED_NODES:
            owners.setdefault(node, set()).add(name)
    assert all(len(names) == 1 for names in owners.values()), owners


def test_leakage_deck_gives_each_output_its_own_node():
    job = leakage_job(fa2_spec(), "header.spice", "fa_2.spice", 1.8, CORNER)
    deck = job.deck(0)
    assert ".include header.spice" in deck and ".include fa_2.spice" in deck
    found = instances(deck.splitlines())
    assert len(found) == 8
    owners = {}
    for name, nodes in found.items():
        number = name[1:]
        assert nodes[FA2_PORTS.index("COUT")] == f"out{number}_COUT"
        assert nodes[FA2_PORTS.index("SUM")] == f"out{number}_SUM"
        for node in set(nodes) - SHARED_NODES:
            owners.setdefault(node, set()).add(name)
    assert all(len(names) == 1 for names in owners.values()), owners


# COMMITTED INDEX

LABEL = "A-COUT_B0CIN1"


def index_of(slews, loads):
    return {FA2: {LABEL: {"slews_ns": slews, "loads_pf": loads}}}


def cout_state():
    return next(state for state in fa2_spec().states() if state.label == LABEL)


def test_committed_index_of_a_good_entry():
    slews, loads = committed_index(index_of([0.01, 0.0550000001, 0.1], [1e-9, 0.16]), fa2_spec(), cout_state())
    assert slews == [0.01, 0.055, 0.1] and loads == [1e-9, 0.16]


@pytest.mark.parametrize("index", [{}, {FA2: {}}, {FA2: {"A-SUM_B0CIN1": {"slews_ns": [0.1, 1], "loads_pf": [0.1, 1]}}}],
                         ids=["no cell", "no label", "other label"])
def test_committed_index_without_the_arc_fails(index):
    with pytest.raises(CharacterizationError, match=f"no entry for {FA2} arc {LABEL}"):
        committed_index(index, fa2_spec(), cout_state())


@pytest.mark.parametrize("slews, loads, axis", [
    ([0.1, 0.05], [0.001, 0.16], "slews_ns"),
    ([0.1, 0.1], [0.001, 0.16], "slews_ns"),
    ([0.1, 0.1000000004], [0.001, 0.16], "slews_ns"),  # equal once rounded to the key
    ([0.01, 0.1], [0.16, 0.001], "loads_pf"),
    ([0.0, 0.1], [0.001, 0.16], "slews_ns"),
    ([-0.01, 0.1], [0.001, 0.16], "slews_ns"),
    ([4e-10, 0.1], [0.001, 0.16], "slews_ns"),  # zero once rounded to the key
    ([0.01, 0.1], [-0.001, 0.16], "loads_pf"),
    ([0.1], [0.001, 0.16], "slews_ns"),
    ([0.01, 0.1], [0.16], "loads_pf"),
    ([0.01, 0.1], [], "loads_pf"),
], ids=["falling", "repeated", "repeated after rounding", "loads falling", "zero first", "negative first",
        "zero after rounding", "negative load", "one slew", "one load", "no load"])
def test_committed_index_that_is_not_rising_and_positive_fails(slews, loads, axis):
    with pytest.raises(CharacterizationError, match=f"{axis} of {FA2} arc {LABEL} is not rising and positive"):
        committed_index(index_of(slews, loads), fa2_spec(), cout_state())


def test_committed_index_just_inside_each_limit():
    slews, loads = committed_index(index_of([1e-9, 2e-9], [0.1, 0.100000001]), fa2_spec(), cout_state())
    assert slews == [1e-9, 2e-9] and loads == [0.1, 0.100000001]


def test_corner_index():
    table = {CORNER: {FA2: {}}}
    assert indexes.corner_index(table, CORNER) == {FA2: {}}
    with pytest.raises(CharacterizationError, match="config/indexes.toml: no index for corner tt_150C_1v80"):
        indexes.corner_index(table, "tt_150C_1v80", "config/indexes.toml")


# INDEXES FILE

def indexes_file(tmp_path, text):
    path = tmp_path / "indexes.toml"
    path.write_text(text)
    return path


ENTRY = f'["{CORNER}"."{FA2}"."{LABEL}"]\n'


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(CharacterizationError, match="indexes.toml: missing; run make release"):
        indexes.read(tmp_path / "indexes.toml")


@pytest.mark.parametrize("text, message", [
    (ENTRY + "slews_ns = [0.01, 0.1\n", "not readable as TOML"),
    (ENTRY + "slews_ns = [0.01, 0.1]\n", r"must give slews_ns and loads_pf, and gives \{'slews_ns'"),
    (ENTRY + "loads_pf = [0.01, 0.1]\n", r"must give slews_ns and loads_pf, and gives \{'loads_pf'"),
    (ENTRY + "slews_ns = [0.01, 0.1]\nloads_pf = [0.001, 0.1]\nprobes = 3\n",
     r"must give slews_ns and loads_pf, and gives .*'probes': 3"),
    (ENTRY + "slews_ns = [0.01, 0.1]\nloads_pf = [0.001, 0.1]\n"
     'release_misses = [{ edge = "fall", figure = "delay", slew = 0.05, load = 0.005, table = 0.03, ngspice = 0.027 }]\n',
     r"a release miss gives \{'edge': 'fall', 'figure': 'delay', 'slew': 0.05, 'load': 0.005, 'table': 0.03, 'ngspice': 0.027\}"),
    (ENTRY + "slews_ns = [0.01, 0.1]\nloads_pf = [0.001, 0.1]\n"
     'release_misses = [{ edge = "fall", figure = "delay", slew = 0.05, load = 0.005, table = 0.03, '
     "ngspice = 0.027, allowed = 0.002, error = 0.003 }]\n",
     r"a release miss gives .*'error': 0.003"),
    (ENTRY + 'slews_ns = ["0.01", 0.1]\nloads_pf = [0.001, 0.1]\n', r"slews_ns is not a list of numbers"),
    (ENTRY + 'slews_ns = [0.01, 0.1]\nloads_pf = "abc"\n', r"loads_pf is not a list of numbers"),
], ids=["garbled", "no loads", "no slews", "unknown key", "miss lacking a field", "miss with an extra field",
        "a slew as text", "loads as text"])
def test_read_of_a_bad_file_fails(tmp_path, text, message):
    with pytest.raises(CharacterizationError, match=message):
        indexes.read(indexes_file(tmp_path, text))


def test_read_of_a_corner_that_is_not_a_table_fails(tmp_path):
    # a plain value where a corner table belongs
    with pytest.raises(CharacterizationError, match="indexes.toml"):
        indexes.read(indexes_file(tmp_path, f'{CORNER} = 1\n'))


RELEASED = {
    CORNER: {
        FA2: {
            LABEL: {"slews_ns": [0.01, 0.0123456789123, 0.8], "loads_pf": [0.0005, 0.001849311, 0.16]},
            "CIN-SUM_A1B1": {"slews_ns": [0.01, 1.5], "loads_pf": [0.0005, 0.16],
                             "release_misses": [dict(MISS, table=0.0300000001234)]},
        },
        NAND2: {"A_B1": {"slews_ns": [0.01, 0.1], "loads_pf": [0.0005, 0.08]}},
    },
    "tt_n40C_1v80": {NAND2: {"A_B1": {"slews_ns": [0.02, 0.1], "loads_pf": [0.0005, 0.08]}}},
}
RUN = {"date": "2026-01-01 00:00 UTC", "source": "131a48d", "cells": [FA2, NAND2]}


def twelve_digits(value):
    if isinstance(value, str):
        return value
    if isinstance(value, list):
        return [twelve_digits(item) for item in value]
    if isinstance(value, dict):
        return {name: twelve_digits(item) for name, item in value.items()}
    return float(f"{value:.12g}")


def test_text_and_read_round_trip_to_twelve_digits(tmp_path):
    text = indexes.text(RELEASED, RUN)
    assert text.splitlines()[0].startswith(f"# Generated by `{indexes.GENERATOR}`")
    assert "131a48d" in text.splitlines()[1]
    assert FA2 in text.splitlines()[2] and NAND2 in text.splitlines()[2]
    back = indexes.read(indexes_file(tmp_path, text))
    assert back == twelve_digits(RELEASED)
    assert back[CORNER][FA2][LABEL]["slews_ns"][1] == 0.0123456789123
    assert back[CORNER][FA2]["CIN-SUM_A1B1"]["release_misses"][0]["table"] == 0.0300000001234
    assert "release_misses" not in back[CORNER][FA2][LABEL]


def test_release_index_above_one_survives_the_committed_text(tmp_path):
    # 1.234567891 is a key (nine decimals) with ten significant digits
    released = {CORNER: {FA2: {LABEL: {"slews_ns": [0.01, 1.234567891], "loads_pf": [0.0005, 0.16]}}}}
    back = indexes.read(indexes_file(tmp_path, indexes.text(released, RUN)))
    assert indexes.lacking(back, released) == []


# LACKING

def arc(slews, loads):
    return {CORNER: {FA2: {LABEL: {"slews_ns": slews, "loads_pf": loads}}}}


def test_lacking_of_equal_indexes_is_empty():
    assert indexes.lacking(arc([0.01, 0.1], [0.001, 0.16]), arc([0.01, 0.1], [0.001, 0.16])) == []


def test_lacking_ignores_differences_below_the_key():
    committed = arc([0.01, 0.1 + 0.2], [0.001, 0.16])
    assert indexes.lacking(committed, arc([0.01, 0.3], [0.001, 0.16])) == []
    assert indexes.lacking(arc([0.01, 0.3000000004], [0.001, 0.16]), arc([0.01, 0.3], [0.001, 0.16])) == []
    assert indexes.lacking(arc([0.01, 0.300000002], [0.001, 0.16]), arc([0.01, 0.3], [0.001, 0.16])) == [
        (CORNER, FA2, LABEL, "slews_ns", [0.3])]


def test_lacking_one_slew_in_either_order():
    fine, coarse = arc([0.01, 0.055, 0.1], [0.001, 0.16]), arc([0.01, 0.1], [0.001, 0.16])
    assert indexes.lacking(coarse, fine) == [(CORNER, FA2, LABEL, "slews_ns", [0.055])]
    assert indexes.lacking(fine, coarse) == []  # extra committed points are not lacking


def test_lacking_one_load_in_either_order():
    fine, coarse = arc([0.01, 0.1], [0.001, 0.02, 0.16]), arc([0.01, 0.1], [0.001, 0.16])
    assert indexes.lacking(coarse, fine) == [(CORNER, FA2, LABEL, "loads_pf", [0.02])]
    assert indexes.lacking(fine, coarse) == []


def test_a_whole_arc_is_added_not_lacking():
    # an arc that the committed file does not hold is no coarser index: CI fails on it instead
    released = arc([0.01, 0.1], [0.001, 0.16])
    released[CORNER][FA2]["B-COUT_A1CIN0"] = {"slews_ns": [0.02, 0.2], "loads_pf": [0.002, 0.16]}
    committed = arc([0.01, 0.1], [0.001, 0.16])
    assert indexes.lacking(committed, released) == []
    assert indexes.added(committed, released) == [(CORNER, FA2, "B-COUT_A1CIN0")]
    assert indexes.lacking(released, committed) == [] and indexes.added(released, committed) == []
    assert indexes.lacking({}, released) == []
    assert indexes.added({}, released) == [(CORNER, FA2, LABEL), (CORNER, FA2, "B-COUT_A1CIN0")]


# RELEASE RESULTS

def release_group(label, misses=()):
    return {"label": label, "slews": [0.01, 0.1], "loads": [0.001, 0.16], "misses": list(misses)}


def write_result(cells_dir, corner, cell, groups, probed=True):
    folder = Path(cells_dir) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "probed": probed, "groups": groups}))


def test_from_run_writes_release_misses(tmp_path):
    # the characterizer's miss also holds the error and intervals, which the committed file leaves out
    miss = dict(MISS, error=0.003, slew_interval=1, load_interval=None)
    write_result(tmp_path, CORNER, FA2, [release_group(LABEL), release_group("CIN-SUM_A1B1", [miss])])
    write_result(tmp_path, CORNER, NAND2, [release_group("A_B1")])
    table = indexes.from_run(tmp_path, [FA2, NAND2], [CORNER])
    assert table[CORNER][FA2][LABEL] == {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.16]}
    assert table[CORNER][FA2]["CIN-SUM_A1B1"]["release_misses"] == [MISS]
    assert sorted(table[CORNER]) == [FA2, NAND2]


def test_from_run_refuses_a_result_on_committed_indexes(tmp_path):
    write_result(tmp_path, CORNER, FA2, [release_group(LABEL)], probed=False)
    with pytest.raises(CharacterizationError, match=f"{FA2}.json: was characterized on committed indexes"):
        indexes.from_run(tmp_path, [FA2], [CORNER])


def test_from_run_with_a_missing_result_fails(tmp_path):
    write_result(tmp_path, CORNER, FA2, [release_group(LABEL)])
    with pytest.raises(CharacterizationError, match=f"{NAND2}.json: missing; characterize {NAND2} at {CORNER}"):
        indexes.from_run(tmp_path, [FA2, NAND2], [CORNER])
    with pytest.raises(CharacterizationError, match=f"tt_150C_1v80/{FA2}.json: missing"):
        indexes.from_run(tmp_path, [FA2], [CORNER, "tt_150C_1v80"])


def release_run(tmp_path):
    cells_dir = tmp_path / "cells"
    write_result(cells_dir, CORNER, FA2, [release_group(LABEL), release_group("CIN-SUM_A1B1", [MISS])])
    (cells_dir / "run.json").write_text(json.dumps(RUN))
    release = tmp_path / "release.toml"
    release.write_text(f'cells = ["{FA2}"]\ncorners = ["{CORNER}"]\n')
    return cells_dir, release


def test_indexes_command_writes_and_reports_what_the_committed_file_lacked(tmp_path, capsys):
    cells_dir, release = release_run(tmp_path)
    out = tmp_path / "indexes.toml"
    arguments = ["indexes", "--release", str(release), "--cells-dir", str(cells_dir), "--out", str(out)]
    assert cli.main(arguments) == 0
    assert "arcs it did not hold before: 2" in capsys.readouterr().out
    assert indexes.read(out)[CORNER][FA2]["CIN-SUM_A1B1"]["release_misses"] == [MISS]

    assert cli.main(arguments) == 0
    assert "arcs it did not hold before: 0" in capsys.readouterr().out

    out.write_text(out.read_text().replace("slews_ns = [0.01, 0.1]", "slews_ns = [0.01, 0.2]", 1))
    assert cli.main(arguments) == 1
    captured = capsys.readouterr()
    assert f"{CORNER} {FA2} {LABEL} slews_ns: lacked 0.1" in captured.out
    assert "lacked 1 index axes" in captured.err
    assert indexes.read(out)[CORNER][FA2][LABEL]["slews_ns"] == [0.01, 0.1]


def test_indexes_command_without_a_run_fails(tmp_path, capsys):
    _, release = release_run(tmp_path)
    arguments = ["indexes", "--release", str(release), "--cells-dir", str(tmp_path / "none"),
                 "--out", str(tmp_path / "indexes.toml")]
    assert cli.main(arguments) == 1
    assert re.search(r"indexes: error: .*run\.json", capsys.readouterr().err)
    assert not (tmp_path / "indexes.toml").exists()


# CHARACTERIZATION ON COMMITTED INDEXES

def fa2_index():
    """A committed index with axes of its own for each output, and one release miss."""
    table = {}
    for state in fa2_spec().states():
        if state.output == "COUT":
            entry = {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.02, 0.16]}
        else:
            entry = {"slews_ns": [0.01, 0.05, 0.2], "loads_pf": [0.001, 0.08]}
        table[state.label] = entry
    table["CIN-SUM_A1B1"]["release_misses"] = [dict(MISS)]
    return {FA2: table}


POINT = re.compile(r"^(\S+) (\S+) slew (\S+) ns loads (.+) pF$")


class FakePool:
    """Stands in for the ngspice pool. It answers each arc job at the loads that its point
    names and never calls the job's measure function."""

    def __init__(self, spec, index, seconds=0.25):
        self.states = {state.label: state for state in spec.states()}
        self.index, self.seconds = index, seconds
        self.runs = []  # job names of each run call
        self.simulated = []  # (label, slew, load)

    def run(self, jobs):
        names = [job.name for job in jobs]
        assert len(set(names)) == len(names), "job names repeat"
        self.runs.append(names)
        return [self.answer(job) for job in jobs]

    def answer(self, job):
        if "_leakage_" in job.name:
            return SimpleNamespace(value=[("!A&!B&!CIN", 1.5), ("A&B&CIN", 2.5)], seconds=self.seconds, processes=1)
        # a session answers each of its slews, in the order of its parts
        return SimpleNamespace(value=[self.part(part.point) for part in job.parts], seconds=self.seconds,
                               processes=1)

    def part(self, point):
        cell, label, slew, loads = POINT.match(point).groups()
        state, entry = self.states[label], self.index[cell][label]
        slew = next(value for value in entry["slews_ns"] if f"{value:g}" == slew)
        assert loads == ", ".join(f"{load:g}" for load in entry["loads_pf"])
        value = {}
        for load in entry["loads_pf"]:
            self.simulated.append((label, slew, load))
            value[key(load)] = {
                output_edge(state, input_edge): {
                    "delay": slew + load, "transition": 2 * slew + load, "energy": load,
                    "input_charge": 1.8e-15, "input_edge": input_edge,
                } for input_edge in ("rise", "fall")}
        return value


THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)


def characterize_on(index, pool):
    return characterize_cell(fa2_spec(), None, CORNER, "header.spice", "fa_2.spice", 1.8, THRESHOLDS, pool, index)


def test_committed_index_simulates_the_grid_points_alone():
    index = fa2_index()
    pool = FakePool(fa2_spec(), index)
    result = characterize_on(index, pool)

    grid = {(label, slew, load) for label, entry in index[FA2].items()
            for slew in entry["slews_ns"] for load in entry["loads_pf"]}
    assert len(pool.simulated) == len(grid) == 6 * 6 + 12 * 6
    assert set(pool.simulated) == grid
    # one session for each of the 18 arc states
    assert [len(names) for names in pool.runs] == [1, 6 + 12]
    assert result["simulated_points"] == len(grid)
    assert result["probed"] is False

    groups = {group["label"]: group for group in result["groups"]}
    assert groups["A-COUT_B0CIN1"]["loads"] == [0.001, 0.02, 0.16] and groups["A-COUT_B0CIN1"]["output"] == "COUT"
    assert groups["A-SUM_B0CIN0"]["slews"] == [0.01, 0.05, 0.2] and groups["A-SUM_B0CIN0"]["output"] == "SUM"
    assert groups["CIN-SUM_A1B1"]["misses"] == [MISS]
    assert all(group["misses"] == [] for label, group in groups.items() if label != "CIN-SUM_A1B1")
    assert all(group["worst_between"] is None for group in groups.values())
    assert groups["A-COUT_B0CIN1"]["cell_rise"] == [[0.01 + load for load in [0.001, 0.02, 0.16]],
                                                   [0.1 + load for load in [0.001, 0.02, 0.16]]]

    assert result["cost"] == {"runs": 1 + 6 + 12, "sessions": 6 + 12, "ngspice_cpu_seconds": 0.25 * (1 + 6 + 12)}
    assert result["outputs"] == [{"pin": "COUT", "function": FA2_OUTPUTS["COUT"]},
                                 {"pin": "SUM", "function": FA2_OUTPUTS["SUM"]}]


def test_committed_index_without_an_arc_fails_before_any_run():
    index = fa2_index()
    del index[FA2]["B-SUM_A0CIN1"]
    pool = FakePool(fa2_spec(), fa2_index())
    with pytest.raises(CharacterizationError, match=f"no entry for {FA2} arc B-SUM_A0CIN1"):
        characterize_on(index, pool)
    assert pool.runs == []


def test_committed_index_with_an_arc_the_cell_lacks_fails_before_any_run():
    index = fa2_index()
    index[FA2]["A-COUT_B1CIN1"] = dict(index[FA2]["B-SUM_A0CIN1"])
    pool = FakePool(fa2_spec(), fa2_index())
    with pytest.raises(CharacterizationError, match=f"name arcs that {FA2} does not have: A-COUT_B1CIN1"):
        characterize_on(index, pool)
    assert pool.runs == []


def test_ledger_adds_runs_sessions_and_seconds_over_calls():
    class Pool:
        def run(self, jobs):
            return [SimpleNamespace(value=None, seconds=job[0], processes=job[1]) for job in jobs]

    ledger = Ledger(Pool())
    ledger.run([(0.5, 1), (0.25, 3)])
    ledger.run([])
    ledger.run([(1.0, 1)])
    assert (ledger.runs, ledger.sessions, ledger.seconds) == (5, 0, 1.75)


# LIBERTY WITH TWO OUTPUTS

LAST_LOADS = {"COUT": (0.16, 0.12), "SUM": (0.08, 0.06)}


def fa2_cell(reverse=False):
    groups = []
    for number, state in enumerate(fa2_spec().states()):
        loads = [0.001, LAST_LOADS[state.output][number % 2]]
        base = 0.1 if state.output == "COUT" else 0.2
        tables = {kind: [[base, base + 0.01], [base + 0.02, base + 0.04]] for kind in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        groups.append({"related_pin": state.pin, "output": state.output, "label": state.label, "sense": state.sense,
                       "when": state.when, "sdf_cond": state.sdf_cond, "slews": [0.01, 0.1], "loads": loads,
                       "misses": [], **tables})
    if reverse:
        groups.reverse()
    pin = {"capacitance": 0.0046, "rise_capacitance": 0.0046, "fall_capacitance": 0.0045}
    return {"cell": FA2, "outputs": [{"pin": "COUT", "function": FA2_OUTPUTS["COUT"]},
                                     {"pin": "SUM", "function": FA2_OUTPUTS["SUM"]}],
            "inputs": ["A", "B", "CIN"], "pins": {name: dict(pin) for name in ("A", "B", "CIN")},
            "groups": groups, "leakage": [{"when": "!A&!B&!CIN", "value": 1.5}, {"when": "A&B&CIN", "value": 2.5}]}


def write_fa2(path, cell):
    return write_library(path, f"drive_couple__{CORNER}", HEADER, Corner(CORNER, 25, 1.8), [cell], {FA2: 20.02},
                         ["written by tests/test_release.py"])


def output_blocks(text):
    cout = text.index('pin ("COUT")')
    total = text.index('pin ("SUM")')
    assert cout < total
    return {"COUT": text[cout:total], "SUM": text[total:]}


@pytest.mark.parametrize("reverse", [False, True], ids=["groups in state order", "groups reversed"])
def test_two_outputs_get_pin_groups_of_their_own(tmp_path, reverse):
    blocks = output_blocks(write_fa2(tmp_path / "fa2.lib", fa2_cell(reverse)))
    assert f'function : "{FA2_OUTPUTS["COUT"]}";' in blocks["COUT"]
    assert f'function : "{FA2_OUTPUTS["SUM"]}";' in blocks["SUM"]
    assert blocks["COUT"].count("timing ()") == 6 and blocks["SUM"].count("timing ()") == 12
    assert blocks["COUT"].count("internal_power ()") == 6 and blocks["SUM"].count("internal_power ()") == 12
    assert "max_capacitance : 0.12;" in blocks["COUT"] and "max_capacitance : 0.06;" in blocks["SUM"]
    assert '"0.1, 0.11"' in blocks["COUT"] and '"0.2, 0.21"' not in blocks["COUT"]
    assert '"0.2, 0.21"' in blocks["SUM"] and '"0.1, 0.11"' not in blocks["SUM"]


def test_output_without_a_group_fails(tmp_path):
    cell = fa2_cell()
    cell["groups"] = [group for group in cell["groups"] if group["output"] != "SUM"]
    with pytest.raises(LibertyError, match="output SUM has no characterized arc"):
        write_fa2(tmp_path / "fa2.lib", cell)


def test_two_output_library_reads_in_opensta_and_yosys(tmp_path):
    library = tmp_path / "fa2.lib"
    write_fa2(library, fa2_cell())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {tcl_word(str(library))}\n"
                      f"puts [llength [get_lib_pins */{FA2}/*]]\n")
    status, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path, 60, library)
    assert status == 0, output
    assert not [line for line in output.splitlines() if STA_COMPLAINT.search(line)], output
    assert re.search(r"^5$", output, re.MULTILINE), output

    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"],
                           capture_output=True, text=True, timeout=60)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
    assert not re.search(r"^(warning|error)", yosys.stdout + yosys.stderr, re.IGNORECASE | re.MULTILINE)


# STEPS LEDGER

def test_steps_with_a_ledger_leaves_build_steps_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    default = tmp_path / "build" / "steps.json"
    default.parent.mkdir()
    default.write_text('[{"step": "characterize", "exit": 0}]')
    command = [sys.executable, "-c", "pass"]
    assert steps.main(["--ledger", "build/release/steps.json", "characterize", "--", *command]) == 0
    assert steps.main(["--ledger", "build/release/steps.json", "liberty", "--", *command]) == 0
    assert steps.main(["--ledger", "build/release/steps.json", "characterize", "--", *command]) == 0
    rows = json.loads((tmp_path / "build" / "release" / "steps.json").read_text())
    assert [row["step"] for row in rows] == ["liberty", "characterize"]
    assert rows[0]["exit"] == 0 and rows[0]["cores"] >= 1
    assert default.read_text() == '[{"step": "characterize", "exit": 0}]'


def test_steps_without_a_ledger_writes_build_steps(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert steps.main(["check", "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert [(row["step"], row["exit"]) for row in json.loads((tmp_path / "build" / "steps.json").read_text())] == [
        ("check", 3)]


@pytest.mark.parametrize("arguments", [["--ledger"], ["--ledger", "x.json", "check"],
                                       ["--ledger", "check", "--", "true"], ["check", "--ledger", "x.json", "true"]],
                         ids=["no path", "no command", "no name", "ledger after the name"])
def test_steps_with_a_garbled_ledger_option_fails(tmp_path, monkeypatch, capsys, arguments):
    monkeypatch.chdir(tmp_path)
    assert steps.main(arguments) == 2
    assert "usage: python3 -m drive_couple.steps [--ledger PATH] NAME -- COMMAND" in capsys.readouterr().out
    assert list(tmp_path.iterdir()) == []


# CELL ENTRIES

def extracted(tmp_path, ports="A B CIN VGND VNB VPB VPWR COUT SUM"):
    folder = tmp_path / "extracted"
    folder.mkdir(parents=True)
    (folder / f"{FA2}.spice").write_text(f".subckt {FA2} {ports}\n.ends\n")
    return folder


def cells_file(tmp_path, body):
    path = tmp_path / "cells.toml"
    path.write_text(f"[cell.{FA2}]\n{body}max_load_pf = 0.16\n")
    return path


def test_load_cells_reads_both_outputs_of_fa2(tmp_path):
    spec, = flow.load_cells(ROOT / "config" / "cells.toml", [FA2], extracted(tmp_path))
    assert spec.outputs == FA2_OUTPUTS and list(spec.outputs) == ["COUT", "SUM"]
    assert spec.inputs == ["A", "B", "CIN"]
    assert spec.ports == FA2_PORTS and spec.max_load == 0.16
    assert len(spec.states()) == 18


def test_load_cells_orders_outputs_by_port(tmp_path):
    folder = extracted(tmp_path, "A B CIN VGND VNB VPB VPWR SUM COUT")
    path = cells_file(tmp_path, f'outputs = {{ COUT = "{FA2_OUTPUTS["COUT"]}", SUM = "A^B^CIN" }}\n')
    assert list(flow.load_cells(path, [FA2], folder)[0].outputs) == ["SUM", "COUT"]
    path = cells_file(tmp_path, f'outputs = {{ SUM = "A^B^CIN", COUT = "{FA2_OUTPUTS["COUT"]}" }}\n')
    assert list(flow.load_cells(path, [FA2], extracted(tmp_path / "other"))[0].outputs) == ["COUT", "SUM"]


@pytest.mark.parametrize("body", ['function = "A^B^CIN"\noutput = "SUM"\n', "outputs = {}\n", 'outputs = "SUM"\n'],
                         ids=["old entry", "empty", "not a table"])
def test_load_cells_without_outputs_fails(tmp_path, body):
    with pytest.raises(CharacterizationError, match=f"cells.toml: cell {FA2} names no outputs"):
        flow.load_cells(cells_file(tmp_path, body), [FA2], extracted(tmp_path))


def test_load_cells_with_an_output_that_is_not_a_port_fails(tmp_path):
    path = cells_file(tmp_path, f'outputs = {{ COUT = "{FA2_OUTPUTS["COUT"]}", S = "A^B^CIN" }}\n')
    with pytest.raises(CharacterizationError, match=f"{FA2}.spice: output S is not a port of {FA2}"):
        flow.load_cells(path, [FA2], extracted(tmp_path))


def test_lacking_a_release_miss_in_either_order():
    # CI leaves out what the committed file says, so a changed miss is listed like a missing point
    plain = arc([0.01, 0.1], [0.001, 0.16])
    missed = arc([0.01, 0.1], [0.001, 0.16])
    missed[CORNER][FA2][LABEL]["release_misses"] = [dict(MISS)]
    assert indexes.lacking(plain, missed) == [(CORNER, FA2, LABEL, "release_misses", [0, 1])]
    assert indexes.lacking(missed, plain) == [(CORNER, FA2, LABEL, "release_misses", [1, 0])]
    assert indexes.lacking(missed, missed) == []


# THE RELEASE CONFIGURATION

RELEASE_BENCHES = {"wires", "integrator", "integrator_mismatch", "crosstalk", "paths", "matrix", "analytic"}


def configuration(name):
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def test_release_holds_the_ci_rows_of_its_benches_at_every_corner():
    ci, release = configuration("drive_couple.toml"), configuration("drive_couple_release.toml")
    assert {bench["name"] for bench in release["bench"]} == RELEASE_BENCHES
    ci_rows = {row["name"]: row for row in ci["spec"] if row["figure"].split(".")[0] in RELEASE_BENCHES}
    release_rows = {row["name"]: row for row in release["spec"]}
    assert release_rows.keys() == ci_rows.keys()
    bounds = ("figure", "min", "max", "stretch", "unit")
    for name, row in release_rows.items():
        assert "corners" not in row, name
        assert {key: row.get(key) for key in bounds} == {key: ci_rows[name].get(key) for key in bounds}, name
    assert "fault" not in release and "rebuilt" not in release


def test_release_benches_take_the_release_runs_and_inputs():
    benches = configuration("drive_couple_release.toml")["bench"]
    commands = {bench["name"]: bench["command"].split() for bench in benches}
    assert ["--sample", "release"] == commands["integrator"][-2:]
    for name in ("crosstalk", "paths"):
        words = commands[name]
        assert words[words.index("--runs") + 1] == "release"
        assert words[words.index("--extracted") + 1] == "build/release/extracted"
    for name in ("crosstalk", "paths"):
        words = commands[name]
        assert words[words.index("--cells-dir") + 1] == "build/release/cells"
    for name in ("wires", "paths"):
        words = commands[name]
        assert words[words.index("--liberty") + 1] == "build/release/lib/drive_couple__$SIGNOFF_CORNER.lib"
