#!/bin/sh
# Regenerates the Magic extraction of met1_l100_s0p14 beside this script, with
# magic/pair.tcl as the wires stage draws it (python3 -m drive_couple wires).
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT

cd "$root"
python3 - "$run" <<'PY'
import sys
from drive_couple import kit
from drive_couple.wires import extraction, sweep

structure = sweep.load_sweep().by_name()["met1_l100_s0p14"]
rcfile = kit.kit_paths().pdk / "libs.tech" / "magic" / "sky130A.magicrc"
extraction.extract_structure(structure, f"{sys.argv[1]}/{structure.name}", rcfile)
PY
cp "$run/met1_l100_s0p14/met1_l100_s0p14.spice" "$here/met1_l100_s0p14.spice"
