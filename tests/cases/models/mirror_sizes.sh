#!/usr/bin/env bash
# Ratio error of a 1:4 n mirror against W and L at 10 uA in, output at 0.75 V: one ngspice .op a size.
# Prints 'W L: vgs = V error_pct = E'.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for w in 1 2 4; do
  for l in 0.5 1 2 4; do
    sed "s|@W@|$w|g; s|@L@|$l|g; s|@LIB@|$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|g" \
      "$here/mirror_size.sp" > "$work/t.sp"
    out=$(cd "$work" && OMP_NUM_THREADS=1 ngspice -b t.sp 2>&1)
    line=$(grep "^vgs = " <<<"$out") || { echo "$w $l: unreadable ngspice output" >&2; exit 1; }
    echo "$w $l: $line"
  done
done
