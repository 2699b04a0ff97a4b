#!/usr/bin/env bash
# The LEF-versus-layout pin check (verify/lefpins.py) on one LEF.
#   verify/lefpins.sh LEF GDSDIR WORKDIR NAME
set -u
lef=$1; gdsdir=$2; work=$3; name=$4
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 lefpins $name${2:+: $2}"; exit 0; }
[ -f "$lef" ] || say FAIL "no LEF $lef"
mkdir -p "$work"; rep=$work/$name.lefpins.txt; rm -f "$rep"
klayout -b -r "$root/verify/lefpins.py" -rd lef="$lef" -rd gdsdir="$gdsdir" -rd out="$rep" \
  > "$work/$name.lefpins.log" 2>&1 </dev/null
[ -s "$rep" ] || say FAIL "lefpins.py wrote no report (see $work/$name.lefpins.log)"
n=$(awk 'NR==1 && $1=="errors" {print $2}' "$rep")
[ "$n" = 0 ] || say FAIL "$n problems ($(sed -n 2p "$rep"))"
say PASS
