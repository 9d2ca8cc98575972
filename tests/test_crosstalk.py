import math
from pathlib import Path

import numpy as np
import pytest

from drive_couple.crosstalk import bench, netlist, references, stimulus
from drive_couple.crosstalk.paths import PathError, load_paths
from drive_couple.crosstalk.search import SearchLimitError, run_limit
from drive_couple.kit import corner_header, kit_paths
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.raw import RawFileError, read_single
from drive_couple.spice.runner import Pool
from drive_couple.wires.extraction import PATH_TABLE, WireCaps, write_line_table, write_path_table, write_table
from drive_couple.wires.ladder import line_ladder, line_subckt, pi_ladder, spice_subckt
from drive_couple.wires.sweep import load_sweep

ROOT = Path(__file__).resolve().parent.parent
PATHS = ROOT / "config" / "paths.toml"
CELLS = ROOT / "config" / "cells.toml"
SWEEP = ROOT / "config" / "wires.toml"
A21OI = "sky130_fd_sc_hd__a21oi_2"
BUF8 = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def paths():
    return load_paths(PATHS, CELLS)


# PATHS

def test_s1_is_the_ci_path_of_the_plan(paths):
    s1 = paths["s1"]
    assert s1.runs == "ci"
    assert [stage.cell for stage in s1.chain] == [A21OI, BUF8, A21OI, BUF8, A21OI]
    assert s1.coupled.stage == 2 and s1.coupled.structure == "met1_l100_s0p14"
    assert s1.coupled.driver.cell == "sky130_fd_sc_hd__inv_2"
    assert s1.coupled.receiver.cell == "sky130_fd_sc_hd__nand2_1"
    assert [stage.inverting for stage in s1.chain] == [True, False, True, False, True]


def test_release_paths_move_the_coupled_net_along_the_path(paths):
    release = [paths[f"p{number}"] for number in range(1, 7)]
    assert all(path.runs == "release" for path in release)
    assert [path.coupled.stage for path in release] == [0, 1, 2, 3, 4, 5]
    assert [path.coupled.structure for path in release] == [
        "met1_l100_s0p14", "met2_l200_s0p14", "met1_l300_s0p28", "met2_l150_s0p28", "met1_l400_s0p14",
        "met2_l500_s0p14"]
    for path in release:
        assert [stage.cell for stage in path.chain[-2:]] == ["sky130_fd_sc_hd__inv_2"] * 2
        assert path.chain[path.coupled.stage].cell == path.chain[:6][path.coupled.stage].cell


def test_edges_follow_the_inversions(paths):
    s1 = paths["s1"]
    assert s1.edge_at(0, "rise") == "fall"
    assert s1.edge_at(1, "rise") == "fall"
    assert s1.edge_at(2, "rise") == "rise"
    assert s1.input_edge_for(0, "rise") == "fall"
    assert bench.chain_edges(s1, "rise") == ("fall", "fall")
    assert bench.chain_edges(s1, "fall") == ("rise", "rise")


def write_paths(tmp_path, stage, coupled="stage = 1", runs="ci"):
    text = f"""
[chain.c]
input_transition_ns = 0.1
last_load_ff = 5.0
nets = {{ layer = "met1", length_um = 10 }}
stages = [
    {stage},
    {{ cell = "{BUF8}", arc = "A", output = "X" }},
    {{ cell = "{BUF8}", arc = "A", output = "X" }},
]

[path.x]
runs = "{runs}"
chain = "c"

[path.x.coupled]
{coupled}
layer = "met1"
length_um = 100
spacing_um = 0.14
input_transition_ns = 0.1
driver = {{ cell = "sky130_fd_sc_hd__inv_2", arc = "A", output = "Y" }}
receiver = {{ cell = "sky130_fd_sc_hd__nand2_1", arc = "A", output = "Y", sides = {{ B = 1 }} }}
"""
    file = tmp_path / "paths.toml"
    file.write_text(text)
    return file


GOOD_STAGE = f'{{ cell = "{A21OI}", arc = "A1", output = "Y", sides = {{ A2 = 1, B1 = 0 }} }}'


def test_a_written_path_loads(tmp_path):
    loaded = load_paths(write_paths(tmp_path, GOOD_STAGE), CELLS)
    assert loaded["x"].chain[0].sides == (("A2", 1), ("B1", 0))


@pytest.mark.parametrize("stage, coupled, runs, message", [
    ('{ cell = "nokit_cell", arc = "A", output = "Y" }', "stage = 1", "ci", "not in the cell table"),
    (f'{{ cell = "{A21OI}", arc = "C", output = "Y", sides = {{ A2 = 1, B1 = 0 }} }}', "stage = 1", "ci",
     "not an input"),
    (f'{{ cell = "{A21OI}", arc = "A1", output = "Y", sides = {{ A2 = 1 }} }}', "stage = 1", "ci", "tie exactly"),
    (f'{{ cell = "{A21OI}", arc = "A1", output = "Y", sides = {{ A2 = 1, B1 = 1 }} }}', "stage = 1", "ci",
     "does not move"),
    (f'{{ cell = "{A21OI}", arc = "A1", output = "Y", sides = {{ A2 = 1, B1 = 2 }} }}', "stage = 1", "ci",
     "0 or 1"),
    (f'{{ cell = "{A21OI}", arc = "A1", output = "Q", sides = {{ A2 = 1, B1 = 0 }} }}', "stage = 1", "ci",
     "not an output"),
    (GOOD_STAGE, "stage = 2", "ci", "a receiver and a stage after it"),
    (GOOD_STAGE, "stage = 0", "ci", "stage number"),
    (GOOD_STAGE, "stage = 1", "nightly", "runs must be"),
    (GOOD_STAGE, "", "ci", "missing key"),
])
def test_bad_paths_fail(tmp_path, stage, coupled, runs, message):
    with pytest.raises(PathError, match=message):
        load_paths(write_paths(tmp_path, stage, coupled, runs), CELLS)


