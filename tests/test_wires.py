import re
import tomllib
from pathlib import Path

import pytest

from drive_couple.spef import Pin, Placement, SpefError, spef_text
from drive_couple.wires import bench
from drive_couple.wires.extraction import (PATH_TABLE, WireCaps, read_ext2spice, read_table, spice_value,
                                           write_path_table, write_table)
from drive_couple.wires.ladder import Node, pi_ladder, spice_subckt
from drive_couple.wires.readback import (annotated_nets, delay_errors, elmore_errors, elmore_ps, parse_annotation,
                                         parse_edges, parse_elmore, parse_report, pin_capacitance_ff, placements,
                                         readback_errors, split_sections, structures_read, victim_elmore,
                                         worst_error, worst_row)
from drive_couple.wires.sections import checked_lines, ladder_changes
from drive_couple.wires.resistance import reference_temperature
from drive_couple.wires.sweep import WireError, load_sweep

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "config" / "wires.toml"
CASE = ROOT / "tests" / "cases" / "wires" / "met1_l100_s0p14.spice"
CASE_NAME = "met1_l100_s0p14"
SPECIFICATION = ROOT / "signoff" / "drive_couple.toml"
LIBERTY = ROOT / "lib" / "drive_couple__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def sweep():
    return load_sweep(SWEEP)


@pytest.fixture(scope="module")
def case_text():
    return CASE.read_text()


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new)


# SWEEP

def test_sweep_structures(sweep):
    names = [structure.name for structure in sweep.structures]
    assert len(names) == 56
    assert len(set(names)) == 56
    assert CASE_NAME in names
    assert {structure.layer.name for structure in sweep.structures} == {"met1", "met2"}
    for structure in sweep.structures:
        assert structure.layer.width_um == 0.14, structure.name


BROKEN_SWEEPS = {
    "missing key": ('magic = "metal1"\n', ""),
    "zero length": ("lengths_um = [10,", "lengths_um = [0,"),
    "negative length": ("lengths_um = [10,", "lengths_um = [-10,"),
    "zero sections": ("sections = 10", "sections = 0"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_SWEEPS))
def test_broken_sweep(broken, tmp_path):
    old, new = BROKEN_SWEEPS[broken]
    path = tmp_path / "wires.toml"
    path.write_text(replaced(SWEEP.read_text(), old, new))
    with pytest.raises(WireError, match=re.escape(str(path))):
        load_sweep(path)


# EXT2SPICE READER

def test_committed_case():
    caps = read_ext2spice(CASE, CASE_NAME)
    assert caps.structure == CASE_NAME
    assert caps.coupling_ff == pytest.approx(11.2821, rel=1e-12, abs=0)
    assert caps.victim_ground_ff == pytest.approx(4.61539, rel=1e-12, abs=0)
    assert caps.aggressor_ground_ff == pytest.approx(4.61539, rel=1e-12, abs=0)


BROKEN_CASES = {
    "value dropped": ("C0 aggressor victim 11.2821f", "C0 aggressor victim", "not understood"),
    "unknown suffix": ("C0 aggressor victim 11.2821f", "C0 aggressor victim 11.2821x", "not understood"),
    "negative value": ("C1 aggressor VSUBS 4.61539f", "C1 aggressor VSUBS -4.61539f", "not understood"),
    "not a capacitor": ("C2 victim VSUBS 4.61539f", "R2 victim VSUBS 4.61539", "not understood"),
    "no coupling": ("C0 aggressor victim 11.2821f\n", "", "no coupling"),
    "unexpected node": ("C2 victim VSUBS 4.61539f", "C2 victim gnd 4.61539f", "unexpected nodes"),
    "same node twice": ("C0 aggressor victim 11.2821f", "C0 victim victim 11.2821f", "unexpected nodes"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_CASES))
def test_broken_case(broken, case_text, tmp_path):
    old, new, reason = BROKEN_CASES[broken]
    path = tmp_path / "extracted.spice"
    path.write_text(replaced(case_text, old, new))
    with pytest.raises(WireError, match=CASE_NAME) as caught:
        read_ext2spice(path, CASE_NAME)
    assert reason in str(caught.value)


def test_missing_case(tmp_path):
    with pytest.raises(WireError, match=CASE_NAME):
        read_ext2spice(tmp_path / "absent.spice", CASE_NAME)


SPICE_VALUES = {
    "4.61539f": 4.61539e-15,
    "3a": 3e-18,
    "2.5p": 2.5e-12,
    "1.5meg": 1.5e6,
    "1.5MEG": 1.5e6,
    "2m": 2e-3,
    "2M": 2e-3,
    "1e-15": 1e-15,
    "1.2E3": 1.2e3,
    "-2.5e-3": -2.5e-3,
    ".5": 0.5,
    "7": 7.0,
}


@pytest.mark.parametrize("text", sorted(SPICE_VALUES))
def test_spice_value(text):
    assert spice_value(text) == pytest.approx(SPICE_VALUES[text], rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "abc", "f", "1x", "1..2", "1e", "nan", "1 f", "--1"])
def test_spice_value_garbage(text):
    assert spice_value(text) is None


# WIRE TABLE

@pytest.fixture(scope="module")
def table_rows(sweep):
    return {structure.name: WireCaps(structure.name, 1.5 + index, 2.25 + index, 3.125 + index)
            for index, structure in enumerate(sweep.structures)}


@pytest.fixture
def table_path(sweep, table_rows, tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, sweep, table_rows)
    write_path_table(path.with_name(PATH_TABLE), sweep,
                     {pair.name: WireCaps(pair.name, 30.5, 31.25, 40.125) for pair in sweep.path_pairs})
    return path


