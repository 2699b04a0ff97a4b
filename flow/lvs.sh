#!/usr/bin/env bash
# LVS of the routed block: Magic's flat extraction of the merged GDS against the
# routed netlist (OpenROAD write_verilog -include_pwr_gnd) turned into SPICE with the
# cells' netlists/*.spice (flow/v2spice.py).
#   flow/lvs.sh GDS TOP NETLIST.v WORKDIR NAME
# Prints one line "PASS lvs-block NAME: ..." or "FAIL lvs-block NAME: why".  netgen
# exits 0 whatever the result: the verdict is "Final result: Circuits match uniquely."
# with no property errors, and the same port names on both sides.
set -u
gds=$1; top=$2; vnet=$3; work=$4; name=$5
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 lvs-block $name${2:+: $2}"; exit 0; }
[ -f "$gds" ] || say FAIL "no layout $gds"
[ -f "$vnet" ] || say FAIL "no netlist $vnet"
for t in magic netgen python3; do command -v $t >/dev/null || say FAIL "$t is not on PATH"; done
mkdir -p "$work"; work=$(cd "$work" && pwd)
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
lay=$work/$name.ext.spice; sch=$work/$name.sch.spice; out=$work/$name.lvs.out
rm -f "$lay" "$sch" "$out"
python3 "$root/flow/v2spice.py" "$vnet" "$root/netlists" "$sch" > "$work/$name.v2spice.log" 2>&1 \
  || say FAIL "$(tail -1 "$work/$name.v2spice.log")"
VB_GDS=$gds VB_TOP=$top VB_OUT=$lay \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$root/flow/extract.tcl" > "$work/$name.extract.log" 2>&1 </dev/null
[ -s "$lay" ] || say FAIL "extraction failed (see $work/$name.extract.log)"
ports() { awk -v t="$2" 'toupper($1)==".SUBCKT" && $2==t {s=1; for(i=3;i<=NF;i++) print $i; next}
                         s && $1=="+" {for(i=2;i<=NF;i++) print $i; next} {s=0}' "$1" | grep -v = | sort | tr '\n' ' '; }
pl=$(ports "$lay" "${top}_flat"); ps=$(ports "$sch" "$top")
[ -n "$ps" ] || say FAIL "schematic has no .subckt $top"
[ "$pl" = "$ps" ] || say FAIL "ports differ: layout [$pl] schematic [$ps]"
(cd "$work" && netgen -batch lvs "$lay ${top}_flat" "$sch $top" \
   "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$out" > "$work/$name.netgen.log" 2>&1 </dev/null)
[ -s "$out" ] || say FAIL "netgen wrote no report (see $work/$name.netgen.log)"
grep -qi "property errors" "$out" && say FAIL "property errors (see $out)"
grep -q "^Final result: Circuits match uniquely\.$" "$out" || \
  say FAIL "$(grep -m1 '^Final result' "$out" || echo 'no final result') (see $out)"
nd=$(awk '/^Number of devices:/ {print $4; exit}' "$out")
say PASS "circuits match uniquely, $nd devices after parallel merge"
