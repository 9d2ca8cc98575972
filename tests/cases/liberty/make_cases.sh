#!/bin/sh
# Writes the characterized tables of inv_2 at 25 C that tests/test_timing_library.py
# stands in for a library that leaves inv_2 out. Needs build/extracted (make extract).
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT

cd "$root"
python3 -m drive_couple characterize --only-cell sky130_fd_sc_hd__inv_2 --only-corner tt_025C_1v80 \
    --out "$run" --workers 2 > /dev/null
python3 - "$run/tt_025C_1v80/sky130_fd_sc_hd__inv_2.json" "$here/sky130_fd_sc_hd__inv_2.tt_025C_1v80.json" <<'PY'
import json
import sys

cell = json.load(open(sys.argv[1]))
cell = {"generated_by": "tests/cases/liberty/make_cases.sh from python3 -m drive_couple characterize; do not edit",
        **cell}
open(sys.argv[2], "w").write(json.dumps(cell, indent=1) + "\n")
PY