def test_table_round_trip(sweep, table_rows, table_path):
    assert read_table(table_path, sweep) == table_rows


def drop_row(lines):
    return [line for line in lines if not line.startswith(f"{CASE_NAME},")]


def repeat_row(lines):
    return lines + [line for line in lines if line.startswith(f"{CASE_NAME},")]


def word_value(lines):
    return [line.rsplit(",", 1)[0] + ",many" if line.startswith(f"{CASE_NAME},") else line for line in lines]


def rename_column(lines):
    return [lines[0].replace("coupling_ff", "coupling")] + lines[1:]


def zero_coupling(lines):
    return [line.rsplit(",", 1)[0] + ",0" if line.startswith(f"{CASE_NAME},") else line for line in lines]


def wrong_layer(lines):
    return [line.replace(f"{CASE_NAME},met1,", f"{CASE_NAME},met2,") for line in lines]


def wrong_length(lines):
    return [line.replace(f"{CASE_NAME},met1,100,", f"{CASE_NAME},met1,200,") for line in lines]


BROKEN_TABLES = {
    "zero coupling": (zero_coupling, CASE_NAME),
    "wrong layer": (wrong_layer, CASE_NAME),
    "wrong length": (wrong_length, CASE_NAME),
    "missing structure": (drop_row, CASE_NAME),
    "repeated structure": (repeat_row, CASE_NAME),
    "not a number": (word_value, CASE_NAME),
    "wrong header": (rename_column, "header"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_TABLES))
def test_broken_table(broken, sweep, table_path):
    change, named = BROKEN_TABLES[broken]
    lines = table_path.read_text().splitlines()
    table_path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(WireError, match=named):
        read_table(table_path, sweep)


def test_missing_table(sweep, tmp_path):
    with pytest.raises(WireError, match="none.csv"):
        read_table(tmp_path / "none.csv", sweep)


# LADDER

CAPS = WireCaps(CASE_NAME, 4.5, 5.25, 11.75)
RESISTANCES = {"victim": 120.0, "aggressor": 135.0}


@pytest.mark.parametrize("sections", [1, 2, 10])
def test_ladder_sums(sections):
    pair = pi_ladder(CASE_NAME, CAPS, RESISTANCES, sections)
    for role in ("victim", "aggressor"):
        assert pair.resistance_ohm(role) == pytest.approx(RESISTANCES[role], rel=1e-12, abs=0)
        assert pair.ground_ff(role) == pytest.approx(CAPS.ground_ff(role), rel=1e-12, abs=0)
        assert sum(1 for a, b, _ in pair.resistors if a.role == role and b.role == role) == sections
    assert pair.coupling_ff() == pytest.approx(CAPS.coupling_ff, rel=1e-12, abs=0)
    assert len(pair.coupling) == sections + 1
    for victim, aggressor, _ in pair.coupling:
        assert (victim.role, aggressor.role) == ("victim", "aggressor")
        assert victim.index == aggressor.index


def test_ladder_end_shares():
    sections = 10
    pair = pi_ladder(CASE_NAME, CAPS, RESISTANCES, sections)
    for role in ("victim", "aggressor"):
        ground = dict(pair.ground)
        full = CAPS.ground_ff(role) / sections
        assert ground[Node(role, 0)] == pytest.approx(full / 2, rel=1e-12, abs=0)
        assert ground[Node(role, sections)] == pytest.approx(full / 2, rel=1e-12, abs=0)
        for index in range(1, sections):
            assert ground[Node(role, index)] == pytest.approx(full, rel=1e-12, abs=0)
    coupling = {victim.index: value for victim, _, value in pair.coupling}
    full = CAPS.coupling_ff / sections
    assert coupling[0] == pytest.approx(full / 2, rel=1e-12, abs=0)
    assert coupling[sections] == pytest.approx(full / 2, rel=1e-12, abs=0)
    for index in range(1, sections):
        assert coupling[index] == pytest.approx(full, rel=1e-12, abs=0)


@pytest.mark.parametrize("sections", [0, -1, 2.0, True])
def test_ladder_bad_sections(sections):
    with pytest.raises(WireError, match=CASE_NAME):
        pi_ladder(CASE_NAME, CAPS, RESISTANCES, sections)


@pytest.mark.parametrize("ohms", [0.0, -5.0, float("nan")])
def test_ladder_bad_resistance(ohms):
    with pytest.raises(WireError, match="aggressor"):
        pi_ladder(CASE_NAME, CAPS, {"victim": 100.0, "aggressor": ohms}, 10)


def test_spice_subckt():
    sections = 10
    text = spice_subckt(pi_ladder(CASE_NAME, CAPS, RESISTANCES, sections), "pair")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "pair", "victim_near", "victim_far", "aggressor_near", "aggressor_far"]
    assert lines[-1].split() == [".ends", "pair"]
    resistors = [line.split() for line in lines if line.lower().startswith("r")]
    for role in ("victim", "aggressor"):
        own = [words for words in resistors if words[1].startswith(f"{role}_") and words[2].startswith(f"{role}_")]
        assert len(own) == sections
        assert sum(float(words[3]) for words in own) == pytest.approx(RESISTANCES[role], rel=1e-8, abs=0)
    assert len(resistors) == 2 * sections


# SPEF

def read_spef(text):
    """Header lines, then each *D_NET as total, *CONN pins, *CAP rows and *RES rows."""
    header, nets = [], {}
    net, section = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            assert words[1] not in nets, words[1]
            net = words[1]
            nets[net] = {"total": float(words[2]), "conn": [], "cap": [], "res": []}
        elif words[0] == "*END":
            net, section = None, None
        elif net is None:
            header.append(line)
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0][1:].lower()
        elif section == "conn":
            assert words[0] == "*I", line
            nets[net]["conn"].append(words[1])
        else:
            nets[net][section].append((words[1:-1], float(words[-1])))
    return header, nets


