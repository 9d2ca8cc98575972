import os
import re
import shutil
import signal
import subprocess
from pathlib import Path


class CheckError(RuntimeError):
    pass


def tcl_word(text):
    return re.sub(r"([\\$\[\]{}\";\s])", r"\\\1", text)


def run_tool(command, workdir, seconds, library, environment=None):
    tool = command[0]
    if shutil.which(tool, path=(environment or os.environ).get("PATH")) is None:
        raise CheckError(f"{library}: {tool} not found on PATH")

    # Start the tool in a session of its own and kill the whole group on a
    # time-out, because yosys-abc would otherwise keep the pipe open.
    try:
        process = subprocess.Popen(command, cwd=workdir, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
    except OSError as error:
        raise CheckError(f"{library}: cannot start {tool} ({error})") from error
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CheckError(f"{library}: {tool} timed out after {seconds} s") from None
    return process.returncode, output


# OPENSTA REPORTS

COMPLAINT = re.compile(r"^\s*(?:warning|error)\b", re.IGNORECASE)
SECTION_LINE = re.compile(r"^### (.+)$")


def split_sections(text, sections, error_type):
    """The text of each report that a Tcl script heads with a "### name" line, in the sections
    named; a warning or error line from OpenSTA, text before the first report, an unknown or
    repeated section and a missing one fail."""
    for number, line in enumerate(text.splitlines(), start=1):
        if COMPLAINT.match(line):
            raise error_type(f"OpenSTA complained on line {number}: {line.strip()}")
    found, name = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        heading = SECTION_LINE.match(line)
        if heading:
            name = heading.group(1)
            if name not in sections or name in found:
                raise error_type(f"output line {number}: unexpected section {name!r}")
            found[name] = []
        elif name is None:
            if line.strip():
                raise error_type(f"output line {number} comes before any report: {line!r}")
        else:
            found[name].append(line)
    missing = [name for name in sections if name not in found]
    if missing:
        raise error_type(f"OpenSTA printed no {', '.join(missing)} report")
    return {name: "\n".join(lines) for name, lines in found.items()}


def run_sta(settings, script, folder, stem, seconds, library, error_type):
    """Runs OpenSTA on a Tcl script after setting its variables, (name, Tcl text) pairs, keeps the
    script and its output as STEM.tcl and STEM.log in folder, and returns the output. A tool that
    can't run, a time-out and a non-zero exit fail with error_type."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {value}" for name, value in settings] + [f"source {tcl_word(str(script))}", ""]
    (folder / f"{stem}.tcl").write_text("\n".join(lines))
    try:
        status, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", f"{stem}.tcl"], folder, seconds, library)
    except CheckError as error:
        raise error_type(str(error)) from error
    log = folder / f"{stem}.log"
    log.write_text(output)
    if status != 0:
        complaint = next((line.strip() for line in output.splitlines() if COMPLAINT.match(line)), "no message")
        raise error_type(f"OpenSTA exited with status {status} ({complaint}), see {log}")
    return output


def tcl_list(paths):
    return "[list" + "".join(f" {tcl_word(str(Path(path).resolve()))}" for path in paths) + "]"
