#!/usr/bin/env bash
# A deliberate characterizer bug (tests/fixtures/libbugs/CASE.patch, applied to a copy of
# what char/char.py reads, in the build folder, never to the product) must make the
# independent Liberty checks fail on the file the patched copy writes.
#   char/libbugs.sh CASE CORNER GROUP BUILD
# The copy characterizes GROUP of CORNER (char/char.py groups) into a scratch build whose
# other groups are the build's own, writes that corner's Liberty, and runs char/resim.py
# (the product's, unpatched) on it: its verdict must be FAIL.
set -u
case_=$1; corner=$2; group=$3; build=$4
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 libbugs $case_${2:+: $2}"; exit 0; }
p=$root/tests/fixtures/libbugs/$case_.patch
[ -f "$p" ] || say FAIL "no patch $p"
b=$(cd "$build" && pwd)
d=$b/libbugs/$case_
rm -rf "$d"; mkdir -p "$d/src/sim" "$d/src/cells" "$d/build/char"
# what the characterizer reads: char/, sim/sim.py (its runner) with sim.cfg, the cell lists
# (not sim/'s committed decks: every deck folder of the build has its .spiceinit)
cp -r "$root/char" "$d/src/"
cp "$root/sim/sim.py" "$root/sim/sim.cfg" "$d/src/sim/"
cp "$root/cells/"*.list "$d/src/cells/"
(cd "$d/src" && patch -s -p1 < "$p") > "$d/patch.log" 2>&1 || say FAIL "the patch does not apply (see $d/patch.log)"
ln -s "$b/pex" "$d/build/pex"; ln -s "$b/lef" "$d/build/lef"
mkdir -p "$d/build/char/$corner"
cp "$b/char/$corner/"*.lib "$b/char/$corner/"*.json "$d/build/char/$corner/" || say FAIL "no characterized $corner in $b/char"
python3 "$d/src/char/char.py" group "$corner" "$group" "$d/build" > "$d/char.log" 2>&1 \
  || say FAIL "the patched characterizer failed (see $d/char.log)"
python3 "$d/src/char/char.py" lib "$corner" "$d/build" "$d/vibiasrings__$corner.lib" >> "$d/char.log" 2>&1 \
  || say FAIL "the patched characterizer wrote no Liberty (see $d/char.log)"
cmp -s "$d/vibiasrings__$corner.lib" "$b/lib/vibiasrings__$corner.lib" && say FAIL "the patch changed nothing in the file"
r=$(python3 "$root/char/resim.py" "$d/vibiasrings__$corner.lib" "$corner" "$b" "$d/resim")
case $r in
  FAIL*) say PASS "caught by resim [${r#FAIL resim $corner: }]" ;;
  *) say FAIL "not caught [$r]" ;;
esac
