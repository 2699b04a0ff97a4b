#!/usr/bin/env bash
# A schematic changed in one place must give the per-cell LVS verdict its case names.
#   verify/lvsdamage.sh CASE MAGDIR WORKDIR
# tests/cases/lvsdamage/CASE.txt: "# cell: CELL", "# edit: OLD => NEW" (text of
# netlists/CELL.spice that must occur once, replaced in a copy), "# expect: TEXT" (the
# FAIL verdict must contain TEXT) or "# expect: PASS" (a change inside the tolerance).
set -u
case_=$1; magdir=$2; work=$3
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 lvsdamage $case_${2:+: $2}"; exit 0; }
f=$root/tests/cases/lvsdamage/$case_.txt
[ -f "$f" ] || say FAIL "no case $f"
cell=$(sed -n 's/^# cell: *//p' "$f" | head -1)
edit=$(sed -n 's/^# edit: *//p' "$f" | head -1)
expect=$(sed -n 's/^# expect: *//p' "$f" | head -1)
[ -n "$cell" ] && [ -n "$edit" ] && [ -n "$expect" ] || say FAIL "case needs '# cell:', '# edit:' and '# expect:'"
sch=$root/netlists/$cell.spice
[ -f "$sch" ] || say FAIL "no schematic netlists/$cell.spice"
rm -rf "$work"; mkdir -p "$work"
python3 - "$sch" "$edit" "$work/$cell.spice" <<'PY' || say FAIL "the edit does not occur once in netlists/$cell.spice"
import sys
src, edit, out = sys.argv[1:]
old, sep, new = edit.partition(" => ")
text = open(src).read()
if not sep or text.count(old) != 1:
    sys.exit(1)
open(out, "w").write(text.replace(old, new))
PY
r=$("$root/verify/lvs.sh" "$cell" "$magdir" "$work/lvs" "$work/$cell.spice")
if [ "$expect" = PASS ]; then
  case $r in PASS*) say PASS "passes as it must [$r]" ;; *) say FAIL "must pass [$r]" ;; esac
fi
case $r in
  FAIL*"$expect"*) say PASS "caught by lvs [${r#FAIL lvs $cell: }]" ;;
  FAIL*) say FAIL "failed, but not with '$expect' [$r]" ;;
  *) say FAIL "not caught [$r]" ;;
esac