PLACED = {
    role: Placement(f"line_{role}", Pin(f"drive_{role}", "Y", "O", "inv"), Pin(f"receive_{role}", "A", "I", "inv"))
    for role in ("victim", "aggressor")
}


@pytest.fixture(scope="module")
def spef():
    pair = pi_ladder(CASE_NAME, CAPS, RESISTANCES, 10)
    return pair, read_spef(spef_text("pair", [(pair, PLACED)], date="today"))


def test_spef_header(spef):
    _, (header, _) = spef
    assert "*C_UNIT 1 FF" in header
    assert "*R_UNIT 1 OHM" in header


def test_spef_totals(spef):
    pair, (_, nets) = spef
    assert set(nets) == {"line_victim", "line_aggressor"}
    for role in ("victim", "aggressor"):
        net = nets[f"line_{role}"]
        expected = pair.ground_ff(role) + pair.coupling_ff()
        assert net["total"] == pytest.approx(expected, rel=1e-8, abs=0)
        assert sum(value for _, value in net["cap"]) == pytest.approx(expected, rel=1e-8, abs=0)
        ground = [value for nodes, value in net["cap"] if len(nodes) == 1]
        assert sum(ground) == pytest.approx(CAPS.ground_ff(role), rel=1e-8, abs=0)
        assert sum(value for _, value in net["res"]) == pytest.approx(RESISTANCES[role], rel=1e-8, abs=0)


def test_spef_coupling_under_both_nets(spef):
    _, (_, nets) = spef
    victim = sorted((tuple(nodes), value) for nodes, value in nets["line_victim"]["cap"] if len(nodes) == 2)
    aggressor = sorted((tuple(reversed(nodes)), value) for nodes, value in nets["line_aggressor"]["cap"]
                       if len(nodes) == 2)
    assert len(victim) == 11
    assert victim == aggressor
    assert sum(value for _, value in victim) == pytest.approx(CAPS.coupling_ff, rel=1e-8, abs=0)


def test_spef_pins_in_conn(spef):
    _, (_, nets) = spef
    listed = {pin for net in nets.values() for pin in net["conn"]}
    for placement in PLACED.values():
        assert nets[placement.net]["conn"] == [placement.driver.name, placement.load.name]
    for name, net in nets.items():
        for nodes, _ in net["cap"] + net["res"]:
            for node in nodes:
                owner, _, index = node.rpartition(":")
                assert node in listed or (owner in nets and index.isdigit()), (name, node)


def test_spef_repeated_net():
    pair = pi_ladder(CASE_NAME, CAPS, RESISTANCES, 10)
    with pytest.raises(SpefError, match="line_victim"):
        spef_text("pair", [(pair, PLACED), (pair, PLACED)])
    clash = dict(PLACED, aggressor=Placement("line_victim", PLACED["aggressor"].driver, PLACED["aggressor"].load))
    with pytest.raises(SpefError, match="line_victim"):
        spef_text("pair", [(pair, clash)])


# OPENSTA REPORT

REPORT = """\
Net wire_victim
 Pin capacitance: 4.70076084-4.70089912
 Wire capacitance: 15.89748669-15.89748859
 Total capacitance: 20.59824944-20.59838676
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 wire_victim_driver/Y output (sky130_fd_sc_hd__inv_2)

Load pins
 wire_victim_receiver/A input (sky130_fd_sc_hd__inv_2) 4.70076084-4.70089912

Net wire_aggressor
 Pin capacitance: 4.70076084-4.70089912
 Wire capacitance: 12.5
 Total capacitance: 17.20076084-17.20089912
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 wire_aggressor_driver/Y output (sky130_fd_sc_hd__inv_2)

Load pins
 wire_aggressor_receiver/A input (sky130_fd_sc_hd__inv_2) 4.70076084-4.70089912
"""


def test_parse_report():
    assert parse_report(REPORT) == {
        "wire_victim": (15.89748669, 15.89748859),
        "wire_aggressor": (12.5, 12.5),
    }


def second_net_block(text):
    return text[text.index("Net wire_aggressor"):]


BROKEN_REPORTS = {
    "word wire capacitance": (lambda text: replaced(text, "Wire capacitance: 12.5", "Wire capacitance: twelve"),
                              "not understood"),
    "wire line dropped": (lambda text: replaced(text, " Wire capacitance: 12.5\n", ""), "wire_aggressor"),
    "unknown line": (lambda text: replaced(text, " Number of pins: 2\n", " Number of pins: 2\n Slew: 0.1\n"),
                     "not understood"),
    "warning": (lambda text: "Warning: line.spef line 12, pin drive/Y not found.\n" + text, "complained"),
    "repeated net": (lambda text: text + "\n" + second_net_block(text), "twice"),
    "line before any net": (lambda text: "report_net\n" + text, "before any net"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_REPORTS))
def test_broken_report(broken):
    change, reason = BROKEN_REPORTS[broken]
    with pytest.raises(WireError, match=reason):
        parse_report(change(REPORT))


# READ-BACK ERROR