def test_garbled_and_missing_path_files_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[path.x\nruns = ")
    with pytest.raises(PathError):
        load_paths(garbled, CELLS)
    with pytest.raises(PathError, match="cannot read"):
        load_paths(tmp_path / "absent.toml", CELLS)


# STIMULUS

@pytest.mark.parametrize("victim, switching, expected", [
    ("rise", "same", "rise"), ("rise", "opposite", "fall"), ("fall", "same", "fall"), ("fall", "opposite", "rise"),
])
def test_aggressor_edge_of_each_label(victim, switching, expected):
    assert stimulus.aggressor_edge(victim, switching) == expected


def test_glitch_pulls_away_from_the_held_level():
    assert stimulus.glitch_edge("high") == "fall"
    assert stimulus.glitch_edge("low") == "rise"


@pytest.mark.parametrize("call", [
    lambda: stimulus.aggressor_edge("up", "same"),
    lambda: stimulus.aggressor_edge("rise", "sideways"),
    lambda: stimulus.glitch_edge("floating"),
    lambda: stimulus.ramp("rise", 0.0, 1e-10, 1.8),
    lambda: stimulus.ramp("rise", 1e-10, -1e-10, 1.8),
    lambda: stimulus.ramp("up", 1e-10, 1e-10, 1.8),
])
def test_bad_stimulus_fails(call):
    with pytest.raises(stimulus.StimulusError):
        call()


def test_ramp_points():
    assert stimulus.ramp("fall", 1e-10, 2e-10, 1.8) == "pwl(0 1.8 1e-10 1.8 3e-10 0)"


# NETLIST

def fake_views(cells):
    ports = {
        A21OI: ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"],
        BUF8: ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        "sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    }
    return netlist.Views({cell: ports[cell] for cell in cells}, (), "pair", "line", "")


def test_s1_circuit_from_its_coupled_stage(paths):
    s1 = paths["s1"]
    lines = netlist.circuit(s1, fake_views(s1.cells()), 0, "pwl(0 0 1 1)", "0")
    text = "\n".join(lines)
    assert "xstage0 vin supply 0 0 0 supply supply n0 sky130_fd_sc_hd__a21oi_2" in text
    assert "xstage2 n1f supply 0 0 0 supply supply n2 sky130_fd_sc_hd__a21oi_2" in text
    assert "xpair n2 n2f an af pair" in text
    assert "xstage3 n2f 0 0 supply supply n3 sky130_fd_sc_hd__buf_8" in text
    assert [line.split()[0] for line in lines if line.startswith("xnet")] == ["xnet0", "xnet1", "xnet3"]
    assert "cload n4 0 5f" in text
    assert "xaggressor_driver ain 0 0 supply supply an sky130_fd_sc_hd__inv_2" in text
    assert "xaggressor_receiver af supply 0 0 supply supply ar sky130_fd_sc_hd__nand2_1" in text
    assert netlist.probes(s1)["after_receiver"] == "n4"
    assert netlist.probes(s1)["receiver_input"] == "n2f"


def test_an_unused_output_is_left_open():
    from drive_couple.crosstalk.paths import Stage
    stage = Stage("sky130_fd_sc_hd__fa_2", "A", "SUM", (("B", 0), ("CIN", 0)), False)
    ports = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
    pins = netlist.stage_pins(stage, ports, "in", "out", "t")
    assert pins == {"B": "0", "CIN": "0", "A": "in", "COUT": "open_t_COUT", "SUM": "out"}


def test_a_missing_port_or_netlist_fails(paths):
    s1 = paths["s1"]
    with pytest.raises(netlist.NetlistError, match="neither a pin"):
        netlist.instance("x", A21OI, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"],
                         {"A1": "a", "A2": "b", "B1": "c", "Y": "y"})
    with pytest.raises(netlist.NetlistError, match="not ports"):
        netlist.instance("x", BUF8, ["A", "VGND", "VNB", "VPB", "VPWR", "X"], {"A": "a", "X": "x", "Q": "q"})
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.circuit(s1, fake_views([A21OI, BUF8]), 0, "0", "0")


# SEARCH IN THE BENCH

class FakeOutcome:
    def __init__(self, value):
        self.value = value


class FakePool:
    """Answers each skew job with a delay that peaks at a skew, and waves whose edges the test chooses.
    The receiver input moves by the span's delta unless the test gives it a delta of its own."""

    def __init__(self, delay, victim_wave, aggressor_wave, receiver_delta=None):
        self.delay, self.victim_wave, self.aggressor_wave = delay, victim_wave, aggressor_wave
        self.receiver_delta = receiver_delta or (lambda skew: self.delay(skew) - quiet_rise().delay_s)
        self.runs = 0

    def run(self, jobs):
        outcomes = []
        for job in jobs:
            skew = float(job.point.split(" at skew ")[1].split(" ps")[0]) * 1e-12
            self.runs += 1
            receiver = quiet_rise().receiver_50_s + self.receiver_delta(skew)
            outcomes.append(FakeOutcome(bench.SkewRun(skew, self.delay(skew), 1, self.victim_wave,
                                                      self.aggressor_wave, receiver, skew + 3e-12)))
        return outcomes


def fake_setup(paths):
    s1 = paths["s1"]
    thresholds = type("T", (), {"input_pct": lambda self, edge: 50.0, "ramp": lambda self, slew: slew / 0.6})()
    return bench.Setup(s1, fake_views(s1.cells()), "tt_025C_1v80", Path("header.spice"), 1.8, thresholds)


def quiet_rise():
    return bench.Quiet("rise", 450e-12, 265e-12, 290e-12, (-400e-12, 450e-12), 0.1)


def held(edge):
    return bench.Held("high" if edge == "fall" else "low", 0.0, edge, 60e-12, 50e-12, 0.0)


RISE = np.array([0.0, 0.9, 1.8])
FALL = RISE[::-1].copy()


def test_bench_search_finds_the_worst_opposite_delta(paths):
    pool = FakePool(lambda skew: 450e-12 + 180e-12 - ((skew - 40e-12) * 1e9) ** 2 * 1e-12, RISE, FALL)
    found = bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                              "opposite", pool)
    assert found["delta_ps"] == pytest.approx(180.0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(40.0, abs=1.0)
    assert found["runs"] == run_limit(850e-12) == pool.runs
    assert found["direction_errors"] == []


def test_bench_search_reports_the_receiver_delta_and_the_aggressor_offset(paths):
    pool = FakePool(lambda skew: 450e-12 + 180e-12 - ((skew - 40e-12) * 1e9) ** 2 * 1e-12, RISE, FALL,
                    lambda skew: 20e-12)
    found = bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                              "opposite", pool)
    assert found["receiver_delta_ps"] == pytest.approx(20.0)
    assert found["aggressor_offset_ps"] == pytest.approx(found["skew_ps"] + 3.0, abs=0.01)
    assert len(found["aggressor_offsets_ps"]) == found["runs"]


@pytest.mark.parametrize("span_ps, receiver_ps, errors", [
    (-2.1, 7.0, 0),  # p6 at -40 C: slower at the receiver input, faster two stages later
    (5.0, -4.0, 1),  # a faster receiver input under opposite switching is a wrong sign
    (-2.1, 0.5, 0),  # within the search resolution
])
def test_the_sign_rule_reads_the_receiver_input_not_the_span(paths, span_ps, receiver_ps, errors):
    pool = FakePool(lambda skew: 450e-12 + span_ps * 1e-12 - ((skew - 40e-12) * 1e9) ** 2 * 1e-15, RISE, FALL,
                    lambda skew: receiver_ps * 1e-12)
    found = bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                              "opposite", pool)
    assert found["delta_ps"] == pytest.approx(span_ps, abs=0.01)
    assert len(found["direction_errors"]) == errors
    if errors:
        assert "negative" in found["direction_errors"][0]


