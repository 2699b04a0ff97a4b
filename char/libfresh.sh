#!/usr/bin/env bash
# A committed Liberty file must equal the regenerated one, date and tool-version lines
# ("date :", "comment : ... version") normalised.
#   char/libfresh.sh COMMITTED REGENERATED [HOW]
set -u
old=$1; new=$2; how=${3:-make lib}
name=$(basename "$old")
[ -f "$new" ] || { echo "FAIL fresh $name: nothing regenerated ($new)"; exit 0; }
[ -f "$old" ] || { echo "FAIL fresh $name: $old is not committed ($how)"; exit 0; }
norm() { sed -E -e 's/^( *date *:).*/\1 X;/' -e 's/^( *(tool_)?version *:).*/\1 X;/' "$1"; }
if cmp -s <(norm "$old") <(norm "$new"); then echo "PASS fresh $name"
else echo "FAIL fresh $name: $old differs from what the sources generate ($how): $(diff <(norm "$old") <(norm "$new") | sed -n 2p)"; fi
