from pathlib import Path

import pytest

from drive_couple import tools

from drive_couple.crosstalk.paths import load_paths
from drive_couple.paths import views
from drive_couple.paths.views import COUPLING, FACTORS, FORMS, ViewError
from drive_couple.wires.extraction import WireCaps
from drive_couple.wires.ladder import line_ladder, pi_ladder
from test_wires import read_spef

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "drive_couple__tt_025C_1v80.lib"
LIMIT_PCT = 1.0  # each net within 1% of Cg + M x Cc
NETS = ["n0", "n1", "n2", "n3", "an"]

# made-up ladders near the met1 100 um pair at 0.14 um and the 10 um line
CAPS = WireCaps("met1_l100_s0p14", 4.62, 4.62, 11.28)
PAIR = pi_ladder(CAPS.structure, CAPS, {"victim": 120.8, "aggressor": 120.8}, 10)
LINE = line_ladder("met1_l10", 0.859, 12.08, 10)


@pytest.fixture(scope="module")
def paths():
    return load_paths(ROOT / "config" / "paths.toml", ROOT / "config" / "cells.toml")


def spef_nets(path, miller=None):
    return read_spef(views.path_spef(path, PAIR, LINE, path.name, miller, date="today"))[1]


def spef_name(form):
    return f"s1_{form}.spef" if form == COUPLING else f"s1_m{form}.spef"


def miller_of(form):
    return None if form == COUPLING else form


# VERILOG

def test_verilog_of_s1(paths):
    text = views.verilog(paths["s1"])
    lines = text.splitlines()
    assert lines[0] == "module s1 (vin, ain, vout, aout);"
    assert {"  input vin;", "  input ain;", "  output vout;", "  output aout;"} <= set(lines)
    assert [line for line in lines if line.startswith("  wire ")] == [f"  wire {net};" for net in NETS]
    assert [line for line in lines if line.startswith("  sky130")] == [
        "  sky130_fd_sc_hd__a21oi_2 stage0 (.A1(vin), .A2(1'b1), .B1(1'b0), .Y(n0));",
        "  sky130_fd_sc_hd__buf_8 stage1 (.A(n0), .X(n1));",
        "  sky130_fd_sc_hd__a21oi_2 stage2 (.A1(n1), .A2(1'b1), .B1(1'b0), .Y(n2));",
        "  sky130_fd_sc_hd__buf_8 stage3 (.A(n2), .X(n3));",
        "  sky130_fd_sc_hd__a21oi_2 stage4 (.A1(n3), .A2(1'b1), .B1(1'b0), .Y(vout));",
        "  sky130_fd_sc_hd__inv_2 aggressor_driver (.A(ain), .Y(an));",
        "  sky130_fd_sc_hd__nand2_1 aggressor_receiver (.A(an), .B(1'b1), .Y(aout));",
    ]
    assert lines[-1] == "endmodule"
    assert "VPWR" not in text and "VGND" not in text


def test_verilog_leaves_unused_output_open(paths):
    lines = views.verilog(paths["p1"]).splitlines()
    full_adder = [line for line in lines if " stage3 " in line]
    assert full_adder == ["  sky130_fd_sc_hd__fa_2 stage3 (.A(n2), .B(1'b0), .CIN(1'b0), .COUT(), .SUM(n3));"]
    assert "  sky130_fd_sc_hd__inv_2 stage7 (.A(n6), .Y(vout));" in lines


# SPEF

def totals(net):
    return sum(value for _, value in net["cap"]), sum(value for _, value in net["res"])


def ground_by_node(net):
    return {names[0]: value for names, value in net["cap"] if len(names) == 1}


def coupling_by_node(net):
    found = {}
    for names, value in net["cap"]:
        if len(names) == 2:
            found[names[0]] = found.get(names[0], 0.0) + value
    return found


