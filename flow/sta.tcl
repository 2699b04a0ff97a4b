# OpenSTA sign-off of the routed block at one library corner, with its SPEF.
#   sta -no_init -exit flow/sta.tcl   with env:
#   VB_SPEC     the block's constraint file (flow/block.cfg): clock, port delays, input
#               transition, output load, the RC corner of each library corner, slow pins
#   VB_LIB      Liberty; its library name ends in its corner (vibiasrings__tt_025C_1v80)
#   VB_NET      routed Verilog;  VB_SPEF_DIR  the folder of vbblock.RC.spef (flow/pnr.tcl)
#   VB_LIBSET   vb | hd: whose slow entries of VB_SPEC apply
#   VB_CORNER   the run's name in messages
#   VB_OUT      folder for what the run used, read back from OpenSTA: used.sdc (write_sdc),
#               used.txt (library, SPEF, ports, each net's wire capacitance), limits.txt
#               (report_check_types); flow/stacheck.py compares them with VB_SPEC
# Last line: PASS/FAIL sta CORNER ...  FAILS on any unconstrained endpoint, a negative
# setup or hold slack, a pin past its Liberty's max_transition or max_capacitance that
# VB_SPEC does not list as slow for VB_LIBSET, and a listed slow pin that is within it.
proc say {v m} { puts "$v sta $::env(VB_CORNER): $m"; exit 0 }
foreach v {VB_SPEC VB_LIB VB_NET VB_SPEF_DIR VB_LIBSET VB_CORNER VB_OUT} {
    if {![info exists env($v)]} { puts "FAIL sta: $v is not set"; exit 0 }
}
foreach f [list $env(VB_LIB) $env(VB_NET)] { if {![file exists $f]} { say FAIL "no file $f" } }
source [file join [file dirname [file normalize [info script]]] spec.tcl]
if {[catch {spec_read $env(VB_SPEC)} cfg]} { say FAIL $cfg }
set out $env(VB_OUT)
file mkdir $out
foreach f {used.sdc used.txt limits.txt} { file delete -force $out/$f }
read_liberty $env(VB_LIB)
set libname [get_name [lindex [get_libs *] 0]]
set corner [regsub {^.*__} $libname {}]
if {![dict exists $cfg rc $corner]} { say FAIL "library $libname: $env(VB_SPEC) pairs no RC corner with $corner" }
set rc [dict get $cfg rc $corner]
set spef [file join $env(VB_SPEF_DIR) vbblock.$rc.spef]
if {![file exists $spef]} { say FAIL "no file $spef" }
read_verilog $env(VB_NET)
link_design vbblock
read_spef $spef

# ---- constraints, all from VB_SPEC ------------------------------------------------------
set p [dict get $cfg period]
set clkport [get_ports -quiet [dict get $cfg clock_port]]
if {$clkport eq ""} { say FAIL "no clock port [dict get $cfg clock_port] in $env(VB_NET)" }
create_clock -name clk -period $p $clkport
set_propagated_clock [all_clocks]
# supply ports (the PDN's pins) are not logic endpoints
set supplies [get_ports -quiet {VPWR VGND VPB VNB}]
set_input_delay [expr {[dict get $cfg input_delay]*$p}] -clock clk [delete_from_list [all_inputs] [concat $clkport $supplies]]
set outs [delete_from_list [all_outputs] $supplies]
set_output_delay [expr {[dict get $cfg output_delay]*$p}] -clock clk $outs
set_load [dict get $cfg output_load] $outs
set_input_transition [dict get $cfg input_transition] [all_inputs]

# ---- timing -----------------------------------------------------------------------------
set fails {}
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
if {[llength $bad]} { lappend fails "[llength $bad] unconstrained endpoints, e.g. [lindex $bad 0]" }
# the register-to-register view (flip-flop D inputs only), for the library comparison
set fp [find_timing_paths -path_delay max -to [all_registers -data_pins] -group_path_count 1]
set fs -
if {[llength $fp]} { set fs [format %.3f [get_property [lindex $fp 0] slack]] }
set m "period $p ns, worst setup slack [format %.3f $ws] ns, worst hold slack [format %.3f $wh] ns, worst setup slack at flip-flop D $fs ns"
if {$ws < 0 || $wh < 0} { lappend fails "negative slack: $m" }

# ---- Liberty limits: every pin's max_transition and max_capacitance ---------------------
# Every pin the report lists, met or violated; a delay from a slew or load past a
# table's last point is extrapolated, so the slacks above hold only where these do.
with_output_to_variable lr { report_check_types -max_slew -max_capacitance -max_count 1000000 -digits 6 -no_line_splits }
set f [open $out/limits.txt w]; puts $f $lr; close $f
set kind {}
set rows {max_slew 0 max_capacitance 0}
set over {}
foreach l [split $lr \n] {
    set l [string trim $l]
    if {$l eq "max slew"} { set kind max_slew; continue }
    if {$l eq "max capacitance"} { set kind max_capacitance; continue }
    if {$kind eq "" || ![regexp {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((MET|VIOLATED)\)$} $l -> pin lim val sl st]} continue
    dict incr rows $kind
    if {$st eq "VIOLATED"} { lappend over [list $kind $pin $val $lim] }
}
dict for {k n} $rows { if {!$n} { lappend fails "no $k check in the report: $libname states no such limit" } }
set listed {}
foreach e [dict get $cfg slow] { if {[lindex $e 0] eq $env(VB_LIBSET)} { lappend listed [lrange $e 1 2] } }
set unlisted {}
set seen {}
foreach o $over {
    lassign $o k pin val lim
    if {[list $k $pin] in $listed} { lappend seen [list $k $pin]; continue }
    lappend unlisted "$pin $k $val (limit $lim)"
}
if {[llength $unlisted]} { lappend fails "[llength $unlisted] pin(s) past a Liberty limit and not listed as slow in $env(VB_SPEC): [join $unlisted {, }]" }
foreach e $listed {
    if {[get_pins -quiet [lindex $e 1]] eq ""} {
        lappend fails "[lindex $e 1] is listed as slow ([lindex $e 0]) in $env(VB_SPEC) but is not in $env(VB_NET)"
    } elseif {$e ni $seen} {
        lappend fails "[lindex $e 1] is listed as slow ([lindex $e 0]) in $env(VB_SPEC) but is within its limit"
    }
}
set sl [expr {[llength $seen] ? "only the listed slow pins past a limit ([join [lsort [lmap e $seen {join [lreverse $e] { }}]] {, }])" : "no pin past a limit"}]
set m "$m; [dict get $rows max_slew] max_slew and [dict get $rows max_capacitance] max_capacitance checks, $sl; RC $rc"

# ---- what this run used, read back from OpenSTA (after every command, so all it set) --
write_sdc -no_timestamp -digits 6 $out/used.sdc
set f [open $out/used.txt w]
puts $f "library $libname"
puts $f "spef $spef"
foreach port [get_ports *] { puts $f "port [get_full_name $port] [get_property $port direction]" }
foreach net [get_nets *] {
    puts $f "wirecap [get_full_name $net] [format %.6e [expr {[sta::Net_wire_capacitance $net [sta::cmd_scene] max] * 1e12}]]"
}
close $f

if {[llength $fails]} { say FAIL [join $fails {; }] }
say PASS $m
