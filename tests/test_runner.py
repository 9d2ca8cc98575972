import math

import pytest

from drive_couple.spice.runner import Job, Pool, SimulationError, log_failure

GOOD = """drive_couple runner test
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 2n
.save v(a) v(b)
.end
"""
BROKEN = """drive_couple runner test
v1 a 0 1
x1 a 0 nosuchcell
.tran 10p 2n
.end
"""


def final_level(plot):
    return float(plot.vector("v(b)")[-1])


def run(tmp_path, job):
    pool = Pool(tmp_path / "runs", workers=2)
    try:
        return pool.run([job])[0], pool
    finally:
        pool.close()


def test_a_good_deck_runs_in_a_worker_folder(tmp_path):
    outcome, pool = run(tmp_path, Job("good", "rc point", lambda attempt: GOOD, final_level))
    # a 1 ns ramp into a 1 ns RC, 1 ns after the ramp ends
    assert outcome.value == pytest.approx(1 - (math.e - 1) * math.exp(-2), abs=0.002)
    assert outcome.retries == [] and outcome.attempt == 0 and outcome.seconds > 0
    assert (tmp_path / "runs" / "worker0" / "good.sp").is_file()
    assert "set num_threads=1" in (tmp_path / "runs" / "worker0" / ".spiceinit").read_text()
    assert pool.runs == 1


def test_failed_deck_names_the_deck_and_the_point(tmp_path):
    with pytest.raises(SimulationError) as caught:
        run(tmp_path, Job("broken", "cell x at slew 0.1 ns", lambda attempt: BROKEN, final_level))
    assert "broken.sp" in str(caught.value) and "cell x at slew 0.1 ns" in str(caught.value)


def test_retry_is_recorded(tmp_path):
    outcome, pool = run(tmp_path, Job("retry", "rc point", lambda attempt: BROKEN if attempt == 0 else GOOD,
                                      final_level))
    assert outcome.attempt == 1 and len(outcome.retries) == 1
    assert "retry.sp" in outcome.retries[0]["error"]
    assert pool.retries and pool.retries[0]["job"] == "retry"


def test_measurement_error_fails_after_the_retry(tmp_path):
    def missing(plot):
        return plot.vector("v(nowhere)")
    with pytest.raises(SimulationError, match="nowhere"):
        run(tmp_path, Job("missing", "rc point", lambda attempt: GOOD, missing))


def test_repeated_job_names_fail(tmp_path):
    pool = Pool(tmp_path / "runs", workers=1)
    job = Job("same", "rc point", lambda attempt: GOOD, final_level)
    with pytest.raises(SimulationError, match="repeat"):
        pool.run([job, job])
    pool.close()


@pytest.mark.parametrize("text", [
    "Error: unknown subckt: x1 a 0 nosuchcell", "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "tran simulation(s) aborted",
])
def test_log_failures_are_seen(text):
    assert log_failure("Circuit: x\n" + text + "\n")


def test_clean_log_passes():
    assert log_failure("Circuit: drive_couple runner test\nNo. of Data Rows : 210\n") is None


def test_progress_prints_a_line_as_each_job_ends(tmp_path, capsys):
    pool = Pool(tmp_path / "runs", workers=1, progress="characterize")
    try:
        pool.run([Job("one", "rc point", lambda attempt: GOOD, final_level)])
        pool.run([Job("two", "rc point", lambda attempt: GOOD, final_level),
                  Job("three", "rc point", lambda attempt: GOOD, final_level)])
    finally:
        pool.close()
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(" deck groups")[0] for line in lines] == [
        "characterize: 1 of 1", "characterize: 2 of 3", "characterize: 3 of 3"]
    assert all(line.endswith("core-minutes of ngspice so far") for line in lines)


def test_no_progress_lines_without_a_label(tmp_path, capsys):
    run(tmp_path, Job("quiet", "rc point", lambda attempt: GOOD, final_level))
    assert capsys.readouterr().err == ""