@pytest.mark.parametrize("peak_ps, extensions, at_edge", [(40.0, 0, False), (500.0, 1, False), (-900.0, 2, False),
                                                          (2000.0, 2, True)])
def test_bench_search_extends_its_window_toward_an_optimum_outside(paths, peak_ps, extensions, at_edge):
    # the window is -400 to +450 ps, so each extension adds 425 ps on one side
    pool = FakePool(lambda skew: 450e-12 + 180e-12 - ((skew - peak_ps * 1e-12) * 1e9) ** 2 * 1e-13, RISE, FALL)
    found = bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                              "opposite", pool)
    assert (found["extensions"], found["at_window_edge"]) == (extensions, at_edge)
    if not at_edge:
        assert found["skew_ps"] == pytest.approx(peak_ps, abs=1.0)
    assert found["runs"] == found["base_runs"] + found["extension_runs"] == pool.runs


def test_bench_search_counts_a_swapped_aggressor(paths):
    pool = FakePool(lambda skew: 450e-12 + 180e-12 - ((skew - 40e-12) * 1e9) ** 2 * 1e-12, RISE, RISE)
    found = bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                              "opposite", pool)
    assert len(found["direction_errors"]) == 1 and "aggressor" in found["direction_errors"][0]


def test_bench_search_one_run_short_names_the_point(paths):
    pool = FakePool(lambda skew: 300e-12 + ((skew + 190e-12) * 1e9) ** 2 * 1e-12, RISE, RISE)
    with pytest.raises(SearchLimitError, match="s1 tt_025C_1v80 victim rise same"):
        bench.skew_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")}, "same",
                          pool, limit=run_limit(850e-12) - 1)


def test_figures_leave_out_a_search_at_its_limit():
    result = {"direction_errors": 0, "searches_at_limit": 1, "searches_at_window_edge": 0, "paths": {"s1": {
        "quiet": {"rise": {"delay_ps": 450.0, "window_ps": [-400.0, 450.0]}},
        "searches": {"rise_same": {"limit_error": "s1: limit"},
                     "rise_opposite": {"delta_ps": 180.0, "skew_ps": 40.0, "runs": 22}},
        "glitch": {"high": {"glitch_mv": -530.0}}}}}
    lines = bench.figures(result)
    assert "searches_at_limit = 1" in lines
    assert "s1_delta_rise_opposite_ps = 180" in lines
    assert not any("rise_same" in line for line in lines)


@pytest.mark.parametrize("held", ["high", "low"])
def test_the_net_bench_and_the_path_hold_s1_in_different_decks(paths, held):
    setup = bench.Setup(paths["s1"], fake_views(paths["s1"].cells()), "tt_025C_1v80", Path("header.spice"), 1.8,
                        bench.thresholds())
    decks = [bench.glitch_job(setup, held, span).deck(0).splitlines()[1:]
             for span in (bench.net_span(setup.path), bench.path_span(setup.path))]
    assert decks[0] != decks[1]
    # the net bench starts at the coupled driver, the whole path two stages before it
    assert not any(line.startswith("xstage0 ") for line in decks[0])
    assert any(line.startswith("xstage0 ") for line in decks[1])


class FakePlot:
    def __init__(self, time, waves):
        self.time, self.waves = time, waves

    def vector(self, name):
        return self.time if name == "time" else self.waves[name]


