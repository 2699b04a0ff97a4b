#!/usr/bin/env bash
# LVS of one cell: Magic extraction of the layout against the schematic (source, not derived from the layout).
#   verify/lvs.sh CELL MAGDIR WORKDIR [SCHEMATIC]   (default netlists/CELL.spice)
# Prints one line "PASS lvs CELL" or "FAIL lvs CELL: why".  netgen exits 0 whatever
# the result, so the verdict is read from its report: "Final result: Circuits match
# uniquely.", no property errors, the same port names on both sides, and the
# schematic's .subckt line in the stated order (verify/portorder.py): netgen matches pins
# by name, a SPICE user by position.
set -u
cell=$1; magdir=$2; work=$3
root=$(cd "$(dirname "$0")/.." && pwd)
top=vb__$cell
sch=${4:-$root/netlists/$cell.spice}
say() { echo "$1 lvs $cell${2:+: $2}"; exit 0; }
[ -f "$sch" ] || say FAIL "no schematic $sch"
sch=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")     # netgen runs in WORKDIR
mkdir -p "$work"
rm -f "$work/$top.spice" "$work/lvs.out"
VB_MAGDIR=$magdir VB_TOP=$top VB_OUT=$work/$top.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$root/verify/extract.tcl" > "$work/extract.log" 2>&1 </dev/null
[ -s "$work/$top.spice" ] || say FAIL "extraction failed (see $work/extract.log)"
ports() { awk -v t="$2" 'toupper($1)==".SUBCKT" && $2==t {for(i=3;i<=NF;i++) if ($i !~ /=/) print $i}' "$1" | sort | tr '\n' ' '; }
devs() { awk 'toupper($1)==".SUBCKT"{s=1;next} toupper($1)==".ENDS"{s=0} s && $1 ~ /^[XxMmRrCcDdQq]/' "$1" | wc -l; }
pl=$(ports "$work/$top.spice" "$top"); ps=$(ports "$sch" "$top")
[ -n "$ps" ] || say FAIL "schematic has no .subckt $top"
[ "$pl" = "$ps" ] || say FAIL "ports differ: layout [$pl] schematic [$ps]"
po=$(awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {for(i=3;i<=NF;i++) if ($i !~ /=/) printf "%s%s", (i>3?" ":""), $i; exit}' "$sch")
want=$(python3 "$root/verify/portorder.py" "$cell" $po 2>&1) || say FAIL "$want"
[ "$po" = "$want" ] || say FAIL "port order: schematic [$po], stated order [$want]"
# A cell with no devices (tap, fill): netgen will not compare it.  Its check is that
# the layout has no devices either and every port is a net of its own (a short between
# two ports would merge them into one port above).
if [ "$(devs "$sch")" -eq 0 ]; then
  nl=$(devs "$work/$top.spice")
  [ "$nl" -eq 0 ] || say FAIL "schematic has no devices, layout has $nl"
  say PASS
fi
(cd "$work" && netgen -batch lvs "$top.spice $top" "$sch $top" \
   "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.out > netgen.log 2>&1 </dev/null)
[ -s "$work/lvs.out" ] || say FAIL "netgen wrote no report (see $work/netgen.log)"
grep -qi "property errors" "$work/lvs.out" && say FAIL "property errors (see $work/lvs.out)"
grep -q "^Final result: Circuits match uniquely\.$" "$work/lvs.out" || \
  say FAIL "$(grep -m1 '^Final result' "$work/lvs.out" || echo 'no final result') (see $work/lvs.out)"
say PASS
