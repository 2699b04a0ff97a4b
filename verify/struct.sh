#!/usr/bin/env bash
# Test-structure macros (tcl/vb/macro.tcl, ring.tcl, chain.tcl): build and check one.
#   verify/struct.sh build NAME BUILD "CMD"   run the generator call CMD (tcl/structures.tcl)
#                                            into BUILD/struct/NAME/
#   verify/struct.sh lvs NAME BUILD           flat extraction (verify/struct_extract.tcl)
#                                            against NAME.ref.spice, the reference netlist
#                                            the generator wrote from its connection list
#                                            (with netlists/*.spice); a biased macro also
#                                            needs every nfet body on its VNB pin and every
#                                            pfet body on its VPB pin
#   verify/struct.sh damage CASE BUILD        tests/cases/structdamage/CASE.txt: build its
#                                            macro with its damage, run its expected check
#                                            ("# expect: lvs|drc-magic|drc-klayout"); that
#                                            check must fail
# Prints one line "PASS struct-WHAT NAME ..." or "FAIL struct-WHAT NAME: why".
set -u
what=$1; name=$2; b=$3
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 struct-$what $name${2:+: $2}"; exit 0; }
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p "$b"; b=$(cd "$b" && pwd)
case $what in
  build)
    cmd=$4; out=${VB_STRUCT_OUT:-$b/struct}
    mkdir -p "$out"
    rm -rf "$out/$name"
    (cd "$root" && VB_BUILD=$b VB_STRUCT_OUT=$out VB_STRUCT="$cmd" magic -dnull -noconsole -rcfile "$rc" \
       tcl/structures.tcl) > "$out/$name.build.log" 2>&1 </dev/null
    [ -s "$out/$name/$name.gds" ] && [ -s "$out/$name/$name.ref.spice" ] || \
      say FAIL "$(grep -m1 'structures.tcl:' "$out/$name.build.log" || echo "no macro (see $out/$name.build.log)")"
    say PASS "$cmd" ;;
  lvs)
    d=${4:-$b/struct/$name}
    [ -s "$d/$name.mag" ] || say FAIL "no macro $d (build first)"
    w=$d/lvs; rm -rf "$w"; mkdir -p "$w"
    (cd "$root" && VB_DIR=$d VB_NAME=$name VB_MAGDIR=$b/mag VB_MODE=lvs VB_OUT=$w/$name.spice \
       magic -dnull -noconsole -rcfile "$rc" verify/struct_extract.tcl) > "$w/extract.log" 2>&1 </dev/null
    lay=$w/$name.spice
    [ -s "$lay" ] || say FAIL "extraction failed (see $w/extract.log)"
    nd=$(awk 'toupper($1)==".SUBCKT"{s=1;next} toupper($1)==".ENDS"{s=0} s && $1 ~ /^X/' "$lay" | wc -l)
    [ "$nd" -gt 0 ] || say FAIL "the extraction has no devices"
    # a biased macro: its body pins are the last two ports of the reference
    ports=$(awk -v t="$name" 'toupper($1)==".SUBCKT" && $2==t {for(i=3;i<=NF;i++) printf "%s ", $i}' "$d/$name.ref.spice")
    bad=""
    if [ -f "$d/$name.biased" ]; then
      vnb=$(echo $ports | awk '{print $(NF-1)}'); vpb=$(echo $ports | awk '{print $NF}')
      bad=$(awk -v n="$vnb" -v p="$vpb" 'toupper($1)==".SUBCKT"{s=1;next} toupper($1)==".ENDS"{s=0}
               s && $1 ~ /^X/ { m=""; for(i=2;i<=NF;i++) if ($i ~ /^sky130_fd_pr__/) {m=$i; break}
                 if (m ~ /nfet/ && $5 != n) print $1 " " m " body " $5
                 if (m ~ /pfet/ && $5 != p) print $1 " " m " body " $5 }' "$lay")
    fi
    (cd "$w" && netgen -batch lvs "$lay $name" "$d/$name.ref.spice $name" \
       "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.out > netgen.log 2>&1 </dev/null)
    [ -s "$w/lvs.out" ] || say FAIL "netgen wrote no report (see $w/netgen.log)"
    [ -z "$bad" ] || say FAIL "$(echo "$bad" | wc -l) device bodies off the bias pins, e.g. $(echo "$bad" | head -1)"
    grep -qi "property errors" "$w/lvs.out" && say FAIL "property errors (see $w/lvs.out)"
    grep -q "^Final result: Circuits match uniquely\.$" "$w/lvs.out" || \
      say FAIL "$(grep -m1 '^Final result' "$w/lvs.out" || echo 'no final result') (see $w/lvs.out)"
    say PASS "$nd devices${bad:+}$( [ -f "$d/$name.biased" ] && echo ', bodies on the bias pins')" ;;
  damage)
    f=$root/tests/cases/structdamage/$name.txt
    [ -f "$f" ] || say FAIL "no case $f"
    mac=$(sed -n 's/^# macro: *//p' "$f" | head -1)
    cmd=$(sed -n 's/^# call: *//p' "$f" | head -1)
    expect=$(sed -n 's/^# expect: *//p' "$f" | head -1)
    dmg=$(sed -n 's/^damage: *//p' "$f" | head -1)
    [ -n "$mac" ] && [ -n "$cmd" ] && [ -n "$expect" ] && [ -n "$dmg" ] || say FAIL "case lacks '# macro:', '# call:', '# expect:' or 'damage:'"
    out=$b/struct-damage/$name; rm -rf "$out"; mkdir -p "$out"
    r=$(VB_STRUCT_OUT=$out VB_STRUCT_DAMAGE="$dmg" "$0" build "$mac" "$b" "$cmd")
    case $r in PASS*) ;; *) say FAIL "the damaged macro did not build ($r)" ;; esac
    d=$out/$mac
    case $expect in
      lvs) r=$("$0" lvs "$mac" "$b" "$d") ;;
      drc-magic|drc-klayout) r=$("$root/verify/drc.sh" "${expect#drc-}" "$d/$mac.gds" "$mac" "$d/drc" "$mac") ;;
      *) say FAIL "unknown check '$expect'" ;;
    esac
    case $r in
      FAIL*) say PASS "caught by $expect [${r#FAIL }]" ;;
      *) say FAIL "not caught by $expect ($r)" ;;
    esac ;;
  *) say FAIL "unknown step '$what'" ;;
esac
