import argparse
import sys
from pathlib import Path

from drive_couple import kit as kitlib

WRONG_ARGUMENT = 2
FAILED_RUN = 1

# The folders that make writes, by kind of input, and the target that writes each
MAKE_FOLDERS = {
    "extracted": {"build/extracted": "extract", "build/release/extracted": "release-extract"},
    "cells": {"build/cells": "characterize", "build/release/cells": "release-characterize"},
    "lib": {"build/lib": "liberty", "build/release/lib": "release-liberty"},
    "wires": {"build/wires": "wires"},
}
# The command that writes a kind of input into a folder that make does not write
WRITERS = {
    "extracted": "signoff extract CONFIG CELL --to {folder}",
    "cells": "python3 -m drive_couple characterize --out {folder}",
    "lib": "python3 -m drive_couple liberty --out {folder}",
    "wires": "python3 -m drive_couple wires --out {folder}",
}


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


def made_by(kind, folder):
    """The make target that writes a kind of input into folder and the project root that make runs
    in, or None where no target writes that folder."""
    parts = Path(folder).parts
    for written, target in MAKE_FOLDERS[kind].items():
        tail = Path(written).parts
        if parts[-len(tail):] == tail:
            return target, Path(*parts[:-len(tail)] or ".")
    return None


def step_hint(kind, folder):
    """The step that writes a kind of input into folder, as the end of an error message."""
    made = made_by(kind, folder)
    if made:
        return f"; run make {made[0]} first"
    return f"; run {WRITERS[kind].format(folder=folder)} first"
