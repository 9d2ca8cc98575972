import os
import resource
import sys
from numbers import Integral, Real
from pathlib import Path

from drive_couple import commands
from drive_couple import kit as kitlib


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def setting(value, variable, fallback=None):
    return value or os.environ.get(variable) or fallback


def check_header(corner, header, error_type=commands.MissingInput):
    """signoff's corner and its header, where it gives one, against the corner run."""
    temp, vdd = kitlib.CORNERS[corner]
    for variable, value in (("SIGNOFF_TEMP", temp), ("SIGNOFF_VDD", vdd)):
        given = os.environ.get(variable)
        if not given:
            continue
        try:
            number = float(given)
        except ValueError:
            raise error_type(f"{variable} = {given} is not a number") from None
        if number != value:
            raise error_type(f"{variable} = {given} disagrees with corner {corner} ({value:g})")
    if header is not None and not Path(header).is_file():
        raise error_type(f"{header}: the corner header is missing; signoff run writes it, and the bench "
                         "writes its own where SIGNOFF_HEADER is unset")


def corner_header(corner, out, header, error_type):
    """signoff's corner header when it runs a bench, else the kit's written here."""
    check_header(corner, header, error_type)
    if header is None:
        temp, vdd = kitlib.CORNERS[corner]
        header = Path(out) / "header.spice"
        header.write_text(kitlib.corner_header(corner, temp, vdd))
    return Path(header).resolve()


# PRINTED FIGURES

def figure_line(name, value):
    """One figure as signoff reads it: a real number to six significant digits, anything else as it prints."""
    if isinstance(value, Real) and not isinstance(value, Integral):
        return f"{name} = {value:.6g}"
    return f"{name} = {value}"


# COMMAND LINE

def corner_parser(prog, command, description, folder):
    """The options of a bench that runs at one corner, before its own."""
    parser = commands.Parser(prog=prog, command=command, description=description)
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--out", help=f"work folder, default: $SIGNOFF_DIR, else build/{folder}/CORNER")
    return parser


def serve(name, arguments, folder, run, lines, check, errors, notes=None):
    """Runs a bench at the corner given or signoff's once check has read its inputs for that corner,
    prints its notes on standard error and its figures, and returns the exit status."""
    corner = setting(arguments.corner, "SIGNOFF_CORNER")
    if not corner:
        return commands.fail(name, "no corner given and SIGNOFF_CORNER is not set", commands.WRONG_ARGUMENT)
    out = setting(arguments.out, "SIGNOFF_DIR", f"build/{folder}/{corner}")
    try:
        commands.known_corner(corner)
        check(corner)
        result = run(corner, out)
    except commands.UnknownName as error:
        return commands.fail(name, error, commands.WRONG_ARGUMENT)
    except (commands.MissingInput, *errors) as error:
        return commands.fail(name, error)
    for note in notes(result) if notes else []:
        print(f"{name}: {note}", file=sys.stderr)
    print("\n".join(lines(result)))
    return 0
