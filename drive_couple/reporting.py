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


COST_KEYS = frozenset({"cpu_seconds", "ngspice_cpu_seconds", "magic_cpu_seconds", "wall_seconds"})


def single_run(bench_dir, name, what, relative=1e-9, absolute=1e-9):
    """The result of a bench that no corner bears on, from bench_dir or the folders below it. signoff
    runs such a command once in a folder named after each corner, so every run is read, their
    figures must agree within a relative tolerance or an absolute one in their own unit (a figure
    near zero differs by rounding alone), their costs and file paths aside, and the first is
    returned with the count of runs and their summed cost."""
    bench_dir = Path(bench_dir)
    found = [bench_dir / name] if (bench_dir / name).is_file() else sorted(bench_dir.glob(f"*/{name}"))
    if not found:
        raise ReportError(f"{bench_dir}: no {name}, so the report has no {what}")
    results = [load(path, what) for path in found]
    for path, result in zip(found[1:], results[1:]):
        difference = disagreement(results[0], result, relative, absolute)
        if difference:
            raise ReportError(f"{path}: {difference} differs from {found[0]}, so the {what} is not known")
    cost = {key: sum(result[key] for result in results) for key in COST_KEYS if key in results[0]}
    return {**results[0], **cost, "runs_by_signoff": len(results)}, found[0]


def disagreement(first, second, relative, absolute, where=""):
    """Where two results differ, or None; numbers within the relative tolerance agree."""
    if isinstance(first, dict) and isinstance(second, dict):
        for key in sorted(set(first) | set(second)):
            if key in COST_KEYS or (isinstance(first.get(key), str) and isinstance(second.get(key), str)
                                    and "/" in first[key]):
                continue
            if key not in first or key not in second:
                return f"{where}/{key}"
            found = disagreement(first[key], second[key], relative, absolute, f"{where}/{key}")
            if found:
                return found
        return None
    if isinstance(first, list) and isinstance(second, list):
        if len(first) != len(second):
            return where
        for index, (a, b) in enumerate(zip(first, second)):
            found = disagreement(a, b, relative, absolute, f"{where}[{index}]")
            if found:
                return found
        return None
    if isinstance(first, (int, float)) and isinstance(second, (int, float)) and not isinstance(first, bool):
        close = abs(first - second) <= max(relative * max(abs(first), abs(second)), absolute)
        return None if close else where
    return None if first == second else where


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