def test_spef_totals_equal_ladders(paths):
    nets = spef_nets(paths["s1"])
    assert list(nets) == NETS
    for name in ("n0", "n1", "n3"):
        assert totals(nets[name]) == pytest.approx((LINE.ground_ff(), LINE.resistance_ohm()), rel=1e-9, abs=0)
        assert nets[name]["total"] == pytest.approx(LINE.ground_ff(), rel=1e-9, abs=0)
    for name, role in (("n2", "victim"), ("an", "aggressor")):
        expected = (PAIR.ground_ff(role) + PAIR.coupling_ff(), PAIR.resistance_ohm(role))
        assert totals(nets[name]) == pytest.approx(expected, rel=1e-9, abs=0)
    assert nets["n0"]["conn"] == ["stage0:Y", "stage1:A"]
    assert nets["n1"]["conn"] == ["stage1:X", "stage2:A1"]
    assert nets["n2"]["conn"] == ["stage2:Y", "stage3:A"]
    assert nets["n3"]["conn"] == ["stage3:X", "stage4:A1"]
    assert nets["an"]["conn"] == ["aggressor_driver:Y", "aggressor_receiver:A"]


def test_spef_coupling_under_both_nets(paths):
    nets = spef_nets(paths["s1"])
    victim = [(tuple(names), value) for names, value in nets["n2"]["cap"] if len(names) == 2]
    aggressor = [(tuple(reversed(names)), value) for names, value in nets["an"]["cap"] if len(names) == 2]
    assert len(victim) == PAIR.sections + 1
    assert victim == aggressor
    assert sum(value for _, value in victim) == pytest.approx(CAPS.coupling_ff, rel=1e-9, abs=0)
    for name in ("n0", "n1", "n3"):
        assert all(len(names) == 1 for names, _ in nets[name]["cap"])


@pytest.mark.parametrize("miller", FACTORS)
def test_spef_moves_coupling_to_ground(paths, miller):
    coupled, moved = spef_nets(paths["s1"]), spef_nets(paths["s1"], miller)
    for name, role in (("n2", "victim"), ("an", "aggressor")):
        assert all(len(names) == 1 for names, _ in moved[name]["cap"])
        assert totals(moved[name])[0] == pytest.approx(PAIR.ground_ff(role) + miller * CAPS.coupling_ff,
                                                       rel=1e-9, abs=0)
        ground, coupling = ground_by_node(coupled[name]), coupling_by_node(coupled[name])
        expected = {node: value + miller * coupling[node] for node, value in ground.items()}
        assert ground_by_node(moved[name]) == pytest.approx(expected, rel=1e-9, abs=0)
        assert moved[name]["res"] == coupled[name]["res"]
    for name in ("n0", "n1", "n3"):
        assert moved[name] == coupled[name]


@pytest.mark.parametrize("miller", [3, -1, 1.5, True])
def test_spef_refuses_other_factors(paths, miller):
    with pytest.raises(ViewError, match="Miller factor"):
        views.path_spef(paths["s1"], PAIR, LINE, "s1", miller)


# OPENSTA READ BACK

@pytest.fixture(scope="module")
def design(paths, tmp_path_factory):
    folder = tmp_path_factory.mktemp("s1")
    path = paths["s1"]
    (folder / "s1.v").write_text(views.verilog(path))
    for form in FORMS:
        (folder / spef_name(form)).write_text(views.path_spef(path, PAIR, LINE, "s1", miller_of(form)))
    return path, folder


def read(folder, spef_file, nets=NETS, out=None):
    return views.read_back(LIBERTY, folder / "s1.v", spef_file, "s1", nets, out or folder)


@pytest.fixture(scope="module")
def readbacks(design):
    _, folder = design
    return {form: read(folder, folder / spef_name(form)) for form in FORMS}


def test_verilog_links_without_warning(design):
    _, folder = design
    back = read(folder, None, [])
    assert back.wires == {} and back.annotated == set()
    assert "Found 9 unannotated drivers." in (folder / "s1_readback.log").read_text().splitlines()


@pytest.mark.parametrize("form", FORMS)
def test_readback_annotates_every_net(readbacks, form):
    assert readbacks[form].annotated == set(NETS)
    assert set(readbacks[form].wires) == set(NETS)


def test_readback_within_limit(design, readbacks):
    path, _ = design
    errors = views.miller_errors(path, PAIR, LINE, {form: back.wires for form, back in readbacks.items()})
    assert set(errors) == set(FORMS)
    assert all(set(nets) == set(NETS) for nets in errors.values())
    assert views.worst_miller_error(errors)[2] < LIMIT_PCT