def spec_row(name):
    """The one spec row named name, in the project's configuration or in the locked file that it includes."""
    with open(SPECIFICATION, "rb") as handle:
        configuration = tomllib.load(handle)
    with open(ROOT / configuration["include"], "rb") as handle:
        locked = tomllib.load(handle)
    rows = [row for source in (configuration, locked) for row in source.get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"{SPECIFICATION} and its include hold {len(rows)} rows named {name}"
    return rows[0]


LIMIT_PCT = spec_row("readback_error_pct")["max"]
EXPECTED_FF = 15.89749


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_readback_error_at_limit(ratio):
    errors = readback_errors({"net": EXPECTED_FF}, {"net": (EXPECTED_FF * ratio,) * 2})
    assert errors["net"] == pytest.approx(LIMIT_PCT, rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_readback_error_past_limit(ratio):
    errors = readback_errors({"net": EXPECTED_FF}, {"net": (EXPECTED_FF * ratio,) * 2})
    assert errors["net"] > LIMIT_PCT


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_readback_error_inside_limit(ratio):
    errors = readback_errors({"net": EXPECTED_FF}, {"net": (EXPECTED_FF * ratio,) * 2})
    assert errors["net"] < LIMIT_PCT
    assert errors["net"] == pytest.approx(0.99, rel=1e-6, abs=0)


def test_readback_error_range():
    expected = {"low": 10.0, "high": 10.0}
    reported = {"low": (9.7, 10.1), "high": (9.9, 10.2)}
    errors = readback_errors(expected, reported)
    assert errors["low"] == pytest.approx(3.0, rel=1e-9, abs=0)
    assert errors["high"] == pytest.approx(2.0, rel=1e-9, abs=0)


def test_readback_error_missing_net():
    with pytest.raises(WireError, match="wire_aggressor"):
        readback_errors({"wire_victim": 1.0, "wire_aggressor": 1.0}, {"wire_victim": (1.0, 1.0)})


def test_readback_error_reported_nan():
    with pytest.raises(WireError, match="wire_victim"):
        readback_errors({"wire_victim": 10.0}, {"wire_victim": (10.0, float("nan"))})


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_readback_error_bad_expected(value):
    with pytest.raises(WireError, match="wire_victim"):
        readback_errors({"wire_victim": value}, {"wire_victim": (1.0, 1.0)})


# WORST VALUES

def test_worst_error_order():
    assert worst_error({"a": 0.25, "b": 0.75}) == ("b", 0.75)
    assert worst_error({"b": 0.75, "a": 0.25}) == ("b", 0.75)


@pytest.fixture(scope="module")
def longest(sweep):
    return sweep.longest()[:1]


def delays_of(structure, sections, coarse, fine):
    delays = {}
    for edge in ("rise", "fall"):
        delays[(structure.name, sections, edge)] = coarse[edge]
        delays[(structure.name, 2 * sections, edge)] = fine[edge]
    return delays


def test_ladder_changes(longest):
    structure = longest[0]
    above = ladder_changes(delays_of(structure, 10, {"rise": 101e-12, "fall": 100.2e-12},
                                     {"rise": 100e-12, "fall": 100e-12}), longest, 10)
    below = ladder_changes(delays_of(structure, 10, {"rise": 99e-12, "fall": 99.8e-12},
                                     {"rise": 100e-12, "fall": 100e-12}), longest, 10)
    for changes in (above, below):
        assert changes[f"{structure.name}/rise"] == pytest.approx(1.0, rel=1e-9, abs=0)
        assert changes[f"{structure.name}/fall"] == pytest.approx(0.2, rel=1e-9, abs=0)
        assert worst_error(changes) == worst_error(dict(reversed(changes.items())))
        assert worst_error(changes)[0] == f"{structure.name}/rise"


@pytest.mark.parametrize("fine", [0.0, -1e-12])
def test_ladder_changes_bad_delay(longest, fine):
    structure = longest[0]
    delays = delays_of(structure, 10, {"rise": 100e-12, "fall": 100e-12}, {"rise": 100e-12, "fall": fine})
    with pytest.raises(WireError, match=structure.name):
        ladder_changes(delays, longest, 10)


# BENCH COMMAND

@pytest.fixture
def bare_environment(monkeypatch):
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(variable, raising=False)
    monkeypatch.chdir(ROOT)


def test_bench_figures():
    result = {"sections": 10, "ladder_change_pct": 0.0232, "readback_error_pct": 2.8e-5, "readback_elmore_pct": 5.1e-6,
              "wire_delay_gap_pct": 2.73, "structures_read": 56, "path_pairs_read": 3, "liberty_misses": [],
              "resistance_ohm_per_um": {"met1": 1.208, "met2": 1.208}}
    names = [line.split(" = ")[0] for line in bench.figures(result)]
    assert {"readback_elmore_pct", "wire_delay_gap_pct", "path_pairs_read"} <= set(names)
    assert "readback_delay_pct" not in names


def test_bench_without_corner(bare_environment, capsys):
    assert bench.main([]) == 2
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_without_table(bare_environment, capsys, tmp_path):
    table = tmp_path / "none.csv"
    code = bench.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path), "--table", str(table)])
    assert code == 1
    error = capsys.readouterr().err
    assert "wires: error:" in error
    assert str(table) in error


def test_bench_without_header(bare_environment, capsys, monkeypatch, tmp_path, table_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    code = bench.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path), "--table", str(table_path)])
    assert code == 1
    assert "absent_header.spice" in capsys.readouterr().err


def test_bench_without_netlist(bare_environment, capsys, monkeypatch, tmp_path, table_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    code = bench.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path), "--table", str(table_path)])
    assert code == 1
    assert "absent_cells.spice" in capsys.readouterr().err


@pytest.mark.parametrize("variable, value", [("SIGNOFF_TEMP", "100"), ("SIGNOFF_VDD", "1.62")])
def test_bench_corner_disagrees(bare_environment, capsys, monkeypatch, tmp_path, table_path, variable, value):
    monkeypatch.setenv(variable, value)
    code = bench.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path), "--table", str(table_path)])
    assert code == 1
    assert variable in capsys.readouterr().err


