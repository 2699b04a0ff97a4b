#!/usr/bin/env bash
# Run one check, keep its one-line verdict in RESULT, and print it with progress.
#   verify/record.sh RESULT TOTAL command args...
# A check that crashes without a verdict is recorded as FAIL.
set -u
res=$1; total=$2; shift 2
mkdir -p "$(dirname "$res")"
t0=$(date +%s.%N)
out=$("$@" 2>&1 | tail -1)
t1=$(date +%s.%N)
case $out in
  PASS*|FAIL*) ;;
  *) out="FAIL $(basename "$(dirname "$res")") $(basename "$res" .result): no verdict (${out:-no output})" ;;
esac
echo "$out" > "$res"
# Seconds this check took, for the per-stage times of verify/summary.sh.
echo "$t0 $t1" > "${res%.result}.time"
root=$(dirname "$res"); root=$(dirname "$root")
n=$(find "$root" -name '*.result' | wc -l)
echo "[$n/$total] $out"