def test_swapped_factors_fail(design, readbacks, tmp_path):
    path, folder = design
    (tmp_path / "s1.v").write_text((folder / "s1.v").read_text())
    swapped = tmp_path / spef_name(2)
    swapped.write_text(views.path_spef(path, PAIR, LINE, "s1", 1))
    reported = {form: back.wires for form, back in readbacks.items()}
    reported[2] = read(tmp_path, swapped).wires
    form, net, error = views.worst_miller_error(views.miller_errors(path, PAIR, LINE, reported))
    assert form == 2 and net in ("n2", "an")
    assert error > LIMIT_PCT


def test_miller_errors_need_every_form_and_net(design, readbacks):
    path, _ = design
    reported = {form: back.wires for form, back in readbacks.items()}
    with pytest.raises(ViewError, match="read-backs given"):
        views.miller_errors(path, PAIR, LINE, {form: reported[form] for form in FACTORS})
    reported[0] = {net: value for net, value in reported[0].items() if net != "an"}
    with pytest.raises(ViewError, match="an"):
        views.miller_errors(path, PAIR, LINE, reported)


@pytest.mark.parametrize("first, second", [
    ({0: {"n0": 0.3, "an": 0.7}}, {COUPLING: {"n0": 0.2, "n1": 0.5}}),
    ({COUPLING: {"n1": 0.5, "n0": 0.2}}, {0: {"an": 0.7, "n0": 0.3}}),
])
def test_worst_pick(first, second):
    assert views.worst_miller_error({**first, **second}) == (0, "an", 0.7)
    assert views.worst_miller_error({**second, **first}) == (0, "an", 0.7)


def test_worst_pick_of_nothing_fails():
    with pytest.raises(ViewError):
        views.worst_miller_error({0: {}})


def test_missing_spef_fails(design, monkeypatch):
    _, folder = design
    started = []
    monkeypatch.setattr(tools, "run_tool", lambda *arguments, **options: started.append(arguments))
    with pytest.raises(ViewError, match="absent.spef"):
        read(folder, folder / "absent.spef")
    assert started == []


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("*CAP\n1 stage0:Y", "*CAP\n1 stage0:Y zz", 1), "complained.*pin zz not found"),
    (lambda text: text[:text.index("*RES")] + "*RES\n1 stage0:Y\n", "exited with status"),
])
def test_garbled_spef_fails(design, tmp_path, garble, message):
    _, folder = design
    (tmp_path / "s1.v").write_text((folder / "s1.v").read_text())
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(garble((folder / spef_name(1)).read_text()))
    with pytest.raises(ViewError, match=message):
        read(tmp_path, garbled)


def test_missing_tool_fails(design, monkeypatch):
    _, folder = design
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ViewError, match="sta not found"):
        read(folder, folder / spef_name(1))


@pytest.mark.parametrize("before, after, message", [
    (" Wire capacitance:", " Coupling capacitance: 1.0\n Wire capacitance:", "not understood"),
    (" vin\n", " vin\nsomething else\n", "not understood"),
    ("### nets", "### nets\nWarning: made up", "complained"),
    ("### nets", "### delays", "unexpected section"),
])
def test_unparsed_output_fails(design, readbacks, monkeypatch, tmp_path, before, after, message):
    _, folder = design
    output = (folder / f"{Path(spef_name(1)).stem}_readback.log").read_text()
    assert before in output
    changed = output.replace(before, after, 1)
    monkeypatch.setattr(tools, "run_tool", lambda *arguments, **options: (0, changed))
    with pytest.raises(ViewError, match=message):
        read(folder, folder / spef_name(1), out=tmp_path)


@pytest.mark.parametrize("scale, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_one_net_just_inside_and_just_past_one_percent(paths, scale, inside):
    path = paths["s1"]
    reported = {form: {net: (value, value) for net, value in views.expected_wires(path, PAIR, LINE, form).items()}
                for form in FORMS}
    least, greatest = reported[2]["n2"]
    reported[2]["n2"] = (least * scale, greatest * scale)
    form, net, error = views.worst_miller_error(views.miller_errors(path, PAIR, LINE, reported))
    assert (form, net) == (2, "n2")
    assert (error <= LIMIT_PCT) is inside
