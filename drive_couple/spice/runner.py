import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Callable

from drive_couple.spice.raw import RawFileError, read_single

SEED = 1
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set filetype=binary
set rndseed={seed}
"""

# ngspice can exit 0 after a failed analysis, so the log is read as well
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"singular matrix",
        r"gmin stepping failed",
        r"source stepping failed",
        r"no convergence",
        r"unknown subckt",
        r"could not find a valid modelname",
    )
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Job:
    name: str  # file stem, unique within a run
    point: str  # what the run is, for messages
    deck: Callable[[int], str]  # deck text for an attempt: 0 first, 1 the retry
    measure: Callable[[Any], Any]  # reads the plot, returns figures
    attempts: int = 2
    writes_raw: bool = False  # a .control block writes {name}.raw itself, where ngspice's -r would delete it


@dataclass
class Session:
    """Parts that share one ngspice run and its circuit. Each part writes its own raw file between
    two markers in the log, and a part that fails or whose measurement fails is run again alone."""
    name: str  # file stem, unique within a run
    point: str
    deck: Callable[[], str]
    parts: list  # Part of each transient, in the order the deck runs them
    measure: Callable[[int, Any], Any]  # part number and its plot -> figures
    retry: Callable[[int], Job]  # the part alone, as a job of its own


@dataclass
class Part:
    point: str
    raw: str  # file name that the deck writes


@dataclass
class Outcome:
    job: str
    point: str
    value: Any
    attempt: int
    retries: list = field(default_factory=list)
    seconds: float = 0.0  # ngspice CPU time, user plus system
    processes: int = 1  # ngspice runs behind the value, retries included


# A part's end mark may carry the stop that its transient aimed for, and the plot must reach it
PART_MARK = re.compile(r"drive_couple part (\d+) (begin|end)(?:[ \t]+(\S+))?")


def part_marks(number, stop=None):
    """ngspice lines around a part; stop names the vector that holds its transient's stop time."""
    return (f"echo drive_couple part {number} begin",
            f"echo drive_couple part {number} end" + (f" $&{stop}" if stop else ""))


def run_folder(stage_dir, worker):
    folder = Path(stage_dir) / f"worker{worker}"
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT.format(seed=SEED))
    return folder


def log_failure(log_text):
    for line in log_text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                return line.strip()
    return None


