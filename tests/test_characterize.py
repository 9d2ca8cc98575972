import pytest

from drive_couple.cells import flow
from drive_couple.cells.characterize import (
    ArcData, CellSpec, CharacterizationError, Grid, assemble, between_checks, interpolate, refine, subckt_ports,
)
from drive_couple.cells.logic import arc_states
from drive_couple.liberty import Corner, LibertyError, write_library

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05, 0.1]
# every corner of every interval differs
TABLE = [[1.0, 2.0, 4.5, 7.0], [1.5, 3.1, 5.0, 8.2], [2.6, 4.0, 7.7, 11.9]]


def bilinear(i, j, x, y):
    return ((1 - x) * (1 - y) * TABLE[i][j] + x * (1 - y) * TABLE[i + 1][j]
            + (1 - x) * y * TABLE[i][j + 1] + x * y * TABLE[i + 1][j + 1])


def test_interpolation_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_interpolation_off_the_grid_in_both_axes():
    slew, load = 0.03, 0.004  # 20% and 33% into the first intervals
    x, y = (slew - 0.01) / 0.09, (load - 0.001) / 0.009
    assert interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(bilinear(0, 0, x, y), abs=1e-12)


def test_interpolation_in_the_last_interval():
    slew, load = 0.4, 0.09
    x, y = (slew - 0.1) / 0.4, (load - 0.05) / 0.05
    value = interpolate(SLEWS, LOADS, TABLE, slew, load)
    assert value == pytest.approx(bilinear(1, 2, x, y), abs=1e-12)
    # the same shares taken on swapped axes give another number on this table
    assert value != pytest.approx(bilinear(1, 2, y, x), abs=1e-3)


def test_interpolation_extrapolates_from_the_end_intervals():
    slew, load = 0.7, 0.12
    x, y = (slew - 0.1) / 0.4, (load - 0.05) / 0.05
    assert interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(bilinear(1, 2, x, y), abs=1e-12)


def fake_arc(error_at=None, error=0.0):
    """A delay surface that is exactly bilinear, with one point pushed off if asked."""
    data = ArcData(None, slews=[0.01, 0.1, 0.5], loads=[0.001, 0.01, 0.05])
    probe_slews = sorted(set(data.slews) | {0.055, 0.3})
    probe_loads = sorted(set(data.loads) | {0.0055, 0.03})
    for slew in probe_slews:
        for load in probe_loads:
            value = 0.02 + 0.3 * slew + 2.0 * load + 5.0 * slew * load
            if (slew, load) == error_at:
                value += error
            figures = {"delay": value, "transition": value}
            data.points[(slew, load)] = {"rise": dict(figures), "fall": dict(figures)}
    return data


def test_between_checks_find_a_planted_miss_just_past_the_limit():
    exact = fake_arc()
    assert all(abs(check["error"]) <= check["allowed"] for check in between_checks(exact, 5.0, 0.002))
    value = exact.points[(0.3, 0.03)]["rise"]["delay"]
    limit = max(0.05 * value, 0.002)
    inside = fake_arc((0.3, 0.03), limit * 0.98)
    outside = fake_arc((0.3, 0.03), limit * 1.10)
    assert not [c for c in between_checks(inside, 5.0, 0.002) if abs(c["error"]) > c["allowed"]]
    misses = [c for c in between_checks(outside, 5.0, 0.002) if abs(c["error"]) > c["allowed"]]
    assert {(c["slew"], c["load"]) for c in misses} == {(0.3, 0.03)}
    assert {c["slew_interval"] for c in misses} == {1} and {c["load_interval"] for c in misses} == {1}


def test_refine_adds_the_missing_intervals_and_keeps_the_point_limit():
    data = fake_arc((0.3, 0.03), 0.01)
    grid = Grid([0.01], 3, 0.001, most_points=4, rounds=1)
    assert refine(data, between_checks(data, 5.0, 0.002), grid)
    assert data.slews == [0.01, 0.1, 0.3, 0.5] and data.loads == [0.001, 0.01, 0.03, 0.05]
    again = fake_arc((0.3, 0.03), 0.01)
    assert not refine(again, between_checks(again, 5.0, 0.002), Grid([0.01], 3, 0.001, most_points=3, rounds=1))


