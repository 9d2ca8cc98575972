import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from drive_couple import kit
from drive_couple.integrator import bench, circuit, formula
from drive_couple.integrator.circuit import IntegratorError
from drive_couple.spice.measure import MeasurementError
from drive_couple.spice.raw import Plot, RawFileError, read_single
from drive_couple.spice.runner import Pool
from drive_couple.wires.extraction import WireCaps
from drive_couple.wires.sweep import load_sweep

from test_wires import spec_row  # the one row of a name in the configuration or the file it includes

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "integrator.toml"
CORNER = "tt_025C_1v80"
FEEDBACK_FF, REFERENCE_V, SUPPLY_V, COMMON_MODE_V = 800.0, 1.0, 3.3, 1.65
SCALE_FF = FEEDBACK_FF * REFERENCE_V / SUPPLY_V
STEPS = 20  # samples a period in the synthetic passes


@pytest.fixture(scope="module")
def settings():
    return circuit.load_settings(CONFIG)


# THE PAPER'S FIGURES

PAPER = {
    "ccp of Section VI": (lambda: formula.paper_ccp_ff(SCALE_FF, 102, 680), 2.0202, 1e-3),
    "printed equation 7": (lambda: formula.printed_equation_7_ff(800, 1, 3.3, 102, 680), 21502, 1),
    "code at 2 fF": (lambda: formula.expected_code(800, 1, 3.3, 2), 121.2, 0.05),
    "slope at 2 fF": (lambda: formula.slope_mv(2, 800, 3.3), 8.25, 1e-9),
}


@pytest.mark.parametrize("name", PAPER)
def test_paper_figures(name):
    figure, expected, tolerance = PAPER[name]
    assert abs(figure() - expected) <= tolerance


def test_expected_code_differs_from_the_printed_91():
    # Vref Cf / (Ccp Vdd) at 1 V, 800 fF, 2 fF and 3.3 V is 121, so the printed code of 91 does not follow
    assert formula.expected_code(800, 1, 3.3, 2) - 91 > 30


# SIGNED FORMULA AND OFFSET

def counted_pass(charge_fc):
    """Count and trip sign of a pass that puts charge_fc on the summing node every cycle."""
    crossing = FEEDBACK_FF * REFERENCE_V / abs(charge_fc)
    return math.ceil(crossing), 1 if charge_fc > 0 else -1


OFFSETS = {
    "aiding": (3.0, 1.6, (1, 1), False),
    "opposing": (3.0, -1.6, (1, -1), True),
    "strong opposing": (0.8, -3.9, (-1, -1), True),
}


@pytest.mark.parametrize("case", OFFSETS)
def test_signed_formula_removes_the_offset(case):
    coupling_ff, offset_fc, signs, unsigned_misses = OFFSETS[case]
    count, sign = counted_pass(coupling_ff * SUPPLY_V + offset_fc)
    calibration_count, calibration_sign = counted_pass(offset_fc)
    assert (sign, calibration_sign) == signs

    counter = formula.ccp_ff(SCALE_FF, count, sign, calibration_count, calibration_sign)
    bound = formula.quantization_error_ff(SCALE_FF, count, sign, calibration_count, calibration_sign)
    assert abs(counter - coupling_ff) <= bound

    unsigned = SCALE_FF * (1 / (count - 0.5) - 1 / (calibration_count - 0.5))
    if unsigned_misses:
        assert abs(unsigned - coupling_ff) > max(0.5, 10 * bound)
    else:
        assert unsigned == pytest.approx(counter)


# QUANTIZATION

def test_quantization_at_5p5_ff():
    count, calibration_count = 48, 500

    def signed(crossing, calibration):
        return SCALE_FF * (1 / crossing + 1 / calibration)

    ends = [(crossing, calibration) for crossing in (count - 1, count)
            for calibration in (calibration_count - 1, calibration_count)]
    centre = signed(count - 0.5, calibration_count - 0.5)
    worst = max(abs(signed(*end) - centre) for end in ends)
    assert 0.045 < worst < 0.06
    assert formula.ccp_ff(SCALE_FF, count, 1, calibration_count, -1) == pytest.approx(centre)
    assert formula.quantization_error_ff(SCALE_FF, count, 1, calibration_count, -1) == pytest.approx(worst)

    whole = max(abs(signed(*end) - signed(count, calibration_count)) for end in ends)
    assert 1.8 < whole / worst < 2.2


