#!/usr/bin/env bash
# A damaged copy of the library LEF must fail the LEF check (verify/lefpins.py).
#   verify/lefdamage.sh CASE LEF GDSDIR
# tests/cases/lefdamage/CASE.txt, one line: cell item layer dx dy
#   cell   a cell name, or * for every cell
#   item   a pin name, or OBS
#   layer  the LEF layer (li1, met1, mcon, via, ...)
#   dx dy  move the item's first rectangle on that layer by dx, dy um;
#          "drop drop" deletes every rectangle of the item on that layer
# and "# expect: TEXT" lines: the case passes only when the check fails, every problem it
# names contains one of the TEXTs and every TEXT is named.
set -u
case_=$1; lef=$2; gdsdir=$3
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 lefdamage $case_${2:+: $2}"; exit 0; }
f=$root/tests/cases/lefdamage/$case_.txt
[ -f "$f" ] || say FAIL "no case $f"
read -r cell item layer dx dy < <(grep -v '^#' "$f" | head -1)
[ -n "${dy:-}" ] || say FAIL "case needs: cell item layer dx dy"
d=$root/${VB_BUILD:-build}/lefdamage/$case_; rm -rf "$d"; mkdir -p "$d"
awk -v m="$cell" -v it="$item" -v ly="$layer" -v dx="$dx" -v dy="$dy" '
  $1=="MACRO" {inm=(m=="*" || $2=="vb__" m); done=0}
  inm && $1=="PIN" {ini=($2==it)}
  inm && $1=="OBS" {ini=(it=="OBS")}
  $1=="END" && (($2==it && it!="OBS") || ($2=="" && ini && it=="OBS")) {ini=0}
  $1=="LAYER" {inl=($2==ly)}
  inm && ini && inl && $1=="RECT" && !done {
    hit=1
    if (dx=="drop") next
    printf "        RECT %.3f %.3f %.3f %.3f ;\n", $2+dx, $3+dy, $4+dx, $5+dy; done=1; next }
  {print} END {if (!hit) exit 3}' "$lef" > "$d/damaged.lef" || say FAIL "no $item rectangle on $layer in vb__$cell"
cmp -s "$lef" "$d/damaged.lef" && say FAIL "nothing changed"
grep -q '^# expect: ' "$f" || say FAIL "case has no '# expect:' line"
r=$("$root/verify/lefpins.sh" "$d/damaged.lef" "$gdsdir" "$d" "$case_")
case $r in FAIL*) ;; *) say FAIL "not caught ($r)" ;; esac
rep=$d/$case_.lefpins.txt
[ -s "$rep" ] || say FAIL "no report ($r)"
sed -n 's/^# expect: //p' "$f" > "$d/expect.txt"
other=$(tail -n +2 "$rep" | grep -vF -f "$d/expect.txt" | head -1)
[ -z "$other" ] || say FAIL "a problem not expected: $other"
while IFS= read -r e; do
  grep -qF -- "$e" "$rep" || say FAIL "expected problem not named: $e"
done < "$d/expect.txt"
say PASS "caught by lefpins [${r#FAIL lefpins $case_: }]"