def test_refine_takes_the_worst_interval_first():
    data = fake_arc((0.055, 0.0055), 0.004)
    data.points[(0.3, 0.03)]["rise"]["delay"] += 0.02
    assert refine(data, between_checks(data, 5.0, 0.002), Grid([0.01], 3, 0.001, most_points=4, rounds=1))
    assert data.slews == [0.01, 0.1, 0.3, 0.5] and data.loads == [0.001, 0.01, 0.03, 0.05]


def capacitance_case(first, second):
    states = arc_states("!((A1&A2)|B1)", ["A1", "A2", "B1"])
    arcs = {}
    charges = iter([first, second, 3.0e-15])
    for state in states:
        data = ArcData(state, slews=[0.1], loads=[0.001])
        charge = 1.8 * 4e-15
        if state.pin == "B1":
            charge = 1.8 * next(charges)
        data.points[(0.1, 0.001)] = {
            "fall": {"input_charge": charge, "input_edge": "rise", "delay": 1, "transition": 1, "energy": 0},
            "rise": {"input_charge": charge * 0.9, "input_edge": "fall", "delay": 1, "transition": 1, "energy": 0},
        }
        arcs[state] = data

    spec = CellSpec("a21oi", {"Y": "!((A1&A2)|B1)"}, ["A1", "A2", "B1"], ["A1", "A2", "B1", "Y"], 0.16)
    return assemble(spec, states, arcs, [("!A1", 1.0)], 1.8)["pins"]["B1"]


def test_pin_capacitance_takes_the_worst_side_state_in_either_order():
    assert capacitance_case(5e-15, 2e-15)["rise_capacitance"] == pytest.approx(5e-3, rel=1e-9, abs=0)
    assert capacitance_case(2e-15, 5e-15)["rise_capacitance"] == pytest.approx(5e-3, rel=1e-9, abs=0)
    assert capacitance_case(2e-15, 5e-15)["fall_capacitance"] == pytest.approx(4.5e-3, rel=1e-9, abs=0)


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    assert subckt_ports(netlist, "sky130_fd_sc_hd__inv_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(CharacterizationError, match="buf_8"):
        subckt_ports(netlist, "sky130_fd_sc_hd__buf_8")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterizationError, match="signoff extract"):
        flow.load_cells("config/cells.toml", ["sky130_fd_sc_hd__inv_2"], tmp_path)


def test_unknown_corner_fails(tmp_path):
    sample = tmp_path / "sample.toml"
    sample.write_text('cells = []\ncorners = ["nokit_025C_1v80"]\n')
    with pytest.raises(CharacterizationError, match="nokit"):
        flow.load_sample(sample)


def test_sample_and_signoff_list_the_same_cells():
    import tomllib
    with open("config/sample.toml", "rb") as handle:
        sample = tomllib.load(handle)
    with open("signoff/drive_couple.toml", "rb") as handle:
        signoff = tomllib.load(handle)
    assert signoff["library"]["cells"] == sample["cells"]
    assert [corner["name"] for corner in signoff["corner"]] == sample["corners"]
    assert "sky130_fd_sc_hd__nand2_1" in sample["cells"]


def test_unequal_slew_thresholds_fail():
    from types import SimpleNamespace
    header = SimpleNamespace(
        source="nokit.lib", input_threshold_pct_rise=50, input_threshold_pct_fall=50,
        output_threshold_pct_rise=50, output_threshold_pct_fall=50,
        slew_lower_threshold_pct_rise=20, slew_upper_threshold_pct_rise=80,
        slew_lower_threshold_pct_fall=30, slew_upper_threshold_pct_fall=70, slew_derate_from_library=1.0)
    with pytest.raises(CharacterizationError, match="slew thresholds"):
        flow.thresholds_from(header)
    header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall = 20, 80
    assert flow.thresholds_from(header).ramp(0.06) == pytest.approx(0.1, rel=1e-12, abs=0)
