import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

import matplotlib

from drive_couple.paths.bench import PATH_LIMIT_PCT, SWITCHINGS
from drive_couple.reporting import ReportError, corner_name


# BINS

@dataclass(frozen=True)
class Bins:
    edges: tuple
    unit: str
    below: bool = True  # a bin for values under the first edge

    @property
    def size(self):
        return len(self.edges) + (1 if self.below else 0)

    def index(self, value):
        # A value exactly on an edge goes to the bin nearer zero, and zero itself to the bin above
        # it, so a value exactly at its limit counts as within the limit, as the signoff gate does.
        if not self.below and value < self.edges[0]:
            raise ReportError(f"{value!r} lies below the histogram's first edge {self.edges[0]:g}")
        slot = bisect_left(self.edges, value) if value > 0 else bisect_right(self.edges, value)
        return slot if self.below else slot - 1

    def edge_text(self, edge):
        if self.unit == "%":
            return f"{edge:+g}%" if edge else "0%"
        return f"{edge:g}"

    def labels(self):
        texts = [self.edge_text(edge) for edge in self.edges]
        labels = [f"below {texts[0]}"] if self.below else []
        labels += [f"{low} to {high}" for low, high in zip(texts, texts[1:])]
        return labels + [f"above {texts[-1]}"]

    def outside(self):
        """Whether each bin lies beyond the limits, which are the outer edges."""
        return [index == 0 and self.below or index == self.size - 1 for index in range(self.size)]


LIMIT = int(PATH_LIMIT_PCT)
PATH_ERROR = Bins(tuple(float(edge) for edge in range(-LIMIT, LIMIT + 1)), "%")
DELTA_SHARE = Bins(tuple(step / 10 for step in range(11)), "", below=False)


def counts(values, bins):
    tally = [0] * bins.size
    for value in values:
        tally[bins.index(value)] += 1
    return tally


# VALUES

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{what} is {value!r}, not a finite number")
    return value


def corner_values(corner, result):
    """The corner's path errors in % over every path, victim edge and condition, and its delta shares
    over every victim arc class whose search stayed within its limit."""
    errors, shares = [], []
    for name, path in result["paths"].items():
        if not path["rows"]:
            raise ReportError(f"path bench at {corner}: {name} has no victim edge")
        for edge, row in path["rows"].items():
            errors.append(number(row["quiet_error_pct"], f"{corner} {name} {edge} quiet error"))
            for switching in SWITCHINGS:
                found = row[switching]
                if "limit_error" in found:
                    continue
                what = f"{corner} {name} {edge} {switching}"
                errors.append(number(found["error_pct"], f"{what} error"))
                shares.append(number(found["delta_share"], f"{what} delta share"))
    return errors, shares


def tallies(results):
    """The path error and delta share counts of each corner."""
    tallied = {}
    for corner, result in results.items():
        errors, shares = corner_values(corner, result)
        tallied[corner] = (counts(errors, PATH_ERROR), counts(shares, DELTA_SHARE))
    return tallied


# TEXT

NO_PATH = "{} has no timed path."
NO_DELTA = "{} has no path search within its limit, so no delta is counted."


def table(name, heading, bins, tally):
    lines = [f"| corner | {heading} | count |", "|---|---|---|"]
    lines += [f"| {name} | {label} | {count} |" for label, count in zip(bins.labels(), tally) if count]
    return lines + [""]


def text_lines(results, png_dir):
    lines = ["## Error histograms", "",
             "The errors of STA against ngspice over every path, victim edge and condition (quiet at Miller 1, "
             "opposite switching with the SDF max and same switching with the SDF min) are counted in percent of "
             "the SPICE path delay, and the SDF deltas of every victim arc class as the share of their limit "
             "given above. The bins are fixed, so corners and runs compare. A value exactly on an edge is counted "
             "in the bin nearer zero, and zero in the bin above it, which keeps a value at its limit within it. "
             "The tables list the bins that hold a value. "
             f"Each corner's histograms are also drawn in `{png_dir}/paths_CORNER.png`.", ""]
    for corner, (errors, shares) in tallies(results).items():
        name = corner_name(corner)
        lines += [f"### {name}", ""]
        if not sum(errors):
            lines += [NO_PATH.format(name), ""]
            continue
        lines += table(name, "STA error of the SPICE path delay", PATH_ERROR, errors)
        if sum(shares):
            lines += table(name, "SDF delta error, share of its limit", DELTA_SHARE, shares)
        else:
            lines += [NO_DELTA.format(name), ""]
    return lines


# FIGURES

def draw(axes, bins, tally, title, count_label, empty):
    axes.set_title(title, fontsize=10)
    if not sum(tally):
        axes.text(0.5, 0.5, empty, ha="center", va="center", wrap=True, transform=axes.transAxes)
        axes.set_xticks([])
        axes.set_yticks([])
        return
    colors = ["tab:red" if outside else "tab:blue" for outside in bins.outside()]
    axes.bar(range(bins.size), tally, color=colors)
    axes.set_xticks(range(bins.size), bins.labels(), rotation=60, ha="right", fontsize=7)
    axes.set_ylabel(count_label, fontsize=9)
    axes.yaxis.get_major_locator().set_params(integer=True)


def write_pngs(results, folder):
    """One figure per corner with its two histograms, as folder/paths_CORNER.png."""
    matplotlib.use("Agg")  # CI has no display
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, (errors, shares) in tallies(results).items():
        name = corner_name(corner)
        figure, (left, right) = pyplot.subplots(1, 2, figsize=(13, 5.5), layout="constrained")
        figure.suptitle(f"Path bench at {name}")
        no_path = NO_PATH.format(name)
        draw(left, PATH_ERROR, errors, f"STA error of the SPICE path delay (%)\nat {name}", f"count at {name}",
             no_path)
        draw(right, DELTA_SHARE, shares, f"SDF delta error, share of its limit,\nat {name}", f"count at {name}",
             no_path if not sum(errors) else NO_DELTA.format(name))
        target = folder / f"paths_{corner}.png"
        figure.savefig(target, dpi=100)
        pyplot.close(figure)
        written.append(target)
    return written
