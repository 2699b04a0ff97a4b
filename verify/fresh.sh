#!/usr/bin/env bash
# A committed, generated file must equal what its sources generate now.
#   verify/fresh.sh NAME REGENERATED COMMITTED [HOW]
set -u
name=$1; new=$2; old=$3; how=${4:-make}
[ -f "$new" ] || { echo "FAIL fresh $name: nothing regenerated ($new)"; exit 0; }
[ -f "$old" ] || { echo "FAIL fresh $name: $old is not committed ($how)"; exit 0; }
if cmp -s "$new" "$old"; then echo "PASS fresh $name"
else echo "FAIL fresh $name: $old differs from what the sources generate ($how): $(diff "$old" "$new" | sed -n 2p)"; fi
