import json
import re
from pathlib import Path

import pytest

from drive_couple.kit import corner_header, kit_paths
from drive_couple.spice.runner import Pool
from drive_couple.crosstalk.paths import load_paths
from drive_couple.wires import bench
from drive_couple.wires.extraction import (PATH_TABLE, WireCaps, extract_line, extract_structure, extract_sweep,
                                           read_ext2spice, read_line_ext2spice, read_line_table, read_pair_tables,
                                           read_path_table, read_table, write_line_table, write_path_table,
                                           write_table)
from drive_couple.wires.ladder import line_ladder, line_subckt
from drive_couple.wires.resistance import measure_isolated, measure_lines
from drive_couple.wires.readback import placements
from drive_couple.wires.sweep import Line, WireError, load_sweep
from test_wires_tools import resistor_model

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "config" / "wires.toml"
CASE = ROOT / "tests" / "cases" / "wires" / "met1_l100_s0p14.spice"
LINE_NAME = "met1_l10_isolated"
LINE_ENTRY = '[[line]]\nlayer = "met1"\nlength_um = 10\n'

# ext2spice output of magic/line.tcl on met1 10 um
EXTRACTED = f"""\
* SPICE3 file created from {LINE_NAME}.ext - technology: sky130A

C0 victim VSUBS 0.85885f
"""

PAIR_NAMES = ("met1_l300_s0p28", "met2_l150_s0p28", "met1_l400_s0p14")  # p3, p4 and p5
PAIR_NAME = "met2_l150_s0p28"
PAIR_ENTRY = '[[pair]]\nlayer = "met2"\nlength_um = 150\nspacing_um = 0.28\n'
PAIRS_HEAD = "\n# Line pairs of the release paths"

# ext2spice output of magic/pair.tcl on met2 150 um at 0.28 um
EXTRACTED_PAIR = f"""\
* SPICE3 file created from {PAIR_NAME}.ext - technology: sky130A

C0 aggressor victim 12.931f
C1 aggressor VSUBS 6.39431f
C2 victim VSUBS 6.39431f
"""


@pytest.fixture(scope="module")
def sweep():
    return load_sweep(SWEEP)


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def without_pairs(text):
    assert PAIRS_HEAD in text
    return text[:text.index(PAIRS_HEAD)] + "\n"


# CONFIG

def test_line_of_config(sweep):
    (line,) = sweep.lines
    assert line.name == LINE_NAME
    assert line == Line(sweep.by_name()["met1_l10_s0p14"].layer, 10.0)
    assert line.layer.width_um == 0.14
    assert len(sweep.structures) == 56
    assert LINE_NAME not in sweep.by_name()


BROKEN_LINES = {
    "zero length": ("length_um = 10\n", "length_um = 0\n", "length_um"),
    "negative length": ("length_um = 10\n", "length_um = -10\n", "length_um"),
    "word length": ("length_um = 10\n", 'length_um = "10"\n', "length_um"),
    "unknown layer": ('layer = "met1"\nlength_um', 'layer = "met7"\nlength_um', "met7"),
    "repeated name": (LINE_ENTRY, LINE_ENTRY + "\n" + LINE_ENTRY.replace("10", "10.0"), LINE_NAME),
    "no line": (LINE_ENTRY, "", "line"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_LINES))
def test_broken_line(broken, tmp_path):
    old, new, reason = BROKEN_LINES[broken]
    path = tmp_path / "wires.toml"
    path.write_text(replaced(SWEEP.read_text(), old, new))
    with pytest.raises(WireError, match=re.escape(str(path))) as caught:
        load_sweep(path)
    assert reason in str(caught.value)


# EXT2SPICE READER

