import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

LEDGER = Path("build/steps.json")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    ledger_path = LEDGER
    if arguments[:1] == ["--ledger"] and len(arguments) > 1:
        ledger_path, arguments = Path(arguments[1]), arguments[2:]
    if len(arguments) < 3 or arguments[1] != "--":
        print("usage: python3 -m drive_couple.steps [--ledger PATH] NAME -- COMMAND ...")
        return 2
    name, command = arguments[0], arguments[2:]
    started, cpu = time.monotonic(), children_cpu()
    code = subprocess.run(command).returncode
    entry = {
        "step": name, "exit": code, "wall_seconds": round(time.monotonic() - started, 2),
        "cpu_seconds": round(children_cpu() - cpu, 2), "cores": len(os.sched_getaffinity(0)),
    }
    ledger_path.parent.mkdir(parents=True, exist_ok=True)
    ledger = json.loads(ledger_path.read_text()) if ledger_path.exists() else []
    ledger = [row for row in ledger if row["step"] != name] + [entry]
    ledger_path.write_text(json.dumps(ledger, indent=1))
    return code


if __name__ == "__main__":
    sys.exit(main())