def test_predicted_error_follows_quantization():
    def predicted(count):
        counter = formula.ccp_ff(SCALE_FF, count, 1, 500, -1)
        return formula.predicted_error_ff(SCALE_FF, SUPPLY_V, counter, count, 1, 500, -1)

    quantization = formula.quantization_error_ff(SCALE_FF, 48, 1, 500, -1)
    assert predicted(48) == pytest.approx(quantization, rel=0.1)
    errors = [predicted(count) for count in (400, 200, 100, 48, 24, 12)]
    assert all(later > earlier for earlier, later in zip(errors, errors[1:]))


# LIMITS

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reference_ff, error_ff, over", [
    (5.0, 0.1501, True),
    (5.0, 0.1499, False),
    (2.0, 0.1001, True),
    (2.0, 0.0999, False),
])
def test_limit_share_edges(reference_ff, error_ff, over, sign):
    share = formula.limit_share(reference_ff + sign * error_ff, reference_ff)
    assert (share > 1) == over
    assert share == pytest.approx(error_ff / max(0.03 * reference_ff, 0.1), rel=1e-6)


@pytest.mark.parametrize("counter_ff, reference_ff", [(None, 2.0), (2.0, None), (math.nan, 2.0), (2.0, math.nan)])
def test_limit_share_needs_numbers(counter_ff, reference_ff):
    with pytest.raises(MeasurementError):
        formula.limit_share(counter_ff, reference_ff)


@pytest.mark.parametrize("shares", [{"low": 0.4, "high": 0.9}, {"high": 0.9, "low": 0.4}])
def test_worst_share_picks_the_larger(shares):
    assert formula.worst_share(shares) == ("high", 0.9)


def test_worst_share_of_nothing_raises():
    with pytest.raises(MeasurementError):
        formula.worst_share({})


# READING A PASS

def pass_plot(clock, count, trip_sample=None, trip="trip_high", levels=None, drop=None, strays=None):
    """A pass whose comparator samples on a grid of STEPS points a period, stopping soon after
    its last sample. Strays move one sample of a vector, given as periods from the start and volts."""
    step = clock.period / STEPS
    last = round(clock.first_sample / step) + STEPS * ((trip_sample or count) - 1)
    time = np.arange(last + 4) * step
    final = {f"q{bit}": (count >> bit) & 1 for bit in range(circuit.BITS)}
    final.update(trip_high=0, trip_low=0, done=1)
    if trip_sample:
        final[trip] = 1
    final.update(levels or {})

    # the trips latch one step after the sample and done follows them
    waves = {"time": time}
    for name, level in final.items():
        wave = np.zeros(len(time))
        wave[last + {"trip_high": 1, "trip_low": 1, "done": 2}.get(name, 0):] = level
        waves[f"v(a_{name})"] = wave
    phase = np.arange(len(time)) % STEPS
    waves["v(sum_p)"] = np.where(time < 0.5 * clock.period, 1.8, 1.65)
    waves["v(sum_n)"] = np.full(len(time), 1.65)
    waves["v(aggressor)"] = np.where((phase >= 2) & (phase < 12), SUPPLY_V, 0.0)
    for name, (periods, volts) in (strays or {}).items():
        waves[name][round(periods * STEPS)] += volts

    waves.pop(drop, None)
    names = list(waves)
    units = ["time"] + ["voltage"] * (len(names) - 1)
    return Plot(Path("pass.raw"), "synthetic pass", "", "Transient Analysis", "real", names, units, waves)


@pytest.mark.parametrize("trip, sign", [("trip_high", 1), ("trip_low", -1)])
def test_read_count_of_a_trip(settings, trip, sign):
    clock = circuit.timing(settings)
    result = circuit.read_count(pass_plot(clock, 49, 49, trip), clock, settings.count_limit, COMMON_MODE_V)
    assert (result.count, result.sign, result.tripped) == (49, sign, True)
    assert clock.first_sample + 48 * clock.period < result.trip_time < clock.first_sample + 49 * clock.period
    # the reset cycle at 1.8 V is left out of the mean
    assert result.mean_sum_v == pytest.approx(1.65)
    assert result.aggressor_swing_v == pytest.approx(SUPPLY_V)
    assert result.excursion_v == pytest.approx(0, abs=1e-12)