def test_line_reader(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(EXTRACTED)
    assert read_line_ext2spice(path, LINE_NAME) == pytest.approx(0.85885, rel=1e-12, abs=0)


BROKEN_OUTPUTS = {
    "garbled line": ("C0 victim VSUBS 0.85885f", "C0 victim VSUBS 0.85885x", "not understood"),
    "value dropped": ("C0 victim VSUBS 0.85885f", "C0 victim VSUBS", "not understood"),
    "unexpected node": ("C0 victim VSUBS 0.85885f", "C0 victim aggressor 0.85885f", "unexpected nodes"),
    "neighbour": ("C0 victim VSUBS 0.85885f", "C0 victim VSUBS 0.85885f\nC1 aggressor VSUBS 0.5f",
                  "unexpected nodes"),
    "no capacitance": ("C0 victim VSUBS 0.85885f\n", "", "no victim capacitance"),
    "zero capacitance": ("C0 victim VSUBS 0.85885f", "C0 victim VSUBS 0f", "no victim capacitance"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_OUTPUTS))
def test_broken_line_output(broken, tmp_path):
    old, new, reason = BROKEN_OUTPUTS[broken]
    path = tmp_path / "line.spice"
    path.write_text(replaced(EXTRACTED, old, new))
    with pytest.raises(WireError, match=LINE_NAME) as caught:
        read_line_ext2spice(path, LINE_NAME)
    assert reason in str(caught.value)


def test_missing_line_output(tmp_path):
    with pytest.raises(WireError, match="absent.spice"):
        read_line_ext2spice(tmp_path / "absent.spice", LINE_NAME)


# LINE TABLE

@pytest.fixture
def line_table(sweep, tmp_path):
    path = tmp_path / "lines.csv"
    write_line_table(path, sweep, {LINE_NAME: 0.85885})
    return path


def test_line_table_round_trip(sweep, line_table):
    assert line_table.read_text().splitlines() == ["structure,layer,length_um,ground_ff",
                                                   f"{LINE_NAME},met1,10,0.85885"]
    assert read_line_table(line_table, sweep) == {LINE_NAME: 0.85885}


BROKEN_TABLES = {
    "word value": (f"{LINE_NAME},met1,10,0.85885", f"{LINE_NAME},met1,10,small", "not a number"),
    "field dropped": (f"{LINE_NAME},met1,10,0.85885", f"{LINE_NAME},met1,10", "fields"),
    "zero capacitance": (f"{LINE_NAME},met1,10,0.85885", f"{LINE_NAME},met1,10,0", "not positive"),
    "wrong length": (f"{LINE_NAME},met1,10,", f"{LINE_NAME},met1,20,", "disagree"),
    "wrong layer": (f"{LINE_NAME},met1,", f"{LINE_NAME},met2,", "disagree"),
    "unknown line": (f"{LINE_NAME},", "met1_l20_isolated,", "not in the sweep"),
    "missing row": (f"{LINE_NAME},met1,10,0.85885\r\n", "", "missing"),
    "repeated row": (f"{LINE_NAME},met1,10,0.85885\r\n", f"{LINE_NAME},met1,10,0.85885\r\n" * 2, "twice"),
    "wrong header": ("ground_ff", "ground", "header"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_TABLES))
def test_broken_line_table(broken, sweep, line_table):
    old, new, reason = BROKEN_TABLES[broken]
    line_table.write_bytes(replaced(line_table.read_bytes().decode(), old, new).encode())
    with pytest.raises(WireError, match="lines.csv") as caught:
        read_line_table(line_table, sweep)
    assert reason in str(caught.value)


def test_missing_line_table(sweep, tmp_path):
    with pytest.raises(WireError, match="none.csv"):
        read_line_table(tmp_path / "none.csv", sweep)


# LADDER

@pytest.mark.parametrize("sections", [1, 2, 10])
def test_line_ladder_sums(sections):
    line = line_ladder(LINE_NAME, 0.85, 12.5, sections)
    assert line.resistance_ohm() == pytest.approx(12.5, rel=1e-12, abs=0)
    assert line.ground_ff() == pytest.approx(0.85, rel=1e-12, abs=0)
    assert len(line.resistors) == sections
    assert len(line.ground) == sections + 1


def test_line_subckt():
    sections = 10
    lines = line_subckt(line_ladder(LINE_NAME, 0.85, 12.5, sections)).splitlines()
    assert lines[0].split() == [".subckt", LINE_NAME, "near", "far"]
    assert lines[-1].split() == [".ends", LINE_NAME]
    resistors = [line.split() for line in lines if line.startswith("r")]
    capacitors = [line.split() for line in lines if line.startswith("cg")]
    assert len(resistors) == sections
    assert sum(float(words[3]) for words in resistors) == pytest.approx(12.5, rel=1e-8, abs=0)
    assert sum(float(words[3].removesuffix("f")) for words in capacitors) == pytest.approx(0.85, rel=1e-8, abs=0)
    assert (resistors[0][1], resistors[-1][2]) == ("near", "far")


@pytest.mark.parametrize("ground_ff, ohms, sections", [(0.85, 12.5, 0), (0.85, 12.5, True), (0.0, 12.5, 10),
                                                       (0.85, float("nan"), 10), (0.85, -1.0, 10)])
def test_line_ladder_bad_input(ground_ff, ohms, sections):
    with pytest.raises(WireError, match=LINE_NAME):
        line_ladder(LINE_NAME, ground_ff, ohms, sections)


# PATH PAIRS

def test_path_pairs_of_config(sweep):
    assert tuple(pair.name for pair in sweep.path_pairs) == PAIR_NAMES
    assert len(sweep.structures) == 56
    assert not set(PAIR_NAMES) & set(sweep.by_name())
    drawn = sweep.by_name(path_pairs=True)
    assert set(drawn) == set(sweep.by_name()) | set(PAIR_NAMES)
    assert drawn[PAIR_NAME].layer == sweep.by_name()["met2_l10_s0p28"].layer
    assert (drawn[PAIR_NAME].length_um, drawn[PAIR_NAME].spacing_um) == (150.0, 0.28)


def test_path_pairs_are_the_paths_outside_the_sweep(sweep):
    paths = load_paths(ROOT / "config" / "paths.toml", ROOT / "config" / "cells.toml")
    needed = {path.coupled.structure for path in paths.values()}
    assert needed <= set(sweep.by_name(path_pairs=True))
    assert needed - set(sweep.by_name()) == set(PAIR_NAMES)


def replaced_pair(new):
    return lambda text: replaced(text, PAIR_ENTRY, new)


def garbled_list(text):
    return "pair = 3\n" + without_pairs(text)


def empty_list(text):
    return "pair = []\n" + without_pairs(text)


def no_list(text):
    return without_pairs(text)


BROKEN_PAIRS = {
    "sweep structure": (replaced_pair(PAIR_ENTRY.replace("150", "200")), "met2_l200_s0p28"),
    "repeated pair": (replaced_pair(PAIR_ENTRY + "\n" + PAIR_ENTRY.replace("150", "150.0")), PAIR_NAME),
    "zero spacing": (replaced_pair(PAIR_ENTRY.replace("0.28", "0")), "spacing_um"),
    "negative length": (replaced_pair(PAIR_ENTRY.replace("150", "-150")), "length_um"),
    "word length": (replaced_pair(PAIR_ENTRY.replace("150", '"150"')), "length_um"),
    "unknown layer": (replaced_pair(PAIR_ENTRY.replace("met2", "met7")), "met7"),
    "spacing dropped": (replaced_pair(PAIR_ENTRY.replace("spacing_um = 0.28\n", "")), "exactly"),
    "extra key": (replaced_pair(PAIR_ENTRY + "width_um = 0.14\n"), "exactly"),
    "not a list": (garbled_list, "list"),
    "empty list": (empty_list, "[[pair]]"),
    "no list": (no_list, "pair"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_PAIRS))
def test_broken_path_pair(broken, tmp_path):
    change, reason = BROKEN_PAIRS[broken]
    path = tmp_path / "wires.toml"
    path.write_text(change(SWEEP.read_text()))
    with pytest.raises(WireError, match=re.escape(str(path))) as caught:
        load_sweep(path)
    assert reason in str(caught.value)


# PATH PAIR TABLE

@pytest.fixture
def path_rows(sweep):
    return {pair.name: WireCaps(pair.name, 10.5 + index, 11.25 + index, 20.125 + index)
            for index, pair in enumerate(sweep.path_pairs)}


@pytest.fixture
def path_table(sweep, path_rows, tmp_path):
    path = tmp_path / PATH_TABLE
    write_path_table(path, sweep, path_rows)
    return path


def test_path_table_round_trip(sweep, path_rows, path_table):
    assert path_table.read_text().splitlines() == [
        "structure,layer,length_um,spacing_um,victim_ground_ff,aggressor_ground_ff,coupling_ff",
        "met1_l300_s0p28,met1,300,0.28,10.5,11.25,20.125",
        "met2_l150_s0p28,met2,150,0.28,11.5,12.25,21.125",
        "met1_l400_s0p14,met1,400,0.14,12.5,13.25,22.125"]
    assert read_path_table(path_table, sweep) == path_rows


def test_pair_tables_read_together(sweep, path_rows, path_table):
    rows = {structure.name: WireCaps(structure.name, 1.5, 2.25, 3.125) for structure in sweep.structures}
    table = path_table.with_name("table.csv")
    write_table(table, sweep, rows)
    assert len(table.read_text().splitlines()) == 57
    assert read_table(table, sweep) == rows
    assert read_pair_tables(table, sweep) == {**rows, **path_rows}
    path_table.unlink()
    with pytest.raises(WireError, match=PATH_TABLE):
        read_pair_tables(table, sweep)


def test_wire_table_refuses_a_path_pair(sweep, path_table):
    rows = {structure.name: WireCaps(structure.name, 1.5, 2.25, 3.125) for structure in sweep.structures}
    table = path_table.with_name("table.csv")
    write_table(table, sweep, rows)
    with open(table, "a") as handle:
        handle.write(path_table.read_text().splitlines()[1] + "\n")
    with pytest.raises(WireError, match="met1_l300_s0p28 is not in the sweep's wire table"):
        read_table(table, sweep)


PAIR_ROW = f"{PAIR_NAME},met2,150,0.28,11.5,12.25,21.125"
BROKEN_PATH_TABLES = {
    "word value": (PAIR_ROW, PAIR_ROW.replace("21.125", "small"), "not a number"),
    "field dropped": (PAIR_ROW, PAIR_ROW.removesuffix(",21.125"), "fields"),
    "zero coupling": (PAIR_ROW, PAIR_ROW.replace("21.125", "0"), "not positive"),
    "wrong spacing": (PAIR_ROW, PAIR_ROW.replace(",0.28,", ",0.56,"), "disagree"),
    "wrong length": (PAIR_ROW, PAIR_ROW.replace(",150,", ",200,"), "disagree"),
    "wrong layer": (PAIR_ROW, PAIR_ROW.replace(",met2,", ",met1,"), "disagree"),
    "sweep structure": (PAIR_ROW, PAIR_ROW.replace("l150", "l200"), "not in the sweep's path pair table"),
    "missing row": (PAIR_ROW + "\r\n", "", "missing"),
    "repeated row": (PAIR_ROW + "\r\n", (PAIR_ROW + "\r\n") * 2, "twice"),
    "wrong header": ("coupling_ff", "coupling", "header"),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_PATH_TABLES))