def test_a_receiver_input_pulled_across_before_the_victim_input_gives_a_negative_change(paths):
    # p2 at -40 C: a same-switching aggressor pulled the receiver input below 50% 99 ps before the
    # victim's input crossed, and it never came back above
    setup = bench.Setup(paths["s1"], fake_views(paths["s1"].cells()), "tt_025C_1v80", Path("header.spice"), 1.8,
                        bench.thresholds())
    quiet = bench.Quiet("fall", 300e-12, 120e-12, 100e-12, (-150e-12, 150e-12), 0.1)
    holds = {"fall": held("fall"), "rise": held("rise")}
    job = bench.Alignment(setup, quiet, holds, "same").job("case", -300e-12)
    time = np.linspace(0.0, 3e-9, 3001)

    def step(at, rising):
        wave = 1.8 / (1.0 + np.exp(-(time - at) / 10e-12))
        return wave if rising else 1.8 - wave

    waves = {"v(vin)": step(1.0e-9, True), "v(n2)": step(0.95e-9, False), "v(n2f)": step(0.95e-9, False),
             "v(n4)": step(1.5e-9, True), "v(ain)": step(0.85e-9, True), "v(an)": step(0.9e-9, False),
             "v(af)": step(0.9e-9, False)}
    run = job.measure(FakePlot(time, waves))
    assert run.receiver_50_s == pytest.approx(-50e-12, abs=1e-12)
    assert bench.receiver_delta(quiet, run) == pytest.approx(-170e-12, abs=1e-12)
    assert run.aggressor_offset_s == pytest.approx(-0.1e-9 - quiet.receiver_50_s, abs=1e-12)
    assert run.delay_s == pytest.approx(0.5e-9, abs=1e-12)


def test_settled_refuses_an_unfinished_edge():
    bench.settled(np.array([0.0, 1.75]), 1.8, 1.8, "out")
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settled(np.array([0.0, 1.6]), 1.8, 1.8, "out")


# SECOND REFERENCES

def test_sweep_skews_cover_the_window_at_one_ps():
    skews = references.sweep_skews((-10e-12, 5.5e-12))
    assert len(skews) == 16 and skews[0] == -10e-12 and skews[-1] == pytest.approx(5e-12)
    with pytest.raises(references.ReferenceError):
        references.sweep_skews((5e-12, -5e-12))


@pytest.mark.parametrize("values", [[(1.0, 2.0), (2.0, 3.0)], [(2.0, 3.0), (1.0, 2.0)]])
def test_sweep_worst_in_both_orders(values):
    assert references.worst(values, "max") == (2.0, 3.0)
    assert references.worst(values, "min") == (1.0, 2.0)


def test_sweep_worst_of_nothing_fails():
    with pytest.raises(references.ReferenceError):
        references.worst([], "max")


def test_search_window_sweeps_step_five_ps():
    assert references.EDGE_SWEEP_STEP == 5e-12
    skews = references.sweep_skews((-400e-12, 875e-12), references.EDGE_SWEEP_STEP)
    assert len(skews) == 256 and skews[0] == -400e-12 and skews[-1] == pytest.approx(875e-12)
    assert skews[1] - skews[0] == pytest.approx(5e-12)
    skews = references.sweep_skews((-402.5e-12, 10e-12), references.EDGE_SWEEP_STEP)
    assert len(skews) == 83 and skews[-1] == pytest.approx(7.5e-12)
    with pytest.raises(references.ReferenceError):
        references.sweep_skews((10e-12, 10e-12), references.EDGE_SWEEP_STEP)


@pytest.mark.parametrize("sense, sweep, at_limit, past_limit, better", [
    ("max", 55.0, 54.5, 54.49, 55.2),  # opposite switching, the sweep's largest delta
    ("min", -54.5, -54.0, -53.99, -54.7),  # same switching, the sweep's smallest delta
])
def test_search_may_fall_short_of_its_sweep_by_the_limit(sense, sweep, at_limit, past_limit, better):
    limit = references.SWEEP_LIMIT_PS
    assert references.shortfall_ps(at_limit, sweep, sense) == limit
    assert references.shortfall_ps(past_limit, sweep, sense) > limit
    assert references.shortfall_ps(better, sweep, sense) == 0.0
    assert references.shortfall_ps(sweep, sweep, sense) == 0.0


def test_shortfall_of_garbled_figures_fails():
    for search_ps, sweep_ps, sense in ((54.0, 55.0, "worst"), (float("nan"), 55.0, "max"),
                                       (54.0, float("inf"), "min"), (None, 55.0, "max")):
        with pytest.raises(references.ReferenceError):
            references.shortfall_ps(search_ps, sweep_ps, sense)


def test_search_window_comes_from_the_bench_search():
    found = {"victim": "rise", "switching": "same", "window_ps": [-400.0, 875.0], "extensions": 1}
    window, extensions = references.search_window(found)
    assert window == pytest.approx([-400e-12, 875e-12]) and extensions == 1
    for key, value in (("window_ps", None), ("window_ps", [875.0, -400.0]), ("window_ps", [-400.0]),
                       ("window_ps", [-400.0, float("nan")]), ("extensions", None), ("extensions", 3),
                       ("extensions", True)):
        garbled = {**found, key: value}
        if value is None:
            del garbled[key]
        with pytest.raises(references.ReferenceError, match="victim rise same"):
            references.search_window(garbled)


class TimedPool(FakePool):
    """A fake pool whose runs take a second of CPU each."""

    cpu = 0.0

    def run(self, jobs):
        outcomes = super().run(jobs)
        for outcome in outcomes:
            outcome.seconds = 1.0
        self.cpu += len(outcomes)
        return outcomes


