#!/usr/bin/env bash
# One damage case of the block (tests/cases/blockdamage/CASE.txt): the routed block, or what
# its sign-off reads, is damaged and the named check must FAIL naming the cause.
#   flow/damage.sh CASE BLOCKDIR SPEC LIB_TT LIB_SS LIB_FF
# A case file:
#   # expect: lvs | drc-magic | drc-klayout | sta | sta-used | cells-used
#   # cause: TEXT     the check's FAIL line must hold TEXT (every cause line; {pin} stands for
#                     the pin a limit case chose); a FAIL without it, a crash or a missing
#                     report is no catch
#   # outcome: PASS   the damage stays inside the check's limit: the check must PASS
#   corner: tt|ss|ff  the library corner of an sta or sta-used case (tt if none)
#   damage: ...
# lvs and drc: a flow/damage.py edit of the merged GDS.  cells-used: "drop MASTER" (its
# instances removed from a copy of the routed netlist).  sta (flow/sta.tcl), on copies:
#   period NS            the block's constraint file with the clock at NS
#   unclock              one flip-flop's CLK tied low in the netlist
#   drop_slow PIN        PIN's slow entries left out of the constraint file
#   add_slow CHECK PIN   a slow entry for PIN, which is within its CHECK limit
#   limit KIND past|inside   the Liberty's limit (KIND max_slew or max_capacitance) 1 %
#                        below or above the value of the pin nearest it in an undamaged
#                        run, which must PASS first (flow/limitcase.py)
# sta-used (flow/sta.tcl, then flow/stacheck.py on what it read back):
#   script FROM => TO    flow/sta.tcl with its one FROM replaced by TO
# Prints "PASS block-damage CASE: caught by ..." or "FAIL block-damage CASE: ...".
set -u
name=$1; bk=$2; spec=$3; lib_tt=$4; lib_ss=$5; lib_ff=$6
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 block-damage $name${2:+: $2}"; exit 0; }
f=$root/tests/cases/blockdamage/$name.txt
[ -f "$f" ] || say FAIL "no case $f"
expect=$(sed -n 's/^# expect: *//p' "$f" | head -1)
dmg=$(sed -n 's/^damage: *//p' "$f" | head -1)
outcome=$(sed -n 's/^# outcome: *//p' "$f" | head -1); outcome=${outcome:-FAIL}
corner=$(sed -n 's/^corner: *//p' "$f" | head -1); corner=${corner:-tt}
mapfile -t causes < <(sed -n 's/^# cause: *//p' "$f")
[ -n "$expect" ] && [ -n "$dmg" ] || say FAIL "case lacks '# expect:' or 'damage:'"
case $outcome in
  FAIL) [ ${#causes[@]} -gt 0 ] || say FAIL "case lacks '# cause:' (what the check must name)" ;;
  PASS) ;;
  *) say FAIL "outcome must be PASS or FAIL, not '$outcome'" ;;
esac
case $corner in tt) lib=$lib_tt ;; ss) lib=$lib_ss ;; ff) lib=$lib_ff ;; *) say FAIL "corner must be tt, ss or ff, not '$corner'" ;; esac
[ -s "$bk/vb/vbblock.gds" ] || say FAIL "no routed block $bk/vb/vbblock.gds"
w=$bk/damage/$name; rm -rf "$w"; mkdir -p "$w"
# the sign-off of the vb block at $corner: sta [SCRIPT SPEC LIB NETLIST OUTDIR]
sta_run() {
  VB_SPEC=$2 VB_LIB=$3 VB_NET=$4 VB_SPEF_DIR=$bk/vb VB_LIBSET=vb VB_CORNER=damage-$corner VB_OUT=$5 \
    sta -threads 1 -no_init -exit "$1" > "$5.log" 2>&1
  tail -1 "$5.log"
}
pin=
case $expect in
  lvs|drc-magic|drc-klayout)
    klayout -b -r "$root/flow/damage.py" -rd gds="$bk/vb/vbblock.gds" -rd out="$w/vbblock.gds" -rd op="$dmg" > "$w/damage.log" 2>&1 \
      || say FAIL "$(tail -1 "$w/damage.log")" ;;