BROKEN_PASSES = {
    "counter behind the trip": (dict(count=47, trip_sample=49), "counter reads 47"),
    "both polarities": (dict(count=49, trip_sample=49, levels={"trip_low": 1}), "both"),
    "run ended early": (dict(count=49, trip_sample=49, levels={"done": 0}), "before the counter stopped"),
    "garbled bit": (dict(count=49, trip_sample=49, levels={"q2": 0.5}), "no logic level"),
    "no trip short of the limit": (dict(count=300), "short of its limit"),
    "garbled summing node": (dict(count=49, trip_sample=49, strays={"v(sum_n)": (2.5, math.nan)}), "NaN"),
}


@pytest.mark.parametrize("case", BROKEN_PASSES)
def test_read_count_refuses_a_broken_pass(settings, case):
    options, message = BROKEN_PASSES[case]
    clock = circuit.timing(settings)
    with pytest.raises(MeasurementError, match=message):
        circuit.read_count(pass_plot(clock, **options), clock, settings.count_limit, COMMON_MODE_V)


def test_read_count_at_the_limit_without_a_trip(settings):
    clock = circuit.timing(settings)
    result = circuit.read_count(pass_plot(clock, 4095), clock, settings.count_limit, COMMON_MODE_V)
    assert (result.count, result.sign, result.trip_time, result.tripped) == (None, 0, None, False)


@pytest.mark.parametrize("vector", ["v(a_q3)", "v(sum_p)", "v(sum_n)"])
def test_read_count_without_a_vector(settings, vector):
    clock = circuit.timing(settings)
    with pytest.raises(RawFileError, match=re.escape(vector)):
        circuit.read_count(pass_plot(clock, 49, 49, drop=vector), clock, settings.count_limit, COMMON_MODE_V)


EXCURSIONS = {
    "negative node further": ({"v(sum_n)": (3.5, -0.012), "v(sum_p)": (2.5, 0.007)}, 0.012),
    "positive node further": ({"v(sum_p)": (2.5, 0.012), "v(sum_n)": (3.5, -0.007)}, 0.012),
    "stray late in the reset cycle": ({"v(sum_n)": (0.95, 0.3)}, 0.0),
    "stray early in the first cycle": ({"v(sum_n)": (1.05, 0.3)}, 0.3),
}


@pytest.mark.parametrize("case", EXCURSIONS)
def test_read_count_excursion(settings, case):
    strays, expected = EXCURSIONS[case]
    clock = circuit.timing(settings)
    result = circuit.read_count(pass_plot(clock, 49, 49, strays=strays), clock, settings.count_limit,
                                COMMON_MODE_V)
    assert result.excursion_v == pytest.approx(expected, abs=1e-12)


# RAW FILES

def raw_bytes(plot):
    lines = ["Title: synthetic pass", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(plot.names)}", f"No. Points: {len(plot.vector('time'))}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{unit}" for index, (name, unit) in enumerate(zip(plot.names, plot.units))]
    table = np.column_stack([plot.vectors[name] for name in plot.names]).astype("<f8")
    return ("\n".join(lines) + "\nBinary:\n").encode("ascii") + table.tobytes()


DAMAGE = {
    "garbled": (lambda data: data.replace(b"No. Points:", b"No. Pints:"), "garbled"),
    "cut": (lambda data: data[:-100], "truncated"),
}


def test_raw_file_of_a_pass_reads_back(settings, tmp_path):
    clock = circuit.timing(settings)
    path = tmp_path / "pass.raw"
    path.write_bytes(raw_bytes(pass_plot(clock, 49, 49, "trip_low")))
    result = circuit.read_count(read_single(path), clock, settings.count_limit, COMMON_MODE_V)
    assert (result.count, result.sign) == (49, -1)


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_raw_file_fails(settings, tmp_path, case):
    damage, message = DAMAGE[case]
    path = tmp_path / f"{case}.raw"
    path.write_bytes(damage(raw_bytes(pass_plot(circuit.timing(settings), 49, 49))))
    with pytest.raises(RawFileError, match=message):
        read_single(path)