def quiet_delay(skew):
    return 450e-12 + 180e-12 - ((skew - 40e-12) * 1e9) ** 2 * 1e-12


@pytest.mark.parametrize("found_delta, passed", [(180.0, True), (179.6, True), (179.4, False), (181.0, True)])
def test_sweep_over_a_search_window(paths, monkeypatch, found_delta, passed):
    def fake_search(setup, quiet, aggressor, switching, pool):
        pool.cpu += 23.0
        return {"victim": quiet.edge, "switching": switching, "delta_ps": found_delta, "skew_ps": 40.0,
                "runs": 23, "window_ps": [-400.0, 875.0], "extensions": 1, "at_window_edge": False}

    monkeypatch.setattr(references.bench, "skew_search", fake_search)
    pool = TimedPool(quiet_delay, RISE, FALL)
    row = references.sweep_over_search_window(fake_setup(paths), quiet_rise(),
                                              {"fall": held("fall"), "rise": held("rise")}, pool, "opposite")
    assert row["sweep_runs"] == 256 == pool.runs and row["sweep_cpu_seconds"] == 256.0
    assert row["search_runs"] == 23 and row["search_cpu_seconds"] == 23.0
    assert row["window_ps"] == pytest.approx([-400.0, 875.0]) and row["first_window_ps"] == pytest.approx(
        [-400.0, 450.0])
    assert row["sweep_delta_ps"] == pytest.approx(180.0) and row["sweep_skew_ps"] == pytest.approx(40.0)
    assert row["shortfall_ps"] == pytest.approx(max(180.0 - found_delta, 0.0))
    assert row["passed"] is passed


def test_sweep_over_the_window_of_the_bench_search(paths):
    # The bench's own search, so the result must carry its final window and extensions.
    delay = lambda skew: 450e-12 + 2e-12 * math.exp(-((skew - 500e-12) / 100e-12) ** 2)
    pool = TimedPool(delay, RISE, FALL)
    row = references.sweep_over_search_window(fake_setup(paths), quiet_rise(),
                                              {"fall": held("fall"), "rise": held("rise")}, pool, "opposite")
    assert row["extensions"] == 1 and row["window_ps"] == pytest.approx([-400.0, 875.0])
    assert row["sweep_skew_ps"] == pytest.approx(500.0) and row["passed"]


def test_one_ps_sweep_covers_the_extended_window_of_its_search(paths):
    delay = lambda skew: 450e-12 + 2e-12 * math.exp(-((skew - 500e-12) / 100e-12) ** 2)
    pool = TimedPool(delay, RISE, FALL)
    row = references.sweep_against_search(fake_setup(paths), quiet_rise(), {"fall": held("fall"), "rise": held("rise")},
                                          pool, "opposite")
    assert row["extensions"] == 1 and row["window_ps"] == pytest.approx([-400.0, 875.0])
    assert row["sweep_runs"] == 1276 and row["sweep_skew_ps"] == pytest.approx(500.0)
    assert row["passed"]


def reference_miss(monkeypatch, capsys, key):
    result = reference_result()
    result["edge_sweeps"][key].update(shortfall_ps=0.51, passed=False)
    result["passed"] = False
    monkeypatch.setattr(references, "check_inputs", lambda *arguments, **options: None)
    monkeypatch.setattr(references.commands, "present", lambda *arguments: None)
    monkeypatch.setattr(references, "run", lambda *arguments, **options: result)
    code = references.main([])
    return code, capsys.readouterr()


@pytest.mark.parametrize("key", ["rise_same", "rise_opposite", "fall_same"])
def test_a_search_window_sweep_miss_fails_the_command(monkeypatch, capsys, key):
    code, output = reference_miss(monkeypatch, capsys, key)
    assert code == 1 and "missed its limit" in output.err
    victim, switching = key.split("_")
    failed = [line for line in output.out.splitlines() if line.endswith("FAIL")]
    assert len(failed) == 1 and f"victim {victim} {switching}: sweep of 256 skews 5 ps apart" in failed[0]
    assert "short by 0.510 ps against 0.5 ps" in failed[0]


# ONE RUN IN NGSPICE

@pytest.fixture(scope="module")
def kit_setup(paths, tmp_path_factory):
    """s1 on the kit's own cell netlists, with round line values, so that no build is needed."""
    folder = tmp_path_factory.mktemp("crosstalk")
    kit = kit_paths("sky130hd")
    cells_file = kit.pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    header = folder / "header.spice"
    header.write_text(corner_header("tt_025C_1v80", 25, 1.8))
    s1 = paths["s1"]
    from drive_couple.cells.characterize import subckt_ports
    ports = {cell: subckt_ports(cells_file, cell) for cell in s1.cells()}
    pair = pi_ladder("pair", WireCaps("pair", 4.6, 4.6, 11.3), {"victim": 121.0, "aggressor": 121.0}, 10)
    line = line_ladder("line", 0.86, 12.1, 10)
    views = netlist.Views(ports, (str(cells_file),), "pair", "line", spice_subckt(pair, "pair") +
                          line_subckt(line, "line"))
    return bench.Setup(s1, views, "tt_025C_1v80", header, 1.8, bench.thresholds()), folder


