#!/usr/bin/env bash
# One library LEF from the per-cell LEFs, in cells/cells.list order.
#   verify/lefjoin.sh OUT CELLLEF...
set -eu
out=$1; shift
{
  echo "VERSION 5.7 ;"
  echo "  DIVIDERCHAR \"/\" ;"
  echo "  BUSBITCHARS \"[]\" ;"
  for f in "$@"; do
    [ -s "$f" ] || { echo "lefjoin.sh: missing $f" >&2; exit 1; }
    awk '/^MACRO /{m=1} m && !/^END LIBRARY/{print}' "$f"
  done
  echo "END LIBRARY"
} > "$out.tmp"
mv "$out.tmp" "$out"
