#!/bin/sh
# Generates rc_tran.raw and rc_ac.raw beside this script from rc_tran.sp and rc_ac.sp.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT

printf 'set num_threads=1\nset filetype=binary\n' > "$run/.spiceinit"
cd "$run"
for deck in rc_tran rc_ac; do
    ngspice -b -r "$here/$deck.raw" "$here/$deck.sp" > "$run/$deck.log" 2>&1 || {
        cat "$run/$deck.log" >&2
        exit 1
    }
done