def one_error(capsys, *texts):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("wires: error: "), lines
    for text in texts:
        assert str(text) in lines[0], lines[0]


def test_bench_with_complete_inputs_reaches_the_first_run(bench_inputs, no_runs):
    bench.check_inputs("tt_025C_1v80", "build/wires/table.csv", "config/wires.toml", None, None, None,
                       "build/cells")
    with pytest.raises(AssertionError, match="a run started"):
        bench.main(["--corner", "tt_025C_1v80"])


@pytest.mark.parametrize("file, step", [
    ("build/extracted/sky130_fd_sc_hd__inv_2.spice", "run make extract first"),
    ("build/lib/drive_couple__tt_025C_1v80.lib", "run make liberty first"),
    ("build/lib/misses.txt", "run make liberty first"),
    ("build/cells/tt_025C_1v80/sky130_fd_sc_hd__inv_2.json", "run make characterize first"),
    ("build/wires/table.csv", "run make wires first"),
    ("build/wires/path_pairs.csv", "run make wires first"),
])
def test_bench_without_an_input_stops_before_any_run(bench_inputs, no_runs, capsys, file, step):
    (bench_inputs.root / file).unlink()
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, file, step)


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_without_the_file_that_signoff_hands_it_stops_before_any_run(bench_inputs, no_runs, capsys,
                                                                           monkeypatch, variable):
    monkeypatch.setenv(variable, "absent.spice")
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "absent.spice", "signoff run writes it")


def test_bench_on_the_release_tables_names_the_release_step(bench_inputs, no_runs, capsys):
    import shutil
    release = bench_inputs.build / "release"
    shutil.copytree(bench_inputs.build / "cells", release / "cells")
    shutil.copytree(bench_inputs.build / "lib", release / "lib")
    (release / "cells" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2.json").unlink()
    assert bench.main(["--corner", "tt_025C_1v80", "--liberty", "build/release/lib/drive_couple__tt_025C_1v80.lib",
                       "--cells-dir", "build/release/cells"]) == 1
    one_error(capsys, "build/release/cells/tt_025C_1v80/sky130_fd_sc_hd__inv_2.json",
              "run make release-characterize first")


def test_bench_with_a_netlist_without_the_driver_stops_before_any_run(bench_inputs, no_runs, capsys):
    (bench_inputs.extracted / "sky130_fd_sc_hd__inv_2.spice").write_text("* nothing\n")
    assert bench.main(["--corner", "tt_025C_1v80"]) == 1
    one_error(capsys, "build/extracted/sky130_fd_sc_hd__inv_2.spice", "no subcircuit")


# LADDER AND COUNT LIMITS

def test_ladder_change_near_limit(longest):
    structure = longest[0]
    limit = spec_row("ladder_change_pct")["max"]
    fine = {"rise": 200e-12, "fall": 300e-12}
    past = {edge: value * (1 + limit / 100 * 1.01) for edge, value in fine.items()}
    inside = {edge: value * (1 - limit / 100 * 0.99) for edge, value in fine.items()}
    assert max(ladder_changes(delays_of(structure, 10, past, fine), longest, 10).values()) > limit
    assert max(ladder_changes(delays_of(structure, 10, inside, fine), longest, 10).values()) < limit


def test_structures_read_short_of_limit(sweep):
    least = spec_row("structures_read")["min"]
    names = [structure.name for structure in sweep.structures]
    annotated = {placements(name)[role].net for name in names for role in ("victim", "aggressor")}
    assert structures_read(names, annotated) == least
    annotated.remove(placements(names[-1])["aggressor"].net)
    assert structures_read(names, annotated) == least - 1
    assert structures_read(names[:-1], annotated) == least - 1


# KIT REFERENCE TEMPERATURE

MODEL_TEXT = """\
.model sky130_fd_pr__res_generic_m1 r tc1 = 1e-3 rsh = 0.1 tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = 1e-3 rsh = 0.1 tnom = 25 tref = 30
.model sky130_fd_pr__res_generic_m3 r tc1 = 1e-3 rsh = 0.1
"""


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "continuous" / "models_resistors.spice"
    path.parent.mkdir()
    path.write_text(MODEL_TEXT)
    return tmp_path


def test_reference_temperature(models):
    assert reference_temperature(models, "sky130_fd_pr__res_generic_m1") == 30.0


@pytest.mark.parametrize("model", ["sky130_fd_pr__res_generic_m2", "sky130_fd_pr__res_generic_m3",
                                   "sky130_fd_pr__res_generic_m4"])
def test_reference_temperature_unclear(models, model):
    with pytest.raises(WireError, match=model):
        reference_temperature(models, model)


def test_reference_temperature_without_models(tmp_path):
    with pytest.raises(WireError, match="models_resistors.spice"):
        reference_temperature(tmp_path, "sky130_fd_pr__res_generic_m1")


# LINES OF THE LADDER CHECK

def test_checked_lines_take_the_heaviest(sweep, table_rows):
    checked = checked_lines(sweep, table_rows)
    assert [structure.layer.name for structure in checked] == ["met1", "met2"]
    longest = max(structure.length_um for structure in sweep.structures)
    for structure in checked:
        rivals = [other for other in sweep.longest() if other.layer == structure.layer]
        assert structure.length_um == longest
        assert table_rows[structure.name].total_ff("victim") == max(
            table_rows[other.name].total_ff("victim") for other in rivals)


def test_checked_lines_in_both_orders(sweep):
    first, second = [structure for structure in sweep.longest() if structure.layer.name == "met1"][:2]
    rows = {structure.name: WireCaps(structure.name, 0.5, 0.5, 0.5) for structure in sweep.structures}
    for heavy, light in ((first, second), (second, first)):
        rows[heavy.name] = WireCaps(heavy.name, 1.0, 1.0, 2.0)
        rows[light.name] = WireCaps(light.name, 1.0, 1.0, 1.0)
        chosen = [structure for structure in checked_lines(sweep, rows) if structure.layer.name == "met1"]
        assert chosen == [heavy]


# ANNOTATION REPORT

ANNOTATION = f"""\
Found 4 unannotated drivers.
 in_{CASE_NAME}_aggressor
 in_{CASE_NAME}_victim
 {CASE_NAME}_aggressor_receiver/Y
 {CASE_NAME}_victim_receiver/Y
Found 0 partially unannotated drivers.
"""
VICTIM_DRIVER = f"{CASE_NAME}_victim_driver/Y"


def annotated_of(text):
    return annotated_nets([CASE_NAME], *parse_annotation(text))


def test_annotation_both_nets():
    assert annotated_of(ANNOTATION) == {f"{CASE_NAME}_victim", f"{CASE_NAME}_aggressor"}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Found 4 unannotated drivers.\n", f"Found 5 unannotated drivers.\n {VICTIM_DRIVER}\n"),
    lambda text: text.replace("Found 0 partially unannotated drivers.\n",
                              f"Found 1 partially unannotated drivers.\n {VICTIM_DRIVER}\n  {CASE_NAME}_victim_receiver/A\n"),
])
def test_annotation_victim_left_out(change):
    assert annotated_of(change(ANNOTATION)) == {f"{CASE_NAME}_aggressor"}


