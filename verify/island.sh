#!/usr/bin/env bash
# Body-bias islands (docs/bias.md): build one test island and check it.
#   verify/island.sh build NAME MAGDIR WORK   layout WORK/NAME.gds (top NAME_hier) and the
#                                             flat extraction WORK/NAME.spice (verify/island.tcl)
#   verify/island.sh lvs NAME WORK            netgen: WORK/NAME.spice against the
#                                             schematic tests/cases/bias/NAME.spice
#                                             (with the netlists/ of the cells it uses),
#                                             and every extracted nfet body on VNB, every
#                                             pfet body on VPB
#   verify/island.sh damage CASE BUILD WORK   the damaged cell of tests/cases/damage/CASE.tcl
#                                             (its "# cell:") drawn by tcl/build.tcl, put
#                                             in the island named by its "# island:" line
#                                             with the other cells from BUILD/mag; the
#                                             island's LVS must fail
# The spec is tests/cases/bias/NAME.island.  DRC runs on WORK/NAME.gds with verify/drc.sh.
# Prints one line "PASS island-CHECK NAME" or "FAIL island-CHECK NAME: why".
set -u
what=$1; name=$2
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 island-$what $name${2:+: $2}"; exit 0; }
if [ "$what" = damage ]; then
  f=$root/tests/cases/damage/$name.tcl
  [ -f "$f" ] || say FAIL "no case $f"
  cell=$(sed -n 's/^# cell: *//p' "$f" | head -1)
  isl=$(sed -n 's/^# island: *//p' "$f" | head -1)
  [ -n "$cell" ] && [ -n "$isl" ] || say FAIL "case lacks '# cell:' or '# island:'"
  b=$3; work=$4
  [ -d "$b/mag" ] || say FAIL "no built cells in $b/mag"
  b=$(cd "$b" && pwd)
  rm -rf "$work"; mkdir -p "$work/mag"; work=$(cd "$work" && pwd)
  case $work in "$root"/*) ;; *) say FAIL "WORK must be inside the repository ($work)" ;; esac
  # tcl/build.tcl draws it under VB_BUILD/damage/CASE (VB_BUILD relative to the root).
  rel=${work#$root/}
  (cd "$root" && VB_BUILD=$rel/draw VB_CELLS=$cell VB_DAMAGE=$name magic -dnull -noconsole \
     -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tcl/build.tcl) > "$work/draw.log" 2>&1 </dev/null \
     || say FAIL "the damaged copy did not build (see $work/draw.log)"
  dm=$work/draw/damage/$name/mag/vb__$cell.mag
  [ -f "$dm" ] || say FAIL "no damaged layout $dm"
  cp "$b"/mag/*.mag "$work/mag/"
  cp "$dm" "$work/mag/"
  r=$("$0" build "$isl" "$work/mag" "$work/island")
  case $r in PASS*) ;; *) say FAIL "island $isl did not build with the damaged $cell ($r)" ;; esac
  r=$("$0" lvs "$isl" "$work/island")
  case $r in
    FAIL*) say PASS "caught by island LVS of $isl [${r#FAIL island-lvs $isl: }]" ;;
    *) say FAIL "not caught: $r" ;;
  esac
fi
spec=$root/tests/cases/bias/$name.island
[ -f "$spec" ] || say FAIL "no spec $spec"
case $what in
  build)
    magdir=$3; work=$4
    mkdir -p "$work"; work=$(cd "$work" && pwd)
    rm -f "$work/$name.gds" "$work/$name.spice"
    (cd "$root" && VB_MAGDIR=$magdir VB_SPEC=$spec VB_OUT=$work magic -dnull -noconsole \
       -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" verify/island.tcl) \
       > "$work/$name.build.log" 2>&1 </dev/null
    [ -s "$work/$name.gds" ] && [ -s "$work/$name.spice" ] || \
      say FAIL "$(grep -m1 'island.tcl:' "$work/$name.build.log" || echo "no layout (see $work/$name.build.log)")"
    say PASS ;;
  lvs)
    work=$3
    [ -d "$work" ] || say FAIL "no folder $work (build first)"
    work=$(cd "$work" && pwd)
    lay=$work/$name.spice
    [ -s "$lay" ] || say FAIL "no extraction $lay (build first)"
    sch=$root/tests/cases/bias/$name.spice
    [ -f "$sch" ] || say FAIL "no schematic tests/cases/bias/$name.spice"
    # The schematic: the cells' own schematics (netlists/), then the island.
    cells=$(sed -n 's/^ *\(upper\|lower\): *//p' "$spec" | tr ' ' '\n' | tr -d '!' | sort -u)
    full=$work/$name.sch.spice
    : > "$full"
    for c in $cells; do
      [ -f "$root/netlists/$c.spice" ] || say FAIL "no schematic netlists/$c.spice"
      cat "$root/netlists/$c.spice" >> "$full"
    done
    cat "$sch" >> "$full"
    # Bodies, read straight from the extraction: 4th node of every device.
    bad=$(awk 'toupper($1)==".SUBCKT"{s=1;next} toupper($1)==".ENDS"{s=0}
               s && $1 ~ /^X/ { m=""; for(i=2;i<=NF;i++) if ($i ~ /^sky130_fd_pr__/) {m=$i; break}
                 if (m ~ /nfet/ && $5 != "VNB") print $1 " " m " body " $5
                 if (m ~ /pfet/ && $5 != "VPB") print $1 " " m " body " $5 }' "$lay")
    nd=$(awk 'toupper($1)==".SUBCKT"{s=1;next} toupper($1)==".ENDS"{s=0} s && $1 ~ /^X/' "$lay" | wc -l)
    [ "$nd" -gt 0 ] || say FAIL "the extraction has no devices"
    [ -z "$bad" ] && echo "$nd devices, every nfet body VNB, every pfet body VPB" > "$work/$name.bodies" \
                  || echo "$bad" > "$work/$name.bodies"
    rm -f "$work/$name.lvs.out"
    (cd "$work" && netgen -batch lvs "$lay $name" "$full $name" \
       "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$name.lvs.out" > "$name.netgen.log" 2>&1 </dev/null)
    out=$work/$name.lvs.out
    [ -s "$out" ] || say FAIL "netgen wrote no report (see $work/$name.netgen.log)"
    [ -z "$bad" ] || say FAIL "$(echo "$bad" | wc -l) device bodies off the bias nets, e.g. $(echo "$bad" | head -1); netgen: $(grep -m1 '^Final result' "$out" || echo 'no final result')"
    grep -qi "property errors" "$out" && say FAIL "property errors (see $out)"
    grep -q "^Final result: Circuits match uniquely\.$" "$out" || \
      say FAIL "$(grep -m1 '^Final result' "$out" || echo 'no final result') (see $out)"
    say PASS "$nd devices, bodies on VNB/VPB" ;;
  *) say FAIL "unknown check '$what'" ;;
esac