@pytest.fixture(scope="module")
def wire_tables(tmp_path_factory):
    """Wire, path pair and line tables of the committed sweep with round values, and the kit's cell
    netlists under each cell's name."""
    folder = tmp_path_factory.mktemp("tables")
    sweep = load_sweep(SWEEP)
    table = folder / "table.csv"
    write_table(table, sweep, {structure.name: WireCaps(structure.name, 1.5, 1.5, 3.0)
                               for structure in sweep.structures})
    write_path_table(table.with_name(PATH_TABLE), sweep,
                     {pair.name: WireCaps(pair.name, pair.length_um / 20, pair.length_um / 20, pair.length_um / 10)
                      for pair in sweep.path_pairs})
    write_line_table(table.with_name("lines.csv"), sweep, {line.name: 0.86 for line in sweep.lines})
    cells_file = kit_paths("sky130hd").pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    extracted = folder / "extracted"
    extracted.mkdir()
    for path in load_paths(PATHS, CELLS).values():
        for cell in path.cells():
            if not (extracted / f"{cell}.spice").exists():
                (extracted / f"{cell}.spice").symlink_to(cells_file)
    header = folder / "header.spice"
    header.write_text(corner_header("tt_025C_1v80", 25, 1.8))
    return folder, table, extracted, header


@pytest.mark.parametrize("name", ["p3", "p4", "p5"])
def test_prepare_takes_the_path_pair(paths, wire_tables, name):
    folder, table, extracted, header = wire_tables
    path = paths[name]
    pool = Pool(folder / name, 1)
    try:
        setup, wire, (pair, line) = bench.prepare(path, "tt_025C_1v80", folder, header, pool, extracted, table, SWEEP)
    finally:
        pool.close()
    length = path.coupled.length_um
    assert pair.structure == wire["structure"] == path.coupled.structure
    assert wire["coupling_ff"] == pytest.approx(length / 10, rel=1e-6, abs=0)
    assert pair.coupling_ff() == pytest.approx(length / 10, rel=1e-9, abs=0)
    assert pair.ground_ff("victim") == pytest.approx(length / 20, rel=1e-9, abs=0)
    assert wire["victim_ohm"] == pytest.approx(wire["aggressor_ohm"], rel=1e-12, abs=0)
    # the lines share a layer and width, so the pair's resistance goes with its length
    if path.coupled.layer == path.net_layer:
        assert wire["victim_ohm"] / wire["line_ohm"] == pytest.approx(length / path.net_length_um, rel=1e-3, abs=0)
    assert setup.path is path and line.ground_ff() == pytest.approx(0.86, rel=1e-9, abs=0)


def test_prepare_fails_on_a_pair_outside_the_sweep(paths, wire_tables, tmp_path):
    folder, table, extracted, header = wire_tables
    entry = "length_um = 300\nspacing_um = 0.28"
    assert entry in SWEEP.read_text()
    sweep = tmp_path / "wires.toml"
    sweep.write_text(SWEEP.read_text().replace(entry, entry.replace("300", "250")))
    with pytest.raises(bench.CrosstalkError, match="met1_l300_s0p28 is neither a structure nor a"):
        bench.prepare(paths["p3"], "tt_025C_1v80", folder, header, None, extracted, table, sweep)


def test_a_quiet_run_and_its_broken_files(kit_setup):
    setup, folder = kit_setup
    pool = Pool(folder / "runs", 1)
    try:
        quiet = pool.run([bench.quiet_job(setup, "rise", 0.1)])[0].value
    finally:
        pool.close()
    assert 300e-12 < quiet.delay_s < 700e-12
    assert quiet.window_s[0] < 0 < quiet.window_s[1]
    assert quiet.window_s[1] - quiet.window_s[0] == pytest.approx(3 * quiet.slew_s, rel=0.05)

    raw = next((folder / "runs").glob("worker*/s1_quiet_rise.raw"))
    plot = read_single(raw)
    job = bench.quiet_job(setup, "rise", 0.1)
    job.deck(0)
    assert job.measure(plot).delay_s == pytest.approx(quiet.delay_s)

    # a missing vector
    plot.lookup.pop("v(n2)")
    with pytest.raises(RawFileError, match="no vector"):
        job.measure(plot)

    # a cut raw file
    cut = folder / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(RawFileError):
        read_single(cut)


# REPORT

def bench_result(limit_error=False):
    search = {"delta_ps": 180.0, "skew_ps": 40.0, "runs": 22, "limit": 22, "several_crossings_ps": [45.0, 52.5],
              "receiver_delta_ps": 7.0, "aggressor_offset_ps": 204.0, "base_runs": 22, "extension_runs": 0,
              "extensions": 0, "window_ps": [-400.0, 450.0], "at_window_edge": False}
    searches = {key: dict(search) for key in ("rise_same", "rise_opposite", "fall_same", "fall_opposite")}
    if limit_error:
        searches["rise_same"] = {"victim": "rise", "switching": "same", "limit_error": "s1: at its limit"}
    quiet = {"delay_ps": 450.0, "window_ps": [-400.0, 450.0]}
    held = {"glitch_mv": -530.0, "aggressor_slew_ps": 47.0}
    return {"paths": {"s1": {"quiet": {"rise": quiet, "fall": quiet}, "searches": searches,
                             "glitch": {"high": held, "low": held}, "direction_errors": 0,
                             "searches_at_limit": int(limit_error), "direction_messages": [],
                             "searches_at_window_edge": 0, "window_edge_messages": [],
                             "limit_messages": ["s1: at its limit"] if limit_error else []}},
            "cpu_seconds": 60.0, "runs": 88}


def edge_sweep_row(victim, switching):
    return {"victim": victim, "switching": switching, "first_window_ps": [-400.0, 450.0],
            "window_ps": [-400.0, 875.0], "extensions": 1, "at_window_edge": False, "step_ps": 5.0,
            "sweep_runs": 256, "sweep_cpu_seconds": 200.0, "sweep_delta_ps": -54.6, "sweep_skew_ps": 460.0,
            "search_delta_ps": -54.594, "search_skew_ps": 462.3, "search_runs": 26, "search_cpu_seconds": 20.0,
            "shortfall_ps": 0.006, "limit_ps": 0.5, "passed": True}


