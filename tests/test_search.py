import math

import numpy as np
import pytest

from drive_couple.crosstalk.search import SearchError, SearchLimitError, run_limit, search

PS = 1e-12
POINT = "s1 tt_025C_1v80 victim rise opposite"


def bump(center, height, width=50 * PS, base=80 * PS):
    return lambda skew: base + height * math.exp(-(((skew - center) / width) ** 2))


def batch(function, calls=None):
    def evaluate(skews):
        if calls is not None:
            calls.append(len(skews))
        return [function(skew) for skew in skews]

    return evaluate


# RUN LIMIT


def test_run_limit_by_hand():
    # 10 + ceil(ln(W/4 / 1 ps) / ln 1.618), with ln 1.618 = 0.4812:
    # 100 ps: ln 25 = 3.219, / 0.4812 = 6.69, so 17
    # 900 ps: ln 225 = 5.416, / 0.4812 = 11.26, so 22
    # 1.3 ns: ln 325 = 5.784, / 0.4812 = 12.02, so 23
    # 900 ps at 10 ps: ln 22.5 = 3.114, / 0.4812 = 6.47, so 17
    assert run_limit(100 * PS) == 17
    assert run_limit(900 * PS) == 22
    assert run_limit(1300 * PS) == 23
    assert run_limit(900 * PS, resolution_s=10 * PS) == 17


def test_run_limit_cap():
    # 100 ns: ln 25000 = 10.13, / 0.4812 = 21.05, so 32 before the cap
    assert run_limit(100e-9) == 30
    assert run_limit(1.0) == 30


def test_run_limit_refuses_bad_windows():
    for window in (0.0, -100 * PS, math.nan, math.inf, 4 * PS, 3 * PS, "wide"):
        with pytest.raises(SearchError):
            run_limit(window)
    for resolution in (0.0, -PS, math.nan):
        with pytest.raises(SearchError):
            run_limit(900 * PS, resolution_s=resolution)


# SMOOTH FUNCTIONS


def test_peak_found_within_resolution():
    center = 137.3 * PS
    calls = []
    result = search(batch(bump(center, 20 * PS), calls), -300 * PS, 500 * PS, "max", POINT)
    assert abs(result.best_skew_s - center) < PS
    assert result.best_value == pytest.approx(100 * PS, rel=1e-6)
    assert not result.at_window_edge
    assert result.bracket[1] - result.bracket[0] < PS
    assert result.bracket[0] <= center <= result.bracket[1]
    assert result.window == (-300 * PS, 500 * PS)
    assert calls[:2] == [9, 2] and set(calls[2:]) == {1}
    assert result.runs == sum(calls) == len(result.evaluations)
    assert [skew for skew, _ in result.evaluations[:9]] == pytest.approx([k * 100 * PS - 300 * PS for k in range(9)])
    assert result.extensions == 0 and result.extension_runs == 0
    assert result.base_runs == result.runs == 22
    assert result.first_window == result.window


def test_dip_found_within_resolution():
    center = -41.9 * PS
    result = search(batch(bump(center, -20 * PS)), -300 * PS, 500 * PS, "min", POINT)
    assert abs(result.best_skew_s - center) < PS
    assert result.best_value == pytest.approx(60 * PS, rel=1e-6)
    assert not result.at_window_edge


def test_peak_near_window_edges():
    # the best coarse point is on the edge, so one extension puts it inside
    for center in (-297 * PS, 497 * PS):
        for sense, height in (("max", 20 * PS), ("min", -20 * PS)):
            result = search(batch(bump(center, height)), -300 * PS, 500 * PS, sense, POINT)
            assert abs(result.best_skew_s - center) < PS
            assert result.extensions == 1 and not result.at_window_edge


def test_monotonic_delay_picks_window_end():
    result = search(batch(lambda skew: skew), 0.0, 400 * PS, "max", POINT)
    assert result.best_skew_s == 800 * PS and result.at_window_edge
    assert result.extensions == 2 and result.window == (0.0, 800 * PS)
    result = search(batch(lambda skew: skew), 0.0, 400 * PS, "min", POINT)
    assert result.best_skew_s == -400 * PS and result.at_window_edge
    assert result.extensions == 2 and result.window == (-400 * PS, 400 * PS)


def test_equal_values_keep_the_earlier():
    # the first edge wins the tie against the points of its extension, so it ends inside
    for sense in ("max", "min"):
        result = search(batch(lambda skew: 90 * PS), -100 * PS, 100 * PS, sense, POINT)
        assert result.best_skew_s == -100 * PS
        assert result.extensions == 1 and result.window == (-200 * PS, 100 * PS)
        assert not result.at_window_edge


