import os
import re
import shutil
import subprocess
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
class Outcome:
    job: str
    point: str
    value: Any
    attempt: int
    retries: list = field(default_factory=list)
    seconds: float = 0.0  # ngspice CPU time, user plus system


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


def simulate(job, folder, attempt):
    deck_path = folder / f"{job.name}.sp"
    raw_path = folder / f"{job.name}.raw"
    log_path = folder / f"{job.name}.log"
    deck_path.write_text(job.deck(attempt))
    if raw_path.exists():
        raw_path.unlink()
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b"] + ([] if job.writes_raw else ["-r", raw_path.name]) + [deck_path.name],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
        # wait4 gives this child's own CPU time, which os.times cannot across threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    failure = log_failure(log_path.read_text(errors="replace"))
    if process.returncode != 0 and failure is None:
        failure = f"ngspice exit code {process.returncode}"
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
            return Outcome(job.name, job.point, value, attempt, retries, cpu_total)
        except (SimulationError, ValueError) as error:
            message = str(error)
            if not message.startswith(str(folder)):
                message = f"{folder / (job.name + '.sp')}: {job.point}: {message}"
            if attempt + 1 == job.attempts:
                raise SimulationError(message) from error
            retries.append({"attempt": attempt, "error": message})


class Pool:
    """Runs jobs over a fixed set of workers, each with its own run folder. Callers may share it."""

    def __init__(self, stage_dir, workers=None):
        self.stage_dir = Path(stage_dir)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.local = threading.local()
        self.counter = 0
        self.lock = threading.Lock()
        self.executor = ThreadPoolExecutor(max_workers=self.workers)
        self.cpu = 0.0
        self.runs = 0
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
        futures = [self.executor.submit(lambda job=job: execute(job, self.folder())) for job in jobs]
        outcomes = [future.result() for future in futures]
        with self.lock:
            self.cpu += sum(outcome.seconds for outcome in outcomes)
            self.runs += len(outcomes)
            self.retries += [{"job": o.job, "point": o.point, "retries": o.retries} for o in outcomes if o.retries]
        return outcomes

    def close(self):
        self.executor.shutdown(wait=True)


def clean(stage_dir):
    if Path(stage_dir).exists():
        shutil.rmtree(stage_dir)
