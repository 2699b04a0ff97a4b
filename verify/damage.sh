#!/usr/bin/env bash
# A damaged copy must be caught.
#   verify/damage.sh CASE      (tests/cases/damage/CASE.tcl)
# The case names its cell ("# cell:") and the checks that must fail on it ("# expect:",
# any of drc-magic drc-klayout margin lvs).  The damaged cell is drawn by tcl/build.tcl with
# VB_DAMAGE=CASE into $VB_BUILD/damage/CASE/ (build/ by default), then each named check runs on it.
# Prints "PASS damage CASE: caught by ..." or "FAIL damage CASE: why".
set -u
case_=$1
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 damage $case_${2:+: $2}"; exit 0; }
f=$root/tests/cases/damage/$case_.tcl
[ -f "$f" ] || say FAIL "no case $f"
cell=$(sed -n 's/^# cell: *//p' "$f" | head -1)
expect=$(sed -n 's/^# expect: *//p' "$f" | head -1)
[ -n "$cell" ] && [ -n "$expect" ] || say FAIL "case lacks '# cell:' or '# expect:'"
b=$root/${VB_BUILD:-build}
d=$b/damage/$case_
rm -rf "$d"; mkdir -p "$d"
(cd "$root" && VB_BUILD=${VB_BUILD:-build} VB_CELLS=$cell VB_DAMAGE=$case_ magic -dnull -noconsole \
   -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tcl/build.tcl) > "$d/build.log" 2>&1 </dev/null \
   || say FAIL "the damaged copy did not build (see $d/build.log)"
[ -f "$d/gds/vb__$cell.gds" ] || say FAIL "no damaged GDS"
caught=()
for chk in $expect; do
  case $chk in
    drc-magic|drc-klayout|margin)
      if [ "$cell" != tap ]; then cp "$b/gds/vb__tap.gds" "$d/gds/"; fi
      klayout -b -r "$root/verify/arrays.py" -rd gdsdir="$d/gds" -rd out="$d/tb" \
        -rd cells="$cell" -rd which=cells > "$d/arrays.log" 2>&1
      if [ "$chk" = margin ]; then
        m=$(sed -n 's/^ *margin *\([0-9.]*\)$/\1/p' "$root/tcl/vb/tech.tcl")
        r=$("$root/verify/margin.sh" "$d/tb/$cell.gds" "tb_$cell" "$m" "$d/drc" "$cell")
      else
        r=$("$root/verify/drc.sh" "${chk#drc-}" "$d/tb/$cell.gds" "tb_$cell" "$d/drc" "$cell")
      fi ;;
    lvs)
      r=$("$root/verify/lvs.sh" "$cell" "$d/mag" "$d/lvs") ;;
    *) say FAIL "unknown check '$chk'" ;;
  esac
  case $r in
    FAIL*) caught+=("$chk [${r#FAIL }]") ;;
    *) say FAIL "not caught by $chk ($r)" ;;
  esac
done
say PASS "caught by $(printf '%s; ' "${caught[@]}")"