esac
case $expect in
  lvs) r=$("$root/flow/lvs.sh" "$w/vbblock.gds" vbblock "$bk/vb/vbblock.v" "$w" lvs) ;;
  drc-magic|drc-klayout) r=$("$root/verify/drc.sh" "${expect#drc-}" "$w/vbblock.gds" vbblock "$w" drc) ;;
  sta|sta-used)
    set -- $dmg; net=$bk/vb/vbblock_sta.v; script=$root/flow/sta.tcl; s=$spec; l=$lib
    case $1 in
      period) [ -n "${2:-}" ] || say FAIL "period wants NS"
        s=$w/block.cfg; awk -v p="$2" '$1=="clock" {$3=p} {print}' "$spec" > "$s" ;;
      unclock) # the first flip-flop's clock pin tied low in a copy of the netlist
        net=$w/vbblock_sta.v
        awk '!done && /\.CLK\(clk[^)]*\)/ {sub(/\.CLK\(clk[^)]*\)/, ".CLK(1'"'"'b0)"); done=1} {print}' "$bk/vb/vbblock_sta.v" > "$net"
        cmp -s "$net" "$bk/vb/vbblock_sta.v" && say FAIL "no .CLK(clk...) in $bk/vb/vbblock_sta.v" ;;
      drop_slow) [ -n "${2:-}" ] || say FAIL "drop_slow wants PIN"
        s=$w/block.cfg; awk -v p="$2" '!($1=="slow" && $4==p)' "$spec" > "$s"
        cmp -s "$s" "$spec" && say FAIL "no slow entry for $2 in $spec" ;;
      add_slow) [ -n "${3:-}" ] || say FAIL "add_slow wants CHECK PIN"
        s=$w/block.cfg; { cat "$spec"; echo "slow vb $2 $3 a damage case: within its limit"; } > "$s" ;;
      limit) [ -n "${3:-}" ] || say FAIL "limit wants KIND past|inside"
        c=$(sta_run "$script" "$spec" "$lib" "$net" "$w/undamaged")
        case $c in PASS*) ;; *) say FAIL "the undamaged run does not pass ($c)" ;; esac
        l=$w/limit.lib
        pin=$(python3 "$root/flow/limitcase.py" "$w/undamaged/limits.txt" "$spec" "$net" "$lib" "$2" "$3" "$l" 2>&1 | tail -1)
        [ -s "$l" ] || say FAIL "$pin" ;;
      script) # the copy runs beside its own spec.tcl
        from=${dmg#script }; from=${from%% => *}; to=${dmg##* => }
        [ "$from" != "$dmg" ] && [ -n "$from" ] || say FAIL "script wants FROM => TO"
        script=$w/sta.tcl; cp "$root/flow/spec.tcl" "$w/spec.tcl"
        FROM=$from TO=$to python3 -c '
import os, sys
t = open(sys.argv[1]).read(); a, b = os.environ["FROM"], os.environ["TO"]
if t.count(a) != 1: sys.exit(f"{t.count(a)} copies of {a!r} in flow/sta.tcl, not one")
open(sys.argv[2], "w").write(t.replace(a, b))' "$root/flow/sta.tcl" "$script" 2> "$w/script.log" || say FAIL "$(tail -1 "$w/script.log")" ;;
      *) say FAIL "unknown sta damage '$dmg'" ;;
    esac
    [ "$expect" = sta-used ] && [ "$1" != script ] && say FAIL "a sta-used case damages the script"
    r=$(sta_run "$script" "$s" "$l" "$net" "$w/run")
    if [ "$expect" = sta-used ]; then
      r=$(python3 "$root/flow/stacheck.py" "$spec" "$w/run" "$bk/vb" "damage-$corner" | tail -1)
    fi ;;
  cells-used) set -- $dmg; [ "$1" = drop ] && [ -n "${2:-}" ] || say FAIL "cells-used damage must be 'drop MASTER'"
       # every instance of MASTER removed from a copy of the routed netlist
       awk -v m="$2" '$1==m {skip=1} !skip {print} skip && /\);[ \t]*$/ {skip=0}' "$bk/vb/vbblock.v" > "$w/vbblock.v"
       cmp -s "$w/vbblock.v" "$bk/vb/vbblock.v" && say FAIL "no $2 in $bk/vb/vbblock.v"
       r=$(python3 "$root/flow/cellsused.py" "$lib" "$w/vbblock.v" | tail -1) ;;
  *) say FAIL "unknown check '$expect'" ;;
esac
if [ "$outcome" = PASS ]; then
  case $r in
    PASS*) say PASS "passes $expect, as it must [${r#PASS }]" ;;
    *) say FAIL "must pass $expect, but: $r" ;;
  esac
fi
case $r in
  FAIL*) for c in "${causes[@]}"; do
           c=${c//\{pin\}/$pin}
           [[ $r == *"$c"* ]] || say FAIL "$expect failed, but not naming '$c' ($r)"
         done
         say PASS "caught by $expect [${r#FAIL }]" ;;
  *) say FAIL "not caught by $expect ($r)" ;;
esac