# DIRECT CHARGE

def exponential_current(charge_c, settled_taus, tau=0.2e-9, ramp=0.5e-9):
    """Charge spread as an exponential from the end of an aggressor ramp that starts at ramp."""
    begin = 2 * ramp
    time = np.linspace(0, begin + settled_taus * tau, 200001)
    current = np.where(time >= begin, charge_c / tau * np.exp(-np.maximum(time - begin, 0) / tau), 0.0)
    return time, current, ramp


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_of_an_exponential_current(settings, sign):
    time, current, start = exponential_current(5.5e-15 * SUPPLY_V, 12)
    value = circuit.coupling_from_charge(time, sign * current, start, SUPPLY_V, settings.settle_fraction)
    assert value == pytest.approx(sign * 5.5, rel=0.005)
    # a swapped edge draws the charge the other way and gives a negative Ccp
    assert (value < 0) == (sign < 0)


def test_charge_needs_a_settled_current(settings):
    time, current, start = exponential_current(5.5e-15 * SUPPLY_V, 3)
    with pytest.raises(MeasurementError, match="did not settle"):
        circuit.coupling_from_charge(time, current, start, SUPPLY_V, settings.settle_fraction)
    with pytest.raises(MeasurementError, match="no current"):
        circuit.coupling_from_charge(time, np.zeros(len(time)), start, SUPPLY_V, settings.settle_fraction)


# SETTINGS

def test_committed_settings(settings):
    assert settings.scale_ff == pytest.approx(SCALE_FF)
    assert settings.count_limit == 2 ** 12 - 1
    assert settings.usable_ff == (2.0, 5.5)
    assert settings.ideal_ff == (2.0, 5.5)
    assert settings.input_cm_ms == 1.0
    assert settings.mismatch_structure == "met1_l35_s0p14"
    assert [(case.name, case.switch, case.width_um) for case in settings.mismatch_cases] == [
        ("victim_nfet", "s1", 2.25), ("victim_pfet", "s1", 4.2), ("dummy_nfet", "s3", 2.25), ("dummy_pfet", "s3", 4.2)]


def variant_settings(tmp_path, old, new):
    text = CONFIG.read_text()
    assert text.count(old) == 1
    path = tmp_path / "integrator.toml"
    path.write_text(text.replace(old, new))
    return circuit.load_settings(path)


CASES_LINE = "cases = { victim_nfet = 2.25, victim_pfet = 4.2, dummy_nfet = 2.25, dummy_pfet = 4.2 }"
SETTING_VARIANTS = {
    "missing key": ("reltol = 1e-3\n", "", "missing key"),
    "count limit": ("count_limit = 4095", "count_limit = 4096", "count_limit"),
    "usable order": ("usable_ff = [2.0, 5.5]", "usable_ff = [5.5, 2.0]", "usable_ff"),
    "missing common-mode conductance": ("input_cm_ms = 1", "", "missing key 'input_cm_ms'"),
    "common-mode conductance of zero": ("input_cm_ms = 1", "input_cm_ms = 0", "input_cm_ms"),
    "missing mismatch structure": ('structure = "met1_l35_s0p14"', "", "missing key 'structure'"),
    "unnamed mismatch structure": ('structure = "met1_l35_s0p14"', 'structure = ""', "mismatch structure"),
    "missing mismatch cases": (CASES_LINE, "", "missing key 'cases'"),
    "empty mismatch cases": (CASES_LINE, "cases = {}", "mismatch cases"),
    "unknown side": ("victim_nfet = 2.25", "nokit_nfet = 2.25", "nokit_nfet"),
    "unknown device": ("victim_pfet = 4.2", "victim_bjt = 4.2", "victim_bjt"),
    "width of zero": ("dummy_nfet = 2.25", "dummy_nfet = 0", "dummy_nfet"),
    "negative width": ("dummy_nfet = 2.25", "dummy_nfet = -2.25", "dummy_nfet"),
    "width as text": ("dummy_pfet = 4.2", 'dummy_pfet = "4.2"', "dummy_pfet"),
    "missing release outside pairs": ("[release]\noutside", "[release]\nelsewhere", "missing key 'outside'"),
    "no release outside pair": ('outside = ["met1_l35_s0p56", "met2_l50_s1p12", "met1_l50_s0p14", "met2_l50_s0p14"]',
                                "outside = []", "release outside"),
    "release outside pair twice": ('outside = ["met1_l35_s0p56", "met2_l50_s1p12",',
                                   'outside = ["met1_l35_s0p56", "met1_l35_s0p56",', "release outside"),
}


