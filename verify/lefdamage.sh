#!/usr/bin/env bash
# A LEF with one pin rectangle moved must fail the pin check.
#   verify/lefdamage.sh CASE LEF GDSDIR    (tests/cases/lefdamage/CASE.txt: cell pin dx dy)
set -u
case_=$1; lef=$2; gdsdir=$3
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 lefdamage $case_${2:+: $2}"; exit 0; }
f=$root/tests/cases/lefdamage/$case_.txt
[ -f "$f" ] || say FAIL "no case $f"
read -r cell pin dx dy < <(grep -v '^#' "$f" | head -1)
[ -n "${dy:-}" ] || say FAIL "case needs: cell pin dx dy"
d=$root/${VB_BUILD:-build}/lefdamage/$case_; rm -rf "$d"; mkdir -p "$d"
awk -v m="vb__$cell" -v p="$pin" -v dx="$dx" -v dy="$dy" '
  $1=="MACRO" {inm=($2==m)} $1=="PIN" && inm {inp=($2==p)}
  $1=="END" && $2==p {inp=0}
  inm && inp && $1=="RECT" && !done {
    printf "        RECT %.3f %.3f %.3f %.3f ;\n", $2+dx, $3+dy, $4+dx, $5+dy; done=1; next }
  {print} END {if (!done) exit 3}' "$lef" > "$d/damaged.lef" || say FAIL "no pin $pin in vb__$cell"
cmp -s "$lef" "$d/damaged.lef" && say FAIL "nothing changed"
r=$("$root/verify/lefpins.sh" "$d/damaged.lef" "$gdsdir" "$d" "$case_")
case $r in
  FAIL*) say PASS "caught by lefpins [${r#FAIL lefpins $case_: }]" ;;
  *) say FAIL "not caught ($r)" ;;
esac