def reference_result():
    row = {"glitch_mv": -530.0, "reference_mv": -600.0, "error": -0.11, "same_sign": True, "holding_ohm": 4175.0,
           "ramp_ps": 78.7, "coupling_ff": 11.28, "ground_ff": 11.96, "limit": 0.3, "passed": True}
    return {"corner": "tt_025C_1v80", "path": "s1", "runs": 1170, "cpu_seconds": 900.0,
            "sweep": {"victim": "fall", "switching": "opposite", "sweep_runs": 297, "sweep_cpu_seconds": 250.0,
                      "sweep_delta_ps": 55.548, "sweep_skew_ps": -52.7, "search_delta_ps": 55.55,
                      "search_skew_ps": -54.1, "search_runs": 19, "difference_ps": 0.002, "limit_ps": 0.5,
                      "passed": True},
            "edge_sweeps": {f"{victim}_{switching}": edge_sweep_row(victim, switching)
                            for victim, switching in (("rise", "same"), ("rise", "opposite"), ("fall", "same"))},
            "glitch": {"high": row, "low": row}, "passed": True}


def write_results(folder, limit_error=False, corners=None):
    import json
    from drive_couple import kit
    for corner in corners or kit.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "crosstalk.json").write_text(json.dumps(bench_result(limit_error)))
    (folder / "references.json").write_text(json.dumps(reference_result()))


def test_report_names_the_extrapolated_corner_and_a_search_at_its_limit(tmp_path):
    from drive_couple.crosstalk import report
    write_results(tmp_path, limit_error=True)
    report.write(tmp_path / "crosstalk.md", tmp_path, tmp_path / "references.json")
    text = (tmp_path / "crosstalk.md").read_text()
    assert "| tt_150C_1v80 (extrapolates the device models) | s1 | rise |" in text
    assert "| at its limit | +180.0 / +40.0 / 22 of 22 |" in text
    assert "| tt_025C_1v80 | s1 | fall | opposite | +40.0 | +204.0 | +7.0 | +180.0 |" in text
    assert "| tt_025C_1v80 | s1 | rise | same | at its limit | | | |" in text
    assert "- tt_025C_1v80 s1: s1: at its limit" in text
    assert "| crosstalk bench, 5 corners (inside signoff run) | 440 | 5.00 | 8 |" in text
    assert "| exhaustive sweep at tt_025C_1v80 (ngspice) | 297 | 4.17 | |" in text
    assert "| all of make references, the sweeps included | 1170 | 15.00 | 4 |" in text
    assert ("| rise | opposite | -400.0 to +875.0 | 1 | -54.600 | +460.0 | 256 | -54.594 | +462.3 | 26 | "
            "200 and 20 | 0.006 | pass |") in text
    assert "| sweeps over the other three search windows (ngspice) | 768 | 10.00 | |" in text
    assert "The references' 105 other runs" in text


def test_report_fails_without_the_search_window_sweeps(tmp_path):
    import json
    from drive_couple.crosstalk import report
    from drive_couple.reporting import ReportError
    write_results(tmp_path)
    older = reference_result()
    del older["edge_sweeps"]["fall_same"]
    (tmp_path / "references.json").write_text(json.dumps(older))
    with pytest.raises(ReportError, match="no sweep over the search window of fall_same"):
        report.write(tmp_path / "crosstalk.md", tmp_path, tmp_path / "references.json")
    del older["edge_sweeps"]
    (tmp_path / "references.json").write_text(json.dumps(older))
    with pytest.raises(ReportError, match="rise_same, rise_opposite, fall_same"):
        report.write(tmp_path / "crosstalk.md", tmp_path, tmp_path / "references.json")


def test_report_fails_on_a_missing_corner_or_a_garbled_file(tmp_path):
    from drive_couple.crosstalk import report
    from drive_couple.reporting import ReportError
    write_results(tmp_path, corners=["tt_025C_1v80"])
    with pytest.raises(ReportError, match="missing"):
        report.write(tmp_path / "crosstalk.md", tmp_path, tmp_path / "references.json")
    garbled = tmp_path / "garbled"
    write_results(garbled)
    (garbled / "tt_n40C_1v80" / "crosstalk.json").write_text("{\"paths\": ")
    with pytest.raises(ReportError, match="not readable"):
        report.write(tmp_path / "crosstalk.md", garbled, garbled / "references.json")
    cut = tmp_path / "cut"
    write_results(cut)
    import json
    result = bench_result()
    del result["paths"]["s1"]["searches"]["fall_same"]
    (cut / "tt_100C_1v80" / "crosstalk.json").write_text(json.dumps(result))
    with pytest.raises(ReportError, match="no search fall_same"):
        report.write(tmp_path / "crosstalk.md", cut, cut / "references.json")


def test_a_coupled_net_inside_the_path_takes_its_input_ramp_from_the_quiet_path(kit_setup):
    import dataclasses
    setup, folder = kit_setup
    assert setup.path.coupled.stage == 2
    first = dataclasses.replace(setup.path, coupled=dataclasses.replace(setup.path.coupled, stage=0))
    pool = Pool(folder / "inner", 1)
    try:
        transitions = bench.input_transitions(setup, pool)
        own = bench.input_transitions(dataclasses.replace(setup, path=first), pool)
    finally:
        pool.close()
    assert own == {"rise": 0.1, "fall": 0.1}
    # buf_8 drives the 10 um line into a21oi_2 much faster than the path's 0.1 ns input ramp
    assert set(transitions) == {"rise", "fall"}
    assert all(0.005 < value < 0.08 for value in transitions.values()), transitions
    assert pool.runs == 2


# INPUTS BEFORE ANY RUN

ROLES = ["stage", "receiver", "aggressor driver", "aggressor receiver"]


