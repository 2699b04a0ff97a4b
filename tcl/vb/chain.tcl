# vb::chain -- a delay chain with buffered taps (see vb::mac in macro.tcl).
#
#   vb::chain CELL ?-stages N? ?-tap K? ?-name NAME?
#
# N stages of CELL (an inverting single-input cell, as vb::ring) from the input pin IN
# (met2, top edge).  The output of every K-th stage (K = 8 by default: stages 8, 16, ...)
# drives a tap driver placed right after it, whose output is the pin T<stage> (met2 at
# the macro edge nearest to it).  The tap driver is buf_2, or for an lvt chain (made for
# 0.4 V, where the hvt buf_2 does not switch) inv_lvt_1, so T<stage> is inverted there.
# The tapped stage carries the tap driver's input as extra load
# (every K-th stage, the same for every tap, so tap-to-tap delay is K stages with one
# buffer load each).  The chain runs left to right in the upper row and back in the
# lower row.  Bodies are the rails (tap cells).
# Writes $builddir/struct/NAME/; NAME defaults to chain_CELL.

proc vb::chain {args} {
    variable RING_CELLS
    if {[llength $args] < 1} { vb::fail "vb::chain: usage: vb::chain CELL ?-stages N? ?-tap K? ?-name NAME?" }
    set cell [lindex $args 0]
    if {![file exists [file join $::vb::mac::root cells $cell.tcl]]} { vb::fail "vb::chain: unknown cell '$cell'" }
    if {$cell ni $RING_CELLS} { vb::fail "vb::chain: '$cell' is not an inverting single-input cell (allowed: [join $RING_CELLS {, }])" }
    set o [vb::mac::parse vb::chain {-stages 64 -tap 8 -name {}} [lrange $args 1 end]]
    set n [vb::mac::posint vb::chain -stages [dict get $o -stages] 2]
    set kt [vb::mac::posint vb::chain -tap [dict get $o -tap] 1]
    if {$kt > $n} { vb::fail "vb::chain: -tap $kt is more than -stages $n (no stage would be tapped)" }
    set name [dict get $o -name]
    if {$name eq ""} { set name chain_$cell }
    vb::mac::netname vb::chain -name $name

    vb::mac::begin $name 0 {} {}
    if {[string match *lvt* $cell]} { set tb inv_lvt_1; set tbo Y } else { set tb buf_2; set tbo X }
    foreach c [list $cell $tb tap fill_1 fill_2 fill_4] { vb::mac::cellinfo $c }
    set a [expr {($n + 1) / 2}]
    set up {}; set lo {}
    set taps {}
    for {set k 1} {$k <= $n} {incr k} {
        set flip [expr {$k > $a}]
        set item [list [list s$k $cell $flip]]
        if {$k % $kt == 0} { lappend item [list t$k $tb $flip]; lappend taps $k }
        if {$flip} { set lo [concat [lreverse $item] $lo] } else { set up [concat $up $item] }
    }
    vb::mac::open_cell $name
    vb::mac::rows [vb::mac::segment $lo] [vb::mac::segment $up]
    vb::mac::connect IN {s1 A} top
    set ref {}
    for {set k 1} {$k <= $n} {incr k} {
        set in [expr {$k == 1 ? "IN" : "n[expr {$k-1}]"}]
        set sinks {}
        if {$k < $n} { lappend sinks [list s[expr {$k+1}] A] }
        if {$k in $taps} {
            lappend sinks [list t$k A]
            vb::mac::connect T$k [list t$k $tbo] [expr {$k > $a ? "bottom" : "top"}]
            lappend ref [vb::mac::refinst t$k $tb [dict create A n$k $tbo T$k]]
        }
        if {$sinks ne {}} { vb::mac::connect n$k [list s$k Y] {*}$sinks }
        lappend ref [vb::mac::refinst s$k $cell [dict create A $in Y n$k]]
    }
    vb::mac::route_all
    vb::mac::finish_macro
    set ports [list IN {*}[lmap k $taps {string cat T $k}] VGND VPWR]
    return [vb::mac::write $ref $ports]
}
