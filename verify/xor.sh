#!/usr/bin/env bash
# No cell is a copy of a kit cell (verify/xor_kit.py: device layers against every hd cell).
#   verify/xor.sh GDSDIR OUT.md "CELLS" [NAME]
set -u
gdsdir=$1; out=$2; cells=$3; name=${4:-library}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
say() { echo "$1 xor $name${2:+: $2}"; exit 0; }
mkdir -p "$(dirname "$out")"; rm -f "$out"
klayout -b -r "$root/verify/xor_kit.py" -rd gdsdir="$gdsdir" -rd cells="$cells" -rd kit="$kit" \
  -rd out="$out" > "$out.log" 2>&1 </dev/null
[ -s "$out" ] || say FAIL "xor_kit.py wrote no report ($(tail -1 "$out.log"))"
eq=$(sed -n 's/^equal to a kit cell: //p' "$out")
[ "$eq" = none ] || say FAIL "equal to a kit cell: $eq"
say PASS "no cell's diff, tap and poly equal to a kit cell's ($(awk '/^\| / {n++} END {print n-1}' "$out") cells)"