@pytest.mark.parametrize("sense, sign", [("max", 1.0), ("min", -1.0)])
@pytest.mark.parametrize("higher_first", [True, False])
def test_two_bumps_pick_the_larger(sense, sign, higher_first):
    # both centres lie 15 ps past a coarse point, so the coarse scan sees them alike
    heights = (24 * PS, 20 * PS) if higher_first else (20 * PS, 24 * PS)
    centers = (140 * PS, 390 * PS)
    bumps = [bump(center, sign * height, base=0.0) for center, height in zip(centers, heights)]
    result = search(batch(lambda skew: 80 * PS + sum(b(skew) for b in bumps)), 0.0, 500 * PS, sense, POINT)
    wanted = centers[0] if higher_first else centers[1]
    assert abs(result.best_skew_s - wanted) < PS
    assert result.best_value == pytest.approx(80 * PS + sign * 24 * PS, rel=1e-6)


# WINDOW EXTENSIONS
# The first window is 0 to 400 ps, so the coarse points are 50 ps apart and an extension adds 200 ps.

SENSE_SIGNS = [("max", 1.0), ("min", -1.0)]


@pytest.mark.parametrize("sense, sign", SENSE_SIGNS)
@pytest.mark.parametrize("center, window", [(-30 * PS, (-200 * PS, 400 * PS)), (430 * PS, (0.0, 600 * PS))])
def test_optimum_just_outside_needs_one_extension(sense, sign, center, window):
    calls = []
    result = search(batch(bump(center, sign * 20 * PS, width=100 * PS), calls), 0.0, 400 * PS, sense, POINT)
    assert abs(result.best_skew_s - center) < PS
    assert result.extensions == 1 and not result.at_window_edge
    assert result.window == pytest.approx(window) and result.first_window == (0.0, 400 * PS)
    assert calls[:2] == [9, 4]
    assert result.extension_runs == 4 and result.base_runs == run_limit(400 * PS) == result.limit
    assert result.runs == result.base_runs + result.extension_runs == sum(calls)
    assert [skew for skew, _ in result.evaluations[9:13]] == pytest.approx(
        [-200 * PS, -150 * PS, -100 * PS, -50 * PS] if center < 0 else [450 * PS, 500 * PS, 550 * PS, 600 * PS])


@pytest.mark.parametrize("sense, sign", SENSE_SIGNS)
@pytest.mark.parametrize("center, window", [(-230 * PS, (-400 * PS, 400 * PS)), (630 * PS, (0.0, 800 * PS))])
def test_optimum_two_steps_out_needs_two_extensions(sense, sign, center, window):
    calls = []
    result = search(batch(bump(center, sign * 20 * PS, width=100 * PS), calls), 0.0, 400 * PS, sense, POINT)
    assert abs(result.best_skew_s - center) < PS
    assert result.extensions == 2 and not result.at_window_edge
    assert result.window == pytest.approx(window)
    assert calls[:3] == [9, 4, 4] and result.extension_runs == 8
    assert result.base_runs == result.limit


@pytest.mark.parametrize("sense, sign", SENSE_SIGNS)
@pytest.mark.parametrize("center, edge, window", [(-480 * PS, -400 * PS, (-400 * PS, 400 * PS)),
                                                  (880 * PS, 800 * PS, (0.0, 800 * PS))])
def test_optimum_past_two_extensions_is_flagged(sense, sign, center, edge, window):
    calls = []
    result = search(batch(bump(center, sign * 20 * PS, width=100 * PS), calls), 0.0, 400 * PS, sense, POINT)
    assert result.at_window_edge and result.extensions == 2
    assert result.window == pytest.approx(window)
    assert abs(result.best_skew_s - edge) < PS
    assert calls[:3] == [9, 4, 4] and result.extension_runs == result.extension_limit == 8


def nodes(values):
    """A piecewise linear delay through (skew in ps, value in ps) pairs, flat past the ends."""
    skews, delays = zip(*sorted(values.items()))
    return lambda skew: float(np.interp(skew / PS, skews, delays)) * PS


@pytest.mark.parametrize("sense, sign", SENSE_SIGNS)
@pytest.mark.parametrize("outside, best, extensions", [(100.001, -50 * PS, 1), (99.999, 0.0, 1),
                                                       (100.0, 0.0, 1)])
def test_edge_against_its_extension_in_both_orders(sense, sign, outside, best, extensions):
    # the edge at 0 is 100 ps, its new neighbour at -50 ps a hair better, a hair worse or equal
    delay = nodes({-200: 90, -100: 90, -50: outside, 0: 100, 50: 95, 400: 60})
    result = search(batch(lambda skew: sign * delay(skew)), 0.0, 400 * PS, sense, POINT)
    assert result.extensions == extensions and not result.at_window_edge
    assert result.best_skew_s == pytest.approx(best, abs=1e-3 * PS)
    assert result.best_value == pytest.approx(sign * max(outside, 100.0) * PS)


