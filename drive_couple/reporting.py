import json
import subprocess
from pathlib import Path

from drive_couple import kit as kitlib

ROOT = Path(__file__).resolve().parents[1]


class ReportError(RuntimeError):
    pass


def load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing, so the report has no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not readable as JSON ({error}), so the report has no {what}") from error


def single_run(bench_dir, name):
    """The result file of a bench that signoff runs once, in bench_dir or in the one folder below it,
    which signoff names after a corner even for a bench that no corner bears on."""
    bench_dir = Path(bench_dir)
    direct = bench_dir / name
    if direct.is_file():
        return direct
    found = sorted(bench_dir.glob(f"*/{name}"))
    if len(found) > 1:
        raise ReportError(f"{bench_dir}: {len(found)} {name} files, so the bench's run is not known")
    return found[0] if found else direct


def source_revision():
    described = subprocess.run(["git", "describe", "--always"], cwd=ROOT, capture_output=True, text=True)
    # make rewrites the committed reports, which must not mark the source as changed
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"],
                             cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0 or changed.returncode != 0:
        return "outside a git checkout"
    return described.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def corner_name(corner):
    """The corner as a report names it, flagged when its tables extrapolate the device models."""
    return f"{corner} (extrapolates the device models)" if corner in kitlib.EXTRAPOLATED else corner