BROKEN_ANNOTATIONS = {
    "count off": (lambda text: text.replace("Found 4", "Found 3"), "counts 3"),
    "partial count dropped": (lambda text: text.replace("Found 0 partially unannotated drivers.\n", ""), "count"),
    "unknown line": (lambda text: text + "Found no drivers.\n", "not understood"),
    "load under a bare driver": (lambda text: text.replace("Y\nFound 0", "Y\n  somewhere/A\nFound 0"), "not understood"),
    "foreign driver": (lambda text: text.replace("Found 4", "Found 5").replace("Found 0", " other/Y\nFound 0"),
                       "outside the design"),
    "port left out": (lambda text: text.replace("Found 4", "Found 3").replace(f" in_{CASE_NAME}_victim\n", ""),
                      f"in_{CASE_NAME}_victim"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_ANNOTATIONS))
def test_broken_annotation(broken):
    change, reason = BROKEN_ANNOTATIONS[broken]
    with pytest.raises(WireError, match=reason):
        annotated_of(change(ANNOTATION))


# OPENSTA OUTPUT SECTIONS

def test_sections():
    reports = split_sections("\n### annotation\nA\n### nets\nB\n### wire delays\nC\n### elmore\nD\n")
    assert reports == {"annotation": "A", "nets": "B", "wire delays": "C", "elmore": "D"}


@pytest.mark.parametrize("text, reason", [
    ("### annotation\n### nets\n### elmore\n", "wire delays"),
    ("### annotation\n### nets\n### wire delays\n", "elmore"),
    ("stray\n### annotation\n### nets\n### wire delays\n", "before any report"),
    ("### annotation\n### nets\n### nets\n### wire delays\n", "unexpected section"),
    ("### annotation\nWarning: read.spef line 3, pin a/Y not found.\n### nets\n### wire delays\n", "complained"),
])
def test_broken_sections(text, reason):
    with pytest.raises(WireError, match=reason):
        split_sections(text)


# WIRE DELAY REPORT

EDGES_REPORT = """\
met1_l500_s0p14_victim_driver/Y -> met1_l500_s0p14_victim_receiver/A wire
  ^ -> ^ 37.332241:37.332241
  v -> v 36.106216:36.106216
"""
EDGE_PINS = ("met1_l500_s0p14_victim_driver/Y", "met1_l500_s0p14_victim_receiver/A")


def test_parse_edges():
    assert parse_edges(EDGES_REPORT) == {EDGE_PINS: {"rise": (37.332241, 37.332241), "fall": (36.106216, 36.106216)}}


BROKEN_EDGES = {
    "word delay": (lambda text: text.replace("36.106216:36", "late:36"), "not understood"),
    "fall dropped": (lambda text: text.replace("  v -> v 36.106216:36.106216\n", ""), "both edges"),
    "rise twice": (lambda text: text + "  ^ -> ^ 1.0:1.0\n", "twice"),
    "edge changes": (lambda text: text.replace("^ -> ^", "^ -> v"), "not understood"),
    "edge before pins": (lambda text: "  ^ -> ^ 1.0:1.0\n" + text, "not understood"),
    "pins twice": (lambda text: text + text, "twice"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_EDGES))
def test_broken_edges(broken):
    change, reason = BROKEN_EDGES[broken]
    with pytest.raises(WireError, match=reason):
        parse_edges(change(EDGES_REPORT))


# ELMORE CONSTANT REPORT

ELMORE_REPORT = """\
met1_l500_s0p14_victim_driver/Y -> met1_l500_s0p14_victim_receiver/A rise 3.7982e-11
met1_l500_s0p14_victim_driver/Y -> met1_l500_s0p14_victim_receiver/A fall 3.79821e-11
"""


def test_parse_elmore():
    assert parse_elmore(ELMORE_REPORT) == {EDGE_PINS + ("rise",): 3.7982e-11, EDGE_PINS + ("fall",): 3.79821e-11}


