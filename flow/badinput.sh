#!/usr/bin/env bash
# Bad input to the block flow must stop with a one-line error naming the problem and
# leave no output file behind.
#   flow/badinput.sh CASE WORK      CASE: pnr_libset | pnr_no_netlist | pnr_bad_spec
#                                         | v2spice_unknown_cell | report_no_stats
#                                         | report_bad_spec | lvs_no_layout
# Prints "PASS block-badinput CASE" or "FAIL block-badinput CASE: why".
set -u
c=$1; w=$2
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 block-badinput $c${2:+: $2}"; exit 0; }
rm -rf "$w"; mkdir -p "$w"; w=$(cd "$w" && pwd)
spec=$root/flow/block.cfg
# a constraint file whose clock period is no number
bad_spec() { sed 's/^clock .*/clock clk_in ten/' "$spec" > "$w/bad.cfg"; grep -n '^clock' "$w/bad.cfg" | cut -d: -f1; }
case $c in
  pnr_libset)
    out=$(VB_LIBSET=xx VB_NET=/dev/null VB_LIB=/dev/null VB_SIGNOFF_LIBS=/dev/null VB_SPEC=$spec VB_OUT=$w/out openroad -threads 1 -no_splash -no_init -exit "$root/flow/pnr.tcl" 2>&1); st=$?
    want="pnr.tcl: VB_LIBSET must be vb or hd, not 'xx'"; made=$w/out ;;
  pnr_no_netlist)
    out=$(VB_LIBSET=vb VB_NET=$w/nosuch.v VB_LIB=/dev/null VB_SIGNOFF_LIBS=/dev/null VB_SPEC=$spec VB_OUT=$w/out openroad -threads 1 -no_splash -no_init -exit "$root/flow/pnr.tcl" 2>&1); st=$?
    want="pnr.tcl: no file $w/nosuch.v"; made=$w/out ;;
  pnr_bad_spec)
    ln=$(bad_spec)
    out=$(VB_LIBSET=vb VB_NET=/dev/null VB_LIB=/dev/null VB_SIGNOFF_LIBS=/dev/null VB_SPEC=$w/bad.cfg VB_OUT=$w/out openroad -threads 1 -no_splash -no_init -exit "$root/flow/pnr.tcl" 2>&1); st=$?
    want="pnr.tcl: $w/bad.cfg line $ln: the clock period (ns) must be a number from 0.001 to 1e+06, not 'ten'"; made=$w/out ;;
  v2spice_unknown_cell)
    printf 'module t (a, y);\n input a;\n output y;\n vb__nosuch_1 u1 (.A(a), .Y(y));\nendmodule\n' > "$w/t.v"
    out=$(python3 "$root/flow/v2spice.py" "$w/t.v" "$root/netlists" "$w/t.spice" 2>&1); st=$?
    want="v2spice.py: no schematic $root/netlists/nosuch_1.spice for vb__nosuch_1"; made=$w/t.spice ;;
  report_no_stats)
    out=$(python3 "$root/flow/report.py" "$w/none" "$w/none" "$spec" a.lib b.lib c.lib "$w/block.md" 2>&1); st=$?
    want="report.py: no file $w/none/vb/stats.txt (run make block first)"; made=$w/block.md ;;
  report_bad_spec)
    ln=$(bad_spec)
    out=$(python3 "$root/flow/report.py" "$w/none" "$w/none" "$w/bad.cfg" a.lib b.lib c.lib "$w/block.md" 2>&1); st=$?
    want="report.py: $w/bad.cfg line $ln: the clock period (ns) must be a number from 0.001 to 1e+06, not 'ten'"; made=$w/block.md ;;
  lvs_no_layout)
    out=$("$root/flow/lvs.sh" "$w/nosuch.gds" vbblock /dev/null "$w/lvs" x 2>&1); st=1
    want="FAIL lvs-block x: no layout $w/nosuch.gds"; made=$w/lvs ;;
  *) say FAIL "unknown case '$c'" ;;
esac
[ $st -ne 0 ] || say FAIL "exited 0"
n=$(printf '%s\n' "$out" | grep -c .)
printf '%s\n' "$out" | grep -qxF -- "$want" || say FAIL "no line '$want' (got: $(printf '%s' "$out" | tail -1))"
[ "$n" -eq 1 ] || say FAIL "$n lines of output, not one"
[ ! -e "$made" ] || say FAIL "left $made behind"
say PASS "$want"
