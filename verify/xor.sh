#!/usr/bin/env bash
# No cell is a copy of a kit cell (verify/xor_kit.py: device layers against every hd cell).
#   verify/xor.sh KIT.gds GDSDIR OUT.md "CELLS" [NAME]
set -u
kit=$1; gdsdir=$2; out=$3; cells=$4; name=${5:-library}
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 xor $name${2:+: $2}"; exit 0; }
mkdir -p "$(dirname "$out")"; rm -f "$out"
klayout -b -r "$root/verify/xor_kit.py" -rd gdsdir="$gdsdir" -rd cells="$cells" -rd kit="$kit" \
  -rd out="$out" > "$out.log" 2>&1 </dev/null
[ -s "$out" ] || say FAIL "xor_kit.py wrote no report ($(tail -1 "$out.log"))"
eq=$(sed -n 's/^equal to a kit cell: //p' "$out")
[ "$eq" = none ] || say FAIL "equal to a kit cell: $eq"
say PASS "no cell's diff, tap and poly equal to a kit cell's ($(awk '/^\| / {n++} END {print n-1}' "$out") cells)"
