import json
from pathlib import Path

import numpy as np
import pytest

from drive_couple.matrix import bench, charge, lines, report, system
from drive_couple.matrix.system import ENTRIES, PAIRS, SEVENTH, SOLVED, STRUCTURES
from drive_couple.reporting import ReportError
from drive_couple.wires.sweep import WireError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "matrix.toml"
SWEEP = ROOT / "config" / "wires.toml"
LAYOUT = "met1_l100_s0p14_three"

# Magic's ext2spice output of the three met1 lines of config/matrix.toml
GOOD = """* SPICE3 file created from met1_l100_s0p14_three.ext - technology: sky130A

C0 line3 line2 11.2821f
C1 line1 line2 11.2821f
C2 line3 VSUBS 4.61539f
C3 line2 VSUBS 0.74449f
C4 line1 VSUBS 4.61539f
"""
MADE_UP = {"c11": 4.6, "c12": 11.3, "c13": 0.05, "c22": 0.74, "c23": 10.9, "c33": 4.2}


def structure_ff(entries, structure):
    """A structure's capacitance from the charge on its joined lines at 1 V: every capacitor holds
    its value times the square of the voltage across it."""
    volts = {line: float(line in STRUCTURES[structure]) for line in (1, 2, 3)}
    total = 0.0
    for entry, value in entries.items():
        first, second = PAIRS[entry]
        other = 0.0 if first == second else volts[second]
        total += value * (volts[first] - other) ** 2
    return total


def measured_from(entries, scale=None):
    scale = scale or {}
    return {structure: structure_ff(entries, structure) * scale.get(structure, 1.0) for structure in STRUCTURES}


# SYSTEM (5)

def test_determinant_and_condition():
    singular = np.linalg.svd(system.COEFFICIENTS, compute_uv=False)
    assert np.prod(np.abs(singular)) == pytest.approx(8, rel=1e-12)
    assert system.determinant() == pytest.approx(8, rel=1e-12)
    assert round(singular[0] / singular[-1], 2) == 5.83
    assert round(system.condition(), 2) == 5.83


@pytest.mark.parametrize("structure", STRUCTURES)
def test_row_follows_the_structure(structure):
    derived = [structure_ff({entry: float(entry == chosen) for entry in ENTRIES}, structure) for chosen in ENTRIES]
    printed = system.SEVENTH_ROW if structure == SEVENTH else system.COEFFICIENTS[SOLVED.index(structure)]
    assert list(printed) == derived
    assert list(system.row(structure)) == derived


def test_seventh_is_a_sum_of_the_six():
    rows = dict(zip(SOLVED, system.COEFFICIENTS))
    assert list(rows["A"] + rows["B"] + rows["C"] - rows["D"] - rows["E"] + rows["G"]) == list(system.SEVENTH_ROW)


def test_inversion_gives_the_entries_back():
    assert len(set(MADE_UP.values())) == len(ENTRIES)
    solved = system.solve(measured_from(MADE_UP))
    for entry in ENTRIES:
        assert solved[entry] == pytest.approx(MADE_UP[entry], rel=1e-12)


# THE TWO ROWS

def figures(measured, magic):
    return bench.summarize({"met1": bench.evaluate(measured, magic)})


@pytest.mark.parametrize("structure", STRUCTURES)
def test_error_in_one_structure_fails_the_seventh_row(structure):
    summary = figures(measured_from(MADE_UP, {structure: 1.02}), MADE_UP)
    assert summary["seventh_error_pct"] > 1


def test_error_in_all_seven_fails_the_entry_row():
    summary = figures(measured_from(MADE_UP, dict.fromkeys(STRUCTURES, 1.02)), MADE_UP)
    assert summary["seventh_error_pct"] == pytest.approx(0, abs=1e-9)
    assert summary["entry_error_pct"] == pytest.approx(2, rel=1e-9)


def test_entry_without_a_magic_capacitor():
    magic = dict(MADE_UP, c13=0.0)
    entries = dict(magic, c13=0.1)
    errors, references = system.entry_errors(entries, magic)
    assert references["c13"] == "line total"
    smaller = min(magic["c11"] + magic["c12"], magic["c33"] + magic["c23"])
    assert errors["c13"] == pytest.approx(0.1 / smaller * 100)
    assert references["c12"] == "own" and errors["c12"] == 0


# EXT2SPICE READER

def test_reader_of_three_lines(tmp_path):
    path = tmp_path / f"{LAYOUT}.spice"
    path.write_text(GOOD)
    extraction = lines.read_three_lines(path, LAYOUT)
    assert extraction.magic_ff == pytest.approx({"c11": 4.61539, "c12": 11.2821, "c13": 0.0, "c22": 0.74449,
                                                 "c23": 11.2821, "c33": 4.61539}, rel=1e-12)
    assert len(extraction.capacitors) == 5


