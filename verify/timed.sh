#!/usr/bin/env bash
# Run a build step and keep how long it took, for the per-stage times of `make test`.
#   verify/timed.sh TIMEFILE command args...      (exit status is the command's)
set -u
tf=$1; shift
mkdir -p "$(dirname "$tf")"
t0=$(date +%s.%N)
"$@"; rc=$?
echo "$t0 $(date +%s.%N)" > "$tf"
exit $rc
