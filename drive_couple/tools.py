import os
import re
import shutil
import signal
import subprocess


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