def test_broken_path_table(broken, sweep, path_table):
    old, new, reason = BROKEN_PATH_TABLES[broken]
    path_table.write_bytes(replaced(path_table.read_bytes().decode(), old, new).encode())
    with pytest.raises(WireError, match=PATH_TABLE) as caught:
        read_path_table(path_table, sweep)
    assert reason in str(caught.value)


def test_missing_path_table(sweep, tmp_path):
    with pytest.raises(WireError, match="none.csv"):
        read_path_table(tmp_path / "none.csv", sweep)


# PATH PAIRS READ BACK

def test_path_pairs_do_not_count_as_structures_read(sweep):
    names = [structure.name for structure in sweep.structures + sweep.path_pairs]
    annotated = {placements(name)[role].net for name in names for role in ("victim", "aggressor")}
    assert bench.counts_read(sweep, annotated) == (56, 3)
    assert bench.counts_read(sweep, annotated - {placements(PAIR_NAME)["victim"].net}) == (56, 2)
    assert bench.counts_read(sweep, annotated - {placements("met1_l10_s0p14")["aggressor"].net}) == (55, 3)
    assert bench.counts_read(sweep, set()) == (0, 0)


# MAGIC AND NGSPICE

def test_magic_isolated_line(sweep, tmp_path):
    (line,) = sweep.lines
    rcfile = kit_paths().pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    ground_ff, _, _ = extract_line(line, tmp_path / line.name, rcfile)
    path = tmp_path / "committed.spice"
    path.write_text(EXTRACTED)
    assert ground_ff == pytest.approx(read_line_ext2spice(path, LINE_NAME), rel=1e-9, abs=0)

    # a neighbour takes part of the victim's ground capacitance as coupling
    case = read_ext2spice(CASE, "met1_l100_s0p14")
    assert case.victim_ground_ff / 10 < ground_ff < case.total_ff("victim") / 10