@pytest.mark.parametrize("case", SETTING_VARIANTS)
def test_bad_settings_raise(tmp_path, case):
    old, new, message = SETTING_VARIANTS[case]
    with pytest.raises(IntegratorError, match=message):
        variant_settings(tmp_path, old, new)


@pytest.mark.parametrize("old, new, read", [
    ("input_cm_ms = 1", "input_cm_ms = 0.001", lambda settings: settings.input_cm_ms),
    ("dummy_nfet = 2.25", "dummy_nfet = 0.001", lambda settings: settings.mismatch_cases[2].width_um),
])
def test_small_positive_settings_load(tmp_path, old, new, read):
    assert read(variant_settings(tmp_path, old, new)) == 0.001


def test_missing_settings_file_raises(tmp_path):
    with pytest.raises(IntegratorError, match="cannot read"):
        circuit.load_settings(tmp_path / "absent.toml")


# DECKS

def deck_lines(settings, mode, **options):
    point = circuit.ideal_point(settings, 5.5)
    return circuit.pass_deck(settings, point, mode, CORNER, "header.spice", "pass.raw", **options).splitlines()


def tran_words(lines):
    return [float(word) for word in next(line for line in lines if line.startswith("tran ")).split()[1:]]


def test_aggressor_of_each_pass(settings):
    calibrate = deck_lines(settings, "calibrate")
    measure = deck_lines(settings, "measure")
    assert "vaggressor aggressor 0 0" in calibrate
    assert "vaggressor aggressor 0 0" not in measure
    assert any(line.startswith("vaggressor aggressor 0 pulse(0 3.3 ") for line in measure)


def test_deck_without_dummy(settings):
    assert any(line.startswith("xdummy ") for line in deck_lines(settings, "measure"))
    assert not any(line.startswith("xdummy") for line in deck_lines(settings, "measure", dummy=False))


