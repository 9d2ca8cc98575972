import argparse
import sys
from pathlib import Path

from drive_couple import kit as kitlib

WRONG_ARGUMENT = 2
FAILED_RUN = 1


class UnknownName(ValueError):
    """A corner, cell, structure or point name that the project does not know."""


class MissingInput(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    """Tells a usage error on one line that starts with the command's name, and exits with status 2."""

    def __init__(self, *args, command=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.command = command or self.prog.split()[-1]

    def error(self, message):
        sys.exit(fail(self.command, message, WRONG_ARGUMENT))


def fail(command, message, status=FAILED_RUN):
    """Prints the error on one line of standard error and returns the exit status."""
    text = "; ".join(line.strip() for line in str(message).splitlines() if line.strip())
    print(f"{command}: error: {text}", file=sys.stderr)
    return status


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers, at least 1 is needed")
    return count


def known_corner(name):
    if name not in kitlib.CORNERS:
        raise UnknownName(f"corner {name} is not one of the project's")
    return name


def present(path, what, hint=""):
    """The path of an input file, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: the {what} is missing{hint}")
    return path
