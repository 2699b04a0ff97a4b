#!/usr/bin/env bash
# A deliberate bug in a check (tests/fixtures/checkbugs/PATCH.patch, applied to a copy of
# char/ in the build folder, never to the product) must let a damage case through that
# the product's check catches: the case is then shown to test that limit.
#   char/checkbugs.sh PATCH CASE LIB CORNER BUILD
# CASE: a tests/cases/libdamage/ case the product's char/resim.py must catch (its verdict
# PASS); run by the patched copy, its verdict must be FAIL.
set -u
patch_=$1; case_=$2; lib=$3; corner=$4; build=$5
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$case_" .txt)
say() { echo "$1 checkbugs $patch_ $name${2:+: $2}"; exit 0; }
p=$root/tests/fixtures/checkbugs/$patch_.patch
[ -f "$p" ] || say FAIL "no patch $p"
[ -f "$case_" ] || say FAIL "no case $case_"
b=$(cd "$build" && pwd)
d=$b/checkbugs/$patch_/$name
rm -rf "$d"; mkdir -p "$d/src/sim"
# what the check reads: char/, and sim/sim.py (its runner) with sim.cfg (not sim/'s
# committed decks: every deck folder of the build has its .spiceinit)
cp -r "$root/char" "$d/src/"
cp "$root/sim/sim.py" "$root/sim/sim.cfg" "$d/src/sim/"
(cd "$d/src" && patch -s -p1 < "$p") > "$d/patch.log" 2>&1 || say FAIL "the patch does not apply (see $d/patch.log)"
cmp -s "$d/src/char/resim.py" "$root/char/resim.py" && say FAIL "the patch changed nothing"
r=$(python3 "$d/src/char/resim.py" --damage "$case_" "$lib" "$corner" "$b" "$d/work" | tail -1)
case $r in
  FAIL*) say PASS "the patched check lets it through [${r#FAIL libdamage $name: }]" ;;
  *) say FAIL "the patched check still catches it [$r]" ;;
esac