def one_error(capsys, command, *texts):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{command}: error: "), lines
    for text in texts:
        assert str(text) in lines[0], lines[0]


def test_the_cells_of_a_path_are_its_stages_receivers_and_aggressor_cells(bench_inputs):
    path = load_paths("config/paths.toml", "config/cells.toml")["x"]
    assert path.cells() == sorted({*bench_inputs.roles.values(), BUF8})
    assert set(load_paths(PATHS, CELLS)["p2"].cells()) == {
        A21OI, "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xnor3_1", "sky130_fd_sc_hd__fa_2",
        "sky130_fd_sc_hd__o2bb2ai_4", BUF8, "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_4",
        "sky130_fd_sc_hd__nand2_1"}


def test_complete_inputs_pass_the_check_and_reach_the_first_run(bench_inputs, no_runs):
    chosen = bench.check_inputs("tt_025C_1v80", "config/paths.toml", "config/cells.toml", "build/extracted",
                                "build/wires/table.csv", "config/wires.toml")
    assert [path.name for path in chosen] == ["x"]
    references.check_inputs("config/paths.toml", "config/cells.toml", "build/extracted", "build/wires/table.csv",
                            "config/wires.toml")
    with pytest.raises(AssertionError, match="a run started"):
        bench.main(["--corner", "tt_025C_1v80"])
    with pytest.raises(AssertionError, match="a run started"):
        references.main([])


@pytest.mark.parametrize("role", ROLES)
def test_bench_without_the_netlist_of_a_cell_stops_before_any_run(bench_inputs, no_runs, capsys, role):
    missing = bench_inputs.extracted / f"{bench_inputs.roles[role]}.spice"
    missing.unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "crosstalk", missing.relative_to(bench_inputs.root), "run make extract first")


@pytest.mark.parametrize("role, step", [
    ("stage", "run make characterize first"),
    ("aggressor driver", "make characterize does not characterize it, as config/sample.toml does not name it"),
    ("aggressor receiver", "run make characterize first"),
])
def test_bench_without_the_table_of_a_cell_stops_before_any_run(bench_inputs, no_runs, capsys, role, step):
    cell = bench_inputs.roles[role]
    (bench_inputs.cells / f"{cell}.json").unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "crosstalk", f"build/cells/tt_025C_1v80/{cell}.json", step)


@pytest.mark.parametrize("name", ["table.csv", PATH_TABLE, "lines.csv"])
def test_bench_without_a_wire_table_stops_before_any_run(bench_inputs, no_runs, capsys, name):
    (bench_inputs.table.with_name(name)).unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "crosstalk", f"build/wires/{name}", "run make wires first")


def test_bench_without_the_header_stops_before_any_run(bench_inputs, no_runs, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "absent_header.spice")
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "crosstalk", "absent_header.spice", "signoff run writes it")


def test_bench_on_the_release_netlists_names_the_release_step(bench_inputs, no_runs, capsys):
    import shutil
    release = bench_inputs.build / "release" / "extracted"
    shutil.copytree(bench_inputs.extracted, release)
    (release / f"{bench_inputs.roles['aggressor driver']}.spice").unlink()
    assert bench.main(["--corner", "tt_025C_1v80", "--extracted", "build/release/extracted"]) == 1
    one_error(capsys, "crosstalk", "build/release/extracted/sky130_fd_sc_hd__buf_4.spice",
              "run make release-extract first")


@pytest.mark.parametrize("file, text, message", [
    ("build/wires/table.csv", "structure,layer\n", "header"),
    ("build/wires/lines.csv", "structure,layer,length_um,ground_ff\nmet1_l10,met1,10,nokit\n", "lines.csv"),
    ("build/extracted/sky130_fd_sc_hd__nand2_1.spice", "* no subcircuit\n", "no subcircuit"),
    ("build/extracted/sky130_fd_sc_hd__buf_4.spice", ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR Z\n",
     "build/extracted: sky130_fd_sc_hd__buf_4: pins ['X'] are not ports"),
    ("config/paths.toml", "[path.x\n", "paths.toml"),
])
def test_bench_with_a_garbled_input_stops_before_any_run(bench_inputs, no_runs, capsys, file, text, message):
    (bench_inputs.root / file).write_text(text)
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "crosstalk", message)


@pytest.mark.parametrize("role, step", [
    ("stage", "run make characterize first"),
    ("receiver", "run make characterize first"),
    ("aggressor driver", "make characterize does not characterize it, as config/sample.toml does not name it"),
    ("aggressor receiver", "run make characterize first"),
])
def test_references_without_the_table_of_a_cell_stop_before_any_run(bench_inputs, no_runs, capsys, role, step):
    cell = bench_inputs.roles[role]
    (bench_inputs.cells / f"{cell}.json").unlink()
    assert references.main([]) == 1
    one_error(capsys, "references", f"build/cells/tt_025C_1v80/{cell}.json", step)


@pytest.mark.parametrize("role", ROLES)
def test_references_without_the_netlist_of_a_cell_stop_before_any_run(bench_inputs, no_runs, capsys, role):
    cell = bench_inputs.roles[role]
    (bench_inputs.extracted / f"{cell}.spice").unlink()
    assert references.main([]) == 1
    one_error(capsys, "references", f"build/extracted/{cell}.spice", "run make extract first")


@pytest.mark.parametrize("file, step", [
    ("build/lib/drive_couple__tt_025C_1v80.lib", "run make liberty first"),
    ("build/lib/misses.txt", "run make liberty first"),
    ("build/wires/path_pairs.csv", "run make wires first"),
])
def test_references_without_an_input_stop_before_any_run(bench_inputs, no_runs, capsys, file, step):
    (bench_inputs.root / file).unlink()
    assert references.main([]) == 1
    one_error(capsys, "references", file, step)
