import math
from dataclasses import dataclass

GOLDEN = (1.0 + math.sqrt(5.0)) / 2.0
COARSE_POINTS = 9
RUN_CAP = 30
SENSES = ("max", "min")


class SearchError(RuntimeError):
    pass


class SearchLimitError(SearchError):
    pass


@dataclass(frozen=True)
class SearchResult:
    best_skew_s: float
    best_value: float
    runs: int
    limit: int
    window: tuple[float, float]
    bracket: tuple[float, float]
    evaluations: tuple[tuple[float, float], ...]
    at_window_edge: bool


def finite_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SearchError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise SearchError(f"{name} must be finite, not {number}")
    return number


def run_limit(window_s, resolution_s=1e-12) -> int:
    # The rounded ratio 1.618 keeps the limit at or just above what the golden section needs.
    window_s = finite_number("window", window_s)
    resolution_s = finite_number("resolution", resolution_s)
    if not resolution_s > 0:
        raise SearchError(f"resolution must be positive, not {resolution_s:.6g} s")
    if not window_s > 4.0 * resolution_s:
        raise SearchError(f"window {window_s:.6g} s is not wider than 4 resolutions of {resolution_s:.6g} s")
    steps = math.ceil(math.log(window_s / 4.0 / resolution_s) / math.log(1.618))
    return min(10 + steps, RUN_CAP)


def search(evaluate, start_s, stop_s, sense, point, limit=None, resolution_s=1e-12) -> SearchResult:
    if sense not in SENSES:
        raise SearchError(f"{point}: sense must be one of {', '.join(SENSES)}, not {sense!r}")
    start_s = finite_number("window start", start_s)
    stop_s = finite_number("window stop", stop_s)
    if not stop_s > start_s:
        raise SearchError(f"{point}: skew window [{start_s:.6g}, {stop_s:.6g}] s is empty or reversed")
    default_limit = run_limit(stop_s - start_s, resolution_s)
    resolution_s = float(resolution_s)
    if limit is None:
        limit = default_limit
    elif isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise SearchError(f"{point}: run limit must be a whole count of at least 1, not {limit!r}")

    evaluations = []

    def better(value, other):
        return value > other if sense == "max" else value < other

    def run(skews, low, high):
        if len(evaluations) + len(skews) > limit:
            raise SearchLimitError(
                f"{point}: skew search would pass its limit of {limit} runs"
                f" with the bracket still {high - low:.6g} s wide"
            )
        returned = evaluate(list(skews))
        try:
            values = list(returned)
        except TypeError:
            raise SearchError(f"{point}: evaluation of skews {skews} returned {returned!r}, not a list") from None
        if len(values) != len(skews):
            raise SearchError(f"{point}: evaluation of {len(skews)} skews {skews} returned {len(values)} values")
        checked = []
        for skew, value in zip(skews, values):
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise SearchError(f"{point}: value {value!r} at skew {skew:.6g} s is not a number") from None
            if not math.isfinite(value):
                raise SearchError(f"{point}: value {value} at skew {skew:.6g} s is not finite")
            evaluations.append((skew, value))
            checked.append(value)
        return checked

    # COARSE SCAN
    step = (stop_s - start_s) / (COARSE_POINTS - 1)
    coarse = [start_s + k * step for k in range(COARSE_POINTS - 1)] + [stop_s]
    values = run(coarse, start_s, stop_s)
    chosen = 0
    for index, value in enumerate(values):
        if better(value, values[chosen]):
            chosen = index
    low = coarse[max(chosen - 1, 0)]
    high = coarse[min(chosen + 1, COARSE_POINTS - 1)]

    # GOLDEN SECTION
    if high - low >= resolution_s:
        inner_low = high - (high - low) / GOLDEN
        inner_high = low + (high - low) / GOLDEN
        value_low, value_high = run([inner_low, inner_high], low, high)
        while True:
            if not better(value_high, value_low):
                high, inner_high, value_high = inner_high, inner_low, value_low
                if high - low < resolution_s:
                    break
                inner_low = high - (high - low) / GOLDEN
                value_low = run([inner_low], low, high)[0]
            else:
                low, inner_low, value_low = inner_low, inner_high, value_high
                if high - low < resolution_s:
                    break
                inner_high = low + (high - low) / GOLDEN
                value_high = run([inner_high], low, high)[0]

    best_skew, best_value = evaluations[0]
    for skew, value in evaluations[1:]:
        if better(value, best_value):
            best_skew, best_value = skew, value
    return SearchResult(
        best_skew_s=best_skew,
        best_value=best_value,
        runs=len(evaluations),
        limit=limit,
        window=(start_s, stop_s),
        bracket=(low, high),
        evaluations=tuple(evaluations),
        at_window_edge=chosen in (0, COARSE_POINTS - 1),
    )