def switch_widths(lines):
    """Device widths of each switch instance, by instance."""
    return {words[0]: {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            for words in (line.split() for line in lines if line.startswith("xs"))}


WIDENED = {None: None, "victim_nfet": "xs1", "victim_pfet": "xs1", "dummy_nfet": "xs3", "dummy_pfet": "xs3"}


@pytest.mark.parametrize("name", WIDENED)
def test_mismatch_widens_one_switch_and_drops_the_offsets(settings, name):
    case = next((case for case in settings.mismatch_cases if case.name == name), None)
    lines = deck_lines(settings, "measure", mismatch=case)
    expected = {instance: {"nfet_w": settings.nfet_w_um, "pfet_w": settings.pfet_w_um}
                for instance in ("xs1", "xs2", "xs3", "xs4")}
    if case:
        expected[WIDENED[name]][f"{case.device}_w"] = case.width_um
    assert switch_widths(lines) == expected
    offsets = [line.split()[0] for line in lines if line.startswith(("coffset ", "cdummy_offset "))]
    assert offsets == ([] if case else ["coffset", "cdummy_offset"])


DECK_VARIANTS = {
    "measure": ("measure", {}),
    "calibrate": ("calibrate", {}),
    "without dummy": ("measure", {"dummy": False}),
    "mismatch measure": ("measure", {"mismatch": circuit.Mismatch("victim", "nfet", 2.25)}),
    "mismatch calibrate": ("calibrate", {"mismatch": circuit.Mismatch("dummy", "pfet", 4.2)}),
}


@pytest.mark.parametrize("case", DECK_VARIANTS)
def test_every_deck_holds_the_input_common_mode(settings, case):
    mode, options = DECK_VARIANTS[case]
    lines = deck_lines(settings, mode, **options)
    sources = {line.split()[0]: line.split(maxsplit=3)[1:] for line in lines if line.startswith("gcm_")}
    assert sources.keys() == {"gcm_p", "gcm_n"}
    assert [sources["gcm_p"][:2], sources["gcm_n"][:2]] == [["sum_p", "0"], ["sum_n", "0"]]
    assert sources["gcm_p"][2] == sources["gcm_n"][2]
    assert sources["gcm_p"][2].startswith(f"value={{{settings.input_cm_ms * 1e-3:g}*")
    nodeset = [line.split() for line in lines if line.startswith(".nodeset ")]
    assert len(nodeset) == 1
    assert {"v(sum_p)=1.65", "v(sum_n)=1.65", "v(out_p)=1.65", "v(out_n)=1.65"} <= set(nodeset[0])


def test_unknown_pass_raises(settings):
    with pytest.raises(IntegratorError, match="idle"):
        deck_lines(settings, "idle")


def test_halving_halves_the_max_step(settings):
    step, stop, start, limit = tran_words(deck_lines(settings, "measure"))
    # a phase is half the period
    phase = settings.period_ns * 1e-9 / 2
    assert step == limit == pytest.approx(phase / settings.steps_per_phase)
    assert stop == pytest.approx(settings.period_ns * 1e-9 * (settings.count_limit + 2))
    halved = tran_words(deck_lines(settings, "measure", halving=1))
    assert halved == pytest.approx([step / 2, stop, start, limit / 2])


# BENCH FIGURES

def tripped(count, sign, excursion_mv=5.0):
    return circuit.Count(count, sign, 1e-6, 1.65, SUPPLY_V, excursion_mv * 1e-3)


NO_TRIP = circuit.Count(None, 0, None, 1.65, SUPPLY_V, 5e-3)


def line_row(settings, name, charge_ff, measure, calibrate=tripped(500, -1)):
    point = circuit.line_point(name, f".subckt {name} a b c d\n.ends {name}\n", 1.02 * charge_ff, charge_ff)
    return bench.evaluate(settings, point, measure, calibrate, charge_ff)


def expected_share(count, calibration_count, reference_ff):
    counter = SCALE_FF * (1 / (count - 0.5) + 1 / (calibration_count - 0.5))
    return abs(counter - reference_ff) / max(0.03 * reference_ff, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_line_points(settings, order):
    rows = [
        line_row(settings, "near", 3.0, tripped(97, 1)),
        line_row(settings, "far", 3.9, tripped(69, 1)),
        line_row(settings, "silent", 4.0, NO_TRIP),
        line_row(settings, "wide", 8.0, NO_TRIP),
    ][::order]
    summary = bench.summarize(rows)
    assert summary["in_range_points"] == 3
    assert (summary["failed_trips"], summary["failed_points"]) == (1, ["silent"])
    assert summary["out_of_range"] == ["wide"]

    assert expected_share(69, 500, 3.9) > expected_share(97, 500, 3.0)
    assert summary["ccp_worst_point"] == "far"
    assert summary["ccp_error_share"] == pytest.approx(expected_share(69, 500, 3.9))


def test_summary_without_an_in_range_trip(settings):
    rows = [line_row(settings, "silent", 4.0, NO_TRIP), line_row(settings, "wide", 8.0, tripped(30, 1))]
    summary = bench.summarize(rows)
    assert "ccp_error_share" not in summary
    assert (summary["in_range_points"], summary["failed_trips"]) == (1, 1)


def test_figures_lines(settings):
    ideal = bench.evaluate(settings, circuit.ideal_point(settings, 5.5), tripped(49, 1), tripped(499, -1), 5.49)
    rows = [ideal, line_row(settings, "near", 3.0, tripped(97, 1)), line_row(settings, "silent", 4.0, NO_TRIP)]
    lines = bench.figures({"points": rows, **bench.summarize(rows)})
    assert all(re.fullmatch(r"\w+ = \S+", text) for text in lines)

    ideal_error = abs(SCALE_FF * (1 / 48.5 + 1 / 498.5) - 5.5)
    assert f"ideal_error_ff = {ideal_error:.6g}" in lines
    assert {"sum_node_excursion_mv = 5", "near_measure_excursion_mv = 5",
            "near_calibrate_excursion_mv = 5"} <= set(lines)
    assert {"in_range_points = 2", "failed_trips = 1", "ideal_5p50_count = 49", "ideal_5p50_measure_trip = 1",
            "silent_measure_trip = 0", "silent_calibrate_trip = -1", "silent_calibration_count = 500"} <= set(lines)
    assert not any(text.startswith(("silent_count ", "silent_counter_ff ")) for text in lines)


# SUMMING-NODE EXCURSION

EXCURSION_LIMIT_MV = spec_row("sum_node_excursion_mv")["max"]


def excursion_row(settings, name, charge_ff, measure_mv, calibrate_mv):
    """A line pair, or the 5.5 fF ideal capacitors without a charge, with these excursions in its passes."""
    measure, calibrate = tripped(97, 1, measure_mv), tripped(500, -1, calibrate_mv)
    if charge_ff is None:
        return bench.evaluate(settings, circuit.ideal_point(settings, 5.5), measure, calibrate, 5.49)
    return line_row(settings, name, charge_ff, measure, calibrate)


@pytest.mark.parametrize("margin_mv", [0.01, -0.01])
@pytest.mark.parametrize("mode", circuit.PASSES)
def test_excursion_at_the_row_limit(settings, margin_mv, mode):
    excursions = {"measure": 1.0, "calibrate": 1.0, mode: EXCURSION_LIMIT_MV + margin_mv}
    summary = bench.summarize([excursion_row(settings, "near", 3.0, excursions["measure"], excursions["calibrate"])])
    assert summary["sum_node_excursion_mv"] == pytest.approx(EXCURSION_LIMIT_MV + margin_mv)
    assert (summary["sum_node_excursion_mv"] > EXCURSION_LIMIT_MV) == (margin_mv > 0)


EXCURSION_PICKS = {
    "measure pass of the far point": ([("near", 3.0, 4, 1), ("far", 3.9, 9, 2)], "far", 9),
    "calibrate pass of the far point": ([("near", 3.0, 4, 1), ("far", 3.9, 2, 9)], "far", 9),
    "ideal capacitors": ([("near", 3.0, 4, 1), ("ideal", None, 2, 12)], "ideal_5p50", 12),
    "line pair past the range": ([("near", 3.0, 4, 1), ("wide", 8.0, 30, 30)], "near", 4),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", EXCURSION_PICKS)
def test_excursion_worst_point(settings, case, order):
    points, worst_point, worst_mv = EXCURSION_PICKS[case]
    summary = bench.summarize([excursion_row(settings, *point) for point in points][::order])
    assert summary["excursion_worst_point"] == worst_point
    assert summary["sum_node_excursion_mv"] == pytest.approx(worst_mv)


def test_excursion_without_a_gated_point(settings):
    summary = bench.summarize([excursion_row(settings, "wide", 8.0, 30, 30)])
    assert not {"excursion_worst_point", "sum_node_excursion_mv"} & summary.keys()


# SIMULATION

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "header.spice"
    path.write_text(kit.corner_header(CORNER, 25.0, 1.8))
    return path


def test_step_halving_keeps_the_count(settings, header, tmp_path):
    point = circuit.ideal_point(settings, 5.5)
    pool = Pool(tmp_path / "runs", workers=2)
    try:
        outcomes = pool.run([circuit.pass_job(settings, point, "measure", CORNER, header, halving=halving)
                             for halving in (0, 1)])
    finally:
        pool.close()

    counts = [outcome.value for outcome in outcomes]
    assert counts[0].count == counts[1].count
    assert [count.sign for count in counts] == [1, 1]
    # the ideal integrator trips on the first cycle past Cf Vref over the net charge of a cycle
    net_fc = (5.5 - settings.offset_ff) * SUPPLY_V
    assert counts[0].count == math.ceil(FEEDBACK_FF * REFERENCE_V / net_fc)


def test_mismatch_pass_starts_without_stepping(settings, header, tmp_path):
    # Without the nodeset this case's operating point failed gmin stepping and needed source stepping.
    case = next(case for case in settings.mismatch_cases if case.name == "victim_nfet")
    pool = Pool(tmp_path / "runs", workers=1)
    try:
        outcome, = pool.run([circuit.pass_job(settings, circuit.ideal_point(settings, 5.5), "measure", CORNER,
                                              header, mismatch=case)])
    finally:
        pool.close()

    log = (tmp_path / "runs" / "worker0" / f"{outcome.job}.log").read_text()
    assert not re.search("stepping", log, re.IGNORECASE)
    assert outcome.value.tripped
    assert outcome.value.excursion_v * 1e3 < EXCURSION_LIMIT_MV


# THE RELEASE'S LINE PAIRS

SWEEP = load_sweep(ROOT / "config" / "wires.toml")


def sweep_caps(**coupling_ff):
    """Magic's capacitances of every pair of the sweep, 1 fF of coupling unless given."""
    return {structure.name: WireCaps(structure.name, 1.0, 1.0, coupling_ff.get(structure.name, 1.0))
            for structure in SWEEP.structures}


def release_settings(settings, *outside):
    return dataclasses.replace(settings, release_outside=outside)


def test_committed_release_pairs_lie_in_the_sweep(settings):
    names = SWEEP.by_name()
    assert settings.release_outside and all(name in names for name in settings.release_outside)


@pytest.mark.parametrize("coupling_ff, inside", [(2.0, True), (1.999, False), (5.5, True), (5.501, False)])
def test_release_takes_a_pair_by_magic_coupling_at_each_end_of_the_range(settings, coupling_ff, inside):
    caps = sweep_caps(met1_l20_s0p14=3.0, met2_l35_s0p14=coupling_ff)
    names = bench.release_structures(release_settings(settings, "met1_l10_s0p14"), SWEEP, caps)
    expected = ["met1_l20_s0p14", "met2_l35_s0p14"] if inside else ["met1_l20_s0p14"]
    assert names == expected + ["met1_l10_s0p14"]


def test_ci_sample_keeps_its_own_pairs(settings):
    assert bench.sample_structures(settings, "ci", SWEEP, sweep_caps()) == list(settings.sample)


@pytest.mark.parametrize("outside, caps, message", [
    (("met1_l10_s0p14",), sweep_caps(met1_l10_s0p14=2.0), "in the usable range by Magic's coupling: met1_l10_s0p14"),
    (("met9_l10_s0p14",), sweep_caps(met1_l20_s0p14=3.0), "not in the wire sweep: met9_l10_s0p14"),
    (("met1_l10_s0p14",), sweep_caps(), "no line pair of the wire sweep lies in the usable range"),
])
def test_release_pairs_that_cannot_be_taken_fail(settings, outside, caps, message):
    with pytest.raises(IntegratorError, match=message):
        bench.release_structures(release_settings(settings, *outside), SWEEP, caps)


def test_unknown_sample_fails(settings):
    with pytest.raises(IntegratorError, match="nokit"):
        bench.sample_structures(settings, "nokit", SWEEP, sweep_caps())


# COMMAND LINE

def test_main_exit_codes(monkeypatch, tmp_path, capsys):
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    assert bench.main([]) == 2
    assert bench.main(["--corner", "nokit", "--out", str(tmp_path / "bench")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


# INPUTS BEFORE ANY RUN

def one_error(capsys, command, *texts):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{command}: error: "), lines
    for text in texts:
        assert str(text) in lines[0], lines[0]


def test_complete_inputs_reach_the_first_run(bench_inputs, no_runs):
    with pytest.raises(AssertionError, match="a run started"):
        bench.main(["--corner", CORNER])


@pytest.mark.parametrize("sample", ["ci", "release"])
def test_without_the_wire_table_no_run_starts(bench_inputs, no_runs, capsys, sample):
    bench_inputs.table.unlink()
    assert bench.main(["--corner", CORNER, "--sample", sample]) == 1
    one_error(capsys, "integrator", "build/wires/table.csv", "run make wires first")


def test_without_the_header_no_run_starts(bench_inputs, no_runs, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "absent_header.spice")
    assert bench.main(["--corner", CORNER]) == 1
    one_error(capsys, "integrator", "absent_header.spice", "signoff run writes it")


def test_a_garbled_wire_table_stops_the_bench_before_any_run(bench_inputs, no_runs, capsys):
    bench_inputs.table.write_text(bench_inputs.table.read_text().replace("met1_l35_s0p14", "met1_l35_s0p99"))
    assert bench.main(["--corner", CORNER]) == 1
    one_error(capsys, "integrator", "build/wires/table.csv", "met1_l35_s0p99")
