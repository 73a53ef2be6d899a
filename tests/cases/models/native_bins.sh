#!/usr/bin/env bash
# Which native finger sizes each kit model library takes: one ngspice .op per size and library.
# Prints 'LIBRARY W L: runs' or 'LIBRARY W L: no model' (ngspice's 'could not find a valid modelname').
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for lib in combined ngspice; do
  for wl in 0.42/0.5 0.43/0.5 0.42/0.55 1/0.6 1/0.7 2/0.5 10/0.5 10/0.6 0.42/0.8 4/0.8; do
    w=${wl%/*} l=${wl#*/}
    sed "s|@W@|$w|g; s|@L@|$l|g; s|@LIB@|$PDK_ROOT/sky130A/libs.tech/$lib/sky130.lib.spice|g" \
      "$here/native_bin.sp" > "$work/t.sp"
    status=0
    out=$(cd "$work" && OMP_NUM_THREADS=1 ngspice -b t.sp 2>&1) || status=$?  # ngspice exits 1 on a missing model
    if [ $status -eq 0 ] && grep -q "i(vd) =" <<<"$out"; then r=runs
    elif grep -q "could not find a valid modelname" <<<"$out"; then r="no model"
    else echo "$lib $w $l: unreadable ngspice output" >&2; exit 1; fi
    echo "$lib $w $l: $r"
  done
done
