#!/usr/bin/env bash
# DRC and LVS of square arrays of the pixel, with wall time and peak memory, in a scratch clone
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=$(mktemp -d)
git clone -q "$root" "$scratch/proj"
cp -r "$root/../shared" "$scratch/shared"
cd "$scratch/proj"
make install > /dev/null

sizes=("$@")
[ ${#sizes[@]} -gt 0 ] || sizes=(4 8 16)
for n in "${sizes[@]}"; do
    .venv/bin/python "$here/config.py" "$n" > "signoff/scale$n.toml"
    make layout ARRAY_SIZE="${n}x${n}" > /dev/null
    .venv/bin/rowsa array "${n}x${n}" -o "cells/pixel_array${n}x${n}.spice" --tcl /dev/null > /dev/null
    /usr/bin/time -v signoff run "signoff/scale$n.toml" --only drc,lvs > "run$n.log" 2> "time$n.log"
    echo "${n}x${n}: $(grep -E '^(PASS|FAIL)' "run$n.log" | tr -s ' ' | paste -sd ';')"
    grep -E 'Elapsed|Maximum resident' "time$n.log"
done
echo "logs in $scratch/proj"