@pytest.mark.parametrize("sense, sign", SENSE_SIGNS)
def test_equal_points_of_an_extension_keep_the_first_scanned(sense, sign):
    # -200 to -50 ps tie above the edge, so the lowest, scanned first, becomes the new edge
    delay = nodes({-400: 80, -250: 80, -200: 101, -50: 101, 0: 100, 400: 60})
    result = search(batch(lambda skew: sign * delay(skew)), 0.0, 400 * PS, sense, POINT)
    assert result.extensions == 2 and not result.at_window_edge
    assert result.best_skew_s == pytest.approx(-200 * PS)
    assert result.window == pytest.approx((-400 * PS, 400 * PS))


# LIMIT


@pytest.mark.parametrize("window", [100 * PS, 280 * PS, 900 * PS, 1300 * PS])
def test_default_limit_is_met_exactly(window):
    center = 0.37 * window
    result = search(batch(bump(center, 20 * PS, width=window / 4)), 0.0, window, "max", POINT)
    assert result.runs == result.limit == run_limit(window)
    assert result.extensions == 0
    assert abs(result.best_skew_s - center) < PS


def test_limit_one_below_fails_and_exact_passes():
    evaluate = batch(bump(137.3 * PS, 20 * PS))
    needed = search(evaluate, -300 * PS, 500 * PS, "max", POINT).runs
    with pytest.raises(SearchLimitError) as caught:
        search(evaluate, -300 * PS, 500 * PS, "max", POINT, limit=needed - 1)
    message = str(caught.value)
    assert POINT in message and str(needed - 1) in message and "wide" in message

    result = search(evaluate, -300 * PS, 500 * PS, "max", POINT, limit=needed)
    assert result.runs == result.limit == needed
    assert abs(result.best_skew_s - 137.3 * PS) < PS


@pytest.mark.parametrize("center", [-30 * PS, -230 * PS, -480 * PS])
def test_extension_runs_are_not_counted_against_the_limit(center):
    evaluate = batch(bump(center, 20 * PS, width=100 * PS))
    needed = search(evaluate, 0.0, 400 * PS, "max", POINT).base_runs
    assert needed <= run_limit(400 * PS)
    with pytest.raises(SearchLimitError) as caught:
        search(evaluate, 0.0, 400 * PS, "max", POINT, limit=needed - 1)
    assert str(needed - 1) in str(caught.value)
    result = search(evaluate, 0.0, 400 * PS, "max", POINT, limit=needed)
    assert result.base_runs == result.limit == needed
    assert result.runs == needed + result.extension_runs > needed


def test_a_third_extension_would_pass_the_extension_cap(monkeypatch):
    from drive_couple.crosstalk import search as module
    monkeypatch.setattr(module, "EXTENSIONS", 3)
    calls = []
    with pytest.raises(SearchLimitError) as caught:
        search(batch(lambda skew: skew, calls), 0.0, 400 * PS, "max", POINT)
    assert POINT in str(caught.value) and "8 extension runs" in str(caught.value)
    assert calls == [9, 4, 4]


def test_limit_below_coarse_scan_fails_before_running():
    calls = []
    with pytest.raises(SearchLimitError):
        search(batch(bump(0.0, 20 * PS), calls), -300 * PS, 500 * PS, "max", POINT, limit=8)
    assert calls == []


def test_window_past_the_cap_fails():
    window = 100e-9
    with pytest.raises(SearchLimitError) as caught:
        search(batch(bump(0.41 * window, 20 * PS, width=window / 4)), 0.0, window, "max", POINT)
    assert POINT in str(caught.value) and "30" in str(caught.value)


# GARBLED INPUT


def test_bad_values_fail():
    def with_nan(skews):
        return [math.nan if abs(skew - 200 * PS) < PS / 2 else 90 * PS for skew in skews]

    with pytest.raises(SearchError) as caught:
        search(with_nan, 0.0, 400 * PS, "max", POINT)
    assert POINT in str(caught.value) and "2e-10" in str(caught.value)

    for evaluate in (
        lambda skews: [math.inf] * len(skews),
        lambda skews: [90 * PS] * (len(skews) - 1),
        lambda skews: [90 * PS] * (len(skews) + 1),
        lambda skews: None,
        lambda skews: ["slow"] * len(skews),
    ):
        with pytest.raises(SearchError) as caught:
            search(evaluate, 0.0, 400 * PS, "max", POINT)
        assert POINT in str(caught.value)


def test_bad_windows_and_senses_fail():
    evaluate = batch(bump(0.0, 20 * PS))
    for start, stop in ((100 * PS, 100 * PS), (400 * PS, 0.0), (0.0, 3 * PS), (0.0, math.nan)):
        with pytest.raises(SearchError):
            search(evaluate, start, stop, "max", POINT)
    for sense in ("peak", "MAX", None):
        with pytest.raises(SearchError):
            search(evaluate, 0.0, 400 * PS, sense, POINT)
    for limit in (0, -5, 12.0, True):
        with pytest.raises(SearchError):
            search(evaluate, 0.0, 400 * PS, "max", POINT, limit=limit)
