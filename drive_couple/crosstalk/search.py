import math
from dataclasses import dataclass

GOLDEN = (1.0 + math.sqrt(5.0)) / 2.0
COARSE_POINTS = 9
RUN_CAP = 30
EXTENSIONS = 2  # each adds half the first window on the side of the best coarse point
EXTENSION_POINTS = 4  # half a window at the coarse spacing
EXTENSION_RUN_CAP = 8  # kept apart from the limit of the coarse scan and golden section
SENSES = ("max", "min")


class SearchError(RuntimeError):
    pass


class SearchLimitError(SearchError):
    pass


@dataclass(frozen=True)
class SearchResult:
    best_skew_s: float
    best_value: float
    runs: int  # every evaluation
    limit: int  # of base_runs
    window: tuple[float, float]  # after the extensions
    bracket: tuple[float, float]
    evaluations: tuple[tuple[float, float], ...]
    at_window_edge: bool  # still on an edge after the last extension
    first_window: tuple[float, float]
    extensions: int
    base_runs: int  # first coarse scan and golden section, against limit
    extension_runs: int  # against extension_limit
    extension_limit: int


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
    counts = {"base": 0, "extension": 0}
    limits = {"base": limit, "extension": EXTENSION_RUN_CAP}

    def better(value, other):
        return value > other if sense == "max" else value < other

    def run(skews, low, high, part="base"):
        if counts[part] + len(skews) > limits[part]:
            runs = "runs" if part == "base" else "extension runs"
            raise SearchLimitError(
                f"{point}: skew search would pass its limit of {limits[part]} {runs}"
                f" with the bracket still {high - low:.6g} s wide"
            )
        counts[part] += len(skews)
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

    def scan(skews, low, high, part="base"):
        coarse.extend(zip(skews, run(skews, low, high, part)))

    def best_coarse():
        chosen = coarse[0]
        for skew, value in coarse[1:]:
            if better(value, chosen[1]):
                chosen = (skew, value)
        return chosen[0]

    # COARSE SCAN
    width = stop_s - start_s
    step = width / (COARSE_POINTS - 1)
    coarse = []
    scan([start_s + k * step for k in range(COARSE_POINTS - 1)] + [stop_s], start_s, stop_s)

    # WINDOW EXTENSIONS
    # A new point must beat the best so far, so on equal values the one scanned first is kept.
    low, high = start_s, stop_s
    extensions = 0
    while best_coarse() in (low, high) and extensions < EXTENSIONS:
        if best_coarse() == low:
            low -= width / 2
            scan([low + k * step for k in range(EXTENSION_POINTS)], low, high, "extension")
        else:
            skews = [high + k * step for k in range(1, EXTENSION_POINTS)] + [high + width / 2]
            high = skews[-1]
            scan(skews, low, high, "extension")
        extensions += 1
    window = (low, high)
    grid = sorted(skew for skew, _ in coarse)
    chosen = grid.index(best_coarse())
    low = grid[max(chosen - 1, 0)]
    high = grid[min(chosen + 1, len(grid) - 1)]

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
        window=window,
        bracket=(low, high),
        evaluations=tuple(evaluations),
        at_window_edge=chosen in (0, len(grid) - 1),
        first_window=(start_s, stop_s),
        extensions=extensions,
        base_runs=counts["base"],
        extension_runs=counts["extension"],
        extension_limit=limits["extension"],
    )