def ngspice(deck_path, log_path, raw_name=None, in_order=False):
    """Exit code and CPU seconds of one batch run of a deck in its own folder. In order, neither
    output stream is buffered, so that errors land in the log where they happened."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            (["stdbuf", "-o0", "-e0"] if in_order else [])
            + ["ngspice", "-b"] + (["-r", raw_name] if raw_name else []) + [deck_path.name],
            cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
        # wait4 gives this child's own CPU time, which os.times cannot across threads
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def simulate(job, folder, attempt):
    deck_path = folder / f"{job.name}.sp"
    raw_path = folder / f"{job.name}.raw"
    log_path = folder / f"{job.name}.log"
    deck_path.write_text(job.deck(attempt))
    if raw_path.exists():
        raw_path.unlink()
    code, cpu = ngspice(deck_path, log_path, None if job.writes_raw else raw_path.name)
    failure = log_failure(log_path.read_text(errors="replace"))
    if code != 0 and failure is None:
        failure = f"ngspice exit code {code}"
    if failure is None and not raw_path.exists():
        failure = "no raw file written"
    if failure is not None:
        raise SimulationError(f"{deck_path}: {job.point}: {failure}")
    try:
        plot = read_single(raw_path)
    except RawFileError as error:
        raise SimulationError(f"{deck_path}: {job.point}: {error}") from error
    return plot, cpu


def execute(job, folder):
    retries = []
    cpu_total = 0.0
    for attempt in range(job.attempts):
        try:
            plot, cpu = simulate(job, folder, attempt)
            cpu_total += cpu
            value = job.measure(plot)
            return Outcome(job.name, job.point, value, attempt, retries, cpu_total, attempt + 1)
        except (SimulationError, ValueError) as error:
            message = str(error)
            if not message.startswith(str(folder)):
                message = f"{folder / (job.name + '.sp')}: {job.point}: {message}"
            if attempt + 1 == job.attempts:
                raise SimulationError(message) from error
            retries.append({"attempt": attempt, "error": message})


def split_parts(log_text, count):
    """Log text and stop of each part between its two marks, and the text outside every part."""
    sections, outside, begun, last = {}, [], {}, 0
    for match in PART_MARK.finditer(log_text):
        number, side, stop = int(match.group(1)), match.group(2), match.group(3)
        if side == "begin":
            outside.append(log_text[last:match.start()])
            begun[number] = match.end()
            last = match.end()
        elif number in begun:
            sections[number] = (log_text[begun.pop(number):match.start()], stop)
            last = match.end()
    # text after a part that began and never ended, or around an end mark without its
    # beginning, counts as outside every part, so an error there fails the session
    outside.append(log_text[last:])
    return {number: section for number, section in sections.items() if number < count}, "".join(outside)


def reached(plot, stop_text):
    """A transient that stopped early, for a failure that left no line in the log."""
    if stop_text is None:
        return
    try:
        stop = float(stop_text)
    except ValueError:
        raise SimulationError(f"the stop {stop_text!r} at the end mark is not a number") from None
    last = float(plot.vector("time")[-1])
    if not math.isfinite(stop) or abs(last - stop) > 1e-9 * abs(stop):
        raise SimulationError(f"the transient ends at {last:.6g} s, not at its stop {stop_text} s")


def execute_session(session, folder):
    deck_path = folder / f"{session.name}.sp"
    log_path = folder / f"{session.name}.log"
    deck_path.write_text(session.deck())
    for part in session.parts:
        (folder / part.raw).unlink(missing_ok=True)
    code, cpu = ngspice(deck_path, log_path, in_order=True)
    text = log_path.read_text(errors="replace")
    sections, outside = split_parts(text, len(session.parts))
    failure = log_failure(outside)
    if code != 0 and failure is None:
        failure = f"ngspice exit code {code}"
    if failure is not None:
        raise SimulationError(f"{deck_path}: {session.point}: {failure}")

    values, retries, processes = [], [], 1
    for number, part in enumerate(session.parts):
        try:
            if number not in sections:
                raise SimulationError("the log holds no whole section for this part")
            text, stop = sections[number]
            failure = log_failure(text)
            if failure is not None:
                raise SimulationError(failure)
            raw_path = folder / part.raw
            if not raw_path.exists():
                raise SimulationError(f"no raw file {part.raw} written")
            plot = read_single(raw_path)
            reached(plot, stop)
            values.append(session.measure(number, plot))
        except (SimulationError, ValueError) as error:
            retries.append({"part": number, "error": f"{deck_path}: {part.point}: {error}"})
            outcome = execute(session.retry(number), folder)
            cpu += outcome.seconds
            processes += outcome.processes
            retries += outcome.retries
            values.append(outcome.value)
    return Outcome(session.name, session.point, values, 0, retries, cpu, processes)


class Pool:
    """Runs jobs over a fixed set of workers, each with its own run folder. Callers may share it."""

    def __init__(self, stage_dir, workers=None, progress=None):
        self.stage_dir = Path(stage_dir)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.progress = progress  # a label: one line on standard error as each job ends
        self.submitted = self.finished = 0
        self.finished_cpu = 0.0
        self.local = threading.local()
        self.counter = 0
        self.lock = threading.Lock()
        self.executor = ThreadPoolExecutor(max_workers=self.workers)
        self.cpu = 0.0
        self.runs = 0
        self.processes = 0
        self.sessions = 0
        self.retries = []

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                worker = self.counter
                self.counter += 1
            self.local.folder = run_folder(self.stage_dir, worker)
        return self.local.folder

    def run(self, jobs):
        jobs = list(jobs)
        names = [job.name for job in jobs]
        if len(set(names)) != len(names):
            raise SimulationError(f"{self.stage_dir}: job names repeat")
        with self.lock:
            self.submitted += len(jobs)
        futures = [self.executor.submit(lambda job=job: self.report(run_one(job, self.folder()))) for job in jobs]
        outcomes = [future.result() for future in futures]
        with self.lock:
            self.cpu += sum(outcome.seconds for outcome in outcomes)
            self.runs += len(outcomes)
            self.processes += sum(outcome.processes for outcome in outcomes)
            self.sessions += sum(isinstance(job, Session) for job in jobs)
            self.retries += [{"job": o.job, "point": o.point, "retries": o.retries} for o in outcomes if o.retries]
        return outcomes

    def report(self, outcome):
        with self.lock:
            self.finished += 1
            self.finished_cpu += outcome.seconds
            if self.progress:
                # the total grows as callers hand in more jobs, as a refinement round does
                print(f"{self.progress}: {self.finished} of {self.submitted} deck groups done, "
                      f"{self.finished_cpu / 60:.1f} core-minutes of ngspice so far", file=sys.stderr, flush=True)
        return outcome

    def close(self):
        self.executor.shutdown(wait=True)


def run_one(job, folder):
    return execute_session(job, folder) if isinstance(job, Session) else execute(job, folder)


def clean(stage_dir):
    if Path(stage_dir).exists():
        shutil.rmtree(stage_dir)