def test_victim_elmore():
    constants = victim_elmore(parse_elmore(ELMORE_REPORT), {"met1_l500_s0p14": placements("met1_l500_s0p14")["victim"]})
    assert constants == {("met1_l500_s0p14", "rise"): pytest.approx(37.982, rel=1e-12, abs=0),
                         ("met1_l500_s0p14", "fall"): pytest.approx(37.9821, rel=1e-12, abs=0)}


BROKEN_ELMORE = {
    "empty": (lambda text: text.replace(" 3.79821e-11", ""), "fall constant .* is empty"),
    "empty with space": (lambda text: text.replace(" 3.79821e-11", " "), "fall constant .* is empty"),
    "word": (lambda text: text.replace("3.79821e-11", "none"), "fall constant .* not a number"),
    "nan": (lambda text: text.replace("3.79821e-11", "nan"), "fall constant .* not a number"),
    "zero": (lambda text: text.replace("3.7982e-11", "0.0"), "rise constant .* not a positive number"),
    "negative": (lambda text: text.replace("3.7982e-11", "-3.7982e-11"), "rise constant .* not a positive number"),
    "rise twice": (lambda text: text + text.splitlines()[0] + "\n", "rise constant .* twice"),
    "two values": (lambda text: text.replace("3.7982e-11", "3.7982e-11 3.7982e-11"), "line 1 not understood"),
    "edge unknown": (lambda text: text.replace(" fall ", " both "), "line 2 not understood"),
    "arrow dropped": (lambda text: text.replace("/Y -> ", "/Y "), "line 1 not understood"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_ELMORE))
def test_broken_elmore(broken):
    change, reason = BROKEN_ELMORE[broken]
    with pytest.raises(WireError, match=reason):
        parse_elmore(change(ELMORE_REPORT))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_elmore_line_missing(edge):
    text = "".join(line + "\n" for line in ELMORE_REPORT.splitlines() if f" {edge} " not in line)
    with pytest.raises(WireError, match=f"no {edge} Elmore constant on the victim of met1_l500_s0p14"):
        victim_elmore(parse_elmore(text), {"met1_l500_s0p14": placements("met1_l500_s0p14")["victim"]})


def test_elmore_line_not_asked():
    victims = {name: placements(name)["victim"] for name in ("met1_l500_s0p14", "met2_l500_s0p14")}
    text = ELMORE_REPORT + ELMORE_REPORT.replace("met1_", "met2_")
    assert len(victim_elmore(parse_elmore(text), victims)) == 4
    with pytest.raises(WireError, match="met2_l500_s0p14_victim_driver/Y to met2_l500_s0p14_victim_receiver/A"):
        victim_elmore(parse_elmore(text), {"met1_l500_s0p14": victims["met1_l500_s0p14"]})


# ELMORE DELAY

def test_elmore_by_hand():
    # 850 ohm x (80 fF / 2 + 4.7 fF) = 37995 ohm fF = 37.995 ps
    assert elmore_ps(850.0, 80.0, 4.7) == pytest.approx(37.995, rel=1e-9, abs=0)


@pytest.mark.parametrize("sections", [1, 3, 10])
def test_elmore_of_written_ladder(sections):
    pin_ff = 4.7
    pair = pi_ladder(CASE_NAME, CAPS, RESISTANCES, sections)
    node_ff = {node.index: value for node, value in pair.ground if node.role == "victim"}
    for victim, _, value in pair.coupling:
        node_ff[victim.index] += value
    node_ff[sections] += pin_ff
    total = 0.0
    for near, far, ohms in pair.resistors:
        if near.role == "victim":
            total += ohms * sum(value for index, value in node_ff.items() if index >= far.index)
    expected = elmore_ps(RESISTANCES["victim"], CAPS.total_ff("victim"), pin_ff)
    assert total * 1e-3 == pytest.approx(expected, rel=1e-12, abs=0)


DELAY_CAPS = {"met1_l500_s0p14": WireCaps("met1_l500_s0p14", 23.3, 23.3, 56.4),
              "met2_l500_s0p14": WireCaps("met2_l500_s0p14", 21.0, 21.0, 56.8)}
DELAY_OHMS = {"met1_l500_s0p14": {"victim": 850.8, "aggressor": 850.8},
              "met2_l500_s0p14": {"victim": 840.3, "aggressor": 840.3}}
PIN_FF = {"rise": 4.700761, "fall": 4.700899}
ELMORE_LIMIT_PCT = spec_row("readback_elmore_pct")["max"]


@pytest.fixture(scope="module")
def delay_lines(sweep):
    return [sweep.by_name()[name] for name in DELAY_CAPS]


def scaled_delays(factors):
    """Wire delays at the Elmore delay of each line and edge, times factors[(line, edge)] where given."""
    delays = {}
    for name, caps in DELAY_CAPS.items():
        for edge, pin_ff in PIN_FF.items():
            value = elmore_ps(DELAY_OHMS[name]["victim"], caps.total_ff("victim"), pin_ff) * factors.get((name, edge), 1)
            delays[(name, edge)] = (value, value)
    return delays


def delay_rows(delay_lines, delays, pin_ff=PIN_FF):
    return delay_errors(delay_lines, DELAY_CAPS, DELAY_OHMS, pin_ff, delays)


def elmore_rows(delay_lines, factors, pin_ff=PIN_FF):
    constants = {key: low for key, (low, _) in scaled_delays(factors).items()}
    return elmore_errors(delay_lines, DELAY_CAPS, DELAY_OHMS, pin_ff, constants)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error_pct", [0.09, 0.11])
