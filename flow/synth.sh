#!/usr/bin/env bash
# Synthesis of flow/vbblock.v with Yosys against one Liberty (abc maps with it).
#   flow/synth.sh vb|hd LIBERTY OUT.v [LEF]     (vb: the build's library LEF, for the stubs)
# vb: our library; hd: the kit's sky130_fd_sc_hd, our explicitly instantiated cells
# mapped to hd equivalents by flow/hd_map.v (ternary cells dropped).
# Prints "PASS synth ..." or "FAIL synth ...: why" as its last line.
set -u
set -o pipefail
mode=$1; lib=$2; out=$3; lef=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
say() { echo "$1 synth $mode${2:+: $2}"; [ "$1" = PASS ]; exit $?; }
[ -f "$lib" ] || say FAIL "no Liberty $lib"
command -v yosys >/dev/null || say FAIL "yosys is not on PATH"
case $mode in
  vb) P=vb__; extra=""; tie="vb__conb HI vb__conb LO"
      # cells the design instantiates directly, never picked by abc (special purpose)
      dont="-dont_use vb__schmitt_* -dont_use vb__*lvt* -dont_use vb__sti_* -dont_use vb__pti_* -dont_use vb__nti_*" ;;
  hd) P=sky130_fd_sc_hd__; extra="read_verilog $root/flow/hd_map.v"; tie="sky130_fd_sc_hd__conb_1 HI sky130_fd_sc_hd__conb_1 LO"
      # the kit's own list of hd cells its flows leave out (among them the _0 drives,
      # e.g. o21ai_0, whose max_capacitance at ss a routed net of two loads passes)
      ex=${PDK_ROOT:-}/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells
      [ -f "$ex" ] || say FAIL "no file $ex"
      dont=$(awk 'NF {printf " -dont_use %s", $1}' "$ex") ;;
  *) say FAIL "mode must be vb or hd, not '$mode'" ;;
esac
mkdir -p "$(dirname "$out")"
stub=$(dirname "$out")/stubs_$mode.v
# Cells the netlist instantiates but the Liberty may not hold (ternary, physical)
# become blackboxes with their LEF pins; they are never mapped to.
if [ "$mode" = vb ]; then
  [ -f "$lef" ] || say FAIL "no library LEF '$lef'"
  python3 "$root/flow/stubs.py" "$lib" "$lef" > "$stub" || say FAIL "stubs.py failed"
else : > "$stub"; fi
set -- $tie
yosys -q -l "$out.log" -p "
read_liberty -lib $lib
read_verilog -lib $stub
$extra
read_verilog $root/flow/vbblock.v
synth -top vbblock -flatten
dfflibmap -liberty $lib
abc -liberty $lib $dont
setundef -zero
hilomap -singleton -hicell $1 $2 -locell $3 $4
opt_clean -purge
tee -o $out.stat stat -liberty $lib
write_verilog -noattr -noexpr $out.tmp" >/dev/null 2>&1 || say FAIL "yosys failed (see $out.log)"
mv "$out.tmp" "$out"
say PASS "$(awk '$NF=="cells" {print $1" cells"; exit}' "$out.stat" || true) in $out"
