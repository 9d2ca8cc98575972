from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = (
    "Title",
    "Date",
    "Plotname",
    "Flags",
    "No. Variables",
    "No. Points",
    "Command",
    "Option",
    "Variables",
    "Binary",
    "Values",
)
REQUIRED_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
REPEATABLE_KEYS = ("Command", "Option")

# analysis keyword -> plotname prefix
ANALYSIS_PLOTNAMES = {
    "op": "operating point",
    "dc": "dc transfer characteristic",
    "ac": "ac analysis",
    "tran": "transient analysis",
}


@dataclass
class Plot:
    path: Path
    title: str
    date: str
    plotname: str
    flags: str
    names: list[str]
    units: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    def __post_init__(self):
        self.lookup = {}
        for name in self.names:
            key = name.lower()
            if key in self.lookup:
                raise RawFileError(f"{self.path}: vector name {name!r} is ambiguous in plot {self.plotname!r}")
            self.lookup[key] = name

    def __contains__(self, name):
        return isinstance(name, str) and name.lower() in self.lookup

    def vector(self, name: str) -> np.ndarray:
        if name not in self:
            raise RawFileError(
                f"{self.path}: no vector {name!r} in plot {self.plotname!r} (has {', '.join(self.names)})"
            )
        return self.vectors[self.lookup[name.lower()]]


def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    if not data:
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    offset = 0
    while offset < len(data):
        if plots and not data.startswith(b"Title:", offset):
            raise RawFileError(
                f"{path}: {len(data) - offset} bytes after plot {len(plots)} do not start a new plot header"
            )
        plot, offset = read_plot(path, data, offset, len(plots) + 1)
        plots.append(plot)
    return plots


def read_single(path, analysis: str | None = None) -> Plot:
    path = Path(path)
    plots = read_raw(path)
    plotnames = ", ".join(repr(plot.plotname) for plot in plots)

    if analysis is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots ({plotnames}), name the analysis to pick one")
        return plots[0]

    prefix = ANALYSIS_PLOTNAMES.get(analysis.lower())
    if prefix is None:
        known = ", ".join(ANALYSIS_PLOTNAMES)
        raise RawFileError(f"{path}: unknown analysis {analysis!r} (known: {known})")
    matches = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    if len(matches) != 1:
        raise RawFileError(f"{path}: {len(matches)} plots match analysis {analysis!r} (plots: {plotnames})")
    return matches[0]


def read_line(path, data, offset, number):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header of plot {number} ends without a Binary: line")
    try:
        text = data[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header of plot {number} has a line that is not ASCII text") from None
    return text.rstrip("\r"), end + 1


def parse_count(path, number, key, text):
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{path}: plot {number} has a bad count {key}: {text!r}") from None
    if count < 1:
        raise RawFileError(f"{path}: plot {number} has a bad count {key}: {count}")
    return count


def parse_variable(path, number, index, text):
    fields = text.split()
    bad = len(fields) < 3 or fields[0] != str(index) or any("=" not in extra for extra in fields[3:])
    if bad:
        raise RawFileError(f"{path}: plot {number} variable line {index} does not parse: {text.strip()!r}")
    return fields[1], fields[2]


def read_plot(path, data, offset, number):
    header = {}
    names = []
    units = []

    # HEADER LINES
    while True:
        text, offset = read_line(path, data, offset, number)
        key, colon, value = text.partition(":")
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: plot {number} has a garbled header line {text!r}")
        if key in header and key not in REPEATABLE_KEYS:
            raise RawFileError(f"{path}: plot {number} repeats the header line {key}:")
        header[key] = value.strip()

        if key == "Values":
            raise RawFileError(f"{path}: plot {number} is ASCII (Values:), only binary raw files are read")
        if key == "Binary":
            break
        if key == "Variables":
            if "No. Variables" not in header:
                raise RawFileError(f"{path}: plot {number} lists variables before No. Variables:")
            count = parse_count(path, number, "No. Variables", header["No. Variables"])
            for index in range(count):
                text, offset = read_line(path, data, offset, number)
                name, unit = parse_variable(path, number, index, text)
                names.append(name)
                units.append(unit)

    # HEADER CONTENT
    missing = [key for key in REQUIRED_KEYS + ("Variables",) if key not in header]
    if missing:
        raise RawFileError(f"{path}: plot {number} header lacks {', '.join(key + ':' for key in missing)}")
    flags = header["Flags"].lower()
    if flags not in ("real", "complex"):
        raise RawFileError(f"{path}: plot {number} has unsupported flags {header['Flags']!r}")
    points = parse_count(path, number, "No. Points", header["No. Points"])
    variables = len(names)

    # BINARY DATA
    dtype = np.dtype("<f8") if flags == "real" else np.dtype("<c16")
    size = points * variables * dtype.itemsize
    available = len(data) - offset
    if available < size:
        raise RawFileError(
            f"{path}: plot {number} is truncated, the header gives {points} points of {variables} "
            f"{flags} variables ({size} bytes) but {available} bytes follow"
        )
    table = np.frombuffer(data, dtype=dtype, count=points * variables, offset=offset).reshape(points, variables)
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}

    plot = Plot(
        path=path,
        title=header["Title"],
        date=header["Date"],
        plotname=header["Plotname"],
        flags=flags,
        names=names,
        units=units,
        vectors=vectors,
    )
    return plot, offset + size