def test_elmore_error_near_limit(delay_lines, sign, error_pct):
    factor = 1 + sign * error_pct / 100
    name, error = worst_row(elmore_rows(delay_lines, {("met2_l500_s0p14", "fall"): factor}))
    assert name == "met2_l500_s0p14/fall"
    assert error == pytest.approx(error_pct, rel=1e-9, abs=0)
    assert (error > ELMORE_LIMIT_PCT) == (error_pct > ELMORE_LIMIT_PCT)


@pytest.mark.parametrize("line", ["met1_l500_s0p14", "met2_l500_s0p14"])
def test_worst_elmore_edge_in_both_orders(delay_lines, line):
    for heavy, light in (("rise", "fall"), ("fall", "rise")):
        rows = elmore_rows(delay_lines, {(line, heavy): 1.0011, (line, light): 0.9991})
        for ordered in (rows, dict(reversed(rows.items()))):
            assert worst_row(ordered) == (f"{line}/{heavy}", pytest.approx(0.11, rel=1e-9, abs=0))


@pytest.mark.parametrize("key", [("met1_l500_s0p14", "fall"), ("met2_l500_s0p14", "rise")])
def test_elmore_missing(delay_lines, key):
    constants = {key: low for key, (low, _) in scaled_delays({}).items()}
    del constants[key]
    with pytest.raises(WireError, match="/".join(key)):
        elmore_errors(delay_lines, DELAY_CAPS, DELAY_OHMS, PIN_FF, constants)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_elmore_not_positive(delay_lines, value):
    constants = {key: low for key, (low, _) in scaled_delays({}).items()}
    constants[("met1_l500_s0p14", "fall")] = value
    with pytest.raises(WireError, match="met1_l500_s0p14/fall"):
        elmore_errors(delay_lines, DELAY_CAPS, DELAY_OHMS, PIN_FF, constants)


def test_elmore_without_pin_capacitance(delay_lines):
    with pytest.raises(WireError, match="pin capacitance"):
        elmore_rows(delay_lines, {}, {"fall": PIN_FF["fall"]})


def test_delay_gap(delay_lines):
    name, gap = worst_row(delay_rows(delay_lines, scaled_delays({("met2_l500_s0p14", "fall"): 1 - 0.0329})))
    assert name == "met2_l500_s0p14/fall"
    assert gap == pytest.approx(3.29, rel=1e-9, abs=0)


def test_worst_delay_in_both_orders(delay_lines):
    first, second = ("met1_l500_s0p14", "rise"), ("met2_l500_s0p14", "fall")
    for heavy, light in ((first, second), (second, first)):
        rows = delay_rows(delay_lines, scaled_delays({heavy: 1.03, light: 0.99}))
        for ordered in (rows, dict(reversed(rows.items()))):
            assert worst_row(ordered) == ("/".join(heavy), pytest.approx(3.0, rel=1e-9, abs=0))


def test_delay_error_takes_farther_end(delay_lines):
    delays = scaled_delays({})
    low, _ = delays[("met1_l500_s0p14", "rise")]
    delays[("met1_l500_s0p14", "rise")] = (low * 0.99, low * 1.015)
    row = delay_rows(delay_lines, delays)["met1_l500_s0p14/rise"]
    assert row["opensta_ps"] == low * 1.015
    assert row["error_pct"] == pytest.approx(1.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("key", [("met1_l500_s0p14", "fall"), ("met2_l500_s0p14", "rise")])
def test_delay_missing(delay_lines, key):
    delays = scaled_delays({})
    del delays[key]
    with pytest.raises(WireError, match="/".join(key)):
        delay_rows(delay_lines, delays)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_delay_not_positive(delay_lines, value):
    delays = scaled_delays({})
    delays[("met2_l500_s0p14", "rise")] = (value, 30.0)
    with pytest.raises(WireError, match="met2_l500_s0p14/rise"):
        delay_rows(delay_lines, delays)


def test_delay_without_pin_capacitance(delay_lines):
    with pytest.raises(WireError, match="pin capacitance"):
        delay_rows(delay_lines, scaled_delays({}), {"rise": PIN_FF["rise"]})


# RECEIVER PIN CAPACITANCE

INV_A = "      capacitance : 0.004706081;\n      rise_capacitance : 0.004705913;\n      fall_capacitance : 0.004706081;\n"


def test_pin_capacitance():
    assert pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__inv_2", "A") == {
        "rise": pytest.approx(4.705913, rel=1e-9, abs=0), "fall": pytest.approx(4.706081, rel=1e-9, abs=0)}


def test_pin_capacitance_without_edges(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(replaced(LIBERTY.read_text(), INV_A, "      capacitance : 0.0047;\n"))
    assert pin_capacitance_ff(path, "sky130_fd_sc_hd__inv_2", "A") == {
        "rise": pytest.approx(4.7, rel=1e-9, abs=0), "fall": pytest.approx(4.7, rel=1e-9, abs=0)}


@pytest.mark.parametrize("new, reason", [
    ("", "no capacitance"),
    ("      capacitance : small;\n", "small"),
    ("      capacitance : 0.0047;\n      capacitance : 0.0047;\n", "twice"),
])
def test_pin_capacitance_broken(tmp_path, new, reason):
    path = tmp_path / "inv.lib"
    path.write_text(replaced(LIBERTY.read_text(), INV_A, new))
    with pytest.raises(WireError, match=reason):
        pin_capacitance_ff(path, "sky130_fd_sc_hd__inv_2", "A")


def test_pin_capacitance_of_absent_pin():
    with pytest.raises(WireError, match="pin groups named B"):
        pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__inv_2", "B")
