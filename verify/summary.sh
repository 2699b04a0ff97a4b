#!/usr/bin/env bash
# The test report: every verdict, then "N passed, N failed".  Exit 1 on any failure.
#   verify/summary.sh RESULT...
set -u
pass=0; fail=0
echo "---- vibiasrings test report ----"
# Damage cases first: each names the check that caught it.
for r in "$@"; do
  [ -f "$r" ] && case $(head -1 "$r") in PASS*caught*) echo "  $(head -1 "$r" | cut -c1-200)" ;; esac
done
for r in "$@"; do
  if [ ! -f "$r" ]; then echo "FAIL missing result $r"; fail=$((fail+1)); continue; fi
  line=$(head -1 "$r")
  case $line in
    PASS*) pass=$((pass+1)) ;;
    *) fail=$((fail+1)); echo "$line" ;;
  esac
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
