import re
import sys
from pathlib import Path

from drive_couple import commands

# Accuracy gates never stand on the pending list: signoff's arcs and reference checks,
# and the spec rows for Ccp, whole paths, delta delay, glitch and the noise tables' playback.
GATE_CHECKS = {"arcs", "reference"}
GATE_ROWS = re.compile(r"(?i)ccp|whole_path|path_delay|(quiet|opposite|same)_error|delta|glitch|median|between|unseen"
                       r"|propagated|immunity")
KEY = re.compile(r"^[A-Za-z0-9_.*/@&!=-]+(:[A-Za-z0-9_.*/@&!=-]+)+$")


class PendingError(ValueError):
    pass


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    try:
        content = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read the pending list ({error})") from error
    rows = []
    for number, line in enumerate(content.splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and its reason: {text!r}")
        rows.append((parts[0], parts[1]))
    keys = [key for key, _ in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: keys listed twice: {', '.join(repeated)}")
    return rows


def gate_rows(rows, name="drive_couple"):
    """Rows that would stand an accuracy gate on the list, for the CI sample, the release
    (drive_couple-release, or drive_couple_release by its file name) or every configuration."""
    offending = []
    for key, reason in rows:
        parts = key.split(":")
        if parts[0] in (name, f"{name}-release", f"{name}_release", "*") and len(parts) >= 2:
            if parts[1] in GATE_CHECKS or (parts[1] == "spec" and len(parts) > 2 and GATE_ROWS.search(parts[2])):
                offending.append(key)
    return offending


def main(argv=None):
    parser = commands.Parser(prog="python3 -m drive_couple.pending", command="pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    path = parser.parse_args(argv).path
    try:
        rows = read_pending(path)
    except PendingError as error:
        return commands.fail("pending", error)
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    offending = gate_rows(rows)
    if offending:
        return commands.fail("pending", f"{path}: accuracy gates may not stand on the list: {', '.join(offending)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