def test_magic_path_pair(sweep, tmp_path):
    pair = sweep.by_name(path_pairs=True)[PAIR_NAME]
    rcfile = kit_paths().pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    caps, _, _ = extract_structure(pair, tmp_path / pair.name, rcfile)
    path = tmp_path / "committed.spice"
    path.write_text(EXTRACTED_PAIR)
    committed = read_ext2spice(path, PAIR_NAME)
    assert caps.structure == PAIR_NAME
    for field in ("victim_ground_ff", "aggressor_ground_ff", "coupling_ff"):
        assert getattr(caps, field) == pytest.approx(getattr(committed, field), rel=1e-9, abs=0), field


def test_extract_sweep_writes_every_table(tmp_path):
    path = tmp_path / "wires.toml"
    path.write_text(without_pairs(SWEEP.read_text())
                    .replace('layers = ["met1", "met2"]', 'layers = ["met1"]')
                    .replace("lengths_um = [10, 20, 35, 50, 100, 200, 500]", "lengths_um = [10]")
                    .replace("spacings_um = [0.14, 0.28, 0.56, 1.12]", "spacings_um = [0.14]")
                    + '[[pair]]\nlayer = "met1"\nlength_um = 20\nspacing_um = 0.28\n')
    single = load_sweep(path)
    rows, path_rows, grounds, summary = extract_sweep(single, tmp_path / "out", workers=2)
    table = read_table(tmp_path / "out" / "table.csv", single)
    assert table["met1_l10_s0p14"].coupling_ff == pytest.approx(rows["met1_l10_s0p14"].coupling_ff, rel=1e-6, abs=0)
    pairs = read_path_table(tmp_path / "out" / PATH_TABLE, single)
    assert list(pairs) == list(path_rows) == ["met1_l20_s0p28"]
    assert pairs["met1_l20_s0p28"].coupling_ff == pytest.approx(path_rows["met1_l20_s0p28"].coupling_ff, rel=1e-6,
                                                                abs=0)
    lines = read_line_table(tmp_path / "out" / "lines.csv", single)
    assert lines == {LINE_NAME: pytest.approx(grounds[LINE_NAME], rel=1e-6, abs=0)}
    written = json.loads((tmp_path / "out" / "extraction.json").read_text())
    assert written == summary
    assert (written["structures"], written["path_pairs"], written["lines"], written["workers"]) == (1, 1, 1, 2)
    assert written["magic_cpu_seconds"] > 0


def test_isolated_resistance(sweep, tmp_path):
    (line,) = sweep.lines
    models = kit_paths().models
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt_030C_1v80", 30.0, 1.8))
    pair = sweep.by_name()["met1_l10_s0p14"]
    pool = Pool(tmp_path / "runs", workers=1)
    try:
        ohms = measure_isolated(sweep.lines, "tt_030C_1v80", header, models, pool)
        paired = measure_lines([pair], "tt_030C_1v80", header, models, pool)
    finally:
        pool.close()
    model = resistor_model(models, line.layer.resistor)
    assert model["tref"] == 30.0
    expected = model["rsh"] * line.length_um / (line.layer.width_um - 2 * model["dw_um"])
    assert ohms == {LINE_NAME: pytest.approx(expected, rel=1e-3, abs=0)}
    assert ohms[LINE_NAME] == pytest.approx(paired[pair.name]["victim"], rel=1e-12, abs=0)
