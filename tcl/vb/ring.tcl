# vb::ring -- a NAND-enabled ring oscillator macro (see vb::mac in macro.tcl).
#
#   vb::ring CELL ?-stages N? ?-en EN? ?-vbn VNB -vbp VPB? ?-name NAME?
#
# N stages: one nand2 in the loop (input A the loop, B the enable pin EN) and N-1 stages
# of CELL (N odd).  CELL must be an inverting single-input cell: inv_1, inv_2, inv_4,
# schmitt_inv_1, inv_lvt_1.  The lvt ring uses nand2_lvt_1 (made for 0.4 V), the others
# nand2_1.  The loop runs left to right in the upper row and back in the lower row.
# Output: the last stage of the upper row drives buf_2 -> buf_8 -> OUT (a met2 pin at
# the bottom edge), sized for a 1 pF pad load (buf_8 drives 1 pF with a 20-80 % edge the
# simulation reports).  RO is a probe pin on the nand2 output (met1, for simulation and
# for the lowest working supply, where the hvt buffers no longer switch).
# With -vbn and -vbp (both or neither) the macro is a biased island (vb::mac): every
# nfet body on the -vbn net, every pfet body on the -vbp net, entering on the tapbias
# met2 straps (pins at the top edge of the first tapbias column).  Without them the
# bodies are the rails (tap cells).
# Writes $builddir/struct/NAME/NAME.{mag,gds,pins,ref.spice}; NAME defaults to
# ring_CELL (ring_CELL_bias when biased).

namespace eval vb {
    variable RING_CELLS {inv_1 inv_2 inv_4 schmitt_inv_1 inv_lvt_1}
}

proc vb::ring {args} {
    variable RING_CELLS
    if {[llength $args] < 1} { vb::fail "vb::ring: usage: vb::ring CELL ?-stages N? ?-en EN? ?-vbn VNB -vbp VPB? ?-name NAME?" }
    set cell [lindex $args 0]
    if {![file exists [file join $::vb::mac::root cells $cell.tcl]]} { vb::fail "vb::ring: unknown cell '$cell'" }
    if {$cell ni $RING_CELLS} { vb::fail "vb::ring: '$cell' is not an inverting single-input cell (allowed: [join $RING_CELLS {, }])" }
    set o [vb::mac::parse vb::ring {-stages 31 -en EN -vbn {} -vbp {} -name {}} [lrange $args 1 end]]
    set n [vb::mac::posint vb::ring -stages [dict get $o -stages] 3]
    if {$n % 2 == 0} { vb::fail "vb::ring: -stages must be odd (a ring of $n inverting stages does not oscillate)" }
    set en [vb::mac::netname vb::ring -en [dict get $o -en]]
    lassign [vb::mac::biasopts vb::ring $o {VGND VPWR OUT RO}] biased vnb vpb
    set name [dict get $o -name]
    if {$name eq ""} { set name ring_$cell[expr {$biased ? "_bias" : ""}] }
    vb::mac::netname vb::ring -name $name
    if {$en in {VGND VPWR OUT RO}} { vb::fail "vb::ring: net name '$en' is taken (VGND VPWR OUT RO)" }
    set nand [expr {$cell eq "inv_lvt_1" ? "nand2_lvt_1" : "nand2_1"}]

    vb::mac::begin $name $biased $vnb $vpb
    foreach c [list $cell $nand buf_2 buf_8 tap tapbias biasend fill_1 fill_2 fill_4] { vb::mac::cellinfo $c }
    set w  [lindex [vb::mac::cellinfo $cell] 0]
    set wg [lindex [vb::mac::cellinfo $nand] 0]
    set wb [expr {[lindex [vb::mac::cellinfo buf_2] 0] + [lindex [vb::mac::cellinfo buf_8] 0]}]
    # a stages in the upper row (after the nand2), the rest in the lower row, running
    # back to the left; the buffers at the right end of the lower row, so the loop
    # turns down where the upper row ends
    set a [expr {int(round((($n - 1) * $w - $wg) / (2.0 * $w)))}]
    set a [expr {max(1, min($n - 2, $a))}]
    set up [list [list g $nand 0]]
    for {set k 1} {$k <= $a} {incr k} { lappend up [list s$k $cell 0] }
    set lo {}
    for {set k [expr {$n - 1}]} {$k > $a} {incr k -1} { lappend lo [list s$k $cell 1] }
    lappend lo {b1 buf_2 0} {b2 buf_8 0}

    vb::mac::open_cell $name
    vb::mac::rows [vb::mac::segment $lo] [vb::mac::segment $up]

    # connections (the reference netlist below is written from the same list)
    set last [expr {$n - 1}]
    vb::mac::connect fb [list s$last Y] [list g A]
    vb::mac::connect RO [list g Y] [list s1 A]
    for {set k 1} {$k < $last} {incr k} {
        if {$k == $a} {
            vb::mac::connect n$k [list s$k Y] [list s[expr {$k+1}] A] [list b1 A]
        } else {
            vb::mac::connect n$k [list s$k Y] [list s[expr {$k+1}] A]
        }
    }
    vb::mac::connect $en [list g B] top
    vb::mac::connect ob [list b1 X] [list b2 A]
    vb::mac::connect OUT [list b2 X] bottom
    vb::mac::route_all
    lassign [vb::mac::pinpt g Y] x y
    lappend vb::mac::M(pins) [list RO metal1 {*}[vb::mac::m1pad $x $y]]
    vb::mac::finish_macro

    set ref {}
    lappend ref [vb::mac::refinst g $nand [dict create A fb B $en Y RO]]
    for {set k 1} {$k <= $last} {incr k} {
        set in [expr {$k == 1 ? "RO" : "n[expr {$k-1}]"}]
        set out [expr {$k == $last ? "fb" : "n$k"}]
        lappend ref [vb::mac::refinst s$k $cell [dict create A $in Y $out]]
    }
    lappend ref [vb::mac::refinst b1 buf_2 [dict create A n$a X ob]]
    lappend ref [vb::mac::refinst b2 buf_8 [dict create A ob X OUT]]
    set ports [list $en OUT RO VGND VPWR]
    if {$biased} { lappend ports $vnb $vpb }
    return [vb::mac::write $ref $ports]
}
