import json
import re
from pathlib import Path

import pytest

from drive_couple.kit import corner_header, kit_paths
from drive_couple.spice.runner import Pool
from drive_couple.wires.extraction import (extract_line, extract_sweep, read_ext2spice, read_line_ext2spice,
                                           read_line_table, read_table, write_line_table)
from drive_couple.wires.ladder import line_ladder, line_subckt
from drive_couple.wires.resistance import measure_isolated, measure_lines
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


@pytest.fixture(scope="module")
def sweep():
    return load_sweep(SWEEP)


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new)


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


def test_extract_sweep_writes_both_tables(tmp_path):
    path = tmp_path / "wires.toml"
    path.write_text(SWEEP.read_text()
                    .replace('layers = ["met1", "met2"]', 'layers = ["met1"]')
                    .replace("lengths_um = [10, 20, 35, 50, 100, 200, 500]", "lengths_um = [10]")
                    .replace("spacings_um = [0.14, 0.28, 0.56, 1.12]", "spacings_um = [0.14]"))
    single = load_sweep(path)
    rows, grounds, summary = extract_sweep(single, tmp_path / "out", workers=2)
    table = read_table(tmp_path / "out" / "table.csv", single)
    assert table["met1_l10_s0p14"].coupling_ff == pytest.approx(rows["met1_l10_s0p14"].coupling_ff, rel=1e-6, abs=0)
    lines = read_line_table(tmp_path / "out" / "lines.csv", single)
    assert lines == {LINE_NAME: pytest.approx(grounds[LINE_NAME], rel=1e-6, abs=0)}
    written = json.loads((tmp_path / "out" / "extraction.json").read_text())
    assert written == summary
    assert (written["structures"], written["lines"], written["workers"]) == (1, 1, 2)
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
