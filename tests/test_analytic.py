import dataclasses
import json
import re
from pathlib import Path

import pytest

from drive_couple.analytic import bench, formulas, report
from drive_couple.analytic.stack import LayerStack, Number, StackError, load_settings, read_stack, technology_file
from drive_couple.reporting import ReportError
from drive_couple.wires.extraction import FIELDS, read_table
from drive_couple.wires.sweep import load_sweep

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "analytic.toml"
EPSILON_0 = 8.8541878128e-3  # fF/um

# the hand geometry: w = 0.14 um, t = 0.36 um, s = 0.14 um, h = 1.0 um, relative permittivity 4.0, L = 100 um
WIDTH, THICKNESS, SPACING, HEIGHT, RELATIVE, LENGTH = 0.14, 0.36, 0.14, 1.0, 4.0, 100.0
PERMITTIVITY = RELATIVE * EPSILON_0

# eps = 4.0 x 8.8541878128e-3 fF/um = 3.54167512512e-2 fF/um
# C_i = eps t L / s = 3.54167512512e-2 x 0.36 x 100 / 0.14 = 1.2750030450432 / 0.14 = 9.107164607 fF
HAND_FORMULA2_FF = 9.107164607
# C_s = eps W L / h = 3.54167512512e-2 x 0.14 x 100 / 1.0 = 0.4958345175 fF
HAND_FORMULA1_FF = 0.4958345175


@pytest.fixture(scope="module")
def settings():
    return load_settings(CONFIG)


@pytest.fixture(scope="module")
def technology_text(settings):
    return technology_file(settings).read_text()


# FORMULAS

def test_formula2_by_hand():
    value = formulas.formula2(PERMITTIVITY, THICKNESS, SPACING, LENGTH)
    assert value == pytest.approx(HAND_FORMULA2_FF, rel=1e-6)


def test_formula3_printed_and_with_height():
    printed = formulas.formula3_printed(PERMITTIVITY, THICKNESS, HEIGHT, SPACING, LENGTH)
    height = formulas.formula3_height(PERMITTIVITY, THICKNESS, HEIGHT, LENGTH)
    assert printed > 2 * height  # s = 0.14 um against h = 1.0 um

    same = formulas.formula3_printed(PERMITTIVITY, THICKNESS, HEIGHT, HEIGHT, LENGTH)
    assert same == pytest.approx(height, rel=1e-12)


# STACK

def test_stack_from_kit(settings):
    stack = read_stack(settings)
    met1, met2 = stack["met1"], stack["met2"]
    for layer in (met1, met2):
        assert layer.height_um.value > 0 and layer.thickness_um.value > 0 and layer.area_af_per_um2.value > 0
        assert 1 < layer.relative_permittivity < 10, layer.name
        assert re.search(r"sky130A\.tech:\d+$", layer.height_um.source), layer.height_um.source
    assert met2.height_um.value >= met1.height_um.value + met1.thickness_um.value


def test_stack_takes_its_variant(settings):
    nominal = read_stack(settings)["met1"].area_af_per_um2
    high = read_stack(dataclasses.replace(settings, variant="hrhc"))["met1"].area_af_per_um2
    assert high.value > nominal.value and high.source != nominal.source


GARBLED = {
    "thickness not a number": (r"(height\s+allm1\s+\S+\s+)\S+", r"\g<1>0.3x6"),
    "height line gone": (r"\n\s*height\s+allm1\s[^\n]*", ""),
    "height line twice": (r"(\n\s*height\s+allm1\s[^\n]*)", r"\1\1"),
    "area not a number": (r"(\n\s*defaultareacap\s+allm1\s+metal1\s+)\S+", r"\g<1>25,78"),
    "area line short": (r"(\n\s*defaultareacap\s+allm2\s+metal2)\s+\S+", r"\1"),
}


