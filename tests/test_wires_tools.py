import re
from pathlib import Path

import pytest

from drive_couple import tools
from drive_couple.kit import corner_header, kit_paths
from drive_couple.spice.runner import Pool
from drive_couple.wires import bench, readback
from drive_couple.wires.extraction import extract_structure, read_ext2spice
from drive_couple.wires.resistance import reference_temperature, resistance_job
from drive_couple.wires.sweep import DRIVER, Layer, Structure, WireError, load_sweep
from test_wires import ELMORE_LIMIT_PCT, read_spef

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wires" / "met1_l100_s0p14.spice"
CASE_SPEF = ROOT / "tests" / "cases" / "wires" / "met1_l100_s0p14.spef"
CASE_NAME = "met1_l100_s0p14"
LIBERTY = ROOT / "lib" / "drive_couple__tt_025C_1v80.lib"
CORNER_FACTOR = 1  # as the corner header sets it


@pytest.fixture(scope="module")
def sweep():
    return load_sweep(ROOT / "config" / "wires.toml")


# KIT RESISTOR MODEL

def kit_lines(path):
    return [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]


def parameter(path, name):
    """Text of one .param value, on a .param line or on a continuation line."""
    pattern = re.compile(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*(\S+)")
    found = [match.group(1) for line in kit_lines(path) for match in [pattern.search(line)] if match]
    assert len(found) == 1, f"{path}: {name} is set {len(found)} times"
    return found[0]


def number(text):
    """A plain number, or the nominal form {a+corner_factor*b}."""
    nominal = re.fullmatch(r"\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", text)
    if nominal:
        return float(nominal.group(1)) + CORNER_FACTOR * float(nominal.group(2))
    return float(text)


def micrometres(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def resistor_model(models, model):
    """Sheet resistance, dw in um, tc1, tc2 and tref of a kit metal resistor."""
    resistors = models / "continuous" / "models_resistors.spice"
    parameters = models / "continuous" / "parameters_res_nom.spice"
    lines = [line for line in kit_lines(resistors) if re.match(rf"\.model\s+{re.escape(model)}\s+r\b", line)]
    assert len(lines) == 1, f"{resistors}: {len(lines)} models named {model}"
    line = lines[0]

    def field(name, shape):
        match = re.search(rf"\b{name}\s*=\s*{shape}", line)
        assert match, f"{model}: no {name}"
        return match.groups()

    (sheet,) = field("rsh", r"\{(\w+)\}")
    (first,) = field("tc1", r"\{(\w+)\}")
    (second,) = field("tc2", r"\{(\w+)\}")
    switch, drawn = field("dw", r'\{"-(\w+)/2-(\w+)/2"\}')
    (reference,) = field("tref", r"([-+0-9.eE]+)")
    return {
        "rsh": number(parameter(parameters, sheet)),
        "dw_um": -number(parameter(parameters, switch)) / 2 - micrometres(parameter(resistors, drawn)) / 2,
        "tc1": number(parameter(resistors, first)),
        "tc2": number(parameter(resistors, second)),
        "tref": float(reference),
    }


def hand_resistance(model, structure, temp):
    width = structure.layer.width_um - 2 * model["dw_um"]
    delta = temp - model["tref"]
    return model["rsh"] * structure.length_um / width * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)


def measured_resistance(structure, corner, temp, folder):
    models = kit_paths().models
    header = folder / f"{corner}.spice"
    header.write_text(corner_header(corner, temp, 1.8))
    job = resistance_job([structure], corner, header, reference_temperature(models, structure.layer.resistor))
    pool = Pool(folder / corner, workers=1)
    try:
        return pool.run([job])[0].value
    finally:
        pool.close()


@pytest.fixture(scope="module")
def met1_line(sweep):
    structure = sweep.by_name()["met1_l500_s0p14"]
    return structure, resistor_model(kit_paths().models, structure.layer.resistor)


def test_met1_resistance_at_150c(met1_line, tmp_path):
    structure, model = met1_line
    assert model["dw_um"] > 0
    measured = measured_resistance(structure, "tt_150C_1v80", 150.0, tmp_path)
    expected = hand_resistance(model, structure, 150.0)
    for role in ("victim", "aggressor"):
        assert measured[(structure.name, role)] == pytest.approx(expected, rel=1e-3, abs=0), role


def test_met1_resistance_at_reference(met1_line, tmp_path):
    structure, model = met1_line
    assert model["tref"] == 30.0
    measured = measured_resistance(structure, "tt_030C_1v80", 30.0, tmp_path)
    expected = model["rsh"] * structure.length_um / (structure.layer.width_um - 2 * model["dw_um"])
    for role in ("victim", "aggressor"):
        assert measured[(structure.name, role)] == pytest.approx(expected, rel=1e-3, abs=0), role


# SPEF READ BACK

def scaled(text, section, factor):
    """The same SPEF with the value of every row under section (*CAP or *RES) times factor, and under
    *CAP each net's total as well."""
    lines, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "*D_NET" and section == "*CAP":
            line = f"{words[0]} {words[1]} {float(words[2]) * factor:.9g}"
        elif words and words[0].startswith("*"):
            current = words[0]
        elif current == section and words:
            line = " ".join(words[:-1] + [f"{float(words[-1]) * factor:.9g}"])
        lines.append(line)
    return "\n".join(lines)


@pytest.fixture(scope="module")
def case_spef():
    return read_ext2spice(CASE, CASE_NAME), CASE_SPEF.read_text()


def expected_nets(caps):
    return {placement.net: caps.total_ff(role) for role, placement in readback.placements(CASE_NAME).items()}


def read_case(sweep, folder, text=None, lines=(CASE_NAME,)):
    spef_files = []
    if text is not None:
        spef_files.append(folder / f"{CASE_NAME}.spef")
        spef_files[0].write_text(text)
    return readback.read_back(LIBERTY, spef_files, [CASE_NAME], folder, list(lines), sweep.ladder.input_slew_ns)


def test_readback_of_case(sweep, case_spef, tmp_path):
    caps, text = case_spef
    back = read_case(sweep, tmp_path, text)
    expected = expected_nets(caps)
    assert set(back.wires) == set(expected)
    assert back.annotated == set(expected)
    assert readback.structures_read([CASE_NAME], back.annotated) == 1
    for net, value in expected.items():
        assert value == pytest.approx(4.61539 + 11.2821, rel=1e-12, abs=0)
        for end in back.wires[net]:
            assert end == pytest.approx(value, rel=1e-4, abs=0), net


def test_readback_of_picofarads(sweep, case_spef, tmp_path):
    caps, text = case_spef
    back = read_case(sweep, tmp_path, scaled(text, "*CAP", 1e-3))
    expected = expected_nets(caps)
    for net, value in expected.items():
        for end in back.wires[net]:
            assert end == pytest.approx(value / 1000, rel=1e-4, abs=0), net
    _, error = readback.worst_error(readback.readback_errors(expected, back.wires))
    assert error > 99.0


def test_readback_without_spef_counts_nothing(sweep, tmp_path):
    back = read_case(sweep, tmp_path, lines=())
    assert back.annotated == set()
    assert readback.structures_read([CASE_NAME], back.annotated) == 0


def test_readback_of_missing_spef(sweep, monkeypatch, tmp_path):
    started = []
    monkeypatch.setattr(tools, "run_tool", lambda *arguments, **options: started.append(arguments))
    missing = tmp_path / "absent.spef"
    with pytest.raises(WireError, match="absent.spef"):
        readback.read_back(LIBERTY, [missing], [CASE_NAME], tmp_path, [CASE_NAME], sweep.ladder.input_slew_ns)
    assert started == []


# RESISTANCE READ BACK

def case_rows(sweep, case_spef, folder, text):
    """Elmore and wire delay rows of the case's victim read back from text, against the ladder of the
    committed SPEF's resistance."""
    caps, committed = case_spef
    back = read_case(sweep, folder, text)
    ohms = {CASE_NAME: {"victim": sum(value for _, value in read_spef(committed)[1][f"{CASE_NAME}_victim"]["res"])}}
    pin_ff = readback.pin_capacitance_ff(LIBERTY, DRIVER, "A")
    lines = [sweep.by_name()[CASE_NAME]]
    return (readback.elmore_errors(lines, {CASE_NAME: caps}, ohms, pin_ff, back.elmore),
            readback.delay_errors(lines, {CASE_NAME: caps}, ohms, pin_ff, back.delays))


@pytest.fixture(scope="module")
def case_read(sweep, case_spef, tmp_path_factory):
    return case_rows(sweep, case_spef, tmp_path_factory.mktemp("case"), case_spef[1])


def test_elmore_of_case(case_read):
    elmore, _ = case_read
    # OpenSTA 3.1.0, and the hand sums of resistance times downstream capacitance over the same SPEF
    for edge, opensta, hand in (("rise", 1.5289580582514284, 1.52895808), ("fall", 1.5289783328320539, 1.52897838)):
        row = elmore[f"{CASE_NAME}/{edge}"]
        assert row["opensta_ps"] == pytest.approx(opensta, rel=1e-9, abs=0), edge
        assert row["elmore_ps"] == pytest.approx(hand, rel=1e-8, abs=0), edge
    name, error = readback.worst_row(elmore)
    assert error < ELMORE_LIMIT_PCT, name


def test_elmore_of_doubled_resistance(sweep, case_spef, tmp_path):
    elmore, _ = case_rows(sweep, case_spef, tmp_path, scaled(case_spef[1], "*RES", 2))
    name, error = readback.worst_row(elmore)
    assert error == pytest.approx(100.0, rel=1e-4, abs=0), name
    assert error > ELMORE_LIMIT_PCT


def test_elmore_without_spef(sweep, tmp_path):
    with pytest.raises(WireError, match=f"constant from {CASE_NAME}_victim_driver/Y .* not a positive number"):
        read_case(sweep, tmp_path)


def test_wire_delay_of_case(case_read):
    _, delays = case_read
    for name, row in delays.items():
        assert row["opensta_ps"] < row["elmore_ps"], name


def test_wire_delay_of_doubled_resistance(sweep, case_spef, tmp_path):
    _, delays = case_rows(sweep, case_spef, tmp_path, scaled(case_spef[1], "*RES", 2))
    assert readback.worst_row(delays)[1] > 50


# MAGIC

@pytest.fixture(scope="module")
def rcfile():
    return kit_paths().pdk / "libs.tech" / "magic" / "sky130A.magicrc"


def test_magic_short_pair(sweep, rcfile, tmp_path):
    structure = sweep.by_name()["met1_l10_s0p14"]
    caps, _, _ = extract_structure(structure, tmp_path / structure.name, rcfile)
    assert caps.structure == structure.name
    assert caps.victim_ground_ff > 0
    assert caps.aggressor_ground_ff > 0
    assert caps.coupling_ff > 0
    case = read_ext2spice(CASE, CASE_NAME)
    assert caps.coupling_ff / structure.length_um == pytest.approx(case.coupling_ff / 100.0, rel=0.01, abs=0)


@pytest.fixture(scope="module")
def unknown_layer(rcfile, tmp_path_factory):
    structure = Structure(Layer("met1", "nolayer", 0.14, "sky130_fd_pr__res_generic_m1"), 10.0, 0.14)
    folder = tmp_path_factory.mktemp("magic") / structure.name
    with pytest.raises(WireError) as caught:
        extract_structure(structure, folder, rcfile)
    return structure, str(caught.value).replace(str(folder), "")


def test_magic_unknown_layer(unknown_layer):
    structure, message = unknown_layer
    assert structure.name in message


def test_magic_unknown_layer_reason(unknown_layer):
    _, message = unknown_layer
    assert "nolayer" in message


# BENCH ON A FAILED SIMULATION

def test_bench_fails_with_ngspice(bench_inputs, monkeypatch, capsys, tmp_path):
    # every input is present, and the header names model files that do not exist, so ngspice fails
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    code = bench.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path / "run"), "--workers", "1"])
    assert code == 1
    error = capsys.readouterr().err
    assert "wires: error:" in error and "wire_resistance_tt_025C_1v80" in error