GARBLED = {
    "value": (GOOD.replace("0.74449f", "0.74449q"), "line not understood"),
    "node": (GOOD.replace("line3 VSUBS", "line4 VSUBS"), "unexpected nodes"),
    "missing coupling": (GOOD.replace("C0 line3 line2 11.2821f\n", ""), "no C23"),
    "empty": ("", "no C11"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_reader_of_garbled_output(case, tmp_path):
    text, reason = GARBLED[case]
    path = tmp_path / f"{LAYOUT}.spice"
    path.write_text(text)
    with pytest.raises(WireError) as caught:
        lines.read_three_lines(path, LAYOUT)
    assert LAYOUT in str(caught.value) and reason in str(caught.value)


def test_reader_of_missing_output(tmp_path):
    with pytest.raises(WireError, match="missing"):
        lines.read_three_lines(tmp_path / "none.spice", LAYOUT)


# BENCH FAILURES

def met1_only(tmp_path):
    path = tmp_path / "matrix.toml"
    path.write_text(CONFIG.read_text().replace('layers = ["met1", "met2"]', 'layers = ["met1"]'))
    return path


def run_main(monkeypatch, capsys, tmp_path, config, sweep=SWEEP):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    code = bench.main(["--out", str(tmp_path / "run"), "--config", str(config), "--sweep", str(sweep),
                       "--workers", "1"])
    error = capsys.readouterr().err.splitlines()
    assert code == 1 and len(error) == 1 and error[0].startswith("matrix: error:")
    return error[0]


def canned(text):
    def extract_all(layouts, out, workers=None):
        path = Path(out) / f"{LAYOUT}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return {"met1": lines.read_three_lines(path, LAYOUT)}, 0.0
    return extract_all


def test_bench_fails_on_garbled_output(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(lines, "extract_all", canned(GARBLED["value"][0]))
    message = run_main(monkeypatch, capsys, tmp_path, met1_only(tmp_path))
    assert LAYOUT in message and "line not understood" in message


def test_bench_fails_on_a_failed_charge_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(lines, "extract_all", canned(GOOD))
    original = charge.deck

    def deck(settings, extraction, structure):
        text = original(settings, extraction, structure)
        return text.replace(" 0 three_lines\n", " 0 no_such_lines\n") if structure == "D" else text

    monkeypatch.setattr(charge, "deck", deck)
    message = run_main(monkeypatch, capsys, tmp_path, met1_only(tmp_path))
    assert "structure D (lines 1 and 2 joined, line 3 grounded)" in message and "unknown subckt" in message


def test_bench_fails_on_a_failed_magic_run(monkeypatch, capsys, tmp_path):
    sweep = tmp_path / "wires.toml"
    sweep.write_text(SWEEP.read_text().replace('magic = "metal1"', 'magic = "nolayer"'))
    message = run_main(monkeypatch, capsys, tmp_path, met1_only(tmp_path), sweep)
    assert LAYOUT in message and "magic failed" in message


@pytest.mark.parametrize("file, text", [("matrix.toml", "layers = [\n"), ("wires.toml", None)])
def test_bench_reads_its_inputs_before_any_run(monkeypatch, capsys, tmp_path, no_runs, file, text):
    def refuse(*arguments, **keywords):
        raise AssertionError("Magic started before the inputs were read")

    monkeypatch.setattr(lines, "extract_all", refuse)
    config, sweep = met1_only(tmp_path), SWEEP
    if text is None:
        sweep = tmp_path / file
    else:
        config.write_text(text)
    assert file in run_main(monkeypatch, capsys, tmp_path, config, sweep)


# REAL RUN

@pytest.fixture(scope="module")
def met1_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("matrix")
    return out, bench.run_bench(out, CONFIG, SWEEP, workers=2, layers=("met1",))


def test_met1_matrix(met1_run):
    out, result = met1_run
    layer = result["layers"]["met1"]
    assert result["seventh_error_pct"] < 1 and result["entry_error_pct"] < 1
    for structure in STRUCTURES:
        assert layer["structures_ff"][structure] == pytest.approx(layer["magic_structures_ff"][structure],
                                                                  rel=1e-4)
    assert json.loads((out / "matrix.json").read_text())["entry_error_pct"] == result["entry_error_pct"]
    printed = dict(line.split(" = ") for line in bench.figures(result))
    assert set(printed) == {"seventh_error_pct", "entry_error_pct"} | {f"met1_{entry}_ff" for entry in ENTRIES}


def test_report_of_the_run(met1_run, tmp_path):
    out, _ = met1_run
    report.write(tmp_path / "matrix.md", out)
    text = (tmp_path / "matrix.md").read_text()
    assert "## Seventh structure" in text and "| met1 | C13 |" in text


@pytest.mark.parametrize("content", ["", "{", '{"layers": {}}'])
def test_report_refuses_a_garbled_result(content, tmp_path):
    if content:
        (tmp_path / "matrix.json").write_text(content)
    with pytest.raises(ReportError):
        report.write(tmp_path / "matrix.md", tmp_path)
    assert not (tmp_path / "matrix.md").exists()