@pytest.mark.parametrize("pattern, replacement", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_stack_fails(settings, technology_text, tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, technology_text, count=1)
    assert count == 1, pattern
    copy = tmp_path / "sky130A.tech"
    copy.write_text(text)
    with pytest.raises(StackError):
        read_stack(settings, copy)


# BENCH

def made_up_sweep(tmp_path):
    path = tmp_path / "wires.toml"
    path.write_text('layers = ["met1"]\nlengths_um = [10, 100]\nspacings_um = [0.14, 1.12]\n'
                    '[layer.met1]\nmagic = "metal1"\nwidth_um = 0.14\nresistor = "r"\n'
                    '[ladder]\nsections = 10\ninput_slew_ns = 0.08\n'
                    '[[line]]\nlayer = "met1"\nlength_um = 10\n'
                    '[[pair]]\nlayer = "met1"\nlength_um = 300\nspacing_um = 0.28\n')
    return path


def made_up_table(tmp_path):
    # errors of (1) and (2) at the hand geometry: -50% and -20% at 100 um, -10% for (2) at 10 um
    rows = {
        "met1_l10_s0p14": (HAND_FORMULA1_FF / 10 * 2, HAND_FORMULA2_FF / 10 / 0.9),
        "met1_l10_s1p12": (0.5, 0.3),
        "met1_l100_s0p14": (HAND_FORMULA1_FF * 2, HAND_FORMULA2_FF / 0.8),
        "met1_l100_s1p12": (5.0, 3.0),
    }
    path = tmp_path / "table.csv"
    lines = [",".join(FIELDS)]
    for name, (ground, coupling) in rows.items():
        _, length, spacing = name.split("_")
        lines.append(f"{name},met1,{length[1:]},{spacing[1:].replace('p', '.')},{ground!r},{ground!r},{coupling!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_stack():
    # a plate of 4.0 eps0 / 1.0 um gives the relative permittivity 4.0 at h = 1.0 um
    return {"met1": LayerStack("met1", "allm1", "metal1", Number(HEIGHT, "hand"), Number(THICKNESS, "hand"),
                               Number(RELATIVE * EPSILON_0 * 1e3 / HEIGHT, "hand"))}


def test_error_table_on_made_up_table(tmp_path):
    sweep = load_sweep(made_up_sweep(tmp_path))
    rows = bench.structure_rows(sweep, read_table(made_up_table(tmp_path), sweep), hand_stack())
    errors = rows["met1_l100_s0p14"]["errors_pct"]
    assert errors["ground_formula1"] == pytest.approx(-50, abs=1e-6)
    assert errors["coupling_formula2"] == pytest.approx(-20, abs=1e-6)

    table = bench.error_table(rows)
    assert list(table) == [("met1", 0.14), ("met1", 1.12)]
    low, high = table[("met1", 0.14)]["coupling_formula2"]
    assert (low, high) == (pytest.approx(-20, abs=1e-6), pytest.approx(-10, abs=1e-6))
    worst = bench.summary(rows)["ground_formula1"]
    assert worst["worst_error_pct"] == min(row["errors_pct"]["ground_formula1"] for row in rows.values())


def test_missing_table_fails(tmp_path, capsys):
    out = tmp_path / "out"
    status = bench.main(["--out", str(out), "--table", str(tmp_path / "table.csv"),
                         "--sweep", str(made_up_sweep(tmp_path))])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("analytic: error:") and "table.csv" in error and error.count("\n") == 1
    assert not (out / "analytic.json").exists()


def test_missing_table_names_the_step_that_writes_it(bench_inputs, capsys):
    bench_inputs.table.unlink()
    assert bench.main(["--config", str(CONFIG)]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("analytic: error: build/wires/table.csv: the wire table is missing")
    assert error[0].endswith("; run make wires first")


def test_missing_kit_file_fails(tmp_path, capsys):
    config = tmp_path / "analytic.toml"
    config.write_text(CONFIG.read_text().replace("sky130A.tech", "missing.tech"))
    status = bench.main(["--out", str(tmp_path / "out"), "--table", str(made_up_table(tmp_path)),
                         "--sweep", str(made_up_sweep(tmp_path)), "--config", str(config)])
    assert status == 1
    assert "missing.tech" in capsys.readouterr().err


# REPORT

def test_report_from_bench(tmp_path):
    bench.run_bench(tmp_path, made_up_table(tmp_path), made_up_sweep(tmp_path), CONFIG)
    out = tmp_path / "analytic.md"
    report.write(out, tmp_path)
    text = out.read_text()
    assert "| met1 | 0.14 |" in text and "| met1 | 1.12 |" in text
    assert "sky130A.tech:" in text


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"stack": {}}),
                                     json.dumps({"technology": "t", "style": "s", "variant": "", "sidewalls": 2,
                                                 "ends": 2, "stack": {"met1": {}}, "structures": {}, "summary": {}})])
def test_report_refuses_missing_or_garbled(tmp_path, content):
    if content is not None:
        (tmp_path / "analytic.json").write_text(content)
    with pytest.raises(ReportError):
        report.write(tmp_path / "analytic.md", tmp_path)
