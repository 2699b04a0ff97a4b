#!/usr/bin/env bash
# No cell equal to a kit cell (verify/xor_kit.py).
#   verify/xor.sh GDSDIR OUT.md "CELLS" [KITCELL:ourcell]
# With a plant (the damage test: a kit cell put in place of ours) the check must fail.
set -u
gdsdir=$1; out=$2; cells=$3; plant=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
name=${plant:+plant $plant}; name=${name:-library}
say() { echo "$1 xor $name${2:+: $2}"; exit 0; }
mkdir -p "$(dirname "$out")"; rm -f "$out"
klayout -b -r "$root/verify/xor_kit.py" -rd gdsdir="$gdsdir" -rd cells="$cells" -rd kit="$kit" \
  -rd out="$out" ${plant:+-rd plant="$plant"} > "$out.log" 2>&1 </dev/null
[ -s "$out" ] || say FAIL "xor_kit.py wrote no report ($(tail -1 "$out.log"))"
eq=$(sed -n 's/^equal to a kit cell: //p' "$out")
if [ -z "$plant" ]; then
  [ "$eq" = none ] || say FAIL "equal to a kit cell: $eq"
  say PASS
fi
[ "$eq" = "${plant#*:}" ] && say PASS "the planted kit cell was found equal" || say FAIL "planted kit cell not found ($eq)"
