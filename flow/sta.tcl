# OpenSTA on the routed block with its SPEF (openroad extract_parasitics, kit rcx rules).
#   sta -no_init -exit flow/sta.tcl  with env VB_LIB (Liberty), VB_NET (routed Verilog),
#   VB_SPEF, VB_PERIOD (ns), VB_CORNER (name).  Last line: PASS/FAIL sta CORNER ...
# FAILS on any unconstrained endpoint or a negative setup or hold slack.
proc say {v m} { puts "$v sta $::env(VB_CORNER): $m"; exit 0 }
foreach v {VB_LIB VB_NET VB_SPEF VB_PERIOD VB_CORNER} { if {![info exists env($v)]} { puts "FAIL sta: $v is not set"; exit 0 } }
foreach f [list $env(VB_LIB) $env(VB_NET) $env(VB_SPEF)] { if {![file exists $f]} { say FAIL "no file $f" } }
read_liberty $env(VB_LIB)
read_verilog $env(VB_NET)
link_design vbblock
read_spef $env(VB_SPEF)
set p $env(VB_PERIOD)
create_clock -name clk -period $p [get_ports clk_in]
set_propagated_clock [all_clocks]
set_input_delay [expr {0.2*$p}] -clock clk [delete_from_list [all_inputs] [get_ports {clk_in VPWR VGND VPB VNB}]]
# supply ports (the PDN's pins) are not logic endpoints
set outs [delete_from_list [all_outputs] [get_ports -quiet {VPWR VGND VPB VNB}]]
set_output_delay [expr {0.2*$p}] -clock clk $outs
set_load 0.01 $outs
set_input_transition 0.1 [all_inputs]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
with_output_to_variable r1 { report_worst_slack -max -digits 3 }
with_output_to_variable r2 { report_worst_slack -min -digits 3 }
if {![regexp {(-?[0-9.]+)\s*$} [string trim $r1] -> ws] || ![regexp {(-?[0-9.]+)\s*$} [string trim $r2] -> wh]} { say FAIL "no slack reported ($r1 $r2)" }
with_output_to_variable unc { check_setup -verbose -unconstrained_endpoints }
puts $unc
# every listed endpoint except the supply ports (inout pins of the PDN, no logic)
set bad {}
foreach l [lrange [split $unc \n] 1 end] { set l [string trim $l]; if {$l ne "" && $l ni {VPWR VGND VPB VNB}} { lappend bad $l } }
if {[llength $bad]} { say FAIL "[llength $bad] unconstrained endpoints, e.g. [lindex $bad 0]" }
# the register-to-register view (flip-flop D inputs only), for the library comparison
set fp [find_timing_paths -path_delay max -to [all_registers -data_pins] -group_path_count 1]
set fs -
if {[llength $fp]} { set fs [format %.3f [get_property [lindex $fp 0] slack]] }
set m "period $p ns, worst setup slack [format %.3f $ws] ns, worst hold slack [format %.3f $wh] ns, worst setup slack at flip-flop D $fs ns"
if {$ws < 0 || $wh < 0} { say FAIL "negative slack: $m" }
say PASS $m
