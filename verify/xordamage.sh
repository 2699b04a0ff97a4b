#!/usr/bin/env bash
# A kit cell's device layout traced into a copy of the library must be found by the copy
# check, naming the traced cells and their kit cells; a case that expects "none" sits just
# inside the limit (not equal) and must pass.
#   verify/xordamage.sh KIT.gds CASE GDSDIR "CELLS"    (tests/cases/xordamage/CASE.txt, verify/xor_trace.py)
set -u
kit=$1; case_=$2; gdsdir=$3; cells=$4
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 xordamage $case_${2:+: $2}"; exit 0; }
f=$root/tests/cases/xordamage/$case_.txt
[ -f "$f" ] || say FAIL "no case $f"
expect=$(sed -n 's/^expect: *//p' "$f" | head -1)
[ -n "$expect" ] || say FAIL "case lacks 'expect:'"
d=$root/${VB_BUILD:-build}/xordamage/$case_; rm -rf "$d"; mkdir -p "$d"
klayout -b -r "$root/verify/xor_trace.py" -rd gdsdir="$gdsdir" -rd cells="$cells" -rd kit="$kit" \
  -rd case="$f" -rd outdir="$d/gds" > "$d/trace.log" 2>&1 </dev/null \
  || say FAIL "the damaged copy was not made ($(tail -1 "$d/trace.log"))"
folder=$(cd "$d/gds" && ls vb__*.gds | sed 's/^vb__//; s/\.gds$//' | tr '\n' ' ')
r=$("$root/verify/xor.sh" "$kit" "$d/gds" "$d/kit_xor.md" "$folder" "$case_")
[ -s "$d/kit_xor.md" ] || say FAIL "no verdict ($r)"
# "inv_1 (sky130_fd_sc_hd__inv_1, as drawn), ..." -> "inv_1=sky130_fd_sc_hd__inv_1 ..."
found=$(sed -n 's/^equal to a kit cell: //p' "$d/kit_xor.md" | sed 's/ (\([^,]*\), [^)]*)/=\1/g; s/,//g' | tr ' ' '\n' | sort | xargs)
want=$(echo "$expect" | tr ' ' '\n' | sort | xargs)
if [ "$want" = none ]; then
  near=$(awk -F' *[|] *' '$5 ~ /^[0-9.]+$/ {print $5, $2, $3}' "$d/kit_xor.md" | sort -g | head -1)
  case $r in PASS*) set -- $near; say PASS "just inside: $2 $1 um2 from $3, not equal; the check passes" ;; esac
  say FAIL "expected no copy, got: $found"
fi
case $r in
  FAIL*) [ "$found" = "$want" ] && say PASS "caught by xor [equal: $found]" || say FAIL "caught the wrong cells: $found, expected $want" ;;
  *) say FAIL "not caught ($r)" ;;
esac
